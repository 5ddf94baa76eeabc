"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from . import dco_bench

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "signoff" / "shevrin" / "spec"


def finish(figure, axes, path, title, xlabel, ylabel):
    """Label, grid and save one plot."""
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def tuning(folder, path):
    """DCO frequency of every band at both ends of the fine word."""
    folder = Path(folder)
    bands = np.arange(dco_bench.BANDS)
    low = [dco_bench.point_frequency(folder / f"band{band}_fine0.txt") / 1e9 for band in bands]
    high = [dco_bench.point_frequency(folder / f"band{band}_fine1.txt") / 1e9 for band in bands]
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.fill_between(bands, low, high, alpha=0.3, label="fine word 0 to 511")
    axes.plot(bands, low, "o-", markersize=3, label="fine word 0")
    axes.plot(bands, high, "s-", markersize=3, label="fine word 511")
    axes.axhspan(0.5, 1.0, color="grey", alpha=0.1, label="output range")
    finish(figure, axes, path, "DCO tuning, picked range (transistors, schematic, typical)",
           "band code", "frequency (GHz)")


def lock(folder, path):
    """Phase error of the settling run, one point a reference cycle."""
    samples, errors = np.loadtxt(Path(folder) / "lock_errors.txt", unpack=True)
    cycles = np.rint((samples - samples[0]) / 10e-9)
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.plot(cycles, errors, ".-", markersize=3, label="phase error, positive when the divided clock is early")
    axes.axhspan(-1.5, 1.5, color="green", alpha=0.1, label="lock limit, 1.5 steps")
    finish(figure, axes, path, "Settling run at N = 10, typical (fitted oscillator)",
           "reference cycle after the first divided edge", "phase error (TDC steps)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(RUNS), help="spec folder of a signoff run")
    arguments = parser.parse_args(argv)
    runs = Path(arguments.runs)
    tuning(runs / "dco" / "typical", ROOT / "doc" / "dco_tuning.png")
    lock(runs / "loop" / "typical" / "settling", ROOT / "doc" / "loop_lock.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
