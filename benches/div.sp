divide-by-32 chain from the tank to fb and fbb, with the sigma-delta clock ck_sd

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param freq=3.12g
.param swing=1.2

* SUPPLY AND BIAS
* The logic's clock buffers have a supply of their own, so that i(vsupply) is the dividers' alone.
vsupply vdd 0 {vdd}
vbias_supply vdd_bias 0 {vdd}
vlogic vdd_logic 0 {vdd}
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
xdiv16 div2p div2n fb fbb ck_sd vdd vss tspc_div16

* DETECTOR AND COUNTER LOADS
cwire_fb fb vss 20f    $ wire estimate
cwire_fbb fbb vss 20f    $ wire estimate
xdetector_d vss fb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetector_db vss fbb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcounter fb vss vss vdd_logic vdd_logic counter_clock sky130_fd_sc_hd__clkbuf_2

* SIGMA-DELTA CLOCK TREE
cwire_ck_sd ck_sd vss 30f    $ wire estimate
xsd_clock ck_sd vss vss vdd_logic vdd_logic sd_clock sky130_fd_sc_hd__clkbuf_8

.options method=trap

.control
set num_threads=1
let failed = 0
let worst_ratio = 32
let worst_duty = 50
let worst_skew = 0
let worst_delay = 0
let worst_power = 0
let worst_sd_ratio = 8
let worst_sd_duty = 50
let worst_sd_edge = 0
let worst_pair_rise = 0
let worst_pair_fall = 0
let worst_pair_skew = 0

foreach frequency 3.12g 3.28g
  alterparam freq=$frequency
  reset

  * 50 steps a tank cycle at 3.28 GHz, and reset clears the saves
  save v(vdd) v(fb) v(fbb) v(ck_sd) v(tank_p) v(tank_n) v(div2p) v(div2n) i(vsupply)
  save v(xdiv16.clock1) v(xdiv16.clock2) v(xdiv16.clock3) v(xdiv16.clock4) v(xdiv16.divided)
  save v(xdiv16.second_true) v(xdiv16.second_comp)
  tran 1p 40n 0 6p

  let vmid = mean(v(vdd)) / 2
  let vlow = 0.2 * vmid
  let vhigh = 1.8 * vmid
  let settle = 8n
  let tank_period = 1 / $frequency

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

  * DELAY FROM THE TANK TO FB
  * Each node's causing edge is its last crossing before the next node's edge, searched from
  * one period of the node back, so every stage must switch within half a period of its input.
  set chain = ( second_true divided clock4 clock3 clock2 clock1 div2 tank )
  set chain_cycles = ( 32 32 16 8 4 2 2 1 )
  let moment = rise2
  foreach link 1 2 3 4 5 6 7 8
    let after = moment - $chain_cycles[$link] * tank_period
    let latest = -1
    let edge = 0
    let searches = 0
    while edge >= 0 & edge < moment & searches < 4
      let searches = searches + 1
      let edge = -1
      if $link = 8
        meas tran edge when v(tank_p)=v(tank_n) cross=1 td=$&after > /dev/null
      end
      if $link = 7
        meas tran edge when v(div2p)=v(div2n) cross=1 td=$&after > /dev/null
      end
      if $link < 7
        meas tran edge when v(xdiv16.$chain[$link])=$&vmid cross=1 td=$&after > /dev/null
      end
      if edge > after & edge < moment
        let latest = edge
        let after = edge + 50e-12
      end
    end
    if latest < 0
      echo "error: no edge of $chain[$link] before the next stage's edge"
      let failed = failed + 1
      break
    end
    let stage = 1e12 * (moment - latest)
    echo "delay from $chain[$link] to the next stage = $&stage ps"
    let moment = latest
  end
  let delay = 1e12 * (rise2 - moment)

  * CK_SD CYCLES, DUTY AND EDGES
  * Every ck_sd cycle of one fb period is counted on its own.
  let sd_ratio = 8
  let sd_high = 0
  let sd_span = 0
  let sd_rise = -1
  meas tran sd_rise when v(ck_sd)=$&vmid rise=1 td=$&rise1 > /dev/null
  if sd_rise < 0
    let failed = failed + 1
  end
  foreach sd_cycle 1 2 3 4
    let sd_next = -1
    let sd_fall = -1
    let after = sd_rise + 50e-12
    meas tran sd_next when v(ck_sd)=$&vmid rise=1 td=$&after > /dev/null
    meas tran sd_fall when v(ck_sd)=$&vmid fall=1 td=$&after > /dev/null
    if sd_next < 0 | sd_fall < 0 | sd_fall > sd_next
      let failed = failed + 1
      break
    end
    let sd_high = sd_high + sd_fall - sd_rise
    let sd_span = sd_span + sd_next - sd_rise
    let cycles = 0
    let searches = 0
    let edge = 0
    let after = sd_rise
    while edge >= 0 & edge < sd_next & searches < 30
      let searches = searches + 1
      let edge = -1
      meas tran edge when v(tank_p)=v(tank_n) rise=1 td=$&after > /dev/null
      if edge > sd_rise & edge < sd_next
        let cycles = cycles + 1
        let after = edge + 50e-12
      end
    end
    if edge < sd_next
      let failed = failed + 1
    end
    if abs(cycles - 8) > abs(sd_ratio - 8)
      let sd_ratio = cycles
    end
    let sd_rise = sd_next
  end
  let sd_duty = 100 * sd_high / sd_span

  * 10 TO 90 % EDGES
  * ck_sd at the clock buffer's input, and the second coupled pair that drives fb and fbb
  set edge_nodes = ( ck_sd xdiv16.second_true xdiv16.second_comp )
  let sd_edge = 0
  let pair_rise = 0
  let pair_fall = 0
  foreach index 1 2 3
    let low_rise = -1
    let high_rise = -1
    let high_fall = -1
    let low_fall = -1
    meas tran low_rise when v($edge_nodes[$index])=$&vlow rise=1 td=$&rise1 > /dev/null
    meas tran high_rise when v($edge_nodes[$index])=$&vhigh rise=1 td=$&low_rise > /dev/null
    meas tran high_fall when v($edge_nodes[$index])=$&vhigh fall=1 td=$&rise1 > /dev/null
    meas tran low_fall when v($edge_nodes[$index])=$&vlow fall=1 td=$&high_fall > /dev/null
    if low_rise < 0 | high_rise < 0 | high_fall < 0 | low_fall < 0
      let failed = failed + 1
      break
    end
    let rising = 1e12 * (high_rise - low_rise)
    let falling = 1e12 * (low_fall - high_fall)
    if $index = 1
      let sd_edge = max(rising, falling)
    else
      let pair_rise = max(pair_rise, rising)
      let pair_fall = max(pair_fall, falling)
    end
  end

  * SECOND COUPLED PAIR SKEW
  * second_comp's rise after second_true's fall, at the inputs of fb's rising edge
  let pair_from = rise2 - 0.5n
  let pair_fall_at = -1
  let pair_rise_at = -1
  meas tran pair_fall_at when v(xdiv16.second_true)=$&vmid fall=1 td=$&pair_from > /dev/null
  meas tran pair_rise_at when v(xdiv16.second_comp)=$&vmid rise=1 td=$&pair_from > /dev/null
  if pair_fall_at < 0 | pair_rise_at < 0 | pair_fall_at > rise2
    let failed = failed + 1
  end
  let pair_skew = 1e12 * (pair_rise_at - pair_fall_at)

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
  if delay > worst_delay
    let worst_delay = delay
  end
  if power > worst_power
    let worst_power = power
  end
  if abs(sd_ratio - 8) > abs(worst_sd_ratio - 8)
    let worst_sd_ratio = sd_ratio
  end
  if abs(sd_duty - 50) > abs(worst_sd_duty - 50)
    let worst_sd_duty = sd_duty
  end
  if sd_edge > worst_sd_edge
    let worst_sd_edge = sd_edge
  end
  if pair_rise > worst_pair_rise
    let worst_pair_rise = pair_rise
  end
  if pair_fall > worst_pair_fall
    let worst_pair_fall = pair_fall
  end
  if abs(pair_skew) > abs(worst_pair_skew)
    let worst_pair_skew = pair_skew
  end
end

if failed = 0
  echo "ratio = $&worst_ratio"
  echo "fb_duty_pct = $&worst_duty"
  echo "skew_ps = $&worst_skew"
  echo "delay_ps = $&worst_delay"
  echo "power_mw = $&worst_power"
  echo "ck_sd_ratio = $&worst_sd_ratio"
  echo "ck_sd_duty_pct = $&worst_sd_duty"
  echo "ck_sd_edge_ps = $&worst_sd_edge"
  echo "pair_rise_ps = $&worst_pair_rise"
  echo "pair_fall_ps = $&worst_pair_fall"
  echo "pair_skew_ps = $&worst_pair_skew"
else
  echo "div bench: $&failed measurements failed"
end
.endc

.end
