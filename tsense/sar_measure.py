"""Figures of the SAR function benches from the tables that their decks write with wrdata."""

import bisect
import math
from dataclasses import dataclass
from pathlib import Path

from asaprim.dnl import BITS as DAC_BITS
from asaprim.measure import MeasureError, row_numbers

DECISIONS = 9
LOW, HIGH = 0.3, 0.7           # hysteresis thresholds, fractions of the supply
READ_AFTER = 1e-9              # s from DONE rising to reading the code register and the halves


# TABLES
def read_table(path, names):
    """Columns of a wrdata table written with wr_vecnames and wr_singlescale: {"time": [...], name: [...]}.

    The header must name time and then v(name) for each of names, in that order.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty table")
    header = lines[0].split()
    expected = ["time"] + [f"v({name})" for name in names]
    if [word.lower() for word in header] != expected:
        missing = [word for word in expected if word not in header]
        raise MeasureError(f"{path}: the header is {' '.join(header)!r}, not {' '.join(expected)!r}"
                           + (f"; missing {', '.join(missing)}" if missing else ""))

    columns = [[] for _ in expected]
    for number, line in enumerate(lines[1:], 2):
        values = row_numbers(path, number, line, len(expected))
        if columns[0] and values[0] < columns[0][-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards from {columns[0][-1]:g} s to {values[0]:g} s")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return dict(zip(["time"] + list(names), columns))


# EDGES AND LEVELS
def _mid_crossing(time, values, first, last, level):
    """The last crossing of level between samples first and last, which lie on either side of it."""
    index = next(index for index in range(last, first, -1) if (values[index - 1] < level) != (values[index] < level))
    before, after = values[index - 1], values[index]
    return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])


def edges(time, values, supply, rising=True):
    """Times at which values pass supply/2 on the way from one hysteresis threshold to the other.

    A rising edge needs a sample at or under LOW * supply and a later one at or over HIGH * supply, so
    ringing about the middle counts once; a waveform that starts between the thresholds has no edge until it
    has first reached one of them.
    """
    if len(time) != len(values):
        raise MeasureError(f"the time and the waveform differ in length: {len(time)} and {len(values)} points")
    if not supply > 0:
        raise MeasureError(f"the supply {supply} V is not positive")
    found = []
    state, last_low, last_high = None, None, None
    for index, value in enumerate(values):
        if value >= HIGH * supply:
            if state is False and rising:
                found.append(_mid_crossing(time, values, last_low, index, supply / 2))
            state, last_high = True, index
        elif value <= LOW * supply:
            if state is True and not rising:
                found.append(_mid_crossing(time, values, last_high, index, supply / 2))
            state, last_low = False, index
    return found


def value_at(time, values, moment):
    """values at moment, interpolated between the samples either side."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment * 1e9:.3f} ns lies outside the table, {time[0] * 1e9:.3f} ns to "
                           f"{time[-1] * 1e9:.3f} ns")
    index = bisect.bisect_left(time, moment)
    if time[index] == moment or index == 0:
        return values[index]
    fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def level(value, supply):
    """True at or over HIGH * supply, False at or under LOW * supply, None between."""
    if value >= HIGH * supply:
        return True
    if value <= LOW * supply:
        return False
    return None


# CONVERSIONS
@dataclass(frozen=True)
class Conversion:
    start: float                # CLK falling
    rise: float                 # CLK rising
    end: float                  # the next CLK falling, or the end of the table


def conversions(time, clock, vdd):
    """The conversions of a table, each from a CLK falling edge with one CLK rising edge before the next."""
    falls = edges(time, clock, vdd, rising=False)
    rises = edges(time, clock, vdd)
    if not falls:
        raise MeasureError("CLK never falls, so no conversion starts")
    found = []
    for index, start in enumerate(falls):
        end = falls[index + 1] if index + 1 < len(falls) else time[-1]
        inside = [moment for moment in rises if start < moment < end]
        if len(inside) != 1:
            raise MeasureError(f"CLK rises {len(inside)} times in the conversion from {start * 1e9:.2f} ns, "
                               "once expected")
        found.append(Conversion(start, inside[0], end))
    return found


def pulse_width(time, short, conversion, vdd):
    """Width of SHORT's pulse from the conversion's CLK falling edge, in s."""
    rises = [moment for moment in edges(time, short, vdd) if conversion.start <= moment < conversion.end]
    if not rises:
        raise MeasureError(f"SHORT does not rise after CLK falls at {conversion.start * 1e9:.2f} ns")
    falls = [moment for moment in edges(time, short, vdd, rising=False) if rises[0] < moment <= conversion.end]
    if not falls:
        raise MeasureError(f"SHORT rises at {rises[0] * 1e9:.2f} ns and does not fall in its conversion")
    return falls[0] - rises[0]


def ideal_code(input_lsb):
    """The code of an input in LSB from mid-scale, clipped to the nine bits."""
    return min(max(math.floor(input_lsb) + 256, 0), 2 ** DECISIONS - 1)


def implied_halves(decisions):
    """The level of each half, high as True, that a list of decisions leaves; an undecided bit keeps its preset."""
    halves = {}
    for index, bit in enumerate(DAC_BITS):
        positive = decisions[index] if index < len(decisions) else None
        halves[f"P{bit}H"] = positive is not True
        halves[f"P{bit}L"] = positive is False
        halves[f"N{bit}H"] = positive is not False
        halves[f"N{bit}L"] = positive is True
    return halves


def conversion_errors(table, conversion, code, vdd, vddg):
    """Messages, one for each error of a conversion against its expected code (see sar_errors)."""
    time = table["time"]
    where = f"conversion from {conversion.start * 1e9:.2f} ns, code {code}"
    errors = []

    # decisions at RDY rising
    readies = [moment for moment in edges(time, table["rdy"], vddg) if conversion.rise < moment < conversion.end]
    if len(readies) != DECISIONS:
        errors.append(f"{where}: RDY rises {len(readies)} times, {DECISIONS} expected")
    decisions = [level(value_at(time, table["outp"], moment), vddg) for moment in readies[:DECISIONS]]
    for index, decision in enumerate(decisions):
        expected = bool(code >> (DECISIONS - 1 - index) & 1)
        if decision is None:
            errors.append(f"{where}: OUTP is between the thresholds at decision {index}")
        elif decision != expected:
            errors.append(f"{where}: decision {index} is {int(decision)}, the code gives {int(expected)}")

    # DONE once, after the ninth decision
    dones = [moment for moment in edges(time, table["done"], vdd) if conversion.start <= moment < conversion.end]
    last = readies[DECISIONS - 1] if len(readies) >= DECISIONS else conversion.end
    if len(dones) != 1 or dones[0] <= last:
        errors.append(f"{where}: DONE rises at {', '.join(f'{moment * 1e9:.2f}' for moment in dones) or 'no'} ns, "
                      "once after the ninth decision expected")
    after = [moment for moment in dones if moment > last]
    read = min(after[0] + READ_AFTER, conversion.end) if after else conversion.end

    # code register and halves where read
    for index, decision in enumerate(decisions):
        name = f"d{DECISIONS - 1 - index}"
        stored = level(value_at(time, table[name], read), vddg)
        if decision is not None and stored is not decision:
            errors.append(f"{where}: {name.upper()} reads {stored} at {read * 1e9:.2f} ns, decision {index} was "
                          f"{decision}")
    for half, high in implied_halves(decisions).items():
        state = level(value_at(time, table[half.lower()], read), vddg)
        if state is not high:
            errors.append(f"{where}: {half} reads {state} at {read * 1e9:.2f} ns, the decisions leave it "
                          f"{'high' if high else 'low'}")
    return errors


def sar_errors(table, inputs, vdd, vddg=None):
    """Errors and reset pulses of the back-to-back conversions: (messages, pulse widths in s).

    inputs holds the input of each conversion in LSB from mid-scale. An error is a code-register bit that
    differs from its decision, a decision that differs from the code of the input, a half whose state after
    the last decision differs from what the decisions imply, a conversion with other than nine RDY edges
    while CLK is high, and a conversion without exactly one DONE edge, after its ninth decision. RDY while
    CLK is low is not counted: the reset holds the slices then, and the wake-up can raise CMPCLK while VDDG
    rises.
    """
    vddg = vdd if vddg is None else vddg
    found = conversions(table["time"], table["clk"], vdd)
    if len(found) != len(inputs):
        raise MeasureError(f"{len(found)} conversions in the table, {len(inputs)} expected")
    messages, pulses = [], []
    for conversion, value in zip(found, inputs):
        messages += conversion_errors(table, conversion, ideal_code(value), vdd, vddg)
        pulses.append(pulse_width(table["time"], table["short"], conversion, vdd))
    return messages, pulses


# WAKE-UP
def wake_failures(table, vdd):
    """(glitch, missed) of one wake-up: DONE at or over vdd/2 before the ninth RDY edge after CLK rising, and
    no DONE rising edge after it."""
    time = table["time"]
    found = conversions(time, table["clk"], vdd)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} conversions in a wake-up table, one expected")
    readies = [moment for moment in edges(time, table["rdy"], vdd) if moment > found[0].rise]
    if len(readies) < DECISIONS:
        last = time[-1]
    else:
        last = readies[DECISIONS - 1]
    done = table["done"]
    glitch = any(value >= vdd / 2 for moment, value in zip(time, done) if moment < last)
    missed = len(readies) < DECISIONS or not any(moment > last for moment in edges(time, done, vdd))
    return glitch, missed
