bias bench
.include circuits/bias.spice

* SUPPLY AND ENABLE
vdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 pwl(0 0 1u {vdd} 6u {vdd} 6.05u 0 8u 0 8.05u {vdd})
xdut en ib_rx ib_dco ib_div vdd 0 bias

* LOADS
vmrx ib_rx rx 0
vmdco ib_dco dco 0
vmdiv ib_div div 0
xlrx rx rx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldco dco dco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldiv div div 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
tran 2n 12u
meas tran irx_ua avg i(vmrx) from=5u to=6u
meas tran idco_ua avg i(vmdco) from=5u to=6u
meas tran idiv_ua avg i(vmdiv) from=5u to=6u
meas tran ioff_ua avg i(vmdco) from=7.5u to=8u
meas tran irestart_ua avg i(vmdco) from=11u to=12u
let supply_power = -v(vdd)*i(vdd)
meas tran psupply avg supply_power from=5u to=6u
if irx_ua = 0 or idco_ua = 0 or ioff_ua = 0 or irestart_ua = 0
  echo "bias bench: a measure failed"
  quit 1
end
let ib_ua = idco_ua * 1e6
let ib_rx_ua = irx_ua * 1e6
let ib_div_ua = idiv_ua * 1e6
let off_ua = ioff_ua * 1e6
let restart_ua = irestart_ua * 1e6
let power_uw = psupply * 1e6
echo "ib_ua = $&ib_ua"
echo "ib_rx_ua = $&ib_rx_ua"
echo "ib_div_ua = $&ib_div_ua"
echo "off_ua = $&off_ua"
echo "restart_ua = $&restart_ua"
echo "power_uw = $&power_uw"
.endc
.end
