"""decision_delays: CLK rising to RDY and to settled outputs, the comparator_delay rows."""

import pytest

from asaprim.measure import MeasureError, decision_delays

VDD = 1.8
STEP = 10e-12


def waveforms(cycles, period=4e-9, high=2e-9):
    """cycles: (ready delay, output delay or None for no change, new decision) for each evaluation."""
    count = int(len(cycles) * period / STEP) + 1
    time = [index * STEP for index in range(count)]
    clock, ready, positive, negative = [], [], [], []
    state = False
    for t in time:
        cycle = min(int(t / period), len(cycles) - 1)
        phase = t - cycle * period
        t_ready, t_output, decision = cycles[cycle]
        evaluating = phase < high
        clock.append(VDD if evaluating else 0.0)
        ready.append(VDD if evaluating and phase >= t_ready else 0.0)
        if t_output is not None and evaluating and phase >= t_output:
            state = decision
        positive.append(VDD if state else 0.0)
        negative.append(0.0 if state else VDD)
    clock[0] = 0.0
    return time, clock, ready, positive, negative


def test_delays_of_each_cycle_after_the_first():
    time, *signals = waveforms([(300e-12, 300e-12, True), (500e-12, 800e-12, False), (400e-12, 450e-12, True)])
    delays = decision_delays(time, *signals, VDD)
    assert len(delays) == 2
    assert delays[0] == pytest.approx((500e-12, 800e-12), abs=STEP)
    assert delays[1] == pytest.approx((400e-12, 450e-12), abs=STEP)


def test_worst_output_after_ready_in_both_orders():
    early = [(300e-12, 300e-12, True), (400e-12, 900e-12, False), (400e-12, 500e-12, True)]
    late = [(300e-12, 300e-12, True), (400e-12, 500e-12, False), (400e-12, 900e-12, True)]
    for cycles in (early, late):
        delays = decision_delays(*waveforms(cycles), VDD)
        assert max(output - ready for ready, output in delays) == pytest.approx(500e-12, abs=2 * STEP)


def test_held_output_counts_from_ready():
    time, *signals = waveforms([(300e-12, 300e-12, True), (600e-12, None, True)])
    assert decision_delays(time, *signals, VDD) == [pytest.approx((600e-12, 600e-12), abs=STEP)]


def test_ready_that_never_rises_fails():
    time, *signals = waveforms([(300e-12, 300e-12, True), (3e-9, 400e-12, False)])
    with pytest.raises(MeasureError, match="RDY does not rise"):
        decision_delays(time, *signals, VDD)


def test_a_single_evaluation_fails():
    time, *signals = waveforms([(300e-12, 300e-12, True)])
    with pytest.raises(MeasureError, match="no complete evaluation"):
        decision_delays(time, *signals, VDD)
