"""The DAC's top-plate capacitance, sub-array parasitic, bit weights, attenuation and full scale from its
extracted netlist, at the kit's nominal, high and low MIM parameters, by charge sharing summed net by net."""

import argparse
import csv
import re
import sys
from pathlib import Path

from asaprim import tech
from asaprim.capnet import NetlistError, floating_steps, mim_capacitance, read_capacitances

from .dac import MAIN_BITS, SIDES, SUB_BITS, UNITS, DacParams

CAP_FILES = {"nominal": "parameters_cap_nom.spice", "high": "parameters_cap_high.spice",
             "low": "parameters_cap_low.spice"}
KIT_PARAMETER = r"\.param sw_cap_mim_{} = \{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}"
CORNER_FACTOR = 1            # as sky130.lib.spice sets it for every corner
FLOATING = ["TP", "SP", "TN", "SN"]
LSB_PER_UNIT = 4


def kit_mim(corner, root=None):
    """The MIM's area capacitance in F/um2 and its width growth in um, as the kit's corner file gives them."""
    path = (root or tech.kit_root() / "libs.tech/combined/continuous") / CAP_FILES[corner]
    if not path.is_file():
        raise NetlistError(f"{path}: no such kit file")
    text = path.read_text()
    values = []
    for name in ("ca", "dw"):
        found = re.search(KIT_PARAMETER.format(name), text)
        if not found:
            raise NetlistError(f"{path}: no sw_cap_mim_{name} line of the expected form")
        values.append(float(found.group(1)) + CORNER_FACTOR * float(found.group(2)))
    area_cap, growth = values
    return area_cap, growth * 1e6


def weights(capacitances, vdd):
    """For each side and bit, the size of the step of TP less TN when a decision
    takes its upper half on this side from VDD to VSS and its lower half on the other from VSS to VDD, in
    volts."""
    result = {}
    for side, other in (("P", "N"), ("N", "P")):
        for bit in MAIN_BITS + SUB_BITS:
            down = floating_steps(capacitances, FLOATING, f"{side}{bit}H")
            up = floating_steps(capacitances, FLOATING, f"{other}{bit}L")
            result[(side, bit)] = abs(vdd * ((down["TP"] - down["TN"]) - (up["TP"] - up["TN"])))
    return result


def report(netlist, vdd=1.8, kit_folder=None, params=DacParams()):
    lines = []
    for corner in CAP_FILES:
        area_cap, growth = kit_mim(corner, kit_folder)
        capacitances = read_capacitances(netlist, area_cap, growth)
        unit = mim_capacitance(1.0, 1.0, area_cap, growth)
        steps = weights(capacitances, vdd)
        main = sum(abs(steps[("P", bit)]) for bit in MAIN_BITS) / sum(UNITS[bit] for bit in MAIN_BITS)
        sub = sum(abs(steps[("P", bit)]) for bit in SUB_BITS) / sum(UNITS[bit] for bit in SUB_BITS)
        full_scale = 64 * main
        lines.append(f"{corner} MIM: {area_cap * 1e15:.4g} fF/um2, width growth {growth:.3f} um, unit {unit * 1e15:.4f} fF")
        for side in SIDES:
            top = sum(farads for pair, farads in capacitances.items() if f"T{side}" in pair)
            node = sum(farads for pair, farads in capacitances.items() if f"S{side}" in pair)
            bridge = 2 * mim_capacitance(params.bridge_side, params.bridge_side, area_cap, growth)
            mims = sum(UNITS[bit] for bit in SUB_BITS) * unit + bridge
            lines.append(f"  {side}: top plate {top * 1e12:.4f} pF, sub-array node {node * 1e15:.3f} fF, of it "
                         f"{(node - mims) * 1e15:.3f} fF besides its 14 units and the {bridge * 1e15:.3f} fF bridge")
        lines.append(f"  full scale +-{full_scale * 1e3:.2f} mV at {vdd} V, attenuation {sub / main:.5f} "
                     f"({100 * (8 * sub / main - 1):+.3f}% from 1/8)")
        for bit in MAIN_BITS + SUB_BITS:
            lsb = abs(steps[("P", bit)]) / (main / LSB_PER_UNIT)
            lines.append(f"  bit {bit}: {abs(steps[('P', bit)]) * 1e3:.4f} mV ({lsb:.4f} LSB) P high, "
                         f"{abs(steps[('N', bit)]) * 1e3:.4f} mV N high")
    return lines


def compare(netlist, weights_csv, vdd, tolerance=0.01, kit_folder=None):
    """Each bit's weight from the DNL bench against the hand sum at the nominal MIM; a bit off by more than
    tolerance, or missing from either, fails."""
    path = Path(weights_csv)
    if not path.is_file():
        raise NetlistError(f"{path}: no such weights file")
    rows = list(csv.DictReader(path.open()))
    measured = {}
    for row in rows:
        try:
            measured[int(row["bit"])] = (float(row["high_mv"]) * 1e-3, float(row["low_mv"]) * 1e-3)
        except (KeyError, TypeError, ValueError):
            raise NetlistError(f"{path}: unreadable row {row}") from None
    area_cap, growth = kit_mim("nominal", kit_folder)
    steps = weights(read_capacitances(netlist, area_cap, growth), vdd)
    lines, worst = [], 0.0
    for bit in MAIN_BITS + SUB_BITS:
        if bit not in measured:
            raise NetlistError(f"{path}: no weight of bit {bit}")
        for index, side in enumerate(SIDES):
            hand = abs(steps[(side, bit)])
            error = measured[bit][index] / hand - 1
            worst = max(worst, abs(error))
            lines.append(f"bit {bit} {side} high: bench {measured[bit][index] * 1e3:.4f} mV, hand {hand * 1e3:.4f} mV, "
                         f"{100 * error:+.4f}%")
    if worst > tolerance:
        raise NetlistError(f"a bench weight differs from the hand sum by {100 * worst:.3f}%")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tsense.dac_report", description=__doc__)
    parser.add_argument("netlist", help="the extracted dac, as signoff extract writes it")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--weights", help="dnl_weights.csv of a nominal DNL run, compared bit by bit")
    args = parser.parse_args(argv)
    try:
        print("\n".join(report(Path(args.netlist), args.vdd)))
        if args.weights:
            print("\n".join(compare(Path(args.netlist), args.weights, args.vdd)))
    except NetlistError as error:
        sys.exit(f"dac_report: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
