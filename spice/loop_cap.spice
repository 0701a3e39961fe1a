* Loop capacitor

.subckt loop_cap vctrl vss

* identical MIM units
xunit1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF each, four give a gain per cycle of 0.10 at ss to 0.26 at ff
xunit2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xunit1
xunit3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xunit1
xunit4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xunit1

.ends loop_cap
