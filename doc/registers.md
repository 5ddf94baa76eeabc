# Loop control logic

The loop control logic (`shevrin_ctrl`) decodes the TDC, runs the proportional-integral filter, and carries the start-up sequencer with its calibrations, lock detect, hops and drift tracking. Every register uses the falling edge of `clk_ref`. The exceptions are the flop that releases `div_rst_n` on the rising edge, the frequency counter, which counts on `div_clk`, and the latches that hold the tables (see Register map).

You reach the logic through sixteen 16-bit registers on a 4-bit address. A write is presented on `reg_addr` and `reg_wdata` with `reg_we` asserted and takes effect on the next falling edge. A read returns the addressed register on `reg_rdata` after the next falling edge. Bits not listed read as zero.

## Reset and modes

`rst_n` resets the logic asynchronously. Its release passes two falling-edge flops, so the first falling edge that updates the logic is the third one after `rst_n` rises. After reset the logic is in manual mode with every enable and status output low, band 16, fine word 256 and N = 10.

To start the PLL, write CTRL with bit 8 (AUTO) set. The sequencer then owns `bias_en`, `dco_en`, `settle`, `div_rst_n`, the loop and the presets, runs the calibration of every N, and locks at the N in NDIV. A write of CTRL with AUTO clear stops the sequencer and returns those lines to CTRL bits 4:0. A new calibration needs such a write followed by one with AUTO set.

## Start-up and calibration

The sequencer runs the phases below in order. The cycle counts come from the model's cold start, the Python copy closed around the plant fitted at the typical corner. From the AUTO write to `locked` it took 129,658 reference cycles (1.30 ms), and 141,343 and 132,194 cycles on the plants fitted at the slow and fast corners.

| Phase | What the logic does | Reference cycles |
|---|---|---|
| Bias | `bias_en` and `settle` high | 200 |
| Range | `dco_en` high, divider released. For each range from `crange` 0 (lowest current) to 3, count band 16 at fine word 256 and N = 6, and keep the range whose count is nearest 128 (the lower range on a tie). | 574 |
| Band search | For each N from 5 to 10 at fine word 256, binary search over the band (a count above 128 means the band is too fast, so the search moves to higher codes). Then count the result and both neighbours, and store the band nearest 128. | about 1,146 for each N |
| Settle | `settle` falls, then the logic waits WAIT + 1 cycles for the bias filter, about ten of its time constants of 1.7 to 2.2 µs | 2,049 |
| Band steps | Once for every N, long counts at N = 5 of every band of the bank at fine words 0 and 511. The step between each pair of neighbours is stored in fine LSB. | about 3,150 for each band, 101,000 in all |
| Lock and store | For each N, close the loop at the stored band with g = 1 and store the integrator and band once locked | 64 cycles after pull-in, at most 2 × 8,192 |
| Gain | For each N, time the fine-word ramps and store g | about 1,980 for each N |
| Operation | Preset the target N and run the loop (`cal_done` high) | |

Calibration runs after `settle` has fallen, because `settle` moves the oscillator and changes its fine gain. The search and the neighbour counts keep their own band word, so a write of BAND while they run moves the live band for that count alone.

### Frequency count

The sequencer sets the band and fine word, and the counter waits 8 cycles before it opens a window of 128 cycles (1,024 for the band steps). The window passes two `div_clk` flops, a 13-bit counter (saturating at 8,191) counts the rising edges of `div_clk` while the synchronised window is high, and the synchronised window returns through two falling-edge flops as the done flag. The count is read once that flag has fallen. A divided clock that never opened the window reads zero, and so does one that stops inside it (after 63 cycles). A 128-cycle count takes about 143 cycles in all. At the target a count is 128 for the short window and 1,024 for the long one.

### Band steps

The band steps are shared by every N, because a step in fine LSB depends on the band and not on N. Step k (0 to 30) is the change of the fine word between band k and the slower band k + 1. The walk covers the whole bank from band 0 to band 31. Drift tracking must reach 40% of f past the bands of N = 10 and N = 5 for 40 °C of drift at 1 %/°C, and a bank of 0.37 to 1.39 GHz ends within that reach on both sides. Every count is taken at N = 5, where the fastest band still counts well below the counter's top.

For each band b of the walk the logic sets the band and fine word 0, waits 512 cycles so that the slow part of the fine step has landed, and counts over 1,024 cycles. It does the same at fine word 511. With the sum M(b) = c(b, 0) + c(b, 511) and the span s(b) = c(b, 511) - c(b, 0), the step from band b - 1 to band b is

step(b - 1) = round(511 (M(b - 1) - M(b)) / (s(b - 1) + s(b))),

which uses the mean span of the two bands. Each step is formed from the band's second count one bit a cycle in the 34 cycles that follow it, so only three counts are held (the first count of the band and the sum and span of the band before). The division runs on the shared divider's step operation, (1022 d + s) / 2 s with d = M(b - 1) - M(b) and s = s(b - 1) + s(b), and the step is written 49 cycles after the second count, while the next band waits. Every band after the first takes those 34 cycles, whatever its step turns out to be.

| Case | Stored step |
|---|---|
| A span outside 1 to 511 counts, in either band | 0 |
| d of 0 or less | 0 |
| d of s or more | 511 |
| Otherwise | the rounded quotient, at most 511 |

Below a full step d is smaller than s, which is at most 1,022 counts, so the numerator stays within 20 bits. At N = 5 a span stays below 512 counts for every band below 1.6 GHz at the fast corner's fine LSB. The start of a calibration clears every step, so a step reads 0 until the walk has measured it. Drift tracking and the presets never step across a band pair whose step is 0. On the plants fitted at the three corners the stored steps lie within 4% of the plant's static steps (model cold start).

### Lock and store

The preset holds the divider for one reference cycle, and the filter holds for the next three updates, whose codes were sampled before the first divided edge after the release. The loop is locked after 64 consecutive codes of ±1 half step. The logic then stores the integrator and the band under that N. With no lock within 8,192 cycles it moves one band in the direction the integrator points to (faster if the integrator is at or above 256.0) and tries once more. A second time-out sets `cal_fail` and the N's bit in the failure mask, and the sequencer goes on with the next N without its gain.

### Gain normalisation

The integrator is frozen and the proportional path is off, so the fine word is the rounded integrator plus an offset. An offset of -4 LSB first drives the code to the low end (count 0). Each of eight passes then holds an offset of 1 LSB in the same direction for one cycle more than the pass before (one to eight cycles), so that the ramps start at staggered phases, and applies +K = +16 LSB. T₊ is the number of cycles from the first code that has left the low end to the first code at the high end (count 12). The falling ramp is timed the same way with -16 LSB, giving T₋. Each ramp adds 2^18/T to a sum R, and the offset runs on while the divider works. From the eleven TDC steps between the ends, a = 11 (1/T₊ + 1/T₋) / (2 K) averaged over the passes, and

g = round(562,250,264 / (R kp)),

clamped to 1 to 255, sets g a kp to 0.09. A ramp of 16 LSB ends within about 0.4 µs, short against the bias filter's time constant of about 2 µs. Part of a fine step reaches the ring through the filtered mirror gate over that time constant, which the loop does not see at its bandwidth, and a slower ramp of 4 LSB would count it and set g up to 24% low (model, fast corner). A ramp that does not reach its end within 1,024 cycles sets `cal_fail` and the N's failure bit, and that N keeps its previous g.

## Operation

### Presets

A preset loads the band, integrator and g of the target N, corrected by the drift record D (in whole LSB). The corrected integrator is E = stored integrator + C + D, where C is the N's own correction (zero after calibration, see below). While E is at or above 447.0, the preset takes the next faster band and subtracts the step to it. While E is below 64.0, it takes the next slower band and adds the step to it. These are the thresholds of drift tracking, so a preset never lands where tracking would step at once. Each band uses its own step from the band step table, so a preset across several bands carries no error from a reused step. The stepping stops at a step of 0, which includes band 0 and band 31. The result clamps to 0 to 511.0. As in lock and store, the divider is held for one cycle and the filter for three updates. Both loss-of-lock rules are blanked for 256 cycles and `locked` falls.

The preset is formed through one adder, one term a cycle. The first cycle adds C to the stored integrator, the second adds D, and each band step takes one more cycle, so a preset that moves k bands loads the loop k + 3 cycles after it starts (the longest walk seen in the model was 7 bands). A write of NDIV or PRESET during those cycles starts the preset again for the new target.

### Lock detect and loss of lock

`locked` rises after 64 consecutive codes of ±1 half step. After the blanking, lock is lost after 8 consecutive saturated codes (count 0 or 12) or 16 consecutive cycles with the integrator at an end (below 1.0 or at 510.0 and above). The end rule looks at the integrator and not at the fine word, because the proportional kick moves the fine word off its end on every code of the other sign. When lock is lost while `locked` is high, the logic records the live drift in D. It then re-acquires:

- After the saturation rule it re-acquires from the preset of the target N.
- After the end rule it opens the loop, runs the band search and band steps for the target N, and locks and stores it (a rerun).

While the loop re-acquires, a pull-in saturates the code for thousands of cycles, so only the end rule and a time-out of 8,192 cycles judge it. A pull-in from far off frequency slips cycles, and the code then spends about as long at each saturated end. The integrator does not reach an end in that case, so the first time-out of a re-acquisition starts a rerun. A time-out, or the integrator at an end, after a rerun sets `cal_fail` and the N's failure bit, and the logic stops judging loss of lock until the next write of NDIV or PRESET. The status bit LOST stays high once lock has been lost.

A rerun keeps D, because the other N's tables still hold their calibration. It also keeps the band steps, which were measured for every band that tracking can reach, and goes from the band search straight to lock and store. It stores the fresh band and integrator for the target N and sets that N's correction C to -D, so that the N's next preset gives the fresh integrator and a hop from it carries D on. A drift that the loop did not follow (a jump) is learnt by the rerun N alone. A hop to another N after such a jump can lose lock and rerun that N as well. The corrections are cleared when calibration starts and cannot be read.

After a jump of 15 °C at the fast corner (about 10% of f), lock is lost and found again 142 µs after the jump, through the time-out and a rerun (logic bench, RTL in Icarus).

### Hop

A write of NDIV in operation is a hop. If the loop is locked, the logic records the old N's drift since calibration in D. That drift is the old D plus the integrator's change since the preset, not counting the shifts of drift steps, in whole LSB and saturated at -2,048 and 2,047 LSB. Because the fine LSB is a fixed share of f, that drift carries over to the new N as the same number of LSB. The preset of the new N starts on the next cycle, and it drives `n_sel` and holds the divider for one cycle when it loads the loop. A write of PRESET in operation presets the target N again without changing D.

The drift is the integrator less an anchor, which is set when a preset loads the loop and moves by the step of each drift step. The anchor moves on the same edge as the integrator's jump or shift, so the drift read in any cycle counts both or neither. The record is taken through the preset's adder, and the anchor's move takes that adder for one cycle, so a hop written in that cycle records D one cycle later, before the preset adds it.

### Drift tracking

While locked and outside a blanking, an integrator at or above 447.0 moves the loop from band b one band faster and subtracts step b - 1 in the same update, and an integrator below 64.0 moves it one band slower and adds step b. A return to the band before therefore takes back exactly the step it added, and a step of 0 holds the loop in its band. The band and fine word change on the same falling edge, and both loss-of-lock rules are blanked for 256 cycles. The thresholds come from the model's cold starts on the plants fitted at the three corners. The margin of 64 LSB holds the proportional kick of any unsaturated code at the largest g they gave (28 LSB at g = 3.6, slow corner). The 383 LSB between the thresholds hold the largest band step they gave (326 LSB at N = 10, slow corner), so a step never lands past the other threshold. The band search never follows drift.

## Register map

| Address | Name | Bits | Reset | Use |
|---|---|---|---|---|
| 0x0 | CTRL | 0 `bias_en`, 1 `dco_en`, 2 `settle`, 3 `div_run`, 4 `loop_run`, 5 LOCKED, 6 CAL_DONE, 7 CAL_FAIL, 8 AUTO | 0x0000 | Bits 4:0 drive the lines in manual mode. `div_run` releases the divider through `div_rst_n` on the next rising edge of `clk_ref`, and `loop_run` lets the filter update. Bits 7:5 read the status outputs and ignore writes. Setting AUTO starts the sequencer. |
| 0x1 | NDIV | 3:0 | 10 | Target N. A write outside 5 to 10 is clamped to the nearer end. In manual mode it drives `n_sel` at once, and in operation it is a hop. |
| 0x2 | RANGE | 1:0 | 0 | Coarse current range on `crange`. The range pick overwrites it. |
| 0x3 | BAND | 4:0 | 16 | Live band word on `band`. |
| 0x4 | TSEL | 3:0 | 5 | N of the table entry that TBAND, TINTEG and TGAIN address, clamped to 5 to 10. |
| 0x5 | TBAND | 4:0 | 16 | Stored band of the selected N. |
| 0x6 | TINTEG | 9:0 | 512 | Stored integrator of the selected N, in half LSB (bits 18:9 of the integrator). |
| 0x7 | TSTEP | 8:0 | 0 | Band step. A write with bit 15 clear selects step k (bits 4:0, 0 to 30). A write with bit 15 set writes bits 8:0 to the selected step. A read returns the selected step in fine LSB. |
| 0x8 | TGAIN | 7:0 | 64 | Stored g of the selected N. |
| 0x9 | KP | 7:0 `kp`, 11:8 `kshift` | 0x0717 | Proportional gain and integrator shift. |
| 0xA | SAT | 5:0 | 32 | Saturation code S, in steps, for the proportional path. A write above 56 stores 56. |
| 0xB | PRESET | | | In manual mode a write loads the band, integrator and g stored for the selected N (TSEL). In operation it presets the target N. A read returns the live g. |
| 0xC | VIEW | 15:0 | item 0 | A write with bit 15 clear selects an item (bits 3:0). A write with bit 15 set writes bits 14:0 to the selected item if it is writable. A read returns the selected item. |
| 0xD | CODE | 15:0 | 0 | Last TDC code in half steps, sign-extended (read only). |
| 0xE | INTEG | 8:0 | 256 | Integer part of the live integrator (read only). |
| 0xF | IFRAC | 9:0 | 0 | Fraction of the live integrator (read only). |

INTEG and IFRAC are read in two accesses. Clear `loop_run` first if you need a consistent pair in manual mode.

The tables have one read port, which the sequence shares with the read-back. TBAND, TINTEG and TGAIN read the selected N in manual mode and in operation, the target N during a preset, and the N under calibration while the sequencer calibrates or reruns. TSTEP reads the selected step in manual mode and during calibration. During a preset and in operation it reads the step that drift tracking looks at (step b - 1 with the integrator at 256.0 or above, else step b). A table write from the register port in a cycle in which calibration writes the tables is lost.

The tables of each N and the band steps are held in latches (sg13g2_dlhrq_1), which take about half the area of a flop. A write is registered on its falling edge, and the written entry's latches are open for the half cycle that follows and close on the rising edge of `clk_ref`. An entry therefore changes on the same edge as a register would, and every read on a later falling edge sees the new value. The bits that reset to 1 are stored inverted, because the kit's latch has only a clear.

### View items

| Item | Name | Bits | Reset | Use |
|---|---|---|---|---|
| 0 | FINE | 8:0 | 256 | Live fine word (read only). |
| 1 | STATUS | 4:0 state, 5 LOCKED, 6 CAL_DONE, 7 CAL_FAIL, 8 LOST, 14:9 failure mask | 0 | Sequencer state (below) and status. Mask bit k is set when N = 5 + k failed (read only). |
| 2 | WAIT | 14:0 | 2,048 | Cycles to wait after `settle` falls, less one. |
| 5 | DRIFT | 15:0 | 0 | Drift record D in whole LSB, signed (read only). |
| 6 | LIVE | 15:0 | 0 | Live drift of the current N in whole LSB, signed (read only). It reads the preset's adder, which holds the live drift in every cycle but those of a preset and of an anchor's move. |
| 7 | COUNT | 12:0 | 0 | Last frequency count (read only). |

Items 3, 4, 8 and 9 read as zero.

| State | Name | State | Name |
|---|---|---|---|
| 0 | idle (manual mode) | 14, 15 | lock and store |
| 1 | bias | 16 to 21 | gain |
| 2 to 4 | range | 22 | calibration done |
| 5, 6 | binary search | 23 | preset |
| 7, 8 | neighbours | 24 | operation |
| 9 | settle wait | 25 | preset step |
| 10 to 13 | band step counts and division | 26 | preset drift |

## Word formats

| Word | Width | Format | Note |
|---|---|---|---|
| TDC code | 8 bits signed | half steps | 2 count - 13 for a count of 1 to 11, -2S at count 0 and +2S at count 12 |
| g | 8 bits unsigned | 2 integer, 6 fractional bits | 64 is a gain of 1 |
| kp | 8 bits unsigned | 4 integer, 4 fractional bits | LSB per full TDC step at g = 1, reset 23 (1.4375) |
| kshift | 4 bits | | ki = kp / 2^kshift |
| g · kp | 16 bits unsigned | 2^-11 fine LSB per half step | formed from g and kp over the eight edges after they are written |
| Saturated kick | 20 bits unsigned | 2^-11 fine LSB | 2S · g · kp, saturated at 2^20 - 1 (the fine word's whole span) |
| Integrator | 19 bits unsigned | 9 integer, 10 fractional bits | clamped to 0 and 511.0 |
| Fine word | 9 bits unsigned | | `fine_t` is the thermometer of bits 8:6, `fine_b` is bits 5:0 |
| Stored integrator | 10 bits unsigned | half LSB | hops land within 0.07 µs of those from the whole integrator (design review) |
| Band step | 9 bits unsigned | fine LSB | a step reaches 350 LSB at the slow corner (design review, R47) |
| Drift record D and correction C | 12 bits signed | whole LSB | saturated at -2,048 and 2,047 LSB, about 30% of f at the slow corner's LSB |
| Drift anchor | 14 bits signed | whole LSB | a landed integrator less a drift of at most 2,048 LSB, and the preset level while a preset runs |
| Preset level | 14 bits signed | whole LSB | stored integrator plus C and D, -4,095 to 4,606, landed with the stored integrator's half LSB |

## Loop arithmetic

The TDC outputs are captured on the falling edge half a cycle after the rising edge that sampled them. Even taps arrive inverted and are flipped back before the ones are counted, so a bubble in the line changes nothing. A positive code means that the divided clock is early.

On the next falling edge the filter computes, in this order:

1. p = -code · g · kp, in units of 2^-11 fine LSB, where a saturated code counts as the largest unsaturated code (-11 or +9 half steps).
2. The integrator, moved by a band step and clamped to 0 and 511.0, adds p / 2^(kshift+1), rounded half away from zero to its 2^-10 LSB, then clamps again.
3. The kick is p, or the saturated kick ±2S · g · kp on a saturated code.
4. The fine word is the new integrator plus the kick, rounded half up to a whole LSB and clamped to 0 to 511.

One product serves the kick and the integrator, and every sum has at most 22 bits. The fine word takes the integrator's sum ahead of the clamp that follows the increment, which gives the same word, because the increment and the kick have the same sign. The gain calibration's offset is only given while the loop is open, so it takes the kick's place in the sum. A sum past 2^21 can only be a large positive one, so the fine word clamps at 511 there.

g · kp and the saturated kick are registers, formed by one shift-and-add unit after every write of KP, SAT or PRESET and on every jump of the integrator. The unit takes one bit of kp an edge and loads g · kp on the eighth edge, then one bit of S an edge and loads the saturated kick on the fourteenth. A write or jump while it runs starts it again. Note that the eight updates after a write of KP or a manual PRESET therefore still use the previous g · kp, and that a saturated code takes the previous kick for fourteen updates. A g that the sequence loads comes with a jump and two more updates with the loop open, so the first five closed updates after a hop still use the previous N's g · kp, and the first eleven its saturated kick.

The band and fine words therefore change 1.5 reference cycles after the sample. With the loop not running the integrator holds and the fine word is the integrator rounded, plus the gain calibration's offset. A higher fine word is a faster DCO.

## Python copy

`shevrin.control.Controller` is a bit-exact copy of the logic for the model. The register file, the band search and the presets with drift tracking are in `shevrin.logic.registers`, `shevrin.logic.band_search` and `shevrin.logic.drift`, as functions of the registers before (o) and after (n) the edge, and `Controller` joins them. `Controller()` is the state after the reset synchroniser, and each `step(tdc_q, div_rises, write, read)` is one falling edge. `tdc_q` is the word on the TDC outputs at that edge, `div_rises` the number of rising edges of `div_clk` since the previous falling edge, `write` an (address, data) pair presented with `reg_we` high, and `read` the address presented otherwise. The returned outputs are those just after the edge, with `div_rst_n` as the rising-edge flop takes it half a cycle later. The replay test holds the copy to the RTL on every output of every cycle.
