Sentap supply power at one million conversions a second
.include benches/converter.inc
* Set the charge tolerance, because the co-simulation's XSPICE instances otherwise
* triple the time points against the plain benches for the same circuit.
.options method=trap bypass=1 klu chgtol=1e-13

* events
* One conversion of 10 ns in the 1 us window after ready.
.param release=10n window_start=700n window_stop=1700n
vstart start_source 0 pulse(0 {vdd} 1000.3n 100p 100p 20n 2u)
vstop stop_source 0 pulse(0 {vdd} 1010.7n 100p 100p 20n 2u)

.tran 100p {window_stop}
.control
save i(vdd) v(vdd) v(valid)
run
rusage everything
let supply = v(vdd)[0]
let half = supply/2
meas tran supply_current avg i(vdd) from=700n to=1700n
meas tran valid_at when v(valid)=$&half rise=1
let transistor_mw = -supply_current*supply*1e3
echo "transistor_mw = $&transistor_mw" > power.txt
.endc
.end
