Pump match and PFD overlap at the lock vctrl
.include spice/vcdl.spice
.include spice/charge_pump.spice
.include spice/loop_cap.spice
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

* reset released early through a kit buffer
vreset reset 0 pwl(0 0 2n 0 2.1n {vdd})
xreset_driver reset 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* detector driving the pump, edges from the line at lock
xpfd pfd_ref pfd_fb clk8 rst_n up upb dn dnb vdd 0 pfd
xpump up upb dn dnb rst_n vbn vctrl vdd 0 charge_pump
vcontrol vctrl 0 {vdd/2}
* switch-drive wire estimates until layout replaces them
cup up 0 5f
cupb upb 0 5f
cdn dn 0 5f
cdnb dnb 0 5f

* second detector and pump, phase error sliding 8 ps a cycle
* Slide fb through -40 ps to +40 ps over cycles 4 to 14, so that one transient gives the net charge
* per cycle against phase error. The pump's vctrl is held at the lock vctrl by its own source.
vprobe_ref probe_ref_source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
vprobe_fb probe_fb_source 0 pulse(0 {vdd} {1n - 72p} 100p 100p 2.4n {5n + 8p})
vprobe_clock probe_clock_source 0 pulse(0 {vdd} 3.5n 100p 100p 2.4n 5n)
xprobe_ref_driver probe_ref_source 0 0 vdd vdd probe_ref sky130_fd_sc_hd__buf_4
xprobe_fb_driver probe_fb_source 0 0 vdd vdd probe_fb sky130_fd_sc_hd__buf_4
xprobe_clock_driver probe_clock_source 0 0 vdd vdd probe_clock sky130_fd_sc_hd__buf_2
xprobe_pfd probe_ref probe_fb probe_clock rst_n probe_up probe_upb probe_dn probe_dnb vdd 0 pfd
xprobe_pump probe_up probe_upb probe_dn probe_dnb rst_n vbn probe_control vdd 0 charge_pump
vprobe_control probe_control 0 {vdd/2}
cprobe_up probe_up 0 5f
cprobe_upb probe_upb 0 5f
cprobe_dn probe_dn 0 5f
cprobe_dnb probe_dnb 0 5f

* one pump held up, then held down, into its own vctrl source
* Take both currents from one instance, so that under mismatch the figure is this pump's own
* up/down mismatch and not the difference between the reference mirrors of two pumps.
vhigh high 0 {vdd}
vheld_up held_up 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
vheld_upb held_upb 0 pwl(0 0 40n 0 40.1n {vdd})
vheld_dn held_dn 0 pwl(0 0 40n 0 40.1n {vdd})
vheld_dnb held_dnb 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
xpump_held held_up held_upb held_dn held_dnb high vbn held_control vdd 0 charge_pump
vheld_control held_control 0 {vdd/2}

* loop capacitor on a ramp, to read its value
vramp ramp 0 pwl(0 0 10n 0 30n 2)
xcap_probe ramp 0 loop_cap

.control
set num_threads=1
save i(vramp) v(xline.t0) v(xline.t16) v(upb) v(dn) i(vheld_control) i(vcontrol)
save v(probe_ref) v(probe_fb) v(probe_dn) i(vprobe_control) v(xprobe_pump.dummy)
* Search vctrl until t0 to t16 is one period within 2 ps on the second edge. The search starts from
* the lock vctrl that this bench found at the locked corner of this supply in the CI run of
* 14b36d1, takes its second trial by a Newton step on the kd_ns_per_v printed there and goes on by
* secant. A second edge that never reaches t16 in the window counts as two periods.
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
let delay_low = 0
let delay_high = 0
let kd_ns_per_v = 0
let start = 0
let arrival = 0
let side = 0
let probe = 0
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
  if abs(current_delay - period) < 2p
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
if abs(current_delay - period) > 2p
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

* delay slope around the lock vctrl
* The window ends about 1 ns after t16's second edge at lock - 10 mV.
let side = 0
while side < 2
  let probe = lock - 0.01 + 0.02 * side
  alter vline dc = $&probe
  tran 50p 12.5n
  let start = -1
  let arrival = -1
  meas tran start when v(xline.t0)=$&half rise=2
  meas tran arrival when v(xline.t16)=$&half rise=2
  if start < 0 | arrival < 0
    echo "Error: delay near lock not measured"
    quit 1
  end
  if side = 0
    let delay_low = arrival - start
  else
    let delay_high = arrival - start
  end
  let side = side + 1
end
let kd_ns_per_v = (delay_low - delay_high) / 0.02 * 1e9
echo "kd_ns_per_v = $&kd_ns_per_v"

* overlap of up and dn at lock, the held currents and the charge balance
* Integrate this transient with Gear at the charge tolerance and step of dll_lock. Under trap the
* current of the source that holds vctrl rings from point to point, and the charge per cycle scatters
* by 0.3 fC, fifty times the 6 aC that one picosecond of phase error moves.
alter vline dc = $&lock
alter vcontrol dc = $&lock
alter vheld_control dc = $&lock
alter vprobe_control dc = $&lock
option method=gear chgtol=2e-15
tran 50p 76n
* Both currents reach vctrl while upb is low and dn is high.
let up_start = -1
let up_end = -1
let dn_start = -1
let dn_end = -1
meas tran up_start when v(upb)=$&half fall=5
meas tran dn_start when v(dn)=$&half rise=5
let later_start = up_start
if dn_start > up_start
  let later_start = dn_start
end
meas tran up_end when v(upb)=$&half rise=1 td=$&later_start
meas tran dn_end when v(dn)=$&half fall=1 td=$&later_start
if up_start < 0 | dn_start < 0 | up_end < 0 | dn_end < 0
  echo "Error: up or dn pulse not measured"
  quit 1
end
let earlier_end = up_end
if dn_end < up_end
  let earlier_end = dn_end
end
let overlap_ps = (earlier_end - later_start) * 1e12
echo "overlap_ps = $&overlap_ps"

* held currents, positive into the source
let up_current = 0
let dn_current = 0
meas tran up_current avg i(vheld_control) from=30n to=40n
meas tran dn_current avg i(vheld_control) from=50n to=60n
if up_current <= 0 | dn_current >= 0
  echo "Error: held pump currents not measured or of the wrong sign"
  quit 1
end
let icp = (up_current - dn_current) / 2
let icp_ua = icp * 1e6
let mismatch_pct = 100 * abs(up_current + dn_current) / icp
echo "icp_ua = $&icp_ua"
echo "mismatch_pct = $&mismatch_pct"

* net charge per cycle against phase error
* Take each cycle between two corners of the reference source, where the steps restart, and the
* phase error between the detector's inputs. Fit a line through cycles 4 to 14.
let first = 4
let last = 14
let errors = vector(last - first + 1)
let charges = vector(last - first + 1)
let k = first
while k <= last
  let edge = k + 1
  let ref_edge = -1
  let fb_edge = -1
  let charge = 0
  let from_time = 3.6n + 5n * (k - 1)
  let to_time = 3.6n + 5n * k
  meas tran ref_edge when v(probe_ref)=$&half rise=$&edge
  meas tran fb_edge when v(probe_fb)=$&half rise=$&edge
  meas tran charge integ i(vprobe_control) from=$&from_time to=$&to_time
  if ref_edge < 0 | fb_edge < 0 | ref_edge < from_time | fb_edge > to_time
    echo "Error: detector edges of cycle $&k not measured"
    quit 1
  end
  let errors[k - first] = fb_edge - ref_edge
  let charges[k - first] = charge
  let k = k + 1
end
let mean_error = mean(errors)
let mean_charge = mean(charges)
let slope = mean((errors - mean_error) * (charges - mean_charge)) / mean((errors - mean_error) ^ 2)
if slope <= 0
  echo "Error: net charge does not rise with phase error"
  quit 1
end
let charge_zero = mean_charge - slope * mean_error
let skew_ps = charge_zero / icp * 1e12
let gain_ratio = slope / icp
let static_error_ps = -charge_zero / slope * 1e12
echo "skew_ps = $&skew_ps"
echo "gain_ratio = $&gain_ratio"
echo "static_error_ps = $&static_error_ps"

* dummy node against vctrl over the same cycles
let window_start = 3.6n + 5n * (first - 1)
let window_end = 3.6n + 5n * last
let dummy_level = -1
meas tran dummy_level avg v(xprobe_pump.dummy) from=$&window_start to=$&window_end
if dummy_level < 0
  echo "Error: dummy node not measured"
  quit 1
end
let dummy_offset_mv = (dummy_level - lock) * 1e3
echo "dummy_offset_mv = $&dummy_offset_mv"

* time points inside one down pulse near zero error
* Fail below ten points, where the charge is no longer resolved. The detector's shortest pulses,
* about 110 ps at ff, take 12 points at dll_lock's 50 ps largest step.
let pulse_start = -1
let pulse_end = -1
meas tran pulse_start when v(probe_dn)=$&half rise=1 td=45n
meas tran pulse_end when v(probe_dn)=$&half fall=1 td=45n
if pulse_start < 0 | pulse_end < pulse_start
  echo "Error: probe pulse not measured"
  quit 1
end
let inside = (time gt pulse_start) * (time lt pulse_end)
let pulse_points = mean(inside) * length(inside)
echo "pulse_points = $&pulse_points"
if pulse_points < 10
  echo "Error: too few time points inside a pump pulse"
  quit 1
end

* loop capacitor from its current on a 0.1 V/ns ramp
let capacitor_current = 0
meas tran capacitor_current avg i(vramp) from=12n to=20n
if capacitor_current >= 0
  echo "Error: loop capacitor current not measured"
  quit 1
end
let loop_cap_pf = -capacitor_current / 1e8 * 1e12
let gain_per_cycle = kd_ns_per_v * 1e-9 * icp / (loop_cap_pf * 1e-12)
echo "loop_cap_pf = $&loop_cap_pf"
echo "gain_per_cycle = $&gain_per_cycle"
rusage
.endc

.end
