"""Cycle-by-cycle plant and loop runs"""

import copy
import json
import math
import sys
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import numpy as np

from . import control, plant_runs

REFERENCE_PERIOD = 10e-9
FINE_CENTRE = 256
# unit devices of the main mirror, each worth one fine LSB
MIRROR_UNITS = 2800
LOCK_TAPS = 6
GENERATOR = "python -m shevrin.timedomain fit-cases"


@dataclass
class PlantParams:
    corner: str
    temperature: float
    crange: int
    range_scale: list
    band_frequencies: list
    lsb_share_high: float
    lsb_share_low: float
    settle_shift: float
    tempco: float
    thresholds: list
    step: float
    ref_delay: float
    div_delay: float
    logic_delay: float
    start_times: list
    start_shares: list
    settle_times: list
    settle_shares: list
    filter_tau: float
    kick_share: float
    reference_period: float = REFERENCE_PERIOD
    note: str = ""

    def __post_init__(self):
        # Keep array copies of the bias curves, since np.interp converts a list on every call
        self.start_curve = (np.asarray(self.start_times, dtype=float), np.asarray(self.start_shares, dtype=float))
        self.settle_curve = (np.asarray(self.settle_times, dtype=float), np.asarray(self.settle_shares, dtype=float))

    def check(self):
        """Refuse parameters that no block run could give."""
        if len(self.range_scale) != 4 or len(self.band_frequencies) != 32 or len(self.thresholds) != 12:
            raise ValueError("a plant needs 4 range ratios, 32 band frequencies and 12 thresholds")
        numbers = [*self.range_scale, *self.band_frequencies, *self.thresholds, self.lsb_share_high,
                   self.lsb_share_low, self.settle_shift, self.tempco, self.step, self.ref_delay,
                   self.div_delay, self.logic_delay, self.filter_tau, self.kick_share, self.temperature]
        if not all(isinstance(x, (int, float)) and math.isfinite(x) for x in numbers):
            raise ValueError("a plant parameter is not a finite number")
        if min(self.band_frequencies) <= 0 or min(self.range_scale) <= 0:
            raise ValueError("band frequencies and range ratios must be positive")
        if not (0 < self.lsb_share_high < 0.01 and 0 < self.lsb_share_low < 0.01):
            raise ValueError("the fine LSB must be a small positive share of f")
        if self.step <= 0 or self.filter_tau <= 0:
            raise ValueError("the TDC step and the filter's time constant must be positive")
        if np.any(np.diff(self.thresholds) >= 0):
            raise ValueError("TDC thresholds must fall with the tap count")
        if not (0 <= self.crange <= 3):
            raise ValueError(f"range {self.crange} is not a 2-bit word")
        for times, shares in [(self.start_times, self.start_shares), (self.settle_times, self.settle_shares)]:
            if len(times) < 2 or len(times) != len(shares) or np.any(np.diff(times) <= 0):
                raise ValueError("a bias curve needs rising times and one share for each")
        return self

    def save(self, path, header=None):
        """Write the parameters as JSON, with a first field that says where they came from."""
        record = {"generated": header} if header else {}
        record.update(asdict(self))
        Path(path).write_text(json.dumps(record, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        """Read parameters written by save; a missing or unknown field fails."""
        record = json.loads(Path(path).read_text())
        if not isinstance(record, dict):
            raise ValueError(f"{path}: not a parameter record")
        record.pop("generated", None)
        names = {item.name for item in fields(cls)}
        unknown = set(record) - names
        missing = {name for name in names - set(record) if name not in ("reference_period", "note")}
        if unknown or missing:
            raise ValueError(f"{path}: unknown fields {sorted(unknown)}, missing fields {sorted(missing)}")
        return cls(**record).check()


def line_fit(points):
    """Frequency at the centre word and the LSB as a share of it, from (fine, frequency) points."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[0] < 2:
        raise ValueError("a fine fit needs two or more points")
    slope, intercept = np.polyfit(points[:, 0], points[:, 1], 1)
    centre = intercept + slope * FINE_CENTRE
    if slope <= 0 or centre <= 0:
        raise ValueError("the DCO does not speed up with the fine word")
    return float(centre), float(slope / centre)


def fit(runs, corner="", note=""):
    """Plant parameters from the block-run numbers of plant_runs.plant_runs."""
    crange = int(runs["range"])
    high_centre, high_share = line_fit(runs["high_points"])
    low_centre, low_share = line_fit(runs["low_points"])

    # take the part of the static gain that a 64-LSB step with settle low lacks at first
    before, after = runs["step_frequencies"]
    kick = (low_share * 64 - (after / before - 1)) / 64
    bands = np.asarray(runs["band_frequencies"], dtype=float)

    # hold the sweep against the band's own point
    band_error = bands[int(runs["band"])] / high_centre - 1
    if abs(band_error) > 0.01:
        raise ValueError(f"the band sweep is {band_error * 100:.2f}% off the band's own point")
    if runs["div_first_count"] != runs["div_ratio"]:
        raise ValueError(f"the divider's first edge came {runs['div_first_count']} clocks after release "
                         f"at N = {runs['div_ratio']}")
    ranges = np.asarray(runs["range_frequencies"], dtype=float)
    centre_point = dict((int(fine), value) for fine, value in runs["high_points"])[FINE_CENTRE]
    span = float(runs["other_temperature"]) - float(runs["temperature"])
    if span == 0:
        raise ValueError("the temperature point is at the fit's own temperature")
    return PlantParams(
        corner=corner, temperature=float(runs["temperature"]), crange=crange,
        range_scale=(ranges / ranges[crange]).tolist(), band_frequencies=bands.tolist(),
        lsb_share_high=high_share, lsb_share_low=low_share, settle_shift=low_centre / high_centre - 1,
        tempco=(float(runs["other_frequency"]) / centre_point - 1) / span,
        thresholds=[float(x) for x in runs["thresholds"]], step=float(runs["step"]),
        ref_delay=float(runs["ref_delay"]), div_delay=float(runs["div_delay"]),
        logic_delay=float(runs["logic_delay"]), start_times=list(runs["start_times"]),
        start_shares=list(runs["start_shares"]), settle_times=list(runs["settle_times"]),
        settle_shares=list(runs["settle_shares"]), filter_tau=float(runs["filter_tau"]), kick_share=kick,
        note=note).check()


@dataclass
class Words:
    """The DCO and divider lines as the plant reads them."""
    bias_en: int = 0
    dco_en: int = 0
    settle: int = 1
    crange: int = 0
    band: int = 16
    fine: int = FINE_CENTRE
    n_sel: int = 10
    div_rst_n: int = 0

    @classmethod
    def of(cls, outputs):
        fine = 64 * bin(outputs.fine_t & 0x7F).count("1") + (outputs.fine_b & 0x3F)
        return cls(outputs.bias_en, outputs.dco_en, outputs.settle, outputs.crange, outputs.band, fine,
                   outputs.n_sel, outputs.div_rst_n)


@dataclass
class Cycle:
    tdc_q: int
    div_rises: list
    frequency: float
    phase_error: float
    offset: float = float("nan")
    error_steps: float = float("nan")
    time: float = 0.0
    words: Words = field(default_factory=Words)


class Plant:
    """Bias, DCO, divider and TDC, one call from one falling edge of the reference to the next."""

    def __init__(self, params):
        self.params = params.check()
        self.temperature = params.temperature
        self.time = 0.5 * params.reference_period
        self.phase = 0.0
        self.words = Words()
        self.words_seen = self.words
        self.bias_on = None
        self.settle_off = None
        self.next_edge = None
        self.rises = []
        self.kick = 0.0
        self.kicked_fine = None
        self.word_delay = params.ref_delay + params.logic_delay
        self.thresholds = np.asarray(params.thresholds, dtype=float)

    def bias_share(self, when, words):
        """The ring current as a share of its settled value."""
        p = self.params
        if not words.bias_en or self.bias_on is None:
            return 0.0
        share = float(np.interp(when - self.bias_on, *p.start_curve, left=0.0))
        if not words.settle and self.settle_off is not None:
            since = when - self.settle_off
            if since <= p.settle_times[-1]:
                share *= float(np.interp(since, *p.settle_curve))
            else:
                tail = p.settle_shares[-1] - 1.0
                share *= 1.0 + tail * math.exp(-(since - p.settle_times[-1]) / p.filter_tau)
        return share

    def frequency(self, words, when):
        """DCO frequency with these words at this time."""
        p = self.params
        if not words.dco_en:
            return 0.0
        share = self.bias_share(when, words)
        if share <= 0:
            return 0.0
        lsb = p.lsb_share_high if words.settle else p.lsb_share_low
        f = p.band_frequencies[words.band] * p.range_scale[words.crange]
        f *= (1.0 + (0.0 if words.settle else p.settle_shift)) * (1.0 + lsb * (words.fine - FINE_CENTRE))
        f *= (1.0 + p.tempco * (self.temperature - p.temperature)) * (1.0 - self.kick)

        # A change in the mirror current moves f as a change of the fine word's units would
        return max(f, 0.0) * share ** (lsb * (MIRROR_UNITS + words.fine))

    def events(self, words, when):
        """Note the enables and the settle fall as they reach the DCO."""
        if words.bias_en and not self.words_seen.bias_en:
            self.bias_on = when
        if not words.bias_en:
            self.bias_on = None
        if not words.settle and self.words_seen.settle:
            self.settle_off = when

        # A fine step kicks the filtered mirror gate, which then recovers with the filter's time constant
        if words.settle:
            self.kick = 0.0
        elif self.kicked_fine is not None and words.fine != self.kicked_fine:
            self.kick += self.params.kick_share * (words.fine - self.kicked_fine)
        self.kicked_fine = words.fine
        self.words_seen = words

    def advance(self, outputs, stretch=0.0):
        """Run one interval; stretch lengthens it, as a later reference edge would."""
        p = self.params
        words = outputs if isinstance(outputs, Words) else Words.of(outputs)
        length = p.reference_period + stretch
        start = self.time
        sample = start + 0.5 * p.reference_period + stretch + p.ref_delay
        release = start + 0.5 * p.reference_period + stretch + self.word_delay

        # split the interval where the words and the divider's release act
        cuts = sorted({start, min(start + self.word_delay, start + length), release, start + length})
        phase_start = self.phase
        for left, right in zip(cuts[:-1], cuts[1:]):
            acting = words if left >= start + self.word_delay else self.words
            self.events(acting, left)
            if left >= release and words.div_rst_n and self.next_edge is None:
                self.next_edge = math.floor(self.phase) + acting.n_sel
            if left >= release and not words.div_rst_n:
                self.next_edge = None
                self.rises = [(rise, min(fall, left)) for rise, fall in self.rises if rise < left]
            f = self.frequency(acting, 0.5 * (left + right))
            end_phase = self.phase + f * (right - left)
            while self.next_edge is not None and f > 0 and self.next_edge <= end_phase:
                edge = left + (self.next_edge - self.phase) / f
                self.rises.append((edge + p.div_delay, edge + p.div_delay + 0.5 * acting.n_sel / f))
                self.next_edge += acting.n_sel
            self.phase = end_phase
            self.kick *= math.exp(-(right - left) / p.filter_tau)
        self.words = words
        self.time = start + length

        # sample the line at the rising edge
        passed = 0
        for k, threshold in enumerate(self.thresholds):
            when = sample + threshold
            if any(rise <= when < fall for rise, fall in self.rises):
                passed |= 1 << k
        nearest = min(self.rises, key=lambda edge: abs(edge[0] - sample), default=None)
        offset = nearest[0] - sample if nearest and abs(nearest[0] - sample) < 0.5 * p.reference_period else math.nan
        inside = [rise - start for rise, _ in self.rises if start <= rise < start + length]
        self.rises = [edge for edge in self.rises if edge[1] > start + length - p.reference_period]
        return Cycle(tdc_q=passed ^ control.INVERTED_TAPS, div_rises=inside,
                     frequency=(self.phase - phase_start) / length, phase_error=-offset, offset=offset,
                     error_steps=(self.thresholds[LOCK_TAPS] - offset) / p.step, time=start, words=words)


class FilterLoop:
    """The loop filter alone on fixed band and range words, updated 1.5 cycles after each sample."""

    def __init__(self, words, integ, fine, code, gain, kp, kshift, saturation):
        self.filter = control.LoopFilter()
        self.filter.integ, self.filter.fine = int(integ), int(fine)
        self.words = words
        code = int(code)
        self.pending = (code, code if -11 <= code <= 11 else (-11 if code < 0 else 9))
        self.settings = (int(gain), int(kp), int(kshift))
        self.saturation = int(saturation)

    def step(self, tdc_q):
        """Update on the code captured one edge ago, then capture this edge's word.

        A pending code of 0 is a state taken while the loop was still open, so that update runs
        with the loop open, as the logic's own does."""
        code, linear_code = self.pending
        self.filter.update(code, linear_code, *self.settings, run=code != 0)
        self.pending = control.decode(tdc_q, self.saturation)
        self.words = Words(**{**asdict(self.words), "fine": self.filter.fine})
        return self.words


def state_params(params, state):
    """The corner's plant with its DCO replaced by the straight line the loop bench fits."""
    f_centre = state["f_fit"] + state["lsb_hz"] * (FINE_CENTRE - state["fine_fit"])
    share = state["lsb_hz"] / f_centre
    return PlantParams(**{**asdict(params), "crange": 0, "range_scale": [1.0] * 4,
                          "band_frequencies": [f_centre] * 32, "lsb_share_high": share, "lsb_share_low": share,
                          "settle_shift": 0.0, "tempco": 0.0, "start_times": [0.0, 1.0],
                          "start_shares": [1.0, 1.0], "settle_times": [0.0, 1.0], "settle_shares": [1.0, 1.0]})


def lock_moved(params, lock_offset):
    """The plant with every TDC threshold moved by one amount, so that the lock threshold sits at lock_offset."""
    if not math.isfinite(lock_offset):
        raise ValueError(f"the lock offset {lock_offset!r} is not a number")
    shift = lock_offset - params.thresholds[LOCK_TAPS]
    return PlantParams(**{**asdict(params), "thresholds": [value + shift for value in params.thresholds]})


def step_response(params, state, cycles=45, step_steps=4.0, lock_offset=None):
    """Phase error in TDC steps of every sample after a reference phase step, from a loop state.

    state holds, at the last sample before the step: offset (divided edge less reference edge at
    the TDC, s), code (the code the logic captured one edge earlier, half steps), fine (the word
    acting at that sample), integ (19 bits), band, n, gain, kp, kshift, saturation, settle, and the
    DCO's straight line f_fit, fine_fit, lsb_hz. The reference moves later by step_steps TDC steps
    from the next sample on, so the first error is positive."""
    plant = Plant(state_params(params, state))
    p = plant.params
    words = Words(bias_en=1, dco_en=1, settle=int(state["settle"]), crange=0, band=int(state["band"]),
                  fine=int(state["fine"]), n_sel=int(state["n"]), div_rst_n=1)
    plant.words = plant.words_seen = words
    plant.bias_on = -1.0

    # place the divided edge of the first sample at the state's offset
    start = plant.time
    sample = start + 0.5 * p.reference_period + p.ref_delay
    f = plant.frequency(words, start)
    edge = sample + float(state["offset"]) - p.div_delay
    plant.next_edge = 1000
    plant.phase = plant.next_edge - f * (edge - start)
    loop = FilterLoop(words, state["integ"], state["fine"], state["code"], state["gain"], state["kp"],
                      state["kshift"], state["saturation"])
    lock = p.thresholds[LOCK_TAPS] if lock_offset is None else lock_offset

    # run the sample before the step, then the response
    cycle = plant.advance(words)
    errors = []
    for index in range(cycles):
        words = loop.step(cycle.tdc_q)
        cycle = plant.advance(words, step_steps * p.step if index == 0 else 0.0)
        errors.append((lock - cycle.offset) / p.step)
    return np.array(errors)


NDIV = 0x1
COLD_START_CYCLES = 200000
LOCK_CYCLES = 20000
HOP_CYCLES = 600
HOP_TOLERANCE = 1e-3
# the DCO's phase at the hop's N write, in its own cycles, so that the release finds every position
HOP_PHASES = tuple(k / 10 for k in range(10))
DRIFT_CYCLES = 20000
DRIFT_STEP = 20.0


class LoopRun:
    """The plant closed around the logic's Python copy, one falling edge a step."""

    def __init__(self, params, controller=None):
        self.plant = Plant(params)
        self.controller = control.Controller() if controller is None else controller
        self.cycle = None
        self.outputs = None
        self.cycles = 0

    def step(self, write=None):
        tdc_q = control.INVERTED_TAPS if self.cycle is None else self.cycle.tdc_q
        rises = 0 if self.cycle is None else len(self.cycle.div_rises)
        self.outputs = self.controller.step(tdc_q, rises, write)
        self.cycle = self.plant.advance(self.outputs)
        self.cycles += 1
        return self.cycle

    def until(self, condition, limit):
        """Step until condition(outputs) holds; the cycles taken, or None at the limit."""
        for taken in range(limit):
            self.step()
            if condition(self.outputs):
                return taken + 1
        return None


def cold_start(params):
    """Reset release to calibration done and lock, in reference cycles, and the run that made it."""
    run = LoopRun(params)
    run.step((control.ADDR_CTRL, control.CTRL_AUTO))
    taken = run.until(lambda outputs: outputs.cal_fail or (outputs.cal_done and outputs.locked), COLD_START_CYCLES)
    if taken is None:
        raise RuntimeError(f"no calibration and lock within {COLD_START_CYCLES} cycles, "
                           f"sequencer in {run.controller.state_name()}")
    if run.outputs.cal_fail:
        raise RuntimeError(f"calibration failed after {taken} cycles")
    return taken + 1 + control.RESET_SYNC_CYCLES, run


def settle_time(frequencies, target, tolerance=HOP_TOLERANCE):
    """Cycles from the first until the frequency stays within tolerance of target."""
    frequencies = np.asarray(frequencies, dtype=float)
    outside = np.nonzero(np.abs(frequencies / target - 1) > tolerance)[0]
    if outside.size and outside[-1] == frequencies.size - 1:
        raise ValueError("the frequency has not settled by the end of the run")
    return int(outside[-1] + 1) if outside.size else 0


def hop(run, ratio, phase=0.0, cycles=HOP_CYCLES):
    """Write a new N and return the cycles until the frequency stays within 0.1% of its target."""
    run.plant.phase += phase
    frequencies = [run.step((NDIV, ratio)).frequency]
    frequencies += [run.step().frequency for _ in range(cycles - 1)]
    return settle_time(frequencies, ratio / run.plant.params.reference_period)


def locked_at(run, ratio):
    """Hop to ratio and wait for lock there.

    A preset keeps `locked` high until it loads the loop, some cycles after the write, so the
    wait starts once it has fallen."""
    run.step((NDIV, ratio))
    if run.until(lambda outputs: not outputs.locked, LOCK_CYCLES) is None \
            or run.until(lambda outputs: outputs.locked, LOCK_CYCLES) is None:
        raise RuntimeError(f"no lock at N = {ratio} within {LOCK_CYCLES} cycles")
    return copy.deepcopy(run)


def worst_hop(start, ratio=10, phases=HOP_PHASES):
    """Cycles of the slowest hop over the start phases, and each phase's figure."""
    figures = [hop(copy.deepcopy(start), ratio, phase) for phase in phases]
    return max(figures), figures


def drifted(start, change, cycles=DRIFT_CYCLES):
    """The loop after its temperature moves by change, in even steps, while it stays locked."""
    run = copy.deepcopy(start)
    origin = run.plant.temperature
    for index in range(cycles):
        run.plant.temperature = origin + change * (index + 1) / cycles
        run.step()
    if not run.outputs.locked:
        raise RuntimeError(f"the loop lost lock while the temperature moved by {change:g} C")
    return run


def sequence_runs(params):
    """Cold start, every N, the hop from 0.6 to 1.0 GHz, and the same hop after a temperature change.

    Returns the g that calibration stored for each N."""
    period = params.reference_period
    taken, run = cold_start(params)
    print(f"cold_start_us = {taken * period * 1e6:.2f}", flush=True)
    tables = run.controller.r
    for index, ratio in enumerate(range(5, 11)):
        print(f"calibrated N = {ratio}: band {tables.table_band[index]}, integrator "
              f"{tables.table_integ[index] / 2:.1f}, g {tables.table_gain[index]}", flush=True)

    # hop to every N from the one before
    for ratio in range(5, 11):
        start = locked_at(run, 5 if ratio == 10 else ratio + 1)
        print(f"hop_to_n{ratio}_us = {hop(start, ratio) * period * 1e6:.3f}", flush=True)

    # the hop from 0.6 GHz, cold and drifted
    at_six = locked_at(run, 6)
    worst, figures = worst_hop(at_six)
    print("hop start phases: " + " ".join(f"{phase:g}:{value * period * 1e6:.3f}"
                                           for phase, value in zip(HOP_PHASES, figures)))
    print(f"hop_us = {worst * period * 1e6:.3f}", flush=True)
    change = DRIFT_STEP if params.temperature + DRIFT_STEP <= 125 else -DRIFT_STEP
    warm = drifted(at_six, change)
    print(f"drift of {change:+g} C at N = 6: band {at_six.outputs.band} to {warm.outputs.band}", flush=True)
    worst, figures = worst_hop(warm)
    print(f"hop after {change:+g} C, start phases: " + " ".join(f"{phase:g}:{value * period * 1e6:.3f}"
                                                              for phase, value in zip(HOP_PHASES, figures)))
    print(f"hop_drift_us = {worst * period * 1e6:.3f}", flush=True)
    return list(tables.table_gain)


def bench(folder, runs):
    """Block runs for the plant at this corner, its fit, and the loop runs on it.

    Returns the fitted parameters and the g that calibration stored for each N from 5 to 10."""
    folder = Path(folder)
    numbers = plant_runs.plant_runs(folder, runs)
    (folder / "plant_runs.json").write_text(json.dumps(numbers, indent=1) + "\n")
    params = fit_runs(folder)
    params.save(folder / "plant.json")
    print(f"dco_tempco_pct_per_c = {params.tempco * 100:.3f}")
    print(f"settle_shift_pct = {params.settle_shift * 100:.3f}")
    print(f"settle_gain_ratio = {params.lsb_share_high / params.lsb_share_low:.3f}")
    print(f"fine_step_fast_share = {1 - params.kick_share / params.lsb_share_low:.3f}")
    ready = np.nonzero(np.asarray(params.start_shares) >= 0.999)[0]
    if ready.size == 0:
        raise ValueError("the ring current never reaches 99.9% of its end value after bias enable")
    print(f"bias_start_ns = {params.start_times[ready[0]] * 1e9:.0f}")
    print(f"bias_filter_tau_us = {params.filter_tau * 1e6:.3f}")
    print(f"div_delay_ps = {params.div_delay * 1e12:.1f}", flush=True)
    return params, sequence_runs(params)


def fit_runs(folder):
    """Plant parameters from the block-run numbers that a model bench run wrote to its folder."""
    path = Path(folder) / "plant_runs.json"
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no block-run numbers; run the model bench at this corner first")
    runs = json.loads(path.read_text())
    corner = Path(folder).name
    return fit(runs, corner, f"fitted to the model bench's block runs at the {corner} corner")


def fit_cases(folders, cases=Path(__file__).resolve().parents[2] / "tests" / "cases"):
    """Write one parameter file for each corner's model bench folder."""
    for folder in folders:
        params = fit_runs(folder)
        path = Path(cases) / f"plant_{params.corner}.json"
        params.save(path, f"generated by {GENERATOR} from the model bench's block runs; do not edit")
        print(f"{path}: band 16 at {params.band_frequencies[16] / 1e6:.1f} MHz, "
              f"step {params.step * 1e12:.1f} ps", flush=True)


def main(arguments):
    if len(arguments) < 2 or arguments[0] != "fit-cases":
        print(f"usage: {GENERATOR} FOLDER...  (one model bench run folder a corner, named after it)")
        return 2
    fit_cases(arguments[1:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
