"""Logic bench: the RTL in Icarus around the time-domain plant"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH_DIR = ROOT / "tests" / "logic"
TOP = "shevrin_logic_tb"
TEST_MODULE = "logic_cases"
RESULTS_VARIABLE = "SHEVRIN_LOGIC_RESULTS"

# Icarus processes, each one calibration and the cases that follow it, run side by side
GROUPS = {
    "typical": ("cold_start_typical", "hop", "loss_of_lock", "drift_step", "hop_after_drift"),
    "slow": ("cold_start_slow",),
    "cal_fail": ("cal_fail",),
    "band_residual": ("band_residual",),
    "fast": ("cold_start_fast", "temperature_jump"),
    "registers": ("registers",),
}
PARALLEL = 3

REFERENCE_PERIOD = 10e-9
HOP_TOLERANCE = 1e-3

RESULT_LINE = re.compile(r"^(check|done) (\S+) ?(.*)$")
CHECK_TAIL = re.compile(r"^(\S+) (pass|fail)(?: (.*))?$")
DONE_TAIL = re.compile(r"^cycles (\d+)$")
RESET_LINE = re.compile(r"reset_unknowns = (\d+)\s*$")


@dataclass
class Check:
    case: str
    name: str
    passed: bool
    detail: str


@dataclass
class Results:
    checks: list
    done: dict

    def cases(self):
        return sorted(self.done)

    def failures(self):
        return [check for check in self.checks if not check.passed]


def result_line(kind, case, *fields):
    """Format one line of a case's results file."""
    return " ".join([kind, case, *(str(field) for field in fields)]).rstrip()


def parse_results(text):
    """Read the check and done lines that the cases write; any other line is an error."""
    checks, done = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = RESULT_LINE.match(line)
        if not match:
            raise ValueError(f"line {number} is not a result: {line!r}")
        kind, case, tail = match.groups()
        if kind == "check":
            fields = CHECK_TAIL.match(tail)
            if not fields:
                raise ValueError(f"line {number} is not a check: {line!r}")
            name, verdict, detail = fields.groups()
            checks.append(Check(case, name, verdict == "pass", detail or ""))
        else:
            fields = DONE_TAIL.match(tail)
            if not fields:
                raise ValueError(f"line {number} is not a done line: {line!r}")
            done[case] = int(fields.group(1))
    unfinished = {check.case for check in checks} - set(done)
    if unfinished:
        raise ValueError(f"cases without a done line: {', '.join(sorted(unfinished))}")
    return Results(checks, done)


def settling_time(frequencies, target, tolerance=HOP_TOLERANCE, period=REFERENCE_PERIOD):
    """Time from the first sample until the frequency stays within tolerance of target.

    One sample a reference cycle. None if the last sample is still outside."""
    if len(frequencies) == 0:
        raise ValueError("no frequency samples")
    if not target > 0:
        raise ValueError(f"target frequency {target!r} is not positive")
    outside = None
    for index, frequency in enumerate(frequencies):
        if not math.isfinite(frequency):
            raise ValueError(f"sample {index} is not a number: {frequency!r}")
        if abs(frequency / target - 1.0) > tolerance:
            outside = index
    if outside == len(frequencies) - 1:
        return None
    return 0.0 if outside is None else (outside + 1) * period


def nearest_band(counts, reference=128):
    """Band whose count is nearest the reference; ties go to the lower count."""
    if not counts:
        raise ValueError("no band counts")
    return min(counts, key=lambda band: (abs(counts[band] - reference), counts[band]))


def reset_figures(text):
    """Largest unknown-bit count and the failed checks of the Icarus reset test."""
    counts = [int(match.group(1)) for match in map(RESET_LINE.search, text.splitlines()) if match]
    if not counts:
        raise ValueError("the reset test printed no unknown-bit count")
    if "ALL PASS" not in text and "FAILED" not in text:
        raise ValueError("the reset test did not finish")
    failed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    return max(counts), failed


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} is not on PATH")
    return path


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise RuntimeError("no RTL in rtl/")
    return [str(path) for path in files]


def compile_image(top, files, image):
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *files],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed for {top}:\n{result.stderr}")
    return image


def cocotb_environment(results):
    config = tool("cocotb-config")

    def ask(*arguments):
        return subprocess.run([config, *arguments], capture_output=True, text=True,
                              check=True).stdout.strip()

    environment = dict(os.environ)
    environment.update({
        "GPI_USERS": f"{ask('--libpython')};{ask('--pygpi-entry-point')}",
        "PYGPI_PYTHON_BIN": ask("--python-bin"),
        "COCOTB_TOPLEVEL": TOP,
        "COCOTB_TEST_MODULES": TEST_MODULE,
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_RESULTS_FILE": str(results.with_suffix(".xml")),
        "PYTHONPATH": os.pathsep.join([str(BENCH_DIR), str(ROOT / "model"),
                                       environment.get("PYTHONPATH", "")]),
        RESULTS_VARIABLE: str(results),
    })
    return environment, ask("--lib-name-path", "vpi", "icarus")


def run_group(group, image, folder):
    """Run one group of cases in its own Icarus process and return its results text."""
    results = folder / f"{group}.results"
    results.unlink(missing_ok=True)
    environment, library = cocotb_environment(results)
    environment["COCOTB_TEST_FILTER"] = f"^{TEST_MODULE}.{group}$"
    started = time.time()
    with open(folder / f"{group}.log", "w") as log:
        process = subprocess.run([tool("vvp"), "-m", library, str(image), "-none"],
                                 stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=folder)
    text = results.read_text() if results.exists() else ""
    return process.returncode, text, time.time() - started


def reset_test(folder):
    image = compile_image("reset_tb", [str(ROOT / "tests" / "reset_tb.sv"), *sources()],
                          folder / "reset_tb.vvp")
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    (folder / "reset_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"the reset test exited with {result.returncode}")
    return reset_figures(result.stdout)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_"))
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic bench in {folder}", flush=True)

    # Reset test
    unknowns, reset_failed = reset_test(folder)
    print(f"reset test: {unknowns} unknown output bits, {reset_failed} failed checks", flush=True)

    # Build the cocotb image
    image = compile_image(TOP, [str(BENCH_DIR / f"{TOP}.sv"), *sources()], folder / "logic.vvp")
    print("logic bench compiled", flush=True)

    # Run the groups side by side
    def run(group):
        print(f"{group}: started", flush=True)
        code, text, seconds = run_group(group, image, folder)
        print(f"{group}: exit {code} after {seconds:.0f} s", flush=True)
        return group, code, text

    checks, done, broken = [], {}, []
    with ThreadPoolExecutor(PARALLEL) as pool:
        for group, code, text in pool.map(run, GROUPS):
            try:
                results = parse_results(text)
            except ValueError as error:
                broken.append(f"{group} ({error})")
                continue
            missing = [case for case in GROUPS[group] if case not in results.done]
            if code != 0 or missing:
                broken.append(f"{group} (exit {code}, no result for {', '.join(missing) or 'none'}, "
                              f"see {group}.log)")
            checks += results.checks
            done.update(results.done)
    results = Results(checks, done)

    # Report every case and every miss
    for case in results.cases():
        misses = [check for check in results.failures() if check.case == case]
        print(f"{case}: {'fail' if misses else 'pass'}, "
              f"{sum(check.case == case for check in checks)} checks, {done[case]} cycles", flush=True)
        for check in misses:
            print(f"  miss {check.name}: {check.detail}", flush=True)
    flagged = any(check.case == "cal_fail" and check.name == "cal_fail_raised" and check.passed
                  for check in checks)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation CPU: {usage.ru_utime + usage.ru_stime:.0f} s", flush=True)
    print(f"failures = {len(results.failures()) + reset_failed}")
    print(f"cases = {len(results.cases())}")
    print(f"cal_fail_flagged = {int(flagged)}")
    print(f"reset_unknowns = {unknowns}")
    if broken:
        print("did not complete: " + "; ".join(broken), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
