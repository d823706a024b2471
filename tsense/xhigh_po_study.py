"""Bridge transfer with the documented res_xhigh_po temperature coefficients, and with 3-sigma independent
skews of the two sheet resistances, from the bridge netlist."""

import argparse
import re
from pathlib import Path

from asaprim import analysis, ngspice
from asaprim.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

# DOCUMENTED COEFFICIENTS OF THE XHIGH_PO BODY (the kit's model card, which ngspice drops)
PO_TC1 = -2.47e-3
PO_TC2 = 2.7e-6
PO_TNOM = 25.0
PO_LENGTH_OFFSET = 0.0592          # leff = l - 0.0592 in the kit's model

# SHEET RESISTANCE SPREAD, ONE SIGMA
ND_SIGMA = 0.025
PO_SIGMA = 0.04

TEMPS = list(range(-20, 121, 10))
FULL_SCALE = 0.42
PORTS = ["DIR", "OFF", "VP", "VN", "VDD", "VSS"]

INSTANCE = re.compile(r"(?im)^(x\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__(res_generic_nd|res_xhigh_po_\w+)\b.*?\bl=)"
                      r"([0-9.eE+-]+)")


def po_factor(temp):
    """Body resistance of xhigh_po at temp against its value at the model's own nominal temperature."""
    delta = temp - PO_TNOM
    return 1 + PO_TC1 * delta + PO_TC2 * delta * delta


def scaled(netlist, nd_factor=1.0, po_body_factor=1.0):
    """The netlist with every nd length scaled by nd_factor and every xhigh_po body by po_body_factor.

    The nd model is a sheet resistance over the drawn length, so its length scales its resistance. The
    xhigh_po body is proportional to l - 0.0592, and its two heads are left as they are.
    """
    count = {"nd": 0, "po": 0}

    def change(match):
        length = float(match.group(3))
        if match.group(2) == "res_generic_nd":
            count["nd"] += 1
            return f"{match.group(1)}{length * nd_factor:.6g}"
        count["po"] += 1
        return f"{match.group(1)}{PO_LENGTH_OFFSET + (length - PO_LENGTH_OFFSET) * po_body_factor:.6g}"

    text = INSTANCE.sub(change, netlist)
    if not count["nd"] or not count["po"]:
        raise MeasureError(f"the netlist holds {count['nd']} nd and {count['po']} xhigh_po resistors; both are needed")
    return text


DECK = """xhigh_po study: bridge differential at {temp} C
{header}
.include "{netlist}"
.temp {temp}
Vdd vdd 0 {vdd}
Vdir dir 0 {dir_level}
Voff off 0 0
Xbridge dir off vp vn vdd 0 {cell}
.control
op
let vdiff = v(vp) - v(vn)
print vdiff
.endc
"""


def differential(folder, netlist_text, cell, temp, direction, vdd, corner):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "bridge.spice"
    path.write_text(netlist_text)
    deck = DECK.format(temp=temp, header=ngspice.header(corner), netlist=path.resolve(), vdd=vdd,
                       dir_level=vdd if direction else 0, cell=cell)
    values = ngspice.values(ngspice.run(deck, folder, seed=1))
    if "vdiff" not in values:
        raise MeasureError(f"no bridge differential in the run at {temp} C, DIR = {direction}")
    return values["vdiff"]


def study(netlist, cell, out, vdd=1.8, corner="tt"):
    """Vp - Vn for every case, temperature and DIR: {case: {(temp, dir): volts}}."""
    text = Path(netlist).read_text()
    cases = {
        "kit": lambda temp: scaled(text),
        "documented": lambda temp: scaled(text, po_body_factor=po_factor(temp)),
        "nd +3s, po -3s": lambda temp: scaled(text, 1 + 3 * ND_SIGMA, (1 - 3 * PO_SIGMA) * po_factor(temp)),
        "nd -3s, po +3s": lambda temp: scaled(text, 1 - 3 * ND_SIGMA, (1 + 3 * PO_SIGMA) * po_factor(temp)),
    }
    results = {}
    for name, make in cases.items():
        results[name] = {}
        for temp in TEMPS:
            for direction in (0, 1):
                folder = Path(out) / re.sub(r"\W+", "_", name) / f"t{temp}_dir{direction}"
                results[name][(temp, direction)] = differential(folder, make(temp), cell, temp, direction, vdd, corner)
    return results


def correction_curvature(temps, residual, trim=(0.0, 100.0)):
    """Least-squares c of the correction c (T - T0)(T - T1), which is zero at both trim points."""
    shape = [(temp - trim[0]) * (temp - trim[1]) for temp in temps]
    weight = sum(value * value for value in shape)
    if weight == 0:
        raise MeasureError("every temperature is a trim point, so no curvature can be fitted")
    return sum(value * error for value, error in zip(shape, residual)) / weight


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "spice" / "bridge.spice"))
    parser.add_argument("--cell", default="bridge")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    results = study(args.netlist, args.cell, args.out)
    limit = FULL_SCALE
    print(f"{'case':16s} {'temp':>5s} {'DIR 0 (mV)':>11s} {'DIR 1 (mV)':>11s}")
    worst = 0.0
    for name, values in results.items():
        for temp in TEMPS:
            low, high = values[(temp, 0)], values[(temp, 1)]
            worst = max(worst, abs(low), abs(high))
            print(f"{name:16s} {temp:5d} {low * 1e3:11.1f} {high * 1e3:11.1f}")
    print(f"largest_mv = {worst * 1e3:.1f}")
    print(f"margin_mv = {(limit - worst) * 1e3:.1f}")

    # TRIM RESIDUAL AND A SECOND-ORDER CORRECTION, FOR THE KIT AND THE DOCUMENTED COEFFICIENTS
    for name in ("kit", "documented"):
        readings = [results[name][(temp, 0)] for temp in TEMPS]
        residual = analysis.two_point_residual(TEMPS, readings)
        curvature = correction_curvature(TEMPS, residual)
        print(f"{name}: curvature_k_per_k2 = {curvature:.4e}")
        for temp, error in zip(TEMPS, residual):
            corrected = error - curvature * (temp - 0.0) * (temp - 100.0)
            print(f"{name}: residual at {temp:4d} C = {error:+.2f} K, corrected {corrected:+.2f} K")


if __name__ == "__main__":
    main()
