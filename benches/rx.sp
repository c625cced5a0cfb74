Rioma reference receiver additive jitter
.include circuits/bias.spice

.param fref=100meg
.param vcm={vdd/2}

.options method=trap
* KLU has no noise analysis
.options sparse

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vdd_rx vdd_rx 0 {vdd}
xbias vdd ib_rx ib_copy ib_spare vdd 0 bias

* BOARD SOURCE
* The board couples the sine through capacitors that are a short at 100 MHz, so the source
* is centred on the pins' own bias level and no DC flows in the termination.
vref_p src_p 0 dc {vcm} ac 1 sin({vcm} 0.2 {fref})
vref_n src_n 0 dc {vcm} sin({vcm} -0.2 {fref})
rboard_p src_p refp 50
rboard_n src_n refn 50

* DIVIDER OUTPUTS
* fb rises with ref, as in lock
vfb fb_src 0 pulse(0 {vdd} 0.6n 30p 30p {0.5/fref-30p} {1/fref})
vfbb fbb_src 0 pulse({vdd} 0 0.6n 30p 30p {0.5/fref-30p} {1/fref})
rfb fb_src fb 300
rfbb fbb_src fbb 300
cwire_fb fb 0 20f    $ wire estimate
cwire_fbb fbb 0 20f    $ wire estimate

* FRONT END
xfront refp refn fb fbb early ref ib_rx vdd 0 frontend
cwire_ref ref 0 10f    $ wire estimate
clogic_ref ref 0 5f
clogic_early early 0 5f

* FRONT END POWER COPY
* A second front end on its own supply, with the same source and loads, gives power_mw, which is the
* front end's (receiver and detector). The detector's own share is about 0.05 mW.
vcopy_p copy_src_p 0 dc {vcm} sin({vcm} 0.2 {fref})
vcopy_n copy_src_n 0 dc {vcm} sin({vcm} -0.2 {fref})
rcopy_p copy_src_p copy_p 50
rcopy_n copy_src_n copy_n 50
xfront_copy copy_p copy_n fb fbb copy_early copy_ref ib_copy vdd_rx 0 frontend
cwire_copy copy_ref 0 10f    $ wire estimate
clogic_copy copy_ref 0 5f
clogic_copy_early copy_early 0 5f

.control
set num_threads=1
set failed = 0

* The detector's first clock inverter output (xpd/ckb, flat in the drawn block)
set detector = xfront.xpd_ckb

* PIN AMPLITUDE
op
let half = v(vdd)/2
set vcm = $&half
set half = $&half
let vp = $vcm + 0.05
let vn = $vcm - 0.05
alter vref_p dc = $&vp
alter vref_n dc = $&vn
op
let amplitude = 0.02/(v(refp) - v(refn))
let amplitude_n = -amplitude
alter @vref_p[sin] = [ $vcm $&amplitude 100e6 ]
alter @vref_n[sin] = [ $vcm $&amplitude_n 100e6 ]
alter @vcopy_p[sin] = [ $vcm $&amplitude 100e6 ]
alter @vcopy_n[sin] = [ $vcm $&amplitude_n 100e6 ]

* DETECTOR THRESHOLD
* The detector switches where its first inverter output crosses half supply, which is not where
* ref does, so the pin difference that puts that node at half supply is found by bisection and
* ref's voltage there is the threshold. Halving stops at 12 nV at the pins, because an operating
* point holds its nodes only to about 1 uV and further halvings follow that tolerance.
let vp = $vcm - 0.05
let vn = $vcm + 0.05
alter vref_p dc = $&vp
alter vref_n dc = $&vn
op
if v($detector) < $half
  echo "error: the detector clock is high with the pins 100 mV below their crossing"
  set failed = 1
end
let vp = $vcm + 0.05
let vn = $vcm - 0.05
alter vref_p dc = $&vp
alter vref_n dc = $&vn
op
if v($detector) > $half
  echo "error: the detector clock is low with the pins 100 mV above their crossing"
  set failed = 1
end
set low = -0.1
set high = 0.1
repeat 24
  let middle = ($low + $high)/2
  set middle = $&middle
  let vp = $vcm + middle/2
  let vn = $vcm - middle/2
  alter vref_p dc = $&vp
  alter vref_n dc = $&vn
  op
  if v($detector) < $half
    set high = $middle
  else
    set low = $middle
  end
  destroy
end
let vp = $vcm + $middle/2
let vn = $vcm - $middle/2
alter vref_p dc = $&vp
alter vref_n dc = $&vn
op
let detector_error = v($detector) - $half
let vth = v(ref)
set vth = $&vth
let crossing = 1e3*(v(refp) - v(refn))
set crossing = $&crossing
if abs(detector_error) > 0.01
  echo "error: no input holds the detector clock at half supply"
  set failed = 1
end
if $vth < 0.2 | $vth > v(vdd) - 0.2
  echo "error: the detector threshold lies at ref = $vth V"
  set failed = 1
end

* OUTPUT NOISE
set vn_rms = 0
noise v(ref) vref_p dec 40 10k 10g
let vn_rms = onoise_total
set vn_rms = $&vn_rms
if $vn_rms <= 0
  echo "error: the noise analysis gave no output noise"
  set failed = 1
end
alter vref_p dc = $vcm
alter vref_n dc = $vcm

* EDGES AND POWER
* The judged edges are ref's first fall and rise after 15 ns, 0.6 to 1.1 ns after the pins cross
* at 15 and 20 ns, and the pins and the copy's supply are read over the cycle from 10 to 20 ns.
save v(refp) v(refn) v(ref) i(vdd_rx)
tran 1.5625p 22n 0 1.5625p
let pins = v(refp) - v(refn)
let ref_slope = deriv(v(ref))
let pins_pp = -1
let t_rise = -1
let t_fall = -1
let slope_rise = 0
let slope_fall = 0
let copy_current = 1
meas tran pins_pp pp pins from=10n to=20n > /dev/null
meas tran t_rise when v(ref)=$vth rise=1 td=15n > /dev/null
meas tran t_fall when v(ref)=$vth fall=1 td=15n > /dev/null
if t_rise > 0
  meas tran slope_rise find ref_slope at=$&t_rise > /dev/null
end
if t_fall > 0
  meas tran slope_fall find ref_slope at=$&t_fall > /dev/null
end
meas tran copy_current avg i(vdd_rx) from=10n to=20n > /dev/null
if abs(pins_pp - 0.8) > 0.01
  echo "error: the pins see $&pins_pp V peak to peak"
  set failed = 1
end
if t_rise < 0 | t_fall < 0 | slope_rise <= 0 | slope_fall >= 0 | copy_current >= 0
  echo "error: an edge or the supply current of the front end was not measured"
  set failed = 1
end
let power = -1e3*copy_current*2*$vcm
let delay = t_rise - 20n

* FIGURES
* power_mw is the front end's, receiver and detector.
if $failed = 0
  let jitter_fs = 1e15*$vn_rms/slope_rise
  let jitter_fall_fs = -1e15*$vn_rms/slope_fall
  let vn_uv = 1e6*$vn_rms
  let slope_v_per_ns = 1e-9*slope_rise
  let delay_ps = 1e12*delay
  let pins_mvpp = 1e3*pins_pp
  let threshold_mv = 1e3*$vth
  echo "jitter_fs = $&jitter_fs"
  echo "jitter_fall_fs = $&jitter_fall_fs"
  echo "power_mw = $&power"
  echo "slope_v_per_ns = $&slope_v_per_ns"
  echo "noise_uv = $&vn_uv"
  echo "crossing_mv = $crossing"
  echo "threshold_mv = $&threshold_mv"
  echo "delay_ps = $&delay_ps"
  echo "pins_mvpp = $&pins_mvpp"
else
  quit 1
end
.endc
.end
