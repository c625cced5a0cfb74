.subckt rx inp inn out ib vdd vss
* TERMINATION AND INPUT BIAS
xterm_p inp ctr vss sky130_fd_pr__res_high_po w=16 l=1.2    ; 50 ohm, half of the differential termination
xterm_n inn ctr vss sky130_fd_pr__res_high_po w=16 l=1.2
xbias_top vdd ctr vss sky130_fd_pr__res_xhigh_po w=0.35 l=5    ; about 35 kohm each, holds the pins at half supply for 26 uA
xbias_bot ctr vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=5
xctr_decap ctr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30    ; common-mode ground for the termination

* BIAS
xref ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58    ; 120 mV overdrive at 20 uA
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=68    ; 1.36 mA tail, the least that holds slow at 250 fs with the copy below

* FIRST STAGE
xin_p n1 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=120    ; weak inversion for the most gm per amp, lvt for headroom at 0.9 V in
xin_n n2 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=120
xload_p n1 cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=23    ; follows the tail, 0.3 V overdrive keeps the load noise low, lvt so that n1 sits near 1 V
xload_n n2 cm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=23
xcmfb_p n1 cm vss sky130_fd_pr__res_high_po w=1 l=3.9    ; 1.65 kohm sets a stage gain near 8
xcmfb_n n2 cm vss sky130_fd_pr__res_high_po w=1 l=3.9
xband n1 n2 sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7    ; band-limits the first stage, which sets most of the noise

* DIFFERENTIAL TO SINGLE-ENDED
xcopy_p n5 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=22    ; about 0.65 mA per side, which sets ref's edge at fast and hot
xcopy_n n3 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=22
xmirror_in n5 n5 s5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=22
xmirror_out n3 n5 s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=22
xdegen_in s5 vss vss sky130_fd_pr__res_high_po w=2.75 l=2    ; about 380 ohm lowers the mirror's noise current, widened with the copy so that its drop holds
xdegen_out s3 vss vss sky130_fd_pr__res_high_po w=2.75 l=2

* OUTPUT BUFFER
xbuf_n out n3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=9    ; drives ref and its 30 fF of load, wide enough for the edge at slow and at fast and hot
xbuf_p out n3 vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 m=9    ; strong side lifts the threshold to the mirror's drain level
xfeedback out n3 vss sky130_fd_pr__res_high_po w=1 l=4    ; 1.7 kohm keeps the buffer linear through the crossing
xout_band out vss sky130_fd_pr__cap_mim_m3_1 w=4.7 l=4.7    ; trims the noise band above 1 GHz, more of it slows the edge at slow
.ends rx
