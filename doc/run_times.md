# Simulation cost

Every bench runs single-threaded ngspice, one process for each corner, mismatch sample or block run, with the kit's PSP model compiled through OSDI. Each Newton iteration costs about 10 µs for every transistor on an idle core and about twice that with every core busy, so the cost of a run follows its transistor count and its time points.

## A sign-off run

The figures below come from one whole CI run (`.ci/run` in a fresh clone with an empty home folder: `make test`, then `signoff run signoff/shevrin.toml`) on this 8-core machine, which took 42.2 minutes of wall time and ended SIGNOFF OPEN. `make test` took 1.2 minutes, the specification's rows 34.6 minutes and the faults 6.3 minutes. signoff kept eight runs going at once. It started the TDC and DCO benches first, the model bench at minute 12, the loop bench at minute 15 and the logic bench at minute 18, and the faults after every row.

A deck bench is one ngspice process, so its CPU time is close to its wall time, which is given for it. The model and loop benches run their block runs side by side, and their CPU minutes are the sums that their ngspice runs report.

| Bench | What runs | Wall minutes a corner | CPU minutes in all |
|---|---|---|---|
| `dco` | 4 range points, 64 band points and 4 settling runs | 6.5 to 6.7 | about 20 |
| `tdc` | 151-cycle ramp at 8 ps increments, one sample every 5 ns, at three corners | 4.3 to 5.0 | about 14 |
| `tdc`, mismatch | the same ramp in 20 samples at the slow corner | 3.6 to 6.4 a sample | about 86 |
| `model` | DCO presets and a 76-cycle TDC ramp, the plant's block runs, then the sequence runs beside the noise part's ISF, rail injections and `.noise` runs, then the jitter estimate | 13.7 to 14.9 | 54 |
| `loop` | the model's DCO presets and TDC ramp and a divider run side by side, then the settling run and the ten transistor cycles side by side | 17.6 to 18.9 | 72 |
| `logic` | eleven cases in Icarus around the model's plant, three at a time, and the reset test | 2.6 | 2.8 |
| faults | the DCO bench at three corners with a bank bit drawn too small, and the logic bench with drift tracking stepping the wrong way | 6.3 (wall, in all) | about 23 |
| Total | | | about 270 |

| Run | Typical | Slow | Fast |
|---|---|---|---|
| Loop: DCO points (range, band search, fine fit) | 219 s | 188 s | 223 s |
| Loop: TDC ramp, 76 cycles | 147 s | 139 s | 157 s |
| Loop: divider | 97 s | 93 s | 97 s |
| Loop: settling run, 103 reference cycles | 366 s | 333 s | 389 s |
| Loop: ten transistor cycles, about 230 ns of ring | 613 s | 582 s | 652 s |
| Model: every ngspice run, of which the noise part | 1,100 s, 555 s | 1,061 s, 557 s | 1,102 s, 529 s |

The whole run took 2.2 minutes more than the 40 minutes that CI is held to on this machine. The TDC's mismatch samples are a third of its CPU, and sampling the ramp every 5 ns instead of every 10 ns saved only about a fifth of their time, because the cost follows the edges of the ramp more than the time between them. The faults start only after every row is judged, so the DCO fault's three DCO runs add their own wall time at the end. On a 2-core machine the whole run would take about two and a quarter hours.

## Why the loop runs in two parts

0.5 µs of the whole transistor loop (about 620 kit devices) took 2,471 s of CPU in CI, and a run that settles from a phase error and through a 4-step reference step needs about 1 µs, so the whole loop would take about 80 minutes a corner. The settling run carries the TDC, the control-line buffers and the output buffer as transistors but draws no 1 GHz clock, so its time step grows between the divided edges. The ten transistor cycles run the whole loop for about 230 ns of ring time, of which the first 120 ns let the ring settle after its start.
