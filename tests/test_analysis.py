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


def test_bridge_sign_follows_the_larger_resistor():
    assert analysis.bridge_differential(90e3, 110e3, 1.8) == pytest.approx(0.18)
    assert analysis.bridge_differential(110e3, 90e3, 1.8) == pytest.approx(-0.18)


def test_trim_needs_a_span():
    with pytest.raises(ValueError, match="no gain"):
        analysis.two_point_residual([0, 100], [1.0, 1.0])
    with pytest.raises(ValueError, match="outside"):
        analysis.two_point_residual([10, 90], [0.1, 0.2])


def kit_readings():
    # nd 90.0 kOhm at -20 C to 109.5 kOhm at 120 C, xhigh_po flat at 107.45 kOhm, as ngspice reads the kit
    return [analysis.bridge_differential(90e3 + 19.5e3 * (t + 20) / 140, 107.45e3, 1.8) for t in TEMPS]


def documented_readings():
    # TC1 +1.42e-3/K for nd and -2.47e-3/K for xhigh_po, balanced at 50 C
    return [analysis.bridge_differential(100e3 * (1 + 1.42e-3 * (t - 50)), 100e3 * (1 - 2.47e-3 * (t - 50)), 1.8)
            for t in TEMPS]


def test_kit_and_documented_curvatures_are_opposite():
    kit = dict(zip(TEMPS, analysis.two_point_residual(TEMPS, kit_readings())))
    documented = dict(zip(TEMPS, analysis.two_point_residual(TEMPS, documented_readings())))
    print(f"residual at 50 C: kit {kit[50]:+.2f} K, documented {documented[50]:+.2f} K; "
          f"at 120 C: kit {kit[120]:+.2f} K, documented {documented[120]:+.2f} K")
    assert kit[50] > 1.0 and documented[50] < -1.0
    assert kit[120] < -1.0 and documented[120] > 1.0
    # the kit-fitted correction on a part with the documented coefficients doubles the error
    assert documented[50] - kit[50] < -2.0
