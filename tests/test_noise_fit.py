import math
import random

import pytest

from asaprim.measure import MeasureError
from asaprim import ngspice
from asaprim.noise import probit_fit, transistors, sample_rms

LSB = 1.640625e-3


def expected(mu, sigma, levels, total):
    """Decision counts without sampling error, rounded to whole decisions."""
    return [(level, round(total * 0.5 * math.erfc(-(level - mu) / sigma / math.sqrt(2))), total) for level in levels]


LEVELS = [(-0.6 + 0.1 * index) * LSB for index in range(13)]


def test_fit_recovers_mu_and_sigma():
    mu, sigma = probit_fit(expected(0.1 * LSB, 0.3 * LSB, LEVELS, 2000))
    assert mu == pytest.approx(0.1 * LSB, abs=0.01 * LSB)
    assert sigma == pytest.approx(0.3 * LSB, rel=0.02)


def test_fit_in_both_orders():
    points = expected(0.0, 0.25 * LSB, LEVELS, 500)
    assert probit_fit(points) == pytest.approx(probit_fit(list(reversed(points))))


def test_sigma_just_past_the_limit():
    limit = 0.5 * LSB
    levels = [(-1.5 + 0.25 * index) * LSB for index in range(13)]
    below = probit_fit(expected(0.0, 0.48 * LSB, levels, 5000))[1]
    above = probit_fit(expected(0.0, 0.52 * LSB, levels, 5000))[1]
    assert below < limit < above


def test_fit_of_sampled_decisions():
    generator = random.Random(7)
    points = []
    for level in LEVELS:
        p = 0.5 * math.erfc(-level / (0.3 * LSB) / math.sqrt(2))
        points.append((level, sum(generator.random() < p for _ in range(200)), 200))
    mu, sigma = probit_fit(points)
    assert sigma == pytest.approx(0.3 * LSB, rel=0.15)
    assert abs(mu) < 0.05 * LSB


def test_every_decision_the_same_fails():
    with pytest.raises(MeasureError, match="every decision is high"):
        probit_fit([(level, 50, 50) for level in LEVELS])
    with pytest.raises(MeasureError, match="every decision is low"):
        probit_fit([(level, 0, 50) for level in LEVELS])


def test_a_clean_split_fails():
    with pytest.raises(MeasureError, match="below the level step"):
        probit_fit([(level, 50 if level > 0 else 0, 50) for level in LEVELS])


def test_a_swapped_sense_fails():
    points = expected(0.0, 0.3 * LSB, LEVELS, 500)
    flipped = [(level, total - highs, total) for level, highs, total in points]
    with pytest.raises(MeasureError, match="sense"):
        probit_fit(flipped)


def test_garbled_counts_fail():
    with pytest.raises(MeasureError, match="not a count"):
        probit_fit([(0.0, 5, 4), (1e-3, 1, 4), (2e-3, 2, 4)])
    with pytest.raises(MeasureError, match="three"):
        probit_fit([(0.0, 1, 4), (1e-3, 2, 4)])


def test_sample_rms():
    assert sample_rms(4e-24, 10e-12) == pytest.approx(math.sqrt(4e-24 / 20e-12))
    with pytest.raises(MeasureError):
        sample_rms(1e-24, 0)


NETLIST = """* two devices
.subckt demo A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 w=1
+ l=0.15
C0 A VSS 1f
X1 B A VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends
"""


def test_transistors_are_read_with_continuations():
    found = transistors(NETLIST, "demo")
    assert [(t.name, t.drain, t.gate) for t in found] == [("X0", "A", "B"), ("X1", "B", "A")]
    assert found[0].params.endswith("l=0.15")


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        transistors(NETLIST, "other")
    with pytest.raises(MeasureError, match="no kit transistor"):
        transistors(".subckt empty A\nR1 A 0 1k\n.ends\n", "empty")


RC_DECK = """held noise samples into R parallel C
I1 0 a dc 0 trrandom(2 {step} 0 {rms:.6g} 0)
R1 a 0 1k
C1 a 0 1p
.tran {step} 2.02u 0 {step}
.control
run
linearize v(a)
let settled = v(a)[1000,length(v(a))-1]
let var = mean(settled * settled) - mean(settled) * mean(settled)
print var
.endc
"""


def test_sample_rms_against_a_simulated_rc(tmp_path):
    # one-sided white density S into R parallel C gives a voltage variance of S R / (4 C)
    psd, step = 1.6e-23, 20e-12
    deck = RC_DECK.format(step=f"{step:g}", rms=sample_rms(psd, step))
    variance = ngspice.values(ngspice.run(deck, tmp_path, seed=5))["var"]
    assert variance == pytest.approx(psd * 1e3 / (4 * 1e-12), rel=0.12)


# FIT REFUSALS
@pytest.mark.parametrize("order", [1, -1])
def test_a_repeated_level_fails(order):
    points = [(0.0, 1, 40), (1e-3, 20, 40), (1e-3, 22, 40), (2e-3, 39, 40)][::order]
    with pytest.raises(MeasureError, match="two groups of decisions at one input level"):
        probit_fit(points)


@pytest.mark.parametrize("level", [math.nan, math.inf, -math.inf])
def test_a_level_that_is_not_a_number_fails(level):
    with pytest.raises(MeasureError, match="not a number"):
        probit_fit([(level, 1, 4), (0.0, 2, 4), (1e-3, 3, 4)])


def settles(points, iterations):
    try:
        probit_fit(points, iterations=iterations)
    except MeasureError as error:
        if "did not settle" not in str(error):
            raise
        return False
    return True


def test_a_fit_that_does_not_settle_fails():
    points = expected(0.1 * LSB, 0.3 * LSB, LEVELS, 2000)
    needed = next(count for count in range(1, 100) if settles(points, count))
    assert needed > 1
    with pytest.raises(MeasureError, match=f"did not settle in {needed - 1} iterations"):
        probit_fit(points, iterations=needed - 1)


# Levels in powers of two and shares centred on 1/2 give a trend of exactly zero.
FLAT = [(index * 2.0 ** -10, highs, 40) for index, highs in zip(range(-2, 3), (10, 30, 20, 30, 10))]


@pytest.mark.parametrize("order", [1, -1])
def test_a_share_that_falls_with_the_input_fails(order):
    falling = [(level, highs, 40) for level, highs in zip(LEVELS, (20, 36, 20, 4, 20))]
    with pytest.raises(MeasureError, match="does not rise with the input"):
        probit_fit(falling[::order])


@pytest.mark.parametrize("order", [1, -1])
def test_a_share_with_no_trend_fails(order):
    with pytest.raises(MeasureError, match="does not rise with the input"):
        probit_fit(FLAT[::order])
    rising = FLAT[:-1] + [(FLAT[-1][0], 11, 40)]
    try:
        probit_fit(rising[::order])
    except MeasureError as error:
        assert "does not rise" not in str(error)


@pytest.mark.parametrize("mu", [0.58, -0.58, 0.3, -0.3])
def test_a_fitted_mu_just_inside_the_levels(mu):
    assert probit_fit(expected(mu * LSB, 0.3 * LSB, LEVELS, 10 ** 6))[0] == pytest.approx(mu * LSB, abs=0.01 * LSB)


@pytest.mark.parametrize("mu", [0.62, -0.62])
def test_a_fitted_mu_just_outside_the_levels_fails(mu):
    with pytest.raises(MeasureError, match="lies outside the levels"):
        probit_fit(expected(mu * LSB, 0.3 * LSB, LEVELS, 10 ** 6))


@pytest.mark.parametrize("mu, sigma", [(0.5, 0.3), (-0.5, 0.3), (0.0, 2.0)])
def test_a_fit_of_clean_decisions_settles(mu, sigma):
    found = probit_fit(expected(mu * LSB, sigma * LSB, LEVELS, 10 ** 6))
    assert found == pytest.approx((mu * LSB, sigma * LSB), abs=1e-3 * LSB)


@pytest.mark.parametrize("psd, step", [(-1e-40, 10e-12), (math.nan, 10e-12), (math.inf, 10e-12),
                                       (1e-24, math.nan), (1e-24, math.inf), (1e-24, -1e-15)])
def test_sample_rms_of_a_density_or_step_that_cannot_be_drawn(psd, step):
    with pytest.raises(MeasureError, match="cannot be drawn"):
        sample_rms(psd, step)


def test_sample_rms_of_no_noise():
    assert sample_rms(0.0, 10e-12) == 0.0
