"""TDC bench tests: decode, passes and records"""

from pathlib import Path

import numpy as np
import pytest

from shevrin import tdc_bench

VDD = 1.2
STEP = 50e-12


def levels(passed):
    """q levels for a number of taps passed, even q inverted as the TDC delivers them."""
    bits = np.arange(12) < passed
    bits[0::2] = ~bits[0::2]
    return np.where(bits, VDD, 0.0)


def ramp(steps=None, increment=2e-12):
    """Offsets from early to late and the q levels of an ideal line."""
    steps = np.full(11, STEP) if steps is None else np.asarray(steps)
    thresholds = -np.concatenate(([30e-12], 30e-12 + np.cumsum(steps)))
    offsets = np.arange(thresholds[-1] - 100e-12, thresholds[0] + 150e-12, increment)
    passed = np.array([np.count_nonzero(offset < thresholds) for offset in offsets])
    return offsets, np.array([levels(count) for count in passed]), passed


# decode
def test_decode_counts_taps_passed():
    print("decode every count from 0 to 12")
    samples = np.array([levels(count) for count in range(13)])
    assert tdc_bench.decode(samples, VDD / 2).tolist() == list(range(13))


def test_decode_catches_swapped_polarity():
    print("decode a flop that inverts")
    samples = np.array([VDD - levels(count) for count in (0, 3, 12)])
    assert tdc_bench.decode(samples, VDD / 2).tolist() == [12, 9, 0]


def test_decode_reads_runt_level_at_half_supply():
    print("read runt levels either side of half the supply")
    samples = np.array([levels(4), levels(4)])
    samples[0, 5] = 0.45
    samples[1, 5] = 0.95
    assert tdc_bench.decode(samples, VDD / 2).tolist() == [4, 5]
    assert tdc_bench.marginal(samples, VDD / 2) == 1


def test_decode_rejects_missing_value():
    print("reject a q that is not a number")
    samples = np.array([levels(4)])
    samples[0, 3] = np.nan
    with pytest.raises(ValueError):
        tdc_bench.decode(samples, VDD / 2)


def test_decode_rejects_wrong_width():
    print("reject eleven columns")
    with pytest.raises(ValueError):
        tdc_bench.decode(np.zeros((3, 11)), VDD / 2)


# step, DNL and sign
def test_analyse_ideal_line():
    print("analyse an ideal line of 50 ps")
    offsets, samples, _ = ramp()
    result = tdc_bench.analyse(offsets, tdc_bench.decode(samples, VDD / 2))
    assert result["step_ps"] == pytest.approx(50, abs=0.5)
    assert result["dnl_lsb"] < 0.05
    assert result["late_code"] == -6.5
    assert result["bubbles"] == 0


def test_analyse_finds_wide_code_either_way():
    print("analyse a wide code early and late in the line")
    for index in (2, 8):
        steps = np.full(11, STEP)
        steps[index] = 70e-12
        steps[10 - index] = 30e-12
        offsets, samples, _ = ramp(steps)
        result = tdc_bench.analyse(offsets, tdc_bench.decode(samples, VDD / 2))
        assert result["step_ps"] == pytest.approx(50, abs=0.5)
        assert result["dnl_lsb"] == pytest.approx(0.4, abs=0.05)
        assert result["dnl"][index] == pytest.approx(0.4, abs=0.05)


def test_analyse_rejects_swapped_polarity():
    print("analyse a ramp whose q are all inverted")
    offsets, samples, _ = ramp()
    counts = tdc_bench.decode(VDD - samples, VDD / 2)
    with pytest.raises(ValueError):
        tdc_bench.analyse(offsets, counts)


def test_late_code_sign_of_inverted_line():
    print("a late divided clock read as all taps passed gives a positive code")
    thresholds = -np.linspace(30e-12, 580e-12, 12)
    offsets = np.array([-700e-12, 0.0, 100e-12])
    assert tdc_bench.late_code(offsets, np.array([12, 0, 0]), thresholds, STEP) == -6.5
    assert tdc_bench.late_code(offsets, np.array([0, 12, 12]), thresholds, STEP) == 5.5


def test_late_code_needs_late_samples():
    print("reject a ramp that stops inside the line")
    thresholds = -np.linspace(30e-12, 580e-12, 12)
    with pytest.raises(ValueError):
        tdc_bench.late_code(np.array([-700e-12, -40e-12]), np.array([12, 1]), thresholds, STEP)


# bubbles
def test_bubble_of_one_is_allowed():
    print("accept one bubble")
    offsets = np.arange(6) * 1e-12
    count, monotonic, _ = tdc_bench.bubbles(offsets, np.array([5, 4, 5, 3, 2, 2]))
    assert count == 1
    assert monotonic.tolist() == [5, 4, 4, 3, 2, 2]


def test_bubble_of_two_fails():
    print("reject a bubble of two")
    offsets = np.arange(5) * 1e-12
    with pytest.raises(ValueError):
        tdc_bench.bubbles(offsets, np.array([5, 3, 5, 2, 1]))


# passes
def synthetic_run(thresholds, vdd=VDD, q_delay=300e-12, buffer_delay=90e-12, skew=-3e-12, slope=0.0):
    """A stand-in for ngspice: reads the pass's div source from its deck and writes the record
    of an ideal TDC with these thresholds (s, at its inputs), ref and div edges of 50 ps. The
    inputs' offset is the source's plus skew plus slope times the source's."""
    decks = []

    def run(deck, folder, name):
        decks.append(deck)
        line = next(line for line in deck.splitlines() if line.startswith("Vdiv "))
        values = [float(value.rstrip("n")) * 1e-9 if value.endswith("n") else float(value)
                  for value in line[line.index("(") + 1:line.rindex(")")].split()]
        points = np.array(values[2:]).reshape(-1, 2)
        rises = points[0::4, 0]
        cycles = rises.size
        sources = rises - tdc_bench.REF_START - np.arange(1, cycles + 1) * tdc_bench.PERIOD
        time = np.arange(0, (cycles + 1) * tdc_bench.PERIOD + 1e-9, 5e-12)

        def square(starts, width):
            level = np.zeros_like(time)
            for start in starts:
                level += np.clip((time - start) / 50e-12, 0, 1) - np.clip((time - start - width) / 50e-12, 0, 1)
            return vdd * level

        ref_starts = tdc_bench.REF_START + np.arange(cycles + 1) * tdc_bench.PERIOD + buffer_delay
        ref = square(ref_starts, 2.5e-9)
        div = square(rises + buffer_delay + skew + slope * sources, 2.9e-9)
        at_inputs = sources + skew + slope * sources
        passed = np.concatenate(([0], [np.count_nonzero(offset < np.asarray(thresholds)) for offset in at_inputs]))
        q = np.zeros((time.size, 12))
        for cycle, count in enumerate(passed):
            q[time >= ref_starts[cycle] + 25e-12 + q_delay] = levels(count)
        q[time < ref_starts[0] + q_delay] = levels(0)
        rows = np.column_stack([time, ref, div, q])
        np.savetxt(Path(folder) / "tdc_pass.txt", rows, fmt="%.9e")
        return "rise_fall_pct = 5\npower_uw = 200\n"

    return run, decks


def line_thresholds(steps):
    return -np.concatenate(([30e-12], 30e-12 + np.cumsum(steps)))


def test_passes_find_every_threshold_to_the_resolution(tmp_path):
    print("passes on an ideal line of 50 ps find each threshold within 3.3 ps, in three passes")
    thresholds = line_thresholds(np.full(11, STEP))
    run, decks = synthetic_run(thresholds)
    found = tdc_bench.run_passes(tmp_path, tdc_bench.BENCH_SCHEDULE, VDD, run)
    result = tdc_bench.analyse(found["offsets"], found["counts"])
    assert np.max(np.abs(result["thresholds"] - thresholds)) < 3.3e-12
    assert result["step_ps"] == pytest.approx(50, abs=0.5)
    assert result["dnl_lsb"] < 0.1
    assert len(decks) == 3 and sum(found["cycles"]) < 90
    assert found["shift"] == pytest.approx(-3e-12, abs=0.2e-12)
    assert found["q_valid"] == pytest.approx(300e-12, abs=5e-12)
    assert found["ref_first"] == pytest.approx(tdc_bench.REF_SECOND_EDGE + 90e-12, abs=2e-12)


def test_passes_place_offsets_through_the_first_pass_map(tmp_path):
    print("inputs that lag the sources by 6 ps more at the ramp's start: still three passes to 3.3 ps")
    thresholds = line_thresholds(np.full(11, STEP))
    run, decks = synthetic_run(thresholds, slope=-0.005)
    found = tdc_bench.run_passes(tmp_path, tdc_bench.BENCH_SCHEDULE, VDD, run)
    result = tdc_bench.analyse(found["offsets"], found["counts"])
    assert np.max(np.abs(result["thresholds"] - thresholds)) < 3.3e-12
    assert len(decks) == 3


def test_passes_find_a_wide_code_either_way(tmp_path):
    print("passes find a wide code early and late in the line")
    for index in (2, 8):
        steps = np.full(11, STEP)
        steps[index] = 70e-12
        steps[10 - index] = 30e-12
        run, _ = synthetic_run(line_thresholds(steps))
        folder = tmp_path / str(index)
        folder.mkdir()
        found = tdc_bench.run_passes(folder, tdc_bench.BENCH_SCHEDULE, VDD, run)
        result = tdc_bench.analyse(found["offsets"], found["counts"])
        assert result["dnl"][index] == pytest.approx(0.4, abs=0.1)
        assert result["dnl"][10 - index] == pytest.approx(-0.4, abs=0.1)


def test_passes_fail_when_the_resolution_is_not_reached(tmp_path):
    print("a schedule that cannot reach its resolution in its passes fails")
    run, _ = synthetic_run(line_thresholds(np.full(11, STEP)))
    with pytest.raises(ValueError, match="after 2 passes"):
        tdc_bench.run_passes(tmp_path, tdc_bench.Schedule(40e-12, (2,), 5e-12, 2), VDD, run)


def test_open_intervals_keep_only_those_holding_a_threshold():
    print("intervals: one between counts 3 and 2, none between equal counts or narrower than the resolution")
    offsets = np.array([0.0, 40e-12, 80e-12, 84e-12, 120e-12])
    counts = np.array([3, 3, 2, 1, 1])
    assert tdc_bench.open_intervals(offsets, counts, 5e-12) == [(40e-12, 80e-12)]
    assert tdc_bench.open_intervals(offsets[::-1], counts[::-1], 5e-12) == [(40e-12, 80e-12)]
    assert tdc_bench.next_offsets([(40e-12, 80e-12)], 4) == pytest.approx([50e-12, 60e-12, 70e-12])


def test_first_pass_spans_the_ramp():
    offsets = tdc_bench.first_offsets(tdc_bench.BENCH_SCHEDULE)
    assert offsets[0] == tdc_bench.RAMP[0] and offsets[-1] == tdc_bench.RAMP[1]
    assert np.max(np.diff(offsets)) <= tdc_bench.BENCH_SCHEDULE.spacing


def test_pass_deck_edits_the_bench_deck():
    print("a pass deck replaces the div source, the stop and trtol, and fails on a changed deck")
    text = tdc_bench.DECK.read_text()
    deck = tdc_bench.pass_deck(text, np.array([-1e-9, 0.0]), 1.2, trtol=7, max_step="20p")
    assert "Vdiv div_source 0 pwl(0 0 6.500000n 0 6.550000n 1.2 9.400000n 1.2 9.450000n 0" in deck
    assert "tran 5n 16.000n 0 20p\n" in deck and "trtol=7\n" in deck
    with pytest.raises(ValueError, match="no longer holds"):
        tdc_bench.pass_deck(text.replace("5.04n)", "5.05n)"), np.array([0.0]), 1.2)


def test_pass_samples_reject_garbled_and_missing_records(tmp_path):
    print("a record with text, a missing record and one short of its cycles all fail")
    (tmp_path / "bad.txt").write_text("1e-8 0.1 1e-8 x\n")
    with pytest.raises(ValueError):
        tdc_bench.pass_samples(tmp_path / "bad.txt", 3, VDD / 2)
    with pytest.raises(OSError):
        tdc_bench.pass_samples(tmp_path / "none.txt", 3, VDD / 2)
    run, _ = synthetic_run(line_thresholds(np.full(11, STEP)))
    deck = tdc_bench.pass_deck(tdc_bench.DECK.read_text(), np.array([-1e-9, -0.5e-9, 0.0]), VDD)
    run(deck, tmp_path, "pass0")
    record = tdc_bench.pass_samples(tmp_path / "tdc_pass.txt", 3, VDD / 2)
    assert tdc_bench.decode(record["q"], VDD / 2).tolist() == [12, 10, 0]
    with pytest.raises(ValueError, match="stops before"):
        tdc_bench.pass_samples(tmp_path / "tdc_pass.txt", 4, VDD / 2)
    with pytest.raises(ValueError, match="edges"):
        tdc_bench.pass_samples(tmp_path / "tdc_pass.txt", 2, VDD / 2)
