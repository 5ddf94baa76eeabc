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


def read_table(path):
    """Columns of a table written with a '# name ...' header line."""
    with open(path) as handle:
        header = handle.readline().lstrip("#").split()
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != len(header):
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    return dict(zip(header, data.T))


def phase_noise(folder, path):
    """Free-running DCO phase noise and the locked output's noise, by source."""
    free = read_table(Path(folder) / "phase_noise.txt")
    locked = read_table(Path(folder) / "loop_noise.txt")
    figure, axes = plt.subplots(figsize=(6.5, 4.5), dpi=100)
    frequency = free["frequency_hz"]
    axes.semilogx(frequency, free["dco_total"], "k--", label="free DCO, total")
    sources = {"core": "core inverters", "starved": "starving devices", "psum": "PMOS bias rail",
               "nring": "NMOS bias rail"}
    for name, label in sources.items():
        axes.semilogx(frequency, free[f"dco_{name}"], ":", label=f"free DCO, {label}")
    names = {"dco": "locked, DCO", "tdc": "locked, TDC quantisation", "dac": "locked, fine DAC",
             "reference": "locked, reference"}
    for name, label in names.items():
        axes.semilogx(locked["frequency_hz"], locked[name], label=label)
    axes.set_xlim(1e4, 1e8)
    axes.set_ylim(-200, -40)
    finish(figure, axes, path, "Phase noise at 1 GHz by source, slow corner (model estimate)",
           "offset frequency (Hz)", "L(f) (dBc/Hz)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(RUNS), help="spec folder of a signoff run")
    arguments = parser.parse_args(argv)
    runs = Path(arguments.runs)
    tuning(runs / "dco" / "typical", ROOT / "doc" / "dco_tuning.png")
    lock(runs / "loop" / "typical" / "settling", ROOT / "doc" / "loop_lock.png")
    phase_noise(runs / "model" / "slow" / "noise", ROOT / "doc" / "phase_noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
