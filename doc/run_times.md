# Simulation cost

Every bench runs single-threaded ngspice, one process for each corner, mismatch sample or block run, with the kit's PSP model compiled through OSDI. Each Newton iteration costs about 10 µs for every transistor on an idle core and about twice that with every core busy, so the cost of a run follows its transistor count and its time points.

## The drawn TDC

`make layout` draws the TDC in about a second. Its configuration (`signoff/tdc.toml`) runs the kit's KLayout DRC deck in 11 s on an idle machine and 94 to 112 s in CI, LVS and the extraction in 2 s each, the layout fault's LVS in about 5 s, and the TDC bench at three corners.

The first whole CI run on the drawn TDC, with the TDC's configuration first and the models' four jobs at a time, took 76.8 minutes (4,608 s). Three things made it long. The TDC bench read its thresholds from one ramp of 151 cycles at trtol=2, about 390 s of CPU a run at the slow corner with two runs beside it, and CI runs it 26 times. Four jobs at a time let the three loop benches and one model bench start, so the other two model benches ran one after the other behind them. And the ten transistor cycles spent their first 152 ns, 38% of the run, at the 20 ps step with the ring off, while the logic took its presets one write a 10 ns cycle.

Since then:

- The TDC bench reads the thresholds in passes (a ramp of 32 cycles at 39 ps, then offsets only inside the intervals that still hold a threshold) to 6.5 ps at trtol=1.5, in about 70 cycles. A run at the slow corner took 216 to 242 s of CPU with eight runs side by side (20 mismatch samples and the nominal run, `signoff sim signoff/shevrin.toml tdc --corner slow`).
- The loop's and the model's TDC runs use the same passes to 10 ps at the loop's time step, 55 to 57 cycles against the short ramp's 76, 217 to 219 s of CPU with their other block runs beside them (`signoff sim` of the loop and model benches side by side at the typical corner).
- The ten transistor cycles run the reference at 2.5 ns through the logic's preset writes, so the ring starts at 52 ns and the run holds 16,092 time points against 20,832 (typical).
- Each bench runs at most three ngspice processes at once (`blocks.SIDE_BY_SIDE`) and the model bench two, the TDC bench runs at a lower priority (nice 10), and CI runs both configurations side by side, the models' eight jobs at a time until the flow bench joined and six since.

## The last whole CI run

The figures below come from one whole CI run (`.ci/run` in a fresh clone with an empty home folder) of commit 415a3b2 on this 8-core machine, which took 50.5 minutes (3,031 s) of wall time and 304 minutes of CPU, and ended SIGNOFF PASS for the TDC's configuration and SIGNOFF OPEN for the models', every failure on the pending list. `make test` ran beside the sign-off and took 2.9 minutes. The specification's rows took 34.0 minutes and the three faults of the models' configuration 16.4 minutes after them. The run before it, with the model bench at three processes and the TDC bench at its normal priority, started 23 ngspice processes on the 8 cores in its first minutes, and two of the three loop benches passed their 30 minutes; it was stopped.

A deck bench is one ngspice process, so its CPU time is close to its wall time. The command benches' CPU minutes are the sums that their ngspice runs report.

| Bench | What runs | Wall minutes a run | CPU minutes in all |
|---|---|---|---|
| `dco` | 4 range points, 64 band points at 25 steps a period and 4 settling runs, at three corners and the two crossings | 3.3 to 8.7 | 30 |
| `tdc`, both configurations | TDC passes to 6.5 ps (about 70 cycles), at three corners in each configuration and in 20 mismatch samples at the slow corner, at a lower priority | 4.3 to 8.4 | 100 (26 runs of 207 to 250 s) |
| `model` | range points and the band sweep, the fine points and the TDC passes, then the plant's block runs beside the noise part's runs, two ngspice processes at a time, then the jitter estimate | 12.9 to 13.4 | 38 |
| `loop` | the DCO's range points, band search and fine points, the TDC passes and a divider run, three at a time, then the settling run and the ten transistor cycles side by side | 20.6 to 22.0 | 80 |
| `logic` | eleven cases in Icarus around the model's plant, three at a time, and the reset test | 1.3 | 2.9 (Icarus) |
| faults | the DCO bench at three corners with a bank bit drawn too small, the model bench at three corners with the DCO's filter resistor drawn a tenth as long, and the logic bench with drift tracking stepping the wrong way | 16.4 (wall, in all) | not summed |

| Run | Typical | Slow | Fast |
|---|---|---|---|
| Loop: settling run, 103 reference cycles | 419 s | 390 s | 420 s |
| Loop: ten transistor cycles, about 300 ns | 640 s | 638 s | 696 s |

The loop benches ended 21 to 22 minutes in; their block runs took 7 minutes under the load of the three model benches and two DCO runs, and the ten transistor cycles then ran with the other benches' runs beside them. The TDC bench's runs, at a lower priority, waited behind the loop benches and ran mostly after them, to minute 34. Each fault ran its typical and slow corners together and its fast corner after them, as the run's folders show, so the model bench under its fault ran twice in a row, 8.1 to 8.4 minutes each, and that fault alone took 16.3 minutes. The whole run is 10.5 minutes over the 40 minutes that CI is held to: the fault phase and the TDC's 26 runs are the largest parts left.

A second whole CI run, of commit e87c74f (the same benches, with two functions renamed and the documents brought up to date), gave the same figures and took 53.0 minutes (3,183 s) and 333 minutes of CPU: the specification's rows 37.4 minutes and the faults 15.5. Every run took about a fifth more CPU than in the first (the ten transistor cycles 715 to 822 s, the model benches 16.2 to 16.7 minutes of wall), and the loop benches ended 24.7 to 26.5 minutes after their start, within their 30 minutes by 3.5 minutes at the fast corner. The loop bench's margin on its time-out therefore moves with the machine's own speed.

Before the TDC was drawn, the last whole CI run took 48.9 minutes, with a TDC bench read at ngspice's default truncation tolerance on the schematic and no crossing runs.

A whole CI run of commit 46ba323, with the logic split into modules and without the flow bench, took 45.9 minutes (2,753 s): the specification's rows 33.1 minutes and the three faults 12.6 minutes after them, and it ended SIGNOFF PASS for the TDC's configuration and SIGNOFF OPEN for the models'. The run before it, of commit 8620758, took 57.2 minutes and failed, because the logic fault's patch no longer applied to the split logic.

## The whole CI run with the flow bench

The last whole CI run (`.ci/run` in a fresh clone with an empty home folder) of commit c663357 took 24.3 minutes (1,457 s) of wall time on this 8-core machine, within the 40 minutes that CI is held to, and about 157 CPU minutes (the machine's own CPU counters over the run, with nothing else running). The models' configuration ran six jobs at a time: the specification's rows took 17.9 minutes (1,073 s) and the three faults 6.3 minutes (380 s) after them. It ended SIGNOFF OPEN for the models' configuration, with every failure on the pending list, and SIGNOFF PASS for the TDC's, whose TDC bench took 11.4 minutes. `make test` ran beside the sign-off and passed 332 tests in 2.9 minutes. The run before it, of commit e19d5e1 (the same logic and benches), took 25.4 minutes and about 163 CPU minutes with the same figures.

| Bench | Wall minutes a run in that CI run | Notes |
|---|---|---|
| `loop` | about 12 | the block runs three at a time, then the settling run (228 to 237 s of CPU) beside the ten transistor cycles |
| `flow` at typical | 13.8 | the whole flow on three cores, 19.3 CPU minutes of the flow's stages |
| `flow` at slow and fast | under 1 | synthesis and floorplan for the core area |
| `model` | 6 to 10 | started once the flow bench's slow and fast runs had ended |

The loop benches ran much faster than before the logic was made frugal, because the co-simulated logic is smaller: the settling run took 234 s of CPU at typical against 419 s. A run of commit ce250e4, the same logic before its read ports took the four-way multiplexer cells, took 31.2 minutes.

## The flow bench

The flow bench takes the logic through the kit's stock OpenROAD flow on three cores, as the command bench `flow` of the sign-off configuration and by `make flow`. Its last run on the frugal logic (`signoff sim signoff/shevrin.toml flow --corner typical`, beside the fault phase of a whole CI run) took these times. At the slow and fast corners, where only the area's row reads a figure, the bench runs synthesis and the floorplan alone, in about 30 s of one core.

| Stage | Wall time | CPU time |
|---|---|---|
| Lock stimulus from the Python copy (129,659 steps to lock) | about 10 s | |
| Synthesis | 25 s | 17 s |
| Floorplan | 20 s | 16 s |
| Placement | 62 s | 80 s |
| Clock tree and timing repair | 80 s | 164 s |
| Routing, global and ten detailed passes | 396 s | 1,011 s |
| Fill and final report | 33 s | 42 s |
| Routed netlist in Icarus, cold start to lock and 2,000 locked cycles | about 30 s | |
| Timing at two corners and power, three sessions side by side | about 10 s | |
| Whole bench | 665 s (11.1 minutes) | 22.1 minutes |

The first detailed-routing pass leaves 1,846 violations and the tenth none. An earlier run of the same logic without the four-way multiplexer cells took 584 s on an idle machine. On the logic before it was made frugal (16,554 cells in the flow's synthesis) the same settings routed in 12.5 minutes of wall and 30 CPU minutes, and the first settings, with a speed mapping and no padding or layer reservation, took 168 CPU minutes in detailed routing alone.

## Why the loop runs in two parts

0.5 µs of the whole transistor loop (about 620 kit devices) took 2,471 s of CPU in CI, and a run that settles from a phase error and through a 4-step reference step needs about 1 µs, so the whole loop would take about 80 minutes a corner. The settling run carries the TDC, the control-line buffers and the output buffer as transistors but draws no 1 GHz clock, so its time step grows between the divided edges. The ten transistor cycles run the whole loop for about 230 ns of ring time, of which the first 120 ns let the ring settle after its start.
