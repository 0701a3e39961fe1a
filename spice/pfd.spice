* Phase-frequency detector

.subckt pfd ref fb clk8 rst_n up upb dn dnb vbn vbp vdd vss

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

* reset delay from the line bias
* Hold the reset back by two stages starved from the line's vbp and vbn, so that every pulse, even
* at zero phase error, lasts long enough for both steering pairs to finish switching. Their delay
* follows the cell delay, which the loop holds at 312.5 ps, and not the corner. Only the assert edge
* is starved, and the release stays fast. The bias floor of the line keeps the delay finite while
* vctrl is low.
xrst_head rst_head vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.25 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 3.5 um at 0.25: the cell head's length, 7 fF on vbp, 440 ps of overlap at tt with xrst_foot
xrst_slow_p rst_slow rstb rst_head vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: small load on the starved node
xrst_slow_n rst_slow rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: fast release
xrst_foot rst_foot vbn vss vss sky130_fd_pr__nfet_01v8 w=1.75 l=0.5 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ 1.75 um at 0.5: the cell foot's length, 7 fF on vbn, 440 ps of overlap at tt with xrst_head
xrst_delay_n rst_delay rst_slow rst_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: small load on the starved node
xrst_delay_p rst_delay rst_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: fast release
xrst_sharp_n rst_sharp rst_delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: squares the starved edge
xrst_sharp_p rst_sharp rst_delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: squares the starved edge
xrst_late_n rst_late rst_sharp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: 40 ps fall into the two reset gates
xrst_late_p rst_late rst_sharp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: releases the two reset gates in 40 ps

* switch drivers
* Drive the pfet up pair through the mirror image of the nfet down pair's driver, one extra
* inverter ahead of its taps. Each pair is then made one stage before it is broken at both ends of
* its pulse, through parallel devices to make and stacked devices to break, so the width that each
* pair conducts is set by the same taps and not by the strength of its gates. The extra inverter
* only moves the up pulse in time.
xup_driver upq upb up vdd vss pfd_driver_pfet
xdn_driver dnq dn dnb vdd vss pfd_driver

.ends pfd

* nfet pair driver
.subckt pfd_driver q on off vdd vss

* taps one stage apart
xfirst_n first q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: the load of the two taps it replaces on q
xfirst_p first q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68 um: the load of the two taps it replaces on q
xmiddle_n middle first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: drives both inputs of the off gate, one stage as long as the last tap
xmiddle_p middle first vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: drives both inputs of the off gate, one stage as long as the last tap
xlast_n last middle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um: one input of the on gate
xlast_p last middle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: one input of the on gate

* on gate, high from the first tap's fall to the last tap's rise
* Make each pair before breaking it at both ends of the pulse, one stage apart. The on gate rises
* a stage before the off gate falls and falls a stage after it rises.
xon_p1 on first vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um: lifts a 2 um switch gate and 5 fF of wire
xon_p2 on last vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um: lifts a 2 um switch gate and 5 fF of wire
xon_n1 on first on_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: stacked pair, pulls the same load down
xon_n2 on_stack last vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: stacked pair, pulls the same load down

* off gate, low while the middle tap is high
* Build it as the on gate with both inputs tied, so that its edges come through the same stack and
* pull-ups as the on gate's.
xoff_p1 off middle vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xon_p1
xoff_p2 off middle vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xon_p2
xoff_n1 off middle off_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xon_n1
xoff_n2 off_stack middle vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xon_n2

.ends pfd_driver

* pfet pair driver
.subckt pfd_driver_pfet q onb off vdd vss

* taps one stage apart, after an inverter
xinput_n inverse q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: the same load on upq as the down driver puts on dnq
xinput_p inverse q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 1.68 um: the same load on upq as the down driver puts on dnq
xfirst_n first inverse vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: drives a 4 um pfet of the nor gate
xfirst_p first inverse vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: drives a 4 um pfet of the nor gate
xmiddle_n middle first vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: drives both inputs of the off gate, one stage as long as the last tap
xmiddle_p middle first vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: drives both inputs of the off gate, one stage as long as the last tap
xlast_n last middle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: one input of the on gate
xlast_p last middle vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: one input of the on gate

* on gate, low from the first tap's rise to the last tap's fall
xonb_n1 onb first vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: pulls a 4 um switch gate and 5 fF of wire down
xonb_n2 onb last vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: pulls a 4 um switch gate and 5 fF of wire down
xonb_p1 onb first onb_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: stacked pair, lifts the same load
xonb_p2 onb_stack last vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: stacked pair, lifts the same load

* off gate, high while the middle tap is low
xoff_n1 off middle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xonb_n1
xoff_n2 off middle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xonb_n2
xoff_p1 off middle off_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xonb_p1
xoff_p2 off_stack middle vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xonb_p2

.ends pfd_driver_pfet
