"""Phase noise and jitter estimate"""

import numpy as np
import pytest

from shevrin import control, loopgain, noise

PERIOD = 1e-9
T_REF = loopgain.REFERENCE_PERIOD


def waveform(times, steps, stop, resolution=2e-12):
    """A 1 GHz sine whose phase jumps by steps (rad) at times."""
    t = np.arange(0, stop, resolution)
    phase = 2 * np.pi * t / PERIOD
    for time, step in zip(times, steps):
        phase = phase + step * (t >= time)
    return t, np.sin(phase)


def known_isf(phases):
    return 3e13 * np.sin(2 * np.pi * phases) + 1e13 * np.cos(4 * np.pi * phases) + 2e12


def kicked_pair():
    times, charges = noise.kick_times(PERIOD)
    phases = (times / PERIOD) % 1.0
    steps = known_isf(phases) * charges
    stop = times[-1] + (noise.KICK_SPACING + 1) * PERIOD
    t_free, v_free = waveform([], [], stop)
    t_kicked, v_kicked = waveform(times, steps, stop)
    return t_free, v_free, t_kicked, v_kicked, times, charges, phases, steps


def test_phase_shifts_read_the_known_steps():
    print("reading phase steps of a synthetic kicked sine", flush=True)
    t_free, v_free, t_kicked, v_kicked, times, _, phases, steps = kicked_pair()
    found_phases, found_steps, period = noise.phase_shifts(t_free, v_free, t_kicked, v_kicked, 0.0, times)
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert np.allclose(found_phases, phases, atol=1e-3)
    assert np.allclose(found_steps, steps, rtol=0.01, atol=1e-4 * np.max(np.abs(steps)))


def test_phase_shifts_catch_a_doubled_or_reversed_step():
    t_free, v_free, _, _, times, charges, phases, steps = kicked_pair()
    for wrong in (2 * steps, -steps):
        t_kicked, v_kicked = waveform(times, wrong, t_free[-1])
        _, found, _ = noise.phase_shifts(t_free, v_free, t_kicked, v_kicked, 0.0, times)
        assert not np.allclose(found, steps, rtol=0.1)


def test_fourier_fit_recovers_the_sensitivity():
    print("fitting a known sensitivity", flush=True)
    phases = (np.arange(noise.KICKS) + 0.5) / noise.KICKS
    fit = noise.fourier_fit(phases, known_isf(phases))
    grid = np.linspace(0, 1, 97)
    assert np.allclose(noise.fourier_value(fit, grid), known_isf(grid), rtol=1e-6, atol=1e3)
    assert fit[0] == pytest.approx(2e12, rel=1e-6)


def test_kick_source_carries_the_charge():
    times, charges = noise.kick_times(PERIOD)
    line = noise.kick_source(times[:2], charges[:2])
    values = [float(field.rstrip("n")) for field in line[line.index("(") + 1:-1].split()]
    t = np.array(values[0::2]) * 1e-9
    i = np.array(values[1::2])
    assert np.trapezoid(i, t) == pytest.approx(charges[0] + charges[1], rel=1e-3)


def test_spectrum_jitter_of_a_known_modulation():
    print("integrating a 1 MHz sinusoidal phase modulation", flush=True)
    k = np.arange(2**17)
    amplitude = 10e-12
    samples = amplitude * np.sin(2 * np.pi * 1e6 * k * T_REF)
    assert noise.spectrum_jitter(samples) == pytest.approx(amplitude / np.sqrt(2), rel=0.03)

    # a tone below the band is left out
    slow = samples + 50e-12 * np.sin(2 * np.pi * 1.5e3 * k * T_REF)
    assert noise.spectrum_jitter(slow) == pytest.approx(amplitude / np.sqrt(2), rel=0.05)


def test_integrate_a_flat_density():
    frequency = np.logspace(3, 9, 31)
    density = np.full_like(frequency, 4e-30)
    expected = 4e-30 * (noise.JITTER_BAND[1] - noise.JITTER_BAND[0])
    assert noise.integrate(frequency, density) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(ValueError):
        noise.integrate(frequency[frequency < 1e7], density[frequency < 1e7])


def test_loop_transfers_have_their_limits():
    print("checking the closed-loop transfers", flush=True)
    a = loopgain.DESIGN_A_KP / loopgain.KP
    high, low = noise.loop_transfers(np.array([1e4, 4.5e7]), a)
    assert high[0] < 10 ** (-40 / 10)
    assert low[0] == pytest.approx(1.0, abs=0.01)
    assert low[1] < 10 ** (-20 / 10)
    assert high[1] > 0.5


def slope(samples, low, high):
    from scipy import signal

    frequency, density = signal.welch(samples, fs=1 / T_REF, nperseg=2**15)
    inside = (frequency >= low) & (frequency <= high)
    return np.polyfit(np.log10(frequency[inside]), 10 * np.log10(density[inside]), 1)[0]


def test_noise_generator_slopes_and_level():
    print("checking the seeded frequency noise", flush=True)
    cycles = 2**18
    flicker = noise.frequency_noise(0.0, 1e-18, cycles, np.random.default_rng(3))
    phase = np.cumsum(flicker) * T_REF
    assert slope(phase, 1e4, 1e6) == pytest.approx(-30.0, abs=2.0)
    white = noise.frequency_noise(1e-24, 0.0, cycles, np.random.default_rng(4))
    assert slope(np.cumsum(white) * T_REF, 1e4, 1e6) == pytest.approx(-20.0, abs=2.0)

    # density of the 1/f part at 1 MHz
    from scipy import signal

    frequency, density = signal.welch(flicker, fs=1 / T_REF, nperseg=2**14)
    near = (frequency > 0.5e6) & (frequency < 2e6)
    assert np.mean(density[near] * frequency[near]) == pytest.approx(1e-18, rel=0.25)

    # the same seed gives the same sequence
    again = noise.frequency_noise(0.0, 1e-18, cycles, np.random.default_rng(3))
    assert np.array_equal(flicker, again)


def test_flicker_fit_recovers_its_parts():
    frequency = np.logspace(3, 9, 31)
    fitted = noise.flicker_fit(frequency, 3e-14 / frequency + 2e-22)
    assert fitted[0] == pytest.approx(3e-14, rel=1e-3)
    assert fitted[1] == pytest.approx(2e-22, rel=1e-3)
    assert noise.flicker_corner(frequency, 3e-14 / frequency + 2e-22) is None
    assert noise.flicker_corner(frequency, 3e-16 / frequency + 2e-22) == pytest.approx(1.5e6, rel=0.02)


def test_white_noise_through_a_flat_sensitivity():
    print("weighting flat spectra by a flat sensitivity", flush=True)
    count = noise.BIAS_POINTS
    frequency = np.logspace(3, 9, 31)
    spectra = {name: np.full((count, frequency.size), 1e-22) for name in noise.HELD}

    # core devices with gm of 1 mS and a gate-referred flicker of 1e-10 V^2 / f
    for chain in noise.CHAINS:
        spectra[chain] = np.tile(1e-22 + 1e-16 / frequency, (count, 1))
        spectra[chain + "_gate"] = spectra[chain] / 1e-6

    # each inner node holds its core device's noise and 2e-22 of its own
    for name in noise.STARVED:
        chain = ("up" if name.startswith("vp") else "dn") + name[-1]
        spectra[name] = spectra[chain] + 2e-22
    gains = {"psum": 2e3, "nring": 0.0, "vp1": 1e3, "vn1": 0.0, "gp1": 50.0, "gn1": 0.0}
    sensitivity = np.zeros(2 * noise.HARMONICS + 1)
    sensitivity[0] = 1e13
    result = noise.oscillator_noise(sensitivity, np.zeros(3), frequency, spectra, gains, 1e9)
    assert result["white"] == pytest.approx(6 * 1e26 * 1e-22, rel=1e-6)
    scale = (2 * np.pi * 1e9) ** 2
    assert result["flicker"] == pytest.approx(3 * scale * 2500 * 1e-10, rel=1e-3)
    assert np.allclose(result["starved"], 3 * scale * 1e6 * 2e-22, rtol=1e-6)
    assert np.allclose(result["psum"], scale * 4e6 * 1e-22)
    assert np.allclose(result["nring"], 0.0)


def test_doubled_kicks_follow_single_ones():
    times, charges = noise.kick_times(PERIOD)
    assert np.count_nonzero(charges == noise.KICK_CHARGE) == noise.KICKS
    steps = charges * 1e13
    assert noise.linearity(steps, charges) == pytest.approx(0.0, abs=1e-12)
    steps[charges > noise.KICK_CHARGE] *= 1.1
    assert noise.linearity(steps, charges) == pytest.approx(0.1, rel=1e-6)
    leading = charges.copy()
    leading[0] = 2 * noise.KICK_CHARGE
    with pytest.raises(ValueError):
        noise.linearity(steps, leading)


def test_injection_gain_reads_a_known_shift():
    t = np.arange(0, noise.INJECTION_STOP, 2e-12)
    free = np.sin(2 * np.pi * 1e9 * t)
    faster = np.sin(2 * np.pi * 1.0005e9 * t)
    assert noise.injection_gain(t, free, t, faster, 0.0) == pytest.approx(5e-4 / noise.INJECTION, rel=1e-3)
    assert noise.injection_gain(t, faster, t, free, 0.0) == pytest.approx(-5e-4 / noise.INJECTION, rel=1e-3)


def test_tdc_word_and_decode_agree_on_sign():
    thresholds = -500e-12 + (np.arange(12) - 6) * -85e-12
    early = noise.tdc_word(-2e-9, thresholds)
    late = noise.tdc_word(1e-9, thresholds)
    assert control.decode(early, 32)[0] == 64
    assert control.decode(late, 32)[0] == -64
    assert control.decode(noise.tdc_word(thresholds[6] - 1e-12, thresholds), 32)[0] == 1
    assert control.decode(noise.tdc_word(thresholds[6] + 1e-12, thresholds), 32)[0] == -1


def test_cycle_model_pulls_a_frequency_offset_back_into_lock():
    print("running the cycle model against a 0.1% frequency offset", flush=True)
    thresholds = -500e-12 + (np.arange(12) - 6) * -85e-12
    cycles = 4000
    offset = np.full(cycles, 1e-3)
    offsets = noise.cycle_run(thresholds, 150e-6, 200.3, 224, offset, np.zeros(cycles))
    tail = offsets[-500:] - thresholds[6]
    assert np.max(np.abs(tail)) < 2 * 85e-12


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.read_spectrum(tmp_path / "noise_up1_0.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 2e-12 1e-6\n1e4 nan? 1e-6\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(garbled)
    short = tmp_path / "short.txt"
    short.write_text("1e3 2e-12 1e-6\n1e4 2e-12 1e-6\n")
    with pytest.raises(ValueError):
        noise.read_spectrum(short)
    zero = tmp_path / "zero.txt"
    zero.write_text("".join(f"{10 ** (3 + k / 5):.3e} 0 1e-6\n" for k in range(31)))
    with pytest.raises(ValueError):
        noise.read_spectrum(zero)
    with pytest.raises(FileNotFoundError):
        noise.read_noise_runs(tmp_path)
    wide = tmp_path / "ac.txt"
    wide.write_text("1e4 1 0 2 0\n")
    with pytest.raises(ValueError):
        noise.read_complex(wide, 3)


NETLIST = """* test
.subckt shevrin_dco avdd avss clk
Xp_starve1 vp1 psum vdd_ring avdd sg13_lv_pmos w=50u l=0.26u
Xn_starve1 vn1 nring vss_ring avss sg13_lv_nmos w=17u l=0.26u
Xp_starve2 vp2 psum vdd_ring avdd sg13_lv_pmos w=50u l=0.26u
Xn_starve2 vn2 nring vss_ring avss sg13_lv_nmos w=17u l=0.26u
Xp_starve3 vp3 psum vdd_ring avdd sg13_lv_pmos w=50u l=0.26u
Xn_starve3 vn3 nring vss_ring avss sg13_lv_nmos w=17u l=0.26u
Xp_core1 ring1 ring3 vp1 avdd sg13_lv_pmos w=8u l=0.13u
Xn_core1 ring1 ring3 vn1 avss sg13_lv_nmos w=4u l=0.13u
Xp_core2 ring2 ring1 vp2 avdd sg13_lv_pmos w=8u l=0.13u
Xn_core2 ring2 ring1 vn2 avss sg13_lv_nmos w=4u l=0.13u
Xp_core3 ring3 ring2 vp3 avdd sg13_lv_pmos w=8u
+ l=0.13u
Xn_core3 ring3 ring2 vn3 avss sg13_lv_nmos w=4u l=0.13u
Xp_leg nring psum avdd avdd sg13_lv_pmos w=5u l=0.26u
.ends
"""


def test_probe_splits_the_ring():
    extra, text = noise.probe_subckt(NETLIST, split=True)
    assert "Xp_core3 up3 gp3 vp3 avdd sg13_lv_pmos w=8u l=0.13u" in text
    assert "Xn_core1 dn1 gn1 vn1 avss" in text
    _, single = noise.probe_subckt(NETLIST, split=False)
    assert "Xp_core1 ring1 gp1 vp1 avdd" in single
    assert "Xp_core2 ring2 ring1 vp2 avdd" in single
    assert text.splitlines()[0].split()[1:] == ["shevrin_dco_probe", "avdd", "avss", "clk", *extra]
    with pytest.raises(ValueError):
        noise.probe_subckt(NETLIST.replace("Xn_core2 ring2 ring1", "Xn_core2 ring2 ring3"), split=True)
    with pytest.raises(ValueError):
        noise.probe_subckt(NETLIST.replace("nring", "nleg"), split=False)


def test_injection_decks_share_their_time_steps(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    presets = {"range": 2, "band": 5, "fine": 280.0, "fine_fit": 280}
    decks = {node: noise.injection_deck(presets, node) for node in (None, "psum", "gp1")}
    for deck in decks.values():
        assert f"0 {noise.INJECTION_MAX_STEP}\n" in deck
    assert "Iinject" not in decks[None] and "wrdata inject_none.txt" in decks[None]
    assert f"Iinject 0 psum dc {noise.INJECTION:g}" in decks["psum"] and "wrdata inject_psum.txt" in decks["psum"]
    assert f"Vgp1 gp1 ring3 dc {noise.GATE_SHIFT:g}" in decks["gp1"] and "Iinject" not in decks["gp1"]
