Design review
=============

The plan was reviewed before any design work, and a second reading of the plan against the specification followed. Each finding below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A run named as "not run yet" belongs to a part of the design that is not built, and its rule stands in the datasheet until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With no noise the locked loop rests anywhere inside the zero code, so a 5-step reference step overshoots by 2 to 20% and can saturate at the slow corner. The model agreement rows pass or fail by chance.
     - high
     - The step is 4 TDC steps. The model's step run starts from the settling run's state at the last sample before the step (phase, fine word, integrator and pending code), and both responses are measured on edge-time phase. The decode of the second review (S2) also removes the zero code.
     - The loop bench applies the 4-step step in the settling run and at the start of the ten transistor cycles, and runs the model's step response from the settling run's state at every corner for model_overshoot and model_settling. The figures are in the datasheet. The step response is tested in ``tests/test_timedomain.py`` (``test_step_response_starts_at_the_step_and_settles``) and its measurement in ``tests/test_loop.py`` (``test_step_response_known_answers``).
   * - R2
     - At the slow corner and N = 10 the one-sided band search keeps a band that needs fine word -30, the loop never locks and ``cal_fail`` never rises.
     - high
     - The search ends by counting both neighbours and keeps the band nearest 128. Lock and store times out after 8,192 cycles instead of 4,096, as the clamped integrator of R19 needs. It then tries once more on the adjacent band that the integrator points to, and a second time-out sets ``cal_fail`` and the N's bit in the failure mask.
     - Logic bench: each cold start counts every stored band with its neighbours and requires the nearest, and the cases ``band_residual`` and ``cal_fail`` cover the kept band and the time-out (results in the Logic bench page). ``tests/test_control.py`` (``test_replay_failure``) holds the RTL to its Python copy through a failed calibration. The loop bench's presets use the same search (``calibration.search_band``, tested in ``tests/test_calibration.py``).
   * - R3
     - Registers on the 100 MHz reference see only the beat of a 100 MHz divided clock, so every trial band reads slow.
     - high
     - A counter clocked by ``div_clk`` inside a synchronised window, read after the window has crossed back as a done flag. It has 13 bits instead of 9, because the band steps are counted over 1,024 cycles (R21).
     - ``tests/test_control.py`` checks the count of a known rate on the Python copy (``test_frequency_count_known_rate``), and its replay tests hold the RTL to the copy on every cycle. The logic bench's cold starts run the counter on the plant's divided clock.
   * - R4
     - The constant-gm current's temperature swing moves the DCO range off the specification (f_low 0.505 GHz at the slow corner).
     - high
     - A 2-bit coarse range (x1, 1.26, 1.59, 2.0) chosen at start-up. The divider counts at 1.2 times the DCO's highest frequency.
     - DCO bench at three corners (dco_low, dco_high and dco_overlap met on the schematic). At the crossings of the specification's ranges every other block holds, but the DCO misses dco_high at ss and -40 °C (0.621 GHz) and dco_low at ff, 125 °C and 1.14 V (0.668 GHz), and both misses are open (Crossings of the specification's ranges, schematic). The divider counts correctly at 2.1 GHz at the slow corner, but its duty misses 40 to 60% there, and the miss is on the pending list.
   * - R5
     - A bias filter below 100 kHz is slower than start-up, so the first band-search window sees 25 to 65% of the ring current. Filtering the DAC would cost about 86° of phase.
     - medium
     - Only the bias mirror is filtered, the DAC current joins after the filter, and ``settle`` shorts the filter resistor until calibration ends.
     - DCO bench: frequency after ``en`` and after a 64-LSB step, with ``settle`` high and low. The model's plant carries the bias start and the filter's settling after ``settle`` falls, fitted to block runs at each corner (``tests/test_timedomain.py``, ``test_bias_curves_time_constant``).
   * - R6
     - A hop's first divided edge lands up to 1 ns off, the code saturates for 11 to 16 cycles, and the rule of 8 saturated cycles declares loss of lock on ordinary hops.
     - medium
     - Both loss-of-lock rules are blanked for 256 cycles after an N write, a preset or a drift step, re-acquisition keeps the stored presets, and every hop realigns the divider.
     - Logic bench: the cases ``hop`` and ``loss_of_lock`` and the hops to every N in each cold start (results in the Logic bench page). The model's worst hop over ten start phases takes 0.73 µs at typical (model bench, hop_us). The divider's realignment is covered under S5.
   * - R7
     - The CPU budget left out the reruns of block benches, about 223 CPU minutes in all.
     - medium
     - Short DCO points, only the block runs that each bench needs, and ``minutes`` on every bench.
     - The measured times are in the simulation cost page. They are well above the plan's, because the kit's PSP model costs about 10 µs per transistor and Newton iteration, so the loop runs as the specification's two runs (R12). The last CI run took 48.9 minutes on 8 cores, over the 40 it is held to, and is on the pending list. The logic bench's own cost is in the Logic bench page.
   * - R8
     - Whole-cycle counts in gain normalisation err by ±7% at the fast corner.
     - low
     - K = 16 and eight passes with staggered starts. A ramp of 4 LSB lasted long enough to count part of the fine step that reaches the ring through the filtered mirror gate, which set g low and the fast corner's bandwidth to 1.42 MHz, so K was raised to 16 (Design failures, Model and calibration).
     - Model cold starts on the plants fitted at the three corners give a·kp of 0.087, 0.089 and 0.077 and 1.85, 1.92 and 1.63 MHz at typical, slow and fast. The model bench at typical gives g words of 171 to 178 for N = 5 to 10 and 1.854 MHz, 0.59 dB and 74.9° (model). The logic bench's cold starts run the same normalisation in the RTL. The loop bench still sets g from the measured TDC step and DCO gain.
   * - R9
     - A TSPC flop may invert, which would move lock to the falling edge of the divided clock. The flicker corner is the main risk to jitter.
     - low
     - The decode follows the delivered polarity and the TDC bench checks the code's sign.
     - TDC bench: ``late_code`` is -6.5 at every corner, and the post fails on a non-negative code. The model's noise part fits the DCO's flicker noise (``tests/test_noise.py``, ``test_flicker_fit_recovers_its_parts``) and puts its corner at 16.9 MHz at the slow corner (model bench). The jitter row is not met (R16).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Warming after calibration moves the ring past the fine word's reach. The DCO schematic at band 16 and fine word 256 (range 2, typical process) runs at 640.0 MHz at 25 °C and 689.5 MHz at 38 °C, 7.7% faster, while the fine word spans 593.5 to 684.2 MHz. The fine word reaches its end and the band search then runs on the live tile clock.
     - high
     - Before the fine word reaches an end (integrator at or above 447 LSB or below 64 LSB), the logic steps one band and shifts the integrator by that band's measured step in the same update. The binary search never follows drift.
     - The two DCO runs above (``blocks.dco_frequencies`` at 25 and 38 °C). The logic bench's case ``drift_step`` (results in the Logic bench page), and ``tests/test_control.py`` (``test_replay_operation``), whose sequence steps a band, cover the tracking.
   * - S2
     - The zero code is a dead zone. At a 60 ps step the loop wanders across it with about 17 ps rms near 1 MHz, which a white-noise budget does not show.
     - high
     - The decode is count minus 6.5, carried in half steps, so lock sits on a tap edge. Quantisation jitter comes from a cycle model with the TDC bench's thresholds, the logic's own filter and DCO noise injected. Bandwidth and peaking still come from the linear loop gain (T2).
     - ``tests/filter_tb.sv`` checks the decode, and ``tests/test_noise.py`` the cycle model (``test_tdc_word_and_decode_agree_on_sign``, ``test_cycle_model_pulls_a_frequency_offset_back_into_lock``). The jitter row is not met (R16, R18).
   * - S3
     - A hop after drift reloads a stale preset, blanking ends while the phase still slips, and a second failure sets ``cal_fail``.
     - high
     - A hop while locked records the old N's drift since calibration, and the new N's preset adds it, moving one band by its stored step when the sum leaves the drift margin. Both loss-of-lock rules are blanked for 256 cycles after the preset. A re-acquisition is then judged by the fine word's ends and a time-out of 8,192 cycles alone, instead of blanking the saturation rule until first lock or 4,096 cycles, because a pull-in saturates the code for thousands of cycles.
     - The logic bench's case ``hop_after_drift`` (results in the Logic bench page). The model's hop after +20 °C takes 0.58 µs at typical (model bench).
   * - S4
     - Picking the range at N = 7 accepts band 16 anywhere from 620 to 780 MHz and leaves N = 5 with 1.8% of margin.
     - medium
     - The range is picked at N = 6 (count nearest 128, band 16 nearest 600 MHz), which puts band 16 between 531 and 669 MHz.
     - The logic's range step, the DCO bench and the loop bench's presets use the N = 6 rule (``tests/test_calibration.py``, ``test_pick_range_nearest_either_side``), and the replay tests hold the RTL's range step to its Python copy. Band 16 in the picked range is 640, 623 and 575 MHz at the typical, slow and fast corners.
   * - S5
     - The divider's reset is released from a reference edge, asynchronously to the DCO clock, so its flops can leave reset on different clocks.
     - medium
     - Two flops on ``clk`` synchronise the release inside the divider, and the held state absorbs their delay, so the first rising edge comes N clocks after the release for every N.
     - Divider design bench: 18 release phases per corner, first edge within one clock period of N clocks after release at every corner.

Change to the TDC line
----------------------

The TDC line differs from the plan. A TSPC flop needs about 80 ps more setup for falling data than for rising data, so on a 12-inverter line the thresholds of alternate taps crossed over. The line now has 24 inverters and every second one is sampled, so every flop sees a rising edge and one step is two inverter delays. The even outputs are re-inverted after their flops, so the decode is unchanged. The change was reviewed against the specification and the plan by a reviewer with no part in it, with a cycle-level loop model and two transients of the TDC netlist.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - With the plan's decode (count 6 is the zero code) the dead zone at the slow corner is ±42.6 ps. DCO thermal noise alone wanders across it in about 570 cycles, and a cycle-level loop gives 22 to 24 ps of integrated jitter at the slow corner against the specification's 15 ps.
     - high
     - The decode is count minus 6.5 in half steps (S2). The code range is -6 to +5 steps, and the lock window is counts 6 and 7.
     - ``tests/filter_tb.sv`` checks the decode. The datasheet states the range and lock window. The jitter row is not met, with jitter_ps at 30.8 ps at the slow corner (model bench), and is on the pending list.
   * - T2
     - In lock the TDC reports only counts 6 and 7, so it acts as a two-level detector. The noiseless loop limit-cycles by 18 ps peak to peak at the slow corner, and with 3 ps of reference phase modulation the closed loop reads +1.1 dB at 2 MHz and +5.7 dB at 8 MHz where the linear model gives -3.8 and -13.8 dB. The model's bandwidth and peaking do not describe the locked loop's small-signal response.
     - medium
     - The noise part's cycle model carries the TDC bench's thresholds and saturation, so it has the two-level detector and its limit cycle, and jitter_ps takes the larger of its result and the phase-domain estimate. Bandwidth and peaking still come from the linear loop gain, and neither a lower loop gain in lock nor a dither is built.
     - ``tests/test_noise.py`` for the cycle model. The jitter row is not met (R16), and both it and the two-level loop gain are on the pending list.
   * - T3
     - Logic written from the plan's sentence that odd taps arrive inverted would un-invert the wrong half, flip the code's sign and lock on the falling edge of the divided clock.
     - low
     - The even taps (q0, q2 to q10) arrive inverted, as the register guide and the decode state.
     - ``tests/filter_tb.sv`` fails with the mask swapped. TDC bench: ``late_code`` negative at every corner.
   * - T4
     - Ramp increments of 8 ps are 0.09 to 0.19 LSB, so the DNL resolution cannot show the plan's 0.1 LSB sigma, and 4 of the 20 mismatch samples have run.
     - low
     - Bisect each threshold to 1 or 2 ps, and run the twenty samples.
     - The twenty samples run in every sign-off run at the slow corner. The TDC bench now places offsets in passes only where a threshold lies and reads each threshold to 6.5 ps, 0.10 LSB at the slow corner (0.14 and 0.20 LSB at the typical and fast corners), not the 1 to 2 ps of the fix.

Review of the first loop
------------------------

The first landed loop was reviewed with its netlists, logic, benches, pending list and first sign-off run, and three new runs. A reviewer of the revised plan then worked its cases through a cycle model of the loop. A run named as "not built yet" belongs to a later part of the design.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The loop started before the DCO's bias node had charged. The ring ran at 713, 941 and 976 MHz in successive 50 ns windows, the divided edge came 5 ns late and the phase slipped a whole reference cycle.
     - high
     - The loop runs start from the operating point with the bias already on, as the sequencer's 2 µs wait leaves it, and the model's cold start carries the bias time constant.
     - Ten transistor cycles of the loop bench: bias and ``settle`` are on from the operating point at every corner. The model's plant carries the bias start fitted to a block run (``tests/test_timedomain.py``, ``test_bias_start_slows_the_ring``), and its cold start takes 593 µs at typical (model bench). The stretch row for cold start (200 µs) is missed, because calibrating every N takes that long.
   * - R11
     - Saturated codes wound the integrator up by 5.6 LSB at typical and 30 LSB at slow, and with ki = kp/128 the tail held the phase more than 1.5 steps off for the whole run.
     - high
     - On a saturated code the integrator takes the largest unsaturated code. kshift stays 7, and no run has weighed kshift = 6.
     - ``tests/filter_tb.sv`` checks the integrator on counts 0 and 12. The settling run locks from a 10-step error within about 10 cycles at every corner.
   * - R12
     - 0.5 µs of the whole transistor loop took 2,471 s of CPU, so a settling run would take hours a corner, and CI took 74 minutes.
     - high
     - The specification's two runs: the settling run with the oscillator and divider fitted to their block runs, and ten reference cycles with every block as transistors, started in lock, giving lock_count, lock_sign, spur, power and duty.
     - Loop bench at every corner, with the model's step response run from the state of each run (R1, R22). CPU minutes are in the simulation cost page.
   * - R13
     - The DCO runs 7.7% faster at 38 °C than at 25 °C at fixed codes, more than the fine span.
     - high
     - Drift tracking by stored band steps, and hop presets corrected by the drift since calibration, in the logic and in the model. The model bench prints the DCO's temperature coefficient at every corner.
     - The logic bench's cases ``drift_step``, ``hop_after_drift`` and ``temperature_jump`` (results in the Logic bench page). The model's hop after +20 °C takes 0.58 µs at typical (model bench). The coefficient is 0.33 to 0.99 %/°C over the corners and crossings (Crossings of the specification's ranges, schematic), so tracking is needed at every corner.
   * - R14
     - Calibration with ``settle`` high and operation with it low differ by about 14 LSB and 1.6 times in fine gain.
     - high
     - Calibration runs in the operating state. ``settle`` falls after the band search, and the band steps, lock and store and gain normalisation follow with it low.
     - The logic bench's cold starts, on plants that carry the frequency shift and fine-gain change of ``settle`` fitted at each corner (``tests/test_timedomain.py``, ``test_frequency_follows_words_settle_and_temperature``). Both loop bench runs and the block runs that fit them still keep ``settle`` high, so they agree with each other but not with the operating state.
   * - R15
     - The tile clock's duty is 61.6%, because it comes from ring stage one through one squaring inverter.
     - medium
     - A balanced squaring stage or a duty-correcting output stage, printed at every corner.
     - The ten transistor cycles print ``duty_pct`` at every corner. The stage is not changed yet, and the miss is on the pending list.
   * - R16
     - The TDC step is two inverter delays, 85 ps at the slow corner, which raises TDC quantisation to about 5.8 ps of jitter.
     - low
     - None to the TDC. The model's noise part now carries quantisation with the measured step, and the jitter no longer closes near 9 ps.
     - TDC bench at every corner. The model bench gives jitter_ps of 50.6 ps at typical and 30.8 ps at the slow corner, and the DCO's L(1 MHz) is -77.5 dBc/Hz at typical, of which the PMOS bias rail ``psum`` alone gives -77.7 dBc/Hz (model). At the slow corner L(1 MHz) is -81.3 dBc/Hz. The jitter row is not met and is on the pending list.
   * - R17
     - The spur row was read on a loop that had not locked.
     - low
     - Read the spur on the locked transistor cycles.
     - Ten transistor cycles, started in lock, at the typical corner.
   * - R18
     - A decode with a zero code lets the phase wander across a whole step, which gives 24 ps of jitter in a cycle model.
     - high
     - The decode has no zero code, and ``jitter_ps`` takes the larger of the phase-domain and cycle-model estimates.
     - ``tests/filter_tb.sv`` checks the decode, and ``tests/test_noise.py`` both estimates. The model bench at typical gives 50.6 ps from the phase domain and 40.2 ps from the cycle model, so jitter_ps is 50.6 ps (model). The jitter row is not met (R16).
   * - R19
     - Holding the integrator on saturated codes stops acquisition of a target 2.5% from the kept band.
     - high
     - The integrator takes the clamped linear code on a saturated code, and the lock time-out is 8,192 cycles.
     - ``tests/filter_tb.sv`` for the integrator. The logic's lock and store and its time-out run in the logic bench's cold starts, and its case ``band_residual`` starts the loop from a band about half a step off target (results in the Logic bench page).
   * - R20
     - Calibration starts while the bias filter still moves, and the sum of the two counts reads the gain low by e²/K².
     - high
     - After ``settle`` falls the logic waits WAIT + 1 cycles, 2,049 by default (20.5 µs), about ten of the bias filter's time constants of 1.7 to 2.2 µs. It takes a from the sum of the rates 2^18/T of the rising and falling ramps.
     - The logic bench's cold starts, on plants that carry the filter's settling after ``settle`` falls. ``tests/test_control.py`` (``test_replay_operation``) holds the RTL to its Python copy through the wait and the gain ramps.
   * - R21
     - A band step known only to 0.78% keeps the clock over 0.1% off for 4.6 µs after a drift step.
     - high
     - At calibration the logic counts each stored band at fine words 256, 0 and 511 and both neighbours at 256 over 1,024 cycles, and stores the steps down and up in fine LSB for each N. Both loss-of-lock rules are blanked for 256 cycles after a drift step.
     - The logic bench's case ``drift_step`` (results in the Logic bench page), and ``tests/test_control.py`` (``test_replay_operation``), whose sequence steps a band.
   * - R22
     - No run compared the transistor oscillator's loop response with the model, so a fine gain read in the wrong state would pass.
     - medium
     - The ten transistor cycles start with the 4-step reference step, and the model started from the state at their first sample is held to their edge-time phase (model_transistor).
     - The loop bench runs the cycles and the model from their state at every corner. The figures are in the datasheet.

Review of the first calibrated loop
-----------------------------------

The calibrated loop was reviewed with its netlists, logic, model, pending list and last sign-off run, and with new runs of a single kit device, a ten-stage TDC line with estimated extraction loads, the noise part and the loop bench. The findings on the DCO, the fine DAC, the model and CI's time belong to later parts of the design, and only those that the drawn TDC answers are listed here, with the part of R32 that the TDC bench answers and R38, which the logic's split into modules answers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - Kit devices wider than 10 µm a finger leave the model's valid range. Among them the TDC's second clock driver stage (16 µm and 8 µm single fingers).
     - high
     - In the TDC every device is at most 10 µm a finger. The line's inverters are two fingers each around a shared drain, and the clock driver is drawn as 6 and 16 fingers of 1.0 µm (p) and 0.5 µm (n). The DCO's wide devices are not changed yet.
     - LVS of the drawn TDC matches the schematic's fingers (sign-off run of the TDC configuration). The DCO's devices are on the pending list with the DCO rows.
   * - R27
     - Drawn, the TDC step was estimated at 94.5 to 101 ps at the slow corner against 100 ps, with about 2.5 fF on inner nodes and 5 fF on taps.
     - high
     - The line and samplers are drawn at pitches of 4 and 8 µm, so every tap reaches its sampler by one straight Metal3 drop. A tap carries about 2.9 fF and an inner node about 2.0 fF in the extracted netlist, and the two-finger inverters share their drains. The inverters were not upsized.
     - TDC bench on the extracted layout at every corner (tdc_step and tdc_step_drawn): 46.4, 64.5 and 33.0 ps at the typical, slow and fast corners in CI's sign-off run, and 62.6 ps at ss, -40 °C in a run of the bench before it read its thresholds in passes. The figures are in the datasheet.
   * - R32 (in part)
     - CI costs 330 CPU minutes and 44 to 49 minutes of wall on 8 cores; the TDC's 20 mismatch samples take a third of it.
     - medium
     - The TDC bench reads its thresholds in passes, a coarse ramp and then offsets only inside the intervals that still hold a threshold, to 6.5 ps (0.10 LSB at the slow corner) in about 70 cycles where its ramp took 151 at 8 ps. Each bench runs at most three ngspice processes at once (the model bench two), and the TDC bench runs at a lower priority, so that the loop benches keep the cores for their long runs. The rest of the fix (the benches' CPU table and the whole run within 40 minutes) is not built.
     - CI's sign-off run of both configurations: tdc_dnl reads 0.074 to 0.212 LSB over the 20 samples, and the run's times are in the simulation cost page.
   * - R38
     - Yosys with the kit's typical Liberty mapped the logic to 15,847 cells, 0.20 mm² and 1,280 flip-flops, ten times the analog blocks, and with every flop on the reference its clock alone would take about 1.3 mW against the plan's 1.0 mW for all the logic.
     - medium
     - The logic is split into one module a function. One table port serves calibration, preset and operation, g·kp is held in a register, rate_sum·kp is formed by shift and add in the shared arithmetic unit, and 76 of the kit's clock gates (``sg13g2_lgcp_1``) stop every table field and every register group that is idle in lock, so 126 of the 1,295 flops take the reference in lock at N = 10. The paths that then missed setup at the slow corner were shortened, which cost area back. Narrower words and latch tables followed with R42.
     - The replay test's gate check: no gate opens over the operation case's locked cycles. The frugal logic of R42 then took the logic to 5,678 cells in Yosys, with 136 flops on the ungated reference in lock, and its power in lock is read from a trace of the routed netlist (R43, flow bench in CI's sign-off run).

Review of the drawn TDC and the logic's flow
--------------------------------------------

The drawn TDC and the logic's flow were reviewed with the RTL's modules, the flow's configuration and constraints, the flow bench, the loop bench's figures and CI's record. The findings on the model, the transistor cycles and CI's time (R40, R45) and on hops after drift (R41) belong to later parts of the design. Those that the frugal logic and the flow bench answer are listed here, with the findings of the review of the revised logic plan that followed (R47 to R51).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R42
     - Split into modules the logic still mapped to 12,660 cells in Yosys and 17,119 in the flow's own synthesis, whose detailed routing took 168 CPU minutes, and its preset missed setup at the slow corner.
     - high
     - The tables of each N hold band 5, integrator 10, g 8 and a 12-bit drift offset behind one write port and one read port, in latches behind registered write buses, and one 9-bit step a band is shared by every N. The filter shares one product between kick and integrator with 22-bit sums, g·kp and the saturated kick are formed by one shift-and-add unit after a write, presets and drift run through one adder over several cycles, the band search holds three counts, and the divider is 20 bits and serial.
     - Yosys with the typical Liberty maps the logic to 5,501 cells and 92,292 µm², and the flow's own synthesis to 6,532 cells and 95,367 µm², within the cell bound once the table and band-step read ports place the kit's four-way multiplexer cell (attempts in the design failures page); the table by module is in the datasheet. The replay tests hold the RTL to its Python copy cycle by cycle (``tests/test_control.py``), and the logic bench passes its eleven cases.
   * - R43
     - The clock tree was all sg13g2_buf_16, and that, not the gates, took 4.6 of the 6.73 mW that the documents gave for the logic.
     - medium
     - The tree builder's buffer list holds sg13g2_buf_2 and sg13g2_buf_4 only. power_logic is read at typical from a trace of the routed netlist itself in lock: the flow's netlist in Icarus with the kit's cell models, brought from a cold start to lock by the inputs that the Python copy records around the typical plant, then ``read_vcd``.
     - Flow bench (power_logic): 2.16 mW at typical over 2,000 locked cycles, 1.29 mW of it the clock network, against the plan's 1.0 mW. The bench compares the netlist's lock flag, band and fine words with the Python copy at every step.
   * - R44
     - The flow bench ran by ``make flow`` only, so seven rows were never judged, and it stopped on 81 drivers without parasitics, every one a clock tree load cell that drives nothing.
     - medium
     - The flow bench is the command bench ``flow`` of the models' configuration, on three cores. Its parasitics check counts only drivers that have a load, and a missing report section or an unparsed line fails it. At the other corners, where only the area's row reads a figure, it reports the floorplan's core.
     - Flow bench (flow_drc, flow_antenna and the four slack rows): 0 violations, setup slack 0 ns at the table latches and +0.26 ns elsewhere at the slow corner, hold +0.24 and +0.07 ns. The parsers' known answers and garbled reports are in ``tests/test_flow_bench.py``.
   * - R46
     - A newcomer's ``make`` ended in a make error after the loop's figures, because ``signoff sim`` exits non-zero while a row is missed, and the README did not say so.
     - low
     - The README says what ``make`` prints, that it exits non-zero while a row that it runs is missed, and that the missed rows are listed in the pending list.
     - The README's getting-started section.
   * - R47
     - Band steps of 8 bits cannot hold a step of 350 LSB at the slow corner.
     - high
     - Band steps are stored in 9 bits.
     - ``tests/test_control.py`` (``test_a_step_above_255_lsb_is_kept_and_used``): a step of 350 LSB is written, read back and used by a drift step.
   * - R48
     - Two band steps for each N broke tracking across several bands, where a step changes by 2 to 3% from one band to the next.
     - high
     - One 9-bit step a band pair is shared by every N, measured once for the whole bank at N = 5 after the search, each count after the DCO's step has landed.
     - ``tests/test_control.py`` (``test_a_hop_after_drift_uses_each_band_s_own_step``): a preset walks three bands, each with its own step. The stored steps lie within 4% of the plants' static steps at the three corners (model).
   * - R49
     - An N write just after a drift step recorded the drift one band step off, because the anchor moved a cycle before the integrator's shift.
     - medium
     - The anchor moves on the edge of the integrator's jump or shift, and a drift capture waits a cycle while the anchor's move holds the adder.
     - ``tests/test_control.py`` (``test_an_n_write_in_the_cycle_of_a_drift_step_records_the_drift``): a write in the request cycle and one in the landing cycle both record the drift within 1 LSB.
   * - R50
     - The flow's line in the CPU table was half of the measured routing, and the first routing pass left 8,259 violations.
     - medium
     - The flow's synthesis maps for area, cells are padded by a site on each side, and global routing keeps 65% of Metal2, 50% of Metal3 and 10% of Metal4 and Metal5 free, so long routes move up.
     - Flow bench: the first pass leaves 1,846 violations and the tenth none, and the whole bench takes 22 CPU minutes on three cores, 9.7 minutes of wall on an idle machine and 15 in CI. The stage times are in the simulation cost page.
   * - R51
     - The filter's 22-bit sum wrapped once the kick passed about 1.05 M (S = 56, g = 189, kp of 50 or more), while the Python copy clamped.
     - low
     - The saturated kick is capped at 2^20 - 1 before the sum, and the Python copy has the same widths and the same clamp.
     - ``tests/filter_tb.sv`` (the largest kick that the register port accepts, at the top, at zero and from the centre) and ``tests/test_control.py`` (``test_filter_clamps_the_largest_kick``).
