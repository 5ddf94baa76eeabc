# Simulation cost

Every bench runs single-threaded ngspice, one process for each corner or mismatch sample, with the kit's PSP model compiled through OSDI. Each Newton iteration costs about 10 µs for every transistor, so the cost of a run follows its transistor count and its time points.

## Benches at the typical corner

Wall time of each bench's run at the typical corner in one `signoff run` on an 8-core machine, where no run waited for a core.

| Bench | What runs | Seconds |
|---|---|---|
| `dco` | 4 range points, 64 band points and 4 settling runs | 464 |
| `tdc` | 151-cycle ramp at 8 ps increments | 291 |
| `tdc`, one mismatch sample at the slow corner | same ramp | 267 |
| `model` | 13 DCO points and the TDC ramp, then the loop gain | 636 |
| `loop` | the block runs of `model`, then 0.69 µs of the whole transistor loop | about 3,100 (2,471 in ngspice for the loop itself) |

The whole CI run (`make test`, then `signoff run` with every bench at three corners and 20 mismatch samples) took 4,376 s of wall time on this machine, with the benches run in the order block benches first. The configuration now lists the loop first, since it is the longest chain.

## Why the loop run is short

A 450 ns probe of the whole transistor loop took 1,141 s: 32,434 time points and 98,511 Newton iterations for about 620 transistors. The plan's 2 µs run with a 4-step reference step would take about 2 hours of CPU a corner, so the loop runs for 0.5 µs after it closes, and the step waits for the settling run with fitted stand-ins that the specification allows.
