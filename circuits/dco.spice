.subckt dco outp outn band0 band1 band2 band3 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14 fine_t15 fine_t16 fine_t17 fine_t18 fine_t19 fine_t20 fine_t21 fine_t22 fine_t23 fine_t24 fine_t25 fine_t26 fine_t27 fine_t28 fine_t29 fine_t30 fine_t31 fine_t32 fine_t33 fine_t34 fine_t35 fine_t36 fine_t37 fine_t38 fine_t39 fine_t40 fine_t41 fine_t42 fine_t43 fine_t44 fine_t45 fine_t46 fine_t47 fine_t48 fine_t49 fine_t50 fine_t51 fine_t52 fine_t53 fine_t54 fine_t55 fine_t56 fine_t57 fine_t58 fine_t59 fine_t60 fine_t61 fine_t62 fine_l0 fine_l1 ib vdd vss

* TAIL BIAS
xmbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 uA diode, low overdrive
xmmirror pgate ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 ; x10 into the pmos diode
xmpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 ; 50 uA a finger
xmtail tail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=50 ; band 0 current, low vt and wide for headroom
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2 ; shorts the tail at twice the tank frequency

* CORE
xmn1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20 ; wide, so the pairs fit above the tail at slow
xmn2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=20
xmp1 outp outn tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=60 ; low vt, so both pairs fit in 1.71 V
xmp2 outn outp tail tail sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=60
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=16.4 l=16.4 m=2 ; centres the band range on 3.2 GHz

* COARSE BANK
xmbandn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one driver pair a band bit
xmbandp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgaten0 gate0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; scaled with its switches
xmgatep0 gate0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmtailseg0 tail pgate source0 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; tail grows with band as the coil q falls
xmsegswitch0 source0 bandb0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; switched at the source, so pgate takes no charge
xcbandp0 outp platep0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=1 ; 62 fF differential a unit
xcbandn0 outn platen0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=1
xmswitch0 platep0 gate0 platen0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 ; q of 34 on at 3.2 GHz
xmdownp0 platep0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds the plates at 0 V on or off, 1 ns to recover after a band change
xmdownn0 platen0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbandn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbandp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgaten1 gate1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgatep1 gate1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmtailseg1 tail pgate source1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
xmsegswitch1 source1 bandb1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xcbandp1 outp platep1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=2
xcbandn1 outn platen1 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=2
xmswitch1 platep1 gate1 platen1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
xmdownp1 platep1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xmdownn1 platen1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
xmbandn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbandp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgaten2 gate2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmgatep2 gate2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmtailseg2 tail pgate source2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4
xmsegswitch2 source2 bandb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xcbandp2 outp platep2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=4
xcbandn2 outn platen2 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=4
xmswitch2 platep2 gate2 platen2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32
xmdownp2 platep2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xmdownn2 platen2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
xmbandn3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbandp3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgaten3 gate3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmgatep3 gate3 bandb3 vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xmtailseg3 tail pgate source3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8
xmsegswitch3 source3 bandb3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
xcbandp3 outp platep3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=8
xcbandn3 outn platen3 sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=8
xmswitch3 platep3 gate3 platen3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=64
xmdownp3 platep3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
xmdownn3 platen3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8

* FINE BANK
xmfinent0 wellt0 fine_t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum driver, wells carry no differential current
xmfinept0 wellt0 fine_t0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt0 outp wellt0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4 ; one lsb a device
xvarnt0 outn wellt0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent1 wellt1 fine_t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept1 wellt1 fine_t1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt1 outp wellt1 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt1 outn wellt1 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent2 wellt2 fine_t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept2 wellt2 fine_t2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt2 outp wellt2 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt2 outn wellt2 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent3 wellt3 fine_t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept3 wellt3 fine_t3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt3 outp wellt3 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt3 outn wellt3 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent4 wellt4 fine_t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept4 wellt4 fine_t4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt4 outp wellt4 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt4 outn wellt4 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent5 wellt5 fine_t5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept5 wellt5 fine_t5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt5 outp wellt5 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt5 outn wellt5 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent6 wellt6 fine_t6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept6 wellt6 fine_t6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt6 outp wellt6 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt6 outn wellt6 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent7 wellt7 fine_t7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept7 wellt7 fine_t7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt7 outp wellt7 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt7 outn wellt7 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent8 wellt8 fine_t8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept8 wellt8 fine_t8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt8 outp wellt8 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt8 outn wellt8 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent9 wellt9 fine_t9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept9 wellt9 fine_t9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt9 outp wellt9 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt9 outn wellt9 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent10 wellt10 fine_t10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept10 wellt10 fine_t10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt10 outp wellt10 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt10 outn wellt10 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent11 wellt11 fine_t11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept11 wellt11 fine_t11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt11 outp wellt11 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt11 outn wellt11 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent12 wellt12 fine_t12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept12 wellt12 fine_t12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt12 outp wellt12 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt12 outn wellt12 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent13 wellt13 fine_t13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept13 wellt13 fine_t13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt13 outp wellt13 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt13 outn wellt13 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent14 wellt14 fine_t14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept14 wellt14 fine_t14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt14 outp wellt14 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt14 outn wellt14 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent15 wellt15 fine_t15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept15 wellt15 fine_t15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt15 outp wellt15 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt15 outn wellt15 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent16 wellt16 fine_t16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept16 wellt16 fine_t16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt16 outp wellt16 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt16 outn wellt16 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent17 wellt17 fine_t17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept17 wellt17 fine_t17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt17 outp wellt17 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt17 outn wellt17 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent18 wellt18 fine_t18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept18 wellt18 fine_t18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt18 outp wellt18 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt18 outn wellt18 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent19 wellt19 fine_t19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept19 wellt19 fine_t19 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt19 outp wellt19 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt19 outn wellt19 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent20 wellt20 fine_t20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept20 wellt20 fine_t20 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt20 outp wellt20 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt20 outn wellt20 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent21 wellt21 fine_t21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept21 wellt21 fine_t21 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt21 outp wellt21 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt21 outn wellt21 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent22 wellt22 fine_t22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept22 wellt22 fine_t22 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt22 outp wellt22 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt22 outn wellt22 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent23 wellt23 fine_t23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept23 wellt23 fine_t23 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt23 outp wellt23 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt23 outn wellt23 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent24 wellt24 fine_t24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept24 wellt24 fine_t24 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt24 outp wellt24 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt24 outn wellt24 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent25 wellt25 fine_t25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept25 wellt25 fine_t25 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt25 outp wellt25 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt25 outn wellt25 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent26 wellt26 fine_t26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept26 wellt26 fine_t26 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt26 outp wellt26 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt26 outn wellt26 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent27 wellt27 fine_t27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept27 wellt27 fine_t27 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt27 outp wellt27 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt27 outn wellt27 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent28 wellt28 fine_t28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept28 wellt28 fine_t28 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt28 outp wellt28 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt28 outn wellt28 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent29 wellt29 fine_t29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept29 wellt29 fine_t29 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt29 outp wellt29 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt29 outn wellt29 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent30 wellt30 fine_t30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept30 wellt30 fine_t30 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt30 outp wellt30 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt30 outn wellt30 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent31 wellt31 fine_t31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept31 wellt31 fine_t31 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt31 outp wellt31 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt31 outn wellt31 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent32 wellt32 fine_t32 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept32 wellt32 fine_t32 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt32 outp wellt32 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt32 outn wellt32 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent33 wellt33 fine_t33 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept33 wellt33 fine_t33 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt33 outp wellt33 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt33 outn wellt33 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent34 wellt34 fine_t34 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept34 wellt34 fine_t34 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt34 outp wellt34 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt34 outn wellt34 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent35 wellt35 fine_t35 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept35 wellt35 fine_t35 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt35 outp wellt35 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt35 outn wellt35 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent36 wellt36 fine_t36 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept36 wellt36 fine_t36 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt36 outp wellt36 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt36 outn wellt36 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent37 wellt37 fine_t37 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept37 wellt37 fine_t37 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt37 outp wellt37 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt37 outn wellt37 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent38 wellt38 fine_t38 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept38 wellt38 fine_t38 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt38 outp wellt38 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt38 outn wellt38 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent39 wellt39 fine_t39 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept39 wellt39 fine_t39 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt39 outp wellt39 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt39 outn wellt39 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent40 wellt40 fine_t40 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept40 wellt40 fine_t40 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt40 outp wellt40 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt40 outn wellt40 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent41 wellt41 fine_t41 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept41 wellt41 fine_t41 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt41 outp wellt41 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt41 outn wellt41 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent42 wellt42 fine_t42 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept42 wellt42 fine_t42 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt42 outp wellt42 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt42 outn wellt42 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent43 wellt43 fine_t43 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept43 wellt43 fine_t43 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt43 outp wellt43 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt43 outn wellt43 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent44 wellt44 fine_t44 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept44 wellt44 fine_t44 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt44 outp wellt44 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt44 outn wellt44 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent45 wellt45 fine_t45 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept45 wellt45 fine_t45 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt45 outp wellt45 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt45 outn wellt45 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent46 wellt46 fine_t46 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept46 wellt46 fine_t46 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt46 outp wellt46 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt46 outn wellt46 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent47 wellt47 fine_t47 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept47 wellt47 fine_t47 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt47 outp wellt47 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt47 outn wellt47 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent48 wellt48 fine_t48 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept48 wellt48 fine_t48 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt48 outp wellt48 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt48 outn wellt48 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent49 wellt49 fine_t49 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept49 wellt49 fine_t49 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt49 outp wellt49 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt49 outn wellt49 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent50 wellt50 fine_t50 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept50 wellt50 fine_t50 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt50 outp wellt50 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt50 outn wellt50 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent51 wellt51 fine_t51 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept51 wellt51 fine_t51 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt51 outp wellt51 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt51 outn wellt51 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent52 wellt52 fine_t52 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept52 wellt52 fine_t52 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt52 outp wellt52 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt52 outn wellt52 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent53 wellt53 fine_t53 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept53 wellt53 fine_t53 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt53 outp wellt53 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt53 outn wellt53 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent54 wellt54 fine_t54 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept54 wellt54 fine_t54 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt54 outp wellt54 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt54 outn wellt54 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent55 wellt55 fine_t55 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept55 wellt55 fine_t55 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt55 outp wellt55 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt55 outn wellt55 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent56 wellt56 fine_t56 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept56 wellt56 fine_t56 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt56 outp wellt56 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt56 outn wellt56 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent57 wellt57 fine_t57 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept57 wellt57 fine_t57 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt57 outp wellt57 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt57 outn wellt57 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent58 wellt58 fine_t58 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept58 wellt58 fine_t58 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt58 outp wellt58 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt58 outn wellt58 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent59 wellt59 fine_t59 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept59 wellt59 fine_t59 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt59 outp wellt59 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt59 outn wellt59 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent60 wellt60 fine_t60 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept60 wellt60 fine_t60 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt60 outp wellt60 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt60 outn wellt60 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent61 wellt61 fine_t61 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept61 wellt61 fine_t61 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt61 outp wellt61 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt61 outn wellt61 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinent62 wellt62 fine_t62 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinept62 wellt62 fine_t62 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpt62 outp wellt62 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnt62 outn wellt62 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinenl0 welll0 fine_l0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinepl0 welll0 fine_l0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpl0 outp welll0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18
xvarnl0 outn welll0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18
xmfinenl1 welll1 fine_l1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinepl1 welll1 fine_l1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpl1 outp welll1 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=2
xvarnl1 outn welll1 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=2

* WIRE ESTIMATES
cwire_outp outp vss 40f ; wire estimate
cwire_outn outn vss 40f ; wire estimate
cwire_pgate pgate vss 10f ; wire estimate
cwire_wellt0 wellt0 vss 2f ; wire estimate
cwire_wellt1 wellt1 vss 2f ; wire estimate
cwire_wellt2 wellt2 vss 2f ; wire estimate
cwire_wellt3 wellt3 vss 2f ; wire estimate
cwire_wellt4 wellt4 vss 2f ; wire estimate
cwire_wellt5 wellt5 vss 2f ; wire estimate
cwire_wellt6 wellt6 vss 2f ; wire estimate
cwire_wellt7 wellt7 vss 2f ; wire estimate
cwire_wellt8 wellt8 vss 2f ; wire estimate
cwire_wellt9 wellt9 vss 2f ; wire estimate
cwire_wellt10 wellt10 vss 2f ; wire estimate
cwire_wellt11 wellt11 vss 2f ; wire estimate
cwire_wellt12 wellt12 vss 2f ; wire estimate
cwire_wellt13 wellt13 vss 2f ; wire estimate
cwire_wellt14 wellt14 vss 2f ; wire estimate
cwire_wellt15 wellt15 vss 2f ; wire estimate
cwire_wellt16 wellt16 vss 2f ; wire estimate
cwire_wellt17 wellt17 vss 2f ; wire estimate
cwire_wellt18 wellt18 vss 2f ; wire estimate
cwire_wellt19 wellt19 vss 2f ; wire estimate
cwire_wellt20 wellt20 vss 2f ; wire estimate
cwire_wellt21 wellt21 vss 2f ; wire estimate
cwire_wellt22 wellt22 vss 2f ; wire estimate
cwire_wellt23 wellt23 vss 2f ; wire estimate
cwire_wellt24 wellt24 vss 2f ; wire estimate
cwire_wellt25 wellt25 vss 2f ; wire estimate
cwire_wellt26 wellt26 vss 2f ; wire estimate
cwire_wellt27 wellt27 vss 2f ; wire estimate
cwire_wellt28 wellt28 vss 2f ; wire estimate
cwire_wellt29 wellt29 vss 2f ; wire estimate
cwire_wellt30 wellt30 vss 2f ; wire estimate
cwire_wellt31 wellt31 vss 2f ; wire estimate
cwire_wellt32 wellt32 vss 2f ; wire estimate
cwire_wellt33 wellt33 vss 2f ; wire estimate
cwire_wellt34 wellt34 vss 2f ; wire estimate
cwire_wellt35 wellt35 vss 2f ; wire estimate
cwire_wellt36 wellt36 vss 2f ; wire estimate
cwire_wellt37 wellt37 vss 2f ; wire estimate
cwire_wellt38 wellt38 vss 2f ; wire estimate
cwire_wellt39 wellt39 vss 2f ; wire estimate
cwire_wellt40 wellt40 vss 2f ; wire estimate
cwire_wellt41 wellt41 vss 2f ; wire estimate
cwire_wellt42 wellt42 vss 2f ; wire estimate
cwire_wellt43 wellt43 vss 2f ; wire estimate
cwire_wellt44 wellt44 vss 2f ; wire estimate
cwire_wellt45 wellt45 vss 2f ; wire estimate
cwire_wellt46 wellt46 vss 2f ; wire estimate
cwire_wellt47 wellt47 vss 2f ; wire estimate
cwire_wellt48 wellt48 vss 2f ; wire estimate
cwire_wellt49 wellt49 vss 2f ; wire estimate
cwire_wellt50 wellt50 vss 2f ; wire estimate
cwire_wellt51 wellt51 vss 2f ; wire estimate
cwire_wellt52 wellt52 vss 2f ; wire estimate
cwire_wellt53 wellt53 vss 2f ; wire estimate
cwire_wellt54 wellt54 vss 2f ; wire estimate
cwire_wellt55 wellt55 vss 2f ; wire estimate
cwire_wellt56 wellt56 vss 2f ; wire estimate
cwire_wellt57 wellt57 vss 2f ; wire estimate
cwire_wellt58 wellt58 vss 2f ; wire estimate
cwire_wellt59 wellt59 vss 2f ; wire estimate
cwire_wellt60 wellt60 vss 2f ; wire estimate
cwire_wellt61 wellt61 vss 2f ; wire estimate
cwire_wellt62 wellt62 vss 2f ; wire estimate
cwire_welll0 welll0 vss 2f ; wire estimate
cwire_welll1 welll1 vss 2f ; wire estimate
.ends dco
