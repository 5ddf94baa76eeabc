"""Icarus and Yosys checks of the loop control logic"""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def simulate(testbench, folder):
    """Compile one testbench with the RTL, run it and return its output."""
    image = folder / f"{testbench}.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image),
                               str(ROOT / "tests" / f"{testbench}.sv"), *SOURCES],
                              capture_output=True, text=True)
    print(f"{testbench}: compiled, exit {compiled.returncode}")
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0, f"vvp exited with {result.returncode}: {result.stderr}"
    return result.stdout


def test_reset(tmp_path):
    output = simulate("reset_tb", tmp_path)
    assert "FAIL" not in output
    assert "ALL PASS" in output


def test_filter_arithmetic(tmp_path):
    output = simulate("filter_tb", tmp_path)
    assert "FAIL" not in output
    assert "ALL PASS, 32 checks" in output


def test_yosys_reads(tmp_path):
    script = f"read_slang {' '.join(SOURCES)}; synth -top shevrin_ctrl"
    result = subprocess.run([tool("yosys"), "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                            capture_output=True, text=True, timeout=300)
    print(f"yosys: exit {result.returncode}")
    assert result.returncode == 0, result.stderr
    assert "error" not in result.stderr.lower()
