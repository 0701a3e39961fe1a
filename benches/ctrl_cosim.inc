* Conversion control in co-simulation

.subckt tdc_ctrl_cosim clk0 clk8 rst_n start_hit stop_hit
+ start_q0 start_q1 start_q2 start_q3 start_q4 start_q5 start_q6 start_q7
+ start_q8 start_q9 start_q10 start_q11 start_q12 start_q13 start_q14 start_q15
+ stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7
+ stop_q8 stop_q9 stop_q10 stop_q11 stop_q12 stop_q13 stop_q14 stop_q15
+ start_arm stop_arm code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ valid overflow ready vdd vss

* Bridges, 10 ps each
* Both thresholds sit at vdd/2 so that no input passes through the unknown
* state, which Icarus would take as a second clock edge.
.model ctrl_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model ctrl_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)

* Logic, 300 ps from clock to output
* The delay stands for the flip-flops' clock to output and must exceed the
* transient step. With 10 ps, d_cosim cuts back a step that Icarus has already
* run past, and ngspice reports a time reversal in the Icarus shim.
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/tdc_ctrl_cosim.vvp"] delay=300p

* Inputs
acontrol_sense [clk0 clk8 rst_n start_hit stop_hit]
+ [clk0_logic clk8_logic rst_n_logic start_hit_logic stop_hit_logic] ctrl_sense
asample_sense [start_q0 start_q1 start_q2 start_q3 start_q4 start_q5 start_q6 start_q7
+ start_q8 start_q9 start_q10 start_q11 start_q12 start_q13 start_q14 start_q15
+ stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7
+ stop_q8 stop_q9 stop_q10 stop_q11 stop_q12 stop_q13 stop_q14 stop_q15]
+ [start_q0_logic start_q1_logic start_q2_logic start_q3_logic start_q4_logic
+ start_q5_logic start_q6_logic start_q7_logic start_q8_logic start_q9_logic
+ start_q10_logic start_q11_logic start_q12_logic start_q13_logic start_q14_logic
+ start_q15_logic stop_q0_logic stop_q1_logic stop_q2_logic stop_q3_logic
+ stop_q4_logic stop_q5_logic stop_q6_logic stop_q7_logic stop_q8_logic
+ stop_q9_logic stop_q10_logic stop_q11_logic stop_q12_logic stop_q13_logic
+ stop_q14_logic stop_q15_logic] ctrl_sense

* Control
acontrol [clk0_logic clk8_logic rst_n_logic start_hit_logic stop_hit_logic
+ start_q0_logic start_q1_logic start_q2_logic start_q3_logic start_q4_logic
+ start_q5_logic start_q6_logic start_q7_logic start_q8_logic start_q9_logic
+ start_q10_logic start_q11_logic start_q12_logic start_q13_logic start_q14_logic
+ start_q15_logic stop_q0_logic stop_q1_logic stop_q2_logic stop_q3_logic
+ stop_q4_logic stop_q5_logic stop_q6_logic stop_q7_logic stop_q8_logic
+ stop_q9_logic stop_q10_logic stop_q11_logic stop_q12_logic stop_q13_logic
+ stop_q14_logic stop_q15_logic]
+ [start_arm_logic stop_arm_logic code0_logic code1_logic code2_logic code3_logic
+ code4_logic code5_logic code6_logic code7_logic code8_logic code9_logic
+ valid_logic overflow_logic ready_logic] ctrl_logic

* Arms, through kit buffers for real edges into the core
aarm_drive [start_arm_logic stop_arm_logic] [start_arm_drive stop_arm_drive] ctrl_drive
xstart_arm_buffer start_arm_drive vss vss vdd vdd start_arm sky130_fd_sc_hd__buf_2 $ buf_2: tens of ps into one capture's clear
xstop_arm_buffer stop_arm_drive vss vss vdd vdd stop_arm sky130_fd_sc_hd__buf_2 $ buf_2: tens of ps into one capture's clear

* Results, for measurement only
aresult_drive [code0_logic code1_logic code2_logic code3_logic code4_logic code5_logic
+ code6_logic code7_logic code8_logic code9_logic valid_logic overflow_logic ready_logic]
+ [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 valid overflow ready]
+ ctrl_drive

.ends tdc_ctrl_cosim
