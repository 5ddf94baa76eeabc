# Simulation cost

Every bench runs single-threaded ngspice, one process for each corner, mismatch sample or block run, with the kit's PSP model compiled through OSDI. Each Newton iteration costs about 10 µs for every transistor on an idle core and about twice that with every core busy, so the cost of a run follows its transistor count and its time points.

## A sign-off run

The figures below come from one whole CI run (`.ci/run` in a fresh clone, `make test` and then `signoff run signoff/shevrin.toml`) on this 8-core machine, which took 33.4 minutes of wall time and ended SIGNOFF OPEN. signoff kept eight runs going at once. It started the DCO and TDC benches first, the model bench at minute 15 and the loop bench at minute 19, so the loop sets the end of the run.

A deck bench is one ngspice process, so its CPU time is close to its wall time. The model and loop benches run their block runs side by side, and their CPU minutes are the sums that their ngspice runs report.

| Bench | What runs | Wall minutes a corner | CPU minutes in all |
|---|---|---|---|
| `dco` | 4 range points, 64 band points and 4 settling runs | 8.1 to 8.4 | about 25 |
| `tdc` | 151-cycle ramp at 8 ps increments, at three corners | 5.4 to 6.2 | about 17 |
| `tdc`, mismatch | the same ramp in 20 samples at the slow corner | 4.6 to 6.8 a sample | about 105 |
| `model` | DCO range pick, band search and fine fit (13 points), and a 76-cycle TDC ramp, side by side, then the loop gain | 4.9 to 5.9 | 20 |
| `loop` | the model's block runs and a divider run side by side, then the settling run and the ten transistor cycles side by side | 12.5 to 13.9 | 70 |
| Total | | | about 237 |

| Loop run | Typical | Slow | Fast |
|---|---|---|---|
| DCO points (range, band search, fine fit) | 219 s | 192 s | 228 s |
| TDC ramp, 76 cycles | 142 s | 136 s | 157 s |
| Divider | 99 s | 96 s | 95 s |
| Settling run, 103 reference cycles | 423 s | 399 s | 449 s |
| Ten transistor cycles, about 140 ns of ring | 517 s | 491 s | 538 s |

The TDC's mismatch samples take almost half of the run's CPU. On a 2-core machine the whole run would take about two hours.

## Why the loop runs in two parts

0.5 µs of the whole transistor loop (about 620 kit devices) took 2,471 s of CPU in CI, and a run that settles from a phase error and through a 4-step reference step needs about 1 µs, so the whole loop would take about 80 minutes a corner. The settling run carries the TDC, the control-line buffers and the output buffer as transistors but draws no 1 GHz clock, so its time step grows between the divided edges. The ten transistor cycles run the whole loop for about 140 ns of ring time.
