"""Block benches at the crossings of the specification's ranges"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import design_benches
from .design_benches import CORNERS, ROOT

# process, passives (res, cap and hbt), supply and temperature
CROSSINGS = {
    "slow_cold": ("ss", "wcs", 1.14, -40),
    "fast_hot": ("ff", "bcs", 1.14, 125),
    "ss_bcs_hot": ("ss", "bcs", 1.14, 125),
    "ff_wcs_cold": ("ff", "wcs", 1.26, -40),
}
ALL = {**CORNERS, **CROSSINGS}
LIMITS = ROOT / "signoff" / "shevrin.limits.toml"
ROWS = {"dco_low": "f_low_ghz", "dco_high": "f_high_ghz", "dco_overlap": "overlap_pct", "tdc_step": "step_ps"}
TEMPERATURE_STEP = 20
DIVIDER_MARGIN = 1.2
FASTEST_RANGE = 3
DIVIDER_RATIOS = range(5, 11)

# block budgets that no locked row holds
BUDGETS = {
    "bias": {"settle_step_ns": (None, 1000), "settle_slow_ns": (None, 1000), "settle_ramp_ns": (None, 1000),
             "failures": (None, 0)},
    "outbuf": {"rise_ps": (None, 80), "fall_ps": (None, 80)},
    "div": {"count_error": (None, 0.05), "duty_min": (40, None), "duty_max": (None, 60)},
}


def temperature_coefficient(frequency, temperature, other_frequency, other_temperature):
    """Relative change of frequency with temperature in %/°C, from two points, taken on a log scale."""
    values = [frequency, temperature, other_frequency, other_temperature]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"temperature coefficient needs four numbers, got {values}")
    if frequency <= 0 or other_frequency <= 0:
        raise ValueError("frequencies must be positive")
    if other_temperature == temperature:
        raise ValueError("the two points are at the same temperature")
    return 100.0 * math.log(other_frequency / frequency) / (other_temperature - temperature)


def other_temperature(temperature):
    """A temperature 20 °C inside the specification's range."""
    return temperature + TEMPERATURE_STEP if temperature < 100 else temperature - TEMPERATURE_STEP


def divider_deck(frequency):
    """The divider's design bench clocked at the given frequency."""
    text = (ROOT / "benches" / "div.sp").read_text()
    text, count = re.subn(r"^\.param fclk=.*$", f".param fclk={frequency:.6g}", text, flags=re.M)
    if count != 1:
        raise ValueError(f"the divider bench holds {count} fclk lines, not one")

    # Shunt every node by 1 Tohm. At ss and -40 C the dynamic nodes leak so little that the
    # operating point ends in NaN without it.
    text, count = re.subn(r"^\.options method=trap$", ".options method=trap rshunt=1e12", text, flags=re.M)
    if count != 1:
        raise ValueError(f"the divider bench holds {count} option lines, not one")
    return text


def divider_figures(lines):
    """Worst count error, duty and failures over N = 5 to 10, from the divider bench's lines."""
    values = {}
    for line in lines:
        name, value = (part.strip() for part in line.split("=", 1))
        values[name] = float(value)
    names = [f"div_{kind}_n{n}" for n in DIVIDER_RATIOS for kind in ("count_error", "duty_min", "duty_max")]
    missing = [name for name in names + ["div_failures", "div_clk_ghz"] if name not in values]
    if missing:
        raise ValueError(f"the divider bench printed no {missing[0]}")
    return {"clk_ghz": values["div_clk_ghz"],
            "count_error": max(values[f"div_count_error_n{n}"] for n in DIVIDER_RATIOS),
            "duty_min": min(values[f"div_duty_min_n{n}"] for n in DIVIDER_RATIOS),
            "duty_max": max(values[f"div_duty_max_n{n}"] for n in DIVIDER_RATIOS),
            "failures": values["div_failures"]}


def use_folder(folder, corner):
    """Point the block runs at this folder's corner and cells, as signoff does for a command bench."""
    os.environ.update({"SIGNOFF_HEADER": str(folder / "corner.sp"), "SIGNOFF_NETLIST": str(folder / "cells.sp"),
                       "SIGNOFF_VDD": str(corner[2]), "SPICE_USERINIT_DIR": str(folder)})


def dco_job(name, out):
    """Range pick, the bank's ends, the fastest point of any range, bands 0 and 1, and a point 20 °C away."""
    from . import blocks, calibration, dco_bench

    corner = ALL[name]
    folder = design_benches.prepare(out / f"dco_{name}", corner)
    use_folder(folder, corner)
    ranges, _ = blocks.dco_frequencies([(code, 16, 256) for code in range(4)], folder, "range")
    picked = calibration.pick_range(ranges)
    print(f"dco {name}: range {picked}, band 16 at {ranges[picked] / 1e6:.1f} MHz", flush=True)

    # read the bank's ends, the overlap of bands 0 and 1, and the top of range 3
    points = [(picked, 31, 0), (picked, 0, 511), (picked, 0, 0), (picked, 1, 0), (picked, 1, 511),
              (FASTEST_RANGE, 0, 511)]
    frequencies, _ = blocks.dco_frequencies(points, folder, "points")
    overlap, _ = dco_bench.least_overlap(frequencies[[2, 3]], frequencies[[1, 4]])

    # repeat band 16 at 20 °C inside the range
    second = other_temperature(corner[3])
    shifted = (*corner[:3], second)
    folder = design_benches.prepare(out / f"dco_{name}_tc", shifted)
    use_folder(folder, shifted)
    moved, _ = blocks.dco_frequencies([(picked, 16, 256)], folder, "band16")
    coefficient = temperature_coefficient(float(ranges[picked]), corner[3], float(moved[0]), second)
    return {"range": picked, "band16_ghz": ranges[picked] / 1e9, "f_low_ghz": frequencies[0] / 1e9,
            "f_high_ghz": frequencies[1] / 1e9, "overlap_pct": overlap, "f_max_ghz": frequencies[5] / 1e9,
            "band16_moved_ghz": moved[0] / 1e9, "tc_temp": second, "tc_pct_per_c": coefficient}


def tdc_job(name, out):
    """The TDC passes of the loop's block runs, at the TDC bench's own time step."""
    from . import blocks, tdc_bench

    corner = ALL[name]
    folder = design_benches.prepare(Path(out) / f"tdc_{name}", corner)

    def run(deck, where, label):
        path = Path(where) / f"{label}.sp"
        path.write_text(design_benches.signoff_deck(deck))
        return design_benches.ngspice(path, where, f"tdc {label} at {name}")

    found = tdc_bench.run_passes(folder, tdc_bench.Schedule(**blocks.LOOP_SCHEDULE), corner[2], run)
    result = tdc_bench.analyse(found["offsets"], found["counts"])
    return {"step_ps": result["step_ps"], "late_code": result["late_code"], "bubbles": result["bubbles"]}


def design_job(bench, name, out):
    """One of the bias and output buffer design benches."""
    lines = design_benches.run(bench, ALL[name], out, label=name)
    figures = {}
    for line in lines:
        key, value = (part.strip() for part in line.split("=", 1))
        figures[key] = float(value)
    return figures


def divider_job(name, out, frequency):
    """The divider's design bench at the given clock."""
    if frequency is None:
        raise ValueError("the divider needs a clock frequency")
    lines = design_benches.run("div", ALL[name], out, deck=divider_deck(frequency), label=name)
    return divider_figures(lines)


def job(kind, name, out, frequency=None):
    """Run one block at one corner in this process and write its figures."""
    out = Path(out)
    started = time.process_time()
    if kind == "dco":
        figures = dco_job(name, out)
    elif kind == "tdc":
        figures = tdc_job(name, out)
    elif kind == "div":
        figures = divider_job(name, out, frequency)
    else:
        figures = design_job(kind, name, out)
    children = os.times()
    figures["cpu_s"] = children.children_user + children.children_system + time.process_time() - started
    (out / f"{kind}_{name}.json").write_text(json.dumps(figures, indent=1, default=float))
    for key, value in figures.items():
        print(f"{kind} {name}: {key} = {value:.6g}", flush=True)
    return figures


def spawn(kind, name, out, frequency=None):
    """Run one job in its own process, so that each has its own corner in its environment."""
    command = [sys.executable, "-m", "shevrin.crossings", "--job", kind, name, "--out", str(out)]
    if frequency is not None:
        command += ["--frequency", f"{frequency:.6g}"]
    print(f"start {kind} at {name}", flush=True)
    log = Path(out) / f"{kind}_{name}.log"
    (Path(out) / f"{kind}_{name}.json").unlink(missing_ok=True)
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT).returncode
    result = Path(out) / f"{kind}_{name}.json"
    if status != 0 or not result.is_file():
        tail = log.read_text(errors="replace").strip().splitlines()[-1:] or ["no output"]
        print(f"{kind} at {name} failed: {tail[0]}", flush=True)
        result.write_text(json.dumps({"error": tail[0]}))
    else:
        print(f"done {kind} at {name}", flush=True)
    return json.loads(result.read_text())


def spec_rows():
    """Bounds of the locked rows that the crossings read."""
    rows = {}
    for row in tomllib.loads(LIMITS.read_text())["spec"]:
        if row["name"] in ROWS:
            rows[row["name"]] = (row.get("min"), row.get("max"))
    if set(rows) != set(ROWS):
        raise ValueError(f"{LIMITS} lacks rows {sorted(set(ROWS) - set(rows))}")
    return rows


def judge(value, bounds):
    """'met' or 'missed' for a value against (min, max); a missing value is missed."""
    low, high = bounds
    if value is None or not math.isfinite(value):
        return "missed"
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed"
    return "met"


COLUMNS = {
    "dco": ["range", "band16_ghz", "f_low_ghz", "f_high_ghz", "overlap_pct", "f_max_ghz", "tc_pct_per_c"],
    "tdc": ["step_ps", "late_code", "bubbles"],
    "bias": ["ibias_ua", "settle_step_ns", "settle_slow_ns", "settle_ramp_ns", "power_uw"],
    "outbuf": ["rise_ps", "fall_ps", "duty_pct", "power_mw"],
    "div": ["clk_ghz", "count_error", "duty_min", "duty_max"],
}


def table(results):
    """Results as one Markdown table a block, with the rows and budgets each corner misses."""
    rows = spec_rows()
    text = []
    misses = 0
    for block, columns in COLUMNS.items():
        bounds = {figure: (bound, row) for row, figure in ROWS.items() if row.startswith(block)
                  for bound in [rows[row]]}
        bounds.update({figure: (bound, "budget") for figure, bound in BUDGETS.get(block, {}).items()})
        text += [f"### {block}", "", "| Corner | " + " | ".join(columns) + " | Verdict |",
                 "|---" * (len(columns) + 2) + "|"]
        for name in ALL:
            figures = results.get((block, name))
            if figures is None:
                continue
            if "error" in figures:
                misses += 1
                text.append(f"| {name} | " + " | ".join("" for _ in columns) + f" | failed: {figures['error']} |")
                continue
            missed = [f"{figure} ({source})" for figure, (bound, source) in bounds.items()
                      if judge(figures.get(figure), bound) == "missed"]
            misses += len(missed)
            cells = ["" if figures.get(figure) is None else f"{figures[figure]:.4g}" for figure in columns]
            text.append(f"| {name} | " + " | ".join(cells) + " | " + ("missed " + ", ".join(missed) if missed else "met")
                        + " |")
        text.append("")
    return "\n".join(text), misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--job", nargs=2, metavar=("BLOCK", "CORNER"))
    parser.add_argument("--frequency", type=float)
    parser.add_argument("--only", action="append", choices=list(ALL))
    parser.add_argument("--table", action="store_true", help="rebuild the table from the runs already in --out")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    if arguments.job:
        kind, name = arguments.job
        job(kind, name, out, arguments.frequency)
        return 0

    # Each worker runs one ngspice at a time, so two workers keep at most two running.
    names = arguments.only or list(ALL)
    results = {}
    if arguments.table:
        for path in sorted(out.glob("*.json")):
            block, name = path.stem.split("_", 1)
            results[(block, name)] = json.loads(path.read_text())
        for name in names:
            for block in ("dco", "tdc", "bias", "outbuf", "div"):
                if (block, name) not in results and (block == "dco" or name in CROSSINGS):
                    results[(block, name)] = {"error": "not run"}
        names = []

    def dco_then_divider(name):
        results[("dco", name)] = dco = spawn("dco", name, out)
        if name in CROSSINGS:
            if "error" in dco:
                results[("div", name)] = {"error": "no DCO frequency to clock it at"}
            else:
                results[("div", name)] = spawn("div", name, out, DIVIDER_MARGIN * dco["f_max_ghz"] * 1e9)

    def single(kind, name):
        results[(kind, name)] = spawn(kind, name, out)

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(dco_then_divider, name) for name in names]
        jobs += [pool.submit(single, kind, name) for kind in ("tdc", "outbuf", "bias") for name in names
                 if name in CROSSINGS]
        for future in jobs:
            future.result()

    text, misses = table(results)
    cpu = sum(figures.get("cpu_s", 0.0) for figures in results.values())
    (out / "crossings.md").write_text(text + f"\nCPU of the runs: {cpu / 60:.1f} min\n")
    print(text)
    print(f"crossings: {misses} missed, {cpu / 60:.1f} CPU minutes, table in {out / 'crossings.md'}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
