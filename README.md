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

Every figure below is from the schematic with estimated wire loads, since no layout is extracted
yet. They were made by the CI run of commit ed02e7a on 2026-12-19 (`bash .ci/run` on a clean
clone, `signoff run signoff/tdc.toml`), which ended in SIGNOFF OPEN with 10 of 20 rows met and
took 42 minutes on 8 cores. CPU is ngspice's own analysis time of one run at that corner.
`signoff/pending` lists what is not met or not built, and CI prints it.

| Row | Figure | Limit | tt | ss_1v62_m40 | ff_1v98_85 | CPU per run |
|---|---|---|---|---|---|---|
| conversion_typical | convert.code_error_max_lsb | 1.5 LSB | 0.48 | | | 25.0 min |
| start_sweep_monotonic | sweep_start.nonmonotonic_steps | 0 | 0 | 0 | 0 | 27.9 to 28.4 min |
| start_sweep_codes | sweep_start.missing_fine_codes | 0 | 0 | 0 | 0 | |
| start_sweep_error | sweep_start.code_error_max_lsb | 1.5 LSB | 0.59 | 0.94 | 0.92 | |
| stop_sweep_monotonic | sweep_stop.nonmonotonic_steps | 0 | 0 | **4, pending** | 0 | 27.6 to 28.7 min |
| stop_sweep_codes | sweep_stop.missing_fine_codes | 0 | 0 | **1, pending** | 0 | |
| stop_sweep_error | sweep_stop.code_error_max_lsb | 1.5 LSB | 0.57 | 0.95 | 0.94 | |
| power | power.total_mw | 3.0 mW | pending (transistor circuit 1.82 mW, control not yet routed) | | | 23.9 min |
| lock_cycles | dll_lock.lock_cycles | 100 | 88 | 66 | 92 | 13.5 to 14.2 min |
| lock_error | dll_lock.last_tap_error_ps | 15 ps | 5.6 | 5.8 | 13.6 | |
| pump_buffer_stability | pump_buffer.phase_margin_deg | 60 deg | 83.2 | 86.4 | 83.2 | 1.9 to 2.3 min |
| tap_step_mismatch | taps_mc.step_std_ps, mean of 20 seeds | 12.5 ps | 5.64 | | | 1.7 to 2.3 min |
| ctrl_reset | ctrl_reset.unknown_outputs | 0 | 0 | | | seconds |
| line_delay_fast_end (stretch) | vcdl_range.delay_vdd_ns | 4.0 ns | 2.30 | 3.50 | 1.78 | 0.9 to 1.3 min |
| line_delay_lock_headroom (stretch) | vcdl_range.delay_vdd_m04_ns | 4.5 ns | 2.35 | 3.59 | 1.81 | |
| line_delay_slow_end (stretch) | vcdl_range.delay_0v4_ns | at least 6.5 ns | 10.2 | 15.5 | 9.24 | |
| pfd_overlap (stretch) | pump_match.overlap_ps | 250 ps | 235 | **387** | 160 | 2.8 to 3.1 min |
| pump_mismatch (stretch) | pump_match.mismatch_pct | 2% | 0.17 | 0.21 | 0.30 | |
| model rows, ctrl_bench, ctrl_flow rows, jitter | | | not built, pending | | | |

The typical conversion bench converts 0, 1.1, 157.3 and 318.4 ns to codes 0, 4, 503 and 1019,
and a 330 ns interval to 1023 with overflow. The sweeps give codes 0.07 to 0.6 LSB above
interval/LSB at tt and up to 0.95 LSB above at ss and ff. The STOP sweep at ss steps back by one
code at four places and never gives fine code 14, which is not traced yet.

## Design notes

The delay line is 18 identical current-starved cells, a leading dummy, 16 cells and a trailing
dummy, each tap loaded by three identical tap buffers. The third buffer of every tap drives a
PFD-input replica and a clock inverter, so the PFD inputs (t0 and t16) and the clock outputs
(clk0 on t0, clk8 on t8) see the same load as every other tap, and the clock wiring outside the
core cannot shift the lock point. The charge pump copies its currents from the line bias, plus a
small floor from a kit poly resistor, and steers them between vctrl and a dummy node that a
unity-gain buffer holds at vctrl. The PFD's inputs stay closed in reset and open together on a
t8 edge, so the loop always starts from its shortest delay and pairs the right edges.

Each interpolator is a kit flip-flop that captures the first event edge and a strobe buffer that
clocks 16 StrongARM sense amplifiers with NAND latches. The control is synthesisable
SystemVerilog. In the transistor benches it runs in Icarus through ngspice's d_cosim, behind
bridges with explicit 10 ps delays, and drives the arm inputs of the core through kit buffers.

Sizing comes from `sizing/gm_id.py` (gm/ID, ID/W, ft and gds tables of nfet_01v8 and
pfet_01v8) and `sizing/cell_delay.py` (delay of one loaded cell against vctrl at the three
corners). Their tables are committed under `sizing/tables/`. Run `make tables` to write them
again.

The design review and its findings are in `doc/design_review.rst`, and each design failure met
on the way is in `doc/failures.rst`.

## Using it

You need the tools of the machine this project was built on: ngspice 45 with its XSPICE code
models and d_cosim, Icarus Verilog, Verilator, Yosys with read_slang, Python 3 with NumPy, the
SKY130A kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run whose last
line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items, and each of
them stands in `signoff/pending` with its reason.

Two commands set up and run it:

    make demo    # the typical conversion bench, printing its codes
    make test    # the project's tests, then signoff run on every configuration in signoff/

`make test` is the test command that continuous integration runs.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block |
| `rtl/` | The conversion control and its co-simulation wrapper |
| `benches/` | ngspice decks, one a figure group, and the converter fixture they share |
| `scripts/` | Measurements run after the benches, and the control's reset test |
| `sizing/` | gm/ID and delay table generators, and the tables they wrote |
| `tests/` | pytest tests of the measurements, the control's directed testbench |
| `signoff/` | The sign-off configuration, its locked limits and the pending list |
| `doc/` | Datasheet, design review and design failures |
