"""TDC bench decode tests"""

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


# file reading
def test_ramp_samples_rejects_garbled_file(tmp_path):
    print("reject a file with text in it")
    (tmp_path / "tdc_samples.txt").write_text("1e-8 0.1 1e-8 x\n")
    with pytest.raises(ValueError):
        tdc_bench.ramp_samples(tmp_path)


def test_ramp_samples_rejects_missing_file(tmp_path):
    print("reject a missing file")
    with pytest.raises(OSError):
        tdc_bench.ramp_samples(tmp_path)


def test_ramp_samples_rejects_short_record(tmp_path):
    print("reject a record with too few cycles")
    rows = []
    for cycle in range(10):
        time = (cycle + 1) * tdc_bench.PERIOD
        values = [-1e-9 + cycle * 4e-12] + levels(12).tolist()
        rows.append(" ".join(f"{time:.8e} {value:.8e}" for value in values))
    (tmp_path / "tdc_samples.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(ValueError, match="ramp samples"):
        tdc_bench.ramp_samples(tmp_path)
