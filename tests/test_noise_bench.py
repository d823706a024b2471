import importlib.util
import math
import re
from pathlib import Path

import pytest

from asaprim.measure import MeasureError
from asaprim.noise import Transistor

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise_bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.8
STEP = 10e-12
NFET = "sky130_fd_pr__nfet_01v8"
DEVICES = [Transistor("X0", "dp", "INP", "tail", "VSS", NFET, "w=4 l=0.15"),
           Transistor("X1", "dn", "INN", "tail", "VSS", NFET, "w=4 l=0.15"),
           Transistor("X2", "an", "ap", "dp", "VSS", NFET, "w=1 l=0.15"),
           Transistor("X3", "ap", "an", "dn", "VSS", NFET, "w=1 l=0.15")]
DEVICE_LOG = (ROOT / "tests" / "cases" / "noise_devices.txt").read_text()   # device deck of DEVICES, tt, 27 C


# FIRST CYCLE
TIME = [index * STEP for index in range(round((bench.FIRST + bench.PERIOD) / STEP) + 1)]
CLOCK = [VDD if bench.FIRST <= moment < bench.FIRST + bench.HIGH else 0.0 for moment in TIME]
RISE = bench.clock_rise(TIME, CLOCK, VDD)
RISE_INDEX = TIME.index(RISE)
LAST_INDEX = max(index for index, moment in enumerate(TIME) if moment < bench.FIRST + bench.HIGH)
MIDDLE_INDEX = (RISE_INDEX + LAST_INDEX) // 2


def first_cycle(positive_drop, negative_drop, start=MIDDLE_INDEX, end=None):
    """DP and DN at VDD, each down by its own drop from sample start up to sample end."""
    end = len(TIME) if end is None else end

    def node(drop):
        return [VDD - drop if start <= index < end else VDD for index in range(len(TIME))]

    return {"dp": node(positive_drop), "dn": node(negative_drop), "tail": [0.3] * len(TIME)}


def test_clock_rise_is_the_first_sample_over_half_vdd():
    assert RISE == TIME[CLOCK.index(VDD)] and TIME[RISE_INDEX - 1] < bench.FIRST <= RISE
    clock = [VDD / 2] * len(TIME)
    with pytest.raises(MeasureError, match="CLK never rises"):
        bench.clock_rise(TIME, clock, VDD)
    clock[300] = VDD / 2 + 1e-3
    assert bench.clock_rise(TIME, clock, VDD) == TIME[300]


DROP = bench.INTEGRATION_DROP
THRESHOLD = 0.5


def fall_cases(level):
    """(DP drop, DN drop, whether their mean falls past level): both sides just past and short of it, and one
    side alone either way."""
    return [(level + 1e-3, level + 1e-3, True), (level - 1e-3, level - 1e-3, False),
            (2 * level + 2e-3, 0.0, True), (0.0, 2 * level + 2e-3, True),
            (2 * level - 2e-3, 0.0, False), (0.0, 2 * level - 2e-3, False)]


@pytest.mark.parametrize("positive, negative, falls", fall_cases(DROP))
def test_integration_bias_on_the_mean_of_dp_and_dn(positive, negative, falls):
    voltage = first_cycle(positive, negative)
    if falls:
        bias = bench.integration_bias(TIME, RISE, voltage, VDD)
        assert (bias["dp"], bias["dn"], bias["tail"], bias["VSS"]) == (VDD - positive, VDD - negative, 0.3, 0.0)
    else:
        with pytest.raises(MeasureError, match="DP and DN never fall in the first cycle"):
            bench.integration_bias(TIME, RISE, voltage, VDD)


@pytest.mark.parametrize("start, falls", [(LAST_INDEX, True), (LAST_INDEX + 1, False)])
def test_integration_bias_only_before_clk_falls(start, falls):
    voltage = first_cycle(DROP + 1e-3, DROP + 1e-3, start)
    if falls:
        assert bench.integration_bias(TIME, RISE, voltage, VDD)["dp"] == VDD - (DROP + 1e-3)
    else:
        with pytest.raises(MeasureError, match="DP and DN never fall in the first cycle"):
            bench.integration_bias(TIME, RISE, voltage, VDD)


def test_a_fall_only_before_clk_rises_does_not_count():
    voltage = first_cycle(DROP + 1e-3, DROP + 1e-3, 0, RISE_INDEX + 1)
    with pytest.raises(MeasureError, match="DP and DN never fall in the first cycle"):
        bench.integration_bias(TIME, RISE, voltage, VDD)
    assert bench.first_fall(TIME, RISE, first_cycle(DROP + 1e-3, DROP + 1e-3, 0), VDD - DROP) == RISE_INDEX + 1


def test_a_comparator_without_dp_or_dn_fails():
    voltage = first_cycle(DROP + 1e-3, DROP + 1e-3)
    del voltage["dn"]
    with pytest.raises(MeasureError, match="no net dp or dn"):
        bench.integration_bias(TIME, RISE, voltage, VDD)


@pytest.mark.parametrize("positive, negative, falls", fall_cases(THRESHOLD))
def test_fall_time_of_one_threshold(positive, negative, falls):
    voltage = first_cycle(positive, negative)
    if falls:
        assert bench.fall_time(TIME, RISE, voltage, VDD, THRESHOLD) == TIME[MIDDLE_INDEX] - RISE
    else:
        with pytest.raises(MeasureError, match="DP and DN never fall one threshold in the first cycle"):
            bench.fall_time(TIME, RISE, voltage, VDD, THRESHOLD)


@pytest.mark.parametrize("start, falls", [(LAST_INDEX, True), (LAST_INDEX + 1, False)])
def test_fall_time_only_before_clk_falls(start, falls):
    voltage = first_cycle(THRESHOLD + 1e-3, THRESHOLD + 1e-3, start)
    if falls:
        assert bench.fall_time(TIME, RISE, voltage, VDD, THRESHOLD) == TIME[LAST_INDEX] - RISE
    else:
        with pytest.raises(MeasureError, match="DP and DN never fall one threshold in the first cycle"):
            bench.fall_time(TIME, RISE, voltage, VDD, THRESHOLD)


# DEVICE LOG
NAMES = ([f"psd{index}" for index in range(len(DEVICES))]
         + [f"@m.xn{index}.m{NFET}[{figure}]" for index in range(len(DEVICES)) for figure in ("gm", "vth")])


def test_device_figures_from_the_log():
    psd, gm, vth = bench.device_figures(DEVICE_LOG, DEVICES)
    assert psd == [5.181787e-25, 1.391840e-24, 6.134711e-30, 6.190923e-30]
    assert gm == [2.668602e-05, 7.294294e-05, 2.578492e-13, 5.848325e-12]
    assert vth == [7.654782e-01, 7.656757e-01, 9.457360e-01, 9.425580e-01]


def test_the_deck_prints_every_figure_that_is_read():
    deck = bench.device_deck("header.spice", DEVICES, {net: 0.9 for net in ("dp", "dn", "tail", "ap", "an", "INP",
                                                                           "INN", "VSS")})
    printed = " ".join(line for line in deck.splitlines() if line.startswith("print "))
    assert sorted(printed.replace("print ", "").split()) == sorted(NAMES)


@pytest.mark.parametrize("name", NAMES)
def test_a_missing_figure_fails(name):
    text = "\n".join(line for line in DEVICE_LOG.splitlines() if not line.startswith(f"{name} ="))
    assert len(text.splitlines()) == len(DEVICE_LOG.splitlines()) - 1
    with pytest.raises(MeasureError, match=re.escape(f"printed no {name}")):
        bench.device_figures(text, DEVICES)


@pytest.mark.parametrize("garbled, message", [
    ("psd1 = 1.391840e-2.4", "not a number"), ("psd1 = nan", "psd1 = nan"), ("psd1 = inf", "psd1 = inf"),
    ("psd1 = -1.391840e-24", "negative noise density"), ("psd1 = 1.391840e-24 A^2/Hz", "printed no psd1"),
    ("psd1 =", "printed no psd1")])
def test_a_garbled_figure_fails(garbled, message):
    text = DEVICE_LOG.replace("psd1 = 1.391840e-24", garbled)
    assert text != DEVICE_LOG
    with pytest.raises(MeasureError, match=re.escape(message)):
        bench.device_figures(text, DEVICES)


# HAND ESTIMATE
PSD = [5e-25, 1.4e-24, 6e-30, 7e-30]
GM = [2.7e-5, 7.3e-5, 2.6e-13, 5.8e-12]
T_FALL = 200e-12


def test_hand_variance_of_the_input_pair():
    expected = (PSD[0] / GM[0] ** 2 + PSD[1] / GM[1] ** 2) / 2 / T_FALL
    assert bench.hand_variance(DEVICES, PSD, GM, T_FALL) == pytest.approx(expected, rel=1e-12)
    swapped = [PSD[1], PSD[0]] + PSD[2:], [GM[1], GM[0]] + GM[2:]
    assert bench.hand_variance(DEVICES, *swapped, T_FALL) == pytest.approx(expected, rel=1e-12)
    assert bench.hand_variance(DEVICES, PSD[:2] + [1e-20, 1e-20], GM, T_FALL) == pytest.approx(expected, rel=1e-12)


def test_hand_variance_sums_the_pieces_of_a_side():
    split = DEVICES + [Transistor("X4", "dp__2", "INP__1", "tail", "VSS", NFET, "w=4 l=0.15")]
    expected = ((PSD[0] + 3e-25) / (GM[0] + 2e-5) ** 2 + PSD[1] / GM[1] ** 2) / 2 / T_FALL
    assert bench.hand_variance(split, PSD + [3e-25], GM + [2e-5], T_FALL) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("side", ["INP", "INN"])
def test_hand_variance_without_one_side_fails(side):
    kept = [index for index, t in enumerate(DEVICES) if t.gate != side]
    with pytest.raises(MeasureError, match=f"gate on {side}"):
        bench.hand_variance([DEVICES[i] for i in kept], [PSD[i] for i in kept], [GM[i] for i in kept], T_FALL)


@pytest.mark.parametrize("index, side", [(0, "INP"), (1, "INN")])
def test_hand_variance_without_transconductance_fails(index, side):
    gm = list(GM)
    gm[index] = 0.0
    with pytest.raises(MeasureError, match=f"{side} devices have no transconductance"):
        bench.hand_variance(DEVICES, PSD, gm, T_FALL)


def test_hand_variance_without_noise_fails():
    with pytest.raises(MeasureError, match="no noise density"):
        bench.hand_variance(DEVICES, [0.0, 0.0] + PSD[2:], GM, T_FALL)


@pytest.mark.parametrize("vth", [[0.7, 0.7, 0.95, 0.93], [0.7, 0.7, 0.93, 0.95]])
def test_latch_threshold_is_the_mean_of_the_latch_devices(vth):
    assert bench.latch_threshold(DEVICES, vth) == pytest.approx(0.94, rel=1e-12)


@pytest.mark.parametrize("vth, passes", [([0.7, 0.7, 2e-3, -1e-3], True), ([0.7, 0.7, 1e-3, -1e-3], False),
                                         ([0.7, 0.7, -1e-3, 2e-3], True), ([0.7, 0.7, -1e-3, 1e-3], False)])
def test_latch_threshold_must_be_positive(vth, passes):
    if passes:
        assert bench.latch_threshold(DEVICES, vth) == pytest.approx(5e-4)
    else:
        with pytest.raises(MeasureError, match="not positive"):
            bench.latch_threshold(DEVICES, vth)


def test_no_latch_device_fails():
    with pytest.raises(MeasureError, match="no latch device"):
        bench.latch_threshold(DEVICES[:2], [0.7, 0.7])


# NOISE SOURCES
def test_a_source_across_every_channel_inside_the_cell():
    text = bench.with_noise_sources(".subckt comparator a b\n* body\n.ends comparator\n", DEVICES, PSD).splitlines()
    assert text[2:6] == [f"Itn{index} {t.drain} {t.source} dc 0 trrandom(2 4e-11 0 "
                         f"{math.sqrt(PSD[index] / 8e-11):.4g} 0)" for index, t in enumerate(DEVICES)]
    assert text[-1] == ".ends comparator"


def test_noise_sources_without_the_end_of_the_cell_fail():
    with pytest.raises(MeasureError, match="no .ends comparator line"):
        bench.with_noise_sources(".subckt comparator a b\n.ends\n", DEVICES, PSD)


def test_noise_sources_with_a_negative_density_fail():
    with pytest.raises(MeasureError, match="cannot be drawn"):
        bench.with_noise_sources(".subckt comparator a b\n.ends comparator\n", DEVICES, [-1e-30] + PSD[1:])


# LEVELS AND COUNTS
MU0, SPACING = 2e-4, 1e-4
LEVELS = bench.noise_levels(MU0, SPACING)


def test_levels_about_the_search_threshold():
    assert len(LEVELS) == bench.LEVELS
    assert LEVELS[bench.LEVELS // 2] == MU0
    assert [later - earlier for earlier, later in zip(LEVELS, LEVELS[1:])] == pytest.approx([SPACING] * 8)


def held(corners, moment):
    for (start, low), (end, high) in zip(corners, corners[1:]):
        if start <= moment <= end:
            return low + (high - low) * (moment - start) / (end - start)
    return None


def test_every_level_is_held_at_its_clock_rises():
    corners, stop = bench.input_corners(LEVELS)
    counts = [0] * bench.LEVELS
    cycle = 0
    while bench.FIRST + cycle * bench.PERIOD + bench.HIGH < stop:
        index = cycle // bench.REPEATS
        assert held(corners, bench.FIRST + cycle * bench.PERIOD) == pytest.approx(LEVELS[index], abs=1e-12)
        counts[index] += 1
        cycle += 1
    assert counts == [bench.REPEATS] * (bench.LEVELS - 1) + [bench.REPEATS - 1]


def every_level():
    """REPEATS decisions at every level, index + 1 of them high."""
    return [(level, count <= index) for index, level in enumerate(LEVELS) for count in range(bench.REPEATS)]


def test_level_counts():
    points = bench.level_counts(every_level(), LEVELS, SPACING)
    assert points == [(level, index + 1, bench.REPEATS) for index, level in enumerate(LEVELS)]


@pytest.mark.parametrize("index", [0, 4, 8])
@pytest.mark.parametrize("offset, counted", [(0.009, True), (-0.009, True), (0.011, False), (-0.011, False)])
def test_a_decision_off_its_level(index, offset, counted):
    found = every_level()
    found[index * bench.REPEATS] = (LEVELS[index] + offset * SPACING, True)
    if counted:
        assert bench.level_counts(found, LEVELS, SPACING)[index][2] == bench.REPEATS
    else:
        with pytest.raises(MeasureError, match="between the levels"):
            bench.level_counts(found, LEVELS, SPACING)


@pytest.mark.parametrize("value", [LEVELS[0] - SPACING, LEVELS[-1] + SPACING, LEVELS[0] - 0.6 * SPACING,
                                   LEVELS[-1] + 0.6 * SPACING])
def test_a_decision_outside_the_levels_fails(value):
    with pytest.raises(MeasureError, match="outside the levels"):
        bench.level_counts(every_level() + [(value, True)], LEVELS, SPACING)


@pytest.mark.parametrize("index", [0, 4, 8])
@pytest.mark.parametrize("repeats, passes", [(bench.REPEATS - 1, True), (bench.REPEATS - 2, False)])
def test_a_level_short_of_decisions(index, repeats, passes):
    found = [decision for decision in every_level() if decision[0] != LEVELS[index]]
    found += [(LEVELS[index], count % 2 == 0) for count in range(repeats)]
    if passes:
        assert bench.level_counts(found, LEVELS, SPACING)[index][2] == repeats
    else:
        with pytest.raises(MeasureError, match=f"fewer than {bench.REPEATS - 1} decisions"):
            bench.level_counts(found, LEVELS, SPACING)


# AGREEMENT WITH THE HAND ESTIMATE
@pytest.mark.parametrize("ratio, passes", [(0.669, False), (0.671, True), (1.0, True), (1.499, True),
                                           (1.501, False), (0.5, False), (2.0, False), (math.nan, False)])
def test_noise_over_hand(ratio, passes):
    if passes:
        bench.check_noise_over_hand(ratio)
    else:
        with pytest.raises(MeasureError, match="times the hand estimate"):
            bench.check_noise_over_hand(ratio)
