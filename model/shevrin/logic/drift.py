"""Hop presets and drift tracking"""

from shevrin import control
from shevrin.logic import band_search, registers

LAND_NONE, LAND_FASTER, LAND_SLOWER, LAND_PRESET = range(4)
DRIFT_MAX = 2047


def wrap(value, bits):
    """A value held in a signed word of bits."""
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def clamped_level(o):
    return min(max(o.level, 0), control.LEVEL_TOP)


def stalled(o, record):
    return bool(o.landing or record or o.record_pending)


def adder(o, record):
    """The one adder's sum in this cycle: a landing, the live drift, or a step of the preset."""
    if o.landing == LAND_FASTER:
        total = o.anchor - registers.port_step(o)
    elif o.landing == LAND_SLOWER:
        total = o.anchor + registers.port_step(o)
    elif o.landing == LAND_PRESET:
        total = (clamped_level(o) >> 1) - o.drift
    elif stalled(o, record):
        total = (o.integ >> 10) - o.anchor
    elif o.state == control.PRESET:
        index = registers.port_index(o)
        total = o.table_integ[index] + 2 * o.table_offset[index]
    elif o.state == control.PRESET_DRIFT:
        total = o.level + 2 * o.drift
    elif o.state == control.PRESET_STEP:
        step = 2 * registers.port_step(o)
        total = o.level - step if o.level >= control.LEVEL_HIGH else o.level + step
    else:
        total = (o.integ >> 10) - o.anchor
    return wrap(total, 15)


def land(o, n, record, active):
    """Move the anchor on the edge that the loop takes a jump or shift, and record the drift
    once the adder is free. n.landing already holds this cycle's new landing."""
    total = adder(o, record)
    if o.landing:
        n.anchor = wrap(total, 13)
    capture = (record or o.record_pending) and not o.landing
    if capture:
        n.drift = min(max(total, -DRIFT_MAX), DRIFT_MAX)
    n.record_pending = int(bool((record or o.record_pending) and not capture))
    if not active:
        n.landing = LAND_NONE
        n.record_pending = 0


def preset(o, n, write_ndiv, write_preset, target, record):
    """Preset of the target N through the adder: stored integrator and offset, then the drift,
    then one band a cycle while the level is outside the thresholds."""
    if write_ndiv or write_preset:
        n.state = control.PRESET
        return
    if stalled(o, record):
        return
    total = adder(o, record)
    if o.state == control.PRESET:
        n.level = total
        n.level_band = o.table_band[target]
        n.state = control.PRESET_DRIFT
        return
    if o.state == control.PRESET_DRIFT:
        n.level = total
        n.state = control.PRESET_STEP
        return
    step = registers.port_step(o)
    if step and o.level >= control.LEVEL_HIGH:
        n.level = total
        n.level_band = o.level_band - 1
        return
    if step and o.level < control.LEVEL_LOW:
        n.level = total
        n.level_band = o.level_band + 1
        return

    # Load the loop and move to operation
    n.band_load = 1
    n.band_value = o.level_band
    n.jump = 1
    n.jump_value = (clamped_level(o) & 1023) << 9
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
