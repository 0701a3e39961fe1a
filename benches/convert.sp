Sentap conversions across the range
.include benches/converter.inc
.include benches/converter_options.inc

* events
* Intervals of 0, 1.1, 157.3 and 318.4 ns, then 330 ns, which must overflow. Each START keeps
* the phase against the reference that it had in the first version of this bench, and each
* conversion starts about seven periods after the last one ended.
.param s1={first+2.3n} s2={first+38.7n} s3={first+71.9n} s4={first+264.1n} s5={first+617.2n}
vstart start_source 0 pwl(0 0 {s1} 0 {s1+0.1n} {vdd} {s1+10n} {vdd} {s1+10.1n} 0
+ {s2} 0 {s2+0.1n} {vdd} {s2+10n} {vdd} {s2+10.1n} 0
+ {s3} 0 {s3+0.1n} {vdd} {s3+10n} {vdd} {s3+10.1n} 0
+ {s4} 0 {s4+0.1n} {vdd} {s4+10n} {vdd} {s4+10.1n} 0
+ {s5} 0 {s5+0.1n} {vdd} {s5+10n} {vdd} {s5+10.1n} 0)
.param p1={s1} p2={s2+1.1n} p3={s3+157.3n} p4={s4+318.4n} p5={s5+330n}
vstop stop_source 0 pwl(0 0 {p1} 0 {p1+0.1n} {vdd} {p1+10n} {vdd} {p1+10.1n} 0
+ {p2} 0 {p2+0.1n} {vdd} {p2+10n} {vdd} {p2+10.1n} 0
+ {p3} 0 {p3+0.1n} {vdd} {p3+10n} {vdd} {p3+10.1n} 0
+ {p4} 0 {p4+0.1n} {vdd} {p4+10n} {vdd} {p4+10.1n} 0
+ {p5} 0 {p5+0.1n} {vdd} {p5+10n} {vdd} {p5+10.1n} 0)

.tran 100p {p5+57.8n}
.control
save v(start) v(stop) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
save v(xcore.xdll.xline.t0) v(xcore.xdll.xline.t16)
run
rusage everything
wrdata codes.txt v(start) v(stop) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
set wr_singlescale
wrdata taps.txt v(xcore.xdll.xline.t0) v(xcore.xdll.xline.t16)
.endc
.end
