"""Start-up and calibration order (shevrin_sequencer)"""

from shevrin import control
from shevrin.logic import band_search, drift, gain_cal, lock_detect


def next_n(n, o):
    """Move on to the lock of the next N, or finish after N = 10."""
    if o.cal_n == 10:
        n.state = control.FINISH
    else:
        n.cal_n = o.cal_n + 1
        n.retried = 0
        n.state = control.LOCK_START


def sequence(o, n, in_window, saturated, saturated_low, saturated_high, write_ndiv, write_preset, live, target,
             cal):
    """The sequencer's own states; the modules' states go to their groups."""
    state = o.state
    if state in control.BAND_SEARCH_STATES:
        band_search.band_search(o, n, cal)
    elif state in control.GAIN_STATES:
        if gain_cal.gain_cal(o, n, saturated_low, saturated_high, cal):
            next_n(n, o)
    elif state in control.PRESET_STATES:
        drift.preset(o, n, write_ndiv, write_preset, target)
    elif state == control.OPERATE:
        lock_detect.operate(o, n, in_window, saturated, write_ndiv, write_preset, live)

    elif state == control.BIAS:
        if o.timer == control.BIAS_CYCLES - 1:
            n.seq_dco = 1
            band_search.start_range(n)
        else:
            n.timer = o.timer + 1

    elif state == control.SETTLE_WAIT:
        if o.timer >= o.settle_wait:
            n.cal_n = 5
            band_search.start_steps(n)
        else:
            n.timer = o.timer + 1

    elif state == control.LOCK_START:
        control.band_and_jump(n, o.best_band if o.retried else o.table_band[cal], control.INTEG_CENTRE)
        n.gain = 64
        n.n_sel = o.cal_n
        n.seq_div_run = 0
        n.seq_run = 0
        n.hold = 3
        n.timer = 0
        n.lock_count = 0
        n.state = control.LOCK_RUN

    elif state == control.LOCK_RUN:
        n.seq_div_run = 1
        n.seq_run = int(o.hold <= 1)
        if o.hold:
            n.hold = o.hold - 1
        n.timer = (o.timer + 1) & 0xFFFF
        if o.seq_run and in_window and o.lock_count == 63:
            n.table_integ[cal] = o.integ >> 9
            n.table_band[cal] = o.band
            n.table_taken = 1
            if o.rerun:
                n.table_offset[cal] = o.drift
                n.state = control.FINISH
            else:
                n.seq_run = 0
                n.offset = -4
                n.ramp = 0
                n.pass_ = 0
                n.rate_sum = 0
                n.state = control.GAIN_FIRST
        elif o.timer == control.LOCK_CYCLES - 1:
            if not o.retried:
                n.retried = 1
                if o.integ >> 18:
                    n.best_band = o.band if o.band == 0 else o.band - 1
                else:
                    n.best_band = o.band if o.band == 31 else o.band + 1
                n.state = control.LOCK_START
            else:
                n.cal_fail = 1
                n.fail_mask = o.fail_mask | (1 << cal)
                if o.rerun:
                    n.state = control.FINISH
                else:
                    next_n(n, o)
        elif o.seq_run:
            n.lock_count = o.lock_count + 1 if in_window else 0

    elif state == control.FINISH:
        n.cal_done = 1
        n.rerun = 0
        n.state = control.PRESET

    else:
        n.state = control.IDLE
