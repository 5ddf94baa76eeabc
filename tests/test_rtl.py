"""Icarus and Yosys checks of the loop control logic"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from shevrin import cosim

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "cases"

# Presets of the second reference vector file
PRESETS = {"range": 1, "n": 7, "band": 12, "integ": 300 * 1024 + 512, "gain": 70, "kp": 23, "loop_at": 30,
           "kshift": 6, "saturation": 40}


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
    assert "ALL PASS, 93 checks" in output


def test_band_steps_from_their_counts(tmp_path):
    output = simulate("band_step_tb", tmp_path)
    assert "FAIL" not in output
    assert "ALL PASS, 5 checks" in output


LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
           / "sg13g2_stdcell_typ_1p20V_25C.lib")


# read_slang defines SYNTHESIS itself, so the behavioural clock gate is read with it undefined,
# and the kit's clock-gate cell is read from the typical Liberty
@pytest.mark.parametrize("reading", ["behavioural", "kit_cells"])
def test_yosys_reads(tmp_path, reading):
    if reading == "behavioural":
        script = f"read_slang -U SYNTHESIS {' '.join(SOURCES)}; synth -top shevrin_ctrl"
    else:
        if not LIBERTY.is_file():
            pytest.fail(f"no Liberty at {LIBERTY}")
        script = f"read_liberty -lib {LIBERTY}; read_slang -D SYNTHESIS {' '.join(SOURCES)}; synth -top shevrin_ctrl"
    result = subprocess.run([tool("yosys"), "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                            capture_output=True, text=True, timeout=300)
    print(f"yosys, {reading}: exit {result.returncode}")
    assert result.returncode == 0, result.stderr
    assert "error" not in result.stderr.lower()
    log = (tmp_path / "yosys.log").read_text()
    assert "Build succeeded: 0 errors, 0 warnings" in log
    problems = re.findall(r"Found and reported (\d+) problems", log)
    assert problems and all(count == "0" for count in problems)
    assert not re.findall(r"^Warning:", log, re.MULTILINE)
    if reading == "kit_cells":
        assert re.search(r"sg13g2_lgcp_1", log), "the clock gates did not reach the kit's cell"


def wrapper_vectors(folder, presets):
    """The co-simulation wrapper's 31-bit output once a reference cycle under scripted TDC words."""
    folder.mkdir()
    include = ROOT / "benches"
    if presets is not None:
        (folder / "presets.svh").write_text(cosim.presets_text(presets))
    image = folder / "cosim_tb.vvp"
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-I", str(folder), "-I", str(include), "-s", "cosim_tb",
                               "-o", str(image), str(ROOT / "tests" / "cosim_tb.sv"),
                               str(ROOT / "benches" / "shevrin_cosim.sv"), *SOURCES], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run([tool("vvp"), "-n", str(image), "+vectors=vectors.txt"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0 and "recorded 200 vectors" in result.stdout, result.stderr
    return (folder / "vectors.txt").read_text().split()


@pytest.mark.parametrize("name, presets", [("cosim_vectors.txt", None), ("cosim_vectors_presets.txt", PRESETS)])
def test_manual_mode_matches_the_reference(tmp_path, name, presets):
    lines = (CASES / name).read_text().splitlines()
    assert lines[0].startswith("# generated")
    reference = lines[1:]
    vectors = wrapper_vectors(tmp_path / "run", presets)
    differ = [index for index, (a, b) in enumerate(zip(vectors, reference)) if a != b]
    print(f"{name}: {len(vectors)} vectors, {len(differ)} differ from the reference")
    assert len(vectors) == len(reference) == 200
    assert not differ, f"first differing cycles: {differ[:5]}"
