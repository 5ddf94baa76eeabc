"""Register file and calibration tables"""

from shevrin import control

# One band step a band pair, step k between band k and band k + 1
STEPS = 31
TABLES = ("table_band", "table_integ", "table_gain", "table_offset", "steps")
INTEG_STORED_CENTRE = 512


def reset_tables(r):
    """Tables of each N and the band steps after reset."""
    r.table_band = [16] * 6
    r.table_integ = [INTEG_STORED_CENTRE] * 6
    r.table_gain = [64] * 6
    r.table_offset = [0] * 6
    r.steps = [0] * STEPS
    r.step_select = 0


def clear_tables(n):
    """The start of a calibration clears the offsets and every band step."""
    n.table_offset = [0] * 6
    n.steps = [0] * STEPS


def copy_tables(o, n):
    for name in TABLES:
        setattr(n, name, list(getattr(o, name)))


def presetting(o):
    return o.state in (control.PRESET, control.PRESET_DRIFT, control.PRESET_STEP)


def port_index(o):
    """Entry on the table port: the target N in a preset, the selected N in manual mode and in
    operation, and the N under calibration otherwise."""
    if presetting(o):
        return o.target_n - 5
    if not o.auto or o.state == control.OPERATE:
        return o.table_select - 5
    return o.cal_n - 5


def step_at(steps, index):
    """Band step k, or 0 for index 31, which has no step."""
    return steps[index] if index < STEPS else 0


def band_steps(steps, band):
    """Steps to the faster and to the slower band of a band, 0 past the bank's ends."""
    return step_at(steps, (band - 1) & 31), step_at(steps, band)


def tracking_index(o):
    """Band step that drift tracking looks at: the walk of a preset, or the live band's."""
    if o.state == control.PRESET_STEP:
        return (o.level_band - 1) & 31 if o.anchor >= control.DRIFT_HIGH else o.level_band
    return (o.band - 1) & 31 if o.integ >> 18 else o.band


def step_index(o):
    if o.auto and (presetting(o) or o.state == control.OPERATE):
        return tracking_index(o)
    return o.step_select


def port_step(o):
    return step_at(o.steps, step_index(o))


def write(o, n, address, data, written_n):
    """A write from the register port. Its table and step writes come back to be placed once
    the sequence's own writes of the cycle are known, because those take the write ports."""
    table_write = None
    select = o.table_select - 5
    if address == control.ADDR_CTRL:
        n.control = data & 31
        n.auto = (data >> 8) & 1
    elif address == control.ADDR_NDIV:
        n.target_n = written_n
        if not o.auto:
            n.n_sel = written_n
    elif address == control.ADDR_RANGE:
        n.crange = data & 3
    elif address == control.ADDR_BAND:
        n.band = data & 31
    elif address == control.ADDR_TSEL:
        n.table_select = control.clamp_n(data)
    elif address == control.ADDR_TBAND:
        table_write = ("table_band", select, data & 31)
    elif address == control.ADDR_TINTEG:
        table_write = ("table_integ", select, data & 1023)
    elif address == control.ADDR_TSTEP:
        if not data & 0x8000:
            n.step_select = data & 31
        elif o.step_select < STEPS:
            table_write = ("steps", o.step_select, data & 511)
    elif address == control.ADDR_TGAIN:
        table_write = ("table_gain", select, data & 255)
    elif address == control.ADDR_KP:
        n.kp = data & 255
        n.kshift = (data >> 8) & 15
    elif address == control.ADDR_SAT:
        n.saturation = min(data & 63, control.SATURATION_MAX)
    elif address == control.ADDR_PRESET:
        if not o.auto:
            index = port_index(o)
            n.band = o.table_band[index]
            n.gain = o.table_gain[index]
    elif address == control.ADDR_VIEW:
        if not data & 0x8000:
            n.view = data & 15
        elif o.view == control.VIEW_WAIT:
            n.settle_wait = data & 0x7FFF
    return table_write


def place_write(n, table_write, table_taken, step_taken):
    """Place the register port's table or step write unless the sequence took that port."""
    if table_write is None:
        return
    name, index, value = table_write
    if name == "steps" and step_taken:
        return
    if name != "steps" and table_taken:
        return
    getattr(n, name)[index] = value


def read(o, address, live_drift):
    """The read multiplexer on the state before the edge."""
    index = port_index(o)
    if address == control.ADDR_CTRL:
        return (o.auto << 8) | (o.cal_fail << 7) | (o.cal_done << 6) | (o.locked << 5) | o.control
    if address == control.ADDR_NDIV:
        return o.target_n
    if address == control.ADDR_RANGE:
        return o.crange
    if address == control.ADDR_BAND:
        return o.band
    if address == control.ADDR_TSEL:
        return o.table_select
    if address == control.ADDR_TBAND:
        return o.table_band[index]
    if address == control.ADDR_TINTEG:
        return o.table_integ[index]
    if address == control.ADDR_TSTEP:
        return port_step(o)
    if address == control.ADDR_TGAIN:
        return o.table_gain[index]
    if address == control.ADDR_KP:
        return (o.kshift << 8) | o.kp
    if address == control.ADDR_SAT:
        return o.saturation
    if address == control.ADDR_PRESET:
        return o.gain
    if address == control.ADDR_VIEW:
        view = o.view
        if view == control.VIEW_FINE:
            return o.fine
        if view == control.VIEW_STATUS:
            return (o.fail_mask << 9) | (o.lost << 8) | (o.cal_fail << 7) | (o.cal_done << 6) \
                | (o.locked << 5) | o.state
        if view == control.VIEW_WAIT:
            return o.settle_wait
        if view == control.VIEW_DRIFT:
            return o.drift & 0xFFFF
        if view == control.VIEW_LIVE:
            return live_drift & 0xFFFF
        if view == control.VIEW_COUNT:
            return o.count
        return 0
    if address == control.ADDR_CODE:
        return o.last_code & 0xFFFF
    if address == control.ADDR_INTEG:
        return o.integ >> 10
    return o.integ & 1023
