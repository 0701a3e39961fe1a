Sentap conversions across the range
.include benches/converter.inc
* Set the charge tolerance, because the co-simulation's XSPICE instances otherwise
* triple the time points against the plain benches for the same circuit.
.options method=trap bypass=1 klu chgtol=1e-13

* events
* Intervals of 0, 1.1, 157.3 and 318.4 ns, then 330 ns, which must overflow.
.param release=10n
vstart start_source 0 pwl(0 0 702.3n 0 702.4n {vdd} 712.3n {vdd} 712.4n 0
+ 753.7n 0 753.8n {vdd} 763.7n {vdd} 763.8n 0
+ 801.9n 0 802n {vdd} 811.9n {vdd} 812n 0
+ 1004.1n 0 1004.2n {vdd} 1014.1n {vdd} 1014.2n 0
+ 1362.2n 0 1362.3n {vdd} 1372.2n {vdd} 1372.3n 0)
vstop stop_source 0 pwl(0 0 702.3n 0 702.4n {vdd} 712.3n {vdd} 712.4n 0
+ 754.8n 0 754.9n {vdd} 764.8n {vdd} 764.9n 0
+ 959.2n 0 959.3n {vdd} 969.2n {vdd} 969.3n 0
+ 1322.5n 0 1322.6n {vdd} 1332.5n {vdd} 1332.6n 0
+ 1692.2n 0 1692.3n {vdd} 1702.2n {vdd} 1702.3n 0)

.tran 100p 1750n
.control
save v(start) v(stop) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
run
rusage everything
wrdata codes.txt v(start) v(stop) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
.endc
.end
