"""Model and whole-loop bench"""

import argparse
import os
import sys
from pathlib import Path

from . import blocks, calibration, loopgain

N = 10
TARGET = 1.0e9
FINE_POINTS = (192, 320)
KP_WORD = 23
LOOP_AT = 22
LOOP_US = 0.5
LOCK_CYCLES = 30
SPUR_CYCLES = 30


def dco_presets(folder):
    """Range, band and fine word for the target, found as calibration finds them."""
    folder = Path(folder)
    frequencies, _ = blocks.dco_frequencies([(code, 16, 256) for code in range(4)], folder, "range")
    crange = calibration.pick_range(frequencies)
    print(f"range {crange}: band 16 at {frequencies[crange] / 1e6:.1f} MHz", flush=True)

    def band_frequency(band):
        return blocks.dco_frequencies([(crange, band, 256)], folder, f"band{band}")[0][0]

    band, seen = calibration.search_band(band_frequency, TARGET)
    fine_frequencies, _ = blocks.dco_frequencies([(crange, band, fine) for fine in FINE_POINTS], folder, "fine")
    fines = [FINE_POINTS[0], 256, FINE_POINTS[1]]
    word, share = calibration.fine_fit(fines, [fine_frequencies[0], seen[band], fine_frequencies[1]], TARGET)

    # refine the word once on the DAC's own step near it, since the integrator is slow to absorb an error
    near = int(round(min(max(word, 0), 511)))
    nearest_frequency = blocks.dco_frequencies([(crange, band, near)], folder, "near")[0][0]
    word = near + (TARGET - nearest_frequency) / (share * TARGET)
    print(f"band {band}: fine word {word:.1f} for {TARGET / 1e6:.0f} MHz, LSB {share * 100:.4f}% of f", flush=True)
    if not 0 <= word <= 511:
        raise RuntimeError(f"band {band} needs fine word {word:.0f} for the target, outside 0 to 511")
    return {"range": crange, "band": band, "fine": word, "lsb_share": share, "band_hz": seen[band]}


def block_runs(folder):
    """The DCO and TDC figures the model and the loop need, at this corner."""
    dco = dco_presets(Path(folder) / "dco")
    step = blocks.tdc_step(Path(folder) / "tdc")
    print(f"TDC step {step * 1e12:.1f} ps", flush=True)
    gain = loopgain.gain_word(dco["lsb_share"], step)
    return {**dco, "step": step, "gain": gain}


def model(folder):
    """Loop gain at this corner after gain normalisation, and its figures."""
    runs = block_runs(folder)
    a = loopgain.normalised_gain(runs["lsb_share"], runs["step"], runs["gain"] / 64)
    bandwidth, peaking, margin = loopgain.figures(a, KP_WORD / 16)
    print(f"tdc_step_ps = {runs['step'] * 1e12:.2f}")
    print(f"lsb_share_ppm = {runs['lsb_share'] * 1e6:.1f}")
    print(f"gain_word = {runs['gain']}")
    print(f"a_kp = {a * KP_WORD / 16:.4f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"peaking_db = {peaking:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "loop"])
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/bench"))
    print(f"{arguments.bench} bench at corner {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}", flush=True)
    if arguments.bench == "model":
        model(folder)
    else:
        from . import loop
        loop.run(folder, block_runs(folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
