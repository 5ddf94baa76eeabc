"""Range pick, band search and fine fit"""

import numpy as np

RANGE_TARGET = 600e6
FINE_CENTRE = 256
BANDS = 32


def pick_range(frequencies, target=RANGE_TARGET):
    """The range whose band-16 frequency lies nearest the target; the lower code wins a tie."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise ValueError("range frequencies must be positive numbers")
    return int(np.argmin(np.abs(frequencies - target)))


def search_band(frequency_of, target):
    """Binary search over the bank (a higher code is slower), then the nearer neighbour.

    frequency_of(band) runs the DCO; each band is run at most once."""
    seen = {}

    def run(band):
        if band not in seen:
            seen[band] = float(frequency_of(band))
        return seen[band]

    low, high = 0, BANDS - 1
    while low < high:
        middle = (low + high) // 2
        if run(middle) > target:
            low = middle + 1
        else:
            high = middle
    candidates = [band for band in (low - 1, low, low + 1) if 0 <= band < BANDS]
    best = min(candidates, key=lambda band: abs(run(band) - target))
    return best, seen


def fine_fit(fines, frequencies, target):
    """Fine word that meets the target, and the LSB as a share of it, from a straight fit."""
    fines = np.asarray(fines, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if fines.size < 2 or fines.shape != frequencies.shape:
        raise ValueError("the fine fit needs two or more points")
    slope, intercept = np.polyfit(fines, frequencies, 1)
    if slope <= 0:
        raise ValueError("the DCO does not speed up with the fine word")
    word = (target - intercept) / slope
    return float(word), float(slope / target)
