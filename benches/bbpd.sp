Rioma phase detector decisions through the front end
.include circuits/bias.spice
.include circuits/tspc_div16.spice

.param fref=100meg
.param vcm={vdd/2}

.options method=trap
* A decision turns on a fraction of a picosecond, so the time step follows a tight error bound rather
* than a fixed cap: 5 ps steps with these tolerances put the turning points within 0.06 ps of
* 0.25 ps steps at tt, in a twentieth of the time.
.options reltol=1e-4 trtol=1

* SUPPLIES AND BIAS
* The bias cell has its own supply, so that i(vdd) is the front end's alone.
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
xbias vdd_bias ib_rx ib_spare_dco ib_spare_div vdd_bias 0 bias

* BOARD SOURCE
vref_p src_p 0 dc {vcm} sin({vcm} 0.2 {fref})
vref_n src_n 0 dc {vcm} sin({vcm} -0.2 {fref})
rboard_p src_p refp 50
rboard_n src_n refn 50

* DIVIDER OUTPUTS
* d and db come from the divider's own drivers, on a supply of their own. Their inputs stand for
* the second coupled pair, with its 10 to 90 % times and its skew at tt in the div bench and
* 1 kohm of source.
* Edges are written by the control section once ref's own crossings are known.
vdriver vdd_driver 0 {vdd}
vd ds 0 pwl(0 {vdd} 1 {vdd})
vdb dbs 0 pwl(0 0 1 0)
rd ds d_drive 1k
rdb dbs db_drive 1k
xdriver_d d_drive d vdd_driver 0 tspc_div16_driver
xdriver_db db_drive db vdd_driver 0 tspc_div16_driver
cwire_d d 0 20f    $ wire estimate
cwire_db db 0 20f    $ wire estimate

* FRONT END
xfront refp refn d db early ref ib_rx vdd 0 frontend
cwire_ref ref 0 10f    $ wire estimate
clogic_ref ref 0 5f
clogic_early early 0 5f

.control
set num_threads=1
set failed = 0
set period = 10e-9
* linear ramps of 69 and 49 ps from 10 to 90 %, and db's input 3.9 ps after d's
set edge_rise = 86e-12
set edge_fall = 61e-12
set pair_skew = 3.9e-12
set step = 5e-12
save v(ref) v(d) v(db) v(ds) v(d_drive) v(db_drive) v(early) v(vdd) v(refp) v(refn) i(vdd)

* PIN AMPLITUDE
op
let half = v(vdd)/2
set vcm = $&half
set vth = $&half
let top = v(vdd)
set top = $&top
let vp = $vcm + 0.05
let vn = $vcm - 0.05
alter vref_p dc = $&vp
alter vref_n dc = $&vn
op
let amplitude = 0.02/(v(refp) - v(refn))
let amplitude_n = -amplitude
alter @vref_p[sin] = [ $vcm $&amplitude 100e6 ]
alter @vref_n[sin] = [ $vcm $&amplitude_n 100e6 ]
alter vref_p dc = $vcm
alter vref_n dc = $vcm

* REFERENCE AND PIN TIMING
* fb rises with ref's second edge by the source's own timing, which gives the delay from the source
* through the driver to the d pin. ref's crossings through the settling cycles place the first
* ramp, because its edge drifts by up to 5 ps while the receiver settles (extracted, fast).
* A driver inverts, so d's source falls as d rises, and every ramp is centred on its crossing.
set first = 10.6e-9
let fall = $first - $edge_fall/2
let fall_end = fall + $edge_fall
let rise = $first + $pair_skew - $edge_rise/2
let rise_end = rise + $edge_rise
let back_rise = $first - $edge_rise/2 + $period/2
let back_rise_end = back_rise + $edge_rise
let back_fall = fall + $pair_skew + $period/2
let back_fall_end = back_fall + $edge_fall
alter @vd[pwl] = [ 0 $top $&fall $top $&fall_end 0 $&back_rise 0 $&back_rise_end $top ]
alter @vdb[pwl] = [ 0 0 $&rise 0 $&rise_end $top $&back_fall $top $&back_fall_end 0 ]
let stop = $first + 15*$period + 2n
tran 1p $&stop 0 $step
let t_ref = -1
let t_ds = -1
let t_d = -1
meas tran t_ref when v(ref)=$vth rise=2 > /dev/null
meas tran t_ds when v(ds)=$vth fall=1 > /dev/null
meas tran t_d when v(d)=$vth rise=1 > /dev/null
if t_ref < 0 | t_ds < 0 | t_d < 0
  echo "error: ref or the d pin has no edge in the timing run"
  set failed = 1
end

* DRIVER EDGES
let input_low = 0.1*$top
let input_high = 0.9*$top
let input_fall = -1
let input_fall_end = -1
let input_rise = -1
let input_rise_end = -1
meas tran input_fall when v(d_drive)=$&input_high fall=1 > /dev/null
meas tran input_fall_end when v(d_drive)=$&input_low fall=1 > /dev/null
meas tran input_rise when v(db_drive)=$&input_low rise=1 > /dev/null
meas tran input_rise_end when v(db_drive)=$&input_high rise=1 > /dev/null
if input_fall < 0 | input_fall_end < input_fall | input_rise < 0 | input_rise_end < input_rise
  echo "error: a driver input has no whole edge in the timing run"
  set failed = 1
end
let t_db = -1
meas tran t_db when v(db)=$vth fall=1 > /dev/null
if t_db < 0
  echo "error: the db pin has no edge in the timing run"
  set failed = 1
end
let input_fall_ps = 1e12*(input_fall_end - input_fall)
let input_rise_ps = 1e12*(input_rise_end - input_rise)
let pin_skew_ps = 1e12*(t_db - t_d)
set input_fall_ps = $&input_fall_ps
set input_rise_ps = $&input_rise_ps
set pin_skew_ps = $&pin_skew_ps
set first = $&t_ref
let skew = t_ds - t_d
set skew = $&skew
let ref_delay = t_ref - $period
set ref_delay = $&ref_delay
set drifts = ( )
foreach cycle 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let edge_number = $cycle + 2
  let t_settling = -1
  meas tran t_settling when v(ref)=$vth rise=$&edge_number > /dev/null
  if t_settling < 0
    echo "error: ref has no edge in settling cycle $cycle"
    set failed = 1
  end
  let drift = 1e12*(t_settling - $first - $cycle*$period)
  set drifts = ( $drifts $&drift )
end

* PHASE RAMPS
* Each ramp opens with 15 cycles 48 ps away, so that every turning point is reached from a known
* decision and the receiver has settled from its operating point: its slow nodes move ref's edge
* for over 100 ns, which showed as 0.5 ps of false hysteresis at tt with one opening cycle. Two
* cycles at +52 and -52 ps then turn early up and down for its delay. The first stage brackets
* the turning points out to 40 ps, because the divider's drivers move them by up to 30 ps, and
* judges the decisions at 5 ps and more; the second places its leads 0.25 ps apart around them,
* on ref's crossings from the first, because ref settles by about 1 ps over its first cycles.
* early is read just before the next edge of ref.
* Vectors do not outlive a transient's plot, so the ramp keeps its state in variables.
set low_up = -100
set high_up = 100
set low_down = -100
set high_down = 100
set turn_up = 0
set turn_down = 0
set sign_errors = 0
set wrong_lead = 0
set delay = 0
set power = 0
foreach stage 1 2

  * LEADS OF THIS STAGE
  if $stage = 1
    set up_leads = ( -40 -24 -14 -8 -5 -3 -1 1 3 5 8 14 24 40 )
    set down_leads = ( 40 24 14 8 5 3 1 -1 -3 -5 -8 -14 -24 -40 )
  else
    set up_leads = ( )
    set down_leads = ( )
    foreach offset -0.875 -0.625 -0.375 -0.125 0.125 0.375 0.625 0.875
      let lead_up = $turn_up + $offset
      let lead_down = $turn_down - $offset
      set up_leads = ( $up_leads $&lead_up )
      set down_leads = ( $down_leads $&lead_down )
    end
  end
  set ramp_leads = ( -48 -48 -48 -48 -48 -48 -48 -48 -48 -48 -48 -48 -48 -48 -48 52 -52 $up_leads 48 $down_leads )

  * DATA EDGES
  * The edges go to the sources as vectors, because a number turned into a string keeps only six
  * digits, a picosecond at these times. For the same reason ref's crossings are kept as their
  * drift from the reference period, in picoseconds. The second stage takes every cycle's drift
  * from the first.
  let cycles = 0
  foreach lead $ramp_leads
    let cycles = cycles + 1
  end
  let data = vector(2 + 8*cycles)
  let data_bar = vector(2 + 8*cycles)
  let data[0] = 0
  let data[1] = $top
  let data_bar[0] = 0
  let data_bar[1] = 0
  let cycle = 0
  foreach lead $ramp_leads
    let crossing = $first + cycle*$period
    let index = cycle + 1
    if $stage = 1
      let index = min(index, 16)
    end
    set index = $&index
    let crossing = crossing + $drifts[$index]*1e-12
    let middle = crossing - $lead*1e-12 + $skew
    let times = vector(4)
    let times_bar = vector(4)
    let times[0] = middle - $edge_fall/2
    let times[1] = middle + $edge_fall/2
    let times[2] = middle + $period/2 - $edge_rise/2
    let times[3] = middle + $period/2 + $edge_rise/2
    let times_bar[0] = middle + $pair_skew - $edge_rise/2
    let times_bar[1] = middle + $pair_skew + $edge_rise/2
    let times_bar[2] = middle + $pair_skew + $period/2 - $edge_fall/2
    let times_bar[3] = middle + $pair_skew + $period/2 + $edge_fall/2
    foreach corner 0 1 2 3
      let at = 2 + 8*cycle + 2*$corner
      set at = $&at
      let data[$at] = times[$corner]
      let data_bar[$at] = times_bar[$corner]
      let at = at + 1
      set at = $&at
      let high = ($corner eq 1) or ($corner eq 2)
      let data[$at] = (1 - high)*$top
      let data_bar[$at] = high*$top
    end
    let cycle = cycle + 1
  end
  alter @vd[pwl] = data
  alter @vdb[pwl] = data_bar
  let ramp_stop = $first + cycle*$period
  set ramp_stop = $&ramp_stop
  tran 1p $ramp_stop 0 $step

  * DECISIONS AT THE PINS
  let low_up = $low_up
  let high_up = $high_up
  let low_down = $low_down
  let high_down = $high_down
  let sign_errors = $sign_errors
  let wrong_lead = $wrong_lead
  let worst_delay = $delay
  let cycle = 0
  let falling = 0
  set drifts = ( )
  foreach lead $ramp_leads
    let cycle = cycle + 1
    let edge_number = cycle + 1
    if $lead = 48
      let falling = 1
    end
    let t_ck = -1
    let t_d = -1
    meas tran t_ck when v(ref)=$vth rise=$&edge_number > /dev/null
    meas tran t_d when v(d)=$vth rise=$&cycle > /dev/null
    if t_ck < 0 | t_d < 0
      echo "error: an edge of ramp cycle $&cycle was not found"
      set failed = 1
      break
    end
    let drift = 1e12*(t_ck - $first - (cycle - 1)*$period)
    set drifts = ( $drifts $&drift )
    let t_sample = t_ck + $period - 0.2e-9
    let t_before = t_ck - 0.2e-9
    let early_sampled = -1
    let early_before = -1
    meas tran early_sampled find v(early) at=$&t_sample > /dev/null
    meas tran early_before find v(early) at=$&t_before > /dev/null
    if early_sampled < 0 | early_before < 0
      echo "error: early was not sampled in ramp cycle $&cycle"
      set failed = 1
      break
    end
    if early_sampled > $vth/2 & early_sampled < 1.5*$vth
      echo "error: early is undecided in ramp cycle $&cycle"
      set failed = 1
    end
    let lead_pin = 1e12*(t_ck - t_d)
    if (lead_pin > 0) ne (early_sampled > $vth)
      let wrong_lead = max(wrong_lead, abs(lead_pin))
      if abs(lead_pin) >= 5
        let sign_errors = sign_errors + 1
      end
    end
    if abs($lead) > 50 & ((early_before > $vth) ne (early_sampled > $vth))
      let t_q = -1
      meas tran t_q when v(early)=$vth cross=1 td=$&t_ck > /dev/null
      let worst_delay = max(worst_delay, t_q - t_ck)
    end
    if abs($lead) < 45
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
  set sign_errors = $&sign_errors
  set wrong_lead = $&wrong_lead
  set delay = $&worst_delay

  * POWER
  if $stage = 1
    let supply_current = 1
    let t_from = $first + $period
    meas tran supply_current avg i(vdd) from=$&t_from to=$ramp_stop > /dev/null
    if supply_current >= 0
      echo "error: supply current was not measured"
      set failed = 1
    end
    let power = -1e3*supply_current*2*$vth
    set power = $&power
  end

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
* power_mw is the whole front end's, receiver and detector, with fb toggling. clk_to_q_ps is the
* slower change of early after ref in the two cycles at 52 ps.
if $failed = 0
  let clk_to_q = 1e12*$delay
  if clk_to_q <= 0
    echo "error: early did not turn in the cycles at 15 ps"
    quit 1
  end
  let ref_delay_ps = 1e12*$ref_delay
  echo "sign_errors = $sign_errors"
  echo "clk_to_q_ps = $&clk_to_q"
  echo "wrong_lead_ps = $wrong_lead"
  echo "power_mw = $power"
  echo "hysteresis_ps = $hysteresis"
  echo "offset_ps = $offset"
  echo "ref_delay_ps = $&ref_delay_ps"
  echo "input_rise_ps = $input_rise_ps"
  echo "input_fall_ps = $input_fall_ps"
  echo "pin_skew_ps = $pin_skew_ps"
else
  quit 1
end
.endc
.end
