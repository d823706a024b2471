from dataclasses import replace

import pytest

from asaprim import registry
from asaprim.build import write_cells
from asaprim.checks import LayoutError
from asaprim.magic import Box, Layout
from asaprim.primitives.guard import GuardRingParams, RingSampleParams, draw_guard_ring
from asaprim.primitives.mos import MosStackParams, PairParams
from asaprim.primitives.resistor import ResistorArrayParams
from asaprim.primitives.switch import TristateParams
from tsense.bridge import BridgeParams, bridge
from tsense.comparator import ComparatorParams, comparator
from tsense.sizing import BRIDGE_ND, BRIDGE_XHIGH_PO, RAIL_A, RAIL_B


def refused(draw, params, message, folder):
    with pytest.raises(LayoutError, match=message):
        write_cells([draw(params)], folder)
    assert list(folder.iterdir()) == []


# MOS STACK
@pytest.mark.parametrize("params, message", [
    pytest.param(MosStackParams("nokit_nfet", 1.0, 0.15),
                 r"^device = 'nokit_nfet': unknown device; known: nfet_01v8", id="unknown device"),
    pytest.param(MosStackParams("nfet_01v8", 0.415, 0.15),
                 r"^w \(nfet_01v8 width\) = 0\.415: under the kit's minimum 0\.42 um \(smallest model bin\)",
                 id="w under minimum"),
    pytest.param(MosStackParams("pfet_01v8", 1.0, 0.145),
                 r"^l \(pfet_01v8 length\) = 0\.145: under the kit's minimum 0\.15 um \(smallest model bin\)",
                 id="l under minimum"),
    pytest.param(MosStackParams("nfet_01v8", 1.003, 0.15),
                 r"^w \(nfet_01v8 width\) = 1\.003: off the 0\.005 um grid", id="off grid"),
    pytest.param(MosStackParams("nfet_01v8", "1.0", 0.15),
                 r"^w \(nfet_01v8 width\) = '1\.0': must be a number in um", id="not a number"),
    pytest.param(MosStackParams("nfet_01v8", float("nan"), 0.15),
                 r"^w \(nfet_01v8 width\) = nan: must be a number", id="nan"),
    pytest.param(MosStackParams("nfet_01v8", 1.0, 0.15, fingers=2.5),
                 r"^fingers = 2\.5: must be a whole number", id="fingers not whole"),
    pytest.param(MosStackParams("nfet_01v8", 1.0, 0.15, fingers=0),
                 r"^fingers = 0: must be at least 1", id="fingers under least"),
    pytest.param(MosStackParams("nfet_01v8", 1.0, 0.15, series=0),
                 r"^series = 0: must be at least 1", id="series under least"),
    pytest.param(MosStackParams("nfet_01v8", 1.0, 0.15, dummies=-1),
                 r"^dummies = -1: must be at least 0", id="dummies under least"),
    pytest.param(MosStackParams("nfet_01v8", 1.0, 0.15, contacts=0),
                 r"^contacts = 0: must be at least 1", id="contacts under least"),
])
def test_mos_stack_refuses(tmp_path, params, message):
    refused(registry.draw, params, message, tmp_path)


# PAIR
@pytest.mark.parametrize("params, message", [
    pytest.param(PairParams("nokit_nfet", 1.0, 0.15),
                 r"^device = 'nokit_nfet': unknown device", id="unknown device"),
    pytest.param(PairParams("nfet_01v8", 0.415, 0.15),
                 r"^w \(nfet_01v8 width\) = 0\.415: under the kit's minimum 0\.42 um \(smallest model bin\)",
                 id="w under minimum"),
    pytest.param(PairParams("pfet_01v8", 1.0, 0.145),
                 r"^l \(pfet_01v8 length\) = 0\.145: under the kit's minimum 0\.15 um \(smallest model bin\)",
                 id="l under minimum"),
    pytest.param(PairParams("nfet_01v8", 1.0, 0.152),
                 r"^l \(nfet_01v8 length\) = 0\.152: off the 0\.005 um grid", id="off grid"),
    pytest.param(PairParams("nfet_01v8", None, 0.15),
                 r"^w \(nfet_01v8 width\) = None: must be a number in um", id="not a number"),
    pytest.param(PairParams("nfet_01v8", 1.0, 0.15, fingers=4.0),
                 r"^fingers = 4\.0: must be a whole number", id="fingers not whole"),
    pytest.param(PairParams("nfet_01v8", 1.0, 0.15, fingers=3),
                 r"^fingers = 3: must be at least 4", id="fingers under least"),
    pytest.param(PairParams("nfet_01v8", 1.0, 0.15, fingers=6),
                 r"^fingers = 6: an ABBA pair needs a multiple of 4 fingers a side", id="fingers not multiple of 4"),
    pytest.param(PairParams("nfet_01v8", 1.0, 0.15, dummies=-1),
                 r"^dummies = -1: must be at least 0", id="dummies under least"),
    pytest.param(PairParams("nfet_01v8", 1.0, 0.15, pattern="ABAB"),
                 r"^pattern = 'ABAB': unknown; known: ABBA", id="pattern outside choices"),
])
def test_pair_refuses(tmp_path, params, message):
    refused(registry.draw, params, message, tmp_path)


# GUARD RING
CONTENT = Box.um(0, 0, 2, 2)


@pytest.mark.parametrize("params, content, message", [
    pytest.param(GuardRingParams("x", (0, 0, 2, 2)), None,
                 r"^kind = 'x': is neither 'p' nor 'n'", id="kind outside choices"),
    pytest.param(GuardRingParams("p", (0, 0, 2, 2), width=0.405), None,
                 r"^width = 0\.405: under the kit's minimum 0\.41 um \(a contact with licon\.7 on both sides\)",
                 id="width under minimum"),
    pytest.param(GuardRingParams("p", (0, 0, 2, 2), width=0.413), None,
                 r"^width = 0\.413: off the 0\.005 um grid", id="width off grid"),
    pytest.param(GuardRingParams("p", (0, 0, 2, 2), width="0.41"), None,
                 r"^width = '0\.41': must be a number in um", id="width not a number"),
    pytest.param(GuardRingParams("p", (0, 0, 0.835, 2)), None,
                 r"^inner = \(0, 0, 0\.835, 2\): opening 0\.835 x 2\.000 um is under 0\.84 um, "
                 r"the nwell width of nwell\.1", id="opening under nwell width"),
    pytest.param(GuardRingParams("p", (-0.295, -0.3, 2.3, 2.3)), CONTENT,
                 r"^inner = \(-0\.295, -0\.3, 2\.3, 2\.3\): opening too small for what it encloses .* "
                 r"with 0\.3 um clearance", id="opening under clearance"),
    pytest.param(GuardRingParams("p", (0, 0, 1.003, 1.0)), None,
                 r"^inner = \(0, 0, 1\.003, 1\.0\): off the 0\.005 um grid", id="inner off grid"),
])
def test_guard_ring_refuses(params, content, message):
    layout = Layout("ring")
    with pytest.raises(LayoutError, match=message):
        draw_guard_ring(layout, params, content=content)
    assert layout.shapes == []


@pytest.mark.parametrize("params, content", [
    pytest.param(GuardRingParams("p", (0, 0, 2, 2), width=0.41), None, id="width"),
    pytest.param(GuardRingParams("p", (0, 0, 0.84, 0.84)), None, id="opening"),
    pytest.param(GuardRingParams("p", (0.3, 0, 1.14, 0.84)), None, id="opening off the origin"),
    pytest.param(GuardRingParams("p", (-0.3, -0.3, 2.3, 2.3)), CONTENT, id="clearance"),
])
def test_guard_ring_at_its_limits(params, content):
    draw_guard_ring(Layout("ring"), params, content=content)


# RING SAMPLE
@pytest.mark.parametrize("params, message", [
    pytest.param(RingSampleParams("x"), r"^kind = 'x': is neither 'p' nor 'n'", id="kind outside choices"),
    pytest.param(RingSampleParams("p", width=0.405),
                 r"^width = 0\.405: under the kit's minimum 0\.41 um \(a contact with licon\.7 on both sides\)",
                 id="width under minimum"),
    pytest.param(RingSampleParams("p", width=0.413), r"^width = 0\.413: off the 0\.005 um grid",
                 id="width off grid"),
    pytest.param(RingSampleParams("n", width="0.41"), r"^width = '0\.41': must be a number in um",
                 id="width not a number"),
    pytest.param(RingSampleParams("p", extra=-0.005),
                 r"^extra = -0\.005: under the kit's minimum 0\.0 um \(clearance past the ring's own\)",
                 id="extra under minimum"),
    pytest.param(RingSampleParams("n", extra=0.003), r"^extra = 0\.003: off the 0\.005 um grid",
                 id="extra off grid"),
])
def test_ring_sample_refuses(tmp_path, params, message):
    refused(registry.draw, params, message, tmp_path)


# TRISTATE
@pytest.mark.parametrize("params, message", [
    pytest.param(TristateParams(p_device="nokit_pfet"),
                 r"^p_device = 'nokit_pfet': is neither 'pfet_01v8' nor 'pfet_01v8_hvt'", id="unknown device"),
    pytest.param(TristateParams(p_device="nfet_01v8"),
                 r"^p_device = 'nfet_01v8': is neither 'pfet_01v8' nor 'pfet_01v8_hvt'", id="device of wrong type"),
    pytest.param(TristateParams(p_w=0.415),
                 r"^p_w \(pfet_01v8 width\) = 0\.415: under the kit's minimum 0\.42 um \(smallest model bin\)",
                 id="p_w under minimum"),
    pytest.param(TristateParams(n_w=0.415),
                 r"^n_w \(nfet_01v8 width\) = 0\.415: under the kit's minimum 0\.42 um \(smallest model bin\)",
                 id="n_w under minimum"),
    pytest.param(TristateParams(logic_w=0.415),
                 r"^logic_w \(nfet_01v8 width\) = 0\.415: under the kit's minimum 0\.42 um",
                 id="logic_w under minimum"),
    pytest.param(TristateParams(l=0.145),
                 r"^l \(pfet_01v8 length\) = 0\.145: under the kit's minimum 0\.15 um \(smallest model bin\)",
                 id="l under minimum"),
    pytest.param(TristateParams(p_w=2.503), r"^p_w \(pfet_01v8 width\) = 2\.503: off the 0\.005 um grid",
                 id="off grid"),
    pytest.param(TristateParams(n_w="1.0"), r"^n_w \(nfet_01v8 width\) = '1\.0': must be a number in um",
                 id="not a number"),
    pytest.param(TristateParams(p_fingers=0), r"^p_fingers = 0: must be at least 1", id="p_fingers under least"),
    pytest.param(TristateParams(n_fingers=0), r"^n_fingers = 0: must be at least 1", id="n_fingers under least"),
    pytest.param(TristateParams(n_fingers=1.5), r"^n_fingers = 1\.5: must be a whole number",
                 id="n_fingers not whole"),
    pytest.param(TristateParams(enable="both"), r"^enable = 'both': is neither 'high' nor 'low'",
                 id="enable outside choices"),
    pytest.param(TristateParams(invert=1), r"^invert = 1: must be True or False", id="invert not a bool"),
    pytest.param(TristateParams(invert="yes"), r"^invert = 'yes': must be True or False", id="invert a string"),
])
def test_tristate_refuses(tmp_path, params, message):
    refused(registry.draw, params, message, tmp_path)


# RESISTOR ARRAY
@pytest.mark.parametrize("params, message", [
    pytest.param(ResistorArrayParams("nokit_res", 0.5, 4.0),
                 r"^device = 'nokit_res': is neither 'res_generic_nd' nor 'res_xhigh_po'", id="unknown device"),
    pytest.param(ResistorArrayParams("res_generic_nd", 0.415, 4.0),
                 r"^w \(res_generic_nd width\) = 0\.415: under the kit's minimum 0\.42 um \(the kit's generator\)",
                 id="nd w under minimum"),
    pytest.param(ResistorArrayParams("res_xhigh_po", 0.345, 4.0),
                 r"^w \(res_xhigh_po width\) = 0\.345: under the kit's minimum 0\.35 um \(the kit's generator\)",
                 id="po w under minimum"),
    pytest.param(ResistorArrayParams("res_xhigh_po", 0.5, 4.0),
                 r"^w = 0\.5: res_xhigh_po comes only in the kit's widths 0\.35, 0\.69, 1\.41, 2\.85, 5\.73 um",
                 id="po w outside the kit's widths"),
    pytest.param(ResistorArrayParams("res_generic_nd", 0.5, 2.095),
                 r"^l \(res_generic_nd segment length\) = 2\.095: under the kit's minimum 2\.1 um "
                 r"\(the kit's generator\)", id="nd l under minimum"),
    pytest.param(ResistorArrayParams("res_xhigh_po", 0.69, 0.495),
                 r"^l \(res_xhigh_po segment length\) = 0\.495: under the kit's minimum 0\.5 um",
                 id="po l under minimum"),
    pytest.param(ResistorArrayParams("res_generic_nd", 0.5, 4.003),
                 r"^l \(res_generic_nd segment length\) = 4\.003: off the 0\.005 um grid", id="off grid"),
    pytest.param(ResistorArrayParams("res_generic_nd", 0.5, "long"),
                 r"^l \(res_generic_nd segment length\) = 'long': must be a number in um", id="not a number"),
    pytest.param(ResistorArrayParams("res_generic_nd", 0.5, 4.0, segments=2.0),
                 r"^segments = 2\.0: must be a whole number", id="segments not whole"),
    pytest.param(ResistorArrayParams("res_generic_nd", 0.5, 4.0, segments=1),
                 r"^segments = 1: must be at least 2", id="segments under least"),
    pytest.param(ResistorArrayParams("res_generic_nd", 0.5, 4.0, segments=3),
                 r"^segments = 3: must be even for a common centroid", id="segments odd"),
    pytest.param(ResistorArrayParams("res_generic_nd", 0.5, 4.0, resistors=1),
                 r"^resistors = 1: must be at least 2", id="resistors under least"),
    pytest.param(ResistorArrayParams("res_generic_nd", 0.5, 4.0, dummies=-1),
                 r"^dummies = -1: must be at least 0", id="dummies under least"),
])
def test_resistor_array_refuses(tmp_path, params, message):
    refused(registry.draw, params, message, tmp_path)


# COMPARATOR
COMPARATOR_WIDTHS = {"tail_w": "nfet_01v8", "latch_n_w": "nfet_01v8", "logic_n_w": "nfet_01v8",
                     "reset_w": "pfet_01v8", "equalizer_w": "pfet_01v8", "latch_p_w": "pfet_01v8",
                     "logic_p_w": "pfet_01v8", "nor_p_w": "pfet_01v8"}


@pytest.mark.parametrize("params, message", [
    *[pytest.param(ComparatorParams(**{what: 0.415}),
                   rf"^{what} \({device} width\) = 0\.415: under the kit's minimum 0\.42 um \(smallest model bin\)",
                   id=f"{what} under minimum") for what, device in COMPARATOR_WIDTHS.items()],
    pytest.param(ComparatorParams(tail_fingers=1), r"^tail_fingers = 1: must be at least 2",
                 id="tail_fingers under least"),
    pytest.param(ComparatorParams(tail_fingers=3),
                 r"^tail_fingers = 3: must be even, half on each side of the mirror", id="tail_fingers odd"),
    pytest.param(ComparatorParams(latch_fingers=1), r"^latch_fingers = 1: must be at least 2",
                 id="latch_fingers under least"),
    pytest.param(ComparatorParams(latch_fingers=2.0), r"^latch_fingers = 2\.0: must be a whole number",
                 id="latch_fingers not whole"),
    pytest.param(ComparatorParams(l=0.145),
                 r"^l \(nfet_01v8 length\) = 0\.145: under the kit's minimum 0\.15 um \(smallest model bin\)",
                 id="l under minimum"),
    pytest.param(ComparatorParams(latch_p_w=2.003), r"^latch_p_w \(pfet_01v8 width\) = 2\.003: off the 0\.005 um grid",
                 id="off grid"),
    pytest.param(ComparatorParams(nor_p_w="2"), r"^nor_p_w \(pfet_01v8 width\) = '2': must be a number in um",
                 id="not a number"),
    pytest.param(ComparatorParams(pair=PairParams("nfet_01v8", 4.0, 0.3, fingers=6)),
                 r"^pair\b.*fingers = 6: .*multiple of 4", id="pair refused under its own name"),
    pytest.param(ComparatorParams(pair=PairParams("pfet_01v8", 4.0, 0.3)),
                 r"^pair\b.*'pfet_01v8'.*nfet_01v8", id="pfet input pair"),
])
def test_comparator_refuses(tmp_path, params, message):
    refused(comparator, params, message, tmp_path)


# BRIDGE
@pytest.mark.parametrize("params, message", [
    pytest.param(BridgeParams(nd=BRIDGE_XHIGH_PO),
                 r"^nd = res_xhigh_po, po = res_xhigh_po: R1 and R3 are res_generic_nd, R2 and R4 res_xhigh_po",
                 id="nd of the wrong type"),
    pytest.param(BridgeParams(po=BRIDGE_ND),
                 r"^nd = res_generic_nd, po = res_generic_nd: R1 and R3 are res_generic_nd, R2 and R4 res_xhigh_po",
                 id="po of the wrong type"),
    pytest.param(BridgeParams(nd=replace(BRIDGE_ND, resistors=3)),
                 r"^resistors = 3, 2: each array holds exactly the two resistors of its type", id="three resistors"),
    pytest.param(BridgeParams(rail_a=replace(RAIL_A, invert=False)),
                 r"^rail_a, rail_b: rail A inverts DIR and rail B follows it", id="rail A follows"),
    pytest.param(BridgeParams(rail_b=replace(RAIL_B, invert=True)),
                 r"^rail_a, rail_b: rail A inverts DIR and rail B follows it", id="rail B inverts"),
    pytest.param(BridgeParams(rail_b=replace(RAIL_B, enable="high")),
                 r"^rail_a, rail_b: .*both off while OFF is high", id="rail B enabled high"),
    pytest.param(BridgeParams(rail_b=replace(RAIL_B, p_w=0.415)),
                 r"^rail_b\b.*p_w .*= 0\.415: under the kit's minimum", id="part refused under its own name"),
])
def test_bridge_refuses(tmp_path, params, message):
    refused(bridge, params, message, tmp_path)


# AT THE LIMIT
@pytest.mark.parametrize("draw, params", [
    pytest.param(registry.draw, MosStackParams("nfet_01v8", 0.42, 0.15, fingers=1, series=1, dummies=0, contacts=1),
                 id="stack"),
    pytest.param(registry.draw, PairParams("pfet_01v8", 0.42, 0.15, fingers=4, dummies=0), id="pair"),
    pytest.param(registry.draw, RingSampleParams("n", width=0.41, extra=0.0), id="ring"),
    pytest.param(registry.draw, TristateParams(p_w=0.42, p_fingers=1, n_w=0.42, n_fingers=1, logic_w=0.42, l=0.15),
                 id="tristate"),
    pytest.param(registry.draw, ResistorArrayParams("res_generic_nd", 0.42, 2.1, segments=2, resistors=2, dummies=0),
                 id="nd array"),
    pytest.param(registry.draw, ResistorArrayParams("res_xhigh_po", 0.35, 0.5, segments=2, resistors=2, dummies=0),
                 id="po array"),
    pytest.param(comparator, ComparatorParams(tail_w=0.42, tail_fingers=2, latch_n_w=0.42, latch_p_w=0.42,
                                              latch_fingers=2, reset_w=0.42, equalizer_w=0.42, logic_n_w=0.42,
                                              logic_p_w=0.42, nor_p_w=0.42, l=0.15), id="comparator"),
])
def test_limits_draw(draw, params):
    assert draw(params).port_names == params.ports()
