"""Waveform measurements"""

import numpy as np
import pytest

from shevrin import measure


def square(frequency, duty, t_end, points=20001, vdd=1.2):
    t = np.linspace(0, t_end, points)
    v = np.where((t * frequency) % 1.0 < duty, vdd, 0.0)
    return t, v


def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    t, columns = measure.read_wrdata(path)
    assert t.tolist() == [0, 1e-9]
    assert columns[:, 1].tolist() == [2, 4]


def test_read_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1e-9 nan-ish 1e-9 4\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)
    path.write_text("0 1 0 2\n1e-9 3\n")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)
    path.write_text("")
    with pytest.raises(ValueError):
        measure.read_wrdata(path)


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "none.txt")


def test_crossings_interpolate_and_tell_edges_apart():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([2.75])
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5, "both")


def test_frequency_known_answer():
    edges = np.arange(11) * 1e-9 + 0.3e-9
    assert measure.frequency(edges) == pytest.approx(1e9)
    with pytest.raises(ValueError):
        measure.frequency([1e-9])
    with pytest.raises(ValueError):
        measure.frequency([2e-9, 1e-9])


def test_frequency_of_a_square_wave():
    t, v = square(250e6, 0.5, 40e-9)
    edges = measure.crossings(t, v, 0.6, "rise")
    assert measure.frequency(edges) == pytest.approx(250e6, rel=1e-3)


def test_duty_cycle_known_answers():
    t, v = square(100e6, 0.3, 100e-9)
    assert measure.duty_cycle(t, v, 0.6) == pytest.approx(30, abs=0.1)
    t, v = square(100e6, 0.7, 100e-9)
    assert measure.duty_cycle(t, v, 0.6) == pytest.approx(70, abs=0.1)


def test_average_power_known_answer():
    t = np.linspace(0, 1e-6, 101)
    i = np.where(t < 0.5e-6, 1e-3, 3e-3)
    v = np.full_like(t, 1.2)
    assert measure.average_power(t, v, i) == pytest.approx(2.4e-3, rel=0.02)
    with pytest.raises(ValueError):
        measure.average_power(t[::-1], v, i)
    with pytest.raises(ValueError):
        measure.average_power(t, v[:-1], i)


def ramp(step, widths=None, increment=1e-12):
    """Counts of an ideal TDC on a ramp, earlier offsets passing more taps."""
    widths = np.full(11, step) if widths is None else np.asarray(widths)
    thresholds = np.concatenate([[0.0], np.cumsum(widths)])
    offsets = np.arange(-100e-12, thresholds[-1] + 100e-12, increment)
    counts = 12 - np.searchsorted(thresholds, offsets)
    return offsets, counts, thresholds


def test_tdc_steps_known_step():
    offsets, counts, _ = ramp(40e-12)
    thresholds, step, dnl = measure.tdc_steps(offsets, counts)
    assert step == pytest.approx(40e-12, rel=0.01)
    assert np.max(np.abs(dnl)) < 0.05
    assert thresholds.size == 12


def test_tdc_steps_finds_a_wide_code_in_either_direction():
    widths = np.full(11, 40e-12)
    widths[3] = 60e-12
    offsets, counts, _ = ramp(40e-12, widths)
    _, step, dnl = measure.tdc_steps(offsets, counts)
    assert step == pytest.approx(np.mean(widths), rel=0.01)
    assert np.argmax(np.abs(dnl)) == 7
    assert dnl[7] == pytest.approx(60 / np.mean(widths) / 1e12 - 1, abs=0.05)
    _, step_reversed, dnl_reversed = measure.tdc_steps(-offsets, counts)
    assert step_reversed == pytest.approx(step)
    assert np.max(np.abs(dnl_reversed)) == pytest.approx(np.max(np.abs(dnl)))


def test_tdc_steps_rejects_bad_ramps():
    offsets, counts, _ = ramp(40e-12)
    with pytest.raises(ValueError):
        measure.tdc_steps(offsets[:200], counts[:200])
    shuffled = counts.copy()
    shuffled[300], shuffled[310] = shuffled[310] + 2, shuffled[300]
    with pytest.raises(ValueError):
        measure.tdc_steps(offsets, shuffled)
    with pytest.raises(ValueError):
        measure.tdc_steps(offsets, counts + 0.5)


def test_phase_errors_sign_and_size():
    ref = np.arange(5) * 10e-9
    late = ref + 30e-12
    early = ref - 50e-12
    assert measure.phase_errors(ref, late) == pytest.approx(np.full(5, 30e-12))
    assert measure.phase_errors(ref, early) == pytest.approx(np.full(5, -50e-12))
    with pytest.raises(ValueError):
        measure.phase_errors([], late)


def test_spur_known_modulation():
    f_ref, f_out = 100e6, 1e9
    k = np.arange(5000)
    ideal = k / f_out
    for amplitude in (1e-12, 2e-12):
        edges = ideal + amplitude * np.sin(2 * np.pi * f_ref * ideal)
        beta = 2 * np.pi * f_out * amplitude
        assert measure.spur_dbc(edges, f_ref) == pytest.approx(20 * np.log10(beta / 2), abs=0.2)


def test_spur_picks_the_worst_harmonic():
    f_ref, f_out = 100e6, 1e9
    ideal = np.arange(5000) / f_out
    small, large = 0.5e-12, 2e-12
    first = ideal + small * np.sin(2 * np.pi * f_ref * ideal) + large * np.sin(4 * np.pi * f_ref * ideal)
    second = ideal + large * np.sin(2 * np.pi * f_ref * ideal) + small * np.sin(4 * np.pi * f_ref * ideal)
    expected = 20 * np.log10(2 * np.pi * f_out * large / 2)
    assert measure.spur_dbc(first, f_ref) == pytest.approx(expected, abs=0.2)
    assert measure.spur_dbc(second, f_ref) == pytest.approx(expected, abs=0.2)


def test_spur_of_a_clean_clock_is_low():
    edges = np.arange(500) / 1e9
    assert measure.spur_dbc(edges, 100e6) < -150
    with pytest.raises(ValueError):
        measure.spur_dbc(edges[:4], 100e6)


def test_tap_counts_undo_inversion():
    t = np.array([0.0, 1.0])
    passed = 7
    levels = np.zeros((2, 12))
    for k in range(12):
        high = k < passed
        if k % 2 == 0:
            high = not high
        levels[:, k] = 1.2 if high else 0.0
    even = range(0, 12, 2)
    assert measure.tap_counts(t, levels, [0.5], 0.6, even).tolist() == [passed]
    assert measure.tap_counts(t, levels, [0.5], 0.6, range(1, 12, 2)).tolist() != [passed]
    with pytest.raises(ValueError):
        measure.tap_counts(t, levels[:, :11], [0.5], 0.6, even)
    with pytest.raises(ValueError):
        measure.tap_counts(t, levels, [2.0], 0.6, even)


def ideal_counts(offsets, step, lock_offset):
    """Taps passed by an ideal line whose 6/7 threshold sits at lock_offset."""
    return np.clip(np.floor((lock_offset - offsets) / step + 7), 0, 12).astype(int)


def test_lock_errors_known_answer_and_sign():
    step, lock_offset = 40e-12, -250e-12
    errors_in = np.array([0.3, -0.4, 0.2, -1.2, 2.5, 0.1])
    offsets = lock_offset - errors_in * step
    errors = measure.lock_errors(offsets, ideal_counts(offsets, step, lock_offset), step)
    assert errors == pytest.approx(errors_in, abs=0.3)
    assert np.argmax(np.abs(errors)) == 4 and errors[4] > 0


def test_lock_errors_off_lock_from_a_far_threshold():
    step, lock_offset = 40e-12, -250e-12
    errors_in = np.array([3.2, 3.4, 3.6, 3.9, 4.3])
    offsets = lock_offset - errors_in * step
    errors = measure.lock_errors(offsets, ideal_counts(offsets, step, lock_offset), step)
    assert errors == pytest.approx(errors_in, abs=0.3)
    half = measure.lock_errors(offsets, ideal_counts(offsets, step, lock_offset), 2 * step)
    assert not np.allclose(half, errors, atol=0.3)


def test_lock_errors_fail_without_a_threshold():
    offsets = np.full(5, -250e-12)
    with pytest.raises(ValueError):
        measure.lock_errors(offsets, np.full(5, 6), 40e-12)
    with pytest.raises(ValueError):
        measure.lock_errors(offsets, np.full(4, 6), 40e-12)


def clock_and_divided(periods, ratio=10, period=1e-9, delay=120e-12):
    """Clock edges and divided edges whose periods hold the given numbers of clock edges."""
    total = sum(periods) + ratio + 2
    clock = period * (1 + np.arange(total))
    ends = ratio + np.cumsum([0, *periods])
    return clock, clock[ends - 1] + delay


def test_count_errors_known_answers():
    clock, divided = clock_and_divided([10, 10, 10, 10])
    assert measure.count_errors(clock, divided, 10) == 0
    clock, divided = clock_and_divided([10, 9, 11, 10, 20])
    assert measure.count_errors(clock, divided, 10) == 3
    clock, divided = clock_and_divided([5, 5, 5])
    assert measure.count_errors(clock, divided, 5) == 0
    assert measure.count_errors(clock, divided, 10) == 3


def test_count_errors_bad_records_fail():
    clock, divided = clock_and_divided([10, 10])
    with pytest.raises(ValueError):
        measure.count_errors(clock, divided[:1], 10)
    with pytest.raises(ValueError):
        measure.count_errors(clock[12:], divided, 10)
    with pytest.raises(ValueError):
        measure.count_errors(clock[:-5], divided, 10)
    with pytest.raises(ValueError):
        measure.count_errors(clock, divided[::-1], 10)


def test_sign_errors_known_answers():
    errors = np.array([4.1, 3.0, 1.6, -1.2, 0.4, -0.3])
    right = np.array([-12.0, -3.0, -1.0, 4.0, 2.0, -3.0])
    assert measure.sign_errors(errors, right) == 0
    assert measure.sign_errors(errors, -right) == 4
    assert measure.sign_errors(errors, np.array([-12.0, 0.0, 1.0, 4.0, 2.0, -3.0])) == 2
    assert measure.sign_errors(errors, right, least=0.2) == 2


def test_sign_errors_bad_inputs_fail():
    with pytest.raises(ValueError):
        measure.sign_errors([2.0, 3.0], [-1.0])
    with pytest.raises(ValueError):
        measure.sign_errors([0.2, -0.3], [-1.0, 1.0])
    with pytest.raises(ValueError):
        measure.sign_errors([2.0, np.nan], [-1.0, 1.0])
