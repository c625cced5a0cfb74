.subckt rioma_synth outp outn fb fbb ck_sd ser_clk band0 band1 band2 band3 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14 fine_b0 fine_b1 fine_b2 fine_b3 ib_dco ib_div vdd vss
xdco outp outn band0 band1 band2 band3 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14 fine_b0 fine_b1 fine_b2 fine_b3 ib_dco vdd vss dco
xcoil outp outn vss coil
xdiv2 outp outn div2p div2n ib_div vdd vss cml_div2
xdiv16 div2p div2n fb fbb ck_sd vdd vss tspc_div16
xobuf outp outn ser_clk vdd vss obuf
* WIRE ESTIMATES
cwire_div2p div2p vss 10f
cwire_div2n div2n vss 10f
.ends rioma_synth

.subckt rioma_top refp refn ser_clk early ref fb ck_sd band0 band1 band2 band3 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14 fine_b0 fine_b1 fine_b2 fine_b3 en vdd vss
xbias en ib_rx ib_dco ib_div vdd vss bias
xfront refp refn fb fbb early ref ib_rx vdd vss frontend
xsynth outp outn fb fbb ck_sd ser_clk band0 band1 band2 band3 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14 fine_b0 fine_b1 fine_b2 fine_b3 ib_dco ib_div vdd vss rioma_synth
* WIRE ESTIMATES
cwire_fb fb vss 20f
cwire_fbb fbb vss 20f
cwire_ck_sd ck_sd vss 30f
cwire_ref ref vss 10f
.ends rioma_top
