import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from asaprim import analysis, ngspice
from asaprim.measure import MeasureError, decisions, read_search, read_wrdata
from asaprim.noise import probit_fit, transistors, sample_rms
from tsense.render import render

CELL = "comparator"
PORTS = {"INP": "inp", "INN": "inn", "CLK": "clk", "OUTP": "outp", "OUTN": "outn", "RDY": "rdy", "VDD": "vdd",
         "VSS": "0"}
PERIOD, HIGH, FIRST = 6.5e-9, 4.5e-9, 2e-9  # 4.5 ns to decide, where ss takes 3.1 ns at 0.001 LSB
SEARCH_STEPS = 16              # bisection steps over +-256 LSB, to 0.008 LSB
NOISE_STEP = 40e-12            # noise sample interval and largest time step: white to well past 1 / (2 x 145 ps)
NOISE_FREQUENCY = 1e9          # white level read above the flicker corner
LEVELS, REPEATS = 9, 40        # input levels around the 50% point, decisions at each level
LEVEL_STEP = 0.5               # level spacing as a fraction of the hand estimate, so the levels span +-2 sigma
INTEGRATION_DROP = 0.25        # V, DP and DN half a threshold below VDD: the bias for the .noise run
LEVEL_TOLERANCE = 0.01         # of the level spacing, for a decision to count at a level
# The fit and the hand estimate must agree within 1.5 either way. The fit of 359 decisions scatters by about
# a tenth, and a factor of 2 in the source sizing or the fit must fail.
NOISE_OVER_HAND = (0.67, 1.5)

FRAME = """{title}
.include "{header}"
.include "{netlist}"
.option klu
Vdd vdd 0 {{vdd}}
Vclk clk 0 pulse(0 {{vdd}} {first} 50p 50p {high} {period})
Vinp inp 0 pwl({plus})
Vinn inn 0 pwl({minus})
Xdut inp inn clk outp outn rdy vdd 0 {cell}
Cload_p outp 0 5f
Cload_n outn 0 5f
Cload_r rdy 0 5f
.control
tran {step} {stop} 0 {max_step}
wrdata {data} {vectors}
.endc
.end
"""


def run(deck, folder, name):
    try:
        return ngspice.run(deck, folder, seed=int(os.environ.get("SIGNOFF_SEED") or 1), name=name)
    except ngspice.SimulationError as error:
        raise MeasureError(str(error)) from error


def waveform(points, vcm):
    """PWL text for inp and inn from (time, differential input) corners."""
    plus = " ".join(f"{t:.12g} {{{vcm}+({v:.6g})/2}}" for t, v in points)
    minus = " ".join(f"{t:.12g} {{{vcm}-({v:.6g})/2}}" for t, v in points)
    return plus, minus


def probe(net):
    return f"v({PORTS[net].lower()})" if net in PORTS and net != "VSS" else ("0" if net == "VSS" else f"v(xdut.{net})")


def net_of(piece):
    """The net that a piece of a net extracted with wire resistance belongs to: NET for NET__*."""
    return piece.split("__")[0]


def bias_and_threshold(folder, header, netlist, vdd, nets):
    """Time, CLK and the voltage of each net over the first cycle at zero input, and the threshold in volts
    from a bisection over the full scale."""
    decided = FIRST + PERIOD + HIGH
    deck = render("noise_search.sp.j2", header=header, netlist=netlist, cell=CELL, first=f"{FIRST:g}",
                  high=f"{HIGH:g}", period=f"{PERIOD:g}", hold=f"{FIRST + PERIOD:g}", steps=SEARCH_STEPS,
                  read=f"{decided - 50e-12:.6g}", decided=f"{decided:.6g}", step="20p",
                  vectors=" ".join(["v(clk)"] + [probe(net) for net in nets]))
    run(deck, folder, "search")
    time, (clock, *columns) = read_wrdata(folder / "bias.txt", 1 + len(nets))
    threshold = read_search(folder / "search.txt") * analysis.lsb(vdd)
    return threshold, time, clock, dict(zip(nets, columns))


# INTEGRATION PHASE
def clock_rise(time, clock, vdd):
    for moment, value in zip(time, clock):
        if value > vdd / 2:
            return moment
    raise MeasureError("CLK never rises in the bias run")


def first_fall(time, rise, voltage, level):
    """Index of the first sample after CLK rises and before it falls in the first cycle where the mean of DP and
    DN is below level, or None."""
    if "dp" not in voltage or "dn" not in voltage:
        raise MeasureError("the comparator has no net dp or dn")
    positive, negative = voltage["dp"], voltage["dn"]
    for index, moment in enumerate(time):
        if rise < moment < FIRST + HIGH and (positive[index] + negative[index]) / 2 < level:
            return index
    return None


def integration_bias(time, rise, voltage, vdd):
    """Voltage of every net where DP and DN have fallen INTEGRATION_DROP in the first cycle, with VSS at 0."""
    sample = first_fall(time, rise, voltage, vdd - INTEGRATION_DROP)
    if sample is None:
        raise MeasureError("DP and DN never fall in the first cycle")
    bias = {net: values[sample] for net, values in voltage.items()}
    bias["VSS"] = 0.0
    return bias


def fall_time(time, rise, voltage, vdd, threshold):
    """Time from CLK rising to DP and DN falling one threshold in the first cycle."""
    index = first_fall(time, rise, voltage, vdd - threshold)
    if index is None:
        raise MeasureError("DP and DN never fall one threshold in the first cycle")
    return time[index] - rise


# DEVICE NOISE
def device_deck(header, devices, bias):
    """Every device on its own at the bias, with its drain current as a voltage for the .noise run."""
    # ngspice 45 runs no .noise with KLU, so this deck keeps the sparse solver
    lines = ["noise: device drain noise at the integration-phase bias", f'.include "{header}"']
    control = [".control", "op"]
    for index, t in enumerate(devices):
        lines += [f"Vd{index} d{index} 0 {bias[t.drain]:.6g}", f"Vs{index} d{index} x{index} 0",
                  f"Xn{index} x{index} g{index} s{index} b{index} {t.model} {t.params}",
                  f"Vg{index} g{index} 0 {bias[t.gate]:.6g} ac 1", f"Vsr{index} s{index} 0 {bias[t.source]:.6g}",
                  f"Vb{index} b{index} 0 {bias[t.body]:.6g}", f"H{index} out{index} 0 Vs{index} 1"]
        control += [f"print @m.xn{index}.m{t.model}[gm] @m.xn{index}.m{t.model}[vth]"]
    for index in range(len(devices)):
        control += [f"noise v(out{index}) vg{index} lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}",
                    f"let psd{index} = mag(onoise_spectrum) * mag(onoise_spectrum)", f"print psd{index}"]
    return "\n".join(lines + control + [".endc", ".end", ""])


def device_figures(log, devices):
    """Drain current density (A^2/Hz), gm and threshold of every device, from the log of the device deck."""
    printed = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            printed[words[0].lower()] = words[2]

    def read(name):
        if name not in printed:
            raise MeasureError(f"the device run printed no {name}")
        try:
            value = float(printed[name])
        except ValueError:
            raise MeasureError(f"the device run printed {name} = {printed[name]!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"the device run printed {name} = {printed[name]}")
        return value

    psd = [read(f"psd{index}") for index in range(len(devices))]
    gm = [read(f"@m.xn{index}.m{t.model}[gm]".lower()) for index, t in enumerate(devices)]
    vth = [read(f"@m.xn{index}.m{t.model}[vth]".lower()) for index, t in enumerate(devices)]
    for index, density in enumerate(psd):
        if density < 0:
            raise MeasureError(f"device {devices[index].name} has a negative noise density, {density:g} A^2/Hz")
    return psd, gm, vth


# HAND ESTIMATE
def latch_threshold(devices, vth):
    """Mean threshold of the latch devices, those with the source on DP or DN and the gate on AP or AN."""
    latch = [index for index, t in enumerate(devices)
             if net_of(t.source) in ("dp", "dn") and net_of(t.gate) in ("ap", "an")]
    if not latch:
        raise MeasureError("no latch device has its source on dp or dn and its gate on ap or an")
    threshold = sum(vth[i] for i in latch) / len(latch)
    if threshold <= 0:
        raise MeasureError(f"the latch threshold {threshold:g} V is not positive")
    return threshold


def hand_variance(devices, psd, gm, t_fall):
    """Input-referred variance from the input pair alone: S_i / (gm^2 T) on each side, averaged over the two,
    with T the time to fall one threshold."""
    side = {name: [index for index, t in enumerate(devices) if net_of(t.gate) == name] for name in ("INP", "INN")}
    for name, members in side.items():
        if not members:
            raise MeasureError(f"no input device has its gate on {name}")
        if sum(gm[i] for i in members) <= 0:
            raise MeasureError(f"the {name} devices have no transconductance")
    variance = sum(sum(psd[i] for i in side[name]) / sum(gm[i] for i in side[name]) ** 2 for name in side) / 2 / t_fall
    if variance <= 0:
        raise MeasureError("the input pair has no noise density")
    return variance


# NOISY DECISIONS
def with_noise_sources(netlist, devices, psd):
    """The netlist with a held Gaussian current source across the channel of every device."""
    text = netlist.splitlines()
    end = next((i for i, line in enumerate(text) if line.lower().startswith(f".ends {CELL}".lower())), None)
    if end is None:
        raise MeasureError(f"no .ends {CELL} line in the netlist")
    # Gaussian trrandom samples held for NOISE_STEP have the white density of trnoise at that step, and
    # repeat with the deck's seed, where ngspice 45 draws trnoise afresh on every run.
    sources = [f"Itn{index} {t.drain} {t.source} dc 0 trrandom(2 {NOISE_STEP:g} 0 "
               f"{sample_rms(psd[index], NOISE_STEP):.4g} 0)" for index, t in enumerate(devices)]
    return "\n".join(text[:end] + sources + text[end:]) + "\n"


def noise_levels(mu0, spacing):
    return [mu0 + (index - LEVELS // 2) * spacing for index in range(LEVELS)]


def input_corners(levels):
    """Differential input corners holding each level for REPEATS periods, and the stop time."""
    corners, t = [(0.0, levels[0])], FIRST - PERIOD / 2
    for level in levels:
        corners += [(max(t, 1e-12), level), (t + REPEATS * PERIOD - 1e-12, level)]
        t += REPEATS * PERIOD
    return corners, t


def noisy_decisions(folder, header, noisy_path, levels, vdd):
    corners, stop = input_corners(levels)
    plus, minus = waveform(corners, "vdd/2")
    run(FRAME.format(title="noise: decisions with device noise", header=header, netlist=noisy_path, first=FIRST,
                     high=HIGH, period=PERIOD, plus=plus, minus=minus, cell=CELL, step=f"{NOISE_STEP:g}",
                     stop=f"{stop:.6g}", max_step=f"{NOISE_STEP:g}", data="decisions.txt",
                     vectors="v(clk) v(inp)-v(inn) v(outp)"),
        folder, "decisions")
    time, (clock, differential, positive) = read_wrdata(folder / "decisions.txt", 3)
    return decisions(time, clock, positive, vdd, differential)


def level_counts(found, levels, spacing):
    """(level, high decisions, decisions) at every level, from the (input, output high) decisions."""
    counts = [[0, 0] for _ in levels]
    for value, high in found:
        index = round((value - levels[0]) / spacing)
        if not 0 <= index < len(levels):
            raise MeasureError(f"a decision at {value:g} V lies outside the levels")
        if abs(value - levels[index]) > LEVEL_TOLERANCE * spacing:
            raise MeasureError(f"a decision at {value:g} V lies between the levels")
        counts[index][0] += high
        counts[index][1] += 1
    if any(total < REPEATS - 1 for _, total in counts):
        raise MeasureError(f"some levels got fewer than {REPEATS - 1} decisions: {[total for _, total in counts]}")
    return [(level, highs, total) for level, (highs, total) in zip(levels, counts)]


def check_noise_over_hand(ratio):
    low, high = NOISE_OVER_HAND
    if not low <= ratio <= high:
        raise MeasureError(f"the noise is {ratio:.3f} times the hand estimate, outside {low} to {high}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    lsb = analysis.lsb(vdd)
    netlist = Path(netlist_path).read_text()
    devices = transistors(netlist, CELL)
    nets = sorted({net for t in devices for net in (t.drain, t.gate, t.source, t.body)} - {"VSS"})

    # BIAS AND 50% POINT WITHOUT NOISE
    mu0, time, clock, voltage = bias_and_threshold(folder, header, netlist_path, vdd, nets)
    rise = clock_rise(time, clock, vdd)
    print(f"search threshold {mu0 / lsb:.4f} LSB")
    bias = integration_bias(time, rise, voltage, vdd)

    # DEVICE NOISE FROM .NOISE AT THAT BIAS
    psd, gm, vth = device_figures(run(device_deck(header, devices, bias), folder, "devices"), devices)

    # HAND ESTIMATE
    t_fall = fall_time(time, rise, voltage, vdd, latch_threshold(devices, vth))
    hand = math.sqrt(hand_variance(devices, psd, gm, t_fall))
    print(f"integration_ps = {t_fall * 1e12:.1f}")
    print(f"hand_estimate_lsb = {hand / lsb:.4f}")

    # NOISY DECISIONS AROUND THE 50% POINT
    noisy_path = folder / "cells_noise.spice"
    noisy_path.write_text(with_noise_sources(netlist, devices, psd))
    spacing = LEVEL_STEP * hand
    levels = noise_levels(mu0, spacing)
    points = level_counts(noisy_decisions(folder, header, noisy_path, levels, vdd), levels, spacing)
    mu, sigma = probit_fit(points)
    print(f"mu_lsb = {mu / lsb:.4f}")
    print(f"noise_lsb = {sigma / lsb:.4f}")
    print(f"noise_over_hand = {sigma / hand:.3f}")
    check_noise_over_hand(sigma / hand)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, StopIteration, ValueError) as error:
        sys.exit(f"noise: {type(error).__name__}: {error}")
