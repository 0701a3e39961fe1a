Sentap START sweep over one period
.include benches/converter.inc
.include benches/converter_options.inc

* events
* STOP sits at a fixed phase of the reference and START moves half an LSB later each conversion.
.param slot=35n stop_at=5.6n half_lsb=156.25p
vstart start_source 0 pulse(0 {vdd} {first+fixed_phase-stop_at} 100p 100p 10n {slot+half_lsb})
vstop stop_source 0 pulse(0 {vdd} {first+fixed_phase} 100p 100p 10n {slot})

* Place the fixed event at least 60 ps from every threshold of its interpolator at this corner.
* The thresholds move with the corner's buffer delays, so the phase is chosen by supply. Each
* sampler decides on the d - db crossing that comes before the strobe less its aperture, which
* saff_settle measures at each corner for rising and falling d - db.
.param fixed_phase={vdd < 1.7 ? 91p : (vdd > 1.9 ? -35p : 182p)}
.param aperture_rise={vdd < 1.7 ? -151.6 : (vdd > 1.9 ? -62.9 : -92.2)}
.param aperture_fall={vdd < 1.7 ? -126.2 : (vdd > 1.9 ? -46.1 : -69.9)}
.csparam aperture_rise={aperture_rise}
.csparam aperture_fall={aperture_fall}

* End 2 ns before START's 33rd edge, which comes 0.5 to 0.7 ns before the end of 32 slots; the
* 32nd conversion is valid about 26 ns after its STOP.
.tran 100p {first+32*slot-2n}
.control
save v(start) v(stop) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
save v(xcore.xdll.xline.t0) v(xcore.xdll.xline.t16) v(xcore.xstop.strobe) v(xcore.stop_d0) v(xcore.stop_db0) v(xcore.stop_d1) v(xcore.stop_db1) v(xcore.stop_d2) v(xcore.stop_db2) v(xcore.stop_d3) v(xcore.stop_db3) v(xcore.stop_d4) v(xcore.stop_db4) v(xcore.stop_d5) v(xcore.stop_db5) v(xcore.stop_d6) v(xcore.stop_db6) v(xcore.stop_d7) v(xcore.stop_db7) v(xcore.stop_d8) v(xcore.stop_db8) v(xcore.stop_d9) v(xcore.stop_db9) v(xcore.stop_d10) v(xcore.stop_db10) v(xcore.stop_d11) v(xcore.stop_db11) v(xcore.stop_d12) v(xcore.stop_db12) v(xcore.stop_d13) v(xcore.stop_db13) v(xcore.stop_d14) v(xcore.stop_db14) v(xcore.stop_d15) v(xcore.stop_db15)
run
rusage everything
echo "aperture_rise_ps = $&aperture_rise" > aperture.txt
echo "aperture_fall_ps = $&aperture_fall" >> aperture.txt
wrdata codes.txt v(start) v(stop) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
set wr_singlescale
wrdata taps.txt v(xcore.xdll.xline.t0) v(xcore.xdll.xline.t16) v(xcore.xstop.strobe) v(xcore.stop_d0)-v(xcore.stop_db0) v(xcore.stop_d1)-v(xcore.stop_db1) v(xcore.stop_d2)-v(xcore.stop_db2) v(xcore.stop_d3)-v(xcore.stop_db3) v(xcore.stop_d4)-v(xcore.stop_db4) v(xcore.stop_d5)-v(xcore.stop_db5) v(xcore.stop_d6)-v(xcore.stop_db6) v(xcore.stop_d7)-v(xcore.stop_db7) v(xcore.stop_d8)-v(xcore.stop_db8) v(xcore.stop_d9)-v(xcore.stop_db9) v(xcore.stop_d10)-v(xcore.stop_db10) v(xcore.stop_d11)-v(xcore.stop_db11) v(xcore.stop_d12)-v(xcore.stop_db12) v(xcore.stop_d13)-v(xcore.stop_db13) v(xcore.stop_d14)-v(xcore.stop_db14) v(xcore.stop_d15)-v(xcore.stop_db15)
.endc
.end
