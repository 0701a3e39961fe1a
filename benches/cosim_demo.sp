Conversion control in co-simulation, two conversions after ready

.include benches/ctrl_cosim.inc
.options method=trap bypass=1

* Supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* Clocks and reset, ideal 50 ps edges into kit buffers
* Edge n of clk0 rises at 1 ns + n * 5 ns, and rst_n rises between edges 2 and 3.
vclk0 clk0_source 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
vclk8 clk8_source 0 pulse(0 {vdd} 3.5n 50p 50p 2.45n 5n)
vreset rst_n_source 0 pwl(0 0 12.3n 0 12.35n {vdd})
xclk0_buffer clk0_source vss vss vdd vdd clk0 sky130_fd_sc_hd__buf_2
xclk8_buffer clk8_source vss vss vdd vdd clk8 sky130_fd_sc_hd__buf_2
xreset_buffer rst_n_source vss vss vdd vdd rst_n sky130_fd_sc_hd__buf_2

* Events
* START on edge 143 at code 5 and STOP on edge 163 at code 12 give
* 16 * 20 - 5 + 12 = 327. START on edge 183 at code 14 and STOP on edge 184
* at code 2 give 16 - 14 + 2 = 4.
vstart start_event 0 pwl(0 0 712.67n 0 712.77n {vdd} 713.7n {vdd} 713.8n 0
+ 915.48n 0 915.58n {vdd} 916.5n {vdd} 916.6n 0)
vstop stop_event 0 pwl(0 0 814.86n 0 814.96n {vdd} 815.9n {vdd} 816n 0
+ 916.73n 0 916.83n {vdd} 917.7n {vdd} 917.8n 0)

* Capture stand-ins
* A flip-flop clocked by the event and cleared while arm is low raises hit
* about 300 ps after the event, as the capture flip-flop would.
.model event_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model hit_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
.model capture d_dff(clk_delay=300p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model disarm d_inverter(rise_delay=10p fall_delay=10p)
.model logic_high d_pullup

ahigh high_logic logic_high
aevent_sense [start_event stop_event start_arm stop_arm]
+ [start_event_logic stop_event_logic start_arm_logic stop_arm_logic] event_sense
astart_disarm start_arm_logic start_clear_logic disarm
astop_disarm stop_arm_logic stop_clear_logic disarm
astart_capture high_logic start_event_logic null start_clear_logic start_hit_logic null capture
astop_capture high_logic stop_event_logic null stop_clear_logic stop_hit_logic null capture
ahit_drive [start_hit_logic stop_hit_logic] [start_hit_source stop_hit_source] hit_drive
xstart_hit_buffer start_hit_source vss vss vdd vdd start_hit sky130_fd_sc_hd__buf_2
xstop_hit_buffer stop_hit_source vss vss vdd vdd stop_hit sky130_fd_sc_hd__buf_2

* Sampler outputs
* Each interpolator's q holds the pattern of its first event until 870 ns,
* while both are armed and idle, and then that of its second. The patterns
* (codes 5 then 14 for START, 12 then 2 for STOP) need only four levels.
vq_falls q_falls 0 pwl(0 {vdd} 870n {vdd} 870.1n 0)
vq_rises q_rises 0 pwl(0 0 870n 0 870.1n {vdd})

* Control
xcontrol clk0 clk8 rst_n start_hit stop_hit
+ q_falls q_falls q_falls q_falls q_falls q_falls vss q_rises
+ q_rises q_rises q_rises q_rises q_rises q_rises vdd q_falls
+ q_rises q_rises q_rises vss vss q_falls q_falls q_falls
+ q_falls q_falls q_falls vdd vdd q_rises q_rises q_rises
+ start_arm stop_arm code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ valid overflow ready vdd vss tdc_ctrl_cosim

* Results
.save v(vdd) v(ready) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4)
+ v(code5) v(code6) v(code7) v(code8) v(code9)
.tran 50p 945n

.control
run
rusage time
let half = 0.5 * v(vdd)[0]

* Find ready and both valids
meas tran ready_at when v(ready)=$&half rise=1
meas tran first_valid when v(valid)=$&half rise=1
meas tran second_valid when v(valid)=$&half rise=2

* Read each code 2 ns after its valid
let first_read = first_valid + 2n
let second_read = second_valid + 2n
meas tran first_bit0 find v(code0) at=$&first_read
meas tran first_bit1 find v(code1) at=$&first_read
meas tran first_bit2 find v(code2) at=$&first_read
meas tran first_bit3 find v(code3) at=$&first_read
meas tran first_bit4 find v(code4) at=$&first_read
meas tran first_bit5 find v(code5) at=$&first_read
meas tran first_bit6 find v(code6) at=$&first_read
meas tran first_bit7 find v(code7) at=$&first_read
meas tran first_bit8 find v(code8) at=$&first_read
meas tran first_bit9 find v(code9) at=$&first_read
meas tran second_bit0 find v(code0) at=$&second_read
meas tran second_bit1 find v(code1) at=$&second_read
meas tran second_bit2 find v(code2) at=$&second_read
meas tran second_bit3 find v(code3) at=$&second_read
meas tran second_bit4 find v(code4) at=$&second_read
meas tran second_bit5 find v(code5) at=$&second_read
meas tran second_bit6 find v(code6) at=$&second_read
meas tran second_bit7 find v(code7) at=$&second_read
meas tran second_bit8 find v(code8) at=$&second_read
meas tran second_bit9 find v(code9) at=$&second_read
let code_first = 1 * (first_bit0 gt half) + 2 * (first_bit1 gt half) + 4 * (first_bit2 gt half) + 8 * (first_bit3 gt half) + 16 * (first_bit4 gt half) + 32 * (first_bit5 gt half) + 64 * (first_bit6 gt half) + 128 * (first_bit7 gt half) + 256 * (first_bit8 gt half) + 512 * (first_bit9 gt half)
let code_second = 1 * (second_bit0 gt half) + 2 * (second_bit1 gt half) + 4 * (second_bit2 gt half) + 8 * (second_bit3 gt half) + 16 * (second_bit4 gt half) + 32 * (second_bit5 gt half) + 64 * (second_bit6 gt half) + 128 * (second_bit7 gt half) + 256 * (second_bit8 gt half) + 512 * (second_bit9 gt half)
let ready_ns = 1e9 * ready_at

* Expected 327 and 4
echo "ready_ns = $&ready_ns"
echo "code_first = $&code_first"
echo "code_second = $&code_second"
.endc

.end
