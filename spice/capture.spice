* Event capture and strobe driver

.subckt capture event arm strobe hit vdd vss

* first edge wins, held until arm falls
xfirst event vdd arm vss vss vdd vdd caught sky130_fd_sc_hd__dfrtp_1 $ kit cell: one event a conversion, its clock-to-q is common to START and STOP

* strobe for 16 samplers
xstrobe caught vss vss vdd vdd strobe sky130_fd_sc_hd__buf_8 $ buf_8: 16 sampler clocks and wire, about 110 fF, in 60 ps edges

* hit to the control
xhit caught vss vss vdd vdd hit sky130_fd_sc_hd__buf_2 $ separate buffer keeps the control's load off the strobe

* wire estimates until drawn
cstrobe strobe vss 20f $ wire estimate: strobe spine across 16 samplers
.ends capture
