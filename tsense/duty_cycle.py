"""Comparator duty-cycle study on the extracted netlist: power, correctness and reset memory against the
fraction of a fixed clock period that CLK is high, and the window that the latch's own timing predicts."""

import argparse
import csv
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from asaprim import analysis, ngspice
from asaprim.measure import MeasureError, crossings, decisions, history_flips, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "tsense.limits.toml"

# STUDY SETTINGS
PERIOD = 4e-9
DUTIES = [step / 40 for step in range(2, 39)]
CYCLES = 14
TIMING_PERIOD = 8e-9
TIMING_CYCLES = 8
STEP = 10e-12
EDGE = 50e-12
INPUT_EDGE = 20e-12
INPUT_LSB = 0.5
LOAD = "5f"
PROCESSES = 2
SEED = 1

# Threshold staircases at 50% of PERIOD, up and back down, one level per decision. The fine one is centred
# on the coarse result, because with R extracted the threshold lies well outside the fine span about zero.
COARSE_SPAN = 64e-3
COARSE_STEPS = 64
RAMP_SPAN = 6e-3
RAMP_STEPS = 150

# The drop of the DP/DN common mode at which the integration gain is read: about an nfet threshold, where
# the latch nfets start to conduct and a difference left on either pair counts as much as the signal.
DROP = 0.45

# A residue r on AP/AN or DP/DN shifts the threshold of the next decision by r / gain towards the previous
# decision, and the hysteresis bench sees twice that, so half the comparator_memory row is the limit here.
MEMORY_LSB = 0.125

VECTORS = ["v(clk)", "v(inp)-v(inn)", "v(outp)", "v(rdy)", "v(xdut.ap)", "v(xdut.an)", "v(xdut.dp)",
           "v(xdut.dn)", "i(vdd)", "i(vclk)"]

DECK = """* duty cycle {duty:.3f} of {period_ns:g} ns, {corner}, {vdd} V, {temp} C
{header}
.temp {temp}
.param vdd={vdd}
.include {netlist}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vclk clk 0 pulse(0 {{vdd}} {start} {edge} {edge} {width} {period})
Vinp inp 0 pwl({inp})
Vinn inn 0 pwl({inn})
Xdut inp inn clk outp outn rdy vdd vss comparator
Cload_p outp 0 {load}
Cload_n outn 0 {load}
Cload_r rdy 0 {load}
.tran {step} {stop} 0 {step}
.control
run
wrdata wave.txt {vectors}
.endc
"""


# WAVEFORM MEASUREMENTS
def _at(time, values, moment):
    """Linear interpolation of values at moment, which must lie inside the waveform."""
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the waveform, {time[0]:.4g} s to {time[-1]:.4g} s")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    fraction = (moment - time[low]) / (time[high] - time[low])
    return values[low] + fraction * (values[high] - values[low])


def supply_energy(time, current, voltage, start, stop):
    """Energy a source delivers from start to stop: -integral of v i dt, with ngspice's sign, so that a
    supply feeding the circuit shows a negative current. voltage is one number or a waveform."""
    if not stop > start:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s is empty")
    if len(current) != len(time):
        raise MeasureError("the time and the current differ in length")
    voltages = [float(voltage)] * len(time) if isinstance(voltage, (int, float)) else list(voltage)
    if len(voltages) != len(time):
        raise MeasureError("the time and the voltage differ in length")
    if not all(math.isfinite(value) for value in current + voltages):
        raise MeasureError("a current or voltage is not finite")
    power = [-v * i for v, i in zip(voltages, current)]
    points = [(start, _at(time, power, start))]
    points += [(t, p) for t, p in zip(time, power) if start < t < stop]
    points.append((stop, _at(time, power, stop)))
    energy = sum((t1 - t0) * (p0 + p1) / 2 for (t0, p0), (t1, p1) in zip(points, points[1:]))
    if not energy > 0:
        raise MeasureError(f"the source delivers {energy:.4g} J, so the current sign or the window is wrong")
    return energy


def driver_energy(time, clock, current, vdd, start, stop):
    """Energy a CMOS driver of CLK would draw from VDD for the clock-high phases whose VDD/2 rise lies in
    start to stop: VDD times the charge the clock source delivers from the foot of each rising edge to the
    top of the following falling edge, while its pull-up would conduct.

    The ideal source's own -integral of v i dt is not used, because it takes back on the falling edge the
    charge it gave, which a driver returns to ground instead.
    """
    rises = [moment for moment in crossings(time, clock, vdd / 2) if start <= moment < stop]
    if not rises:
        raise MeasureError(f"no clock rise between {start:.4g} s and {stop:.4g} s")
    feet = crossings(time, clock, 0.01 * vdd)
    tops = crossings(time, clock, 0.99 * vdd, rising=False)
    energy = 0.0
    for rise in rises:
        foot = max((moment for moment in feet if moment <= rise), default=None)
        top = next((moment for moment in tops if moment > rise), None)
        if foot is None or top is None:
            raise MeasureError(f"the clock-high phase at {rise:.4g} s is not whole inside the waveform")
        energy += supply_energy(time, current, vdd, foot, top)
    return energy


def decision_errors(samples, centre=0.0):
    """Decisions that do not follow the sign of their input less centre, from (input, output high) pairs."""
    if not samples:
        raise MeasureError("no decisions")
    if centre is None or not math.isfinite(centre):
        raise MeasureError(f"the centre {centre!r} is not a number")
    for value, _ in samples:
        if value is None or not math.isfinite(value) or value == centre:
            raise MeasureError(f"the input {value!r} has no sign about {centre!r} to check a decision against")
    return sum(high != (value > centre) for value, high in samples)


def decision_times(time, clock, ready, vdd):
    """CLK rising to RDY rising in each clock-high phase, both at VDD/2; None where RDY does not rise."""
    half = vdd / 2
    rises = crossings(time, clock, half)
    falls = crossings(time, clock, half, rising=False)
    ready_rises = crossings(time, ready, half)
    if not rises:
        raise MeasureError("the clock never rises")
    found = []
    for rise in rises:
        end = next((fall for fall in falls if fall > rise), None)
        if end is None:
            break
        found.append(next((moment - rise for moment in ready_rises if rise < moment < end), None))
    if not found:
        raise MeasureError("no clock-high phase ends inside the waveform")
    return found


def output_times(time, clock, output, vdd):
    """CLK rising to the first crossing of the output through VDD/2, either way, before CLK rises again;
    None where the output holds. Every decision must reverse for this to time each one."""
    half = vdd / 2
    rises = crossings(time, clock, half)
    if not rises:
        raise MeasureError("the clock never rises")
    changes = sorted(crossings(time, output, half) + crossings(time, output, half, rising=False))
    found = []
    for rise, following in zip(rises, rises[1:] + [time[-1]]):
        found.append(next((moment - rise for moment in changes if rise < moment <= following), None))
    return found


def reset_ends(time, clock, vdd, level=0.01):
    """Index of the last sample before each CLK rise at which CLK is still at or under level x VDD.

    The residue is read there and not on the edge, because with R extracted the edge drives its
    feedthrough current through the wiring, and the pieces of one net part by a millivolt or more
    until the edge ends, after every decision alike.
    """
    if len(clock) != len(time):
        raise MeasureError("the time and the clock differ in length")
    found, foot = [], None
    for index in range(len(time)):
        if clock[index] <= level * vdd:
            foot = index
        if index and clock[index - 1] < vdd / 2 <= clock[index]:
            if foot is None:
                raise MeasureError(f"the clock rise at {time[index]:.4g} s has no foot inside the waveform")
            found.append(foot)
            foot = None
    if not found:
        raise MeasureError("the clock never rises")
    return found


def residues(time, clock, pairs, vdd, level=0.01):
    """Largest |a - b| over the pairs at the end of each reset phase, at the foot of the CLK rise."""
    for first, second in pairs:
        if len(first) != len(time) or len(second) != len(time):
            raise MeasureError("the time and a latch node differ in length")
    return [max(abs(first[index] - second[index]) for first, second in pairs)
            for index in reset_ends(time, clock, vdd, level)]


def reset_times(time, clock, pairs, vdd, limit, level=0.01):
    """CLK falling through VDD/2 until every |a - b| over the pairs stays within limit, for each reset phase
    that ends inside the waveform. A pair still outside the limit at the foot of the next CLK rise raises."""
    if not limit > 0:
        raise MeasureError(f"the residue limit {limit!r} is not positive")
    for first, second in pairs:
        if len(first) != len(time) or len(second) != len(time):
            raise MeasureError("the time and a latch node differ in length")
    falls = crossings(time, clock, vdd / 2, rising=False)
    ends = reset_ends(time, clock, vdd, level)
    found = []
    for fall in falls:
        end = next((index for index in ends if time[index] > fall), None)
        if end is None:
            break
        last = fall
        for index in range(end + 1):
            if time[index] > fall and any(abs(first[index] - second[index]) > limit for first, second in pairs):
                last = time[index]
        if any(abs(first[end] - second[end]) > limit for first, second in pairs):
            raise MeasureError(f"the latch nodes are still more than {limit * 1e3:.3g} mV apart when CLK rises "
                               f"at {time[end]:.4g} s")
        found.append(last - fall)
    if not found:
        raise MeasureError("no reset phase ends inside the waveform")
    return found


def integration_gain(time, clock, inputs, positive, negative, vdd, centre=0.0, drop=DROP, skip=1):
    """Slope of DN - DP against the input where the DP/DN common mode has fallen by drop after CLK rises.

    The slope is fitted over evaluations on both sides of centre, so the comparator's offset drops out.
    The first skip evaluations are left out.
    """
    points = []
    for rise in crossings(time, clock, vdd / 2)[skip:]:
        start = next((index for index, moment in enumerate(time) if moment >= rise), None)
        index = next((index for index in range(start, len(time))
                      if (positive[index] + negative[index]) / 2 < vdd - drop), None)
        if index is None:
            raise MeasureError(f"DP and DN never fall {drop} V after CLK rises at {rise:.4g} s")
        points.append((inputs[index], negative[index] - positive[index]))
    if not any(value > centre for value, _ in points) or not any(value < centre for value, _ in points):
        raise MeasureError("the integration gain needs evaluations on both sides of the threshold")
    mean_in = sum(value for value, _ in points) / len(points)
    mean_out = sum(out for _, out in points) / len(points)
    slope = (sum((value - mean_in) * (out - mean_out) for value, out in points)
             / sum((value - mean_in) ** 2 for value, _ in points))
    if not slope > 0:
        raise MeasureError(f"the integration gain {slope:.3g} is not positive: the input pair sense is wrong")
    return slope


def window(points):
    """Shortest and longest valid duty cycle from (duty, valid) pairs in any order.

    The valid points must form one run with a failing point on either side, so that both limits lie
    inside the sweep.
    """
    ordered = sorted(points, key=lambda pair: pair[0])
    if not ordered:
        raise MeasureError("no duty-cycle points")
    duties = [duty for duty, _ in ordered]
    if len(set(duties)) != len(duties):
        raise MeasureError("two points at one duty cycle")
    if any(not isinstance(valid, bool) for _, valid in ordered):
        raise MeasureError("a point has no pass or fail")
    valid = [index for index, (_, good) in enumerate(ordered) if good]
    if not valid:
        raise MeasureError("no duty cycle is valid")
    if valid != list(range(valid[0], valid[-1] + 1)):
        raise MeasureError("the valid duty cycles are not one run: a failing point lies between passing ones")
    if valid[0] == 0 or valid[-1] == len(ordered) - 1:
        raise MeasureError("the valid run reaches an end of the sweep, so a limit lies outside it")
    return duties[valid[0]], duties[valid[-1]]


def threshold(samples):
    """Threshold of a staircase that rises and then falls, from (input, decision) pairs in time order:
    (middle, rising, falling). The middle of the two counted flips is the threshold with the memory of
    the previous decision taken out."""
    if any(value is None or not math.isfinite(value) for value, _ in samples):
        raise MeasureError("a decision has no input")
    rising, falling = history_flips(samples)
    return (rising + falling) / 2, rising, falling


# DECKS AND RUNS
def alternating(centre, amplitude, cycles):
    """Input of each cycle, centre + amplitude first and then centre - amplitude in turn."""
    if not amplitude > 0:
        raise MeasureError(f"the amplitude {amplitude!r} is not positive")
    return [centre + amplitude if cycle % 2 == 0 else centre - amplitude for cycle in range(cycles)]


def staircase(span, steps, centre=0.0):
    """Input of each cycle, from centre - span/2 up to centre + span/2 in equal steps and back down. The
    first cycle repeats the bottom level, for the decision that is dropped."""
    if not span > 0 or steps < 2:
        raise MeasureError(f"a staircase of {steps!r} steps over {span!r} V")
    if centre is None or not math.isfinite(centre):
        raise MeasureError(f"the staircase centre {centre!r} is not a number")
    up = [centre - span / 2 + span * step / steps for step in range(steps + 1)]
    return [up[0]] + up + up[-2::-1]


def corner_conditions(corner, limits=LIMITS):
    for entry in tomllib.loads(Path(limits).read_text())["corner"]:
        if entry["name"] == corner:
            return float(entry["vdd"]), float(entry["temp"])
    raise MeasureError(f"no corner {corner} in {limits}")


def deck(corner, vdd, temp, header, netlist, duty, period, levels):
    """One transient: CLK high for duty x period at its VDD/2 points, one cycle for each differential input
    level, and the input stepping to the next level in the middle of every low phase."""
    if not levels:
        raise MeasureError("no input levels")
    start = 1e-9
    high = duty * period
    first_switch = start + EDGE / 2 + high + (period - high) / 2 - INPUT_EDGE / 2
    common = vdd / 2
    points = [(0.0, levels[0])]
    for cycle, level in enumerate(levels[1:]):
        switch = first_switch + cycle * period
        points += [(switch, points[-1][1]), (switch + INPUT_EDGE, level)]

    def source(sign):
        return " ".join(f"{moment:.9g} {common + sign * level / 2:.9g}" for moment, level in points)

    return DECK.format(
        duty=duty, period_ns=period * 1e9, corner=corner, vdd=vdd, temp=temp, header=header.rstrip(),
        netlist=Path(netlist).resolve(), start=f"{start:.6g}", edge=f"{EDGE:.6g}",
        width=f"{high - EDGE:.6g}", period=f"{period:.6g}", inp=source(1), inn=source(-1), load=LOAD,
        step=f"{STEP:.6g}", stop=f"{start + len(levels) * period:.6g}", vectors=" ".join(VECTORS))


def simulate(folder, text):
    ngspice.run(text, folder, seed=SEED, name="duty")
    time, columns = read_wrdata(Path(folder) / "wave.txt", len(VECTORS))
    return time, dict(zip(["clock", "input", "outp", "ready", "ap", "an", "dp", "dn", "supply", "clock_current"],
                          columns))


def flip(folder, corner, vdd, temp, header, netlist):
    """Threshold at 50% of PERIOD from noiseless staircases up and down, a coarse one about zero and a fine
    one about the coarse result: (middle, rising, falling) of the fine one."""
    folder = Path(folder)
    centre = 0.0
    for name, span, steps in (("coarse", COARSE_SPAN, COARSE_STEPS), ("fine", RAMP_SPAN, RAMP_STEPS)):
        levels = staircase(span, steps, centre)
        time, wave = simulate(folder / name, deck(corner, vdd, temp, header, netlist, 0.5, PERIOD, levels))
        samples = decisions(time, wave["clock"], wave["outp"], vdd, wave["input"])[1:]
        if len(samples) != len(levels) - 1:
            raise MeasureError(f"{corner}: {len(samples)} decisions on a {name} staircase of {len(levels) - 1} "
                               "levels")
        centre, rising, falling = threshold(samples)
    return centre, rising, falling


def timing(folder, corner, vdd, temp, header, netlist, centre):
    """Decision, output and reset times and the integration gain at 50% of a period long enough for both
    phases, with the input alternating about centre."""
    levels = alternating(centre, INPUT_LSB * analysis.lsb(vdd), TIMING_CYCLES)
    time, wave = simulate(folder, deck(corner, vdd, temp, header, netlist, 0.5, TIMING_PERIOD, levels))
    delays = decision_times(time, wave["clock"], wave["ready"], vdd)[1:]
    if any(delay is None for delay in delays):
        raise MeasureError(f"{corner}: RDY does not rise in a {TIMING_PERIOD / 2 * 1e9:g} ns evaluation")
    samples = decisions(time, wave["clock"], wave["outp"], vdd, wave["input"])[1:]
    if decision_errors(samples, centre):
        raise MeasureError(f"{corner}: a wrong decision in the timing run")
    outputs = output_times(time, wave["clock"], wave["outp"], vdd)[1:len(delays) + 1]
    if any(delay is None for delay in outputs):
        raise MeasureError(f"{corner}: OUTP holds through a reversed decision in the timing run")
    gain = integration_gain(time, wave["clock"], wave["input"], wave["dp"], wave["dn"], vdd, centre)
    limit = gain * MEMORY_LSB * analysis.lsb(vdd)
    pairs = [(wave["ap"], wave["an"]), (wave["dp"], wave["dn"])]
    resets = reset_times(time, wave["clock"], pairs, vdd, limit)[1:]
    positive = [delay for delay, (value, _) in zip(delays, samples) if value > centre]
    negative = [delay for delay, (value, _) in zip(delays, samples) if value < centre]
    output_positive = [delay for delay, (value, _) in zip(outputs, samples) if value > centre]
    output_negative = [delay for delay, (value, _) in zip(outputs, samples) if value < centre]
    return dict(decision_positive=max(positive), decision_negative=max(negative), decision=max(delays),
                output_positive=max(output_positive), output_negative=max(output_negative), output=max(outputs),
                reset=max(resets), gain=gain, limit=limit)


def point(folder, corner, vdd, temp, header, netlist, duty, centre, limit):
    levels = alternating(centre, INPUT_LSB * analysis.lsb(vdd), CYCLES)
    time, wave = simulate(folder, deck(corner, vdd, temp, header, netlist, duty, PERIOD, levels))

    # decisions after the first, read at CLK falling
    samples = decisions(time, wave["clock"], wave["outp"], vdd, wave["input"])[1:]
    ready = decisions(time, wave["clock"], wave["ready"], vdd)[1:]
    wrong = decision_errors(samples, centre)
    undecided = sum(not high for _, high in ready)

    # residue at the end of each reset that follows a counted decision
    pairs = [(wave["ap"], wave["an"]), (wave["dp"], wave["dn"])]
    residue = max(residues(time, wave["clock"], pairs, vdd)[2:])

    # energy over whole cycles, as many of each input sign
    rises = crossings(time, wave["clock"], vdd / 2)
    cycles = (len(rises) - 2) // 2 * 2
    start, stop = rises[1], rises[1 + cycles]
    energy = supply_energy(time, wave["supply"], vdd, start, stop) / cycles
    clock_energy = driver_energy(time, wave["clock"], wave["clock_current"], vdd, start, stop) / cycles
    return dict(duty=duty, decisions=len(samples), wrong=wrong, undecided=undecided, residue_mv=residue * 1e3,
                residue_lsb=residue / limit * MEMORY_LSB, energy_fj=energy * 1e15,
                clock_energy_fj=clock_energy * 1e15, power_uw=energy / PERIOD * 1e6,
                valid=wrong == 0 and undecided == 0 and residue <= limit)


def study(corner, header_path, netlist, out):
    vdd, temp = corner_conditions(corner)
    header = Path(header_path).read_text()
    out = Path(out)
    centre, rising, falling = flip(out / "threshold", corner, vdd, temp, header, netlist)
    print(f"threshold_mv = {centre * 1e3:.3f}  (rising {rising * 1e3:.3f}, falling {falling * 1e3:.3f}, "
          f"memory {(rising - falling) / analysis.lsb(vdd):.3f} LSB)", flush=True)
    found = timing(out / "timing", corner, vdd, temp, header, netlist, centre)
    found.update(threshold=centre, rising=rising, falling=falling)
    with ThreadPoolExecutor(PROCESSES) as pool:
        rows = list(pool.map(lambda duty: point(out / f"duty_{round(duty * 1000):03d}", corner, vdd, temp,
                                                header, netlist, duty, centre, found["limit"]), DUTIES))
    return vdd, temp, found, rows


# REPORT
COLUMNS = ["duty", "decisions", "wrong", "undecided", "residue_mv", "residue_lsb", "power_uw", "energy_fj",
           "clock_energy_fj", "valid"]


def write(out, corner, vdd, temp, found, rows):
    out = Path(out)
    with open(out / f"duty_cycle_{corner}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{row[key]:.4g}" if isinstance(row[key], float) else row[key])
                             for key in COLUMNS})
    timing_row = dict(corner=corner, vdd=vdd, temp=temp, period_ns=PERIOD * 1e9,
                      threshold_mv=found["threshold"] * 1e3, rising_mv=found["rising"] * 1e3,
                      falling_mv=found["falling"] * 1e3,
                      memory_lsb=(found["rising"] - found["falling"]) / analysis.lsb(vdd),
                      decision_ps=found["decision"] * 1e12, decision_positive_ps=found["decision_positive"] * 1e12,
                      decision_negative_ps=found["decision_negative"] * 1e12, output_ps=found["output"] * 1e12,
                      output_positive_ps=found["output_positive"] * 1e12,
                      output_negative_ps=found["output_negative"] * 1e12, reset_ps=found["reset"] * 1e12,
                      gain=found["gain"], limit_mv=found["limit"] * 1e3,
                      predicted_shortest=found["decision"] / PERIOD,
                      predicted_shortest_output=found["output"] / PERIOD, predicted_longest=1 - found["reset"] / PERIOD,
                      shortest=found.get("shortest", "none"), longest=found.get("longest", "none"))
    with open(out / f"duty_cycle_{corner}_timing.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, list(timing_row))
        writer.writeheader()
        writer.writerow({key: (f"{value:.4g}" if isinstance(value, float) else value)
                         for key, value in timing_row.items()})
    return timing_row


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", required=True, help="extracted cells.spice of the comparator")
    parser.add_argument("--header", required=True, help="the corner's model lines from the signoff run deck")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    vdd, temp = corner_conditions(args.corner)
    print(f"{args.corner}, {vdd} V, {temp:g} C, period {PERIOD * 1e9:g} ns, input threshold +-{INPUT_LSB} LSB",
          flush=True)
    vdd, temp, found, rows = study(args.corner, args.header, args.netlist, args.out)

    # rows are written before the window is judged, so that a sweep without one still reports
    try:
        found["shortest"], found["longest"] = window([(row["duty"], row["valid"]) for row in rows])
        failure = None
    except MeasureError as error:
        failure = str(error)
    summary = write(args.out, args.corner, vdd, temp, found, rows)

    print(" duty  wrong  undecided  residue_lsb  power_uw  energy_fj  clock_fj  valid")
    for row in rows:
        print(f"{row['duty']:5.3f}  {row['wrong']:5d}  {row['undecided']:9d}  {row['residue_lsb']:11.3f}  "
              f"{row['power_uw']:8.2f}  {row['energy_fj']:9.1f}  {row['clock_energy_fj']:8.1f}  {row['valid']}")
    print(f"decision_ps = {summary['decision_ps']:.0f}  (+0.5 LSB {summary['decision_positive_ps']:.0f}, "
          f"-0.5 LSB {summary['decision_negative_ps']:.0f})")
    print(f"output_ps = {summary['output_ps']:.0f}  (OUTP rising {summary['output_positive_ps']:.0f}, "
          f"falling {summary['output_negative_ps']:.0f})")
    print(f"integration_gain = {summary['gain']:.2f}")
    print(f"residue_limit_mv = {summary['limit_mv']:.3f}")
    print(f"reset_ps = {summary['reset_ps']:.0f}")
    print(f"predicted_window = {summary['predicted_shortest']:.3f} (RDY) or {summary['predicted_shortest_output']:.3f} "
          f"(OUTP) to {summary['predicted_longest']:.3f}")
    if failure:
        parser.exit(1, f"swept_window = none: {failure}\n")
    print(f"swept_window = {summary['shortest']:.3f} to {summary['longest']:.3f}")


if __name__ == "__main__":
    main()
