"""Phase-domain loop gain"""

import numpy as np

REFERENCE_PERIOD = 10e-9
SAMPLE_TO_UPDATE_CYCLES = 1.5
KP_WORD = 23
KP = KP_WORD / 16
KI_SHIFT = 7
DESIGN_A_KP = 0.09


def normalised_gain(lsb_share, step, gain=1.0, period=REFERENCE_PERIOD):
    """TDC steps that one fine LSB moves the divided edge in one reference cycle, times g."""
    if lsb_share <= 0 or step <= 0:
        raise ValueError("the fine LSB and the TDC step must be positive")
    return gain * lsb_share * period / step


def gain_word(lsb_share, step, kp=KP, target=DESIGN_A_KP):
    """The 8-bit g (6 fractional bits) that brings a kp to the design value."""
    a = normalised_gain(lsb_share, step)
    word = int(round(64 * target / (a * kp)))
    if not 1 <= word <= 255:
        raise ValueError(f"g of {word / 64:.3f} is outside its 8-bit word")
    return word


def open_loop(frequency, a, kp=KP, ki_shift=KI_SHIFT, period=REFERENCE_PERIOD):
    """Open-loop gain at the given offset frequencies.

    The filter's output acts 1.5 reference cycles after the sample, so in
    the cycle after next the DCO runs half a cycle on the new word, and
    a full cycle in the one after that."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) * period)
    accumulate = 1.0 / (1.0 - 1.0 / z)
    delay = 0.5 * z**-2 + 0.5 * z**-3
    filter_gain = kp * (1.0 + 2.0**-ki_shift * accumulate)
    return a * filter_gain * delay * accumulate


def closed_loop_poles(a, kp=KP, ki_shift=KI_SHIFT):
    """Roots of 1 + L(z), from (1 - 1/z)^2 + a kp (1 - 1/z + c)(z^-2 + z^-3)/2 times z^5."""
    c = 2.0**-ki_shift
    ring = np.polymul([1.0, -2.0, 1.0, 0.0, 0.0, 0.0], [1.0])
    feedback = 0.5 * a * kp * np.polymul([1.0 + c, -1.0], [1.0, 1.0])
    return np.roots(np.polyadd(ring, feedback))


def figures(a, kp=KP, ki_shift=KI_SHIFT, period=REFERENCE_PERIOD):
    """Closed-loop bandwidth (Hz), peaking (dB) and phase margin (degrees)."""
    if np.max(np.abs(closed_loop_poles(a, kp, ki_shift))) >= 1.0:
        raise ValueError(f"the loop is unstable at a kp = {a * kp:.3f}")
    nyquist = 0.5 / period
    frequency = np.logspace(3, np.log10(0.999 * nyquist), 40000)
    loop = open_loop(frequency, a, kp, ki_shift, period)
    closed = np.abs(loop / (1.0 + loop))
    below = np.nonzero(closed < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the closed loop has no -3 dB point below Nyquist")
    index = below[0]
    bandwidth = np.interp(1 / np.sqrt(2), [closed[index], closed[index - 1]], [frequency[index], frequency[index - 1]])
    peaking = 20 * np.log10(closed.max())
    crossing = np.nonzero(np.abs(loop) < 1.0)[0]
    if crossing.size == 0:
        raise ValueError("the open loop never falls below unity gain")
    margin = 180.0 + np.degrees(np.angle(loop[crossing[0]]))
    return float(bandwidth), float(peaking), float(margin)
