"""Block runs for the time-domain plant"""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks, calibration, measure

SWEEP_START_NS = 40.0
BAND_DWELL_NS = 7.5
# a band word acts within 2 ns, so each band's edges are read after this much of its dwell
BAND_SKIP_NS = 2.0
SETTLE_LOW_POINTS = (320,)
TEMPERATURE_STEP = 20.0
FINE_STEP_NS = 50.0
# the step is read over 3 to 20 ns after it, well inside the bias filter's time constant
FINE_STEP_READ_NS = (3.0, 20.0)
# the output is retimed on the DCO clock, so its delay does not depend on N and the shortest count serves
DIVIDER_RATIO = 5
BIAS_ON_NS = 100.0
SETTLE_FALL_NS = 2100.0
BIAS_RUN_NS = 10100.0
PLANT_WORKERS = 5


def sweep_deck(crange, fine, vdd, name):
    """One run of the ring that steps the band word from 0 to 31 after its start."""
    deck = blocks.dco_fixture()
    levels = blocks.word_levels(crange, 0, fine)
    for pin in blocks.DCO_WORDS:
        held = f"V{pin} {pin}_in 0 0"
        if held not in deck:
            raise ValueError(f"the DCO fixture no longer holds {pin} from its own source")
        if pin.startswith("band"):
            bit = int(pin[4:])
            points = ["0 0"]
            for band in range(1, 32):
                edge = (SWEEP_START_NS + BAND_DWELL_NS * band) * 1e-9
                before, after = ((band - 1) >> bit) & 1, (band >> bit) & 1
                if before != after:
                    points += [f"{edge:.4e} {vdd * before}", f"{edge + 50e-12:.4e} {vdd * after}"]
            deck = deck.replace(held, f"V{pin} {pin}_in 0 pwl({' '.join(points)})")
        else:
            deck = deck.replace(held, f"V{pin} {pin}_in 0 {vdd * levels[pin]}")
    stop = SWEEP_START_NS + 32 * BAND_DWELL_NS
    return "\n".join([f"DCO band sweep in range {crange} at fine word {fine}", deck, ".options method=trap",
                      ".control", "set wr_singlescale", f"tran 10p {stop}n 0 20p", f"wrdata {name}.txt v(clk)",
                      "quit", ".endc", ".end", ""])


def band_sweep(folder, crange, fine=256):
    """Frequency of every band at one fine word, from one stepped run."""
    vdd = blocks.supply()
    blocks.run_ngspice(sweep_deck(crange, fine, vdd, "sweep"), folder, "sweep")
    t, columns = measure.read_wrdata(Path(folder) / "sweep.txt")
    return sweep_frequencies(t, columns[:, 0], vdd)


def swept_presets(folder):
    """Range, band and fine word for the target, the band found as calibration finds it in the band sweep.

    The sweep runs in the folder beside the DCO's own and is returned with the presets, so that
    the plant's band table comes from the same run."""
    folder = Path(folder)
    crange, _ = blocks.range_pick(folder)
    table = band_sweep(folder.parent / "sweep", crange)
    band, seen = calibration.search_band(lambda band: float(table[band]), blocks.TARGET)
    print(f"band search in the sweep: band {band}, {len(seen)} bands read", flush=True)
    return {**blocks.fine_word(folder, crange, band), "band_frequencies": table.tolist()}


def sweep_frequencies(t, clk, vdd):
    """Frequency of each band's dwell from the rising edges inside it."""
    edges = measure.crossings(t, clk, vdd / 2, "rise")
    frequencies = []
    for band in range(32):
        start = (SWEEP_START_NS + BAND_DWELL_NS * band + BAND_SKIP_NS) * 1e-9
        inside = edges[(edges > start) & (edges < start + (BAND_DWELL_NS - BAND_SKIP_NS) * 1e-9)]
        if inside.size < 2:
            raise ValueError(f"band {band} shows {inside.size} edges in its dwell, too few for a frequency")
        frequencies.append(measure.frequency(inside))
    return np.array(frequencies)


def point_deck(points, vdd, name, settle=True, temperature=None):
    """DCO points as blocks.dco_frequencies runs them, with settle low or another temperature."""
    fixture = blocks.dco_fixture()
    if not settle:
        if "Vsettle settle_in 0 {vdd}" not in fixture:
            raise ValueError("the DCO fixture no longer holds settle from its own source")
        fixture = fixture.replace("Vsettle settle_in 0 {vdd}", "Vsettle settle_in 0 0")
    control = [".control", "set wr_singlescale"]
    if temperature is not None:
        control.append(f"option temp={temperature:g}")
    for index, (crange, band, fine) in enumerate(points):
        for pin, level in blocks.word_levels(crange, band, fine).items():
            control.append(f"alter v{pin} dc = {vdd * level}")
        control += [f"tran 10p {blocks.DCO_RUN_NS}n 0 20p", f"wrdata {name}{index}.txt v(clk)", "destroy all"]
    control += ["quit", ".endc"]
    return "\n".join([f"DCO at {len(points)} points", fixture, ".options method=trap", *control, ".end", ""])


def dco_points(folder, points, name, settle=True, temperature=None):
    """Frequency at each (range, band, fine) point."""
    vdd = blocks.supply()
    blocks.run_ngspice(point_deck(points, vdd, name, settle, temperature), folder, name)
    frequencies = []
    for index in range(len(points)):
        t, columns = measure.read_wrdata(Path(folder) / f"{name}{index}.txt")
        edges = measure.crossings(t, columns[:, 0], vdd / 2, "rise")
        frequencies.append(measure.frequency(edges[edges > blocks.DCO_SKIP_NS * 1e-9]))
    return np.array(frequencies)


def fine_step_deck(crange, band, vdd):
    """The ring with settle low, its fine word stepped from 256 to 320 once it runs."""
    deck = blocks.dco_fixture()
    if "Vsettle settle_in 0 {vdd}" not in deck:
        raise ValueError("the DCO fixture no longer holds settle from its own source")
    deck = deck.replace("Vsettle settle_in 0 {vdd}", "Vsettle settle_in 0 0")
    levels = blocks.word_levels(crange, band, 256)
    for pin in blocks.DCO_WORDS:
        held = f"V{pin} {pin}_in 0 0"
        if held not in deck:
            raise ValueError(f"the DCO fixture no longer holds {pin} from its own source")
        if pin == "fine_t4":
            level = f"pwl(0 0 {FINE_STEP_NS}n 0 {FINE_STEP_NS + 0.05}n {vdd})"
        else:
            level = f"{vdd * levels[pin]}"
        deck = deck.replace(held, f"V{pin} {pin}_in 0 {level}")
    return "\n".join(["DCO fine step with settle low", deck, ".options method=trap", ".control",
                      "set wr_singlescale", f"tran 10p {FINE_STEP_NS + FINE_STEP_READ_NS[1]}n 0 20p",
                      "wrdata step.txt v(clk)", "quit", ".endc", ".end", ""])


def fine_step(folder, crange, band):
    """Frequency before a 64-LSB step and just after it, with settle low."""
    vdd = blocks.supply()
    blocks.run_ngspice(fine_step_deck(crange, band, vdd), folder, "step")
    t, columns = measure.read_wrdata(Path(folder) / "step.txt")
    return step_frequencies(t, columns[:, 0], vdd)


def step_frequencies(t, clk, vdd):
    """Frequency over the last 10 ns before the step and over the read window after it."""
    edges = measure.crossings(t, clk, vdd / 2, "rise")
    step = FINE_STEP_NS * 1e-9
    before = edges[(edges > step - 10e-9) & (edges < step)]
    after = edges[(edges > step + FINE_STEP_READ_NS[0] * 1e-9) & (edges < step + FINE_STEP_READ_NS[1] * 1e-9)]
    if before.size < 3 or after.size < 3:
        raise ValueError("the fine step run holds too few edges around the step")
    return float(measure.frequency(before)), float(measure.frequency(after))


def probe_subcircuit():
    """The DCO subcircuit with its filtered mirror gate brought out as a last port."""
    text = Path(re.search(r'\.include "([^"]*)"', blocks.corner_includes().splitlines()[1]).group(1)).read_text()
    match = re.search(r"^\.subckt shevrin_dco (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if match is None:
        raise ValueError("the corner's netlist holds no shevrin_dco")
    ports = re.sub(r"\n\+\s*", " ", match.group(1)).strip()
    if "nbias" not in match.group(2):
        raise ValueError("the DCO has no node nbias for its filtered mirror gate")
    return f".subckt shevrin_dco_probe {ports} nbias{match.group(2)}.ends"


def bias_deck(vdd):
    """Bias and DCO mirror from bias enable through the fall of settle, with the ring off.

    A small copy of the mirror's unit device on the filtered gate reads the ring current's share."""
    words = " ".join(blocks.DCO_WORDS)
    lines = ["DCO bias filter after bias enable and after settle falls", blocks.corner_includes(),
             probe_subcircuit(),
             "Vavdd avdd_in 0 {vdd}", "Ravdd avdd_in avdd 2",
             "Vdvdd dvdd_in 0 {vdd}", "Rdvdd dvdd_in dvdd 2",
             f"Vbias_en bias_en_in 0 pwl(0 0 {BIAS_ON_NS}n 0 {BIAS_ON_NS + 0.05}n {{vdd}})",
             f"Vsettle settle_in 0 pwl(0 {{vdd}} {SETTLE_FALL_NS}n {{vdd}} {SETTLE_FALL_NS + 0.05}n 0)",
             "Vdco_en dco_en_in 0 0"]
    for pin in ["bias_en", "dco_en", "settle"]:
        lines.append(f"Xb_{pin} {pin} {pin}_in dvdd 0 sg13g2_buf_1")
    for pin, level in blocks.word_levels(0, 16, 256).items():
        lines += [f"V{pin} {pin}_in 0 {vdd * level}", f"R{pin} {pin}_in {pin} 1k"]
    lines += ["Xbias avdd 0 bias_en ibias shevrin_bias",
              f"Xdco avdd 0 dco_en settle ibias {words} clk nbias shevrin_dco_probe",
              "Xsense sense nbias 0 0 sg13_lv_nmos w=0.3u l=0.7u m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u",
              "Vsense avdd sense 0",
              ".options method=trap",
              ".control", "set wr_singlescale",
              f"tran 1n {BIAS_RUN_NS}n 0 5n",
              "wrdata bias.txt i(vsense) v(nbias)", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def bias_run(folder):
    """Mirror current against time after bias enable and after settle falls, as shares of its end value."""
    vdd = blocks.supply()
    blocks.run_ngspice(bias_deck(vdd), folder, "bias")
    t, columns = measure.read_wrdata(Path(folder) / "bias.txt")
    if columns.shape[1] != 2:
        raise ValueError("the bias record must hold the sense current and the filtered gate")
    return bias_curves(t, np.abs(columns[:, 0]), columns[:, 1])


def bias_curves(t, current, gate):
    """The ring current's share after bias enable and after settle falls, and the filter's time constant.

    The share follows the filtered gate through the gate's slope per e-fold of current, read on the
    rise after enable. The sense device's own current is used for that slope only, because it also
    steps when settle falls while its gate barely moves."""
    from scipy.optimize import curve_fit

    t, current, gate = (np.asarray(x, dtype=float) for x in (t, current, gate))
    on, fall = BIAS_ON_NS * 1e-9, (SETTLE_FALL_NS + 0.05) * 1e-9
    if t.size < 10 or t[-1] < 0.99 * BIAS_RUN_NS * 1e-9 or not np.all(np.isfinite(current) & np.isfinite(gate)):
        raise ValueError("the bias run stops early or holds a value that is not a number")
    settled = (t > fall - 100e-9) & (t < fall)
    if not np.any(settled) or current[settled].mean() <= 0:
        raise ValueError("the mirror carries no current before settle falls")
    end_current, end_gate = current[settled].mean(), gate[settled].mean()

    # read the gate's slope per e-fold on the rise after enable
    rising = (t > on) & (t < fall) & (current > 0.3 * end_current) & (current < 0.95 * end_current)
    if np.count_nonzero(rising) < 3:
        raise ValueError("the rise after bias enable holds too few points for the gate's slope")
    slope = 1.0 / np.polyfit(gate[rising], np.log(current[rising]), 1)[0]
    if not 5e-3 < slope < 0.2:
        raise ValueError(f"the gate moves {slope * 1e3:.1f} mV per e-fold of current, not a mirror's slope")
    start_times = np.linspace(0, fall - on - 50e-9, 200)
    start = np.exp((np.interp(on + start_times, t, gate) - end_gate) / slope)

    # fit the gate after settle falls to its end value plus one exponential
    after = t > fall + 20e-9
    ts, values = t[after] - fall, gate[after]

    def model(x, final, size, tau):
        return final + size * np.exp(-x / tau)

    guess = (values[-1], values[0] - values[-1], 1.6e-6)
    (final, size, tau), _ = curve_fit(model, ts, values, p0=guess, maxfev=20000)
    if not 0 < tau < 1e-4:
        raise ValueError("the filter's time constant does not fit")
    settle_times = np.linspace(0, min(5 * tau, ts[-1]), 200)
    settle = np.exp((np.interp(fall + settle_times, t, gate) - final) / slope)
    return {"start_times": start_times.tolist(), "start_shares": start.tolist(),
            "settle_times": settle_times.tolist(), "settle_shares": settle.tolist(),
            "filter_tau": float(tau), "gate_slope": float(slope), "settle_kick": float(np.exp(size / slope) - 1)}


def plant_runs(folder, runs):
    """Band table, settle state, temperature, bias filter and divider at this corner, run side by side.

    runs holds blocks.block_runs' figures with swept_presets' band table. Its range and band place
    the fine and settle points, and its DCO and TDC records in the same folder are read again for the
    points it does not return."""
    folder = Path(folder)
    crange, band = runs["range"], runs["band"]
    if len(runs.get("band_frequencies", [])) != 32:
        raise ValueError("the plant needs the band table of the presets' band sweep")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "25"))
    other = temperature + TEMPERATURE_STEP
    if other > 125:
        other = temperature - TEMPERATURE_STEP
    low_points = [(crange, band, fine) for fine in SETTLE_LOW_POINTS]

    # start the longest runs first, since none needs another
    with ThreadPoolExecutor(max_workers=PLANT_WORKERS) as pool:
        division = pool.submit(blocks.divider_run, folder / "divider", blocks.TARGET, DIVIDER_RATIO)
        step = pool.submit(fine_step, folder / "step", crange, band)
        warm = pool.submit(dco_points, folder / "temperature", [(crange, band, 256)], "temperature", True, other)
        low = pool.submit(dco_points, folder / "settle", low_points, "low", False)
        bias = pool.submit(bias_run, folder / "bias")
        divider, step_result = division.result(), step.result()
        warm_result, low_result, bias_result = warm.result(), low.result(), bias.result()
    thresholds = tdc_thresholds(folder / "tdc")
    high = [[fine, record_frequency(folder / "dco" / f"{name}.txt")]
            for fine, name in [(192, "fine0"), (256, f"band{band}0"), (320, "fine1")]]
    high.append([runs["fine_fit"], runs["f_fit"]])
    return {"range": crange, "band": band, "temperature": temperature, "vdd": blocks.supply(),
            "band_frequencies": [float(value) for value in runs["band_frequencies"]],
            "range_frequencies": [record_frequency(folder / "dco" / f"range{k}.txt") for k in range(4)],
            "high_points": high,
            "low_points": [[256, step_result[0]]] + [[fine, float(value)] for fine, value in
                                                      zip(SETTLE_LOW_POINTS, low_result)],
            "step_frequencies": list(step_result),
            "other_temperature": other, "other_frequency": float(warm_result[0]),
            "thresholds": thresholds.tolist(), "step": runs["step"], "ref_delay": runs["ref_delay"],
            "div_delay": divider["delay"], "div_first_count": divider["first_count"],
            "div_ratio": DIVIDER_RATIO,
            "logic_delay": blocks.LOGIC_DELAY, **bias_result}


def record_frequency(path):
    """Frequency of one DCO point from its record, after the start transient."""
    vdd = blocks.supply()
    t, columns = measure.read_wrdata(path)
    edges = measure.crossings(t, columns[:, 0], vdd / 2, "rise")
    return float(measure.frequency(edges[edges > blocks.DCO_SKIP_NS * 1e-9]))


def tdc_thresholds(folder):
    """The twelve thresholds of the TDC passes that blocks.tdc_passes ran in this folder."""
    return blocks.pass_thresholds(folder)
