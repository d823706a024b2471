"""The kit's ff corner makes high-Vt pfet fingers of 3.5 um to 6.5 um far more resistive than at tt. The bridge
switch first had 4.5 um fingers, and at ff with 1.62 V it read 1076 Ohm against the 1000 Ohm limit."""

import pytest

from asaprim import ngspice
from asaprim.sweep import SWITCH_P
from tsense.sizing import RAIL_A, RAIL_B

DECK = """high-Vt pfet finger at {corner}
{header}
.temp {temp}
Vs s 0 1.62
Vd d 0 1.61
Vg g 0 0
Xp d g s s sky130_fd_pr__pfet_01v8_hvt w={w} l=0.15
.control
op
let ron_um = 0.01 * {w} / abs(i(vs))
print ron_um
.endc
"""


def ron_um(folder, corner, temp, w):
    """On-resistance of one finger times its width, 10 mV across it from a 1.62 V source."""
    log = ngspice.run(DECK.format(corner=corner, header=ngspice.header(corner), temp=temp, w=w), folder)
    return ngspice.values(log)["ron_um"]


def test_bridge_switches_use_one_finger_width():
    assert {SWITCH_P.w, RAIL_A.p_w, RAIL_B.p_w} == {7.5}
    assert {SWITCH_P.device, RAIL_A.p_device, RAIL_B.p_device} == {"pfet_01v8_hvt"}


@pytest.mark.parametrize("temp", [-20, 120])
def test_drawn_finger_is_clear_of_the_ff_corner_bump(tmp_path, temp):
    typical = ron_um(tmp_path / "tt", "tt", temp, 7.5)
    fast = ron_um(tmp_path / "ff", "ff", temp, 7.5)
    print(f"7.5 um at {temp} C: tt {typical:.0f} Ohm um, ff {fast:.0f} Ohm um")
    assert fast < 1.05 * typical


@pytest.mark.parametrize("temp", [-20, 120])
def test_the_first_finger_width_sits_on_the_bump(tmp_path, temp):
    typical = ron_um(tmp_path / "tt", "tt", temp, 4.5)
    fast = ron_um(tmp_path / "ff", "ff", temp, 4.5)
    print(f"4.5 um at {temp} C: tt {typical:.0f} Ohm um, ff {fast:.0f} Ohm um")
    assert fast > 1.5 * typical
