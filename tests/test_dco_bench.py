"""DCO bench arithmetic"""

import numpy as np
import pytest

from shevrin import dco_bench


def test_range_pick_takes_nearest():
    print("range pick, nearest 600 MHz")
    assert dco_bench.pick_range([480e6, 590e6, 720e6, 900e6]) == 1
    assert dco_bench.pick_range([900e6, 720e6, 590e6, 480e6]) == 2
    assert dco_bench.pick_range([400e6, 500e6, 620e6, 780e6]) == 2


def test_range_pick_tie_keeps_lower_code():
    print("range pick, tie")
    assert dco_bench.pick_range([500e6, 700e6]) == 0


def test_range_pick_rejects_garbage():
    print("range pick, bad input")
    with pytest.raises(ValueError):
        dco_bench.pick_range([])
    with pytest.raises(ValueError):
        dco_bench.pick_range([600e6, np.nan])
    with pytest.raises(ValueError):
        dco_bench.pick_range([-600e6, 500e6])


def test_overlap_known_answer():
    print("overlap, three bands")
    # band 0 spans 100 to 120, band 1 spans 110 to 128, band 2 spans 125 to 150
    low = [100.0, 110.0, 125.0]
    high = [120.0, 128.0, 150.0]
    overlap, worst = dco_bench.least_overlap(low, high)
    # pair (1, 2) shares 3 of the narrower span 18
    assert overlap == pytest.approx(100 * 3 / 18)
    assert worst == 1


def test_overlap_worst_pair_in_either_order():
    print("overlap, worst pair first and last")
    low = np.array([100.0, 110.0, 125.0])
    high = np.array([120.0, 128.0, 150.0])
    reversed_overlap, reversed_worst = dco_bench.least_overlap(low[::-1], high[::-1])
    assert reversed_overlap == pytest.approx(100 * 3 / 18)
    assert reversed_worst == 0


def test_overlap_gap_is_negative():
    print("overlap, a gap")
    overlap, _ = dco_bench.least_overlap([100.0, 125.0], [120.0, 140.0])
    assert overlap == pytest.approx(-100 * 5 / 15)


def test_overlap_rejects_garbage():
    print("overlap, bad input")
    with pytest.raises(ValueError):
        dco_bench.least_overlap([100.0], [120.0])
    with pytest.raises(ValueError):
        dco_bench.least_overlap([100.0, 110.0], [120.0])
    with pytest.raises(ValueError):
        dco_bench.least_overlap([100.0, 110.0], [90.0, 120.0])


def test_band_step_known_answer():
    print("band step, largest")
    # steps of 10% and 5% at fine word 0, 4% at 511
    low = [110.0, 100.0, 105.0]
    high = [130.0, 125.0, 120.0]
    assert dco_bench.largest_band_step(low, high) == pytest.approx(10.0)
    assert dco_bench.largest_band_step(low[::-1], high[::-1]) == pytest.approx(10.0)
    assert dco_bench.largest_band_step(high, [x * 2 for x in high]) == pytest.approx(100 * 5 / 120)


def test_fine_span_known_answer():
    print("fine span, least")
    low = [100.0, 200.0]
    high = [112.0, 230.0]
    assert dco_bench.least_fine_span(low, high) == pytest.approx(100 * 12 / 106)
    assert dco_bench.least_fine_span(low[::-1], high[::-1]) == pytest.approx(100 * 12 / 106)


def test_settling_time_known_answer():
    print("settling, a step at 10 ns")
    periods = [1.0e-9] * 10 + [0.99e-9] * 3 + [0.98e-9] * 20
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    settled, final = dco_bench.settling_time(edges, 10e-9)
    # the last cycle off by more than 0.1% ends at the 13th edge
    assert settled == pytest.approx(edges[13] - 10e-9)
    assert final == pytest.approx(1 / 0.98e-9)


def test_settling_time_rejects_unsettled_and_garbage():
    print("settling, bad input")
    edges = np.cumsum(np.linspace(1e-9, 0.9e-9, 30))
    with pytest.raises(ValueError):
        dco_bench.settling_time(edges, 0.0)
    with pytest.raises(ValueError):
        dco_bench.settling_time([1e-9, 2e-9, 3e-9], 0.0)
    with pytest.raises(ValueError):
        dco_bench.settling_time(np.arange(20)[::-1] * 1e-9, 0.0)


def test_missing_run_fails(tmp_path):
    print("missing run file")
    with pytest.raises(OSError):
        dco_bench.point_frequency(tmp_path / "band0_fine0.txt")


def test_garbled_run_fails(tmp_path):
    print("garbled run file")
    path = tmp_path / "band0_fine0.txt"
    path.write_text("0 0 1e-3\n1e-10 nan? 1e-3\n")
    with pytest.raises(ValueError):
        dco_bench.point_frequency(path)


def test_point_frequency_of_a_known_clock(tmp_path, monkeypatch):
    print("point frequency, 750 MHz clock")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    t = np.arange(0, 20e-9, 5e-12)
    clock = 0.6 + 0.6 * np.sin(2 * np.pi * 750e6 * t)
    current = np.full_like(t, -1e-3)
    path = tmp_path / "band0_fine0.txt"
    np.savetxt(path, np.column_stack([t, clock, current]))
    assert dco_bench.point_frequency(path) == pytest.approx(750e6, rel=1e-4)
    assert dco_bench.point_power(path) == pytest.approx(1.2e-3, rel=1e-6)
