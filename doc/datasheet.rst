Sentap datasheet
================

Sentap is a 10-bit time-to-digital converter for SKY130. It measures the interval from a rising
edge on ``start`` to a later rising edge on ``stop`` with a 312.5 ps LSB over a 320 ns range. A
delay-locked loop divides each 5 ns period of the 200 MHz reference into 16 taps. START and STOP
each have an interpolator of 16 sense-amplifier flip-flops that samples the taps at its event,
and the control counts reference periods in between. The converter is a sliding-scale design.
The phase of each event against the reference is random, so the error of a single tap enters the
START and STOP fine codes at different places and averages out of the interval.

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
     - High from the 64th ``clk_out`` edge after ``rst_n`` rises (see Latency)

Code format
-----------

The code is an unsigned binary count of LSBs,

    code = clamp(16 * Ncoarse - Nstart + Nstop, 0, 1023)

where Ncoarse is the number of clk0 edges between the two events and Nstart and Nstop are the fine
codes of the two interpolators. A fine code is the index k of the rising front of the sampled
taps, where tap k was sampled high and tap k+1 (mod 16) low. A single bubble in the sampled taps
moves the fine code by one LSB at most.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - STOP within one period before START, a tied pair included
     - ``code`` 0
   * - STOP more than one period before START
     - STOP is discarded and its interpolator re-armed
   * - Interval above 1023 LSB, or no STOP by the 65th clk0 edge after START
     - ``code`` 1023 with ``overflow`` high
   * - Another START or STOP while an event is held
     - Ignored
   * - Events before ``ready``
     - Ignored
   * - ``rst_n`` low during a conversion
     - The conversion is dropped and the loop restarts from its shortest delay

Latency
-------

``valid`` rises on the fourth ``clk_out`` rising edge after the later of the two events. Both
interpolators are armed again one cycle after ``valid``. An event that arrives while its
interpolator is not armed is ignored, so you must space conversions by at least six reference
periods after STOP. After ``rst_n`` rises, ``ready`` rises on the 64th ``clk_out`` edge, and
events before that are ignored. The loop locks within 50 cycles at tt and ss_1v62_m40 after
extraction; at ff_1v98_85 its last tap still rings about 16 ps early after 70 cycles, which is
open (see Performance).

Performance
-----------

Every figure below names the run that made it and whether it comes from the schematic with
estimated wire loads, from an extracted layout or from the model. No layout has been extracted
yet, so every figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_1v62_m40
     - ff_1v98_85
     - Source
   * - Largest code error, intervals 0 to 330 ns
     - 1.5 LSB
     - 0.48
     -
     -
     - convert, schematic
   * - START sweep: steps out of order, fine codes missing, largest error
     - 0, 0, 1.5 LSB
     - 0, 0, 0.59
     - 0, 0, 0.94
     - 0, 0, 0.92
     - sweep_start, schematic
   * - STOP sweep: steps out of order, fine codes missing, largest error
     - 0, 0, 1.5 LSB
     - 0, 0, 0.57
     - 4, 1, 0.95 (not met)
     - 0, 0, 0.94
     - sweep_stop, schematic
   * - Lock from reset
     - 100 cycles
     - 88
     - 66
     - 92
     - dll_lock, schematic
   * - Last tap against one period after lock
     - 15 ps
     - 5.6
     - 5.8
     - 13.6
     - dll_lock, schematic
   * - Pump buffer phase margin
     - 60 deg
     - 83.2
     - 86.4
     - 83.2
     - pump_buffer, schematic
   * - Tap-step sigma, mean of 20 seeds
     - 12.5 ps
     - 5.64
     -
     -
     - taps_mc, schematic
   * - Transistor circuit power, 200 MHz, one conversion a microsecond
     - 3.0 mW with the control
     - 1.82
     -
     -
     - power, schematic; the control's power from its routed flow is not yet available

The figures come from the CI run of commit ed02e7a on 2026-12-19, which ran ``signoff run`` on
every row at its corners. The model rows (DNL, INL and the threshold agreement), the jitter
estimate and the control's flow are not built yet. The clock outputs clk0 and clk8 are specified
for at most 50 fF of load each, the load that the lock bench applies.

