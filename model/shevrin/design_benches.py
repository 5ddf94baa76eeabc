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
STDCELLS = KIT.parents[1] / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
BENCHES = ("bias", "outbuf", "div")
CORNERS = {"typical": ("tt", "typ", 1.2, 25), "slow": ("ss", "wcs", 1.14, 125),
           "fast": ("ff", "bcs", 1.26, -40)}
# leaf cells as signoff lists them (div.sp and tdc.sp include tspc.sp)
CELLS = ("bias", "dco", "tdc", "div", "outbuf")


def corner_text(corner):
    """The kit's models, .temp and vdd of a corner, by name or as (process, passives, vdd, temp)."""
    name = corner if isinstance(corner, str) else "corner"
    process, passives, vdd, temp = CORNERS[corner] if isinstance(corner, str) else corner
    if process not in ("tt", "ss", "ff") or passives not in ("typ", "wcs", "bcs"):
        raise ValueError(f"no kit corner {process} with {passives} passives")
    diode = process if process in ("ss", "ff") else "tt"
    lines = [f"* {name}: {process}, {passives} passives, {vdd} V, {temp} C",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}",
             f".lib {MODELS}/cornerRES.lib res_{passives}",
             f".lib {MODELS}/cornerCAP.lib cap_{passives}",
             f".lib {MODELS}/cornerHBT.lib hbt_{passives}",
             f".lib {MODELS}/cornerDIO.lib dio_{diode}",
             f".include {MODELS}/sg13g2_bondpad.lib",
             ".option seed=1 method=trap",
             f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def cells_text():
    """Every leaf cell's schematic, as signoff hands the cells to a deck."""
    return "".join(f'.include "{ROOT / "analog" / f"{cell}.sp"}"\n' for cell in CELLS)


def signoff_deck(text):
    """A bench deck as signoff runs it: its own includes dropped, the corner, the cells and the kit's cells added."""
    lines = text.splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    return "\n".join([lines[0], ".include corner.sp", ".include cells.sp", f'.include "{STDCELLS}"', *body, ""])


def prepare(folder, corner):
    """An empty run folder with the corner, the cells and a .spiceinit that loads the kit's OSDI models."""
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "corner.sp").write_text(corner_text(corner))
    (folder / "cells.sp").write_text(cells_text())
    models = sorted(Path(OSDI).glob("*.osdi"))
    if not models:
        raise RuntimeError(f"no OSDI models in {OSDI}")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {path}\n" for path in models))
    return folder


def ngspice(deck, folder, label):
    """Run one deck in its prepared folder and return its log; any error fails the run."""
    folder = Path(folder)
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder)}
    print(f"{label}: running in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            env=environment, stdin=subprocess.DEVNULL)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|Fatal)|timestep too small|simulation\(s\) aborted", log,
                                           re.M | re.I):
        raise RuntimeError(f"{label} failed; see {folder / 'run.log'}")
    return log


def figure_lines(log):
    """The 'name = number' lines of a log."""
    return [line.strip() for line in log.splitlines() if re.match(r"\s*\w+ = \S+\s*$", line)]


def run(bench, corner, folder, deck=None, label=None):
    """Run one design bench at one corner and return its name = number lines.

    deck replaces the bench's own text, for a bench run at another clock."""
    label = label or (corner if isinstance(corner, str) else "corner")
    folder = prepare(Path(folder) / f"{bench}_{label}", corner)
    path = ROOT / "benches" / f"{bench}.sp"
    if deck is not None:
        path = folder / f"{bench}.sp"
        path.write_text(deck.replace("../analog/", f"{ROOT / 'analog'}/"))
    return figure_lines(ngspice(path, folder, f"{bench} at {label}"))


def run_signoff_deck(bench, corner, folder, text=None, label=None):
    """Run a sign-off bench deck outside signoff, and return its folder and log.

    text replaces the deck's own, for a shortened run. The caller reads what the deck wrote."""
    label = label or (corner if isinstance(corner, str) else "corner")
    folder = prepare(Path(folder) / f"{bench}_{label}", corner)
    deck = folder / f"{bench}.sp"
    deck.write_text(signoff_deck(text if text is not None else (ROOT / "benches" / f"{bench}.sp").read_text()))
    return folder, ngspice(deck, folder, f"{bench} at {label}")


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
