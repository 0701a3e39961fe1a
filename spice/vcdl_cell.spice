* VCDL delay cell

.subckt vcdl_cell in out vbn vbp vdd vss

* first starved inverter
xphead1 head1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 12 um: 100 uA at the tt lock, gm/ID 7.5, sigma Vt 3.3 mV
xpswitch1 inner in head1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 3 um: 4 fF of tap load with the nmos, sigma Vt 9 mV
xnswitch1 inner in foot1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* 1.5 um: 4 fF of tap load with the pmos, sigma Vt 14 mV
xnfoot1 foot1 vbn vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 6 um: 80 uA at the tt lock, gm/ID 7.5, sigma Vt 2.5 mV


* Drive the tap three times harder than the inner node. The steeper tap edge shortens the
* tap buffers' delay and mismatch, and the wide second switches match well on the slow inner edge.
xphead2 head2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.25 ad=10.44 as=10.44 pd=72.58 ps=72.58
* 36 um: 300 uA at the tt lock, gm/ID 7.5, sigma Vt 1.9 mV
xpswitch2 out inner head2 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 7 um: line 3.5 ns at ss with vctrl at vdd, sigma Vt 5.5 mV
xnswitch2 out inner foot2 vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* 3.5 um: line 3.5 ns at ss with vctrl at vdd, sigma Vt 7 mV
xnfoot2 foot2 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.5 ad=5.22 as=5.22 pd=36.58 ps=36.58
* 18 um: 240 uA at the tt lock, gm/ID 7.5, sigma Vt 1.5 mV

.ends vcdl_cell
