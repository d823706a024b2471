import pytest

from asaprim.checks import LayoutError
from tsense.sampler import SamplerParams, sampler, swapped


@pytest.fixture(scope="module")
def cell():
    return sampler()


def between(cell, a, b):
    return [device for device in cell.devices if {device.d, device.s} == {a, b}]


def sizes(devices):
    return sorted((device.model, device.g, device.w, device.l) for device in devices)


def test_port_order(cell):
    assert cell.port_names == ["SP", "SN", "TP", "TN", "SAMPLE", "SAMPLEB", "SHORT", "SHORTB", "VDD", "VSS"]


def test_devices_and_sizes(cell):
    for source, plate in (("SP", "TP"), ("SN", "TN")):
        assert sizes(between(cell, source, plate)) == (
            [("nfet_01v8", "SAMPLE", 7.0, 0.15)] * 4 + [("pfet_01v8", "SAMPLEB", 7.0, 0.15)] * 4)
    assert sizes(between(cell, "TP", "TN")) == (
        [("nfet_01v8", "SHORT", 7.0, 0.15)] * 8 + [("pfet_01v8", "SHORTB", 7.0, 0.15)] * 8)
    assert len(cell.devices) == 32
    assert " m=" not in cell.netlist()


def test_bodies_on_the_rails(cell):
    for device in cell.devices:
        assert device.b == ("VSS" if device.model.startswith("nfet") else "VDD"), device.name


def assert_identical_gates(cell):
    p_gate = sorted((d.model, swapped(d.d), d.g, swapped(d.s), d.b, d.w, d.l) for d in between(cell, "SP", "TP"))
    n_gate = sorted((d.model, d.d, d.g, d.s, d.b, d.w, d.l) for d in between(cell, "SN", "TN"))
    assert p_gate == n_gate


def assert_mirrored(cell):
    shapes = cell.layout.shapes
    for layer in {layer for layer, _ in shapes} - {"metal2", "via2", "metal3"}:
        boxes = {box for kind, box in shapes if kind == layer}
        assert {box.mirrored_x() for box in boxes} == boxes, layer

    # the two top-plate straps span mirrored stretches of the channel
    straps = sorted((box for kind, box in shapes if kind == "metal3"), key=lambda box: box.width)[-2:]
    assert straps[0].mirrored_x().x0 == straps[1].x0 and straps[0].mirrored_x().x1 == straps[1].x1


def test_p_and_n_sampling_gates_are_identical(cell):
    assert_identical_gates(cell)


def test_halves_are_mirror_images(cell):
    assert_mirrored(cell)


def test_ports_of_a_side_on_its_side(cell):
    for net in ("SP", "TP"):
        assert cell.port(net).box.x1 < 0 < cell.port(swapped(net)).box.x0
    for net in ("SAMPLE", "SAMPLEB", "SHORT", "SHORTB"):
        assert cell.port(net).layer == "metal2" and cell.port(net).box.x0 < 0 < cell.port(net).box.x1
    assert cell.port("VDD").layer == cell.port("VSS").layer == "metal1"


@pytest.mark.parametrize("change, message", [
    (dict(fingers=3), "fingers = 3: must be even"),
    (dict(short_fingers=12), "short_fingers = 12: must be a multiple of 8"),
    (dict(short_fingers=4), "short_fingers = 4: must be at least 8"),
    (dict(p_device="nfet_01v8"), "p_device = 'nfet_01v8': is neither"),
])
def test_refused_parameters(change, message):
    with pytest.raises(LayoutError, match=message):
        SamplerParams(**change).check()


def test_a_longer_short_run_keeps_the_halves_equal():
    cell = sampler(SamplerParams(fingers=2, short_fingers=8))
    assert len(between(cell, "TP", "TN")) == 16
    assert_identical_gates(cell)
    assert_mirrored(cell)
