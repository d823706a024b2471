import math

import pytest

from asaprim.analysis import lsb, overrun_probability, overrun_probability_uniform

SIGMA = 0.4e-3
LSB = lsb()


# INPUT AT A CODE EDGE
@pytest.mark.parametrize("v_min, sigma", [(1e-7, SIGMA), (1e-6, SIGMA), (4e-6, SIGMA), (1e-6, 0.2e-3),
                                          (1e-6, 0.8e-3)])
def test_small_window_follows_the_density_at_the_edge(v_min, sigma):
    assert overrun_probability(v_min, sigma) == pytest.approx(v_min * math.sqrt(2 / math.pi) / sigma, rel=1e-4)


def test_window_of_one_and_two_sigma():
    assert overrun_probability(SIGMA, SIGMA) == pytest.approx(0.682689492, rel=1e-8)
    assert overrun_probability(2 * SIGMA, SIGMA) == pytest.approx(0.954499736, rel=1e-8)


@pytest.mark.parametrize("sigma, fails", [(1e-12, False), (0.0, True), (-SIGMA, True)])
def test_sigma_must_be_positive(sigma, fails):
    if fails:
        with pytest.raises(ValueError, match="sigma must be positive"):
            overrun_probability(1e-6, sigma)
    else:
        assert overrun_probability(1e-6, sigma) == pytest.approx(1.0)


@pytest.mark.parametrize("v_min, fails", [(0.0, False), (-1e-12, True)])
def test_v_min_must_not_be_negative(v_min, fails):
    if fails:
        with pytest.raises(ValueError, match="must not be negative"):
            overrun_probability(v_min, SIGMA)
    else:
        assert overrun_probability(v_min, SIGMA) == 0.0


@pytest.mark.parametrize("v_min, sigma", [(math.nan, SIGMA), (1e-6, math.nan), (math.inf, SIGMA), (1e-6, math.inf)])
def test_values_that_are_not_finite_fail(v_min, sigma):
    with pytest.raises(ValueError, match="finite"):
        overrun_probability(v_min, sigma)


# INPUT SPREAD OVER THE FULL SCALE
def test_sum_over_nine_bits():
    # 0.1 x (1 + 1/2 + ... + 1/256)
    assert overrun_probability_uniform(0.1 * LSB, LSB) == pytest.approx(0.1 * (2 - 2 ** -8), rel=1e-12)
    assert overrun_probability_uniform(0.1 * LSB, LSB, bits=9) == overrun_probability_uniform(0.1 * LSB, LSB)


def test_least_significant_bit_dominates():
    assert overrun_probability_uniform(1e-6, LSB, bits=1) == pytest.approx(1e-6 / LSB, rel=1e-12)
    assert overrun_probability_uniform(1e-6, LSB, bits=2) == pytest.approx(1.5e-6 / LSB, rel=1e-12)


@pytest.mark.parametrize("v_min, expected", [(0.5, 0.5), (0.999, 0.999), (1.0, 1.0), (1.001, 1.0), (1.5, 1.0)])
def test_each_bit_is_capped_at_one(v_min, expected):
    assert overrun_probability_uniform(v_min * LSB, LSB, bits=1) == pytest.approx(expected, rel=1e-12)


def test_cap_on_the_lower_bits_only():
    # bits 0 and 1 capped at 1, bit 2 at 2 / 4
    assert overrun_probability_uniform(2 * LSB, LSB, bits=3) == pytest.approx(2.5, rel=1e-12)


@pytest.mark.parametrize("unit, fails", [(1e-12, False), (0.0, True), (-LSB, True)])
def test_lsb_must_be_positive(unit, fails):
    if fails:
        with pytest.raises(ValueError, match="LSB must be positive"):
            overrun_probability_uniform(1e-6, unit)
    else:
        assert overrun_probability_uniform(1e-6, unit) == pytest.approx(9.0)


@pytest.mark.parametrize("v_min, fails", [(0.0, False), (-1e-12, True)])
def test_uniform_v_min_must_not_be_negative(v_min, fails):
    if fails:
        with pytest.raises(ValueError, match="must not be negative"):
            overrun_probability_uniform(v_min, LSB)
    else:
        assert overrun_probability_uniform(v_min, LSB) == 0.0


@pytest.mark.parametrize("bits", [0, -1, 2.5, None])
def test_bits_must_be_a_positive_whole_number(bits):
    with pytest.raises(ValueError, match="not a positive whole number"):
        overrun_probability_uniform(1e-6, LSB, bits=bits)


@pytest.mark.parametrize("v_min, unit", [(math.nan, LSB), (1e-6, math.nan), (math.inf, LSB), (1e-6, math.inf)])
def test_uniform_values_that_are_not_finite_fail(v_min, unit):
    with pytest.raises(ValueError, match="finite"):
        overrun_probability_uniform(v_min, unit)
