# Shevrin datasheet

Shevrin multiplies a 100 MHz reference by N = 5 to 10 and delivers 0.5 to 1.0 GHz to one tile's 200 fF clock input. It runs from 1.2 V ±5% between -40 and 125 °C on IHP SG13G2. Every figure on this page names the run that made it: the model, or a transistor schematic simulated with junction areas and estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout.

## Loop

The divided clock runs down a line of 24 inverters, and on every rising edge of the reference twelve TSPC flops sample every second inverter's output. The logic un-inverts the taps that arrive inverted, counts ones, and forms the code as the count minus 6.5 in half steps, so the loop locks on the edge between six and seven taps and has no dead zone. A count of 0 or 12 gives the saturated code ±S to the proportional path, while the integrator takes the largest unsaturated code (-11 or +9 half steps), so a saturated pull-in does not wind it up. A positive code means that the divided clock is early, so the DCO is fast and the filter lowers the fine word.

The logic captures the TDC word on the falling edge of the reference, half a cycle after the sample. The filter multiplies the code by the normalisation gain g, adds a proportional term kp·g·code to an integrator that accumulates kp·g·code/2^kshift, and drives the fine word on the next falling edge, 1.5 reference cycles after the sample. With r the fine LSB as a share of f, Tref = 10 ns and Δt the TDC step, the loop gain per cycle is a = g·r·Tref/Δt, and g is chosen so that a·kp = 0.09 with kp = 1.4375 and kshift = 7. That gives 1.94 MHz of bandwidth, 0.57 dB of peaking and 75° of phase margin (model).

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

## Blocks

| Block | Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| Lock error, last 30 cycles (lock_typical, lock_corners) | 0.58 steps | 0.83 steps | 0.99 steps | settling run |
| Lock error, 30 cycles before the step | 0.86 steps | 0.42 steps | 0.30 steps | settling run |
| First divided edge from lock | -8.0 steps | -8.8 steps | -7.2 steps | settling run |
| Cycles from the step until within 1.5 steps | 11 | 12 | 14 | settling run |
| First sample from lock | 0.68 steps | 0.27 steps | 0.74 steps | ten transistor cycles |
| Divided periods that are not 10 clocks (lock_count) | 0 | 0 | 0 | ten transistor cycles |
| Corrections of the wrong sign (lock_sign) | 0 | 0 | 0 | ten transistor cycles |
| Reference spur (ref_spur) | -49.5 dBc | -40.0 dBc | -44.1 dBc | ten transistor cycles |
| Power of the analog blocks and control-line buffers (power_analog) | 1.77 mW | 1.63 mW | 1.93 mW | ten transistor cycles |
| Tile clock duty (out_duty, stretch) | 61.5% | 57.6% | 71.4% | ten transistor cycles |

Both runs are transistor schematics with junction areas and estimated wire loads, from one sign-off run at each corner. The response to the step did not overshoot at any corner. A correction is the fine word less the integrator it started from, and its sign is judged on every update whose phase error is one step or more. The tile clock's duty misses the stretch row at every corner, because the clock comes from ring stage one through a single squaring inverter. The model's runs from the same states (model_overshoot, model_settling and model_transistor) are not built yet.

![Phase error of the settling run](loop_lock.png)

## Calibration and sequences

The sequencer and calibrations are not built yet. Until they are, the register port sets the enables, the presets and the status outputs, and the loop bench finds its presets from its own block runs with the same search that the logic will carry. The logic must follow these rules.

| Sequence | Rule |
|---|---|
| Start-up | Enable the bias with `settle` high, wait 2 µs, enable the DCO with the divider held, pick the range and run the band search for every N from 5 to 10. `settle` then falls, and after five filter time constants lock-and-store and gain normalisation run in the operating state. |
| Range | With band 16 and fine word 256, count at N = 6 in each range from the lowest current up, and keep the range whose count is nearest 128 (band 16 nearest 600 MHz). |
| Band search | Fine word 256. Binary search over the band code (a higher code is slower), waiting 8 cycles for each trial and counting `div_clk` over 128 reference cycles. Count both neighbours of the result and keep the band nearest 128. |
| Lock and store | Close the loop with g = 1 and store the integrator once locked. With no lock within 8,192 cycles, try the adjacent band once, then set `cal_fail`. |
| Gain normalisation | Freeze the integrator, switch the proportional path off, add K = 4 LSB and count cycles while the code runs from one saturation to the other, then repeat with -K. Average eight passes with staggered starts and set g so that g·a equals the design value. No crossing within 1,024 cycles sets `cal_fail`. |
| Drift | Before the fine word reaches either end, step one band and shift the integrator by that band's measured step in the same update. The band search never follows drift. |
| Hop | Store the integrator under the old N. Correct the new N's stored integrator by the old N's relative drift since calibration, preset band, integrator and g, write `n_sel`, and hold `div_rst_n` low for one cycle. The divider synchronises the release to its own clock. |
| Lock detect | Locked after 64 consecutive cycles with the code within ±1 step. Loss of lock after 8 saturated cycles in a row, or the fine word at either end for 16 cycles. Both rules are blanked for 256 cycles after an N write, and the saturation rule after a preset until first lock or 4,096 cycles. |

Drift matters because the ring follows the constant-gm current. At band 16 and fine word 256 the DCO runs at 640.0 MHz at 25 °C and 689.5 MHz at 38 °C (transistors, schematic, typical process), 7.7% faster, which is more than a centred fine word can absorb.
