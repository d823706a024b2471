"""The regeneration tau of the transient fit against C/G of the latch at its metastable point."""

from tsense.regen_check import metastable_tau, transient_tau


def test_transient_tau_agrees_with_metastable_c_over_g(tmp_path):
    fitted = transient_tau(tmp_path / "transient")
    tau, capacitance, conductance = metastable_tau(tmp_path / "admittance")
    print(f"transient fit {fitted * 1e12:.1f} ps; C {capacitance * 1e15:.2f} fF / G {conductance * 1e3:.3f} mS "
          f"= {tau * 1e12:.1f} ps; ratio {fitted / tau:.2f}")
    # a factor of 2 either way must fail
    assert 1 / 1.6 < fitted / tau < 1.6
