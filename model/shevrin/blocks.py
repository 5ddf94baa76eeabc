"""Block runs for the model and the loop"""

import os
import re
import subprocess
import threading
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import calibration, loopgain, measure

ROOT = Path(__file__).resolve().parents[2]
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DCO_WORDS = ["crange0", "crange1"] + [f"band{k}" for k in range(5)] + [f"fine_t{k}" for k in range(7)] + [
    f"fine_b{k}" for k in range(6)]
CONTROL_PINS = ["bias_en", "dco_en", "settle"] + DCO_WORDS + [f"n{k}" for k in range(4)] + ["div_rst_n"]
DCO_RUN_NS = 56.0
# skip the start transient, up to 34 ns to 0.1% at the fast corner
DCO_SKIP_NS = 40.0
TARGET = 1.0e9
FINE_POINTS = (192, 320)
# reference edge to the divider's release: adc bridge, the logic's 200 ps, dac bridge and kit buffer
LOGIC_DELAY = 0.4e-9
# band runs ahead of the search
BAND_ROUNDS = 2
BAND_WIDTH = 4
# A bench runs at most this many ngspice processes side by side, however many of its runs are
# ready, so that the benches that signoff starts together share the cores by count. A bench
# may set a lower count before its first run.
SIDE_BY_SIDE = 3
_side_by_side = None
_side_by_side_lock = threading.Lock()


def side_by_side():
    """The semaphore that holds a bench to SIDE_BY_SIDE ngspice processes, made at its first run."""
    global _side_by_side
    with _side_by_side_lock:
        if _side_by_side is None:
            _side_by_side = threading.BoundedSemaphore(SIDE_BY_SIDE)
        return _side_by_side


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
    log_path = folder / f"{name}.log"

    # Wait for this process alone, so that its CPU time is its own while other runs go on beside it
    with side_by_side(), open(log_path, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    used = usage.ru_utime + usage.ru_stime
    bad = [line for line in log.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))
           or "timestep too small" in line.lower() or "simulation(s) aborted" in line.lower()]
    if returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {path}: {(bad or [f'exit {returncode}'])[0]}")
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


def dco_frequencies(points, folder, name="dco_points", records=None):
    """Frequency of the DCO at each (range, band, fine) point, one run of the ring a point.

    Each point's record is named after the run and the point's index, or as records gives it."""
    points = list(points)
    records = [f"{name}{index}" for index in range(len(points))] if records is None else list(records)
    if len(records) != len(points):
        raise ValueError(f"{len(points)} points need as many record names, not {len(records)}")
    vdd = supply()
    control = [".control", "set wr_singlescale"]
    for index, (crange, band, fine) in enumerate(points):
        for pin, level in word_levels(crange, band, fine).items():
            control.append(f"alter v{pin} dc = {vdd * level}")
        control += [f"tran 10p {DCO_RUN_NS}n 0 20p", f"wrdata {records[index]}.txt v(clk)", "destroy all"]
    control += ["quit", ".endc"]
    deck = "\n".join([f"DCO frequency at {len(points)} points", dco_fixture(),
                      ".options method=trap", *control, ".end", ""])
    _, used = run_ngspice(deck, folder, name)
    frequencies = []
    for record in records:
        t, columns = measure.read_wrdata(Path(folder) / f"{record}.txt")
        edges = measure.crossings(t, columns[:, 0], vdd / 2, "rise")
        frequencies.append(measure.frequency(edges[edges > DCO_SKIP_NS * 1e-9]))
    return np.array(frequencies), used


def dco_points_apart(points, folder, names):
    """Frequency at each point, every point its own run side by side, its record named as its run."""
    points, names = list(points), list(names)
    if len(points) != len(names):
        raise ValueError(f"{len(points)} points need as many run names, not {len(names)}")
    with ThreadPoolExecutor(max_workers=len(points)) as pool:
        jobs = [pool.submit(dco_frequencies, [point], folder, name, [name]) for point, name in zip(points, names)]
        results = [job.result() for job in jobs]
    return np.array([frequencies[0] for frequencies, _ in results]), sum(used for _, used in results)


def tdc_first_stage():
    """The TDC's line stage from its schematic, renamed, since a drawn TDC reaches the
    netlist flattened and without its stage subcircuit."""
    text = (ROOT / "analog" / "tdc.sp").read_text()
    match = re.search(r"^\.subckt shevrin_tdc_stage .*?^\.ends", text, re.M | re.S)
    if match is None:
        raise ValueError("analog/tdc.sp holds no shevrin_tdc_stage")
    return match.group(0).replace("shevrin_tdc_stage", "shevrin_tdc_load", 1)


def divider_run(folder, frequency, ratio=10):
    """Clock-to-output delay, output edge and first-edge count of the divider at this corner.

    The divider is clocked at the given frequency through a kit inverter, released
    between two clock edges, and loaded with the TDC's first stage and a logic input."""
    vdd = supply()
    period = 1.0 / frequency
    release = 3.5 * period
    stop = release + (3 * ratio + 2) * period
    levels = {f"n{k}": (ratio >> k) & 1 for k in range(4)}
    lines = [f"Divider delay at N = {ratio}", corner_includes(),
             "Vavdd avdd_in 0 {vdd}", "Ravdd avdd_in avdd 2",
             "Vdvdd dvdd_in 0 {vdd}", "Rdvdd dvdd_in dvdd 2",
             f"Vclk clk_in 0 pulse(0 {{vdd}} {period / 4 * 1e9:.4f}n 50p 50p {(period / 2 - 50e-12) * 1e9:.4f}n "
             f"{period * 1e9:.6f}n)",
             "Xclk_driver clk clk_in dvdd 0 sg13g2_inv_2",
             "Xw_clk clk 0 cparasitic c=4f",
             f"Vrst rst_in 0 pwl(0 0 {release * 1e9:.4f}n 0 {release * 1e9 + 0.05:.4f}n {{vdd}})",
             "Xrst rst_n rst_in dvdd 0 sg13g2_buf_1"]
    for pin, level in levels.items():
        lines += [f"V{pin} {pin}_in 0 {vdd * level}", f"R{pin} {pin}_in {pin} 1k"]
    lines += ["Xdiv avdd 0 clk rst_n n0 n1 n2 n3 out shevrin_div",
              "* the loop's loads on the divided clock",
              tdc_first_stage(),
              "Xtdc_first avdd 0 out tdc_next shevrin_tdc_load",
              "Xlogic_in logic_in out dvdd 0 sg13g2_buf_1",
              "Xw_out out 0 cparasitic c=4f",
              ".options method=trap",
              ".control", "set wr_singlescale",
              f"tran 2p {stop * 1e9:.4f}n 0 {period / 200 * 1e12:.2f}p",
              "wrdata divider.txt v(clk) v(rst_n) v(out)", "quit", ".endc", ".end", ""]
    run_ngspice("\n".join(lines), folder, "divider")
    t, columns = measure.read_wrdata(Path(folder) / "divider.txt")
    return divider_figures(t, columns[:, 0], columns[:, 1], columns[:, 2], vdd, ratio)


def divider_figures(t, clk, rst_n, out, vdd, ratio):
    """Delay from the clock edge that ends each count, out's 20 to 80% rise, and the first count."""
    clock = measure.crossings(t, clk, vdd / 2, "rise")
    released = measure.crossings(t, rst_n, vdd / 2, "rise")
    rises = measure.crossings(t, out, vdd / 2, "rise")
    if released.size != 1 or rises.size < 2 or clock.size < 2:
        raise ValueError("the divider run holds no release or too few output edges")
    delays = []
    for rise in rises:
        before = clock[clock < rise]
        if before.size == 0:
            raise ValueError("an output edge comes before any clock edge")
        delays.append(rise - before[-1])
    counts = np.diff([np.count_nonzero(clock < rise) for rise in rises])
    if np.any(counts != ratio):
        raise ValueError(f"the divider counted {counts.tolist()} clock edges, not {ratio}")
    first = int(np.count_nonzero((clock > released[0]) & (clock < rises[0])))
    low = measure.crossings(t, out, 0.2 * vdd, "rise")
    high = measure.crossings(t, out, 0.8 * vdd, "rise")
    if low.size != rises.size or high.size != rises.size:
        raise ValueError("out does not swing from 20 to 80% on every edge")
    return {"delay": float(np.mean(delays)), "edge": float(np.mean(high - low)), "first_count": first}


def run_bench_deck(deck, folder, name):
    """Run a bench deck with the corner's models and cells in place of its own includes; return its log."""
    lines = deck.splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    log, _ = run_ngspice("\n".join([lines[0], corner_includes(), *body, ""]), folder, name)
    return log


# The loop's transistor runs step at most 20 ps with trtol=7, and on the drawn TDC that time
# step moved its thresholds by up to about a step against the TDC bench at trtol=2. The TDC
# passes that plan and judge those runs take the same time step, so that their thresholds are
# the ones they see. They read the thresholds to 10 ps, in passes of about 31, 12 and 12 cycles.
LOOP_MAX_STEP = "20p"
LOOP_TRTOL = 7
LOOP_SCHEDULE = {"spacing": 40e-12, "splits": (2,), "resolution": 10e-12, "passes": 6}
THRESHOLDS = "thresholds.txt"


def tdc_passes(folder):
    """Step, thresholds and reference buffer delay at this corner, from the TDC bench's passes at
    the loop runs' time step. The thresholds are also written to the folder, one a line."""
    from . import tdc_bench

    schedule = tdc_bench.Schedule(**LOOP_SCHEDULE)
    found = tdc_bench.run_passes(folder, schedule, supply(), run_bench_deck, LOOP_TRTOL, LOOP_MAX_STEP)
    result = tdc_bench.analyse(found["offsets"], found["counts"])
    result["ref_delay"] = found["ref_first"] - tdc_bench.REF_SECOND_EDGE
    print(f"TDC passes of {', '.join(str(n) for n in found['cycles'])} cycles", flush=True)
    (Path(folder) / THRESHOLDS).write_text(
        "# thresholds (s) of the TDC passes, written by blocks.tdc_passes\n"
        + "".join(f"{value:.6e}\n" for value in result["thresholds"]))
    return result


def pass_thresholds(folder):
    """The twelve thresholds that tdc_passes wrote in its folder."""
    path = Path(folder) / THRESHOLDS
    values = [float(line) for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(values) != 12:
        raise ValueError(f"{path}: {len(values)} thresholds, not 12")
    return np.array(values)


class MissingBand(Exception):
    """A band the search asks for whose frequency is not known yet."""

    def __init__(self, band):
        super().__init__(f"band {band} has not been run")
        self.band = band


def next_band(known, target):
    """The first band the search asks for that known does not hold, or None once it can finish."""
    def lookup(band):
        if band not in known:
            raise MissingBand(band)
        return known[band]

    try:
        calibration.search_band(lookup, target)
    except MissingBand as missing:
        return missing.band
    return None


def likely_bands(known, target, hint=None):
    """Bands still to run for the search, the band it asks for next first.

    The rest are ranked by how many banks would ask for them, among the banks that cross
    the target once as the code rises and agree with the known frequencies and the estimates
    in hint. The estimates only choose which bands run ahead, and never reach the search."""
    first = next_band(known, target)
    if first is None:
        return []
    answers = {band: value > target for band, value in {**(hint or {}), **known}.items()}

    # keep the steps that agree with the answers, dropping the estimates if none does
    def steps(answers):
        return [step for step in range(calibration.BANDS + 1)
                if all((band < step) == above for band, above in answers.items())]

    agreeing = steps(answers) or steps({band: known[band] > target for band in known})

    # count the bands each agreeing bank would ask for
    counts = Counter()
    for step in agreeing:
        def lookup(band, step=step):
            if band in known:
                return known[band]
            return 2 * target if band < step else target / 2

        _, seen = calibration.search_band(lookup, target)
        counts.update(band for band in seen if band not in known)
    ranked = sorted(counts, key=lambda band: (-counts[band], band))
    return [first] + [band for band in ranked if band != first]


def band_search(run_bands, target, hint=None, rounds=BAND_ROUNDS, width=BAND_WIDTH):
    """The band calibration.search_band picks, with the bands it asks for run ahead in rounds.

    run_bands(bands) runs the given bands side by side and returns their frequencies by band.
    Each round runs up to width of likely_bands, and every band the search asks for after
    the rounds is run on its own, so the search sees only frequencies that were run.
    Returns the band, the frequencies the search read, and every frequency that was run."""
    known = {}

    def run(bands):
        found = {int(band): float(value) for band, value in run_bands(bands).items()}
        if sorted(found) != sorted(bands):
            raise ValueError(f"bands {sorted(bands)} were run but {sorted(found)} came back")
        known.update(found)

    for _ in range(rounds):
        bands = likely_bands(known, target, hint)[:width]
        if not bands:
            break
        run(bands)

    def frequency_of(band):
        if band not in known:
            run([band])
        return known[band]

    band, seen = calibration.search_band(frequency_of, target)
    return band, seen, known


def range_pick(folder):
    """The range whose band 16 at fine word 256 runs nearest 600 MHz, from four runs side by side."""
    frequencies, _ = dco_points_apart([(code, 16, 256) for code in range(4)], folder,
                                      [f"range{code}" for code in range(4)])
    crange = calibration.pick_range(frequencies)
    print(f"range {crange}: band 16 at {frequencies[crange] / 1e6:.1f} MHz", flush=True)
    return crange, frequencies[crange]


def fine_word(folder, crange, band, centre=None):
    """Fine word and LSB share for the target in one band, from fine words 192, 256 and 320.

    centre is the band's frequency at 256 where a band run has given it already."""
    points = [(crange, band, fine) for fine in FINE_POINTS]
    names = [f"fine{index}" for index in range(len(FINE_POINTS))]
    if centre is None:
        points.append((crange, band, 256))
        names.append(f"band{band}0")
    frequencies, _ = dco_points_apart(points, folder, names)
    centre = frequencies[2] if centre is None else centre
    fines = [FINE_POINTS[0], 256, FINE_POINTS[1]]
    word, share = calibration.fine_fit(fines, [frequencies[0], centre, frequencies[1]], TARGET)

    # refine the word once on the DAC's own step near it, since the integrator is slow to absorb an error
    near = int(round(min(max(word, 0), 511)))
    nearest_frequency = dco_frequencies([(crange, band, near)], folder, "near")[0][0]
    word = near + (TARGET - nearest_frequency) / (share * TARGET)
    print(f"band {band}: fine word {word:.1f} for {TARGET / 1e6:.0f} MHz, LSB {share * 100:.4f}% of f", flush=True)
    if not 0 <= word <= 511:
        raise RuntimeError(f"band {band} needs fine word {word:.0f} for the target, outside 0 to 511")
    return {"range": crange, "band": band, "fine": word, "lsb_share": share, "fine_fit": near,
            "f_fit": float(nearest_frequency)}


def dco_presets(folder):
    """Range, band and fine word for the target, found as calibration finds them."""
    folder = Path(folder)
    crange, band16 = range_pick(folder)

    # run the bands the search will likely ask for side by side, band 16's range run guiding the choice
    def run_bands(bands):
        listed = " ".join(str(band) for band in bands)
        print(f"band search: bands {listed} side by side" if len(bands) > 1 else f"band search: band {listed}",
              flush=True)
        frequencies, _ = dco_points_apart([(crange, band, 256) for band in bands], folder,
                                          [f"band{band}0" for band in bands])
        return dict(zip(bands, frequencies))

    band, seen, known = band_search(run_bands, TARGET, {16: band16})
    print(f"band search: {len(known)} bands run, {len(seen)} read by the search", flush=True)
    return fine_word(folder, crange, band, seen[band])


def block_runs(folder, divider=False, presets=dco_presets):
    """The DCO and TDC figures the model and the loop need at this corner, run side by side.

    With divider, the divider's delay that the oscillator's stand-in carries is run too.
    presets finds the DCO's words in the folder it is given."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=3) as pool:
        dco_job = pool.submit(presets, folder / "dco")
        tdc_job = pool.submit(tdc_passes, folder / "tdc")
        divider_job = pool.submit(divider_run, folder / "divider", TARGET) if divider else None
        dco, tdc = dco_job.result(), tdc_job.result()
        timing = divider_job.result() if divider else None
    step = tdc["step_ps"] * 1e-12
    print(f"TDC step {step * 1e12:.1f} ps, lock offset {tdc['thresholds'][6] * 1e12:.1f} ps, "
          f"reference buffer {tdc['ref_delay'] * 1e12:.1f} ps", flush=True)
    gain = loopgain.gain_word(dco["lsb_share"], step)
    runs = {**dco, "step": step, "gain": gain, "lock_offset": float(tdc["thresholds"][6]),
            "thresholds": [float(value) for value in tdc["thresholds"]],
            "ref_delay": tdc["ref_delay"]}
    if timing is None:
        return runs
    print(f"divider: {timing['delay'] * 1e12:.1f} ps from clk, {timing['edge'] * 1e12:.1f} ps edge, "
          f"first edge {timing['first_count']} clocks after release", flush=True)
    if timing["first_count"] != 10:
        raise RuntimeError("the divider's first edge does not come N clocks after release")
    return {**runs, "div_delay": timing["delay"], "div_edge": timing["edge"], "logic_delay": LOGIC_DELAY}
