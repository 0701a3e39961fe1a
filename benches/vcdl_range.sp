VCDL delay range

.include spice/vcdl.spice
.options method=trap bypass=1 klu noinit
.csparam supply={vdd}

* supply and control
vsupply vdd 0 {vdd}
vcontrol vctrl 0 dc {vdd} ac 1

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

* sampler loads
.include benches/sampler_loads.inc

* pfd input stages and clock wiring
xpfd_ref pfd_ref pfd_ref_out vdd 0 vcdl_pfd_load
xpfd_fb pfd_fb pfd_fb_out vdd 0 vcdl_pfd_load
cclock0 clk0 0 50f
cclock8 clk8 0 50f

.control
set num_threads=1
save v(vbn) v(vbp) v(clk0) v(xline.t0) v(xline.t1) v(xline.t2) v(xline.t3) v(xline.t4) v(xline.t5) v(xline.t6) v(xline.t7) v(xline.t8) v(xline.t9) v(xline.t10) v(xline.t11) v(xline.t12) v(xline.t13) v(xline.t14) v(xline.t15) v(xline.t16)
let half = supply / 2
let period = 5n
* Each window ends at least 1 ns after the last edge measured in it at ss_1v62_m40.

* shortest delay, vctrl at vdd
tran 20p 16n 0 10p
let delay = -1
meas tran delay trig v(xline.t0) val=$&half rise=3 targ v(xline.t16) val=$&half rise=3
if delay > 0
  let delay_vdd_ns = delay * 1e9
  echo "delay_vdd_ns = $&delay_vdd_ns"
else
  echo "delay_vdd_ns not measured"
end

* vctrl at vdd - 0.4 with a 40 % reference
alter vcontrol dc = $&supply - 0.4
alter @vreference[pulse] = [ 0 $&supply 1n 100p 100p 1.9n 5n ]
tran 20p 16n 0 10p
let delay = -1
meas tran delay trig v(xline.t0) val=$&half rise=3 targ v(xline.t16) val=$&half rise=3
if delay > 0
  let delay_vdd_m04_ns = delay * 1e9
  echo "delay_vdd_m04_ns = $&delay_vdd_m04_ns"
else
  echo "delay_vdd_m04_ns not measured"
end
let edge = -1
meas tran edge trig v(clk0) val=$&supply*0.1 rise=2 targ v(clk0) val=$&supply*0.9 rise=2
if edge > 0
  let clock_rise_ps = edge * 1e12
  echo "clock_rise_ps = $&clock_rise_ps"
else
  echo "clock_rise_ps not measured"
end
let duty_min = 100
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
  else
    let missing = missing + 1
  end
end
if missing = 0
  echo "duty_min_pct = $&duty_min"
else
  echo "duty_min_pct not measured on $&missing taps"
end

* vctrl at vdd - 0.4 with a 60 % reference
alter @vreference[pulse] = [ 0 $&supply 1n 100p 100p 2.9n 5n ]
tran 20p 15n 0 10p
let duty_max = 0
let missing = 0
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let up = -1
  let down = -1
  meas tran up when v(xline.t$tap)=$&half rise=2
  meas tran down when v(xline.t$tap)=$&half fall=2
  if up > 0 & down > up
    let duty = 100 * (down - up) / period
    if duty > duty_max
      let duty_max = duty
    end
  else
    let missing = missing + 1
  end
end
if missing = 0
  echo "duty_max_pct = $&duty_max"
else
  echo "duty_max_pct not measured on $&missing taps"
end

* Take the longest delay, vctrl at 0.4 V, on the first edge after rest. At ss the cells are
* then slower than half a period, so the line swallows later edges of the 200 MHz reference.
alter vcontrol dc = 0.4
alter @vreference[pulse] = [ 0 $&supply 1n 100p 100p 2.4n 5n ]
tran 20p 18n 0 10p
let delay = -1
meas tran delay trig v(xline.t0) val=$&half rise=1 targ v(xline.t16) val=$&half rise=1
if delay > 0
  let delay_0v4_ns = delay * 1e9
  echo "delay_0v4_ns = $&delay_0v4_ns"
else
  echo "delay_0v4_ns not measured"
end
* Take each bias stage's -3 dB frequency with the line's cells as its load, at the lock vctrl of
* the extracted line in the CI run of 96c4d9b. The redrawn line, extracted, takes 4.97 to 4.99 ns
* from t0 to t16 at these values. The cells rest with clk_in low.

* pick the lock vctrl by the supply
if supply < 1.7
  let lock = 0.892
else
  if supply > 1.9
    let lock = 0.665
  else
    let lock = 0.743
  end
end

* sweep the bias with its load
alter vcontrol dc = $&lock
ac dec 50 1meg 2g
let first = vdb(vbp)
let second = vdb(vbn) - vdb(vbp)
let first_dc = -1000
let second_dc = -1000
meas ac first_dc find first at=1meg
meas ac second_dc find second at=1meg
let first_corner = first_dc - 3
let second_corner = second_dc - 3
let vbp_pole = -1
let vbn_pole = -1
meas ac vbp_pole when first=$&first_corner fall=1
meas ac vbn_pole when second=$&second_corner fall=1
if vbp_pole > 0 & vbn_pole > 0
  let vbp_pole_mhz = vbp_pole / 1e6
  let vbn_pole_mhz = vbn_pole / 1e6
  let bias_pole_mhz = vbp_pole_mhz
  if vbn_pole_mhz < vbp_pole_mhz
    let bias_pole_mhz = vbn_pole_mhz
  end
  echo "vbp_pole_mhz = $&vbp_pole_mhz"
  echo "vbn_pole_mhz = $&vbn_pole_mhz"
  echo "bias_pole_mhz = $&bias_pole_mhz"
else
  echo "bias_pole_mhz not measured"
end
rusage
.endc

.end
