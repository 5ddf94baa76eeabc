"""Loop control logic, cycle by cycle"""

from dataclasses import dataclass

from shevrin.logic import band_search, drift, registers

INVERTED_TAPS = 0x555
INTEG_TOP = 523264
INTEG_RESET = 262144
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
COUNT_MAX = 8191
BIAS_CYCLES = 200
LOCK_CYCLES = 8192
RAMP_CYCLES = 1024
DIVIDE_CYCLES = 33
BLANK_CYCLES = 255
DRIFT_HIGH = 447
DRIFT_LOW = 64
LEVEL_HIGH = 2 * DRIFT_HIGH
LEVEL_LOW = 2 * DRIFT_LOW
LEVEL_TOP = 1022
GAIN_NUMERATOR = 1124500528
GAIN_OFFSET = 16
SETTLE_WAIT_RESET = 2048
INTEG_NEAR_TOP = 510 << 10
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


def decode(tdc_q, saturation):
    """The code and the integrator's linear code, in half steps, of one TDC word."""
    count = bin((tdc_q ^ INVERTED_TAPS) & 0xFFF).count("1")
    if count == 0:
        return -2 * saturation, -11
    if count == 12:
        return 2 * saturation, 9
    code = 2 * count - 13
    return code, code


def thermometer(fine):
    """fine_t of a fine word: one bit for each whole 64 below it."""
    return (1 << (fine >> 6)) - 1


def filter_next(integ, code, linear_code, gain, kp, kshift, run, offset, jump, adjust):
    """Integrator and fine word of one filter update; jump is None or the integrator to set."""
    proportional = -(code * gain * kp)
    integral = -(linear_code * gain * kp)
    increment = (integral + (1 << kshift)) >> (kshift + 1)
    if jump is not None:
        integ_sum = jump
    elif run:
        integ_sum = integ + increment + adjust
    else:
        integ_sum = integ + adjust
    integ = min(max(integ_sum, 0), INTEG_TOP)
    total = 2 * integ + (proportional if run and jump is None else 0)
    fine = ((total + 1024) >> 11) + offset
    return integ, min(max(fine, 0), 511)


class LoopFilter:
    """The proportional-integral filter, one update a falling edge."""

    def __init__(self):
        self.integ = INTEG_RESET
        self.fine = 256

    def next(self, code, linear_code, gain, kp, kshift, run=True, offset=0, jump=None, adjust=0):
        """Integrator and fine word after one update, without storing them."""
        return filter_next(self.integ, code, linear_code, gain, kp, kshift, run, offset, jump, adjust)

    def update(self, code, linear_code, gain, kp, kshift, run=True, offset=0, jump=None, adjust=0,
               load=None):
        """Apply one update; load replaces the integrator after the fine word is formed."""
        integ, self.fine = self.next(code, linear_code, gain, kp, kshift, run, offset, jump, adjust)
        self.integ = integ if load is None else min(load, INTEG_TOP)
        return self.integ, self.fine


def clamp_n(value):
    """A written N clamped into 5 to 10."""
    if value < 5:
        return 5
    if value > 10:
        return 10
    return value & 15


def divide(numerator, denominator):
    """The 32-bit sequential divider's quotient."""
    if denominator == 0:
        return 0xFFFFFFFF
    return (numerator // denominator) & 0xFFFFFFFF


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
        for name in ("state", "timer", "range_index", "best_range", "low", "high", "trial",
                     "best_band", "best_error", "settle_count", "at_top", "first_band", "count_zero",
                     "sum_before", "span_before", "retried", "rerun", "pass_", "rising", "started", "ramp",
                     "period", "rate_sum", "lock_count", "saturated_run", "end_run", "blank", "hold",
                     "failures", "searched", "halted", "lost", "fail_mask", "drift", "anchor",
                     "level", "level_band", "landing", "record_pending", "locked",
                     "cal_done", "cal_fail", "seq_bias", "seq_dco", "seq_settle", "seq_div_run",
                     "seq_run", "band_load", "band_value", "jump", "jump_value", "adjust", "offset",
                     "count_start", "count_long"):
            setattr(r, name, 0)
        r.cal_n = 5
        # Frequency counter, shared arithmetic unit, data path
        r.counting = 0
        r.phase = 0
        r.counter_timer = 0
        r.last = 0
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

        edges = self._divided_count(o, n, div_rises)

        # Decode the captured TDC word
        count_ones = bin((o.capture ^ INVERTED_TAPS) & 0xFFF).count("1")
        code, linear_code = decode(o.capture, o.saturation)
        saturated_low = count_ones == 0
        saturated_high = count_ones == 12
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

        # Join the write ports, the anchor and the drift record of the cycle
        registers.place_write(n, table_write, n.table_taken, n.step_taken)
        drift.land(o, n, n.record, o.auto and not start and not stop)
        if start:
            n.drift = 0
            registers.clear_tables(n)

        self._reference_count(o, n, n.window_sync1, edges)

        # Filter
        run = o.seq_run if o.auto else (o.control >> 4) & 1
        n.integ, n.fine = filter_next(o.integ, code, linear_code, o.gain, o.kp, o.kshift, run,
                                      o.offset, o.jump_value if o.jump else None, o.adjust)
        if not o.auto and write_preset:
            n.integ = min(o.table_integ[registers.port_index(o)] << 9, INTEG_TOP)

        # Capture, read back and the divider release
        n.capture = tdc_q & 0xFFF
        n.last_code = code
        n.rdata = registers.read(o, address, drift.adder(o, n.record))
        n.div_rst_n = n.seq_div_run if n.auto else (n.control >> 3) & 1

        self.r = n
        self.outputs = self._outputs(n)
        return self.outputs

    # Frequency counter (shevrin_freq_counter)

    @staticmethod
    def _divided_count(o, n, div_rises):
        """Count the divided clock edges of the interval, which see the window and the gate of the last edge.

        The edge counter is clocked only while the counter runs, its synchroniser always."""
        sync0, sync1, edges = o.window_sync0, o.window_sync1, o.edges
        for _ in range(div_rises):
            if o.counting:
                if sync1:
                    edges = (edges + 1) & COUNT_MAX
                elif sync0:
                    edges = 0
            sync0, sync1 = o.window, sync0
        n.window_sync0, n.window_sync1, n.edges = sync0, sync1, edges
        return edges

    @staticmethod
    def _reference_count(o, n, sync1, edges):
        """The reference side, clocked from a start until its done pulse has cleared, beside its synchroniser."""
        n.done_sync0 = sync1
        n.done_sync1 = o.done_sync0
        if not (o.count_start or o.phase != 0 or o.count_done):
            return
        n.count_done = 0
        phase = o.phase
        if phase == 0:
            if o.count_start:
                n.counting = 1
                n.phase = 1
                n.counter_timer = 0
                n.last = 1023 if o.count_long else 127
        elif phase == 1:
            if o.counter_timer == 7:
                n.phase = 2
                n.counter_timer = 0
                n.window = 1
                n.seen = 0
            else:
                n.counter_timer = o.counter_timer + 1
        elif phase == 2:
            if o.done_sync1:
                n.seen = 1
            if o.counter_timer == o.last:
                n.phase = 3
                n.counter_timer = 0
                n.window = 0
            else:
                n.counter_timer = o.counter_timer + 1
        else:
            if not o.done_sync1 or o.counter_timer == 63:
                n.counting = 0
                n.phase = 0
                n.count_done = 1
                n.count = edges if (o.seen and not o.done_sync1) else 0
            else:
                n.counter_timer = o.counter_timer + 1

    # Shared arithmetic unit (shevrin_divider)

    @staticmethod
    def _divide(n, numerator, denominator):
        """Start a division, whose quotient is read only once it is final, 34 cycles on."""
        n.quotient = divide(numerator & 0xFFFFFFFF, denominator & 0xFFFFFFFF)
        n.timer = 0

    @staticmethod
    def _next_n(n, o):
        """Move on to the lock of the next N, or finish after N = 10."""
        if o.cal_n == 10:
            n.state = FINISH
        else:
            n.cal_n = o.cal_n + 1
            n.retried = 0
            n.state = LOCK_START

    # Sequencer (shevrin_sequencer)

    def _sequence(self, o, n, in_window, saturated, saturated_low, saturated_high, write_ndiv, write_preset,
                  live, target, cal):
        """The sequencer's own states; the modules' states go to their groups."""
        state = o.state
        if state in BAND_SEARCH_STATES:
            band_search.band_search(o, n, cal, self._divide)
        elif state in GAIN_STATES:
            self._gain_cal(o, n, saturated_low, saturated_high, cal)
        elif state in PRESET_STATES:
            drift.preset(o, n, write_ndiv, write_preset, target, n.record)
        elif state == OPERATE:
            self._operate(o, n, in_window, saturated, write_ndiv, write_preset, live)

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
                band_search.start_steps(n)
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
                n.table_integ[cal] = o.integ >> 9
                n.table_band[cal] = o.band
                n.table_taken = 1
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

    # Gain normalisation (shevrin_gain_cal)

    def _gain_cal(self, o, n, saturated_low, saturated_high, cal):
        """The ramps, the rate sum and the g word."""
        state = o.state

        if state == GAIN_FIRST:
            n.ramp = (o.ramp + 1) & 0x7FF
            if saturated_low:
                n.rising = 1
                n.timer = 0
                n.offset = -1
                n.state = GAIN_DWELL
            elif o.ramp == RAMP_CYCLES - 1:
                n.cal_fail = 1
                n.fail_mask = o.fail_mask | (1 << cal)
                n.offset = 0
                self._next_n(n, o)

        elif state == GAIN_DWELL:
            if o.timer == o.pass_:
                n.offset = GAIN_OFFSET if o.rising else -GAIN_OFFSET
                n.ramp = 0
                n.period = 0
                n.started = 0
                n.state = GAIN_RAMP
            else:
                n.timer = o.timer + 1

        elif state == GAIN_RAMP:
            n.ramp = (o.ramp + 1) & 0x7FF
            if o.started and (saturated_high if o.rising else saturated_low):
                self._divide(n, 262144, o.period + 1)
                n.state = GAIN_DIVIDE
            elif o.ramp == RAMP_CYCLES - 1:
                n.cal_fail = 1
                n.fail_mask = o.fail_mask | (1 << cal)
                n.offset = 0
                self._next_n(n, o)
            elif o.started:
                n.period = (o.period + 1) & 0x7FF
            elif (not saturated_low) if o.rising else (not saturated_high):
                n.started = 1

        elif state == GAIN_DIVIDE:
            if o.timer == DIVIDE_CYCLES:
                n.rate_sum = (o.rate_sum + (o.quotient & 0x7FFFF)) & 0x3FFFFF
                if not o.rising and o.pass_ == 7:
                    n.offset = 0
                    n.state = GAIN_CALC
                else:
                    if not o.rising:
                        n.pass_ = o.pass_ + 1
                    n.rising = 1 - o.rising
                    n.offset = 1 if o.rising else -1
                    n.timer = 0
                    n.state = GAIN_DWELL
            else:
                n.timer = o.timer + 1

        elif state == GAIN_CALC:
            product = (o.rate_sum * o.kp) & 0x3FFFFFFF
            if product == 0:
                n.cal_fail = 1
                n.fail_mask = o.fail_mask | (1 << cal)
                self._next_n(n, o)
            else:
                self._divide(n, GAIN_NUMERATOR + product, product << 1)
                n.state = GAIN_QUOTIENT

        elif state == GAIN_QUOTIENT:
            if o.timer == DIVIDE_CYCLES:
                n.table_gain[cal] = min(max(o.quotient, 1), 255)
                n.table_taken = 1
                self._next_n(n, o)
            else:
                n.timer = o.timer + 1

    # Lock detect (shevrin_lock_detect)

    @staticmethod
    def _operate(o, n, in_window, saturated, write_ndiv, write_preset, live):
        n.seq_div_run = 1
        n.seq_run = int(o.hold <= 1)
        if o.hold:
            n.hold = o.hold - 1
        if not Controller._lock_detect(o, n, in_window, saturated, write_ndiv, write_preset, live):
            drift.drift_step(o, n)

    @staticmethod
    def _lock_detect(o, n, in_window, saturated, write_ndiv, write_preset, live):
        """Lock, blanking and loss of lock in operation; True when a hop, time-out or loss took the cycle."""
        if o.blank:
            n.blank = o.blank - 1
        if o.failures and not o.halted:
            n.timer = (o.timer + 1) & 0xFFFF
        integ_at_end = o.integ < 1024 or o.integ >= INTEG_NEAR_TOP
        loss_saturated = saturated and o.saturated_run == 7
        loss_end = integ_at_end and o.end_run == 15

        # Count the lock run
        if o.seq_run:
            if in_window:
                n.lock_count = o.lock_count if o.lock_count == 64 else o.lock_count + 1
            else:
                n.lock_count = 0
            if in_window and o.lock_count == 63:
                n.locked = 1
                n.failures = 0
                n.searched = 0

        # Count saturated codes and fine words at an end
        if o.blank == 0 and o.seq_run:
            n.saturated_run = (o.saturated_run if o.saturated_run == 7 else o.saturated_run + 1) if saturated else 0
            n.end_run = (o.end_run if o.end_run == 15 else o.end_run + 1) if integ_at_end else 0

        if write_ndiv or write_preset:
            if write_ndiv and o.locked:
                n.record = 1
            n.failures = 0
            n.searched = 0
            n.halted = 0
            n.state = PRESET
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
                n.state = PRESET
        else:
            return False
        return True
