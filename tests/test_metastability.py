import math

import pytest

from asaprim.measure import MeasureError, metastability_fit, metastable_input

T0 = 300e-12
TAU = 40e-12
INPUTS = [1e-3, 3e-3, 10e-3, 30e-3]


def delay(value, t0=T0, tau=TAU):
    return t0 + tau * math.log(1 / abs(value))


# FIT
def test_fit_returns_the_delay_line_it_was_made_from():
    t0, tau = metastability_fit(INPUTS, [delay(value) for value in INPUTS])
    assert t0 == pytest.approx(T0, abs=0.1e-12)
    assert tau == pytest.approx(TAU, abs=0.1e-12)


def test_fit_is_least_squares_and_not_through_the_end_points():
    # x = ln(1 V / input) of 0, 1 and 3 with delays 100, 300 and 400 ps: slope 13/14 and intercept 3/7 of 100 ps
    t0, tau = metastability_fit([1.0, math.exp(-1), math.exp(-3)], [100e-12, 300e-12, 400e-12])
    assert tau == pytest.approx(1300e-12 / 14, abs=0.01e-12)
    assert t0 == pytest.approx(100e-12 + 300e-12 / 7, abs=0.01e-12)


@pytest.mark.parametrize("inputs", [INPUTS[::-1], [-1e-3, 3e-3, -10e-3, 30e-3], [-value for value in INPUTS]],
                         ids=["falling", "both_signs", "negative"])
def test_fit_uses_the_magnitude_in_any_order(inputs):
    t0, tau = metastability_fit(inputs, [delay(value) for value in inputs])
    assert (t0, tau) == (pytest.approx(T0, abs=0.1e-12), pytest.approx(TAU, abs=0.1e-12))


def test_three_points_fit_and_two_fail():
    assert metastability_fit(INPUTS[:3], [delay(value) for value in INPUTS[:3]])[1] == pytest.approx(TAU, abs=0.1e-12)
    with pytest.raises(MeasureError, match="at least three"):
        metastability_fit(INPUTS[:2], [delay(value) for value in INPUTS[:2]])


@pytest.mark.parametrize("tau, fails", [(1e-15, False), (0.0, True), (-1e-15, True), (-TAU, True)])
def test_tau_must_be_positive(tau, fails):
    delays = [delay(value, tau=tau) for value in INPUTS]
    if fails:
        with pytest.raises(MeasureError, match="does not grow"):
            metastability_fit(INPUTS, delays)
    else:
        assert metastability_fit(INPUTS, delays)[1] == pytest.approx(tau, rel=1e-3)


@pytest.mark.parametrize("inputs, delays", [(INPUTS, [delay(value) for value in INPUTS[:3]]),
                                            (INPUTS[:3], [delay(value) for value in INPUTS])],
                         ids=["fewer_delays", "fewer_inputs"])
def test_lengths_that_differ_fail(inputs, delays):
    with pytest.raises(MeasureError, match="inputs and"):
        metastability_fit(inputs, delays)


@pytest.mark.parametrize("inputs, match", [([0.0, 3e-3, 10e-3, 30e-3], "zero input"),
                                           ([1e-3, 1e-3, 10e-3, 30e-3], "one input magnitude"),
                                           ([1e-3, -1e-3, 10e-3, 30e-3], "one input magnitude")],
                         ids=["zero", "repeated", "repeated_with_both_signs"])
def test_zero_or_repeated_inputs_fail(inputs, match):
    with pytest.raises(MeasureError, match=match):
        metastability_fit(inputs, [T0, T0 + 10e-12, T0 + 20e-12, T0 + 30e-12])


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
@pytest.mark.parametrize("where", ["input", "delay"])
def test_values_that_are_not_finite_fail(bad, where):
    inputs = list(INPUTS)
    delays = [delay(value) for value in INPUTS]
    (inputs if where == "input" else delays)[1] = bad
    with pytest.raises(MeasureError, match="not finite"):
        metastability_fit(inputs, delays)


# INPUT AT A DELAY BUDGET
def test_metastable_input_at_the_budget():
    assert metastable_input(T0, TAU, T0 + TAU * math.log(1000)) == pytest.approx(1e-3, rel=1e-9)
    assert metastable_input(T0, TAU, T0) == pytest.approx(1.0, rel=1e-12)
    assert metastable_input(T0, TAU, T0 + TAU) == pytest.approx(math.exp(-1), rel=1e-12)


def test_metastable_input_inverts_the_fit():
    t0, tau = metastability_fit(INPUTS, [delay(value) for value in INPUTS])
    assert metastable_input(t0, tau, delay(2e-6)) == pytest.approx(2e-6, rel=1e-3)


@pytest.mark.parametrize("tau, fails", [(1e-15, False), (0.0, True), (-TAU, True)])
def test_metastable_input_needs_a_positive_tau(tau, fails):
    if fails:
        with pytest.raises(MeasureError, match="must be positive"):
            metastable_input(T0, tau, T0)
    else:
        assert metastable_input(T0, tau, T0 + 10 * tau) == pytest.approx(math.exp(-10), rel=1e-9)


@pytest.mark.parametrize("budget, fails", [(1e-15, False), (0.0, True), (-1e-12, True)])
def test_metastable_input_needs_a_positive_budget(budget, fails):
    if fails:
        with pytest.raises(MeasureError, match="must be positive"):
            metastable_input(0.0, TAU, budget)
    else:
        assert metastable_input(0.0, TAU, budget) == pytest.approx(math.exp(-budget / TAU), rel=1e-12)


@pytest.mark.parametrize("values", [(math.nan, TAU, 1e-9), (T0, math.nan, 1e-9), (T0, TAU, math.inf)],
                         ids=["t0", "tau", "budget"])
def test_metastable_input_refuses_values_that_are_not_finite(values):
    with pytest.raises(MeasureError, match="not finite"):
        metastable_input(*values)


def test_metastable_input_far_above_one_volt_fails():
    with pytest.raises(MeasureError, match="too far below"):
        metastable_input(T0, 1e-15, 1e-15)
