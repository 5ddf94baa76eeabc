"""Build of the co-simulated logic"""

import pytest

from shevrin import cosim

PRESETS = {"range": 1, "n": 7, "band": 12, "integ": 300 * 1024 + 5, "gain": 70, "kp": 23, "loop_at": 30}


def test_default_presets_are_complete():
    presets = cosim.read_presets(cosim.ROOT / "benches" / "presets.svh")
    print(presets)
    assert set(presets) == set(cosim.REQUIRED)
    assert presets["n"] == 10


def test_build_writes_presets_and_image(tmp_path):
    image = cosim.build(tmp_path, PRESETS)
    assert image.is_file() and image.stat().st_size > 0
    written = cosim.read_presets(tmp_path / "presets.svh")
    assert written == PRESETS


@pytest.mark.parametrize("change", [{"n": 11}, {"integ": 1 << 19}, {"kp": 2.5}, {"loop_at": 14},
                                    {"band": -1}, {"speed": 3}])
def test_bad_preset_fails(tmp_path, change):
    with pytest.raises(ValueError):
        cosim.build(tmp_path, {**PRESETS, **change})


def test_missing_preset_fails(tmp_path):
    presets = dict(PRESETS)
    del presets["gain"]
    with pytest.raises(ValueError):
        cosim.build(tmp_path, presets)


def test_compiler_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim, "WRAPPER", tmp_path / "missing.sv")
    with pytest.raises(RuntimeError):
        cosim.build(tmp_path, PRESETS)
