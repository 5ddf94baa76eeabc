"""Loop control logic, cycle by cycle"""

from dataclasses import dataclass

from .logic import band_search, drift, freq_counter, loop_filter, loop_gain, registers, sequencer, tdc_decode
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
(ADDR_CTRL, ADDR_NDIV, ADDR_RANGE, ADDR_BAND, ADDR_TSEL, ADDR_TBAND, ADDR_TINTEG, ADDR_TSTEP,
 ADDR_TGAIN, ADDR_KP, ADDR_SAT, ADDR_PRESET, ADDR_VIEW, ADDR_CODE, ADDR_INTEG, ADDR_IFRAC) = range(16)
CTRL_AUTO = 0x100

# Items behind the view register
VIEW_FINE, VIEW_STATUS, VIEW_WAIT, VIEW_DRIFT, VIEW_LIVE, VIEW_COUNT = 0, 1, 2, 5, 6, 7

# Sequencer states
STATE_NAMES = ["IDLE", "BIAS", "RANGE_ISSUE", "RANGE_WAIT", "RANGE_DONE", "SEARCH_ISSUE",
               "SEARCH_WAIT", "NEIGHBOUR_ISSUE", "NEIGHBOUR_WAIT", "SETTLE_WAIT", "STEP_ISSUE",
               "STEP_WAIT", "STEP_SETTLE", "STEP_QUOTIENT", "LOCK_START", "LOCK_RUN", "GAIN_FIRST",
               "GAIN_DWELL", "GAIN_RAMP", "GAIN_DIVIDE", "GAIN_CALC", "GAIN_QUOTIENT", "FINISH",
               "PRESET", "OPERATE", "PRESET_STEP", "PRESET_DRIFT"]
(IDLE, BIAS, RANGE_ISSUE, RANGE_WAIT, RANGE_DONE, SEARCH_ISSUE, SEARCH_WAIT, NEIGHBOUR_ISSUE,
 NEIGHBOUR_WAIT, SETTLE_WAIT, STEP_ISSUE, STEP_WAIT, STEP_SETTLE, STEP_QUOTIENT, LOCK_START,
 LOCK_RUN, GAIN_FIRST, GAIN_DWELL, GAIN_RAMP, GAIN_DIVIDE, GAIN_CALC, GAIN_QUOTIENT, FINISH,
 PRESET, OPERATE, PRESET_STEP, PRESET_DRIFT) = range(len(STATE_NAMES))

# Sequence constants, as in the RTL
COUNT_TARGET = 128
BIAS_CYCLES = 200
DRIFT_HIGH = 447
DRIFT_LOW = 64
SETTLE_WAIT_RESET = 2048
BAND_SEARCH_STATES = (RANGE_ISSUE, RANGE_WAIT, RANGE_DONE, SEARCH_ISSUE, SEARCH_WAIT, NEIGHBOUR_ISSUE,
                      NEIGHBOUR_WAIT, STEP_ISSUE, STEP_WAIT, STEP_SETTLE, STEP_QUOTIENT)
GAIN_STATES = (GAIN_FIRST, GAIN_DWELL, GAIN_RAMP, GAIN_DIVIDE, GAIN_CALC, GAIN_QUOTIENT)
PRESET_STATES = (PRESET, PRESET_DRIFT, PRESET_STEP)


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


def band_and_jump(n, band, integ):
    """Ask for a band and an integrator jump, carried out together on the next update."""
    n.band_load = 1
    n.band_value = band
    n.jump = 1
    n.jump_value = integ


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
        registers.reset_tables(r)
        # Sequencer
        for name in ("state", "timer", "low", "index", "best_band", "held", "sums", "spans", "at_top",
                     "empty", "before_valid", "step_pending", "step_value", "retried", "rerun", "pass_",
                     "rising", "started", "ramp",
                     "period", "rate_sum", "lock_count", "saturated_run", "end_run", "blank", "hold",
                     "failures", "searched", "halted", "lost", "fail_mask", "drift", "anchor",
                     "level_band", "landing", "record_pending", "locked",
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

    def step(self, tdc_q: int, div_rises: int, write: tuple[int, int] | None = None,
             read: int = ADDR_CTRL) -> Outputs:
        """Advance one falling edge of clk_ref and return the outputs just after it.

        read is the register address presented when there is no write."""
        o = self.r
        if write is not None:
            write = (write[0] & 15, write[1] & 0xFFFF)

        n = Registers()
        n.__dict__ = o.__dict__.copy()
        registers.copy_tables(o, n)
        n.record = n.table_taken = n.step_taken = 0
        band_search.land_step(o, n)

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
        live = o.n_sel - 5
        target = o.target_n - 5
        cal = o.cal_n - 5

        table_write = registers.write(o, n, address, data, written_n) if we else None

        # Carry out last cycle's band command, clear the one-cycle commands
        if o.band_load:
            n.band = o.band_value
        n.band_load = 0
        n.jump = 0
        n.adjust = 0
        n.count_start = 0
        n.landing = drift.LAND_NONE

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
            n.step_pending = 0
        elif stop or not o.auto:
            n.state = IDLE
            n.step_pending = 0
            n.seq_bias = 0
            n.seq_dco = 0
            n.seq_settle = 0
            n.seq_div_run = 0
            n.seq_run = 0
            n.offset = 0
            n.locked = 0
        else:
            sequencer.sequence(o, n, in_window, saturated, saturated_low, saturated_high, write_ndiv, write_preset,
                               live, target, cal)

        # Join the write ports, the anchor and the drift record of the cycle
        registers.place_write(n, table_write, n.table_taken, n.step_taken)
        drift.land(o, n, n.record, o.auto and not start and not stop)
        if start:
            n.drift = 0
            registers.clear_tables(n)

        freq_counter.reference_count(o, n, n.window_sync1, edges)

        # Filter and loop gain
        run = o.seq_run if o.auto else (o.control >> 4) & 1
        loop_filter.update(o, n, linear_code, saturated, run)
        if not o.auto and write_preset:
            n.integ = min(o.table_integ[registers.port_index(o)] << 9, INTEG_TOP)
        loop_gain.update(o, n, we and address in (ADDR_KP, ADDR_SAT, ADDR_PRESET))

        # Capture, read back and the divider release
        tdc_decode.capture(n, tdc_q)
        n.last_code = code
        n.rdata = registers.read(o, address, drift.adder(o))
        n.div_rst_n = n.seq_div_run if n.auto else (n.control >> 3) & 1

        self.r = n
        self.outputs = self._outputs(n)
        return self.outputs
