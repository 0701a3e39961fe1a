DLL start-up from a supply ramp
.include spice/vcdl.spice
.include spice/charge_pump.spice
.include spice/dll.spice
.options method=trap bypass=1 klu
.param ramp=1u
.param clock_start={ramp + 20n}
.param release={clock_start + 18.8n}
.csparam supply={vdd}
.csparam ramp={ramp}
.csparam release={release}

* supply ramp from 0 V
vsupply vdd 0 pwl(0 0 {ramp} {vdd})

* reference and reset through kit buffers on the ramping supply
* Start the reference 20 ns after the ramp, since a line clocked through the whole ramp costs
* 200 cycles of simulation and the pump bias does not depend on the clock. Release rst_n
* 3.8 ns after the fourth reference edge, clear of the clk8 edges at every corner.
vreference reference 0 pulse(0 {vdd} {clock_start} 100p 100p 2.4n 5n)
xref_driver reference 0 0 vdd vdd clk_ref sky130_fd_sc_hd__buf_4
vreset reset 0 pwl(0 0 {release} 0 {release + 100p} {vdd})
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

* pump current replica, outside the IP
* Copy the up source alone, with its drain held 0.3 V below vdd as the pump's up_high is.
* A cascode copy on casp as well moved the tt lock point of the drawn pump by about 240 ps,
* so no bench device touches casp.
xcopy_source copy_drain xdut.xpump.ref_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the size of xup_src
vpump_meter copy_drain copy_hold 0
vcopy_hold copy_hold 0 {vdd - 0.3}

.control
set num_threads=1
save v(rst_n) v(xdut.vctrl) v(xdut.xline.t0) v(xdut.xline.t16) i(vpump_meter)
let half = supply / 2
let period = 5n
let cycles = 45

* ramp, hold and release in one transient from 0 V
* Let the step grow to 2 ns, where nothing switches. A tt run of this bench with the 50 ps cap
* of dll_lock took 455 s of CPU against 137 s, and its per-cycle errors differed by at most 27 ps.
let stop_time = release + (cycles + 2) * period
tran 50p $&stop_time 0 2n uic

* pump current and vctrl after the ramp, rst_n still low
let window_start = ramp + 10n
let window_end = release - 1n
let pump_current = -1
meas tran pump_current avg i(vpump_meter) from=$&window_start to=$&window_end
let vctrl_reset_v = -1
meas tran vctrl_reset_v avg v(xdut.vctrl) from=$&window_start to=$&window_end
if pump_current < -0.5 | vctrl_reset_v < -0.5
  echo "Error: pump current or vctrl in reset not measured"
  quit 1
end
let pump_current_ua = pump_current * 1e6
echo "pump_current_ua = $&pump_current_ua"
echo "vctrl_reset_v = $&vctrl_reset_v"

* per-cycle error of t16 against the next t0, numbered from the release
let release_cross = -1
meas tran release_cross when v(rst_n)=$&half rise=1
if release_cross < 0
  echo "Error: rst_n release not measured"
  quit 1
end
let first_edge = -1
meas tran first_edge when v(xdut.xline.t0)=$&half rise=1 td=$&release_cross
if first_edge < 0
  echo "Error: first t0 edge not measured"
  quit 1
end
echo "cycle error_ps" > start_errors.txt
let k = 1
while k <= cycles
  let next = k + 1
  let t0_next = -1
  meas tran t0_next when v(xdut.xline.t0)=$&half rise=$&next td=$&release_cross
  let t16_edge = -1
  meas tran t16_edge when v(xdut.xline.t16)=$&half rise=$&k td=$&first_edge
  if t0_next < 0 | t16_edge < 0
    echo "Error: edges of cycle $&k not measured"
    quit 1
  end
  let error = (t16_edge - t0_next) * 1e12
  echo "$&k $&error" >> start_errors.txt
  let k = k + 1
end

* control voltage over the last cycle
let window_start = t0_next - period
let vctrl_late_v = -1
meas tran vctrl_late_v avg v(xdut.vctrl) from=$&window_start to=$&t0_next
if vctrl_late_v < -0.5
  echo "Error: vctrl after the last cycle not measured"
  quit 1
end
echo "vctrl_late_v = $&vctrl_late_v"
rusage
.endc

.end
