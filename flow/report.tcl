# LIBRARIES AND DESIGN
define_corners slow fast typical
read_liberty -corner slow $env(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $env(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $env(LIBERTY)/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $env(RESULTS)/6_final.odb
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
foreach corner {slow fast typical} {
  read_spef -corner $corner $env(RESULTS)/6_final.spef
}
set clocks {ref ck_sd fb}

# SLACK
# A corner with no timed path keeps an infinite slack, which is written as a word so that the
# reader fails on it.
proc slack_ns {slack} {
  if {abs($slack) > 1e-6} {
    return "untimed"
  }
  return [format "%.4f" [expr {$slack * 1e9}]]
}

# Worst slack of the paths that a clock captures, over every path group (its own, the
# crossings' path delays and the recovery checks).
proc clock_slack_ns {corner min_max clock} {
  set paths [find_timing_paths -to [get_clocks $clock] -path_delay $min_max -scenes $corner \
    -group_path_count 1 -endpoint_path_count 1]
  if {[llength $paths] == 0} {
    return "untimed"
  }
  set worst 1e30
  foreach path $paths {
    set worst [expr {min($worst, [get_property $path slack])}]
  }
  return [format "%.4f" $worst]
}

set report [open $env(TIMING_REPORT) w]
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts $report "corner $corner"
  puts $report "setup_slack_ns [slack_ns [sta::worst_slack_scene $scene max]]"
  puts $report "hold_slack_ns [slack_ns [sta::worst_slack_scene $scene min]]"
  foreach clock $clocks {
    puts $report "clock $clock setup_slack_ns [clock_slack_ns $corner max $clock]\
      hold_slack_ns [clock_slack_ns $corner min $clock]"
  }
}

# The constraints give the crossing from ck_sd to ref no exception, because the logic has none.
set crossing [find_timing_paths -from [get_clocks ck_sd] -to [get_clocks ref] -path_delay min_max \
  -unconstrained -group_path_count 1]
puts $report "paths ck_sd ref [llength $crossing]"
close $report

foreach corner {slow fast} {
  foreach clock $clocks {
    foreach min_max {max min} {
      report_checks -path_delay $min_max -to [get_clocks $clock] -scenes $corner -group_path_count 1 \
        -format full_clock_expanded -fields {slew cap fanout} >> $env(PATH_REPORT)
    }
  }
}

# TYPICAL AREA AND POWER
# Both reference clocks at the nominal 100 MHz and ck_sd at 3.2 GHz / 8. early toggles in about
# half the reference cycles while the loop tracks, the register port and the resets stay still,
# and the rest follows from the cells.
create_clock -name ref -period 10.0 [get_ports clk]
create_clock -name fb -period 10.0 [get_ports fb]
create_clock -name ck_sd -period 2.5 [get_ports ck_sd]
set_propagated_clock [all_clocks]
set_power_activity -input_ports [get_ports early] -activity 0.5 -clock ref
set_power_activity -input_ports [get_ports {reg_we reg_addr[*] reg_wdata[*] en reg_reset_n}] -activity 0.0

# Fill, tap, decap and diode cells count in neither figure. Cells are named by the database's
# own names from here on.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
set physical {}
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE" || [string match "*decap*" [$master getName]]} {
    lappend physical [$instance getName]
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}

# CLOCK TREES
# A tree is every buffer, inverter and clock gate that its clock reaches from the port before
# the flip-flops.
proc tree_kind {instance} {
  set master [[$instance getMaster] getName]
  if {[string match "*dlclkp*" $master]} {
    return "gate"
  }
  set cell [lindex [get_lib_cells -quiet */$master] 0]
  if {$cell ne "" && ([get_property $cell is_buffer] || [get_property $cell is_inverter])} {
    return "buffer"
  }
  return ""
}

proc clock_tree {port} {
  set block [ord::get_db_block]
  set nets [list [[$block findBTerm $port] getNet]]
  set tree [dict create buffer {} gate {}]
  set seen {}
  while {[llength $nets]} {
    set nets [lassign $nets net]
    foreach iterm [$net getITerms] {
      set instance [$iterm getInst]
      set name [$instance getName]
      if {![$iterm isInputSignal] || [dict exists $seen $name]} {
        continue
      }
      set kind [tree_kind $instance]
      if {$kind eq ""} {
        continue
      }
      dict set seen $name 1
      dict lappend tree $kind $name
      foreach output [$instance getITerms] {
        if {[$output isOutputSignal] && [$output getNet] ne "NULL"} {
          lappend nets [$output getNet]
        }
      }
    }
  }
  return $tree
}

set ports {ref clk ck_sd ck_sd fb fb}
set owner {}
foreach clock $clocks {
  set tree [clock_tree [dict get $ports $clock]]
  dict set trees $clock $tree
  foreach name [concat [dict get $tree buffer] [dict get $tree gate]] {
    dict set owner $name $clock
  }
}
foreach clock $clocks {
  set registers {}
  foreach cell [all_registers -clock $clock -cells] {
    set name [[sta::sta_to_db_inst $cell] getName]
    if {![dict exists $owner $name]} {
      lappend registers $name
      dict set owner $name $clock
    }
  }
  dict set flops $clock $registers
}
foreach name $physical {
  dict set owner $name other
}

# COMBINATIONAL LOGIC BY DOMAIN
# A gate belongs to the fastest clock whose flip-flops reach it: ck_sd, then fb, then ref,
# which also takes the gates that only the input ports reach.
proc fanout_cells {starts stop} {
  set block [ord::get_db_block]
  set reached {}
  set instances {}
  foreach name $starts {
    lappend instances [$block findInst $name]
  }
  while {[llength $instances]} {
    set instances [lassign $instances instance]
    foreach output [$instance getITerms] {
      if {![$output isOutputSignal] || [$output getNet] eq "NULL"} {
        continue
      }
      foreach iterm [[$output getNet] getITerms] {
        set next [$iterm getInst]
        set name [$next getName]
        if {![$iterm isInputSignal] || [dict exists $stop $name] || [dict exists $reached $name]} {
          continue
        }
        dict set reached $name 1
        lappend instances $next
      }
    }
  }
  return [dict keys $reached]
}

set logic {}
foreach clock {ck_sd fb} {
  foreach name [fanout_cells [dict get $flops $clock] $owner] {
    if {![dict exists $logic $name]} {
      dict set logic $name $clock
    }
  }
}
foreach instance [$block getInsts] {
  set name [$instance getName]
  if {![dict exists $owner $name] && ![dict exists $logic $name]} {
    dict set logic $name ref
  }
}

set report [open $env(TYPICAL_REPORT) w]
puts $report "cells $cells"
puts $report [format "cell_area_um2 %.1f" $area]
set core [$block getCoreArea]
puts $report [format "core_area_um2 %.1f" \
  [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]
foreach clock $clocks {
  set tree [dict get $trees $clock]
  puts $report "clock_tree $clock buffers [llength [dict get $tree buffer]]\
    gates [llength [dict get $tree gate]] flops [llength [dict get $flops $clock]]"
}
close $report
report_power -scene typical >> $env(TYPICAL_REPORT)

# POWER BY DOMAIN
# Every cell's power at the typical view, summed by clock domain and by group. Fill, tap, decap
# and diode cells go in the row other.
proc add_power {clock group names} {
  global sums
  set scene [sta::find_scene typical]
  foreach name $names {
    set power [lindex [sta::instance_power [sta::find_instance $name] $scene] 3]
    dict set sums $clock $group [expr {[dict get $sums $clock $group] + $power}]
  }
}

proc domain_power {path} {
  global clocks trees flops logic physical sums
  set sums {}
  foreach clock [concat $clocks other] {
    foreach group {flops tree logic} {
      dict set sums $clock $group 0.0
    }
  }
  foreach clock $clocks {
    set tree [dict get $trees $clock]
    add_power $clock tree [concat [dict get $tree buffer] [dict get $tree gate]]
    add_power $clock flops [dict get $flops $clock]
  }
  dict for {name clock} $logic {
    add_power $clock logic [list $name]
  }
  add_power other logic $physical
  set report [open $path a]
  puts $report "Power by clock domain (Watts)"
  puts $report "domain flops tree logic"
  foreach clock [concat $clocks other] {
    puts $report [format "%s %.4e %.4e %.4e" $clock [dict get $sums $clock flops] \
      [dict get $sums $clock tree] [dict get $sums $clock logic]]
  }
  close $report
}

# SIMULATED ACTIVITY
# Each window's VCD replaces the activity of every pin that it names, which is every pin but the
# antenna diodes'.
if {[llength $env(POWER_RUNS)] == 0 || [llength $env(POWER_RUNS)] % 2} {
  error "POWER_RUNS must hold pairs of a VCD and its report"
}
foreach {vcd path} $env(POWER_RUNS) {
  read_vcd -scope $env(ACTIVITY_SCOPE) $vcd
  report_activity_annotation -report_unannotated > $path
  report_power -scene typical >> $path
  domain_power $path
}
