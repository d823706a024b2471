import pytest

from asaprim import tech
from asaprim.checks import LayoutError
from asaprim.magic import Box, Layout, nm
from asaprim.primitives.guard import GuardRingParams, draw_guard_ring
from asaprim.primitives.mos import MosStackParams, PairParams, cc_pair, mos_stack
from asaprim.primitives.row import Segment, draw_row
from asaprim.sweep import primitive_cells


def test_ring_too_small_for_its_content():
    layout = Layout("ring")
    content = Box.um(0, 0, 2, 2)
    with pytest.raises(LayoutError, match="too small for what it encloses"):
        draw_guard_ring(layout, GuardRingParams("p", (-0.2, -0.2, 2.2, 2.2)), content=content)
    draw_guard_ring(layout, GuardRingParams("p", (-0.3, -0.3, 2.3, 2.3)), content=content)


def test_ring_kind_and_width():
    with pytest.raises(LayoutError, match="neither"):
        GuardRingParams("x", (0, 0, 2, 2)).check()
    with pytest.raises(LayoutError, match="under the kit's minimum 0.41 um"):
        GuardRingParams("p", (0, 0, 2, 2), width=0.40).check()


def test_ring_is_closed():
    layout = Layout("ring")
    draw_guard_ring(layout, GuardRingParams("p", (0, 0, 3, 2)))
    taps = layout.layer_boxes("psd")
    outer = Box.um(-0.41, -0.41, 3.41, 2.41)
    inner = Box.um(0, 0, 3, 2)
    assert len(taps) == 4
    # every point on the ring's centre line lies in some side
    for x, y in [(-0.2, 1.0), (3.2, 1.0), (1.5, -0.2), (1.5, 2.2), (-0.2, -0.2), (3.2, 2.2)]:
        point = Box.um(x, y, x + 0.005, y + 0.005)
        assert any(tap.contains(point) for tap in taps), (x, y)
    assert all(outer.contains(tap) and not tap.overlaps(inner) for tap in taps)


def test_n_ring_draws_its_nwell():
    layout = Layout("ring")
    draw_guard_ring(layout, GuardRingParams("n", (0, 0, 2, 2), net="VDD"))
    assert layout.layer_boxes("nwell") == [Box.um(-0.59, -0.59, 2.59, 2.59)]


def test_series_stack_chains_its_devices():
    cell = mos_stack(MosStackParams("pfet_01v8_hvt", 1.0, 0.15, fingers=2, series=3))
    assert len(cell.devices) == 6
    for copy in range(2):
        chain = cell.devices[3 * copy:3 * copy + 3]
        assert chain[0].s == "S" and chain[-1].d == "D"
        assert chain[0].d == chain[1].s and chain[1].d == chain[2].s
    assert {device.model for device in cell.devices} == {"pfet_01v8_hvt"}
    assert "sky130_fd_pr__pfet_01v8_hvt" in cell.netlist()


def test_pair_is_abba_with_a_common_centroid():
    params = PairParams("nfet_01v8", 2.0, 0.3, fingers=8)
    cell = cc_pair(params)
    units = params.units()
    assert "".join(units) == "ABBAABBA"
    centre = (len(units) - 1) / 2
    for side in "AB":
        positions = [index for index, unit in enumerate(units) if unit == side]
        assert sum(positions) / len(positions) == centre
    assert sum(device.d == "DA" for device in cell.devices) == 8


def test_dummies_are_shorted():
    row = draw_row("row", "nfet_01v8", 1.0, 0.15, [Segment(["S", "G", "S"], ["S", "S", "D", "S"])])
    assert "S" not in row.bottom and "G" in row.bottom


def test_every_contact_has_mcons_and_a_metal1_strap():
    row = draw_row("row", "pfet_01v8", 0.42, 0.15,
                   [Segment(["G", "G", "H"], ["S", "D", "S", "X"], contacts=[1, 2, 1, 1])],
                   top_nets=["D", "X"], under_net="S")
    diffusion = row.diffusion[0]
    mcons = row.layout.layer_boxes("mcon")
    metal = row.layout.layer_boxes("metal1")
    contacts = sorted(row.layout.layer_boxes("pdc"), key=lambda box: box.x0)
    assert len(contacts) == 5
    for contact, net in zip(contacts, ["S", "D", "D", "S", "X"]):
        assert any(contact.contains(mcon) for mcon in mcons)
        strap = next(box for box in metal if box.overlaps(contact))
        assert strap.width * strap.height >= round(tech.rule("m1_area") * 1e6)
        assert diffusion.x0 <= strap.x0 and strap.x1 <= diffusion.x1
        if net == "X":
            # a bus past the nearest is reached on local interconnect under the nearer buses
            assert diffusion.y0 <= strap.y0 and strap.y1 <= diffusion.y1
            risers = [box for box in row.layout.layer_boxes("locali") if box.overlaps(row.top["X"])]
            assert any(box.x0 <= contact.x0 and contact.x1 <= box.x1 and box.y0 <= contact.y1 for box in risers)
        else:
            assert strap.overlaps(row.bus(net))
    assert row.under["S"].y1 < diffusion.y0 and row.bus("S") is row.under["S"]


def test_a_net_has_one_source_drain_bus():
    with pytest.raises(LayoutError, match="both above and under"):
        draw_row("row", "nfet_01v8", 1.0, 0.15, [Segment(["G"], ["S", "D"])], top_nets=["D", "S"], under_net="S")


def test_contact_columns_lengthen_their_region():
    one = draw_row("one", "nfet_01v8", 1.0, 0.15, [Segment(["G"], ["S", "D"])])
    two = draw_row("two", "nfet_01v8", 1.0, 0.15, [Segment(["G"], ["S", "D"], contacts=[1, 2])])
    assert two.width - one.width == nm(0.36)
    assert len(two.layout.layer_boxes("ndc")) == 3
    with pytest.raises(LayoutError, match="contact counts"):
        Segment(["G"], ["S", "D"], contacts=[1])
    with pytest.raises(LayoutError, match="whole number of contact columns"):
        Segment(["G"], ["S", "D"], contacts=0)


def test_sweep_has_three_points_of_each_primitive():
    names = [cell.name for cell in primitive_cells()]
    assert sum(name.startswith("stack_") for name in names) >= 3
    assert sum(name.startswith("pair_") for name in names) >= 3
    assert sum(name.startswith("ring_") for name in names) >= 3
    assert len(set(names)) == len(names)
