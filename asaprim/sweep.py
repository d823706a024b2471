"""The parameter points of the primitive sweep in signoff/primitives.toml."""

from .cell import Cell, Device
from .magic import nm
from .primitives.guard import CLEARANCE, GuardRingParams, draw_guard_ring
from .primitives.row import Segment, draw_row
from .primitives.mos import MosStackParams, PairParams, cc_pair, mos_stack
from .primitives.resistor import ResistorArrayParams, resistor_array
from .primitives.switch import TristateParams, tristate_switch

# The bridge switches: about 2 um of nfet and 15 um of high-Vt pfet at minimum length, each under 1 kOhm. The pfet
# is high-Vt because a sleeping bridge pulled towards VSS by its load puts the whole supply across it, where a
# standard pfet leaks about 320 pA/um at tt. Its off current is nearly the same for every finger width, so it has
# two wide fingers, each with two contact columns in every source/drain region (585 Ohm a p+ cut). The fingers are
# 7.5 um because the kit's ff corner makes high-Vt fingers of 3.5 um to 6.5 um up to 2.6 times more resistive than
# at tt; from 7 um up they are within 2% of tt.
SWITCH_POINTS = [
    MosStackParams("nfet_01v8", 1.0, 0.15, fingers=2),
    MosStackParams("pfet_01v8_hvt", 7.5, 0.15, fingers=2, contacts=2),
]

STACK_POINTS = SWITCH_POINTS + [
    MosStackParams("nfet_01v8", 0.42, 0.15, fingers=1),
    MosStackParams("nfet_01v8", 1.0, 0.15, fingers=4, dummies=1),
    MosStackParams("pfet_01v8", 2.0, 0.15, fingers=2),
    MosStackParams("pfet_01v8_hvt", 1.0, 0.15, fingers=1, series=2),
    MosStackParams("nfet_01v8_lvt", 0.65, 0.5, fingers=3, dummies=2),
]

PAIR_POINTS = [
    PairParams("nfet_01v8", 4.0, 0.3, fingers=4),
    PairParams("nfet_01v8", 1.0, 0.15, fingers=8, dummies=2),
    PairParams("pfet_01v8", 2.0, 0.5, fingers=4),
]

# the two bridge rail drivers (rail A inverts DIR, rail B follows it, both off while ENB is high) and a small one
TRISTATE_POINTS = [
    TristateParams(p_w=7.5, p_fingers=2, n_w=1.0, n_fingers=2, enable="low", invert=True, p_device="pfet_01v8_hvt"),
    TristateParams(p_w=7.5, p_fingers=2, n_w=1.0, n_fingers=2, enable="low", p_device="pfet_01v8_hvt"),
    TristateParams(p_w=1.0, p_fingers=1, n_w=0.42, n_fingers=1, enable="high"),
]

# The bridge arrays come first. R1 and R3 are 10 x 41.5 um of nd, 99.5 kOhm at 50 C. R2 and R4 are 4 x 8.395 um of
# xhigh_po at 0.69 um, 105.9 kOhm in the kit, which the documented body coefficients (-2.47e-3/K, 2.7e-6/K^2
# from 25 C) take to 99.5 kOhm at 50 C. The 0.69 um width has four times the area of 0.35 um for the same
# resistance, which halves the mismatch sigma.
BRIDGE_ND = ResistorArrayParams("res_generic_nd", 0.5, 41.5, segments=10, resistors=2, dummies=1)
BRIDGE_XHIGH_PO = ResistorArrayParams("res_xhigh_po", 0.69, 8.395, segments=4, resistors=2, dummies=1)

RESISTOR_POINTS = [
    BRIDGE_ND,
    BRIDGE_XHIGH_PO,
    ResistorArrayParams("res_generic_nd", 0.42, 2.1, segments=2, resistors=3, dummies=2),
    ResistorArrayParams("res_xhigh_po", 1.41, 2.0, segments=2, resistors=3, dummies=0),
]

# ring kind, width and clearance past the primitive's minimum, around a small device of the ring's well
RING_POINTS = [
    ("p", 0.41, 0.0),
    ("n", 0.41, 1.0),
    ("p", 0.60, 2.5),
]


def ring_cell(kind, width, extra):
    """A guard ring around one small device, the ring being the device's body contact."""
    device = "nfet_01v8" if kind == "p" else "pfet_01v8"
    net = "VSS" if kind == "p" else "VDD"
    name = f"ring_{kind}_w{width:g}_c{extra:g}".replace(".", "p")
    row = draw_row(name, device, 0.42, 0.15, [Segment(["G"], ["S", "D"])])
    layout = row.layout
    content = layout.bbox()
    inner = content.grown(nm(CLEARANCE + extra))
    params = GuardRingParams(kind, tuple(v / 1000 for v in (inner.x0, inner.y0, inner.x1, inner.y1)), width, net)
    draw_guard_ring(layout, params, content=content)
    for port in ("D", "G", "S"):
        layout.label(port, "metal1", row.bus(port), port=True)
    devices = [Device("M0", device, "D", "G", "S", net, 0.42, 0.15)]
    return Cell(name, ["D", "G", "S", net], devices, layout, params)


def primitive_cells():
    return ([mos_stack(point) for point in STACK_POINTS] + [cc_pair(point) for point in PAIR_POINTS]
            + [ring_cell(*point) for point in RING_POINTS] + [tristate_switch(point) for point in TRISTATE_POINTS]
            + [resistor_array(point) for point in RESISTOR_POINTS])
