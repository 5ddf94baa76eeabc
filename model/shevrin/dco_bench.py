"""DCO bench figures"""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure
from .calibration import RANGE_TARGET as TARGET_HZ, pick_range

BANDS = 32
SKIP_EDGES = 2
# a run counts as settled once every later cycle is within 0.1% of the final frequency
TOLERANCE = 1e-3
FINAL_CYCLES = 5
TIE_HZ = 2e6


def _check_bands(low, high):
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.shape != high.shape or low.ndim != 1 or low.size < 2:
        raise ValueError("bands need equal vectors of at least two frequencies")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))) or np.any(low <= 0):
        raise ValueError("band frequencies must be positive numbers")
    return low, high


def least_overlap(low, high):
    """Least overlap of bands with consecutive codes, in percent of the narrower band's span.

    low and high hold each band's frequency at fine words 0 and 511."""
    low, high = _check_bands(low, high)
    span = high - low
    if np.any(span <= 0):
        raise ValueError("a band's fine span is not positive")
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    overlap = 100.0 * shared / np.minimum(span[:-1], span[1:])
    worst = int(np.argmin(overlap))
    return float(overlap[worst]), worst


def largest_band_step(low, high):
    """Largest step between bands with consecutive codes, in percent of the lower frequency."""
    low, high = _check_bands(low, high)
    steps = []
    for frequencies in (low, high):
        pairs = np.stack([frequencies[:-1], frequencies[1:]])
        steps.append(100.0 * np.abs(pairs[0] - pairs[1]) / pairs.min(axis=0))
    steps = np.concatenate(steps)
    return float(steps.max())


def least_fine_span(low, high):
    """Least span from fine word 0 to 511, in percent of the band's mean frequency."""
    low, high = _check_bands(low, high)
    spans = 100.0 * (high - low) / (0.5 * (high + low))
    return float(spans.min())


def settling_time(edges, start, tolerance=TOLERANCE, final_cycles=FINAL_CYCLES):
    """Time from start until every later cycle is within tolerance of the final frequency.

    The final frequency is the mean of the last cycles, and each cycle's
    frequency is placed at the edge that ends it."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < final_cycles + 3 or np.any(np.diff(edges) <= 0):
        raise ValueError("settling needs a rising train of edges")
    frequencies = 1.0 / np.diff(edges)
    final = float(np.mean(frequencies[-final_cycles:]))
    outside = np.nonzero(np.abs(frequencies / final - 1) > tolerance)[0]
    if outside.size and outside[-1] >= frequencies.size - final_cycles:
        raise ValueError("the frequency has not settled by the end of the run")
    settled = edges[outside[-1] + 1] if outside.size else edges[1]
    return max(0.0, float(settled - start)), final


def clock_edges(path):
    """Rising edges of clk, and the supply current, from one wrdata file."""
    t, columns = measure.read_wrdata(path)
    if columns.shape[1] != 2:
        raise ValueError(f"{path}: expected v(clk) and i(vavdd)")
    level = 0.5 * float(os.environ.get("SIGNOFF_VDD", "1.2"))
    return t, columns, measure.crossings(t, columns[:, 0], level, "rise")


def point_frequency(path):
    """Mean frequency of a point after its start-up cycles."""
    _, _, edges = clock_edges(path)
    if edges.size < SKIP_EDGES + 5:
        raise ValueError(f"{path}: only {edges.size} rising edges")
    return measure.frequency(edges[SKIP_EDGES:])


def point_power(path):
    """Mean power drawn from the DCO's supply over the measured cycles."""
    t, columns, edges = clock_edges(path)
    keep = (t >= edges[SKIP_EDGES]) & (t <= edges[-1])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    return measure.average_power(t[keep], np.full(keep.sum(), vdd), -columns[keep, 1])


def read_number(path):
    """The number after '=' in a one-line print from ngspice."""
    text = Path(path).read_text().strip()
    if "=" not in text:
        raise ValueError(f"{path}: no value in {text!r}")
    return float(text.split("=")[-1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading DCO runs in {folder}", flush=True)

    # repeat the range pick from the band 16 runs
    ranges = [point_frequency(folder / f"range{code}.txt") for code in range(4)]
    for code, frequency in enumerate(ranges):
        print(f"range {code}: {frequency / 1e6:.1f} MHz at band 16, fine word 256", flush=True)
    # the deck picks from fewer cycles, so accept its choice in a near tie
    picked = int(round(read_number(folder / "picked.txt")))
    nearest = pick_range(ranges)
    if not 0 <= picked < 4 or abs(ranges[picked] - TARGET_HZ) > abs(ranges[nearest] - TARGET_HZ) + TIE_HZ:
        raise ValueError(f"the deck swept range {picked}, but range {nearest} is nearest {TARGET_HZ / 1e6:.0f} MHz")

    # read every band at both ends of the fine word
    low = np.array([point_frequency(folder / f"band{band}_fine0.txt") for band in range(BANDS)])
    high = np.array([point_frequency(folder / f"band{band}_fine1.txt") for band in range(BANDS)])
    print("bands read", flush=True)
    overlap, worst = least_overlap(low, high)
    print(f"least overlap between bands {worst} and {worst + 1}", flush=True)
    if np.any(np.diff(low) >= 0) or np.any(np.diff(high) >= 0):
        print("note: the band code is not monotonic", flush=True)

    # power nearest 1 GHz
    points = [(abs(f - 1e9), band, fine) for fine, row in enumerate((low, high)) for band, f in enumerate(row)]
    _, band, fine = min(points)
    power = point_power(folder / f"band{band}_fine{fine}.txt")
    power_frequency = (low, high)[fine][band]

    # settling after start and after a 64-LSB step
    step_time = read_number(folder / "step_time.txt")
    settles = {}
    for code, name in ((0, "high"), (1, "low")):
        _, _, edges = clock_edges(folder / f"start{code}.txt")
        settles[f"start_{name}"], final_start = settling_time(edges, 0.25e-9)
        _, _, edges = clock_edges(folder / f"step{code}.txt")
        settles[f"step_{name}"], final_step = settling_time(edges[edges > step_time], step_time)
        rise = 100.0 * (final_step / final_start - 1)
        print(f"settle {name}: 64-LSB step raises f by {rise:.2f}%", flush=True)
        if rise < 0.3:
            raise ValueError(f"the 64-LSB step with settle {name} moved f by {rise:.2f}%")
        settles[f"final_{name}"] = final_start
        settles[f"step_{name}_pct"] = rise

    figures = {
        "f_low_ghz": low.min() / 1e9,
        "f_high_ghz": high.max() / 1e9,
        "overlap_pct": overlap,
        "range": picked,
        "band16_ghz": ranges[picked] / 1e9,
        "band_step_pct": largest_band_step(low, high),
        "fine_span_pct": least_fine_span(low, high),
        "lsb_pct": least_fine_span(low, high) / 511,
        "bank_ratio": low[0] / low[-1],
        "power_mw": power * 1e3,
        "power_at_ghz": power_frequency / 1e9,
        "start_settle_high_us": settles["start_high"] * 1e6,
        "start_settle_low_us": settles["start_low"] * 1e6,
        "step_settle_high_ns": settles["step_high"] * 1e9,
        "step_settle_low_ns": settles["step_low"] * 1e9,
        "step_high_pct": settles["step_high_pct"],
        "step_low_pct": settles["step_low_pct"],
        "settle_shift_pct": 100.0 * (settles["final_low"] / settles["final_high"] - 1),
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not a number")
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
