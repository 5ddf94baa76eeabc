# Logic bench

The logic bench runs the RTL of `shevrin_ctrl` in Icarus under cocotb and closes its loops around the model's cycle-by-cycle plant (bias, DCO, divider and TDC), with the parameters fitted to the block runs at each corner (`tests/cases/plant_typical.json`, `plant_slow.json` and `plant_fast.json`). Every figure below comes from the RTL in Icarus with the plant from the model.

## How the plant is closed around the RTL

The reference clock runs at 100 MHz in the testbench top `tests/logic/shevrin_logic_tb.sv`. Just after each falling edge of `clk_ref`, the Python side reads every output of the RTL and hands them to `Plant.advance`, which runs the interval up to the next falling edge. The plant returns the TDC word sampled at the rising edge inside the interval and the times of the rising edges of `div_clk`. The top then drives `tdc_q` 300 ps after that rising edge, as the TDC flops deliver it, and gives `div_clk` real rising and falling edges at the plant's times.

`div_rst_n` is the one output on the rising edge. The plant needs the value that the flop will take half a cycle after the falling edge, so the top reads the flop's input (`div_run`) and hands that over.

Calibration of every N is tens of thousands of reference cycles, so the cases run as six Icarus processes, three at a time. Each process runs one calibration and the cases that follow from it.

## Running the bench

```
make logic
```

The same command is the sign-off bench `logic` (one run, no corners, since the RTL does not depend on a process corner). It writes its run folder (Icarus images, one log and one results file for each process) to `$SIGNOFF_DIR`, or to a new folder under `/tmp` when you run it by hand, and prints:

| Figure | Meaning |
|---|---|
| `failures` | failed checks of every case, plus failed checks of the reset test |
| `cases` | cases that ran to their end |
| `cal_fail_flagged` | 1 when the case whose calibration cannot succeed raised `cal_fail` |
| `reset_unknowns` | output bits unknown after reset, from the Icarus reset test `tests/reset_tb.sv` |

A failed check is counted in `failures` and printed with the case's name. The command exits non-zero only when a run cannot complete: a missing tool or file, a crash, or a process that ends without a result for each of its cases.

## Cases

| Case | Process | What it checks |
|---|---|---|
| `cold_start_typical`, `_slow`, `_fast` | one for each corner | Calibration from the AUTO write ends (`cal_done`) without `cal_fail` and the loop locks at N = 10 within 0.1%. Each stored band is counted with its neighbours on a copy of the plant, as the band search counts them, and must be the one nearest 128 within one count. A hop to every N from 5 to 10 must settle within 0.1% in 2 µs, lock within 20 µs and hold lock |
| `hop` | typical | 1.0 to 0.6 GHz and back, settled within 0.1% in 2 µs, locked again, and no loss of lock flagged |
| `loss_of_lock` | typical | A 3 ns reference phase jump while locked must be seen as loss of lock and re-acquired from the presets, without `cal_fail` |
| `drift_step` | typical | The temperature rises 20 °C over 100 µs while locked at N = 10. Drift tracking must step the band without dropping lock |
| `hop_after_drift` | typical | After that drift, 1.0 to 0.6 GHz and back, held to the same rules as `hop` |
| `temperature_jump` | fast | A 15 °C jump while locked at N = 10 (about 10% of f) must be seen as loss of lock and re-acquired without `cal_fail` |
| `band_residual` | typical plant with two bands moved | The band nearest 1.0 GHz is moved to half its own band step plus one count below target, and its faster neighbour two counts further away. The search must keep that band and the loop must lock at N = 10 |
| `cal_fail` | typical plant with its fast bands squeezed | The bands faster than band 16 are compressed so that the top fine word stays 1% below 1.0 GHz. Calibration must raise `cal_fail` and record N = 10, and only N = 10, in the failure mask |
| `registers` | typical | Every writable register and view item is written with four patterns (or one value an N for the tables) and read back, with the clamps of NDIV, TSEL and SAT, and a manual PRESET |

## Results

The last run of the bench on the RTL in this tree gave `failures = 0`, `cases = 11`, `cal_fail_flagged = 1` and `reset_unknowns = 0` (RTL in Icarus, plant from the model).

| Case | Result | Note |
|---|---|---|
| `cold_start_typical` | pass | `cal_done` after 72,064 cycles (721 µs) and lock 74 cycles later, the same counts as the Python copy of the logic on the same plant |
| `cold_start_slow` | pass | `cal_done` after 844 µs |
| `cold_start_fast` | pass | `cal_done` after 747 µs |
| `hop` | pass | within 0.1% 0.85 µs after the write down and 0.46 µs after the write up |
| `loss_of_lock` | pass | lost after 9 cycles, locked again 73 cycles later |
| `drift_step` | pass | band 5 to 6 over 20 °C, lock held |
| `hop_after_drift` | pass | down: within 0.1% after 0.52 µs, locked 6.51 µs after the write. Up: within 0.1% after 0.84 µs, locked 6.19 µs after the write |
| `temperature_jump` | pass | lost after 46 cycles, locked again 193 µs after the jump through a rerun of the band search |
| `band_residual` | pass | band 5 left 3.4% below 1.0 GHz |
| `cal_fail` | pass | failure mask holds N = 10 alone |
| `registers` | pass | 79 checks |

The slowest of the hops to every N in the cold start cases reaches 0.1% in 1.47 µs (fast corner, N = 8). Calibration of every N takes 721 to 844 µs at the three corners, so the specification's stretch row for cold start (200 µs) is missed by the logic's sequence itself. The counts of the second band neighbours add about 2,150 cycles for each N to it.

### Known misses

None of the cases fails. `temperature_jump` passes with little margin. A pull-in from 10% off slips cycles, so the re-acquisition runs to its time-out of 8,192 cycles before the band search reruns, and lock returns 193 µs after the jump against the case's 200 µs. The rerun skips the counts of the second band neighbours for that reason, since they would add about 21 µs.

In `hop_after_drift`, the preset of N = 6 after 20 °C moves two bands, and the second step now comes from the counts of the second neighbours. The frequency is within 0.1% after 0.52 µs, but `locked` rises only after 6.51 µs, within the case's 20 µs.

### Fault

The fault `drift_wrong_band` makes drift tracking step to the faster band when the integrator falls below its low threshold. On that RTL the bench gave `failures = 2`, both in `drift_step`, which was unlocked for 4,496 cycles and visited bands 4, 5 and 6 (RTL in Icarus, plant from the model). `hop_after_drift` passed on that RTL.

## Cost

The last run of the whole bench took 150 s of simulation CPU on the 8-core machine with other work running. A reference cycle costs 0.2 to 0.3 ms. The cold starts take most of it, since every process calibrates every N.
