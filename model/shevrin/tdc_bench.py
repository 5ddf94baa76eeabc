"""TDC bench decode"""

import os
import sys
from pathlib import Path

import numpy as np

from shevrin.measure import read_wrdata, tap_counts, tdc_steps

TAPS = 12
INVERTED = tuple(range(0, TAPS, 2))
ZERO_COUNT = 6.5
PERIOD = 5e-9
CYCLES = 151
# the bench's reference source crosses half the supply here on its second rise
REF_SECOND_EDGE = 7.525e-9


def decode(samples, level):
    """Taps passed at each sample, from q levels (one column a tap)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != TAPS:
        raise ValueError(f"expected {TAPS} q columns, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("q samples hold a value that is not a number")
    index = np.arange(samples.shape[0], dtype=float)
    return tap_counts(index, samples, index, level, INVERTED)


def marginal(samples, level):
    """Samples with a q between 30% and 70% of the supply.

    A TSPC flop has no regeneration, so a tap that moves during the clock edge can
    leave q at a runt level for the whole high phase. The logic's input cell reads
    it at about half the supply, as decode does."""
    return int(np.count_nonzero(np.any(np.abs(np.asarray(samples) - level) < 0.4 * level, axis=1)))


def bubbles(offsets, counts):
    """Samples whose count sits above the count of an earlier offset; fails beyond one."""
    order = np.argsort(offsets)
    ordered = np.asarray(counts)[order]
    lowest = np.minimum.accumulate(ordered)
    excess = ordered - lowest
    if np.any(excess > 1):
        where = float(np.asarray(offsets)[order][np.argmax(excess > 1)])
        raise ValueError(f"counts rise by more than one against the offset near {where * 1e12:.1f} ps")
    return int(np.count_nonzero(excess)), lowest, order


def late_code(offsets, counts, thresholds, step):
    """Largest code of the samples later than the last threshold by a step or more."""
    offsets = np.asarray(offsets, dtype=float)
    late = offsets > np.max(thresholds) + step
    if not np.any(late):
        raise ValueError("the ramp holds no sample later than the line")
    return float(np.max(np.asarray(counts)[late]) - ZERO_COUNT)


def analyse(offsets, counts):
    """Step, DNL, INL and the late code of a ramp."""
    count_bubbles, monotonic, order = bubbles(offsets, counts)
    ordered_offsets = np.asarray(offsets, dtype=float)[order]
    thresholds, step, dnl = tdc_steps(ordered_offsets, monotonic)
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    return {
        "step_ps": step * 1e12,
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "late_code": late_code(offsets, counts, thresholds, step),
        "bubbles": count_bubbles,
        "thresholds": thresholds,
        "dnl": dnl,
    }


def ramp_samples(folder, cycles=CYCLES):
    """Offsets and q levels of the ramp cycles, from the deck's wrdata file."""
    time, columns = read_wrdata(Path(folder) / "tdc_samples.txt")
    if columns.shape[1] != TAPS + 1:
        raise ValueError(f"expected offsets and {TAPS} q columns, got {columns.shape[1]} columns")
    cycle = np.rint(time / PERIOD).astype(int) - 1
    if not np.allclose(time, (cycle + 1) * PERIOD, rtol=0, atol=1e-12):
        raise ValueError("sample times are off the 5 ns grid")
    ramp = (cycle >= 1) & (cycle <= cycles)
    if np.count_nonzero(ramp) != cycles:
        raise ValueError(f"expected {cycles} ramp samples, got {np.count_nonzero(ramp)}")
    return columns[ramp, 0], columns[ramp, 1:], columns[cycle == 0, 1:]


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder:
        sys.exit("tdc_bench: no run folder (SIGNOFF_DIR or an argument)")

    # read the samples
    print(f"reading {folder}/tdc_samples.txt", flush=True)
    offsets, samples, start = ramp_samples(folder)
    supply = float(os.environ.get("SIGNOFF_VDD") or np.max(samples))
    level = 0.5 * supply

    # decode and check the idle sample
    counts = decode(samples, level)
    idle = decode(start, level)
    if idle.size != 1 or idle[0] != 0:
        raise SystemExit(f"tdc_bench: with div held low the count is {idle.tolist()}, not 0")
    print(f"marginal_q = {marginal(samples, level)}")
    print(f"decoded {counts.size} samples, offsets {offsets.min() * 1e12:.1f} to {offsets.max() * 1e12:.1f} ps", flush=True)

    # find thresholds and step
    result = analyse(offsets, counts)
    print("thresholds ps: " + " ".join(f"{value * 1e12:.1f}" for value in result["thresholds"]))
    print("dnl lsb: " + " ".join(f"{value:+.3f}" for value in result["dnl"]))
    for name in ("step_ps", "dnl_lsb", "inl_lsb", "late_code", "bubbles"):
        print(f"{name} = {result[name]:.6g}")

    # check the sign of a late divided clock
    if result["late_code"] >= 0:
        raise SystemExit(f"tdc_bench: a late divided clock gives code {result['late_code']}, which is not negative")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"tdc_bench: {error}")
