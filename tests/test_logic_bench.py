"""Logic bench measurements and a short run of its harness"""

import dataclasses
import math
import sys

import pytest

from shevrin import logic_bench
from shevrin.logic_bench import nearest_band, parse_results, reset_figures, settling_time

sys.path.insert(0, str(logic_bench.BENCH_DIR))
import logic_cases  # noqa: E402

PERIOD = logic_bench.REFERENCE_PERIOD


def test_results_known_answer():
    text = "\n".join([
        "check hop lock pass locked after 90 cycles",
        "check hop frequency fail 0.15% off after 2 us",
        "done hop cycles 4000",
        "check registers NDIV_a5a5 pass",
        "done registers cycles 152",
    ])
    results = parse_results(text)
    print(results)
    assert results.cases() == ["hop", "registers"]
    assert results.done == {"hop": 4000, "registers": 152}
    assert [(check.case, check.name) for check in results.failures()] == [("hop", "frequency")]
    assert results.failures()[0].detail == "0.15% off after 2 us"


def test_results_garbled():
    with pytest.raises(ValueError):
        parse_results("check hop lock maybe\ndone hop cycles 10")
    with pytest.raises(ValueError):
        parse_results("check hop lock pass\ndone hop cycles ten")
    with pytest.raises(ValueError):
        parse_results("Traceback (most recent call last):")


def test_results_unfinished_case():
    with pytest.raises(ValueError, match="hop"):
        parse_results("check hop lock pass\ncheck registers NDIV pass\ndone registers cycles 3")


def test_settling_time_known_answer():
    target = 1.0e9

    # Outside at 0.15%, inside at 0.08%: a tolerance off by two either way moves the answer
    samples = [0.6e9, 1.0015e9, 0.9985e9, 1.0008e9, 0.9992e9, 1.0e9]
    assert settling_time(samples, target) == pytest.approx(3 * PERIOD)
    assert settling_time([1.0008e9] * 4, target) == 0.0

    # A late excursion restarts the count
    assert settling_time([1.0e9, 1.002e9, 1.0e9, 1.0e9], target) == pytest.approx(2 * PERIOD)


def test_settling_time_never():
    assert settling_time([0.6e9, 0.9e9, 0.995e9], 1.0e9) is None


def test_settling_time_garbled():
    with pytest.raises(ValueError):
        settling_time([], 1.0e9)
    with pytest.raises(ValueError):
        settling_time([1.0e9, math.nan], 1.0e9)
    with pytest.raises(ValueError):
        settling_time([1.0e9], 0.0)


def test_nearest_band_both_orders():
    assert nearest_band({3: 120, 4: 131, 5: 140}) == 4
    assert nearest_band({5: 140, 4: 131, 3: 120}) == 4
    assert nearest_band({7: 118, 8: 125}) == 8
    assert nearest_band({8: 125, 7: 118}) == 8
    with pytest.raises(ValueError):
        nearest_band({})


def test_reset_figures():
    text = "\n".join([
        "asserted, before any clock         reset_unknowns = 0",
        "asserted, clock running            reset_unknowns = 3",
        "released, 10 cycles later          reset_unknowns = 1",
        "FAIL  released, 10 cycles later: a start-up or status output is not low",
        "FAILED 3 checks",
    ])
    assert reset_figures(text) == (3, 1)
    assert reset_figures("x reset_unknowns = 0\nALL PASS") == (0, 0)


def test_reset_figures_garbled():
    with pytest.raises(ValueError):
        reset_figures("ALL PASS")
    with pytest.raises(ValueError):
        reset_figures("x reset_unknowns = 0")


def test_picked_range_both_orders():
    params = logic_cases.load_params("typical")
    middle = params.band_frequencies[16]

    # Band 16 counts 128 at 600 MHz, so the range whose scale puts it nearest wins
    near = 600e6 / middle
    scales = [near * 0.5, near * 1.03, near * 0.95, near * 1.5]
    assert logic_cases.picked_range(dataclasses.replace(params, range_scale=scales)) == 1
    scales = [near * 0.5, near * 0.95, near * 1.03, near * 1.5]
    assert logic_cases.picked_range(dataclasses.replace(params, range_scale=scales)) == 2


def test_residual_bands():
    params = logic_cases.load_params("typical")
    scale = params.range_scale[logic_cases.picked_range(params)]
    moved, kept, residual = logic_cases.residual_params(params)
    before = [frequency * scale for frequency in params.band_frequencies]
    after = [frequency * scale for frequency in moved.band_frequencies]
    print(f"band {kept}: {after[kept] / 1e6:.1f} MHz, residual {residual * 100:.2f}%")

    # Half the band's own step plus one count below 1 GHz, the faster band two counts further
    half = 0.5 * (before[kept - 1] / before[kept] - 1.0)
    assert 1e9 / after[kept] - 1.0 == pytest.approx(half + 1 / 128, rel=1e-9)
    assert after[kept - 1] / 1e9 - 1.0 == pytest.approx(half + 3 / 128, rel=1e-9)
    assert all(high > low for high, low in zip(after, after[1:]))
    assert [a for index, a in enumerate(after) if index not in (kept - 1, kept)] == \
        [b for index, b in enumerate(before) if index not in (kept - 1, kept)]


def test_unreachable_bands():
    params = logic_cases.load_params("typical")
    scale = params.range_scale[logic_cases.picked_range(params)]
    squeezed = logic_cases.unreachable_params(params)
    reach = scale * (1 + squeezed.settle_shift) * (1 + squeezed.lsb_share_low * 255)
    fastest = max(squeezed.band_frequencies) * reach
    print(f"fastest band at the top fine word: {fastest / 1e6:.1f} MHz")
    assert fastest == pytest.approx(0.99e9, rel=1e-9)
    assert squeezed.band_frequencies[16:] == params.band_frequencies[16:]

    # N = 9 stays within reach, and a table with no faster bands cannot be squeezed
    assert max(squeezed.band_frequencies) * scale * (1 + squeezed.lsb_share_low * 255) > 0.9e9 * 1.02
    flat = dataclasses.replace(params, band_frequencies=[params.band_frequencies[16]] * 32)
    with pytest.raises(ValueError):
        logic_cases.unreachable_params(flat)


def test_harness_smoke(tmp_path):
    image = logic_bench.compile_image(logic_bench.TOP,
                                      [str(logic_bench.BENCH_DIR / f"{logic_bench.TOP}.sv"),
                                       *logic_bench.sources()],
                                      tmp_path / "logic.vvp")
    code, text, seconds = logic_bench.run_group("registers", image, tmp_path)
    print(text)
    print(f"registers: exit {code} in {seconds:.1f} s")
    assert code == 0, (tmp_path / "registers.log").read_text()[-3000:]
    results = parse_results(text)
    assert results.cases() == ["registers"]
    assert len(results.checks) > 40
    assert not results.failures()
