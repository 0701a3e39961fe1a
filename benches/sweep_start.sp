Sentap START sweep over one period
.include benches/converter.inc
* Set the charge tolerance, because the co-simulation's XSPICE instances otherwise
* triple the time points against the plain benches for the same circuit.
.options method=trap bypass=1 klu chgtol=1e-13

* events
* STOP sits at a fixed phase of the reference and START moves half an LSB later each conversion.
.param release=10n first=680n slot=40n stop_at=5.6n half_lsb=156.25p
vstart start_source 0 pulse(0 {vdd} {first} 100p 100p 10n {slot+half_lsb})
vstop stop_source 0 pulse(0 {vdd} {first+stop_at} 100p 100p 10n {slot})

.tran 100p {first+32*slot}
.control
save v(start) v(stop) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
run
rusage everything
wrdata codes.txt v(start) v(stop) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
