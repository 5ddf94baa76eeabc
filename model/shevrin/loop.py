"""Whole transistor loop"""

import os
import re
from pathlib import Path

import numpy as np

from . import blocks, cosim, measure
from .bench import KP_WORD, LOCK_CYCLES, LOOP_AT, LOOP_US, N, SPUR_CYCLES
from .loopgain import REFERENCE_PERIOD
from .tdc_bench import INVERTED

ROOT = Path(__file__).resolve().parents[2]
FIRST_EDGE = 5e-9
RESET_RELEASE = 15e-9
EDGE = 50e-12
MAX_STEP = "20p"
WAVEFORMS = "loop.txt"
VECTORS = ["v(ref)", "v(xtop.div_clk)", *[f"v(tdc_q{k})" for k in range(12)], "v(clk_out)",
           "i(vavdd)", "i(vdvdd)"]


def timeline():
    """Loop start and end of the run, in seconds."""
    loop_start = RESET_RELEASE + FIRST_EDGE + LOOP_AT * REFERENCE_PERIOD
    return loop_start, loop_start + LOOP_US * 1e-6


def stand_ins():
    """Blocks to run as fitted behavioural stand-ins, from SHEVRIN_STAND_INS (design runs only)."""
    names = [name for name in os.environ.get("SHEVRIN_STAND_INS", "").split(",") if name]
    unknown = set(names) - {"dco", "div", "tdc"}
    if unknown:
        raise ValueError(f"no stand-in for {sorted(unknown)}")
    return names


def top_netlist(folder, runs, names):
    """The loop netlist, with the named blocks swapped for their stand-ins."""
    text = (ROOT / "analog" / "top.sp").read_text()
    includes = []
    for name in names:
        parameters = {"dco": f" f_center={runs['band_hz']:.6g} lsb_share={runs['lsb_share']:.6g}",
                      "div": "", "tdc": f" step={runs['step']:.6g}"}[name]
        text, count = re.subn(rf"\bshevrin_{name}$", f"shevrin_{name}_behav{parameters}", text, flags=re.M)
        if count != 1:
            raise ValueError(f"the loop netlist places shevrin_{name} {count} times")
        includes.append(f'.include "{ROOT / "benches" / f"{name}_behav.sp"}"')
    path = Path(folder) / "top.sp"
    path.write_text(text)
    return "\n".join(includes + [f'.include "{path}"'])


def deck(netlist):
    """The closed loop: the analog blocks in the netlist, the logic co-simulated."""
    _, end = timeline()
    controls = " ".join(f"{name}_d" for name in blocks.CONTROL_PINS)
    taps = " ".join(f"tdc_q{k}" for k in range(12))
    return "\n".join([
        f"Shevrin closed loop at N = {N}",
        blocks.corner_includes(),
        netlist,
        f'.include "{ROOT / "benches" / "cosim.inc"}"',
        "Vavdd avdd_in 0 {vdd}", "Ravdd avdd_in avdd 2",
        "Vdvdd dvdd_in 0 {vdd}", "Rdvdd dvdd_in dvdd 2",
        "* reference through a kit buffer, as the tile's clock tree delivers it",
        f"Vref ref_in 0 pulse(0 {{vdd}} {FIRST_EDGE * 1e9:g}n {EDGE * 1e12:g}p {EDGE * 1e12:g}p "
        f"{(REFERENCE_PERIOD / 2 - EDGE) * 1e9:g}n {REFERENCE_PERIOD * 1e9:g}n)",
        "Xref_buffer ref ref_in dvdd 0 sg13g2_buf_1",
        f"Vrst rst_n 0 pwl(0 0 {RESET_RELEASE * 1e9:g}n 0 {RESET_RELEASE * 1e9 + 0.05:g}n {{vdd}})",
        f"Xtop avdd 0 dvdd 0 ref ref_d {controls} {taps} div_clk_d clk_out shevrin_top",
        "* the tile's clock input, as the specification gives it",
        "Ctile clk_out 0 200f",
        f"Xlogic rst_n ref_d div_clk_d {taps} {controls} locked cal_done cal_fail shevrin_logic",
        ".options method=trap",
        ".control",
        "set wr_singlescale",
        f"tran 5p {end * 1e9:.3f}n 0 {MAX_STEP}",
        f"wrdata {WAVEFORMS} " + " ".join(VECTORS),
        "quit",
        ".endc",
        ".end", ""])


def run(folder, runs):
    """Run the loop from the block runs' presets and print its figures."""
    folder = Path(folder) / "loop"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = blocks.supply()
    names = stand_ins()
    if names:
        print(f"stand-ins for {', '.join(names)}, fitted to this corner's block runs", flush=True)
    band = 16 if "dco" in names else runs["band"]
    presets = {"range": 0 if "dco" in names else runs["range"], "n": N, "band": band,
               "integ": int(round(runs["fine"] * 1024)), "gain": runs["gain"], "kp": KP_WORD,
               "loop_at": LOOP_AT}
    print(f"loop presets: {presets}", flush=True)
    cosim.build(folder, presets)
    netlist = top_netlist(folder, runs, names)
    _, cpu = blocks.run_ngspice(deck(netlist), folder, "loop")
    print(f"loop_cpu_s = {cpu:.0f}")
    figures = measure_loop(folder / WAVEFORMS, vdd, runs["step"])
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def measure_loop(path, vdd, step):
    """Lock error, spur, power and duty from the loop's waveforms."""
    t, columns = measure.read_wrdata(path)
    if columns.shape[1] != len(VECTORS):
        raise ValueError(f"{path} holds {columns.shape[1]} vectors, not {len(VECTORS)}")
    level = vdd / 2
    ref, div, taps, out = columns[:, 0], columns[:, 1], columns[:, 2:14], columns[:, 14]
    supply_current = -(columns[:, 15] + columns[:, 16])
    _, end = timeline()

    # phase error on edge times, in TDC steps, and the taps seen at each sample
    worst, errors = lock_error(t, ref, div, taps, level, step)
    np.savetxt(Path(path).with_name("lock_errors.txt"), errors, fmt="%.4f")

    # spur, power and duty over the last reference cycles
    start = end - SPUR_CYCLES * REFERENCE_PERIOD
    window = t >= start
    out_edges = measure.crossings(t[window], out[window], level, "rise")
    return {"lock_error_steps": worst,
            "spur_dbc": measure.spur_dbc(out_edges, 1 / REFERENCE_PERIOD),
            "power_mw": 1e3 * measure.average_power(t[window], np.full(window.sum(), vdd),
                                                     supply_current[window]),
            "duty_pct": measure.duty_cycle(t[window], out[window], level),
            "out_frequency_mhz": measure.frequency(out_edges) / 1e6}


def lock_error(t, ref, div, taps, level, step):
    """Largest phase error over the last cycles, in TDC steps, and every cycle's error."""
    ref_rises = measure.crossings(t, ref, level, "rise")
    ref_falls = measure.crossings(t, ref, level, "fall")
    div_rises = measure.crossings(t, div, level, "rise")
    if ref_rises.size < 2 or div_rises.size < LOCK_CYCLES:
        raise ValueError("the record holds too few reference or divided edges")
    offsets = measure.phase_errors(ref_rises, div_rises)

    # read each TDC word at the falling edge after its sample, where the logic captures it
    following = np.searchsorted(ref_falls, div_rises - offsets)
    inside = following < ref_falls.size
    counts = measure.tap_counts(t, taps, ref_falls[following[inside]], level, INVERTED)
    errors = measure.lock_errors(offsets[inside], counts, step)
    if errors.size < LOCK_CYCLES:
        raise ValueError(f"only {errors.size} cycles were sampled")
    return float(np.max(np.abs(errors[-LOCK_CYCLES:]))), errors
