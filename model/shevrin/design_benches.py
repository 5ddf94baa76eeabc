"""Block design benches at the three corners"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
OSDI = KIT / "osdi"
BENCHES = ("bias", "outbuf", "div")
CORNERS = {"typical": ("tt", "typ", 1.2, 25), "slow": ("ss", "wcs", 1.14, 125),
           "fast": ("ff", "bcs", 1.26, -40)}


def corner_text(name):
    """The kit's models, .temp and vdd of one corner, as corner.sp."""
    process, passives, vdd, temp = CORNERS[name]
    lines = [f"* {name} corner",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}",
             f".lib {MODELS}/cornerRES.lib res_{passives}",
             f".lib {MODELS}/cornerCAP.lib cap_{passives}",
             f".lib {MODELS}/cornerHBT.lib hbt_{passives}",
             f".lib {MODELS}/cornerDIO.lib dio_{process}",
             f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def run(bench, corner, folder):
    """Run one design bench at one corner and return its name = number lines."""
    folder = Path(folder) / f"{bench}_{corner}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "corner.sp").write_text(corner_text(corner))
    models = sorted(Path(OSDI).glob("*.osdi"))
    if not models:
        raise RuntimeError(f"no OSDI models in {OSDI}")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in models))
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    print(f"{bench} at {corner}: running in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / f"{bench}.sp")], cwd=folder,
                            capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise RuntimeError(f"{bench} at {corner} failed; see {folder / 'run.log'}")
    return [line.strip() for line in log.splitlines() if re.match(r"\s*\w+ = \S+\s*$", line)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="*", default=list(BENCHES), choices=BENCHES)
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--out", default=str(ROOT / "build" / "design"))
    arguments = parser.parse_args(argv)
    failures = 0
    for bench in arguments.benches:
        for corner in arguments.corner or list(CORNERS):
            lines = run(bench, corner, arguments.out)
            for line in lines:
                print(f"{bench} {corner}: {line}")
            failures += sum(int(float(line.split("=")[1])) for line in lines if re.match(r"(\w+_)?failures =", line))
    print(f"design benches: {failures} failed checks")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
