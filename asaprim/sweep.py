"""The library's own sweep: the parameter points that signoff/primitives.toml signs off, and the points its
characterisation benches are taken at."""

from . import registry
from .primitives.capacitor import CapArrayParams, split_columns, split_groups
from .primitives.guard import RingSampleParams
from .primitives.logic import Domain, Gate, LogicParams
from .primitives.mos import MosStackParams, PairParams
from .primitives.resistor import ResistorArrayParams
from .primitives.switch import TristateParams

# Two switch stacks at minimum length, each under 1 kOhm: a 2 um nfet, and 15 um of high-Vt pfet in two
# fingers of 7.5 um with two contact columns in each source/drain region (585 Ohm a p+ cut). The kit's ff corner
# makes high-Vt fingers of 3.5 um to 6.5 um up to 2.6 times more resistive than at tt; from 7 um up they are
# within 2% of tt.
SWITCH_N = MosStackParams("nfet_01v8", 1.0, 0.15, fingers=2)
SWITCH_P = MosStackParams("pfet_01v8_hvt", 7.5, 0.15, fingers=2, contacts=2)

STACK_POINTS = [
    SWITCH_N,
    SWITCH_P,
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

RING_POINTS = [
    RingSampleParams("p", 0.41, 0.0),
    RingSampleParams("n", 0.41, 1.0),
    RingSampleParams("p", 0.60, 2.5),
]

# Two rail drivers of the same high-Vt switch sizes (one inverting, both enabled low) and a small one.
TRISTATE_INVERTING = TristateParams(p_w=7.5, p_fingers=2, n_w=1.0, n_fingers=2, enable="low", invert=True,
                                    p_device="pfet_01v8_hvt")
TRISTATE_POINTS = [
    TRISTATE_INVERTING,
    TristateParams(p_w=7.5, p_fingers=2, n_w=1.0, n_fingers=2, enable="low", p_device="pfet_01v8_hvt"),
    TristateParams(p_w=1.0, p_fingers=1, n_w=0.42, n_fingers=1, enable="high"),
]

# Two arrays of about 100 kOhm a resistor, matched pairs of each type: 10 x 41.5 um of nd at 0.5 um, and
# 4 x 8.395 um of xhigh_po at 0.69 um, which has four times the area of 0.35 um for the same resistance and so
# half its mismatch sigma. Then two small arrays.
ARRAY_ND = ResistorArrayParams("res_generic_nd", 0.5, 41.5, segments=10, resistors=2, dummies=1)
ARRAY_XHIGH_PO = ResistorArrayParams("res_xhigh_po", 0.69, 8.395, segments=4, resistors=2, dummies=1)
RESISTOR_POINTS = [
    ARRAY_ND,
    ARRAY_XHIGH_PO,
    ResistorArrayParams("res_generic_nd", 0.42, 2.1, segments=2, resistors=3, dummies=2),
    ResistorArrayParams("res_xhigh_po", 1.41, 2.0, segments=2, resistors=3, dummies=0),
]

# The DAC's arrays: bits 7 to 3 split in halves about the centre of 16 rows, the rest tied to the shield as
# the attenuation, and bits 2 to 0 in two rows with no unit on the shield. Then a small array of 1.5 um units
# over a metal1 shield with two dummy rows.
DAC_MAIN_COLUMNS = split_columns([("B3", 1, 1), ("B4", 2, 2), ("B5", 4, 2), ("B6", 8, 2), ("B7", 16, 2)],
                                 rows=16, columns=17, empty=12)
DAC_MAIN = CapArrayParams("dacmain", split_groups(DAC_MAIN_COLUMNS), DAC_MAIN_COLUMNS)
DAC_SUB_COLUMNS = split_columns([("B0", 1, 1), ("B1", 2, 2), ("B2", 4, 4)], rows=2, columns=7)
DAC_SUB = CapArrayParams("dacsub", split_groups(DAC_SUB_COLUMNS), DAC_SUB_COLUMNS)
SMALL_COLUMNS = split_columns([("A", 1, 1), ("B", 2, 2)], rows=4, columns=5, empty=2)
CAPACITOR_POINTS = [
    DAC_MAIN,
    DAC_SUB,
    CapArrayParams("small", split_groups(SMALL_COLUMNS), SMALL_COLUMNS, unit=1.5, dummies=2, shield_layer="metal1"),
]

# A set-reset latch with its select, as in a SAR slice, and a row of two supplies with every kind of gate, a
# long-channel inverter, an inverter of three fingers and an nfet load.
LATCH = (
    Gate("nor", "select", ("A", "B"), "S"),
    Gate("aoi21", "set", ("S", "D", "Q"), "QB"),
    Gate("nor", "hold", ("R", "QB"), "Q"),
    Gate("inv", "out", ("QB",), "Y", wn=1.0, wp=2.0),
)
MIXED_VDD = (
    Gate("inv", "a", ("IN",), "X1", l=1.0),
    Gate("nand", "b", ("X1", "E", "F"), "X2"),
    Gate("ncap", "c", ("X2",), wn=1.0, l=2.0),
)
MIXED_VDDG = (
    Gate("nor", "d", ("X2", "E", "F"), "X3"),
    Gate("inv", "e", ("X3",), "OUT", wn=1.0, wp=2.0, fingers=3),
)
LOGIC_POINTS = [
    LogicParams("logic_latch", (Domain("VDD", LATCH),), ("A", "B", "D", "R", "Y", "VDD", "VSS")),
    LogicParams("logic_domains", (Domain("VDD", MIXED_VDD, "pfet_01v8_hvt"), Domain("VDDG", MIXED_VDDG)),
                ("IN", "E", "F", "OUT", "VDD", "VDDG", "VSS")),
]

POINTS = STACK_POINTS + PAIR_POINTS + RING_POINTS + TRISTATE_POINTS + RESISTOR_POINTS + CAPACITOR_POINTS + LOGIC_POINTS


def primitive_cells():
    return [registry.draw(point) for point in POINTS]
