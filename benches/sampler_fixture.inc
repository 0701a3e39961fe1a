* Sampler with its strobe driver and tap buffers
* The deck that includes this sets the options and runs the analyses.
.include spice/vcdl.spice
.include spice/vcdl_cell.spice
.include spice/tap_buffer.spice
.csparam supply={vdd}

* supplies
* Bench drivers run from their own supply so that vdd carries the circuit under test alone.
vsupply vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* Bias the delay cell near each corner's lock point, where a run of four loaded cells gives
* 312 ps a cell: 0.72 V at tt, 0.86 V at ss_1v62_m40 and 0.65 V at ff_1v98_85.
.param vctrl_lock = {vdd < 1.7 ? 0.86 : (vdd > 1.9 ? 0.65 : 0.72)}
vcontrol vctrl 0 {vctrl_lock}
xbias vctrl vbn vbp vdd 0 vcdl_bias

* tap edge from one delay cell, driven by a kit buffer
vtap_source tap_source 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)
xtap_driver tap_source 0 0 vdrive vdrive cell_in sky130_fd_sc_hd__buf_4
xcell cell_in tap vbn vbp vdd 0 vcdl_cell
ctap tap 0 10f

* three buffers on the tap as in the line: both samplers under test and the third buffer
xbuffer_a tap d_a db_a vdd 0 tap_buffer
xbuffer_b tap d_b db_b vdd 0 tap_buffer
xbuffer_third tap pfd_in clock_in vdd 0 tap_buffer
xpfd_load pfd_in pfd_out vdd 0 vcdl_pfd_load
xclock_load clock_in clock_out vdd 0 vcdl_clock_inverter
cwire_d_a d_a 0 2f
cwire_db_a db_a 0 2f
cwire_d_b d_b 0 2f
cwire_db_b db_b 0 2f

* event and arm through kit buffers, 100 ps edges
vevent_source event_source 0 pulse(0 {vdd} 0.6n 100p 100p 20n 40n)
xevent_driver event_source 0 0 vdrive vdrive event sky130_fd_sc_hd__buf_2
varm_source arm_source 0 pwl(0 0 100p 0 200p {vdd})
xarm_driver arm_source 0 0 vdrive vdrive arm sky130_fd_sc_hd__buf_2

* capture and strobe
xcapture event arm strobe hit vdd 0 capture

* Start sampler a with q high and sampler b with q low, so that one of the two must move on
* either decision and a slow decision that agrees with the old state is still timed.
xsampler_a strobe d_a db_a q_a qb_a vdd 0 saff
xsampler_b strobe d_b db_b q_b qb_b vdd 0 saff
.ic v(q_a)={vdd} v(qb_a)=0 v(q_b)=0 v(qb_b)={vdd}

* Load q with the control register's D input, the two kit devices that its gate drives in
* sky130_fd_sc_hd__dfrtp_1, and the route to the control. qb drives nothing, as in the interpolator.
xregister_a_n 0 q_a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xregister_a_p vdd q_a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xregister_b_n 0 q_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xregister_b_p vdd q_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire_q_a q_a 0 10f
cwire_q_b q_b 0 10f

* Load the strobe with the clock gates of the other 14 samplers, drawn as one device of each
* type: a tail nfet of 2 um and a late-clock nfet of 0.42 um, four precharge pfets of 0.42 um
* and a late-clock pfet of 0.42 um, each 14 times. A run at tt with 14 whole samplers gave a
* strobe rise of 237 ps against 217 ps here, and the same strobe time within 1 ps.
xclock_load_n 0 strobe 0 0 sky130_fd_pr__nfet_01v8 w=33.88 l=0.15 ad=9.8252 as=9.8252 pd=68.34 ps=68.34
xclock_load_p vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=29.4 l=0.15 ad=8.526 as=8.526 pd=59.38 ps=59.38
