"""Range pick, band search and band steps"""

from shevrin import control
from shevrin.logic import registers

STEP_N = 5
STEP_SETTLE_CYCLES = 512
SPAN_LIMIT = 512


def start_steps(n):
    """Start the walk over every band, from fast to slow."""
    n.low = 0
    n.high = 31
    n.at_top = 0
    n.first_band = 1
    n.state = control.STEP_ISSUE


def step_divisor(o):
    """The step's difference and span pair from the held counts and the count that arrived."""
    span = o.count - o.count_zero
    valid = 0 < span < SPAN_LIMIT
    total = o.count + o.count_zero
    difference = o.sum_before - total
    pair = o.span_before + (span & (SPAN_LIMIT - 1))
    return span, valid, total, difference, pair


def walk_on(o, n):
    """Move the walk to the next band, or end it and lock the first N."""
    if o.low == o.high:
        n.retried = 0
        n.state = control.LOCK_START
    else:
        n.low = (o.low + 1) & 31
        n.state = control.STEP_ISSUE


def band_search(o, n, cal, divide):
    """Range pick, binary search, neighbour counts and the band steps with their division."""
    state = o.state
    count_error = abs(o.count - control.COUNT_TARGET)

    if state == control.RANGE_ISSUE:
        n.crange = o.range_index
        n.band_load = 1
        n.band_value = 16
        n.jump = 1
        n.jump_value = control.INTEG_CENTRE
        n.n_sel = 6
        n.seq_div_run = 1
        n.count_start = 1
        n.count_long = 0
        n.state = control.RANGE_WAIT

    elif state == control.RANGE_WAIT:
        if o.count_done:
            if o.range_index == 0 or count_error < o.best_error:
                n.best_error = count_error
                n.best_range = o.range_index
            if o.range_index == 3:
                n.state = control.RANGE_DONE
            else:
                n.range_index = o.range_index + 1
                n.state = control.RANGE_ISSUE

    elif state == control.RANGE_DONE:
        n.crange = o.best_range
        n.cal_n = 5
        n.low = 0
        n.high = 31
        n.state = control.SEARCH_ISSUE

    elif state == control.SEARCH_ISSUE:
        if o.low < o.high:
            n.band_load = 1
            n.band_value = (o.low + o.high) >> 1
            n.jump = 1
            n.jump_value = control.INTEG_CENTRE
            n.n_sel = o.cal_n
            n.count_start = 1
            n.count_long = 0
            n.state = control.SEARCH_WAIT
        else:
            n.trial = 0
            n.best_error = 0x1FFF
            n.state = control.NEIGHBOUR_ISSUE

    elif state == control.SEARCH_WAIT:
        if o.count_done:
            if o.count > control.COUNT_TARGET:
                n.low = (o.band + 1) & 31
            else:
                n.high = o.band
            n.state = control.SEARCH_ISSUE

    elif state == control.NEIGHBOUR_ISSUE:
        candidate = o.low + o.trial - 1
        if o.trial == 3:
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
                n.low = 0
                n.high = 31
                n.state = control.SEARCH_ISSUE
        elif candidate < 0 or candidate > 31:
            n.trial = o.trial + 1
        else:
            n.band_load = 1
            n.band_value = candidate
            n.jump = 1
            n.jump_value = control.INTEG_CENTRE
            n.count_start = 1
            n.count_long = 0
            n.state = control.NEIGHBOUR_WAIT

    elif state == control.NEIGHBOUR_WAIT:
        if o.count_done:
            if count_error < o.best_error:
                n.best_error = count_error
                n.best_band = o.band
            n.trial = o.trial + 1
            n.state = control.NEIGHBOUR_ISSUE

    elif state == control.STEP_ISSUE:
        n.band_load = 1
        n.band_value = o.low
        n.jump = 1
        n.jump_value = control.INTEG_TOP if o.at_top else 0
        n.n_sel = STEP_N
        n.settle_count = 0
        n.state = control.STEP_SETTLE

    elif state == control.STEP_SETTLE:
        n.settle_count = (o.settle_count + 1) % STEP_SETTLE_CYCLES
        if o.settle_count == STEP_SETTLE_CYCLES - 1:
            n.count_start = 1
            n.count_long = 1
            n.state = control.STEP_WAIT

    elif state == control.STEP_WAIT:
        if o.count_done:
            if not o.at_top:
                n.count_zero = o.count
                n.at_top = 1
                n.state = control.STEP_ISSUE
                return
            span, valid, total, difference, pair = step_divisor(o)
            n.sum_before = total
            n.span_before = span if valid else 0
            n.at_top = 0
            n.first_band = 0
            if not o.first_band:
                zero = not valid or o.span_before == 0 or difference <= 0
                if zero or difference >= pair:
                    write_step(n, o.low, 0 if zero else 511)
                else:
                    divide(n, 1022 * (difference & 1023) + pair, 2 * pair)
                    n.state = control.STEP_QUOTIENT
                    return
            walk_on(o, n)

    elif state == control.STEP_QUOTIENT:
        if o.timer == control.DIVIDE_CYCLES:
            write_step(n, o.low, min(o.quotient, 511))
            walk_on(o, n)
        else:
            n.timer = o.timer + 1


def write_step(n, band, value):
    """Store the step from band - 1 to band. The write takes the step port even at band 0."""
    index = (band - 1) & 31
    if index < registers.STEPS:
        n.steps[index] = value
    n.step_taken = 1
