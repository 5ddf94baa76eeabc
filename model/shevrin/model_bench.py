"""Model bench"""

import os
import sys
from pathlib import Path

from . import blocks, loopgain


def model(folder):
    """Loop gain at this corner after gain normalisation, and its figures."""
    runs = blocks.block_runs(folder)
    a = loopgain.normalised_gain(runs["lsb_share"], runs["step"], runs["gain"] / 64)
    bandwidth, peaking, margin = loopgain.figures(a, loopgain.KP)
    print(f"tdc_step_ps = {runs['step'] * 1e12:.2f}")
    print(f"lsb_share_ppm = {runs['lsb_share'] * 1e6:.1f}")
    print(f"gain_word = {runs['gain']}")
    print(f"a_kp = {a * loopgain.KP:.4f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.3f}")
    print(f"peaking_db = {peaking:.3f}")
    print(f"phase_margin_deg = {margin:.2f}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    print(f"model bench at corner {os.environ.get('SIGNOFF_CORNER', '?')} in {folder}", flush=True)
    model(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
