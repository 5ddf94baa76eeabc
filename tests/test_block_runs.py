"""Block runs side by side"""

import threading

import numpy as np
import pytest

from shevrin import blocks, calibration, plant_runs


def bank(fastest=1.31e9, ratio=3.0):
    """Frequencies of a bank whose period is linear in the code."""
    return 1 / np.linspace(1 / fastest, ratio / fastest, calibration.BANDS)


class FakeBands:
    """Band runs from a table, recording every call and refusing to run a band twice."""

    def __init__(self, table):
        self.table = table
        self.calls = []
        self.run = set()

    def __call__(self, bands):
        bands = list(bands)
        self.calls.append(bands)
        again = self.run.intersection(bands)
        if again:
            raise AssertionError(f"bands {sorted(again)} were run twice")
        self.run.update(bands)
        return {band: self.table[band] for band in bands}


def check_against_search(table, target, hint=None, **options):
    reference, asked = calibration.search_band(lambda band: table[band], target)
    runs = FakeBands(table)
    band, seen, known = blocks.band_search(runs, target, hint, **options)
    print(f"target {target / 1e6:.1f} MHz: band {band}, runs {runs.calls}, search reads {sorted(seen)}")
    assert band == reference
    assert seen == asked
    assert set(known) == runs.run and set(seen) <= runs.run
    return runs


@pytest.mark.parametrize("target", [1.5e9, 0.3e9, 1.0e9, 0.75e9])
def test_band_search_picks_as_the_search(target):
    table = bank()
    runs = check_against_search(table, target, {16: table[16]})
    assert len(runs.calls) <= blocks.BAND_ROUNDS + 1
    assert len(runs.run) <= 8
    assert all(len(call) <= blocks.BAND_WIDTH for call in runs.calls)


@pytest.mark.parametrize("band", [0, 5, 15, 16, 31])
def test_band_search_target_on_a_band(band):
    table = bank()
    runs = check_against_search(table, table[band], {16: table[16]})
    assert band in runs.run


def test_band_search_with_a_wrong_hint_or_none():
    table = bank()
    for hint in ({16: 2 * table[0]}, {16: table[31] / 2}, None):
        for target in (1.0e9, 0.55e9):
            check_against_search(table, target, hint)


def test_band_search_on_a_bank_that_is_not_monotonic():
    table = bank()
    table[16], table[15] = table[15], table[16]
    table[4] = table[9]
    for target in (table[15], 1.0e9, 0.8e9, 0.65e9):
        check_against_search(table, target, {16: table[16]})


def test_band_search_runs_each_missing_band_on_its_own():
    print("band search without rounds asks for one band at a time, in the search's order")
    table = bank()
    order = []
    calibration.search_band(lambda band: order.append(band) or table[band], 1.0e9)
    runs = check_against_search(table, 1.0e9, {16: table[16]}, rounds=0)
    assert runs.calls == [[band] for band in order]

    print("after one round of two, every band the search still asks for is run, never guessed")
    runs = check_against_search(table, 1.0e9, {16: table[16]}, rounds=1, width=2)
    assert runs.calls[0] == [15, 7]
    assert all(len(call) == 1 for call in runs.calls[1:])


def test_band_search_fails_on_a_band_that_does_not_come_back():
    table = bank()

    def lossy(bands):
        return {band: table[band] for band in bands if band != 7}

    with pytest.raises(ValueError, match="came back"):
        blocks.band_search(lossy, 1.0e9, {16: table[16]})

    def failing(bands):
        if 5 in bands:
            raise RuntimeError("ngspice failed on band5.sp")
        return {band: table[band] for band in bands}

    with pytest.raises(RuntimeError, match="band5"):
        blocks.band_search(failing, 1.0e9, {16: table[16]})


def test_likely_bands_next_band_first():
    table = bank()
    known = {15: table[15], 7: table[7], 3: table[3], 11: table[11]}
    bands = blocks.likely_bands(known, 1.0e9, {16: table[16]})
    print(f"after bands 3, 7, 11 and 15 at 1 GHz: {bands}")
    assert bands[0] == blocks.next_band(known, 1.0e9) == 5
    assert set(bands) == {4, 5, 6, 8}
    assert blocks.likely_bands({**known, **{band: table[band] for band in (4, 5, 6)}}, 1.0e9) == []


def test_points_apart_keep_their_order_and_record_names(monkeypatch, tmp_path):
    print("points run apart come back in their own order, each record named as its run")
    calls = []
    lock = threading.Lock()

    def fake(points, folder, name, records=None):
        with lock:
            calls.append((name, records))
        crange, band, fine = points[0]
        return np.array([1e8 * (crange + 1) + fine]), 10.0 + crange

    monkeypatch.setattr(blocks, "dco_frequencies", fake)
    points = [(code, 16, 256) for code in range(4)]
    frequencies, used = blocks.dco_points_apart(points, tmp_path, [f"range{code}" for code in range(4)])
    assert frequencies.tolist() == [1e8 * (code + 1) + 256 for code in range(4)]
    assert used == 46.0
    assert sorted(calls) == [(f"range{code}", [f"range{code}"]) for code in range(4)]
    with pytest.raises(ValueError):
        blocks.dco_points_apart(points, tmp_path, ["range0"])


def test_dco_frequencies_needs_a_record_a_point(tmp_path):
    with pytest.raises(ValueError, match="record names"):
        blocks.dco_frequencies([(2, 16, 256), (2, 16, 320)], tmp_path, "fine", ["fine0"])


def test_plant_runs_place_every_result(monkeypatch, tmp_path):
    print("plant runs side by side: every run's result lands in its own field")
    monkeypatch.setattr(blocks, "supply", lambda: 1.2)
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    folders = []
    lock = threading.Lock()

    def seen(folder):
        with lock:
            folders.append(folder.name)

    def divider(folder, frequency, ratio):
        seen(folder)
        return {"delay": 3.7e-10, "edge": 5e-11, "first_count": ratio}

    def step(folder, crange, band):
        seen(folder)
        return 0.99e9, 1.01e9

    def points(folder, points, name, settle=True, temperature=None):
        seen(folder)
        if temperature is not None:
            return np.array([0.9e9 + temperature * 1e6])
        return np.array([2e9 if settle else 1.1e9])

    def bias(folder):
        seen(folder)
        return {"filter_tau": 1.9e-6, "gate_slope": 0.05}

    def record(path):
        return {"fine0": 0.98e9, "band50": 0.995e9, "fine1": 1.01e9}.get(path.stem, 1e8 * int(path.stem[-1]))

    monkeypatch.setattr(blocks, "divider_run", divider)
    monkeypatch.setattr(plant_runs, "fine_step", step)
    monkeypatch.setattr(plant_runs, "dco_points", points)
    monkeypatch.setattr(plant_runs, "bias_run", bias)
    monkeypatch.setattr(plant_runs, "record_frequency", record)
    monkeypatch.setattr(plant_runs, "tdc_thresholds", lambda folder: np.arange(12.0))
    runs = {"range": 0, "band": 5, "fine_fit": 280, "f_fit": 1.0001e9, "step": 6e-11, "ref_delay": 9e-11,
            "band_frequencies": np.linspace(1.3e9, 0.45e9, 32).tolist()}
    numbers = plant_runs.plant_runs(tmp_path, runs)
    assert sorted(folders) == ["bias", "divider", "settle", "step", "temperature"]
    assert numbers["band_frequencies"][0] == 1.3e9
    assert numbers["step_frequencies"] == [0.99e9, 1.01e9]
    assert numbers["low_points"] == [[256, 0.99e9], [320, 1.1e9]]
    assert numbers["other_temperature"] == 45 and numbers["other_frequency"] == 0.945e9
    assert numbers["high_points"] == [[192, 0.98e9], [256, 0.995e9], [320, 1.01e9], [280, 1.0001e9]]
    assert numbers["range_frequencies"] == [0.0, 1e8, 2e8, 3e8]
    assert numbers["div_delay"] == 3.7e-10 and numbers["div_first_count"] == plant_runs.DIVIDER_RATIO
    assert numbers["filter_tau"] == 1.9e-6 and numbers["thresholds"] == list(range(12))

    # a plant without the presets' band table fails
    del runs["band_frequencies"]
    with pytest.raises(ValueError, match="band table"):
        plant_runs.plant_runs(tmp_path, runs)


# the divider's load, read from the TDC's schematic
def test_tdc_first_stage_is_the_line_stage_renamed():
    print("read the line stage from analog/tdc.sp")
    text = blocks.tdc_first_stage()
    lines = text.splitlines()
    assert lines[0].split()[:2] == [".subckt", "shevrin_tdc_load"]
    assert lines[-1] == ".ends"
    devices = [line.split()[5] for line in lines if line.startswith("X")]
    assert sorted(devices) == ["sg13_lv_nmos", "sg13_lv_pmos"]
    assert "shevrin_tdc_stage" not in text


def test_tdc_first_stage_fails_without_the_stage(tmp_path, monkeypatch):
    print("refuse a TDC schematic with no line stage")
    (tmp_path / "analog").mkdir()
    (tmp_path / "analog" / "tdc.sp").write_text("* TDC\n.subckt shevrin_tdc avdd avss\n.ends\n")
    monkeypatch.setattr(blocks, "ROOT", tmp_path)
    with pytest.raises(ValueError, match="shevrin_tdc_stage"):
        blocks.tdc_first_stage()
