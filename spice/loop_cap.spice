* Loop capacitor

.subckt loop_cap vctrl vss

* identical MIM units
xunit1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ 120 fF each, four give a gain per cycle of 0.14 at ss to 0.45 at ff
xunit2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ matched to xunit1
xunit3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ matched to xunit1
xunit4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5 $ matched to xunit1

.ends loop_cap
