"""The DNL loop on bit weights, the top-plate step reader, the DNL deck and its post script."""

import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from asaprim import ngspice
from asaprim.analysis import lsb
from asaprim.dnl import (BITS, HALVES, MAIN_UNITS, SUB_UNITS, bit_weights, code_intervals, convert, figures,
                         linearity, read_steps)
from asaprim.measure import MeasureError
from tsense.dnl_bench import DNL_STEPS, EDGE, dnl_deck
from tsense.render import render

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
LSB = lsb(VDD)
LIMIT = 0.5                       # LSB, the dnl_max and dnl_min rows
UNIT = 4 * LSB                    # differential weight of one main-array unit
FIGURES = ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb", "full_scale_mv", "attenuation_error_pct")


def ideal(**bits):
    """Weights in volts of an ideal DAC, with bits given as (high, low) in LSB where named as b7=(...)."""
    weights = {bit: (2 ** bit * LSB, 2 ** bit * LSB) for bit in BITS}
    for name, (high, low) in bits.items():
        weights[int(name[1:])] = (high * LSB, low * LSB)
    return weights


def carry_error(dnl):
    """Bit-7 error in LSB that sets the DNL of codes 255 and 256 to dnl against the end-point LSB."""
    return dnl / (1 - (1 + dnl) / 255)


# IDEAL WEIGHTS
def test_ideal_weights_give_every_width_one_lsb():
    result = linearity(ideal())
    assert result["lsb"] == pytest.approx(LSB, rel=1e-12)
    assert all(width == pytest.approx(1, abs=1e-9) for width in result["width"].values())
    assert all(abs(value) < 1e-9 for value in list(result["dnl"].values()) + list(result["inl"].values()))
    found = figures(ideal())
    assert found["full_scale_mv"] == pytest.approx(420, rel=1e-9)
    assert found["attenuation_error_pct"] == pytest.approx(0, abs=1e-9)


# MAJOR CARRY AGAINST THE LIMITS
@pytest.mark.parametrize("target, margin, fails", [(LIMIT, 2e-3, True), (LIMIT, -2e-3, False),
                                                   (-LIMIT, -2e-3, True), (-LIMIT, 2e-3, False)],
                         ids=["past_max", "inside_max", "past_min", "inside_min"])
def test_a_bit_7_error_at_the_major_carry_against_half_an_lsb(target, margin, fails):
    error = carry_error(target + margin)
    found = figures(ideal(b7=(128 + error, 128 + error)))
    worst = found["dnl_max_lsb"] if target > 0 else found["dnl_min_lsb"]
    assert worst == pytest.approx(target + margin, abs=1e-9)
    assert (abs(worst) > LIMIT) == fails


@pytest.mark.parametrize("high, low", [(0.3, 0.1), (0.1, 0.3), (-0.3, -0.1), (-0.1, -0.3)])
def test_the_larger_of_two_errors_is_found_at_either_code(high, low):
    result = linearity(ideal(b7=(128 + high, 128 + low)))
    step = (2 * 128 + high + low + 254) / 510
    assert result["dnl"][256] == pytest.approx((1 + high) / step - 1, abs=1e-9)
    assert result["dnl"][255] == pytest.approx((1 + low) / step - 1, abs=1e-9)
    found = figures(ideal(b7=(128 + high, 128 + low)))
    if high > 0:
        assert found["dnl_max_lsb"] == pytest.approx((1 + max(high, low)) / step - 1, abs=1e-9)
    else:
        assert found["dnl_min_lsb"] == pytest.approx((1 + min(high, low)) / step - 1, abs=1e-9)


# MSB DRAWN SHORT OR LONG
def test_a_short_msb_misses_codes_and_passes_dnl_max():
    result = linearity(ideal(b7=(30 * 4, 30 * 4)))
    missing = [code for code, value in result["dnl"].items() if value < -1 + 1e-9]
    assert missing == list(range(248, 264))
    found = figures(ideal(b7=(30 * 4, 30 * 4)))
    assert found["dnl_min_lsb"] == pytest.approx(-1, abs=1e-9)
    assert found["dnl_max_lsb"] == pytest.approx(510 / 494 - 1, abs=1e-9)
    assert 0.03 < found["dnl_max_lsb"] < LIMIT


@pytest.mark.xfail(strict=True, reason="34 units widen codes 255 and 256 by 8 LSB each, so dnl_max is +7.73 LSB "
                                       "against the end-point LSB and not near +1 as the case was written")
def test_a_long_msb_gives_dnl_max_near_one():
    assert figures(ideal(b7=(34 * 4, 34 * 4)))["dnl_max_lsb"] == pytest.approx(1, abs=0.1)


def test_a_long_msb_widens_the_carry_codes_by_its_error():
    found = figures(ideal(b7=(34 * 4, 34 * 4)))
    assert found["dnl_max_lsb"] == pytest.approx(9 * 510 / 526 - 1, abs=1e-9)
    assert found["dnl_min_lsb"] == pytest.approx(510 / 526 - 1, abs=1e-9)


# INTERVALS AGAINST CONVERSION
def test_intervals_agree_with_converting_a_dense_sweep():
    weights = ideal(b7=(130, 125), b6=(63, 66), b5=(32.5, 31), b4=(16, 16.4), b3=(7.6, 8.3), b2=(4.2, 3.9),
                    b1=(2, 2.3), b0=(0.8, 1.1))
    intervals = code_intervals(weights)
    step = 0.013 * LSB
    seen = set()
    for index in range(-21000, 21000):
        vin = index * step
        code = convert(vin, weights)
        low, high = intervals[code]
        assert low < vin <= high, (vin / LSB, code)
        seen.add(code)
    wide = {code for code, (low, high) in enumerate(intervals) if min(high, 270 * LSB) - max(low, -270 * LSB) > step}
    assert wide <= seen
    assert any(low >= high for low, high in intervals)


# WEIGHT REFUSALS
def test_a_missing_bit_fails():
    weights = ideal()
    del weights[3]
    with pytest.raises(MeasureError, match="no weights for bit 3"):
        figures(weights)


@pytest.mark.parametrize("value", [math.nan, 0.0, -1e-3, "0.1"], ids=["nan", "zero", "negative", "string"])
def test_a_garbled_weight_fails(value):
    weights = ideal()
    weights[5] = (value, weights[5][1])
    with pytest.raises(MeasureError, match="bit 5: the high weight .* is not a finite positive voltage"):
        figures(weights)


def test_a_half_without_a_step_fails():
    changes = {half: (0.0, 0.0) for half in HALVES if half != "N2L"}
    with pytest.raises(MeasureError, match="no step read for N2L"):
        bit_weights(changes)


# SYNTHETIC WAVEFORMS
# half capacitance of each bit in main-array units, the sub-array's behind the 1/8 attenuation
NOMINAL = {**{bit: units / 2 for bit, units in MAIN_UNITS.items()},
           **{bit: units / 2 / 8 for bit, units in SUB_UNITS.items()}}


def capacitances():
    """Half capacitances in main-array units, each a little off its nominal so that no two halves agree."""
    return {half: NOMINAL[int(half[1])] * (1 + 0.004 * index) for index, half in enumerate(HALVES)}


def totals(halves, parasitic=(210.0, 213.0)):
    """Top-plate capacitance of TP and of TN in units: its halves and a parasitic."""
    return {side: sum(value for half, value in halves.items() if half[0] == side) + extra
            for side, extra in zip("PN", parasitic)}


def ideal_changes(halves, parasitic=(210.0, 213.0)):
    """Top-plate changes of each half's step, VDD C_half / C_T up for an L half and down for an H one."""
    total = totals(halves, parasitic)
    changes = {}
    for half, value in halves.items():
        move = VDD * value / total[half[0]] * (-1 if half.endswith("H") else 1)
        changes[half] = (move, 0.0) if half[0] == "P" else (0.0, move)
    return changes


def write_wave(path, changes, stop=DNL_STEPS[-1][2] + 0.1e-9, sample=0.02e-9):
    """A wrdata file of TP and TN from VDD/2, each half's change on a linear edge at its step in DNL_STEPS."""
    lines = []
    for index in range(round(stop / sample) + 1):
        moment = index * sample
        top_p = top_n = VDD / 2
        for half, start, _ in DNL_STEPS:
            fraction = min(max((moment - start) / EDGE, 0.0), 1.0)
            top_p += fraction * changes[half][0]
            top_n += fraction * changes[half][1]
        lines.append(f"{moment:.9e} {top_p:.12e} {moment:.9e} {top_n:.12e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_reader_gives_back_each_change_on_both_plates(tmp_path):
    changes = {half: (1e-3 * (index + 1), -2e-5 * index) for index, half in enumerate(HALVES)}
    read = read_steps(write_wave(tmp_path / "dnl.txt", changes), DNL_STEPS)
    assert set(read) == set(HALVES)
    for half in HALVES:
        assert read[half] == pytest.approx(changes[half], rel=1e-9, abs=1e-12)


def test_weights_agree_with_a_hand_sum_of_capacitances(tmp_path):
    halves = capacitances()
    total = totals(halves)
    weights = bit_weights(read_steps(write_wave(tmp_path / "dnl.txt", ideal_changes(halves)), DNL_STEPS))
    for bit in BITS:
        high = VDD * (halves[f"P{bit}H"] / total["P"] + halves[f"N{bit}L"] / total["N"])
        low = VDD * (halves[f"P{bit}L"] / total["P"] + halves[f"N{bit}H"] / total["N"])
        swapped = VDD * (halves[f"P{bit}L"] / total["P"] + halves[f"N{bit}L"] / total["N"])
        assert weights[bit] == pytest.approx((high, low), rel=1e-9)
        assert abs(swapped / high - 1) > 1e-3


def drop_last_half(path, schedule):
    return path, schedule[:-1]


def twice(path, schedule):
    return path, schedule[:-1] + [("P7H",) + schedule[-1][1:]]


def overlap(path, schedule):
    name, start, settled = schedule[0]
    return path, [(name, start, schedule[1][1] + 1e-10)] + schedule[1:]


def past_the_end(path, schedule):
    # the file ends between the last step and its settled time
    last = schedule[-1][2] - 0.05e-9
    lines = [line for line in path.read_text().splitlines() if float(line.split()[0]) < last]
    path.write_text("\n".join(lines) + "\n")
    return path, schedule


def garbled(path, schedule):
    lines = path.read_text().splitlines()
    lines[400] = lines[400].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    return path, schedule


def not_finite(path, schedule):
    lines = path.read_text().splitlines()
    words = lines[400].split()
    lines[400] = " ".join(words[:3] + ["nan"])
    path.write_text("\n".join(lines) + "\n")
    return path, schedule


def missing_file(path, schedule):
    path.unlink()
    return path, schedule


@pytest.mark.parametrize("fault, message", [
    (missing_file, "no such waveform file"),
    (garbled, "not a number"),
    (past_the_end, f"the N0L step is read at {DNL_STEPS[-1][2] * 1e9:g} ns, outside the waveform"),
    (not_finite, "not finite"),
    (overlap, f"the P7H step is read settled at {(DNL_STEPS[1][1] + 1e-10) * 1e9:g} ns, after the P7L step"),
    (drop_last_half, "no step for N0L"),
    (twice, "steps P7H 2 times"),
], ids=["missing_file", "garbled", "past_the_end", "not_finite", "overlap", "missing_half", "duplicated_half"])
def test_the_reader_refuses(fault, message, tmp_path):
    path = write_wave(tmp_path / "dnl.txt", ideal_changes(capacitances()))
    path, schedule = fault(path, list(DNL_STEPS))
    with pytest.raises(MeasureError, match=message):
        read_steps(path, schedule)


# POST SCRIPT
def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "dnl_post.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, ngspice.values(result.stdout), result.stdout + result.stderr


def nominal_capacitances():
    """Half capacitances in units at nominal, with the parasitic that sets the full scale to 420 mV."""
    halves = {half: NOMINAL[int(half[1])] for half in HALVES}
    parasitic = VDD / UNIT - sum(value for half, value in halves.items() if half[0] == "P")
    return halves, (parasitic, parasitic)


def test_the_post_script_prints_the_six_figures_and_writes_both_tables(tmp_path):
    write_wave(tmp_path / "dnl.txt", ideal_changes(*nominal_capacitances()))
    status, found, output = post(tmp_path)
    assert status == 0, output
    assert set(FIGURES) <= set(found)
    assert abs(found["dnl_max_lsb"]) < 1e-3 and abs(found["dnl_min_lsb"]) < 1e-3
    assert found["full_scale_mv"] == pytest.approx(420, abs=0.01)
    assert found["attenuation_error_pct"] == pytest.approx(0, abs=1e-3)
    with open(tmp_path / "dnl_codes.csv", newline="") as handle:
        codes = list(csv.DictReader(handle))
    with open(tmp_path / "dnl_weights.csv", newline="") as handle:
        weights = list(csv.DictReader(handle))
    assert [int(row["code"]) for row in codes] == list(range(1, 511))
    assert [int(row["bit"]) for row in weights] == list(BITS)
    assert float(weights[0]["high_mv"]) == pytest.approx(128 * LSB * 1e3, rel=1e-6)


def test_the_post_script_fails_on_a_garbled_file_and_prints_no_figure(tmp_path):
    garbled(write_wave(tmp_path / "dnl.txt", ideal_changes(capacitances())), DNL_STEPS)
    status, found, output = post(tmp_path)
    assert status != 0
    assert not set(FIGURES) & set(found)
    assert "dnl: " in output and "not a number" in output
    assert not (tmp_path / "dnl_codes.csv").exists()


# DECK ON A CAPACITOR DAC
def stand_in():
    """A dac of ideal capacitors: bits 7 to 3 on the top plate, bits 2 to 0 behind a 2-unit bridge capacitor
    on a 16-unit sub node, and a parasitic to VSS that sets the full scale to 420 mV."""
    sub_node, bridge = 16, 2
    top = (sub_node / (UNIT / VDD) + bridge ** 2) / sub_node
    parasitic = top - sum(MAIN_UNITS.values()) - bridge
    lines = [f".subckt dac {' '.join(HALVES)} TP TN VSS"]
    for half in HALVES:
        bit = int(half[1])
        if bit in MAIN_UNITS:
            lines.append(f"C{half} {half} T{half[0]} {MAIN_UNITS[bit] / 2 * 10}f")
        else:
            lines.append(f"C{half} {half} S{half[0]} {SUB_UNITS[bit] / 2 * 10}f")
    for side in "PN":
        lines += [f"Cb{side} S{side} T{side} {bridge * 10}f", f"Cp{side} T{side} VSS {parasitic * 10}f"]
    return "\n".join(lines + [".ends dac"])


def test_the_deck_on_a_capacitor_dac_reads_an_ideal_converter(tmp_path):
    template, values = dnl_deck()
    title, body = render(template, **values).split("\n", 1)
    ngspice.run(f"{title}\n.param vdd={VDD}\n{stand_in()}\n{body}", tmp_path, name="run")
    status, found, output = post(tmp_path)
    assert status == 0, output
    assert abs(found["dnl_max_lsb"]) < 0.01 and abs(found["dnl_min_lsb"]) < 0.01
    assert found["full_scale_mv"] == pytest.approx(420, rel=1e-3)
    assert found["attenuation_error_pct"] == pytest.approx(0, abs=0.05)
