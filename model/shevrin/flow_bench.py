"""Flow bench: the stock OpenROAD flow, timing at two corners and power in lock"""

import fcntl
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from shevrin import control, timedomain

ROOT = Path(__file__).resolve().parents[2]
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "shevrin_ctrl.sdc"
TESTBENCH = ROOT / "tests" / "lock_tb.sv"
PLANT = ROOT / "tests" / "cases" / "plant_typical.json"
# Sign-off gives each run a folder of its own; make flow runs in build/flow
WORK = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
BENCH = WORK / "bench"
PLATFORM = "ihp-sg13g2"
DESIGN = "shevrin_ctrl"
GENERATOR = "shevrin.flow_bench.lock_stimulus"

# Three cores leave room for the loop benches beside the flow in CI
CORES = 3

STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")

# Liberty corners and the extraction scale at each
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.1),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.9),
}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"

# Lock run
# The read address stays on the control register, as it would with the tile's bus idle.
REFERENCE_PS = 10000
LOCK_LIMIT = timedomain.COLD_START_CYCLES
SETTLE_STEPS = 1000
WINDOW_STEPS = 2000
READ_ADDRESS = control.ADDR_CTRL
VCD_SCOPE = "lock_tb/dut"
SEQUENTIAL = re.compile(r"sg13g2_(s?dfr|sdfbb|dl[hl])")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST_SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$")
DRC_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")
ANTENNA_COUNT = re.compile(r"Found (\d+) (net|pin) violations\.?\s*$")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")
DESIGN_LINE = re.compile(rf"^design (\w+) ({NUMBER})\s*$")
ANNOTATION_LINE = re.compile(r"^(vcd|unannotated|user|constant|clock|unknown)\s+(\d+)\s*$")
UNANNOTATED = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.\s*$")
FLOATING_LINE = re.compile(r"^floating (\S+)\s*$")
LOCK_PROGRESS = re.compile(r"^lock_tb: (step \d+|first mismatch at step \d+: .*)$")
LOCK_STEPS = re.compile(r"^lock_tb: (\d+) steps, first locked at step (-?\d+)$")
LOCK_WINDOW = re.compile(r"^lock_tb: window of (\d+) steps from step (\d+), (\d+) ps traced$")
LOCK_MISMATCHES = re.compile(r"^lock_tb: (\d+) mismatches with the Python copy, (\d+) in the window$")
LOCK_UNLOCKED = re.compile(r"^lock_tb: (\d+) steps in the window without lock$")


class ReportError(ValueError):
    pass


# Report parsers

def worst_slack(text, kind):
    """Worst of the 'worst slack max|min' lines in a timing report, in ns."""
    values = []
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = WORST_SLACK.match(line.strip())
        if not match:
            raise ReportError(f"unreadable slack line: {line!r}")
        if match.group(1) == kind:
            value = float(match.group(2))
            if not math.isfinite(value):
                raise ReportError(f"slack is not a number: {line!r}")
            values.append(value)
    if not values:
        raise ReportError(f"no worst {kind} slack in the report")
    return min(values)


def routing_passes(text):
    """Violations left after each pass of detailed routing, the first pass first."""
    if "Complete detail routing" not in text:
        raise ReportError("detailed routing did not complete")
    counts = []
    for line in text.splitlines():
        if "Number of violations" in line:
            match = DRC_COUNT.search(line)
            if not match:
                raise ReportError(f"unreadable violation line: {line!r}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError("no violation count in the detailed routing log")
    return counts


def routing_violations(text):
    """Violations left after the last pass of detailed routing."""
    return routing_passes(text)[-1]


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas."""
    found = {}
    for line in text.splitlines():
        if "ANT-" in line and "Found" in line:
            match = ANTENNA_COUNT.search(line)
            if not match:
                raise ReportError(f"unreadable antenna line: {line!r}")
            found[match.group(2)] = int(match.group(1))
    if "net" not in found:
        raise ReportError("no antenna net count in the report")
    return found["net"]


def total_power_mw(text):
    """Total power of report_power, in mW."""
    totals = []
    for line in text.splitlines():
        if line.startswith("Total") and "%" in line:
            match = POWER_TOTAL.match(line.strip())
            if not match:
                raise ReportError(f"unreadable power line: {line!r}")
            internal, switching, leakage, total = map(float, match.groups())
            if abs(internal + switching + leakage - total) > 0.02 * abs(total) + 1e-12:
                raise ReportError(f"power terms do not add up: {line!r}")
            totals.append(total)
    if len(totals) != 1:
        raise ReportError(f"{len(totals)} total power lines in the report, expected one")
    return totals[0] * 1e3


def activity_annotation(text):
    """Pins annotated from the trace, and all pins that report_activity_annotation counts."""
    counts = {}
    for line in text.splitlines():
        match = ANNOTATION_LINE.match(line.strip())
        if match:
            counts[match.group(1)] = counts.get(match.group(1), 0) + int(match.group(2))
    if "vcd" not in counts or "unannotated" not in counts:
        raise ReportError("no activity annotation in the report")
    return counts["vcd"], sum(counts.values())


def design_figures(text, names=("core_area_um2", "cells", "flip_flops")):
    figures = {}
    for line in text.splitlines():
        if line.startswith("design "):
            match = DESIGN_LINE.match(line.strip())
            if not match:
                raise ReportError(f"unreadable design line: {line!r}")
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in figures]
    if missing:
        raise ReportError(f"no {', '.join(missing)} in the design report")
    return figures


def unannotated_drivers(text):
    """Drivers without parasitics and those with only some, from report_parasitic_annotation
    -report_unannotated. Each list must hold as many pins as its count says."""
    lists, current = {}, None
    for line in text.splitlines():
        if line.startswith("Found") and "unannotated drivers" in line:
            match = UNANNOTATED.match(line.strip())
            if not match:
                raise ReportError(f"unreadable annotation line: {line!r}")
            current = "partial" if match.group(2) else "whole"
            if current in lists:
                raise ReportError(f"two counts of {current}ly unannotated drivers")
            lists[current] = (int(match.group(1)), [])
        elif current is not None and line.startswith(" ") and line.strip() and " " not in line.strip():
            lists[current][1].append(line.strip())
        else:
            current = None
    for kind in ("whole", "partial"):
        if kind not in lists:
            raise ReportError(f"no count of {kind}ly unannotated drivers in the report")
        count, pins = lists[kind]
        if count != len(pins):
            raise ReportError(f"{count} {kind}ly unannotated drivers counted, {len(pins)} listed")
    return lists["whole"][1], lists["partial"][1]


def floating_drivers(text):
    """Driver pins whose net has no load, one 'floating PIN' line each, from the design session."""
    pins = set()
    for line in text.splitlines():
        if line.startswith("floating"):
            match = FLOATING_LINE.match(line.strip())
            if not match:
                raise ReportError(f"unreadable floating driver line: {line!r}")
            pins.add(match.group(1))
    count = design_figures(text, ("floating_drivers",))["floating_drivers"]
    if count != len(pins):
        raise ReportError(f"{count:.0f} floating drivers counted, {len(pins)} listed")
    return pins


def loaded_unannotated(text, floating):
    """Drivers with a load and without parasitics. A driver whose net has no load, such as a
    load cell of the clock tree, has nothing to extract."""
    whole, partial = unannotated_drivers(text)
    return sorted(pin for pin in whole if pin not in floating) + sorted(partial)


# Lock and its trace

def lock_stimulus(path, settle=SETTLE_STEPS, window=WINDOW_STEPS, limit=LOCK_LIMIT):
    """Close the Python copy of the logic around the typical plant from a cold start, and write
    each step's inputs and the outputs that lock_tb compares.

    Returns the step at which lock was first seen and the first step of the window."""
    controller = control.Controller()
    plant = timedomain.Plant(timedomain.PlantParams.load(PLANT))
    lines, cycle, locked_at = [], None, None

    def step(write=None):
        nonlocal cycle
        tdc_q = control.INVERTED_TAPS if cycle is None else cycle.tdc_q
        rises = 0 if cycle is None else len(cycle.div_rises)
        outputs = controller.step(tdc_q, rises, write, READ_ADDRESS)
        address, data = write if write is not None else (0, 0)
        lines.append(f"{tdc_q} {rises} {int(write is not None)} {address} {data} {READ_ADDRESS} "
                     f"{outputs.locked} {outputs.band} {outputs.fine_t} {outputs.fine_b}")
        cycle = plant.advance(outputs)
        return outputs

    # Cold start to lock at N of 10
    step((control.ADDR_CTRL, control.CTRL_AUTO))
    while len(lines) < limit:
        outputs = step()
        if outputs.locked and outputs.cal_done:
            locked_at = len(lines) - 1
            break
    if locked_at is None:
        raise ReportError(f"the Python copy did not lock within {limit} steps")

    # Settle, then the window and the step that closes it
    window_start = len(lines) + settle
    while len(lines) < window_start + window:
        outputs = step()
        if not outputs.locked:
            raise ReportError(f"the Python copy lost lock at step {len(lines) - 1}")
    title = (f"generated by {GENERATOR} from Controller closed around Plant with the plant fitted in "
             f"{PLANT.name}; window of {window} steps from step {window_start}; do not edit")
    Path(path).write_text(f"# {title}\n" + "\n".join(lines) + "\n")
    return locked_at, window_start


def timed_cell_models(source, target):
    """Copy the kit's cell models with 100 ps from clock to output on every flop and latch.

    With zero-delay models the clock tree's buffers race the data they clock, so a register
    behind more buffers would take its neighbour's new value."""
    text = Path(source).read_text()
    parts = re.split(r"(?=^module )", text, flags=re.MULTILINE)
    delayed = 0
    for index, part in enumerate(parts):
        match = re.match(r"module (\w+)", part)
        if match and SEQUENTIAL.match(match.group(1)):
            parts[index], count = re.subn(r"^(\s*)buf \((Q|Q_N), ", r"\1buf #(0.1) (\2, ", part,
                                          flags=re.MULTILINE)
            if count == 0:
                raise ReportError(f"no output buffer to delay in {match.group(1)}")
            delayed += count
    if delayed == 0:
        raise ReportError(f"no flop or latch model in {source}")
    Path(target).write_text("".join(parts))
    return delayed


def lock_summary(text):
    """Figures of the gate-level run that lock_tb prints at its end."""
    if re.search(r"^FAIL", text, re.MULTILINE):
        raise ReportError("the gate-level testbench failed: " + re.search(r"^FAIL.*$", text, re.MULTILINE).group(0))
    patterns = {
        "steps": LOCK_STEPS, "window": LOCK_WINDOW, "mismatches": LOCK_MISMATCHES,
        "unlocked": LOCK_UNLOCKED,
    }
    summary = {}
    for line in text.splitlines():
        if not line.startswith("lock_tb: ") or LOCK_PROGRESS.match(line.strip()):
            continue
        for name, pattern in patterns.items():
            match = pattern.match(line.strip())
            if match:
                summary[name] = tuple(int(value) for value in match.groups())
                break
        else:
            raise ReportError(f"unreadable testbench line: {line!r}")
    missing = [name for name in patterns if name not in summary]
    if missing:
        raise ReportError(f"no {', '.join(missing)} line from the gate-level testbench")
    steps, first_locked = summary["steps"]
    window_steps, window_start, traced = summary["window"]
    if traced != window_steps * REFERENCE_PS:
        raise ReportError(f"the trace spans {traced} ps, not its {window_steps} reference cycles")
    return {"steps": steps, "first_locked": first_locked, "window_steps": window_steps,
            "window_start": window_start, "mismatches": summary["mismatches"][0],
            "window_mismatches": summary["mismatches"][1], "window_unlocked": summary["unlocked"][0]}


# Runs

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on PATH")
    return path


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").exists():
        raise RuntimeError("FLOW_HOME does not name the OpenROAD flow")
    return Path(home)


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models, primitives = folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"
    if not models.exists() or not primitives.exists():
        raise RuntimeError(f"PDK_ROOT does not hold the kit's cell models in {folder}")
    return models, primitives


def flow_folders():
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: WORK / name / tail for name in ("results", "logs", "reports")}


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_stage(stage, log):
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", stage]
    with open(log, "w") as output:
        process = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=ROOT)
    if process.returncode != 0:
        raise RuntimeError(f"flow stage {stage} exited with {process.returncode}, see {log}")


def run_openroad(script, log, environment, threads=1):
    command = [tool("openroad"), "-no_init", "-no_splash", "-threads", str(threads), "-exit", str(script)]
    env = dict(os.environ, **environment)
    with open(log, "w") as output:
        process = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=BENCH, env=env)
    text = Path(log).read_text()
    if process.returncode != 0:
        raise RuntimeError(f"openroad exited with {process.returncode} on {script.name}, see {log}")
    if re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise RuntimeError(f"openroad reported an error on {script.name}, see {log}")
    return text


def run_lock(netlist, inputs, window_start, trace):
    """The routed netlist in Icarus on the lock stimulus, tracing the window."""
    models, primitives = cell_models()
    timed = BENCH / "cells_timed.v"
    timed_cell_models(models, timed)
    image = BENCH / "lock.vvp"
    compile_log = BENCH / "lock_compile.log"
    with open(compile_log, "w") as output:
        process = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), str(TESTBENCH), str(netlist),
                                  str(timed), str(primitives)], stdout=output, stderr=subprocess.STDOUT)
    if process.returncode != 0:
        raise RuntimeError(f"iverilog exited with {process.returncode}, see {compile_log}")
    log = BENCH / "lock.log"
    with open(log, "w") as output:
        process = subprocess.run([tool("vvp"), "-n", str(image), f"+inputs={inputs}", f"+trace={trace}",
                                  f"+window_start={window_start}", f"+window_steps={WINDOW_STEPS}"],
                                 stdout=output, stderr=subprocess.STDOUT, cwd=BENCH)
    text = log.read_text()
    if process.returncode != 0:
        raise RuntimeError(f"vvp exited with {process.returncode}, see {log}")
    return lock_summary(text)


def session_environment(folders, liberty):
    platform = flow_home() / "platforms" / PLATFORM
    return {
        "SHEVRIN_RESULTS": str(folders["results"]),
        "SHEVRIN_SDC": str(SDC),
        "SHEVRIN_LIBERTY": str(platform / "lib" / liberty),
        "SHEVRIN_RCX_RULES": str(platform / "rcx_patterns.rules"),
    }


def floorplan_area(folders):
    """Core area of the floorplan alone, the figure that the other corners' rows read."""
    for stage in ("synth", "floorplan"):
        print(f"flow: {stage} started", flush=True)
        run_stage(stage, BENCH / f"{stage}.log")
    environment = session_environment(folders, TYPICAL)
    environment["SHEVRIN_ODB"] = str(folders["results"] / "2_floorplan.odb")
    text = run_openroad(FLOW_DIR / "core_area.tcl", BENCH / "core_area.log", environment)
    return design_figures(text, names=("core_area_um2",))["core_area_um2"]


def prepare():
    """Empty this run's folder."""
    for name in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / name, ignore_errors=True)
    shutil.rmtree(BENCH, ignore_errors=True)
    BENCH.mkdir(parents=True)


def main():
    started = time.time()
    folders = flow_folders()
    corner_name = os.environ.get("SIGNOFF_CORNER", "typical")

    # Hold the work folder, since a second run beside this one would clear its results
    WORK.mkdir(parents=True, exist_ok=True)
    lock = open(WORK / ".lock", "w")
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        raise RuntimeError(f"another flow bench is running in {WORK}") from None
    prepare()

    # Report the core alone at the other corners, where only the area's row reads a figure. The
    # floorplan fixes the core, so the routed logic has the same one.
    if corner_name != "typical":
        print(f"flow bench in {WORK} at the {corner_name} corner: synthesis and floorplan for the core area",
              flush=True)
        print(f"core_area_um2 = {floorplan_area(folders):.6g}")
        return 0
    print(f"flow bench in {WORK}, {CORES} cores", flush=True)

    # Lock stimulus from the Python copy
    inputs = BENCH / "lock_inputs.txt"
    locked_at, window_start = lock_stimulus(inputs)
    print(f"lock: the Python copy locks at step {locked_at}, window of {WINDOW_STEPS} steps from step "
          f"{window_start}", flush=True)

    # Flow stages, each timed in wall and CPU
    stage_times = {}
    for stage in STAGES:
        wall, cpu = time.time(), children_cpu()
        print(f"flow: {stage} started at {wall - started:.0f} s", flush=True)
        run_stage(stage, BENCH / f"{stage}.log")
        stage_times[stage] = (time.time() - wall, children_cpu() - cpu)
        print(f"flow: {stage} took {stage_times[stage][0]:.0f} s of wall and {stage_times[stage][1]:.0f} s "
              f"of CPU", flush=True)
    flow_wall = sum(wall for wall, _ in stage_times.values())
    flow_cpu = sum(cpu for _, cpu in stage_times.values())
    print(f"flow: finished after {flow_wall:.0f} s of wall and {flow_cpu / 60:.1f} CPU minutes", flush=True)

    # Routing passes
    passes = routing_passes((folders["logs"] / "5_2_route.log").read_text())
    print(f"route: violations after each reported pass of detailed routing: {', '.join(map(str, passes))}",
          flush=True)

    # Antennas, area and the drivers without a load
    print("design: antennas, area and cells", flush=True)
    environment = session_environment(folders, TYPICAL)
    design_text = run_openroad(FLOW_DIR / "design.tcl", BENCH / "design.log", environment)
    antennas = antenna_violations(design_text)
    design = design_figures(design_text)
    floating = floating_drivers(design_text)

    # Routed netlist in lock
    print("lock: routed netlist in Icarus from a cold start", flush=True)
    trace = BENCH / "lock.vcd"
    wall = time.time()
    summary = run_lock(folders["results"] / "6_final.v", inputs, window_start, trace)
    print(f"lock: {summary['steps']} steps in {time.time() - wall:.0f} s, first locked at step "
          f"{summary['first_locked']}, {summary['mismatches']} mismatches with the Python copy, "
          f"{summary['window_unlocked']} window steps out of lock", flush=True)
    if summary["window_start"] != window_start or summary["window_steps"] != WINDOW_STEPS:
        raise ReportError("the testbench traced another window than the stimulus gives")
    if summary["window_unlocked"]:
        raise ReportError(f"the routed netlist is out of lock in {summary['window_unlocked']} steps of the window")
    if summary["mismatches"]:
        raise ReportError(f"the routed netlist differs from the Python copy in {summary['mismatches']} steps")

    # Timing at each corner and power at typical, one core a session
    def corner(name):
        liberty, scale = CORNERS[name]
        print(f"timing: {name} corner started", flush=True)
        environment = session_environment(folders, liberty)
        environment.update({"SHEVRIN_RC_SCALE": str(scale), "SHEVRIN_SPEF": str(BENCH / f"{name}.spef")})
        return run_openroad(FLOW_DIR / "corner.tcl", BENCH / f"timing_{name}.log", environment)

    def power():
        print("power: typical corner started", flush=True)
        environment = session_environment(folders, TYPICAL)
        environment.update({"SHEVRIN_SPEF": str(BENCH / "typical.spef"), "SHEVRIN_VCD": str(trace),
                            "SHEVRIN_VCD_SCOPE": VCD_SCOPE})
        return run_openroad(FLOW_DIR / "power.tcl", BENCH / "power.log", environment)

    with ThreadPoolExecutor(CORES) as pool:
        timing = {name: pool.submit(corner, name) for name in CORNERS}
        power_job = pool.submit(power)
        timing = {name: job.result() for name, job in timing.items()}
        power_text = power_job.result()

    figures = {"drc_violations": passes[-1], "antenna_violations": antennas}
    for name, text in timing.items():
        missing = loaded_unannotated(text, floating)
        if missing:
            raise ReportError(f"{len(missing)} drivers with a load and without parasitics at the {name} corner, "
                              f"first {missing[0]}")
        figures[f"setup_slack_{name}_ns"] = worst_slack(text, "max")
        figures[f"hold_slack_{name}_ns"] = worst_slack(text, "min")
    annotated, pins = activity_annotation(power_text)
    if pins == 0:
        raise ReportError("the power report counts no pins")
    print(f"power: {annotated} of {pins} pins annotated from the trace ({100.0 * annotated / pins:.1f}%)",
          flush=True)
    figures["power_mw"] = total_power_mw(power_text)
    figures["activity_annotated_pct"] = 100.0 * annotated / pins
    figures["first_pass_violations"] = passes[0]
    figures["core_area_um2"] = design["core_area_um2"]
    figures["cells"] = int(design["cells"])
    figures["flip_flops"] = int(design["flip_flops"])
    figures["flow_cpu_minutes"] = flow_cpu / 60
    print(f"flow bench: {time.time() - started:.0f} s in all", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
