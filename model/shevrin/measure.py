"""Waveform measurements"""

import numpy as np


def read_wrdata(path):
    """Read an ngspice wrdata file as (t, columns), one column a vector."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise ValueError(f"{path}: rows of unequal length")
    data = np.array(rows)

    # wrdata repeats the scale before every vector unless wr_singlescale is set
    if width % 2 == 0 and width > 2 and all(np.array_equal(data[:, 0], data[:, k]) for k in range(2, width, 2)):
        return data[:, 0], data[:, 1::2]
    return data[:, 0], data[:, 1:]


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, interpolated linearly."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2:
        raise ValueError("crossings needs two equal vectors of at least two points")
    if edge == "rise":
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(edge_times):
    """Mean frequency of a train of like edges."""
    edges = np.asarray(edge_times, dtype=float)
    if edges.size < 2:
        raise ValueError("frequency needs at least two edges")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise ValueError("edge times must increase")
    return (edges.size - 1) / span


def duty_cycle(t, v, level):
    """High time as a percentage of the period, over whole cycles."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise ValueError("duty cycle needs two rising edges")
    high = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise ValueError("duty cycle needs one falling edge between rising edges")
        high.append((inside[0] - start) / (end - start))
    return 100.0 * float(np.mean(high))


def average_power(t, v, i):
    """Mean of v times i over the record; i is the current the supply delivers."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if not (t.shape == v.shape == i.shape) or t.size < 2:
        raise ValueError("average power needs three equal vectors of at least two points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    return float(np.trapezoid(v * i, t) / (t[-1] - t[0]))


def tdc_steps(offsets, counts):
    """Thresholds, mean step and DNL of a TDC from a ramp of offsets.

    counts are the taps passed at each offset. The twelve thresholds lie
    between counts 0 and 12; the eleven codes between them are the inner
    codes, whose widths give the step and the DNL in LSB."""
    offsets = np.asarray(offsets, dtype=float)
    counts = np.asarray(counts)
    if offsets.shape != counts.shape or offsets.size < 2:
        raise ValueError("tdc_steps needs equal vectors of offsets and counts")
    if not np.all(np.equal(np.mod(counts, 1), 0)):
        raise ValueError("counts must be whole numbers")
    order = np.argsort(offsets)
    offsets = offsets[order]
    counts = counts[order].astype(int)
    direction = np.sign(counts[-1] - counts[0])
    if direction == 0 or np.any(np.diff(counts) * direction < 0):
        raise ValueError("counts are not monotonic in the offset")
    if counts.min() != 0 or counts.max() != 12:
        raise ValueError(f"the ramp covers counts {counts.min()} to {counts.max()}, not 0 to 12")

    # place each threshold midway between the samples on either side
    thresholds = []
    for level in range(1, 13):
        above = counts >= level if direction > 0 else counts < level
        index = int(np.argmax(above))
        thresholds.append(0.5 * (offsets[index - 1] + offsets[index]))
    thresholds = np.array(thresholds)
    widths = np.abs(np.diff(thresholds))
    step = float(np.mean(widths))
    return thresholds, step, widths / step - 1.0


def phase_errors(ref_edges, div_edges):
    """Each divided edge less the nearest reference edge (positive when late)."""
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if ref.size < 1 or div.size < 1:
        raise ValueError("phase errors need reference and divided edges")
    index = np.clip(np.searchsorted(ref, div), 1, ref.size - 1) if ref.size > 1 else np.zeros(div.size, int)
    before = ref[index - 1] if ref.size > 1 else ref[index]
    after = ref[index]
    nearest = np.where(np.abs(div - before) <= np.abs(div - after), before, after)
    return div - nearest


def spur_dbc(edge_times, f_ref, harmonics=None):
    """Largest reference spur of a clock, from its rising edge times.

    The edges' deviation from a straight line is the clock's phase
    modulation. Its Fourier component at k f_ref gives the sideband
    against the carrier, 20 log10(beta/2) for a peak deviation of beta
    radians. The record should span a whole number of reference periods."""
    edges = np.asarray(edge_times, dtype=float)
    if edges.size < 8:
        raise ValueError("spur needs at least eight edges")
    k = np.arange(edges.size)
    slope, intercept = np.polyfit(k, edges, 1)
    f_out = 1.0 / slope
    phase = 2 * np.pi * f_out * (edges - (intercept + slope * k))
    if harmonics is None:
        harmonics = range(1, max(2, int((f_out / f_ref - 1) / 2) + 1))
    worst = -np.inf
    for harmonic in harmonics:
        component = 2.0 / edges.size * np.sum(phase * np.exp(-2j * np.pi * harmonic * f_ref * edges))
        worst = max(worst, 20 * np.log10(max(abs(component) / 2, 1e-30)))
    return float(worst)


def tap_counts(t, taps, sample_times, level, inverted):
    """Taps the divided edge has passed, from the sampled TDC outputs.

    taps holds one column a tap; inverted lists the taps that arrive inverted."""
    t = np.asarray(t, dtype=float)
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 2 or taps.shape[0] != t.size or taps.shape[1] != 12:
        raise ValueError("tap counts need twelve tap columns on the time scale")
    counts = []
    for when in sample_times:
        if not t[0] <= when <= t[-1]:
            raise ValueError(f"sample time {when} is outside the record")
        bits = np.array([np.interp(when, t, taps[:, k]) > level for k in range(12)])
        bits[list(inverted)] = ~bits[list(inverted)]
        counts.append(int(bits.sum()))
    return np.array(counts)


def lock_errors(offsets, counts, step, lock_count=6):
    """Phase error in TDC steps, positive when the divided clock is early.

    offsets are divided edges less reference edges, one a reference cycle,
    and counts the taps passed at each. Lock sits on the threshold between
    lock_count and lock_count + 1 taps, found from the samples themselves
    on the pair of counts nearest it that the record straddles."""
    offsets = np.asarray(offsets, dtype=float)
    counts = np.asarray(counts, dtype=int)
    if offsets.shape != counts.shape or offsets.size == 0 or step <= 0:
        raise ValueError("lock errors need offsets and counts of equal length and a positive step")
    thresholds = {}
    for count in np.unique(counts):
        early = offsets[counts >= count + 1]
        late = offsets[counts <= count]
        if early.size and late.size:
            thresholds[count] = 0.5 * (early.max() + late.min())
    if not thresholds:
        raise ValueError("the record never crosses a TDC threshold")
    nearest = min(thresholds, key=lambda count: abs(count - lock_count))
    lock_offset = thresholds[nearest] + (nearest - lock_count) * step
    return (lock_offset - offsets) / step


def count_errors(clock_edges, divided_edges, ratio):
    """Divided periods that do not hold exactly ratio clock edges.

    Each period runs from one divided rising edge to the next, and the clock
    edges counted are those after its start, up to and including its end."""
    clock = np.asarray(clock_edges, dtype=float)
    divided = np.asarray(divided_edges, dtype=float)
    if divided.size < 2 or clock.size < ratio or ratio < 1:
        raise ValueError("counting needs two divided edges and a ratio's worth of clock edges")
    if np.any(np.diff(divided) <= 0) or np.any(np.diff(clock) <= 0):
        raise ValueError("edge times must increase")
    if clock[0] >= divided[0] or clock[-1] < divided[-1]:
        raise ValueError("the clock record does not cover the divided periods")
    counts = np.diff(np.searchsorted(clock, divided, side="right"))
    return int(np.count_nonzero(counts != ratio))


def sign_errors(errors, corrections, least=1.0):
    """Updates whose correction does not oppose a phase error of at least least steps.

    errors are in TDC steps, positive when the divided clock is early, so the fine
    word must fall. A correction of zero against such an error counts as wrong."""
    errors = np.asarray(errors, dtype=float)
    corrections = np.asarray(corrections, dtype=float)
    if errors.shape != corrections.shape or errors.size == 0:
        raise ValueError("signs need errors and corrections of equal length")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(corrections))):
        raise ValueError("errors and corrections must be numbers")
    judged = np.abs(errors) >= least
    if not np.any(judged):
        raise ValueError(f"no update follows a phase error of {least} steps or more")
    return int(np.count_nonzero(judged & (np.sign(corrections) != -np.sign(errors))))
