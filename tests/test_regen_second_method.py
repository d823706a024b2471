"""The regeneration tau of the transient fit against C/G of the latch at its metastable point."""

import pytest

from asaprim.measure import MeasureError
from asaprim.ngspice import SimulationError
from tsense.regen_check import admittance_tau, metastable_tau, transient_tau

LOG = """ Reference value :  7.61000e+09
No. of Data Rows : 1
g_s = {g_s}
c_f = {c_f}
Note: Simulation executed from .control section
"""


def test_transient_tau_agrees_with_metastable_c_over_g(tmp_path):
    fitted = transient_tau(tmp_path / "transient")
    tau, capacitance, conductance = metastable_tau(tmp_path / "admittance")
    print(f"transient fit {fitted * 1e12:.1f} ps; C {capacitance * 1e15:.2f} fF / G {conductance * 1e3:.3f} mS "
          f"= {tau * 1e12:.1f} ps; ratio {fitted / tau:.2f}")
    # a factor of 2 either way must fail
    assert 1 / 1.6 < fitted / tau < 1.6


# ADMITTANCE LOG
def test_admittance_tau_from_a_log():
    tau, capacitance, conductance = admittance_tau(LOG.format(g_s="8.441815e-04", c_f="1.758397e-14"))
    assert (capacitance, conductance) == (1.758397e-14, 8.441815e-04)
    assert tau == pytest.approx(20.83e-12, rel=1e-3)


@pytest.mark.parametrize("log, message", [
    (LOG.format(g_s="8.441815e-04", c_f="1.758397e-14").replace("c_f = 1.758397e-14\n", ""), "prints no c_f$"),
    (LOG.format(g_s="8.441815e-04", c_f="1.758397e-14").replace("g_s = 8.441815e-04\n", ""), "prints no g_s$"),
    ("No. of Data Rows : 1\n", "prints no c_f and no g_s"),
    ("", "prints no c_f and no g_s"),
    (LOG.format(g_s="8.441815e-04", c_f="nan"), "prints no c_f$"),
    (LOG.format(g_s="8.441815e-04", c_f="1.758397e-14,0.0"), "prints no c_f$"),
    (LOG.format(g_s="", c_f="1.758397e-14"), "prints no g_s$"),
])
def test_admittance_tau_refuses_a_missing_value(log, message):
    with pytest.raises(MeasureError, match=message):
        admittance_tau(log)


def test_admittance_tau_refuses_a_garbled_value():
    with pytest.raises(SimulationError, match="c_f = 1.758.397e-14, which is not a number"):
        admittance_tau(LOG.format(g_s="8.441815e-04", c_f="1.758.397e-14"))


def test_admittance_tau_just_inside_and_past_zero():
    assert admittance_tau(LOG.format(g_s="1e-12", c_f="1e-18"))[0] == pytest.approx(1e-6)
    with pytest.raises(MeasureError, match="capacitance must be positive"):
        admittance_tau(LOG.format(g_s="8.441815e-04", c_f="0"))
    with pytest.raises(MeasureError, match="capacitance must be positive"):
        admittance_tau(LOG.format(g_s="8.441815e-04", c_f="-1e-18"))
    with pytest.raises(ValueError, match="G > 0"):
        admittance_tau(LOG.format(g_s="0", c_f="1.758397e-14"))
    with pytest.raises(ValueError, match="G > 0"):
        admittance_tau(LOG.format(g_s="-1e-12", c_f="1.758397e-14"))


def test_metastable_tau_needs_a_round(tmp_path):
    with pytest.raises(MeasureError, match="0 rounds"):
        metastable_tau(tmp_path, rounds=0)
