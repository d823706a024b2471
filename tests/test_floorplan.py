from types import SimpleNamespace

import pytest

from asaprim import tech
from asaprim.checks import LayoutError
from asaprim.floorplan import (CHANNEL_PITCH, CHANNEL_TRACK, DROP_CLEARANCE, ROW_GAP, TRUNK_END, TRUNK_WIDTH, Channel,
                               Trunks, drop, ring_around, run_out, snap, stack, well_gap)
from asaprim.magic import Box, Layout, nm
from asaprim.primitives.guard import CLEARANCE, MIN_WIDTH

LOW = Box(0, 0, 1000, 290)
HIGH = Box(0, 3000, 1000, 3290)


def row(height):
    layout = Layout("row")
    layout.paint("metal1", Box(0, -height // 2, 1000, height - height // 2))
    return SimpleNamespace(layout=layout)


def port(x):
    return Box(x - 130, 500, x + 130, 790)


# GRID AND SPACING
@pytest.mark.parametrize("value, snapped", [(0, 0), (5, 5), (7, 5), (9, 5), (10, 10), (-3, -5)])
def test_snap_rounds_down_to_the_grid(value, snapped):
    assert snap(value) == snapped


def test_well_gap_is_the_sum_of_its_rules():
    rules = (CLEARANCE + tech.rule("licon") + 2 * tech.rule("tap_enc_licon_dir") + tech.rule("nwell_enc_ntap")
             + tech.rule("ndiff_to_nwell"))
    assert well_gap() == round(rules * 1000) + ROW_GAP


# ROWS
def test_stack_spaces_groups_and_wells():
    first, left, right, last = row(1000), row(2000), row(2000), row(600)
    layout = Layout("column")
    placed = stack(layout, [[(first, 0, False)], [(left, 0, False), (right, 3000, True)], [(last, 0, False)]],
                   well={1})

    second = 1000 + ROW_GAP + well_gap()
    assert [line[0].box().y0 for line in placed] == [0, second, second + 2000 + ROW_GAP]
    assert placed[1][1].dy == placed[1][0].dy and placed[1][1].mirrored
    assert layout.bbox().y1 == second + 2000 + ROW_GAP + 600


# TRUNKS
@pytest.mark.parametrize("reach, x", [("right", 2000), ("left", -1000)])
def test_connect_runs_the_bus_to_its_trunk(reach, x):
    layout = Layout("trunks")
    Trunks({"N": x}).connect(layout, "N", LOW, reach=reach)

    extension = layout.layer_boxes("metal1")[0]
    assert extension.overlaps(LOW)
    assert extension.contains(Box(x - TRUNK_WIDTH // 2, LOW.y0, x + TRUNK_WIDTH // 2, LOW.y1))
    cut = layout.layer_boxes("via1")[0]
    assert ((cut.x0 + cut.x1) // 2, (cut.y0 + cut.y1) // 2) == (x, 145)


@pytest.mark.parametrize("reach, x", [("right", 2000), ("left", -1000)])
@pytest.mark.parametrize("buses", [(LOW, HIGH), (HIGH, LOW)], ids=["low first", "high first"])
def test_trunk_spans_its_vias(reach, x, buses):
    layout = Layout("trunks")
    trunks = Trunks({"N": x})
    for bus in buses:
        trunks.connect(layout, "N", bus, reach=reach)

    assert trunks.paint(layout)["N"] == Box(x - TRUNK_WIDTH // 2, 145 - TRUNK_END, x + TRUNK_WIDTH // 2,
                                            3145 + TRUNK_END)


def test_trunks_refuse_an_unknown_reach():
    layout = Layout("trunks")
    trunks = Trunks({"N": 2000})
    with pytest.raises(LayoutError, match=r"'left' or 'right', not 'up'"):
        trunks.connect(layout, "N", LOW, reach="up")
    assert layout.shapes == [] and trunks.ends == {}


# RINGS AND SUPPLIES
def test_ring_around_its_content():
    layout = Layout("ring")
    content = Box(0, 0, 2000, 1000)
    inner = ring_around(layout, content, "p", "VSS")

    assert inner == content.grown(nm(CLEARANCE))
    taps = layout.layer_boxes(tech.TAP["p"])
    assert len(taps) == 4
    assert not any(tap.overlaps(inner) for tap in taps)
    assert inner.grown(nm(MIN_WIDTH)) == Box(min(tap.x0 for tap in taps), min(tap.y0 for tap in taps),
                                   max(tap.x1 for tap in taps), max(tap.y1 for tap in taps))


@pytest.mark.parametrize("x, expected", [(-500, Box(-500, 0, 1000, 290)), (2500, Box(0, 0, 2500, 290))],
                         ids=["left", "right"])
def test_run_out(x, expected):
    layout = Layout("supply")
    assert run_out(layout, LOW, x) == expected
    assert layout.layer_boxes("metal1") == [expected]


# CHANNELS
def test_channel_refuses_a_net_without_a_track():
    channel = Channel(0, ["RA", "RB"])
    assert channel.y("RB") == -CHANNEL_TRACK // 2 - CHANNEL_PITCH
    with pytest.raises(LayoutError, match=r"no track for VP; its tracks: RA RB"):
        channel.y("VP")


@pytest.mark.parametrize("layer", ["locali", "metal3"])
def test_drop_refuses_a_port_layer(layer):
    layout, channel = Layout("channel"), Channel(0, ["RA", "RB"])
    with pytest.raises(LayoutError, match=rf"starts on metal1 or metal2, not {layer}"):
        drop(layout, channel, "RA", port(1000), layer, [channel])
    assert layout.shapes == [] and channel.vias == {}


def test_drop_refuses_to_pass_another_nets_via():
    layout, channel = Layout("channel"), Channel(0, ["RA", "RB"])
    drop(layout, channel, "RA", port(1000), "metal2", [channel])
    with pytest.raises(LayoutError, match=rf"drop of RB passes {DROP_CLEARANCE - 5} nm from a via of RA"):
        drop(layout, channel, "RB", port(1000 + DROP_CLEARANCE - 5), "metal2", [channel])


def test_drop_at_the_clearance_passes():
    layout, channel = Layout("channel"), Channel(0, ["RA", "RB"])
    drop(layout, channel, "RA", port(1000), "metal2", [channel])
    assert drop(layout, channel, "RB", port(1000 + DROP_CLEARANCE), "metal2", [channel]) == 1000 + DROP_CLEARANCE
