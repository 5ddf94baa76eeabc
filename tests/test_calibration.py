"""Range pick, band search and fine fit"""

import numpy as np
import pytest

from shevrin import calibration


def bank(fastest=1.2e9, ratio=3.2):
    """Frequencies of a bank whose period is linear in the code."""
    period = np.linspace(1 / fastest, ratio / fastest, 32)
    return 1 / period


def test_pick_range_nearest_either_side():
    assert calibration.pick_range([450e6, 570e6, 720e6, 900e6]) == 1
    assert calibration.pick_range([450e6, 500e6, 640e6, 900e6]) == 2
    with pytest.raises(ValueError):
        calibration.pick_range([])
    with pytest.raises(ValueError):
        calibration.pick_range([450e6, np.nan, 720e6, 900e6])


@pytest.mark.parametrize("target", [0.55e9, 0.7e9, 1.0e9, 1.15e9])
def test_search_band_finds_the_nearest_band(target):
    frequencies = bank()
    band, seen = calibration.search_band(lambda code: frequencies[code], target)
    assert band == int(np.argmin(np.abs(frequencies - target)))
    assert len(seen) <= 7


def test_search_band_at_the_ends():
    frequencies = bank()
    assert calibration.search_band(lambda code: frequencies[code], 2e9)[0] == 0
    assert calibration.search_band(lambda code: frequencies[code], 1e8)[0] == 31


def test_fine_fit_known_slope_and_word():
    fines = np.array([192, 256, 320])
    frequencies = 0.97e9 + fines * 0.25e6
    word, share = calibration.fine_fit(fines, frequencies, 1.0e9)
    assert word == pytest.approx(120)
    assert share == pytest.approx(2.5e-4)
    with pytest.raises(ValueError):
        calibration.fine_fit(fines, frequencies[::-1], 1.0e9)
    with pytest.raises(ValueError):
        calibration.fine_fit([256], [1e9], 1.0e9)
