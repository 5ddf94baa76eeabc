"""Lock measurement of the whole loop"""

import numpy as np
import pytest

from shevrin import loop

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


def test_late_excursion_is_the_worst():
    worst, errors = loop.lock_error(*record(steady(0.9, 0.6)), VDD / 2, STEP)
    print(f"worst {worst:.3f}, start {-errors[0]:.2f}")
    assert worst == pytest.approx(0.9, abs=0.02)
    assert -errors[0] == pytest.approx(6.0, abs=0.02)


def test_early_excursion_is_the_worst():
    worst, errors = loop.lock_error(*record(steady(0.4, 1.1)), VDD / 2, STEP)
    print(f"worst {worst:.3f}")
    assert worst == pytest.approx(1.1, abs=0.02)
    assert errors[-1] == pytest.approx(1.1, abs=0.02)


def test_acquisition_is_outside_the_window():
    worst, _ = loop.lock_error(*record(steady(0.3, 0.3)), VDD / 2, STEP)
    assert worst == pytest.approx(0.3, abs=0.02)


def test_short_record_fails():
    with pytest.raises(ValueError):
        loop.lock_error(*record([0.05, -0.05, 0.2] * 5), VDD / 2, STEP)


def test_missing_divided_clock_fails():
    t, ref, div, taps = record(steady(0.3, 0.3))
    with pytest.raises(ValueError):
        loop.lock_error(t, ref, np.zeros_like(div), taps, VDD / 2, STEP)


def test_missing_tap_fails():
    t, ref, div, taps = record(steady(0.3, 0.3))
    with pytest.raises(ValueError):
        loop.lock_error(t, ref, div, taps[:, :11], VDD / 2, STEP)
