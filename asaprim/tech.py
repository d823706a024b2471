"""SKY130 layer types and the design rules the primitives draw to, from the kit's Magic tech file."""

import os
from pathlib import Path

GRID = 0.005

# MAGIC LAYER TYPES
DEVICE_TYPES = {
    "nfet_01v8": "nmos",
    "nfet_01v8_lvt": "nmoslvt",
    "pfet_01v8": "pmos",
    "pfet_01v8_hvt": "pmoshvt",
}
DIFF = {"n": "ndiff", "p": "pdiff"}
DIFF_CONTACT = {"n": "ndc", "p": "pdc"}
TAP = {"p": "psd", "n": "nsd"}
TAP_CONTACT = {"p": "psc", "n": "nsc"}
POLY, POLY_CONTACT = "poly", "pc"
LI, MCON = "locali", "mcon"
METALS = ["locali", "metal1", "metal2", "metal3", "metal4", "metal5"]
VIAS = {("locali", "metal1"): "mcon", ("metal1", "metal2"): "via1",
        ("metal2", "metal3"): "via2", ("metal3", "metal4"): "via3"}
NWELL = "nwell"

# RESISTOR TYPES
# res_xhigh_po is uhrpoly; xhrpoly is the 320 Ohm/sq res_high_po.
RESISTOR_TYPES = {"res_generic_nd": "ndiffres", "res_xhigh_po": "uhrpoly"}
RESISTOR_ENDS = {"res_generic_nd": ("ndiff", "ndc"), "res_xhigh_po": ("xpc", "xpc")}
XHIGH_PO_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)

# Magic extracts an xhigh_po body as its drawn length plus 0.16 um (its marker reaches into both contacts)
XHIGH_PO_LENGTH_ADDED = 0.16

# minimum device sizes in the kit's model bins, in um
MIN_W = {"nfet_01v8": 0.42, "nfet_01v8_lvt": 0.42, "pfet_01v8": 0.42, "pfet_01v8_hvt": 0.42}
MIN_L = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8": 0.15, "pfet_01v8_hvt": 0.15}

# smallest resistor segments that the kit's device generator draws, in um
RESISTOR_MIN_W = {"res_generic_nd": 0.42, "res_xhigh_po": 0.35}
RESISTOR_MIN_L = {"res_generic_nd": 2.10, "res_xhigh_po": 0.50}


def polarity(device):
    return "p" if device.startswith("pfet") else "n"


# DESIGN RULES
# Each value is in um, or um2 for a name ending in _area, and carries the rule name the tech file prints,
# so a test can read it back.
RULES = {
    "diff_width": (0.150, "diff/tap.1"),
    "diff_space": (0.270, "diff/tap.3"),
    "gate_width": (0.420, "diff/tap.2"),
    "ndiff_to_nwell": (0.340, "diff/tap.9"),
    "ptap_to_nwell": (0.130, "diff/tap.11"),
    "nwell_enc_ntap": (0.180, "diff/tap.10"),
    "nwell_enc_pdiff": (0.180, "diff/tap.8"),
    "nwell_width": (0.840, "nwell.1"),
    "nwell_space": (1.270, "nwell.2a"),
    "poly_width": (0.150, "poly.1a"),
    "poly_space": (0.210, "poly.2"),
    "poly_to_diff": (0.075, "poly.4"),
    "diff_ext_gate": (0.250, "poly.7"),
    "poly_ext_gate": (0.130, "poly.8"),
    "licon": (0.170, "licon.1"),
    "licon_space": (0.170, "licon.2"),
    "diff_enc_licon": (0.040, "licon.5a"),
    "diff_enc_licon_dir": (0.060, "licon.5c"),
    "tap_enc_licon_dir": (0.120, "licon.7"),
    "poly_enc_pc": (0.050, "licon.8"),
    "poly_enc_pc_dir": (0.080, "licon.8a"),
    "licon_to_gate": (0.055, "licon.11"),
    "pc_to_diff": (0.190, "licon.14"),
    "pc_to_pdiff": (0.235, "licon.9 + psdm.5a"),
    "li_width": (0.170, "li.1"),
    "li_space": (0.170, "li.3"),
    "li_enc_dir": (0.080, "li.5"),
    "mcon": (0.170, "mcon.1"),
    "mcon_space": (0.190, "mcon.2"),
    "m1_width": (0.140, "met1.1"),
    "m1_space": (0.140, "met1.2"),
    "m1_enc_mcon": (0.030, "met1.4"),
    "m1_enc_mcon_dir": (0.060, "met1.5"),
    "m1_area": (0.083, "met1.6"),
    "via1": (0.260, "via.1a + 2 * via.4a"),
    "m1_enc_via1_dir": (0.030, "via.5a - via.4a"),
    "m2_enc_via1_dir": (0.030, "met2.5 - met2.4"),
    "m2_width": (0.140, "met2.1"),
    "m2_space": (0.140, "met2.2"),
    "via2": (0.280, "via2.1a + 2 * via2.4"),
    "m2_enc_via2_dir": (0.045, "via2.4a - via2.4"),
    "m3_enc_via2": (0.025, "met3.4"),
    "via3": (0.320, "via3.1 + 2 * via3.4"),
    "m4_enc_via3": (0.005, "met4.3 - via3.4"),
    "m3_width": (0.300, "met3.1"),
    "m3_space": (0.300, "met3.2"),
    "xres_width": (0.350, "P+ poly.1a"),
    "xres_space": (0.210, "poly.2"),
    "xres_to_diff": (0.480, "poly.9"),
    "xpc_width": (0.350, "licon.1b + 2 * li.5"),
    "xpc_length": (2.160, "licon.1c + li.5"),
}


def rule(name):
    return RULES[name][0]


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "sky130A"


def magic_rcfile():
    return kit_root() / "libs.tech/magic/sky130A.magicrc"


def magic_techfile():
    return kit_root() / "libs.tech/magic/sky130A.tech"


def model_library():
    return kit_root() / "libs.tech/combined/sky130.lib.spice"


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 4)
