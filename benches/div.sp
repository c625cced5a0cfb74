divide-by-32 chain from the tank to fb and fbb

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param freq=3.12g
.param swing=1.2

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
vground vss 0 0
xbias vdd_bias ib_rx ib_dco ib_div vdd_bias vss bias
xrx_diode ib_rx ib_rx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdco_diode ib_dco ib_dco vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TANK SOURCE
vtank_p src_p 0 sin(0.9 {swing/4} {freq} 0 0 0)
vtank_n src_n 0 sin(0.9 {swing/4} {freq} 0 0 180)
rtank_p src_p tank_p 100
rtank_n src_n tank_n 100

* DIVIDERS
xdiv2 tank_p tank_n div2p div2n ib_div vdd vss cml_div2
cwire_div2p div2p vss 10f    $ wire estimate
cwire_div2n div2n vss 10f    $ wire estimate
xdiv16 div2p div2n fb fbb vdd vss tspc_div16

* DETECTOR AND COUNTER LOADS
cwire_fb fb vss 20f    $ wire estimate
cwire_fbb fbb vss 20f    $ wire estimate
xdetector_d vss fb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetector_db vss fbb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcounter fb vss vss vdd vdd counter_clock sky130_fd_sc_hd__clkbuf_2

.options method=trap

.control
set num_threads=1
let failed = 0
let worst_ratio = 32
let worst_duty = 50
let worst_skew = 0
let worst_power = 0

foreach frequency 3.12g 3.28g
  alterparam freq=$frequency
  reset

  * 50 steps a tank cycle at 3.28 GHz, and reset clears the saves
  save v(vdd) v(fb) v(fbb) v(tank_p) v(tank_n) i(vsupply)
  tran 1p 40n 0 6p

  let vmid = mean(v(vdd)) / 2
  let settle = 8n

  * FB EDGES
  let rise1 = -1
  let rise2 = -1
  let rise3 = -1
  let fall1 = -1
  let fall2 = -1
  meas tran rise1 when v(fb)=$&vmid rise=1 td=$&settle > /dev/null
  meas tran rise2 when v(fb)=$&vmid rise=2 td=$&settle > /dev/null
  meas tran rise3 when v(fb)=$&vmid rise=3 td=$&settle > /dev/null
  meas tran fall1 when v(fb)=$&vmid fall=1 td=$&rise1 > /dev/null
  meas tran fall2 when v(fb)=$&vmid fall=1 td=$&rise2 > /dev/null
  if rise1 < 0 | rise2 < rise1 | rise3 < rise2 | fall1 < rise1 | fall2 < rise2
    let failed = failed + 1
  end

  * INPUT CYCLES PER FB CYCLE
  * Each search after the first starts 50 ps past the last input edge, because a
  * time printed to six digits can land just before that edge and find it again.
  let ratio = 32
  foreach window 1 2
    if $window = 1
      let opening = rise1
      let closing = rise2
    else
      let opening = rise2
      let closing = rise3
    end
    let after = opening
    let cycles = 0
    let searches = 0
    let edge = 0
    while edge >= 0 & edge < closing & searches < 100
      let searches = searches + 1
      let edge = -1
      meas tran edge when v(tank_p)=v(tank_n) rise=1 td=$&after > /dev/null
      if edge > opening & edge < closing
        let cycles = cycles + 1
        let after = edge + 50e-12
      end
    end
    if edge < closing
      let failed = failed + 1
    end
    if abs(cycles - 32) > abs(ratio - 32)
      let ratio = cycles
    end
  end

  * DUTY AND SKEW
  let duty = 100 * (fall1 - rise1 + fall2 - rise2) / (rise3 - rise1)
  let early = rise1 - 1n
  let fbb_fall = -1
  let fbb_rise = -1
  meas tran fbb_fall when v(fbb)=$&vmid fall=1 td=$&early > /dev/null
  let early = fall1 - 1n
  meas tran fbb_rise when v(fbb)=$&vmid rise=1 td=$&early > /dev/null
  if fbb_fall < 0 | fbb_rise < 0
    let failed = failed + 1
  end
  let skew_rise = 1e12 * (fbb_fall - rise1)
  let skew_fall = 1e12 * (fbb_rise - fall1)
  let skew = skew_rise
  if abs(skew_fall) > abs(skew_rise)
    let skew = skew_fall
  end

  * SUPPLY POWER
  let current = 1
  meas tran current avg i(vsupply) from=$&rise1 to=$&rise3 > /dev/null
  let power = -1000 * current * vmid * 2
  if power <= 0
    let failed = failed + 1
  end

  * WORST OVER BOTH FREQUENCIES
  if abs(ratio - 32) > abs(worst_ratio - 32)
    let worst_ratio = ratio
  end
  if abs(duty - 50) > abs(worst_duty - 50)
    let worst_duty = duty
  end
  if abs(skew) > abs(worst_skew)
    let worst_skew = skew
  end
  if power > worst_power
    let worst_power = power
  end
end

if failed = 0
  echo "ratio = $&worst_ratio"
  echo "fb_duty_pct = $&worst_duty"
  echo "skew_ps = $&worst_skew"
  echo "power_mw = $&worst_power"
else
  echo "div bench: $&failed measurements failed"
end
.endc

.end
