"""The SAR function benches' measurements and post scripts on short synthetic waveforms."""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from asaprim.dnl import BITS, HALVES
from asaprim.measure import MeasureError
from tsense.benches import SAR_CODES, SAR_VECTORS, WAKE_CASES, WAKE_VECTORS, sar_input
from tsense.sar_measure import (DECISIONS, edges, ideal_code, implied_halves, pulse_width, read_table, sar_errors,
                                wake_failures, conversions)

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
EDGE = 50e-12
GRID = 50e-12
FIRST, LOW, HIGH = 1e-9, 15e-9, 30e-9
PULSE_START = 0.5e-9
BIT_TIME = 2e-9
RDY_WIDTH = 0.5e-9
DONE_DELAY = 1e-9


# SYNTHETIC WAVEFORMS
class Waves(dict):
    """Signals as level changes [(time, level)], each a 50 ps ramp from the level before."""

    def set(self, name, moment, value):
        self.setdefault(name, []).append((moment, value))

    def drop(self, name, moment):
        """Remove the change of name nearest to moment."""
        changes = self[name]
        changes.remove(min(changes, key=lambda change: abs(change[0] - moment)))

    def table(self, stop, names=None):
        names = list(names or self)
        grid = {round(index * GRID, 15) for index in range(int(stop / GRID) + 1)}
        for name in names:
            for moment, _ in self[name]:
                grid.update((moment, moment + EDGE))
        time = sorted(moment for moment in grid if moment <= stop)
        table = {"time": time}
        for name in names:
            changes = sorted(self[name])
            values, level, position = [], changes[0][1], 0
            start = None
            for moment in time:
                while position < len(changes) and changes[position][0] <= moment:
                    start = (changes[position][0], level, changes[position][1])
                    level = changes[position][1]
                    position += 1
                if start and moment < start[0] + EDGE:
                    values.append(start[1] + (start[2] - start[1]) * (moment - start[0]) / EDGE)
                else:
                    values.append(level)
            table[name] = values
        return table


def decision_time(start, index):
    return start + LOW + 1e-9 + index * BIT_TIME


def conversion_waves(codes, pulse=8e-9):
    """Clean back-to-back conversions of codes; returns the waves and the stop time."""
    waves = Waves()
    for name in SAR_VECTORS:
        waves.set(name, 0, 0.0)
    waves.set("clk", 0, VDD)
    period = LOW + HIGH
    for number, code in enumerate(codes):
        start = FIRST + number * period
        waves.set("clk", start, 0.0)
        waves.set("clk", start + LOW, VDD)
        waves.set("short", start + PULSE_START, VDD)
        waves.set("short", start + PULSE_START + pulse, 0.0)
        waves.set("done", start, 0.0)
        for bit in BITS:
            for side in "pn":
                waves.set(f"{side}{bit}h", start + PULSE_START, VDD)
                waves.set(f"{side}{bit}l", start + PULSE_START, 0.0)
        for index in range(DECISIONS):
            moment = decision_time(start, index)
            positive = bool(code >> (DECISIONS - 1 - index) & 1)
            waves.set("outp", moment + 0.5e-9, VDD if positive else 0.0)
            waves.set("rdy", moment + 1e-9, VDD)
            waves.set("rdy", moment + 1e-9 + RDY_WIDTH, 0.0)
            waves.set(f"d{DECISIONS - 1 - index}", start + PULSE_START, 0.0)
            waves.set(f"d{DECISIONS - 1 - index}", moment + 1.2e-9, VDD if positive else 0.0)
            if index < len(BITS):
                bit = BITS[index]
                if positive:
                    waves.set(f"p{bit}h", moment + 1.2e-9, 0.0)
                    waves.set(f"n{bit}l", moment + 1.2e-9, VDD)
                else:
                    waves.set(f"p{bit}l", moment + 1.2e-9, VDD)
                    waves.set(f"n{bit}h", moment + 1.2e-9, 0.0)
        waves.set("done", decision_time(start, DECISIONS - 1) + 1e-9 + DONE_DELAY, VDD)
    return waves, FIRST + len(codes) * period


def inputs(codes):
    return [sar_input(code) for code in codes]


def errors_of(waves, stop, codes):
    return sar_errors(waves.table(stop), inputs(codes), VDD)[0]


def write_table(path, table, names):
    lines = [" ".join(["time"] + [f"v({name})" for name in names])]
    for row in zip(table["time"], *(table[name] for name in names)):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=environment, capture_output=True,
                          text=True)


def printed(stdout, name):
    return [float(line.split("=")[1]) for line in stdout.splitlines() if line.startswith(f"{name} =")]


def limits(row):
    specs = tomllib.loads((ROOT / "signoff" / "tsense.toml").read_text())["spec"]
    spec = next(spec for spec in specs if spec["name"] == row)
    return spec.get("min"), spec.get("max")


# TABLES
def test_a_table_reads_back_by_name(tmp_path):
    waves, stop = conversion_waves([0x155])
    table = waves.table(stop)
    write_table(tmp_path / "sar.txt", table, SAR_VECTORS)
    read = read_table(tmp_path / "sar.txt", SAR_VECTORS)
    assert read["time"] == pytest.approx(table["time"])
    assert read["p7h"] == pytest.approx(table["p7h"])


@pytest.mark.parametrize("damage, match", [
    (lambda lines: [], "empty table"),
    (lambda lines: [lines[0].replace(" v(done)", "")] + lines[1:], "missing v\\(done\\)"),
    (lambda lines: [lines[0].replace("v(outp) v(done)", "v(done) v(outp)")] + lines[1:], "header"),
    (lambda lines: lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:], "columns"),
    (lambda lines: lines[:5] + [lines[5].replace("e", "x", 1)] + lines[6:], "not a number"),
    (lambda lines: lines[:5] + [lines[5].replace(lines[5].split()[1], "nan", 1)] + lines[6:], "not finite"),
    (lambda lines: lines[:5] + [lines[7], lines[6], lines[5]] + lines[8:], "backwards"),
    (lambda lines: lines[:2], "fewer than two"),
])
def test_a_garbled_table_fails(tmp_path, damage, match):
    waves, stop = conversion_waves([0x155])
    path = tmp_path / "sar.txt"
    write_table(path, waves.table(stop), SAR_VECTORS)
    path.write_text("\n".join(damage(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=match):
        read_table(path, SAR_VECTORS)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        read_table(tmp_path / "sar.txt", SAR_VECTORS)


# EDGES
def test_ringing_about_the_middle_is_one_edge():
    time = [index * 1e-10 for index in range(8)]
    values = [0.0, 0.8, 1.0, 0.8, 1.0, 1.6, 1.7, 0.2]
    assert edges(time, values, VDD) == pytest.approx([3.5e-10])
    assert edges(time, values, VDD, rising=False) == pytest.approx([6e-10 + 0.8 / 1.5 * 1e-10])


def test_a_waveform_that_starts_between_the_thresholds_has_no_first_edge():
    time = [0, 1e-10, 2e-10, 3e-10]
    assert edges(time, [0.9, 1.6, 0.1, 1.7], VDD) == pytest.approx([2.5e-10])


# CODES AND HALVES
@pytest.mark.parametrize("code", range(512))
def test_each_centre_gives_its_code(code):
    assert ideal_code(sar_input(code)) == code


def test_the_over_range_inputs_clip():
    assert ideal_code(sar_input(0)) == 0 and ideal_code(sar_input(0x1FF)) == 0x1FF
    assert ideal_code(-1000) == 0 and ideal_code(1000) == 0x1FF


def test_decisions_imply_the_halves():
    halves = implied_halves([True, False])
    assert (halves["P7H"], halves["P7L"], halves["N7H"], halves["N7L"]) == (False, False, True, True)
    assert (halves["P6H"], halves["P6L"], halves["N6H"], halves["N6L"]) == (True, True, False, False)
    assert (halves["P5H"], halves["P5L"], halves["N5H"], halves["N5L"]) == (True, False, True, False)
    assert sorted(halves) == sorted(HALVES)


# CONVERSIONS
def test_clean_conversions_of_every_bench_code_have_no_error():
    waves, stop = conversion_waves(SAR_CODES)
    errors, pulses = sar_errors(waves.table(stop), inputs(SAR_CODES), VDD)
    assert errors == []
    assert pulses == pytest.approx([8e-9] * len(SAR_CODES))


def test_a_register_bit_wrong_is_an_error():
    waves, stop = conversion_waves([0x155, 0x0AA])
    start = FIRST + LOW + HIGH
    waves.drop("d3", decision_time(start, 5) + 1.2e-9)
    errors = errors_of(waves, stop, [0x155, 0x0AA])
    assert len(errors) == 1 and "D3" in errors[0]


def test_a_wrong_decision_is_an_error():
    waves, stop = conversion_waves([0x155])
    assert len(errors_of(waves, stop, [0x154])) == 1


def test_a_half_left_unswitched_is_an_error():
    waves, stop = conversion_waves([0x0AA])
    waves.drop("n7h", decision_time(FIRST, 0) + 1.2e-9)
    errors = errors_of(waves, stop, [0x0AA])
    assert len(errors) == 1 and "N7H" in errors[0]


def test_a_half_that_misses_its_preset_is_an_error():
    waves, stop = conversion_waves([0x1FF, 0])
    waves.drop("p2h", FIRST + LOW + HIGH + PULSE_START)
    errors = errors_of(waves, stop, [0x1FF, 0])
    assert len(errors) == 1 and "P2H" in errors[0]


def test_a_missing_rdy_edge_is_an_error():
    waves, stop = conversion_waves([0x155])
    moment = decision_time(FIRST, 8) + 1e-9
    waves.drop("rdy", moment)
    waves.drop("rdy", moment + RDY_WIDTH)
    errors = errors_of(waves, stop, [0x155])
    assert any("RDY rises 8 times" in error for error in errors)


def test_a_tenth_rdy_edge_is_an_error():
    waves, stop = conversion_waves([0x155])
    moment = decision_time(FIRST, 9) + 1e-9
    waves.set("rdy", moment, VDD)
    waves.set("rdy", moment + RDY_WIDTH, 0.0)
    assert any("RDY rises 10 times" in error for error in errors_of(waves, stop, [0x155]))


def test_rdy_while_the_slices_are_held_in_reset_is_not_counted():
    waves, stop = conversion_waves([0x155])
    waves.set("rdy", FIRST + 2e-9, VDD)
    waves.set("rdy", FIRST + 3e-9, 0.0)
    assert errors_of(waves, stop, [0x155]) == []


def test_a_missing_or_repeated_done_is_an_error():
    waves, stop = conversion_waves([0x155, 0x0AA])
    moment = decision_time(FIRST + LOW + HIGH, 8) + 1e-9 + DONE_DELAY
    waves.drop("done", moment)
    assert len(errors_of(waves, stop, [0x155, 0x0AA])) == 1
    waves.set("done", moment, VDD)
    waves.set("done", moment + 1e-9, 0.0)
    waves.set("done", moment + 2e-9, VDD)
    assert len(errors_of(waves, stop, [0x155, 0x0AA])) == 1


def test_a_done_just_before_the_ninth_rdy_is_an_error():
    waves, stop = conversion_waves([0x155])
    ready = decision_time(FIRST, 8) + 1e-9
    waves.drop("done", ready + DONE_DELAY)
    waves.set("done", ready - 0.1e-9, VDD)
    errors = errors_of(waves, stop, [0x155])
    assert len(errors) == 1 and "DONE" in errors[0]


def test_a_table_short_of_conversions_fails():
    waves, stop = conversion_waves([0x155])
    with pytest.raises(MeasureError, match="1 conversions in the table, 2 expected"):
        sar_errors(waves.table(stop), inputs([0x155, 0x0AA]), VDD)


def test_a_table_that_ends_while_clk_is_low_fails():
    waves, _ = conversion_waves([0x155, 0x0AA])
    table = waves.table(FIRST + LOW + HIGH + 5e-9)
    with pytest.raises(MeasureError, match="CLK rises 0 times"):
        conversions(table["time"], table["clk"], VDD)


# RESET PULSE
@pytest.mark.parametrize("width", [4.9e-9, 20.1e-9, 5e-9, 20e-9])
def test_pulse_widths_at_and_just_past_the_limits(width):
    waves, stop = conversion_waves([0x155], pulse=width)
    table = waves.table(stop)
    found = conversions(table["time"], table["clk"], VDD)[0]
    assert pulse_width(table["time"], table["short"], found, VDD) == pytest.approx(width, abs=1e-12)


def test_a_missing_pulse_fails():
    waves, stop = conversion_waves([0x155])
    waves.drop("short", FIRST + PULSE_START)
    waves.drop("short", FIRST + PULSE_START + 8e-9)
    with pytest.raises(MeasureError, match="SHORT does not rise"):
        errors_of(waves, stop, [0x155])


def conversion_folder(folder, pulses):
    waves, stop = conversion_waves(SAR_CODES)
    period = LOW + HIGH
    for number, width in pulses.items():
        moment = FIRST + number * period + PULSE_START
        waves.drop("short", moment + 8e-9)
        waves.set("short", moment + width, 0.0)
    write_table(folder / "sar.txt", waves.table(stop), SAR_VECTORS)


@pytest.mark.parametrize("order", [(4.9e-9, 20.1e-9), (20.1e-9, 4.9e-9)])
def test_the_post_prints_every_pulse_so_either_limit_fails_in_either_order(tmp_path, order):
    conversion_folder(tmp_path, {3: order[0], 9: order[1]})
    result = run_post("sar_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "code_errors") == [0]
    pulses = printed(result.stdout, "reset_pulse_ns")
    assert len(pulses) == len(SAR_CODES)
    assert (pulses[3], pulses[9]) == pytest.approx((order[0] * 1e9, order[1] * 1e9))
    low, high = limits("reset_pulse_ns")
    assert min(pulses) < low and max(pulses) > high
    assert all(low <= value <= high for index, value in enumerate(pulses) if index not in (3, 9))


def test_the_post_counts_errors(tmp_path):
    waves, stop = conversion_waves(SAR_CODES)
    waves.drop("d0", decision_time(FIRST + 2 * (LOW + HIGH), 8) + 1.2e-9)
    write_table(tmp_path / "sar.txt", waves.table(stop), SAR_VECTORS)
    result = run_post("sar_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "code_errors") == [1]
    assert printed(result.stdout, "code_errors")[0] > limits("sar_codes")[1]


def test_the_post_fails_on_a_missing_or_garbled_table(tmp_path):
    result = run_post("sar_post.py", tmp_path)
    assert result.returncode != 0 and result.stderr.startswith("sar:")
    waves, stop = conversion_waves(SAR_CODES)
    write_table(tmp_path / "sar.txt", waves.table(stop), [name for name in SAR_VECTORS if name != "n0l"])
    result = run_post("sar_post.py", tmp_path)
    assert result.returncode != 0 and "v(n0l)" in result.stderr
    assert "code_errors" not in result.stdout


# WAKE-UP
def wake_waves(done_at=None, readies=DECISIONS, start_high=False):
    """One wake-up: sleep with CLK high, CLK low from 2 ns, nine RDY pulses after CLK rises, DONE at done_at."""
    waves = Waves()
    fall, rise = 2e-9, 2e-9 + LOW
    waves.set("clk", 0, VDD)
    waves.set("clk", fall, 0.0)
    waves.set("clk", rise, VDD)
    waves.set("rdy", 0, 0.0)
    for index in range(readies):
        moment = rise + 1e-9 + index * BIT_TIME
        waves.set("rdy", moment, VDD)
        waves.set("rdy", moment + RDY_WIDTH, 0.0)
    waves.set("done", 0, VDD if start_high else 0.0)
    if start_high:
        waves.set("done", fall + 0.5e-9, 0.0)
    if done_at is not None:
        waves.set("done", done_at, VDD)
    return waves, rise + HIGH


def ninth_ready():
    return 2e-9 + LOW + 1e-9 + (DECISIONS - 1) * BIT_TIME


def test_a_clean_wake_up_passes():
    waves, stop = wake_waves(ninth_ready() + DONE_DELAY)
    assert wake_failures(waves.table(stop), VDD) == (False, False)


def test_a_done_pulse_just_before_the_ninth_rdy_is_a_glitch():
    waves, stop = wake_waves(ninth_ready() + DONE_DELAY)
    waves.set("done", ninth_ready() - 0.3e-9, VDD)
    waves.set("done", ninth_ready() - 0.1e-9, 0.0)
    assert wake_failures(waves.table(stop), VDD) == (True, False)


def test_a_done_that_rises_just_before_the_ninth_rdy_is_early_and_never_rises_after():
    waves, stop = wake_waves(ninth_ready() - 0.1e-9)
    assert wake_failures(waves.table(stop), VDD) == (True, True)


def test_a_short_glitch_during_the_wake_up_counts():
    waves, stop = wake_waves(ninth_ready() + DONE_DELAY)
    waves.set("done", 4e-9, VDD)
    waves.set("done", 4.2e-9, 0.0)
    assert wake_failures(waves.table(stop), VDD) == (True, False)


def test_done_high_in_sleep_counts():
    waves, stop = wake_waves(ninth_ready() + DONE_DELAY, start_high=True)
    assert wake_failures(waves.table(stop), VDD) == (True, False)


def test_a_missed_done_counts():
    waves, stop = wake_waves()
    assert wake_failures(waves.table(stop), VDD) == (False, True)


def test_a_missing_rdy_edge_leaves_done_missed():
    waves, stop = wake_waves(ninth_ready() + DONE_DELAY, readies=DECISIONS - 1)
    assert wake_failures(waves.table(stop), VDD)[1]


def wake_folder(folder, broken=()):
    for case in WAKE_CASES:
        if case["name"] in broken:
            waves, stop = broken[case["name"]]
        else:
            waves, stop = wake_waves(ninth_ready() + DONE_DELAY)
        write_table(folder / f"wake_{case['name']}.txt", waves.table(stop), WAKE_VECTORS)


def test_the_wake_up_post_counts_each_kind_of_failure(tmp_path):
    names = [case["name"] for case in WAKE_CASES]
    early, stop = wake_waves(ninth_ready() + DONE_DELAY)
    early.set("done", 4e-9, VDD)
    early.set("done", 4.2e-9, 0.0)
    wake_folder(tmp_path, {names[0]: (early, stop), names[-1]: wake_waves()})
    result = run_post("sar_wakeup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "done_glitches") == [2]


def test_the_wake_up_post_passes_clean_cases(tmp_path):
    wake_folder(tmp_path)
    result = run_post("sar_wakeup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout, "done_glitches") == [0]
    assert limits("done_at_wakeup") == (None, 0)


def test_the_wake_up_post_fails_on_a_missing_table(tmp_path):
    wake_folder(tmp_path)
    (tmp_path / f"wake_{WAKE_CASES[5]['name']}.txt").unlink()
    result = run_post("sar_wakeup_post.py", tmp_path)
    assert result.returncode != 0 and WAKE_CASES[5]["name"] in result.stderr
    assert "done_glitches" not in result.stdout
