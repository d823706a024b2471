import itertools

import pytest

from asaprim import tech
from asaprim.checks import LayoutError
from asaprim.magic import Box, nm
from asaprim.primitives.logic import LINE_PITCH, LINE_WIDTH, STRAP_WIDTH, Domain, Gate, Lines, LogicParams, logic_block
from asaprim.sweep import LOGIC_POINTS


def conducts(devices, start, rail, levels):
    """Whether a path of on devices joins start to rail, every gate net at its level."""
    reached, frontier = {start}, [start]
    while frontier:
        net = frontier.pop()
        for device in devices:
            on = levels[device.g] if device.model.startswith("nfet") else not levels[device.g]
            if on and net in (device.d, device.s):
                other = device.s if net == device.d else device.d
                if other not in reached:
                    reached.add(other)
                    frontier.append(other)
    return rail in reached


FUNCTIONS = {
    "inv": lambda a: not a,
    "nand": lambda *inputs: not all(inputs),
    "nor": lambda *inputs: not any(inputs),
    "aoi21": lambda a, b, c: not ((a and b) or c),
}


@pytest.mark.parametrize("kind, inputs", [("inv", 1), ("nand", 2), ("nand", 3), ("nor", 2), ("nor", 3),
                                          ("aoi21", 3)])
def test_each_gate_pulls_its_output_one_way_as_its_function_says(kind, inputs):
    names = tuple("ABC"[:inputs])
    devices = Gate(kind, "x", names, "Y").devices("VDD", "pfet_01v8")
    for values in itertools.product([False, True], repeat=inputs):
        levels = dict(zip(names, values))
        up = conducts([d for d in devices if d.model.startswith("pfet")], "Y", "VDD", levels)
        down = conducts([d for d in devices if d.model.startswith("nfet")], "Y", "VSS", levels)
        assert up != down, (kind, values)
        assert up == FUNCTIONS[kind](*values), (kind, values)


def test_inverter_fingers_are_parallel_devices():
    devices = Gate("inv", "x", ("A",), "Y", wn=1.0, wp=2.0, fingers=3).devices("VDDG", "pfet_01v8")
    assert sorted((d.model, d.w) for d in devices) == [("nfet_01v8", 1.0)] * 3 + [("pfet_01v8", 2.0)] * 3
    assert all({d.d, d.s} in ({"Y", "VSS"}, {"Y", "VDDG"}) for d in devices)
    assert {d.b for d in devices if d.model == "pfet_01v8"} == {"VDDG"}


def test_ncap_is_an_nfet_on_vss():
    (device,) = Gate("ncap", "x", ("A",), wn=1.0, l=2.0).devices("VDD", "pfet_01v8")
    assert (device.d, device.g, device.s, device.b, device.w, device.l) == ("VSS", "A", "VSS", "VSS", 1.0, 2.0)


@pytest.mark.parametrize("gate, says", [
    (Gate("xor", "x", ("A", "B"), "Y"), "kind"),
    (Gate("nand", "x", ("A",), "Y"), "takes 2 to 4 inputs"),
    (Gate("inv", "x", ("A",), "A"), "also an input"),
    (Gate("ncap", "x", ("A",), "Y"), "no output"),
    (Gate("nor", "x", ("A", "B"), "Y", fingers=2), "only an inverter"),
    (Gate("inv", "x", ("A",), "Y", wn=0.3), "smallest model bin"),
])
def test_a_bad_gate_is_refused(gate, says):
    with pytest.raises(LayoutError, match=says):
        gate.check("pfet_01v8")


def block(gates, ports, supply="VDD"):
    return LogicParams("t", (Domain(supply, tuple(gates)),), tuple(ports))


@pytest.mark.parametrize("params, says", [
    (block([Gate("inv", "a", ("A",), "Y"), Gate("inv", "b", ("A",), "Y")], ("A", "Y", "VDD", "VSS")),
     "driven by two gates"),
    (block([Gate("inv", "a", ("A",), "Y")], ("Y", "VDD", "VSS")), "neither driven nor ports"),
    (block([Gate("inv", "a", ("A",), "Y")], ("A", "Y", "Z", "VDD", "VSS")), "port Z is on no gate"),
    (block([Gate("inv", "a", ("A",), "Y")], ("A", "Y", "VSS")), "supply VDD is not a port"),
    (block([Gate("inv", "a", ("A",), "Y"), Gate("inv", "a", ("Y",), "Z")], ("A", "Z", "VDD", "VSS")),
     "share a name"),
    (LogicParams("t", (Domain("VSS", (Gate("inv", "a", ("A",), "Y"),)),), ("A", "Y", "VSS")), "other than VSS"),
])
def test_a_bad_block_is_refused(params, says):
    with pytest.raises(LayoutError, match=says):
        logic_block(params)


def test_lines_share_a_height_only_where_their_spans_are_apart():
    lines = Lines(bottom=0)
    for net, xs in (("A", [0, 5000]), ("B", [5000 + LINE_PITCH + 1000, 9000]), ("C", [2000, 3000])):
        for x in xs:
            lines.reach(net, x)
    assert lines.pack() == 2
    assert lines.heights["A"] == lines.heights["B"] == 0
    assert lines.heights["C"] == LINE_PITCH


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_the_longer_of_two_overlapping_lines_goes_lowest_in_either_order(order):
    spans = {"A": [0, 10000], "B": [2000, 4000]}
    lines = Lines(bottom=100)
    for net in order:
        for x in spans[net]:
            lines.reach(net, x)
    assert lines.pack() == 2
    assert (lines.heights["A"], lines.heights["B"]) == (100, 100 + LINE_PITCH)


def test_lines_too_close_end_to_end_take_two_heights():
    lines = Lines(bottom=0)
    for net, xs in (("A", [0, 1000]), ("B", [1000 + 2 * 300 + LINE_PITCH - LINE_WIDTH - 5, 4000])):
        for x in xs:
            lines.reach(net, x)
    assert lines.pack() == 2


@pytest.fixture(scope="module")
def domains_cell():
    return logic_block(LOGIC_POINTS[1])


def test_every_port_is_labelled_once_on_metal(domains_cell):
    labels = [label for label in domains_cell.layout.labels if label.port]
    assert sorted(label.text for label in labels) == sorted(LOGIC_POINTS[1].ports())
    rails = {label.text: label.layer for label in labels}
    assert rails["VDD"] == rails["VDDG"] == rails["VSS"] == "metal1"
    assert {rails[net] for net in ("IN", "E", "F", "OUT")} == {"metal3"}


def test_two_supplies_have_nwells_far_enough_apart(domains_cell):
    wells = sorted((box for layer, box in domains_cell.layout.shapes if layer == tech.NWELL), key=lambda box: box.x0)
    assert len(wells) == 2
    assert wells[1].x0 - wells[0].x1 >= nm(tech.rule("nwell_space"))


def test_high_vt_pfets_stay_in_their_own_domain(domains_cell):
    models = {(device.name[1], device.model) for device in domains_cell.devices if device.model.startswith("pfet")}
    assert models == {("a", "pfet_01v8_hvt"), ("b", "pfet_01v8_hvt"), ("d", "pfet_01v8"), ("e", "pfet_01v8")}


def test_every_rail_has_a_metal4_strap_tied_down_by_via_stacks(domains_cell):
    layout = domains_cell.layout
    rails = {label.text: label.box for label in layout.labels if label.port and label.layer == "metal1"}
    straps = [box for box in layout.layer_boxes("metal4") if box.height == STRAP_WIDTH]
    cuts = layout.layer_boxes("via3")
    assert len(straps) == len(rails) == 3
    for net, rail in rails.items():
        strap = [box for box in straps if box.x0 == rail.x0 and box.x1 == rail.x1 and box.overlaps(rail)]
        assert len(strap) == 1, net
        assert sum(1 for cut in cuts if strap[0].contains(cut) and rail.y0 <= cut.y0 and cut.y1 <= rail.y1) >= 1, net


def test_no_via_stack_lands_where_a_drop_crosses_the_rail(domains_cell):
    layout = domains_cell.layout
    cuts = layout.layer_boxes("via3")
    drops = [box for box in layout.layer_boxes("metal2") if box.width == 140]
    for cut in cuts:
        x, y = (cut.x0 + cut.x1) // 2, (cut.y0 + cut.y1) // 2
        pad = Box(x - 140, y - 185, x + 140, y + 185)
        keep = pad.grown(nm(tech.rule("m2_space")))
        assert not any(keep.overlaps(drop) for drop in drops)


def test_a_rail_with_no_room_for_a_stack_is_refused():
    gates = tuple(Gate("inv", f"i{index}", ("A",), f"Y{index}") for index in range(2))
    params = LogicParams("crowded", (Domain("VDD", gates),), ("A", "Y0", "Y1", "VDD", "VSS"))
    from asaprim.primitives import logic
    original = logic.STACK_PAD
    logic.STACK_PAD = 20000
    try:
        with pytest.raises(LayoutError, match="no room for a via stack"):
            logic_block(params)
    finally:
        logic.STACK_PAD = original
