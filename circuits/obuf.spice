.subckt obuf inp inn out vdd vss

* INPUT COUPLING
xcoup_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1    $ 100 fF, about 87 % of the tank swing reaches the gate
xcoup_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7 mult=1

* SELF-BIASED PAIR
xfirst_pp amp_p gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ low threshold, at its shortest length, squares the 0.6 Vpp tank when slow and cold; about 15 fF on each tank node
xfirst_pn amp_p gate_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58    $ low threshold keeps the gain at the slow cold corner
xfirst_np amp_n gate_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfirst_nn amp_n gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xfeed_p gate_p amp_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 mult=1    $ 40 kohm, input pole well below 3 GHz with the MIM
xfeed_n gate_n amp_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 mult=1

* KEEPERS
xkeep_pp amp_p amp_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82    $ a quarter of the pair, too weak to latch
xkeep_pn amp_p amp_n vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
xkeep_np amp_n amp_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xkeep_nn amp_n amp_p vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7

* SECOND COUPLING
xcoup2_p amp_p gate2_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xcoup2_n amp_n gate2_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1
xfeed2_p gate2_p mid_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 mult=1
xfeed2_n gate2_n mid_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=6 mult=1

* SECOND STAGE
xsecond_pp mid_p gate2_p vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ squares the swing of the pair
xsecond_pn mid_p gate2_p vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecond_np mid_n gate2_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsecond_nn mid_n gate2_n vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* SECOND KEEPERS
xlock_pp mid_p mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58    $ pulls the two crossings together
xlock_pn mid_p mid_n vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xlock_np mid_n mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlock_nn mid_n mid_p vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* THIRD STAGE
xthird_pp drive_p mid_p vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58    $ fanout of two toward the output stage
xthird_ph drive_p mid_p vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ high-threshold share lowers the trip point when cold, as the second stage's bias point falls
xthird_pn drive_p mid_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthird_pl drive_p mid_p vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ low-threshold share, as in the second stage, puts the trip point on its bias point, so a small swing gives no duty error
xthird_np drive_n mid_n vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58    $ dummy side, keeps both keepers equally loaded
xthird_nh drive_n mid_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthird_nn drive_n mid_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthird_nl drive_n mid_n vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUT STAGE
xlast_p out drive_p vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58    $ with the pull-down, sets the entry's input edges so that both its input and output stay near 50 % from hot to cold
xlast_n out drive_p vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* WIRE ESTIMATES
cwire_drive_p drive_p vss 3f    $ wire estimate
cwire_drive_n drive_n vss 3f    $ wire estimate

.ends obuf
