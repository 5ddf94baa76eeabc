"""Proportional-integral loop filter (shevrin_loop_filter)"""

from .loop_gain import KICK_MAX

INTEG_TOP = 523264
INTEG_RESET = 262144

# Signed sums of the integrator and of the fine word, as in the RTL
SUM_BITS = 22

# Codes of counts 1 to 11, in half steps
LINEAR_CODES = frozenset(range(-11, 12, 2))


def thermometer(fine):
    """fine_t of a fine word: one bit for each whole 64 below it."""
    return (1 << (fine >> 6)) - 1


def wrap(value, bits=SUM_BITS):
    """A sum as the RTL's signed word of that many bits holds it."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def clamp(value, low, high):
    return min(max(value, low), high)


def filter_next(integ, linear_code, saturated, loop_gain, kick_saturated, kshift, run=True, offset=0,
                jump=None, adjust=0):
    """Integrator and fine word of one update; jump is None or the integrator to set.

    The kick is -code g kp in 2^-11 LSB, with the saturated kick at the line's ends. The
    integrator takes the same product shifted down by kshift + 1, rounded half away from zero,
    from the base clamped at the fine word's ends, and the fine word adds the kick to the new
    integrator before its clamp. The offset is taken only while the loop is open."""
    closed = run and jump is None
    if (closed and linear_code not in LINEAR_CODES) or not 0 <= kshift <= 15:
        raise ValueError(f"no filter update for linear code {linear_code!r} and kshift {kshift!r}")
    magnitude = abs(linear_code) * loop_gain if closed else 0
    negative = closed and linear_code > 0

    # Shift and round the increment, which mirrors in sign
    shifted = magnitude >> kshift
    increment = (shifted >> 1) + (shifted & 1)
    if negative:
        increment = -increment

    # Shift by a band step, or jump, clamp, integrate and clamp again
    base = jump if jump is not None else integ + adjust
    integ_sum = wrap(clamp(base, 0, INTEG_TOP) + increment)
    integ_next = clamp(integ_sum, 0, INTEG_TOP)

    # Add twice the new integrator before its clamp, the kick or the offset, and the rounding
    kick = kick_saturated if closed and saturated else magnitude
    if negative:
        kick = -kick
    opened_offset = 0 if closed else offset
    total = wrap(2 * integ_sum + kick + 1024 + 2048 * opened_offset)
    if not negative and opened_offset >= 0 and total < 0:
        return integ_next, 511
    return integ_next, clamp(total >> 11, 0, 511)


class LoopFilter:
    """The proportional-integral filter, one update a falling edge, with g kp and the saturated
    kick formed from the words it is given."""

    def __init__(self):
        self.integ = INTEG_RESET
        self.fine = 256

    def next(self, code, linear_code, gain, kp, kshift, run=True, offset=0, jump=None, adjust=0):
        """Integrator and fine word after one update, without storing them."""
        saturated = code != linear_code
        kick = min(abs(code) * gain * kp, KICK_MAX)
        return filter_next(self.integ, linear_code, saturated, gain * kp, kick, kshift, run, offset, jump,
                           adjust)

    def update(self, code, linear_code, gain, kp, kshift, run=True, offset=0, jump=None, adjust=0,
               load=None):
        """Apply one update; load replaces the integrator after the fine word is formed."""
        integ, self.fine = self.next(code, linear_code, gain, kp, kshift, run, offset, jump, adjust)
        self.integ = integ if load is None else min(load, INTEG_TOP)
        return self.integ, self.fine


def update(o, n, linear_code, saturated, run):
    """One update of the controller's filter, from the words before the edge."""
    n.integ, n.fine = filter_next(o.integ, linear_code, saturated, o.loop_gain, o.kick_saturated, o.kshift,
                                  run, o.offset, o.jump_value if o.jump else None, o.adjust)
