# Simulation cost

Every bench runs single-threaded ngspice, one process for each corner, mismatch sample or block run, with the kit's PSP model compiled through OSDI. Each Newton iteration costs about 10 µs for every transistor on an idle core and about twice that with every core busy, so the cost of a run follows its transistor count and its time points.

## The drawn TDC

`make layout` draws the TDC in about a second. Its configuration (`signoff/tdc.toml`) runs the kit's KLayout DRC deck in 11 s on an idle machine and 94 to 112 s in CI, LVS and the extraction in 2 s each, the layout fault's LVS in about 5 s, and the TDC bench at three corners.

The first whole CI run on the drawn TDC, with the TDC's configuration first and the models' four jobs at a time, took 76.8 minutes (4,608 s). Three things made it long. The TDC bench read its thresholds from one ramp of 151 cycles at trtol=2, about 390 s of CPU a run at the slow corner with two runs beside it, and CI runs it 26 times. Four jobs at a time let the three loop benches and one model bench start, so the other two model benches ran one after the other behind them. And the ten transistor cycles spent their first 152 ns, 38% of the run, at the 20 ps step with the ring off, while the logic took its presets one write a 10 ns cycle.

Since then:

- The TDC bench reads the thresholds in passes (a ramp of 32 cycles at 39 ps, then offsets only inside the intervals that still hold a threshold) to 6.5 ps at trtol=1.5, in about 70 cycles. A run at the slow corner took 216 to 242 s of CPU with eight runs side by side (20 mismatch samples and the nominal run, `signoff sim signoff/shevrin.toml tdc --corner slow`).
- The loop's and the model's TDC runs use the same passes to 10 ps at the loop's time step, 55 to 57 cycles against the short ramp's 76, 217 to 219 s of CPU with their other block runs beside them.
- The ten transistor cycles run the reference at 2.5 ns through the logic's preset writes, so the ring starts at 52 ns and the run holds 16,092 time points against 20,832 (typical).
- Each bench runs at most three ngspice processes at once (`blocks.SIDE_BY_SIDE`), and CI runs both configurations side by side, the models' eight jobs at a time.

## The last run before the TDC was drawn

The figures below come from one whole CI run (`.ci/run` in a fresh clone with an empty home folder) on this 8-core machine, which took 48.9 minutes of wall time and ended SIGNOFF OPEN. `make test` ran beside the sign-off and took 1.6 minutes. The specification's rows took 39.0 minutes and the three faults 9.8 minutes. signoff starts the benches in the order of the specification's rows: the DCO and TDC benches at the start, the model bench at minute 14, the loop bench at minutes 15 to 16 and the logic bench at minute 24, and the faults after every row.

A deck bench is one ngspice process, so its CPU time is close to its wall time, which is given for it. The model and loop benches run their block runs side by side, and their CPU minutes are the sums that their ngspice runs report.

| Bench | What runs | Wall minutes a corner | CPU minutes in all |
|---|---|---|---|
| `dco` | 4 range points, 64 band points at 25 steps a period and 4 settling runs | 4.9 to 5.4 | 15.5 |
| `tdc` | 151-cycle ramp at 8 ps increments, one sample every 5 ns, at three corners | 4.1 to 5.3 | 13.9 |
| `tdc`, mismatch | the same ramp in 20 samples at the slow corner | 4.2 to 10.6 a sample | 110 |
| `model` | range points and the band sweep, the fine points and a 76-cycle TDC ramp, the plant's block runs side by side, then the sequence runs beside the noise part's impulse sensitivity, rail injections and `.noise` runs, then the jitter estimate | 13.0 to 13.3 | 45 |
| `loop` | the DCO's range points, band search and fine points, the TDC ramp and a divider run side by side, then the settling run and the ten transistor cycles side by side | 21.5 to 23.0 | 91 |
| `logic` | eleven cases in Icarus around the model's plant, three at a time, and the reset test | 3.3 | 3.3 |
| faults | the DCO bench at three corners with a bank bit drawn too small, the model bench at three corners with the DCO's filter resistor drawn a tenth as long, and the logic bench with drift tracking stepping the wrong way | 9.8 (wall, in all) | 53 |
| Total | | | about 330 |

| Run | Typical | Slow | Fast |
|---|---|---|---|
| Loop: settling run, 103 reference cycles | 478 s | 423 s | 516 s |
| Loop: ten transistor cycles, about 230 ns of ring | 770 s | 739 s | 805 s |
| Model: every ngspice run, of which the noise part | 918 s, 344 s | 872 s, 333 s | 924 s, 339 s |

The whole run took 8.9 minutes more than the 40 minutes that CI is held to. Three changes since the run before cut the CPU of single runs: the TDC bench loads its outputs with a kit buffer's input capacitance in place of twelve load cells (a fifth of a ramp's time on an idle machine), the DCO bench drives its static words through kit inverters and runs its band points at 25 steps a period (41 to 42% of its CPU, with its figures within 0.35%), and the model bench finds its band in its own band sweep, reads its rail injections against one run with the same 20 ps steps and runs its impulse sensitivity at period/100 (from 1,479 to 911 s of ngspice CPU at typical). The fault that moves a row of the model added the model bench at three corners, and the model and loop benches now run more of their block runs side by side. With those runs and the TDC's samples together, the machine carried more ngspice processes than cores from minute 14 on, so the runs' CPU and wall times grew. The TDC's last two samples took over 10 minutes each, and the loop bench, which starts behind the TDC's 20 samples because signoff keeps the order of the rows, ran 22 minutes against 18 in the run before. On a 2-core machine the whole run would take about two and three quarter hours.

## Why the loop runs in two parts

0.5 µs of the whole transistor loop (about 620 kit devices) took 2,471 s of CPU in CI, and a run that settles from a phase error and through a 4-step reference step needs about 1 µs, so the whole loop would take about 80 minutes a corner. The settling run carries the TDC, the control-line buffers and the output buffer as transistors but draws no 1 GHz clock, so its time step grows between the divided edges. The ten transistor cycles run the whole loop for about 230 ns of ring time, of which the first 120 ns let the ring settle after its start.
