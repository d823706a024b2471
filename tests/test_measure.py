import math

import pytest

from asaprim.measure import (MeasureError, counted_flip, crossings, decisions, flip_point, history_flips, read_wrdata,
                             regeneration_tau)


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


# COUNTED FLIP
def scattered(wrong, step=1e-3):
    """Decisions on a rising input, with wrong highs just below the counted flip and as many lows above it."""
    highs = [False] * 3 + [True] * wrong + [False] * wrong + [True] * 3
    return [(index * step, high) for index, high in enumerate(highs)]


def test_counted_flip_at_the_scatter_limit_and_just_past():
    assert counted_flip(scattered(4)) == pytest.approx(6.5e-3)
    with pytest.raises(MeasureError, match="5 high decisions .* not settled"):
        counted_flip(scattered(5))
    assert counted_flip(scattered(5), scatter=5) == pytest.approx(7.5e-3)


def test_counted_flip_in_either_sample_order():
    for wrong in (0, 4):
        samples = scattered(wrong)
        shuffled = samples[1::2] + samples[::2]
        assert counted_flip(samples[::-1]) == counted_flip(shuffled) == counted_flip(samples)
    with pytest.raises(MeasureError, match="not settled"):
        counted_flip(scattered(5)[::-1])


def test_counted_flip_refuses_garbled_samples():
    clean = scattered(0)
    cases = [
        ("no finite input but nan", [(math.nan, False)] + clean),
        ("no finite input but None", [(None, False)] + clean),
        ("no finite input but '1e-3'", [("1e-3", False)] + clean[1:]),
        ("is None, not True or False", [(-1e-3, None)] + clean),
        ("is 1.8, not True or False", [(-1e-3, 1.8)] + clean),
        ("is 0, not True or False", [(-1e-3, 0)] + clean),
        ("two decisions at one input", clean + [(0.0, False)]),
        ("fewer than two", clean[:1]),
    ]
    for message, samples in cases:
        with pytest.raises(MeasureError, match=message):
            counted_flip(samples)
        with pytest.raises(MeasureError, match=message):
            flip_point(samples)


# REGENERATION WINDOW
def test_tau_window_levels_just_inside_and_past():
    time, first, second = exponential(60e-12, v0=1e-9, stop=3e-9)
    assert regeneration_tau(time, first, second, 1e-9, low=1e-6) == pytest.approx(60e-12, rel=0.01)
    assert regeneration_tau(time, first, second, 1e-9, low=0.399) == pytest.approx(60e-12, rel=0.01)
    for low, high in ((0.0, 0.4), (-1e-6, 0.4), (0.4, 0.4), (0.4, 0.399), (0.4, 0.05),
                      (math.nan, 0.4), (0.05, math.nan), (0.05, math.inf)):
        with pytest.raises(MeasureError, match="not a rising pair"):
            regeneration_tau(time, first, second, 1e-9, low=low, high=high)
    for tolerance in (0.0, -0.3, math.nan):
        with pytest.raises(MeasureError, match="tolerance"):
            regeneration_tau(time, first, second, 1e-9, tolerance=tolerance)


def window_edges(time, first, second, low=0.05, high=0.4):
    """Indices of the first samples at or above low and high."""
    difference = [abs(a - b) for a, b in zip(first, second)]
    return (next(index for index, value in enumerate(difference) if value >= low),
            next(index for index, value in enumerate(difference) if value >= high))


def reshaped(index, change):
    """The 60 ps exponential with the difference at index set from the sample before it."""
    time, first, second = exponential(60e-12)
    difference = [a - b for a, b in zip(first, second)]
    difference[index] = difference[index - 1] + change
    return time, [0.9 + value / 2 for value in difference], [0.9 - value / 2 for value in difference]


def test_tau_monotonic_check_just_inside_and_past():
    first_index, last_index = window_edges(*exponential(60e-12))
    middle = (first_index + last_index) // 2

    # flat samples and dips outside the window pass
    for index, change in ((middle, 0.0), (last_index - 1, 0.0), (first_index - 1, -1e-6), (last_index + 1, -1e-6)):
        assert regeneration_tau(*reshaped(index, change), 1e-9) == pytest.approx(60e-12, rel=0.02)

    # a dip of 1 uV anywhere inside fails
    for index in (first_index + 1, middle, last_index - 1):
        with pytest.raises(MeasureError, match="falls inside the window"):
            regeneration_tau(*reshaped(index, -1e-6), 1e-9)


def test_tau_refuses_unequal_lengths_and_values_that_are_not_finite():
    time, first, second = exponential(60e-12)
    for waves in ((time, first[:-1], second), (time, first, second[:-1]), (time[:-1], first, second)):
        with pytest.raises(MeasureError, match="differ in length"):
            regeneration_tau(*waves, 1e-9)
    broken = list(first)
    broken[len(broken) // 2] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        regeneration_tau(time, broken, second, 1e-9)


# WRDATA FILES
@pytest.mark.parametrize("text, message", [
    ("", "fewer than two time points"),
    ("\n\n", "fewer than two time points"),
    (" 0.0 1.0 0.0 2.0\n", "fewer than two time points"),
    ("0 1 0 2\n1e-9 1 1e-9 2\n0.999999e-9 1 0.999999e-9 2\n", "3: time runs backwards"),
    ("1e-9 1 1e-9 2\n0 1 0 2\n", "2: time runs backwards"),
    ("0 1 0 2\n1e-9 1.0.0 1e-9 2\n", "2: not a number"),
    ("0 1 0 2\n1e-9 1e-3x 1e-9 2\n", "2: not a number"),
    ("0 1 0 2\n1e-9 1_0 1e-9 2\n", "2: not a number"),
    ("0 1 0 2\n1e-9 1,5 1e-9 2\n", "2: not a number"),
    ("time v(a) time v(b)\n0 1 0 2\n1e-9 1 1e-9 2\n", "1: not a number"),
    ("0 1 0 2\n1e-9 inf 1e-9 2\n", "2: a value is not finite"),
    ("0 1 0 2\n1e-9 1 2e-9 2\n2e-9 1 3e-9 2\n", "2: the time columns differ"),
])
def test_wrdata_refuses_short_backward_and_garbled_files(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path, 2)


def test_wrdata_keeps_repeated_time_points(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n1e-9 1.5 1e-9 2.5\n")
    time, (first, _) = read_wrdata(path, 2)
    assert time == [0.0, 1e-9, 1e-9] and first == [1.0, 1.0, 1.5]


def test_wrdata_refuses_a_binary_file_and_no_vectors(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_bytes(b"\xff\xfe\x00\x01" * 8)
    with pytest.raises(MeasureError, match="not a text file"):
        read_wrdata(path, 2)
    path.write_text("0 1\n1e-9 2\n")
    with pytest.raises(MeasureError, match="0 vectors"):
        read_wrdata(path, 0)


# CROSSINGS
def test_crossings_refuse_unequal_lengths_in_both_orders():
    with pytest.raises(MeasureError, match="3 and 2 points"):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)
    with pytest.raises(MeasureError, match="2 and 3 points"):
        crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.5)
    assert crossings([0.0, 1.0], [0.0, 1.0], 0.5) == pytest.approx([0.5])


def test_crossings_refuse_values_that_are_not_finite():
    with pytest.raises(MeasureError, match="not finite"):
        crossings([0.0, 1.0, 2.0], [0.0, math.nan, 1.0], 0.5)
    with pytest.raises(MeasureError, match="not finite"):
        crossings([0.0, math.inf, 2.0], [0.0, 1.0, 1.0], 0.5)
