* Sense-amplifier flip-flop

.subckt saff clk d db q qb vdd vss

* tail and input pair
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: winner output at half rail 91 ps after the strobe at tt, 138 ps at ss
xin_d sd d tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: the device vcdl_sampler_load stands for, sigma Vt 13 mV
xin_db sdb db tail vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xin_d

* regenerative pair
xlatch_nd outd outdb sd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: as wide as the restoring pfet
xlatch_ndb outdb outd sdb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xlatch_nd
xlatch_pd outd outdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: restores the losing side once the winner is below 0.6 V
xlatch_pdb outdb outd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xlatch_pd

* precharge while clk is low
xpre_outd outd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: resets within 1 ns
xpre_outdb outdb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: resets within 1 ns
xpre_sd sd clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: clears the memory of the last decision
xpre_sdb sdb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: clears the memory of the last decision

* late clocks
xlate_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the only strobe load this chain adds
xlate_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the only strobe load this chain adds
xhold_clock_p clk_late clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 by 0.3 um: ties on 160 ps after the strobe at tt, 278 ps at ss
xhold_clock_n clk_late clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.3 um long like xhold_clock_p, the falling edge only ends a conversion
xstart_p window_start clk_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the rising edge only ends a conversion
xstart_n window_start clk_late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: opens the window in one fast edge
* Keep long channels off window_end, because their channel charge throws it past the rails on
* every strobe. A gate capacitor sets the window instead, and its threshold, high at ss and
* -40 C, holds the window at ss near 1.6 times that at tt.
xend_p window_end window_start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 um long: with xwindow_cap, window open 400 ps at tt, 650 ps at ss
xend_n window_end window_start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: the least channel charge into window_end as it turns off
xwindow_cap vss window_end vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ 1.4 by 1 um of gate: about 12 fF, holds window_end within 0.07 V of the rails

* Give regeneration a ground path of its own, enabled after the input phase, so that an output
* left at mid-rail by an input that fell during evaluation still reaches ground. Enabling it at
* the strobe would pull both outputs to mid-rail together whenever the inputs are balanced.
* Later ties also leave more of the decision to the input pair. In saff_settle runs of 10 seeds
* at tt the aperture offset sigma fell from 2.5 to 1.9 ps with xhold_clock 0.3 um long.
xhold hold clk_late vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um: wider than a tie, hold stays near ground while a tie pulls
xtie_d outd outdb hold vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 um: clear of the narrow-width Vt rise, which starves 0.42 um near 0.8 V at ss
xtie_db outdb outd hold vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xtie_d

* Pull both outputs up for a window after the ties switch on. At ss and -40 C the pfets hardly
* conduct below 1 V of gate drive, so balanced outputs that sink to mid-rail regenerate with a
* time constant near 150 ps. The window holds them near 1 V, where the ties are strong, and a
* winner is still pulled below 0.1 V through it.
xboost_d1 boost_d window_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: balanced outputs near 1 V at ss, time constant near 40 ps
xboost_d2 outd window_end boost_d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um, matched to xboost_d1
xboost_db1 boost_db window_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xboost_d1
xboost_db2 outdb window_end boost_db vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xboost_d1

* set and reset, high on a decision
xset_p set outd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.84 um: threshold above mid-rail, set rises early
xset_n set outd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: falls only on reset
xreset_p reset outdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matched to xset_p
xreset_n reset outdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xset_n

* symmetric SR latch, q high when d was above db
xq_up q outd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 $ 1.68 um: q rises into the control's register and 10 fF of wire
xq_down q reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um: q falls as fast as it rises
xqb_up qb outdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=4.52 ps=4.52 $ mirror of xq_up, equal loads on outd and outdb
xqb_down qb set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror of xq_down
xkeep_qp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 um long: holds q, overdriven by xq_up
xkeep_qn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.5 um long: holds q, overdriven by xq_down
xkeep_qbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of xkeep_qp
xkeep_qbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirror of xkeep_qn

.ends saff
