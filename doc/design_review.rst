Design review
=============

The findings below come from the design review of the plan, each stated as a concrete failing
case. The table gives the case, its severity, the fix that the design carries, and the test or
run that covers it. A covering run that is not built yet is marked pending, and the same item stands
in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Both pump currents flow for the whole PFD overlap, about 0.9 ns at ss_1v62_m40 with kit
       cells in the reset path, so 5% pump mismatch moves the lock point by 45 ps. A
       source-switched pump adds about 110 ps of tail current.
     - serious
     - Custom PFD reset path with at most 250 ps of overlap at ss. Current-steering pump whose
       sources never switch off, the idle current going into a dummy node that pump_buffer holds
       at vctrl.
     - ``dll_lock.last_tap_error_ps`` at every corner, ``pump_match`` (overlap and mismatch,
       printed at every corner), ``pump_buffer.phase_margin_deg``
   * - DR-2
     - With the slow-corner range set at vctrl = vdd, the line locks near vdd at ss, leaving
       0.14 to 0.24 V for the up source. A 20% current error then costs about 55 ps.
     - serious
     - Second ss target of at most 4.5 ns at vctrl = vdd - 0.4 V, with wire estimates.
     - ``vcdl_range.delay_vdd_m04_ns`` (stretch row at every corner), ``dll_lock`` vctrl at lock
   * - DR-3
     - A resistor-referenced pump spreads the loop gain by about 10 across corners. Held at 0.5
       at ff, ss locks in 131 cycles.
     - serious
     - Pump currents copied from the cells' starving current plus a small resistor floor, so
       the gain follows gm/I alone. Gain 0.1 to 0.5 at every corner.
     - ``dll_lock.lock_cycles`` at every corner
   * - DR-4
     - A single start gate on the reference misses the next t0 edge at ss with a 4.6 ns
       extracted line, so the PFD pairs t16 of edge k with t0 of edge k+2 and drives the line
       toward two periods. A short rst_n pulse fails the same way.
     - serious
     - Both PFD inputs closed in reset and opened together by two flip-flops clocked by t8.
     - ``dll_lock`` at every corner, with rst_n released at the worst phase and a short rst_n
       pulse after lock (``relock_cycles``)
   * - DR-5
     - The model's thresholds were compared with the thresholds that fed it, so the figure was
       zero by construction and a swapped pair of STOP taps could not move it.
     - serious
     - Model parameters from block runs. Reference thresholds found in the circuit as wired.
     - ``model.threshold_error_max_lsb`` and its planted fault (pending, the model is not built)
   * - DR-6
     - A counter that saturates at 64 cannot see the 65th edge. Nstart 10 with STOP at 398 ns
       gave 1019 without overflow, and with no STOP the conversion never ended.
     - serious
     - Count 0 to 64 with a sticky bit past 64. Overflow from the resolved STOP index, or when no
       STOP arrives by the 65th edge plus the synchroniser latency.
     - Control testbench cases at both ends, ``convert`` with its 330 ns interval
   * - DR-7
     - A tied START and STOP just after a t0 edge gave STOP the earlier index, so STOP was
       discarded and the conversion ended in overflow instead of code 0.
     - serious
     - Decide by the signed code. Signed codes -16 to -1 give code 0, and STOP is discarded only
       below -16.
     - Control testbench tied pairs at every phase, ``convert`` with its zero interval
   * - DR-8
     - The converter benches did not fit their CPU budget, and a sweep with fewer cycles than
       the dead time could lose steps and still pass on half the data.
     - serious
     - Cost calibrated at about 20 CPU-minutes per simulated microsecond. Cap of 35 CPU-minutes
       a run and 90 minutes for CI. A step with no valid counts as 1024 LSB of error.
     - ``code_error_max_lsb`` of both sweeps, the CPU time of each bench in the README
   * - DR-9
     - Only 34 of the 51 tap buffers were placed, so t16 carried a quarter less load than t15
       and t8 one buffer more.
     - minor
     - Three identical buffers on every tap inside vcdl, the PFD and logic clocks fed from the
       third buffers.
     - ``dll_lock.step_spread_ps``, ``taps_mc``
   * - DR-10
     - The tap buffers were budgeted at 0.5 mW where C V^2 f and short-circuit current give
       about 1.0 mW.
     - minor
     - Buffers budgeted at 1.0 mW, transistor total 2.1 mW, 2.4 mW with the logic.
     - ``power``
   * - DR-11
     - The tap-step row was read as running at every corner.
     - refuted
     - None. A row with samples and no corner list runs at typical only, and the ff corner's
       mismatch is still seen by the model's five seeds there.
     - ``taps_mc`` at tt, ``model`` at ff (pending)

Second review
-------------

A second reading of the plan and the specification found the cases below. Nothing was
simulated for them at the time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-12
     - The control flow timed setup with the hot slow Liberty (ss_100C_1v60), while SKY130 at
       1.6 V is slowest cold. A path that closes at 100 C can miss at -40 C and 1.62 V, and no
       converter bench sees gate delays.
     - serious
     - The flow's slow corner must use ss_n40C_1v60, or both slow temperatures with the worse
       slack reported in ``ctrl_setup``.
     - ``ctrl_flow`` (pending, the flow is not built)
   * - DR-13
     - The third buffer of t0 fed both the PFD reference and clk0, which leaves the core for the
       control's clock tree and the user. 50 fF of clock wiring on a 1 kohm buffer delays the
       PFD reference by about 35 ps and the loop locks t16 that far beyond one period.
     - serious
     - clk0 and clk8 come from a clock inverter on the third buffer's complement output, and
       every tap carries the same inverter, so the PFD inputs never see the clock load. The
       datasheet's maximum clock load is 50 fF.
     - ``dll_lock`` with 50 fF on clk0 and clk8
   * - DR-14
     - The power row measured the transistor circuit alone against the whole 3 mW, leaving the
       control's 0.3 mW outside the limit.
     - serious
     - ``power.total_mw`` adds the control power from the routed flow's report at typical,
       200 MHz and the same activity, and the bench fails when that report is missing.
     - ``power`` (pending until the flow's report exists)

Third review
------------

The third review read a CI run on a clean clone on a slower machine and the schematic results
of the first full runs. Each case below comes from that run or from its traces, except DR-21 to
DR-23, DR-27 and DR-28, which concern the control's flow, its bench and the model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - On another 8-core machine dll_lock, both sweeps, convert and power ran past time-outs
       that had 20% over one fast machine's figures, and CI ended in FAIL after 60 minutes and
       404 CPU-minutes.
     - serious
     - Each bench's time-out is at least twice its CPU measured inside a full CI run, and the
       README's CPU column gives that figure with its run.
     - CI on a clean clone, the README's CPU column
   * - DR-16
     - The STOP sweep at ss_1v62_m40 stepped back four times and never gave fine code 14: the
       fixed START sampled 12 to 37 ps after t1's crossing, and sampler 1 took 3.1 ns to
       settle because its discharging side had no ground path once db fell during the
       evaluation. d and db crossed at 0.46 to 0.51 V.
     - serious
     - A sampler with its own regeneration path, shown within 1 ns at every corner by
       ``saff_settle``; the tap buffer's pass nmos lengthened so that d and db cross within
       0.12 V of vdd/2; each sweep's fixed event placed by corner and printed against every
       threshold of its interpolator, shifted by the aperture that saff_settle measures.
     - ``saff_settle_time`` and ``saff_aperture_sigma`` rows, ``start_sweep_fixed_margin``
       and ``stop_sweep_fixed_margin`` at 60 ps, ``stop_sweep_monotonic`` and
       ``stop_sweep_codes`` at every corner
   * - DR-17
     - Lock took 88, 66 and 92 cycles at tt, ss and ff on the schematic, and the last tap sat
       13.6 ps from one period at ff, before extraction.
     - serious
     - Loop capacitor units cut to about 120 fF, the line's bias at four times the density so
       that its nodes follow vctrl, the reset pfet's leak removed. Stretch rows at 50 cycles
       and 10 ps.
     - ``lock_cycles``, ``lock_error``, ``lock_cycles_target``, ``lock_error_target``, and
       ``make converge``
   * - DR-18
     - dll_lock gave the short rst_n pulse only 60 cycles, fewer than lock from reset took.
     - serious
     - ``dll_relock``: lock from reset, the one-period pulse, and relock counted against the
       error held before it, as a binding row at 100 cycles and a second at 60 before ready.
     - ``relock`` and ``relock_before_ready`` at every corner
   * - DR-19
     - The converter benches run at a charge tolerance of 1e-12 C, and the sweeps' codes may
       carry a numerical lock error.
     - serious
     - The sweeps print the last tap's lock error. Three step controls were tried (design
       failures, "Converter lock error from the step control"); none came within 5 ps of
       dll_lock at a cost that fits one run in 35 CPU-minutes. A probe of the first
       conversions found the error moving by up to 150 ps with each conversion, because the
       pump's pulses fall on two to four time points (design failures, "Converter lock point
       moved by each conversion").
     - ``lock_error_ps`` printed by the sweeps; open in ``signoff/pending``
   * - DR-20
     - The pump's bias once latched at zero current, and no row showed start-up from a supply
       ramp.
     - serious
     - ``dll_start``: supply ramp from 0 with rst_n low, pump current after the ramp, and the
       error's reduction over the first 45 cycles after release.
     - ``pump_start_current``, ``start_error_ratio``, ``fault_pump_up_down_swap``
   * - DR-24
     - The CI budget did not add up: the bench table's own estimates summed to about 460
       CPU-minutes with the model and faults.
     - serious
     - Cuts taken: ready on the 64th clk0 edge with a row holding lock below it, a secant
       search in pump_match and pump_buffer from the drawn line's lock vctrl, a shorter relock
       window, then KLU in the loop and block benches and searches started from the last CI
       run's lock with a Newton step (634 down to 509 CPU-minutes in CI). The whole CI is still
       over its budget; the figure is in the README and the gap in ``signoff/pending``.
     - CI on a clean clone, the README's CPU column
   * - DR-25
     - The relock window must hold lock from reset, settled cycles, the pulse and a full
       relock.
     - serious
     - With lock within 50 cycles at tt and ss, dll_relock runs 60 cycles from reset, the
       pulse and 55 cycles after it; its CPU is counted in the README.
     - ``relock``
   * - DR-26
     - With pump_buffer inside the drawn charge_pump its feedback is a wire, so an .ac with
       the loop broken cannot run on the extracted block.
     - minor
     - The benches recover the loop gain as H/(1 - H) from the follower's closed-loop gain,
       driving the input and reading nets of the charge_pump level that survive extraction.
     - ``pump_buffer_stability`` in ``signoff/tdc.toml`` and ``pump_buffer_margin`` in
       ``signoff/charge_pump.toml``, both on the extracted pump
   * - DR-21
     - The power bench read the control's power from a file that another bench writes, so the
       row depended on the order in which benches run.
     - serious
     - ``make`` builds the routed control before sign-off, and the power bench reads that
       build's report.
     - ``power``; the flow script writes the report under ``build/flow``
   * - DR-22
     - A STOP more than one period before START is held until START's code is known, and a
       real STOP up to about 20 ns after START is then lost: 30 of 80 tries ended in overflow.
     - minor
     - Stated exactly in the datasheet (Special cases), which gives the window in which a
       real STOP is lost, and checked by the bench around the model.
     - ``ctrl_bench``
   * - DR-23
     - valid rises 3 to 5 clk0 edges after the later event, depending on its phase, where the
       datasheet says the fourth.
     - minor
     - Latency stated exactly in the datasheet (Timing) as a function of the later event's
       phase, and checked by the bench around the model.
     - ``ctrl_bench``
   * - DR-27
     - A model that shortens the last bin by a fixed 15 ps, while the circuit's thresholds
       carry the real static error, is off by 15 ps plus that error at tt, at or past the
       0.05 LSB limit by construction.
     - serious
     - For the threshold comparison at tt the model takes the static error from the same
       locked-core run that finds the circuit's thresholds; for DNL and INL it takes 15 ps with
       the worse sign.
     - ``model_thresholds``, ``dnl_rms``, ``inl_rms``
   * - DR-28
     - One Liberty for each flow corner cannot give setup at both slow files, hold at the fast
       one and power at typical from the flow's own reports, and a missing power report at tt
       fails the row.
     - serious
     - After routing, the flow script runs OpenSTA once for each Liberty: setup at
       ss_n40C_1v60 and ss_100C_1v60, hold at ff_n40C_1v95, power at tt_025C_1v80 with the
       activity of a run at 200 MHz and one million conversions a second. Hold is also timed
       at both slow files, where the clock tree's delay grows faster than the short hit paths.
     - ``ctrl_setup``, ``ctrl_hold``, ``power``

Fourth review
-------------

The fourth review read the landing with the drawn line and pump, the model and the control's
flow, and ran it again: a CI run on a clean clone, dll_lock at ff_1v98_85 on the extracted core
with the bias, drive and dummy nodes saved, an .ac of the line bias with its 18 cells, an open-loop
charge run of the PFD into the extracted pump with vctrl held at its lock value, and a short
converter deck at tt under two step controls. Each case below comes from those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-29
     - At zero phase error at ff_1v98_85 the up pair conducted 36 to 44 ps longer than the down
       pair. The up pair ended through a stacked-pmos NOR with 66 ps of make-before-break
       overlap and the down pair through a NAND with 24 ps. The net charge grew with the pump
       current (0.445 fC a cycle at 10.1 uA, 0.91 fC at 17.7 uA), and the L = 0.4 um inverters
       centred one corner only (-16, -7.5 and +3 ps at ff, tt and ss).
     - serious
     - Not mended. Identical pfet pairs did not conduct down, identical nfet pairs locked 347 ps
       off, and mirror-image drivers with a reset delay from the line bias left +17, +10 and
       -15 ps of static error at tt, ss and ff on the drawn pump (design failures, Loop). The
       detector with its trimmed drivers stays, and ``pump_match`` now measures the skew
       directly through kit buffers.
     - ``pump_skew`` at every corner, open in ``signoff/pending``; ``pump_match`` at sf_1v8_27 and
       fs_1v8_27 in the crossed corners; ``lock_error``
   * - DR-30
     - The ring at ff with a period of about 10 cycles came from the line bias. vbn and vbp
       each carried about 1.9 pF against about 0.46 mS, two poles near 4 ns, and the line
       answered a vctrl step one to two cycles late. The bias comment claimed four times the
       cells' density, which the widths did not give.
     - serious
     - Bias branches at twice their current and widths at the cells' own density, and the
       comment made true. The lower extracted pole is 77.6 to 103.4 MHz.
     - ``bias_pole`` (design target, ``vcdl_range.bias_pole_mhz``), ``lock_error`` over the last
       20 cycles
   * - DR-31
     - Near zero phase error the detector and pump delivered 2.0 to 2.2 times the pump current
       per second of phase error at ff, because the reset pulses lasted only 170 ps there. The
       loop gain near lock was 0.59 against 0.29 for large errors.
     - serious
     - Not mended. A reset delay starved from the line bias gave 1.05 to 1.27 times the pump
       current, but only with the mirror-image drivers above, whose static error missed. With
       the trimmed drivers the same delay left -45 ps at ff, so the short reset stays.
     - ``pump_gain_ratio`` and ``pfd_overlap`` (design targets), open in ``signoff/pending``
   * - DR-32
     - The dummy-node buffer sat 10 mV above vctrl at the ff lock, because its two followers had
       unlike loads.
     - serious
     - The buffer's mirror loads lengthened to 1.5 um, which brings the ff offset from 11.9 to
       about 4 mV. A cascoded buffer that met 1 mV lost its margin at ss and was not drawn.
     - ``pump_dummy_offset`` (design target), open in ``signoff/pending``
   * - DR-33
     - The converter benches' lock error is the simulator's: at their step control t16 swung
       from +25 to -128 ps with the loop held at its lock vctrl and no event.
     - serious
     - The converter benches resolve the pump's pulses and print the largest t16 error over the
       cycles that carry a strobe.
     - pending, ``converter_lock_error`` in ``signoff/pending``
   * - DR-34
     - CI took 76 to 94 minutes against a plan of 55, and dll_lock and dll_relock each reset and
       lock the same loop at every corner.
     - serious
     - One loop bench for lock and relock, and the budget held with the converter's accurate
       step control included.
     - pending, ``ci_budget`` in ``signoff/pending``
   * - DR-35
     - ready rose on the 64th clk0 edge while the loop at ff had not locked after 70 cycles.
     - minor
     - Lock at ff takes 23 cycles after extraction, before ready.
     - ``lock_before_ready``
   * - DR-36
     - The static-error targets did not add up: a 2 mV buffer offset alone is about 7.8 ps at
       tt, and a longer overlap multiplies the random share (up to 8 ps at 216 ps of overlap in
       five seeds at tt).
     - serious
     - Static error of each mismatch seed at tt held to 15 ps, target 10, measured as the phase
       error of zero net charge with the buffer and mirrors as drawn. Larger mirrors and a
       buffer with 1 mV of offset sigma were tried and not taken (design failures, Loop).
     - ``pump_static_error_seed``, ``pump_static_error``, ``pump_dummy_offset_sigma``
   * - DR-37
     - Doubling the bias gives a pole near 76 MHz at ff and about 2.91 mW in all.
     - moderate
     - Bias target 70 MHz, and power measured with the change in.
     - ``bias_pole``, ``power``
   * - DR-38
     - One bench of about 200 cycles cannot show both lock and relock at their limits.
     - moderate
     - The relock pulse at cycle 120, 241 cycles in all.
     - pending, ``ci_budget`` in ``signoff/pending``
   * - DR-39
     - A mean lock error over the conversions lets swings of 35 ps pass, and dll_lock's own
       figure had not been shown converged.
     - moderate
     - The converter rows hold the largest t16 error over the strobed cycles, and dll_lock is
       shown converged first.
     - ``make converge`` for dll_lock (halving its step moves it by at most 0.3 ps); pending,
       ``converter_lock_error`` in ``signoff/pending``
   * - DR-40
     - The budget did not close with the accurate converter control, at 3.4 to 5 times the loose
       cost.
     - serious
     - The co-simulation's factor measured on a short deck before the budget counts on it, and
       a sweep over 35 CPU-minutes split in two.
     - pending, ``ci_budget`` in ``signoff/pending``

Later findings
--------------

Findings of runs made after the fourth review, each with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - On every strobe the sampler's window_end swung about 0.5 V past either rail, putting
       2.53 V across the boost pfets at ff_1v98_85.
     - serious
     - window_end timed by an nfet gate capacitor, within 0.065 V of the rails.
     - ``saff_junction_bias``, ``saff_device_voltage`` (open at tt and ff)
   * - R-2
     - The ff lock miss, 15.8 ps and 66 cycles, was the simulator's: with device bypass the last
       tap wandered by several ps from cycle to cycle.
     - serious
     - dll_lock without bypass at 20 ps, and ``make converge`` at 5 and 2.5 ps.
     - ``lock_error``, ``lock_before_ready``, ``make converge``
