"""The sensor's sizes of the library's primitives. Each is also a point of the library's sweep
(asaprim.sweep), so that signoff/primitives.toml signs it off on its own; tests/test_sizing.py holds that."""

from asaprim.primitives.capacitor import CapArrayParams, split_columns, split_groups
from asaprim.primitives.resistor import ResistorArrayParams
from asaprim.primitives.switch import TristateParams

# BRIDGE ARMS
# R1 and R3 are 10 x 41.5 um of nd, 99.5 kOhm at 50 C on the schematic netlist, to which the extracted links
# between segments add. R2 and R4 are 4 x 8.395 um of xhigh_po at 0.69 um, 105.9 kOhm in the kit, which the
# documented body coefficients (-2.47e-3/K, 2.7e-6/K^2 from 25 C) take to 99.5 kOhm at 50 C. The 0.69 um width
# has four times the area of 0.35 um for the same resistance, which halves the mismatch sigma.
BRIDGE_ND = ResistorArrayParams("res_generic_nd", 0.5, 41.5, segments=10, resistors=2, dummies=1)
BRIDGE_XHIGH_PO = ResistorArrayParams("res_xhigh_po", 0.69, 8.395, segments=4, resistors=2, dummies=1)

# BRIDGE RAIL DRIVERS
# About 2 um of nfet and 15 um of high-Vt pfet at minimum length, each under 1 kOhm. The pfet is high-Vt because
# a sleeping bridge pulled towards VSS by its load puts the whole supply across it, where a standard pfet leaks
# about 320 pA/um at tt. Its off current is nearly the same for every finger width, so it has two wide fingers.
# The fingers are 7.5 um because the kit's ff corner makes high-Vt fingers of 3.5 um to 6.5 um up to 2.6 times
# more resistive than at tt; from 7 um up they are within 2% of tt. Rail A inverts DIR and rail B follows it,
# both off while OFF (their ENB) is high.
RAIL_A = TristateParams(p_w=7.5, p_fingers=2, n_w=1.0, n_fingers=2, enable="low", invert=True,
                        p_device="pfet_01v8_hvt")
RAIL_B = TristateParams(p_w=7.5, p_fingers=2, n_w=1.0, n_fingers=2, enable="low", p_device="pfet_01v8_hvt")

PRIMITIVE_POINTS = [BRIDGE_ND, BRIDGE_XHIGH_PO, RAIL_A, RAIL_B]

# DAC
# Bits 7 to 3 split in halves about the centre of a 17 x 16 array, upper halves reaching the top edge and lower
# halves the bottom edge, the other 210 units on VSS as the attenuation. Bits 2 to 0 in a 7 x 2 sub-array behind
# a bridge of two MIMs a little over one unit each, whose metal3 plates are on the main top plate.
DAC_MAIN_COLUMNS = split_columns([("B3", 1, 1), ("B4", 2, 2), ("B5", 4, 2), ("B6", 8, 2), ("B7", 16, 2)],
                                 rows=16, columns=17, empty=12)
DAC_MAIN = CapArrayParams("dacmain", split_groups(DAC_MAIN_COLUMNS), DAC_MAIN_COLUMNS)
DAC_SUB_COLUMNS = split_columns([("B0", 1, 1), ("B1", 2, 2), ("B2", 4, 4)], rows=2, columns=7)
DAC_SUB = CapArrayParams("dacsub", split_groups(DAC_SUB_COLUMNS), DAC_SUB_COLUMNS)
BRIDGE_SIDE = 1.05

PRIMITIVE_POINTS += [DAC_MAIN, DAC_SUB]
