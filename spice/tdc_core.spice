* Sentap transistor core

.subckt tdc_core clk_ref rst_n start stop start_arm stop_arm clk0 clk8 start_hit stop_hit start_q0 start_q1 start_q2 start_q3 start_q4 start_q5 start_q6 start_q7 start_q8 start_q9 start_q10 start_q11 start_q12 start_q13 start_q14 start_q15 stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7 stop_q8 stop_q9 stop_q10 stop_q11 stop_q12 stop_q13 stop_q14 stop_q15 vdd vss

* delay-locked loop
xdll clk_ref rst_n start_d0 start_db0 start_d1 start_db1 start_d2 start_db2 start_d3 start_db3 start_d4 start_db4 start_d5 start_db5 start_d6 start_db6 start_d7 start_db7 start_d8 start_db8 start_d9 start_db9 start_d10 start_db10 start_d11 start_db11 start_d12 start_db12 start_d13 start_db13 start_d14 start_db14 start_d15 start_db15 stop_d0 stop_db0 stop_d1 stop_db1 stop_d2 stop_db2 stop_d3 stop_db3 stop_d4 stop_db4 stop_d5 stop_db5 stop_d6 stop_db6 stop_d7 stop_db7 stop_d8 stop_db8 stop_d9 stop_db9 stop_d10 stop_db10 stop_d11 stop_db11 stop_d12 stop_db12 stop_d13 stop_db13 stop_d14 stop_db14 stop_d15 stop_db15 clk0 clk8 vdd vss dll

* START interpolator
xstart start start_arm start_d0 start_db0 start_d1 start_db1 start_d2 start_db2 start_d3 start_db3 start_d4 start_db4 start_d5 start_db5 start_d6 start_db6 start_d7 start_db7 start_d8 start_db8 start_d9 start_db9 start_d10 start_db10 start_d11 start_db11 start_d12 start_db12 start_d13 start_db13 start_d14 start_db14 start_d15 start_db15 start_hit start_q0 start_q1 start_q2 start_q3 start_q4 start_q5 start_q6 start_q7 start_q8 start_q9 start_q10 start_q11 start_q12 start_q13 start_q14 start_q15 vdd vss interpolator

* STOP interpolator
xstop stop stop_arm stop_d0 stop_db0 stop_d1 stop_db1 stop_d2 stop_db2 stop_d3 stop_db3 stop_d4 stop_db4 stop_d5 stop_db5 stop_d6 stop_db6 stop_d7 stop_db7 stop_d8 stop_db8 stop_d9 stop_db9 stop_d10 stop_db10 stop_d11 stop_db11 stop_d12 stop_db12 stop_d13 stop_db13 stop_d14 stop_db14 stop_d15 stop_db15 stop_hit stop_q0 stop_q1 stop_q2 stop_q3 stop_q4 stop_q5 stop_q6 stop_q7 stop_q8 stop_q9 stop_q10 stop_q11 stop_q12 stop_q13 stop_q14 stop_q15 vdd vss interpolator

.ends tdc_core
