# Crossings of the specification's ranges

The sign-off corners tie each process corner to its own passives, supply and temperature: typical (tt, 1.2 V, 25 °C), slow (ss, wcs passives, 1.14 V, 125 °C) and fast (ff, bcs passives, 1.26 V, -40 °C). The specification's ranges also allow the crossings below, and every block's shortest bench runs once at each of them, outside CI. The DCO follows the constant-gm current, which rises with temperature and falls as the resistor grows, so the crossings that pair a hot die with low resistance or a cold die with high resistance set the ends of its range.

| Crossing | Transistors | Res, cap and hbt | Supply | Temperature | What it stresses |
|---|---|---|---|---|---|
| `slow_cold` | ss | wcs | 1.14 V | -40 °C | slowest ring (dco_high), TDC step, output edges |
| `fast_hot` | ff | bcs | 1.14 V | 125 °C | fastest ring (dco_low, also missed at 1.26 V and 125 °C, by more), divider speed |
| `ss_bcs_hot` | ss | bcs | 1.14 V | 125 °C | slow logic against a high bias current |
| `ff_wcs_cold` | ff | wcs | 1.26 V | -40 °C | fast logic against a low bias current |

## Running the crossings

Run `make crossings`. It runs the jobs below at every crossing, two at a time with one ngspice process each, and writes the results table to `build/crossings/crossings.md`, with each job's folder, deck and log beside it. The DCO job also runs at the three sign-off corners, so that the temperature coefficient can be compared. Use `python3 -m shevrin.crossings --only slow_cold` to run one crossing, and `--table` to rebuild the table from runs already made.

| Block | Run | Figures |
|---|---|---|
| DCO | The loop's DCO points (56 ns each, the first 40 ns skipped) with the bias, the divider's input and the output buffer as loads. Band 16 at fine word 256 in each range, and the range nearest 600 MHz is kept. In that range band 31 at fine word 0, bands 0 and 1 at fine words 0 and 511, and band 16 at fine word 256 again 20 °C inside the temperature range. Band 0 at fine word 511 in range 3. | `f_low_ghz`, `f_high_ghz`, `overlap_pct` (bands 0 and 1 only), `f_max_ghz` (range 3), `tc_pct_per_c` |
| TDC | The TDC bench's deck with its ramp cut to 76 cycles at twice the increment, as the loop's block runs used it when these runs were made (the tool now runs the loop's TDC passes at the bench's time step) | `step_ps` |
| Divider | The divider's design bench (N = 5 to 10, three releases each), clocked at 1.2 times that crossing's `f_max_ghz` | worst count error and duty |
| Bias | The bias design bench | `ibias_ua`, settling after `en` |
| Output buffer | The output buffer's design bench at 1 GHz into 200 fF | 20 to 80% edges, duty, power |

The TDC deck is run as signoff runs it, with the corner's models, `.temp` and `vdd`, the leaf cells and the kit's standard cells included after the title line. The DCO points get the same includes through the variables that signoff sets for a command bench (`SIGNOFF_HEADER`, `SIGNOFF_NETLIST` and `SIGNOFF_VDD`). The temperature coefficient is the change of band 16's frequency over the 20 °C step on a log scale, in percent a degree.

Note that the DCO job reads the overlap of bands 0 and 1 alone, and the full band sweep of the DCO bench was not run at the crossings. The divider's deck gets a 1 TΩ shunt on every node (`rshunt`), because at ss and -40 °C its dynamic nodes leak so little that the operating point ends in NaN without it.

## Results

Every figure below comes from the crossing runs on the transistor schematics, with junction areas and estimated wire loads. The row name is the corner or crossing of the run.

### DCO

| Run | Range | Band 16 (GHz) | f_low (GHz) | f_high (GHz) | Overlap of bands 0 and 1 (%) | Range 3 top (GHz) | Verdict |
|---|---|---|---|---|---|---|---|
| typical | 2 | 0.645 | 0.401 | 1.371 | 34.1 | 1.553 | met |
| slow | 2 | 0.626 | 0.410 | 1.210 | 28.3 | 1.305 | met |
| fast | 1 | 0.580 | 0.331 | 1.479 | 46.8 | 1.932 | met |
| `slow_cold` | 3 | 0.256 | 0.149 | 0.621 | 55.4 | 0.621 | dco_high missed |
| `fast_hot` | 0 | 1.017 | 0.668 | 1.905 | 30.0 | 2.279 | dco_low missed |
| `ss_bcs_hot` | 0 | 0.607 | 0.394 | 1.164 | 40.3 | 1.464 | met |
| `ff_wcs_cold` | 3 | 0.606 | 0.355 | 1.510 | 29.4 | 1.510 | met |

The rows are dco_low (0.5 GHz or less), dco_high (1.0 GHz or more) and dco_overlap (10% or more). At `ff_wcs_cold` the rows are met, but only in range 3, so no range is left above it.

### Temperature coefficient of the DCO

| Run | Band 16 (GHz) | Second point | Band 16 there (GHz) | Coefficient (%/°C) |
|---|---|---|---|---|
| typical | 0.645 | 45 °C | 0.720 | 0.56 |
| slow | 0.626 | 105 °C | 0.580 | 0.38 |
| fast | 0.580 | -20 °C | 0.674 | 0.75 |
| `slow_cold` | 0.256 | -20 °C | 0.312 | 0.99 |
| `fast_hot` | 1.017 | 105 °C | 0.930 | 0.45 |
| `ss_bcs_hot` | 0.607 | 105 °C | 0.568 | 0.33 |
| `ff_wcs_cold` | 0.606 | -20 °C | 0.693 | 0.67 |

The coefficient is positive everywhere, so the ring speeds up as it warms, and it is largest when cold. At 0.33 to 0.99 %/°C a warming of 8 to 28 °C moves the ring by the fine word's whole span (7.4% at the slow corner, 9.4% at typical), so drift tracking by band steps (design review, R13) stays necessary at every corner.

### TDC, bias, output buffer and divider

| Crossing | TDC step (ps) | Bias current (µA) | Bias settling after `en` (ns) | Output rise, fall (ps) | Output duty (%) | Divider clock (GHz) | Divider count error (cycles) | Divider duty (%) |
|---|---|---|---|---|---|---|---|---|
| `slow_cold` | 78.5 | 12.6 | 110 | 61.5, 65.2 | 49.8 | 0.745 | 0.007 | 48.9 to 49.7 |
| `fast_hot` | 55.3 | 33.1 | 110 | 40.8, 45.5 | 50.0 | 2.735 | 0.004 | 48.6 to 50.4 |
| `ss_bcs_hot` | 85.9 | 29.4 | 106 | 59.8, 63.8 | 49.7 | 1.757 | 0.003 | 47.9 to 50.8 |
| `ff_wcs_cold` | 42.2 | 13.9 | 91 | 35.5, 37.8 | 50.1 | 1.812 | 0.001 | 49.0 to 49.8 |

The TDC meets tdc_step (100 ps or less) at every crossing, and a late divided clock gives a negative code. The bias settles within its 1 µs budget, also when the supply ramps with `en` high (at most 499 ns). The output buffer's edges stay within the 80 ps budget. The divider counts every N and holds its duty within 40 to 60% at 1.2 times each crossing's fastest DCO point. At `slow_cold` that point is only 0.621 GHz, so the divider was also run there at the slow corner's 2.1 GHz. It counts every N, but its duty reaches 67.9% (N = 5), as it does at the slow corner.

### Drawn TDC

Since the TDC was drawn, its schematic carries no wire loads, so the TDC job of `make crossings` runs a schematic that is lighter than the block. The TDC bench was run once on the extracted layout at the two crossings that the sign-off corners reach with a changed temperature and supply (`signoff sim signoff/tdc.toml tdc --corner slow --at temp=-40`, and `--corner fast --at temp=125 --at vdd=1.14`). The other two crossings pair a process corner with the other passives' corner, which `signoff sim` cannot set, and were not run on the layout.

| Crossing | Step (ps) | DNL (LSB) | Late code | q valid after `ref` (ps) | Run |
|---|---|---|---|---|---|
| `slow_cold` | 62.6 | 0.15 | -6.5 | 313 | TDC bench, extracted layout |
| `fast_hot` | 42.2 | 0.14 | -6.5 | 197 | TDC bench, extracted layout |

The drawn TDC meets tdc_step at both crossings, and a late divided clock still gives a negative code.

## Misses and proposed mends

### DCO range at `slow_cold` and `fast_hot`

At `slow_cold` the ring reaches only 0.621 GHz in its fastest range, band and fine word, against dco_high's 1.0 GHz. At `fast_hot` its slowest point in range 0 is 0.668 GHz, against dco_low's 0.5 GHz. At ff, 1.26 V and 125 °C, also inside the specification's ranges, dco_low is missed as well, and by more than at 1.14 V (band 31 at fine word 0 in the range that the range pick keeps, DCO schematic, a run outside `make crossings`), so the miss is not confined to low supply. The bias current is 12.6 µA at `slow_cold` and 33.1 µA at `fast_hot`, 2.6 times apart. The ring's frequency for a given current also differs by about three times between the two. If the frequency followed the current, the ranges would have to span about 8 to 1 to put band 16 near 600 MHz at both crossings, while they span 2 to 1. The two cases are kept as rows of this page and must be listed as open items.

The proposed mend has two parts.

1. Replace the bias resistor `Xr` in `analog/bias.sp`, an rppd of w = 1 µm and l = 46 µm, by an rsil of w = 0.5 µm and l = 854 µm (about the same 12 kΩ). The rsil resistor has a temperature coefficient of +3,100 ppm/K against +170 ppm/K for rppd, which offsets the mobility's fall with temperature in the constant-gm current. It costs area (about 430 µm² of resistor before spacing).
2. Widen the coarse range to eight settings with a third `crange` bit, spaced by about 1.31 from 0.45 to 3 times today's range 0, and stop the range pick at the first range whose count passes the target, so that the divider never runs the fastest ranges at a fast corner. The span is an estimate from the runs below, scaled by the slope of frequency against range that each crossing shows.

The first part was run on a copy of the cells with only `Xr` changed (transistors, schematic, DCO points at band 16 and fine word 256).

| Run | Band 16 today (MHz) | Band 16 in ranges 0 to 3 with rsil (MHz) | Coefficient today and with rsil (%/°C) |
|---|---|---|---|
| typical | 645 (range 2) | 438, 549, 674, 809 | 0.56, 0.23 (range 2) |
| `slow_cold` | 256 (range 3) | 146, 209, 285, 373 | 0.99, 0.26 (range 3) |
| `fast_hot` | 1,017 (range 0) | 893, 1,038, 1,170, 1,275 | 0.45, 0.38 (range 0) |

The rsil resistor cuts the coefficient to less than half at typical and at `slow_cold`, and by a sixth at `fast_hot`. Band 16 moves toward 600 MHz at both crossings (373 MHz in range 3 at `slow_cold`, 893 MHz in range 0 at `fast_hot`), but stays far from it, so the resistor does not close the range by itself. The second part was not run. It changes the DCO's ports and the logic's range pick, so it needs the same review as any change of the architecture before it is built.

### Divider at `slow_cold`

Without the shunt, the divider's design bench at ss and -40 °C stops at the operating point with every node at NaN, at any clock and with either passive corner. At ss and -20 °C, and at tt and -40 °C, it converges. A 1 TΩ shunt on every node lets it converge, so the mend is in the bench: `benches/div.sp` should carry `rshunt=1e12` in its options, as the crossings' copy does.

### Divider duty at 2.1 GHz at `slow_cold`

The duty of 67.9% at 2.1 GHz matches the divider's known miss at the slow corner, where the tap path (a falling TSPC output, the select gate and the retiming flop's setup) is about one clock too slow. The mend proposed there, decoding the tap one state earlier, covers `slow_cold` too. Once the DCO reaches 1.0 GHz at `slow_cold`, the divider must be run there again at 1.2 times the new fastest point.
