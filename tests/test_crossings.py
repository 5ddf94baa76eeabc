"""Crossing runs"""

import math

import pytest

from shevrin import crossings, design_benches


def divider_lines(count_errors, duty=(45.0, 55.0)):
    """The divider bench's figure lines, one count error for each N from 5 to 10."""
    lines = ["div_clk_ghz = 2.4"]
    for n, error in zip(range(5, 11), count_errors):
        lines += [f"div_count_error_n{n} = {error}", f"div_duty_min_n{n} = {duty[0] + n}",
                  f"div_duty_max_n{n} = {duty[1] + n}", f"div_latency_min_n{n} = 0", f"div_latency_max_n{n} = 0.2"]
    return lines + ["div_power_mw = 0.3", "div_failures = 0"]


# temperature coefficient
def test_coefficient_known_answer():
    print("frequency doubling over 20 C")
    assert crossings.temperature_coefficient(500e6, 25, 1000e6, 45) == pytest.approx(100 * math.log(2) / 20)
    print("the DCO review point, 645 MHz at 25 C and 694 MHz at 38 C")
    assert crossings.temperature_coefficient(645e6, 25, 694e6, 38) == pytest.approx(0.5637, abs=1e-3)


def test_coefficient_sign_and_order():
    print("a ring that slows when hot, read from either end")
    forward = crossings.temperature_coefficient(700e6, 105, 650e6, 125)
    backward = crossings.temperature_coefficient(650e6, 125, 700e6, 105)
    assert forward < 0
    assert forward == pytest.approx(backward)


def test_coefficient_rejects_garbage():
    print("temperature coefficient, bad input")
    for values in [(0.0, 25, 1e9, 45), (1e9, 25, -1e9, 45), (1e9, 25, 1e9, 25), (math.nan, 25, 1e9, 45),
                   (1e9, 25, "fast", 45)]:
        with pytest.raises(ValueError):
            crossings.temperature_coefficient(*values)


def test_other_temperature_stays_inside_range():
    print("second point 20 C inside -40 to 125 C")
    assert [crossings.other_temperature(t) for t in (-40, 25, 125)] == [-20, 45, 105]


# divider at the crossing's clock
def test_divider_deck_sets_clock():
    print("divider bench clocked at 2.64 GHz")
    text = crossings.divider_deck(2.64e9)
    assert ".param fclk=2.64e+09" in text
    assert "vdd < 1.17" not in text


def test_divider_figures_take_worst_over_n():
    print("worst count error and duty over N, in both orders")
    figures = crossings.divider_figures(divider_lines([0, 0, 1, 0, 0, 0]))
    assert figures["count_error"] == 1
    assert figures["duty_min"] == 50 and figures["duty_max"] == 65
    figures = crossings.divider_figures(divider_lines([2, 0, 0, 0, 0, 1]))
    assert figures["count_error"] == 2


def test_divider_figures_reject_missing_line():
    print("divider figures with N = 7 missing")
    lines = [line for line in divider_lines([0] * 6) if "_n7 " not in line]
    with pytest.raises(ValueError):
        crossings.divider_figures(lines)
    with pytest.raises(ValueError):
        crossings.divider_figures(["div_clk_ghz = 2.4", "div_failures = nonsense"])


def test_judge_bounds():
    print("met and missed against min and max")
    assert crossings.judge(0.45, (None, 0.5)) == "met"
    assert crossings.judge(0.55, (None, 0.5)) == "missed"
    assert crossings.judge(9.0, (10, None)) == "missed"
    assert crossings.judge(None, (10, None)) == "missed"
    assert crossings.judge(math.nan, (None, 0.5)) == "missed"


def test_spec_rows_come_from_the_limits():
    print("rows read from the locked limits")
    rows = crossings.spec_rows()
    assert rows["dco_low"] == (None, 0.5)
    assert rows["tdc_step"] == (None, 100)


# decks as signoff runs them
def test_corner_text_of_a_crossing():
    print("slow transistors with fast passives at 125 C")
    text = design_benches.corner_text(crossings.CROSSINGS["ss_bcs_hot"])
    assert "mos_ss" in text and "res_bcs" in text and "cap_bcs" in text and "dio_ss" in text
    assert ".temp 125" in text and ".param vdd=1.14" in text


def test_corner_text_rejects_unknown_corner():
    print("a corner the kit does not have")
    with pytest.raises(ValueError):
        design_benches.corner_text(("nokit", "typ", 1.2, 25))
    with pytest.raises(KeyError):
        design_benches.corner_text("lukewarm")


def test_signoff_deck_replaces_includes():
    print("deck wrapped with the corner and the cells")
    text = design_benches.signoff_deck("Title line\n.include /somewhere/cells.spice\nXdut a b cell\n.end\n")
    lines = text.splitlines()
    assert lines[0] == "Title line"
    assert lines[1:3] == [".include corner.sp", ".include cells.sp"]
    assert "/somewhere/cells.spice" not in text and "Xdut a b cell" in text


def test_table_counts_misses_and_failed_runs():
    print("table with a missed row, a failed run and a passing block")
    dco = {"range": 3, "band16_ghz": 0.256, "f_low_ghz": 0.149, "f_high_ghz": 0.621, "overlap_pct": 55.4,
           "f_max_ghz": 0.621, "tc_pct_per_c": 0.99}
    tdc = {"step_ps": 78.5, "late_code": -6.5, "bubbles": 0}
    text, misses = crossings.table({("dco", "slow_cold"): dco, ("tdc", "slow_cold"): tdc,
                                    ("div", "slow_cold"): {"error": "no operating point"}})
    assert misses == 2
    assert "missed f_high_ghz (dco_high)" in text
    assert "failed: no operating point" in text
    assert "| slow_cold | 78.5 | -6.5 | 0 | met |" in text


def test_table_misses_a_figure_that_is_absent():
    print("table with the TDC step missing")
    text, misses = crossings.table({("tdc", "fast_hot"): {"late_code": -6.5, "bubbles": 0}})
    assert misses == 1
    assert "missed step_ps (tdc_step)" in text


def test_divider_deck_shunts_nodes():
    print("divider bench with a 1 Tohm shunt on every node")
    assert ".options method=trap rshunt=1e12" in crossings.divider_deck(1e9)


def fake_ring(crange, band, fine, temperature):
    """A ring whose frequency rises with range, fine word and temperature and falls with band."""
    return 300e6 * (1 + 0.26 * crange) * (1 + fine / 511 * 0.12) * 2.2 / (1 + band / 31 * 1.2) * math.exp(
        0.005 * (temperature - 25))


def fake_runs(monkeypatch, tmp_path, scale=1.0):
    """Stand in for the DCO points with fake_ring, at the temperature of the folder's corner."""
    import numpy as np

    from shevrin import blocks

    temperatures = {}

    def prepare(folder, corner):
        folder.mkdir(parents=True, exist_ok=True)
        temperatures[folder] = corner[3]
        return folder

    def frequencies(points, folder, name):
        return np.array([scale * fake_ring(*point, temperatures[folder]) for point in points]), 0.0

    monkeypatch.setattr(design_benches, "prepare", prepare)
    monkeypatch.setattr(blocks, "dco_frequencies", frequencies)
    monkeypatch.setattr(crossings, "use_folder", lambda folder, corner: None)


def test_dco_job_known_ring(monkeypatch, tmp_path):
    print("DCO job on a ring of known tuning")
    fake_runs(monkeypatch, tmp_path)
    figures = crossings.dco_job("typical", tmp_path)
    assert figures["range"] == 1
    assert figures["f_low_ghz"] == pytest.approx(fake_ring(1, 31, 0, 25) / 1e9)
    assert figures["f_high_ghz"] == pytest.approx(fake_ring(1, 0, 511, 25) / 1e9)
    assert figures["f_max_ghz"] == pytest.approx(fake_ring(3, 0, 511, 25) / 1e9)
    assert figures["tc_temp"] == 45
    assert figures["tc_pct_per_c"] == pytest.approx(0.5)
    low = [fake_ring(1, band, 0, 25) for band in (0, 1)]
    high = [fake_ring(1, band, 511, 25) for band in (0, 1)]
    shared = min(high) - max(low)
    assert figures["overlap_pct"] == pytest.approx(100 * shared / min(h - l for h, l in zip(high, low)))


def test_dco_job_hot_corner_steps_down(monkeypatch, tmp_path):
    print("DCO job at 125 C reads its second point at 105 C")
    fake_runs(monkeypatch, tmp_path)
    figures = crossings.dco_job("fast_hot", tmp_path)
    assert figures["tc_temp"] == 105
    assert figures["tc_pct_per_c"] == pytest.approx(0.5)


def test_dco_job_rejects_dead_ring(monkeypatch, tmp_path):
    print("DCO job on a ring that reads negative")
    fake_runs(monkeypatch, tmp_path, scale=-1.0)
    with pytest.raises(ValueError):
        crossings.dco_job("typical", tmp_path)
