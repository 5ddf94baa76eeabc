"""Flow bench: the stock OpenROAD flow, timing at two corners and power in lock"""

import fcntl
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from shevrin import logic_bench

ROOT = Path(__file__).resolve().parents[2]
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "shevrin_ctrl.sdc"
WORK = ROOT / "build" / "flow"
BENCH = WORK / "bench"
PLATFORM = "ihp-sg13g2"
DESIGN = "shevrin_ctrl"
CORES = 4

STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")

# Liberty corners and the extraction scale at each
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.1),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.9),
}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
VCD_SCOPE = "shevrin_logic_tb/dut"
REFERENCE_PS = 10000

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST_SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})\s*$")
DRC_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")
ANTENNA_COUNT = re.compile(r"Found (\d+) (net|pin) violations\.?\s*$")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")
DESIGN_LINE = re.compile(rf"^design (\w+) ({NUMBER})\s*$")
ANNOTATION_LINE = re.compile(r"^(vcd|unannotated|user|constant|clock|unknown)\s+(\d+)\s*$")
UNANNOTATED = re.compile(r"Found (\d+) unannotated drivers\.?\s*$")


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


def routing_violations(text):
    """Violations left after the last pass of detailed routing."""
    if "Complete detail routing" not in text:
        raise ReportError("detailed routing did not complete")
    counts = [int(match.group(1)) for match in map(DRC_COUNT.search, text.splitlines()) if match]
    if not counts:
        raise ReportError("no violation count in the detailed routing log")
    return counts[-1]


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
    counts = [int(match.group(1)) for match in map(UNANNOTATED.search, text.splitlines()) if match]
    if not counts:
        raise ReportError("no parasitic annotation count in the report")
    return counts[-1]


# Trace onto the netlist

VCD_VAR = re.compile(r"^\$var\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[(\d+)(?::(\d+))?\])?\s+\$end$")


def read_trace(path, scope=VCD_SCOPE):
    """Bits of every signal under scope, by the dotted path below it (filter.fine[7]), with
    their value changes counted from the first dump.

    Returns {name: (code, bit)}, the change list [(time, {code: value})] and the duration."""
    stack, scope_path, bits, changes = [], scope.split("/"), {}, []
    with open(path) as reader:
        lines = iter(reader)
        for line in lines:
            stripped = line.strip()
            if stripped.startswith("$scope"):
                stack.append(stripped.split()[2])
            elif stripped.startswith("$upscope"):
                stack.pop()
            elif stripped.startswith("$var"):
                match = VCD_VAR.match(stripped)
                if not match:
                    raise ReportError(f"unreadable trace variable: {stripped!r}")
                kind, width, code, name, high, low = match.groups()
                if kind == "parameter" or stack[:len(scope_path)] != scope_path:
                    continue
                name = ".".join(stack[len(scope_path):] + [name])
                width = int(width)
                if high is None:
                    bits[name] = (code, 0)
                else:
                    top, bottom = int(high), int(low if low is not None else high)
                    step = 1 if top >= bottom else -1
                    for offset, index in enumerate(range(bottom, top + step, step)):
                        bits[f"{name}[{index}]"] = (code, offset)
            elif stripped.startswith("$enddefinitions"):
                break
        else:
            raise ReportError("the trace has no end of definitions")
        if not bits:
            raise ReportError(f"the trace has no signal under {scope}")

        # Value changes, with vectors kept as strings of bits, least significant last. The
        # parameters' values come before the first time step and are left out.
        start, moment, values = None, None, {}
        for line in lines:
            stripped = line.strip()
            if moment is None and not stripped.startswith("#"):
                continue
            if not stripped or stripped.startswith("$"):
                if stripped.startswith("$dumpoff"):
                    break
                continue
            if stripped.startswith("#"):
                if values:
                    changes.append((moment - start, values))
                moment, values = int(stripped[1:]), {}
                start = moment if start is None else start
            elif stripped[0] in "bBrR":
                value, code = stripped[1:].split()
                values[code] = value.lower()
            elif stripped[0] in "01xXzZ":
                values[stripped[1:]] = stripped[0].lower()
            else:
                raise ReportError(f"unreadable trace change: {stripped!r}")
        if values:
            changes.append((moment - start, values))
    if start is None or moment == start:
        raise ReportError("the trace spans no time")
    return bits, changes, moment - start


def bit_of(value, offset):
    """Bit offset (from the least significant) of a VCD vector value, extended as VCD does."""
    if offset < len(value):
        return value[len(value) - 1 - offset]
    return "0" if value[0] == "1" else value[0]


def write_pin_trace(bits, changes, duration, nets, target, scope=VCD_SCOPE):
    """Write a trace whose signals are the netlist's pins: every pin on a net named as an RTL
    signal bit takes that bit's changes. Returns the nets matched."""
    matched = {net: pins for net, pins in nets.items() if net in bits and pins}
    codes = {}
    with open(target, "w") as writer:
        writer.write("$timescale 1ps $end\n")
        for name in scope.split("/"):
            writer.write(f"$scope module {name} $end\n")
        for number, (net, pins) in enumerate(sorted(matched.items())):
            code = f"n{number}"
            codes[net] = code
            for pin in pins:
                writer.write(f"$var wire 1 {code} {pin} $end\n")
        for _ in scope.split("/"):
            writer.write("$upscope $end\n")
        writer.write("$enddefinitions $end\n")

        # Emit each net's bit where it changes
        sources = {}
        for net in codes:
            sources.setdefault(bits[net][0], []).append(net)
        last = {}
        for moment, values in changes:
            out = []
            for source, value in values.items():
                for net in sources.get(source, ()):
                    bit = bit_of(value, bits[net][1])
                    if last.get(net) != bit:
                        last[net] = bit
                        out.append(f"{bit}{codes[net]}\n")
            if out:
                writer.write(f"#{moment}\n")
                writer.writelines(out)
        writer.write(f"#{duration}\n")
    return matched


def read_nets(path):
    """Net name and the pins on it, one net a line, tab-separated, from the design session."""
    nets = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("\t")
        if not fields[0] or not all(fields):
            raise ReportError(f"line {number} of the net list is not a net: {line!r}")
        nets[fields[0]] = fields[1:]
    if not nets:
        raise ReportError("the net list is empty")
    return nets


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


def flow_folders():
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: WORK / name / tail for name in ("results", "logs", "reports")}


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


def session_environment(folders, liberty):
    platform = flow_home() / "platforms" / PLATFORM
    return {
        "SHEVRIN_RESULTS": str(folders["results"]),
        "SHEVRIN_SDC": str(SDC),
        "SHEVRIN_LIBERTY": str(platform / "lib" / liberty),
        "SHEVRIN_RCX_RULES": str(platform / "rcx_patterns.rules"),
    }


def main():
    started = time.time()
    folders = flow_folders()

    # Hold the work folder, since a second run beside this one would clear its results
    WORK.mkdir(parents=True, exist_ok=True)
    lock = open(WORK / ".lock", "w")
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        raise RuntimeError(f"another flow bench is running in {WORK}") from None

    for name in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / name, ignore_errors=True)
    shutil.rmtree(BENCH, ignore_errors=True)
    BENCH.mkdir(parents=True)
    print(f"flow bench in {WORK}, {CORES} cores", flush=True)

    # Trace the logic in lock beside synthesis, which runs on one core
    with ThreadPoolExecutor(1) as pool:
        print("activity: logic bench case started (typical, N = 10, in lock)", flush=True)
        activity = pool.submit(logic_bench.write_activity, BENCH / "activity")
        for stage in STAGES:
            if stage == "floorplan":
                trace, cycles, seconds = activity.result()
                print(f"activity: {cycles} cycles simulated in {seconds:.0f} s", flush=True)
            print(f"flow: {stage} started at {time.time() - started:.0f} s", flush=True)
            run_stage(stage, BENCH / f"{stage}.log")
    print(f"flow: finished after {time.time() - started:.0f} s", flush=True)

    # Routing and the design
    routed = (folders["logs"] / "5_2_route.log").read_text()
    drc = routing_violations(routed)
    print("design: antennas, area and cells", flush=True)
    environment = session_environment(folders, TYPICAL)
    environment["SHEVRIN_NETS"] = str(BENCH / "nets.tsv")
    environment["SHEVRIN_REGISTER_NETS"] = str(BENCH / "register_nets.txt")
    design_text = run_openroad(FLOW_DIR / "design.tcl", BENCH / "design.log", environment)
    antennas = antenna_violations(design_text)
    design = design_figures(design_text)

    # Trace onto the routed netlist's pins
    bits, changes, duration = read_trace(trace)
    if duration % REFERENCE_PS or duration < REFERENCE_PS:
        raise ReportError(f"the trace spans {duration} ps, not a whole count of reference cycles")
    nets = read_nets(BENCH / "nets.tsv")
    matched = write_pin_trace(bits, changes, duration, nets, BENCH / "activity_pins.vcd")
    register_nets = set((BENCH / "register_nets.txt").read_text().split())
    if not register_nets:
        raise ReportError("the design session listed no register outputs")
    registers = len(register_nets & set(matched)) / len(register_nets)
    print(f"activity: {duration // REFERENCE_PS} reference cycles in lock, {len(bits)} RTL bits, "
          f"{len(matched)} of {len(nets)} nets named as RTL bits, "
          f"{100 * registers:.1f}% of the register outputs", flush=True)

    # Timing, one corner a session, and power at typical
    def corner(name):
        liberty, scale = CORNERS[name]
        print(f"timing: {name} corner started", flush=True)
        environment = session_environment(folders, liberty)
        environment.update({"SHEVRIN_RC_SCALE": str(scale), "SHEVRIN_SPEF": str(BENCH / f"{name}.spef")})
        return run_openroad(FLOW_DIR / "corner.tcl", BENCH / f"timing_{name}.log", environment, 2)

    def power():
        print("power: typical corner started", flush=True)
        environment = session_environment(folders, TYPICAL)
        environment.update({"SHEVRIN_SPEF": str(BENCH / "typical.spef"), "SHEVRIN_VCD": str(BENCH / "activity_pins.vcd"),
                            "SHEVRIN_VCD_SCOPE": VCD_SCOPE})
        return run_openroad(FLOW_DIR / "power.tcl", BENCH / "power.log", environment, 1)

    with ThreadPoolExecutor(2) as pool:
        timing = dict(zip(CORNERS, pool.map(corner, CORNERS)))
    power_text = power()

    figures = {"drc_violations": drc, "antenna_violations": antennas}
    for name, text in timing.items():
        missing = unannotated_drivers(text)
        if missing:
            raise ReportError(f"{missing} drivers without parasitics at the {name} corner")
        figures[f"setup_slack_{name}_ns"] = worst_slack(text, "max")
        figures[f"hold_slack_{name}_ns"] = worst_slack(text, "min")
    annotated, pins = activity_annotation(power_text)
    print(f"activity: {annotated} of {pins} pins annotated from the trace "
          f"({100.0 * annotated / pins:.1f}%), the rest propagated", flush=True)
    figures["power_mw"] = total_power_mw(power_text)
    figures["activity_annotated_pct"] = 100.0 * annotated / pins
    figures["activity_registers_pct"] = 100.0 * registers
    figures["core_area_um2"] = design["core_area_um2"]
    figures["cells"] = int(design["cells"])
    figures["flip_flops"] = int(design["flip_flops"])
    print(f"flow bench: {time.time() - started:.0f} s in all", flush=True)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
