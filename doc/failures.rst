Design failures
===============

Each failure met while the design was built, with its cause and the fix that the design or its
benches now carry.

Converter benches
-----------------

Whole-converter runs three times slower than calibrated
   A first converter run took 26 CPU-minutes for 790 ns, about 33 CPU-minutes per simulated
   microsecond, where the plan had budgeted 20. Runs of the same core with and without the
   control's bridges showed the cause. Any XSPICE instance in the deck, even a digital source
   with no analog port, changes ngspice's time-step control, and the accepted time points of
   the core over 120 ns rose from 2712 to 6991. The converter benches now set the charge
   tolerance to 1e-13 C, which gave 2680 accepted points over the same 120 ns, so their step
   control matches the plain block benches, and a microsecond costs about 14 CPU-minutes. The
   typical conversion bench gave the same five codes (0, 4, 503, 1019 and 1023 with overflow)
   at the default tolerance and at 1e-13 C.

STOP sweep out of order at ss
   At ss_1v62_m40 the STOP sweep gave four steps out of order and never gave fine code 14. A
   trace found the STOP codes right in every slot and the fixed START's fine code flipping
   between 0 and 1. START sampled 12 to 37 ps after t1's crossing, and sampler 1 there took
   3.1 ns to settle, because its discharging side had no ground path once db fell during the
   evaluation. The sampler now has a regeneration path of its own (see Sampler below), and each
   sweep places its fixed event at a phase chosen for its corner and prints its distance to
   every threshold of its interpolator, a row at 60 ps.

Conversions lost at the end of a sweep
   With 30 ns slots the two longest intervals of the STOP sweep gave no valid, because valid
   and the re-arm come up to six clk0 edges after the later event. The slots are 35 ns.

Fixed event measured against the wrong instant
   The first distance figure took the strobe's mid-swing as the sampling instant, while
   saff_settle shows the samplers deciding 60 to 150 ps later, depending on the corner. The
   sweeps now shift each threshold by the aperture that saff_settle measures at the corner.

Fixed event near a threshold at ff
   The first per-corner phases left the fixed event 2.6 ps (START sweep) and 6.1 ps (STOP
   sweep) from a threshold at ff_1v98_85 and 11 ps in the START sweep at tt, although the codes
   were right. Each sweep records the strobe and every d - db difference, and an offline scan
   of the fixed phase over that record in 1 ps steps gave at best 58.6 to 68 ps at ff. Two runs
   of the same STOP sweep at phases 64 ps apart put that best phase 20 ps apart, because the
   converter's lock point wanders with the simulator's steps (see below). The phases are now
   the ones that did best over the recorded runs. In the CI run of commit 3cfc6a6 they gave
   48.8 ps (START sweep, tt), 57.2 ps (START sweep, ff) and 51.6 ps (STOP sweep, ff), so the
   scan's best did not carry over to a run with the event moved.

Tap duty measured past the window
   In the CI run of commit 3cfc6a6 one of the 20 taps_mc seeds gave no figure at all, because
   t16's second falling edge came at 14.05 ns, past the 14 ns window, and a failed measure
   voids the run. The recorded run now ends at 15 ns, which covers a duty of up to 71% at t16.

START sweep ended on an unpaired START
   With the fixed STOP moved to its per-corner phase, the START sweep's 33rd START edge came
   0.5 to 0.7 ns before the end of its 32 slots, and codes.py refused 33 START edges against
   32 STOP edges at ss_1v62_m40. The run now ends 2 ns earlier, 7 ns after the last valid.

Converter lock error from the step control
   The converter benches run with a charge tolerance of 1e-12 C, under which the charge of the
   loop's devices no longer limits the time step. The pump pulses are then integrated on a
   coarse grid, and the loop holds t16 away from where dll_lock holds it at its tight
   tolerance. Three step controls were tried on 2026-12-20 in a probe of the typical converter
   with the drawn line and pump, run to 345 ns with no events and averaging the last-tap error
   over cycles 56 to 67. At 1e-12 C the mean was -52.5 ps (4288 time points, 377 s); with
   ngspice's voltage-based truncation (newtrunc) it was the same -52.5 ps, so that option had
   no effect on this deck; with the largest step cut from 100 to 50 ps it was +14.7 ps (7736
   points, 590 s), still 22 ps from dll_lock's -7.5 ps at tt. An earlier probe at 2e-15 C
   cost 3.4 times as much, which would put a sweep near 90 CPU-minutes against the 35 allowed
   for one run. The benches keep 1e-12 C and print the figure, and ``signoff/pending`` carries
   the gap.

Converter lock point moved by each conversion
   The START sweep at tt held t16 between -160 and +50 ps of one period from cycle to cycle,
   and a probe of its first three conversions on 2026-12-21, with vctrl and the pump drives
   recorded, showed why. vctrl rose by about 7 mV over the two cycles after each START and
   STOP and fell back over the next four, and t16 followed it by up to 150 ps. The pump's
   pulses last 200 to 400 ps, and at the converter's charge tolerance the time step stays
   near its 100 ps maximum, so each pulse is integrated on two to four time points. The
   events of a conversion (hits, strobes, arms) add breakpoints that move those points, and
   the charge integrated in those cycles changes with them. The codes carry this as a
   numerical error of up to about half an LSB. Finer steps across the pump's pulses would
   cost CPU that CI does not have, so the error stays in ``signoff/pending`` under
   converter_lock_error.

Secant search started from no voltage
   The first secant search in pump_match and pump_buffer chose its starting vctrl with the
   conditional operator, which ngspice's let does not take. The starting value was never set,
   every step ran at the same vctrl, and the search gave up. The start is now set by if blocks.

Delay line
----------

d and db crossing near 0.5 V at ss
   db fell through the pass gate about 45 ps before d rose through the inverter, so the pair
   crossed at 0.46 to 0.51 V at ss, near the sampler input's threshold at -40 C. The pass nmos
   is now 0.7 by 0.5 um, and the pairs cross within 0.12 V of vdd/2 at every corner.

Lock rang for 90 cycles
   The bias nodes carry the gates of all 18 cells, about 2 pF each, and at the first bias
   density they lagged vctrl by about 20 ns. The loop overshot by 730 ps at tt and rang with a
   period of 25 cycles. The bias branches now run at four times the density, and the tt lock
   settles without overshoot.

Tap 16 pairs unnamed after extraction
   The start and stop buffers of tap 16 are identical and load identical replicas, so the
   extracted netlist could not tell their outputs apart and named them after their positions.
   The layout labels the four nets, and taps_mc probes them again.

First line far too slow
   The first line took 10.7 ns for 16 cells at vctrl = vdd and tt. Switches at L = 0.35 um and
   pmos heads at L = 0.5 um could not carry the tap charge. The switches are now at L = 0.15 um,
   the heads at L = 0.25 um and every device is wider, and the ss line at vdd takes 3.5 ns.

Delay flat above vctrl of about 1 V
   The ss line at vdd stuck at 4.4 to 4.6 ns because the bias pmos diode saturated once vbp
   neared ground, so the full-on heads and feet set the top speed. The second stage was widened
   to 36/18 um and a 4.9 kohm kit resistor degenerates the bias input to spread the control
   range.

Line stalled at low vctrl
   At tt no edge passed at vctrl of 0.6 V or below, because the bias input device was cut off and
   the line carried no current. A floor nmos of 0.42/8 um now keeps the line at 9 to 16 ns.

Tap-step sigma of 23 ps
   The first tap buffer had a 0.42/0.15 um input nmos (sigma Vt 52 mV) behind a slow tap edge.
   The buffer input devices are now 1/0.25 and 1.2/0.25 um and the cell's second stage is three
   times its first, for a steeper tap edge. The sigma fell to 9.7 ps and then to 5.6 ps.

Bisection target 90 ps off
   With ``tran 100p`` and no maximum step the t0 to t16 delay moved by 1.7%, and the second edge
   differed from the third by 30 ps while the bias settled. The search now uses a 20 ps maximum
   step, 5 ps on the recorded edge, and the third edge.

Edges swallowed at ss and vctrl = 0.4 V
   Cells of 1.2 to 2.3 ns each lost the second 200 MHz edge after t8, and the duty measure
   failed. ``delay_0v4_ns`` is now taken on the first edge after rest. The ss lock point is near
   0.9 V, far from this region.

Tap duty of 66% at lock
   With equal nmos and pmos mirror ratios the falling cell delay was 9% slower than the rising
   one. The pmos bias diode was narrowed from 2.5 to 2 um, and the duty at lock is now at most
   59% with a 50% reference.

Failed measure voided a whole run
   The duty measure used the third falling edge, which lands beyond 17 ns at ss. It now uses the
   second edge with longer windows, and the bisection's trial measure is listed as one that may
   fail.

clk0 rise of 460 ps into 50 fF
   A 2/1 um clock inverter was too small for the clock load at ss. A 4/2 um inverter gives
   241 ps, and the line delay moved by less than 0.3 ps, which shows the tap is isolated from the
   clock load.

Tap-step bench without the sampler wire
   taps_mc loaded each d and db with the sampler's input device alone, while the lock benches
   and the interpolator carry a 2 fF wire estimate there as well. The benches now share one
   include of the sampler loads with the wire, and the tap-step sigma rose from 7.22 to 9.21 ps
   in the CI run of commit 14b36d1, inside the 12.5 ps limit.

Loop
----

Slow lock at ss
   From vdd down to about 1.1 V the line hardly changes, and at ss the pump took 25 cycles to
   slew vctrl through that range with the four 206 fF units. The units are now 7.5 um square,
   about 120 fF, which raised the gain per cycle to 0.14 at ss and 0.45 at ff.

Drawn pump locked the line 145 to 240 ps short
   The switch drives crossed the drawn pump on long second-metal tracks, side by side with
   their complements. They added 7 to 10 fF each, unequally, and the extra delay of the down
   drive left the up pulses longer at zero phase error. The drive ports are now labelled beside
   their gates, a quiet track separates each drive from its complement, and the down pair's
   delaying inverters were lengthened from 0.32 to 0.4 um against the drawn pump.

Static lock error at ff
   With the drawn line and pump, dll_lock on 2026-12-20 settled at -7.5 ps at tt, about +3 ps
   at ss_1v62_m40 and about -16 ps at ff_1v98_85, where the error also rang with a period of
   about 10 cycles and decayed slowly, so ff never stayed within 15 ps. Three attempts did not
   mend it: the down pair's delaying inverters lengthened from 0.32 to 0.4 um, the reset pfet's
   leak removed, and a charge tolerance of 5e-16 C. A trace of the extracted loop at ff then
   found four causes, none of them the pump's current mismatch. The up pair ended through a
   stacked-pmos NOR with 66 ps of make-before-break overlap and the down pair through a NAND
   with 24 ps, so the up pair conducted about 40 ps longer at zero phase error, and the net
   charge grew with the pump current (0.445 fC a cycle at 10.1 uA, 0.91 fC at 17.7 uA). The
   reset pulses lasted only 170 ps at ff, so the charge slope near zero error was 2.2 times the
   pump current and the loop gain near lock 0.59. vbn and vbp each carried about 1.9 pF
   against 0.46 mS, two poles near 4 ns, so the line answered vctrl one to two cycles late,
   which with that gain predicts the 10-cycle ring. The dummy node sat 10.3 mV above vctrl.
   The fix steers both currents through identical nfet pairs with one driver circuit each, a
   longer reset delay, twice the bias current and width, and a buffer with a smaller offset.

Down current lost through a pfet pair
   Steering both currents through pfets, so that one driver circuit could serve both pairs,
   left the down pair's sources at vctrl with their bodies at vdd. With 0.69 V of gate drive
   and the body effect of 1.1 V, the held down current in pump_match at tt was 0.2 uA against
   6.4 uA up. Both pairs are now low-Vt nfets, whose sources sit at vctrl or the dummy node on
   both pairs, and which still carry the pump current at ss_1v62_m40 with 0.73 V of drive.

Identical nfet pairs locked 347 ps off
   Low-Vt nfet pairs on both sides, driven by one driver circuit, put their channel charge into
   vctrl with the same sign. pump_match at tt gave +390 ps of net up charge at zero phase error,
   and dll_lock at tt on the schematic settled at -347 ps. The up pair is pfets again and the
   down pair nfets, whose charges into vctrl have opposite signs.

Mirrored drivers left the switches' charge
   With the up pair driven through the mirror image of the down pair's driver, and the buffer
   replaced by an ideal follower in a diagnostic copy, the net up charge at zero phase error was
   still +31 ps at tt, +39 ps at ff and +6 ps at ss on the schematic. It scaled with the switch
   size, not with the pump current: at half the switch widths it was -0.4, +5.7 and +4.7 ps.
   See the next note for what the drawn pump gave.

Linear detector left the corners 32 ps apart
   The mirror-image drivers, half-width switches and a reset delay starved from the line bias
   (overlap 340 to 480 ps, charge slope 1.11 to 1.22 times the pump current) gave static errors
   of +16.7, +10.4 and -14.9 ps at tt, ss and ff in pump_match on the drawn pump, and dll_lock
   settled at +18 ps at tt and -15.5 ps at ff, where it no longer rang. Twice the drive
   strength moved every corner by +25 to +37 ps of skew, and quarter-width switches gave -22.6,
   -10.7 and +15.4 ps, so neither closes the spread. The trimmed drivers with the starved reset
   delay gave -14.8, +18.3 and -45 ps. The detector as it was, with full-width switches, gave
   +1.8, +3.3 and -11.0 ps and is kept.

Buffer offset at ff
   The buffer's nmos pair sees about 0.9 V more drain voltage on its diode side than on its
   output side at the ff lock, and its mirror loads at L = 0.5 um turned that into 11.9 mV of
   offset, worth about 16 ps of net charge. Loads at L = 1.5 um bring it to 4.9 mV. A cascoded
   buffer with an input cascode driven from a level shift of the output held the offset within
   1.2 mV at every corner, but it lost its unity crossing at ss above vctrl = 1.05 V, its offset
   sigma over seeds was still 2.7 mV, and with a 114 um2 input pair its gate charge disturbed
   pump_match's held currents by 23 to 25%, so it was not taken.

Larger pump mirrors settled too slowly
   Mirrors at lower gm/ID and 120 um2 per source read 1.3 to 3.7% up/down mismatch in
   pump_match, because the held current is read 10 ns after the switch and the larger gates
   had not settled. A DC deck gave 0.79% sigma over 30 seeds for the same mirrors. They were not
   taken, and the pump keeps its mirrors.

Trap could not measure the charge balance
   Under trap the current of the source holding vctrl rang from point to point, and the net
   charge per cycle scattered by about 0.3 fC, some 50 ps of skew, even at 1e-16 C and a 10 ps
   step. pump_match integrates its charge run with Gear at dll_lock's tolerance and step.

Wider bias devices fell in another model bin
   A single 3.36 um floor device and a single 10 um nmos diode carried 7% more current than two
   devices of half the width, and the line's slow end at ss was not measured. The doubled bias
   uses separate instances at the old widths.

Lock error from device bypass
   dll_lock ran with device bypass and no largest step, so between the pump's pulses the step
   grew to 50 ps and bypassed devices kept stale currents. The last tap wandered from cycle to
   cycle, between about -4 and -14 ps at ff_1v98_85, which read as a ring of the loop: 15.8 ps
   over the last 20 of 80 cycles and lock in 66 in the CI run of commit 3cdeb31. With bypass on,
   a smaller step made it worse (5 ps and 1e-15 C at ff: -2.5 to -18.3 ps and no lock in 80
   cycles). Without bypass the loop settles to within 0.1 ps, at -1.5, +0.2 and -9.6 ps at tt,
   ss_1v62_m40 and ff_1v98_85 with a 5 ps largest step, and locks in 27, 47 and 23 cycles.
   That step costs 36 to 39 CPU-minutes a run, so ``dll_lock`` runs without bypass at 20 ps,
   which settles at +3.0, +1.2 and -8.5 ps for the CPU that it took before, and ``make
   converge`` runs 5 ps and 2.5 ps, which differ by at most 0.3 ps.

Floor riser crossed the nmos row
   The longer buffer loads made the pump's nmos row 3.4 um wider than the floor resistor, whose
   riser then crossed it. The riser now jogs right on first metal below the ground rail.

Lock counted on the last cycle of the window
   lock.py counted lock from the first cycle after which every error stayed within 15 ps, and
   at ff the last of 70 cycles happened to fall inside, which read as lock in 70 cycles. Lock
   must now hold over at least the last 10 cycles of the run.

Reset pfet leaked into vctrl at ff
   At ff and 85 C the 2 by 0.15 um reset pfet leaked 25 nA into vctrl with its gate at vdd, and
   the loop balanced it with 12 ps of static error. At 0.5 um length it leaks 0.03 nA.

Pump buffer lost the follower near vdd - 0.4 V
   Its pmos diode load held the nmos pair's drain at vdd - 1.22 V, so the nmos input left
   saturation once vctrl passed about vdd - 0.5 V, and the drawn pump's margin bench found no
   unity loop gain there. The two loads are low-Vt pfets now.

Pump match compared two pumps
   Up came from one pump instance and down from another, so under mismatch each sample carried
   both pumps' reference mirrors. One instance is now held up and then down in the same run.

A probe on the cascode bias moved the lock point
   A current probe in dll_start that put 25 fF of gate on the pump's cascode bias moved the tt
   lock point by over 200 ps. The probe now copies the up source alone and leaves that node
   untouched.

Runt pump pulses and a dead zone
   The PFD's reset loop cleared both flip-flops before up and dn reached full swing. Four
   inverters in the reset path now hold the pulses to full swing.

Pump stuck at zero current
   The pfet cascode bias was drawn from the cascoded down mirror, which itself depends on that
   bias, so DC sweeps latched to zero current. The bias is now drawn from the vbn copy and the
   resistor floor, outside the mirrors.

Up charge lost at ss
   At ss the pfet steering switch conducts only with its gate near 0 V, so the switch pair crossed
   over with both switches off and the loop locked 93 ps off. The switch drivers now make before
   they break, the on edges two stages ahead of the off edges.

Loop rang at ff
   Short pulses gave a pump charge that rose about three times faster than the phase error. A
   longer reset delay makes the detector linear, which raised the ss overlap to 387 ps, above its
   250 ps design target.

Down side heavier than up
   A structural timing difference of about 0.44 fC a cycle locked the line 26 to 37 ps long. Two
   inverters of L = 0.32 um now start the down pair later, leaving a static error of -8 to +3 ps
   in a run of the PFD and pump alone.

Lock bench error from the simulator
   The default charge tolerance put 0.26 fC a cycle of error into the pump charge, over 30 ps of
   lock error. ``dll_lock`` sets ``chgtol=2e-15``, which costs 1.6 to 2 times the CPU, and its
   reset wait and relock window were shortened to stay under 15 CPU-minutes.

Buffer could not carry the pump current
   With its tails at one times the pump current the buffer lost the dummy node in a one-sided
   cycle. The tails are back at twice the pump current.

Keepers moved the ff lock point
   Weak keepers on the PFD's dynamic nodes moved the ff static error to about -40 ps, so they were
   removed. The leak they guarded against leaves the node at 0.26 V at ff and 85 C, far from a
   switching threshold.

Sampler
-------

Output stranded at mid-rail
   In the first StrongARM sampler an input that fell during the evaluation left its side with
   no ground path, and that output sat at mid-rail for 2.6 ns at ss. A cross-coupled nmos pair
   on a hold switch of its own, turned on by a late clock, now completes every decision.

Hold pair turned on with the strobe
   Tied straight to the tail, the pair pulled both outputs to mid-rail together when the inputs
   were balanced, and at ss some steps never settled. It now turns on from the late clock.

Slow regeneration at ss
   At -40 C and 1.62 V a latch balanced at mid-rail regenerated with a time constant near
   150 ps, because its devices carry little current there. Two series pfets hold both outputs
   near 1 V while the pair regenerates, which brought the constant to about 40 ps.

Aperture sigma of 3.4 ps
   With minimum-length inverters in the late clock the decision near balance followed their
   timing and its mismatch. The second inverter is 0.3 um long, and the sigma is 1.65 ps over
   five seeds.

window_end driven past the rails
   The node that closes the boost window came from an inverter of two 1 um long devices. On each
   strobe the channel charge of xend_n turning off and of xend_p turning on drove window_end to
   -0.48 V at tt and -0.55 V at ff_1v98_85, and the strobe's fall drove it 0.45 to 0.49 V above
   the supply, so the boost pfets saw up to 2.53 V and xend_n's drain junction was forward
   biased by 0.55 V (saff_stress on the sampler of commit e43acbc, 5 ps largest step). No bench
   looked at device voltages, and the timing rows held. window_end now comes from a 0.5 um pfet
   and a minimum nfet into 1.4 by 1 um of nfet gate, which holds it within 0.065 V of the rails
   with the window at 400, 650 and 300 ps at tt, ss_1v62_m40 and ff_1v98_85 (400, 640 and 290
   before). A MIM capacitor in place of the nfet gate gave a window at ss twice that at tt.

Clock and input feedthrough past the rails
   With window_end mended, saff_stress still finds spikes of 0.1 to 0.26 V past a rail, a few
   tens of ps long, on other nodes. The largest at tt is sd, which d's rising edge lifts through
   the input device just as the precharge lets go: 0.205 V above the supply, so the input device
   sees 2.005 V from drain to body against 1.95 V. At ff_1v98_85 the ceiling is the supply itself,
   and there the strobe from the kit's buf_8 rises 0.034 V and db from the tap buffer 0.073 V
   above it, so the tail and input devices exceed it whatever the sampler does. Removing the sd
   and sdb precharge, and adding 1 by 1 um gate capacitors on sd and sdb, each met the ceiling
   at tt by under 0.02 V at a 5 ps largest step, which reads about 0.015 V low there. The first
   moved the aperture by 5 to 8 ps and the second tripled the capacitance of the input pair's
   drains, so neither was kept, and the row stays open.

Conversion control
------------------

Wide input vector corrupted in d_cosim
   A single 37-bit input vector lost bit 0 to bit 32, because the Icarus shim of ngspice 45
   holds each port in one 32-bit word. The wrapper takes two input vectors, five control inputs
   and then 32 samples.

Time reversal in the Icarus shim
   With a 10 ps logic delay d_cosim cut back a step that Icarus had already run past. The logic's
   delay is 300 ps, standing for the flip-flops' clock to output, while the bridges keep 10 ps.

Unknown outputs flagged on every edge
   Icarus returns 1 for ``$isunknown`` of a concatenation whatever its bits hold. The testbench
   compares a reduction XOR with ``1'bx`` instead.

START events never fired in the testbench
   ``fork ... join_none`` inside an automatic task shared one call frame in Icarus, so the second
   call overwrote the first. The testbench keeps two time-ordered event queues.

A mutant hung the testbench
   The idle loop waited for a valid that never came. The testbench now counts edges, records a
   miss after 200 edges, resets the control and goes on.

Setup missed at the slow corner after the stock synthesis
   The stock flow mapped the control against the typical Liberty with ripple adders, and the
   paths from the sampled taps through the bubble vote and the fine decode to the code were
   6.9 to 7.9 ns long at ss_n40C_1v60, 2.18 ns past the period. Mapping against the slow
   Liberty with the area script and no adder map met setup with 0.31 ns to spare.

Hit constraint narrower than a flip-flop's window
   The first input constraint on the hits (0 to 0.6 ns behind the clock) was narrower than a
   flip-flop's setup and hold plus the derates, and hold failed by 0.31 ns at ss and 0.10 ns at
   ff. The window now follows the fine code's margin (-0.3 to 0.9 ns), which still keeps each
   hit at least 600 ps from the edge that the control reads it on.

Control power four times its budget
   The routed control took 1.42 mW at tt_025C_1v80 with the activity of 200 MHz and one million
   conversions a second, against 0.3 mW in the plan, because its 94 flip-flops and their clock
   tree ran on every edge. The 32 registers that copied the sampler outputs on every edge are
   gone, since the outputs hold until arm falls and are timed as a two-cycle path, and the
   conversion registers and the ready timer run behind clock gates that the flow maps to the
   kit's integrated clock gate. The routed control now takes 0.27 mW.

Hold missed behind the clock gates
   With the gates in place the stock clock-tree options added three delay buffers on clk0 to
   match the gated registers' latency. The clock reached the hit synchronisers 1.08 ns late at
   ss_n40C_1v60, and hold from the hits failed by 0.45 ns at both slow Liberty files, which the
   flow times only after routing. Latency balancing is off and the tree uses clkbuf_4, which
   met hold and cut the power from 0.52 to 0.30 mW, and clk8, which clocks two flip-flops, is
   left to its driver.

Directed bench blind to a missing gate term
   The directed bench passed with the clock gate's enable lacking its ``~stop_arm`` term, which
   left STOP disarmed after a lone early STOP until START came. The bench now requires STOP to
   be armed again within two edges of its drop.

Parallel build broke the stock flow
   A Makefile that built the layout, the routed control and the two images side by side passed
   its job server to the stock flow's own make, which then stopped on a floorplan file that no
   rule made yet. The build runs its parts in turn.

Activity bench with clk8 in phase with clk0
   The first activity run gave 8 of 20 codes wrong by 16, because its clk8 rose with clk0. Its
   own code check caught it, and clk8 now lags by half a period.

Power table read in the wrong unit
   OpenSTA prints its power table in watts whatever report_units says, so the flow script reads
   the unit from the table's header.

Model
-----

Tap-swap fault passed the threshold comparison
   The in-circuit thresholds read each sampler's d and db on the core's net names, and a swap of
   two taps at the STOP samplers moves those names with the wires, so the comparison gave
   0.034 LSB with and without the fault. The core run now reads each sampler at its own pins.

Reset pulse kicked the loop off its lock point
   The locked-core run started at the line's lock vctrl and gave a 0.4 ns rst_n pulse to open
   the PFD, which pulled vctrl up by 68 mV on the 480 fF loop capacitor. rst_n is now released
   at the start of the run.

Lock point moved by the time step
   With a 100 ps largest step the locked core's last-tap error jumped by 20 ps from cycle to
   cycle, and it settled at +26.7 ps with 50 ps steps against 6.3 ps with forced 4 ps steps. The
   run forces small steps in windows about the measured edges, and the threshold comparison
   takes its static error from the same period.

Sampler windows too short at ss
   The sampler bisection's calibration run ended 0.75 ns after the event, while at ss_1v62_m40
   the strobe crosses 1.40 ns after it, so the strobe was never measured. Calibration now ends
   1.6 ns after the event, and each bisection run 1 ns after the later strobe. A line record
   shortened from 15 to 13 ns lost the last taps' falling edges, which the duty figure needs,
   and is back at 15 ns.

Negative lock error read as an option
   Python's argument parser took ``--lock-error -1.5e-11`` for an option, because its check for
   negative numbers misses the exponent form. The density script joins the option to its value
   before parsing, and the model bench passes ``--lock-error=-1.5e-11``.

False alarm on a sampler output
   A sampler output measured at -3.9 nV tripped the -1 that marked an unmeasured crossing. The
   marker is now -100.

Code density of exactly zero at one seed (open)
   The model's code density gave a DNL and INL of exactly 0 at ss_1v62_m40 seed 1 in the CI runs
   of commits 14b36d1 and 96c4d9b, with cell delays from 298 to 326 ps. With 64 clock phases a
   period the phases fall 78.125 ps apart, four to an LSB, and a code's count is the sum, over
   the phases, of the width of the bin that lies that many codes after the phase's own bin.
   When every bin holds exactly four phases, that sum is the same for every code, and the
   second-order DNL that the sliding scale leaves is not seen. The other seeds gave 0.0001 to
   0.003 LSB, the size that this second-order term predicts, so the rows are far from their
   limits, but the method reads low. A finer set of phases would resolve it at a higher cost in density time.

Noise
-----

Jitter from the output noise at a switching point
   The first jitter estimate integrated each stage's output noise at its switching point and
   gave 3.7 ps a cell, because that noise carries the full DC gain, which a passing edge never
   sees. The estimate now refers each stage's noise to its input over the band that its own
   delay sets and divides by the input slope, which gives 0.06 ps a cell.

Bench time
----------

Block benches searched from a fixed offset
   pump_buffer, pump_match and taps_mc began their search for the lock vctrl at a corner's
   estimate and at a second point 25 mV above it, and tested the delay against its tolerance
   only from the second trial on. At the nominal corners the first trial was often within the
   tolerance already, and the 25 mV step moved the delay by 0.3 to 0.4 ns, so each search took
   three to six line transients. The searches now start from the lock vctrl of the CI run of
   14b36d1, test the first trial, and take the second by a Newton step on the line's slope at
   the corner, which leaves one transient at the nominal corners and two or three under
   mismatch. vcdl_range had no search, and its fixed windows were cut to end 1 ns after the last
   edge that each measures at ss_1v62_m40.

Block and loop benches on the default solver
   Only the converter and model decks asked for KLU. The loop and block benches ran ngspice's
   default sparse solver, which took 1.4 to 1.9 times as long for the same deck (dll_lock at tt
   820 s against 536 s, dll_start 391 s against 212 s, pump_buffer 136 s against 94 s). Every
   transient bench now uses KLU, except jitter, whose .noise analysis KLU breaks. The loop's
   figures moved within their scatter from run to run: dll_lock's last-tap error at tt went
   from 9.8 to 12.0 ps and at ss_1v62_m40 from 14.2 to 10.0 ps, with the same lock cycles.

Pump match static error tied to the exact lock vctrl
   Two pump_match runs of the same seed at lock vctrl 19 uV apart, about 0.3 ps of line delay,
   gave static errors of 7.87 and 8.20 ps, and a rerun at the first vctrl gave 7.87 ps again. The
   held pump currents move by 2 to 11 nA over that step, about 20 times what the bias shift
   explains, so the printed static error carries about 0.3 ps of scatter from the search.

Start-up bench longer than the loop needs
   dll_start ran 60 cycles after release, while the slowest corner, ss_1v62_m40, locks in about
   46. The ratio is now taken over cycles 41 to 45, where ss_1v62_m40 gave 0.08 in a run of
   2026-12-21, against 0.5.
