"""Gain normalisation (shevrin_gain_cal)"""

from shevrin import control
from shevrin.logic import divider

RAMP_CYCLES = 1024
GAIN_OFFSET = 16

# A rate is kp 2^RATE_SHIFT / T, and the divisor of twice g is the rate sum over 2^SUM_SHIFT
RATE_SHIFT = 10
SUM_SHIFT = 4

# Twice the g word's numerator over that divisor, for a design a kp of 0.09: 1124500528 / 2^12
# rounded, the numerator of the sum of sixteen 2^18 / T rates times kp over twice that product
GAIN_NUMERATOR = 274536

GAIN_MAX = 255


def gain_word(quotient):
    """The g word of the quotient, twice g, rounded by its last bit and clamped to 1 to 255."""
    return min(max((quotient + 1) >> 1, 1), GAIN_MAX)


def fail(o, n, cal):
    n.cal_fail = 1
    n.fail_mask = o.fail_mask | (1 << cal)


def gain_cal(o, n, saturated_low, saturated_high, cal):
    """The ramps, the rate sum and the g word; True once the normalisation of this N has ended."""
    state = o.state

    if state == control.GAIN_FIRST:
        n.ramp = (o.ramp + 1) & 0x7FF
        if saturated_low:
            n.rising = 1
            n.timer = 0
            n.offset = -1
            n.state = control.GAIN_DWELL
        elif o.ramp == RAMP_CYCLES - 1:
            fail(o, n, cal)
            n.offset = 0
            return True

    elif state == control.GAIN_DWELL:
        if o.timer == o.pass_:
            n.offset = GAIN_OFFSET if o.rising else -GAIN_OFFSET
            n.ramp = 0
            n.period = 1
            n.started = 0
            n.state = control.GAIN_RAMP
        else:
            n.timer = o.timer + 1

    elif state == control.GAIN_RAMP:
        n.ramp = (o.ramp + 1) & 0x7FF
        if o.started and (saturated_high if o.rising else saturated_low):
            divider.start(n, o.kp << RATE_SHIFT, o.period)
            n.state = control.GAIN_DIVIDE
        elif o.ramp == RAMP_CYCLES - 1:
            fail(o, n, cal)
            n.offset = 0
            return True
        elif o.started:
            n.period = o.period + 1
        elif (not saturated_low) if o.rising else (not saturated_high):
            n.started = 1

    elif state == control.GAIN_DIVIDE:
        if o.timer == divider.DIVIDE_CYCLES:
            n.rate_sum = o.rate_sum + o.quotient
            if not o.rising and o.pass_ == 7:
                n.offset = 0
                n.state = control.GAIN_CALC
            else:
                if not o.rising:
                    n.pass_ = o.pass_ + 1
                n.rising = 1 - o.rising
                n.offset = 1 if o.rising else -1
                n.timer = 0
                n.state = control.GAIN_DWELL
        else:
            n.timer = o.timer + 1

    elif state == control.GAIN_CALC:
        divisor = o.rate_sum >> SUM_SHIFT
        if divisor == 0 or o.kp == 0:
            fail(o, n, cal)
            return True
        divider.start(n, GAIN_NUMERATOR, divisor)
        n.state = control.GAIN_QUOTIENT

    elif state == control.GAIN_QUOTIENT:
        if o.timer == divider.DIVIDE_CYCLES:
            n.table_gain[cal] = gain_word(o.quotient)
            return True
        n.timer = o.timer + 1

    return False
