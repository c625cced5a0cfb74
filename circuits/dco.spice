.subckt dco outp outn band0 band1 band2 band3 fine_t0 fine_t1 fine_t2 fine_t3 fine_t4 fine_t5 fine_t6 fine_t7 fine_t8 fine_t9 fine_t10 fine_t11 fine_t12 fine_t13 fine_t14 fine_b0 fine_b1 fine_b2 fine_b3 ib vdd vss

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
xmfinent0 wellt0 fine_t0 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; driver grows with the unit, four devices a minimum pair
xmfinept0 wellt0 fine_t0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvarpt0 outp wellt0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16 ; one lsb a device, one instance a unit to keep the deck's device count low
xvarnt0 outn wellt0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xmfinent1 wellt1 fine_t1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfinept1 wellt1 fine_t1 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvarpt1 outp wellt1 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xvarnt1 outn wellt1 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xmfinent2 wellt2 fine_t2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfinept2 wellt2 fine_t2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvarpt2 outp wellt2 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xvarnt2 outn wellt2 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xmfinent3 wellt3 fine_t3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfinept3 wellt3 fine_t3 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvarpt3 outp wellt3 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xvarnt3 outn wellt3 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xmfinent4 wellt4 fine_t4 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfinept4 wellt4 fine_t4 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvarpt4 outp wellt4 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xvarnt4 outn wellt4 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xmfinent5 wellt5 fine_t5 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfinept5 wellt5 fine_t5 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvarpt5 outp wellt5 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xvarnt5 outn wellt5 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xmfinent6 wellt6 fine_t6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfinept6 wellt6 fine_t6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvarpt6 outp wellt6 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xvarnt6 outn wellt6 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xmfinent7 wellt7 fine_t7 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfinept7 wellt7 fine_t7 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvarpt7 outp wellt7 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xvarnt7 outn wellt7 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xmfinent8 wellt8 fine_t8 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfinept8 wellt8 fine_t8 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvarpt8 outp wellt8 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xvarnt8 outn wellt8 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xmfinent9 wellt9 fine_t9 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfinept9 wellt9 fine_t9 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvarpt9 outp wellt9 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xvarnt9 outn wellt9 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xmfinent10 wellt10 fine_t10 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfinept10 wellt10 fine_t10 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvarpt10 outp wellt10 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xvarnt10 outn wellt10 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xmfinent11 wellt11 fine_t11 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfinept11 wellt11 fine_t11 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvarpt11 outp wellt11 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xvarnt11 outn wellt11 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xmfinent12 wellt12 fine_t12 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfinept12 wellt12 fine_t12 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvarpt12 outp wellt12 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xvarnt12 outn wellt12 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xmfinent13 wellt13 fine_t13 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfinept13 wellt13 fine_t13 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvarpt13 outp wellt13 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xvarnt13 outn wellt13 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xmfinent14 wellt14 fine_t14 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmfinept14 wellt14 fine_t14 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xvarpt14 outp wellt14 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xvarnt14 outn wellt14 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=16
xmfinenb0 wellb0 fine_b0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinepb0 wellb0 fine_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpb0 outp wellb0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18
xvarnb0 outn wellb0 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18
xmfinenb1 wellb1 fine_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinepb1 wellb1 fine_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpb1 outp wellb1 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=2
xvarnb1 outn wellb1 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=2
xmfinenb2 wellb2 fine_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmfinepb2 wellb2 fine_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xvarpb2 outp wellb2 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xvarnb2 outn wellb2 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=4
xmfinenb3 wellb3 fine_b3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmfinepb3 wellb3 fine_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xvarpb3 outp wellb3 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=8
xvarnb3 outn wellb3 vss sky130_fd_pr__cap_var_lvt w=1 l=0.18 m=8

* WIRE ESTIMATES
cwire_outp outp vss 40f ; wire estimate
cwire_outn outn vss 40f ; wire estimate
cwire_pgate pgate vss 10f ; wire estimate
cwire_wellt0 wellt0 vss 8f ; wire estimate
cwire_wellt1 wellt1 vss 8f ; wire estimate
cwire_wellt2 wellt2 vss 8f ; wire estimate
cwire_wellt3 wellt3 vss 8f ; wire estimate
cwire_wellt4 wellt4 vss 8f ; wire estimate
cwire_wellt5 wellt5 vss 8f ; wire estimate
cwire_wellt6 wellt6 vss 8f ; wire estimate
cwire_wellt7 wellt7 vss 8f ; wire estimate
cwire_wellt8 wellt8 vss 8f ; wire estimate
cwire_wellt9 wellt9 vss 8f ; wire estimate
cwire_wellt10 wellt10 vss 8f ; wire estimate
cwire_wellt11 wellt11 vss 8f ; wire estimate
cwire_wellt12 wellt12 vss 8f ; wire estimate
cwire_wellt13 wellt13 vss 8f ; wire estimate
cwire_wellt14 wellt14 vss 8f ; wire estimate
cwire_wellb0 wellb0 vss 2f ; wire estimate
cwire_wellb1 wellb1 vss 2f ; wire estimate
cwire_wellb2 wellb2 vss 2f ; wire estimate
cwire_wellb3 wellb3 vss 4f ; wire estimate
.ends dco
