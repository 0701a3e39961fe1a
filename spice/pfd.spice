* Phase-frequency detector

.subckt pfd ref fb clk8 rst_n up upb dn dnb vdd vss

* input inverters, the same dummy load as every other tap
xref_n refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: equal to the tap dummy load
xref_p refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: equal to the tap dummy load
xfb_n fbb fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: equal to the tap dummy load
xfb_p fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: equal to the tap dummy load

* start gate, two flip-flops on the rising t8 edge
* Open both inputs just after t8 rises, so that the first edges seen are t16 of that reference edge and t0 of the next.
xsync1 clk8 rst_n rst_n vss vss vdd vdd sync sky130_fd_sc_hd__dfrtp_1
xsync2 clk8 sync rst_n vss vss vdd vdd en sky130_fd_sc_hd__dfrtp_1

* up flip-flop, hold node
xup_pre hold_up refb up_pre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: clears hold_up within the 2.5 ns low phase, weaker than the reset pfet
xup_pre_en up_pre en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: series with xup_pre
xup_rst hold_up rst_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: raises hold_up in 35 ps at ss against the precharge stack
xup_clr hold_up en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: static hold while the gate is closed

* up flip-flop, output node
xup_set_clk up_set refb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68 um: stacked pair sets upq in 110 ps at ss
xup_set_hold upq hold_up up_set vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68 um: stacked pair sets upq in 110 ps at ss
xup_keep upq hold_up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: clears upq in 36 ps at ss, the last stage of the reset loop

* down flip-flop, hold node
xdn_pre hold_dn fbb dn_pre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xup_pre
xdn_pre_en dn_pre en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xup_pre_en
xdn_rst hold_dn rst_late vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xup_rst
xdn_clr hold_dn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xup_clr

* down flip-flop, output node
xdn_set_clk dn_set fbb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to xup_set_clk
xdn_set_hold dnq hold_dn dn_set vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matched to xup_set_hold
xdn_keep dnq hold_dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xup_keep

* reset when both are set
xrst_p1 rstb upq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: releases the reset within 80 ps at ss
xrst_p2 rstb dnq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: releases the reset within 80 ps at ss
xrst_n1 rstb upq rst_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um: stacked pair pulls rstb down in 70 ps at ss
xrst_n2 rst_mid dnq vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um: stacked pair pulls rstb down in 70 ps at ss

* reset delay
* Hold the reset back by four inverters, so that every pulse, even at zero phase error, lasts long enough for both steering pairs to finish switching. Shorter pulses left the pump charge a steep function of pulse width, three times the pump current per second of phase error, and the loop rang at ff.
xrst_d1_n rst_delay1 rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: 50 ps at ss, a quarter of the 200 ps added
xrst_d1_p rst_delay1 rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: 50 ps at ss, a quarter of the 200 ps added
xrst_d2_n rst_delay2 rst_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xrst_d1_n
xrst_d2_p rst_delay2 rst_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xrst_d1_p
xrst_d3_n rst_delay3 rst_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xrst_d1_n
xrst_d3_p rst_delay3 rst_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xrst_d1_p
xrst_d4_n rst_late rst_delay3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: 40 ps fall into the two reset gates
xrst_d4_p rst_late rst_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: releases the two reset gates in 40 ps

* switch drivers, on edges two stages ahead of off edges
* Every steering pair is made before it is broken, because at ss the pfet switches conduct only with their gates near 0 V and the common node of a pair left with both switches off takes most of a short pulse to recover.

* up pair timing
xup_a1_n up_a1 upq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: light load on upq
xup_a1_p up_a1 upq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: light load on upq
xup_a2_n up_a2 up_a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: drives the nor gates, 70 ps at tt
xup_a2_p up_a2 up_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: drives the nor gates, 70 ps at tt
xup_a3_n up_a3 up_a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: 40 ps at tt, half of the make-before-break gap
xup_a3_p up_a3 up_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: 40 ps at tt, half of the make-before-break gap
xup_a4_n up_a4 up_a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: 40 ps at tt, half of the make-before-break gap
xup_a4_p up_a4 up_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: 40 ps at tt, half of the make-before-break gap
xup_b1_n up_b1 upq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: light load on upq
xup_b1_p up_b1 upq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: light load on upq
xup_b2_n up_b2 up_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: 40 ps at tt, half of the make-before-break gap
xup_b2_p up_b2 up_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: 40 ps at tt, half of the make-before-break gap
xup_b3_n up_b3 up_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: 40 ps at tt, half of the make-before-break gap
xup_b3_p up_b3 up_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: 40 ps at tt, half of the make-before-break gap

* pfet gates, early fall and late rise from two-input nor gates
xupb_p1 upb_nor up_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: stacked pair, 90 ps rise into the vctrl switch at tt
xupb_p2 upb up_a4 upb_nor vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: stacked pair, 90 ps rise into the vctrl switch at tt
xupb_n1 upb up_a2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: 40 ps fall into the switch gate at tt
xupb_n2 upb up_a4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: 40 ps fall into the switch gate at tt
xup_p1 up_nor up_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: stacked pair, 90 ps rise into the dummy switch at tt
xup_p2 up up_b3 up_nor vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: stacked pair, 90 ps rise into the dummy switch at tt
xup_n1 up up_b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: 40 ps fall into the switch gate at tt
xup_n2 up up_b3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: 40 ps fall into the switch gate at tt

* down pair timing
* Start the down pair late on purpose. The nfet pair settles sooner than the pfet pair, which left 0.44 fC more down charge per cycle at zero phase error, 37 ps of static error at tt.
xdn_a1_n dn_a1 dnq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.4 um length: delays the down pair's start, tuned against the drawn pump
xdn_a1_p dn_a1 dnq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xup_a1_p
xdn_a2_n dn_a2 dn_a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xup_a2_n
xdn_a2_p dn_a2 dn_a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xup_a2_p
xdn_a3_n dn_a3 dn_a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xup_a3_n
xdn_a3_p dn_a3 dn_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xup_a3_p
xdn_a4_n dn_a4 dn_a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xup_a4_n
xdn_a4_p dn_a4 dn_a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xup_a4_p
xdn_b1_n dn_b1 dnq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.4 um length: delays the down pair's start, tuned against the drawn pump
xdn_b1_p dn_b1 dnq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xup_b1_p
xdn_b2_n dn_b2 dn_b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xup_b2_n
xdn_b2_p dn_b2 dn_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xup_b2_p
xdn_b3_n dn_b3 dn_b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xup_b3_n
xdn_b3_p dn_b3 dn_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xup_b3_p

* nfet gates, early rise and late fall from two-input nand gates
xdn_n1 dn_nand dn_b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: stacked pair, as fast as the pfet gates' rise
xdn_n2 dn dn_b3 dn_nand vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: stacked pair, as fast as the pfet gates' rise
xdn_p1 dn dn_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: 40 ps rise into the switch gate at tt
xdn_p2 dn dn_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: 40 ps rise into the switch gate at tt
xdnb_n1 dnb_nand dn_a2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: stacked pair, as fast as the pfet gates' rise
xdnb_n2 dnb dn_a4 dnb_nand vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: stacked pair, as fast as the pfet gates' rise
xdnb_p1 dnb dn_a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: 40 ps rise into the switch gate at tt
xdnb_p2 dnb dn_a4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: 40 ps rise into the switch gate at tt

.ends pfd
