"""DCO phase noise and loop jitter"""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import blocks, control, loopgain, measure

# Charge kicks into ring1, one every KICK_SPACING periods
KICKS = 20
DOUBLE_KICKS = 4
KICK_CHARGE = 1e-15
KICK_EDGE = 5e-12
KICK_SPACING = 4
KICK_START = 8e-9
# the longest time step, as a share of the period; the kicks' own corners are breakpoints
ISF_STEPS = 100
HARMONICS = 6

# Steady currents into the rails and inner nodes, against a run without one
INJECTION = 1e-6
INJECTION_NODES = ["psum", "nring", "vp1", "vn1", "ring1"]
GATE_SHIFT = 1e-3
GATES = ["gp1", "gn1"]
INJECTION_STOP = 44e-9
INJECTION_WINDOW = (24e-9, 43e-9)
INJECTION_WORKERS = 4
# a third of the runs' cost at 5 ps, and within 1% of it on psum at typical
INJECTION_MAX_STEP = "20p"

# Bias points and noise sweeps
BIAS_POINTS = 16
NOISE_POINTS_PER_DECADE = 5
NOISE_START = 1e3
NOISE_STOP = 1e9
FIT_BAND = (1e4, 1e8)
NODE_FREQUENCY = 1e9
CHAINS = [f"{side}{k}" for k in (1, 2, 3) for side in ("up", "dn")]
STARVED = [f"{side}{k}" for k in (1, 2, 3) for side in ("vp", "vn")]
COMMON = ["psum", "nring"]
HELD = CHAINS + STARVED + COMMON

# Loop noise
JITTER_BAND = (1e4, 5e7)
REFERENCE_FLOOR_DBC = -150.0
REFERENCE_FREQUENCY = 100e6
SATURATION = 32
KSHIFT = loopgain.KI_SHIFT
CYCLES = 2**18
SETTLE_CYCLES = 2**12
SEED = 1
SEGMENT = 2**15


def join_continuations(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def probe_subckt(netlist, split):
    """The DCO subcircuit as shevrin_dco_probe, with ring nodes, inner nodes and bias rails brought out.

    The gates of stage one's core devices get their own pins (gp1, gn1). With split, every
    stage's gates do, and its two drains move to pins up<k> and dn<k>, so that a bench can
    hold every node and read each half's current."""
    lines = join_continuations(netlist)
    starts = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s+shevrin_dco\s", line, re.I)]
    if len(starts) != 1:
        raise ValueError("the netlist holds no single shevrin_dco subcircuit")
    start = starts[0]
    end = next((i for i in range(start + 1, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError("the shevrin_dco subcircuit has no .ends")
    body = lines[start + 1:end]
    pins = lines[start].split()[2:]
    extra = ["ring1", "ring2", "ring3"] + COMMON + STARVED
    words = set(" ".join(body).split())
    missing = [node for node in extra if node not in words]
    if missing:
        raise ValueError(f"the DCO subcircuit has no node {missing[0]}")
    for k in (1, 2, 3) if split else (1,):
        before = f"ring{(k - 2) % 3 + 1}"
        for side, name in (("up", f"Xp_core{k}"), ("dn", f"Xn_core{k}")):
            found = [i for i, line in enumerate(body) if line.split()[:1] == [name]]
            if len(found) != 1:
                raise ValueError(f"the DCO subcircuit has no single {name}")
            fields = body[found[0]].split()
            if fields[1:3] != [f"ring{k}", before]:
                raise ValueError(f"{name} does not drive ring{k} from {before}")
            fields[1:3] = [f"{side}{k}" if split else fields[1], f"g{side[0]}{k}".replace("gu", "gp").replace("gd", "gn")]
            body[found[0]] = " ".join(fields)
    extra += [f"g{side}{k}" for k in ((1, 2, 3) if split else (1,)) for side in ("p", "n")]
    if split:
        extra += CHAINS
    return extra, "\n".join([".subckt shevrin_dco_probe " + " ".join(pins + extra), *body,
                             ".ends shevrin_dco_probe"])


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise ValueError(f"the DCO fixture does not hold exactly one {old!r}")
    return text.replace(old, new)


def probe_fixture(presets, split, settle):
    """The model's DCO fixture at the preset words, with the probe in place of the DCO."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise RuntimeError("SIGNOFF_NETLIST is not set to a file: run this under signoff")
    extra, subckt = probe_subckt(Path(netlist).read_text(), split)
    text = blocks.dco_fixture()
    vdd = blocks.supply()
    levels = blocks.word_levels(presets["range"], presets["band"], presets["fine_fit"])
    for pin, level in levels.items():
        text = replace_once(text, f"V{pin} {pin}_in 0 0\n", f"V{pin} {pin}_in 0 {vdd * level}\n")
    if not settle:
        text = replace_once(text, "Vsettle settle_in 0 {vdd}", "Vsettle settle_in 0 0")
    original = " clk shevrin_dco"
    text = replace_once(text, original, " clk " + " ".join(extra) + " shevrin_dco_probe")
    if not split:
        text += "\n" + "\n".join(f"V{gate} {gate} ring3 dc 0" for gate in GATES)
    return text + "\n" + subckt


def kick_times(period):
    """Centres and charges of the kicks, phases spread over the cycle.

    Each kick of twice the charge follows a single kick at the same phase, so that the pair
    sees nearly the same point of the cycle however far the run's period is from the estimate."""
    doubled = set(np.linspace(1, KICKS - 2, DOUBLE_KICKS).astype(int).tolist())
    phases, charges = [], []
    for index in range(KICKS):
        phase = (index + 0.5) / KICKS
        phases.append(phase)
        charges.append(KICK_CHARGE)
        if index in doubled:
            phases.append(phase)
            charges.append(2 * KICK_CHARGE)
    phases = np.array(phases)
    times = KICK_START + (np.arange(phases.size) * KICK_SPACING + phases) * period
    return times, np.array(charges)


def linearity(steps, charges):
    """Relative change of the phase step per charge from each single kick to the doubled one after it,
    weighted by the size of the step."""
    doubled = np.nonzero(np.isclose(charges, 2 * KICK_CHARGE, rtol=1e-6, atol=0))[0]
    if doubled.size == 0 or doubled[0] == 0 or not np.allclose(charges[doubled - 1], KICK_CHARGE, rtol=1e-6, atol=0):
        raise ValueError("every doubled kick must follow a single one")
    single, double = steps[doubled - 1], steps[doubled] / 2
    return float(np.sum(np.abs(double - single)) / np.sum(np.abs(single)))


def kick_source(times, charges):
    """A PWL current into ring1, one trapezoid of the given charge at each time."""
    points = ["0 0"]
    for time, charge in zip(times, charges):
        current = charge / (2 * KICK_EDGE)
        start = time - 1.5 * KICK_EDGE
        for offset, level in ((0, 0), (1, current), (2, current), (3, 0)):
            points.append(f"{(start + offset * KICK_EDGE) * 1e9:.6f}n {level:.6e}")
    return "Ikick 0 ring1 pwl(" + " ".join(points) + ")"


def isf_deck(presets, period, kicked):
    times, charges = kick_times(period)
    stop = times[-1] + (KICK_SPACING + 1) * period
    name = "kicked" if kicked else "free"
    lines = [f"DCO {name} run for the impulse sensitivity", probe_fixture(presets, split=False, settle=True)]
    if kicked:
        lines.append(kick_source(times, charges))
    lines += [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale",
              f"tran 1p {stop * 1e9:.4f}n 0 {period / ISF_STEPS * 1e12:.3f}p",
              f"wrdata {name}.txt {NODE_VECTORS}", "quit", ".endc", ".end", ""]
    return "\n".join(lines), times, charges


NODE_VECTORS = " ".join(f"v({node})" for node in ["ring1", "ring2", "ring3"] + COMMON + STARVED)


def injection_deck(presets, node=None):
    """The ring with a steady current into one node, a steady shift of one core gate, or neither.

    Every injection is read against the run with neither, which takes the same time steps, so
    the steps' own small error in frequency cancels."""
    fixture = probe_fixture(presets, split=False, settle=True)
    if node is None:
        name, title = "inject_none", "DCO without an injection"
    elif node in GATES:
        fixture = replace_once(fixture, f"V{node} {node} ring3 dc 0", f"V{node} {node} ring3 dc {GATE_SHIFT:g}")
        name, title = f"inject_{node}", f"DCO with {node} shifted by {GATE_SHIFT * 1e3:g} mV"
    else:
        fixture += f"\nIinject 0 {node} dc {INJECTION:g}"
        name, title = f"inject_{node}", f"DCO with {INJECTION * 1e6:g} uA into {node}"
    return "\n".join([title, fixture, ".options method=trap", ".control",
                      "set num_threads=1", "set wr_singlescale",
                      f"tran 1p {INJECTION_STOP * 1e9:g}n 0 {INJECTION_MAX_STEP}",
                      f"wrdata {name}.txt v(ring1)", "quit", ".endc", ".end", ""])


def injection_gain(t_free, v_free, t_injected, v_injected, level, size=INJECTION):
    """Fractional frequency change per unit of the injection, over the same window of both runs."""
    window = []
    for t, v in ((t_free, v_free), (t_injected, v_injected)):
        edges = measure.crossings(t, v, level, "rise")
        edges = edges[(edges >= INJECTION_WINDOW[0]) & (edges <= INJECTION_WINDOW[1])]
        window.append(measure.frequency(edges))
    return (window[1] / window[0] - 1) / size


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Least-squares Fourier series of a periodic function of phase (cycles)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.size < 2 * harmonics + 1:
        raise ValueError(f"{phases.size} points cannot fix {harmonics} harmonics")
    basis = fourier_basis(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return coefficients


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for h in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * h * phases), np.sin(2 * np.pi * h * phases)]
    return np.stack(columns, axis=1)


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(np.atleast_1d(phases), harmonics) @ coefficients


def phase_shifts(t_free, v_free, t_kicked, v_kicked, level, times):
    """Phase of each kick in the cycle, and the phase step it caused (radians, positive early).

    The shift of each kick is read on the rising edges of the kicked node against the free
    run, between the last edge at least half a period before it and the same edge of the next kick."""
    free = measure.crossings(t_free, v_free, level, "rise")
    kicked = measure.crossings(t_kicked, v_kicked, level, "rise")
    if free.size < 4 or abs(free.size - kicked.size) > 1:
        raise ValueError(f"the free and kicked runs have {free.size} and {kicked.size} rising edges")
    count = min(free.size, kicked.size)
    free, kicked = free[:count], kicked[:count]
    period = float(np.median(np.diff(free)))
    shift = kicked - free
    if np.max(np.abs(shift)) > period / 4:
        raise ValueError("the kicked run slipped by more than a quarter period")
    times = np.asarray(times, dtype=float)
    bounds = np.append(times, times[-1] + KICK_SPACING * period)
    marks = np.searchsorted(free, bounds - 0.5 * period) - 1
    if marks[0] < 0 or marks[-1] >= count or np.any(np.diff(marks) < 2):
        raise ValueError("the edges do not bracket every kick")
    steps = -2 * np.pi * np.diff(shift[marks]) / period
    before = np.searchsorted(free, times) - 1
    phases = (times - free[before]) / period
    return phases, steps, period


def delays(t, columns, level, period):
    """Delay of ring2 and ring3 behind ring1, in cycles."""
    reference = measure.crossings(t, columns[:, 0], level, "rise")
    result = [0.0]
    for k in (1, 2):
        edges = measure.crossings(t, columns[:, k], level, "rise")
        edges = edges[edges > reference[0]]
        index = np.searchsorted(reference, edges) - 1
        result.append(float(np.median((edges - reference[index]) / period)) % 1.0)
    return np.array(result)


def bias_points(t, columns, level, period):
    """Node values at BIAS_POINTS instants of the last whole period, from a ring1 rising edge."""
    edges = measure.crossings(t, columns[:, 0], level, "rise")
    edges = edges[edges + period < t[-1]]
    if edges.size == 0:
        raise ValueError("the free run holds no whole period")
    instants = edges[-1] + np.arange(BIAS_POINTS) * period / BIAS_POINTS
    return np.stack([np.interp(instants, t, columns[:, k]) for k in range(columns.shape[1])], axis=1)


def noise_deck(presets, points, indices):
    """Held-ring deck: node capacitance and the noise of every held node at some bias points."""
    lines = [f"DCO noise at bias points {indices[0]} to {indices[-1]}",
             probe_fixture(presets, split=True, settle=False)]
    gates = [f"vg{side}{k}" for k in (1, 2, 3) for side in ("p", "n")]
    sources = gates + [f"vout{k}" for k in (1, 2, 3)] + [f"v{node}" for node in HELD]
    for k in (1, 2, 3):
        lines += [f"Vgp{k} gp{k} 0 dc 0 ac 0", f"Vgn{k} gn{k} 0 dc 0 ac 0", f"Vout{k} ring{k} 0 0"]
    for node in HELD:
        lines += [f"V{node} {node} 0 0", f"Hm_{node} m_{node} 0 v{node} 1"]

    # a noise analysis needs an input source with an AC value, so give it one that drives nothing
    lines += ["Vnoise_in noise_in 0 dc 0 ac 1", "Rnoise_in noise_in 0 1k"]
    control = [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale"]
    for j in indices:
        ring = points[j, :3]
        values = {f"vg{side}{k}": ring[(k - 2) % 3] for k in (1, 2, 3) for side in ("p", "n")}
        for k in (1, 2, 3):
            values.update({f"vup{k}": ring[k - 1], f"vdn{k}": ring[k - 1], f"vout{k}": ring[k - 1]})
        values.update({f"v{node}": points[j, 3 + i] for i, node in enumerate(COMMON + STARVED)})
        if set(values) != set(sources):
            raise AssertionError("a held node has no value")
        control += [f"alter {name} dc = {value:.6f}" for name, value in values.items()]

        # node capacitance of ring1
        node = ["vout1", "vup1", "vdn1"]
        control += [f"alter {name} acmag = 1" for name in node]
        control += [f"ac lin 1 {NODE_FREQUENCY:g} {NODE_FREQUENCY:g}",
                    f"wrdata node_{j}.txt i(vout1) i(vup1) i(vdn1)", "destroy all"]
        control += [f"alter {name} acmag = 0" for name in node]

        # output current noise of each held node, and of each half stage referred to its gate
        for name in HELD:
            source = f"vg{'p' if name.startswith('up') else 'n'}{name[-1]}" if name in CHAINS else "vnoise_in"
            control += [f"noise v(m_{name}) {source} dec {NOISE_POINTS_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                        "setplot noise1", f"wrdata noise_{name}_{j}.txt onoise_spectrum inoise_spectrum",
                        "destroy all"]
    control += ["quit", ".endc", ".end", ""]
    return "\n".join(lines + control)


def read_complex(path, width):
    _, columns = measure.read_wrdata(path)
    if columns.shape != (1, 2 * width):
        raise ValueError(f"{path}: expected one point of {width} complex values")
    return columns[0, 0::2] + 1j * columns[0, 1::2]


def read_spectrum(path, width=2):
    """Frequencies and the squared output (and input-referred) noise of one noise run."""
    frequency, columns = measure.read_wrdata(path)
    if columns.shape[1] != width or frequency.size < 10:
        raise ValueError(f"{path}: not a noise spectrum")
    density = columns**2
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError(f"{path}: a noise density that is not a positive number")
    return frequency, density


def flicker_fit(frequency, density, band=FIT_BAND):
    """A/f + B fitted to a density over the band, with equal weight on each point's relative error."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 4:
        raise ValueError("too few noise points inside the fit band")
    f, s = frequency[inside], density[inside]
    matrix = np.stack([1 / (f * s), 1 / s], axis=1)
    (a, b), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    error = float(np.max(np.abs((a / f + b) / s - 1)))
    return max(a, 0.0), max(b, 0.0), error


def read_noise_runs(folder, count=BIAS_POINTS):
    """Spectra and ring1 admittance of every bias point."""
    folder = Path(folder)
    spectra = {}
    for name in HELD:
        rows = [read_spectrum(folder / f"noise_{name}_{j}.txt") for j in range(count)]
        frequency = rows[0][0]
        if any(not np.allclose(row[0], frequency) for row in rows):
            raise ValueError(f"the {name} spectra use different frequencies")
        spectra[name] = np.stack([row[1][:, 0] for row in rows])
        if name in CHAINS:
            spectra[name + "_gate"] = np.stack([row[1][:, 1] for row in rows])
    admittance = np.array([read_complex(folder / f"node_{j}.txt", 3).sum() for j in range(count)])
    return frequency, spectra, admittance


def oscillator_noise(sensitivity, delay, frequency, spectra, gains, f0):
    """Phase-rate densities (rad^2/s^2/Hz) of the free-running DCO, by source.

    The core inverters' white noise is weighted by the impulse sensitivity at each bias point:
    sensitivity is the Fourier fit of ring1's phase step per charge (rad/C) against phase,
    delay the lag of each ring node behind ring1 in cycles. Slow noise is settled by the charge
    that the starving devices deliver each cycle, which a quasi-static weighting of the core
    devices' current misses. So the core devices' flicker noise is referred to their gates and
    acts through the measured frequency change per volt of a gate shift, and the starving
    devices and shared rails act through the frequency change per ampere into their nodes (gains)."""
    count = next(iter(spectra.values())).shape[0]
    phases = np.arange(count) / count
    weights = {}
    for k in (1, 2, 3):
        value = fourier_value(sensitivity, phases - delay[k - 1])
        weights[f"up{k}"] = weights[f"dn{k}"] = value

    # core devices: white noise by the mean of s^2 S, flicker referred to the gate with gm^2 weights
    scale = (2 * np.pi * f0) ** 2
    white = 0.0
    flicker = 0.0
    fits = {}
    inside = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    for chain in CHAINS:
        fitted = [flicker_fit(frequency, spectra[chain][j]) for j in range(count)]
        a = np.array([row[0] for row in fitted])
        b = np.array([row[1] for row in fitted])
        white += float(np.mean(weights[chain] ** 2 * b))
        model = np.mean(a[:, None] / frequency + b[:, None], axis=0)
        error = float(np.max(np.abs(model[inside] / np.mean(spectra[chain], axis=0)[inside] - 1)))
        transconductance = np.sum(spectra[chain] / spectra[chain + "_gate"], axis=0)
        gate, _, _ = flicker_fit(frequency, np.sum(spectra[chain], axis=0) / transconductance)
        flicker += scale * gains["gp1" if chain.startswith("up") else "gn1"] ** 2 * gate
        fits[chain] = (float(np.mean(a)), float(np.mean(b)), gate, error)
    core = white + flicker / frequency

    # starving devices: the inner node's hold current less the core device's share
    starved = np.zeros_like(frequency)
    for k in (1, 2, 3):
        for inner, chain in ((f"vp{k}", f"up{k}"), (f"vn{k}", f"dn{k}")):
            own = np.clip(spectra[inner] - spectra[chain], 0, None)
            starved += scale * gains[inner[:2] + "1"] ** 2 * np.mean(own, axis=0)
    rails = {rail: scale * gains[rail] ** 2 * np.mean(spectra[rail], axis=0) for rail in COMMON}
    return {"white": white, "flicker": flicker, "core": core, "starved": starved, **rails,
            "total": core + starved + rails["psum"] + rails["nring"], "fits": fits}


def single_sideband(phase_rate, frequency):
    """L(f) in dBc/Hz from a one-sided phase-rate density."""
    return 10 * np.log10(phase_rate / (2 * np.pi * frequency) ** 2 / 2)


def flicker_corner(frequency, density, band=FIT_BAND):
    """Highest offset at which a phase-rate density is twice its white floor, or None above the band.

    The floor is B of an A/f + B fit. The bias rails' noise falls faster than 1/f above their
    filter, so the crossing is read on the density itself rather than taken as A/B."""
    _, floor, _ = flicker_fit(frequency, density, band)
    if floor <= 0:
        raise ValueError("the phase-rate density has no white part")
    # read the crossing inside the fit band, since the held ring's density rises again above it
    inside = np.nonzero(frequency <= band[1])[0]
    above = np.nonzero(density[inside] >= 2 * floor)[0]
    if above.size == 0:
        return float(frequency[0])
    last = above[-1]
    if last + 1 >= inside.size:
        return None
    ratio = np.log(density[last:last + 2] / (2 * floor))
    position = ratio[0] / (ratio[0] - ratio[1])
    return float(np.exp(np.log(frequency[last]) + position * np.log(frequency[last + 1] / frequency[last])))


def integrate(frequency, density, band=JITTER_BAND):
    """Integral of a density over the band, trapezoids on a log grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if np.any(np.diff(frequency) <= 0) or frequency[0] > band[0] * (1 + 1e-9) or \
            frequency[-1] < band[1] * (1 - 1e-9):
        raise ValueError("the density does not cover the band in rising frequency")
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))
    return float(np.trapezoid(values, grid))


def loop_transfers(frequency, a):
    """Closed-loop transfers seen at the output: the DCO's high-pass and the TDC's low-pass."""
    loop = loopgain.open_loop(frequency, a)
    return np.abs(1 / (1 + loop)) ** 2, np.abs(loop / (1 + loop)) ** 2


def loop_noise(frequency, phase_rate, f0, step, lsb_share, a, period=loopgain.REFERENCE_PERIOD):
    """Output timing-jitter densities (s^2/Hz) by source, at the loop gain a."""
    high, low = loop_transfers(frequency, a)
    omega = 2 * np.pi * frequency
    dco = phase_rate / (2 * np.pi * f0) ** 2 / omega**2
    tdc = np.full_like(frequency, step**2 / 12 * 2 * period)
    dac = np.full_like(frequency, lsb_share**2 / 12 * 2 * period) / omega**2
    reference = np.full_like(frequency, 2 * 10 ** (REFERENCE_FLOOR_DBC / 10)) / (2 * np.pi / period) ** 2
    return {"dco": dco * high, "tdc": tdc * low, "dac": dac * high, "reference": reference * low}


def phase_domain(frequency, phase_rate, f0, step, lsb_share, a):
    """Jitter (s) by source and in total, 10 kHz to 50 MHz."""
    grid = np.logspace(np.log10(JITTER_BAND[0]), np.log10(JITTER_BAND[1]), 400)
    density = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(phase_rate)))
    parts = loop_noise(grid, density, f0, step, lsb_share, a)
    jitter = {name: np.sqrt(integrate(grid, value)) for name, value in parts.items()}
    jitter["total"] = float(np.sqrt(sum(value**2 for value in jitter.values())))
    return jitter, grid, parts


def frequency_noise(white, flicker, cycles, rng, period=loopgain.REFERENCE_PERIOD):
    """Fractional frequency averaged over each cycle, white (h0) and 1/f (h-1/f) parts, one-sided."""
    if cycles < 2 or cycles % 2:
        raise ValueError("the cycle count must be even")
    sequence = rng.standard_normal(cycles) * np.sqrt(white / (2 * period))
    spectrum = np.fft.rfft(rng.standard_normal(cycles))
    bins = np.fft.rfftfreq(cycles, period)
    shape = np.zeros_like(bins)
    shape[1:] = np.sqrt(flicker / bins[1:] / (2 * period))
    return sequence + np.fft.irfft(spectrum * shape, cycles)


def tdc_word(offset, thresholds):
    """TDC flop outputs for a divided-edge offset (div less ref, s), even taps inverted."""
    passed = int(np.count_nonzero(offset < thresholds))
    return ((1 << passed) - 1) ^ control.INVERTED_TAPS


def cycle_run(thresholds, lsb_share, fine, gain, noise, reference, kp=loopgain.KP_WORD, kshift=KSHIFT,
              period=loopgain.REFERENCE_PERIOD):
    """Divided-edge offsets of the locked loop, one a reference cycle.

    The filter is the logic's own, updated at each falling edge on the word the TDC took at the
    rising edge before, so a word acts from 1.5 cycles after its sample. The fine word is whole,
    and fine is the fractional word the DCO needs for the target. noise is the DCO's fractional
    frequency in each cycle and reference the reference edge's own offset."""
    thresholds = np.sort(np.asarray(thresholds, dtype=float))[::-1]
    loop = control.LoopFilter()
    loop.integ = int(round(fine * 1024))
    loop.fine = int(round(fine))
    offset = float(thresholds[6])
    words = [loop.fine, loop.fine]
    offsets = np.empty(noise.size)
    for k in range(noise.size):
        offsets[k] = offset
        code, linear_code = control.decode(tdc_word(offset - reference[k], thresholds), SATURATION)
        _, word = loop.update(code, linear_code, gain, kp, kshift)

        # half a cycle on each of the two words that act in this interval
        error = 0.5 * (words[0] + words[1]) - fine
        offset -= period * (lsb_share * error + noise[k])
        words = [words[1], word]
    return offsets


def spectrum_jitter(samples, period=loopgain.REFERENCE_PERIOD, band=JITTER_BAND, segment=SEGMENT):
    """RMS of a sampled timing error over the band, from its Welch spectrum."""
    from scipy import signal

    samples = np.asarray(samples, dtype=float)
    if samples.size < 2 * segment:
        raise ValueError(f"{samples.size} samples are too few for segments of {segment}")
    frequency, density = signal.welch(samples, fs=1 / period, window="hann", nperseg=segment, detrend="linear")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return float(np.sqrt(np.trapezoid(density[inside], frequency[inside])))


def time_domain(thresholds, lsb_share, fine, gain, white, flicker, cycles=CYCLES, seed=SEED,
                period=loopgain.REFERENCE_PERIOD):
    """Jitter (s) of the cycle model with the TDC's own thresholds and seeded DCO and reference noise."""
    rng = np.random.default_rng(seed)
    noise = frequency_noise(white, flicker, cycles + SETTLE_CYCLES, rng, period)
    sigma = np.sqrt(2 * 10 ** (REFERENCE_FLOOR_DBC / 10) / (2 * period)) * period / (2 * np.pi)
    reference = rng.standard_normal(noise.size) * sigma
    offsets = cycle_run(thresholds, lsb_share, fine, gain, noise, reference, period=period)
    return spectrum_jitter(offsets[SETTLE_CYCLES:], period), offsets


def tdc_thresholds(folder):
    """The twelve thresholds of the corner's TDC passes, as blocks.tdc_passes wrote them."""
    return blocks.pass_thresholds(folder)


def isf(folder, runs):
    """Kicked and free runs side by side, and the sensitivity of ring1 to charge."""
    period = 1.0 / runs["f_fit"]
    decks = {kicked: isf_deck(runs, period, kicked) for kicked in (False, True)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(blocks.run_ngspice, decks[kicked][0], folder, "kicked" if kicked else "free")
                for kicked in (False, True)]
        used = sum(job.result()[1] for job in jobs)
    level = blocks.supply() / 2
    t_free, free = measure.read_wrdata(Path(folder) / "free.txt")
    t_kicked, kicked = measure.read_wrdata(Path(folder) / "kicked.txt")
    if free.shape[1] != len(NODE_VECTORS.split()):
        raise ValueError("the free run does not hold every node")
    _, times, charges = decks[True]
    phases, steps, period = phase_shifts(t_free, free[:, 0], t_kicked, kicked[:, 0], level, times)
    per_charge = steps / charges
    single = np.isclose(charges, KICK_CHARGE, rtol=1e-6, atol=0)
    fit = fourier_fit(phases[single], per_charge[single])
    grid = np.linspace(0, 1, 512, endpoint=False)
    rms = float(np.sqrt(np.mean(fourier_value(fit, grid) ** 2)))
    residual = float(np.sqrt(np.mean((per_charge[single] - fourier_value(fit, phases[single])) ** 2)) / rms)
    return {"fit": fit, "phases": phases, "per_charge": per_charge, "single": single, "period": period,
            "rms": rms, "dc": float(fit[0]), "linearity": linearity(steps, charges), "residual": residual,
            "delay": delays(t_free, free[:, :3], level, period),
            "points": bias_points(t_free, free, level, period), "free": (t_free, free[:, 0]),
            "swing": float(np.ptp(free[t_free > t_free[-1] - period, 0])), "cpu": used}


def injections(folder, runs):
    """Fractional frequency change per ampere into each injection node, INJECTION_WORKERS runs at a time."""
    level = blocks.supply() / 2
    nodes = [None] + INJECTION_NODES + GATES
    with ThreadPoolExecutor(max_workers=INJECTION_WORKERS) as pool:
        jobs = {node: pool.submit(blocks.run_ngspice, injection_deck(runs, node), folder,
                                  f"inject_{node or 'none'}")
                for node in nodes}
        used = sum(job.result()[1] for job in jobs.values())
    t_none, none = measure.read_wrdata(Path(folder) / "inject_none.txt")
    gains = {}
    for node in nodes[1:]:
        t, columns = measure.read_wrdata(Path(folder) / f"inject_{node}.txt")
        size = GATE_SHIFT if node in GATES else INJECTION
        gains[node] = injection_gain(t_none, none[:, 0], t, columns[:, 0], level, size)
    return gains, used


def noise_runs(folder, runs, points):
    """The held-ring deck in two halves side by side."""
    halves = [list(range(0, BIAS_POINTS // 2)), list(range(BIAS_POINTS // 2, BIAS_POINTS))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(blocks.run_ngspice, noise_deck(runs, points, half), folder, f"noise{index}")
                for index, half in enumerate(halves)]
        used = sum(job.result()[1] for job in jobs)
    return read_noise_runs(folder), used


def write_table(path, frequency, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write("# frequency_hz " + " ".join(names) + "\n")
        for i, f in enumerate(frequency):
            handle.write(f"{f:.6e} " + " ".join(f"{columns[name][i]:.6e}" for name in names) + "\n")


def simulate(folder, runs):
    """The DCO's impulse sensitivity, rail sensitivities and device noise at this corner (ngspice)."""
    runs_folder = Path(folder) / "noise"

    # sensitivity and bias points
    print("noise: free and kicked DCO runs for the impulse sensitivity", flush=True)
    kicks = isf(runs_folder, runs)
    print(f"noise: {KICKS} kicks of {KICK_CHARGE * 1e15:.1f} fC, fit residual {kicks['residual'] * 100:.1f}% of rms, "
          f"doubled charge off by {kicks['linearity'] * 100:.1f}% of rms", flush=True)

    # frequency change per current into the rails and inner nodes
    print(f"noise: {len(INJECTION_NODES)} runs with {INJECTION * 1e6:g} uA into " + ", ".join(INJECTION_NODES)
          + f", and {len(GATES)} with a {GATE_SHIFT * 1e3:g} mV shift of " + ", ".join(GATES)
          + ", against one without", flush=True)
    gains, injected = injections(runs_folder, runs)
    for node, gain in gains.items():
        unit = "mv" if node in GATES else "ua"
        print(f"inject_{node}_ppm_per_{unit} = {gain * (1e3 if node in GATES else 1.0):.1f}")

    # device noise at each bias point
    print(f"noise: held ring at {BIAS_POINTS} bias points", flush=True)
    spectra, used = noise_runs(runs_folder, runs, kicks["points"])
    return {"kicks": kicks, "gains": gains, "spectra": spectra, "cpu": kicks["cpu"] + injected + used}


def jitter(folder, runs, a, simulated):
    """Phase noise of the DCO at this corner and the loop's jitter, both estimates, printed as figures.

    simulated holds the ngspice runs of simulate at the same corner."""
    folder = Path(folder)
    runs_folder = folder / "noise"
    kicks, gains = simulated["kicks"], simulated["gains"]
    frequency, spectra, admittance = simulated["spectra"]
    capacitance = -float(np.mean(admittance.imag)) / (2 * np.pi * NODE_FREQUENCY)
    charge = capacitance * kicks["swing"]
    f0 = 1.0 / kicks["period"]
    densities = oscillator_noise(kicks["fit"], kicks["delay"], frequency, spectra, gains, f0)
    pn = single_sideband(densities["total"], frequency)
    pn_1mhz = float(np.interp(6.0, np.log10(frequency), pn))
    corner = flicker_corner(frequency, densities["total"])

    # loop
    thresholds = tdc_thresholds(folder / "tdc")
    phase, grid, parts = phase_domain(frequency, densities["total"], f0, runs["step"], runs["lsb_share"], a)
    flicker, white, _ = flicker_fit(frequency, densities["total"] / (2 * np.pi * f0) ** 2, JITTER_BAND)
    print(f"noise: cycle model, {CYCLES} cycles, seed {SEED}", flush=True)
    timed, _ = time_domain(thresholds, runs["lsb_share"], runs["fine"], runs["gain"], white, flicker)

    write_table(runs_folder / "phase_noise.txt", frequency,
                {f"dco_{name}": single_sideband(densities[name], frequency)
                 for name in ("core", "starved", "psum", "nring", "total")})
    write_table(runs_folder / "loop_noise.txt", grid,
                {name: 10 * np.log10(value * (2 * np.pi * f0) ** 2 / 2) for name, value in parts.items()})

    print(f"noise_cpu_s = {simulated['cpu']:.0f}")
    print(f"isf_kicks = {int(np.count_nonzero(kicks['single']))}")
    print(f"isf_gamma_rms = {kicks['rms'] * charge:.4f}")
    print(f"isf_gamma_dc = {kicks['dc'] * charge:.4f}")
    print(f"isf_swing_charge_fc = {charge * 1e15:.2f}")
    print(f"isf_fit_residual_pct = {kicks['residual'] * 100:.2f}")
    print(f"isf_linearity_pct = {kicks['linearity'] * 100:.2f}")
    print(f"isf_ring1_ppm_per_ua = {kicks['dc'] / (2 * np.pi * f0):.1f}")
    for chain, (a_fit, b_fit, gate, error) in densities["fits"].items():
        print(f"noise_{chain}: flicker {a_fit:.3e} A^2, floor {b_fit:.3e} A^2/Hz, fit within {error * 100:.0f}%, "
              f"gate flicker {gate:.3e} V^2")
    for name in ("core", "starved", "psum", "nring"):
        print(f"dco_pn_1mhz_{name}_dbc = {np.interp(6.0, np.log10(frequency), single_sideband(densities[name], frequency)):.2f}")
    print(f"dco_pn_1mhz_dbc = {pn_1mhz:.2f}")
    if corner is None:
        print(f"noise: the phase noise stays above twice its white floor up to {FIT_BAND[1] / 1e6:g} MHz, "
              "so no flicker corner is given", flush=True)
    else:
        print(f"dco_flicker_corner_mhz = {corner / 1e6:.3f}")
    for name, value in phase.items():
        if name != "total":
            print(f"jitter_{name}_ps = {value * 1e12:.3f}")
    print(f"jitter_phase_domain_ps = {phase['total'] * 1e12:.3f}")
    print(f"jitter_time_domain_ps = {timed * 1e12:.3f}")
    print(f"jitter_ps = {max(phase['total'], timed) * 1e12:.3f}")
    return {"phase_domain": phase, "time_domain": timed, "pn_1mhz": pn_1mhz, "corner": corner}
