"""Loop gain g x kp and the saturated kick (shevrin_loop_gain)"""

# 2S g kp saturates at the fine word's whole span, 512 LSB in 2^-11 LSB steps
KICK_MAX = (1 << 20) - 1


def saturated_kick(saturation, loop_gain):
    """The kick of a saturated code, 2S g kp, saturated."""
    return min(2 * saturation * loop_gain, KICK_MAX)


def reset(r):
    r.loop_gain = 64 * 23
    r.kick_saturated = saturated_kick(32, r.loop_gain)
    r.kick_high = 0
    r.gain_requested = 0
    r.kick_high_due = 0
    r.kick_low_due = 0


def update(o, n, refresh):
    """Form g kp on the cycle after a port write of g, kp or S, or on a jump, and 2S g kp from
    its two bytes on the two cycles after that, through one 8 x 8 product."""
    start = o.gain_requested or o.jump
    n.gain_requested = int(refresh)
    n.kick_high_due = int(start)
    n.kick_low_due = int(o.kick_high_due and not start)

    # Multiply g by kp, or 2S by the high byte and then the low byte of g kp. The high part keeps
    # 12 bits, with bit 12 flagging a kick past 2^20.
    if start:
        n.loop_gain = o.gain * o.kp
    elif o.kick_high_due:
        n.kick_high = min(2 * o.saturation * (o.loop_gain >> 8), 1 << 12)
    elif o.kick_low_due:
        n.kick_saturated = min((o.kick_high << 8) + 2 * o.saturation * (o.loop_gain & 0xFF), KICK_MAX)
