Sentap datasheet
================

Sentap is a 10-bit time-to-digital converter for SKY130. It measures the interval from a rising
edge on ``start`` to a later rising edge on ``stop`` with a 312.5 ps LSB over a 320 ns range. A
delay-locked loop divides each 5 ns period of the 200 MHz reference into 16 taps. START and STOP
each have an interpolator of 16 sense-amplifier flip-flops that samples the taps at its event,
and the control counts reference periods in between. The converter is a sliding-scale design.
The phase of each event against the reference is random, so the error of a single tap enters the
START and STOP fine codes at different places and averages out of the interval.

All devices are 1.8 V devices, and nothing is trimmed. The supply range is 1.62 to 1.98 V and
the temperature range is -40 to 85 C.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``clk_ref``
     - in
     - 200 MHz reference, 40 to 60% duty cycle
   * - ``rst_n``
     - in
     - Low holds vctrl at vdd (shortest delay), closes the PFD, clears the control and drops
       ``ready``
   * - ``start``
     - in
     - A rising edge begins an interval
   * - ``stop``
     - in
     - A rising edge ends it
   * - ``clk_out``
     - out
     - clk0, the clock that ``code`` and ``valid`` are timed to, at most 50 fF of load
   * - ``code[9:0]``
     - out
     - Result, held until the next ``valid``
   * - ``valid``
     - out
     - High for one ``clk_out`` cycle when ``code`` is new
   * - ``overflow``
     - out
     - The interval exceeded the range and ``code`` is 1023
   * - ``ready``
     - out
     - High from the 64th ``clk_out`` edge after ``rst_n`` rises

Code format
-----------

The code is an unsigned binary count of LSBs,

    code = clamp(16 * Ncoarse - Nstart + Nstop, 0, 1023)

where Ncoarse is the number of clk0 edges between the two events and Nstart and Nstop are the fine
codes of the two interpolators. A fine code is the index k of the rising front of the sampled
taps, where tap k was sampled high and tap k+1 (mod 16) low. A single bubble in the sampled taps
moves the fine code by one LSB at most.

Timing
------

After ``rst_n`` rises, ``ready`` rises on the 64th ``clk_out`` edge, and events before that are
ignored. After extraction the loop locks in 27 cycles at tt, 47 at ss_1v62_m40 and 23 at
ff_1v98_85, so at every corner it has locked before ``ready`` rises. Its last tap then settles
1.5 ps early at tt, 0.2 ps late at ss_1v62_m40 and 9.6 ps early at ff_1v98_85, steady to within
0.1 ps (see Performance).

Each event has a fine-code cycle, the reference period in which its sampled taps run from code 0
to code 15, and that cycle begins at the ``clk_out`` edge nearest to tap 0's crossing. ``valid``
rises on the fourth ``clk_out`` edge after the edge that begins the later event's fine-code
cycle. Counted from the event itself, this is the fourth edge, except for an event that falls
between a ``clk_out`` edge and the nearest tap-0 crossing. Such an event sees ``valid`` on the
third edge when it is in fine code 15 after the edge, and on the fifth edge when it is in fine
code 0 before the edge. Both interpolators are armed again one cycle after ``valid``. An event
that arrives while its interpolator is not armed is ignored, so you must space conversions by
at least six reference periods after STOP.

Special cases
-------------

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - STOP within one period before START, a tied pair included
     - ``code`` 0
   * - STOP more than one period before START
     - STOP is discarded, see below
   * - Interval above 1023 LSB, or no STOP by the 65th clk0 edge after START
     - ``code`` 1023 with ``overflow`` high
   * - Another START or STOP while an event is held
     - Ignored
   * - Events before ``ready``
     - Ignored
   * - ``rst_n`` low during a conversion
     - The conversion is dropped and the loop restarts from its shortest delay

A STOP more than one period before START is discarded, and the STOP input then ignores every
event until the fifth ``clk_out`` edge after the edge that begins the discarded STOP's
fine-code cycle. When that cycle is the one just before START's, the STOP input waits instead
until the fifth edge after the edge that begins START's fine-code cycle. A real STOP in that
time is lost, and the conversion ends on the 64th edge after the one on which ``valid`` would
have risen, with ``code`` 1023 and ``overflow`` high. The blind time reaches up to about 25 ns
after START. In the bench around the model, lost STOPs came up to 24.05 ns after START, and the
earliest STOP kept came 5.3 ns after it.

Power
-----

At tt, 200 MHz and one million conversions a second the converter takes 2.52 mW in its
transistor circuit and the routed control takes 0.27 mW, 2.78 mW in all
against a limit of 3.0 mW. The control's figure comes from OpenSTA on the routed design at
tt_025C_1v80 with the switching activity of a gate-level run at that rate.

Performance
-----------

Every figure below comes from the CI run of commit 53771ce on 2026-12-22 (``bash .ci/run`` on a
clean clone, the same figures as that of commit 070c703), except lock and the last tap, which
come from ``make converge`` at a 5 ps largest step (see the README, "Lock at a converged step").
The delay line and the charge pump with its buffer and loop capacitor are extracted from their
layouts (capacitance only), and the PFD, the interpolators and the kit cells are schematics. The
model's parameters come from the extracted line and the schematic samplers at the same corner
and seed. A figure marked open stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_1v62_m40
     - ff_1v98_85
     - Source
   * - Lock from reset (cycles)
     - 100
     - 27
     - 47
     - 23
     - dll_lock_converged, extracted line and pump, ``make converge``
   * - Last tap against one period after lock (ps)
     - 15
     - 1.5
     - 0.2
     - 9.6
     - dll_lock_converged, extracted line and pump, ``make converge``
   * - Relock after a one-period rst_n pulse (cycles)
     - 100
     - 24
     - 30
     - 22
     - dll_relock, extracted line and pump
   * - Pump current after the supply ramp (uA)
     - at least 5
     - 19.0
     - 8.4
     - 31.9
     - dll_start, extracted line and pump
   * - Error after release against the first cycle
     - 0.5
     - 0.031
     - 0.179
     - 0.018
     - dll_start, extracted line and pump
   * - Pump buffer phase margin (deg)
     - 60
     - 73.4
     - 73.1
     - 79.6
     - pump_buffer, extracted pump
   * - Pump charge at zero phase error over the pump current (ps)
     - within 5
     - -4.6
     - -8.7, open
     - +25.8, open
     - pump_match, extracted pump
   * - Static error of each of 5 mismatch seeds (ps)
     - within 15
     - -12.7 to +36.7, open
     -
     -
     - pump_match, extracted pump
   * - Tap-step sigma, mean of 20 seeds (ps)
     - 12.5
     - 9.01
     -
     -
     - taps_mc, extracted line
   * - Sampler settling, strobe to q, worst input phase (ns)
     - 1.0
     - 0.47
     - 0.75
     - 0.31
     - saff_settle, schematic
   * - Sampler devices, largest voltage across two terminals (V)
     - 1.95, or the supply where higher
     - 2.005, open
     - 1.884
     - 2.158, open
     - saff_stress, schematic
   * - Sampler devices, largest junction forward bias (V)
     - 0.3
     - 0.205
     - 0.264
     - 0.163
     - saff_stress, schematic
   * - START sweep: steps out of order, fine codes missing
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - sweep_start, extracted core
   * - START sweep, largest code error (LSB)
     - 1.5
     - 0.93
     - 0.60
     - 0.43
     - sweep_start, extracted core
   * - STOP sweep: steps out of order, fine codes missing
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - sweep_stop, extracted core
   * - STOP sweep, largest code error (LSB)
     - 1.5
     - 0.44
     - 0.56
     - 0.45
     - sweep_stop, extracted core
   * - Intervals 0 to 330 ns, largest code error (LSB)
     - 1.5
     - 0.52
     -
     -
     - convert, extracted core
   * - Power, transistors and control (mW)
     - 3.0
     - 2.78
     -
     -
     - power, extracted core, and the routed control
   * - DNL rms, worst of 5 seeds (LSB)
     - 0.05
     - 0.0012
     - 0.0012
     - 0.0014
     - model, parameters from the extracted line and schematic samplers
   * - INL rms, worst of 5 seeds (LSB)
     - 0.15
     - 0.0015
     - 0.0010
     - 0.0021
     - model, as above
   * - Model against in-circuit thresholds (LSB)
     - 0.05
     - 0.0432
     -
     -
     - model, core as wired against the model
   * - Single-shot jitter (LSB rms), estimate
     - 0.03, target
     - 0.0014
     -
     -
     - jitter, .noise of schematic cells
   * - Control bench around the model (failures)
     - 0
     - 0
     -
     -
     - ctrl_bench, RTL and model in Verilator
   * - Outputs unknown after reset
     - 0
     - 0
     -
     -
     - ctrl_reset, RTL in Icarus
   * - Routed control: violations, setup and hold slack (ns)
     - 0, at least 0, at least 0
     - 0, 0.141, 0.053
     -
     -
     - ctrl_flow, OpenSTA on the routed control

The single-shot jitter is an estimate: ngspice's devices are silent in transient, so each
stage's noise is taken from .noise at its switching point, referred to its input over the band
that its delay sets and divided by its input slope. It leaves out the reference's own jitter.
The DNL and INL come from code density over intervals on an LSB/64 grid across the range, each
at 64 evenly spaced clock phases, with the loop's static error at +15 and -15 ps and the worse of
the two. With evenly spaced phases the sliding scale averages the tap errors almost exactly,
so both figures are far below their limits.

The fixed event of each sweep lies at least 60 ps from every threshold of its interpolator at
each corner, a row of this project, which is open at tt and ff_1v98_85 for the START sweep
(47.5 and 57.0 ps) and at ff_1v98_85 for the STOP sweep (57.5 ps). The codes are right at every
corner.

Curves
------

.. figure:: lock_from_reset.png

   Last tap against one period from reset at the three corners, extracted line and pump, 5 ps
   largest step (dll_lock_converged, ``make converge`` on the tree of commit bd7923e).

.. figure:: start_sweep.png

   Codes with START swept over one period in half-LSB steps, extracted core (sweep_start,
   CI run of commit 070c703).

.. figure:: dnl_inl.png

   DNL and INL against code on the model, with the parameters of tt seed 5 from the CI run
   of commit 14b36d1 (the same figures as that of 96c4d9b) and the static error at +15 ps, the
   worse sign there (model, then ``scripts/density.py --out`` and ``scripts/plot_density.py``).

.. figure:: layout_vcdl.png

   Delay line, drawn in gdstk (``layout/draw.py``).

.. figure:: layout_charge_pump.png

   Charge pump with its buffer and loop capacitor.

The curves are written by ``scripts/plot_curves.py`` from a sign-off run's folder (the lock
curve from a ``make converge`` run's, given with ``--lock``), by
``scripts/plot_density.py`` from the model bench's table, and by ``layout/draw.py --pictures doc``.
