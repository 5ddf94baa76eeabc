"""Model and whole-loop bench"""

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import blocks, calibration, loopgain

TARGET = 1.0e9
FINE_POINTS = (192, 320)
# reference edge to the divider's release: adc bridge, the logic's 200 ps, dac bridge and kit buffer
LOGIC_DELAY = 0.4e-9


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
    return {"range": crange, "band": band, "fine": word, "lsb_share": share, "fine_fit": near,
            "f_fit": float(nearest_frequency)}


def block_runs(folder, divider=False):
    """The DCO and TDC figures the model and the loop need at this corner, run side by side.

    With divider, the divider's delay that the oscillator's stand-in carries is run too."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=3) as pool:
        dco_job = pool.submit(dco_presets, folder / "dco")
        tdc_job = pool.submit(blocks.tdc_ramp, folder / "tdc")
        divider_job = pool.submit(blocks.divider_run, folder / "divider", TARGET) if divider else None
        dco, tdc = dco_job.result(), tdc_job.result()
        timing = divider_job.result() if divider else None
    step = tdc["step_ps"] * 1e-12
    print(f"TDC step {step * 1e12:.1f} ps, lock offset {tdc['thresholds'][6] * 1e12:.1f} ps, "
          f"reference buffer {tdc['ref_delay'] * 1e12:.1f} ps", flush=True)
    gain = loopgain.gain_word(dco["lsb_share"], step)
    runs = {**dco, "step": step, "gain": gain, "lock_offset": float(tdc["thresholds"][6]),
            "ref_delay": tdc["ref_delay"]}
    if timing is None:
        return runs
    print(f"divider: {timing['delay'] * 1e12:.1f} ps from clk, {timing['edge'] * 1e12:.1f} ps edge, "
          f"first edge {timing['first_count']} clocks after release", flush=True)
    if timing["first_count"] != 10:
        raise RuntimeError("the divider's first edge does not come N clocks after release")
    return {**runs, "div_delay": timing["delay"], "div_edge": timing["edge"], "logic_delay": LOGIC_DELAY}


def model(folder):
    """Loop gain at this corner after gain normalisation, and its figures."""
    runs = block_runs(folder)
    a = loopgain.normalised_gain(runs["lsb_share"], runs["step"], runs["gain"] / 64)
    bandwidth, peaking, margin = loopgain.figures(a, loopgain.KP)
    print(f"tdc_step_ps = {runs['step'] * 1e12:.2f}")
    print(f"lsb_share_ppm = {runs['lsb_share'] * 1e6:.1f}")
    print(f"gain_word = {runs['gain']}")
    print(f"a_kp = {a * loopgain.KP:.4f}")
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
        loop.run(folder, block_runs(folder, divider=True))
    return 0


if __name__ == "__main__":
    sys.exit(main())
