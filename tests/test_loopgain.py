"""Phase-domain loop gain"""

import pytest

from shevrin import loopgain


def test_design_point_matches_the_plan():
    bandwidth, peaking, margin = loopgain.figures(0.09 / loopgain.KP)
    assert bandwidth == pytest.approx(1.94e6, rel=0.02)
    assert peaking == pytest.approx(0.57, abs=0.05)
    assert margin == pytest.approx(74.7, abs=0.5)


def test_gain_error_moves_bandwidth_as_the_plan_says():
    low, _, _ = loopgain.figures(0.85 * 0.09 / loopgain.KP)
    high, _, _ = loopgain.figures(1.15 * 0.09 / loopgain.KP)
    assert low == pytest.approx(1.60e6, rel=0.03)
    assert high == pytest.approx(2.30e6, rel=0.03)


def test_more_gain_widens_the_loop_and_costs_margin():
    base = loopgain.figures(0.09 / loopgain.KP)
    double = loopgain.figures(0.18 / loopgain.KP)
    assert double[0] > 2 * base[0]
    assert double[2] < base[2] - 5
    assert loopgain.figures(0.45 / loopgain.KP)[1] > 1.5


def test_normalised_gain_and_its_word():
    a = loopgain.normalised_gain(2.5e-4, 40e-12)
    assert a == pytest.approx(0.0625)
    assert loopgain.normalised_gain(2.5e-4, 80e-12) == pytest.approx(a / 2)
    word = loopgain.gain_word(2.5e-4, 40e-12)
    assert word == round(64 * 0.09 / (0.0625 * loopgain.KP))
    assert loopgain.gain_word(2.5e-4, 80e-12) == pytest.approx(2 * word, abs=1)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        loopgain.normalised_gain(0, 40e-12)
    with pytest.raises(ValueError):
        loopgain.normalised_gain(2.5e-4, -1)
    with pytest.raises(ValueError):
        loopgain.gain_word(2.5e-4, 1e-9)
    with pytest.raises(ValueError):
        loopgain.figures(40.0)
