"""Closed loop: the settling run and ten transistor cycles"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks, cosim, measure, timedomain
from .loopgain import KI_SHIFT, KP_WORD, REFERENCE_PERIOD
from .tdc_bench import INVERTED

ROOT = Path(__file__).resolve().parents[2]
N = 10
FIRST_EDGE = 5e-9
RESET_RELEASE = 15e-9
EDGE = 50e-12
LOCK_COUNT = 6
LOCK_CYCLES = 30
STEP_STEPS = 4.0
SETTLED_STEPS = 1.5
SATURATION = 32

# settling run: loop closed at this cycle, with the first divided edge aimed this many steps late
SETTLING_LOOP_AT = 17
START_ERROR_STEPS = -8.0
SETTLING_CYCLES = 40
RESPONSE_CYCLES = 45
SETTLING_MAX_STEP = "50p"

# transistor cycles: the logic takes its presets through the register port, a write each reference
# cycle up to cycle 13, so the reference runs at PRESET_PERIOD over its first PRESET_EDGES edges,
# which ends the writes by 39 ns where the product's 10 ns would take until 140 ns and a quarter of
# the run. The DCO starts once its words are set, after the load at cycle 12 (36 ns), and runs
# RING_START before the divider is released. The ring speeds up by about 0.7% over the first 70 ns
# after its start (typical), which the ten cycles must not carry.
CYCLES = 10
PRESET_PERIOD = 2.5e-9
PRESET_EDGES = 18
WORDS_SET = 52e-9
RING_START = 120e-9
CYCLES_MAX_STEP = blocks.LOOP_MAX_STEP

# XSPICE devices lower trtol to 1 for the whole circuit. Both runs keep ngspice's default of 7,
# which takes a third less time.
TRTOL = blocks.LOOP_TRTOL
# the kit buffer on a control line, from the start of its input ramp to half the supply
BUFFER_DELAY = 60e-12

SETTLING_VECTORS = ["v(ref)", "v(xtop.div_clk)", *[f"v(tdc_q{k})" for k in range(12)]]
CYCLES_VECTORS = SETTLING_VECTORS + ["v(xtop.clk)", "v(clk_out)", "i(vavdd)", "i(vdvdd)"]
BENCH_DRIVEN = ("bias_en", "dco_en", "settle", "div_rst_n")


def reference_edges(cycles, shift_from=None, shift=0.0, fast=0):
    """Rising edges of the reference source, the first fast of them PRESET_PERIOD apart and the
    rest REFERENCE_PERIOD apart, later by shift from the cycle shift_from on."""
    spacing = np.full(max(cycles - 1, 0), REFERENCE_PERIOD)
    spacing[:fast] = PRESET_PERIOD
    edges = FIRST_EDGE + np.concatenate(([0.0], np.cumsum(spacing)))
    if shift_from is not None:
        edges[shift_from:] += shift
    return edges


def edge_periods(edges):
    """The period that each reference edge starts: the time to the next edge, at most REFERENCE_PERIOD."""
    edges = np.asarray(edges, dtype=float)
    return np.minimum(np.diff(edges, append=edges[-1] + REFERENCE_PERIOD), REFERENCE_PERIOD)


def edge_points(edge, vdd, period=REFERENCE_PERIOD):
    """Times and levels of one reference period with 50 ps edges, high for half of it."""
    fall = edge + period / 2
    return [(edge, 0), (edge + EDGE, vdd), (fall, vdd), (fall + EDGE, 0)]


def reference_source(edges, vdd):
    """A PWL reference source, one period a rising edge."""
    points = ["0 0"] + [f"{time * 1e9:.6f}n {level}" for edge, period in zip(edges, edge_periods(edges))
                        for time, level in edge_points(edge, vdd, period)]
    return "Vref ref_in 0 pwl(" + " ".join(points) + ")"


def edge_at_node(cycle, runs, edges):
    """When reference edge number cycle crosses half the supply at the TDC's input."""
    return edges[cycle] + EDGE / 2 + runs["ref_delay"]


def instances(text):
    """The loop netlist with continuation lines joined."""
    return re.sub(r"\n\+\s*", " ", text)


def settling_netlist(folder, runs, phase0):
    """The loop netlist with the oscillator and divider as one fitted stand-in."""
    lines = instances((ROOT / "analog" / "top.sp").read_text()).splitlines()
    dco = [line for line in lines if line.startswith("Xdco ")]
    div = [line for line in lines if line.startswith("Xdiv ")]
    if len(dco) != 1 or len(div) != 1 or not dco[0].endswith(" shevrin_dco") or not div[0].endswith(" shevrin_div"):
        raise ValueError("the loop netlist must place shevrin_dco and shevrin_div once each")
    dco_nodes = dco[0].split()[1:-1]
    div_nodes = div[0].split()[1:-1]
    if div_nodes[2] != dco_nodes[-1]:
        raise ValueError("the divider is not clocked by the DCO")
    parameters = (f"f_fit={runs['f_fit']:.9g} band_fit={runs['band']} fine_fit={runs['fine_fit']} "
                  f"lsb_hz={runs['lsb_share'] * runs['f_fit']:.6g} phase0={phase0:.6f} "
                  f"delay={runs['div_delay']:.6g} edge={runs['div_edge']:.6g}")
    stand_in = " ".join(["Xosc", *dco_nodes, *div_nodes[3:], "shevrin_osc_behav", parameters])
    text = "\n".join(stand_in if line is dco[0] else line for line in lines if line is not div[0])
    path = Path(folder) / "top.sp"
    path.write_text(text + "\n")
    return "\n".join([f'.include "{ROOT / "benches" / "osc_behav.sp"}"', f'.include "{path}"'])


def deck(title, netlist, reference, end, max_step, vectors, driven=(), before=(), during=(), trtol=None,
         reset=RESET_RELEASE):
    """The closed loop with the logic co-simulated, its reset released at reset.

    driven lists control lines that the bench holds; before and during are control
    lines run before the transient and at a stop within it."""
    controls = [f"bench_{name}" if name in driven else f"{name}_d" for name in blocks.CONTROL_PINS]
    logic = [f"logic_{name}" if name in driven else f"{name}_d" for name in blocks.CONTROL_PINS]
    taps = " ".join(f"tdc_q{k}" for k in range(12))
    return "\n".join([
        title,
        blocks.corner_includes(),
        netlist,
        f'.include "{ROOT / "benches" / "cosim.inc"}"',
        "Vavdd avdd_in 0 {vdd}", "Ravdd avdd_in avdd 2",
        "Vdvdd dvdd_in 0 {vdd}", "Rdvdd dvdd_in dvdd 2",
        "* reference through a kit buffer on its own supply, as the tile's clock tree delivers it",
        "Vrefvdd refvdd 0 {vdd}",
        reference,
        "Xref_buffer ref ref_in refvdd 0 sg13g2_buf_1",
        f"Vrst rst_n 0 pwl(0 0 {reset * 1e9:g}n 0 {reset * 1e9 + 0.05:g}n {{vdd}})",
        *[f"Rlogic_{name} logic_{name} 0 1meg" for name in driven],
        f"Xtop avdd 0 dvdd 0 ref ref_d {' '.join(controls)} {taps} div_clk_d clk_out shevrin_top",
        "* the tile's clock input, as the specification gives it",
        "Ctile clk_out 0 200f",
        f"Xlogic rst_n ref_d div_clk_d {taps} {' '.join(logic)} locked cal_done cal_fail shevrin_logic",
        ".options method=trap klu",
        ".control",
        "set wr_singlescale",
        *([f"set xtrtol={trtol}"] if trtol else []),
        *before,
        f"tran 5p {end * 1e9:.3f}n 0 {max_step}",
        *during,
        f"wrdata loop.txt " + " ".join(vectors),
        "quit",
        ".endc",
        ".end", ""])


def presets(runs, integ, loop_at):
    """The logic's presets for a run."""
    return {"range": runs["range"], "n": N, "band": runs["band"], "integ": integ, "gain": runs["gain"],
            "kp": KP_WORD, "kshift": KI_SHIFT, "saturation": SATURATION, "loop_at": loop_at}


def release_time(runs, edges, loop_at):
    """When the logic releases the divider: the rising reference edge after the write at loop_at - 2."""
    return edge_at_node(loop_at, runs, edges) + runs["logic_delay"]


def settling_run(folder, runs):
    """Loop from presets with a phase error, then a 4-step reference step, on the stand-in."""
    folder = Path(folder) / "settling"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = blocks.supply()
    step = runs["step"]
    first = SETTLING_LOOP_AT + 1
    step_at = first + SETTLING_CYCLES
    total = step_at + RESPONSE_CYCLES
    edges = reference_edges(total + 2, step_at, STEP_STEPS * step)

    # place the first divided edge START_ERROR_STEPS from lock, late when negative
    target = edge_at_node(first, runs, edges) + runs["lock_offset"] - START_ERROR_STEPS * step
    released = release_time(runs, edges, SETTLING_LOOP_AT)
    phase0 = N - (target - runs["div_delay"] - released) * runs["f_fit"]
    print(f"settling run: first divided edge aimed {-START_ERROR_STEPS:g} steps late, phase0 {phase0:.3f}", flush=True)

    cosim.build(folder, presets(runs, int(round(runs["fine"] * 1024)), SETTLING_LOOP_AT))
    netlist = settling_netlist(folder, runs, phase0)
    end = edges[total] + 0.6 * REFERENCE_PERIOD
    text = deck(f"Shevrin settling run at N = {N}, oscillator and divider fitted", netlist,
                reference_source(edges, vdd), end, SETTLING_MAX_STEP, SETTLING_VECTORS, trtol=TRTOL)
    _, cpu = blocks.run_ngspice(text, folder, "settling")
    print(f"settling_cpu_s = {cpu:.0f}")
    return settling_comparison(folder, runs, vdd, edge_at_node(step_at, runs, edges))


def settling_comparison(folder, runs, vdd, step_time):
    """Figures of the settling run's record, and the model's response from its state before the step."""
    folder = Path(folder)
    step = runs["step"]
    t, columns = measure.read_wrdata(folder / "loop.txt")
    if columns.shape[1] != len(SETTLING_VECTORS):
        raise ValueError(f"the settling record holds {columns.shape[1]} vectors, not {len(SETTLING_VECTORS)}")
    errors, samples, offsets = cycle_errors(t, columns[:, 0], columns[:, 1], columns[:, 2:14], vdd / 2, step)
    np.savetxt(folder / "lock_errors.txt", np.column_stack([samples, errors]), fmt="%.6g")
    figures = settling_figures(errors, samples, step_time)

    # rest the model's TDC where the loop rested over the cycles before the step
    last = int(np.nonzero(samples < step_time)[0][-1])
    locked = slice(last + 1 - LOCK_CYCLES, last + 1)
    rest = resting_offset(offsets[locked], sampled_counts(t, columns[:, 0], columns[:, 2:14], vdd / 2,
                                                          samples[locked]))
    print(f"model: TDC lock threshold moved by {(rest - runs['lock_offset']) * 1e12:+.1f} ps from the TDC passes' "
          f"to where the loop rests", flush=True)

    # run the model from the state at the last sample before the step
    after = errors[last + 1:]
    trace = read_trace(folder / "cosim_trace.txt")
    state = model_state(runs, trace, samples[last], offsets[last])
    lock = float(np.mean(offsets + errors * step))
    params = timedomain.lock_moved(model_params(runs), rest)
    predicted = timedomain.step_response(params, state, after.size, STEP_STEPS, lock)
    np.savetxt(folder / "model_errors.txt", np.column_stack([samples[last + 1:], after, predicted]), fmt="%.6g")
    overshoot, settling = step_response(predicted, STEP_STEPS, after.size - LOCK_CYCLES)
    print(f"model from the state before the step: overshoot {overshoot:.1f}%, {settling} cycles", flush=True)
    return {**figures, "model_overshoot_pct": overshoot, "model_settling_cycles": settling,
            "overshoot_error_pct": relative_error(overshoot, figures["step_overshoot_pct"]),
            "settling_error_pct": relative_error(settling, figures["step_settling_cycles"])}


def relative_error(model, transistors):
    """The model's error against the transistors, in percent of the transistors' figure.

    Two responses that both show none of a figure agree exactly."""
    if transistors == 0:
        if model == 0:
            return 0.0
        raise ValueError(f"the model gives {model:g} where the transistors give 0, so no relative error exists")
    return 100.0 * abs(model - transistors) / abs(transistors)


def model_params(runs):
    """The model's plant at this corner, with its DCO as the straight line that the stand-in uses."""
    f_fit = runs["f_fit"]
    return timedomain.PlantParams(
        corner=os.environ.get("SIGNOFF_CORNER", ""), temperature=float(os.environ.get("SIGNOFF_TEMP", 25)),
        crange=0, range_scale=[1.0] * 4, band_frequencies=[f_fit] * 32, lsb_share_high=runs["lsb_share"],
        lsb_share_low=runs["lsb_share"], settle_shift=0.0, tempco=0.0, thresholds=runs["thresholds"],
        step=runs["step"], ref_delay=runs["ref_delay"], div_delay=runs["div_delay"],
        logic_delay=runs["logic_delay"], start_times=[0.0, 1.0], start_shares=[1.0, 1.0],
        settle_times=[0.0, 1.0], settle_shares=[1.0, 1.0], filter_tau=1e-6, kick_share=0.0).check()


def logic_state(trace, sample):
    """The filter at a sample: the fine word acting there, the integrator, and the code that the
    logic applies at its next falling edge (none while the loop is still open).

    The trace prints each falling edge's values before that edge updates them, so the first row
    after the sample holds the word and integrator set one edge earlier, and the row after it the
    code captured in between."""
    rows = np.nonzero((trace[:, 0] > sample) & (trace[:, 0] < sample + REFERENCE_PERIOD))[0]
    if rows.size != 1 or rows[0] + 1 >= trace.shape[0]:
        raise ValueError(f"no single trace row follows the sample at {sample * 1e9:.2f} ns")
    row = rows[0]
    applied = trace[row + 1, 4] != trace[row, 4]
    return {"fine": int(trace[row, 3]), "integ": int(round(trace[row, 4] * 1024)),
            "code": int(trace[row + 1, 2]) if applied else 0}


def model_state(runs, trace, sample, offset):
    """The loop's state at one sample, as the model's step response starts from it."""
    return {"offset": float(offset), **logic_state(trace, sample), "band": runs["band"], "n": N,
            "gain": runs["gain"], "kp": KP_WORD, "kshift": KI_SHIFT, "saturation": SATURATION,
            "settle": 1, "f_fit": runs["f_fit"], "fine_fit": runs["fine_fit"],
            "lsb_hz": runs["lsb_share"] * runs["f_fit"]}


def settling_figures(errors, samples, step_time):
    """Lock before and after the reference step, and the response to it."""
    before = errors[samples < step_time]
    after = errors[samples >= step_time]
    if before.size < LOCK_CYCLES or after.size < LOCK_CYCLES + 5:
        raise ValueError("the settling run holds too few cycles around the reference step")
    overshoot, settling = step_response(after, STEP_STEPS, after.size - LOCK_CYCLES)
    return {"start_error_steps": float(errors[0]),
            "lock_before_step_steps": float(np.max(np.abs(before[-LOCK_CYCLES:]))),
            "lock_error_steps": float(np.max(np.abs(after[-LOCK_CYCLES:]))),
            "step_overshoot_pct": overshoot,
            "step_settling_cycles": settling}


def step_response(errors, size, cycles=None):
    """Overshoot past zero as a share of the step, and cycles until the error stays within 1.5 steps.

    The overshoot is read over the first cycles only, so that the limit cycle in lock
    after the response does not count as overshoot."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 3 or size == 0:
        raise ValueError("a step response needs a step and three cycles")
    direction = np.sign(errors[0])
    if direction != np.sign(size):
        raise ValueError(f"the first error after the step, {errors[0]:.2f} steps, has the wrong sign")
    overshoot = max(0.0, float(np.max(-direction * errors[:cycles]))) / abs(size)
    outside = np.nonzero(np.abs(errors) > SETTLED_STEPS)[0]
    if outside.size and outside[-1] == errors.size - 1:
        raise ValueError("the response has not settled by the end of the run")
    return 100.0 * overshoot, int(outside[-1] + 1) if outside.size else 0


def resting_offset(offsets, counts):
    """Offset of the lock threshold from samples of a loop that rests on it.

    The threshold lies midway between the latest offset that passed more than LOCK_COUNT
    taps and the earliest that passed LOCK_COUNT or fewer."""
    offsets = np.asarray(offsets, dtype=float)
    counts = np.asarray(counts)
    if offsets.shape != counts.shape or offsets.size == 0 or not np.all(np.isfinite(offsets)):
        raise ValueError("a resting point needs offsets and counts of equal length")
    passed = counts > LOCK_COUNT
    if passed.all() or not passed.any():
        raise ValueError(f"the samples do not fall on both sides of the threshold after {LOCK_COUNT} taps, "
                         "so the loop did not rest on it")
    return 0.5 * (float(offsets[passed].max()) + float(offsets[~passed].min()))


def sampled_counts(t, ref, taps, level, samples):
    """Taps passed at each sample, read at the falling reference edge after it, where the logic captures them."""
    ref_falls = measure.crossings(t, ref, level, "fall")
    following = np.searchsorted(ref_falls, samples)
    if np.any(following >= ref_falls.size):
        raise ValueError("a sample has no falling reference edge after it in the record")
    return measure.tap_counts(t, taps, ref_falls[following], level, INVERTED)


def cycle_errors(t, ref, div, taps, level, step):
    """Phase error of every sampled cycle in TDC steps, the reference edge of each sample, and the
    divided edge less that reference edge."""
    ref_rises = measure.crossings(t, ref, level, "rise")
    ref_falls = measure.crossings(t, ref, level, "fall")
    div_rises = measure.crossings(t, div, level, "rise")
    if ref_rises.size < 2 or div_rises.size < 2:
        raise ValueError("the record holds too few reference or divided edges")
    offsets = measure.phase_errors(ref_rises, div_rises)

    # read each TDC word at the falling edge after its sample, where the logic captures it
    samples = div_rises - offsets
    following = np.searchsorted(ref_falls, samples)
    inside = following < ref_falls.size
    counts = measure.tap_counts(t, taps, ref_falls[following[inside]], level, INVERTED)
    return measure.lock_errors(offsets[inside], counts, step, LOCK_COUNT), samples[inside], offsets[inside]


def cycles_plan(runs):
    """The reference edge that samples the first divided edge, and when the run stops to align.

    The ring starts once its words are set and runs RING_START before the stop, which
    comes N + 2 oscillator periods ahead of the first divided edge, before the release.
    The reference runs at its own period from edge PRESET_EDGES on."""
    period = 1.0 / runs["f_fit"]
    lead = runs["lock_offset"] - runs["div_delay"] + EDGE / 2 + runs["ref_delay"]
    regular = FIRST_EDGE + PRESET_EDGES * PRESET_PERIOD
    first = PRESET_EDGES + int(np.ceil((WORDS_SET + RING_START + (N + 2) * period - lead - regular)
                                       / REFERENCE_PERIOD))
    target = regular + (first - PRESET_EDGES) * REFERENCE_PERIOD + lead
    return {"first": first, "target": target, "stop": target - (N + 2) * period}


def alignment(plan, runs, edges, vdd):
    """Control lines that align the reference to the running ring, then release the divider.

    At the stop the ring's period is read from 10 periods in its last 12 ns, well after
    its start. The clock edge that will end the first count is the one nearest the
    target, and every later reference edge moves by its distance from the target, less
    than half a period, so that the first divided edge lands on the lock offset. The
    divider is then released midway between clock edges, N - 1 periods before that edge."""
    first = plan["first"]
    window = f"td={(plan['stop'] - 12e-9) * 1e9:.4f}n"
    lines = [f"meas tran ring_start when v(xtop.clk)={vdd / 2} rise=1 {window}",
             f"meas tran ring_end when v(xtop.clk)={vdd / 2} rise=11 {window}",
             "let ring_period = (ring_end - ring_start) / 10",
             f"let ahead = floor(({plan['target']:.6e} - ring_end) / ring_period + 0.5)",
             "let ring_edge = ring_end + ahead * ring_period",
             f"let shift = ring_edge - {plan['target']:.6e}",
             f"let release = ring_edge - {N - 0.5} * ring_period - {BUFFER_DELAY:.3e}",
             "let release_end = release + 50p",
             'echo "alignment: shift $&shift s, release $&release s, period $&ring_period s"']
    points = ["0 0"]
    for index, (edge, spacing) in enumerate(zip(edges, edge_periods(edges))):
        for number, (time, level) in enumerate(edge_points(edge, vdd, spacing)):
            if index < first:
                points.append(f"{time:.6e} {level}")
            else:
                lines.append(f"let ref{index}_{number} = {time:.6e} + shift")
                points.append(f"$&ref{index}_{number} {level}")
    lines += ["alter @vref[pwl] = [ " + " ".join(points) + " ]",
              f"alter @vbench_div_rst_n[pwl] = [ 0 0 $&release 0 $&release_end {vdd} ]",
              "delete all", "resume"]
    return lines


def bench_line(name, time, vdd):
    """A bench source that rises once, or is high throughout."""
    if time is None:
        return f"Vbench_{name} bench_{name} 0 {vdd}"
    return f"Vbench_{name} bench_{name} 0 pwl(0 0 {time * 1e9:.6f}n 0 {(time + EDGE) * 1e9:.6f}n {vdd})"


def transistor_cycles(folder, runs):
    """Ten reference cycles with every analog block as transistors, started in lock."""
    folder = Path(folder) / "cycles"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = blocks.supply()
    step = runs["step"]
    plan = cycles_plan(runs)
    first = plan["first"]
    total = first + CYCLES + 1
    edges = reference_edges(total + 2, first + 1, STEP_STEPS * step, PRESET_EDGES)
    print(f"cycles: DCO on at {WORDS_SET * 1e9:.1f} ns, reference aligned at {plan['stop'] * 1e9:.2f} ns, "
          f"first divided edge sampled by reference edge {first}", flush=True)

    # the bias and settle are on from the operating point, as the sequencer leaves them
    cosim.build(folder, presets(runs, int(runs["fine_fit"]) * 1024, first - 1))
    sources = [bench_line("bias_en", None, vdd), bench_line("settle", None, vdd),
               bench_line("dco_en", WORDS_SET, vdd), bench_line("div_rst_n", edges[total], vdd)]
    end = edges[total] + 0.6 * REFERENCE_PERIOD
    text = deck(f"Shevrin at N = {N}, ten cycles on transistors", f'.include "{ROOT / "analog" / "top.sp"}"',
                "\n".join([reference_source(edges, vdd), *sources]), end, CYCLES_MAX_STEP, CYCLES_VECTORS,
                BENCH_DRIVEN, [f"stop when time > {plan['stop'] * 1e9:.4f}n"], alignment(plan, runs, edges, vdd), TRTOL,
                edges[1])
    log, cpu = blocks.run_ngspice(text, folder, "cycles")
    print(f"cycles_cpu_s = {cpu:.0f}")
    aligned = re.search(r"alignment: shift (\S+) s, release (\S+) s", log)
    if aligned is None:
        raise ValueError("the transistor cycles did not stop to align the reference")
    print(f"reference moved by {float(aligned.group(1)) * 1e12:.1f} ps, divider released at "
          f"{float(aligned.group(2)) * 1e9:.3f} ns", flush=True)
    t, columns = measure.read_wrdata(folder / "loop.txt")
    if columns.shape[1] != len(CYCLES_VECTORS):
        raise ValueError(f"the cycles record holds {columns.shape[1]} vectors, not {len(CYCLES_VECTORS)}")
    trace = read_trace(folder / "cosim_trace.txt")
    return cycles_figures(t, columns, trace, vdd, runs, edge_at_node(first, runs, edges) - 1e-9)


def read_trace(path):
    """The logic's trace: time (s), cycle, code, fine word and integrator (LSB), a row a cycle."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 5 or not all(re.fullmatch(r"-?\d+", field) for field in fields):
            raise ValueError(f"{path}:{number}: not a trace row: {line!r}")
        rows.append([int(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no trace rows")
    trace = np.array(rows, dtype=float)
    trace[:, 0] *= 1e-12
    trace[:, 4] /= 1024.0
    return trace


def corrections(trace, samples, codes):
    """The fine word's correction for each sample: the word less the integrator it started from.

    The logic updates 1.5 reference cycles after a sample and traces the update one
    cycle later, so each sample's row lies 2 to 3 cycles after it."""
    result = []
    for when, code in zip(samples, codes):
        rows = np.nonzero((trace[:, 0] > when + 2 * REFERENCE_PERIOD) &
                          (trace[:, 0] < when + 3 * REFERENCE_PERIOD))[0]
        if rows.size != 1 or rows[0] == 0:
            raise ValueError(f"no single trace row follows the sample at {when * 1e9:.2f} ns")
        row = rows[0]
        if trace[row, 2] != code:
            raise ValueError(f"the logic decoded {trace[row, 2]:g} from the sample at {when * 1e9:.2f} ns, "
                             f"where the taps give {code:g}")
        result.append(trace[row, 3] - trace[row - 1, 4])
    return np.array(result)


def cycles_figures(t, columns, trace, vdd, runs, start):
    """Count, sign, spur, power and duty of the transistor cycles, and the model from their start."""
    level = vdd / 2
    step = runs["step"]
    keep = t >= start
    ref, div, taps = columns[:, 0], columns[:, 1], columns[:, 2:14]
    clk, out = columns[:, 14], columns[:, 15]
    supply_current = -(columns[:, 16] + columns[:, 17])

    # phase errors and the taps each sample read
    errors, samples, offsets = cycle_errors(t[keep], ref[keep], div[keep], taps[keep], level, step)
    counts = sampled_counts(t, ref, taps, level, samples)
    codes = np.where(counts == 0, np.nan, np.where(counts == 12, np.nan, 2 * counts - 13))
    if np.any(np.isnan(codes)):
        raise ValueError("a transistor cycle saturated the TDC, so it did not start in lock")
    if samples.size < CYCLES + 1:
        raise ValueError(f"only {samples.size} samples in the transistor cycles")
    fine_corrections = corrections(trace, samples[:CYCLES], codes[:CYCLES])

    # run the model from the first sample through the same reference step
    state = model_state(runs, trace, samples[0], offsets[0])
    lock = float(np.mean(offsets + errors * step))
    predicted = timedomain.step_response(model_params(runs), state, CYCLES, STEP_STEPS, lock)
    print("cycles against the model, steps: " + " ".join(f"{measured:.2f}/{model:.2f}" for measured, model
                                                       in zip(errors[1:CYCLES + 1], predicted)), flush=True)

    # spur, power and duty over the ten cycles from the first sample
    window = (t >= samples[0]) & (t <= samples[0] + CYCLES * REFERENCE_PERIOD)
    out_edges = measure.crossings(t[window], out[window], level, "rise")
    return {"start_error_steps": float(errors[0]),
            "cycles_error_pct": relative_error(predicted[CYCLES - 1], errors[CYCLES]),
            "count_errors": measure.count_errors(measure.crossings(t, clk, level, "rise"),
                                                 measure.crossings(t[keep], div[keep], level, "rise"), N),
            "sign_errors": measure.sign_errors(errors[:CYCLES], fine_corrections),
            "spur_dbc": measure.spur_dbc(out_edges, 1 / REFERENCE_PERIOD),
            "power_mw": 1e3 * measure.average_power(t[window], np.full(window.sum(), vdd),
                                                     supply_current[window]),
            "duty_pct": measure.duty_cycle(t[window], out[window], level),
            "out_frequency_mhz": measure.frequency(out_edges) / 1e6}


def run(folder, runs):
    """Run the settling run and the transistor cycles side by side, and print their figures."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, folder, runs)
        cycles = pool.submit(transistor_cycles, folder, runs)
        figures, cycle_figures = settling.result(), cycles.result()
    print("settling run, oscillator and divider fitted to their block runs, TDC as transistors:", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}", flush=True)
    print("ten cycles with every analog block as transistors:", flush=True)
    for name, value in cycle_figures.items():
        print(f"cycles_{name} = {value:.4g}" if name in ("start_error_steps", "out_frequency_mhz")
              else f"{name} = {value:.4g}", flush=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/loop"))
    print(f"loop bench at corner {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}", flush=True)
    run(folder, blocks.block_runs(folder, divider=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
