* Converter fixture: core, control and drivers
.include spice/vcdl.spice
.include spice/charge_pump.spice
.include spice/dll.spice
.include spice/interpolator.spice
.include spice/tdc_core.spice
.include benches/ctrl_cosim.inc

* supplies
* Bench drivers run from their own supply so that vdd carries the converter alone.
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* reference clock, 200 MHz with 100 ps edges through a kit buffer
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
xclock_driver clock_source 0 0 vdrive vdrive clk_ref sky130_fd_sc_hd__buf_4

* reset, released after two reference cycles
* The control raises ready on the 64th clk0 edge after rst_n rises, so the first conversion slot
* starts three periods later.
.param release=10n ready_edges=64 first={release + (ready_edges + 3) * 5n}
vreset reset_source 0 pwl(0 0 {release} 0 {release+100p} {vdd})
xreset_driver reset_source 0 0 vdrive vdrive rst_n sky130_fd_sc_hd__buf_2

* events through kit buffers
xstart_driver start_source 0 0 vdrive vdrive start sky130_fd_sc_hd__buf_2
xstop_driver stop_source 0 0 vdrive vdrive stop sky130_fd_sc_hd__buf_2

* core and control
xcore clk_ref rst_n start stop start_arm stop_arm clk0 clk8 start_hit stop_hit
+ start_q0 start_q1 start_q2 start_q3 start_q4 start_q5 start_q6 start_q7 start_q8 start_q9 start_q10 start_q11 start_q12 start_q13 start_q14 start_q15
+ stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7 stop_q8 stop_q9 stop_q10 stop_q11 stop_q12 stop_q13 stop_q14 stop_q15
+ vdd 0 tdc_core
xcontrol clk0 clk8 rst_n start_hit stop_hit
+ start_q0 start_q1 start_q2 start_q3 start_q4 start_q5 start_q6 start_q7 start_q8 start_q9 start_q10 start_q11 start_q12 start_q13 start_q14 start_q15
+ stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7 stop_q8 stop_q9 stop_q10 stop_q11 stop_q12 stop_q13 stop_q14 stop_q15
+ start_arm stop_arm code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid overflow ready vdrive 0 tdc_ctrl_cosim

* clock wiring at the datasheet's maximum load
cclock0 clk0 0 50f
cclock8 clk8 0 50f
