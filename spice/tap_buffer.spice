* Tap buffer

.subckt tap_buffer t d db vdd vss

* Size the input nmos for the rising tap edge, which the samplers resolve. Devices 0.42 um
* wide reach 30 to 50 mV of sigma Vt at any length, so none are used here.
xpinput inverted t vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.25 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 1.2 um at 0.25: 2.6 fF of tap load, sigma Vt 10 mV
xninput inverted t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um at 0.25: 2.1 fF of tap load, sigma Vt 12 mV

* true output
xptrue d inverted vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: 60 ps rise into a sampler at lock, sigma Vt 12 mV
xntrue d inverted vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: half the pmos, the falling d edge is not resolved

* complement through a pass gate, one inverter delay behind the input
xppass db vss inverted vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: passes the rising db edge
xnpass db vdd inverted vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
* 0.7 by 0.5 um: slows the falling db edge to the rising d edge, so d and db cross within
* 0.12 V of vdd/2 at every corner (0.15 V low at ss with 1.5 by 0.15 um), sigma Vt 11 mV

.ends tap_buffer
