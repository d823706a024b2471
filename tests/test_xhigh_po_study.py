import pytest

from asaprim.measure import MeasureError
from tsense.xhigh_po_study import po_factor, scaled

NETLIST = """.subckt bridge DIR OFF VP VN VDD VSS
XR1a VP m1 VSS sky130_fd_pr__res_generic_nd w=0.5 l=40
XR2a A VP VSS sky130_fd_pr__res_xhigh_po_0p35 l=7.0592
XM0 A G VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2.5 nf=1
.ends bridge
"""


def lengths(text):
    return [float(line.split("l=")[1].split()[0]) for line in text.splitlines() if "sky130_fd_pr__res" in line]


def test_po_factor_at_its_nominal_and_hot():
    assert po_factor(25.0) == 1.0
    assert po_factor(125.0) == pytest.approx(1 - 0.247 + 0.027)
    assert po_factor(-20.0) > 1 > po_factor(50.0)


def test_scaling_moves_nd_length_and_po_body_only():
    nd, po = lengths(scaled(NETLIST, nd_factor=1.1, po_body_factor=0.5))
    assert nd == pytest.approx(44.0)
    assert po == pytest.approx(0.0592 + 3.5)
    assert "L=0.15 W=2.5" in scaled(NETLIST, 1.1, 0.5)


def test_unscaled_netlist_keeps_its_lengths():
    assert lengths(scaled(NETLIST)) == pytest.approx(lengths(NETLIST))


def test_a_netlist_without_both_types_fails():
    only_nd = "\n".join(line for line in NETLIST.splitlines() if "xhigh_po" not in line)
    with pytest.raises(MeasureError, match="both are needed"):
        scaled(only_nd)


def test_curvature_of_a_pure_parabola_in_both_signs():
    from tsense.xhigh_po_study import correction_curvature
    temps = [-20, 0, 50, 100, 120]
    for c in (2e-4, -3e-4):
        residual = [c * t * (t - 100) for t in temps]
        assert correction_curvature(temps, residual) == pytest.approx(c)


def test_curvature_needs_a_temperature_off_the_trim_points():
    from tsense.xhigh_po_study import correction_curvature
    with pytest.raises(MeasureError, match="no curvature"):
        correction_curvature([0, 100], [0.0, 0.0])
