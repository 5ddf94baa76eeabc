"""Block runs for the model and the loop"""

import os
import resource
import subprocess
from pathlib import Path

import numpy as np

from . import measure

ROOT = Path(__file__).resolve().parents[2]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DCO_WORDS = ["crange0", "crange1"] + [f"band{k}" for k in range(5)] + [f"fine_t{k}" for k in range(7)] + [
    f"fine_b{k}" for k in range(6)]
CONTROL_PINS = ["bias_en", "dco_en", "settle"] + DCO_WORDS + [f"n{k}" for k in range(4)] + ["div_rst_n"]
DCO_RUN_NS = 70.0
# skip the start transient, up to 34 ns to 0.1% at the fast corner
DCO_SKIP_NS = 40.0


def corner_includes():
    """The corner's models and the cells, as signoff hands them to a command bench."""
    lines = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise RuntimeError(f"{name} is not set to a file: run this under signoff")
        lines.append(f'.include "{path}"')
    lines.append(f'.include "{os.path.expandvars(STDCELLS)}"')
    return "\n".join(lines)


def supply():
    """The corner's supply voltage."""
    value = os.environ.get("SIGNOFF_VDD")
    if value is None:
        raise RuntimeError("SIGNOFF_VDD is not set: run this under signoff")
    return float(value)


def run_ngspice(deck, folder, name):
    """Run one deck in batch mode in its own folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    used = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    bad = [line for line in log.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))
           or "timestep too small" in line.lower() or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {path}: {(bad or [f'exit {result.returncode}'])[0]}")
    print(f"{name}: ngspice done in {used:.0f} s of CPU", flush=True)
    return log, used


def fine_levels(fine):
    """Thermometer and binary pins of a fine word."""
    if not 0 <= fine <= 511:
        raise ValueError(f"fine word {fine} is outside 0 to 511")
    thermometer = fine >> 6
    levels = {f"fine_t{k}": int(k < thermometer) for k in range(7)}
    levels.update({f"fine_b{k}": (fine >> k) & 1 for k in range(6)})
    return levels


def word_levels(crange, band, fine):
    """Logic level of every DCO control pin."""
    if not (0 <= crange <= 3 and 0 <= band <= 31):
        raise ValueError(f"range {crange} or band {band} out of range")
    levels = {"crange0": crange & 1, "crange1": crange >> 1}
    levels.update({f"band{k}": (band >> k) & 1 for k in range(5)})
    levels.update(fine_levels(fine))
    return levels


def dco_fixture():
    """The DCO with its bias and the inputs of its next stages."""
    lines = [corner_includes(),
             "Vavdd avdd_in 0 {vdd}", "Ravdd avdd_in avdd 2",
             "Vdvdd dvdd_in 0 {vdd}", "Rdvdd dvdd_in dvdd 2",
             "Vbias_en bias_en_in 0 {vdd}",
             "Vdco_en dco_en_in 0 pwl(0 0 0.2n 0 0.25n {vdd})",
             "Vsettle settle_in 0 {vdd}"]
    for pin in ["bias_en", "dco_en", "settle"]:
        lines.append(f"Xb_{pin} {pin} {pin}_in dvdd 0 sg13g2_buf_1")

    # hold the words through 1 kohm, as a buffer would at rest, and spare the buffers' CPU
    for pin in DCO_WORDS:
        lines.append(f"V{pin} {pin}_in 0 0")
        lines.append(f"R{pin} {pin}_in {pin} 1k")
    lines += ["Xbias avdd 0 bias_en ibias shevrin_bias",
              "Xdco avdd 0 dco_en settle ibias " + " ".join(DCO_WORDS) + " clk shevrin_dco",
              "* the divider's clock input, about 6 fF, and the output buffer into the tile",
              "Xdiv_load div_in clk dvdd 0 sg13g2_inv_2",
              "Xdiv_next div_out div_in dvdd 0 sg13g2_inv_1",
              "Xw_clk clk 0 cparasitic c=4f",
              "Xout dvdd 0 clk clk_out shevrin_outbuf",
              "* the tile's clock input, as the specification gives it",
              "Ctile clk_out 0 200f"]
    return "\n".join(lines)


def dco_frequencies(points, folder, name="dco_points"):
    """Frequency of the DCO at each (range, band, fine) point, one run of the ring a point."""
    points = list(points)
    vdd = supply()
    control = [".control", "set wr_singlescale"]
    for index, (crange, band, fine) in enumerate(points):
        for pin, level in word_levels(crange, band, fine).items():
            control.append(f"alter v{pin} dc = {vdd * level}")
        control += [f"tran 10p {DCO_RUN_NS}n 0 20p", f"wrdata point{index}.txt v(clk)", "destroy all"]
    control += ["quit", ".endc"]
    deck = "\n".join([f"DCO frequency at {len(points)} points", dco_fixture(),
                      ".options method=trap", *control, ".end", ""])
    _, used = run_ngspice(deck, folder, name)
    frequencies = []
    for index in range(len(points)):
        t, columns = measure.read_wrdata(Path(folder) / f"point{index}.txt")
        edges = measure.crossings(t, columns[:, 0], 0.6, "rise")
        edges = edges[edges > DCO_SKIP_NS * 1e-9]
        frequencies.append(measure.frequency(edges))
    return np.array(frequencies), used


def tdc_step(folder):
    """Mean TDC step at this corner, from the TDC bench's own ramp."""
    from . import tdc_bench

    lines = (ROOT / "benches" / "tdc.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    run_ngspice("\n".join([lines[0], corner_includes(), *body, ""]), folder, "tdc")
    offsets, samples, _ = tdc_bench.ramp_samples(folder)
    counts = tdc_bench.decode(samples, supply() / 2)
    return tdc_bench.analyse(offsets, counts)["step_ps"] * 1e-12
