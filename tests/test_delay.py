"""decision_delays: CLK rising to RDY and to settled outputs, the comparator_delay rows."""

import math

import pytest

from asaprim.measure import MeasureError, decision_delays, expected_decisions

VDD = 1.8
STEP = 10e-12
PERIOD = 4e-9
HIGH = 2e-9
SAMPLES = round(PERIOD / STEP)


def waveforms(cycles):
    """cycles: (RDY delay, OUTP delay, OUTN delay, decision) for each evaluation; an output delay of None
    holds that output. Each signal steps at the first sample at or after its delay."""
    time = [index * STEP for index in range(len(cycles) * SAMPLES)]
    clock, ready, positive, negative = [], [], [], []
    high_p, high_n = False, True
    for index in range(len(time)):
        cycle, phase = divmod(index, SAMPLES)
        t_ready, t_positive, t_negative, decision = cycles[cycle]
        evaluating = phase < round(HIGH / STEP)
        clock.append(VDD if evaluating else 0.0)
        ready.append(VDD if evaluating and phase >= round(t_ready / STEP) else 0.0)
        if t_positive is not None and phase >= round(t_positive / STEP):
            high_p = decision
        if t_negative is not None and phase >= round(t_negative / STEP):
            high_n = not decision
        positive.append(VDD if high_p else 0.0)
        negative.append(VDD if high_n else 0.0)
    clock[0] = 0.0
    return time, clock, ready, positive, negative


def end_of(cycle):
    """Index of the last sample before CLK falls in the evaluation of cycle."""
    return cycle * SAMPLES + round(HIGH / STEP) - 1


def same(cycle_delays, delays):
    return cycle_delays == [pytest.approx(pair, abs=1e-15) for pair in delays]


# DELAYS
def test_delays_of_each_reversed_decision():
    cycles = [(300e-12, 300e-12, 300e-12, True), (500e-12, 800e-12, 800e-12, False),
              (400e-12, 450e-12, 450e-12, True)]
    delays = decision_delays(*waveforms(cycles), VDD, [True, False, True])
    assert same(delays, [(500e-12, 800e-12), (400e-12, 450e-12)])


@pytest.mark.parametrize("outp, outn", [(600e-12, 610e-12), (610e-12, 600e-12)], ids=["outp_first", "outn_first"])
def test_the_later_output_is_reported(outp, outn):
    cycles = [(300e-12, 300e-12, 300e-12, True), (400e-12, outp, outn, False)]
    assert same(decision_delays(*waveforms(cycles), VDD, [True, False]), [(400e-12, 610e-12)])


@pytest.mark.parametrize("name", ["OUTP", "OUTN"])
def test_an_output_that_crosses_back_counts_from_its_last_crossing(name):
    signals = waveforms([(300e-12, 300e-12, 300e-12, True), (400e-12, 500e-12, 500e-12, False)])
    wave = signals[3] if name == "OUTP" else signals[4]
    for index in range(SAMPLES + 55, SAMPLES + 65):
        wave[index] = VDD - wave[index]
    assert same(decision_delays(*signals, VDD, [True, False]), [(400e-12, 650e-12)])


def test_worst_output_after_ready_in_both_orders():
    first = [(300e-12, 300e-12, 300e-12, True), (400e-12, 910e-12, 910e-12, False),
             (400e-12, 900e-12, 900e-12, True)]
    second = [first[0], first[2][:3] + (False,), first[1][:3] + (True,)]
    for cycles in (first, second):
        delays = decision_delays(*waveforms(cycles), VDD, [True, False, True])
        assert max(output - ready for ready, output in delays) == pytest.approx(510e-12, abs=1e-15)


def test_repeated_decisions_give_no_delay():
    cycles = [(300e-12, 300e-12, 300e-12, True), (400e-12, None, None, True), (500e-12, 700e-12, 700e-12, False),
              (400e-12, None, None, False)]
    delays = decision_delays(*waveforms(cycles), VDD, [True, True, False, False])
    assert same(delays, [(500e-12, 700e-12)])


def test_no_reversed_decision_fails():
    cycles = [(300e-12, 300e-12, 300e-12, True), (400e-12, None, None, True), (400e-12, None, None, True)]
    with pytest.raises(MeasureError, match="no evaluation after the first reverses"):
        decision_delays(*waveforms(cycles), VDD, [True, True, True])


def test_a_single_evaluation_fails():
    with pytest.raises(MeasureError, match="no evaluation after the first reverses"):
        decision_delays(*waveforms([(300e-12, 300e-12, 300e-12, True)]), VDD, [True])


# HELD AND WRONG OUTPUTS
@pytest.mark.parametrize("name", ["OUTP", "OUTN"])
def test_an_output_that_moves_one_sample_before_clk_falls_passes(name):
    late = HIGH - STEP
    cycle = (400e-12, late, 400e-12, False) if name == "OUTP" else (400e-12, 400e-12, late, False)
    delays = decision_delays(*waveforms([(300e-12, 300e-12, 300e-12, True), cycle]), VDD, [True, False])
    assert same(delays, [(400e-12, late)])


@pytest.mark.parametrize("name", ["OUTP", "OUTN"])
def test_an_output_that_moves_when_clk_falls_fails(name):
    cycle = (400e-12, HIGH, 400e-12, False) if name == "OUTP" else (400e-12, 400e-12, HIGH, False)
    with pytest.raises(MeasureError, match=f"{name} holds through the reversed decision"):
        decision_delays(*waveforms([(300e-12, 300e-12, 300e-12, True), cycle]), VDD, [True, False])


@pytest.mark.parametrize("name", ["OUTP", "OUTN"])
@pytest.mark.parametrize("delay, fails", [(0.0, True), (STEP, False)])
def test_an_output_must_move_after_clk_rises(name, delay, fails):
    cycle = (400e-12, delay, 400e-12, False) if name == "OUTP" else (400e-12, 400e-12, delay, False)
    signals = waveforms([(300e-12, 300e-12, 300e-12, True), cycle])
    if fails:
        with pytest.raises(MeasureError, match=f"{name} holds through the reversed decision"):
            decision_delays(*signals, VDD, [True, False])
    else:
        assert same(decision_delays(*signals, VDD, [True, False]), [(400e-12, 400e-12)])


def test_held_outputs_after_a_reversed_input_fail():
    cycles = [(300e-12, 300e-12, 300e-12, True), (400e-12, None, None, True), (400e-12, None, None, True)]
    with pytest.raises(MeasureError, match="OUTP holds through the reversed decision"):
        decision_delays(*waveforms(cycles), VDD, [True, False, True])


def test_outputs_held_through_a_reversed_input_fail():
    cycles = [(300e-12, 300e-12, 300e-12, True)] + [(400e-12, None, None, True)] * 3
    time, clock, ready, positive, negative = waveforms(cycles)
    expected = expected_decisions(time, clock, alternating_input(time), VDD)
    assert expected == [True, False, True, False]
    with pytest.raises(MeasureError, match="OUTP holds through the reversed decision of the evaluation from 3.99 ns"):
        decision_delays(time, clock, ready, positive, negative, VDD, expected)


def test_a_wrong_decision_fails():
    cycles = [(300e-12, 300e-12, 300e-12, True), (400e-12, 500e-12, 500e-12, False),
              (400e-12, 500e-12, 500e-12, True)]
    with pytest.raises(MeasureError, match="not low and high as expected"):
        decision_delays(*waveforms(cycles), VDD, [True, False, False])
    with pytest.raises(MeasureError, match="not low and high as expected"):
        decision_delays(*waveforms(cycles), VDD, [False, True, False])


@pytest.mark.parametrize("level, fails", [(0.49, True), (0.51, False)])
def test_outputs_must_end_on_opposite_sides(level, fails):
    cycles = [(300e-12, 300e-12, 300e-12, True), (400e-12, 500e-12, 500e-12, False),
              (400e-12, None, None, False)]
    time, clock, ready, positive, negative = waveforms(cycles)
    negative[end_of(2)] = level * VDD
    if fails:
        with pytest.raises(MeasureError, match="not low and high as expected"):
            decision_delays(time, clock, ready, positive, negative, VDD, [True, False, False])
    else:
        assert len(decision_delays(time, clock, ready, positive, negative, VDD, [True, False, False])) == 1


# RDY
@pytest.mark.parametrize("level, fails", [(0.51, True), (0.49, False)])
def test_ready_must_reset_before_clk_rises(level, fails):
    time, clock, ready, positive, negative = waveforms([(300e-12, 300e-12, 300e-12, True),
                                                        (400e-12, 500e-12, 500e-12, False)])
    ready[SAMPLES - 1] = level * VDD
    if fails:
        with pytest.raises(MeasureError, match="RDY has not reset"):
            decision_delays(time, clock, ready, positive, negative, VDD, [True, False])
    else:
        assert same(decision_delays(time, clock, ready, positive, negative, VDD, [True, False]),
                    [(400e-12, 500e-12)])


@pytest.mark.parametrize("t_ready, fails", [(HIGH, True), (HIGH - STEP, False)])
def test_ready_must_rise_before_clk_falls(t_ready, fails):
    cycles = [(300e-12, 300e-12, 300e-12, True), (t_ready, 500e-12, 500e-12, False)]
    if fails:
        with pytest.raises(MeasureError, match="RDY does not rise once but 0 times"):
            decision_delays(*waveforms(cycles), VDD, [True, False])
    else:
        assert same(decision_delays(*waveforms(cycles), VDD, [True, False]), [(t_ready, 500e-12)])


def test_ready_rising_twice_fails():
    time, clock, ready, positive, negative = waveforms([(300e-12, 300e-12, 300e-12, True),
                                                        (400e-12, 500e-12, 500e-12, False)])
    ready[SAMPLES + 60] = 0.0
    with pytest.raises(MeasureError, match="RDY does not rise once but 2 times"):
        decision_delays(time, clock, ready, positive, negative, VDD, [True, False])


# GARBLED INPUT
@pytest.mark.parametrize("expected", [[True], [True, False, True], [True, 0]], ids=["short", "long", "not_bool"])
def test_expected_decisions_that_do_not_fit_fail(expected):
    time, *signals = waveforms([(300e-12, 300e-12, 300e-12, True), (400e-12, 500e-12, 500e-12, False)])
    with pytest.raises(MeasureError):
        decision_delays(time, *signals, VDD, expected)


def test_waveforms_of_different_lengths_fail():
    time, clock, ready, positive, negative = waveforms([(300e-12, 300e-12, 300e-12, True),
                                                        (400e-12, 500e-12, 500e-12, False)])
    with pytest.raises(MeasureError, match="differ in length"):
        decision_delays(time, clock, ready, positive, negative[:-1], VDD, [True, False])


@pytest.mark.parametrize("wave", range(5), ids=["time", "CLK", "RDY", "OUTP", "OUTN"])
def test_a_value_that_is_not_finite_fails(wave):
    signals = [list(signal) for signal in waveforms([(300e-12, 300e-12, 300e-12, True),
                                                     (400e-12, 500e-12, 500e-12, False)])]
    signals[wave][SAMPLES + 45] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        decision_delays(*signals, VDD, [True, False])


def test_an_evaluation_cut_off_by_the_waveform_end_fails():
    time, *signals = waveforms([(300e-12, 300e-12, 300e-12, True), (400e-12, 500e-12, 500e-12, False)])
    cut = end_of(1)
    with pytest.raises(MeasureError, match="does not end inside the waveform"):
        decision_delays(time[:cut], *(signal[:cut] for signal in signals), VDD, [True, False])


# EXPECTED DECISIONS FROM THE INPUT
def alternating_input(time, first=2e-3):
    """first and -first in turn, switching in the middle of each reset phase as the delay bench does."""
    middle = (PERIOD + HIGH) / 2
    return [first if int((moment + PERIOD - middle) / PERIOD) % 2 == 0 else -first for moment in time]


def test_expected_decisions_follow_the_input_sign_at_clk_rising():
    time, clock, *_ = waveforms([(300e-12, 300e-12, 300e-12, True)] * 4)
    assert expected_decisions(time, clock, alternating_input(time), VDD) == [True, False, True, False]
    assert expected_decisions(time, clock, alternating_input(time, -2e-3), VDD) == [False, True, False, True]


def test_expected_decisions_fail_on_a_zero_input_a_missing_clock_or_lengths_that_differ():
    time, clock, *_ = waveforms([(300e-12, 300e-12, 300e-12, True)] * 2)
    with pytest.raises(MeasureError, match="zero"):
        expected_decisions(time, clock, [0.0] * len(time), VDD)
    with pytest.raises(MeasureError, match="never rises"):
        expected_decisions(time, [0.0] * len(time), alternating_input(time), VDD)
    with pytest.raises(MeasureError, match="differ in length"):
        expected_decisions(time, clock, alternating_input(time)[:-1], VDD)
    with pytest.raises(MeasureError, match="differ in length"):
        expected_decisions(time, clock[:-1], alternating_input(time), VDD)


def test_expected_decisions_fail_on_an_input_that_is_not_finite():
    time, clock, *_ = waveforms([(300e-12, 300e-12, 300e-12, True)] * 2)
    difference = alternating_input(time)
    difference[SAMPLES - 1] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        expected_decisions(time, clock, difference, VDD)
