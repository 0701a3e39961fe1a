Pump buffer phase margin at the lock vctrl
.include spice/vcdl.spice
.include spice/charge_pump.spice
.options method=trap bypass=1 klu
.csparam supply={vdd}

* supply and line control
vsupply vdd 0 {vdd}
vline line_control 0 {vdd/2}

* reference through a kit buffer
vreference reference 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xref_driver reference 0 0 vdd vdd clk_ref sky130_fd_sc_hd__buf_4

* delay line with its real loads
xline clk_ref line_control vbn vbp start_d0 start_db0 start_d1 start_db1 start_d2 start_db2 start_d3
+ start_db3 start_d4 start_db4 start_d5 start_db5 start_d6 start_db6 start_d7 start_db7 start_d8
+ start_db8 start_d9 start_db9 start_d10 start_db10 start_d11 start_db11 start_d12 start_db12
+ start_d13 start_db13 start_d14 start_db14 start_d15 start_db15 stop_d0 stop_db0 stop_d1 stop_db1
+ stop_d2 stop_db2 stop_d3 stop_db3 stop_d4 stop_db4 stop_d5 stop_db5 stop_d6 stop_db6 stop_d7
+ stop_db7 stop_d8 stop_db8 stop_d9 stop_db9 stop_d10 stop_db10 stop_d11 stop_db11 stop_d12 stop_db12
+ stop_d13 stop_db13 stop_d14 stop_db14 stop_d15 stop_db15 pfd_ref pfd_fb clk0 clk8 vdd 0 vcdl
.include benches/sampler_loads.inc
cclock0 clk0 0 50f
cclock8 clk8 0 50f

* pump idle, both sources steered to the dummy node
vhigh high 0 {vdd}
xpump 0 high 0 high high vbn vctrl vdd 0 charge_pump
vinput vctrl 0 dc {vdd/2} ac 1

.control
set num_threads=1
save v(xline.t0) v(xline.t16)
* Search vctrl until t0 to t16 is one period within 10 ps on the second edge. The follower's margin
* hardly moves over the 1 mV that 10 ps of line delay takes. The search starts from the lock vctrl
* that pump_match found at the locked corner of this supply in the CI run of 14b36d1, takes its
* second trial by a Newton step on the kd_ns_per_v printed there and goes on by secant. A second
* edge that never reaches t16 in the window counts as two periods.
let half = supply / 2
let period = 5n
let current_v = 0.738931
let slope = -15.4e-9
if supply < 1.7
  let current_v = 0.889634
  let slope = -13.6e-9
end
if supply > 1.9
  let current_v = 0.660315
  let slope = -16.9e-9
end
let previous_v = 0
let previous_delay = 0
let current_delay = 0
let next_v = 0
let trial = -1
let step = 0
let lock = 0
while step < 10
  alter vline dc = $&current_v
  tran 50p 14n
  let trial = -1
  meas tran trial trig v(xline.t0) val=$&half rise=2 targ v(xline.t16) val=$&half rise=2
  if trial <= 0
    let trial = 2 * period
  end
  let current_delay = trial
  let delay_ns = trial * 1e9
  echo "secant step $&step, vctrl $&current_v V, line delay $&delay_ns ns"
  if abs(current_delay - period) < 10p
    break
  end

  * Newton step on the first trial, secant after it
  if step = 0
    let next_v = current_v - (current_delay - period) / slope
  else
    if current_delay = previous_delay
      echo "Error: two trials gave the same line delay"
      quit 1
    end
    let next_v = current_v - (current_delay - period) * (current_v - previous_v) / (current_delay - previous_delay)
  end
  if next_v < 0.4
    let next_v = 0.4
  end
  if next_v > supply - 0.1
    let next_v = supply - 0.1
  end
  let previous_v = current_v
  let previous_delay = current_delay
  let current_v = next_v
  destroy all
  let step = step + 1
end
if abs(current_delay - period) > 10p
  echo "Error: the secant search did not reach one period"
  quit 1
end
let lock = current_v
if lock < 0.41 | lock > supply - 0.11
  echo "Error: no lock vctrl between 0.4 V and vdd - 0.1 V"
  quit 1
end
echo "secant_steps = $&step"
echo "lock_vctrl_v = $&lock"

* closed-loop response of the follower
* The follower's loop gain is recovered from its closed-loop gain H as H/(1 - H), because its feedback is a wire inside pump_buffer.
alter vline dc = $&lock
alter vinput dc = $&lock
save v(vctrl) v(xpump.dummy)
ac dec 20 1k 10g
let closed = v(xpump.dummy) / v(vctrl)
let loop_gain = closed / (1 - closed)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
let crossing = -1
meas ac crossing when loop_db=0 fall=1
if crossing < 0
  echo "Error: unity loop gain not found"
  quit 1
end
let phase_at_crossing = 1000
meas ac phase_at_crossing find loop_phase at=$&crossing
if phase_at_crossing > 360
  echo "Error: phase at unity loop gain not measured"
  quit 1
end
let phase_margin_deg = 180 + phase_at_crossing
let unity_mhz = crossing / 1e6
let dc_gain_db = loop_db[0]
echo "phase_margin_deg = $&phase_margin_deg"
echo "unity_gain_mhz = $&unity_mhz"
echo "loop_gain_db = $&dc_gain_db"

* follower error over the pump compliance range, pump idle
let top = supply - 0.4
dc vinput 0.4 $&top 0.02
let follower_error = abs(v(xpump.dummy) - v(vctrl))
let follower_error_mv = vecmax(follower_error) * 1000
echo "follower_error_mv = $&follower_error_mv"
rusage
.endc

.end
