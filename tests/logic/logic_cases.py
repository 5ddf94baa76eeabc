"""Logic bench cases"""

import copy
import dataclasses
import math
import os
from pathlib import Path

import cocotb
import numpy as np

from shevrin import control, timedomain
from shevrin.logic_bench import RESULTS_VARIABLE, nearest_band, result_line, settling_time

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

EDGES = 6
STAGE_TIMES = 16 * EDGES
REFERENCE = 100e6
PERIOD = 1.0 / REFERENCE
STATUS = (("reg_rdata", 16), ("bias_en", 1), ("dco_en", 1), ("settle", 1), ("crange", 2),
          ("band", 5), ("fine_t", 7), ("fine_b", 6), ("n_sel", 4), ("div_release", 1),
          ("div_rst_n", 1), ("locked", 1), ("cal_done", 1), ("cal_fail", 1))
OUTPUT_FIELDS = [field.name for field in dataclasses.fields(control.Outputs)]

# Registers
CTRL, NDIV, RANGE, BAND, TSEL, TBAND, TINTEG, TSTEP, TGAIN, KP, SAT, PRESET, VIEW = range(13)
AUTO = 0x100
VIEW_STATUS, VIEW_WAIT = 1, 2
VIEW_WRITE = 0x8000
STEP_WRITE = 0x8000
STEPS = 31

# Cycle limits
CALIBRATION_CYCLES = 200000
LOCK_CYCLES = 20000
HOP_CYCLES = 400
HOP_LOCK_CYCLES = 2000
HOP_LIMIT = 2e-6
RELOCK_CYCLES = 10000
WINDOW_CYCLES = 128
TOLERANCE = 1e-3

# Band search
COUNT_SETTLE = 8
COUNT_WINDOW = 128
COUNT_TARGET = 128
RANGE_RATIO = 6
RANGE_BAND = 16

# Drift and loss of lock
DRIFT_CHANGE = 20.0
DRIFT_CYCLES = 10000
PHASE_JUMP = 3e-9
TEMPERATURE_JUMP = 15.0


def unpack(word):
    values = {}
    for name, width in reversed(STATUS):
        values[name] = word & ((1 << width) - 1)
        word >>= width
    return values


def fine_word(fine_t, fine_b):
    return 64 * bin(fine_t).count("1") + fine_b


def target_frequency(ratio):
    return ratio * REFERENCE


def off_by(frequency, ratio):
    return frequency / target_frequency(ratio) - 1.0


class Report:

    def __init__(self, case):
        self.case = case
        self.path = os.environ.get(RESULTS_VARIABLE)

    def write(self, line):
        print(line, flush=True)
        if self.path:
            with open(self.path, "a") as results:
                results.write(line + "\n")

    def check(self, name, passed, detail=""):
        self.write(result_line("check", self.case, name, "pass" if passed else "fail", detail))
        return passed

    def done(self, cycles):
        self.write(result_line("done", self.case, "cycles", cycles))


class Bench:
    """The RTL and the plant, one reference cycle a step."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.cycles = 0
        self.values = None
        self.outputs = None
        self.cycle = None
        self.port = (0, 0, 0)
        self.trace = None
        self.tick = dut.tick
        self.status_word = dut.status
        self.stage_word = dut.stage

    def present(self, address, data=0, enable=0):
        if (address, data, enable) != self.port:
            self.dut.reg_addr.value = address
            self.dut.reg_wdata.value = data
            self.dut.reg_we.value = enable
            self.port = (address, data, enable)

    async def step(self, count=1, stretch=0.0):
        for _ in range(count):
            await self.tick.value_change
            values = unpack(int(self.status_word.value))

            # Hand the plant the divider hold as the rising-edge flop will take it
            values["div_rst_n"] = values.pop("div_release")
            values["fine"] = fine_word(values["fine_t"], values["fine_b"])
            self.values = values
            self.outputs = control.Outputs(**{name: values.get(name, 0) for name in OUTPUT_FIELDS})
            self.cycle = self.plant.advance(self.outputs, stretch)
            stretch = 0.0
            self.stage(self.cycle, values["n_sel"])
            self.cycles += 1
            if self.trace is not None:
                self.trace.append((self.cycle.frequency, values["locked"], values["band"]))

    def stage(self, cycle, ratio):
        rises = list(cycle.div_rises)
        if len(rises) > EDGES:
            raise RuntimeError(f"{len(rises)} divided edges in one reference cycle")

        # Take each fall from the plant's own edge pair, else half a divided period later
        falls = {round((rise - cycle.time) * 1e15): fall - cycle.time
                 for rise, fall in getattr(self.plant, "rises", ())}
        rise_word = fall_word = 0
        for index, rise in enumerate(rises):
            fall = falls.get(round(rise * 1e15))
            if fall is None:
                fall = rise + (0.5 * ratio / cycle.frequency if cycle.frequency > 0 else 0.5 * PERIOD)
            rise_ps = min(max(3, round(rise * 1e12)), 9999)
            fall_ps = min(max(rise_ps + 1, round(fall * 1e12)), 0xFFFF)
            rise_word |= rise_ps << (16 * index)
            fall_word |= fall_ps << (16 * index)
        self.stage_word.value = (((fall_word << STAGE_TIMES) | rise_word) << 16) | (len(rises) << 12) | cycle.tdc_q

    async def reset(self, cycles=4):
        self.dut.rst_n.value = 0
        await self.step(cycles)
        self.dut.rst_n.value = 1
        await self.step(2)

    async def write(self, address, data):
        self.present(address, data, 1)
        await self.step()
        self.present(address)

    async def read(self, address):
        self.present(address)
        await self.step(2)
        return self.values["reg_rdata"]

    async def status(self):
        await self.write(VIEW, VIEW_STATUS)
        word = await self.read(VIEW)
        return {"state": word & 0x1F, "locked": (word >> 5) & 1, "cal_done": (word >> 6) & 1,
                "cal_fail": (word >> 7) & 1, "lost": (word >> 8) & 1, "fail_mask": (word >> 9) & 0x3F}

    async def wait_for(self, name, limit, level=1, unless=None):
        """Step until an output reaches level; the cycles taken, or None at the limit or once
        the output named by unless is high."""
        for taken in range(limit):
            if self.values[name] == level:
                return taken
            if unless and self.values[unless]:
                return None
            await self.step()
        return None

    async def record(self, cycles):
        """Step and return the (frequency, locked, band) of each cycle."""
        self.trace = []
        await self.step(cycles)
        trace, self.trace = self.trace, None
        return trace


def load_params(corner):
    params = timedomain.PlantParams.load(CASES / f"plant_{corner}.json")

    # Hold the bias curves as arrays. The plant interpolates them every cycle, and converting
    # the lists each time doubles its cost.
    curves = {name: np.asarray(getattr(params, name), dtype=float)
              for name in ("start_times", "start_shares", "settle_times", "settle_shares")}
    return dataclasses.replace(params, **curves).check()


def picked_range(params):
    """The range whose band 16 count at N = 6 is nearest 128, as calibration picks it."""
    counts = [COUNT_WINDOW * params.band_frequencies[RANGE_BAND] * scale / (RANGE_RATIO * REFERENCE)
              for scale in params.range_scale]
    return min(range(4), key=lambda index: (abs(counts[index] - COUNT_TARGET), index))


def count_band(plant, crange, band, ratio):
    """Divided edges over the search's window from a copy of the plant at fine word 256."""
    trial = copy.deepcopy(plant)
    words = timedomain.Words(bias_en=1, dco_en=1, settle=1, crange=crange, band=band, fine=256,
                             n_sel=ratio, div_rst_n=1)
    for _ in range(COUNT_SETTLE):
        trial.advance(words)
    return sum(len(trial.advance(words).div_rises) for _ in range(COUNT_WINDOW))


# Shared steps

async def calibrate(bench, report):
    """Start calibration and wait for it to end and for lock at the target N."""
    await bench.reset()
    await bench.write(CTRL, AUTO)
    taken = await bench.wait_for("cal_done", CALIBRATION_CYCLES)
    report.check("cal_done", taken is not None,
                 f"after {taken} cycles ({taken * PERIOD * 1e6:.1f} us)" if taken is not None else
                 f"not within {CALIBRATION_CYCLES} cycles")
    report.check("no_cal_fail", bench.values["cal_fail"] == 0,
                 f"cal_fail {bench.values['cal_fail']}")
    if taken is None:
        return False
    locking = await bench.wait_for("locked", LOCK_CYCLES)
    return report.check("locked", locking is not None,
                        f"{locking} cycles after cal_done" if locking is not None else
                        f"not within {LOCK_CYCLES} cycles")


async def check_frequency(bench, report, name, ratio):
    trace = await bench.record(WINDOW_CYCLES)
    mean = sum(frequency for frequency, _, _ in trace) / len(trace)
    held = all(locked for _, locked, _ in trace)
    report.check(f"{name}_frequency", abs(off_by(mean, ratio)) <= TOLERANCE,
                 f"{mean / 1e6:.3f} MHz, {off_by(mean, ratio) * 100:+.3f}% off")
    report.check(f"{name}_held", held, f"locked over {len(trace)} cycles" if held else "lock dropped")


async def hop(bench, report, ratio, name):
    """Write N and check the settling time, the lock and the frequency there."""
    written = bench.cycles
    bench.present(NDIV, ratio, 1)
    trace = await bench.record(1)
    bench.present(NDIV)
    trace += await bench.record(HOP_CYCLES - 1)
    settled = settling_time([frequency for frequency, _, _ in trace], target_frequency(ratio))
    report.check(f"{name}_settling", settled is not None and settled <= HOP_LIMIT,
                 f"within 0.1% after {settled * 1e6:.2f} us" if settled is not None else
                 f"not within 0.1% after {HOP_CYCLES * PERIOD * 1e6:.1f} us")

    # Find when lock returned for good
    unlocked = [index for index, (_, locked, _) in enumerate(trace) if not locked]
    if trace[-1][1]:
        locking = unlocked[-1] + 1 if unlocked else 0
    else:
        extra = await bench.wait_for("locked", HOP_LOCK_CYCLES - HOP_CYCLES)
        locking = None if extra is None else bench.cycles - written
    if locking is not None:
        report.check(f"{name}_locked", True, f"locked {locking * PERIOD * 1e6:.2f} us after the write")
    else:
        # Wait on for lock, so that the next step starts from a locked loop
        band, fine = bench.values["band"], bench.values["fine"]
        status = await bench.status()
        extra = await bench.wait_for("locked", RELOCK_CYCLES)
        late = "never" if extra is None else f"after {(bench.cycles - written) * PERIOD * 1e6:.0f} us"
        report.check(f"{name}_locked", False,
                     f"not locked {HOP_LOCK_CYCLES * PERIOD * 1e6:.0f} us after the write (state {status['state']}, "
                     f"band {band}, fine {fine}, lost {status['lost']}, cal_fail {status['cal_fail']}), locked {late}")
    await check_frequency(bench, report, name, ratio)


async def check_bands(bench, report):
    """Count each stored band and its neighbours as the search does, on a copy of the plant."""
    crange = bench.values["crange"]
    for ratio in range(5, 11):
        await bench.write(TSEL, ratio)
        stored = await bench.read(TBAND)
        counts = {band: count_band(bench.plant, crange, band, ratio)
                  for band in (stored - 1, stored, stored + 1) if 0 <= band <= 31}
        best = nearest_band(counts)
        slack = abs(counts[stored] - COUNT_TARGET) - abs(counts[best] - COUNT_TARGET)
        report.check(f"band_n{ratio}", slack <= 1,
                     f"band {stored}, counts " + ", ".join(f"{band}:{count}" for band, count in counts.items()))


# Cases

async def cold_start(bench, corner):
    report = Report(f"cold_start_{corner}")
    start = bench.cycles
    if await calibrate(bench, report):
        await check_frequency(bench, report, "n10", 10)
    await check_bands(bench, report)
    for ratio in (5, 6, 7, 8, 9, 10):
        await hop(bench, report, ratio, f"n{ratio}")
    report.done(bench.cycles - start)


async def hops(bench):
    report = Report("hop")
    start = bench.cycles
    await hop(bench, report, 6, "down")
    await hop(bench, report, 10, "up")
    lost = (await bench.status())["lost"]
    report.check("no_loss", lost == 0, f"status lost bit {lost}")
    report.done(bench.cycles - start)


async def drift_step(bench):
    report = Report("drift_step")
    start = bench.cycles
    origin = bench.plant.temperature
    band = bench.values["band"]
    bench.trace = []
    for index in range(DRIFT_CYCLES):
        bench.plant.temperature = origin + DRIFT_CHANGE * (index + 1) / DRIFT_CYCLES
        await bench.step()
    trace, bench.trace = bench.trace, None
    bands = sorted({entry[2] for entry in trace})
    report.check("band_step", bench.values["band"] != band,
                 f"band {band} to {bench.values['band']} over {DRIFT_CHANGE:+g} C")
    dropped = sum(1 for _, locked, _ in trace if not locked)
    report.check("no_loss", dropped == 0,
                 f"unlocked for {dropped} cycles, bands {bands}" if dropped else f"bands {bands}")
    await check_frequency(bench, report, "drifted", bench.values["n_sel"])
    report.done(bench.cycles - start)


async def hop_after_drift(bench):
    report = Report("hop_after_drift")
    start = bench.cycles
    await hop(bench, report, 6, "down")
    await hop(bench, report, 10, "up")
    report.done(bench.cycles - start)


async def loss_of_lock(bench):
    report = Report("loss_of_lock")
    start = bench.cycles
    await bench.step(stretch=PHASE_JUMP)
    lost = await bench.wait_for("locked", RELOCK_CYCLES, level=0)
    report.check("loss_detected", lost is not None,
                 f"after {lost} cycles" if lost is not None else "still locked")
    locking = await bench.wait_for("locked", RELOCK_CYCLES)
    report.check("relocked", locking is not None,
                 f"after {locking} cycles" if locking is not None else f"not within {RELOCK_CYCLES} cycles")
    await check_frequency(bench, report, "relocked", bench.values["n_sel"])
    status = await bench.status()
    report.check("lost_flag", status["lost"] == 1, f"status lost bit {status['lost']}")
    report.check("no_cal_fail", status["cal_fail"] == 0, f"cal_fail {status['cal_fail']}")
    report.done(bench.cycles - start)


async def temperature_jump(bench, change):
    report = Report("temperature_jump")
    start = bench.cycles
    bench.plant.temperature += change
    lost = await bench.wait_for("locked", RELOCK_CYCLES, level=0)
    report.check("loss_detected", lost is not None,
                 f"after {lost} cycles" if lost is not None else f"still locked after {change:+g} C")
    locking = await bench.wait_for("locked", LOCK_CYCLES, unless="cal_fail")
    status = await bench.status()
    report.check("relocked", locking is not None,
                 f"after {(bench.cycles - start) * PERIOD * 1e6:.0f} us" if locking is not None else
                 f"not locked {(bench.cycles - start) * PERIOD * 1e6:.0f} us after the jump (state {status['state']}, "
                 f"band {bench.values['band']}, fine {bench.values['fine']}, lost {status['lost']})")
    report.check("no_cal_fail", status["cal_fail"] == 0, f"cal_fail {status['cal_fail']}")
    await check_frequency(bench, report, "relocked", bench.values["n_sel"])
    report.done(bench.cycles - start)


def residual_params(params, ratio=10):
    """Move two bands so that the search keeps one half a band step plus one count below target."""
    scale = params.range_scale[picked_range(params)]
    bands = [frequency * scale for frequency in params.band_frequencies]
    kept = min(range(1, 31), key=lambda band: abs(bands[band] - target_frequency(ratio)))
    half = 0.5 * (bands[kept - 1] / bands[kept] - 1.0)
    bands[kept] = target_frequency(ratio) / (1.0 + half + 1.0 / COUNT_TARGET)
    bands[kept - 1] = target_frequency(ratio) * (1.0 + half + 3.0 / COUNT_TARGET)
    if not all(high > low for high, low in zip(bands, bands[1:])):
        raise ValueError("the moved bands no longer fall with the band code")
    changed = dataclasses.replace(params, band_frequencies=[frequency / scale for frequency in bands])
    return changed.check(), kept, half + 1.0 / COUNT_TARGET


def unreachable_params(params, ratio=10, margin=0.01):
    """Squeeze the fast bands so that the fine word's top cannot reach N times the reference."""
    scale = params.range_scale[picked_range(params)]
    reach = scale * (1.0 + params.settle_shift) * (1.0 + params.lsb_share_low * 255)
    top = target_frequency(ratio) * (1.0 - margin) / reach
    middle = params.band_frequencies[RANGE_BAND]
    fastest = params.band_frequencies[0]
    if not middle < top < fastest:
        raise ValueError("the band table cannot be squeezed below the target")
    power = math.log(top / middle) / math.log(fastest / middle)
    bands = [middle * (frequency / middle) ** power if band < RANGE_BAND else frequency
             for band, frequency in enumerate(params.band_frequencies)]
    return dataclasses.replace(params, band_frequencies=bands).check()


# Icarus processes, one calibration each

@cocotb.test()
async def typical(dut):
    bench = Bench(dut, timedomain.Plant(load_params("typical")))
    await cold_start(bench, "typical")
    await hops(bench)
    await loss_of_lock(bench)
    await drift_step(bench)
    await hop_after_drift(bench)


@cocotb.test()
async def slow(dut):
    await cold_start(Bench(dut, timedomain.Plant(load_params("slow"))), "slow")


@cocotb.test()
async def fast(dut):
    bench = Bench(dut, timedomain.Plant(load_params("fast")))
    await cold_start(bench, "fast")
    await temperature_jump(bench, TEMPERATURE_JUMP)


@cocotb.test()
async def band_residual(dut):
    report = Report("band_residual")
    params, kept, residual = residual_params(load_params("typical"))
    bench = Bench(dut, timedomain.Plant(params))
    print(f"band_residual: band {kept} moved to {residual * 100:.2f}% below 1.0 GHz", flush=True)
    if await calibrate(bench, report):
        await check_frequency(bench, report, "n10", 10)
    await bench.write(TSEL, 10)
    stored = await bench.read(TBAND)
    report.check("band_kept", stored == kept, f"stored band {stored}")
    report.done(bench.cycles)


@cocotb.test()
async def cal_fail(dut):
    report = Report("cal_fail")
    bench = Bench(dut, timedomain.Plant(unreachable_params(load_params("typical"))))
    await bench.reset()
    await bench.write(CTRL, AUTO)
    taken = await bench.wait_for("cal_fail", CALIBRATION_CYCLES)
    report.check("cal_fail_raised", taken is not None,
                 f"after {taken * PERIOD * 1e6:.1f} us" if taken is not None else
                 f"not within {CALIBRATION_CYCLES} cycles")
    await bench.wait_for("cal_done", CALIBRATION_CYCLES)
    status = await bench.status()
    failed = [ratio for ratio in range(5, 11) if status["fail_mask"] >> (ratio - 5) & 1]
    report.check("failed_n", failed == [10], f"failed N {failed}")
    report.done(bench.cycles)


# Register access

PLAIN = (
    # address, name, mask, lowest, highest
    (CTRL, "CTRL", 0x11F, None, None),
    (NDIV, "NDIV", 0xF, 5, 10),
    (RANGE, "RANGE", 0x3, None, None),
    (BAND, "BAND", 0x1F, None, None),
    (TSEL, "TSEL", 0xF, 5, 10),
    (KP, "KP", 0xFFF, None, None),
    (SAT, "SAT", 0x3F, None, 56),
)
TABLE = ((TBAND, "TBAND", 0x1F), (TINTEG, "TINTEG", 0x3FF), (TGAIN, "TGAIN", 0xFF))
PATTERNS = (0xA5A5, 0x5A5A, 0xFFFF, 0x0000)


def expected_read(value, mask, lowest, highest):
    if lowest is not None:
        return min(max(value, lowest), highest)
    value &= mask
    return value if highest is None else min(value, highest)


def table_value(ratio, address, mask):
    return (0x5A5A + 37 * ratio + 11 * address) & mask


@cocotb.test()
async def registers(dut):
    report = Report("registers")
    bench = Bench(dut, timedomain.Plant(load_params("typical")))
    await bench.reset()

    # Write and read back each plain register with four patterns
    for address, name, mask, lowest, highest in PLAIN:
        for pattern in PATTERNS:
            await bench.write(address, pattern)
            read = await bench.read(address) & (0xFFFF if address != CTRL else mask)
            wanted = expected_read(pattern, mask, lowest, highest)
            report.check(f"{name}_{pattern:04x}", read == wanted, f"read 0x{read:04x}, expected 0x{wanted:04x}")
    await bench.write(CTRL, 0)

    # Fill the table of every N and the step of every band, then read it all back
    for ratio in range(5, 11):
        await bench.write(TSEL, ratio)
        for address, name, mask in TABLE:
            await bench.write(address, table_value(ratio, address, mask))
    for band in range(STEPS):
        await bench.write(TSTEP, band)
        await bench.write(TSTEP, STEP_WRITE | table_value(band, TSTEP, 0x1FF))
    for ratio in range(5, 11):
        await bench.write(TSEL, ratio)
        for address, name, mask in TABLE:
            read = await bench.read(address)
            wanted = table_value(ratio, address, mask)
            report.check(f"{name}_n{ratio}", read == wanted, f"read 0x{read:04x}, expected 0x{wanted:04x}")
    for band in range(STEPS):
        await bench.write(TSTEP, band)
        read = await bench.read(TSTEP)
        wanted = table_value(band, TSTEP, 0x1FF)
        report.check(f"TSTEP_b{band}", read == wanted, f"read 0x{read:04x}, expected 0x{wanted:04x}")

    # Settle wait behind the view register
    await bench.write(VIEW, VIEW_WAIT)
    for value in (0x2A5A, 0x0400):
        await bench.write(VIEW, VIEW_WRITE | value)
        read = await bench.read(VIEW)
        report.check(f"WAIT_{value:04x}", read == value, f"read 0x{read:04x}")

    # Preset loads the band and gain stored for the live N
    await bench.write(NDIV, 7)
    await bench.write(TSEL, 7)
    await bench.write(TBAND, 9)
    await bench.write(TGAIN, 77)
    await bench.write(PRESET, 1)
    band, gain = await bench.read(BAND), await bench.read(PRESET)
    report.check("PRESET", (band, gain) == (9, 77), f"band {band}, gain {gain}")
    report.done(bench.cycles)
