import re

import pytest

from asaprim import tech
from asaprim.magic import nm
from asaprim.primitives.resistor import ResistorArrayParams, resistor_array
from asaprim.sweep import ARRAY_ND, ARRAY_XHIGH_PO, RESISTOR_POINTS, primitive_cells

CONDUCTORS = {"ndiff", "ndc", "xpc", "locali", "mcon", "metal1", "psd", "psc"}
JOINS = {frozenset(pair) for pair in [("ndiff", "ndc"), ("ndc", "locali"), ("xpc", "locali"), ("mcon", "locali"),
                                      ("mcon", "metal1"), ("psd", "psc"), ("psc", "locali")]}


def touching(first, second):
    return first.x0 <= second.x1 and second.x0 <= first.x1 and first.y0 <= second.y1 and second.y0 <= first.y1


def layout_nets(layout):
    """Union of touching conductor boxes into nets; returns the boxes and each box's net number."""
    boxes = [(layer, box) for layer, box in layout.shapes if layer in CONDUCTORS]
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i, (layer_i, box_i) in enumerate(boxes):
        for j in range(i + 1, len(boxes)):
            layer_j, box_j = boxes[j]
            if (layer_i == layer_j or frozenset((layer_i, layer_j)) in JOINS) and touching(box_i, box_j):
                parent[root(i)] = root(j)
    return boxes, [root(index) for index in range(len(boxes))]


def drawn_segments(cell):
    """Left to right, each body box with the nets of its two ends, named by the port labels where labelled."""
    boxes, nets = layout_nets(cell.layout)
    names = {}
    for label in cell.layout.labels:
        for (layer, box), net in zip(boxes, nets):
            if layer == label.layer and box.contains(label.box):
                names[net] = label.text
    body = tech.RESISTOR_TYPES[cell.params.device]
    end = tech.RESISTOR_ENDS[cell.params.device][0]
    segments = []
    for box in sorted(cell.layout.layer_boxes(body), key=lambda box: box.x0):
        ends = []
        for y in (box.y1, box.y0):
            found = {net for (layer, other), net in zip(boxes, nets)
                     if layer == end and other.x0 == box.x0 and y in (other.y0, other.y1)}
            assert len(found) == 1, f"segment at x {box.x0} nm has {len(found)} ends at y {y} nm"
            net = found.pop()
            ends.append(names.get(net, net))
        segments.append((box, ends))
    return segments


def chains(cell):
    """Follow each resistor from its A port through the drawn jumpers; returns the columns it runs through."""
    segments = drawn_segments(cell)
    found = {}
    for index in range(cell.params.resistors):
        net, used = f"R{index + 1}A", []
        while net != f"R{index + 1}B":
            column = next(column for column, (box, ends) in enumerate(segments)
                          if column not in used and net in ends)
            used.append(column)
            top, bottom = segments[column][1]
            net = top if net == bottom else bottom
        found[index] = used
    return segments, found


# NETLIST
def test_bridge_nd_netlist():
    cell = resistor_array(ARRAY_ND)
    assert cell.port_names == ["R1A", "R1B", "R2A", "R2B", "B"]
    assert len(cell.devices) == 20
    for index in (1, 2):
        chain = [device for device in cell.devices if device.name.startswith(f"R{index}_")]
        assert chain[0].a == f"R{index}A" and chain[-1].b == f"R{index}B"
        assert all(first.b == second.a for first, second in zip(chain, chain[1:]))
        assert sum(device.l for device in chain) == pytest.approx(415.0)
    netlist = cell.netlist()
    lines = [line for line in netlist.splitlines() if line.startswith("X")]
    assert len(lines) == 20
    assert all(line.split()[3] == "B" for line in lines)
    assert all(line.endswith("sky130_fd_pr__res_generic_nd w=0.5 l=41.5") for line in lines)
    assert f".subckt {cell.name} R1A R1B R2A R2B B" in netlist


def test_xhigh_po_netlist_names_the_fixed_width_model():
    cell = resistor_array(ARRAY_XHIGH_PO)
    lines = [line for line in cell.netlist().splitlines() if line.startswith("X")]
    assert len(lines) == 8
    assert all(line.endswith("sky130_fd_pr__res_xhigh_po_0p69 l=8.395") for line in lines)
    wide = resistor_array(ResistorArrayParams("res_xhigh_po", 2.85, 1.0, 2, resistors=3, dummies=0))
    assert {device.model for device in wide.devices} == {"res_xhigh_po_2p85"}
    assert "R3B" in wide.port_names and len(wide.devices) == 6


def test_kit_extracts_the_layer_types_as_the_netlist_models(techfile):
    for device, layer in tech.RESISTOR_TYPES.items():
        models = [device] if device == "res_generic_nd" else [f"{device}_{w:.2f}".replace(".", "p")
                                                               for w in tech.XHIGH_PO_WIDTHS]
        for model in models:
            line = re.search(rf"device\s+rsubcircuit\s+sky130_fd_pr__{model}\s+(\w+)\s*\\?\s*(.*)", techfile)
            assert line and line.group(1) == layer, model
            if device == "res_xhigh_po":
                assert f"l=l+{tech.XHIGH_PO_LENGTH_ADDED:g}" in line.group(2)


@pytest.fixture(scope="module")
def techfile():
    return tech.magic_techfile().read_text()


# LAYOUT
def test_order_is_a_common_centroid():
    params = ResistorArrayParams("res_generic_nd", 0.5, 10.0, 4, resistors=3)
    order = params.order()
    assert order == [0, 1, 2, 2, 1, 0, 0, 1, 2, 2, 1, 0]
    centre = (len(order) - 1) / 2
    for index in range(3):
        positions = [column for column, owner in enumerate(order) if owner == index]
        assert sum(positions) / len(positions) == centre


@pytest.mark.parametrize("params", RESISTOR_POINTS, ids=lambda params: params.name)
def test_drawn_order_alternates_and_dummies_are_tied(params):
    cell = resistor_array(params)
    segments, found = chains(cell)
    drawn = [None] * len(segments)
    for index, columns in found.items():
        assert len(columns) == params.segments
        for column in columns:
            drawn[column] = index
    inner = drawn[params.dummies:len(drawn) - params.dummies]
    assert inner == params.order()
    assert all(owner is None for owner in drawn[:params.dummies] + drawn[len(drawn) - params.dummies:])
    for box, ends in segments[:params.dummies] + segments[len(segments) - params.dummies:]:
        assert ends == ["B", "B"]


@pytest.mark.parametrize("params", RESISTOR_POINTS, ids=lambda params: params.name)
def test_segment_count_and_size(params):
    cell = resistor_array(params)
    layer = tech.RESISTOR_TYPES[params.device]
    bodies = sorted(cell.layout.layer_boxes(layer), key=lambda box: box.x0)
    assert len(bodies) == params.resistors * params.segments + 2 * params.dummies
    drawn_length = params.l - (tech.XHIGH_PO_LENGTH_ADDED if params.device == "res_xhigh_po" else 0)
    assert all(box.width == nm(params.w) and box.height == nm(drawn_length) for box in bodies)


def test_sweep_has_both_resistor_types():
    names = [cell.name for cell in primitive_cells()]
    arrays = [name for name in names if name.startswith("resarray_")]
    assert ARRAY_ND.name in arrays and ARRAY_XHIGH_PO.name in arrays
    assert len(arrays) >= 3
    assert {point.device for point in RESISTOR_POINTS} == set(tech.RESISTOR_TYPES)
