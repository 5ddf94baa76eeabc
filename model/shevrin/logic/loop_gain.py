"""Loop gain g x kp and the saturated kick (shevrin_loop_gain)"""

# 2S g kp saturates at the fine word's whole span, 512 LSB in 2^-11 LSB steps
KICK_MAX = (1 << 20) - 1

# Steps of the shift-and-add unit: g x kp over the bits of kp, then S x g kp over the bits of S
GAIN_LAST = 7
KICK_FIRST = 8
KICK_LAST = 13

# A 16-bit partial sum above a byte that takes the product's low bits, as in the RTL
WORK_BITS = 24


def saturated_kick(saturation, loop_gain):
    """The kick of a saturated code, 2S g kp, saturated."""
    return min(2 * saturation * loop_gain, KICK_MAX)


def reset(r):
    r.loop_gain = 64 * 23
    r.kick_saturated = saturated_kick(32, r.loop_gain)
    r.gain_requested = 0
    r.gain_busy = 0
    r.gain_step = 0
    r.gain_work = 0


def update(o, n, refresh):
    """One step of the unit: start on the cycle after a port write of g, kp or S, or on a jump,
    take g kp after eight steps and the saturated kick after six more."""
    start = o.gain_requested or o.jump
    n.gain_requested = int(refresh)
    if not (start or o.gain_busy):
        return
    step = 0 if start else o.gain_step

    # Clear the partial sum at the first step of each product
    work = o.gain_work & 0xFF if start or step == KICK_FIRST else o.gain_work

    # Add the multiplicand on this step's multiplier bit, then shift the pair down
    if step < KICK_FIRST:
        addend = o.gain if (o.kp >> step) & 1 else 0
    else:
        addend = o.loop_gain if (o.saturation >> (step - KICK_FIRST)) & 1 else 0
    work = ((((work >> 8) + addend) << 7) | ((work & 0xFF) >> 1)) & ((1 << WORK_BITS) - 1)

    n.gain_work = work
    n.gain_step = step + 1
    n.gain_busy = int(step != KICK_LAST)
    if start:
        return
    if step == GAIN_LAST:
        n.loop_gain = work & 0xFFFF
    elif step == KICK_LAST:
        product = work >> 2
        n.kick_saturated = KICK_MAX if product >> 19 else product << 1
