"""TDC bench: thresholds from passes of ref-to-div offsets, and their decode"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from shevrin.measure import crossings, phase_errors, read_wrdata, tap_counts, tdc_steps

TAPS = 12
INVERTED = tuple(range(0, TAPS, 2))
ZERO_COUNT = 6.5
PERIOD = 5e-9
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


# The bench's deck and the lines of it that each pass replaces
DECK = Path(__file__).resolve().parents[2] / "benches" / "tdc.sp"
DIV_SOURCE = "Vdiv div_source 0 PULSE(0 {vdd} 6.45n 50p 50p 2.85n 5.04n)\n"
STOP = "tran 5n 161n 0 1n\n"
TRTOL = ".options method=trap trtol=1.5\n"
# the deck's reference source: rises start at 2.5 ns and every PERIOD after, falls at each PERIOD
REF_START = 2.5e-9
EDGE = 50e-12
DIV_HIGH = 2.85e-9
# offsets of the source edges that the first pass ramps over, early to late
RAMP = (-1050e-12, 150e-12)


class Schedule:
    """How finely the passes place the offsets.

    The first pass ramps over RAMP at spacing; each later pass splits every interval of the
    samples that still holds a threshold and is wider than resolution into split parts, for at
    most passes passes in all."""

    def __init__(self, spacing, splits, resolution, passes):
        if spacing <= 0 or resolution <= 0 or passes < 1 or any(split < 2 for split in splits):
            raise ValueError("a schedule needs a positive spacing and resolution and splits of 2 or more")
        self.spacing, self.splits, self.resolution, self.passes = spacing, tuple(splits), resolution, passes

    def split(self, number):
        """The split of pass number (1 for the second pass); the last one repeats."""
        return self.splits[min(number, len(self.splits)) - 1]


# The bench resolves every threshold to 6.5 ps (0.1 LSB at the slow corner) in three passes of
# about 32, 24 and 12 cycles, where one ramp at that increment would take 186.
BENCH_SCHEDULE = Schedule(39e-12, (3, 2), 6.5e-12, 6)


def first_offsets(schedule):
    """Offsets of the first pass, a ramp from the earliest to the latest at the schedule's spacing."""
    count = int(np.ceil((RAMP[1] - RAMP[0]) / schedule.spacing - 1e-9)) + 1
    return np.linspace(RAMP[0], RAMP[1], count)


def open_intervals(offsets, counts, resolution):
    """Intervals between neighbouring samples of the monotonic counts that hold a threshold and
    are wider than resolution, as (earlier, later) offsets, once each."""
    _, lowest, order = bubbles(offsets, counts)
    ordered = np.asarray(offsets, dtype=float)[order]
    intervals = []
    for index in range(ordered.size - 1):
        if lowest[index] != lowest[index + 1] and ordered[index + 1] - ordered[index] > 1.05 * resolution:
            intervals.append((float(ordered[index]), float(ordered[index + 1])))
    return intervals


def next_offsets(intervals, split):
    """Offsets that split every interval into split equal parts."""
    points = [start + (end - start) * k / split for start, end in intervals for k in range(1, split)]
    return np.array(sorted(points))


def div_source(offsets, vdd):
    """The deck's div source, low through the first reference edge, then one rise a cycle at
    each source offset from the reference source's rise."""
    points = ["0 0"]
    for cycle, offset in enumerate(offsets, start=1):
        rise = REF_START + cycle * PERIOD + offset
        fall = rise + EDGE + DIV_HIGH
        points += [f"{rise * 1e9:.6f}n 0", f"{(rise + EDGE) * 1e9:.6f}n {vdd}",
                   f"{fall * 1e9:.6f}n {vdd}", f"{(fall + EDGE) * 1e9:.6f}n 0"]
    return "Vdiv div_source 0 pwl(" + " ".join(points) + ")\n"


def pass_deck(text, offsets, vdd, trtol=None, max_step="1n"):
    """The bench's deck for one pass at these source offsets, with another trtol and largest step
    where given. Each line it replaces must be in the deck once."""
    stop = (len(offsets) + 1) * PERIOD + 1e-9
    edits = {DIV_SOURCE: div_source(offsets, vdd), STOP: f"tran 5n {stop * 1e9:.3f}n 0 {max_step}\n"}
    if trtol is not None:
        edits[TRTOL] = f".options method=trap trtol={trtol}\n"
    for old, new in edits.items():
        if text.count(old) != 1:
            raise ValueError(f"the TDC bench's deck no longer holds {old.strip()!r} once")
        text = text.replace(old, new)
    return text


def pass_samples(path, cycles, level):
    """Offsets at the TDC's inputs, the q levels of each cycle and the idle cycle's q levels,
    from one pass's record of ref, div and the twelve q.

    A cycle's q are read just before its reference source falls, and its offset is its divided
    edge less the nearest reference edge."""
    time, columns = read_wrdata(path)
    if columns.shape[1] != 2 + TAPS:
        raise ValueError(f"{path}: expected ref, div and {TAPS} q columns, got {columns.shape[1]}")
    if np.any(np.diff(time) <= 0) or time[-1] < (cycles + 1) * PERIOD:
        raise ValueError(f"{path}: the record stops before its last sample or its time does not increase")
    ref_rises = crossings(time, columns[:, 0], level, "rise")
    div_rises = crossings(time, columns[:, 1], level, "rise")
    if ref_rises.size != cycles + 1 or div_rises.size != cycles:
        raise ValueError(f"{path}: {ref_rises.size} reference and {div_rises.size} divided edges "
                         f"for {cycles} cycles")
    offsets = phase_errors(ref_rises, div_rises)
    nearest = np.argmin(np.abs(div_rises[:, None] - ref_rises[None, :]), axis=1)
    if not np.array_equal(nearest, np.arange(1, cycles + 1)):
        raise ValueError(f"{path}: a divided edge is nearest the wrong reference edge")
    sample_times = (np.arange(cycles + 1) + 1) * PERIOD
    q = np.column_stack([np.interp(sample_times, time, columns[:, 2 + k]) for k in range(TAPS)])
    return {"offsets": offsets, "q": q[1:], "idle": q[:1], "ref_first": float(ref_rises[1]),
            "time": time, "columns": columns}


def q_delay(record, level):
    """From the first sampling reference edge to the last q to change after it.

    In the first pass the first cycle passes every tap, so every q changes there."""
    time, columns, edge = record["time"], record["columns"], record["ref_first"]
    window = (time > edge) & (time < edge + PERIOD / 2)
    delays = []
    for k in range(TAPS):
        changes = np.concatenate([crossings(time[window], columns[window, 2 + k], level, kind)
                                  for kind in ("rise", "fall")])
        if changes.size == 0:
            raise ValueError(f"q{k} does not change after the first sampling edge")
        delays.append(float(changes.min() - edge))
    return max(delays)


def run_passes(folder, schedule, vdd, run, trtol=None, max_step="1n"):
    """Offsets and counts of every pass, with the first pass's reference edge and q delay.

    run(deck, folder, name) runs one deck and returns its log. A later pass places its source
    offsets through the first pass's map from source to input offsets, since the buffers'
    delays differ by a few picoseconds along the ramp."""
    text = DECK.read_text()
    level = 0.5 * vdd
    planned = first_offsets(schedule)
    offsets, samples, counts, logs, first = [], [], [], [], None
    for number in range(schedule.passes):
        name = f"pass{number}"
        logs.append(run(pass_deck(text, planned, vdd, trtol, max_step), folder, name))
        record = pass_samples(Path(folder) / "tdc_pass.txt", planned.size, level)
        (Path(folder) / "tdc_pass.txt").rename(Path(folder) / f"{name}.txt")
        idle = decode(record["idle"], level)
        if idle[0] != 0:
            raise ValueError(f"{name}: with div held low the count is {int(idle[0])}, not 0")
        if first is None:
            first = {"ref_first": record["ref_first"], "q_valid": q_delay(record, level)}
            shift = float(np.mean(record["offsets"] - planned))
            sources, inputs = planned, record["offsets"]
            if np.any(np.diff(inputs) <= 0):
                raise ValueError(f"{name}: the input offsets do not rise with the source offsets")
        offsets.append(record["offsets"])
        samples.append(record["q"])
        counts.append(decode(record["q"], level))
        intervals = open_intervals(np.concatenate(offsets), np.concatenate(counts), schedule.resolution)
        if not intervals:
            break
        wanted = next_offsets(intervals, schedule.split(number + 1))
        planned = np.interp(wanted, inputs, sources, left=np.nan, right=np.nan)
        if np.any(np.isnan(planned)):
            raise ValueError(f"{name}: an interval lies outside the first pass's offsets")
    else:
        raise ValueError(f"{len(intervals)} intervals still wider than {schedule.resolution * 1e12:.1f} ps "
                         f"after {schedule.passes} passes")
    return {"offsets": np.concatenate(offsets), "counts": np.concatenate(counts), "logs": logs,
            "samples": np.vstack(samples),
            "ref_first": first["ref_first"], "q_valid": first["q_valid"], "shift": shift,
            "cycles": [len(part) for part in offsets]}


def logged(log, name):
    """A figure that a pass echoed as 'name = value'."""
    match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
    if match is None:
        raise ValueError(f"the pass printed no {name}")
    return float(match.group(1))


# Every run of the bench, in either configuration, runs at a lower priority, so that the 23 runs
# of the models' configuration (three corners and 20 mismatch samples) fill the cores that the
# loop benches' longer runs leave.
NICE = 10


def main():
    from shevrin import blocks

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("tdc_bench: no run folder (SIGNOFF_DIR)")
    os.nice(NICE)
    vdd = blocks.supply()
    found = run_passes(folder, BENCH_SCHEDULE, vdd, blocks.run_bench_deck)
    offsets, counts = found["offsets"], found["counts"]
    print(f"passes of {', '.join(str(n) for n in found['cycles'])} cycles, offsets "
          f"{offsets.min() * 1e12:.1f} to {offsets.max() * 1e12:.1f} ps, inputs {found['shift'] * 1e12:.1f} ps "
          "from the sources", flush=True)
    print(f"q_valid_ps = {found['q_valid'] * 1e12:.2f}")
    print(f"rise_fall_pct = {logged(found['logs'][0], 'rise_fall_pct'):.4g}")
    print(f"power_uw = {logged(found['logs'][0], 'power_uw'):.4g}")
    print(f"marginal_q = {marginal(found['samples'], 0.5 * vdd)}")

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
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"tdc_bench: {error}")
