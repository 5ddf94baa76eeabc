"""Time-domain plant, its fit and its loop runs"""

import dataclasses
import json
import math

import numpy as np
import pytest

from shevrin import control, plant_runs, timedomain

STEP = 60e-12


def synthetic(**changes):
    values = dict(corner="synthetic", temperature=25.0, crange=2, range_scale=[0.63, 0.79, 1.0, 1.26],
                  band_frequencies=[1.3e9 / (1 + 0.045 * band) for band in range(32)], lsb_share_high=4e-4,
                  lsb_share_low=2.5e-4, settle_shift=-0.0026, tempco=0.005,
                  thresholds=[(5.5 - k) * STEP - 100e-12 for k in range(12)], step=STEP, ref_delay=80e-12,
                  div_delay=150e-12, logic_delay=0.4e-9, start_times=[0.0, 300e-9, 1e-6],
                  start_shares=[0.0, 0.98, 1.0], settle_times=[0.0, 2e-6], settle_shares=[0.998, 0.9995],
                  filter_tau=1.9e-6, kick_share=8e-5)
    values.update(changes)
    return timedomain.PlantParams(**values).check()


def flat(frequency=1e9, **changes):
    """A plant whose every band runs at one frequency at fine word 256."""
    return synthetic(band_frequencies=[frequency] * 32, range_scale=[1.0] * 4, **changes)


def running(**changes):
    words = dict(bias_en=1, dco_en=1, settle=1, crange=2, band=0, fine=256, n_sel=10, div_rst_n=1)
    return timedomain.Words(**{**words, **changes})


def test_divided_edge_and_tdc_word_by_hand():
    print("plant: release, first divided edge and TDC word against a hand calculation")
    plant = timedomain.Plant(flat())
    plant.bias_on = -1.0
    plant.phase = 0.3
    plant.words = plant.words_seen = running(div_rst_n=0)

    # release at 5 + 5 + 0.08 + 0.4 ns, at DCO phase 5.78, so the tenth edge after it is edge 15 at 19.7 ns
    first = plant.advance(running())
    assert first.div_rises == []
    assert first.frequency == pytest.approx(1e9, rel=1e-12)
    second = plant.advance(running())
    assert second.div_rises == pytest.approx([4.85e-9], abs=1e-15)

    # the divided edge leads the sample at 20.08 ns by 230 ps, past eight thresholds
    assert second.offset == pytest.approx(-230e-12, abs=1e-15)
    assert second.phase_error == pytest.approx(230e-12, abs=1e-15)
    assert second.tdc_q == 0x0FF ^ 0x555
    assert control.decode(second.tdc_q, 32)[0] == 3
    assert second.error_steps == pytest.approx((-130e-12 + 230e-12) / STEP)


def test_divider_holds_in_reset_and_counts_n():
    print("plant: the divider is silent in reset and then gives one edge every N DCO cycles")
    plant = timedomain.Plant(flat(5e8))
    plant.bias_on = -1.0
    held = plant.advance(running(div_rst_n=0, n_sel=5))
    assert held.div_rises == [] and held.tdc_q == 0x555
    rises = []
    for index in range(6):
        cycle = plant.advance(running(n_sel=5))
        rises += [cycle.time + rise for rise in cycle.div_rises]
    assert np.diff(rises) == pytest.approx([10e-9] * (len(rises) - 1), abs=1e-15)


def test_frequency_follows_words_settle_and_temperature():
    print("plant: fine gain, settle shift and temperature coefficient")
    params = synthetic()
    plant = timedomain.Plant(params)
    plant.bias_on = -1.0
    base = params.band_frequencies[3]
    assert plant.frequency(running(band=3), 1.0) == pytest.approx(base)
    assert plant.frequency(running(band=3, fine=320), 1.0) == pytest.approx(base * (1 + 64 * 4e-4))
    assert plant.frequency(running(band=3, crange=3), 1.0) == pytest.approx(base * 1.26)
    plant.temperature = 45.0
    assert plant.frequency(running(band=3), 1.0) == pytest.approx(base * 1.1)
    plant.temperature = 25.0
    plant.settle_off = -1.0
    low = plant.frequency(running(band=3, settle=0), 1.0)
    assert low == pytest.approx(base * (1 - 0.0026), rel=1e-6)
    assert plant.frequency(running(band=3, settle=0, fine=257), 1.0) / low - 1 == pytest.approx(2.5e-4, rel=1e-3)


def test_fine_step_kicks_then_recovers():
    print("plant: a fine step with settle low acts at its fast gain, then reaches its static gain")
    plant = timedomain.Plant(flat())
    plant.bias_on = -1.0
    plant.settle_off = -1.0
    plant.words = plant.words_seen = running(settle=0)
    plant.advance(running(settle=0))
    base = plant.advance(running(settle=0)).frequency
    fast = plant.advance(running(settle=0, fine=320)).frequency
    fast = plant.advance(running(settle=0, fine=320)).frequency
    assert fast / base - 1 == pytest.approx(64 * (2.5e-4 - 8e-5), rel=0.02)
    for _ in range(2000):
        late = plant.advance(running(settle=0, fine=320)).frequency
    assert late / base - 1 == pytest.approx(64 * 2.5e-4, rel=1e-3)


def test_bias_start_slows_the_ring():
    print("plant: the ring runs slow until the bias filter has charged")
    plant = timedomain.Plant(flat())
    plant.bias_on = 0.0
    assert plant.frequency(running(), 0.0) == 0.0
    early, late = plant.frequency(running(), 150e-9), plant.frequency(running(), 2e-6)
    assert 0 < early < 0.99 * late
    assert late == pytest.approx(1e9)


def block_numbers():
    line = lambda centre, share: [[fine, centre * (1 + share * (fine - 256))] for fine in (192, 256, 320)]
    curves = {"start_times": [0.0, 1e-6], "start_shares": [0.0, 1.0], "settle_times": [0.0, 5e-6],
              "settle_shares": [0.998, 1.0], "filter_tau": 1.8e-6}
    bands = [1.3e9 / (1 + 0.045 * band) for band in range(32)]
    step = {"step_frequencies": [bands[7] * 0.9974, bands[7] * 0.9974 * (1 + 64 * 1.5e-4)]}
    return {"range": 2, "band": 7, "temperature": 25.0, "band_frequencies": bands,
            "range_frequencies": [400e6, 500e6, 640e6, 800e6], "high_points": line(bands[7], 4e-4),
            "low_points": line(bands[7] * 0.9974, 2.5e-4), "other_temperature": 45.0,
            "other_frequency": bands[7] * 1.1, "thresholds": [(5.5 - k) * STEP for k in range(12)], "step": STEP,
            "ref_delay": 80e-12, "div_delay": 150e-12, "div_first_count": 5, "div_ratio": 5, "logic_delay": 0.4e-9,
            **curves, **step}


def test_fit_recovers_synthetic_block_runs():
    print("fit: shares, settle shift, range ratios and temperature coefficient of a known set")
    params = timedomain.fit(block_numbers(), "typical")
    assert params.lsb_share_high == pytest.approx(4e-4, rel=1e-9)
    assert params.lsb_share_low == pytest.approx(2.5e-4, rel=1e-9)
    assert params.settle_shift == pytest.approx(-0.0026, rel=1e-9)
    assert params.tempco == pytest.approx(0.005, rel=1e-9)
    assert params.kick_share == pytest.approx(1e-4, rel=1e-6)
    assert params.range_scale == pytest.approx([0.625, 0.78125, 1.0, 1.25])


def test_fit_refuses_a_sweep_off_its_point_and_a_late_divider():
    numbers = block_numbers()
    numbers["band_frequencies"][7] *= 1.02
    with pytest.raises(ValueError, match="sweep"):
        timedomain.fit(numbers)
    numbers = block_numbers()
    numbers["div_first_count"] = 6
    with pytest.raises(ValueError, match="first edge"):
        timedomain.fit(numbers)


def test_json_round_trip_and_bad_files(tmp_path):
    print("parameters: save and load, then a missing, garbled and incomplete file")
    params = synthetic()
    path = tmp_path / "plant.json"
    params.save(path, "generated for a test")
    assert json.loads(path.read_text())["generated"] == "generated for a test"
    assert timedomain.PlantParams.load(path) == params
    with pytest.raises(FileNotFoundError):
        timedomain.PlantParams.load(tmp_path / "none.json")
    path.write_text(path.read_text()[:200])
    with pytest.raises(ValueError):
        timedomain.PlantParams.load(path)
    record = dataclasses.asdict(params)
    del record["step"]
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match="step"):
        timedomain.PlantParams.load(path)
    record = dataclasses.asdict(params)
    record["tempco"] = math.nan
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match="finite"):
        timedomain.PlantParams.load(path)


def locked_state(params, offset_steps=-0.3):
    a = 2.5e-4 * 10e-9 / STEP
    return {"offset": params.thresholds[6] + offset_steps * STEP, "code": 1, "fine": 256, "integ": 256 * 1024,
            "band": 0, "n": 10, "gain": int(round(64 * 0.09 / (a * 23 / 16))), "kp": 23, "kshift": 7,
            "saturation": 32, "settle": 0, "f_fit": 1e9, "fine_fit": 256, "lsb_hz": 2.5e5}


def test_step_response_starts_at_the_step_and_settles():
    print("step response: a 4-step reference step from lock")
    params = synthetic()
    errors = timedomain.step_response(params, locked_state(params), 45)
    # the update from the code captured before the step acts before the first sample after it
    assert errors[0] == pytest.approx(4.3, abs=0.05)
    assert errors[1] > 4.0
    assert np.all(np.abs(errors[15:]) < 1.5)
    late = timedomain.step_response(params, locked_state(params, 0.5), 45)
    assert late[0] == pytest.approx(3.5, abs=0.05)


def test_lock_moved_shifts_every_threshold_by_one_amount():
    print("step response: every threshold moved by -0.4 steps")
    params = synthetic()
    target = params.thresholds[6] - 0.4 * STEP
    moved = timedomain.lock_moved(params, target)
    assert moved.thresholds[6] == pytest.approx(target, abs=1e-18)
    assert np.diff(moved.thresholds) == pytest.approx(np.diff(params.thresholds), abs=1e-18)
    assert moved.thresholds[0] == pytest.approx(params.thresholds[0] - 0.4 * STEP, abs=1e-18)
    assert dataclasses.replace(moved, thresholds=params.thresholds) == params
    with pytest.raises(ValueError):
        timedomain.lock_moved(params, math.nan)


def test_step_response_on_moved_thresholds_is_the_same_response():
    print("step response: thresholds, state and lock moved together give the same errors")
    params = synthetic()
    errors = timedomain.step_response(params, locked_state(params), 45)

    # The word still changes at its own time while the edges move, which leaves a few thousandths of a step
    for shift in (0.4, -0.7):
        lock = params.thresholds[6] + shift * STEP
        moved = timedomain.lock_moved(params, lock)
        assert timedomain.step_response(moved, locked_state(moved), 45, 4.0, lock) == pytest.approx(errors, abs=0.005)

    # the same state read against that lock on unmoved thresholds rests elsewhere
    lock = params.thresholds[6] - 0.4 * STEP
    state = locked_state(timedomain.lock_moved(params, lock))
    unmoved = timedomain.step_response(params, state, 45, 4.0, lock)
    assert np.max(np.abs(unmoved - errors)) > 0.3


def test_settle_time_reads_the_last_cycle_outside():
    frequencies = [1.01e9, 1.002e9, 1.0005e9, 0.9985e9, 1.0002e9, 1.0e9]
    assert timedomain.settle_time(frequencies, 1e9) == 4
    assert timedomain.settle_time([1.0005e9, 1e9, 1.002e9, 1e9, 1e9], 1e9) == 3
    with pytest.raises(ValueError):
        timedomain.settle_time([1e9, 1.01e9], 1e9)


def test_band_sweep_frequencies():
    print("band sweep: each dwell's frequency from a synthetic clock")
    frequencies = 1.2e9 / (1 + 0.04 * np.arange(32))
    t = np.arange(0, (plant_runs.SWEEP_START_NS + 32 * plant_runs.BAND_DWELL_NS) * 1e-9, 5e-12)
    band = np.clip(((t * 1e9 - plant_runs.SWEEP_START_NS) // plant_runs.BAND_DWELL_NS).astype(int), 0, 31)
    phase = np.cumsum(frequencies[band]) * 5e-12
    clk = 1.2 * (np.mod(phase, 1.0) < 0.5)
    measured = plant_runs.sweep_frequencies(t, clk, 1.2)
    assert measured == pytest.approx(frequencies, rel=2e-3)
    with pytest.raises(ValueError):
        plant_runs.sweep_frequencies(t, np.zeros_like(t), 1.2)


def test_bias_curves_time_constant():
    print("bias run: the filter's time constant and the kick after settle falls")
    t = np.linspace(0, plant_runs.BIAS_RUN_NS * 1e-9, 20001)
    on, fall = plant_runs.BIAS_ON_NS * 1e-9, plant_runs.SETTLE_FALL_NS * 1e-9 + 50e-12
    slope = 0.04
    gate = 0.22 * (1 - np.exp(-np.clip(t - on, 0, None) / 50e-9))
    gate = np.where(t > fall, gate - 1e-4 * np.exp(-(t - fall) / 1.7e-6), gate)
    current = 1e-6 * np.exp((gate - 0.22) / slope)
    curves = plant_runs.bias_curves(t, current, gate)
    assert curves["filter_tau"] == pytest.approx(1.7e-6, rel=0.02)
    assert curves["gate_slope"] == pytest.approx(slope, rel=0.02)
    assert curves["settle_kick"] == pytest.approx(np.exp(-1e-4 / slope) - 1, rel=0.05)
    with pytest.raises(ValueError):
        plant_runs.bias_curves(t[:100], current[:100], gate[:100])


def test_hop_settles_on_a_synthetic_plant():
    print("hop: 0.6 to 1.0 GHz after a cold start on a synthetic plant")
    params = synthetic()
    taken, run = timedomain.cold_start(params)
    start = timedomain.locked_at(run, 6)
    assert timedomain.hop(start, 10) * params.reference_period < 2e-6


def test_hop_fails_where_no_band_reaches_the_target():
    print("hop: a plant whose bands stop below 1.0 GHz never settles there")
    params = synthetic(band_frequencies=[0.7e9 / (1 + 0.045 * band) for band in range(32)],
                       range_scale=[0.63, 0.79, 1.0, 1.1])
    with pytest.raises(RuntimeError, match="calibration failed"):
        timedomain.cold_start(params)


def test_worst_hop_takes_the_slowest_phase(monkeypatch):
    print("hop: the worst of the start phases, in both orders")
    for figures in ({0.0: 30, 0.5: 80}, {0.0: 80, 0.5: 30}):
        monkeypatch.setattr(timedomain, "hop", lambda run, ratio, phase: figures[phase])
        assert timedomain.worst_hop(object(), 10, (0.0, 0.5)) == (80, [figures[0.0], figures[0.5]])


def test_filter_loop_runs_open_on_a_state_without_a_code():
    # A state taken with the loop still open holds the integrator and forms the word from it
    words = timedomain.Words(bias_en=1, dco_en=1, settle=0, crange=0, band=12, fine=300, n_sel=10, div_rst_n=1)
    loop = timedomain.FilterLoop(words, 300 << 10, 300, 0, 64, 23, 7, 32)
    first = loop.step(control.INVERTED_TAPS)
    print(f"open update: integrator {loop.filter.integ / 1024:.3f}, fine {first.fine}")
    assert (loop.filter.integ, first.fine) == (300 << 10, 300)

    # The next update closes the loop on the code captured meanwhile, a saturated low one
    second = loop.step(control.INVERTED_TAPS)
    print(f"closed update: integrator {loop.filter.integ / 1024:.3f}, fine {second.fine}")
    assert loop.filter.integ > 300 << 10 and second.fine > 300
