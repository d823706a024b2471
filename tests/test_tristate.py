import pytest

from asaprim.checks import LayoutError
from asaprim.primitives.switch import TristateParams, tristate_switch


def on(devices, gate_nets):
    return [d for d in devices if d.g in gate_nets]


@pytest.mark.parametrize("enable, invert", [("high", False), ("low", False), ("high", True), ("low", True)])
def test_switches_and_their_gate_logic(enable, invert):
    params = TristateParams(p_w=2.5, p_fingers=2, n_w=1.0, n_fingers=3, enable=enable, invert=invert)
    cell = tristate_switch(params)
    port = "EN" if enable == "high" else "ENB"
    assert cell.port_names == ["IN", port, "OUT", "VDD", "VSS"]
    pull_up = [d for d in cell.devices if d.d == "OUT" and d.model == "pfet_01v8"]
    pull_down = [d for d in cell.devices if d.d == "OUT" and d.model == "nfet_01v8"]
    assert len(pull_up) == 2 and all(d.g == "PG" and d.s == "VDD" and d.w == 2.5 for d in pull_up)
    assert len(pull_down) == 3 and all(d.g == "NG" and d.s == "VSS" and d.w == 1.0 for d in pull_down)

    # every logic pfet is hvt, every switch pfet is not
    logic = [d for d in cell.devices if d.d != "OUT"]
    assert all(d.model in ("nfet_01v8", "pfet_01v8_hvt") for d in logic)

    # PG is a NAND of the data and EN, NG a NOR of the data and ENB, the data being IN or its inverse
    data = "INB" if invert else "IN"
    assert sorted(d.g for d in logic if d.d == "PG") == sorted([data, data, "EN"])
    assert sorted(d.g for d in logic if d.d == "NG") == sorted([data, "ENB", "ENB"])
    inverter_out = "ENB" if enable == "high" else "EN"
    assert {d.g for d in logic if d.d == inverter_out} == {port}
    assert any(d.d == "INB" and d.g == "IN" for d in logic) == invert


def test_name_tells_the_switch_pfet():
    assert TristateParams(enable="low", invert=True).name == "tristate_p2p5x2_n1x2_enl_inv"
    hvt = TristateParams(p_w=4.5, enable="low", p_device="pfet_01v8_hvt")
    assert hvt.name == "tristate_phvt4p5x2_n1x2_enl"
    assert {device.model for device in tristate_switch(hvt).devices if device.name.startswith("MP")} == {
        "pfet_01v8_hvt"}


def test_switch_pfet_must_be_a_kit_pfet():
    with pytest.raises(LayoutError, match="p_device = 'nfet_01v8': is neither 'pfet_01v8' nor 'pfet_01v8_hvt'"):
        TristateParams(p_device="nfet_01v8").check()
