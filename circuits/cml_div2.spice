.subckt cml_div2 inp inn outp outn ib vdd vss

* BIAS
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 20 uA reference, long for matching
xtail_master tail_master ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58    $ 200 uA, low enough for the clock swing to steer it when hot
xtail_slave tail_slave ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CLOCK BIAS
xmirror_n mirror ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ copies the 20 uA reference
xmirror_p mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_p clock_bias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica clock_bias clock_bias replica_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42    $ clock device at its own current density
xheadroom replica_tail vss vss sky130_fd_pr__res_high_po w=0.69 l=30 mult=1    $ 15 kohm, 0.3 V across the tail
xbias_p clock_bias gate_p vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 mult=1    $ 70 kohm, far below the clock in frequency
xbias_n clock_bias gate_n vss sky130_fd_pr__res_xhigh_po w=0.35 l=12 mult=1

* CLOCK COUPLING
xcoup_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=1    $ 72 fF, 95 % of the tank swing at the clock gates
xcoup_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=1

* MASTER LATCH
xmaster_clock_track master_track gate_p tail_master vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 3 fF per tank node
xmaster_clock_hold master_hold gate_n tail_master vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster_track_p master_n outn master_track vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ swing settles within a quarter period
xmaster_track_n master_p outp master_track vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster_hold_p master_n master_p master_hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ loop gain near 4 holds the state
xmaster_hold_n master_p master_n master_hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster_load_p vdd master_p vss sky130_fd_pr__res_high_po w=0.69 l=4.6 mult=1    $ 2.7 kohm, 0.55 V swing at 200 uA
xmaster_load_n vdd master_n vss sky130_fd_pr__res_high_po w=0.69 l=4.6 mult=1

* SLAVE LATCH
xslave_clock_track slave_track gate_n tail_slave vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xslave_clock_hold slave_hold gate_p tail_slave vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xslave_track_p outn master_p slave_track vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslave_track_n outp master_n slave_track vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslave_hold_p outn outp slave_hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslave_hold_n outp outn slave_hold vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslave_load_p vdd outp vss sky130_fd_pr__res_high_po w=0.69 l=4.6 mult=1
xslave_load_n vdd outn vss sky130_fd_pr__res_high_po w=0.69 l=4.6 mult=1

.ends cml_div2
