"""Range pick, band search and band steps"""

from shevrin import control
from shevrin.logic import registers
from shevrin.logic.divider import DIVIDE_CYCLES

STEP_N = 5
SETTLE_LAST = 511
FORM_LAST = 33
PASS_LAST = 15
SPAN_LIMIT = 512
SUMS_MASK = (1 << 14) - 1
SPANS_MASK = (1 << 10) - 1


def start_range(n):
    """Count band 16 in each range, from range 0."""
    n.low = 16
    n.index = 0
    n.empty = 1
    n.state = control.RANGE_ISSUE


def start_search(n):
    """Search the band of the N under calibration from the middle of the bank."""
    n.low = 0
    n.index = 0
    n.state = control.SEARCH_ISSUE


def start_steps(n):
    """Start the walk over every band, from fast to slow."""
    n.low = 0
    n.at_top = 0
    n.state = control.STEP_ISSUE


def count_error(count):
    """Distance of a count from 128."""
    return abs(count - control.COUNT_TARGET)


def take(o):
    """The pick keeps a count nearer 128 than the best so far, or the first."""
    return o.empty or count_error(o.count) < o.held


def span_valid(span):
    return 0 < span < SPAN_LIMIT


def step_value(o):
    """The step from the band before to this band, from the held counts and the count that arrived.

    With the sums M of the counts at fine words 0 and 511 and the spans s, the step is
    511 (M_before - M) / (s_before + s) in fine LSB, rounded, or 0 and 511 at its ends."""
    span = o.count - o.held
    difference = o.sums - (o.count + o.held)
    pair = o.spans + span
    if not span_valid(span) or not o.before_valid or difference <= 0:
        return 0
    if difference >= pair:
        return 511
    return control.divide(1022 * difference + pair, 2 * pair)


def land_step(o, n):
    """Write the step once its division is done, two bands behind the walk. A stop or start drops it."""
    if not o.step_pending:
        return
    n.step_pending = o.step_pending - 1
    if o.step_pending == 1:
        index = (o.low - 2) & 31
        if index < registers.STEPS:
            n.steps[index] = o.step_value
        n.step_taken = 1


def band_search(o, n, cal):
    """Range pick, binary search, neighbour counts and the band steps, with the sequencer's part."""
    state = o.state

    if state == control.RANGE_ISSUE:
        n.crange = o.index & 3
        control.band_and_jump(n, o.low, control.INTEG_CENTRE)
        n.n_sel = 6
        n.seq_div_run = 1
        n.count_start = 1
        n.count_long = 0
        n.state = control.RANGE_WAIT

    elif state == control.RANGE_WAIT:
        if o.count_done:
            if take(o):
                n.held = count_error(o.count)
                n.empty = 0
                n.best_band = o.index & 3
            if o.index == 3:
                n.state = control.RANGE_DONE
            else:
                n.index = o.index + 1
                n.state = control.RANGE_ISSUE

    elif state == control.RANGE_DONE:
        n.crange = o.best_band & 3
        n.cal_n = 5
        start_search(n)

    elif state == control.SEARCH_ISSUE:
        if o.index == 5:
            n.low = (o.low - 1) & 31
            n.index = 0
            n.empty = 1
            n.state = control.NEIGHBOUR_ISSUE
        else:
            control.band_and_jump(n, o.low | (15 >> o.index), control.INTEG_CENTRE)
            n.n_sel = o.cal_n
            n.count_start = 1
            n.count_long = 0
            n.state = control.SEARCH_WAIT

    elif state == control.SEARCH_WAIT:
        if o.count_done:
            if o.count > control.COUNT_TARGET:
                n.low = o.low | (16 >> o.index)
            n.index = o.index + 1
            n.state = control.SEARCH_ISSUE

    elif state == control.NEIGHBOUR_ISSUE:
        outside = (o.index == 0 and o.low == 31) or (o.index == 2 and o.low == 0)
        if o.index == 3:
            n.table_band[cal] = o.best_band
            n.table_taken = 1
            if o.rerun:
                n.retried = 0
                n.state = control.LOCK_START
            elif o.cal_n == 10:
                n.seq_settle = 0
                n.timer = 0
                n.state = control.SETTLE_WAIT
            else:
                n.cal_n = o.cal_n + 1
                start_search(n)
        elif outside:
            n.low = (o.low + 1) & 31
            n.index = o.index + 1
        else:
            control.band_and_jump(n, o.low, control.INTEG_CENTRE)
            n.count_start = 1
            n.count_long = 0
            n.state = control.NEIGHBOUR_WAIT

    elif state == control.NEIGHBOUR_WAIT:
        if o.count_done:
            if take(o):
                n.held = count_error(o.count)
                n.empty = 0
                n.best_band = o.low
            n.low = (o.low + 1) & 31
            n.index = o.index + 1
            n.state = control.NEIGHBOUR_ISSUE

    elif state == control.STEP_ISSUE:
        control.band_and_jump(n, o.low, control.INTEG_TOP if o.at_top else 0)
        n.n_sel = STEP_N
        n.timer = 0
        n.state = control.STEP_SETTLE

    elif state == control.STEP_SETTLE:
        n.timer = o.timer + 1
        if o.timer == PASS_LAST:
            # Hold the band's first count, or store the band before's sum and span
            if o.at_top:
                n.held = o.count
            else:
                span = o.count - o.held
                n.sums = (o.count + o.held) & SUMS_MASK
                n.spans = span & SPANS_MASK
                n.before_valid = int(span_valid(span))
        if o.timer == SETTLE_LAST:
            n.count_start = 1
            n.count_long = 1
            n.state = control.STEP_WAIT

    elif state == control.STEP_WAIT:
        n.timer = 0
        if o.count_done:
            n.at_top = 1 - o.at_top
            if not o.at_top:
                n.state = control.STEP_ISSUE
            elif o.low == 0:
                n.low = 1
                n.state = control.STEP_ISSUE
            else:
                n.state = control.STEP_QUOTIENT

    elif state == control.STEP_QUOTIENT:
        n.timer = o.timer + 1
        if o.timer == PASS_LAST:
            n.step_pending = DIVIDE_CYCLES
            n.step_value = step_value(o)
        if o.timer == FORM_LAST:
            n.low = (o.low + 1) & 31
            if o.low == 31:
                n.retried = 0
                n.state = control.LOCK_START
            else:
                n.state = control.STEP_ISSUE
