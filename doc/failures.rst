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

STOP sweep out of order at ss, still open
   At ss_1v62_m40 the STOP sweep gave four steps out of order and never gave fine code 14, while
   the START sweep at the same corner and both sweeps at tt and ff were clean. In every slot of
   the STOP sweep the START interpolator has fired 0.8 to 5.6 ns before STOP samples the taps,
   and the codes of both sweeps at ss sit up to 0.95 LSB above interval/LSB against 0.6 at tt.
   The cause has not been traced yet. The rows stand in ``signoff/pending`` with their figures.

Delay line
----------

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

Loop
----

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
