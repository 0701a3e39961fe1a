* Pump dummy-node buffer

.subckt pump_buffer in out bias vdd vss

* tail currents
xtail_n tail_n bias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um: twice the pump current, so the output can take all of it in a one-sided cycle
xpbias_n pbias bias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: the pump current, from the pump's down mirror
xpbias_d pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um: 0.15 V overdrive at the lock current at tt
xtail_p tail_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um: twice the pump current

* nmos pair for the upper input range
xn_in n_load in tail_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um: gm/ID 20 at 11 uA, takes inputs above 0.7 V at ss
xn_fb out out tail_n vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xn_in
xn_ld n_load n_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ low Vt, 6 um at 1.5: keeps xn_in saturated up to vdd - 0.4 V, and its output conductance adds 5 mV less offset at the ff lock than 2 um at 0.5
xn_lo out n_load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xn_ld

* pmos pair for the lower input range
xp_in p_load in tail_p vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 um: gm/ID 20 at 11 uA, takes inputs below vdd - 1.2 V
xp_fb out out tail_p vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xp_in
xp_ld p_load p_load vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um at 1.5: the nmos mirror at the density of the pmos one
xp_lo out p_load vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to xp_ld

* compensation
xcomp out vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF: dominant pole at the output, over 70 deg of margin

.ends pump_buffer
