"""Lock and loss-of-lock detector (shevrin_lock_detect)"""

from shevrin import control
from shevrin.logic import drift

LOCK_CYCLES = 8192
BLANK_CYCLES = 255
INTEG_NEAR_TOP = 510 << 10

# Codes within +-1 in a row before the one that locks, saturated codes and fine words at an end
# for a loss; each count stops at its value
LOCK_RUN = 63
SATURATED_RUN = 7
END_RUN = 15


def operate(o, n, in_window, saturated, write_ndiv, write_preset, live):
    """Operation: the loop runs, and lock detect or else drift tracking takes the cycle."""
    n.seq_div_run = 1
    n.seq_run = int(o.hold <= 1)
    if o.hold:
        n.hold = o.hold - 1
    if not lock_detect(o, n, in_window, saturated, write_ndiv, write_preset, live):
        drift.drift_step(o, n)


def lock_detect(o, n, in_window, saturated, write_ndiv, write_preset, live):
    """Lock, blanking and loss of lock in operation; True when a hop, time-out or loss took the cycle."""
    if o.blank:
        n.blank = o.blank - 1
    if o.failures and not o.halted:
        n.timer = (o.timer + 1) & 0xFFFF
    integ_at_end = o.integ < 1024 or o.integ >= INTEG_NEAR_TOP
    loss_saturated = saturated and o.saturated_run == SATURATED_RUN
    loss_end = integ_at_end and o.end_run == END_RUN

    # Count the lock run
    if o.seq_run:
        n.lock_count = min(o.lock_count + 1, LOCK_RUN) if in_window else 0
        if in_window and o.lock_count == LOCK_RUN:
            n.locked = 1
            n.failures = 0
            n.searched = 0

    # Count saturated codes and fine words at an end
    if o.blank == 0 and o.seq_run:
        n.saturated_run = min(o.saturated_run + 1, SATURATED_RUN) if saturated else 0
        n.end_run = min(o.end_run + 1, END_RUN) if integ_at_end else 0

    if write_ndiv or write_preset:
        if write_ndiv and o.locked:
            n.record = 1
        n.failures = 0
        n.searched = 0
        n.halted = 0
        n.state = control.PRESET
    elif o.failures and not o.halted and o.timer == LOCK_CYCLES - 1:
        if o.searched:
            n.cal_fail = 1
            n.fail_mask = o.fail_mask | (1 << live)
            n.halted = 1
        else:
            drift.search_again(o, n)
    elif o.blank == 0 and o.seq_run and not o.halted and (loss_end or (loss_saturated and not o.failures)):
        n.lost = 1
        n.locked = 0
        n.timer = 0
        if o.locked:
            n.record = 1
        if o.failures and o.searched:
            n.cal_fail = 1
            n.fail_mask = o.fail_mask | (1 << live)
            n.halted = 1
        elif loss_end:
            drift.search_again(o, n)
        else:
            n.failures = 1
            n.state = control.PRESET
    else:
        return False
    return True
