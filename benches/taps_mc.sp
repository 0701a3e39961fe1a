Tap steps at one period

.include spice/vcdl.spice
.options method=trap bypass=1 klu noinit
.csparam supply={vdd}

* supply and control
vsupply vdd 0 {vdd}
vcontrol vctrl 0 {vdd}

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

* sampler input devices
.include benches/sampler_loads.inc

* pfd input stages and clock wiring
xpfd_ref pfd_ref pfd_ref_out vdd 0 vcdl_pfd_load
xpfd_fb pfd_fb pfd_fb_out vdd 0 vcdl_pfd_load
cclock0 clk0 0 50f
cclock8 clk8 0 50f

.control
set num_threads=1
let half = supply / 2
let period = 5n

* Search vctrl until t0 to t16 is one period within 1 ps on the second edge, and keep the last run
* as the record. The search starts from the median lock vctrl of the 20 seeds in the CI run of
* 14b36d1, which mismatch puts 4.7 mV above the lock that this deck finds at tt without mismatch.
* It takes its second trial by a Newton step on the kd_ns_per_v that pump_match printed at tt and
* goes on by secant. A second edge that never reaches t16 in the window counts as a delay of two
* periods.
save v(xline.t0) v(xline.t1) v(xline.t2) v(xline.t3) v(xline.t4) v(xline.t5) v(xline.t6) v(xline.t7) v(xline.t8) v(xline.t9) v(xline.t10) v(xline.t11) v(xline.t12) v(xline.t13) v(xline.t14) v(xline.t15) v(xline.t16) v(start_d0) v(start_db0) v(start_d1) v(start_db1) v(start_d2) v(start_db2) v(start_d3) v(start_db3) v(start_d4) v(start_db4) v(start_d5) v(start_db5) v(start_d6) v(start_db6) v(start_d7) v(start_db7) v(start_d8) v(start_db8) v(start_d9) v(start_db9) v(start_d10) v(start_db10) v(start_d11) v(start_db11) v(start_d12) v(start_db12) v(start_d13) v(start_db13) v(start_d14) v(start_db14) v(start_d15) v(start_db15) v(xline.start_d16) v(xline.start_db16)
let current_v = 0.7422
let slope = -15.4e-9
let previous_v = 0
let previous_delay = 0
let current_delay = 0
let next_v = 0
let trial = -1
let step = 0
while step < 8
  alter vcontrol dc = $&current_v
  tran 20p 15n 0 20p
  let trial = -1
  meas tran trial trig v(xline.t0) val=$&half rise=2 targ v(xline.t16) val=$&half rise=2
  if trial <= 0
    let trial = 2 * period
  end
  let current_delay = trial
  let delay_ns = trial * 1e9
  echo "secant step $&step, vctrl $&current_v V, line delay $&delay_ns ns"
  if abs(current_delay - period) < 1p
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
  if next_v > supply - 0.4
    let next_v = supply - 0.4
  end
  let previous_v = current_v
  let previous_delay = current_delay
  let current_v = next_v
  destroy all
  let step = step + 1
end
if abs(current_delay - period) > 1p
  echo "Error: the secant search did not reach one period"
  quit 1
end
let vctrl_lock = current_v
echo "secant_steps = $&step"
echo "vctrl_lock_v = $&vctrl_lock"

* line delay and tap duty cycle on the recorded run
let line = -1
meas tran line trig v(xline.t0) val=$&half rise=2 targ v(xline.t16) val=$&half rise=2
if line > 0
  let line_delay_ns = line * 1e9
  echo "line_delay_ns = $&line_delay_ns"
else
  echo "line delay at lock not measured"
end
let duty_min = 100
let duty_max = 0
let missing = 0
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let up = -1
  let down = -1
  meas tran up when v(xline.t$tap)=$&half rise=2
  meas tran down when v(xline.t$tap)=$&half fall=2
  if up > 0 & down > up
    let duty = 100 * (down - up) / period
    if duty < duty_min
      let duty_min = duty
    end
    if duty > duty_max
      let duty_max = duty
    end
  else
    let missing = missing + 1
  end
end
if missing = 0
  echo "lock_duty_min_pct = $&duty_min"
  echo "lock_duty_max_pct = $&duty_max"
else
  echo "tap duty at lock not measured on $&missing taps"
end
let d0 = v(start_d0) - v(start_db0)
let d1 = v(start_d1) - v(start_db1)
let d2 = v(start_d2) - v(start_db2)
let d3 = v(start_d3) - v(start_db3)
let d4 = v(start_d4) - v(start_db4)
let d5 = v(start_d5) - v(start_db5)
let d6 = v(start_d6) - v(start_db6)
let d7 = v(start_d7) - v(start_db7)
let d8 = v(start_d8) - v(start_db8)
let d9 = v(start_d9) - v(start_db9)
let d10 = v(start_d10) - v(start_db10)
let d11 = v(start_d11) - v(start_db11)
let d12 = v(start_d12) - v(start_db12)
let d13 = v(start_d13) - v(start_db13)
let d14 = v(start_d14) - v(start_db14)
let d15 = v(start_d15) - v(start_db15)
let d16 = v(xline.start_d16) - v(xline.start_db16)
set wr_singlescale
set wr_vecnames
wrdata taps.txt d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
rusage
.endc

.end
