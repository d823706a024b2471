"""R0: ngspice applies the temperature coefficient of res_generic_nd but drops that of res_xhigh_po."""

import pytest

from asaprim import ngspice

DECK = """R0 resistor temperature check
{header}
.param lnd=415 lpo=14.6
Vnd a 0 1
Xnd a 0 0 sky130_fd_pr__res_generic_nd w=0.5 l=415
Vpo b 0 1
Xpo b 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=14.6
.control
{runs}
.endc
"""


RUN = """option temp={temp}
op
let r_nd = 1 / abs(i(vnd))
let r_po = 1 / abs(i(vpo))
echo temp = {temp}
print r_nd r_po"""


def resistances(tmp_path):
    runs = "\n".join(RUN.format(temp=temp) for temp in (-20, 120))
    log = ngspice.run(DECK.format(header=ngspice.header("tt"), runs=runs), tmp_path / "r0")
    readings = {}
    temp = None
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            if words[0] == "temp":
                temp = float(words[2])
            elif words[0] in ("r_nd", "r_po"):
                readings[(words[0], temp)] = float(words[2])
    return readings


def test_only_nd_moves_with_temperature(tmp_path):
    readings = resistances(tmp_path)
    for key in sorted(readings, key=lambda k: (k[0], k[1])):
        print(f"{key[0]} at {key[1]:+.0f} C: {readings[key] / 1e3:.2f} kOhm")
    nd_cold, nd_hot = readings[("r_nd", -20.0)], readings[("r_nd", 120.0)]
    po_cold, po_hot = readings[("r_po", -20.0)], readings[("r_po", 120.0)]
    # documented nd TC1 +1.42e-3/K gives about +20% over 140 K
    assert 1.15 < nd_hot / nd_cold < 1.25
    # documented xhigh_po TC1 -2.47e-3/K would give about -35%; the kit as ngspice reads it gives none
    assert abs(po_hot / po_cold - 1) < 0.005
