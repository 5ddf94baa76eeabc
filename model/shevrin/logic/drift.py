"""Hop presets and drift tracking"""

from shevrin import control
from shevrin.logic import band_search, registers

LAND_NONE, LAND_FASTER, LAND_SLOWER, LAND_PRESET = range(4)
DRIFT_MIN, DRIFT_MAX = -2048, 2047
FINE_TOP = 511


def wrap(value, bits):
    """A value held in a signed word of bits."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def clamped_level(o):
    """The preset's level, held in the anchor, clamped to the fine word's ends."""
    return min(max(o.anchor, 0), FINE_TOP)


def stalled(o):
    """A landing or a record left pending takes the adder. A hop's own record comes in operation,
    where no preset runs."""
    return bool(o.landing or o.record_pending)


def level_high(o):
    return o.anchor >= control.DRIFT_HIGH


def next_band(o):
    """The band one step from the band that drift tracking or the preset's walk looks at."""
    if o.state == control.PRESET_STEP:
        faster = level_high(o)
    else:
        faster = o.integ >> 18
    return (registers.tracking_index(o) + (0 if faster else 1)) & 31


def adder(o):
    """The one adder's sum in this cycle: a landing, the live drift, or a step of the preset."""
    if o.landing == LAND_FASTER:
        total = o.anchor - registers.port_step(o)
    elif o.landing == LAND_SLOWER:
        total = o.anchor + registers.port_step(o)
    elif o.landing == LAND_PRESET:
        total = clamped_level(o) - o.drift
    elif stalled(o):
        total = (o.integ >> 10) - o.anchor
    elif o.state == control.PRESET:
        index = registers.port_index(o)
        total = (o.table_integ[index] >> 1) - o.table_offset[index]
    elif o.state == control.PRESET_DRIFT:
        total = o.anchor + o.drift
    elif o.state == control.PRESET_STEP:
        step = registers.port_step(o)
        total = o.anchor - step if level_high(o) else o.anchor + step
    else:
        total = (o.integ >> 10) - o.anchor
    return wrap(total, 14)


def land(o, n, record, active):
    """Move the anchor on the edge that the loop takes a jump or shift, and record the drift
    once the adder is free. n.landing already holds this cycle's new landing."""
    total = adder(o)
    if o.landing:
        n.anchor = total
        n.level_band = next_band(o)
    capture = (record or o.record_pending) and not o.landing
    if capture:
        n.drift = min(max(total, DRIFT_MIN), DRIFT_MAX)
    n.record_pending = int(bool((record or o.record_pending) and not capture))
    if not active:
        n.landing = LAND_NONE
        n.record_pending = 0


def preset(o, n, write_ndiv, write_preset, target):
    """Preset of the target N through the adder: stored integrator less the offset entry, then
    the drift, then one band a cycle while the level is outside the thresholds."""
    if write_ndiv or write_preset:
        n.state = control.PRESET
        return
    if stalled(o):
        return
    total = adder(o)
    if o.state == control.PRESET:
        n.anchor = total
        n.level_band = next_band(o)
        n.state = control.PRESET_DRIFT
        return
    if o.state == control.PRESET_DRIFT:
        n.anchor = total
        n.level_band = o.table_band[target]
        n.state = control.PRESET_STEP
        return
    step = registers.port_step(o)
    if step and (level_high(o) or o.anchor < control.DRIFT_LOW):
        n.anchor = total
        n.level_band = next_band(o)
        return

    # Load the loop and move to operation
    inside = 0 <= o.anchor <= FINE_TOP
    control.band_and_jump(n, o.level_band, ((clamped_level(o) << 1) | (o.table_integ[target] & int(inside))) << 9)
    n.landing = LAND_PRESET
    n.gain = o.table_gain[target]
    n.n_sel = o.target_n
    n.seq_div_run = 0
    n.seq_run = 0
    n.hold = 3
    n.timer = 0
    n.blank = control.BLANK_CYCLES
    n.locked = 0
    n.lock_count = 0
    n.saturated_run = 0
    n.end_run = 0
    n.state = control.OPERATE


def search_again(o, n):
    """Open the loop and rerun the band search, band steps and lock for the target N."""
    n.timer = 0
    n.failures = 1
    n.searched = 1
    n.rerun = 1
    n.cal_n = o.target_n
    n.seq_run = 0
    band_search.start_search(n)


def drift_step(o, n):
    """Step one band before the fine word reaches an end, and shift the integrator by that band's step."""
    integer = o.integ >> 10
    step = registers.port_step(o)
    if not (o.locked and o.blank == 0 and step):
        return
    if integer >= control.DRIFT_HIGH:
        n.band_value = o.band - 1
        n.adjust = -(step << 10)
        n.landing = LAND_FASTER
    elif integer < control.DRIFT_LOW:
        n.band_value = o.band + 1
        n.adjust = step << 10
        n.landing = LAND_SLOWER
    else:
        return
    n.band_load = 1
    n.blank = control.BLANK_CYCLES
    n.saturated_run = 0
    n.end_run = 0
