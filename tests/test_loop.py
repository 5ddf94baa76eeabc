"""Closed-loop measurements and the alignment of the transistor cycles"""

import math
import subprocess

import numpy as np
import pytest

from shevrin import blocks, loop, measure, tdc_bench

VDD = 1.2
STEP = 40e-12
LOCK_OFFSET = -220e-12
PERIOD = 10e-9
RAMP = 50e-12


def pulses(t, rises, width):
    """A train of pulses with linear edges, one per rising edge time."""
    index = np.searchsorted(rises, t, side="right") - 1
    since = np.where(index >= 0, t - rises[np.clip(index, 0, None)], -1.0)
    rising = np.clip(since / RAMP, 0.0, 1.0)
    falling = np.clip(1.0 - (since - width) / RAMP, 0.0, 1.0)
    return VDD * np.where(since < width, rising, falling) * (since >= 0)


def record(deviations):
    """Reference, divided clock and taps for the given phase deviations in steps (positive late)."""
    deviations = np.asarray(deviations, dtype=float)
    t = np.arange(0.0, (deviations.size + 1) * PERIOD, 5e-12)
    ref_rises = 1e-9 + PERIOD * np.arange(deviations.size + 1)
    offsets = LOCK_OFFSET + deviations * STEP
    div_rises = ref_rises[:-1] + offsets

    # Seven taps or more passed exactly when the divided clock leads the lock offset
    counts = np.clip(np.floor((LOCK_OFFSET - offsets) / STEP).astype(int) + 7, 0, 12)
    cycle = np.searchsorted(ref_rises + 200e-12, t, side="right") - 1
    held = np.where(cycle >= 0, counts[np.clip(cycle, 0, deviations.size - 1)], 0)
    taps = np.empty((t.size, 12))
    for k in range(12):
        passed = held > k
        taps[:, k] = VDD * (passed ^ (k % 2 == 0))
    return t, pulses(t, ref_rises, 5e-9), pulses(t, div_rises, 5e-9), taps


def steady(late, early):
    """Ten cycles of acquisition, then thirty near lock with one late and one early excursion."""
    tail = [0.05, -0.05, 0.2, -0.2] * 7 + [late, -early]
    return [6.0, 4.0, 2.5, 1.5, 0.8, 0.4, 0.2, -0.1, 0.1, 0.3] + tail


def test_cycle_errors_known_answers_and_sign():
    errors, samples, _ = loop.cycle_errors(*record(steady(0.9, 0.6)), VDD / 2, STEP)
    print(f"start {errors[0]:.2f}, last {errors[-2]:.2f} {errors[-1]:.2f}")
    assert errors.size == 40 and samples.size == 40
    assert errors[0] == pytest.approx(-6.0, abs=0.02)
    assert errors[-2] == pytest.approx(-0.9, abs=0.02)
    assert errors[-1] == pytest.approx(0.6, abs=0.02)
    assert samples[1] - samples[0] == pytest.approx(PERIOD, abs=1e-15)


def windows(late, early, step_late, step_early):
    """Errors of a settling run: acquisition, lock, a 4-step step and lock again, with one reference edge each."""
    before = steady(late, early)
    after = [4.0, 2.6, 1.2, -0.2, -0.1] + [0.05, -0.05, 0.2, -0.2] * 7 + [-step_late, step_early]
    errors = -np.array(before + [-e for e in after])
    return errors, 1e-9 + PERIOD * np.arange(errors.size), 1e-9 + PERIOD * len(before) - 1e-9


def test_settling_figures_pick_the_worst_of_each_window():
    figures = loop.settling_figures(*windows(0.9, 0.6, 0.5, 1.2))
    assert figures["lock_before_step_steps"] == pytest.approx(0.9)
    assert figures["lock_error_steps"] == pytest.approx(1.2)
    assert figures["start_error_steps"] == pytest.approx(-6.0)
    assert figures["step_overshoot_pct"] == pytest.approx(5.0)
    figures = loop.settling_figures(*windows(0.4, 1.1, 1.3, 0.7))
    assert figures["lock_before_step_steps"] == pytest.approx(1.1)
    assert figures["lock_error_steps"] == pytest.approx(1.3)
    assert figures["step_overshoot_pct"] == pytest.approx(5.0)
    assert figures["step_settling_cycles"] == 2


def test_settling_figures_need_both_windows():
    errors, samples, step_time = windows(0.4, 0.4, 0.4, 0.4)
    with pytest.raises(ValueError):
        loop.settling_figures(errors[-40:], samples[-40:], step_time)
    with pytest.raises(ValueError):
        loop.settling_figures(errors[:50], samples[:50], step_time)


def test_short_record_fails():
    with pytest.raises(ValueError):
        loop.cycle_errors(*record([0.05]), VDD / 2, STEP)


def test_missing_divided_clock_fails():
    t, ref, div, taps = record(steady(0.3, 0.3))
    with pytest.raises(ValueError):
        loop.cycle_errors(t, ref, np.zeros_like(div), taps, VDD / 2, STEP)


def test_missing_tap_fails():
    t, ref, div, taps = record(steady(0.3, 0.3))
    with pytest.raises(ValueError):
        loop.cycle_errors(t, ref, div, taps[:, :11], VDD / 2, STEP)


def test_resting_offset_known_answers():
    print("resting point of a locked loop from its offsets and tap counts")
    offsets = np.array([-244, -256, -247, -253, -100, -420]) * 1e-12
    counts = [6, 7, 6, 7, 3, 10]
    assert loop.resting_offset(offsets, counts) == pytest.approx(-250e-12, abs=1e-18)
    assert loop.resting_offset(offsets[::-1], counts[::-1]) == pytest.approx(-250e-12, abs=1e-18)
    assert loop.resting_offset([-240e-12, -262e-12], [6, 7]) == pytest.approx(-251e-12, abs=1e-18)
    assert loop.resting_offset([-262e-12, -240e-12], [7, 6]) == pytest.approx(-251e-12, abs=1e-18)

    # dither that overlaps still gives the midpoint of the nearest samples
    assert loop.resting_offset([-248e-12, -251e-12, -253e-12], [7, 6, 7]) == pytest.approx(-249.5e-12, abs=1e-18)


def test_resting_offset_needs_samples_on_both_sides():
    with pytest.raises(ValueError):
        loop.resting_offset([-250e-12, -260e-12], [7, 8])
    with pytest.raises(ValueError):
        loop.resting_offset([-200e-12, -240e-12], [5, 6])
    with pytest.raises(ValueError):
        loop.resting_offset([-240e-12, -260e-12], [6])
    with pytest.raises(ValueError):
        loop.resting_offset([math.nan, -260e-12], [6, 7])
    with pytest.raises(ValueError):
        loop.resting_offset([], [])


def test_sampled_counts_read_each_cycle_at_its_falling_edge():
    print("tap counts read at the falling reference edge after each sample")
    deviations = [0.5, -0.5, 2.3, -3.2, 0.0, 5.8]
    t, ref, div, taps = record(deviations)
    samples = 1e-9 + PERIOD * np.arange(len(deviations))
    expected = np.clip(np.floor(-np.array(deviations)).astype(int) + 7, 0, 12)
    counts = loop.sampled_counts(t, ref, taps, VDD / 2, samples)
    assert counts.tolist() == expected.tolist() == [6, 7, 4, 10, 7, 1]
    with pytest.raises(ValueError):
        loop.sampled_counts(t, ref, taps, VDD / 2, [t[-1] - 1e-9])


def test_step_response_known_answers():
    errors = [4.0, 2.6, 1.2, -0.4, -0.9, -0.5, -0.2, 0.1, 0.0, 0.1, -0.1, 0.0]
    overshoot, settling = loop.step_response(errors, 4.0)
    assert overshoot == pytest.approx(22.5)
    assert settling == 2
    overshoot, settling = loop.step_response([-e for e in errors], -4.0)
    assert overshoot == pytest.approx(22.5)
    assert loop.step_response(errors + [-1.4], 4.0)[0] == pytest.approx(35.0)
    assert loop.step_response(errors + [-1.4], 4.0, len(errors))[0] == pytest.approx(22.5)
    slow = [4.0, 3.5, 3.0, 2.4, 1.9, 1.6, 1.4, 1.2, 1.0, 0.8]
    assert loop.step_response(slow, 4.0) == (0.0, 6)


def test_step_response_bad_records_fail():
    with pytest.raises(ValueError):
        loop.step_response([-4.0, -2.0, 0.0, 0.0], 4.0)
    with pytest.raises(ValueError):
        loop.step_response([4.0, 3.0, 2.0, 1.8], 4.0)
    with pytest.raises(ValueError):
        loop.step_response([4.0, 0.1], 4.0)


def write_trace(path, rows):
    path.write_text("".join(" ".join(str(field) for field in row) + "\n" for row in rows))
    return path


def test_corrections_pair_each_sample_with_its_update(tmp_path):
    # rows: time (ps), cycle, code, fine word, integrator (2^-10 LSB); a row a falling edge at 10 ns + k 10 ns
    rows = [[10000 + 10000 * k, k, 0, 300, 300 * 1024] for k in range(8)]
    rows[4] = [50000, 4, 5, 290, 299 * 1024 + 512]
    rows[5] = [60000, 5, -3, 305, 300 * 1024]
    trace = loop.read_trace(write_trace(tmp_path / "trace.txt", rows))
    assert trace[4, 0] == pytest.approx(50e-9) and trace[4, 4] == pytest.approx(299.5)
    samples = np.array([25e-9, 35e-9])
    result = loop.corrections(trace, samples, [5, -3])
    assert result == pytest.approx([-10.0, 5.5])
    with pytest.raises(ValueError):
        loop.corrections(trace, samples, [-3, 5])
    with pytest.raises(ValueError):
        loop.corrections(trace, np.array([200e-9]), [5])


def test_garbled_trace_fails(tmp_path):
    with pytest.raises(ValueError):
        loop.read_trace(write_trace(tmp_path / "bad.txt", [[10000, 1, 0, 300], [20000, 2, 0, 300, 7]]))
    with pytest.raises(ValueError):
        loop.read_trace(write_trace(tmp_path / "text.txt", [[10000, 1, "x", 300, 7]]))
    with pytest.raises(ValueError):
        loop.read_trace(write_trace(tmp_path / "empty.txt", []))


def test_cycles_plan_stops_ahead_of_the_first_edge():
    runs = {"f_fit": 1e9, "lock_offset": -0.4e-9, "div_delay": 0.12e-9, "ref_delay": 40e-12}
    plan = loop.cycles_plan(runs)
    edge = loop.edge_at_node(plan["first"], runs, loop.reference_edges(plan["first"] + 1, fast=loop.PRESET_EDGES))
    assert plan["target"] == pytest.approx(edge - 0.4e-9 - 0.12e-9, abs=1e-15)
    assert plan["stop"] == pytest.approx(plan["target"] - 12e-9, abs=1e-15)
    assert loop.WORDS_SET + loop.RING_START <= plan["stop"] < loop.WORDS_SET + loop.RING_START + 10e-9
    later = loop.cycles_plan({**runs, "div_delay": 0.62e-9})
    assert later["first"] == plan["first"] + 1 or later["target"] < plan["target"]


def test_reference_edges_run_fast_through_the_presets():
    print("the first PRESET_EDGES edges 2.5 ns apart, then 10 ns; each edge high for half its period")
    edges = loop.reference_edges(25, 22, 1e-10, fast=loop.PRESET_EDGES)
    assert np.diff(edges)[: loop.PRESET_EDGES] == pytest.approx(np.full(loop.PRESET_EDGES, 2.5e-9))
    assert np.diff(edges)[loop.PRESET_EDGES:21] == pytest.approx(np.full(21 - loop.PRESET_EDGES, 10e-9))
    assert edges[22] - edges[21] == pytest.approx(10.1e-9)
    periods = loop.edge_periods(edges)
    assert periods[0] == pytest.approx(2.5e-9) and periods[21] == pytest.approx(10e-9)
    assert periods[-1] == pytest.approx(10e-9)
    assert loop.reference_edges(4).tolist() == pytest.approx([5e-9, 15e-9, 25e-9, 35e-9])

    # the writes end at cycle 13, whose falling edge comes half a fast period after its rise
    last_write = edges[13] + loop.PRESET_PERIOD / 2
    assert last_write + 10e-9 <= loop.WORDS_SET <= edges[loop.PRESET_EDGES] + 5e-9


def test_divider_figures_known_delay():
    vdd, period, delay = 1.2, 1e-9, 150e-12
    t = np.arange(0.0, 45e-9, 2e-12)
    clk = vdd * (np.mod(t, period) < period / 2)
    release = 3.5e-9
    rst_n = vdd * np.clip((t - release) / 50e-12, 0, 1)
    first = 4e-9 + 9 * period + delay
    phase = np.mod(t - first + 2.5e-9, 10 * period) - 2.5e-9
    out = vdd * np.clip(np.minimum(phase / 40e-12 + 0.5, (5e-9 - phase) / 40e-12 + 0.5), 0, 1) * (t > first - 1e-10)
    figures = blocks.divider_figures(t, clk, rst_n, out, vdd, 10)
    assert figures["delay"] == pytest.approx(delay, abs=3e-12)
    assert figures["edge"] == pytest.approx(0.6 * 40e-12, abs=3e-12)
    assert figures["first_count"] == 10
    with pytest.raises(ValueError):
        blocks.divider_figures(t, clk, rst_n, out, vdd, 9)
    with pytest.raises(ValueError):
        blocks.divider_figures(t, clk, rst_n, np.zeros_like(out), vdd, 10)


@pytest.mark.parametrize("phase", [0.37e-9, 0.88e-9])
def test_alignment_puts_a_ring_edge_on_the_target(tmp_path, phase):
    vdd, period = 1.2, 1.003e-9
    runs = {"f_fit": 1e9, "lock_offset": -0.4e-9, "div_delay": 0.12e-9, "ref_delay": 40e-12}
    plan = loop.cycles_plan(runs)
    edges = loop.reference_edges(plan["first"] + 4, plan["first"] + 1, 4 * 60e-12, loop.PRESET_EDGES)
    end = edges[-1] + 2e-9
    deck = "\n".join([
        "Alignment of the reference to a running ring",
        loop.reference_source(edges, vdd), "Rref ref_in 0 1k",
        ".subckt ring", f"Vclk clk 0 pulse(0 {vdd} {phase * 1e9}n 20p 20p {period / 2 * 1e9}n {period * 1e9}n)",
        "Rclk clk 0 1k", ".ends", "Xtop ring",
        loop.bench_line("div_rst_n", end, vdd), "Rrelease bench_div_rst_n 0 1k",
        ".control", f"stop when time > {plan['stop'] * 1e9:.4f}n", f"tran 5p {end * 1e9:.3f}n 0 20p",
        *loop.alignment(plan, runs, edges, vdd),
        "wrdata aligned.txt v(ref_in) v(xtop.clk) v(bench_div_rst_n)", "quit", ".endc", ".end", ""])
    (tmp_path / "aligned.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "aligned.sp"], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout[-2000:])
    assert result.returncode == 0 and "alignment: shift" in result.stdout
    t, columns = measure.read_wrdata(tmp_path / "aligned.txt")
    ref = measure.crossings(t, columns[:, 0], vdd / 2, "rise")
    ring = measure.crossings(t, columns[:, 1], vdd / 2, "rise")
    release = measure.crossings(t, columns[:, 2], vdd / 2, "rise")

    # the ring edge that ends the first count sits on the lock offset of the moved reference edge
    shift = ref[plan["first"]] - (edges[plan["first"]] + loop.EDGE / 2)
    assert abs(shift) <= period / 2 + 1e-12
    assert ref[: plan["first"]] == pytest.approx(edges[: plan["first"]] + loop.EDGE / 2, abs=1e-12)
    due = ref[plan["first"]] + runs["ref_delay"] + runs["lock_offset"] - runs["div_delay"]
    assert np.min(np.abs(ring - due)) < 2e-12

    # the release falls midway between ring edges, N - 1 periods and a half before that edge
    at_divider = release[0] - loop.EDGE / 2 + loop.BUFFER_DELAY
    assert at_divider == pytest.approx(due - (loop.N - 0.5) * period, abs=3e-12)
    assert ref[plan["first"] + 1] - ref[plan["first"]] == pytest.approx(10e-9 + 4 * 60e-12, abs=1e-12)


def test_tdc_passes_run_at_the_loop_time_step(tmp_path, monkeypatch):
    print("the loop's TDC passes take the loop runs' trtol and largest step, and write their thresholds")
    seen = {}

    def passes(folder, schedule, vdd, run, trtol, max_step):
        seen.update(resolution=schedule.resolution, trtol=trtol, max_step=max_step, vdd=vdd)
        counts = np.array([12, 12, 11, 9, 7, 5, 3, 1, 0, 0])
        offsets = -np.linspace(700e-12, 0, counts.size)
        return {"offsets": offsets, "counts": counts, "ref_first": tdc_bench.REF_SECOND_EDGE + 80e-12,
                "cycles": [10]}

    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.setattr(tdc_bench, "run_passes", passes)
    monkeypatch.setattr(tdc_bench, "analyse", lambda offsets, counts: {"thresholds": np.arange(12.0) * 1e-11})
    result = blocks.tdc_passes(tmp_path)
    assert seen == {"resolution": 10e-12, "trtol": blocks.LOOP_TRTOL, "max_step": blocks.LOOP_MAX_STEP, "vdd": 1.14}
    assert result["ref_delay"] == pytest.approx(80e-12)
    assert blocks.pass_thresholds(tmp_path) == pytest.approx(np.arange(12.0) * 1e-11)
    (tmp_path / blocks.THRESHOLDS).write_text("1e-11\n2e-11\n")
    with pytest.raises(ValueError, match="2 thresholds"):
        blocks.pass_thresholds(tmp_path)


def test_run_ngspice_returns_its_log_and_fails_on_an_error(tmp_path):
    deck = "Divider of two resistors\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log, used = blocks.run_ngspice(deck, tmp_path, "good")
    assert "v(b) = 7.5" in log and used >= 0
    with pytest.raises(RuntimeError):
        blocks.run_ngspice(deck.replace("R2 b 0 3k", "R2 b 0 3k badparam=(("), tmp_path, "bad")


def test_run_ngspice_runs_at_most_side_by_side(tmp_path, monkeypatch):
    print("eight runs asked for at once: no more than SIDE_BY_SIDE ngspice processes run together")
    import threading
    import time
    from concurrent.futures import ThreadPoolExecutor
    from types import SimpleNamespace

    lock, active, most = threading.Lock(), [0], [0]

    class Process:
        def __init__(self, *args, **kwargs):
            with lock:
                active[0] += 1
                most[0] = max(most[0], active[0])
            self.pid = 1

    def wait4(pid, options):
        time.sleep(0.05)
        with lock:
            active[0] -= 1
        return pid, 0, SimpleNamespace(ru_utime=0.0, ru_stime=0.0)

    monkeypatch.setattr(blocks.subprocess, "Popen", Process)
    monkeypatch.setattr(blocks.os, "wait4", wait4)
    for count in (3, 2):
        monkeypatch.setattr(blocks, "SIDE_BY_SIDE", count)
        monkeypatch.setattr(blocks, "_side_by_side", None)
        most[0] = 0
        with ThreadPoolExecutor(max_workers=8) as pool:
            list(pool.map(lambda k: blocks.run_ngspice("run\n.end\n", tmp_path / str(k), "run"), range(8)))
        assert most[0] == count


def test_relative_error_known_answers():
    print("relative error of the model against the transistors")
    assert loop.relative_error(12.0, 10.0) == pytest.approx(20.0)
    assert loop.relative_error(8.0, 10.0) == pytest.approx(20.0)
    assert loop.relative_error(10.0, 8.0) == pytest.approx(25.0)
    assert loop.relative_error(-1.0, 2.0) == pytest.approx(150.0)
    assert loop.relative_error(0.0, 0.0) == 0.0
    with pytest.raises(ValueError):
        loop.relative_error(2.0, 0.0)


def trace_rows(rows):
    """A logic trace as read_trace returns it: time (s), cycle, code, fine word, integrator (LSB)."""
    return np.array([[time, cycle, code, fine, integ] for time, cycle, code, fine, integ in rows], dtype=float)


def test_logic_state_reads_the_rows_after_the_sample():
    print("filter state at a sample from the logic's trace")
    trace = trace_rows([(5e-9, 1, 3, 250, 250.5), (15e-9, 2, -1, 251, 250.75), (25e-9, 3, 5, 249, 250.25)])
    state = loop.logic_state(trace, 10e-9)
    assert state == {"fine": 251, "integ": int(round(250.75 * 1024)), "code": 5}

    # an integrator that did not move means that the loop was open at that edge
    still = trace_rows([(5e-9, 1, 3, 250, 250.5), (15e-9, 2, -1, 251, 250.75), (25e-9, 3, 5, 251, 250.75)])
    assert loop.logic_state(still, 10e-9)["code"] == 0


def test_logic_state_needs_one_row_and_its_successor():
    trace = trace_rows([(5e-9, 1, 3, 250, 250.5), (15e-9, 2, -1, 251, 250.75)])
    with pytest.raises(ValueError):
        loop.logic_state(trace, 10e-9)
    with pytest.raises(ValueError):
        loop.logic_state(trace, 40e-9)
