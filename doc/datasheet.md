# Shevrin datasheet

Shevrin multiplies a 100 MHz reference by N = 5 to 10 and delivers 0.5 to 1.0 GHz to one tile's 200 fF clock input. It runs from 1.2 V ±5% between -40 and 125 °C on IHP SG13G2. Every figure on this page names the run that made it: the model, a transistor schematic simulated with junction areas and estimated wire loads, or the extracted layout. The TDC is the one drawn block, and every TDC row and both loop runs simulate its extracted netlist.

## Loop

The divided clock runs down a line of 24 inverters, and on every rising edge of the reference twelve TSPC flops sample every second inverter's output. The logic un-inverts the taps that arrive inverted, counts ones, and forms the code as the count minus 6.5 in half steps, so the loop locks on the edge between six and seven taps and has no dead zone. A count of 0 or 12 gives the saturated code ±S to the proportional path, while the integrator takes the largest unsaturated code (-11 or +9 half steps), so a saturated pull-in does not wind it up. A positive code means that the divided clock is early, so the DCO is fast and the filter lowers the fine word.

The logic captures the TDC word on the falling edge of the reference, half a cycle after the sample. The filter multiplies the code by the normalisation gain g, adds a proportional term kp·g·code to an integrator that accumulates kp·g·code/2^kshift, and drives the fine word on the next falling edge, 1.5 reference cycles after the sample. With r the fine LSB as a share of f, Tref = 10 ns and Δt the TDC step, the loop gain per cycle is a = g·r·Tref/Δt, and gain normalisation sets g so that a·kp = 0.09 with kp = 1.4375 and kshift = 7, which gives 1.94 MHz of bandwidth, 0.6 dB of peaking and 75° of phase margin in the loop-gain model. The rows below give the bandwidth that the model reaches at each corner after its own run of the calibration.

## Ports

The analog part is `shevrin_top` in `analog/top.sp`. The logic is `shevrin_ctrl` in `rtl/`, and its registers are described in [the register guide](registers.md).

| Port | Direction | Use |
|---|---|---|
| `avdd`, `avss` | supply | Bias, DCO, TDC and divider |
| `dvdd`, `dvss` | supply | Control-line buffers, logic input cells, output buffer |
| `ref` | in | 100 MHz reference, from a kit buffer |
| `*_d` control lines | in | DCO words, enables, N and `div_rst_n` from the logic, each through a kit buffer |
| `tdc_q0` to `tdc_q11` | out | TDC word after one kit cell input each |
| `ref_d`, `div_clk_d` | out | Reference and divided clock after one kit cell input each, for the logic |
| `clk_out` | out | Tile clock into 200 fF |

## Whole loop

The loop bench runs the specification's two runs in place of the whole transistor loop, which would take about 80 minutes a corner. The settling run replaces the DCO and the divider by one stand-in that integrates phase from the fine word and emits only the divided clock, fitted to DCO points and a divider run at the same corner, with the TDC, the control-line buffers and the output buffer as transistors and the logic co-simulated. It starts from presets with the first divided edge about 8 steps late, runs 40 cycles, steps the reference 4 TDC steps later and runs 45 more. The ten transistor cycles run every analog block as transistors. The ring runs 120 ns before the divider's release, the run stops to read its period and move the later reference edges so that the first divided edge lands near lock, and the same 4-step step comes at their start. The model is started from each run's own state (the phase from edge times, the logic's fine word, integrator and pending code) and held to its phase.

| Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| Lock error, last 30 cycles (lock_typical, lock_corners) | 1.11 steps | 1.10 steps | 1.17 steps | settling run |
| Cycles from the step until within 1.5 steps, settling run and model (model_settling) | 14 and 13 | 14 and 12 | 9 and 9 | settling run, model |
| First sample from lock | -1.35 steps | -0.59 steps | -1.38 steps | ten transistor cycles |
| Divided periods that are not 10 clocks (lock_count) | 0 | 0 | 0 | ten transistor cycles |
| Corrections of the wrong sign (lock_sign) | 0 | 0 | 0 | ten transistor cycles |
| Model against the phase left after ten cycles (model_transistor) | 57.3% | 51.5% | 45.9% | ten transistor cycles, model |
| Reference spur (ref_spur) | -49.7 dBc | -42.6 dBc | -44.4 dBc | ten transistor cycles |
| Power of the analog blocks and control-line buffers (power_analog) | 1.75 mW | 1.61 mW | 1.90 mW | ten transistor cycles |
| Tile clock duty (out_duty, stretch) | 61.5% | 57.5% | 71.4% | ten transistor cycles |

Both runs carry the TDC as its extracted layout and every other block as a transistor schematic with junction areas and estimated wire loads. Neither the settling run nor the model overshot the step at any corner. A correction is the fine word less the integrator it started from, and its sign is judged on every update whose phase error is one step or more. The tile clock's duty misses the stretch row at every corner, because the clock comes from ring stage one through a single squaring inverter. With the TDC drawn, the transistor cycles start up to 1.4 steps from the lock offset that the loop's TDC passes give, and after the step they settle towards a zero about a step from the model's, so the model leaves them by 46 to 57% (model_transistor, pending). The model settles within two cycles of the settling run at every corner (model_settling, 7.1%, 14.3% and 0%), since the loop's TDC passes read the thresholds to 10 ps. The model's TDC rests where the settling run rested before the step. [Design failures](failures.md) records the attempts at both rows. The figures come from the loop bench in CI's sign-off run on the drawn TDC.

![Phase error of the settling run, from the last whole sign-off run, before the TDC was drawn](loop_lock.png)

## Start-up and calibration

After reset the logic waits in manual mode. A write of CTRL with AUTO set starts the sequencer, which enables the bias with `settle` high, waits 2 µs, enables the DCO, picks the range and runs the band search for every N from 5 to 10. `settle` then falls, and after 2,049 cycles, about ten time constants of the bias filter, the logic measures the step between every pair of neighbouring bands that drift tracking can reach, locks and stores the integrator of every N, and normalises the loop gain of every N with ramps of ±16 LSB. It then presets the N in NDIV, closes the loop and raises `cal_done`, and `locked` follows after 64 cycles within ±1 half step. The [register guide](registers.md) gives every register, the cycle count of each phase and the rules of each sequence.

| Sequence | Rule |
|---|---|
| Range | With band 16 and fine word 256, count at N = 6 in each range from the lowest current up, and keep the range whose count is nearest 128 (band 16 nearest 600 MHz). |
| Band search | Fine word 256. Binary search over the band code (a higher code is slower), 8 cycles of settling and a 128-cycle count for each trial, then both neighbours counted and the band nearest 128 kept. |
| Band steps | With `settle` low, 1,024-cycle counts at N = 5 of every band of the bank, each at fine words 0 and 511 and each after 512 cycles of settling, give one step a band pair in fine LSB, shared by every N. |
| Lock and store | Loop closed with g = 1. With no lock within 8,192 cycles the adjacent band is tried once, then `cal_fail` is set and the N recorded. |
| Gain normalisation | Integrator frozen, proportional path off, ±16 LSB ramps timed between the saturated codes in eight staggered passes, and g set from the sum of the two rates so that g·a·kp = 0.09. No crossing within 1,024 cycles sets `cal_fail`. |
| Hop | A write of NDIV while locked records the old N's drift since calibration and presets the new N's band, integrator and g, corrected by that drift with as many band steps as it needs. The divider is held for one cycle and released on a rising reference edge. |
| Drift | While locked, an integrator at 447 LSB or above steps one band faster, and one below 64 LSB one band slower, with the stored step taken off or added in the same update. |
| Lock detect | Locked after 64 consecutive codes within ±1 half step. Lock is lost after 8 saturated codes in a row, or the integrator at an end for 16 cycles, with both rules blanked for 256 cycles after an N write, a preset or a drift step. A loss re-acquires from the presets, and a time-out or an integrator at an end reruns the band search for that N. A second failure sets `cal_fail`. |

The DCO moves by 0.3 to 0.7% a degree, so a tile that warms by 10 to 20 °C after calibration needs a band step or more. The logic bench runs the RTL through every sequence above around the model's plant at each corner, and its cases and results are in [the logic bench guide](logic_bench.md).

## Model

The model in `model/shevrin/` takes its parameters from block runs made at the same corner by the model bench: the DCO's band table from one run that steps through every band, in which the model's band search picks the band for 1.0 GHz, its fine gain with `settle` high and low and the part of a fine step that arrives within a cycle, a point 20 °C away for the temperature coefficient, the bias and filter start, the TDC's twelve thresholds and the divider's delay. Its time-domain part steps once a reference cycle with a bit-exact copy of the logic, held to the RTL cycle by cycle on recorded sequences, and runs the cold start, the calibration of every N and the hops. Its phase-domain part builds the loop gain from the g that the calibration stores for N = 10 and the fine gain within a cycle, and gives bandwidth, peaking and phase margin. These three figures leave out the rest of each fine step, which reaches the ring through the bias filter over about 2 µs and raises the peaking, most at the fast corner. The hop times hold for the fine words of this run's calibration, and a hop between settings whose fine words lie further apart takes longer.

| Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| g stored for N = 10 | 137 | 140 | 102 | model, its own calibration |
| a·kp after calibration | 0.088 | 0.090 | 0.078 | model |
| Bandwidth (loop_bandwidth) | 1.88 MHz | 1.93 MHz | 1.64 MHz | model |
| Peaking (loop_peaking) | 0.59 dB | 0.58 dB | 0.64 dB | model |
| Phase margin (stretch) | 74.8° | 74.7° | 75.4° | model |
| Hop from 0.6 to 1.0 GHz, worst of ten start phases (hop_time) | 0.85 µs | 0.19 µs | 0.97 µs | model |
| The same hop after 20 °C of warming while locked at N = 6, cooling at the slow corner (hop_drift_us, one case of hop_drift) | 1.22 µs | 0.49 µs | 0.18 µs | model |
| After warming while locked at N = 10, a hop to N = 6 and back to N = 10 (hop_drift) | fails, not settled several µs after the write back | settles, after cooling | fails, not settled several µs after the write back | RTL in Icarus around a plant fitted to the DCO schematic and the extracted TDC, a run that no project bench makes |
| Reset release to lock with calibration of every N (cold_start, stretch) | 1,287 µs | 1,406 µs | 1,317 µs | model |
| DCO temperature coefficient | 0.49%/°C | 0.31%/°C | 0.67%/°C | DCO block runs |

The model's figures come from the model bench in CI's sign-off run, with the TDC's thresholds read in passes on its extracted layout. In the failing hop after warming, the preset of N = 10 lands far from 1.0 GHz and the TDC saturates, so hop_drift is not met in every case, and its cases stay on the pending list. Calibration takes 130,000 to 141,000 reference cycles (model cold start), most of them in the 1,024-cycle counts of the band steps, so the cold start misses its stretch row of 200 µs.

## Phase noise and jitter

Jitter is an estimate from simulated sensitivities and device noise, never from a noiseless transient. The DCO's impulse sensitivity comes from 20 charge kicks of 1 fC and 4 of 2 fC in one transient at 1.0 GHz, against a run without kicks. Its device noise comes from `.noise` at 16 bias points of one period, each with the ring held at its node voltages there, and the noise of the bias rails is weighted by their measured sensitivities, from small currents injected in short transients and read against one transient without an injection. The phase-domain estimate adds TDC quantisation, the fine DAC's quantisation and a reference at -150 dBc/Hz through the loop's transfer functions, and the time-domain estimate runs 2^18 reference cycles of the loop with the real quantiser and seeded device noise sized from those densities. `jitter_ps` is the larger of the two. The estimate leaves out the noise of the bank switches and the supply, and the divider's, TDC's and output buffer's own device noise.

![Phase noise by source at the slow corner, from the last whole sign-off run, before the TDC was drawn](phase_noise.png)

| Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| DCO L(1 MHz), free-running at 1.0 GHz | -77.5 dBc/Hz | -81.3 dBc/Hz | -73.9 dBc/Hz | model estimate |
| 1/f³ corner | 37 MHz | 16.5 MHz | above 100 MHz | model estimate |
| Jitter, phase domain | 49.5 ps | 30.7 ps | 82.0 ps | model estimate |
| Jitter, cycle run with the real quantiser | 37.6 ps | 23.9 ps | 57.4 ps | model estimate |
| jitter_ps, the larger | 49.5 ps | 30.7 ps | 82.0 ps | model estimate |

The flicker noise on the DCO's PMOS bias rail sets the phase noise, so the jitter row (15 ps) is missed at every corner. The filter resistor's thermal noise and the summing diode's flicker noise are its main parts at the slow corner. [Design failures](failures.md) records the three attempts to bring it down, the best of which reached 15.3 ps at the slow corner and was reverted.

## Logic

The logic is `shevrin_ctrl` in `rtl/`, one module a function. The sequencer runs start-up, calibration over every N and the hand-over to operation, and it starts the band search, the gain normalisation and the presets as engines that share one frequency counter and one 20-bit serial divider. Every register but the divider's release and the divided-clock counter takes the falling edge of the reference.

The words are sized for what they carry. The tables of each N hold the band (5 bits), the integrator's top 10 bits in half LSB, g (8 bits) and the drift offset (12 bits, whole LSB), and one 9-bit band step a band pair serves every N. All 489 bits sit in the kit's latches (`sg13g2_dlhrq_1`) behind registered write buses. The filter forms one product of the code and g·kp for both the kick and the integrator, with sums of at most 22 bits and the saturated kick capped at 2^20 - 1 before the sum. g·kp and the saturated kick 2S·g·kp are formed by one shift-and-add unit over the eight edges after a write of g, kp or S, and the filter keeps the previous product until then. Presets and drift steps run through one 15-bit adder over several reference cycles, and the band search holds three counts.

| Module | Function | Cells | Flip-flops | Area |
|---|---|---|---|---|
| `shevrin_registers` | register file, table read and write ports, DCO word copies | 1,038 | 142 | 19,355 µm² |
| table and band-step latches | six entries of 35 bits, 31 steps of 9 bits | 489 | 489 latches | 13,309 µm² |
| `shevrin_loop_filter` | product, integrator and fine word | 890 | 34 | 10,207 µm² |
| `shevrin_band_search` | range pick, band search, band-step walk | 582 | 68 | 8,171 µm² |
| `shevrin_sequencer` | start-up and calibration order | 418 | 40 | 5,331 µm² |
| `shevrin_drift` | hop presets, drift record, drift steps | 374 | 36 | 5,165 µm² |
| `shevrin_loop_gain` | g·kp and the saturated kick by shift and add | 296 | 65 | 5,369 µm² |
| `shevrin_gain_cal` | gain normalisation ramps and the g word | 289 | 52 | 5,000 µm² |
| `shevrin_lock_detect` | lock, loss of lock, time-outs | 284 | 40 | 4,031 µm² |
| `shevrin_ctrl` | joins the modules, one-cycle commands | 260 | 41 | 4,496 µm² |
| `shevrin_divider` | shared 20-bit serial divider | 229 | 63 | 4,906 µm² |
| `shevrin_freq_counter` | divided-clock count and its synchronisers | 174 | 49 | 3,592 µm² |
| `shevrin_tdc_decode` | tap count and code | 98 | 6 | 1,183 µm² |
| 80 clock gates | | 80 | | 2,177 µm² |
| Total | | 5,501 | 636 and 489 latches | 92,292 µm² |

The table comes from Yosys (`read_slang` with `--keep-hierarchy`, `synth`, then `dfflibmap` and `abc` with the kit's typical Liberty), before the flow. The register file's count includes the 125 four-way multiplexer cells (`sg13g2_mux4_1`) of its table and band-step read ports, which the flow's area mapping would not pick by itself. The flow's own synthesis, mapped for area, gives 6,532 cells and 95,367 µm², within the plan's 7,000 cells and 0.10 mm². The logic split into modules took 12,604 cells and 181,912 µm² in Yosys and 17,119 cells in the flow's synthesis, and the first logic, one module, 15,847 cells.

In lock only 136 flops take the ungated reference: the decode's capture, the filter's integrator and fine words, lock detect, the sequencer's state and flags, the register port's read data and last code, the reset synchroniser, the divider's release and the ungated copies of the DCO's range, band and the filter's jump. Every other register sits behind one of 80 clock gates (`sg13g2_lgcp_1`) that stay shut in lock (replay test over the operation case's locked cycles), and only the two synchroniser flops of the divided-clock counter take `div_clk`.

The flow bench (`flow` in the sign-off configuration, or `make flow`) takes the logic through the kit's stock OpenROAD flow on three cores with both Liberty extremes loaded for repair, then runs the routed netlist itself in Icarus with the kit's cell models from a cold start to lock, on the inputs that the Python copy of the logic records around the typical plant, comparing the lock flag, band and fine words at every step. OpenSTA then times the routed and extracted logic at the slow and fast Liberty corners with a 5% derate and reads power at typical from the trace of 2,000 locked cycles. The flow's own `make lvs` fails as installed, so the bench does not run it and the logic's LVS is not checked.

CI's sign-off run gave these figures, the same as a `signoff sim` run of the bench on the same commit.

| Figure | Value | Run |
|---|---|---|
| Routing violations after detailed routing (flow_drc) | 0, after ten passes (1,846 after the first) | flow bench |
| Antenna violations after routing (flow_antenna) | 0 | flow bench |
| Worst setup slack, slow Liberty corner, 5% derate (flow_setup_slow) | 0 ns at the table latches, which take their data in their open phase; +0.26 ns on every flop and output | flow bench, routed and extracted, R and C scaled by 1.1 |
| Worst hold slack, slow corner (flow_hold_slow) | +0.24 ns | flow bench, routed and extracted |
| Worst setup slack, fast corner (flow_setup_fast) | 0 ns at the table latches | flow bench, routed and extracted, R and C scaled by 0.9 |
| Worst hold slack, fast corner (flow_hold_fast) | +0.07 ns | flow bench, routed and extracted |
| Core area at 40% utilisation (logic_area) | 235,959 µm² | flow bench |
| Cells, routed | 7,664 | flow bench |
| Power in lock, typical, 100 MHz (power_logic) | 2.16 mW: clock network 1.29, registers 0.77, logic 0.11 | flow bench, routed and extracted, trace of the routed netlist over 2,000 locked cycles at N = 10, 24,552 of 24,552 pins annotated |

The power misses the plan's 1.0 mW budget for the logic (the specification's row is the 9 mW of the whole PLL). Most of it is the clock network, the tree's sg13g2_buf_2 and sg13g2_buf_4 and the 80 gates' clock pins, which toggle at the reference's rate in lock whether their gates are open or not, and the 136 flops on the ungated reference.

## Area
## Area

| Block | Area | Run |
|---|---|---|
| TDC, drawn | 2,316.5 µm² | sign-off, TDC configuration |
| DCO, devices only | 2,710 µm² | device areas from the schematic |
| Bias, devices only | 101 µm² | device areas from the schematic |
| Divider, devices only | 44 µm² | device areas from the schematic |
| Output buffer, devices only | 8 µm² | device areas from the schematic |
| Logic, cells | 92,292 µm² | Yosys with the typical Liberty |
| Logic, cells | 95,367 µm² | the flow's own synthesis, mapped for area |
| Logic, core at 40% utilisation | 235,959 µm² | flow bench, floorplan |

The analog blocks other than the TDC are not drawn. Their figures are the sums of their devices' gate, MIM and resistor areas (`python3 -m shevrin.device_area`), which omit wiring and spacing. The drawn TDC is 3.4 times its own device sum of 673 µm². The logic's cells take about 18 times the area of the analog blocks in this table.

## TDC layout

The TDC is drawn by `layout/tdc.py`, a klayout.db script that places every device of `analog/tdc.sp` on the kit's layers and routes it with explicit shapes. Run `make layout` to write `build/layout/shevrin_tdc.gds` and `make layout-plot` to redraw the picture below. Two rows share one ground rail. The upper row holds the two shaping stages, the 24-stage line and the dummy load, each stage a 5.4/2.4 µm inverter in two fingers around a shared drain. The lower row holds the clock driver and the twelve samplers. The line runs at 4 µm a stage and the samplers at 8 µm, so every tap sits at the same offset over its sampler and reaches its `d` pad by one straight Metal3 drop of the same length. Every sampler is the same cell, placed by translation, and its three clock pins sit on one Metal2 track that runs the length of the row as the clock spine, so every clock branch is the same. The output inverters of the even taps sit in the same place in every even sampler's slot, and the odd slots leave that place empty. The 0.94 pF MIM decoupling capacitor (56.8 by 11 µm) sits beside the line, with its bottom plate stacked down to the ground rail and its top plate taken out on TopMetal1 to a strap that joins both supply rails.

![TDC layout, drawn by layout/plot.py from the GDS that layout/tdc.py writes](tdc_layout.png)

| Figure | Value | Run |
|---|---|---|
| Size | 177.1 by 13.1 µm | layout script |
| Area (`shevrin_tdc.area_um2`) | 2,316.5 µm² | sign-off, TDC configuration |
| Wiring capacitance (`shevrin_tdc.wiring_fF`) | 168.5 fF | extraction, capacitance only |
| DRC, kit's KLayout deck | 0 errors | sign-off, TDC configuration |
| LVS | match, 203 devices and 16 ports | sign-off, TDC configuration |

Each tap carries about 2.9 fF of extracted capacitance and each inner node of the line about 2.0 fF, read from the extracted netlist by adding up each net's capacitors. The antenna and density rules are not run on the block.

The table compares the schematic, which carried estimated wire loads (1 fF on every line node and 10 fF on the clock spine), with the extracted layout. The schematic's figures come from the last sign-off run before the TDC was drawn, whose TDC bench read one ramp of 8 ps increments at ngspice's default truncation tolerance. The bench now reads every threshold to 6.5 ps (0.10 LSB at the slow corner) in passes, a coarse ramp and then offsets only where a threshold lies, at trtol=1.5, because on the drawn line the default read the step 28% long and trtol=2 still 1.4% long, so the two columns differ by the bench as well as by the loads. The loop's own runs read their TDC in passes at the time step that the transistor cycles use (see [design failures](failures.md)).

| Figure | Corner | Schematic, estimated loads | Extracted layout |
|---|---|---|---|
| TDC step (tdc_step, tdc_step_drawn) | typical | 61.1 ps | 46.4 ps |
| | slow | 85.1 ps | 64.5 ps |
| | fast | 42.2 ps | 33.0 ps |
| TDC DNL, 20 mismatch samples (tdc_dnl) | slow | 0.328 LSB | 0.212 LSB, the largest; 0.074 to 0.212 LSB |
| Lock error, last 30 cycles (lock_typical, lock_corners) | typical | 0.60 steps | 0.94 steps |
| | slow | 0.69 steps | 1.00 steps |
| | fast | 0.99 steps | 0.73 steps |
| Divided periods that are not 10 clocks (lock_count) | every corner | 0 | 0 |
| Corrections of the wrong sign (lock_sign) | every corner | 0 | 0 |
| Model against the ten transistor cycles (model_transistor) | typical | 12.0% | 57.3% |
| | slow | 462% | 51.5% |
| | fast | 6.6% | 45.9% |
| Model against the settling run's settling time (model_settling) | typical | 0% | 7.7% |
| | slow | 0% | 7.7% |
| | fast | 21.4% | 0% |
| Reference spur (ref_spur) | typical | -47.7 dBc | -49.7 dBc |
| Power of the analog blocks and control-line buffers (power_analog) | typical | 1.78 mW | 1.75 mW |

The drawn line is faster than the schematic, because its two-finger inverters share their drains, which halves the drain junction that the schematic's single fingers carried, and because every drawn node carries less wire than the estimate. Rise and fall delays of one line stage differ by 5.6%, 6.7% and 7.7% at the typical, slow and fast corners, and `q` is valid 221, 316 and 155 ps after `ref` rises (TDC bench, extracted, first pass). The lock rows hold at every corner. model_transistor moved, because the transistor cycles now settle towards a zero about a step from the one that the model takes from the loop's TDC passes, and it is on the pending list; model_settling is met at every corner (see [design failures](failures.md)). The extracted column comes from CI's sign-off run of both configurations on the drawn TDC.

## Crossings

Every block's shortest bench has run at the crossings of the specification's ranges (slow process at -40 °C, fast process at 125 °C and 1.14 V, and passives against transistors), outside CI. The DCO misses dco_high at ss and -40 °C and dco_low at ff, 125 °C and 1.14 V, because the constant-gm current swings 2.6:1 between them and the coarse range spans 2:1. Every other block holds its rows there. The results and the proposed mends are in [the crossings page](crossings.md).
