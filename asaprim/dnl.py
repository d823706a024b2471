"""Static linearity of the SAR from the DAC's bit weights, read from one top-plate step per half."""

import bisect
import math

from .measure import MeasureError, read_wrdata

BITS = range(7, -1, -1)                            # in the order the SAR switches them
HALVES = [f"{side}{bit}{level}" for side in "PN" for bit in BITS for level in "HL"]
DECISIONS = 9
CODES = 2 ** DECISIONS
MAIN_UNITS = {7: 32, 6: 16, 5: 8, 4: 4, 3: 2}      # units on the main array
SUB_UNITS = {2: 8, 1: 4, 0: 2}                     # sub units behind the bridge capacitor
ATTENUATION = 8                                    # sub units to one main unit


# CHARGE READER
def _at(time, values, moment):
    """values at moment, interpolated; at a sample time, the first sample taken there."""
    index = bisect.bisect_left(time, moment)
    if time[index] == moment:
        return values[index]
    fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def _check_schedule(schedule):
    names = [name for name, _, _ in schedule]
    for name in names:
        if name not in HALVES:
            raise MeasureError(f"the schedule steps {name!r}, which is not a half of the DAC")
        if names.count(name) > 1:
            raise MeasureError(f"the schedule steps {name} {names.count(name)} times")
    missing = [half for half in HALVES if half not in names]
    if missing:
        raise MeasureError(f"the schedule has no step for {', '.join(missing)}")

    for index, (name, step, settled) in enumerate(schedule):
        if not all(isinstance(moment, (int, float)) and math.isfinite(moment) for moment in (step, settled)):
            raise MeasureError(f"the {name} step has no finite times but {step!r} and {settled!r}")
        if settled <= step:
            raise MeasureError(f"the {name} step is read settled at {settled * 1e9:g} ns, not after its step "
                               f"at {step * 1e9:g} ns")
        if index + 1 < len(schedule) and schedule[index + 1][1] < settled:
            following, start, _ = schedule[index + 1]
            raise MeasureError(f"the {name} step is read settled at {settled * 1e9:g} ns, after the {following} "
                               f"step at {start * 1e9:g} ns")


def read_steps(path, schedule):
    """Change of TP and of TN across each half's step, {half: (tp, tn)} in volts, from the wrdata columns
    time, v(TP), v(TN) and a schedule of (half, step time, settled time) in seconds."""
    _check_schedule(schedule)
    time, (top_p, top_n) = read_wrdata(path, 2)
    changes = {}
    for name, step, settled in schedule:
        for moment in (step, settled):
            if not time[0] <= moment <= time[-1]:
                raise MeasureError(f"{path}: the {name} step is read at {moment * 1e9:g} ns, outside the "
                                   f"waveform from {time[0] * 1e9:g} ns to {time[-1] * 1e9:g} ns")
        changes[name] = tuple(_at(time, wave, settled) - _at(time, wave, step) for wave in (top_p, top_n))
        if not all(math.isfinite(change) for change in changes[name]):
            raise MeasureError(f"{path}: the {name} step moves the top plates by {changes[name]}, not finite")
    return changes


# BIT WEIGHTS
def checked_weights(weights):
    """weights {bit: (high, low)} as floats, each a finite positive voltage, for every bit and no other."""
    extra = [bit for bit in weights if bit not in BITS]
    if extra:
        raise MeasureError(f"weights for {extra[0]!r}, which is not a bit of the DAC")
    checked = {}
    for bit in BITS:
        if bit not in weights:
            raise MeasureError(f"no weights for bit {bit}")
        pair = weights[bit]
        if not isinstance(pair, (tuple, list)) or len(pair) != 2:
            raise MeasureError(f"bit {bit}: {pair!r} is not a pair of high and low weights")
        for kind, value in zip(("high", "low"), pair):
            number = isinstance(value, (int, float)) and not isinstance(value, bool)
            if not number or not math.isfinite(value) or value <= 0:
                raise MeasureError(f"bit {bit}: the {kind} weight {value!r} is not a finite positive voltage")
        checked[bit] = (float(pair[0]), float(pair[1]))
    return checked


def bit_weights(changes):
    """Differential weight of each bit's high decision (PkH down, NkL up) and low one (PkL up, NkH down),
    {bit: (high, low)} in volts, from the top-plate changes of read_steps."""
    def differential(half):
        if half not in changes:
            raise MeasureError(f"no step read for {half}")
        top_p, top_n = changes[half]
        return top_p - top_n

    weights = {}
    for bit in BITS:
        high = -(differential(f"P{bit}H") + differential(f"N{bit}L"))
        low = differential(f"P{bit}L") + differential(f"N{bit}H")
        weights[bit] = (high, low)
    return checked_weights(weights)


# BEHAVIOURAL LOOP
def convert(vin, weights):
    """The code of one differential input in volts, by the nine decisions."""
    weights = checked_weights(weights)
    code, level = 0, 0.0
    for index in range(DECISIONS):
        decision = vin - level > 0
        code = 2 * code + decision
        if index < DECISIONS - 1:
            high, low = weights[BITS[index]]
            level += high if decision else -low
    return code


def code_intervals(weights):
    """The inputs (low, high] in volts that give each code, a list over codes 0 to 511; empty where
    low >= high. Each decision bounds the input by the sum of the moves before it."""
    weights = checked_weights(weights)
    intervals = []
    for code in range(CODES):
        low, high, level = -math.inf, math.inf, 0.0
        for index in range(DECISIONS):
            decision = (code >> (DECISIONS - 1 - index)) & 1
            if decision:
                low = max(low, level)
            else:
                high = min(high, level)
            if index < DECISIONS - 1:
                high_weight, low_weight = weights[BITS[index]]
                level += high_weight if decision else -low_weight
        intervals.append((low, high))
    return intervals


def transitions(weights):
    """Transition levels {k: T(k)} in volts for k = 1 to 511; a missing code takes the next transition."""
    intervals = code_intervals(weights)
    levels = {}
    following = intervals[CODES - 1][0]
    for code in range(CODES - 1, 0, -1):
        low, high = intervals[code]
        if low < high:
            following = low
        levels[code] = following
    return dict(sorted(levels.items()))


def linearity(weights):
    """End-point LSB in volts, and width, DNL (codes 1 to 510) and INL (transitions 1 to 511) in LSB."""
    levels = transitions(weights)
    first, last = levels[1], levels[CODES - 1]
    lsb = (last - first) / (CODES - 2)
    widths = {code: (levels[code + 1] - levels[code]) / lsb for code in range(1, CODES - 1)}
    return {"lsb": lsb,
            "width": widths,
            "dnl": {code: width - 1 for code, width in widths.items()},
            "inl": {code: (level - first) / lsb - (code - 1) for code, level in levels.items()}}


# FIGURES
def attenuation_error(weights):
    """Sub-array weight per sub unit over main-array weight per unit, times 8, less 1, as a fraction."""
    weights = checked_weights(weights)
    mean = {bit: (high + low) / 2 for bit, (high, low) in weights.items()}
    main = sum(mean[bit] for bit in MAIN_UNITS) / sum(MAIN_UNITS.values())
    sub = sum(mean[bit] for bit in SUB_UNITS) / sum(SUB_UNITS.values())
    return sub / main * ATTENUATION - 1


def figures(weights):
    result = linearity(weights)
    return {"dnl_max_lsb": max(result["dnl"].values()),
            "dnl_min_lsb": min(result["dnl"].values()),
            "inl_max_lsb": max(result["inl"].values()),
            "inl_min_lsb": min(result["inl"].values()),
            "full_scale_mv": CODES / 2 * result["lsb"] * 1e3,
            "attenuation_error_pct": attenuation_error(weights) * 100}
