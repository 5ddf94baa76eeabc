"""Loop control logic, cycle by cycle"""

from dataclasses import dataclass

from .logic import divider, freq_counter, gain_cal, lock_detect, loop_filter, loop_gain, tdc_decode
from .logic.divider import DIVIDE_CYCLES, divide  # noqa: F401
from .logic.freq_counter import COUNT_MAX  # noqa: F401
from .logic.gain_cal import GAIN_NUMERATOR, GAIN_OFFSET, RAMP_CYCLES  # noqa: F401
from .logic.lock_detect import BLANK_CYCLES, INTEG_NEAR_TOP, LOCK_CYCLES  # noqa: F401
from .logic.loop_filter import INTEG_RESET, INTEG_TOP, LoopFilter, filter_next, thermometer
from .logic.loop_gain import KICK_MAX
from .logic.tdc_decode import INVERTED_TAPS, decode

INTEG_CENTRE = 262144
SATURATION_MAX = 56

# Falling edges of clk_ref from the release of rst_n to the first one that Controller.step() models
RESET_SYNC_CYCLES = 2

# Register addresses
(ADDR_CTRL, ADDR_NDIV, ADDR_RANGE, ADDR_BAND, ADDR_TSEL, ADDR_TBAND, ADDR_TINTEG, ADDR_TFRAC,
 ADDR_TGAIN, ADDR_KP, ADDR_SAT, ADDR_PRESET, ADDR_VIEW, ADDR_CODE, ADDR_INTEG, ADDR_IFRAC) = range(16)
CTRL_AUTO = 0x100

# Items behind the view register
(VIEW_FINE, VIEW_STATUS, VIEW_WAIT, VIEW_DOWN, VIEW_UP, VIEW_DRIFT, VIEW_LIVE, VIEW_COUNT, VIEW_FAR_DOWN,
 VIEW_FAR_UP) = range(10)

# Sequencer states
STATE_NAMES = ["IDLE", "BIAS", "RANGE_ISSUE", "RANGE_WAIT", "RANGE_DONE", "SEARCH_ISSUE",
               "SEARCH_WAIT", "NEIGHBOUR_ISSUE", "NEIGHBOUR_WAIT", "SETTLE_WAIT", "STEP_ISSUE",
               "STEP_WAIT", "STEP_DIVIDE", "STEP_QUOTIENT", "LOCK_START", "LOCK_RUN", "GAIN_FIRST",
               "GAIN_DWELL", "GAIN_RAMP", "GAIN_DIVIDE", "GAIN_CALC", "GAIN_QUOTIENT", "FINISH",
               "PRESET", "OPERATE", "PRESET_STEP"]
(IDLE, BIAS, RANGE_ISSUE, RANGE_WAIT, RANGE_DONE, SEARCH_ISSUE, SEARCH_WAIT, NEIGHBOUR_ISSUE,
 NEIGHBOUR_WAIT, SETTLE_WAIT, STEP_ISSUE, STEP_WAIT, STEP_DIVIDE, STEP_QUOTIENT, LOCK_START,
 LOCK_RUN, GAIN_FIRST, GAIN_DWELL, GAIN_RAMP, GAIN_DIVIDE, GAIN_CALC, GAIN_QUOTIENT, FINISH,
 PRESET, OPERATE, PRESET_STEP) = range(len(STATE_NAMES))

# Sequence constants, as in the RTL
COUNT_TARGET = 128
BIAS_CYCLES = 200
DRIFT_HIGH = 447
DRIFT_LOW = 64
SETTLE_WAIT_RESET = 2048
BAND_SEARCH_STATES = (RANGE_ISSUE, RANGE_WAIT, RANGE_DONE, SEARCH_ISSUE, SEARCH_WAIT, NEIGHBOUR_ISSUE,
                      NEIGHBOUR_WAIT, STEP_ISSUE, STEP_WAIT, STEP_DIVIDE, STEP_QUOTIENT)
GAIN_STATES = (GAIN_FIRST, GAIN_DWELL, GAIN_RAMP, GAIN_DIVIDE, GAIN_CALC, GAIN_QUOTIENT)
TABLES = ("table_band", "table_integ", "table_gain", "table_down", "table_up", "table_far_down",
          "table_far_up", "table_offset")


@dataclass
class Outputs:
    bias_en: int
    dco_en: int
    settle: int
    crange: int
    band: int
    fine_t: int
    fine_b: int
    n_sel: int
    div_rst_n: int
    locked: int
    cal_done: int
    cal_fail: int
    reg_rdata: int
    fine: int
    integ: int
    code: int


def clamp_n(value):
    """A written N clamped into 5 to 10."""
    if value < 5:
        return 5
    if value > 10:
        return 10
    return value & 15


def band_steps(band, calibrated, down, up, far_down, far_up):
    """Steps to the faster and the slower band of a band, from the four measured around the calibrated one."""
    distance = band - calibrated
    if distance <= -2:
        return far_down, far_down
    if distance == -1:
        return far_down, down
    if distance == 0:
        return down, up
    if distance == 1:
        return up, far_up
    return far_up, far_up


class Registers:
    """The logic's state, named after the RTL's registers, with one timer for the waits of the sequence."""


class Controller:
    """The control logic from the first falling edge after the reset release.

    It starts in manual mode; a write of CTRL with CTRL_AUTO set starts the calibration."""

    def __init__(self):
        self.reset()

    def reset(self):
        r = Registers()
        # Register file
        r.control = 0
        r.auto = 0
        r.target_n = 10
        r.n_sel = 10
        r.crange = 0
        r.band = 16
        r.table_select = 5
        r.gain = 64
        r.kp = 23
        r.kshift = 7
        r.saturation = 32
        r.view = VIEW_FINE
        r.settle_wait = SETTLE_WAIT_RESET
        r.table_band = [16] * 6
        r.table_integ = [INTEG_CENTRE] * 6
        r.table_gain = [64] * 6
        r.table_down = [0] * 6
        r.table_up = [0] * 6
        r.table_far_down = [0] * 6
        r.table_far_up = [0] * 6
        r.table_offset = [0] * 6
        # Sequencer
        for name in ("state", "timer", "range_index", "best_range", "low", "high", "trial",
                     "best_band", "best_error", "count_mid", "count_zero", "count_top", "count_down",
                     "count_up", "count_far_down", "count_far_up", "retried", "rerun", "pass_", "rising", "started", "ramp", "period",
                     "rate_sum", "lock_count", "saturated_run", "end_run", "blank", "hold",
                     "failures", "searched", "halted", "lost", "fail_mask", "drift", "anchor",
                     "step_level", "step_band", "locked",
                     "cal_done", "cal_fail", "seq_bias", "seq_dco", "seq_settle", "seq_div_run",
                     "seq_run", "band_load", "band_value", "jump", "jump_value", "adjust", "offset",
                     "count_start", "count_long"):
            setattr(r, name, 0)
        r.cal_n = 5
        # Frequency counter, shared arithmetic unit, data path
        r.counting = 0
        r.phase = 0
        r.counter_timer = 0
        r.long_held = 0
        r.window = 0
        r.seen = 0
        r.done_sync0 = 0
        r.done_sync1 = 0
        r.count_done = 0
        r.count = 0
        r.window_sync0 = 0
        r.window_sync1 = 0
        r.edges = 0
        r.quotient = 0
        r.capture = INVERTED_TAPS
        loop_gain.reset(r)
        r.last_code = 0
        r.integ = INTEG_RESET
        r.fine = 256
        r.rdata = 0
        r.div_rst_n = 0
        self.r = r
        self.outputs = self._outputs(r)

    def state_name(self):
        return STATE_NAMES[self.r.state]

    @staticmethod
    def _outputs(r):
        auto = r.auto
        return Outputs(
            bias_en=r.seq_bias if auto else r.control & 1,
            dco_en=r.seq_dco if auto else (r.control >> 1) & 1,
            settle=r.seq_settle if auto else (r.control >> 2) & 1,
            crange=r.crange, band=r.band, fine_t=thermometer(r.fine), fine_b=r.fine & 63,
            n_sel=r.n_sel, div_rst_n=r.div_rst_n, locked=r.locked, cal_done=r.cal_done,
            cal_fail=r.cal_fail, reg_rdata=r.rdata, fine=r.fine, integ=r.integ, code=r.last_code)

    @staticmethod
    def _read(o, address):
        """The read multiplexer on the state before the edge."""
        select = o.table_select - 5
        if address == ADDR_CTRL:
            return (o.auto << 8) | (o.cal_fail << 7) | (o.cal_done << 6) | (o.locked << 5) | o.control
        if address == ADDR_NDIV:
            return o.target_n
        if address == ADDR_RANGE:
            return o.crange
        if address == ADDR_BAND:
            return o.band
        if address == ADDR_TSEL:
            return o.table_select
        if address == ADDR_TBAND:
            return o.table_band[select]
        if address == ADDR_TINTEG:
            return o.table_integ[select] >> 10
        if address == ADDR_TFRAC:
            return o.table_integ[select] & 1023
        if address == ADDR_TGAIN:
            return o.table_gain[select]
        if address == ADDR_KP:
            return (o.kshift << 8) | o.kp
        if address == ADDR_SAT:
            return o.saturation
        if address == ADDR_PRESET:
            return o.gain
        if address == ADDR_VIEW:
            view = o.view
            if view == VIEW_FINE:
                return o.fine
            if view == VIEW_STATUS:
                return (o.fail_mask << 9) | (o.lost << 8) | (o.cal_fail << 7) | (o.cal_done << 6) \
                    | (o.locked << 5) | o.state
            if view == VIEW_WAIT:
                return o.settle_wait
            if view == VIEW_DOWN:
                return o.table_down[select]
            if view == VIEW_UP:
                return o.table_up[select]
            if view == VIEW_DRIFT:
                return (o.drift >> 10) & 0xFFFF
            if view == VIEW_LIVE:
                return ((o.integ - o.anchor) >> 10) & 0xFFFF
            if view == VIEW_COUNT:
                return o.count
            if view == VIEW_FAR_DOWN:
                return o.table_far_down[select]
            if view == VIEW_FAR_UP:
                return o.table_far_up[select]
            return 0
        if address == ADDR_CODE:
            return o.last_code & 0xFFFF
        if address == ADDR_INTEG:
            return o.integ >> 10
        return o.integ & 1023

    def step(self, tdc_q: int, div_rises: int, write: tuple[int, int] | None = None,
             read: int = ADDR_CTRL) -> Outputs:
        """Advance one falling edge of clk_ref and return the outputs just after it.

        read is the register address presented when there is no write."""
        o = self.r
        if write is not None:
            write = (write[0] & 15, write[1] & 0xFFFF)

        n = Registers()
        n.__dict__ = o.__dict__.copy()
        for name in TABLES:
            setattr(n, name, list(getattr(o, name)))

        edges = freq_counter.divided_count(o, n, div_rises)

        # Decode the captured TDC word
        code, linear_code, saturated_low, saturated_high = tdc_decode.captured(o)
        saturated = saturated_low or saturated_high
        in_window = code == 1 or code == -1

        # Decode the register write
        address, data = write if write is not None else (read, 0)
        we = write is not None
        write_ctrl = we and address == ADDR_CTRL
        start = write_ctrl and (data >> 8) & 1 and not o.auto
        stop = write_ctrl and not (data >> 8) & 1 and o.auto
        write_ndiv = we and address == ADDR_NDIV
        write_preset = we and address == ADDR_PRESET
        written_n = clamp_n(data)
        select = o.table_select - 5
        live = o.n_sel - 5
        target = o.target_n - 5
        cal = o.cal_n - 5

        if we:
            self._write(o, n, address, data, written_n, select, live)

        # Carry out last cycle's band command, clear the one-cycle commands
        if o.band_load:
            n.band = o.band_value
        n.band_load = 0
        n.jump = 0
        n.adjust = 0
        n.count_start = 0

        if start:
            n.state = BIAS
            n.timer = 0
            n.seq_bias = 1
            n.seq_settle = 1
            n.seq_dco = 0
            n.seq_div_run = 0
            n.seq_run = 0
            n.offset = 0
            n.locked = 0
            n.cal_done = 0
            n.cal_fail = 0
            n.lost = 0
            n.fail_mask = 0
            n.failures = 0
            n.searched = 0
            n.halted = 0
            n.rerun = 0
            n.drift = 0
            n.table_offset = [0] * 6
        elif stop or not o.auto:
            n.state = IDLE
            n.seq_bias = 0
            n.seq_dco = 0
            n.seq_settle = 0
            n.seq_div_run = 0
            n.seq_run = 0
            n.offset = 0
            n.locked = 0
        else:
            self._sequence(o, n, in_window, saturated, saturated_low, saturated_high, write_ndiv, write_preset,
                           live, target, cal)

        freq_counter.reference_count(o, n, n.window_sync1, edges)

        # Filter and loop gain
        run = o.seq_run if o.auto else (o.control >> 4) & 1
        loop_filter.update(o, n, linear_code, saturated, run)
        if not o.auto and write_preset:
            n.integ = min(o.table_integ[live], INTEG_TOP)
        loop_gain.update(o, n, we and address in (ADDR_KP, ADDR_SAT, ADDR_PRESET))

        # Capture, read back and the divider release
        tdc_decode.capture(n, tdc_q)
        n.last_code = code
        n.rdata = self._read(o, address)
        n.div_rst_n = n.seq_div_run if n.auto else (n.control >> 3) & 1

        self.r = n
        self.outputs = self._outputs(n)
        return self.outputs

    # Register file (shevrin_registers)

    @staticmethod
    def _write(o, n, address, data, written_n, select, live):
        """A write from the register port; the sequence's own updates follow it and win."""
        if address == ADDR_CTRL:
            n.control = data & 31
            n.auto = (data >> 8) & 1
        elif address == ADDR_NDIV:
            n.target_n = written_n
            if not o.auto:
                n.n_sel = written_n
        elif address == ADDR_RANGE:
            n.crange = data & 3
        elif address == ADDR_BAND:
            n.band = data & 31
        elif address == ADDR_TSEL:
            n.table_select = clamp_n(data)
        elif address == ADDR_TBAND:
            n.table_band[select] = data & 31
        elif address == ADDR_TINTEG:
            n.table_integ[select] = ((data & 511) << 10) | (o.table_integ[select] & 1023)
        elif address == ADDR_TFRAC:
            n.table_integ[select] = (o.table_integ[select] & ~1023) | (data & 1023)
        elif address == ADDR_TGAIN:
            n.table_gain[select] = data & 255
        elif address == ADDR_KP:
            n.kp = data & 255
            n.kshift = (data >> 8) & 15
        elif address == ADDR_SAT:
            n.saturation = min(data & 63, SATURATION_MAX)
        elif address == ADDR_PRESET:
            if not o.auto:
                n.band = o.table_band[live]
                n.gain = o.table_gain[live]
        elif address == ADDR_VIEW:
            if not data & 0x8000:
                n.view = data & 15
            elif o.view == VIEW_WAIT:
                n.settle_wait = data & 0x7FFF
            elif o.view == VIEW_DOWN:
                n.table_down[select] = data & 511
            elif o.view == VIEW_UP:
                n.table_up[select] = data & 511
            elif o.view == VIEW_FAR_DOWN:
                n.table_far_down[select] = data & 511
            elif o.view == VIEW_FAR_UP:
                n.table_far_up[select] = data & 511

    # Shared divider (shevrin_divider)

    _divide = staticmethod(divider.start)

    # Sequencer (shevrin_sequencer)

    @staticmethod
    def _next_n(n, o):
        """Move on to the next N, or finish after N = 10."""
        if o.cal_n == 10:
            n.state = FINISH
        else:
            n.cal_n = o.cal_n + 1
            n.trial = 0
            n.state = STEP_ISSUE

    def _sequence(self, o, n, in_window, saturated, saturated_low, saturated_high, write_ndiv, write_preset,
                  live, target, cal):
        """The sequencer's own states; the modules' states go to their groups."""
        state = o.state
        if state in BAND_SEARCH_STATES:
            self._band_search(o, n, cal)
        elif state in GAIN_STATES:
            if gain_cal.gain_cal(o, n, saturated_low, saturated_high, cal):
                self._next_n(n, o)
        elif state in (PRESET, PRESET_STEP):
            self._preset(o, n, write_ndiv, write_preset, target)
        elif state == OPERATE:
            lock_detect.operate(o, n, in_window, saturated, write_ndiv, write_preset, live, self._search_again,
                                self._drift_step)

        elif state == BIAS:
            if o.timer == BIAS_CYCLES - 1:
                n.seq_dco = 1
                n.range_index = 0
                n.state = RANGE_ISSUE
            else:
                n.timer = o.timer + 1

        elif state == SETTLE_WAIT:
            if o.timer >= o.settle_wait:
                n.cal_n = 5
                n.trial = 0
                n.state = STEP_ISSUE
            else:
                n.timer = o.timer + 1

        elif state == LOCK_START:
            n.band_load = 1
            n.band_value = o.best_band if o.retried else o.table_band[cal]
            n.jump = 1
            n.jump_value = INTEG_CENTRE
            n.gain = 64
            n.n_sel = o.cal_n
            n.seq_div_run = 0
            n.seq_run = 0
            n.hold = 3
            n.timer = 0
            n.lock_count = 0
            n.state = LOCK_RUN

        elif state == LOCK_RUN:
            n.seq_div_run = 1
            n.seq_run = int(o.hold <= 1)
            if o.hold:
                n.hold = o.hold - 1
            n.timer = (o.timer + 1) & 0xFFFF
            if o.seq_run and in_window and o.lock_count == 63:
                n.table_integ[cal] = o.integ
                n.table_band[cal] = o.band
                if o.rerun:
                    n.table_offset[cal] = -o.drift
                    n.state = FINISH
                else:
                    n.seq_run = 0
                    n.offset = -4
                    n.ramp = 0
                    n.pass_ = 0
                    n.rate_sum = 0
                    n.state = GAIN_FIRST
            elif o.timer == LOCK_CYCLES - 1:
                if not o.retried:
                    n.retried = 1
                    if o.integ >> 18:
                        n.best_band = o.band if o.band == 0 else o.band - 1
                    else:
                        n.best_band = o.band if o.band == 31 else o.band + 1
                    n.state = LOCK_START
                else:
                    n.cal_fail = 1
                    n.fail_mask = o.fail_mask | (1 << cal)
                    if o.rerun:
                        n.state = FINISH
                    else:
                        self._next_n(n, o)
            elif o.seq_run:
                n.lock_count = o.lock_count + 1 if in_window else 0

        elif state == FINISH:
            n.cal_done = 1
            n.rerun = 0
            n.state = PRESET

        else:
            n.state = IDLE

    # Band search (shevrin_band_search)

    def _band_search(self, o, n, cal):
        """Range pick, binary search, neighbour counts and the band steps with their division."""
        state = o.state
        count_error = abs(o.count - COUNT_TARGET)

        if state == RANGE_ISSUE:
            n.crange = o.range_index
            n.band_load = 1
            n.band_value = 16
            n.jump = 1
            n.jump_value = INTEG_CENTRE
            n.n_sel = 6
            n.seq_div_run = 1
            n.count_start = 1
            n.count_long = 0
            n.state = RANGE_WAIT

        elif state == RANGE_WAIT:
            if o.count_done:
                if o.range_index == 0 or count_error < o.best_error:
                    n.best_error = count_error
                    n.best_range = o.range_index
                if o.range_index == 3:
                    n.state = RANGE_DONE
                else:
                    n.range_index = o.range_index + 1
                    n.state = RANGE_ISSUE

        elif state == RANGE_DONE:
            n.crange = o.best_range
            n.cal_n = 5
            n.low = 0
            n.high = 31
            n.state = SEARCH_ISSUE

        elif state == SEARCH_ISSUE:
            if o.low < o.high:
                n.band_load = 1
                n.band_value = (o.low + o.high) >> 1
                n.jump = 1
                n.jump_value = INTEG_CENTRE
                n.n_sel = o.cal_n
                n.count_start = 1
                n.count_long = 0
                n.state = SEARCH_WAIT
            else:
                n.trial = 0
                n.best_error = 0x1FFF
                n.state = NEIGHBOUR_ISSUE

        elif state == SEARCH_WAIT:
            if o.count_done:
                if o.count > COUNT_TARGET:
                    n.low = (o.band + 1) & 31
                else:
                    n.high = o.band
                n.state = SEARCH_ISSUE

        elif state == NEIGHBOUR_ISSUE:
            candidate = o.low + o.trial - 1
            if o.trial == 3:
                n.table_band[cal] = o.best_band
                if o.rerun:
                    n.trial = 0
                    n.state = STEP_ISSUE
                elif o.cal_n == 10:
                    n.seq_settle = 0
                    n.timer = 0
                    n.state = SETTLE_WAIT
                else:
                    n.cal_n = o.cal_n + 1
                    n.low = 0
                    n.high = 31
                    n.state = SEARCH_ISSUE
            elif candidate < 0 or candidate > 31:
                n.trial = o.trial + 1
            else:
                n.band_load = 1
                n.band_value = candidate
                n.jump = 1
                n.jump_value = INTEG_CENTRE
                n.count_start = 1
                n.count_long = 0
                n.state = NEIGHBOUR_WAIT

        elif state == NEIGHBOUR_WAIT:
            if o.count_done:
                if count_error < o.best_error:
                    n.best_error = count_error
                    n.best_band = o.band
                n.trial = o.trial + 1
                n.state = NEIGHBOUR_ISSUE

        elif state == STEP_ISSUE:
            stored = o.table_band[cal]
            if o.trial == 7:
                n.trial = 0
                n.state = STEP_DIVIDE
            elif o.trial == 3 and stored == 0:
                n.count_down = o.count_mid
                n.trial = o.trial + 1
            elif o.trial == 4 and stored == 31:
                n.count_up = o.count_mid
                n.trial = o.trial + 1
            elif o.trial == 5 and (stored <= 1 or o.rerun):
                n.count_far_down = o.count_down
                n.trial = o.trial + 1
            elif o.trial == 6 and (stored >= 30 or o.rerun):
                n.count_far_up = o.count_up
                n.trial = o.trial + 1
            else:
                n.band_load = 1
                n.band_value = stored
                n.jump = 1
                n.jump_value = INTEG_CENTRE
                n.n_sel = o.cal_n
                n.count_start = 1
                n.count_long = 1
                n.state = STEP_WAIT
                if o.trial == 1:
                    n.jump_value = 0
                elif o.trial == 2:
                    n.jump_value = INTEG_TOP
                elif o.trial == 3:
                    n.band_value = stored - 1
                elif o.trial == 4:
                    n.band_value = stored + 1
                elif o.trial == 5:
                    n.band_value = stored - 2
                elif o.trial == 6:
                    n.band_value = stored + 2

        elif state == STEP_WAIT:
            if o.count_done:
                name = ("count_mid", "count_zero", "count_top", "count_down", "count_up", "count_far_down",
                        "count_far_up")[min(o.trial, 6)]
                setattr(n, name, o.count)
                n.trial = o.trial + 1
                n.state = STEP_ISSUE

        elif state == STEP_DIVIDE:
            span = o.count_top - o.count_zero
            difference = (o.count_down - o.count_mid, o.count_mid - o.count_up, o.count_far_down - o.count_down,
                          o.count_up - o.count_far_up)[min(o.trial, 3)]
            tables = (n.table_down, n.table_up, n.table_far_down, n.table_far_up)
            if o.trial == 4:
                n.retried = 0
                n.state = LOCK_START
            elif o.trial >= 2 and o.rerun:
                if o.trial == 2:
                    n.table_far_down[cal] = o.table_down[cal]
                else:
                    n.table_far_up[cal] = o.table_up[cal]
                n.trial = o.trial + 1
            elif span > 0 and difference > 0:
                self._divide(n, (difference << 10) - (difference << 1) + span, span << 1)
                n.state = STEP_QUOTIENT
            else:
                tables[min(o.trial, 3)][cal] = 0
                n.trial = o.trial + 1

        elif state == STEP_QUOTIENT:
            if o.timer == DIVIDE_CYCLES:
                tables = (n.table_down, n.table_up, n.table_far_down, n.table_far_up)
                tables[min(o.trial, 3)][cal] = min(o.quotient, 511)
                n.trial = o.trial + 1
                n.state = STEP_DIVIDE
            else:
                n.timer = o.timer + 1

    # Hop presets (shevrin_drift)

    @staticmethod
    def _preset(o, n, write_ndiv, write_preset, target):
        """Preset band, integrator and g of the target N, moved by the drift one band a cycle."""
        state = o.state
        if state == PRESET:
            band = o.table_band[target]
            level = o.table_integ[target] + o.table_offset[target] + o.drift
        else:
            band = o.step_band
            level = o.step_level
        down, up = band_steps(band, o.table_band[target], o.table_down[target], o.table_up[target],
                              o.table_far_down[target], o.table_far_up[target])
        again = False
        if level > DRIFT_HIGH << 10 and band != 0 and down != 0:
            band -= 1
            level -= down << 10
            again = level > DRIFT_HIGH << 10 and band != 0
        elif level < DRIFT_LOW << 10 and band != 31 and up != 0:
            band += 1
            level += up << 10
            again = level < DRIFT_LOW << 10 and band != 31
        integ = min(max(level, 0), INTEG_TOP)
        if write_ndiv or write_preset:
            n.state = PRESET
        elif again:
            n.step_band = band
            n.step_level = level
            n.state = PRESET_STEP
        else:
            n.band_load = 1
            n.band_value = band
            n.jump = 1
            n.jump_value = integ
            n.anchor = integ - o.drift
            n.gain = o.table_gain[target]
            n.n_sel = o.target_n
            n.seq_div_run = 0
            n.seq_run = 0
            n.hold = 3
            n.timer = 0
            n.blank = BLANK_CYCLES
            n.locked = 0
            n.lock_count = 0
            n.saturated_run = 0
            n.end_run = 0
            n.state = OPERATE

    @staticmethod
    def _search_again(o, n):
        """Open the loop and rerun the band search, band steps and lock for the target N."""
        n.timer = 0
        n.failures = 1
        n.searched = 1
        n.rerun = 1
        n.cal_n = o.target_n
        n.low = 0
        n.high = 31
        n.seq_run = 0
        n.state = SEARCH_ISSUE

    # Drift tracking (shevrin_drift)

    @staticmethod
    def _drift_step(o, n, live):
        """Step one band before the fine word reaches an end, and shift the integrator by that band's step."""
        integer = o.integ >> 10
        step_down, step_up = band_steps(o.band, o.table_band[live], o.table_down[live], o.table_up[live],
                                        o.table_far_down[live], o.table_far_up[live])
        if o.locked and o.blank == 0 and integer >= DRIFT_HIGH and o.band != 0 and step_down != 0:
            n.band_load = 1
            n.band_value = o.band - 1
            n.adjust = -(step_down << 10)
            n.anchor = o.anchor - (step_down << 10)
            n.blank = BLANK_CYCLES
            n.saturated_run = 0
            n.end_run = 0
        elif o.locked and o.blank == 0 and integer < DRIFT_LOW and o.band != 31 and step_up != 0:
            n.band_load = 1
            n.band_value = o.band + 1
            n.adjust = step_up << 10
            n.anchor = o.anchor + (step_up << 10)
            n.blank = BLANK_CYCLES
            n.saturated_run = 0
            n.end_run = 0
