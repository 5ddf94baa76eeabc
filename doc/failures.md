# Design failures

Each entry is a failure met while designing, with its cause and the fix. Attempts at a missed limit are recorded here too.

## Bias

**Settling read 1000 ns at typical and at ss, -40 °C.** The undamped trapezoidal rule let a zero-volt sense source carry a false capacitive current until the next breakpoint, while every node had settled, and the default 100 ns maximum step made it worse. The bias bench now uses `xmu=0.45` (still trapezoidal) and a 2 ns maximum step.

**Settling picked up the turn-off edge.** The bench's search for the last exit from the settling band had no window, so it found the edge when `en` falls at 4 µs. The search now stops at 3.95 µs.

## Output buffer

**First cut too slow at the slow corner.** Single-finger devices with a 24u/12u output stage gave an 82 ps rise at the slow corner and 0.567 mW at typical, and widening alone reached 0.60 mW. Shared-drain fingers at 28u/12u give 73 ps and 0.538 mW.

## DCO

**Coarse range too weak.** Twice the current raised f by only 1.27 times, because the summing diode ran at too high a current density (0.81 V gate drive) and left the starving devices in triode. The diode was widened and the starving devices scaled to the same ratio.

**Ring too slow.** Band 16 ran at 0.2 to 0.3 GHz with a stacked weak PMOS into too much capacitance. The unit capacitor was cut and the mirror ratio raised.

**Frequency drifted 6% after `en`.** Collapsing the mirror drains kicked the filtered gate, about 15 pF with a 50 ns time constant. The mirrors and DAC now run while `en` is low, and header and footer switches stop the ring.

**Slow drift from the bank.** The floating plates of switched-off capacitors charged slowly from a node that rested high. Every ring node now rests low, and stage two leaves reset one gate delay later to break the ring's symmetry.

**Range pick disagreed between the deck and its post script in a near tie.** The deck picks from fewer cycles. The post script now accepts the deck's pick within 2 MHz.

**64-LSB step jumped 3% and then recovered slowly.** A 0.3u dump diode put the idle DAC units in triode. The dump diode is now 2u.

**Fine span 5 to 8%, unequal across corners.** Weak-inversion mismatch between 0.3u DAC units and a 10u input diode moved the ratios with the corner. Every mirror device is now the same unit device. The slow corner went from a 1.9% band overlap (dco_overlap missed) to 31%.

**Wider starving devices made it worse.** At the slow corner the fine span fell to 5% and the bands left a gap (overlap -10.8%). The change was reverted.

**Bench ran past its time-out.** Each point cost far more CPU than planned, about 2.3 ms per Newton iteration for 200 devices. The points now measure fewer cycles and the settling runs are shorter. The fine span is still short of the planned 12.8% at the typical and slow corners (9.4% and 7.4%).

**Phase noise 14 dB over budget, so jitter missed (jitter, attempt 1).** The model's noise part gave L(1 MHz) = -81.3 dBc/Hz free-running at the slow corner with a 1/f³ corner of 16.9 MHz, against the budget's -95 dBc/Hz and 3 MHz, and jitter_ps of 30.8 ps at the slow corner and 50.6 ps at typical against 15 ps (model estimate). Separating the sources on the PMOS bias rail `psum`, which dominated, showed the bias filter resistor's thermal noise at about half of the rail's noise at 1 MHz and three quarters at 100 kHz, and the summing diode segments (about 2 µm² in all, at l = 0.26 µm) at 36 to 39%.

**Jitter, attempt 2 (16.5 ps at the slow corner).** The summing diode segments went to l = 1 µm with their widths 3.4 times larger, so the range ratios hold, and the filter resistor was cut from 480 to 90 µm with an NMOS gate capacitor (m = 40) taking most of the filter's charge. The model gave L(1 MHz) = -86.9 dBc/Hz, a corner of 2.2 MHz and 16.5 ps (DCO 15.4, TDC 5.9, DAC 1.2 ps), and the DCO bench met its three rows at every corner.

**Jitter, attempt 3 (15.3 ps at the slow corner, reverted).** The resistor went to 48 µm and the gate capacitor to m = 80. In a sign-off run this gave L(1 MHz) = -87.5 dBc/Hz at the slow corner with a corner of 1.9 MHz, and jitter_ps of 21.2, 15.3 and 29.1 ps at the typical, slow and fast corners (model estimate), so the row was still missed. The same run showed why the change cannot stay. With `settle` high the filter node is held only through the input diode and the settle switch, about 2 to 3.5 kΩ, and with some 70 pF on it that path now has a time constant of 150 to 250 ns where it had about 20 ns (estimated from the diode's transconductance and the switch's resistance). The ring then drifted by 0.8% over the 140 ns after its start at the fast corner, the ten transistor cycles left the TDC's range, and lock_corners, lock_count and lock_sign gave no value there. The bias also needed 1.8 to 2.0 µs to reach 99.9% of its current at the slow corner against the sequencer's 2 µs wait. The DCO went back to its earlier bias filter and summing diode. A lower-noise bias path needs its settle-high path kept fast, for example a filter whose capacitor is switched in only when `settle` falls, and the core inverters alone give -91.8 dBc/Hz at 1 MHz, so the architecture's -95 dBc/Hz also needs longer core devices, which slow the ring. The best figure so far is 15.3 ps at the slow corner, from this attempt.

**The bias filter needs more than 1,024 cycles to settle.** Its time constant is 1.7 to 2.2 µs over the corners (model fit and an AC check), so five time constants take up to 10.9 µs, against the 10.24 µs that the settle wait gave. The wait after `settle` falls is now 2,048 cycles.

**The kit's PMOS model gives far less current in one wide finger.** At Vsg = 0.7 V and Vsd = 0.4 V, a single sg13_lv_pmos finger of 50 µm carries 71 µA at typical, while five fingers of 10 µm carry 694 µA (one twelfth at slow, one sixth at fast). NMOS devices scale normally. The three starving PMOS (50 µm), the ring's supply switch (60 µm) and the range switches (16 µm) are single fingers, so their current and noise are computed where the model departs from a finger sum. They are to be split into fingers of 10 µm or less and the ring re-centred.

**The fine DAC settles in 6.5 to 10 ns, not 2 ns.** A 64-LSB step on `psum` settles to half an LSB in about 11 ns at the slow corner with the ring held (DCO schematic, deck run), and the ring's frequency within 0.1% in 6.5 to 9.9 ns (DCO bench). The loop acts on the word 1.5 reference cycles after a sample, so a few nanoseconds of the cycle run on a partial step, which the model's fine gain within a cycle carries.

## TDC

**Alternating DNL and crossed thresholds on a 12-inverter line.** A TSPC flop needs about 80 ps more setup for falling data than for rising data, so alternate taps fired out of order and DNL alternated by ±0.4 LSB. The line is now 24 inverters with every second one sampled, so every flop sees a rising edge.

**Coupled complementary lines.** Tried as a fix for the above, the stage delays alternated between 25 and 100 ps. The cause was not found, and the idea was dropped.

**Step of 75 ps at typical with small inverters.** Two inverter delays per step made the step too long. The inverters are now 5.4/2.4 µm.

**q valid 420 ps after `ref` at the slow corner.** The clock driver and the flop's output devices were too weak. Both were enlarged.

**Measures evaluated twice.** In batch mode ngspice evaluated the netlist's `.meas` lines twice and the second pass failed. All measures moved into the control section.

**Timestep too small at 1.09 µs at typical.** The step is now capped at 1 ns.

**A TDC with a longer step voids its bench instead of missing tdc_step.** With the line's inverters drawn at twice their length on a copy, the step grew past the ramp, whose divided clock leads the reference by 1.05 ns and covers about 12 steps of 87 ps. The q delay measure then found no edge on four taps and the run stopped. A voided run still fails the row, but it prints no figure. The circuit fault for the DCO bench (a bank bit drawn at the size of the bit below) is used instead, and the ramp stays as it is until the TDC is drawn.

**Tap diffusion ran out of its well at the drawn TDC's ends.** The first drawing ran the rails' tap diffusion to both ends of the block, where the well and the p implant ended with it, so the kit's deck reported NW.e (well enclosure of the n tap) and pSD.c1 (implant enclosure of the p tap) at both ends. The taps now stop 0.3 µm inside the block.

**Two vias 0.21 µm apart in every sampler.** The gate pad of node `a` and the via of the diffusion beside it sat on one track 0.4 µm apart, so their vias were 0.21 µm apart against V1.b's 0.22 µm. The gate pad now reaches that via through Metal1 and has no via of its own.

**The TDC bench read the drawn line's step 28% long, and part of its DNL came from the time step.** On the extracted layout at ngspice's default trtol of 7 the ramp read 56.8 ps at typical, while the same line timed with a 2 ps maximum step gives 44.5 ps a tap, evenly along the line. The ten transistor cycles, whose maximum step is 20 ps, saw 46.5 ps, so the loop bench's 4-step reference step, sized from the ramp, moved the count from 7 to 12 and the run stopped with the TDC saturated (loop bench, typical, extracted TDC). trtol=3 read 48 ps at typical and let the loop run, but at the slow corner it read a DNL of 0.30 LSB in the same pattern in the nominal run and in every mismatch sample, where trtol=2 and trtol=1 read 0.14 and 0.11 LSB, no more than the ramp's 8 ps increments give. The bench now runs at trtol=2, for about 1.5 times its CPU. The schematic's figures in earlier runs were read at the default and were not read again.

**The TDC bench's ramp cost a third of CI, and trtol=2 was not enough in passes.** The bench read the thresholds from one ramp of 151 cycles at 8 ps, about 390 s of CPU a run at the slow corner with two runs beside it, and CI runs it 26 times (three corners in each configuration and the 20 mismatch samples); the loop and model benches ran a 76-cycle ramp at the loop's 20 ps step, 270 s, at the head of their block runs. The bench now reads the thresholds in passes: a ramp of 32 cycles at 39 ps, then offsets only inside the intervals that still hold a threshold, three ways and then two ways, until every interval is 6.5 ps or narrower (32, 24 and 12 cycles, and two or three more where two thresholds shared an interval). At trtol=2 the passes read the slow corner's step 66.1 ps where the ramp had read 64.8 ps, and against trtol=1 their thresholds lay 2 to 17 ps apart, growing along the line, so the ramp's smooth cycle-to-cycle history had hidden part of the time step's error. At trtol=1.5 the thresholds lay 1 to 5 ps from trtol=1's, nearly all by one amount, and every code's width within the 6.5 ps resolution, so the bench runs at trtol=1.5 (extracted TDC, slow corner, one run each). The loop's and the model's passes stop at 10 ps (31, 12 and 12 cycles) at the loop's own time step.

## Divider

**Internal clock swung only 0.08 to 0.86 V at 2.1 GHz at the slow corner.** The clock buffer was too weak. It is now 3/1.5 µm then 8/4 µm.

**Load line settled 500 ps after the edge.** It was driven through two gates from a small flop. A strong flop now stores the inverted load, and its evaluate node is the load line.

**Glitches on the divided clock.** A TSPC flop holding zero pulses its output on every clock edge. The output flops are static master-slave flops.

**Master-slave load flops missed setup at the slow corner.** The TSPC load flop and larger decode gates replaced them.

**First load for N = 5 missed at 2.1 GHz.** The `run` line was heavily loaded. A buffered copy now drives the load words.

**Started flag set too early, so `out` pulsed early.** The reset of the TSPC reset variant releases while the clock is high, and the flag passed a load seen in reset. Its input is gated with `run`.

**Output high during reset for N = 9.** The held state sits on the tap for N = 9, and the half-cycle flop passed it on. The half-cycle term is gated with the started flag.

**Duty up to 68% at 2.1 GHz at the slow corner (still open).** The tap path (a falling TSPC output, a select gate with three PMOS in series, and the retiming flop's setup) is about one clock too slow there. Two transmission gates gave 69% and driving the flop from transmission gates gave 86%. Decoding the tap one state earlier is the next step.

## Logic and co-simulation

**First divided edge 1.28 ns before its reference edge in the behavioural loop.** The divider stand-in was held one count into a cycle and the DCO stand-in's start phase was not set, so the TDC stayed saturated for 9 cycles. The stand-in now holds its count at zero.

**Behavioural loop too slow at a 5 ps step.** The kit buffers' transistors dominated, 4.5 ms per step, about 30 minutes for 2 µs. The loop runs at a 20 ps maximum step, 50 a DCO cycle.

**Singular matrix on the DCO stand-in's phase node.** Its phase source used a conditional expression. The two branches are now blended by the enable level.

**A hop after 20 °C of drift fell back to a band search (logic bench).** A preset moved the stored band by one band step at most, while the drift since calibration was -431 LSB against N = 6's steps of 147 and 177 LSB, so the integrator clamped at 0 and lock was lost. A preset now steps one band a cycle until the corrected integrator lies between 64 and 447 LSB. The second step then landed about 0.5% off, because the step past the first neighbour differed from the stored one by 19 LSB, and the hop took 3.29 µs to settle within 0.1%. Calibration now also counts the second neighbours and stores the steps between the first and second neighbours, and the same hop settles in 0.52 µs.

**The next hop after a band-search rerun was 10% off (logic bench).** The rerun cleared the drift record, while the other N's tables still held their calibration values. Each N now has its own correction, which a rerun sets so that the rerun N's next preset gives its fresh integrator, and the drift record stays.

**A large frequency error never reran the band search (logic bench).** While the loop slipped cycles the code alternated between its ends, so the fine word never sat at an end for 16 cycles and the 8,192-cycle time-out set `cal_fail` with the DCO 11 to 12% fast. The end rule now judges the integrator, and a first re-acquisition time-out reruns the band search. Only a time-out or an end after a rerun sets `cal_fail`.

## Model and calibration

**Gain normalisation set the loop gain 24% low at the fast corner (model).** A fine-word step with `settle` low moves the ring by about 60% of its static step within 20 ns at typical, and 41% at the fast corner. The rest arrives through the filtered mirror gate over the bias filter's time constant of about 2 µs. With ramps of K = 4 LSB, each ramp took 50 to 100 cycles and counted part of that slow share, so g came out for a gain between the two, and the loop gain at its bandwidth (the fine gain within a cycle) gave a·kp of 0.068 and 1.42 MHz at the fast corner, under the row's 1.5 MHz. With K = 16 LSB a ramp ends within about 0.4 µs, and the cold starts of the model on the three fitted plants gave a·kp of 0.087, 0.089 and 0.077 and 1.85, 1.92 and 1.63 MHz. K = 24 and 32 gave 1.71 and 1.72 MHz at the fast corner, so 16 was kept for its whole-word shift.

**The noise part stopped at the typical and fast corners.** The flicker corner was read as the highest offset where the DCO's phase noise is twice its white floor, and the held ring's density rises again above 100 MHz, so no crossing was found up to 1 GHz. The crossing is now read inside the fit band, 10 kHz to 100 MHz, and a corner above it is reported as such instead of a figure.

## Whole loop

The entries below run in the order they were met. The loop bench now runs the two runs that the specification allows where the whole transistor loop would take over 30 minutes a corner: a settling run with the oscillator and divider as one fitted stand-in, and ten reference cycles with every block as transistors.

**A 2 µs transistor loop would take about 2 hours of CPU per corner.** A 450 ns probe of the whole transistor loop took 1,141 s: 32,434 time points and 98,511 Newton iterations at 11.6 ms each, for about 620 kit devices. Relaxing `trtol` changed nothing, `reltol=3e-3` saved 10% and a 50 ps maximum step 11%. The run was cut to 0.5 µs after the loop closes, with the lock window on its last 30 cycles, and the 4-step reference step left for the settling run with fitted stand-ins.

**The DCO never started in the first transistor loop run.** The bias, the DCO and `settle` came up in the same reference cycle, and `settle` fell 40 ns later, before the bias had settled (about 105 ns). The filtered mirror gate was then left to charge with its 2 µs time constant, and the ring stayed still while the saturated code walked the fine word up. The two causes were not separated. The bias now starts 13 cycles before the DCO, and `settle` stays high through the loop run, as in the block runs that give the presets.

**Presets could miss the loop's frequency by more than the integrator can absorb in the run.** With kshift = 7 the integral path takes a preset error up over some 200 cycles. In a cycle model of the loop (a·kp = 0.09, 1.5 cycles of delay) an error of 5 LSB (0.1%) holds the phase 5.3 steps off at cycle 26 and still 4.3 steps off at cycle 60, and lock within 1.5 steps over cycles 20 to 50 needs the preset within about 1 LSB. A faster integrator for the first 20 or 25 cycles (kshift 3 or 4) made the window worse for an initial phase error of 6 steps or more in the same model, so it was not used. The DCO points skipped only the first 6 ns after enable, inside the ring's 31 ns start transient. The points now skip 40 ns, and the fine word is refined once on a point at the fitted word.

**Lock, attempt 1 (lock_typical missed, 16.4 steps at typical).** The whole transistor loop ran at the three corners in a sign-off run, 0.5 µs after the loop closed. The ring's output appeared only about 115 ns after `dco_en`, and the DCO then ran at 713 MHz, 941 MHz and 976 MHz over successive 50 ns windows before the loop pulled it to 1.0 GHz, so the divided clock's first edges arrived up to 5 ns late. The DCO's bias node carries the filter capacitor (about 8 pF) even with `settle` high, and the 20 µA bias charges it for about 300 ns after the bias starts, which the block runs did not show because they start with the bias already running. During the saturated pull-in the integrator also moved by 0.6 LSB a cycle at typical and by 1.25 LSB a cycle at the slow corner, and the residual it left (5.6 LSB at typical, 30 LSB at slow) decays over some 200 cycles. At the end of the run the phase error was -3.2 steps at typical and still shrinking. The next attempt will start the bias from its operating point or wait out its charge before the divider is released, and hold the integrator while the code is saturated.

**The whole transistor loop cannot settle inside a bench's 30 minutes.** 0.5 µs of it took 2,471 s of CPU in CI, and a run that settles from a phase error and through a 4-step reference step needs about 1 µs. The loop bench now runs the specification's two runs in its place. The settling run replaces the DCO and the divider by one stand-in that integrates phase from the fine word and emits only the divided clock, fitted to the DCO points and a divider run at the same corner, with the TDC as transistors and the logic co-simulated. The ten transistor cycles start in lock and carry the same 4-step step.

**Settling run at 8 s of CPU a reference cycle.** The first settling run at the slow corner took 1,498 s for 198 cycles. ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices are present, and the run held 110 cycles before the step and 70 after it. With trtol set back to 7 (`set xtrtol=7`), as the block benches run it, a 28-cycle run fell from 169 to 93 s and its first divided edge moved by 27 ps, which the loop takes out within 10 cycles. The loop locks within about 10 cycles of a 10-step error, so the run now holds 40 cycles before the step and 45 after it. A 200 ps maximum step stopped with "timestep too small" at both trtol settings, so the step stays at 50 ps.

**Ten transistor cycles started 3 to 5 steps from lock.** The first version placed the DCO's enable and the divider's release from the ring's edges in the DCO block run. In the loop the ring started 172 ps later and ran 0.2% slower (1.0030 against 1.0010 ns), The cause was not isolated. One difference is that the divider's clock buffers draw from `avdd`, where the block run's kit inverter draws from `dvdd`. The first divided edge came 5.2 steps late at typical and 3.3 at slow. The run now stops 12 DCO periods before the first divided edge, reads the ring's period from its own edges, moves every later reference edge by less than half a DCO period so that a ring edge falls on the lock offset, and releases the divider midway between clock edges. A period read over 20 ns from 10 ns after the ring's start left the fast corner 1.7 steps off, because the ring was still settling, so the period is read over the last 12 ns before the stop. In the sign-off run the first sample then lay 0.27 to 0.74 steps from lock.

**Operating point failed at the fast corner with the bias on.** The ten transistor cycles start from the operating point with the bias running (review R10). At the fast corner gmin stepping and source stepping both failed after 5 minutes. Without the divider the operating point converged, and raising the step counts or the iteration limits did not help. With `.options klu` it converged, so both loop runs use KLU, which the tool notes also found 13% faster.

**Lock, attempt 2 (lock_typical and lock_corners met).** The settling run starts from presets with the first divided edge about 10 steps late, so the code saturates for three cycles. The integrator now takes the largest unsaturated code (-11 or +9 half steps) on a saturated code instead of ±S, so the pull-in no longer winds it up (review R11, R19). In the sign-off run the loop locked within about 10 cycles at every corner, and the largest phase error over the last 30 cycles was 0.58, 0.83 and 0.99 steps at the typical, slow and fast corners (settling run, schematic).

**Model against the ten transistor cycles, attempt 1 (model_transistor missed, 96% at typical).** The model started from the first transistor sample, with the logic's word, integrator and pending code from its trace and the DCO's straight line from the block run, and left 1.05 steps after ten cycles where the transistors left -0.58 (loop bench, typical). The ring's own edges showed why. It had run only 30 ns before the divider's release, and at a fixed fine word it still sped up by 0.6% over the next 60 ns, which the model's DCO does not carry.

**Attempt 2 (61% at typical).** The ring now runs 120 ns before the divider's release, so its start is over before the cycles, and the model took the ring's frequency from its own edges in the half cycle after the first sample. That read 0.08% above the DCO's block run, and the model then corrected more slowly than the transistors.

**Attempt 3 (462% at the slow corner).** The model takes the DCO's frequency from the block run at the word it starts from, as it does everywhere else. Recomputed from attempt 2's waveforms the error is 12% at typical, and loop bench runs gave 6.6% at the fast corner and 462% at the slow corner. There the transistors left 0.35 steps after ten cycles and the model 2.0, so the transistor loop corrects much faster than a static fine gain allows. A fine step with `settle` high reaches the ring partly within the cycle and partly over the next 40 ns (a 64-LSB step moved the ring by 1.09% at first and 1.52% 40 ns later at typical, DCO schematic), and the model does not carry that yet.

**With the TDC drawn, the transistor cycles settle towards a zero about a step from the ramp's (model_transistor, 60% at typical and 45% at fast).** On the extracted TDC the ten transistor cycles start 1.4 steps from the lock offset that the loop bench's short ramp gives, and after the 4-step step they fall from 2.68 to 1.51 steps over ten cycles at typical, where the model started from the same state falls from 2.62 to 0.60 (loop bench, typical, extracted TDC). An exponential with the model's rate fits the transistors' errors if their zero lies about 1.2 steps from the ramp's, so the two loops appear to correct at the same rate towards different zeros. The short ramp already runs at the transistor cycles' time step, so the gap is not that of R31 alone, and its cause was not isolated. The ramp's divided clock comes from a kit buffer at 200 MHz and the loop's from the divider at 100 MHz, which is one candidate. The locked row now holds the model on the record's own zero, which the loop bench does not do yet. With the loop's TDC read in passes to 10 ps and the preset writes on a fast reference, the row reads 57.3%, 51.5% and 45.9% at the typical, slow and fast corners (loop bench in CI, extracted TDC), against 60.1%, 95.8% and 44.9% before; the cycles start 1.35, 0.59 and 1.38 steps from the lock offset.

**Model against the settling run at the fast corner, attempt 1 (model_settling missed, 29%).** The model settles within 1.5 steps after 10 cycles and the settling run after 14, with no overshoot in either (loop bench, fast). At typical both settle after 11 cycles. At the fast corner the TDC step is 42 ps and the loop's short ramp, which gives the model its thresholds, steps 16 ps, so each threshold is known only to about 0.2 steps, and the settling time is decided by the last excursion past 1.5 steps of a limit cycle about 1 step high. A finer ramp for the thresholds is the next attempt.

**Attempt 2 (23% at the fast corner).** The loop bench took its thresholds from the TDC bench's own 8 ps ramp, run as two halves of 76 cycles side by side, which moved the lock offset from -243.3 to -239.7 ps. In a loop bench run at the fast corner the settling run settled after 13 cycles and the model after 10 (23%). The same run gave 14% for model_transistor at the fast corner, against 6.6% with the short ramp. The finer thresholds did not close the gap and cost about 160 s of CPU a corner, so the loop went back to the short ramp. With the thresholds known to 0.2 steps the model still settled three cycles sooner, so most of the difference does not come from where they sit.

**Attempt 3 (21% at the fast corner).** The model's TDC rested on the ramp's lock threshold, while both responses are read against the loop's own lock. The model now moves every threshold by one amount so that its lock threshold sits where the settling run rested over the 30 cycles before the step, read from the taps the logic captured. Recomputed with the bench's code from the records of an earlier sign-off run, the settling error became 0% at typical (11 cycles in both), 0% at slow (11 in both) and 21% at the fast corner (11 against 14), and the next sign-off run gave the same figures. The rest of the fast corner's gap comes from the settling run itself. Between codes 6 and 10 its thresholds lay 8 to 31 ps lower in offset than the ramp's, and a TDC run driven with the settling run's divided edge gave thresholds 7 to 23 ps lower with a 50 ps maximum step than with a 5 ps one, which matched the ramp (fast corner, schematic). The stand-in's divided edge carries no breakpoint, so the 50 ps step crosses its 80 ps edge in one to three points. A settling run with a finer step at the divided edges would be the next attempt, at the cost of a longer loop bench.

**With the TDC drawn and read in passes, model_settling is met (7.7%, 7.7% and 0%).** On the drawn TDC the row had missed at the slow corner (23.1%: the model settled after 10 cycles, the settling run after 13). The loop's TDC runs now read the thresholds in passes to 10 ps at the loop's time step, where the short ramp stepped 16 ps. In the loop bench at each corner (CI's sign-off run, extracted TDC) the settling run settled after 13, 13 and 10 cycles at the typical, slow and fast corners and the model after 12, 12 and 10. Nothing else in the settling run changed, so the finer thresholds moved the model's settling, not the transistors'.

## Logic and flow

**The first logic was ten times the analog blocks (review R38).** Yosys with the kit's typical Liberty mapped the control logic, one module then, to 15,847 cells, 0.20 mm² and 1,280 flip-flops, and every flop took the reference in lock, about 1.3 mW of clock alone. Split into one module a function, with one table port shared by calibration, preset and operation (which never overlap), g·kp formed once, rate_sum·kp formed by shift and add in the shared arithmetic unit, and a clock gate on every table field and on every group of registers that is idle in lock, it mapped to 10,324 cells and 156,398 µm², with 132 flops (and the 75 gate cells) still on the reference in lock at N = 10 (Yosys with the typical Liberty, before the flow; the replay test's gate check).

**Setup at the slow corner, attempt 1 (missed by up to 9 ns).** After the flow's synthesis and before placement, OpenSTA at the slow Liberty corner with the 5% derate found the filter's path from the TDC capture to the fine word 5.5 ns too long, the drift anchor 3.6 ns, the integrator 2.1 ns and the arithmetic unit's remainder 2.0 ns. The clock-gate enables missed by up to 5.4 ns, because they came from the same next-state logic as the data, and paths from the register port missed by up to 9 ns, because the shared table port's index depended on the bus's write decode. The flow's timing repair after the clock tree was still running at a worst slack of -13.3 ns when that run was stopped.

**Attempt 2 (within 0.9 ns before placement).** The tap count is now formed ahead of the capture flops, g·kp is a register loaded on the same edges as g and kp, the filter's sums are carry-save with the integrator's clamp cases computed side by side, the clock-gate enables come from registered state with every register keeping its own load enable, and the table port's index no longer depends on the bus. The divided-clock count no longer saturates, since 1,024 reference cycles at 0.42 GHz give about 4,300 edges of its 8,191. The register port's budget was set to 3 ns after the falling edge, where it had been 6. The same probe then gave -0.02 ns on the fine word, -0.84 ns on the anchor, +0.86 ns on the remainder and -0.46 ns on the divided-clock count at 2.4 ns, and the area after the flow's synthesis grew from 193,312 to 216,816 µm².

**Attempt 3 (-0.51 ns after the clock tree).** A register holds g·kp shifted by 15 - kshift beside the loop gain, the filter's increment and proportional kick enter one carry-save tree, the captured count is already clamped for the integrator, the anchor skips the drift's subtraction where it cancels, and the divided-clock count is split into 4, 4 and 5 bits with the carries registered one edge ahead. The probe then gave at least +0.88 ns on every reference path and +0.90 ns on the divided clock. In the flow the register port first missed by 3.8 ns after the tree, because its budget was counted from a falling-edge register's clock pin with `-clock_fall`, which that pin's inverted clock turned into the rising edge. With the budget counted from the pin's own edge, and the enables, `settle` and N given the cycle to the next falling edge, the flow's bounded repair after the tree left -0.51 ns at the slow corner with the 5% derate (OpenSTA on the placed netlist), in the preset's integrator and drift words and the sequencer's run flag, and hold met at both corners. The next attempt is to compute the preset over two cycles.

**Routing takes longer than a bench may run.** The flow's first pass of detailed routing took 12.6 minutes and 48.5 CPU minutes on four cores for the logic's 17,653 nets and left 8,259 violations, and all five passes, which left none, took 168 CPU minutes. So the flow bench runs by `make flow` outside CI's sign-off run, and its rows stay open until the logic is smaller. Routed and extracted, the logic missed setup at the slow corner by 1.02 ns (into the preset's integrator word and into N) and met hold at both corners and setup at the fast one.

**The first routing pass left thousands of violations (3,447 after four attempts).** Mapped for area, the flow's synthesis gives 16,554 cells where the speed mapping gave 17,119. At 40% utilisation with a site of padding on each side of every cell and a clock tree of sg13g2_buf_2 and sg13g2_buf_4, the first pass took 13.2 CPU minutes on three cores and left 6,218 violations, most of them spacing and shorts on Metal2, while global routing had left Metal4 and Metal5 under 5% used. Reserving 50% of Metal2, 40% of Metal3 and 20% of Metal4 and Metal5 for global routing left 4,290 after 8.8 CPU minutes, and the same at 35% utilisation and a density of 0.55 left 4,118 after 8.2. With 65% of Metal2, 50% of Metal3 and 10% of the two layers above reserved at 40% utilisation, the first pass took 6.8 CPU minutes and left 3,447, and the whole detailed routing reached no violation in 20.5 CPU minutes. The whole flow bench then ran in 12.5 minutes of wall and 30 CPU minutes on three cores. Routed and extracted, the logic missed setup at the slow corner by 0.62 ns (into the lock detector's count and blanking registers) and met hold at both corners (+0.19 and +0.04 ns).

**The routed netlist had 81 drivers without parasitics.** The flow bench stops when any driver carries no extracted parasitics, and after its last run's extraction 81 did, at both corners, so it printed no figure. The figures above are read from its logs. All 81 are outputs of the clock tree's load cells (`clkload0` to `clkload80`), which the tree builder places for balance and whose outputs drive nothing, so the check must count only drivers that have a load. The bench's design session now lists every driver whose net has no load, the timing sessions leave those out, and any other driver without parasitics, or with only some, still stops the bench. In the next run the list held exactly the 81 load cells.

**The logic's power read with its gates open.** OpenSTA gave 6.74 mW in lock at typical with the logic bench's trace of the RTL, of which 4.60 mW clock, because it takes every clock pin's activity from the clock, through the closed gates and whatever the trace or `set_power_activity` says behind them. A trace of the placed netlist in lock is the next attempt.

**The logic's power in lock is 2.50 mW against the plan's 1.0.** The flow bench now runs the routed netlist itself in Icarus with the kit's cell models, from a cold start to lock on the inputs that the Python copy records when it is closed around the typical plant, and traces 2,000 reference cycles in lock for OpenSTA. On the logic as it stands (17,642 cells, 1,295 flops, clock tree of sg13g2_buf_4) the trace annotated 55,690 of the 55,703 pins and gave 2.50 mW at typical, of which 1.52 mW is the clock network and 0.74 mW the flops. The netlist took lock at the same step as the Python copy (73,207) and matched its lock flag, band and fine words in every step it compared.

**The filter, decode and loop gain take 1,603 cells against 1,000 (attempt 1).** With one product shared by the kick and the integrator, sums of at most 22 bits and g·kp formed by one 8 × 8 multiplier after a write, they map to 1,022, 98 and 483 cells (Yosys with the typical Liberty, hierarchy kept), where the carry-save filter, the decode and the three products of g·kp took 4,228. The 8 × 8 multiplier alone is about 310 cells, the filter's product about 225, its shift by kshift about 110 and the saturated kick's two passes through the multiplier about 155. The fine word must take this update's increment to match manual mode's reference vectors, and the carry-save row that adds it costs about 100 cells. Zeroing the product's uses rather than its inputs, which keeps run and jump off the path to the integrator, cost another 50. A probe of the filter alone before placement, at the slow Liberty corner with the 5% derate, ideal clocks and no repair, gave -0.5 to -1.0 ns into the integrator, so the flow's repair has to close that path. No form found so far brings the three under 1,000 cells while g·kp is formed on the cycle after a write.

**Attempt 2 (1,284 cells).** g·kp and the saturated kick are now formed by one shift-and-add unit, over the bits of kp and then those of S through a 17-bit adder, so the loop gain needs no multiplier. The filter zeroes the product's multiplicand while the loop is open, adds the offset in the kick's place and takes the fine word from the integrator's sum, which removed the carry-save row and the offset's adder. The three map to 890, 98 and 296 cells with 34, 6 and 65 flops (plain Yosys, typical Liberty, hierarchy kept), and the loop gain's clock gates to 3 more. Taken out one at a time from the filter alone (916 cells), the product costs about 255 cells, the shift by kshift 147, the fine word's sum 173 and the band step's adder 95. A scaled integral gain in place of the shift needs a second product of the code. With 6 fraction bits, which give manual mode's reference vectors their old rounding at kshift 6 and 7, it took the filter alone to 1,022 cells before its own register and steps, and ki within 1% at kshift 15 and g = 1 needs 12 fraction bits (a 27-bit register). Forming 3 g·kp in the unit as well, so that the product is one adder, brought the filter to 822 cells but the loop gain to 397, and a three-operand integrator sum in place of the band step's adder and the base's clamp cost 48 more. A hop's first five closed updates now use the previous N's g·kp and its first eleven the previous saturated kick (replay of the operation case). In the flow's own synthesis mapped for area, before placement, OpenSTA at the slow Liberty corner with the 5% derate, ideal clocks and no repair gives +1.99 ns from the captured code to the fine word, +2.54 ns to the integrator and +1.51 ns from the jump command through the product's zeroing. The same probe gives +3.07 ns on the first attempt's logic. The filter, decode and loop gain are still 284 cells over their 1,000.

**The narrowed divider and gain normalisation missed their sizes, attempt 1 (477 and 377 cells against 250 and 300).** A 20-bit divider that still formed the rate sum times kp by shift and add, over rates of 2^15 / T, mapped to 477 cells and 65 flops (plain Yosys, typical Liberty, hierarchy kept), because the product's right shift, the loads of three operations and the restoring step each put a multiplexer on every bit. The gain normalisation's 22-bit sum of the rates took about 120 of its 377 cells in its adder and clear.

**Attempt 2 (229 and 289 cells).** Each rate now carries kp (kp x 2^10 / T), so g is one division of a constant by the rate sum / 16, and the divider is a plain non-restoring divider of the numerator and denominator that its caller gives, its remainder, quotient and divisor clocked by gates instead of held through multiplexers. The sum takes each rate two bits a cycle in the eleven cycles between the final quotient and the divider's flag, rotating through its own register, and the first rate of a calibration replaces it. The unrounded g moves by at most 0.22% against the 32-bit divider's exact value over ramps of 18 to 34 cycles and every kp that leaves g inside its word, and its word by at most 1 LSB (the divider test).

**Lock detect missed its size (385 cells against 300).** The time-out's binary counter and its five clear terms, one of them the loss rule, took about 50 cells. The time-out now clears only at a lock run's start and at a preset, since every failure it times passes through one of them, and it counts in a 14-bit linear feedback shift register. With the counts narrowed to the values they are compared with, lock detect maps to 284 cells.

**The tables, the band search and the drift tracking still miss their cell budgets.** The tables of each N now hold band 5, integrator 10, g 8 and a 12-bit offset behind one write port and one read port, and one 9-bit step a band pair is shared by every N. The register file fell from 3,706 to 1,609 cells without the g·kp product, against its 1,500, and 279 of its 581 flops and most of one 31-way read port are the band steps. The band search fell from 1,390 to 926 cells against 400, since it keeps three counts where it kept seven, but its range pick, binary search and neighbour counts alone map to about 530 cells with 49 flops and the step's four sums and numerator to about 430. The drift tracking fell from 1,507 to 557 cells against 400, with one 15-bit adder for the preset, the anchor and the drift record, whose operand selection, clamps and saturation take most of the rest (Yosys with the typical Liberty, hierarchy kept, gate cells not counted). The next attempt is to form the step's sums and the count error through one adder over the cycles of the 512-cycle settling wait.

**The band search, attempt 2 (593 cells against 550).** The first attempt still formed the step's span, sums, difference, pair and numerator in parallel as the second count arrived, and mapped to 943 cells and 85 flops. The step is now formed one bit a cycle in waits the walk already has. The band's first count shifts into a register in the 512-cycle settling wait that follows it. In the 34 cycles that followed each band's second count for the division, a pass turns the band before's sum and span into d and the pair in place and decides the step, and the division starts. A second pass in the next band's wait stores this band's own sum and span, and the step is written once its division is done. A zero or full step takes the same 34 cycles, so the walk keeps one pace. The search runs as a successive approximation on the band word that the neighbours and the walk share, one count serves the range, the trial and the neighbour, the best range waits in the best band's low bits, and the sequencer's idle timer times the walk's waits. The module now maps to 593 cells and 68 flops in the whole logic (578 on its own), and the whole logic to 6,100 cells where it took 6,441 (Yosys with the typical Liberty, hierarchy kept, gate cells not counted), and to 7,769 cells and 114,301 µm² in the flow's own synthesis, where it took 8,190 and 117,387. The picks' error and comparison (about 75 cells) stay parallel, because the range is set one cycle after its last count, and any later command would move the divided clock's phase at every later count of the walk, which can change a count by one and with it a band or a step. An error formed serially and compared through one adder mapped to 614 cells on its own. The numerator's subtraction and decrement take about 64 cells, and a register for its low part, formed in the first pass, saved 11 cells for 11 flops and was left out. The calibration's commands, counts, bands, steps, integrators and gains are unchanged on the logic bench's five plants (model cold start, typical, slow, fast, residual band and unreachable target).

**Calibration grew from 73,210 to 129,658 cycles (model, typical).** The band steps now count all 32 bands at fine words 0 and 511, each count after a wait of 512 cycles for the slow part of the fine step (review R52), where they took seven counts over five bands for every N, each 8 cycles after its jump. The stored steps now lie within 4% of the plant's static steps at all three corners, where they read 23 to 38% high at typical and fast. The model's cold start now allows 200,000 cycles, and the stretch row cold_start stays missed.

**A rerun that measured its band steps again did not relock in time (logic bench, fast).** With the steps on either side of its band counted after the band search, a rerun took six long counts and three waits more, and the loop was not locked 200 µs after a jump of 15 °C. The band steps serve every N and cover every band that tracking can reach, so a rerun now keeps them, and the loop locked again 142 µs after the jump.

**A preset that stopped at 447.0 was stepped again by tracking (model, slow).** The preset walked while its level was above 447.0, and drift tracking steps at 447.0 and above, so a walk that ended on exactly 447.0 landed the loop where tracking stepped once the blanking had ended. The hop from N = 10 to 6 after 40 °C of cooling then settled after 3.31 µs (worst of ten start phases). The walk now uses the tracking's own thresholds, and the same hop settles after 0.68 µs. A preset that lands within its own error of a threshold still draws a tracking step after the blanking, as in the hop from N = 5 to 10 after 20 °C of warming at typical (4.15 µs, landed at 68.5 LSB and settled at 55 LSB).

**The table read-back followed the target N in operation (logic bench).** While the one table port served the target N in operation, a read of TBAND with TSEL at another N returned the target's band, and the cold starts' band checks of N = 5 to 9 failed. Operation uses the table port only for a preset, so outside one it now serves the selected N, and the checks pass.

**The logic misses its area in the flow's synthesis (117,387 µm², and 110,732 µm² with the tables in latches).** With every bit in a flop, the flow's own synthesis (area mapping) gave 8,190 cells and 117,387 µm², of which 1,094 flops took 53,600 µm², against the bound of 7,000 cells and 0.10 mm². The 489 bits of the tables and band steps are now latches (sg13g2_dlhrq_1, 27.2 µm² against 49.0 µm²) behind 44 flops that register the write buses, and the same synthesis gives 8,290 cells and 110,732 µm² with 649 flops and 489 latches. The latches save 10,700 µm², the bus registers cost 2,200 µm², and the rest of the netlist came out 1,800 µm² larger, 1,230 µm² of it in buffers.

**The drift tracking and the top level, attempt 2 (374 and 247 cells against 400 and 250).** The first attempt left the drift tracking at 581 cells with 53 flops and the top level at 322 cells with 49 flops (Yosys with the typical Liberty, hierarchy kept). The anchor now also holds the preset's level, because it is dead from a hop's capture to the landing, and the level is kept in whole LSB, so the walk compares it with the tracking thresholds themselves and clamps it from its sign and top bits. A 2-bit phase and the landing code select the adder's operands through AND and OR terms, and the drift record saturates from the sum's top three bits at -2,048 and 2,047. The tables keep the drift of a rerun, which the preset subtracts, so the correction needs no negation. The command registers keep the 10 bits of a jump that the stored integrator and the band search can set, and a band step's shift arrives as zero outside a step. The drift tracking now maps to 374 cells with 36 flops and the top level to 247 cells with 40 flops, and the whole logic to 5,945 cells where it took 6,231. The flow's own synthesis gives 7,584 cells and 101,163 µm², where it gave 7,844 cells and 104,725 µm². OpenSTA on that netlist (slow Liberty corner, 5% derate, ideal clocks, no repair) gives +2.86 ns into the drift record, where the register port's path through the adder's operands left +0.19 ns. The replay cases give the same outputs in every cycle as before.

**The frugal logic's first routed run missed setup at the slow corner by 0.22 ns.** On the frugal logic, with a setup margin of 0.15 ns in the flow's repair, the repair after the tree spent its moves on the 489 table latches, whose setup slack is zero by construction because they take their data in their open phase and OpenSTA reports the time they borrow as zero slack. A bound on the repair's moves (`-max_iterations`) aborted OpenROAD in its journal when it was reached. Routed and extracted, the slow corner then missed by 0.22 ns on the band's output (the moved group's clock gate, a fan-out of five and an inverter behind the register), by 0.16 ns into the filter's fine word (the jump register behind the command gate zeroes the product's input, and the gate's delay took 0.45 ns of the path) and by 0.12 ns into the register port's read data (flow bench, routed and extracted, 5% derate).

**Attempt 2 (met: 0 ns at the latches, +0.23 ns elsewhere).** The flow's repair now runs against derates of 8% (the corners' 5% and 3% for the routing's extra wire) with no setup margin, so the latches no longer hold it, and its moves are bound by passes alone. The range and band leave the logic from copies on the ungated reference, and the filter takes an ungated copy of the jump that loads on the command gate's own enable. Routed and extracted, the worst setup slack at the slow corner is 0 ns at the table latches and +0.23 ns on every flop and output (the DCO's fine word at the port), hold is +0.26 and +0.08 ns at the slow and fast corners, and the bench took 9.7 minutes of wall and 21.5 CPU minutes on three cores (flow bench, `signoff sim` at typical, idle machine).

**The logic misses its cell count in the flow's synthesis by 2.2% (7,154 cells against 7,000).** After the attempts above on the filter, the loop gain, the tables, the band search and the drift logic, Yosys with the typical Liberty maps the logic to 5,678 cells and 92,505 µm² (hierarchy kept, 489 latches and 80 clock gates counted), and the flow's own synthesis mapped for area to 7,154 cells and 97,679 µm², 423 of them sg13g2_buf_1 and 832 sg13g2_inv_1 that its mapping adds. The area is within the plan's 0.10 mm². The filter (890 cells) and the register file's read-back multiplexer are the largest parts left.

**The read ports in four-way multiplexer cells (6,532 cells).** The flow's area mapping builds every multiplexer from two-input cells and never picks the kit's sg13g2_mux4_1 (none in the 7,154 cells), which does the work of three sg13g2_mux2_1 in 38.1 µm² against 54.4. The band steps' read port (32 ways of 9 bits, band 31 tied to zero) and the tables' read port (four of the six entries, 35 bits) now place that cell through a wrapper, as the clock gates and latches place theirs. The flow's own synthesis then gives 6,532 cells and 95,367 µm² with 125 sg13g2_mux4_1, and Yosys with the typical Liberty 5,501 cells and 92,292 µm², the register file 1,038 cells where it took 1,209. Every read returns the same word on every cycle, since the index never passes 5 and band 31 read zero before. The replay, cosimulation and divider tests and the logic bench pass unchanged. Smaller rewrites move the area mapping's count by up to 80 cells either way for a few gates of logic. A sequencer timer with one incrementer and the table port's N selected ahead of its subtraction of 5 saved 36 and then 148 more cells in the flow, but cost 23 and 17 once the multiplexer cells were in. Joining the sequencer's two fail-mask decodes or tying a 32nd step entry to zero in the old port cost 78 and 71 on top of those two, so none of these was kept. OpenSTA has not yet timed the new read paths, and the flow bench has not been rerun on this logic.

**The loop bench stopped on a state taken before the logic applied a code.** The model's step response in the ten transistor cycles starts from the logic's state at the first sample, whose pending code is 0 while the loop is still open. The filter's copy now refuses a code of 0, which the decode never gives, so the first CI run on the frugal logic stopped the loop bench at every corner. The step response now runs that first update with the loop open, as the logic does, which gives what the old copy gave for a code of 0 (`tests/test_timedomain.py`).

**The read ports' multiplexer cells left a register port path 0.03 ns short (attempt 1 of the trimmed logic).** With the four-way multiplexer cells in the read ports, the flow placed the logic differently, and a path from the register port's address into the band search's band word came out of routing 0.03 ns short at the slow corner, where the repair had run against derates of 8%. The repair now runs against derates of 10%, 5% beyond the corners' own, and the same logic routed with 0 ns at the table latches and +0.26 ns on every flop and output (flow bench, routed and extracted).

**The frugal logic's power in lock is 2.16 mW against the plan's 1.0 (attempt 2).** On the frugal logic (7,664 routed cells, 636 flops and 489 latches) the same trace gives 2.16 mW at typical, of which 1.29 mW is the clock network and 0.77 mW the registers (flow bench, routed and extracted, every pin annotated). In lock 136 flops take the ungated reference and every gate stays shut, but the tree's buffers and the 80 gates' clock pins still toggle at 100 MHz, and the registers' 0.77 mW is almost all the sequential cells' internal power (0.76 mW). The next attempt is to put lock detect, the register port's read data and the sequencer's flags behind gates of their own, and to drive the gates from a shorter tree.

## CI time

**CI took 76.8 minutes on the drawn TDC, against 40 (attempt 1).** The first whole run on the drawn TDC, with the TDC's configuration first and the models' four jobs at a time, took 4,608 s. The TDC bench read a 151-cycle ramp at trtol=2 in each of its 26 runs, four jobs at a time held two of the three model benches behind the loop benches, and the ten transistor cycles ran their first 152 ns at the 20 ps step with the ring off while the logic took its presets one write a 10 ns cycle.

**Attempt 2 (stopped: two loop benches passed their 30 minutes).** The TDC bench read its thresholds in passes, the transistor cycles took the presets on a 2.5 ns reference (16,092 time points against 20,832 at typical), every bench ran at most three ngspice processes, and both configurations ran side by side, the models' eight jobs at a time. The run started 23 ngspice processes on the 8 cores, the loop benches' block runs took 11.5 minutes, and the typical and fast loop benches passed their 30 minutes, while the slow one ended at 29.5.

**Attempt 3 (50.5 minutes, every bench within its time).** The model bench now runs two ngspice processes at a time and the TDC bench at nice 10, so that the loop benches keep the cores: their block runs took 7 minutes and the benches ended 21 to 22 minutes in. The specification's rows took 34.0 minutes, because the TDC's 26 runs waited behind the loop benches, and the faults 16.4 minutes after them, because each fault ran its typical and slow corners together and its fast corner after them, as the run's folders show, and the model bench under its fault took 8.1 to 8.4 minutes a corner (doc/run_times.md). A second run of the final commit took 53.0 minutes, every run about a fifth slower, and its loop benches ended 24.7 to 26.5 minutes after their start. CI stays on the pending list.

**Attempt 4 (25.4 minutes, met).** With the frugal logic the co-simulated loop runs faster, so the loop benches end about 12 minutes after their start, and the models' configuration runs six jobs at a time beside the flow bench. The whole run of commit ce250e4 took 31.2 minutes, that of e19d5e1 25.4 minutes and that of c663357 24.3 minutes, the flow bench inside each (the simulation cost page).
