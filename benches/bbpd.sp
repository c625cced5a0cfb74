Rioma phase detector decisions

.param per=10n
.param t0=2n
.param tclk=200p
.param tdata=30p
.param lead=5p
.param skew=0
.param trise={t0+tclk/2-tdata/2+skew}

.options method=trap

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE CLOCK
vck cks 0 pulse(0 {vdd} {t0} {tclk} {tclk} {per/2-tclk} {per})
rck cks clk 150
cwire_clk clk 0 15f

* DIVIDER OUTPUTS
* fb leads ref by lead in the first cycle of each pair and lags it by lead in the second
vd ds 0 pwl(0 0 {trise-lead} 0 {trise-lead+tdata} {vdd} {trise+per/2} {vdd} {trise+per/2+tdata} 0
+ {trise+per+lead} 0 {trise+per+lead+tdata} {vdd} {trise+1.5*per} {vdd} {trise+1.5*per+tdata} 0 {2*per} 0) r=0
vdb dbs 0 pwl(0 {vdd} {trise-lead} {vdd} {trise-lead+tdata} 0 {trise+per/2} 0 {trise+per/2+tdata} {vdd}
+ {trise+per+lead} {vdd} {trise+per+lead+tdata} 0 {trise+1.5*per} 0 {trise+1.5*per+tdata} {vdd} {2*per} {vdd}) r=0
rd ds d 300
rdb dbs db 300
cwire_d d 0 20f
cwire_db db 0 20f

* DETECTOR
xpd clk d db early vdd 0 bbpd
clogic_early early 0 5f

.control
set num_threads=1
set failed = 0
set checked = ( 3 4 5 6 )

* PIN SKEW
tran 0.5p 65n 0 0.5p
let vth = v(vdd)[0]/2
set vth = $&vth
let error = 0
foreach k $checked
  let t_cks = -1
  let t_ds = -1
  let t_ck = -1
  let t_d = -1
  meas tran t_cks when v(cks)=$vth rise=$k > /dev/null
  meas tran t_ds when v(ds)=$vth rise=$k > /dev/null
  meas tran t_ck when v(clk)=$vth rise=$k > /dev/null
  meas tran t_d when v(d)=$vth rise=$k > /dev/null
  if t_cks < 0 | t_ds < 0 | t_ck < 0 | t_d < 0
    echo "error: an edge of cycle $k was not found"
    set failed = 1
  end
  let error = error + ((t_ck - t_d) - (t_cks - t_ds))/4
end
set skew = $&error
alterparam skew = $skew

* DECISIONS
* Each lead runs six cycles and judges the last four, where early must alternate.
set resolution = 0
set resolved = 1
foreach lead 5 2 1 0.5
  let lead_s = $lead*1e-12
  set lead_s = $&lead_s
  alterparam lead = $lead_s
  reset
  tran 0.5p 65n 0 0.5p
  let errors = 0
  let worst_delay = 0
  let worst_skew = 0
  foreach k $checked
    let t_ck = -1
    let t_d = -1
    meas tran t_ck when v(clk)=$vth rise=$k > /dev/null
    meas tran t_d when v(d)=$vth rise=$k > /dev/null
    if t_ck < 0 | t_d < 0
      echo "error: an edge of cycle $k was not found"
      set failed = 1
      let t_ck = 0
    end
    let lead_pin = t_ck - t_d
    let worst_skew = max(worst_skew, abs(abs(lead_pin) - $lead_s))
    let t_sample = t_ck + 4.8n
    let early_sampled = -1
    meas tran early_sampled find v(early) at=$&t_sample > /dev/null
    let t_before = t_ck - 0.2n
    let early_before = -1
    meas tran early_before find v(early) at=$&t_before > /dev/null
    if early_sampled < 0 | early_before < 0
      echo "error: early was not sampled in cycle $k"
      set failed = 1
    end
    if (lead_pin > 0) ne (early_sampled > $vth)
      let errors = errors + 1
    end
    if (early_before > $vth) ne (early_sampled > $vth)
      let t_q = -1
      meas tran t_q when v(early)=$vth cross=1 td=$&t_ck > /dev/null
      let worst_delay = max(worst_delay, t_q - t_ck)
    end
  end
  if worst_skew > 0.2e-12
    echo "error: pin leads are off their target by up to $&worst_skew s"
    set failed = 1
  end
  if $lead = 5
    set sign_errors = $&errors
    set delay = $&worst_delay
    let supply_current = 1
    meas tran supply_current avg i(vdd) from=20n to=60n > /dev/null
    if supply_current >= 0
      echo "error: supply current was not measured"
      set failed = 1
    end
    let power = -1e6*supply_current*2*$vth
    set power = $&power
  end
  if errors > 0
    set resolved = 0
  end
  if $resolved = 1
    set resolution = $lead
  end
end

* HYSTERESIS
* Each ramp opens with a cycle 12 ps away, so that every turning point is reached from a known decision.
* The ramps run at a 3 ns period to keep the bench short, and early is read just before the next clock.
* Vectors do not outlive a transient's plot, so the ramp keeps its state in variables.
let top = 2*$vth
set top = $&top
set ramp_period = 3e-9
set ramp_first = 2e-9
let ramp_width = $ramp_period/2 - 200e-12
alter @vck[pulse] = [ 0 $top $ramp_first 200e-12 200e-12 $&ramp_width $ramp_period ]
set low_up = -100
set high_up = 100
set low_down = -100
set high_down = 100
set turn_up = 0
set turn_down = 0
foreach stage 1 2

  * LEADS OF THIS STAGE
  if $stage = 1
    set up_leads = ( -8 -6 -4 -2 0 2 4 6 8 )
    set down_leads = ( 8 6 4 2 0 -2 -4 -6 -8 )
  else
    set up_leads = ( )
    set down_leads = ( )
    foreach step -0.875 -0.625 -0.375 -0.125 0.125 0.375 0.625 0.875
      let lead_up = $turn_up + $step
      let lead_down = $turn_down - $step
      set up_leads = ( $up_leads $&lead_up )
      set down_leads = ( $down_leads $&lead_down )
    end
  end
  set ramp_leads = ( -12 $up_leads 12 $down_leads )

  * DATA EDGES
  set data = ( 0 0 )
  set data_bar = ( 0 $top )
  let cycle = 0
  foreach lead $ramp_leads
    let rise = $ramp_first + cycle*$ramp_period + 85e-12 - $lead*1e-12 + $skew
    let rise_end = rise + 30e-12
    let fall = rise + $ramp_period/2
    let fall_end = fall + 30e-12
    set data = ( $data $&rise 0 $&rise_end $top $&fall $top $&fall_end 0 )
    set data_bar = ( $data_bar $&rise $top $&rise_end 0 $&fall 0 $&fall_end $top )
    let cycle = cycle + 1
  end
  alter @vd[pwl] = [ $data ]
  alter @vdb[pwl] = [ $data_bar ]
  let ramp_stop = $ramp_first + cycle*$ramp_period
  tran 1p $&ramp_stop 0 1p

  * DECISIONS AT THE PINS
  let low_up = $low_up
  let high_up = $high_up
  let low_down = $low_down
  let high_down = $high_down
  let cycle = 0
  let falling = 0
  foreach lead $ramp_leads
    let cycle = cycle + 1
    if $lead > 11
      let falling = 1
    end
    if abs($lead) < 11
      let t_ck = -1
      let t_d = -1
      meas tran t_ck when v(clk)=$vth rise=$&cycle > /dev/null
      meas tran t_d when v(d)=$vth rise=$&cycle > /dev/null
      if t_ck < 0 | t_d < 0
        echo "error: an edge of ramp cycle $&cycle was not found"
        set failed = 1
        break
      end
      let t_sample = t_ck + $ramp_period - 0.2e-9
      let early_sampled = -1
      meas tran early_sampled find v(early) at=$&t_sample > /dev/null
      if early_sampled < 0
        echo "error: early was not sampled in ramp cycle $&cycle"
        set failed = 1
        break
      end
      if early_sampled > $vth/2 & early_sampled < 1.5*$vth
        echo "error: early is undecided in ramp cycle $&cycle"
        set failed = 1
      end
      let lead_pin = 1e12*(t_ck - t_d)
      if falling = 0
        if early_sampled > $vth
          let high_up = min(high_up, lead_pin)
        else
          let low_up = max(low_up, lead_pin)
        end
      else
        if early_sampled > $vth
          let high_down = min(high_down, lead_pin)
        else
          let low_down = max(low_down, lead_pin)
        end
      end
    end
  end
  set low_up = $&low_up
  set high_up = $&high_up
  set low_down = $&low_down
  set high_down = $&high_down

  * TURNING POINTS
  if low_up < -99 | high_up > 99 | low_down < -99 | high_down > 99
    echo "error: a ramp never changes the decision"
    set failed = 1
    break
  end
  if low_up > high_up | low_down > high_down
    echo "error: the decisions are not monotonic in the phase advance of fb"
    set failed = 1
    break
  end
  let turn_up = (low_up + high_up)/2
  let turn_down = (low_down + high_down)/2
  set turn_up = $&turn_up
  set turn_down = $&turn_down
end
let hysteresis = $turn_up - $turn_down
let offset = ($turn_up + $turn_down)/2
set hysteresis = $&hysteresis
set offset = $&offset

* FIGURES
if $failed = 0
  let clk_to_q = 1e12*$delay
  echo "sign_errors = $sign_errors"
  if $sign_errors = 0
    echo "clk_to_q_ps = $&clk_to_q"
  end
  if $resolution > 0
    echo "resolution_ps = $resolution"
  end
  echo "power_uw = $power"
  echo "hysteresis_ps = $hysteresis"
  echo "offset_ps = $offset"
else
  quit 1
end
.endc
.end
