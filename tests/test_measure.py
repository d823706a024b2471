import math

import pytest

from asaprim.measure import MeasureError, decisions, flip_point, history_flips, read_wrdata, regeneration_tau


def exponential(tau, start=1e-9, v0=1e-3, stop=2e-9, step=1e-12):
    time = [start + index * step for index in range(int((stop - start) / step))]
    grow = [min(v0 * math.exp((t - start) / tau), 1.8) for t in time]
    return time, [0.9 + g / 2 for g in grow], [0.9 - g / 2 for g in grow]


def test_tau_of_a_clean_exponential():
    time, first, second = exponential(60e-12)
    assert regeneration_tau(time, first, second, 1e-9) == pytest.approx(60e-12, rel=0.01)


def test_tau_does_not_depend_on_which_output_wins():
    time, first, second = exponential(45e-12)
    assert regeneration_tau(time, second, first, 1e-9) == pytest.approx(45e-12, rel=0.01)


def test_tau_of_unequal_latches_in_both_orders():
    slow = regeneration_tau(*exponential(80e-12), 1e-9)
    fast = regeneration_tau(*exponential(40e-12), 1e-9)
    assert slow == pytest.approx(2 * fast, rel=0.02)


def test_tau_refuses_a_window_that_is_not_exponential():
    time = [1e-9 + index * 1e-12 for index in range(1000)]
    ramp = [min(1e-3 + 1e9 * (t - 1e-9), 1.8) for t in time]
    with pytest.raises(MeasureError, match="not exponential"):
        regeneration_tau(time, ramp, [0.0] * len(time), 1e-9)


def test_tau_refuses_a_latch_that_never_decides():
    time, first, second = exponential(60e-12, v0=1e-6, stop=1.3e-9)
    with pytest.raises(MeasureError, match="never reaches"):
        regeneration_tau(time, first, second, 1e-9)


def test_tau_refuses_a_start_after_the_end():
    time, first, second = exponential(60e-12)
    with pytest.raises(MeasureError, match="ends before"):
        regeneration_tau(time, first, second, 5e-9)


def test_flip_point_in_both_orders():
    rising = [(-5e-3 + index * 1e-3, index >= 7) for index in range(10)]
    assert flip_point(rising) == pytest.approx(1.5e-3)
    assert flip_point(list(reversed(rising))) == pytest.approx(1.5e-3)


def test_flip_point_just_inside_and_outside_the_ramp():
    inside = [(0.0, False), (1e-3, True)]
    assert flip_point(inside) == pytest.approx(0.5e-3)
    with pytest.raises(MeasureError, match="every decision is low"):
        flip_point([(0.0, False), (1e-3, False)])
    with pytest.raises(MeasureError, match="every decision is high"):
        flip_point([(0.0, True), (1e-3, True)])


def test_flip_point_refuses_a_swapped_sense():
    with pytest.raises(MeasureError, match="sense"):
        flip_point([(0.0, True), (1e-3, True), (2e-3, False)])


def test_flip_point_refuses_a_chattering_output():
    with pytest.raises(MeasureError, match="change 3 times"):
        flip_point([(0.0, False), (1e-3, True), (2e-3, False), (3e-3, True)])


def test_decisions_pair_the_output_at_clk_falling_with_the_input_at_clk_rising():
    time = [0, 1, 2, 3, 4, 5, 6]
    clock = [0, 1.8, 1.8, 0, 1.8, 1.8, 0]
    output = [0, 0, 1.8, 1.8, 0, 0.1, 0.1]
    inputs = [0, 1, 2, 3, 4, 5, 6]
    assert decisions(time, clock, output, 1.8, inputs) == [(1, True), (4, False)]


def test_a_ramp_read_at_clk_rising_shows_no_false_memory():
    # the threshold is 0.35 and the ramp moves 0.2 during each evaluation; read at CLK falling, the
    # rising and falling halves would differ by twice that
    period, high = 10, 8
    time = [step * 0.5 for step in range(4 * 20 * period)]
    clock = [1.8 if (t % period) < high and t % period > 0 else 0.0 for t in time]
    ramp = [0.025 * t if t <= 200 else 0.025 * (400 - t) for t in time]
    output, state = [], False
    for t, c, v in zip(time, clock, ramp):
        if c and (t % period) == 0.5:
            state = v > 0.35
        output.append(1.8 if state else 0.0)
    rising, falling = history_flips(decisions(time, clock, output, 1.8, ramp)[1:])
    assert rising == pytest.approx(falling, abs=0.3)


def test_decisions_need_a_falling_clock():
    with pytest.raises(MeasureError, match="never falls"):
        decisions([0, 1], [0, 1.8], [0, 0], 1.8)


def test_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 0 2\n1e-9 1 1e-9\n")
    with pytest.raises(MeasureError, match="3 columns"):
        read_wrdata(garbled, 2)
    text = tmp_path / "text.txt"
    text.write_text("0 1 0 2\n1e-9 x 1e-9 3\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_wrdata(text, 2)
    nan = tmp_path / "nan.txt"
    nan.write_text("0 1 0 2\n1e-9 nan 1e-9 3\n")
    with pytest.raises(MeasureError, match="not finite"):
        read_wrdata(nan, 2)


def test_wrdata_reads_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    time, (first, second) = read_wrdata(good, 2)
    assert time == [0.0, 1e-9] and first == [1.0, 1.5] and second == [2.0, 2.5]


def two_slopes(tau_low, tau_high, low=0.05, high=0.4, step=0.2e-12):
    """|difference| grows with tau_low below sqrt(low high) and tau_high above it."""
    middle = math.sqrt(low * high)
    time, grow, t, g = [], [], 1e-9, 0.01
    while g < 1.0:
        time.append(t)
        grow.append(g)
        g *= math.exp(step / (tau_low if g < middle else tau_high))
        t += step
    return time, [0.9 + value / 2 for value in grow], [0.9 - value / 2 for value in grow]


def test_tau_window_just_inside_and_past_its_tolerance():
    inside = 50e-12 * (1 + 0.28 / (1 - 0.14))
    past = 50e-12 * (1 + 0.32 / (1 - 0.16))
    assert regeneration_tau(*two_slopes(50e-12, inside), 1e-9) > 0
    with pytest.raises(MeasureError, match="not exponential"):
        regeneration_tau(*two_slopes(50e-12, past), 1e-9)
    with pytest.raises(MeasureError, match="not exponential"):
        regeneration_tau(*two_slopes(past, 50e-12), 1e-9)
