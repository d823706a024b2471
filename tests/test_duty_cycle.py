import csv
import math

import pytest

from asaprim.measure import MeasureError, crossings
from tsense import duty_cycle
from tsense.duty_cycle import (alternating, corner_conditions, decision_errors, decision_times,
                               driver_energy, integration_gain, output_times, reset_ends, reset_times, residues,
                               staircase, supply_energy, threshold, window)

VDD = 1.8
STEP = 1e-12


def grid(stop, step=STEP):
    return [index * step for index in range(int(round(stop / step)) + 1)]


def clock_wave(time, high, period, edge=50e-12, start=0.5e-9):
    """A trapezoid clock whose VDD/2 points are high apart, first rising at start."""
    values = []
    for moment in time:
        phase = (moment - start) % period if moment >= start - edge / 2 else -1
        if phase < 0 or phase > period - edge / 2:
            value = 0.0 if phase < 0 else VDD * (phase - (period - edge / 2)) / edge
        elif phase < edge / 2:
            value = VDD * (0.5 + phase / edge)
        elif phase < high - edge / 2:
            value = VDD
        elif phase < high + edge / 2:
            value = VDD * (0.5 - (phase - high) / edge)
        else:
            value = 0.0
        values.append(min(max(value, 0.0), VDD))
    return values


def step_wave(time, moments, low=0.0, high=VDD, edge=20e-12):
    """Low, then a ramp of edge up to high starting at each moment in turn, then back low at the next."""
    values = []
    for moment in time:
        level = low
        for index, start in enumerate(moments):
            if moment >= start:
                fraction = min((moment - start) / edge, 1.0)
                level = low + (high - low) * fraction if index % 2 == 0 else high - (high - low) * fraction
        values.append(level)
    return values


# CROSSINGS
def test_crossings_in_each_direction():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert crossings(time, values, 0.5) == pytest.approx([0.5, 2.5])
    assert crossings(time, values, 0.5, rising=False) == pytest.approx([1.5])


def test_crossings_refuse_unequal_lengths():
    with pytest.raises(MeasureError, match="differ in length"):
        crossings([0.0, 1.0], [0.0], 0.5)


# SUPPLY ENERGY
def test_energy_of_charging_a_capacitor_is_c_vdd_squared():
    capacitance, rise = 100e-15, 100e-12
    time = grid(300e-12)
    current = [-capacitance * VDD / rise if 100e-12 <= t < 200e-12 else 0.0 for t in time]
    energy = supply_energy(time, current, VDD, 50e-12, 250e-12)
    assert energy == pytest.approx(capacitance * VDD ** 2, rel=0.02)


def test_energy_window_between_samples():
    time = [0.0, 1e-9, 2e-9]
    current = [-1e-3, -1e-3, -1e-3]
    assert supply_energy(time, current, VDD, 0.25e-9, 1.75e-9) == pytest.approx(1.5e-9 * 1e-3 * VDD)


def test_energy_with_a_voltage_waveform():
    time = [0.0, 1e-9]
    assert supply_energy(time, [-1e-3, -1e-3], [0.0, 2.0], 0.0, 1e-9) == pytest.approx(1e-12)


def test_energy_window_just_past_the_waveform():
    time = [0.0, 1e-9, 2e-9]
    current = [-1e-3] * 3
    assert supply_energy(time, current, VDD, 0.0, 2e-9) > 0
    with pytest.raises(MeasureError, match="outside the waveform"):
        supply_energy(time, current, VDD, 0.0, 2.001e-9)


def test_energy_refuses_an_empty_window():
    with pytest.raises(MeasureError, match="empty"):
        supply_energy([0.0, 1e-9], [-1e-3, -1e-3], VDD, 1e-9, 1e-9)


def test_energy_refuses_a_supply_that_takes_energy():
    with pytest.raises(MeasureError, match="current sign"):
        supply_energy([0.0, 1e-9], [1e-3, 1e-3], VDD, 0.0, 1e-9)
    with pytest.raises(MeasureError, match="current sign"):
        supply_energy([0.0, 1e-9], [0.0, 0.0], VDD, 0.0, 1e-9)


def test_energy_refuses_garbled_waveforms():
    with pytest.raises(MeasureError, match="differ in length"):
        supply_energy([0.0, 1e-9], [-1e-3], VDD, 0.0, 1e-9)
    with pytest.raises(MeasureError, match="not finite"):
        supply_energy([0.0, 1e-9], [-1e-3, math.nan], VDD, 0.0, 1e-9)
    with pytest.raises(MeasureError, match="voltage differ"):
        supply_energy([0.0, 1e-9], [-1e-3, -1e-3], [VDD], 0.0, 1e-9)


def clock_load_current(time, clock, capacitance):
    """Source current of an ideal clock into a capacitor, with ngspice's sign."""
    current = [0.0]
    for index in range(1, len(time)):
        current.append(-capacitance * (clock[index] - clock[index - 1]) / (time[index] - time[index - 1]))
    return current


def test_driver_energy_of_a_clock_load_is_c_vdd_squared_per_cycle():
    time = grid(6e-9)
    clock = clock_wave(time, 1e-9, 2e-9)
    current = clock_load_current(time, clock, 30e-15)
    energy = driver_energy(time, clock, current, VDD, 0.0, 4.4e-9)
    assert energy == pytest.approx(2 * 30e-15 * VDD ** 2, rel=0.02)


def test_driver_energy_counts_whole_high_phases_only():
    time = grid(6e-9)
    clock = clock_wave(time, 1e-9, 2e-9)
    current = clock_load_current(time, clock, 30e-15)
    one = driver_energy(time, clock, current, VDD, 0.0, 0.5e-9 + 1e-12)
    assert one == pytest.approx(30e-15 * VDD ** 2, rel=0.02)
    with pytest.raises(MeasureError, match="no clock rise"):
        driver_energy(time, clock, current, VDD, 0.0, 0.5e-9 - 1e-12)
    with pytest.raises(MeasureError, match="not whole"):
        driver_energy(time[:int(4.7e-9 / STEP)], clock[:int(4.7e-9 / STEP)], current[:int(4.7e-9 / STEP)], VDD,
                      4e-9, 5e-9)


# DECISIONS
def test_decisions_that_follow_the_input():
    assert decision_errors([(0.8e-3, True), (-0.8e-3, False)]) == 0


def test_decision_just_past_the_sign():
    assert decision_errors([(1e-9, False), (-1e-9, False)]) == 1
    assert decision_errors([(1e-9, True), (-1e-9, True)]) == 1


def test_decisions_refuse_a_missing_or_zero_input():
    with pytest.raises(MeasureError, match="no decisions"):
        decision_errors([])
    with pytest.raises(MeasureError, match="no sign"):
        decision_errors([(None, True)])
    with pytest.raises(MeasureError, match="no sign"):
        decision_errors([(0.0, True)])
    with pytest.raises(MeasureError, match="no sign"):
        decision_errors([(math.nan, True)])


def test_decisions_about_a_threshold_below_zero():
    centre = -1.2e-3
    samples = [(centre + 0.8e-3, True), (centre - 0.8e-3, False)]
    assert decision_errors(samples, centre) == 0
    assert decision_errors(samples) == 1


def test_decision_just_past_the_threshold():
    centre = -1.2e-3
    assert decision_errors([(centre + 1e-9, True), (centre - 1e-9, False)], centre) == 0
    assert decision_errors([(centre + 1e-9, False), (centre - 1e-9, True)], centre) == 2


def test_decisions_refuse_an_input_on_the_threshold_or_a_missing_threshold():
    with pytest.raises(MeasureError, match="no sign"):
        decision_errors([(-1.2e-3, True)], -1.2e-3)
    with pytest.raises(MeasureError, match="not a number"):
        decision_errors([(0.8e-3, True)], None)
    with pytest.raises(MeasureError, match="not a number"):
        decision_errors([(0.8e-3, True)], math.nan)


# DECISION AND OUTPUT TIMES
def test_decision_time_inside_and_just_past_the_high_phase():
    time = grid(3e-9)
    clock = clock_wave(time, 1e-9, 2e-9)
    ready = step_wave(time, [0.6e-9 - 10e-12, 1.6e-9, 2.5e-9 + 1e-9 + 30e-12])
    delays = decision_times(time, clock, ready, VDD)
    assert delays[0] == pytest.approx(0.1e-9, abs=2e-12)
    ready = step_wave(time, [1.5e-9 + 1e-12])
    assert decision_times(time, clock, ready, VDD)[0] is None


def test_decision_time_refuses_a_clock_that_never_rises():
    time = grid(1e-9)
    with pytest.raises(MeasureError, match="never rises"):
        decision_times(time, [0.0] * len(time), [0.0] * len(time), VDD)


def test_output_time_of_each_reversal_and_a_held_output():
    time = grid(4e-9)
    clock = clock_wave(time, 1e-9, 2e-9)
    output = step_wave(time, [0.8e-9 - 10e-12, 2.9e-9 - 10e-12])
    found = output_times(time, clock, output, VDD)
    assert found == pytest.approx([0.3e-9, 0.4e-9], abs=2e-12)
    held = step_wave(time, [0.8e-9 - 10e-12])
    assert output_times(time, clock, held, VDD)[1] is None


# RESET RESIDUE AND RESET TIME
def decaying_pair(time, fall, tau, start=0.9):
    """AP held at VDD, AN recovering from VDD - start with time constant tau after fall."""
    first = [VDD] * len(time)
    second = [VDD - (start if t < fall else start * math.exp(-(t - fall) / tau)) for t in time]
    return first, second


def test_residue_at_the_end_of_reset():
    time = grid(3e-9)
    clock = clock_wave(time, 1e-9, 2e-9)
    first, second = decaying_pair(time, 1.5e-9, 100e-12)
    found = residues(time, clock, [(first, second)], VDD)
    foot = 2.5e-9 - 25e-12
    assert found[1] == pytest.approx(0.9 * math.exp(-(foot - 1.5e-9) / 100e-12), rel=0.01)


def edge_feedthrough(time, clock, height):
    """AP held at VDD, AN pushed height away from it only while CLK is on its rising edge."""
    first = [VDD] * len(time)
    second = [VDD]
    for index in range(1, len(time)):
        rising = clock[index] > clock[index - 1] and 0 < clock[index] < VDD
        second.append(VDD - height if rising else VDD)
    return first, second


def test_residue_leaves_out_the_clock_edge():
    time = grid(3e-9)
    clock = clock_wave(time, 1e-9, 2e-9)
    first, second = edge_feedthrough(time, clock, 2e-3)
    assert residues(time, clock, [(first, second)], VDD) == [0.0, 0.0]
    assert reset_times(time, clock, [(first, second)], VDD, 0.76e-3)[0] == 0.0


def test_residue_just_before_and_just_after_the_foot():
    time = grid(3e-9)
    clock = clock_wave(time, 1e-9, 2e-9)
    foot = reset_ends(time, clock, VDD)[1]
    assert clock[foot] <= 0.01 * VDD < clock[foot + 1]
    first = [VDD] * len(time)
    for start, expected in ((foot, 1e-3), (foot + 1, 0.0)):
        second = [VDD - (1e-3 if start <= index < start + 10 else 0.0) for index in range(len(time))]
        assert residues(time, clock, [(first, second)], VDD)[1] == pytest.approx(expected)


def test_residue_refuses_a_rise_without_a_foot():
    time = grid(3e-9)
    clock = clock_wave(time, 1e-9, 2e-9)
    start = next(index for index, value in enumerate(clock) if value > 0.01 * VDD)
    with pytest.raises(MeasureError, match="no foot"):
        reset_ends(time[start:], clock[start:], VDD)
    with pytest.raises(MeasureError, match="never rises"):
        reset_ends(time, [0.0] * len(time), VDD)
    with pytest.raises(MeasureError, match="differ in length"):
        reset_ends(time, clock[:-1], VDD)


def test_residue_refuses_unequal_lengths():
    time = grid(3e-9)
    clock = clock_wave(time, 1e-9, 2e-9)
    with pytest.raises(MeasureError, match="differ in length"):
        residues(time, clock, [([VDD], [VDD])], VDD)


def test_reset_time_of_an_exponential():
    time = grid(3e-9)
    clock = clock_wave(time, 1e-9, 2e-9)
    fall = crossings(time, clock, VDD / 2, rising=False)[0]
    first, second = decaying_pair(time, fall, 100e-12)
    limit = 1e-3
    expected = 100e-12 * math.log(0.9 / limit)
    assert reset_times(time, clock, [(first, second)], VDD, limit)[0] == pytest.approx(expected, abs=2e-12)


def test_reset_just_past_the_limit_when_clk_rises():
    time = grid(3e-9)
    clock = clock_wave(time, 1e-9, 2e-9)
    fall = crossings(time, clock, VDD / 2, rising=False)[0]
    end = time[reset_ends(time, clock, VDD)[1]]
    first, second = decaying_pair(time, fall, 100e-12)
    residue = 0.9 * math.exp(-(end - fall) / 100e-12)
    assert reset_times(time, clock, [(first, second)], VDD, residue * 1.02)
    with pytest.raises(MeasureError, match="still more than"):
        reset_times(time, clock, [(first, second)], VDD, residue * 0.98)


def test_reset_time_refuses_a_limit_of_zero():
    time = grid(3e-9)
    clock = clock_wave(time, 1e-9, 2e-9)
    with pytest.raises(MeasureError, match="not positive"):
        reset_times(time, clock, [([VDD] * len(time), [VDD] * len(time))], VDD, 0.0)


# INTEGRATION GAIN
def integration(time, clock, inputs, gain, offset, rate=2e9):
    """DP and DN falling at a common rate from each CLK rise, split by gain x (input - offset) per 0.45 V."""
    rises = crossings(time, clock, VDD / 2)
    positive, negative = [], []
    for moment, value in zip(time, inputs):
        last = max((rise for rise in rises if rise <= moment), default=None)
        fall = 0.0 if last is None else min(rate * (moment - last), VDD)
        split = gain * (value - offset) * fall / 0.45 / 2
        positive.append(VDD - fall - split)
        negative.append(VDD - fall + split)
    return positive, negative


def test_integration_gain_drops_the_offset():
    time = grid(8e-9, 2e-12)
    clock = clock_wave(time, 1e-9, 2e-9)
    inputs = [0.8e-3 if int(t // 2e-9) % 2 == 0 else -0.8e-3 for t in time]
    for offset in (0.0, -0.4e-3):
        positive, negative = integration(time, clock, inputs, 5.0, offset)
        assert integration_gain(time, clock, inputs, positive, negative, VDD) == pytest.approx(5.0, rel=0.02)


def test_integration_gain_about_a_threshold_below_zero():
    time = grid(8e-9, 2e-12)
    clock = clock_wave(time, 1e-9, 2e-9)
    centre = -1.2e-3
    inputs = [centre + 0.8e-3 if int(t // 2e-9) % 2 == 0 else centre - 0.8e-3 for t in time]
    positive, negative = integration(time, clock, inputs, 5.0, centre)
    assert integration_gain(time, clock, inputs, positive, negative, VDD, centre) == pytest.approx(5.0, rel=0.02)
    with pytest.raises(MeasureError, match="both sides"):
        integration_gain(time, clock, inputs, positive, negative, VDD)


def test_integration_gain_refuses_one_side_of_the_threshold():
    time = grid(8e-9, 2e-12)
    clock = clock_wave(time, 1e-9, 2e-9)
    inputs = [0.8e-3] * len(time)
    positive, negative = integration(time, clock, inputs, 5.0, 0.0)
    with pytest.raises(MeasureError, match="both sides"):
        integration_gain(time, clock, inputs, positive, negative, VDD)
    with pytest.raises(MeasureError, match="both sides"):
        integration_gain(time, clock, inputs, positive, negative, VDD, centre=0.8e-3)


def test_integration_gain_refuses_nodes_that_never_fall():
    time = grid(4e-9, 2e-12)
    clock = clock_wave(time, 1e-9, 2e-9)
    inputs = [0.8e-3] * len(time)
    with pytest.raises(MeasureError, match="never fall"):
        integration_gain(time, clock, inputs, [VDD] * len(time), [VDD] * len(time), VDD)


# WINDOW
def test_window_in_both_orders():
    points = [(0.2, False), (0.3, True), (0.4, True), (0.5, True), (0.6, False)]
    assert window(points) == (0.3, 0.5)
    assert window(list(reversed(points))) == (0.3, 0.5)


def test_window_of_one_point():
    assert window([(0.6, False), (0.5, True), (0.4, False)]) == (0.5, 0.5)


def test_window_refuses_a_limit_outside_the_sweep():
    with pytest.raises(MeasureError, match="end of the sweep"):
        window([(0.3, True), (0.4, True), (0.5, False)])
    with pytest.raises(MeasureError, match="end of the sweep"):
        window([(0.3, False), (0.4, True), (0.5, True)])


def test_window_refuses_garbled_points():
    with pytest.raises(MeasureError, match="no duty-cycle points"):
        window([])
    with pytest.raises(MeasureError, match="no duty cycle is valid"):
        window([(0.3, False), (0.4, False)])
    with pytest.raises(MeasureError, match="one run"):
        window([(0.2, False), (0.3, True), (0.4, False), (0.5, True), (0.6, False)])
    with pytest.raises(MeasureError, match="two points at one"):
        window([(0.2, False), (0.3, True), (0.3, False), (0.6, False)])
    with pytest.raises(MeasureError, match="no pass or fail"):
        window([(0.2, False), (0.3, None), (0.6, False)])


# THRESHOLD
def staircase_decisions(rising, falling, span=6e-3, steps=150):
    """Decisions of an ideal comparator on the study's staircase, after the first, whose threshold is
    rising on the way up and falling on the way down."""
    levels = staircase(span, steps)[1:]
    peak = levels.index(max(levels))
    return [(value, value > (rising if index <= peak else falling)) for index, value in enumerate(levels)]


def test_threshold_is_the_middle_of_the_two_flips():
    middle, rising, falling = threshold(staircase_decisions(-1.2e-3, -1.2e-3))
    assert rising == pytest.approx(falling)
    assert middle == pytest.approx(-1.2e-3, abs=0.02e-3)


def test_threshold_with_memory_either_way():
    middle, rising, falling = threshold(staircase_decisions(-1.1e-3, -1.3e-3))
    assert (rising, falling) == pytest.approx((-1.1e-3, -1.3e-3), abs=0.02e-3)
    assert middle == pytest.approx(-1.2e-3, abs=0.02e-3)
    middle, rising, falling = threshold(staircase_decisions(-1.3e-3, -1.1e-3))
    assert (rising, falling) == pytest.approx((-1.3e-3, -1.1e-3), abs=0.02e-3)
    assert middle == pytest.approx(-1.2e-3, abs=0.02e-3)


def test_threshold_just_inside_and_just_past_the_staircase():
    """The falling half tops out one step under the peak."""
    assert threshold(staircase_decisions(2.95e-3, 2.95e-3))[0] == pytest.approx(2.94e-3)
    with pytest.raises(MeasureError, match="every decision is low"):
        threshold(staircase_decisions(2.97e-3, 2.97e-3))
    assert threshold(staircase_decisions(-2.99e-3, -2.99e-3))[0] == pytest.approx(-2.98e-3)
    with pytest.raises(MeasureError, match="every decision is high"):
        threshold(staircase_decisions(-3.01e-3, -3.01e-3))


def test_threshold_refuses_a_garbled_staircase():
    samples = staircase_decisions(-1.2e-3, -1.2e-3)
    with pytest.raises(MeasureError, match="rise to one peak"):
        threshold(samples[:len(samples) // 2])
    with pytest.raises(MeasureError, match="rise to one peak"):
        threshold([samples[0]] + samples)
    with pytest.raises(MeasureError, match="no input"):
        threshold([(None, False)] + samples)
    with pytest.raises(MeasureError, match="fewer than four"):
        threshold(samples[:3])


def stand_in(threshold_value, runs, memory=0.1e-3):
    """ngspice stand-in for flip(): a comparator on the deck's own input that flips at threshold_value and
    follows its last decision by memory."""
    period = duty_cycle.PERIOD

    def simulate(folder, text):
        positive, negative = source(text, "Vinp"), source(text, "Vinn")
        stop = float(next(line for line in text.splitlines() if line.startswith(".tran")).split()[2])
        time = grid(stop, 50e-12)
        clock = clock_wave(time, period / 2, period, edge=100e-12, start=1e-9)
        inputs, outputs, high = [], [], False
        for moment in time:
            value = value_at(positive, moment) - value_at(negative, moment)
            inputs.append(value)
            if moment >= 1e-9 and (moment - 1e-9) % period < 50e-12:
                high = value > threshold_value + (-memory if high else memory)
            outputs.append(VDD if high else 0.0)
        runs.append(folder)
        return time, dict(clock=clock, input=inputs, outp=outputs)

    return simulate


def test_threshold_from_a_simulated_staircase(monkeypatch):
    runs = []
    monkeypatch.setattr(duty_cycle, "simulate", stand_in(-1.2e-3, runs))
    middle, rising, falling = duty_cycle.flip("unused", "tt", VDD, 27, "* models", "cells.spice")
    assert rising == pytest.approx(-1.1e-3, abs=0.03e-3)
    assert falling == pytest.approx(-1.3e-3, abs=0.03e-3)
    assert middle == pytest.approx(-1.2e-3, abs=0.03e-3)
    assert [folder.name for folder in runs] == ["coarse", "fine"]


def test_threshold_outside_the_fine_staircase_about_zero(monkeypatch):
    monkeypatch.setattr(duty_cycle, "simulate", stand_in(-18.6e-3, []))
    middle, rising, falling = duty_cycle.flip("unused", "ff", VDD, -20, "* models", "cells.spice")
    assert (rising, falling) == pytest.approx((-18.5e-3, -18.7e-3), abs=0.03e-3)
    assert middle == pytest.approx(-18.6e-3, abs=0.03e-3)


def test_threshold_just_inside_and_just_past_the_coarse_staircase(monkeypatch):
    monkeypatch.setattr(duty_cycle, "simulate", stand_in(-31.2e-3, [], memory=0.0))
    assert duty_cycle.flip("unused", "tt", VDD, 27, "* models", "cells.spice")[0] == pytest.approx(-31.2e-3,
                                                                                                   abs=0.03e-3)
    monkeypatch.setattr(duty_cycle, "simulate", stand_in(-32.2e-3, [], memory=0.0))
    with pytest.raises(MeasureError, match="every decision is high"):
        duty_cycle.flip("unused", "tt", VDD, 27, "* models", "cells.spice")


# INPUT LEVELS
def test_alternating_levels_start_above_the_centre():
    assert alternating(-1.2e-3, 0.8e-3, 4) == pytest.approx([-0.4e-3, -2.0e-3, -0.4e-3, -2.0e-3])


def test_alternating_levels_refuse_no_amplitude():
    assert alternating(0.0, 1e-12, 2) == pytest.approx([1e-12, -1e-12])
    with pytest.raises(MeasureError, match="not positive"):
        alternating(0.0, 0.0, 2)
    with pytest.raises(MeasureError, match="not positive"):
        alternating(0.0, math.nan, 2)


def test_staircase_rises_and_falls_once():
    assert staircase(4e-3, 2) == pytest.approx([-2e-3, -2e-3, 0.0, 2e-3, 0.0, -2e-3])


def test_staircase_about_a_centre():
    assert staircase(4e-3, 2, -10e-3) == pytest.approx([-12e-3, -12e-3, -10e-3, -8e-3, -10e-3, -12e-3])
    with pytest.raises(MeasureError, match="not a number"):
        staircase(4e-3, 2, math.nan)
    with pytest.raises(MeasureError, match="not a number"):
        staircase(4e-3, 2, None)


def test_staircase_refuses_too_few_steps_or_no_span():
    with pytest.raises(MeasureError, match="staircase"):
        staircase(4e-3, 1)
    with pytest.raises(MeasureError, match="staircase"):
        staircase(0.0, 2)


# CORNERS AND DECK
def test_corner_conditions_from_the_limits():
    assert corner_conditions("ss") == (1.62, 120.0)
    with pytest.raises(MeasureError, match="no corner"):
        corner_conditions("xx")


def source(text, name):
    """Breakpoints of a pwl source in a deck, as (time, value) pairs."""
    line = next(line for line in text.splitlines() if line.startswith(name))
    numbers = [float(word) for word in line.split("(")[1].rstrip(")").split()]
    return list(zip(numbers[::2], numbers[1::2]))


def value_at(points, moment):
    times = [time for time, _ in points]
    values = [value for _, value in points]
    return duty_cycle._at(times + [1.0], values + [values[-1]], moment)


def test_deck_clock_high_time_at_half_vdd():
    text = duty_cycle.deck("tt", 1.8, 27, "* models", "cells.spice", 0.3, 4e-9, [1e-3, -1e-3, 1e-3, -1e-3])
    line = next(line for line in text.splitlines() if line.startswith("Vclk"))
    fields = line.split("(")[1].rstrip(")").split()
    edge, width, period = float(fields[3]), float(fields[5]), float(fields[6])
    assert width + edge == pytest.approx(0.3 * period)
    assert ".tran 1e-11 1.7e-08" in text


def test_deck_input_is_each_level_through_its_evaluation():
    levels = alternating(-1.2e-3, 0.82e-3, 4)
    text = duty_cycle.deck("tt", 1.8, 27, "* models", "cells.spice", 0.5, 4e-9, levels)
    positive, negative = source(text, "Vinp"), source(text, "Vinn")
    for cycle, level in enumerate(levels):
        for moment in (1e-9 + cycle * 4e-9 - 0.9e-9, 1e-9 + cycle * 4e-9 + 2.9e-9):
            if moment < 0:
                continue
            difference = value_at(positive, moment) - value_at(negative, moment)
            common = (value_at(positive, moment) + value_at(negative, moment)) / 2
            assert difference == pytest.approx(level, abs=1e-9)
            assert common == pytest.approx(0.9, abs=1e-9)


def test_deck_input_steps_in_the_middle_of_the_low_phase():
    text = duty_cycle.deck("tt", 1.8, 27, "* models", "cells.spice", 0.25, 4e-9, [1e-3, -1e-3])
    (_, before), (start, _), (end, after) = source(text, "Vinp")
    assert (start + end) / 2 == pytest.approx(1e-9 + 0.025e-9 + 1e-9 + 1.5e-9)
    assert after - before == pytest.approx(-1e-3)


def test_deck_refuses_no_levels():
    with pytest.raises(MeasureError, match="no input levels"):
        duty_cycle.deck("tt", 1.8, 27, "* models", "cells.spice", 0.5, 4e-9, [])


# REPORT
def study_stand_in(valid):
    """study() stand-in: a timing run and one sweep row for each entry of valid."""
    found = dict(threshold=-11.0e-3, rising=-10.96e-3, falling=-11.04e-3, decision=1.96e-9,
                 decision_positive=1.93e-9, decision_negative=1.96e-9, output=1.42e-9, output_positive=1.42e-9,
                 output_negative=1.15e-9, reset=1.0e-9, gain=3.9, limit=0.8e-3)
    rows = [dict(duty=0.4 + 0.025 * index, decisions=13, wrong=0 if good else 6, undecided=0, residue_mv=0.14,
                 residue_lsb=0.022, power_uw=237.0, energy_fj=949.0, clock_energy_fj=114.0, valid=good)
            for index, good in enumerate(valid)]
    return lambda corner, header, netlist, out: (1.8, 27.0, found, rows)


def run_main(monkeypatch, tmp_path, valid):
    monkeypatch.setattr(duty_cycle, "study", study_stand_in(valid))
    duty_cycle.main(["--corner", "tt", "--netlist", "cells.spice", "--header", "header.spice",
                     "--out", str(tmp_path)])
    with open(tmp_path / "duty_cycle_tt_timing.csv") as handle:
        return next(csv.DictReader(handle))


def test_report_of_a_window(monkeypatch, tmp_path, capsys):
    summary = run_main(monkeypatch, tmp_path, [False, True, True, False])
    assert (summary["shortest"], summary["longest"]) == ("0.425", "0.45")
    assert "swept_window = 0.425 to 0.450" in capsys.readouterr().out


def test_report_without_a_window_is_written_and_fails(monkeypatch, tmp_path, capsys):
    with pytest.raises(SystemExit) as exit_info:
        run_main(monkeypatch, tmp_path, [False, False, False])
    assert exit_info.value.code == 1
    assert "no duty cycle is valid" in capsys.readouterr().err
    with open(tmp_path / "duty_cycle_tt_timing.csv") as handle:
        summary = next(csv.DictReader(handle))
    assert (summary["shortest"], summary["longest"]) == ("none", "none")
    with open(tmp_path / "duty_cycle_tt.csv") as handle:
        assert len(list(csv.DictReader(handle))) == 3


def test_report_of_a_window_at_an_end_of_the_sweep_fails(monkeypatch, tmp_path, capsys):
    with pytest.raises(SystemExit) as exit_info:
        run_main(monkeypatch, tmp_path, [False, True, True])
    assert exit_info.value.code == 1
    assert "end of the sweep" in capsys.readouterr().err
