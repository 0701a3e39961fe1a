* DLL with its loads, reset through kit buffers, and the per-cycle lock error
* The deck that includes this sets cycles (reference cycles run from reset) and relock_window
* (cycles run after a one-period rst_n pulse, none when 0), and max_step (the largest time step).
.include spice/vcdl.spice
.include spice/charge_pump.spice
.include spice/dll.spice
.csparam supply={vdd}

* supply
vsupply vdd 0 {vdd}

* reference and reset through kit buffers
vreference reference 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
xref_driver reference 0 0 vdd vdd clk_ref sky130_fd_sc_hd__buf_4
vreset reset 0 pwl(0 0 10n 0 10.1n {vdd})
xreset_driver reset 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* loop under test
xdut clk_ref rst_n start_d0 start_db0 start_d1 start_db1 start_d2 start_db2 start_d3 start_db3
+ start_d4 start_db4 start_d5 start_db5 start_d6 start_db6 start_d7 start_db7 start_d8 start_db8
+ start_d9 start_db9 start_d10 start_db10 start_d11 start_db11 start_d12 start_db12 start_d13
+ start_db13 start_d14 start_db14 start_d15 start_db15 stop_d0 stop_db0 stop_d1 stop_db1 stop_d2
+ stop_db2 stop_d3 stop_db3 stop_d4 stop_db4 stop_d5 stop_db5 stop_d6 stop_db6 stop_d7 stop_db7
+ stop_d8 stop_db8 stop_d9 stop_db9 stop_d10 stop_db10 stop_d11 stop_db11 stop_d12 stop_db12 stop_d13
+ stop_db13 stop_d14 stop_db14 stop_d15 stop_db15 clk0 clk8 vdd 0 dll

* sampler inputs and clock loads
.include benches/sampler_loads.inc
cclock0 clk0 0 50f
cclock8 clk8 0 50f

.control
set num_threads=1
save v(rst_n) v(clk8) v(xdut.vctrl) v(xdut.xline.t0) v(xdut.xline.t1) v(xdut.xline.t2) v(xdut.xline.t3) v(xdut.xline.t4) v(xdut.xline.t5) v(xdut.xline.t6) v(xdut.xline.t7) v(xdut.xline.t8) v(xdut.xline.t9) v(xdut.xline.t10) v(xdut.xline.t11) v(xdut.xline.t12) v(xdut.xline.t13) v(xdut.xline.t14) v(xdut.xline.t15) v(xdut.xline.t16)
let half = supply / 2
let period = 5n

* find the clk8 phase and the reset driver delay while the loop is held
tran 50p 11n
let clock_rise = -1
let reset_rise = -1
meas tran clock_rise when v(clk8)=$&half rise=1 td=2n
meas tran reset_rise when v(rst_n)=$&half rise=1
if clock_rise < 0 | reset_rise < 0
  echo "Error: reset phase not measured"
  quit 1
end

* release rst_n as clk8 rises at the synchronizer, where it is most likely to go metastable
let offset = clock_rise - reset_rise
let offset = offset - period * floor(offset / period)
let release = 10n + offset + period
let pulse_start = release + (cycles + 5) * period
let pulse_end = pulse_start + period
let stop_time = pulse_end + (relock_window + 4) * period
let release_top = release + 100p
let pulse_bottom = pulse_start + 100p
let pulse_top = pulse_end + 100p
if relock_window > 0
  alter @vreset[pwl] = [ 0 0 $&release 0 $&release_top $&supply $&pulse_start $&supply $&pulse_bottom 0 $&pulse_end 0 $&pulse_top $&supply ]
else
  let stop_time = release + (cycles + 4) * period
  alter @vreset[pwl] = [ 0 0 $&release 0 $&release_top $&supply ]
end
tran 50p $&stop_time 0 $&max_step

* per-cycle error of t16 against the next t0, numbered from the release
let release_cross = -1
meas tran release_cross when v(rst_n)=$&half rise=1
let relock_cross = -1
if relock_window > 0
  meas tran relock_cross when v(rst_n)=$&half rise=2
else
  let relock_cross = 1
end
if release_cross < 0 | relock_cross < 0
  echo "Error: rst_n edges not measured"
  quit 1
end
let first_edge = -1
meas tran first_edge when v(xdut.xline.t0)=$&half rise=1 td=$&release_cross
if first_edge < 0
  echo "Error: first t0 edge not measured"
  quit 1
end
let edges = cycles + 2
if relock_window > 0
  let edges = cycles + relock_window + 8
end
let t0_times = vector(edges + 1)
let t16_times = vector(edges + 1)
let k = 1
while k <= edges
  let edge = -1
  meas tran edge when v(xdut.xline.t0)=$&half rise=$&k td=$&release_cross
  if edge < 0
    echo "Error: t0 edge $&k not measured"
    quit 1
  end
  let t0_times[k] = edge
  let edge = -1
  meas tran edge when v(xdut.xline.t16)=$&half rise=$&k td=$&first_edge
  if edge < 0
    echo "Error: t16 edge $&k not measured"
    quit 1
  end
  let t16_times[k] = edge
  let k = k + 1
end

* write the lock errors and the relock errors
echo "cycle error_ps" > lock_errors.txt
let k = 1
while k <= cycles
  let error = (t16_times[k] - t0_times[k + 1]) * 1e12
  echo "$&k $&error" >> lock_errors.txt
  let k = k + 1
end
if relock_window > 0
  let first_relock = 1
  while t0_times[first_relock] < relock_cross
    let first_relock = first_relock + 1
  end
  echo "cycle error_ps" > relock_errors.txt
  let k = 1
  while k <= relock_window
    let error = (t16_times[first_relock + k - 1] - t0_times[first_relock + k]) * 1e12
    echo "$&k $&error" >> relock_errors.txt
    let k = k + 1
  end
end

* control voltage over the last locked cycle
let window_start = t0_times[cycles]
let window_end = t0_times[cycles + 1]
let vctrl_lock_v = -1
meas tran vctrl_lock_v avg v(xdut.vctrl) from=$&window_start to=$&window_end
if vctrl_lock_v < 0
  echo "Error: vctrl at lock not measured"
  quit 1
end
echo "vctrl_lock_v = $&vctrl_lock_v"

* tap steps on the last locked edge
let tap_times = vector(17)
let tap = 0
while tap <= 16
  let search_from = window_start + (tap / 16 - 1 / 4) * period
  let edge = -1
  meas tran edge when v(xdut.xline.t$&tap)=$&half rise=1 td=$&search_from
  if edge < 0
    echo "Error: tap $&tap not measured"
    quit 1
  end
  let tap_times[tap] = edge
  let tap = tap + 1
end
let steps = (tap_times[1,16] - tap_times[0,15]) * 1e12
let step_spread_ps = vecmax(steps) - vecmin(steps)
echo "step_spread_ps = $&step_spread_ps"
rusage
.endc
