"""Tests of the device area count"""

import pytest

from shevrin import device_area

NETLIST = """* two blocks
.subckt unit vdd vss a y
Xp y a vdd vdd sg13_lv_pmos w=2u l=0.5u ng=2
Xn y a vss vss sg13_lv_nmos w=1u
+ l=0.13u
Xw y vss cparasitic c=1f
.ends

.subckt block vdd vss a y
Xu1 vdd vss a b unit m=3
Xu2 vdd vss b y unit
Xc y vss cap_cmim w=10u l=5u
Xr a b rppd w=0.5u l=20u m=2 ; two in parallel
.ends
"""


def test_known_areas():
    subcircuits = device_area.parse(NETLIST)
    unit = device_area.area_of("unit", subcircuits)
    assert unit.gate == pytest.approx(1.0 + 0.13)
    block = device_area.area_of("block", subcircuits)
    print(f"block: {block}")
    assert block.gate == pytest.approx(4 * 1.13)
    assert block.capacitor == pytest.approx(50.0)
    assert block.resistor == pytest.approx(20.0)
    assert block.total() == pytest.approx(4 * 1.13 + 70.0)


def test_numbers():
    assert device_area.value("0.13u") == pytest.approx(0.13e-6)
    assert device_area.value("2") == 2.0
    assert device_area.value("1.5e-6") == pytest.approx(1.5e-6)
    with pytest.raises(ValueError):
        device_area.value("2x")


@pytest.mark.parametrize("text", [
    ".subckt a x\nXn x x x x sg13_lv_nmos l=1u\n.ends\n",
    ".subckt a x\nXn x x x x sg13_lv_nmos w=1q l=1u\n.ends\n",
    ".subckt a x\nXn x x x x sg13_lv_nmos w=1u l=1u\n",
    ".ends\n",
    "+ w=1u\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(ValueError):
        device_area.area_of("a", device_area.parse(text))


def test_missing_subcircuit_fails():
    subcircuits = device_area.parse(".subckt a x\nXu x missing\n.ends\n")
    with pytest.raises(KeyError):
        device_area.area_of("a", subcircuits)


def test_project_blocks_have_devices():
    areas = device_area.block_areas()
    for block, area in areas.items():
        print(f"{block}: {area.total():.1f} um2")
        assert area.gate > 0
