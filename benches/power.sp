Sentap supply power at one million conversions a second
.include benches/converter.inc
.include benches/converter_options.inc

* events
* The line and the clocks repeat every reference period once the loop has locked, so the
* supply energy of a 1 us window with one conversion is the idle power over 20 periods times
* 1 us, plus what one conversion adds over 11 periods around it.
.param idle_start={first} idle_stop={first+100n} busy_stop={first+155n}
.csparam idle_start={idle_start}
.csparam idle_stop={idle_stop}
.csparam busy_stop={busy_stop}
vstart start_source 0 pulse(0 {vdd} {idle_stop+2.3n} 100p 100p 20n 2u)
vstop stop_source 0 pulse(0 {vdd} {idle_stop+12.7n} 100p 100p 20n 2u)

.tran 100p {busy_stop}
.control
save i(vdd) v(vdd) v(valid)
run
rusage everything
let supply = v(vdd)[0]
let half = supply/2
let idle_current = 0
let busy_current = 0
meas tran idle_current avg i(vdd) from=$&idle_start to=$&idle_stop
meas tran busy_current avg i(vdd) from=$&idle_stop to=$&busy_stop
let valid_at = -1
meas tran valid_at when v(valid)=$&half rise=1 from=$&idle_stop
if idle_current >= 0 | busy_current >= 0 | valid_at < 0
  echo "Error: supply current or the conversion's valid not measured"
  quit 1
end
let window = 1u
let busy = busy_stop - idle_stop
let transistor_mw = -(idle_current * (window - busy) + busy_current * busy) / window * supply * 1e3
echo "transistor_mw = $&transistor_mw" > power.txt
echo "transistor_mw = $&transistor_mw"
.endc
.end
