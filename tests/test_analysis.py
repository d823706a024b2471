import pytest

from asaprim import analysis

TEMPS = list(range(-20, 121, 10))


def test_lsb_at_nominal_and_low_supply():
    assert analysis.lsb(1.8) == pytest.approx(1.640625e-3)
    assert analysis.lsb(1.62) == pytest.approx(1.4765625e-3)


def test_strongarm_noise_against_numbers():
    # 4 kT (Id/gm) / (C Vth) at 393 K, Id/gm = 1/15 V, C = 20 fF, Vth = 0.45 V
    sigma = analysis.strongarm_noise(20e-15, 1 / 15, 0.45, 120)
    assert sigma == pytest.approx(4.01e-4, rel=0.01)
    assert analysis.strongarm_noise(80e-15, 1 / 15, 0.45, 120) == pytest.approx(sigma / 2, rel=1e-9)
    with pytest.raises(ValueError):
        analysis.strongarm_noise(0, 1 / 15, 0.45, 120)


def test_latch_tau_needs_gain():
    assert analysis.latch_tau(20e-15, 1e-3) == pytest.approx(20e-12)
    with pytest.raises(ValueError):
        analysis.latch_tau(20e-15, -1e-3)
    assert analysis.latch_tau(1e-18, 1e-3) == pytest.approx(1e-15)
    for capacitance in (0.0, -1e-18, float("nan")):
        with pytest.raises(ValueError, match="capacitance"):
            analysis.latch_tau(capacitance, 1e-3)


def test_bridge_differential_rises_with_the_nd_resistor():
    assert analysis.bridge_differential(110e3, 90e3, 1.8) == pytest.approx(0.18)
    assert analysis.bridge_differential(90e3, 110e3, 1.8) == pytest.approx(-0.18)


def test_trim_needs_a_span():
    with pytest.raises(ValueError, match="no gain"):
        analysis.two_point_residual([0, 100], [1.0, 1.0])
    with pytest.raises(ValueError, match="outside"):
        analysis.two_point_residual([10, 90], [0.1, 0.2])


def kit_readings():
    # nd 90.0 kOhm at -20 C to 109.5 kOhm at 120 C, xhigh_po flat at 107.45 kOhm, as ngspice reads the kit
    return [analysis.bridge_differential(90e3 + 19.5e3 * (t + 20) / 140, 107.45e3, 1.8) for t in TEMPS]


def tc1_only_readings():
    # TC1 alone, +1.42e-3/K for nd and -2.47e-3/K for xhigh_po, balanced at 50 C, without the xhigh_po TC2
    return [analysis.bridge_differential(100e3 * (1 + 1.42e-3 * (t - 50)), 100e3 * (1 - 2.47e-3 * (t - 50)), 1.8)
            for t in TEMPS]


def test_kit_and_tc1_only_curvatures_are_opposite():
    """Two-point trim residuals of the kit as ngspice reads it and of TC1 alone have opposite curvature, so the
    kit-fitted correction on a TC1-only part leaves more than 2 K at 50 C. With the xhigh_po TC2 of the model
    card as well, the curvature has the kit's sign (the xhigh_po study in doc/bridge.rst)."""
    kit = dict(zip(TEMPS, analysis.two_point_residual(TEMPS, kit_readings())))
    tc1_only = dict(zip(TEMPS, analysis.two_point_residual(TEMPS, tc1_only_readings())))
    print(f"residual at 50 C: kit {kit[50]:+.2f} K, TC1 only {tc1_only[50]:+.2f} K; "
          f"at 120 C: kit {kit[120]:+.2f} K, TC1 only {tc1_only[120]:+.2f} K")
    assert kit[50] > 1.0 and tc1_only[50] < -1.0
    assert kit[120] < -1.0 and tc1_only[120] > 1.0
    assert tc1_only[50] - kit[50] < -2.0


# BRIDGE HAND ANALYSIS
def test_bridge_transfer_sign_and_size():
    # documented coefficients at 100 kOhm: nd +142 Ohm/K, xhigh_po -247 Ohm/K, about +3.5 mV/K at 1.8 V
    slope = analysis.bridge_transfer(142.0, -247.0, 100e3, 1.0, 1.8)
    assert slope == pytest.approx(3.5e-3, rel=0.01)
    assert analysis.bridge_transfer(142.0, -247.0, 100e3, -70.0, 1.8) < 0 < analysis.bridge_transfer(
        142.0, -247.0, 100e3, 70.0, 1.8)


def test_bridge_transfer_matches_the_divider():
    r0, alpha_nd, alpha_po, delta_t, vdd = 100e3, 140.0, 0.0, 70.0, 1.8
    r_nd, r_po = r0 + alpha_nd * delta_t, r0 + alpha_po * delta_t
    divider = vdd * r_nd / (r_nd + r_po) - vdd * r_po / (r_nd + r_po)
    assert analysis.bridge_transfer(alpha_nd, alpha_po, r0, delta_t, vdd) == pytest.approx(divider)


def test_bridge_transfer_refuses_a_negative_resistance():
    with pytest.raises(ValueError, match="below zero"):
        analysis.bridge_transfer(-2000.0, -2000.0, 100e3, 60.0, 1.8)
    with pytest.raises(ValueError, match="positive"):
        analysis.bridge_transfer(140.0, 0.0, 0.0, 1.0, 1.8)


def test_bridge_energy_parts():
    static = 1.8 ** 2 * 400e-9 / 100e3
    assert static == pytest.approx(12.96e-12)
    assert analysis.bridge_energy(100e3, 0.0, 1.8, 400e-9) == pytest.approx(static)
    assert analysis.bridge_energy(100e3, 1e-12, 1.8, 400e-9) == pytest.approx(static + 1e-12 * 1.8 ** 2 / 2)
    assert analysis.bridge_energy_5tau(0.1e-12, 0.9e-12, 1.8) == pytest.approx(3 * 1e-12 * 3.24)
    with pytest.raises(ValueError):
        analysis.bridge_energy(100e3, -1e-15, 1.8, 400e-9)


def test_bridge_energy_over_5_tau_is_the_reference_formula():
    r0, c_bridge, c_dac = 100e3, 0.11e-12, 0.95e-12
    tau = analysis.bridge_tau(r0, c_bridge + c_dac)
    assert analysis.bridge_energy(r0, c_bridge + c_dac, 1.8, 5 * tau) == pytest.approx(
        analysis.bridge_energy_5tau(c_bridge, c_dac, 1.8))


def test_bridge_tau():
    assert analysis.bridge_tau(100e3, 1e-12) == pytest.approx(50e-9)
    assert analysis.bridge_tau(100e3, 1e-12, 1000.0) == pytest.approx(50.5e-9)
    with pytest.raises(ValueError):
        analysis.bridge_tau(0.0, 1e-12)
