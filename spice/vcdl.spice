* VCDL with bias, tap buffers and tap loads

.subckt vcdl_bias vctrl vbn vbp vdd vss

* Size the bias at the cells' own current density, so that vbn and vbp hold their voltages at a
* given vctrl. Each bias node carries the gates of all 18 cells, about 1.8 pF, against its diode's
* conductance. Run the branches near 120 uA at lock to keep both poles above 70 MHz, since at
* half that current they sat near 40 MHz at ff and the loop rang there.

* vctrl to current
xinput vbp vctrl degenerated vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 32 um: 71 uA at the tt lock, vctrl 0.743 V, gm/ID 16
xdegeneration1 degenerated vss vss sky130_fd_pr__res_high_po_0p35 l=4
* eight 4.9 kOhm in parallel, 0.61 kOhm: above the input's 1/gm at lock, keeps the line's slope there near 15 to 17 ns/V
xdegeneration2 degenerated vss vss sky130_fd_pr__res_high_po_0p35 l=4
* matched to xdegeneration1
xdegeneration3 degenerated vss vss sky130_fd_pr__res_high_po_0p35 l=4
* matched to xdegeneration1
xdegeneration4 degenerated vss vss sky130_fd_pr__res_high_po_0p35 l=4
* matched to xdegeneration1
xdegeneration5 degenerated vss vss sky130_fd_pr__res_high_po_0p35 l=4
* matched to xdegeneration1
xdegeneration6 degenerated vss vss sky130_fd_pr__res_high_po_0p35 l=4
* matched to xdegeneration1
xdegeneration7 degenerated vss vss sky130_fd_pr__res_high_po_0p35 l=4
* matched to xdegeneration1
xdegeneration8 degenerated vss vss sky130_fd_pr__res_high_po_0p35 l=4
* matched to xdegeneration1

* Keep a floor current so that the line never stalls at a low vctrl, which would leave the
* phase detector without feedback edges. It caps the line delay near 11 ns at tt.
xfloor1 vbp vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 1.68 by 8 um: 27 uA at the tt lock, 19 uA at ss, 31 uA at ff
xfloor2 vbp vdd vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=8 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* matched to xfloor1, since one device 3.36 um wide falls in another model bin and carries 7% more

* Draw the pmos diode narrower than the nmos ratio so that the heads carry 25% more than the
* feet. Rising and falling cell delays then agree within 3% at lock, against 9% at equal ratios.
xpdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 16 um: the second head's 36 um over 2.25 and the first's 12 um over 0.75
xpmirror vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 16 um: copies the diode current 1 to 1

* nmos bias
xndiode1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 5 um: with xndiode2, the second foot's 18 um over 1.8 and the first's 6 um over 0.6
xndiode2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* matched to xndiode1, since one device 10 um wide falls in another model bin

.ends vcdl_bias

.subckt vcdl_sampler_load in vss
xgate vss in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 um: the sense amplifier's input device
.ends vcdl_sampler_load

.subckt vcdl_pfd_load in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um: the phase detector's input stage
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: the phase detector's input stage
.ends vcdl_pfd_load

.subckt vcdl_clock_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4 um: rise into 50 fF of clock wiring near 250 ps at ss, 460 ps at half the width
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: fall into 50 fF of clock wiring near the rise time
.ends vcdl_clock_inverter

.subckt vcdl clk_in vctrl vbn vbp start_d0 start_db0 start_d1 start_db1 start_d2 start_db2 start_d3
+ start_db3 start_d4 start_db4 start_d5 start_db5 start_d6 start_db6 start_d7 start_db7 start_d8
+ start_db8 start_d9 start_db9 start_d10 start_db10 start_d11 start_db11 start_d12 start_db12
+ start_d13 start_db13 start_d14 start_db14 start_d15 start_db15 stop_d0 stop_db0 stop_d1 stop_db1
+ stop_d2 stop_db2 stop_d3 stop_db3 stop_d4 stop_db4 stop_d5 stop_db5 stop_d6 stop_db6 stop_d7
+ stop_db7 stop_d8 stop_db8 stop_d9 stop_db9 stop_d10 stop_db10 stop_d11 stop_db11 stop_d12
+ stop_db12 stop_d13 stop_db13 stop_d14 stop_db14 stop_d15 stop_db15 pfd_ref pfd_fb clk0 clk8 vdd
+ vss

* bias
xbias vctrl vbn vbp vdd vss vcdl_bias

* cells, dummies at both ends
xcell0 clk_in t0 vbn vbp vdd vss vcdl_cell
xcell1 t0 t1 vbn vbp vdd vss vcdl_cell
xcell2 t1 t2 vbn vbp vdd vss vcdl_cell
xcell3 t2 t3 vbn vbp vdd vss vcdl_cell
xcell4 t3 t4 vbn vbp vdd vss vcdl_cell
xcell5 t4 t5 vbn vbp vdd vss vcdl_cell
xcell6 t5 t6 vbn vbp vdd vss vcdl_cell
xcell7 t6 t7 vbn vbp vdd vss vcdl_cell
xcell8 t7 t8 vbn vbp vdd vss vcdl_cell
xcell9 t8 t9 vbn vbp vdd vss vcdl_cell
xcell10 t9 t10 vbn vbp vdd vss vcdl_cell
xcell11 t10 t11 vbn vbp vdd vss vcdl_cell
xcell12 t11 t12 vbn vbp vdd vss vcdl_cell
xcell13 t12 t13 vbn vbp vdd vss vcdl_cell
xcell14 t13 t14 vbn vbp vdd vss vcdl_cell
xcell15 t14 t15 vbn vbp vdd vss vcdl_cell
xcell16 t15 t16 vbn vbp vdd vss vcdl_cell
xcell17 t16 t17 vbn vbp vdd vss vcdl_cell


* start and stop buffers
xstart0 t0 start_d0 start_db0 vdd vss tap_buffer
xstop0 t0 stop_d0 stop_db0 vdd vss tap_buffer
xstart1 t1 start_d1 start_db1 vdd vss tap_buffer
xstop1 t1 stop_d1 stop_db1 vdd vss tap_buffer
xstart2 t2 start_d2 start_db2 vdd vss tap_buffer
xstop2 t2 stop_d2 stop_db2 vdd vss tap_buffer
xstart3 t3 start_d3 start_db3 vdd vss tap_buffer
xstop3 t3 stop_d3 stop_db3 vdd vss tap_buffer
xstart4 t4 start_d4 start_db4 vdd vss tap_buffer
xstop4 t4 stop_d4 stop_db4 vdd vss tap_buffer
xstart5 t5 start_d5 start_db5 vdd vss tap_buffer
xstop5 t5 stop_d5 stop_db5 vdd vss tap_buffer
xstart6 t6 start_d6 start_db6 vdd vss tap_buffer
xstop6 t6 stop_d6 stop_db6 vdd vss tap_buffer
xstart7 t7 start_d7 start_db7 vdd vss tap_buffer
xstop7 t7 stop_d7 stop_db7 vdd vss tap_buffer
xstart8 t8 start_d8 start_db8 vdd vss tap_buffer
xstop8 t8 stop_d8 stop_db8 vdd vss tap_buffer
xstart9 t9 start_d9 start_db9 vdd vss tap_buffer
xstop9 t9 stop_d9 stop_db9 vdd vss tap_buffer
xstart10 t10 start_d10 start_db10 vdd vss tap_buffer
xstop10 t10 stop_d10 stop_db10 vdd vss tap_buffer
xstart11 t11 start_d11 start_db11 vdd vss tap_buffer
xstop11 t11 stop_d11 stop_db11 vdd vss tap_buffer
xstart12 t12 start_d12 start_db12 vdd vss tap_buffer
xstop12 t12 stop_d12 stop_db12 vdd vss tap_buffer
xstart13 t13 start_d13 start_db13 vdd vss tap_buffer
xstop13 t13 stop_d13 stop_db13 vdd vss tap_buffer
xstart14 t14 start_d14 start_db14 vdd vss tap_buffer
xstop14 t14 stop_d14 stop_db14 vdd vss tap_buffer
xstart15 t15 start_d15 start_db15 vdd vss tap_buffer
xstop15 t15 stop_d15 stop_db15 vdd vss tap_buffer
xstart16 t16 start_d16 start_db16 vdd vss tap_buffer
xstop16 t16 stop_d16 stop_db16 vdd vss tap_buffer

* sampler loads on tap 16
xload_start_d16 start_d16 vss vcdl_sampler_load
xload_start_db16 start_db16 vss vcdl_sampler_load
xload_stop_d16 stop_d16 vss vcdl_sampler_load
xload_stop_db16 stop_db16 vss vcdl_sampler_load

* third buffers
xthird0 t0 pfd_ref clock_in0 vdd vss tap_buffer
xthird1 t1 pfd_in1 clock_in1 vdd vss tap_buffer
xthird2 t2 pfd_in2 clock_in2 vdd vss tap_buffer
xthird3 t3 pfd_in3 clock_in3 vdd vss tap_buffer
xthird4 t4 pfd_in4 clock_in4 vdd vss tap_buffer
xthird5 t5 pfd_in5 clock_in5 vdd vss tap_buffer
xthird6 t6 pfd_in6 clock_in6 vdd vss tap_buffer
xthird7 t7 pfd_in7 clock_in7 vdd vss tap_buffer
xthird8 t8 pfd_in8 clock_in8 vdd vss tap_buffer
xthird9 t9 pfd_in9 clock_in9 vdd vss tap_buffer
xthird10 t10 pfd_in10 clock_in10 vdd vss tap_buffer
xthird11 t11 pfd_in11 clock_in11 vdd vss tap_buffer
xthird12 t12 pfd_in12 clock_in12 vdd vss tap_buffer
xthird13 t13 pfd_in13 clock_in13 vdd vss tap_buffer
xthird14 t14 pfd_in14 clock_in14 vdd vss tap_buffer
xthird15 t15 pfd_in15 clock_in15 vdd vss tap_buffer
xthird16 t16 pfd_fb clock_in16 vdd vss tap_buffer

* pfd inputs and their replicas
xpfd1 pfd_in1 pfd_dummy1 vdd vss vcdl_pfd_load
xpfd2 pfd_in2 pfd_dummy2 vdd vss vcdl_pfd_load
xpfd3 pfd_in3 pfd_dummy3 vdd vss vcdl_pfd_load
xpfd4 pfd_in4 pfd_dummy4 vdd vss vcdl_pfd_load
xpfd5 pfd_in5 pfd_dummy5 vdd vss vcdl_pfd_load
xpfd6 pfd_in6 pfd_dummy6 vdd vss vcdl_pfd_load
xpfd7 pfd_in7 pfd_dummy7 vdd vss vcdl_pfd_load
xpfd8 pfd_in8 pfd_dummy8 vdd vss vcdl_pfd_load
xpfd9 pfd_in9 pfd_dummy9 vdd vss vcdl_pfd_load
xpfd10 pfd_in10 pfd_dummy10 vdd vss vcdl_pfd_load
xpfd11 pfd_in11 pfd_dummy11 vdd vss vcdl_pfd_load
xpfd12 pfd_in12 pfd_dummy12 vdd vss vcdl_pfd_load
xpfd13 pfd_in13 pfd_dummy13 vdd vss vcdl_pfd_load
xpfd14 pfd_in14 pfd_dummy14 vdd vss vcdl_pfd_load
xpfd15 pfd_in15 pfd_dummy15 vdd vss vcdl_pfd_load

* clock inverters
xclock0 clock_in0 clk0 vdd vss vcdl_clock_inverter
xclock1 clock_in1 clock_dummy1 vdd vss vcdl_clock_inverter
xclock2 clock_in2 clock_dummy2 vdd vss vcdl_clock_inverter
xclock3 clock_in3 clock_dummy3 vdd vss vcdl_clock_inverter
xclock4 clock_in4 clock_dummy4 vdd vss vcdl_clock_inverter
xclock5 clock_in5 clock_dummy5 vdd vss vcdl_clock_inverter
xclock6 clock_in6 clock_dummy6 vdd vss vcdl_clock_inverter
xclock7 clock_in7 clock_dummy7 vdd vss vcdl_clock_inverter
xclock8 clock_in8 clk8 vdd vss vcdl_clock_inverter
xclock9 clock_in9 clock_dummy9 vdd vss vcdl_clock_inverter
xclock10 clock_in10 clock_dummy10 vdd vss vcdl_clock_inverter
xclock11 clock_in11 clock_dummy11 vdd vss vcdl_clock_inverter
xclock12 clock_in12 clock_dummy12 vdd vss vcdl_clock_inverter
xclock13 clock_in13 clock_dummy13 vdd vss vcdl_clock_inverter
xclock14 clock_in14 clock_dummy14 vdd vss vcdl_clock_inverter
xclock15 clock_in15 clock_dummy15 vdd vss vcdl_clock_inverter
xclock16 clock_in16 clock_dummy16 vdd vss vcdl_clock_inverter

.ends vcdl
