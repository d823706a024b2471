"""history_flips: the threshold met on a rising and on a falling ramp (the comparator_memory row)."""

import pytest

from asaprim.measure import MeasureError, history_flips

LSB = 1.8 * 0.84 / 1.8 / 512


def ramp(up_flip, down_flip, span=3e-3, step=0.1e-3):
    """Decisions of an ideal comparator whose threshold is up_flip rising and down_flip falling."""
    count = round(2 * span / step)
    up = [-span + (index + 0.5) * step for index in range(count)]
    down = up[::-1]
    return [(v, v > up_flip) for v in up] + [(v, v > down_flip) for v in down]


def test_no_memory_gives_equal_flips():
    rising, falling = history_flips(ramp(-0.5e-3, -0.5e-3))
    assert rising == pytest.approx(falling)
    assert rising == pytest.approx(-0.5e-3, abs=0.06e-3)


def test_memory_either_side_of_the_quarter_lsb_row():
    rising, falling = history_flips(ramp(0.47e-3, 0.0))
    assert 0.25 < (rising - falling) / LSB < 0.32
    rising, falling = history_flips(ramp(0.33e-3, 0.0))
    assert 0.15 < (rising - falling) / LSB < 0.25


def test_both_signs_of_memory():
    rising, falling = history_flips(ramp(1.0e-3, -1.0e-3))
    assert rising - falling == pytest.approx(2.0e-3, abs=0.1e-3)
    rising, falling = history_flips(ramp(-1.0e-3, 1.0e-3))
    assert rising - falling == pytest.approx(-2.0e-3, abs=0.1e-3)


def test_a_ramp_that_only_rises_fails():
    samples = ramp(0.0, 0.0)
    with pytest.raises(MeasureError, match="rise to one peak"):
        history_flips(samples[:len(samples) // 2])


def test_a_ramp_with_a_second_peak_fails():
    samples = ramp(0.0, 0.0)
    with pytest.raises(MeasureError, match="rise to one peak"):
        history_flips(samples + samples)


def test_every_decision_high_fails():
    with pytest.raises(MeasureError, match="every decision is high"):
        history_flips(ramp(-1.0, -1.0))


def test_too_few_decisions_fail():
    with pytest.raises(MeasureError, match="fewer than four"):
        history_flips([(0.0, False), (1.0, True)])


def test_scattered_decisions_split_evenly():
    up = [(index * 0.1e-3, high) for index, high in enumerate([False, False, False, True, False, True, True, True])]
    down = [(v, True) for v in (0.65e-3, 0.55e-3)] + [(v, False) for v in (0.05e-3, -0.05e-3)]
    rising, _ = history_flips(up + down)
    assert rising == pytest.approx(0.35e-3)


def test_decisions_scattered_over_many_steps_fail():
    up = [(index * 0.1e-3, bool(index % 2)) for index in range(20)]
    down = [(v, True) for v in (2.05e-3, 1.95e-3)] + [(v, False) for v in (0.05e-3, -0.05e-3)]
    with pytest.raises(MeasureError, match="not settled"):
        history_flips(up + down)


def test_falling_decisions_on_a_rising_input_fail():
    samples = [(v, not high) for v, high in ramp(0.0, 0.0)]
    with pytest.raises(MeasureError, match="not settled"):
        history_flips(samples)
