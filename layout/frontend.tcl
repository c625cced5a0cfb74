# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/frontend.tcl

# RECEIVER SIZES (w and l in um, fingers of one w each)
# The strap is the width of a unit's source and drain wires in um.
set tail_w 10;   set tail_l 1;    set tail_nf 68;   set tail_units 4; set tail_strap 1.0
set ref_w 10;    set ref_l 1;     set ref_nf 1
set in_w 4;      set in_l 0.15;   set in_nf 120;    set in_units 2;   set in_strap 0.4
set load_w 4;    set load_l 0.5;  set load_nf 23;                     set load_strap 0.7
set copy_w 4;    set copy_l 0.5;  set copy_nf 22;                     set copy_strap 0.5
set mirror_w 2;  set mirror_l 0.5; set mirror_nf 22;                  set mirror_strap 0.5
set bufn_w 4;    set bufn_l 0.15; set bufn_nf 9;                      set buf_strap 0.8
set bufp_w 26;   set bufp_l 0.15; set bufp_nf 9

set term_w 16;   set term_l 1.2
set bias_w 0.35; set bias_l 5
set cmfb_w 1;    set cmfb_l 3.9
set degen_w 2.75; set degen_l 2
set fback_w 1;   set fback_l 4
set decap_w 30;  set decap_l 30
set band_w 4.7;  set band_l 4.7
set oband_w 4.7; set oband_l 4.7

# DETECTOR SIZES
set ck1n_w 2; set ck1p_w 5; set ck2n_w 2; set ck2p_w 4
set dn_w 1;   set dp_w 2;   set trim_w 3.65
set sa_tail_w 4; set sa_in_w 2; set latch_w 1
set logic_n_w 1; set logic_p_w 2
set pd_l 0.15

# WIRES
# Supply, bias and tail wires are sized for at most 1 mA per um of metal width. The receiver
# and detector draw up to 3.6 mA (6.8 mW at fast), so the supply trunks are 4 um wide.
set power_width 4.0
set tail_width 1.5
set signal_width 0.5
set trunk_space 0.5
set strap_min 0.36

set outdir build/layout
file mkdir $outdir
cd $outdir
snap internal
units internal

# GEOMETRY HELPERS
proc internal {um} { return [expr {int(round($um * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc read_rects {path layer} {
    set result {}
    set inside 0
    set handle [open $path]
    foreach line [split [read $handle] "\n"] {
        if {[string match "<< * >>" $line]} {
            set inside [expr {$line eq "<< $layer >>"}]
        } elseif {$inside && [string match "rect *" $line]} {
            lappend result [lrange $line 1 4]
        }
    }
    close $handle
    return $result
}

proc fixed_bbox {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[regexp {string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $text -> x1 y1 x2 y2]} {
        return [list $x1 $y1 $x2 $y2]
    }

    # Cells drawn without a guard ring have no fixed box: take the drawn extent.
    set x1 1000000; set y1 1000000; set x2 -1000000; set y2 -1000000
    set skip 0
    foreach line [split $text "\n"] {
        if {[string match "<< * >>" $line]} {
            set skip [expr {$line eq "<< checkpaint >>"}]
        } elseif {!$skip && [string match "rect *" $line]} {
            lassign [lrange $line 1 4] a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# DEVICE CELLS
# Each device cell is drawn by the kit's generator, saved, and read back for the places of
# its contacts.
proc make_device {cell draw parameters} {
    if {[lsearch [cellname list allcells] $cell] < 0} {
        cellname create $cell
        pushstack $cell
        if {[catch {sky130::${draw}_draw $parameters} message]} {
            error "$cell: $message"
        }
        property gencell $draw
        property library sky130
        property parameters $parameters
        save $cell
        popstack
    }
    return $cell.mag
}

proc fet_cell {type w l nf} {
    set cell [string map {. p} "${type}_w${w}_l${l}_nf${nf}"]
    set parameters [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf $nf m 1 guard 1 viagl 100 viagr 0 viagt 0 viagb 0]]
    set path [make_device $cell sky130_fd_pr__$type $parameters]
    set ring [fixed_bbox $path]
    lassign $ring rx1 ry1 rx2 ry2
    set half [internal [expr {$w / 2.0}]]
    set columns {}
    set top {}
    set bottom {}
    foreach r [read_rects $path viali] {
        lassign $r x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2}]
        set yc [expr {($y1 + $y2) / 2}]
        if {abs($xc - $rx1) < 40 || abs($xc - $rx2) < 40 || abs($yc - $ry1) < 40 || abs($yc - $ry2) < 40} {
            continue
        }
        if {$y1 < 0 && $y2 > 0} {
            lappend columns $xc
        } elseif {$yc > $half} {
            lappend top $r
        } else {
            lappend bottom $r
        }
    }
    if {[llength $columns] != $nf + 1} {
        error "$cell: [llength $columns] diffusion columns for $nf fingers"
    }
    return [dict create cell $cell kind fet w $half ring $ring \
        columns [lsort -integer $columns] top $top bottom $bottom \
        interleaved [expr {[llength $top] < $nf}]]
}

# The kit's poly resistor generators come in five fixed widths. Other widths are drawn with
# the rules of the next narrower one, and Magic extracts them as the generic device.
proc res_cell {type w l} {
    if {$type eq "res_xhigh_po"} {
        set draw sky130_fd_pr__res_xhigh_po_0p35
        set defaults [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults]
    } elseif {$w >= 5.73} {
        set draw sky130_fd_pr__res_high_po_5p73
        set defaults [sky130::sky130_fd_pr__res_high_po_5p73_defaults]
    } elseif {$w >= 1.41} {
        set draw sky130_fd_pr__res_high_po_1p41
        set defaults [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    } else {
        set draw sky130_fd_pr__res_high_po_0p69
        set defaults [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    }
    set cell [string map {. p} "${type}_w${w}_l${l}"]
    set parameters [dict merge $defaults [list w $w l $l wmin $w wmax $w m 1 nx 1 guard 0]]
    set path [make_device $cell $draw $parameters]
    set ends [lsort -index 1 -integer [read_rects $path viali]]
    if {[llength $ends] != 2} {
        error "$cell: [llength $ends] resistor ends"
    }
    return [dict create cell $cell kind res ring [fixed_bbox $path] ends $ends]
}

proc cap_cell {w l} {
    set cell [string map {. p} "cap_mim_w${w}_l${l}"]
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [list w $w l $l nx 1 ny 1]]
    set path [make_device $cell sky130_fd_pr__cap_mim_m3_1 $parameters]
    set plate [lindex [read_rects $path mimcapcontact] 0]
    set x1 1000000; set y1 1000000; set x2 -1000000; set y2 -1000000
    foreach r [read_rects $path metal3] {
        set x1 [expr {min($x1, [lindex $r 0])}]
        set y1 [expr {min($y1, [lindex $r 1])}]
        set x2 [expr {max($x2, [lindex $r 2])}]
        set y2 [expr {max($y2, [lindex $r 3])}]
    }
    # The box reaches 3.5 um past the left edge for the top plate's pad.
    return [dict create cell $cell kind cap ring [fixed_bbox $path] margin 700 plate $plate \
        bottom [list $x1 $y1 $x2 $y2]]
}

# PLACED ELEMENTS
# An element is placed with its own x mirrored on the right half, so both halves send
# their wires outward to their own channel.
proc place {element name xc yc sign} {
    lassign [dict get $element ring] x1 y1 x2 y2
    if {$sign > 0} {
        box values [expr {$xc + $x1}] [expr {$yc + $y1}] [expr {$xc + $x1}] [expr {$yc + $y1}]
        getcell [dict get $element cell]
    } else {
        box values [expr {$xc - $x2}] [expr {$yc + $y1}] [expr {$xc - $x2}] [expr {$yc + $y1}]
        getcell [dict get $element cell] h
    }
    identify $name
}

proc local_rect {layer placement x1 y1 x2 y2} {
    lassign $placement xc yc sign
    rect $layer [expr {$xc + $sign * $x1}] [expr {$yc + $y1}] [expr {$xc + $sign * $x2}] [expr {$yc + $y2}]
}

# A bar is an m2 wire from an element to its net's trunk: {net y1 y2 xinner sign} in cell
# coordinates, where xinner is the bar's end inside the element.
proc add_bar {net placement y1 y2 xinner {xouter ""}} {
    global bars
    lassign $placement xc yc sign
    if {$xouter eq ""} { set xouter $xinner }
    lappend bars [list $net [expr {$yc + $y1}] [expr {$yc + $y2}] [expr {$xc + $sign * $xinner}] $sign \
        [expr {$xc + $sign * $xouter}]]
}

proc wire_fet {element placement nets} {
    lassign $nets drain gate source
    set half [dict get $element w]
    set columns [dict get $element columns]
    set bar [expr {max(64, min([internal [dict get $element strap]], ($half * 2 - 70) / 2))}]
    set drain_bar [list [expr {-$half}] [expr {-$half + $bar}]]
    set source_bar [list [expr {$half - 10 - $bar}] [expr {$half - 10}]]

    # Source and drain straps
    foreach {net span first} [list $drain $drain_bar 0 $source $source_bar 1] {
        lassign $span y1 y2
        set inner -1000000
        for {set k $first} {$k < [llength $columns]} {incr k 2} {
            set x [lindex $columns $k]
            local_rect metal1 $placement [expr {$x - 26}] $y1 [expr {$x + 26}] $y2
            local_rect via1 $placement [expr {$x - 26}] [expr {$y1 + 6}] [expr {$x + 26}] [expr {$y2 - 6}]
            set inner [expr {max($inner, $x + 32)}]
        }
        local_rect metal2 $placement [expr {[lindex $columns 0] - 26}] $y1 $inner $y2
        add_bar $net $placement $y1 $y2 $inner [expr {[lindex $columns 0] - 38}]
    }

    # Gate straps
    # Both pad rows get a strap, which also gives a lone pad its minimum m1 area. Pads that
    # alternate between the rows are joined on the inner side.
    set pads [lsort -index 0 -integer [dict get $element top]]
    set low [lsort -index 0 -integer [dict get $element bottom]]
    lassign [lindex $pads 0] px1 py1 px2 py2
    set xp [expr {($px1 + $px2) / 2}]
    set yc [expr {($py1 + $py2) / 2}]
    set gx2 [expr {max([lindex $pads end 2] + 12, $xp + 42)}]
    set bx2 [expr {max([lindex $low end 2] + 12, ([lindex $low 0 0] + [lindex $low 0 2]) / 2 + 42)}]
    set gy2 [expr {$py2 + 6}]
    if {[dict get $element interleaved]} {
        set link_x1 [expr {[lindex $columns end] + 60}]
        set link_x2 [expr {$link_x1 + 46}]
        local_rect metal1 $placement $link_x1 [expr {[lindex $low 0 1] - 6}] $link_x2 $gy2
        set gx2 $link_x2
        set bx2 $link_x2
    }
    lassign [lindex $low 0] lx1 ly1 lx2 ly2
    local_rect metal1 $placement [expr {min($lx1 - 12, ($lx1 + $lx2) / 2 - 42)}] [expr {$ly1 - 6}] $bx2 [expr {$ly2 + 6}]
    local_rect metal1 $placement [expr {min($px1 - 12, $xp - 42)}] [expr {$py1 - 6}] $gx2 $gy2
    local_rect metal1 $placement [expr {$xp - 32}] [expr {$yc - 26}] [expr {$xp + 32}] [expr {$yc + 26}]
    local_rect via1 $placement [expr {$xp - 26}] [expr {$yc - 26}] [expr {$xp + 26}] [expr {$yc + 26}]
    local_rect metal2 $placement [expr {$xp - 26}] [expr {$yc - 30}] [expr {$xp + 32}] [expr {$yc + 30}]
    add_bar $gate $placement [expr {$yc - 30}] [expr {$yc + 30}] [expr {$xp + 32}] [expr {$xp - 38}]
}

proc wire_res {element placement nets} {
    foreach end [dict get $element ends] net $nets {
        lassign $end x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2}]
        set half [expr {min(400, $y2 - $y1) / 2}]
        set xv [expr {$x1 + 52}]
        if {$x2 - $x1 < 52} {
            set x1 [expr {($x1 + $x2) / 2 - 26}]
            set xv [expr {$x1 + 52}]
        }
        local_rect metal1 $placement $x1 [expr {$yc - $half + 14}] $xv [expr {$yc + $half - 14}]
        local_rect via1 $placement $x1 [expr {$yc - $half + 20}] $xv [expr {$yc + $half - 20}]
        local_rect metal2 $placement $x1 [expr {$yc - $half + 14}] [expr {$xv + 6}] [expr {$yc + $half - 14}]
        add_bar $net $placement [expr {$yc - $half + 14}] [expr {$yc + $half - 14}] [expr {$xv + 6}]
    }
}

# The top plate leaves through an m4 tab and a via3 to an m3 pad outside the bottom plate,
# so that no via sits under the MIM layer.
proc wire_cap {element placement nets} {
    lassign $nets top bottom
    lassign [dict get $element bottom] mx1 my1 mx2 my2
    lassign [dict get $element plate] cx1 cy1 cx2 cy2

    set y1 [expr {$my1 + 40}]
    set y2 [expr {$y1 + 120}]
    local_rect metal3 $placement [expr {$mx1 - 120}] $y1 [expr {$mx1 + 20}] $y2
    local_rect via2 $placement [expr {$mx1 - 110}] [expr {$y1 + 10}] [expr {$mx1 - 40}] [expr {$y2 - 10}]
    local_rect metal2 $placement [expr {$mx1 - 120}] $y1 [expr {$mx1 - 30}] $y2
    add_bar $bottom $placement $y1 $y2 [expr {$mx1 - 30}]

    # The pad keeps the MIM's spacing to unrelated m3 (1.34 um).
    set y2 [expr {$my2 - 40}]
    set y1 [expr {$y2 - 120}]
    set pad2 [expr {$mx1 - 300}]
    set pad1 [expr {$pad2 - 240}]
    local_rect metal4 $placement $pad1 $y1 $cx1 $y2
    local_rect metal3 $placement $pad1 $y1 $pad2 $y2
    local_rect via3 $placement [expr {$pad2 - 90}] [expr {$y1 + 10}] [expr {$pad2 - 10}] [expr {$y2 - 10}]
    local_rect via2 $placement [expr {$pad1 + 10}] [expr {$y1 + 10}] [expr {$pad1 + 80}] [expr {$y2 - 10}]
    local_rect metal2 $placement $pad1 $y1 [expr {$pad1 + 90}] $y2
    add_bar $top $placement $y1 $y2 [expr {$pad1 + 90}]
}

# CELL BUILDER
# rows: {band {left_element left_name left_nets} {right ...}} from the bottom up, with - for
# an empty left place. Bands are n (p-tap rings to vss), p (n-tap rings to vdd) or plain.
# twins: nets that trade places between the halves. Returns the trunks by net.
proc build_cell {cell rows order twins {pack 0} {own {}} {drops {}} {centre {}} {centre_columns 0}} {
    global bars keepout
    set bars {}
    set keepout {}
    cellname create $cell
    load $cell

    # Core width
    set span 0
    set centre_half [expr {$centre_columns > 0 ? $centre_columns * 200 + 10 : 0}]
    # With centre columns the MIM rows may overhang the centre, because no centre column
    # passes them.
    foreach row $rows {
        if {$centre_columns > 0 && [lindex $row 0] eq "plain"} { continue }
        set width [expr {($centre_columns > 0 ? 0 : 400) + 2 * $centre_half}]
        foreach item [lrange $row 1 end] {
            if {$item eq "-"} { continue }
            lassign [dict get [lindex $item 0] ring] x1 y1 x2 y2
            set width [expr {$width + $x2 - $x1 + [margin [lindex $item 0]] + ($centre_columns > 0 ? 100 : 300)}]
        }
        set span [expr {max($span, $width)}]
    }
    set left [expr {-$span / 2}]
    set right [expr {$span / 2}]

    # Rows and bands
    set y 0
    set previous ""
    set strips {}
    foreach row $rows {
        set band [lindex $row 0]
        set height 0
        foreach item [lrange $row 1 end] {
            if {$item eq "-"} { continue }
            lassign [dict get [lindex $item 0] ring] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
        if {$band ne $previous} {
            if {$previous ne ""} {
                set y [expr {$y + ($band eq "plain" || $previous eq "plain" ? 400 : $::band_gap)}]
            }
            if {$band ne "plain"} {
                lappend strips [list $band [expr {$y - 120}] 0]
            }
        } else {
            set y [expr {$y + ($band eq "plain" ? 400 : $::row_gap)}]
        }
        set yc [expr {$y + $height / 2}]
        set side 1
        foreach item [lrange $row 1 end] {
            if {$item eq "-"} {
                set side -1
                continue
            }
            lassign $item element name nets
            lassign [dict get $element ring] x1 y1 x2 y2
            set x1 [expr {$x1 - [margin $element]}]
            if {$side > 0} {
                set xc [expr {$left - $x1}]
            } else {
                set xc [expr {$right + $x1}]
            }
            set placement [list $xc $yc $side]
            place $element $name $xc $yc $side
            if {[dict get $element kind] eq "cap"} {
                lappend keepout [list [expr {$yc + $y1}] [expr {$yc + $y2}]]
            }
            wire_[dict get $element kind] $element $placement $nets
            set side -1
        }
        set y [expr {$y + $height}]
        if {$band ne "plain"} {
            lset strips end 2 $y
        }
        set previous $band
    }
    set top_y $y

    # Tap rings to the supplies
    foreach strip $strips {
        lassign $strip band y1 y2
        set net [expr {$band eq "n" ? "vss" : "vdd"}]
        foreach edge [list $left $right] sign {1 -1} {
            rect metal1 [expr {$edge - 23}] [expr {$y1 - 100}] [expr {$edge + 23}] $y2
            rect metal1 [expr {$edge - 26}] [expr {$y1 - 76}] [expr {$edge + 26}] [expr {$y1 - 4}]
            rect via1 [expr {$edge - 26}] [expr {$y1 - 70}] [expr {$edge + 26}] [expr {$y1 - 10}]
            lappend bars [list $net [expr {$y1 - 76}] [expr {$y1 - 4}] [expr {$edge + $sign * 32}] $sign]
        }
        if {$band eq "p"} {
            rect nwell [expr {$left - 60}] [expr {$y1 + 60}] [expr {$right + 60}] [expr {$y2 + 60}]
        }
    }

    # Trunk extents by net and side
    set nets {}
    foreach bar $bars {
        set net [lindex $bar 0]
        set key "$net,[lindex $bar 4]"
        if {![dict exists $nets $key]} {
            dict set nets $key [list [lindex $bar 1] [lindex $bar 2]]
        }
        lassign [dict get $nets $key] low high
        dict set nets $key [list [expr {min($low, [lindex $bar 1])}] [expr {max($high, [lindex $bar 2])}]]
    }
    set names {}
    foreach key [dict keys $nets] {
        set net [lindex [split $key ,] 0]
        if {[lsearch $names $net] < 0} { lappend names $net }
    }
    set ranked {}
    foreach net $order { if {[lsearch $names $net] >= 0} { lappend ranked $net } }
    foreach net $names { if {[lsearch $ranked $net] < 0} { lappend ranked $net } }

    balance nets $twins

    # Supply links below the core
    set link_y [expr {-1000}]
    set low_y {}
    foreach net {vdd vss} {
        if {[dict exists $nets "$net,1"] && [dict exists $nets "$net,-1"]} {
            set y2 $link_y
            set y1 [expr {$y2 - 300}]
            dict set low_y $net [list $y1 $y2]
            set link_y [expr {$y1 - 100}]
        }
    }
    set bottom_y $link_y

    # Signal links across the core
    # A net used on both sides is joined by an m4 link at the height of one of its own bars,
    # so that neither trunk runs past the net's rows. MIM rows keep their m4 to themselves.
    global keepout
    set taken $keepout
    set links {}
    foreach net $ranked {
        if {$net in {vdd vss} || $net in $centre || !([dict exists $nets "$net,1"] && [dict exists $nets "$net,-1"])} {
            continue
        }
        lassign [dict get $nets "$net,1"] a1 a2
        lassign [dict get $nets "$net,-1"] b1 b2
        set best ""
        foreach bar $bars {
            if {[lindex $bar 0] ne $net} { continue }
            set yc [expr {([lindex $bar 1] + [lindex $bar 2]) / 2}]
            set y1 [expr {$yc - 50}]
            set y2 [expr {$yc + 50}]
            if {[overlaps $taken $y1 $y2 70]} { continue }
            set cost [expr {max(0, $a1 - $y1) + max(0, $y2 - $a2) + max(0, $b1 - $y1) + max(0, $y2 - $b2)}]
            if {$best eq "" || $cost < [lindex $best 2]} { set best [list $y1 $y2 $cost] }
        }
        if {$best eq ""} { error "$cell: no room for the link of $net" }
        lassign $best y1 y2
        lappend taken [list $y1 $y2]
        dict set links $net [list $y1 $y2]
        foreach sign {1 -1} {
            lassign [dict get $nets "$net,$sign"] low high
            dict set nets "$net,$sign" [list [expr {min($low, $y1)}] [expr {max($high, $y2)}]]
        }
    }

    balance nets $twins

    # Trunk columns, nearest the core first
    # With packing, signal nets whose extents lie apart share a column. Supplies, the tail and
    # the nets in own take a column each, and the supplies and drops reach below the core.
    # Centre columns
    # Nets of both halves run in columns on the centre line, twins in mirrored places, and
    # their bars come in from both sides without a link.
    set centre_trunks {}
    set slots {}
    foreach net $ranked {
        if {$net ni $centre || [dict exists $centre_trunks $net]} { continue }
        set partner [expr {[dict exists $twins $net] ? [dict get $twins $net] : $net}]
        set group [expr {$partner ne $net && $partner in $names ? [list $net $partner] : [list $net]}]
        set spans {}
        foreach member $group {
            set y1 1000000000
            set y2 -1000000000
            foreach sign {1 -1} {
                if {[dict exists $nets "$member,$sign"]} {
                    lassign [dict get $nets "$member,$sign"] a b
                    set y1 [expr {min($y1, $a - 20)}]
                    set y2 [expr {max($y2, $b + 20)}]
                }
            }
            lappend spans [list $y1 $y2]
        }
        set choices {}
        for {set k 0} {$k < $centre_columns} {incr k} {
            lappend choices [list $k 1]
            if {[llength $group] == 1} { lappend choices [list $k -1] }
        }
        set placed 0
        foreach choice $choices {
            lassign $choice k side
            set fits 1
            foreach member $group span $spans sign [lrange [list $side [expr {-$side}]] 0 [llength $group]-1] {
                set used [expr {[dict exists $slots "$k,$sign"] ? [dict get $slots "$k,$sign"] : {}}]
                if {[overlaps $used {*}$span 80]} { set fits 0 }
            }
            if {!$fits} { continue }
            foreach member $group span $spans sign [lrange [list $side [expr {-$side}]] 0 [llength $group]-1] {
                dict lappend slots "$k,$sign" $span
                set x2 [expr {-$sign * ($k * 200 + 50)}]
                set x1 [expr {$x2 - $sign * 100}]
                dict set centre_trunks $member [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] {*}$span]
            }
            set placed 1
            break
        }
        if {!$placed} { error "$cell: no centre column for $net" }
    }

    # The right channel repeats the left one's columns, and a twin takes its partner's column
    # where it fits, so that both halves see the same neighbours.
    set trunks {}
    set extents {}
    set mirrored [lmap net $ranked { expr {[dict exists $twins $net] ? [dict get $twins $net] : $net} }]
    set places {}
    foreach sign {1 -1} {
        set edge [expr {$sign > 0 ? $left - $::channel_gap : $right + $::channel_gap}]
        set columns {}
        if {$sign < 0} {
            foreach column $left_columns {
                lassign $column inner outer open
                set width [expr {abs($outer - $inner)}]
                set outer [expr {$edge - $sign * $width}]
                lappend columns [list $edge $outer $open {}]
                set edge [expr {$outer - $sign * [internal $::trunk_space]}]
            }
        }
        foreach net [expr {$sign > 0 ? $ranked : $mirrored}] {
            set key "$net,$sign"
            if {![dict exists $nets $key] || $net in $centre} { continue }
            lassign [dict get $nets $key] y1 y2
            set y1 [expr {[dict exists $low_y $net] || $net in $drops ? $bottom_y : $y1 - 20}]
            set y2 [expr {$y2 + 20}]
            dict set extents $key [list $y1 $y2]
            set width [internal [trunk_width $net]]
            set shared [expr {$pack && $net ni $own && [trunk_width $net] == $::signal_width}]
            set found -1
            set partner [expr {[dict exists $twins $net] ? [dict get $twins $net] : $net}]
            if {$sign < 0 && [dict exists $places $partner]} {
                set k [dict get $places $partner]
                lassign [lindex $columns $k] inner outer open spans
                if {abs($outer - $inner) == $width && ($spans eq {} || ($open && $shared && ![overlaps $spans $y1 $y2 80]))} {
                    set found $k
                }
            }
            if {$found < 0 && $shared} {
                for {set k 0} {$k < [llength $columns]} {incr k} {
                    lassign [lindex $columns $k] inner outer open spans
                    if {$open && ![overlaps $spans $y1 $y2 80]} {
                        set found $k
                        break
                    }
                }
            }
            if {$found < 0} {
                set outer [expr {$edge - $sign * $width}]
                lappend columns [list $edge $outer $shared {}]
                set edge [expr {$outer - $sign * [internal $::trunk_space]}]
                set found [expr {[llength $columns] - 1}]
            }
            if {$sign > 0} { dict set places $net $found }
            lassign [lindex $columns $found] inner outer open spans
            lappend spans [list $y1 $y2]
            lset columns $found [list $inner $outer $open $spans]
            dict set trunks $key [list [expr {min($inner, $outer)}] [expr {max($inner, $outer)}]]
        }
        if {$sign > 0} { set left_columns $columns }
    }

    foreach net [dict keys $low_y] {
        lassign [dict get $low_y $net] y1 y2
        set a [dict get $trunks "$net,1"]
        set b [dict get $trunks "$net,-1"]
        rect metal2 [lindex $a 0] $y1 [lindex $b 1] $y2
        foreach t [list $a $b] {
            rect via2 [expr {[lindex $t 0] + 10}] $y1 [expr {[lindex $t 1] - 10}] $y2
        }
    }
    dict for {net span} $links {
        lassign $span y1 y2
        set a [dict get $trunks "$net,1"]
        set b [dict get $trunks "$net,-1"]
        rect metal4 [lindex $a 0] $y1 [lindex $b 1] $y2
        foreach t [list $a $b] {
            rect via3 [expr {[lindex $t 0] + 8}] [expr {$y1 + 8}] [expr {[lindex $t 1] - 8}] [expr {$y2 - 8}]
        }
    }

    # Centre bars
    # Where a bar from the left half crosses the centre line at the height of a bar from the
    # right half, one of them climbs to m4 through a via stack over its own element.
    set inward {}
    foreach bar $bars {
        lassign $bar net y1 y2 xinner sign xouter
        if {$net ni $centre} { continue }
        lassign [dict get $centre_trunks $net] tx1 tx2
        lappend inward [list $net $y1 $y2 [expr {min($xinner, $xouter, $tx1)}] [expr {max($xinner, $xouter, $tx2)}] \
            $sign $xouter $xinner]
    }
    # The climbing side alternates from one crossing to the next, so that twins carry equal
    # shares of m4.
    set climbers {}
    set count 0
    foreach bar $inward {
        lassign $bar net y1 y2 x1 x2 sign
        if {$sign < 0} { continue }
        foreach other $inward {
            lassign $other onet oy1 oy2 ox1 ox2 osign
            if {$osign < 0 && $onet ne $net && $oy1 < $y2 + 60 && $oy2 > $y1 - 60 && $x2 + 60 > $ox1} {
                lappend climbers [expr {$count % 2 ? $bar : $other}]
                incr count
            }
        }
    }
    foreach bar $inward {
        lassign $bar net y1 y2 x1 x2 sign xouter xinner
        lassign [dict get $centre_trunks $net] tx1 tx2
        if {$bar ni $climbers} {
            rect metal2 $x1 $y1 $x2 $y2
            rect via2 [expr {$tx1 + 10}] $y1 [expr {$tx2 - 10}] $y2
            continue
        }
        set yc [expr {($y1 + $y2) / 2}]
        if {[overlaps $keepout [expr {$yc - 50}] [expr {$yc + 50}] 70]} { error "$cell: m4 bar of $net in a MIM row" }
        set near [expr {-$sign * ($centre_half + 100)}]
        set far [expr {$near - $sign * 200}]
        set via_far [expr {$near - $sign * 80}]
        set via_near [expr {$near - $sign * 110}]
        set via_end [expr {$near - $sign * 192}]
        set ends [list [expr {$near + $sign * 20}] $far $xouter $xinner]
        rect metal2 [tcl::mathfunc::min {*}$ends] $y1 [tcl::mathfunc::max {*}$ends] $y2
        rect metal3 $near [expr {$yc - 50}] $far [expr {$yc + 50}]
        rect via2 [expr {$near - $sign * 10}] $y1 $via_far $y2
        rect via3 $via_near [expr {$yc - 42}] $via_end [expr {$yc + 42}]
        rect metal4 [expr {$sign > 0 ? $tx2 : $tx1}] [expr {$yc - 50}] $far [expr {$yc + 50}]
        rect via3 [expr {$tx1 + 8}] [expr {$yc - 42}] [expr {$tx2 - 8}] [expr {$yc + 42}]
    }
    dict for {net trunk} $centre_trunks {
        lassign $trunk tx1 tx2 y1 y2
        if {[overlaps $keepout $y1 $y2 100]} { error "$cell: centre column of $net passes a MIM row" }
        rect metal3 $tx1 $y1 $tx2 $y2
        box values $tx1 [expr {$y2 - 60}] $tx2 $y2
        label $net c metal3
    }

    # Bars and trunks
    foreach bar $bars {
        lassign $bar net y1 y2 xinner sign xouter
        if {$net in $centre} { continue }
        lassign [dict get $trunks "$net,$sign"] tx1 tx2
        if {$sign > 0} {
            rect metal2 $tx1 $y1 $xinner $y2
        } else {
            rect metal2 $xinner $y1 $tx2 $y2
        }
        rect via2 [expr {$tx1 + 10}] $y1 [expr {$tx2 - 10}] $y2
    }
    set result {}
    set extent {}
    foreach key [dict keys $trunks] {
        lassign [split $key ,] net sign
        lassign [dict get $trunks $key] tx1 tx2
        lassign [dict get $extents $key] y1 y2
        rect metal3 $tx1 $y1 $tx2 $y2
        box values $tx1 [expr {$y2 - 60}] $tx2 $y2
        label $net c metal3
        dict set result $key [list $tx1 $tx2 $y1 $y2]
        lappend extent $tx1 $tx2
    }
    property FIXED_BBOX "[tcl::mathfunc::min {*}$extent] $bottom_y [tcl::mathfunc::max {*}$extent] $top_y"
    save $cell
    return $result
}

# Twin nets get the union of their mirrored extents, so that the two halves of a pair carry
# equal trunks even where only one of them needs the length.
proc balance {name twins} {
    upvar $name nets
    dict for {net twin} $twins {
        if {[dict exists $nets "$net,1"] && [dict exists $nets "$twin,-1"]} {
            lassign [dict get $nets "$net,1"] a1 a2
            lassign [dict get $nets "$twin,-1"] b1 b2
            set span [list [expr {min($a1, $b1)}] [expr {max($a2, $b2)}]]
            dict set nets "$net,1" $span
            dict set nets "$twin,-1" $span
        }
    }
}

proc overlaps {spans y1 y2 space} {
    foreach span $spans {
        if {$y1 < [lindex $span 1] + $space && $y2 > [lindex $span 0] - $space} { return 1 }
    }
    return 0
}

proc margin {element} {
    if {[dict exists $element margin]} { return [dict get $element margin] }
    return 0
}

proc trunk_width {net} {
    if {$net in {vdd vss}} { return $::power_width }
    if {$net in {tail}} { return $::tail_width }
    return $::signal_width
}

proc fet {type w l nf {strap 0}} {
    return [dict merge [fet_cell $type $w $l $nf] [list strap [expr {max($strap, $::strap_min)}]]]
}

# Splits a finger count into units that differ by at most one finger.
proc split_fingers {nf units} {
    set result {}
    for {set k 0} {$k < $units} {incr k} {
        lappend result [expr {$nf / $units + ($k < $nf % $units ? 1 : 0)}]
    }
    return $result
}

# RECEIVER
set band_gap 600
set row_gap 140
set channel_gap 300
set rows {}
set tail_split [split_fingers $tail_nf $tail_units]
for {set k 0} {$k < $tail_units} {incr k 2} {
    set row [list n]
    foreach j [list $k [expr {$k + 1}]] {
        if {$j < $tail_units} {
            lappend row [list [fet nfet_01v8 $tail_w $tail_l [lindex $tail_split $j] $tail_strap] xtail_$j {tail ib vss}]
        }
    }
    lappend rows $row
}
lappend rows [list n [list [fet nfet_01v8 $ref_w $ref_l $ref_nf] xref {ib ib vss}]]

# Input pair in a common-centroid quad: each row holds one unit of each side, swapped
# from row to row.
set in_split [split_fingers $in_nf $in_units]
for {set k 0} {$k < $in_units} {incr k} {
    set unit [fet nfet_01v8_lvt $in_w $in_l [lindex $in_split $k] $in_strap]
    set p [list $unit xin_p_$k {n1 inp tail}]
    set n [list $unit xin_n_$k {n2 inn tail}]
    lappend rows [expr {$k % 2 ? [list n $n $p] : [list n $p $n]}]
}
set unit [fet nfet_01v8 $mirror_w $mirror_l $mirror_nf $mirror_strap]
lappend rows [list n [list $unit xmirror_in {n5 n5 s5}] [list $unit xmirror_out {n3 n5 s3}]]
lappend rows [list n - [list [fet nfet_01v8 $bufn_w $bufn_l $bufn_nf $buf_strap] xbuf_n {out n3 vss}]]

# The buffer's feedback resistor and output capacitor sit between the NMOS and PMOS bands, so
# that out and n3 stay within the buffer's rows.
lappend rows [list plain - [list [res_cell res_high_po $fback_w $fback_l] xfeedback {out n3}]]
lappend rows [list plain - [list [cap_cell $oband_w $oband_l] xout_band {out vss}]]

lappend rows [list p - [list [fet pfet_01v8 $bufp_w $bufp_l $bufp_nf $buf_strap] xbuf_p {out n3 vdd}]]
set unit [fet pfet_01v8_lvt $copy_w $copy_l $copy_nf $copy_strap]
lappend rows [list p [list $unit xcopy_p {n5 n1 vdd}] [list $unit xcopy_n {n3 n2 vdd}]]
set unit [fet pfet_01v8_lvt $load_w $load_l $load_nf $load_strap]
lappend rows [list p [list $unit xload_p {n1 cm vdd}] [list $unit xload_n {n2 cm vdd}]]

set unit [res_cell res_high_po $term_w $term_l]
lappend rows [list plain [list $unit xterm_p {inp ctr}] [list $unit xterm_n {inn ctr}]]
set unit [res_cell res_xhigh_po $bias_w $bias_l]
lappend rows [list plain [list $unit xbias_top {vdd ctr}] [list $unit xbias_bot {ctr vss}]]
set unit [res_cell res_high_po $cmfb_w $cmfb_l]
lappend rows [list plain [list $unit xcmfb_p {n1 cm}] [list $unit xcmfb_n {n2 cm}]]
set unit [res_cell res_high_po $degen_w $degen_l]
lappend rows [list plain [list $unit xdegen_in {s5 vss}] [list $unit xdegen_out {s3 vss}]]
lappend rows [list plain [list [cap_cell $band_w $band_l] xband {n1 n2}]]
lappend rows [list plain [list [cap_cell $decap_w $decap_l] xctr_decap {ctr vss}]]

# The first-stage outputs lie between the supply trunks rather than side by side.
set rx_trunks [build_cell rx $rows {n1 vss n2 vdd inp tail inn ib cm ctr n5 s5 n3 s3 out} \
    {n1 n2 n2 n1 inp inn inn inp n5 n3 n3 n5 s5 s3 s3 s5} 0 {} {inp inn ib}]

# DETECTOR
proc pair {band type wl wr nets_left nets_right names} {
    global pd_l
    set row [list $band [list [fet $type $wl $pd_l 1] [lindex $names 0] $nets_left]]
    if {$nets_right ne ""} {
        lappend row [list [fet $type $wr $pd_l 1] [lindex $names 1] $nets_right]
    }
    return $row
}
# The detector's bands and channels sit closer than the receiver's, because its wiring load
# sets the decision time.
set band_gap 300
set row_gap 0
set channel_gap 100
set rows {}
set unit [cap_cell $trim_w $trim_w]
lappend rows [list plain [list $unit xdp_trim {dpb vss}]]
lappend rows [list plain - [list $unit xdn_trim {dnb vss}]]

# Rows follow the signal from the data buffers up to the output, and the band changes between
# NMOS and PMOS wherever the next stage's gates are on the other type.
lappend rows [pair p pfet_01v8 $dp_w $dp_w {dpb d vdd} {dnb db vdd} {xdp1p xdn1p}]
lappend rows [pair n nfet_01v8 $dn_w $dn_w {dpb d vss} {dnb db vss} {xdp1n xdn1n}]
lappend rows [pair n nfet_01v8 $dn_w $dn_w {dp dpb vss} {dn dnb vss} {xdp2n xdn2n}]
lappend rows [pair p pfet_01v8 $dp_w $dp_w {dp dpb vdd} {dn dnb vdd} {xdp2p xdn2p}]
lappend rows [pair p pfet_01v8 $ck1p_w $ck2p_w {ckb clk vdd} {ck ckb vdd} {xck1p xck2p}]
lappend rows [pair n nfet_01v8 $ck1n_w $ck2n_w {ckb clk vss} {ck ckb vss} {xck1n xck2n}]
lappend rows [pair n nfet_01v8 $sa_tail_w 0 {s ck vss} "" {xtail}]
lappend rows [pair n nfet_01v8 $sa_in_w $sa_in_w {x1 dp s} {x2 dn s} {xinp xinn}]
lappend rows [pair n nfet_01v8 $latch_w $latch_w {outm outp x1} {outp outm x2} {xcrn1 xcrn2}]
lappend rows [pair p pfet_01v8 $latch_w $latch_w {x1 ck vdd} {x2 ck vdd} {xpre3 xpre4}]
lappend rows [pair p pfet_01v8 $latch_w $latch_w {outm ck vdd} {outp ck vdd} {xpre1 xpre2}]
lappend rows [pair p pfet_01v8 $latch_w $latch_w {outm outp vdd} {outp outm vdd} {xcrp1 xcrp2}]
lappend rows [pair p pfet_01v8 $logic_p_w $logic_p_w {set outm vdd} {reset outp vdd} {xsetp xresetp}]
lappend rows [pair n nfet_01v8 $logic_n_w $logic_n_w {set outm vss} {reset outp vss} {xsetn xresetn}]
lappend rows [pair n nfet_01v8 $logic_n_w $logic_n_w {q reset vss} {qb set vss} {xq1n xqb1n}]
lappend rows [pair n nfet_01v8 $logic_n_w $logic_n_w {q qb vss} {qb q vss} {xq2n xqb2n}]
lappend rows [pair p pfet_01v8 $logic_p_w $logic_p_w {q qb qtop} {qb q qbtop} {xq2p xqb2p}]
lappend rows [pair p pfet_01v8 $logic_p_w $logic_p_w {qtop reset vdd} {qbtop set vdd} {xq1p xqb1p}]
lappend rows [pair p pfet_01v8 $logic_p_w $logic_p_w {early qb vdd} {idle q vdd} {xoutp xdump}]
lappend rows [pair n nfet_01v8 $logic_n_w $logic_n_w {early qb vss} {idle q vss} {xoutn xdumn}]

# Nets of both halves run in the centre columns and nets of one half share the outer ones. The
# ports take outer columns of their own beyond the supplies, with the clock input outermost.
# The latch outputs q and qb keep out of the centre columns: beside set and reset there, they
# coupled the stored decision into the next one (0.5 to 1 ps of hysteresis).
set pd_trunks [build_cell bbpd $rows {dp dn dpb dnb x1 x2 s outm outp set reset q qb qtop qbtop ck ckb idle
    early d db vdd vss clk} \
    {d db db d dp dn dn dp dpb dnb dnb dpb x1 x2 x2 x1 outm outp outp outm set reset reset set
     q qb qb q qtop qbtop qbtop qtop} 1 {early d db clk} {} {ck ckb s outm outp set reset} 2]

# FRONT END
# The detector is raised until its clock input trunk faces the receiver's output trunk, and
# a short m4 run across the gap joins them.
cellname create frontend
load frontend
set gap [internal 6]
set rx_box [cellname list property rx FIXED_BBOX]
set pd_box [cellname list property bbpd FIXED_BBOX]
lassign [dict get $rx_trunks out,-1] out_x1 out_x2 out_y1 out_y2
lassign [dict get $pd_trunks clk,1] clk_x1 clk_x2 clk_y1 clk_y2
set rx_x 0
set rx_y 0
set pd_x [expr {[lindex $rx_box 2] + $gap - [lindex $pd_box 0]}]
set pd_y [expr {($out_y1 + $out_y2) / 2 - ($clk_y1 + $clk_y2) / 2}]
box values [lindex $rx_box 0] [lindex $rx_box 1] [lindex $rx_box 0] [lindex $rx_box 1]
getcell rx
identify xrx
box values [expr {$pd_x + [lindex $pd_box 0]}] [expr {$pd_y + [lindex $pd_box 1]}] \
    [expr {$pd_x + [lindex $pd_box 0]}] [expr {$pd_y + [lindex $pd_box 1]}]
getcell bbpd
identify xpd

proc port_label {net x1 y1 x2 y2} {
    rect metal4 $x1 $y1 $x2 $y2
    box values $x1 $y1 [expr {$x1 + 60}] $y2
    label $net c metal4
    port make
}

# Reference
set half [expr {[internal 0.6] / 2}]
set y [expr {($out_y1 + $out_y2) / 2}]
rect via3 [expr {$out_x1 + 8}] [expr {$y - $half + 8}] [expr {$out_x2 - 8}] [expr {$y + $half - 8}]
rect via3 [expr {$pd_x + $clk_x1 + 8}] [expr {$y - $half + 8}] [expr {$pd_x + $clk_x2 - 8}] [expr {$y + $half - 8}]
port_label ref $out_x1 [expr {$y - $half}] [expr {$pd_x + $clk_x2}] [expr {$y + $half}]

# Detector ports on their own trunks
# Each label sits on an m4 pad at the lower end of its trunk, outside every link.
foreach {net key} {fb d,1 fbb db,-1 early early,1} {
    lassign [dict get $pd_trunks $key] tx1 tx2 ty1 ty2
    set x1 [expr {$pd_x + $tx1}]
    set x2 [expr {$pd_x + $tx2}]
    set y1 [expr {$pd_y + $ty1}]
    set y2 [expr {$y1 + [internal 0.6]}]
    rect via3 [expr {$x1 + 8}] [expr {$y1 + 8}] [expr {$x2 - 8}] [expr {$y2 - 8}]
    port_label $net $x1 $y1 $x2 $y2
}

# Supply and receiver input ports on m4 runs below both cells
set ports {
    vdd   {rx vdd,-1 bbpd vdd,1}
    vss   {rx vss,-1 bbpd vss,1}
    inp   {rx inp,1}
    inn   {rx inn,1}
    ib    {rx ib,1}
}
set y [expr {min([lindex $rx_box 1], $pd_y + [lindex $pd_box 1]) - [internal 1]}]
foreach {net taps} $ports {
    set height [expr {$net in {vdd vss} ? [internal $power_width] : [internal 0.6]}]
    set y2 $y
    set y1 [expr {$y2 - $height}]
    set xs {}
    foreach {cell key} $taps {
        set trunk [dict get [expr {$cell eq "rx" ? $rx_trunks : $pd_trunks}] $key]
        set shift [expr {$cell eq "rx" ? $rx_x : $pd_x}]
        set lift [expr {$cell eq "rx" ? $rx_y : $pd_y}]
        lassign $trunk tx1 tx2 ty
        set tx1 [expr {$tx1 + $shift}]
        set tx2 [expr {$tx2 + $shift}]
        rect metal3 $tx1 $y1 $tx2 [expr {$ty + $lift}]
        rect via3 [expr {$tx1 + 8}] [expr {$y1 + 8}] [expr {$tx2 - 8}] [expr {$y2 - 8}]
        lappend xs $tx1 $tx2
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - [internal 1]}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + [internal 1]}]
    port_label $net $x1 $y1 $x2 $y2
    set y [expr {$y1 - [internal 1]}]
}
save frontend
gds write frontend.gds
quit -noprompt
