"""Own measurements on waveforms written by ngspice's wrdata."""

import bisect
import math
import re
from pathlib import Path


class MeasureError(ValueError):
    pass


NUMBER = re.compile(r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf(?:inity)?)", re.IGNORECASE)


def row_numbers(path, number, line, count):
    """The finite numbers of one table line of count columns; number is the line's, for the message."""
    words = line.split()
    if len(words) != count:
        raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {count}")

    # Python's float() also takes '1_0' as ten, so every word must look like a number first.
    if not all(NUMBER.fullmatch(word) for word in words):
        raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
    numbers = [float(word) for word in words]
    if not all(math.isfinite(value) for value in numbers):
        raise MeasureError(f"{path}:{number}: a value is not finite")
    return numbers


def read_wrdata(path, vectors):
    """Columns of a wrdata file as lists: time, then each vector (wrdata repeats time before every vector)."""
    path = Path(path)
    if vectors < 1:
        raise MeasureError(f"{path}: {vectors} vectors asked for, at least one is needed")
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    time, values = [], [[] for _ in range(vectors)]
    for number, line in enumerate(text.splitlines(), 1):
        if not line.split():
            continue
        numbers = row_numbers(path, number, line, 2 * vectors)
        if any(numbers[2 * index] != numbers[0] for index in range(1, vectors)):
            raise MeasureError(f"{path}:{number}: the time columns differ, so the vectors are not on one scale")
        if time and numbers[0] < time[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards from {time[-1]:g} s to {numbers[0]:g} s")
        time.append(numbers[0])
        for index in range(vectors):
            values[index].append(numbers[2 * index + 1])
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return time, values


# THRESHOLD SEARCH
FULL_SCALE = 256                  # LSB either side of zero, the range of the search in benches/threshold.j2


def read_search(path):
    """Threshold in LSB from the bracket 'low high' that a bisection over the full scale ended on.

    A bracket within one of its widths of either end of the full scale is an input that never flips.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such search file")
    words = path.read_text().split()
    if len(words) != 2:
        raise MeasureError(f"{path}: {len(words)} words, expected the bracket 'low high' in LSB")
    try:
        low, high = (float(word) for word in words)
    except ValueError:
        raise MeasureError(f"{path}: not a number in {' '.join(words)!r}") from None
    if not (math.isfinite(low) and math.isfinite(high)):
        raise MeasureError(f"{path}: a bound is not finite")
    if not -FULL_SCALE <= low < high <= FULL_SCALE:
        raise MeasureError(f"{path}: {low:g} LSB to {high:g} LSB is not a bracket inside the full scale")
    width = high - low
    if low - width <= -FULL_SCALE or high + width >= FULL_SCALE:
        raise MeasureError(f"the search ended at {low:g} LSB to {high:g} LSB, within one step of the end of the "
                           f"full scale, +-{FULL_SCALE} LSB: the decision never flips")
    return (low + high) / 2


def _rising_crossing(time, values, level, start):
    """Time at which values first rise through level at or after index start, interpolated."""
    for index in range(max(start, 1), len(values)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            return time[index - 1] + fraction * (time[index] - time[index - 1]), index
    return None, None


def regeneration_tau(time, first, second, start_time, low=0.05, high=0.4, tolerance=0.3):
    """Latch time constant (t2 - t1) / ln(V2 / V1) on |first - second| after start_time.

    The difference must pass low and high once each, and the two halves of the window (split at the
    geometric mean) must give time constants within tolerance of each other, so the window is exponential.
    """
    if not 0 < low < high < math.inf:
        raise MeasureError(f"the window {low} V to {high} V is not a rising pair of finite positive levels")
    if not 0 < tolerance < math.inf:
        raise MeasureError(f"the tolerance {tolerance} is not a finite positive fraction")
    if len(time) != len(first) or len(time) != len(second):
        raise MeasureError("the time and the two outputs differ in length")
    if not all(math.isfinite(value) for wave in (time, first, second) for value in wave):
        raise MeasureError("a time or output value is not finite")
    start = next((index for index, value in enumerate(time) if value >= start_time), None)
    if start is None:
        raise MeasureError(f"the waveform ends before {start_time} s")
    difference = [abs(a - b) for a, b in zip(first, second)]
    middle = math.sqrt(low * high)
    t1, index1 = _rising_crossing(time, difference, low, start)
    if t1 is None:
        raise MeasureError(f"the output difference never reaches {low * 1e3:g} mV")
    tm, index_m = _rising_crossing(time, difference, middle, index1)
    t2, index2 = _rising_crossing(time, difference, high, index1)
    if t2 is None or tm is None:
        raise MeasureError(f"the output difference never reaches {high * 1e3:g} mV after {low * 1e3:g} mV")
    if any(later < earlier for earlier, later in zip(difference[index1:index2], difference[index1 + 1:index2])):
        raise MeasureError("the output difference falls inside the window, so it is not regenerating")
    tau = (t2 - t1) / math.log(high / low)
    first_half = (tm - t1) / math.log(middle / low)
    second_half = (t2 - tm) / math.log(high / middle)
    if tau <= 0 or abs(first_half - second_half) > tolerance * tau:
        raise MeasureError(f"the window is not exponential: {first_half * 1e12:.1f} ps in its first half and "
                           f"{second_half * 1e12:.1f} ps in its second")
    return tau


def decisions(time, clock, output, vdd, inputs=None):
    """The output at the end of every clock-high phase, with the input where CLK rose: [(input, output high)].

    The latch decides in the first few hundred ps after CLK rises, so a ramp is read there and not where
    CLK falls, which would shift a rising and a falling ramp apart by what it moves in the evaluation.
    """
    half = vdd / 2
    found = []
    rise = None
    for index in range(1, len(time)):
        if clock[index - 1] < half <= clock[index]:
            rise = index
        if clock[index - 1] >= half > clock[index]:
            sample = index - 1
            start = rise if rise is not None else 0
            found.append((inputs[start] if inputs else None, output[sample] > half))
    if not found:
        raise MeasureError("the clock never falls, so no decision was taken")
    return found


def _ordered(samples):
    """Inputs in rising order and the decisions taken at them; at least two, no input twice."""
    if len(samples) < 2:
        raise MeasureError("fewer than two decisions")
    for value, decision in samples:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"a decision has no finite input but {value!r}")
        if not isinstance(decision, bool):
            raise MeasureError(f"the decision at {value:g} V is {decision!r}, not True or False")
    ordered = sorted(samples, key=lambda pair: pair[0])
    inputs = [pair[0] for pair in ordered]
    if len(set(inputs)) != len(inputs):
        raise MeasureError("two decisions at one input")
    return inputs, [pair[1] for pair in ordered]


def flip_point(samples):
    """Input at which the decision turns from low to high, from (input, decision) pairs in any order.

    The pairs are sorted by input; the decisions must then be all low up to one point and all high after it.
    The figure is the midpoint of the last low and first high inputs.
    """
    inputs, highs = _ordered(samples)
    if all(highs) or not any(highs):
        raise MeasureError(f"every decision is {'high' if highs[0] else 'low'}: the flip lies outside "
                           f"{inputs[0]:g} V to {inputs[-1]:g} V")
    edges = [index for index in range(1, len(highs)) if highs[index] != highs[index - 1]]
    if len(edges) != 1 or highs[0]:
        raise MeasureError(f"the decisions change {len(edges)} times, or fall as the input rises: "
                           "the output sense is wrong or the comparator is not settled")
    edge = edges[0]
    return (inputs[edge - 1] + inputs[edge]) / 2


def counted_flip(samples, scatter=4):
    """Input at which the decision turns from low to high, counted: with n low decisions among the inputs
    sorted, the midpoint of the n-th and the next input.

    On a clean step this is flip_point; near a threshold that moves by a fraction of the input step from one
    decision to the next, it splits the scattered decisions evenly. More than scatter decisions on the
    wrong side of the figure is a comparator that is not settled, and fails.
    """
    inputs, highs = _ordered(samples)
    lows = highs.count(False)
    if lows in (0, len(highs)):
        raise MeasureError(f"every decision is {'high' if highs[0] else 'low'}: the flip lies outside "
                           f"{inputs[0]:g} V to {inputs[-1]:g} V")
    wrong = sum(highs[:lows])
    if wrong > scatter:
        raise MeasureError(f"{wrong} high decisions lie below the counted flip and as many lows above it: "
                           "the output sense is wrong or the comparator is not settled")
    return (inputs[lows - 1] + inputs[lows]) / 2


def history_flips(samples):
    """Flip points of a ramp that rises and then falls, from (input, decision) pairs in time order.

    Returns (rising, falling): the counted flip on the way up and on the way down. A threshold that
    depends on the previous decision shows as rising - falling; zero means no memory.
    """
    if len(samples) < 4:
        raise MeasureError("fewer than four decisions")
    inputs = [value for value, _ in samples]
    peak = max(range(len(inputs)), key=inputs.__getitem__)
    up, down = samples[:peak + 1], samples[peak + 1:]
    rising = all(b > a for (a, _), (b, _) in zip(up, up[1:]))
    falling = all(b < a for (a, _), (b, _) in zip(down, down[1:]))
    if len(up) < 2 or len(down) < 2 or not rising or not falling:
        raise MeasureError("the input does not rise to one peak and then fall")
    return counted_flip(up), counted_flip(down)


def crossings(time, values, level, rising=True):
    """Interpolated times at which values cross level in one direction."""
    if len(time) != len(values):
        raise MeasureError(f"the time and the waveform differ in length: {len(time)} and {len(values)} points")
    if not all(math.isfinite(value) for wave in (time, values) for value in wave):
        raise MeasureError("a time or waveform value is not finite")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before >= level > after):
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def _before(time, values, moment):
    """The last sample of values taken before moment."""
    return values[bisect.bisect_left(time, moment) - 1]


def expected_decisions(time, clock, difference, vdd):
    """Whether the differential input is positive just before CLK rises through vdd/2, at every rise."""
    if len(difference) != len(time) or len(clock) != len(time):
        raise MeasureError("the time, the clock and the input differ in length")
    if not all(math.isfinite(value) for wave in (time, clock, difference) for value in wave):
        raise MeasureError("a time, clock or input value is not finite")
    rises = crossings(time, clock, vdd / 2)
    if not rises:
        raise MeasureError("the clock never rises")
    values = [_before(time, difference, rise) for rise in rises]
    if 0 in values:
        raise MeasureError("the input is zero where CLK rises, so no decision is expected")
    return [value > 0 for value in values]


def decision_delays(time, clock, ready, positive, negative, vdd, expected):
    """Delays from CLK rising of the decisions that reverse the previous one: [(ready, output)].

    expected holds the decision of every evaluation, OUTP high being True. Each evaluation must start
    with RDY low, raise RDY through vdd/2 once and end with OUTP and OUTN on opposite sides of vdd/2 as
    expected. Where the decision reverses, both outputs must cross vdd/2 inside the evaluation; output
    is the later of the two crossings. Evaluations that repeat the previous decision give no delay.
    """
    if any(len(wave) != len(time) for wave in (clock, ready, positive, negative)):
        raise MeasureError("the time and the waveforms differ in length")
    if not all(math.isfinite(value) for wave in (time, clock, ready, positive, negative) for value in wave):
        raise MeasureError("a time or waveform value is not finite")
    if any(not isinstance(decision, bool) for decision in expected):
        raise MeasureError("an expected decision is not True or False")
    half = vdd / 2
    rises = crossings(time, clock, half)
    falls = crossings(time, clock, half, rising=False)
    if len(expected) != len(rises):
        raise MeasureError(f"{len(expected)} expected decisions for {len(rises)} clock rises")
    ready_rises = crossings(time, ready, half)
    changes = {name: sorted(crossings(time, wave, half) + crossings(time, wave, half, rising=False))
               for name, wave in (("OUTP", positive), ("OUTN", negative))}

    delays = []
    for index, (rise, decision) in enumerate(zip(rises, expected)):
        where = f"the evaluation from {rise * 1e9:.2f} ns"
        fall = next((moment for moment in falls if moment > rise), None)
        if fall is None:
            raise MeasureError(f"{where} does not end inside the waveform")

        # RDY reset and rising once
        if _before(time, ready, rise) > half:
            raise MeasureError(f"RDY has not reset when CLK rises in {where}")
        t_ready = [moment for moment in ready_rises if rise < moment < fall]
        if len(t_ready) != 1:
            raise MeasureError(f"RDY does not rise once but {len(t_ready)} times in {where}")

        # both outputs move on a reversed decision
        reversed_decision = index > 0 and decision != expected[index - 1]
        moved = {name: [moment for moment in found if rise < moment < fall] for name, found in changes.items()}
        held = [name for name, found in moved.items() if not found]
        if reversed_decision and held:
            raise MeasureError(f"{held[0]} holds through the reversed decision of {where}")

        # outputs at the end of the evaluation
        high = [_before(time, wave, fall) > half for wave in (positive, negative)]
        if high != [decision, not decision]:
            raise MeasureError(f"OUTP and OUTN end {where} at {_before(time, positive, fall):.3f} V and "
                               f"{_before(time, negative, fall):.3f} V, not {'high' if decision else 'low'} "
                               f"and {'low' if decision else 'high'} as expected")

        if reversed_decision:
            t_output = max(found[-1] for found in moved.values())
            delays.append((t_ready[0] - rise, t_output - rise))
    if not delays:
        raise MeasureError("no evaluation after the first reverses the previous decision")
    return delays


# METASTABILITY
def metastability_fit(inputs, delays):
    """Least-squares fit of delay = t0 + tau ln(1 V / |input|) over decisions at several inputs: (t0, tau).

    inputs are in volts and may be of either sign, delays in seconds. Each magnitude may appear once.
    """
    if len(inputs) != len(delays):
        raise MeasureError(f"{len(inputs)} inputs and {len(delays)} delays")
    if len(inputs) < 3:
        raise MeasureError(f"{len(inputs)} decisions, at least three are needed for a fit")
    if not all(math.isfinite(value) for value in list(inputs) + list(delays)):
        raise MeasureError("an input or delay is not finite")
    magnitudes = [abs(value) for value in inputs]
    if 0 in magnitudes:
        raise MeasureError("a decision at zero input has no finite delay")
    if len(set(magnitudes)) != len(magnitudes):
        raise MeasureError("two decisions at one input magnitude")

    # Subtract the first delay before the sums, so that equal delays give a tau of exactly zero
    # and not a rounding residue of either sign.
    logs = [-math.log(magnitude) for magnitude in magnitudes]
    offsets = [delay - delays[0] for delay in delays]
    mean_log = math.fsum(logs) / len(logs)
    mean_offset = math.fsum(offsets) / len(offsets)
    spread = math.fsum((value - mean_log) ** 2 for value in logs)
    tau = math.fsum((value - mean_log) * offset for value, offset in zip(logs, offsets)) / spread
    if tau <= 0:
        raise MeasureError(f"the delay does not grow as the input falls: tau {tau * 1e12:.3g} ps")
    return delays[0] + mean_offset - tau * mean_log, tau


def metastable_input(t0, tau, budget):
    """Input magnitude in volts at which the fitted delay t0 + tau ln(1 V / |input|) reaches budget."""
    if not all(math.isfinite(value) for value in (t0, tau, budget)):
        raise MeasureError("t0, tau or the budget is not finite")
    if tau <= 0 or budget <= 0:
        raise MeasureError(f"tau {tau:g} s and the budget {budget:g} s must be positive")
    try:
        return math.exp(-(budget - t0) / tau)
    except OverflowError:
        raise MeasureError(f"a budget of {budget * 1e12:.1f} ps lies too far below t0 {t0 * 1e12:.1f} ps "
                           f"for tau {tau * 1e12:.3g} ps") from None
