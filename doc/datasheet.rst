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
extraction (CI run of commit 3cfc6a6). At ff_1v98_85 its last tap still rings about 16 ps early
after 70 cycles, which is open (see Performance).

Performance
-----------

Every figure below names the run that made it and whether it comes from the schematic or from
an extracted layout. The delay line and the charge pump with its buffer and loop capacitor are
extracted from their layouts (capacitance only). The PFD, the interpolators and the kit cells are
schematics.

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
     - 0.52
     -
     -
     - convert, extracted core
   * - START sweep: steps out of order, fine codes missing, largest error
     - 0, 0, 1.5 LSB
     - 0, 0, 0.93
     - 0, 0, 0.60
     - 0, 0, 0.43
     - sweep_start, extracted core
   * - STOP sweep: steps out of order, fine codes missing, largest error
     - 0, 0, 1.5 LSB
     - 0, 0, 0.44
     - 0, 0, 0.56
     - 0, 0, 0.45
     - sweep_stop, extracted core
   * - Lock from reset
     - 100 cycles
     - 32
     - 46
     - no lock in 70 cycles (not met)
     - dll_lock, extracted core
   * - Last tap against one period after lock
     - 15 ps
     - 9.8
     - 14.2
     - 23.1 (not met)
     - dll_lock, extracted core
   * - Relock after a one-period rst_n pulse
     - 100 cycles
     - 19
     - 28
     - 37
     - dll_relock, extracted core
   * - Pump buffer phase margin
     - 60 deg
     - 82.2
     - 87.4
     - 82.3
     - pump_buffer, extracted pump
   * - Tap-step sigma, mean of 20 seeds
     - 12.5 ps
     - 7.22
     -
     -
     - taps_mc, extracted line
   * - Sampler settling, strobe to q, worst input phase
     - 1.0 ns
     - 0.46
     - 0.84
     - 0.32
     - saff_settle, schematic
   * - Transistor circuit power, 200 MHz, one conversion a microsecond
     - 3.0 mW with the control
     - 2.30
     -
     -
     - power, extracted core; the control's power from its routed flow is not yet available

All figures but the tap-step sigma come from the CI run of commit 3cfc6a6 on 2026-12-20. The
tap-step sigma comes from a run of taps_mc alone on the same day, after its window was
lengthened. The model rows (DNL, INL and the threshold agreement), the jitter estimate and the
control's flow are not built yet. The clock outputs clk0 and clk8 are specified for at most
50 fF of load each, the load that the lock bench applies.
