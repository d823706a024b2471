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
