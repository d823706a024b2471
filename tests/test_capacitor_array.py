from collections import Counter
from dataclasses import replace
import math

import pytest

from asaprim import registry
from asaprim.build import write_cells
from asaprim.checks import LayoutError
from asaprim.magic import nm
from asaprim.primitives.capacitor import (MIN_UNIT, CapArrayParams, Grid, capacitor_array, split_columns,
                                          split_groups)
from asaprim.sweep import CAPACITOR_POINTS, DAC_MAIN, DAC_SUB

MIM_ENCLOSURE = 140        # capm.3
MIM_TO_METAL3 = 1340       # capm.11

# units of each bit, both halves
R1_UNITS = {"B7": 32, "B6": 16, "B5": 8, "B4": 4, "B3": 2, "B2": 8, "B1": 4, "B0": 2}

BASE = CapArrayParams("base", (("AH", 1), ("AL", 1), ("VSS", 2)), (("AL", "VSS", "VSS", "AH"),))


@pytest.fixture(scope="module")
def cells():
    return {point.name: registry.draw(point) for point in CAPACITOR_POINTS}


def by_name(params):
    return params.name


def spacing(first, second):
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0)
    return math.hypot(dx, dy)


def touching(first, second):
    return first.x0 <= second.x1 and second.x0 <= first.x1 and first.y0 <= second.y1 and second.y0 <= first.y1


def merged(boxes):
    """The shape number of each box, touching boxes of one layer being one shape as Magic merges them."""
    parent = list(range(len(boxes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i, first in enumerate(boxes):
        for j in range(i + 1, len(boxes)):
            if touching(first, boxes[j]):
                parent[root(i)] = root(j)
    return [root(index) for index in range(len(boxes))]


def bottom_net(params, mim):
    """The net of a drawn MIM's strip, a dummy taking that of the unit next to it."""
    pitch = Grid(nm(params.unit), len(params.columns), params.rows, params.dummies).pitch
    column = params.columns[mim.x0 // pitch]
    slot = column[min(max(mim.y0 // pitch, 0), params.rows - 1)]
    return params.shield if slot is None else slot


def capacitor_lines(cell):
    return [line.split() for line in cell.netlist().splitlines() if line.startswith("X")]


# PARAMETERS
def refused(params, message, folder):
    with pytest.raises(LayoutError, match=message):
        write_cells([registry.draw(params)], folder)
    assert list(folder.iterdir()) == []


@pytest.mark.parametrize("params, message", [
    pytest.param(replace(BASE, unit=0.995),
                 r"^unit \(MIM side\) = 0\.995: under the kit's minimum 1\.0 um \(capm\.1\)", id="unit under capm.1"),
    pytest.param(replace(BASE, unit=1.003), r"^unit \(MIM side\) = 1\.003: off the 0\.005 um grid",
                 id="unit off grid"),
    pytest.param(replace(BASE, tag="dac main"),
                 r"^tag = 'dac main': must be a name of letters, digits and underscores", id="tag not a name"),
    pytest.param(replace(BASE, dummies=-1), r"^dummies = -1: must be at least 0", id="dummies under least"),
    pytest.param(replace(BASE, shield_layer="metal3"), r"^shield_layer = 'metal3': is neither 'metal1' nor 'metal2'",
                 id="shield on metal3"),
    pytest.param(replace(BASE, top="1T"), r"^top = '1T': must be a net name", id="top not a net name"),
    pytest.param(replace(BASE, top="VSS"),
                 r"^top = shield = 'VSS': the top plates and the shield need two nets", id="top is the shield"),
    pytest.param(replace(BASE, groups=()), r"^groups = \(\): must be a tuple of \(net, units\)", id="groups empty"),
    pytest.param(replace(BASE, groups=(("AH",), ("AL", 1), ("VSS", 2))), r"^groups: \('AH',\) is not \(net, units\)",
                 id="group malformed"),
    pytest.param(replace(BASE, groups=(("AH", 1), ("AH", 1), ("AL", 1), ("VSS", 2))),
                 r"^groups: net AH is given twice or is the top plate", id="group twice"),
    pytest.param(replace(BASE, groups=(("T", 1), ("AL", 1), ("VSS", 2))),
                 r"^groups: net T is given twice or is the top plate", id="group is the top plate"),
    pytest.param(replace(BASE, groups=(("AH", 0), ("AL", 1), ("VSS", 2))),
                 r"^groups: units of AH = 0: must be at least 1", id="group of no units"),
    pytest.param(replace(BASE, columns=()), r"^columns = \(\): must be a tuple of columns", id="columns empty"),
    pytest.param(replace(BASE, groups=(("AH", 1), ("AL", 1), ("VSS", 4)),
                         columns=(("AL", "VSS", "VSS", "AH"), ("VSS", "VSS"))),
                 r"^columns: every column must be a tuple of the same number of units, not \[2, 4\]",
                 id="columns of unequal heights"),
    pytest.param(replace(BASE, columns=(("AL", "VSS", "VSS", "BH"),)),
                 r"^columns: column 0 places 'BH', which is no group", id="net that is no group"),
    pytest.param(replace(BASE, groups=(("AH", 2), ("AL", 1), ("VSS", 2))),
                 r"^groups: AH has 2 units, the columns place 1", id="count differs from the placement"),
    pytest.param(replace(BASE, groups=(("AH", 1), ("AL", 1), ("VSS", 1)), columns=(("VSS", "AL", "AH"),)),
                 r"^columns: AL in column 0, rows 1 to 1, reaches neither edge", id="strip reaches neither edge"),
    pytest.param(replace(BASE, groups=(("AH", 2), ("AL", 2), ("VSS", 4)),
                         columns=(("AL", "VSS", "VSS", "AH"), ("AH", "VSS", "VSS", "AL"))),
                 r"^columns: AH reaches both the top and the bottom edge; its strips must share one channel",
                 id="group reaches both edges"),
    pytest.param(replace(BASE, groups=(("AL", 2),), columns=(("AL", "AL"),)),
                 r"^columns: column 0 is all AL; a group's strip ends at one edge", id="column wholly one group"),
    pytest.param(replace(BASE, groups=(("AH", 1), ("AL", 1), ("VSS", 1)), columns=(("AL", "VSS", "AH"),)),
                 r"^columns: column 0 has a single VSS unit at row 1 with no strip gap of its own",
                 id="single shield unit between groups"),
    pytest.param(replace(BASE, groups=(("AL", 2), ("VSS", 1)), columns=(("VSS", "AL", "AL"),), dummies=0),
                 r"^columns: column 0 has a single VSS unit at row 0", id="single shield unit at an edge, no dummy"),
])
def test_refuses(tmp_path, params, message):
    refused(params, message, tmp_path)


@pytest.mark.parametrize("params", [
    pytest.param(replace(BASE, unit=MIN_UNIT, dummies=0), id="minimum unit, no dummies"),
    pytest.param(replace(BASE, groups=(("AL", 2), ("VSS", 1)), columns=(("VSS", "AL", "AL"),)),
                 id="single shield unit beside a dummy row"),
    pytest.param(replace(BASE, groups=(("VSS", 2),), columns=(("VSS", "VSS"),)), id="shield units only"),
])
def test_limits_draw(params):
    assert registry.draw(params).port_names == params.ports()


@pytest.mark.parametrize("arguments, message", [
    pytest.param(dict(bits=[("A", 1, 1)], rows=2, columns=4), r"^columns = 4: a mirrored placement needs an odd count",
                 id="even column count"),
    pytest.param(dict(bits=[("A", 2, 1)], rows=2, columns=1), r"^bits: 2 units of AH over 1 columns do not fit 2 rows",
                 id="bit taller than the rows"),
    pytest.param(dict(bits=[("A", 1, 1), ("B", 3, 2)], rows=4, columns=3),
                 r"^bits: 3 units of BH over 2 columns do not fit 4 rows", id="bit not whole columns"),
    pytest.param(dict(bits=[("A", 2, 2)], rows=2, columns=3),
                 r"^bits: A takes 2 columns; the centre bit takes one, the others pairs",
                 id="centre bit in two columns"),
    pytest.param(dict(bits=[("A", 1, 1), ("B", 3, 3)], rows=2, columns=7),
                 r"^bits: B takes 3 columns; the centre bit takes one, the others pairs",
                 id="outer bit in odd columns"),
    pytest.param(dict(bits=[("A", 1, 1), ("B", 2, 2)], rows=2, columns=1), r"^columns = 1: the bits need 3",
                 id="too few columns"),
    pytest.param(dict(bits=[("A", 1, 1)], rows=2, columns=3, empty=5),
                 r"^empty = 5: only 4 slots of the outer shield columns can be left empty", id="too many empty slots"),
])
def test_split_columns_refuses(arguments, message):
    with pytest.raises(LayoutError, match=message):
        split_columns(**arguments)


def test_split_columns_mirrors_the_empty_slots():
    columns = split_columns([("A", 1, 1), ("B", 2, 2)], rows=4, columns=5, empty=2)
    assert columns[2] == ("AL", "VSS", "VSS", "AH")
    assert columns[1] == columns[3] == ("BL", "VSS", "VSS", "BH")
    assert columns[0] == columns[4] == ("VSS", None, "VSS", "VSS")
    assert split_groups(columns) == (("AH", 1), ("AL", 1), ("BH", 2), ("BL", 2), ("VSS", 12))


# R1
@pytest.mark.parametrize("params", CAPACITOR_POINTS, ids=by_name)
def test_every_unit_is_at_least_the_capm_width(cells, params):
    cell = cells[params.name]
    assert params.unit >= MIN_UNIT
    assert {(box.width, box.height) for box in cell.layout.layer_boxes("mimcap")} == {(nm(params.unit),) * 2}
    assert {(device.w, device.l) for device in cell.devices} == {(params.unit, params.unit)}
    assert all(isinstance(units, int) and units >= 1 for _, units in params.groups)


@pytest.mark.parametrize("params", [DAC_MAIN, DAC_SUB], ids=by_name)
def test_split_halves_are_equal_and_mirrored(params):
    units = dict(params.groups)
    bits = {net[:-1] for net in units if net != params.shield}
    assert bits and all(f"{bit}H" in units and f"{bit}L" in units for bit in bits)
    centre_x, centre_y = (len(params.columns) - 1) / 2, (params.rows - 1) / 2
    for bit in bits:
        assert units[f"{bit}H"] == units[f"{bit}L"] == R1_UNITS[bit] // 2
        upper_x, upper_y = params.centroid(f"{bit}H")
        lower_x, lower_y = params.centroid(f"{bit}L")
        assert upper_x == lower_x == centre_x, bit
        assert upper_y - centre_y == centre_y - lower_y > 0, bit


# GEOMETRY
@pytest.mark.parametrize("params", CAPACITOR_POINTS, ids=by_name)
def test_mim_enclosure_and_spacing_to_metal3(cells, params):
    layout = cells[params.name].layout
    metal3 = layout.layer_boxes("metal3")
    shapes = merged(metal3)
    nets = {}
    for mim in layout.layer_boxes("mimcap"):
        enclosing = [index for index, box in enumerate(metal3) if box.contains(mim.grown(MIM_ENCLOSURE))]
        assert enclosing, f"MIM {mim} has no metal3 {MIM_ENCLOSURE} nm past it"
        own = {shapes[index] for index in enclosing}
        for index, box in enumerate(metal3):
            if shapes[index] not in own:
                assert spacing(mim, box) >= MIM_TO_METAL3, f"MIM {mim} is {spacing(mim, box):.0f} nm from {box}"
        for shape in own:
            nets.setdefault(shape, set()).add(bottom_net(params, mim))
    assert all(len(found) == 1 for found in nets.values()), "a metal3 shape joins two nets"


@pytest.mark.parametrize("params", CAPACITOR_POINTS, ids=by_name)
def test_every_mim_is_over_the_shield(cells, params):
    cell = cells[params.name]
    shield = cell.port(params.shield)
    assert shield.layer == params.shield_layer
    assert shield.box in cell.layout.layer_boxes(params.shield_layer)
    assert all(shield.box.contains(mim) for mim in cell.layout.layer_boxes("mimcap"))


@pytest.mark.parametrize("params", CAPACITOR_POINTS, ids=by_name)
def test_netlist_has_one_line_a_unit(cells, params):
    cell = cells[params.name]
    lines = capacitor_lines(cell)
    assert Counter(line[2] for line in lines) == Counter(dict(params.groups))
    assert all(line[1] == params.top and line[3] == "sky130_fd_pr__cap_mim_m3_1" for line in lines)
    assert not [line for line in lines if any(word.lower().startswith("m=") for word in line)]
    assert len(cell.layout.layer_boxes("mimcap")) == len(lines) + 2 * params.dummies * len(params.columns)


def test_unit_pitch_is_the_plate_and_the_gap():
    grid = Grid(nm(1.0), 1, 1, 0)
    assert (grid.plate, grid.pitch) == (1280, 2480)
    mims = capacitor_array(DAC_MAIN).layout.layer_boxes("mimcap")
    for edges in ({mim.x0 for mim in mims}, {mim.y0 for mim in mims}):
        edges = sorted(edges)
        assert {high - low for low, high in zip(edges, edges[1:])} == {2480}


# PORTS
@pytest.mark.parametrize("params", CAPACITOR_POINTS, ids=by_name)
def test_ports_are_labelled_once(cells, params):
    cell = cells[params.name]
    assert cell.port_names == params.ports()
    assert params.ports()[-2:] == [params.top, params.shield]
    labels = Counter(label.text for label in cell.layout.labels if label.port)
    assert labels == Counter(params.ports())
    assert {port.net: port.layer for port in cell.ports}[params.top] == "metal4"


def test_dac_sub_ports():
    assert DAC_SUB.ports() == ["B0H", "B0L", "B1H", "B1L", "B2H", "B2L", "T", "VSS"]


def labelled_twice(params):
    cell = capacitor_array(params)
    cell.layout.label(params.top, "metal4", cell.port(params.top).box, port=True)
    cell.take_ports(params.ports())
    return cell


def test_draw_refuses_a_port_labelled_twice(monkeypatch):
    primitives = [registry.Primitive("caparray", CapArrayParams, labelled_twice) if primitive.params is CapArrayParams
                  else primitive for primitive in registry.PRIMITIVES]
    monkeypatch.setattr(registry, "PRIMITIVES", primitives)
    with pytest.raises(LayoutError, match=rf"^{DAC_SUB.name}: port T is labelled twice$"):
        registry.draw(DAC_SUB)
