Line delay at vctrl = vdd - 0.4 V

.include spice/vcdl.spice
.options method=trap bypass=1 klu noinit
.csparam supply={vdd}

* phase detector input stage
.subckt pfd_input in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.84 um: the phase detector's input stage
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.42 um: the phase detector's input stage
.ends pfd_input

* supply and control
vsupply vdd 0 {vdd}
vcontrol vctrl 0 {vdd - 0.4}

* reference through a kit buffer
vreference reference 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xdriver reference 0 0 vdd vdd clk_in sky130_fd_sc_hd__buf_4

* line under test
xline clk_in vctrl vbn vbp start_d0 start_db0 start_d1 start_db1 start_d2 start_db2 start_d3
+ start_db3 start_d4 start_db4 start_d5 start_db5 start_d6 start_db6 start_d7 start_db7 start_d8
+ start_db8 start_d9 start_db9 start_d10 start_db10 start_d11 start_db11 start_d12 start_db12
+ start_d13 start_db13 start_d14 start_db14 start_d15 start_db15 stop_d0 stop_db0 stop_d1 stop_db1
+ stop_d2 stop_db2 stop_d3 stop_db3 stop_d4 stop_db4 stop_d5 stop_db5 stop_d6 stop_db6 stop_d7
+ stop_db7 stop_d8 stop_db8 stop_d9 stop_db9 stop_d10 stop_db10 stop_d11 stop_db11 stop_d12
+ stop_db12 stop_d13 stop_db13 stop_d14 stop_db14 stop_d15 stop_db15 pfd_ref pfd_fb clk0 clk8 vdd 0
+ vcdl

* sampler inputs, phase detector inputs and clock wiring
.include benches/sampler_loads.inc
xpfd_ref pfd_ref pfd_ref_out vdd 0 pfd_input
xpfd_fb pfd_fb pfd_fb_out vdd 0 pfd_input
cclock0 clk0 0 50f
cclock8 clk8 0 50f

.control
set num_threads=1
save v(xline.t0) v(xline.t16)
let half = supply / 2
tran 20p 17n 0 10p

* third edge, after the line has settled from rest
let delay = -1
meas tran delay trig v(xline.t0) val=$&half rise=3 targ v(xline.t16) val=$&half rise=3
if delay > 0
  let delay_ns = delay * 1e9
  echo "delay_ns = $&delay_ns"
else
  echo "Error: line delay not measured"
  quit 1
end
rusage
.endc

.end
