.subckt rioma_synth outp outn fb fbb ser_clk band0 band1 band2 band3 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14 fine_t15 fine_t16 fine_t17 fine_t18 fine_t19 fine_t20 fine_t21 fine_t22 fine_t23 fine_t24 fine_t25 fine_t26 fine_t27 fine_t28 fine_t29 fine_t30 fine_t31 fine_t32 fine_t33 fine_t34 fine_t35 fine_t36 fine_t37 fine_t38 fine_t39 fine_t40 fine_t41 fine_t42 fine_t43 fine_t44 fine_t45 fine_t46 fine_t47 fine_t48 fine_t49 fine_t50 fine_t51 fine_t52 fine_t53 fine_t54 fine_t55 fine_t56 fine_t57 fine_t58 fine_t59 fine_t60 fine_t61 fine_t62 fine_l0 fine_l1 ib_dco ib_div vdd vss
xdco outp outn band0 band1 band2 band3 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14 fine_t15 fine_t16 fine_t17 fine_t18 fine_t19 fine_t20 fine_t21 fine_t22 fine_t23 fine_t24 fine_t25 fine_t26 fine_t27 fine_t28 fine_t29 fine_t30 fine_t31 fine_t32 fine_t33 fine_t34 fine_t35 fine_t36 fine_t37 fine_t38 fine_t39 fine_t40 fine_t41 fine_t42 fine_t43 fine_t44 fine_t45 fine_t46 fine_t47 fine_t48 fine_t49 fine_t50 fine_t51 fine_t52 fine_t53 fine_t54 fine_t55 fine_t56 fine_t57 fine_t58 fine_t59 fine_t60 fine_t61 fine_t62 fine_l0 fine_l1 ib_dco vdd vss dco
xcoil outp outn vss coil
xdiv2 outp outn div2p div2n ib_div vdd vss cml_div2
xdiv16 div2p div2n fb fbb vdd vss tspc_div16
xobuf outp outn ser_clk vdd vss obuf
* WIRE ESTIMATES
cwire_div2p div2p vss 10f
cwire_div2n div2n vss 10f
.ends rioma_synth

.subckt rioma_top refp refn ser_clk early ref fb band0 band1 band2 band3 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14 fine_t15 fine_t16 fine_t17 fine_t18 fine_t19 fine_t20 fine_t21 fine_t22 fine_t23 fine_t24 fine_t25 fine_t26 fine_t27 fine_t28 fine_t29 fine_t30 fine_t31 fine_t32 fine_t33 fine_t34 fine_t35 fine_t36 fine_t37 fine_t38 fine_t39 fine_t40 fine_t41 fine_t42 fine_t43 fine_t44 fine_t45 fine_t46 fine_t47 fine_t48 fine_t49 fine_t50 fine_t51 fine_t52 fine_t53 fine_t54 fine_t55 fine_t56 fine_t57 fine_t58 fine_t59 fine_t60 fine_t61 fine_t62 fine_l0 fine_l1 en vdd vss
xbias en ib_rx ib_dco ib_div vdd vss bias
xfront refp refn fb fbb early ref ib_rx vdd vss frontend
xsynth outp outn fb fbb ser_clk band0 band1 band2 band3 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14 fine_t15 fine_t16 fine_t17 fine_t18 fine_t19 fine_t20 fine_t21 fine_t22 fine_t23 fine_t24 fine_t25 fine_t26 fine_t27 fine_t28 fine_t29 fine_t30 fine_t31 fine_t32 fine_t33 fine_t34 fine_t35 fine_t36 fine_t37 fine_t38 fine_t39 fine_t40 fine_t41 fine_t42 fine_t43 fine_t44 fine_t45 fine_t46 fine_t47 fine_t48 fine_t49 fine_t50 fine_t51 fine_t52 fine_t53 fine_t54 fine_t55 fine_t56 fine_t57 fine_t58 fine_t59 fine_t60 fine_t61 fine_t62 fine_l0 fine_l1 ib_dco ib_div vdd vss rioma_synth
* WIRE ESTIMATES
cwire_fb fb vss 20f
cwire_fbb fbb vss 20f
cwire_ref ref vss 10f
.ends rioma_top
