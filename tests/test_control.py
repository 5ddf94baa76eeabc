"""Python copy of the loop control logic, held to the RTL"""

import shutil
import subprocess
from dataclasses import astuple, fields
from pathlib import Path

import pytest

from shevrin import control
from shevrin.logic import registers

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
NAMES = [item.name for item in fields(control.Outputs)]


def taps(count):
    return ((1 << count) - 1) ^ control.INVERTED_TAPS


def read_case(path):
    """Steps of a replay case as (tdc_q, div_rises, write, read)."""
    steps = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            continue
        tdc_q, rises, we, address, data, read = (int(word) for word in line.split())
        steps.append((tdc_q, rises, (address, data) if we else None, read))
    if not steps:
        raise ValueError(f"{path}: no steps")
    return steps


def replay_rtl(case, folder, gates=False):
    """Run the replay testbench on a case and return the RTL's outputs, one row a step.

    With gates, also return the count of clock gates open for the edge after each step."""
    compiler, runner = shutil.which("iverilog"), shutil.which("vvp")
    if compiler is None or runner is None:
        pytest.fail("iverilog and vvp must be on PATH")
    image = folder / "replay_tb.vvp"
    compiled = subprocess.run([compiler, "-g2012", "-o", str(image), str(ROOT / "tests" / "replay_tb.sv"),
                               *SOURCES], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    outputs = folder / "outputs.txt"
    gate_counts = folder / "gates.txt"
    extra = [f"+gates={gate_counts}"] if gates else []
    result = subprocess.run([runner, "-n", str(image), f"+inputs={case}", f"+outputs={outputs}", *extra],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout.strip().splitlines()[0] if result.stdout.strip() else "no output", flush=True)
    assert result.returncode == 0 and "FAIL" not in result.stdout, result.stdout + result.stderr
    rows = []
    for line in outputs.read_text().splitlines():
        row = [int(word) for word in line.split()]
        row[-1] -= 256 if row[-1] > 127 else 0
        rows.append(row)
    if gates:
        counts = [int(word) for word in gate_counts.read_text().split()]
        assert len(counts) == len(rows), f"{len(counts)} gate counts for {len(rows)} steps"
        return rows, counts
    return rows


def replay_python(steps):
    """The Python copy's outputs on the same steps, and its registers after every step."""
    controller = control.Controller()
    rows, states = [], []
    for tdc_q, rises, write, read in steps:
        rows.append(list(astuple(controller.step(tdc_q, rises, write, read))))
        states.append(controller.r)
    return rows, states


def compare(case, folder, gates=False):
    steps = read_case(case)
    print(f"{case.name}: {len(steps)} steps", flush=True)
    rtl = replay_rtl(case, folder, gates)
    if gates:
        rtl, counts = rtl
    python, states = replay_python(steps)
    assert len(rtl) == len(python), f"the RTL gave {len(rtl)} steps of {len(python)}"
    mismatches = [(index, NAMES[column], a, b) for index, (row_rtl, row_python) in enumerate(zip(rtl, python))
                  for column, (a, b) in enumerate(zip(row_rtl, row_python)) if a != b]
    print(f"{case.name}: {len(mismatches)} mismatched outputs", flush=True)
    assert not mismatches, f"first mismatches (step, output, RTL, Python): {mismatches[:5]}"
    return (states, counts) if gates else states


def quiet_lock(steps, states, ratio):
    """Steps locked in operation at ratio whose next edge carries no write, band step or failure count."""
    quiet = []
    for index, (now, after) in enumerate(zip(states, states[1:])):
        held = all(state.state == control.OPERATE and state.locked and state.n_sel == ratio
                   and not state.failures and not state.band_load and not state.adjust for state in (now, after))
        if held and steps[index + 1][2] is None:
            quiet.append(index)
    return quiet


def test_decode_known_codes():
    assert control.decode(taps(9), 32) == (5, 5)
    assert control.decode(taps(3), 32) == (-7, -7)
    assert control.decode(taps(6), 32) == (-1, -1)
    assert control.decode(taps(7), 32) == (1, 1)
    assert control.decode(taps(0), 32) == (-64, -11)
    assert control.decode(taps(12), 56) == (112, 9)
    # a bubble changes nothing, and the even taps are the inverted ones
    assert control.decode(0b0000_0111_1011 ^ 0x555, 32) == (-1, -1)
    assert control.decode((1 << 9) - 1, 32) != control.decode(taps(9), 32)


@pytest.mark.parametrize("integ, gain, count, expected_integ, expected_fine", [
    (262144, 64, 9, 262115, 252), (262144, 64, 3, 262184, 261), (262144, 64, 0, 262207, 302),
    (262144, 64, 12, 262092, 210), (262144, 32, 9, 262130, 254), (523264, 64, 0, 523264, 511),
    (0, 64, 12, 0, 0)])
def test_filter_matches_the_rtl_checks(integ, gain, count, expected_integ, expected_fine):
    loop = control.LoopFilter()
    loop.integ = integ
    code, linear = control.decode(taps(count), 32)
    assert loop.update(code, linear, gain, 23, 7) == (expected_integ, expected_fine)


def test_filter_commands():
    loop = control.LoopFilter()
    assert loop.next(5, 5, 64, 23, 7, run=False, offset=-4) == (262144, 252)
    assert loop.next(5, 5, 64, 23, 7, run=False, jump=100 * 1024) == (102400, 100)
    assert loop.next(0, 0, 64, 23, 7, run=False, adjust=-300 * 1024) == (0, 0)
    assert loop.next(-1, -1, 64, 23, 7, run=True, adjust=10 * 1024) == (272390, 267)


def test_filter_clamps_the_largest_kick():
    # S = 56, g = 255 and kp = 255 at the integrator's ends, where a 22-bit sum would wrap
    loop = control.LoopFilter()
    loop.integ = control.INTEG_TOP
    assert loop.update(-112, -11, 255, 255, 7) == (control.INTEG_TOP, 511)
    loop.integ = 0
    assert loop.update(112, 9, 255, 255, 7) == (0, 0)
    loop.integ = 262144
    assert loop.update(-112, -11, 255, 255, 7) == (264938, 511)
    assert control.KICK_MAX == (1 << 20) - 1


def test_filter_kshift_at_both_ends():
    loop = control.LoopFilter()
    assert loop.next(-7, -7, 64, 23, 0) == (267296, 266)
    assert loop.next(-64, -11, 255, 23, 15) == (262145, 439)
    assert loop.next(64, 9, 255, 23, 15) == (262143, 73)


def test_filter_rounds_half_away_from_zero():
    # g kp = 1472 = 23 x 2^6, so a code of one half step gives an increment of exactly 11.5 at kshift 6
    loop = control.LoopFilter()
    assert loop.next(-1, -1, 64, 23, 6) == (262156, 257)
    assert loop.next(1, 1, 64, 23, 6) == (262132, 255)


def test_filter_integrates_from_the_clamped_base():
    # A band step of -300 LSB from 100 LSB clamps the base at 0 before code -11 adds 63
    loop = control.LoopFilter()
    loop.integ = 100 * 1024
    assert loop.next(-11, -11, 64, 23, 7, adjust=-300 * 1024) == (63, 8)
    loop.integ = 500 * 1024
    assert loop.next(9, 9, 64, 23, 7, adjust=300 * 1024) == (control.INTEG_TOP - 52, 504)


def test_filter_takes_the_offset_only_with_the_loop_open():
    loop = control.LoopFilter()
    assert loop.next(5, 5, 64, 23, 7, run=False, offset=-4) == (262144, 252)
    assert loop.next(5, 5, 64, 23, 7, run=False, offset=4) == (262144, 260)
    assert loop.next(5, 5, 64, 23, 7, offset=-4) == loop.next(5, 5, 64, 23, 7)


def test_filter_rejects_a_garbled_update():
    loop = control.LoopFilter()
    for code, linear_code, kshift in ((0, 0, 7), (-13, -13, 7), (5, 5, 16), (5, 5, -1)):
        with pytest.raises(ValueError):
            loop.next(code, linear_code, 64, 23, kshift)


def test_loop_gain_follows_a_write():
    controller = control.Controller()
    idle = control.INVERTED_TAPS
    controller.step(idle, 0, (control.ADDR_KP, 0x0732))
    assert (controller.r.kp, controller.r.loop_gain) == (50, 1472)

    # Form g kp on the eighth edge after the write, and 2S g kp on the fourteenth
    for edge in range(1, 15):
        controller.step(idle, 0)
        print(f"edge {edge}: g kp {controller.r.loop_gain}, saturated kick {controller.r.kick_saturated}")
        assert controller.r.loop_gain == (3200 if edge >= 8 else 1472)
        assert controller.r.kick_saturated == (2 * 32 * 3200 if edge >= 14 else 94208)
    assert not controller.r.gain_busy

    # Saturate 2S g kp at the fine word's whole span, after a preset of g = 255 at N = 10
    for write in ((control.ADDR_SAT, 63), (control.ADDR_KP, 0x07FF), (control.ADDR_TSEL, 10),
                  (control.ADDR_TGAIN, 255), (control.ADDR_PRESET, 0)):
        controller.step(idle, 0, write)
    assert (controller.r.gain, controller.r.saturation, controller.r.loop_gain) == (255, 56, 3200)
    for _ in range(14):
        controller.step(idle, 0)
    assert (controller.r.loop_gain, controller.r.kick_saturated) == (65025, control.KICK_MAX)


def test_band_steps_of_the_shared_table():
    steps = [100 + 7 * band for band in range(31)]
    assert registers.band_steps(steps, 12) == (177, 184)
    assert registers.band_steps(steps, 0) == (0, 100)
    assert registers.band_steps(steps, 31) == (310, 0)


def operating(band=10, integer=300, steps=None):
    """A controller locked in operation at N = 10, past its blanking."""
    controller = control.Controller()
    r = controller.r
    r.auto, r.state, r.locked, r.blank, r.seq_run, r.seq_div_run = 1, control.OPERATE, 1, 0, 1, 1
    r.band, r.integ, r.fine = band, integer << 10, integer
    r.anchor = integer - 40
    if steps is not None:
        r.steps = list(steps)
    return controller


def test_a_step_above_255_lsb_is_kept_and_used():
    # Check the register port's round trip of a 9-bit step
    controller = control.Controller()
    controller.step(control.INVERTED_TAPS, 0, (control.ADDR_TSTEP, 9))
    controller.step(control.INVERTED_TAPS, 0, (control.ADDR_TSTEP, 0x8000 | 350))
    controller.step(control.INVERTED_TAPS, 0, read=control.ADDR_TSTEP)
    read = controller.step(control.INVERTED_TAPS, 0, read=control.ADDR_TSTEP).reg_rdata
    print(f"step 9 reads {read}")
    assert read == 350

    # Step from band 10 to band 9 with it, the integrator and the anchor on the same edge
    steps = [0] * 31
    steps[9], steps[10] = 350, 120
    controller = operating(band=10, integer=450, steps=steps)
    live = 450 - controller.r.anchor
    controller.step(taps(7), 10)
    r = controller.r
    print(f"request: band {r.band_value}, shift {r.adjust / 1024:+.0f} LSB")
    assert (r.band_load, r.band_value, r.adjust) == (1, 9, -350 << 10)
    integ_before, anchor_before = r.integ, r.anchor
    controller.step(taps(7), 10)
    r = controller.r
    print(f"landing: integrator {integ_before / 1024:.2f} to {r.integ / 1024:.2f}, anchor {anchor_before} to {r.anchor}")
    assert r.band == 9
    assert r.anchor == anchor_before - 350
    assert abs((r.integ >> 10) - (integ_before >> 10) + 350) <= 1
    assert abs((r.integ >> 10) - r.anchor - live) <= 1


def walked_preset(steps, stored_band, stored_integ, correction, drift):
    """Run a preset of N = 10 from its state and return (band, integrator in LSB, cycles)."""
    controller = control.Controller()
    r = controller.r
    r.auto, r.state, r.target_n, r.n_sel = 1, control.PRESET, 10, 10
    r.steps = list(steps)

    # Store the correction as the drift of a rerun, which the preset takes off
    r.table_band[5], r.table_integ[5], r.table_offset[5], r.drift = stored_band, stored_integ, -correction, drift
    for cycles in range(1, 100):
        controller.step(control.INVERTED_TAPS, 0)
        if controller.r.state == control.OPERATE:
            return controller.r.band_value, controller.r.jump_value / 1024, cycles
    raise AssertionError("the preset did not end within 100 cycles")


def test_a_hop_after_drift_uses_each_band_s_own_step():
    steps = [100 + 7 * band for band in range(31)]

    # Walk 1,100 LSB down over bands 20, 19 and 18: 233, 226 and 219 LSB
    band, integ, cycles = walked_preset(steps, 20, 400, 0, 900)
    print(f"after +900 LSB: band {band}, integrator {integ:.1f}, {cycles} cycles")
    assert (band, integ) == (17, 1100 - 233 - 226 - 219)
    assert cycles <= 10

    # Walk -300 LSB up over bands 20 and 21: 240 and 247 LSB, from a stored 200.5 LSB
    band, integ, cycles = walked_preset(steps, 20, 401, -100, -300)
    print(f"after -300 LSB with a correction of -100: band {band}, integrator {integ:.1f}, {cycles} cycles")
    assert (band, integ) == (22, 200.5 - 400 + 240 + 247)

    # Stop at a band whose step was not measured, and clamp there
    steps[18] = 0
    band, integ, _ = walked_preset(steps, 20, 400, 0, 900)
    print(f"with step 18 missing: band {band}, integrator {integ:.1f}")
    assert (band, integ) == (19, 511)


@pytest.mark.parametrize("stored_integ, drift, expected", [
    # stored integrator in half LSB, drift in LSB, landed integrator in LSB
    (401, 0, 200.5), (401, -900, 0.0), (401, 900, 511.0), (400, -900, 0.0)])
def test_a_preset_clamps_at_the_fine_word_ends(stored_integ, drift, expected):
    # Leave no step around band 20, so that the preset cannot walk
    steps = [100 + 7 * band for band in range(31)]
    steps[19] = steps[20] = 0
    band, integ, _ = walked_preset(steps, 20, stored_integ, 0, drift)
    print(f"stored {stored_integ / 2:.1f} LSB, drift {drift}: band {band}, integrator {integ:.1f}")
    assert (band, integ) == (20, expected)


@pytest.mark.parametrize("live, recorded", [(40, 40), (-41, -41), (2047, 2047), (2048, 2047), (3000, 2047),
                                            (-2048, -2048), (-2049, -2048), (-3000, -2048)])
def test_a_hop_records_the_drift_saturated_at_twelve_bits(live, recorded):
    controller = operating(band=10, integer=300)
    controller.r.anchor = 300 - live
    controller.step(taps(7), 10, (control.ADDR_NDIV, 6))
    print(f"live drift {live}: recorded {controller.r.drift}")
    assert controller.r.drift == recorded


def test_the_rtl_saturates_the_drift_and_clamps_the_preset(tmp_path):
    # Run the drift block's own testbench, whose known answers span the record and the level
    compiler, runner = shutil.which("iverilog"), shutil.which("vvp")
    if compiler is None or runner is None:
        pytest.fail("iverilog and vvp must be on PATH")
    image = tmp_path / "drift_tb.vvp"
    sources = [ROOT / "tests" / "drift_tb.sv", ROOT / "rtl" / "shevrin_drift.sv", ROOT / "rtl" / "shevrin_clock_gate.sv"]
    compiled = subprocess.run([compiler, "-g2012", "-o", str(image), *map(str, sources)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run([runner, "-n", str(image)], capture_output=True, text=True, timeout=60)
    lines = result.stdout.splitlines()
    print("\n".join(line for line in lines if "checks" in line or line.startswith("FAIL")))
    assert result.returncode == 0
    assert "32 checks, 0 failures" in lines and "PASS" in lines, result.stdout


@pytest.mark.parametrize("delay", [0, 1])
def test_an_n_write_in_the_cycle_of_a_drift_step_records_the_drift(delay):
    steps = [0] * 31
    steps[9] = 177
    controller = operating(band=10, integer=450, steps=steps)
    live = 450 - controller.r.anchor
    if delay:
        controller.step(taps(7), 10)
        assert controller.r.adjust == -177 << 10
    controller.step(taps(7), 10, (control.ADDR_NDIV, 6))
    for _ in range(3):
        controller.step(taps(7), 10)
    r = controller.r
    print(f"write {delay} cycles after the request: live drift {live}, recorded {r.drift}, band {r.band}")
    assert abs(r.drift - live) <= 1
    assert r.band == (9 if delay else 10)


@pytest.mark.parametrize("counts, expected", [
    # previous band at fine 0 and 511, this band at fine 0 and 511, expected step
    ((1080, 1230, 1000, 1150), 273), ((1000, 1150, 1080, 1230), 0), ((1080, 1230, 1150, 1000), 0),
    ((2600, 2900, 1000, 1150), 511), ((1080, 1230, 1001, 1150), 272)])
def test_band_step_from_its_counts(counts, expected):
    before_zero, before_top, zero, top = counts
    controller = control.Controller()
    r = controller.r
    r.auto, r.state, r.low, r.at_top = 1, control.STEP_WAIT, 12, 1
    r.held, r.count, r.count_done = zero, top, 1
    r.sums, r.spans, r.before_valid = before_zero + before_top, before_top - before_zero, 1

    # Form the step over the 34-cycle wait, and write it once its division is done
    for _ in range(1 + 34 + 16 + control.DIVIDE_CYCLES):
        controller.step(control.INVERTED_TAPS, 0)
    print(f"counts {counts}: step {controller.r.steps[11]}, state {controller.state_name()}")
    assert controller.r.steps[11] == expected
    assert controller.state_name() in ("STEP_ISSUE", "STEP_SETTLE")
    assert controller.r.low == 13


def test_band_step_numerator_fits_20_bits():
    # The largest pair of spans with a difference just below a full step
    pair = 1022
    numerator = 1022 * (pair - 1) + pair
    print(f"largest numerator {numerator}")
    assert numerator < 1 << 20
    assert control.divide(numerator, 2 * pair) == 511


def test_loop_gain_restarts_on_a_write():
    controller = control.Controller()
    idle = control.INVERTED_TAPS
    controller.step(idle, 0, (control.ADDR_KP, 0x0732))
    for _ in range(5):
        controller.step(idle, 0)

    # Write kp again before g kp is taken, so that the first run never lands
    controller.step(idle, 0, (control.ADDR_KP, 0x0701))
    for edge in range(1, 15):
        controller.step(idle, 0)
        assert controller.r.loop_gain == (64 if edge >= 8 else 1472), edge
    assert controller.r.kick_saturated == 2 * 32 * 64


@pytest.mark.parametrize("gain, kp, saturation", [(0, 0, 0), (1, 1, 1), (64, 23, 32), (70, 23, 40),
                                                  (255, 255, 56), (189, 50, 56), (255, 1, 3), (3, 255, 17)])
def test_loop_gain_products(gain, kp, saturation):
    # The unit's g kp and saturated kick against plain products, unequal factors in both orders
    controller = control.Controller()
    idle = control.INVERTED_TAPS
    for write in ((control.ADDR_SAT, saturation), (control.ADDR_KP, 0x0700 | kp), (control.ADDR_TSEL, 10),
                  (control.ADDR_TGAIN, gain), (control.ADDR_PRESET, 0)):
        controller.step(idle, 0, write)
    for _ in range(14):
        controller.step(idle, 0)
    assert controller.r.loop_gain == gain * kp
    assert controller.r.kick_saturated == min(2 * saturation * gain * kp, control.KICK_MAX)




def test_reset_state():
    controller = control.Controller()
    outputs = controller.step(control.INVERTED_TAPS, 0)
    print(outputs)
    assert (outputs.bias_en, outputs.dco_en, outputs.settle, outputs.div_rst_n, outputs.locked,
            outputs.cal_done, outputs.cal_fail) == (0, 0, 0, 0, 0, 0, 0)
    assert (outputs.band, outputs.fine, outputs.n_sel, outputs.crange) == (16, 256, 10, 0)
    assert controller.state_name() == "IDLE"


def test_start_up_timing():
    controller = control.Controller()
    outputs = controller.step(control.INVERTED_TAPS, 0, (control.ADDR_CTRL, control.CTRL_AUTO))
    assert (outputs.bias_en, outputs.settle, outputs.dco_en) == (1, 1, 0)
    cycles = 1
    while not controller.step(control.INVERTED_TAPS, 0).dco_en:
        cycles += 1
    print(f"DCO enabled {cycles} cycles after the bias")
    assert cycles == control.BIAS_CYCLES
    assert controller.outputs.div_rst_n == 0


@pytest.mark.parametrize("rises, expected", [(1, 128), (2, 256), (0, 0)])
def test_frequency_count_known_rate(rises, expected):
    controller = control.Controller()
    controller.step(control.INVERTED_TAPS, 0, (control.ADDR_CTRL, control.CTRL_AUTO))
    cycles = 0
    while controller.state_name() != "RANGE_WAIT" or not controller.r.count_done:
        controller.step(control.INVERTED_TAPS, rises)
        cycles += 1
        assert cycles < 1000
    print(f"{rises} edges a cycle: count {controller.r.count} after {cycles} cycles")
    assert controller.r.count == expected


def test_manual_mode_hands_over_the_enables():
    controller = control.Controller()
    outputs = controller.step(control.INVERTED_TAPS, 0, (control.ADDR_CTRL, 0x1F))
    assert (outputs.bias_en, outputs.dco_en, outputs.settle, outputs.div_rst_n) == (1, 1, 1, 1)
    for _ in range(100):
        outputs = controller.step(taps(7), 3)
    assert (outputs.locked, outputs.cal_done, controller.state_name()) == (0, 0, "IDLE")


def test_replay_operation(tmp_path):
    states, gates = compare(CASES / "replay_operation.txt", tmp_path, gates=True)

    # Check that the case holds what it claims
    names = {control.STATE_NAMES[state.state] for state in states}
    operating = [state for state in states if state.state == control.OPERATE]
    ratios = {state.n_sel for state in operating}
    assert {"BIAS", "RANGE_WAIT", "SEARCH_WAIT", "STEP_WAIT", "LOCK_RUN", "GAIN_RAMP", "OPERATE"} <= names
    assert states[-1].cal_done and states[-1].locked and not states[-1].cal_fail
    assert {6, 10} <= ratios
    steps = sum(1 for before, after in zip(states, states[1:])
                if before.state == after.state == control.OPERATE and after.band != before.band
                and after.n_sel == before.n_sel)
    print(f"drift steps: {steps}, lost: {states[-1].lost}, reruns: "
          f"{sum(1 for state in states if state.rerun and state.state == control.SEARCH_ISSUE)}")
    assert steps >= 1
    assert states[-1].lost
    assert any(state.rerun for state in states)

    # Check that every clock gate stays shut in lock at N = 10
    quiet = quiet_lock(read_case(CASES / "replay_operation.txt"), states, 10)
    open_steps = [index for index in quiet if gates[index]]
    print(f"quiet lock at N = 10: {len(quiet)} steps, {len(open_steps)} with a gate open")
    assert len(quiet) >= 500
    assert not open_steps, f"gates open in lock at steps {open_steps[:5]}"
    searching = [index for index, (now, after) in enumerate(zip(states, states[1:]))
                 if now.state in control.BAND_SEARCH_STATES and after.state in control.BAND_SEARCH_STATES]
    assert searching and all(gates[index] for index in searching)


def test_replay_failure(tmp_path):
    states = compare(CASES / "replay_failure.txt", tmp_path)
    assert states[-1].cal_fail and states[-1].fail_mask == 1


def test_replay_registers(tmp_path):
    states = compare(CASES / "replay_registers.txt", tmp_path)
    names = {control.STATE_NAMES[state.state] for state in states}
    assert {"IDLE", "BIAS", "RANGE_WAIT"} <= names


def test_garbled_case_fails(tmp_path):
    case = tmp_path / "garbled.txt"
    case.write_text("# garbled\n1365 0 0 0 0 0\n1365 0 0 0\n")
    with pytest.raises(AssertionError):
        replay_rtl(case, tmp_path)
    with pytest.raises(ValueError):
        read_case(case)
