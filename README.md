# Shevrin

Shevrin is an integer-N all-digital PLL that clocks one compute tile of a many-tile accelerator. It multiplies a 100 MHz reference by N = 5 to 10 to give 0.5 to 1.0 GHz in 100 MHz steps, on IHP SG13G2 at 1.2 V ±5% from -40 to 125 °C. An inverter-line TDC compares the reference with the divided clock, a synthesised proportional-integral filter drives a three-stage current-starved ring DCO with a switched-capacitor band bank and a fine current DAC, and a TSPC program divider closes the loop. A constant-gm reference biases the DCO, and a tapered inverter chain drives the tile's 200 fF clock input.

```
 ref 100 MHz ─► kit buffer ─┬──────────────────► TDC: 24-inverter line, 12 TSPC samplers
                            │                          ▲ div_clk        │ q[11:0]
                            │                          │                ▼
                            │      shevrin_ctrl (SystemVerilog, falling edge of ref)
                            │      decode ─► × g ─► PI filter ─► band, fine words
                            │                          │ crange, band, fine_t, fine_b (kit buffers)
 constant-gm bias ─ibias─► DCO: 3-stage starved ring ──┴─ clk ─► TSPC divider /N ─► div_clk
                                                         └─────► output buffer ─► clk_out (200 fF)
```

The analog blocks are hand-written SPICE subcircuits in `analog/`, one block a file, joined by `analog/top.sp`. The TDC is also drawn, by the klayout.db script `layout/tdc.py` on the kit's layers, and signed off alone as a drawn block (DRC in the kit's KLayout deck, LVS, extraction and its step), and every TDC row and the loop run on its extracted netlist. The logic is in `rtl/`, one module a function with the registers that are idle in lock behind the kit's clock gates, and it runs inside the ngspice loop deck through `d_cosim` and Icarus Verilog. `flow/` holds its OpenROAD configuration and constraints, and the flow bench runs the kit's stock flow on it. The flow's own `make lvs` fails as installed, so the bench does not use it. The model in `model/shevrin/` takes its parameters from block simulations at each corner, runs the logic's calibration and hops cycle by cycle, and estimates the loop gain and jitter. The [datasheet](doc/datasheet.md) gives the ports, registers and figures per corner, and [the simulation cost page](doc/run_times.md) the CPU time of every bench.

## Results

Figures from CI's whole `signoff run` of both configurations on the drawn TDC. The TDC's own configuration ended SIGNOFF PASS, and the models' SIGNOFF OPEN, with every failure on the pending list. The TDC runs as its extracted layout, and every other analog block as a transistor schematic (junction areas, estimated wire loads). The loop is judged in the specification's two runs at every corner: a settling run with the oscillator and divider as one stand-in fitted to their block runs at that corner (TDC extracted, logic co-simulated), and ten reference cycles with every analog block as transistors, started in lock. The model takes its parameters from block runs at the same corner, runs the logic's own calibration and hops through a bit-exact copy of it, and estimates jitter from simulated sensitivities and device noise.

| Row | Limit | Typical | Slow | Fast | Run |
|---|---|---|---|---|---|
| dco_low, slowest band at fine word 0 | ≤ 0.5 GHz | 0.398 GHz | 0.408 GHz | 0.329 GHz | transistors, DCO bench |
| dco_high, fastest band at fine word 511 | ≥ 1.0 GHz | 1.357 GHz | 1.201 GHz | 1.460 GHz | transistors, DCO bench |
| dco_overlap, least band overlap | ≥ 10% | 36.9% | 29.7% | 47.7% | transistors, DCO bench |
| dco_low_hot and dco_overlap_hot, at ff, 1.14 V, 125 °C | ≤ 0.5 GHz, ≥ 10% | | | 0.664 GHz (missed), 29.8% | transistors, DCO bench |
| dco_high_cold and dco_overlap_cold, at ss, 1.14 V, -40 °C | ≥ 1.0 GHz, ≥ 10% | | no value (missed) | | transistors, DCO bench |
| tdc_step and tdc_step_drawn | ≤ 100 ps | 46.4 ps | 64.5 ps | 33.0 ps | transistors, TDC bench, extracted layout |
| tdc_dnl, 20 mismatch samples | ≤ 0.5 LSB | | 0.212 LSB, the largest | | transistors, TDC bench, extracted layout, thresholds to 6.5 ps |
| loop_bandwidth | 1.5 to 2.5 MHz | 1.883 MHz | 1.933 MHz | 1.638 MHz | model, after its own calibration |
| loop_peaking | ≤ 1.5 dB | 0.59 dB | 0.58 dB | 0.64 dB | model, after its own calibration, from the fine gain within a cycle, without the slow part of each fine step, which raises the peaking most at the fast corner |
| phase_margin (stretch) | ≥ 60° | 74.8° | 74.7° | 75.4° | model, after its own calibration |
| hop_time, 0.6 to 1.0 GHz within 0.1% | ≤ 2 µs | 0.85 µs | 0.19 µs | 0.97 µs | model, worst of ten start phases, for this calibration's fine words; settings further apart in the fine word take longer |
| hop_drift, the same hop after 20 °C of warming while locked at N = 6 | ≤ 2 µs | 1.22 µs | 0.49 µs | 0.18 µs | model, worst of ten start phases; one case of the row's set |
| hop_drift, after warming while locked at N = 10, a hop to N = 6 and back to N = 10 | ≤ 2 µs | missed, not settled several µs after the write back | settles, after cooling | missed, not settled several µs after the write back | RTL in Icarus around a plant fitted to the DCO schematic and the extracted TDC, a run that no project bench makes |
| jitter, 10 kHz to 50 MHz at 1.0 GHz | ≤ 15 ps | 49.5 ps (missed) | 30.7 ps (missed) | 83.5 ps (missed) | model estimate |
| cold_start (stretch) | ≤ 200 µs | 1,287 µs (missed) | 1,406 µs (missed) | 1,317 µs (missed) | model |
| lock_typical and lock_corners, last 30 cycles | ≤ 1.5 steps | 1.11 steps | 1.10 steps | 1.17 steps | settling run: TDC extracted, oscillator and divider fitted |
| model_overshoot, against the settling run | ≤ 20% | 0% | 0% | 0% | model and settling run, from the same state |
| model_settling, against the settling run | ≤ 20% | 7.1% | 14.3% | 0% | model and settling run, from the same state |
| lock_count, divided periods that are not 10 clocks | 0 | 0 | 0 | 0 | transistors, ten loop cycles |
| lock_sign, corrections of the wrong sign | 0 | 0 | 0 | 0 | transistors, ten loop cycles |
| model_transistor, phase left after ten cycles | ≤ 20% | 57.3% (missed) | 51.5% (missed) | 45.9% (missed) | model and ten transistor cycles, from the same state |
| ref_spur | ≤ -32 dBc | -49.7 dBc | | | transistors, ten loop cycles |
| power_analog | ≤ 9 mW | 1.75 mW | | | transistors, ten loop cycles |
| out_duty (stretch) | 45 to 55% | 61.5% (missed) | 57.5% (missed) | 71.4% (missed) | transistors, ten loop cycles |
| logic_failures, logic_cases, logic_cal_fail, logic_reset | 0, ≥ 5, ≥ 1, 0 | 0, 11, 1, 0 | | | RTL in Icarus around the model's plant |
| flow_setup_slow and flow_setup_fast, 5% derate | ≥ 0 ns | | 0 ns at the table latches, +0.26 ns on flops and outputs | 0 ns at the table latches | flow bench, routed and extracted |
| flow_hold_slow and flow_hold_fast, 5% derate | ≥ 0 ns | | +0.24 ns | +0.07 ns | flow bench, routed and extracted |
| flow_drc and flow_antenna | 0 | 0 and 0 | | | flow bench |
| power_logic, in lock at 100 MHz | ≤ 9 mW | 2.16 mW | | | flow bench, routed and extracted, trace of the routed netlist in lock |
| power_total_mw, analog blocks and logic | ≤ 9 mW | 3.91 mW | | | ten transistor cycles and flow bench |

The jitter row is missed at every corner, because the flicker noise of the DCO's PMOS bias rail sets its phase noise. Since the TDC was drawn, the model misses the transistor cycles at every corner. The DCO misses its range at both crossings. The flow bench takes the frugal logic, 6,532 cells in the flow's synthesis against the plan's 7,000, through the stock OpenROAD flow inside CI's sign-off run, and every flow row is met. At the typical and fast corners a hop back to N = 10 after the tile warmed while locked at N = 10 fails. The preset lands far from 1.0 GHz, and the loop has not settled several microseconds later. The fine DAC's bench, the model's figures for gain calibration and jitter by two methods, and the other hops after drift are not built yet, so their rows are open. The [datasheet](doc/datasheet.md) describes the design and its runs, and [design failures](doc/failures.md) records every attempt at a missed row.

## Sign-off

The project needs the sign-off command `signoff`, which judges every figure against the specification's limits at the typical, slow and fast corners. Only a last line of SIGNOFF PASS is signed off. Until every row is met, `signoff run` ends in SIGNOFF OPEN, and `signoff/pending` lists every row, block or fault that is not met or not built yet, with its reason.

## Getting started

You need ngspice 45 with XSPICE and `d_cosim`, Icarus Verilog 13, Yosys with `read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, `signoff`, and Python 3.11. The Python packages (NumPy, SciPy, Matplotlib, the klayout module, pytest and cocotb) are installed by the make targets from `requirements.txt`.

| Command | What it does |
|---|---|
| `make layout` | Draws the TDC into `build/layout/shevrin_tdc.gds` (about a second) |
| `make` | Runs the loop bench at the typical corner, its block runs, settling run and ten transistor cycles, and prints its figures (about 12 minutes of wall time on this 8-core machine, as in CI's run beside the other benches) |
| `make test` | Runs the unit tests of the measurements, the model, the bench scripts and the logic |
| `make signoff` | Runs `signoff run` on the drawn TDC's configuration `signoff/tdc.toml` and then, six jobs at a time, on `signoff/shevrin.toml`, every bench at every corner |
| `make flow` | Runs the flow bench as sign-off runs it: the logic through the kit's stock OpenROAD flow on three cores, the routed netlist in Icarus from a cold start to lock, OpenSTA at the slow and fast Liberty corners and power in lock at typical from that trace, in 10 to 14 minutes, with its run in `build/flow` |
| `make logic` | Runs the logic bench: the RTL in Icarus under cocotb around the model's plant at each corner, and the reset test |
| `make design-benches` | Runs the bias, output buffer and divider design benches at the typical, slow and fast corners |
| `make crossings` | Runs every block's shortest bench at the crossings of the specification's ranges, outside CI, and writes `build/crossings/crossings.md` |
| `make plots` | Redraws the plots in `doc/` from the last sign-off run |
| `make layout-plot` | Redraws `doc/tdc_layout.png` from the drawn TDC |

`make` prints three lines on what it runs and where the bench's log is, and once the bench has ended `signoff sim` prints its figures against their rows. It exits non-zero while a row that the loop bench runs is missed (model_transistor and out_duty today), so `make` then ends in a make error after the figures. Every missed row is listed with its reason in `signoff/pending`, which CI prints at the end of its run.

CI (`.ci/run`) installs the Python packages, draws the TDC, runs `make test`, `signoff run -j 3 signoff/tdc.toml` and `signoff run -j 6 signoff/shevrin.toml` side by side, prints the tests' log and the TDC configuration's, and prints `signoff/pending`. Each bench runs at most three ngspice processes at once and the flow bench three cores, and six jobs at a time keep the first minutes, when the three loop benches and the flow bench run together, no more crowded than before the flow joined, so that the loop benches finish within their 30 minutes a corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | Block subcircuits and the loop netlist `top.sp` |
| `rtl/` | Loop control logic, top `shevrin_ctrl` |
| `flow/` | OpenROAD configuration, constraints and the scripts that the flow bench runs |
| `layout/` | The TDC's klayout.db script and its plot |
| `benches/` | ngspice decks, the co-simulation wrapper and the fitted oscillator and divider |
| `model/shevrin/` | Measurements, the loop model and the bench scripts |
| `tests/` | Unit tests and logic testbenches |
| `signoff/` | Sign-off configuration, the specification's limits and the pending list |
| `doc/` | Datasheet, design review, design failures, plots |
