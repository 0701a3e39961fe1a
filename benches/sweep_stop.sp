Sentap STOP sweep over one period
.include benches/converter.inc
.include benches/converter_options.inc

* events
* START sits at a fixed phase of the reference and STOP moves half an LSB later each conversion.
.param slot=35n stop_at=0.8n half_lsb=156.25p
vstart start_source 0 pulse(0 {vdd} {first+fixed_phase} 100p 100p 10n {slot})
vstop stop_source 0 pulse(0 {vdd} {first+fixed_phase+stop_at} 100p 100p 10n {slot+half_lsb})

* Place the fixed event at least 60 ps from every threshold of its interpolator at this corner.
* The thresholds move with the corner's buffer delays, so the phase is chosen by supply. Each
* sampler decides on the d - db crossing that comes before the strobe less its aperture, which
* saff_settle measures at each corner for rising and falling d - db.
.param fixed_phase={vdd < 1.7 ? 91p : (vdd > 1.9 ? -24p : 130p)}
.param aperture_rise={vdd < 1.7 ? -151.6 : (vdd > 1.9 ? -62.9 : -92.2)}
.param aperture_fall={vdd < 1.7 ? -126.2 : (vdd > 1.9 ? -46.1 : -69.9)}
.csparam aperture_rise={aperture_rise}
.csparam aperture_fall={aperture_fall}

.tran 100p {first+32*slot}
.control
save v(start) v(stop) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
save v(xcore.xdll.xline.t0) v(xcore.xdll.xline.t16) v(xcore.xstart.strobe) v(xcore.start_d0) v(xcore.start_db0) v(xcore.start_d1) v(xcore.start_db1) v(xcore.start_d2) v(xcore.start_db2) v(xcore.start_d3) v(xcore.start_db3) v(xcore.start_d4) v(xcore.start_db4) v(xcore.start_d5) v(xcore.start_db5) v(xcore.start_d6) v(xcore.start_db6) v(xcore.start_d7) v(xcore.start_db7) v(xcore.start_d8) v(xcore.start_db8) v(xcore.start_d9) v(xcore.start_db9) v(xcore.start_d10) v(xcore.start_db10) v(xcore.start_d11) v(xcore.start_db11) v(xcore.start_d12) v(xcore.start_db12) v(xcore.start_d13) v(xcore.start_db13) v(xcore.start_d14) v(xcore.start_db14) v(xcore.start_d15) v(xcore.start_db15)
run
rusage everything
echo "aperture_rise_ps = $&aperture_rise" > aperture.txt
echo "aperture_fall_ps = $&aperture_fall" >> aperture.txt
wrdata codes.txt v(start) v(stop) v(valid) v(overflow) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
set wr_singlescale
wrdata taps.txt v(xcore.xdll.xline.t0) v(xcore.xdll.xline.t16) v(xcore.xstart.strobe) v(xcore.start_d0)-v(xcore.start_db0) v(xcore.start_d1)-v(xcore.start_db1) v(xcore.start_d2)-v(xcore.start_db2) v(xcore.start_d3)-v(xcore.start_db3) v(xcore.start_d4)-v(xcore.start_db4) v(xcore.start_d5)-v(xcore.start_db5) v(xcore.start_d6)-v(xcore.start_db6) v(xcore.start_d7)-v(xcore.start_db7) v(xcore.start_d8)-v(xcore.start_db8) v(xcore.start_d9)-v(xcore.start_db9) v(xcore.start_d10)-v(xcore.start_db10) v(xcore.start_d11)-v(xcore.start_db11) v(xcore.start_d12)-v(xcore.start_db12) v(xcore.start_d13)-v(xcore.start_db13) v(xcore.start_d14)-v(xcore.start_db14) v(xcore.start_d15)-v(xcore.start_db15)
.endc
.end
