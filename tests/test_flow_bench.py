"""Flow bench parsers"""

import pytest

from shevrin import flow_bench
from shevrin.flow_bench import ReportError

TIMING = """\
Found 0 unannotated drivers.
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


def test_parasitics_count():
    assert flow_bench.unannotated_drivers(TIMING.format(setup=0, hold=0)) == 0
    assert flow_bench.unannotated_drivers("Found 12 unannotated drivers.\n") == 12
    with pytest.raises(ReportError):
        flow_bench.unannotated_drivers("worst slack max 0.1\n")


# Trace onto the netlist

TRACE = """\
$timescale 1ps $end
$scope module shevrin_logic_tb $end
$scope module dut $end
$var wire 1 ! clk_ref $end
$var reg 3 " state [2:0] $end
$var parameter 4 # WIDTH $end
$scope module filter $end
$var reg 2 $ fine [1:0] $end
$upscope $end
$upscope $end
$var reg 1 % activity_on $end
$upscope $end
$enddefinitions $end
$dumpall
b100 #
$end
#1000
0!
b0 "
b10 $
#6000
1!
b101 "
#11000
0!
b1 $
#21000
"""


def test_trace_known_answer(tmp_path):
    source = tmp_path / "trace.vcd"
    source.write_text(TRACE)
    bits, changes, duration = flow_bench.read_trace(source)
    assert set(bits) == {"clk_ref", "state[0]", "state[1]", "state[2]", "filter.fine[0]",
                         "filter.fine[1]"}
    assert bits["state[2]"] == ('"', 2) and bits["filter.fine[0]"] == ("$", 0)
    assert duration == 20000
    assert changes[0][0] == 0 and changes[-1][0] == 10000

    # Every pin on a net named as an RTL bit takes that bit, vectors bit by bit
    nets = {"state[2]": ["state[2]$_DFF_NN0_/Q", "_12_/A"], "filter.fine[1]": ["filter.fine[1]$_DFF_NN0_/Q"],
            "_40_": ["_40_/Y"]}
    target = tmp_path / "pins.vcd"
    matched = flow_bench.write_pin_trace(bits, changes, duration, nets, target)
    assert sorted(matched) == ["filter.fine[1]", "state[2]"]
    text = target.read_text()
    print(text)
    assert text.count("$var") == 3 and "_40_" not in text
    state = next(line.split()[3] for line in text.splitlines() if "state[2]$_DFF_NN0_/Q" in line)
    fine = next(line.split()[3] for line in text.splitlines() if "filter.fine[1]$_DFF_NN0_/Q" in line)
    assert f"0{state}" in text and f"1{state}" in text
    assert text.index(f"1{fine}") < text.index(f"0{fine}")
    assert text.rstrip().endswith("#20000")


def test_trace_missing_or_garbled(tmp_path):
    source = tmp_path / "trace.vcd"
    source.write_text(TRACE.replace("$enddefinitions $end\n", ""))
    with pytest.raises(ReportError):
        flow_bench.read_trace(source)
    source.write_text(TRACE.replace("b1 $", "q1 $"))
    with pytest.raises(ReportError):
        flow_bench.read_trace(source)
    with pytest.raises(ReportError):
        flow_bench.read_trace(source, scope="shevrin_logic_tb/other")


def test_net_list_garbled(tmp_path):
    listing = tmp_path / "nets.tsv"
    listing.write_text("state[2]\tstate[2]$_DFF_NN0_/Q\n\n")
    with pytest.raises(ReportError):
        flow_bench.read_nets(listing)
    listing.write_text("state[2]\tstate[2]$_DFF_NN0_/Q\n")
    assert flow_bench.read_nets(listing) == {"state[2]": ["state[2]$_DFF_NN0_/Q"]}
    listing.write_text("floating\nstate[2]\tstate[2]$_DFF_NN0_/Q\n")
    assert flow_bench.read_nets(listing)["floating"] == []
