rioma_cosim smoke test
* Run from the project root after build/rtl/rioma_cosim.vvp is built. The preset is band 7,
* code 131.0, beta 5 LSB and alpha 1/64 LSB, and early is high for four decisions, then low.

.options method=trap
.param supply=1.8

* SOURCES
vsupply vdd 0 {supply}
vref_source ref_source 0 pulse(0 {supply} 2n 50p 50p 4.95n 10n)
rref ref_source ref 1k
cref ref 0 10f
* ck_sd rises 1 ns after each quarter of ref's period, four cycles a period
vck_sd_source ck_sd_source 0 pulse(0 {supply} 2.975n 50p 50p 1.2n 2.5n)
rck_sd ck_sd_source ck_sd 1k
cck_sd ck_sd 0 10f
vfb_source fb_source 0 pulse(0 {supply} 1.9n 50p 50p 4.95n 10n)
rfb fb_source fb 1k
cfb fb 0 10f
vearly_source early_source 0 pwl(0 {supply} 62.2n {supply} 62.25n 0)
rearly early_source early 1k
cearly early 0 10f
ven_source en_source 0 pwl(0 0 5n 0 5.05n {supply})
ren en_source en 1k
cen en 0 10f

* BRIDGES AND LOGIC
ainputs [ref ck_sd fb early en] [d_ref d_ck_sd d_fb d_early d_en] input_bridge
.model input_bridge adc_bridge in_low=0.9 in_high=0.9 rise_delay=1e-12 fall_delay=1e-12
alogic [d_ref d_ck_sd d_fb d_early d_en] [ d_band3 d_band2 d_band1 d_band0 d_fine_t14 d_fine_t13 d_fine_t12 d_fine_t11
+ d_fine_t10 d_fine_t9 d_fine_t8 d_fine_t7 d_fine_t6 d_fine_t5 d_fine_t4 d_fine_t3
+ d_fine_t2 d_fine_t1 d_fine_t0 d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_code7
+ d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_integral7
+ d_integral6 d_integral5 d_integral4 d_integral3 d_integral2 d_integral1 d_integral0 d_preset_loaded
+ ] logic
.model logic d_cosim simulation="ivlng" sim_args=["build/rtl/rioma_cosim.vvp" "+preset:tests/cases/cosim_preset.hex"] delay=1e-12
aoutputs [ d_band3 d_band2 d_band1 d_band0 d_fine_t14 d_fine_t13 d_fine_t12 d_fine_t11
+ d_fine_t10 d_fine_t9 d_fine_t8 d_fine_t7 d_fine_t6 d_fine_t5 d_fine_t4 d_fine_t3
+ d_fine_t2 d_fine_t1 d_fine_t0 d_fine_b3 d_fine_b2 d_fine_b1 d_fine_b0 d_code7
+ d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_integral7
+ d_integral6 d_integral5 d_integral4 d_integral3 d_integral2 d_integral1 d_integral0 d_preset_loaded
+ ]
+ [ band3 band2 band1 band0 fine_t14 fine_t13 fine_t12 fine_t11
+ fine_t10 fine_t9 fine_t8 fine_t7 fine_t6 fine_t5 fine_t4 fine_t3
+ fine_t2 fine_t1 fine_t0 fine_b3 fine_b2 fine_b1 fine_b0 code7
+ code6 code5 code4 code3 code2 code1 code0 integral7
+ integral6 integral5 integral4 integral3 integral2 integral1 integral0 preset_loaded
+ ] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={supply} out_undef=0.9 t_rise=50p t_fall=50p

.control
set num_threads=1
tran 1p 100n 0 6.25p

* DECODED PINS
let code = (v(code0) gt 0.9) + 2*(v(code1) gt 0.9) + 4*(v(code2) gt 0.9) + 8*(v(code3) gt 0.9) + 16*(v(code4) gt 0.9) + 32*(v(code5) gt 0.9) + 64*(v(code6) gt 0.9) + 128*(v(code7) gt 0.9)
let integral = (v(integral0) gt 0.9) + 2*(v(integral1) gt 0.9) + 4*(v(integral2) gt 0.9) + 8*(v(integral3) gt 0.9) + 16*(v(integral4) gt 0.9) + 32*(v(integral5) gt 0.9) + 64*(v(integral6) gt 0.9) + 128*(v(integral7) gt 0.9)
let band = (v(band0) gt 0.9) + 2*(v(band1) gt 0.9) + 4*(v(band2) gt 0.9) + 8*(v(band3) gt 0.9)
let binary = (v(fine_b0) gt 0.9) + 2*(v(fine_b1) gt 0.9) + 4*(v(fine_b2) gt 0.9) + 8*(v(fine_b3) gt 0.9)
let units = (v(fine_t0) gt 0.9) + (v(fine_t1) gt 0.9) + (v(fine_t2) gt 0.9) + (v(fine_t3) gt 0.9) + (v(fine_t4) gt 0.9)
let units = units + (v(fine_t5) gt 0.9) + (v(fine_t6) gt 0.9) + (v(fine_t7) gt 0.9) + (v(fine_t8) gt 0.9) + (v(fine_t9) gt 0.9)
let units = units + (v(fine_t10) gt 0.9) + (v(fine_t11) gt 0.9) + (v(fine_t12) gt 0.9) + (v(fine_t13) gt 0.9) + (v(fine_t14) gt 0.9)
let loaded = v(preset_loaded) gt 0.9

* CHECKS
* Before en rises the banks show the preset. Reset is released at the ref edge of 22 ns, and the
* first decision reaches the code at the ref edge of 32 ns and the banks through the ck_sd
* stage at 35.5 ns. The decision that early went low reaches them at 75.5 ns.
set names = ( loaded band code units binary code band code units binary integral code units binary integral )
set times = ( 4n 4n 4n 4n 4n 31n 38n 38n 38n 38n 38n 78n 78n 78n 78n )
set wanted = ( 1 7 131 8 3 131 7 136 8 8 131 126 7 14 131 )
let failures = 0
let index = 0
repeat 15
  let index = index + 1
  set name = $names[$&index]
  set time = $times[$&index]
  set expected = $wanted[$&index]
  let found = -1
  meas tran found find $name at=$time
  if abs(found - $expected) gt 0.01
    echo cosim_smoke: $name at $time is $&found, expected $expected
    let failures = failures + 1
  end
end
echo cosim_smoke: $&index checks $&failures failed
if failures gt 0
  quit 1
end
quit 0
.endc
.end
