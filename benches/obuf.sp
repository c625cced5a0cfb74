obuf duty and power at the serializer clock entry

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param freq=3.2g
.param swing=1.2

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* TANK SOURCE
vtank_p src_p 0 sin(0.9 {swing/4} {freq} 0 0 0)
vtank_n src_n 0 sin(0.9 {swing/4} {freq} 0 0 180)
rtank_p src_p tank_p 100
rtank_n src_n tank_n 100

* BUFFER AND ENTRY
xobuf tank_p tank_n ser_clk vdd vss obuf
cwire_ser ser_clk vss 20f    $ wire estimate
xentry ser_clk vss vss vdd vdd entry_out sky130_fd_sc_hd__clkinv_16
cload entry_out vss 60f

.options method=trap

.control
set num_threads=1
tran 0.5p 10.6n 0 1.5p

let vmid = mean(v(vdd)) / 2
let settle = 7n
let failed = 0
let worst = 50

* DUTY OF BOTH NODES
foreach node ser_clk entry_out
  let high = 0
  let first = -1
  meas tran first when v($node)=$&vmid rise=1 td=$&settle > /dev/null
  if first < 0
    let failed = failed + 1
  end
  let last = -1
  meas tran last when v($node)=$&vmid rise=11 td=$&settle > /dev/null
  if last < 0
    let failed = failed + 1
  end
  let cycle = 1
  while cycle <= 10
    set count = "$&cycle"
    let rising = -1
    let falling = -1
    meas tran rising when v($node)=$&vmid rise=$count td=$&settle > /dev/null
    meas tran falling when v($node)=$&vmid fall=1 td=$&rising > /dev/null
    if rising < 0 | falling < rising
      let failed = failed + 1
    end
    let high = high + falling - rising
    let cycle = cycle + 1
  end
  let duty = 100 * high / (last - first)
  if abs(duty - 50) > abs(worst - 50)
    let worst = duty
  end
end

* SUPPLY POWER
let current = 1
meas tran current avg i(vsupply) from=$&settle to=10.6n > /dev/null
let power = -1000 * current * vmid * 2
if power <= 0
  let failed = failed + 1
end

if failed = 0
  echo "duty_pct = $&worst"
  echo "power_mw = $&power"
else
  echo "obuf bench: $&failed measurements failed"
end
.endc

.end
