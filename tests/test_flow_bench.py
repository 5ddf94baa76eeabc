"""Flow bench parsers, lock stimulus and gate-level testbench"""

import shutil
import subprocess
from pathlib import Path

import pytest

from shevrin import flow_bench
from shevrin.flow_bench import ReportError

TIMING = """\
Found 0 unannotated drivers.
Found 0 partially unannotated drivers.
worst slack max {setup}
worst slack min {hold}
tns max 0.0000
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 212.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 17.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

ANTENNAS = """\
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {pins} pin violations.
"""

POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.1000e-04 2.0000e-05 1.0000e-07 3.3010e-04  36.7%
Combinational          1.5000e-04 1.2000e-04 4.0000e-07 2.7040e-04  30.0%
Clock                  1.0000e-04 2.0000e-04 0.0000e+00 3.0000e-04  33.3%
Macro                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                    0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                  5.6000e-04 3.4000e-04 5.0000e-07 9.0050e-04 100.0%
                          62.2%      37.8%       0.1%
"""


# Worst slack

def test_slack_known_answer():
    text = TIMING.format(setup="0.4321", hold="0.0125")
    print(text)
    assert flow_bench.worst_slack(text, "max") == pytest.approx(0.4321)
    assert flow_bench.worst_slack(text, "min") == pytest.approx(0.0125)


def test_slack_negative_keeps_its_sign():
    text = TIMING.format(setup="-0.2500", hold="1.5e-02")
    assert flow_bench.worst_slack(text, "max") == pytest.approx(-0.25)
    assert flow_bench.worst_slack(text, "min") == pytest.approx(0.015)


@pytest.mark.parametrize("first, second", [("0.30", "-0.05"), ("-0.05", "0.30")])
def test_slack_worst_of_two_in_both_orders(first, second):
    text = f"worst slack max {first}\nworst slack max {second}\nworst slack min 0.2\n"
    assert flow_bench.worst_slack(text, "max") == pytest.approx(-0.05)


def test_slack_missing():
    with pytest.raises(ReportError):
        flow_bench.worst_slack("worst slack min 0.2\n", "max")
    with pytest.raises(ReportError):
        flow_bench.worst_slack("", "min")


@pytest.mark.parametrize("line", ["worst slack max INF", "worst slack max 0.1x", "worst slack max"])
def test_slack_garbled(line):
    with pytest.raises(ReportError):
        flow_bench.worst_slack(f"{line}\nworst slack min 0.2\n", "max")


# Routing and antennas

def test_routing_takes_the_last_pass():
    assert flow_bench.routing_violations(ROUTE_LOG.format(last=0)) == 0
    assert flow_bench.routing_violations(ROUTE_LOG.format(last=3)) == 3


def test_routing_passes_in_order():
    assert flow_bench.routing_passes(ROUTE_LOG.format(last=4)) == [212, 17, 4]


def test_routing_garbled():
    with pytest.raises(ReportError):
        flow_bench.routing_passes(ROUTE_LOG.format(last="some"))


def test_routing_incomplete_or_missing():
    unfinished = ROUTE_LOG.format(last=3).replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError):
        flow_bench.routing_violations(unfinished)
    with pytest.raises(ReportError):
        flow_bench.routing_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_antennas_known_answer():
    assert flow_bench.antenna_violations(ANTENNAS.format(nets=2, pins=5)) == 2
    assert flow_bench.antenna_violations(ANTENNAS.format(nets=0, pins=0)) == 0


def test_antennas_missing_or_garbled():
    with pytest.raises(ReportError):
        flow_bench.antenna_violations("[INFO ANT-0001] Found 5 pin violations.\n")
    with pytest.raises(ReportError):
        flow_bench.antenna_violations("[INFO ANT-0002] Found some net violations.\n")


# Power and activity

def test_power_known_answer():
    assert flow_bench.total_power_mw(POWER) == pytest.approx(0.9005, rel=1e-4)


def test_power_missing_or_garbled():
    with pytest.raises(ReportError):
        flow_bench.total_power_mw(POWER.replace("Total ", "Sum   "))
    with pytest.raises(ReportError):
        flow_bench.total_power_mw(POWER.replace("9.0050e-04 100.0%", "9.0050e-0x 100.0%"))

    # A total that is not the sum of its terms is read wrongly
    with pytest.raises(ReportError):
        flow_bench.total_power_mw(POWER.replace("9.0050e-04 100.0%", "1.8010e-03 100.0%"))


def test_annotation_known_answer():
    text = "Annotated 700 pin activities.\nvcd            700\nunannotated    300\n"
    assert flow_bench.activity_annotation(text) == (700, 1000)


def test_annotation_missing():
    with pytest.raises(ReportError):
        flow_bench.activity_annotation("Annotated 700 pin activities.\n")


# Design figures and parasitics

def test_design_known_answer():
    text = "design core_area_um2 462025.0\ndesign cells 21000\ndesign flip_flops 1280\n"
    assert flow_bench.design_figures(text) == {"core_area_um2": 462025.0, "cells": 21000,
                                                "flip_flops": 1280}


def test_design_missing_or_garbled():
    with pytest.raises(ReportError):
        flow_bench.design_figures("design cells 21000\ndesign flip_flops 1280\n")
    with pytest.raises(ReportError):
        flow_bench.design_figures("design core_area_um2 big\ndesign cells 1\ndesign flip_flops 1\n")


def test_design_floating_known_answer():
    text = "design floating_drivers 2\nfloating clkload0/Y\nfloating clkload7/Y\n"
    assert flow_bench.floating_drivers(text) == {"clkload0/Y", "clkload7/Y"}
    assert flow_bench.floating_drivers("design floating_drivers 0\n") == set()


def test_design_floating_missing_or_garbled():
    with pytest.raises(ReportError):
        flow_bench.floating_drivers("floating clkload0/Y\n")
    with pytest.raises(ReportError):
        flow_bench.floating_drivers("design floating_drivers 2\nfloating clkload0/Y\n")
    with pytest.raises(ReportError):
        flow_bench.floating_drivers("design floating_drivers 1\nfloating clkload0/Y extra\n")


# Parasitics

ANNOTATION = """\
Found {count} unannotated drivers.
{whole}Found {partial_count} partially unannotated drivers.
{partial}worst slack max 0.1
"""


def annotation(whole=(), partial=(), count=None, partial_count=None):
    listed = "".join(f" {pin}\n" for pin in whole)
    partly = "".join(f" {pin}\n" for pin in partial)
    return ANNOTATION.format(count=len(whole) if count is None else count, whole=listed,
                             partial_count=len(partial) if partial_count is None else partial_count,
                             partial=partly)


def test_parasitics_known_answer():
    text = annotation(["clkload3/Y", "_812_/Y"], ["_40_/X"])
    print(text)
    assert flow_bench.unannotated_drivers(text) == (["clkload3/Y", "_812_/Y"], ["_40_/X"])
    assert flow_bench.unannotated_drivers(TIMING.format(setup=0, hold=0)) == ([], [])


def test_parasitics_count_and_list_must_agree():
    with pytest.raises(ReportError):
        flow_bench.unannotated_drivers(annotation(["clkload3/Y"], count=2))
    with pytest.raises(ReportError):
        flow_bench.unannotated_drivers(annotation([], ["_40_/X"], partial_count=0))


def test_parasitics_missing_or_garbled():
    with pytest.raises(ReportError):
        flow_bench.unannotated_drivers("worst slack max 0.1\n")
    with pytest.raises(ReportError):
        flow_bench.unannotated_drivers("Found 0 unannotated drivers.\nworst slack max 0.1\n")
    with pytest.raises(ReportError):
        flow_bench.unannotated_drivers(annotation().replace("Found 0 unannotated", "Found no unannotated"))


def test_driver_without_a_load_is_not_counted():
    text = annotation(["clkload3/Y", "clkload9/Y"])
    assert flow_bench.loaded_unannotated(text, {"clkload3/Y", "clkload9/Y"}) == []


def test_driver_with_a_load_is_counted():
    text = annotation(["clkload3/Y", "_812_/Y"], ["_40_/X"])
    assert flow_bench.loaded_unannotated(text, {"clkload3/Y"}) == ["_812_/Y", "_40_/X"]

    # A partly annotated driver counts even when it is listed as floating
    assert flow_bench.loaded_unannotated(annotation([], ["_40_/X"]), {"_40_/X"}) == ["_40_/X"]


# Gate-level lock run

LOCK_LOG = """\
lock_tb: step 10000
lock_tb: {steps} steps, first locked at step 73207
lock_tb: window of 2000 steps from step 74208, {traced} ps traced
lock_tb: {mismatches} mismatches with the Python copy, {window_mismatches} in the window
lock_tb: {unlocked} steps in the window without lock
"""


def lock_log(**changes):
    values = {"steps": 76208, "traced": 20000000, "mismatches": 0, "window_mismatches": 0, "unlocked": 0}
    values.update(changes)
    return LOCK_LOG.format(**values)


def test_lock_summary_known_answer():
    summary = flow_bench.lock_summary(lock_log(mismatches=3, window_mismatches=1, unlocked=7))
    assert summary == {"steps": 76208, "first_locked": 73207, "window_steps": 2000, "window_start": 74208,
                       "mismatches": 3, "window_mismatches": 1, "window_unlocked": 7}


def test_lock_summary_missing_or_garbled():
    text = lock_log()
    with pytest.raises(ReportError):
        flow_bench.lock_summary(text.replace("lock_tb: 0 steps in the window without lock\n", ""))
    with pytest.raises(ReportError):
        flow_bench.lock_summary(text.replace("0 mismatches", "no mismatches"))
    with pytest.raises(ReportError):
        flow_bench.lock_summary("FAIL  step 12 has 6 fields\n" + text)

    # A trace that is not the window's whole cycles
    with pytest.raises(ReportError):
        flow_bench.lock_summary(lock_log(traced=10000000))


MODELS = """\
`timescale 1ns/10ps
module sg13g2_dfrbp_1 (Q, Q_N, CLK, D, RESET_B);
\tbuf (Q, int_fwire_IQ);
\tbuf (Q_N, int_fwire_IQN);
endmodule
module sg13g2_buf_1 (X, A);
\tbuf (X, A);
endmodule
module sg13g2_dlhq_1 (Q, D, GATE);
\tbuf (Q, int_fwire_IQ);
endmodule
"""


def test_cell_models_delay_only_the_registers(tmp_path):
    source, target = tmp_path / "cells.v", tmp_path / "timed.v"
    source.write_text(MODELS)
    assert flow_bench.timed_cell_models(source, target) == 3
    text = target.read_text()
    print(text)
    assert "buf #(0.1) (Q, int_fwire_IQ);" in text and "buf #(0.1) (Q_N, int_fwire_IQN);" in text
    assert "\tbuf (X, A);" in text
    assert text.count("#(0.1)") == 3


def test_cell_models_without_registers_fail(tmp_path):
    source, target = tmp_path / "cells.v", tmp_path / "timed.v"
    source.write_text(MODELS.split("module sg13g2_buf_1")[0].replace("sg13g2_dfrbp_1", "sg13g2_inv_1")
                      + "module sg13g2_buf_1 (X, A);\nendmodule\n")
    with pytest.raises(ReportError):
        flow_bench.timed_cell_models(source, target)

    # A register model whose output is not a plain buffer
    source.write_text("module sg13g2_dfrbpq_1 (Q, CLK, D);\n\tassign Q = D;\nendmodule\n")
    with pytest.raises(ReportError):
        flow_bench.timed_cell_models(source, target)


# Lock stimulus and the testbench on the RTL

@pytest.fixture(scope="module")
def stimulus(tmp_path_factory):
    path = tmp_path_factory.mktemp("lock") / "lock_inputs.txt"
    locked_at, window_start = flow_bench.lock_stimulus(path, settle=20, window=30)
    print(f"locked at step {locked_at}, window from step {window_start}", flush=True)
    return path, locked_at, window_start


def test_stimulus_reaches_lock(stimulus):
    path, locked_at, window_start = stimulus
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by shevrin.flow_bench.lock_stimulus")
    assert f"window of 30 steps from step {window_start}" in lines[0]
    steps = [line.split() for line in lines[1:]]
    assert len(steps) == window_start + 30 and window_start == locked_at + 1 + 20
    assert all(len(fields) == 10 for fields in steps)

    # Auto mode is written first, and the logic is locked from then on through the window
    assert steps[0][2:5] == ["1", "0", str(flow_bench.control.CTRL_AUTO)]
    assert steps[locked_at][6] == "1" and steps[locked_at - 1][6] == "0"
    assert all(fields[6] == "1" for fields in steps[locked_at:])


def test_stimulus_without_lock_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_bench.lock_stimulus(tmp_path / "lock_inputs.txt", limit=500)


def run_testbench(folder, inputs, window_start, window_steps):
    compiler, runner = shutil.which("iverilog"), shutil.which("vvp")
    if compiler is None or runner is None:
        pytest.fail("iverilog and vvp must be on PATH")
    image = folder / "lock_tb.vvp"
    sources = sorted(str(path) for path in (flow_bench.ROOT / "rtl").glob("*.sv"))
    compiled = subprocess.run([compiler, "-g2012", "-o", str(image), str(flow_bench.TESTBENCH), *sources],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run([runner, "-n", str(image), f"+inputs={inputs}", f"+trace={folder / 'lock.vcd'}",
                             f"+window_start={window_start}", f"+window_steps={window_steps}"],
                            capture_output=True, text=True, timeout=600)
    print(result.stdout, flush=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_testbench_out_of_lock_is_counted(tmp_path):
    inputs = tmp_path / "cold.txt"
    inputs.write_text("# cold start\n" + "1365 0 1 0 256 0 0 0 0 0\n" + "1365 0 0 0 0 0 0 0 0 0\n" * 40)
    summary = flow_bench.lock_summary(run_testbench(tmp_path, inputs, 10, 20))
    assert summary["window_unlocked"] == 20 and summary["window_steps"] == 20
    assert summary["first_locked"] == -1

    # The outputs given are all zero, and the last step's own outputs fall after the trace
    assert summary["mismatches"] == 29 and summary["window_mismatches"] == 20
    text = (tmp_path / "lock.vcd").read_text()
    last = [line for line in text.splitlines() if line.startswith("#")][-1]
    assert last == f"#{(10 + 20 + 1) * flow_bench.REFERENCE_PS + 5000}"


def test_testbench_short_inputs_fail(tmp_path):
    inputs = tmp_path / "short.txt"
    inputs.write_text("# cold start\n" + "1365 0 0 0 0 0 0 0 0 0\n" * 5)
    with pytest.raises(ReportError):
        flow_bench.lock_summary(run_testbench(tmp_path, inputs, 3, 10))


def test_testbench_holds_lock_on_the_rtl(stimulus, tmp_path):
    path, locked_at, window_start = stimulus
    summary = flow_bench.lock_summary(run_testbench(tmp_path, path, window_start, 30))
    assert summary["mismatches"] == 0 and summary["window_unlocked"] == 0
    assert summary["first_locked"] == locked_at
