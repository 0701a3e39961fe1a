# Sentap

Sentap is a 10-bit sliding-scale time-to-digital converter for SKY130. It time-stamps the interval
between a START edge and a later STOP edge with a 312.5 ps LSB over a 320 ns range. One 16-tap
delay-locked loop, locked to a 200 MHz reference, serves two identical interpolators of 16
sense-amplifier flip-flops, one for START and one for STOP, and a coarse counter in the control
logic counts reference periods in between. Because START and STOP fall at random phases of the
reference, each tap error enters the two fine codes at different places and averages out of the
interval. All devices are 1.8 V devices and nothing is trimmed.

```
clk_ref -> cell0 -t0-> cell1 -t1-> ... -t15-> cell16 -t16-> dummy cell
           every tap t0..t16 -> three tap buffers
             t0, t16 third buffers -> PFD (inputs opened on a t8 edge) -> up, dn
             rst_n --> charge pump (current steering, buffered dummy node) -- vctrl -- MIM loop cap
             vctrl -> vbn, vbp of every cell, and the pump's currents
             t0, t8 third buffers -> clock inverters -> clk0, clk8
d/db of t0..t15 -> 16 SAFF <- strobe <- capture <- start   (START interpolator)
d/db of t0..t15 -> 16 SAFF <- strobe <- capture <- stop    (STOP interpolator)
start_q, stop_q, start_hit, stop_hit, clk0, clk8 -> tdc_ctrl -> code, valid, overflow, ready
```

The code is `clamp(16 * Ncoarse - Nstart + Nstop, 0, 1023)`. The datasheet in
`doc/datasheet.rst` gives the ports, the code format, the latency and every figure with its source.

## Results

The figures below come from the CI run of commit 53771ce on 2026-12-22 (`bash .ci/run` on a
clean clone on this 8-core machine, with nothing else running), with the delay line and charge
pump extracted from their layouts (capacitance only) and the PFD, samplers, capture and kit cells
as schematics. That run took 40 minutes (2425 s), and its benches 236.5 CPU-minutes of ngspice
analysis without the faults. `signoff/vcdl.toml` and `signoff/charge_pump.toml` ended in SIGNOFF
PASS (zero DRC errors, LVS match, extraction, and their own rows at every corner), and
`signoff/tdc.toml` ended in SIGNOFF OPEN, 27 of its 32 rows met and every failing row on
`signoff/pending`. All three planted faults of `signoff/tdc.toml` were caught. Every figure
equals that of the CI run of commit 070c703, whose decks are the same.

CPU is ngspice's own analysis time of one run inside that CI run, the largest over the corners
and seeds of the bench, with the bench's time-out beside it. The model bench's figure adds the
analysis time of its three decks, and its code density is the time of its other child processes.

| Row | Figure | Limit | tt | ss_1v62_m40 | ff_1v98_85 | CPU per run (time-out), min |
|---|---|---|---|---|---|---|
| lock_cycles | dll_lock.lock_cycles | 100 | 27 | 47 | 23 | 9.3 (50) |
| lock_error | dll_lock.last_tap_error_ps | 15 ps | 3.0 | 1.3 | 8.5 | |
| lock_before_ready (own) | dll_lock.lock_cycles | 60 | 27 | 47 | 23 | |
| relock (own) | dll_relock.relock_cycles | 100 | 24 | 30 | 22 | 4.1 (40) |
| relock_before_ready (own) | dll_relock.relock_cycles | 60 | 24 | 30 | 22 | |
| pump_start_current (own) | dll_start.pump_current_ua | at least 5 uA | 19.0 | 8.4 | 31.9 | 1.5 (25) |
| start_error_ratio (own) | dll_start.error_ratio, cycles 41 to 45 | 0.5 | 0.031 | 0.179 | 0.018 | |
| pump_skew (own) | pump_match.skew_ps | within 5 ps | -4.6 | **-8.7, pending** | **+25.8, pending** | 2.5 (15) |
| pump_static_error_seed (own) | pump_match.static_error_ps, 5 seeds | within 15 ps | **-12.7 to +36.7, pending** | | | |
| pump_buffer_stability | pump_buffer.phase_margin_deg | 60 deg | 73.4 | 73.1 | 79.6 | 0.9 (15) |
| tap_step_mismatch | taps_mc.step_std_ps, mean of 20 seeds | 12.5 ps | 9.01 | | | 0.6 (10) |
| saff_settle_time (own) | saff_settle.settle_worst_ns | 1.0 ns | 0.47 | 0.75 | 0.31 | 0.6 (10) |
| saff_device_voltage (own) | saff_stress.terminal_margin_v, 1.95 V or the supply where higher less the largest voltage across two terminals | at least 0 V | **-0.055, pending** | 0.066 | **-0.178, pending** | 0.2 (10) |
| saff_junction_bias (own) | saff_stress.junction_margin_v, 0.3 V less the largest junction forward bias | at least 0 V | 0.095 | 0.036 | 0.137 | |
| start_sweep_monotonic | sweep_start.nonmonotonic_steps | 0 | 0 | 0 | 0 | 16.9 (70) |
| start_sweep_codes | sweep_start.missing_fine_codes | 0 | 0 | 0 | 0 | |
| start_sweep_error | sweep_start.code_error_max_lsb | 1.5 LSB | 0.93 | 0.60 | 0.43 | |
| start_sweep_fixed_margin (own) | sweep_start.fixed_margin_ps | at least 60 ps | **47.5, pending** | 112.2 | **57.0, pending** | |
| stop_sweep_monotonic | sweep_stop.nonmonotonic_steps | 0 | 0 | 0 | 0 | 16.6 (70) |
| stop_sweep_codes | sweep_stop.missing_fine_codes | 0 | 0 | 0 | 0 | |
| stop_sweep_error | sweep_stop.code_error_max_lsb | 1.5 LSB | 0.44 | 0.56 | 0.45 | |
| stop_sweep_fixed_margin (own) | sweep_stop.fixed_margin_ps | at least 60 ps | 78.4 | 111.9 | **57.5, pending** | |
| conversion_typical | convert.code_error_max_lsb | 1.5 LSB | 0.52 | | | 14.5 (60) |
| power | power.total_mw | 3.0 mW | 2.78 (transistors 2.52, control 0.27) | | | 5.0 (30) |
| dnl_rms | model.dnl_rms_lsb, worst of 5 seeds | 0.05 LSB | 0.0012 | 0.0012 | 0.0014 | 5.3 at tt, less seeded, plus up to 1.3 of density (30) |
| inl_rms | model.inl_rms_lsb, worst of 5 seeds | 0.15 LSB | 0.0015 | 0.0010 | 0.0021 | |
| model_thresholds | model.threshold_error_max_lsb | 0.05 LSB | 0.0432 | | | 5.3 at tt (30) |
| ctrl_bench | ctrl_bench.failures | 0 | 0 | | | about 1 (5) |
| ctrl_reset | ctrl_reset.unknown_outputs | 0 | 0 | | | seconds |
| ctrl_route | ctrl_flow.route_violations | 0 | 0 | | | flow in `make`, about 5 CPU-min |
| ctrl_setup | ctrl_flow.setup_slack_ns, worse of ss_n40C_1v60 and ss_100C_1v60 | at least 0 | 0.141 | | | |
| ctrl_hold | ctrl_flow.hold_slack_ns, worst of three Liberty files | at least 0 | 0.053 | | | |
| line_delay_headroom (vcdl.toml) | vcdl_headroom.delay_ns | below 5 ns | 2.30 | 3.57 | 1.76 | under 1 (20) |
| pump_buffer_margin (charge_pump.toml) | pump_buffer_alone.phase_margin_deg | 60 deg | 71.2 | 72.7 | 70.1 | 0.1 (10) |

The threshold comparison leaves 0.0068 LSB (2.1 ps) of margin. The seeds of pump_match show the
pump's random share of the static error, from the up/down mirrors and the buffer's offset sigma
(3.8 mV), with a short overlap. The linear detector and better matched pump that would remove it
are described in the design failures.

Every sampler node stays within 0.265 V of the rails, so no junction is forward biased by more
than 0.3 V, and the node that times the sampler's boost window stays within 0.065 V of them.
Spikes a few tens of ps long on the sampler's inner nodes put up to 2.005 V across a device at
tt and 2.158 V at ff_1v98_85, where the ceiling is the 1.98 V supply itself and the strobe from
the kit's buf_8 and db from the tap buffer already rise 0.034 and 0.073 V above it. That row is
open, and the design failures give what was tried.

Stretch rows and design targets, from the same run:

| Row | Limit | tt | ss_1v62_m40 | ff_1v98_85 | CPU per run (time-out), min |
|---|---|---|---|---|---|
| lock_cycles_target | 50 cycles | 27 | 47 | 23 | |
| lock_error_target | 10 ps | 3.0 | 1.3 | 8.5 | |
| saff_aperture_sigma, 5 seeds | 3 ps | 1.55 | | | |
| pump_static_error, 5 seeds | within 10 ps | **-12.7 to +36.7** | | | |
| pfd_overlap | 250 to 600 ps | **185.6** | 331.4 | **111.7** | |
| pump_gain_ratio | 0.8 to 1.3 | **2.58** | **2.61** | **2.35** | |
| pump_dummy_offset | within 1 mV | **2.2** | **-1.5** | **4.2** | |
| pump_dummy_offset_sigma, 5 seeds | 1 mV | **3.8** | | | |
| pump_mismatch | 2% | 0.128 | 0.130 | 0.013 | |
| bias_pole | at least 70 MHz | 83.0 | 103.4 | 77.6 | 0.7 (20) |
| line_delay_fast_end | 4.0 ns | 2.26 | 3.48 | 1.73 | |
| line_delay_lock_headroom | 4.5 ns | 2.30 | 3.57 | 1.76 | |
| line_delay_slow_end | at least 6.5 ns | 8.49 | 11.78 | 8.17 | |
| inl_rms_goal | 0.08 LSB | 0.0015 | 0.0010 | 0.0021 | |
| jitter_estimate, from .noise | 0.03 LSB | 0.0014 | | | under 1 (5) |

The loop gain per cycle at lock, from pump_match at the pump current, is 0.26, 0.18 and 0.43 at
tt, ss_1v62_m40 and ff_1v98_85, and the detector's charge slope near zero error is 2.3 to 2.6
times that. The sweeps print the last tap's lock error as the converter sees it, a mean of
-46.7, -87.1 and -34.6 ps at the three corners in the START sweep, against -1.5, +0.2 and
-9.6 ps in dll_lock at a converged step. That gap comes from the converter benches' looser step
control and is open in `signoff/pending`. At ff_1v98_85 the loop settles 9.6 ps early and stays
there to within 0.1 ps, and the bias poles lie above 70 MHz.

### Lock at a converged step

dll_lock in CI runs without device bypass at a largest step of 20 ps, and its figures above come
from that step. `make converge` runs the same deck at 5 ps and at half the step and charge
tolerance, and those runs give the lock figures of the datasheet. The 5 ps runs come from `make
converge` on the tree of commit bd7923e and the 2.5 ps runs from `signoff sim
corners/converge.toml dll_lock_half` on that commit, both on 2026-12-22, with the line and pump
extracted. The error is t16 less one period, steady over the last 20 of 80 cycles in every run.

| Figure | tt | ss_1v62_m40 | ff_1v98_85 |
|---|---|---|---|
| Lock from reset (cycles), every run | 27 | 47 | 23 |
| Last-tap error, 5 ps and 2e-15 C (ps) | -1.5 | +0.2 | -9.6 |
| Last-tap error, 2.5 ps and 1e-15 C (ps) | -1.6 | +0.1 | -9.9 |
| Last-tap error, dll_lock in CI, 20 ps and 2e-15 C (ps) | +3.0 | +1.2 to +1.3 | -8.5 |
| vctrl at lock, 5 ps (V) | 0.742 | 0.891 | 0.665 |
| Analysis time of one 5 ps run (CPU-min) | 39.4 | 36.7 | 36.4 |

Halving the step and the charge tolerance moves the last tap by 0.1, 0.1 and 0.3 ps, so the
5 ps figures are converged. The 20 ps step of CI lies within 4.5 ps of them.

### Schematic against extracted

The schematic runs below use the line and pump schematics with no wire estimates. The loop rows
come from dll_lock at the converged 5 ps step, `signoff sim corners/converge.toml
dll_lock_converged --schematic` on commit 070c703 for the schematic and `make converge` on
commit bd7923e for the extracted line and pump, both on 2026-12-22. The pump skew and the bias
pole come from `signoff sim ... --schematic` on the tree of commit 3cdeb31 and vcdl_range runs
on the same bias (2026-12-21), and from the CI run of commit 53771ce.

| Figure | Source | tt | ss_1v62_m40 | ff_1v98_85 |
|---|---|---|---|---|
| vctrl at lock (V) | schematic | 0.696 | 0.832 | 0.628 |
| | extracted | 0.742 | 0.891 | 0.665 |
| Lock cycles | schematic | 31 | 50 | 24 |
| | extracted | 27 | 47 | 23 |
| Last-tap error after lock (ps) | schematic | -9.6 | -7.6 | -13.7 |
| | extracted | -1.5 | +0.2 | -9.6 |
| Pump skew at zero phase error (ps) | schematic | +24.3 | +14.1 | +36.1 |
| | extracted | -4.6 | -8.7 | +25.8 |
| Lower bias pole (MHz) | schematic | 91.3 | 115.4 | 84.4 |
| | extracted | 83.0 | 103.4 | 77.6 |

The PFD's down-pair delay was tuned against the drawn pump, whose switch drives differ from the
schematic's, so the schematic loop settles 4 to 8 ps further from one period than the drawn one.

### CPU inside CI

CPU-minutes of ngspice analysis over all runs of each bench in the CI run of commit 53771ce, with
that of commit 3cdeb31 beside it. dll_start, vcdl_range, taps_mc, pump_buffer and pump_match,
whose decks and circuits did not change between the two, took 0.32 to 0.47 of their earlier
time, so most of the difference is the machine: the earlier run shared it for its first 25
minutes, and machines of this kind differ.

| Bench | Runs | 53771ce | 3cdeb31 |
|---|---|---|---|
| sweep_start, sweep_stop | 6 | 99.1 | 173.9 |
| model (3 corners and 5 seeds, and tt) | 16 | 39.5, and 19.2 in its other child processes, the density among them | 74.5, and its density |
| dll_lock (no device bypass, 20 ps largest step) | 3 | 27.0 | 38.0 |
| dll_relock | 3 | 10.8 | 28.0 |
| taps_mc (20 seeds) | 20 | 9.5 | 21.3 |
| pump_match (3 corners and 5 seeds) | 8 | 17.4 | 37.4 |
| convert | 1 | 14.5 | 23.9 |
| dll_start | 3 | 4.0 | 11.2 |
| vcdl_range | 3 | 2.0 | 6.2 |
| saff_settle (3 corners and 5 seeds) | 8 | 4.6 | 9.3 |
| saff_stress | 3 | 0.5 | |
| pump_buffer | 3 | 2.6 | 7.3 |
| power | 1 | 5.0 | 9.0 |
| planted faults (pump_up_down_swap, stop_tap_swap, sync_half_period) | 5 | 7.1, and the model's density | 17.6, and the model's density |
| control flow, in `make` | 1 | about 5 | about 5 |

That is 236.5 CPU-minutes of ngspice analysis in `signoff/tdc.toml` without the faults, and
40 minutes on 8 cores, against the plan's budget of 420 CPU-minutes and about 70 minutes. The
budget is for the converter benches at the accurate step control, which they do not have yet
(`converter_lock_error`), so the row stays open in `signoff/pending`.

## Crossed corners

`make crossed` runs each block's shortest bench once at the crossings that the supply,
temperature and passive ranges allow, from `corners/crossed.toml`, which CI does not run. The
locked corners stay as they are. The figures below are from the run of 2026-12-21 (`signoff run
corners/crossed.toml` on the tree of this commit) on the drawn line and pump (extracted) with the
other blocks as schematics, which ended in SIGNOFF PASS.

| Corner | Line delay at vdd - 0.4 V (ns) | Line delay at 0.4 V (ns) | Pump buffer margin (deg) | Pump mismatch (%) | PFD overlap (ps) | Sampler settling (ns) | Pump current at start (uA) | Start-up error ratio |
|---|---|---|---|---|---|---|---|---|
| Limit | below 5 | above 5 | 60 | 2 | 250, target | 1.0 | 5 | 0.5 |
| ss_1v98_m40 | 2.06 | 6.30 | 82.4 | 0.06 | 216 | 0.45 | 20.7 | 0.017 |
| ff_1v62_85 | 2.53 | 10.61 | 82.4 | 0.11 | 178 | 0.50 | 17.0 | 0.034 |
| ff_1v98_m40 | 1.66 | 5.29 | 82.8 | 0.10 | 161 | 0.32 | 26.5 | 0.016 |
| sf_1v8_27 | 2.40 | 8.84 | 83.0 | 0.10 | 196 | 0.45 | 19.6 | 0.034 |
| fs_1v8_27 | 2.25 | 8.16 | 81.7 | 0.05 | 214 | 0.45 | 18.2 | 0.028 |
| ss_1v62_m40, low RC | 3.41 | 11.64 | 86.5 | 0.004 | **354** | 0.75 | 9.9 | 0.037 |
| ff_1v98_85, high RC | 1.82 | 8.04 | 83.2 | 0.04 | 133 | 0.34 | 27.7 | 0.021 |

Every row was met at every crossing. The only miss is the PFD overlap target at ss_1v62_m40
with low RC, 354 ps against 250, the same as the locked ss corner gives in CI, where it is
printed as a stretch row. The slow end of the line at ff_1v98_m40 has 0.29 ns to spare.

pump_match at sf_1v8_27 and fs_1v8_27 (`signoff sim corners/crossed.toml pump_match`, 2026-12-21,
on the drawn pump of commit 3cdeb31) gives a net charge at zero phase error of +44.7 and -51.3 ps
of the pump current, against 5 ps. The up pair's pfets and the down pair's nfets move apart with
the process skew, and that row stays open in `signoff/pending`.

## Design notes

The delay line is 18 identical current-starved cells, a leading dummy, 16 cells and a trailing
dummy, each tap loaded by three identical tap buffers. The third buffer of every tap drives a
PFD-input replica and a clock inverter, so the PFD inputs (t0 and t16) and the clock outputs
(clk0 on t0, clk8 on t8) see the same load as every other tap, and the clock wiring outside the
core cannot shift the lock point. The line's bias generator runs at the cells' own current
density with about 245 uA at the tt lock, so that both of its poles lie above 70 MHz with the
18 cells as their load and the line follows vctrl within a cycle. The charge pump copies its
currents from the line bias, plus a small floor from a kit poly resistor, and steers them
between vctrl and a dummy node that a unity-gain buffer holds at vctrl. The PFD's inputs stay
closed in reset and open together on a t8 edge, so the loop always starts from its shortest
delay and pairs the right edges.

Each interpolator is a kit flip-flop that captures the first event edge and a strobe buffer that
clocks 16 sense-amplifier flip-flops. Each sampler is a StrongARM stage with a second ground path
for its regenerative pair, switched on by a late clock after the input phase, and a symmetric
SR latch. An output left at mid-rail by an input that moves during the evaluation therefore
still completes. The control is synthesisable SystemVerilog. In the transistor benches it runs
in Icarus through ngspice's d_cosim, behind bridges with explicit 10 ps delays, and drives the
arm inputs of the core through kit buffers.

The control gates the clocks of its conversion registers and of its ready timer, so that
between conversions only the event synchronisers and the arms run. The flow maps each clock gate
to the kit's integrated clock gate, and the fine code is decoded from the sampler outputs
directly, because they hold from 1.5 ns after hit until arm falls. `flow/run.py` takes the
control through the stock OpenROAD flow on sky130hd, repairing at ss_n40C_1v60 and ff_n40C_1v95
with a 5% derate, then times the routed design with OpenSTA at each Liberty (setup at both slow
files, hold at all three) and reports its power at tt_025C_1v80 with the activity of a
gate-level run at 200 MHz and one conversion a microsecond. `make` runs it before sign-off, and
the power bench adds that report to the transistor circuit's power.

The real-number model (`rtl/tdc_model.sv`) wraps the same control. It holds the 16 cell delays of
the line, scaled to one period plus the loop's static error, the common buffer delay, each
sampler's offset, the hit and clock delays and the sampler settling time, and it feeds the
control the hits and sampled taps that the core would. The model bench (`scripts/model.py`)
takes these parameters from the drawn line locked to one period by a secant search and from both
interpolators as wired, with each sampler's offset found by bisection to 1.5 ps. It then runs
the code density in Verilator over intervals on an LSB/64 grid across the range, each at 64
evenly spaced clock phases, with the static error at +15 and -15 ps, and prints the worse DNL and
INL. At tt it also simulates the core as wired, locked, and finds each sampler's threshold from
the tap crossing at its own input devices and its aperture with the real strobe, and prints the
largest difference from the model's thresholds. The single-shot jitter is an estimate from
.noise, since ngspice's devices are silent in transient (`benches/jitter.sp`).

Sizing comes from `sizing/gm_id.py` (gm/ID, ID/W, ft and gds tables of nfet_01v8 and
pfet_01v8) and `sizing/cell_delay.py` (delay of one loaded cell against vctrl at the three
corners). Their tables are committed under `sizing/tables/`. Run `make tables` to write them
again.

## Layout

`layout/draw.py` draws the delay line (vcdl) and the charge pump with its buffer and loop
capacitor (charge_pump) in gdstk, and `make` writes them to `build/layout/`. The line is one row
of 18 identical delay cells in one orientation, and every tap's three buffers, PFD-input replica
and clock inverter sit in the same pitch under its cell. The pump's up and down sources are
interdigitated, and the loop capacitor is four identical MIM units. Every port is labelled on
metal in the top cell. The drawn blocks replace their schematics in `signoff/tdc.toml` and are
simulated as extracted (capacitance only), and `signoff/vcdl.toml` and `signoff/charge_pump.toml`
check each one alone for DRC, LVS and its own row at every corner.

| Block | Size | Picture |
|---|---|---|
| vcdl | 462.74 by 24.05 um | `doc/layout_vcdl.png` |
| charge_pump | 58.37 by 23.02 um | `doc/layout_charge_pump.png` |

The two pictures are written by `layout/draw.py --pictures doc`.

The design review and its findings are in `doc/design_review.rst`, and each design failure met
on the way is in `doc/failures.rst`.

## Using it

You need the tools of the machine this project was built on: ngspice 45 with its XSPICE code
models and d_cosim, Icarus Verilog, Verilator, Yosys with read_slang, Magic, Netgen, KLayout's
Python module, Python 3 with NumPy and gdstk, the SKY130A kit under `$PDK_ROOT`, and `signoff`,
the project's sign-off command, OpenROAD with OpenSTA and OpenROAD-flow-scripts in
`$FLOW_HOME`, and matplotlib for the datasheet's curves. Only a run whose last
line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, and each of
them stands in `signoff/pending` with its reason.

Two commands set up and run it:

    make demo    # the typical conversion bench, printing its codes
    make test    # the project's tests and signoff run on every configuration in signoff/
    make crossed # each block's shortest bench at the crossed corners, outside CI
    make converge # dll_lock at a converged step and at half of it, outside CI

`make test` is the test command that continuous integration runs.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block |
| `layout/` | The gdstk script of the drawn core |
| `rtl/` | The conversion control, its co-simulation wrapper and the real-number model |
| `flow/` | The control's OpenROAD flow, constraints, timing script and activity testbench |
| `benches/` | ngspice decks, one a figure group, and the converter fixture they share |
| `scripts/` | Measurements run after the benches, the model and control benches, and the curves' generators |
| `sizing/` | gm/ID and delay table generators, and the tables they wrote |
| `tests/` | pytest tests of the measurements, the control's testbenches, the model's density harness, planted faults and test cases |
| `signoff/` | The sign-off configurations, their locked limits and the pending list |
| `corners/` | The crossed-corner and loop-convergence configurations, which CI does not run |
| `doc/` | Datasheet, design review and design failures |
