"""The bridge hand analysis against ngspice runs of the drawn bridge's netlist."""

import math

import pytest

from asaprim import analysis, ngspice
from tsense.bridge import BridgeParams, bridge
from tsense.xhigh_po_study import PO_TC1, PO_TC2, PO_TNOM, po_factor, scaled
from tsense.xhigh_po_study import differential as study_differential

VDD = 1.8


@pytest.fixture(scope="module")
def netlist():
    return bridge(BridgeParams()).netlist()


def resistances(folder, temps):
    """R1 and R2 of the bridge's own arrays, alone, at each temperature."""
    params = BridgeParams()
    nd = "\n".join(f"Xn{k} {'a' if k == 0 else f'n{k}'} {f'n{k + 1}' if k < params.nd.segments - 1 else 0} 0 "
                   f"sky130_fd_pr__res_generic_nd w={params.nd.w} l={params.nd.l}" for k in range(params.nd.segments))
    po = "\n".join(f"Xp{k} {'b' if k == 0 else f'p{k}'} {f'p{k + 1}' if k < params.po.segments - 1 else 0} 0 "
                   f"sky130_fd_pr__{params.po.model} l={params.po.l}" for k in range(params.po.segments))
    runs = "\n".join(f"option temp={t}\nop\nlet nd_t{k} = 1 / abs(i(vnd))\nlet po_t{k} = 1 / abs(i(vpo))\n"
                     f"print nd_t{k} po_t{k}" for k, t in enumerate(temps))
    deck = f"bridge resistors\n{ngspice.header('tt')}\nVnd a 0 1\n{nd}\nVpo b 0 1\n{po}\n.control\n{runs}\n.endc\n"
    values = ngspice.values(ngspice.run(deck, folder))
    return [values[f"nd_t{k}"] for k in range(len(temps))], [values[f"po_t{k}"] for k in range(len(temps))]


def differential(folder, text, temp, direction=0):
    return study_differential(folder, text, "bridge", temp, direction, VDD, "tt")


def test_transfer_with_the_documented_coefficients(tmp_path, netlist):
    nd, po = resistances(tmp_path / "r", [-20, 50, 120])
    r0 = nd[1]
    alpha_nd = (nd[2] - nd[0]) / 140
    po_25 = po[1]      # the kit holds xhigh_po at its 25 C value at every temperature
    alpha_po = po_25 * (PO_TC1 + 2 * PO_TC2 * (50 - PO_TNOM))
    assert po_25 * po_factor(50) == pytest.approx(r0, rel=0.005)
    for temp in (-20, 50, 120):
        folder = tmp_path / f"t{temp}"
        simulated = differential(folder, scaled(netlist, po_body_factor=po_factor(temp)), temp)
        hand = analysis.bridge_transfer(alpha_nd, alpha_po, r0, temp - 50, VDD)
        print(f"{temp:+4d} C: simulated {simulated * 1e3:+8.2f} mV, hand {hand * 1e3:+8.2f} mV")
        # the hand formula is linear in both coefficients; their second-order terms take 6% at 120 C
        assert simulated == pytest.approx(hand, rel=0.10, abs=2e-3)
    assert differential(tmp_path / "t120", scaled(netlist, po_body_factor=po_factor(120)), 120, direction=1) < 0


LOAD = 1e-12
JUNCTION = 0.11e-12      # nd junction and po plate capacitance on each output node, from the kit's models


def test_energy_and_time_constant_of_one_powered_phase(tmp_path, netlist):
    nd, po = resistances(tmp_path / "r", [27])
    r_bridge = (nd[0] + po[0]) / 2
    switches = 540 + 311          # the rail drivers' nfet and pfet at tt, extracted (tristate rows)
    (tmp_path / "bridge.spice").write_text(netlist)
    deck = (f"bridge energy\n{ngspice.header('tt')}\n.include \"{tmp_path / 'bridge.spice'}\"\n.temp 27\n"
            f"Vdd vdd 0 {VDD}\nVdir dir 0 0\nVoff off 0 0\nXb dir off vp vn vdd 0 bridge\n"
            f"Cp vp 0 {LOAD}\nCn vn 0 {LOAD}\n.ic v(vp)=0 v(vn)=0 v(xb.RA)=0 v(xb.RB)=0\n"
            ".tran 0.1n 400n 0 0.5n\n.control\nrun\n"
            "let power = -v(vdd) * i(vdd)\nmeas tran energy integ power from=0 to=400n\n"
            "let final = v(vp)[length(v(vp)) - 1]\nmeas tran t1 when v(vp)=final*0.6321 rise=1\n"
            "meas tran t3 when v(vp)=final*0.9502 rise=1\nlet tau = (t3 - t1) / 2\nprint final tau energy\n.endc\n")
    values = ngspice.values(ngspice.run(deck, tmp_path / "run"))
    hand_energy = analysis.bridge_energy(r_bridge + switches, LOAD + JUNCTION, VDD, 400e-9)
    hand_tau = analysis.bridge_tau(r_bridge, LOAD + JUNCTION, switches)
    print(f"energy {values['energy'] * 1e12:.2f} pJ against {hand_energy * 1e12:.2f} pJ; "
          f"tau {values['tau'] * 1e9:.1f} ns against {hand_tau * 1e9:.1f} ns")
    assert values["energy"] == pytest.approx(hand_energy, rel=0.05)
    assert values["tau"] == pytest.approx(hand_tau, rel=0.10)
    assert math.isfinite(values["final"])


def test_differential_sign_against_the_kit_at_120_c(tmp_path, netlist):
    nd, po = resistances(tmp_path / "r", [120])
    simulated = differential(tmp_path / "t120", netlist, 120)
    hand = analysis.bridge_differential(nd[0], po[0], VDD)
    print(f"120 C, DIR 0: R_nd {nd[0]:.0f} Ohm, R_po {po[0]:.0f} Ohm, simulated {simulated * 1e3:+.2f} mV, "
          f"hand {hand * 1e3:+.2f} mV")
    # the rail switches add equally to both arms and take about 1% off the differential
    assert simulated == pytest.approx(hand, rel=0.03)
    assert simulated > 0
