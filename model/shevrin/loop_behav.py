"""Closed loop on behavioural blocks"""

import argparse
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import cosim, measure

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "loop_behav.sp"
PRESETS = ROOT / "benches" / "presets.svh"
SPICEINIT = Path("/tmp/shevrin_sim/.spiceinit")
WAVEFORMS = "loop_behav.txt"
LOCK_CYCLES = 30
INVERTED_TAPS = range(0, 12, 2)


def read_figures(log):
    """The name = number lines that ngspice printed."""
    figures = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def phase_record(t, ref, div, taps, level):
    """Divided edge less its reference edge, and the taps the TDC passed, one pair a cycle."""
    ref_rises = measure.crossings(t, ref, level, "rise")
    ref_falls = measure.crossings(t, ref, level, "fall")
    div_rises = measure.crossings(t, div, level, "rise")
    if ref_rises.size < 2 or div_rises.size < 1:
        raise ValueError("the record holds too few reference or divided edges")
    offsets = measure.phase_errors(ref_rises, div_rises)

    # Read each TDC word at the falling edge after its sample, where the logic captures it
    samples = div_rises - offsets
    following = np.searchsorted(ref_falls, samples)
    inside = following < ref_falls.size
    if not np.any(inside):
        raise ValueError("no TDC word is captured inside the record")
    counts = measure.tap_counts(t, taps, ref_falls[following[inside]], level, INVERTED_TAPS)
    return offsets[inside], counts


def lock_error_steps(t, ref, div, taps, level, step, cycles=LOCK_CYCLES):
    """Largest phase error over the last cycles, in TDC steps, and every cycle's error."""
    offsets, counts = phase_record(t, ref, div, taps, level)
    if offsets.size < cycles:
        raise ValueError(f"the record holds {offsets.size} divided edges, fewer than {cycles}")
    errors = measure.lock_errors(offsets, counts, step)
    return float(np.max(np.abs(errors[-cycles:]))), errors


def run(run_dir):
    """Compile the logic, run the deck in run_dir and return its log and CPU seconds."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    cosim.build(run_dir, cosim.read_presets(PRESETS))
    shutil.copy(SPICEINIT, run_dir / ".spiceinit")
    (run_dir / WAVEFORMS).unlink(missing_ok=True)

    # Run ngspice on the deck where it lies, so that its includes resolve
    print(f"loop_behav: running ngspice in {run_dir}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=run_dir, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (run_dir / "loop_behav.log").write_text(log)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0 or not (run_dir / WAVEFORMS).is_file():
        raise RuntimeError(f"ngspice failed in {run_dir} with exit {result.returncode}")
    print(f"loop_behav: ngspice done in {seconds:.0f} s of CPU", flush=True)
    return log, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default="/tmp/shevrin_loop_behav")
    parser.add_argument("--measure-only", action="store_true", help="measure an earlier run")
    arguments = parser.parse_args(argv)
    run_dir = Path(arguments.run_dir)

    # Run the deck, or read the earlier log
    if arguments.measure_only:
        log = (run_dir / "loop_behav.log").read_text()
    else:
        log, seconds = run(run_dir)
        print(f"cpu_seconds = {seconds:.1f}")

    # Read the TDC step and the supply the deck ran with
    figures = read_figures(log)
    for name in ("tdc_step_ps", "supply_v"):
        if name not in figures:
            raise RuntimeError(f"the ngspice log has no {name}")
    step = figures["tdc_step_ps"] * 1e-12

    # Measure the phase error against the lock threshold
    print("loop_behav: measuring edges", flush=True)
    t, columns = measure.read_wrdata(run_dir / WAVEFORMS)
    if columns.shape[1] != 14:
        raise RuntimeError(f"{WAVEFORMS} holds {columns.shape[1]} vectors, not ref, div and twelve taps")
    worst, errors = lock_error_steps(t, columns[:, 0], columns[:, 1], columns[:, 2:],
                                     figures["supply_v"] / 2, step)
    np.savetxt(run_dir / "lock_errors.txt", errors, fmt="%.4f")
    print(f"start_error_steps = {-errors[0]:.2f}")
    print(f"lock_error_steps = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
