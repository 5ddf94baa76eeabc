"""Model bench"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import blocks, loopgain, noise, plant_runs, timedomain

TARGET_N = 10
# The model bench runs two ngspice processes at a time, so that the three loop benches that
# start beside it keep most of the cores for their longer runs.
SIDE_BY_SIDE = 2


def model(folder):
    """Plant fit, sequence runs, loop gain after calibration, and jitter at this corner."""
    runs = blocks.block_runs(folder, presets=plant_runs.swept_presets)
    print(f"tdc_step_ps = {runs['step'] * 1e12:.2f}")
    print(f"lsb_share_ppm = {runs['lsb_share'] * 1e6:.1f}")

    # Run the noise part's ngspice runs beside the plant's block runs and sequence runs, since
    # neither needs the other until the jitter is estimated
    with ThreadPoolExecutor(max_workers=1) as pool:
        simulated = pool.submit(noise.simulate, folder, runs)
        params, gains = timedomain.bench(folder, runs)
        simulated = simulated.result()

    # Take the loop gain from the g that calibration stored for N = 10 and the fine gain that the
    # DCO shows within a cycle with settle low. The rest of a fine step arrives over the bias
    # filter's time constant, far below the loop's bandwidth.
    gain = gains[TARGET_N - 5]
    share = params.lsb_share_low - params.kick_share
    a = loopgain.normalised_gain(share, params.step, gain / 64)
    bandwidth, peaking, margin = loopgain.figures(a, loopgain.KP)
    print(f"fine_share_in_cycle_ppm = {share * 1e6:.1f}")
    print(f"gain_word = {gain}")
    print(f"a_kp = {a * loopgain.KP:.4f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"peaking_db = {peaking:.3f}")
    print(f"phase_margin_deg = {margin:.2f}", flush=True)

    # jitter estimate from the DCO's sensitivity and device noise
    noise.jitter(folder, {**runs, "gain": gain, "lsb_share": share}, a, simulated)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    blocks.SIDE_BY_SIDE = SIDE_BY_SIDE
    print(f"model bench at corner {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}", flush=True)
    model(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
