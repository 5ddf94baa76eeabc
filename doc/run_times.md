# Simulation cost

Every bench runs single-threaded ngspice, one process for each corner, mismatch sample or block run, with the kit's PSP model compiled through OSDI. Each Newton iteration costs about 10 µs for every transistor on an idle core and about twice that with every core busy, so the cost of a run follows its transistor count and its time points.

## A sign-off run

The figures below come from one whole CI run (`.ci/run` in a fresh clone, `make test` and then `signoff run signoff/shevrin.toml`) on this 8-core machine, which took 37 minutes of wall time. signoff keeps eight runs going at once. Wall times are from each run's start to its last file, and the loop bench ran last, from minute 19.

| Bench | What runs | Wall minutes a corner |
|---|---|---|
| `dco` | 4 range points, 64 band points and 4 settling runs | 7.5 |
| `tdc` | 151-cycle ramp at 8 ps increments, at three corners and in 20 mismatch samples at the slow corner | 4.3 to 7.8 |
| `model` | DCO range pick, band search and fine fit (13 points), and a 76-cycle TDC ramp, side by side, then the loop gain | 5.5 to 6.9 |
| `loop` | the model's block runs and a divider run side by side, then the settling run and the ten transistor cycles side by side | 15.4 to 17.0 |

## Why the loop runs in two parts

0.5 µs of the whole transistor loop (about 620 kit devices) took 2,471 s of CPU in CI, and a run that settles from a phase error and through a 4-step reference step needs about 1 µs, so the whole loop would take about 80 minutes a corner. The settling run carries the TDC, the control-line buffers and the output buffer as transistors but draws no 1 GHz clock, so its time step grows between the divided edges. The ten transistor cycles run the whole loop for about 140 ns of ring time.
