"""Compile the co-simulated logic with its presets"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
WRAPPER = ROOT / "benches" / "shevrin_cosim.sv"
IMAGE = "shevrin_cosim.vvp"

# Each preset with its allowed range; the wrapper supplies kshift and saturation when absent
REQUIRED = {"range": (0, 3), "n": (5, 10), "band": (0, 31), "integ": (0, (1 << 19) - 1),
            "gain": (0, 255), "kp": (0, 255), "loop_at": (17, 65535)}
OPTIONAL = {"kshift": (0, 15), "saturation": (1, 56)}


def read_presets(path):
    """The presets of an include file, as the dictionary that build() takes."""
    presets = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*`define\s+PRESET_(\w+)\s+(\S+)\s*$", line)
        if match:
            presets[match.group(1).lower()] = int(match.group(2), 0)
    if not presets:
        raise ValueError(f"{path}: no presets")
    return presets


def presets_text(presets):
    """The include file for a dictionary of presets, checked against the word widths."""
    unknown = set(presets) - set(REQUIRED) - set(OPTIONAL)
    missing = set(REQUIRED) - set(presets)
    if unknown or missing:
        raise ValueError(f"presets: unknown {sorted(unknown)}, missing {sorted(missing)}")
    lines = ["// Presets written for one run", ""]
    for name, value in presets.items():
        low, high = {**REQUIRED, **OPTIONAL}[name]
        if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
            raise ValueError(f"preset {name} = {value!r} is not a whole number in {low} to {high}")
        lines.append(f"`define PRESET_{name.upper()} {value}")
    return "\n".join(lines) + "\n"


def build(run_dir, presets):
    """Write presets.svh into run_dir and compile the wrapper there; return the image path."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "presets.svh").write_text(presets_text(presets))
    compiler = shutil.which("iverilog")
    if compiler is None:
        raise RuntimeError("iverilog is not on PATH")

    # Put the run folder first on the include path, ahead of the default presets
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    image = run_dir / IMAGE
    image.unlink(missing_ok=True)
    command = [compiler, "-g2012", "-I", str(run_dir), "-s", "shevrin_cosim", "-o", str(image),
               str(WRAPPER), *sources]
    result = subprocess.run(command, cwd=run_dir, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise RuntimeError(f"iverilog failed in {run_dir}:\n{result.stderr}")
    print(f"cosim: compiled {image}", flush=True)
    return image
