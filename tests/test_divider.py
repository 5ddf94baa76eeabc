"""Shared divider and the gain normalisation's arithmetic"""

import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from shevrin import control
from shevrin.logic import divider, gain_cal

ROOT = Path(__file__).resolve().parents[1]

# Quotients of the three operations, as the testbench checks them on the RTL
KNOWN = [
    (23 << 10, 30, 785), (255 << 10, 1, 261120), (1 << 10, 1023, 1), (200 << 10, 7, 29257),
    (1022 * 100 + 300, 600, 170), (1022 * 1000 + 1000, 2000, 511), (1022 * 500 + 1000, 2000, 256),
    (1022 * 1023 + 1022, 2, 523264),
    (274536, 785, 349), (274536, 538, 510), (274536, 183024, 1), (274536, 262143, 1),
    (0xFFFFF, 3, 349525), (0xFFFFF, 0x3FFFF, 4)]

# The calibration's g word before the divider was narrowed: sixteen 2^18 / T rates, times kp
WIDE_NUMERATOR = 1124500528

# Ramp periods in reference cycles: the committed plants give 18 to 34 (model, slow to fast)
CORNER_PERIODS = range(18, 35)
WIDE_PERIODS = range(8, 101)


def misses(function):
    """The known quotients that a division function gets wrong."""
    return [(numerator, denominator, expected) for numerator, denominator, expected in KNOWN
            if function(numerator, denominator) != expected]


def wide_gain(periods, kp):
    """The g word and its unrounded value from the 32-bit divider."""
    product = sum(262144 // period for period in periods) * kp
    return min(max((WIDE_NUMERATOR + product) // (2 * product), 1), 255), WIDE_NUMERATOR / (2 * product)


def narrow_gain(periods, kp):
    """The g word and its unrounded value from the 20-bit divider, as the logic forms them."""
    rate_sum = sum(divider.divide(kp << gain_cal.RATE_SHIFT, period) for period in periods)
    divisor = rate_sum >> gain_cal.SUM_SHIFT
    quotient = divider.divide(gain_cal.GAIN_NUMERATOR, divisor)
    return gain_cal.gain_word(quotient), gain_cal.GAIN_NUMERATOR / (2 * divisor)


def exact_gain(periods, kp):
    return WIDE_NUMERATOR / (2 * kp * 262144 * sum(1 / period for period in periods))


def worst_narrowing(periods):
    """The largest relative error of the unrounded g, and the largest word difference from the 32-bit
    divider, over pairs of adjacent ramp periods and every kp whose g lies within the word."""
    error, step, where = 0.0, 0, None
    for period in periods:
        for ramps in ((period,) * 16, (period, period + 1) * 8):
            for kp in range(1, 256):
                exact = exact_gain(ramps, kp)
                if not 1 <= exact <= 255.5:
                    continue
                word, value = narrow_gain(ramps, kp)
                wide_word, _ = wide_gain(ramps, kp)
                if abs(value / exact - 1) > error:
                    error, where = abs(value / exact - 1), (ramps[:2], kp, exact)
                step = max(step, abs(word - wide_word))
    return error, step, where


def test_divider_known_quotients():
    assert not misses(divider.divide)


@pytest.mark.parametrize("slip", [
    lambda numerator, denominator: 2 * (numerator // denominator),
    lambda numerator, denominator: numerator // denominator // 2,
    lambda numerator, denominator: ((numerator << 1) & 0xFFFFF) // denominator,
    lambda numerator, denominator: (numerator >> 1) // denominator,
    lambda numerator, denominator: numerator // max(denominator - 1, 1)])
def test_known_quotients_catch_a_slip(slip):
    assert misses(slip)


@pytest.mark.parametrize("numerator, denominator", [
    (100, 0), (100, -3), (1 << 20, 3), (-1, 3), (100, 1 << 18), (100.0, 3), (None, 3), (100, "3")])
def test_divider_refuses_zero_and_garbled_operands(numerator, denominator):
    with pytest.raises(ValueError):
        divider.divide(numerator, denominator)


@pytest.mark.parametrize("quotient, expected", [
    (0, 1), (1, 1), (2, 1), (3, 2), (349, 175), (350, 175), (351, 176), (508, 254), (509, 255), (510, 255),
    (511, 255), (274536, 255)])
def test_gain_word_rounds_and_clamps(quotient, expected):
    assert gain_cal.gain_word(quotient) == expected


def test_gain_of_a_typical_calibration():
    # sixteen ramps of 30 cycles at kp = 23: rates of 785, a sum of 12,560 and g = 175
    assert narrow_gain((30,) * 16, 23) == (175, 274536 / (2 * 785))
    assert narrow_gain((29, 31) * 8, 23)[0] == narrow_gain((31, 29) * 8, 23)[0] == 175
    assert narrow_gain((30,) * 16, 46)[0] == 87
    assert narrow_gain((15,) * 16, 23)[0] == 87


def test_narrowing_keeps_the_gain_well_inside_its_budget():
    for name, periods, bound in (("corners", CORNER_PERIODS, 0.0025), ("wide", WIDE_PERIODS, 0.003)):
        error, step, where = worst_narrowing(periods)
        print(f"{name}: T = {periods.start} to {periods.stop - 1}, kp = 1 to 255: unrounded g within "
              f"{100 * error:.3f}% (worst at ramps {where[0]}, kp {where[1]}, g {where[2]:.1f}), "
              f"words within {step} LSB of the 32-bit divider's")
        assert 0 < error < bound
        assert step <= 1


def test_worst_narrowing_reads_both_orders():
    assert worst_narrowing(range(18, 20))[:2] == worst_narrowing(range(19, 17, -1))[:2]
    assert worst_narrowing(range(30, 34))[0] != worst_narrowing(range(18, 22))[0]


def test_gain_calibration_fails_on_an_empty_rate_sum():
    for rate_sum, kp, failed in ((15, 23, True), (16, 23, False), (12560, 0, True), (12560, 23, False)):
        o = SimpleNamespace(state=control.GAIN_CALC, rate_sum=rate_sum, kp=kp, fail_mask=0)
        n = SimpleNamespace(**vars(o), cal_fail=0)
        ended = gain_cal.gain_cal(o, n, 0, 0, 2)
        print(f"rate sum {rate_sum}, kp {kp}: ended {ended}, cal_fail {n.cal_fail}")
        assert ended == failed and n.cal_fail == failed
        assert n.fail_mask == (4 if failed else 0)
        if not failed:
            assert n.state == control.GAIN_QUOTIENT and n.quotient == 274536 // (rate_sum >> 4)


def run_filter_bench(folder, divider_source):
    """The filter and divider testbench on the RTL with the given divider source."""
    compiler, runner = shutil.which("iverilog"), shutil.which("vvp")
    if compiler is None or runner is None:
        pytest.fail("iverilog and vvp must be on PATH")
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv")) if path.name != "shevrin_divider.sv"]
    replaced = folder / "shevrin_divider.sv"
    replaced.write_text(divider_source)
    image = folder / "filter_tb.vvp"
    compiled = subprocess.run([compiler, "-g2012", "-o", str(image), str(ROOT / "tests" / "filter_tb.sv"),
                               str(replaced), *sources], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    result = subprocess.run([runner, "-n", str(image)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return result.stdout


@pytest.mark.parametrize("last_step", [None, "6'd16", "6'd14"])
def test_rtl_divider_bit_count(tmp_path, last_step):
    source = (ROOT / "rtl" / "shevrin_divider.sv").read_text()
    original = "localparam logic [5:0] LAST_STEP = 6'd15;"
    assert original in source
    if last_step is not None:
        source = source.replace(original, f"localparam logic [5:0] LAST_STEP = {last_step};")
    output = run_filter_bench(tmp_path, source)
    failed = [line for line in output.splitlines() if line.startswith("FAIL") and "quotient" in line]
    print(f"last step {last_step or 'as designed'}: {len(failed)} quotients missed")
    if last_step is None:
        assert "ALL PASS" in output and not failed
    else:
        assert failed
