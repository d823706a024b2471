import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from asaprim import analysis, ngspice
from asaprim.measure import MeasureError, decisions, read_search, read_wrdata
from asaprim.noise import probit_fit, transistors, sample_rms
from asaprim.render import render

CELL = "comparator"
PORTS = {"INP": "inp", "INN": "inn", "CLK": "clk", "OUTP": "outp", "OUTN": "outn", "RDY": "rdy", "VDD": "vdd",
         "VSS": "0"}
PERIOD, HIGH, FIRST = 6.5e-9, 4.5e-9, 2e-9  # 4.5 ns to decide, where ss takes 3.1 ns at 0.001 LSB
SEARCH_STEPS = 16              # bisection steps over +-256 LSB, to 0.008 LSB
NOISE_STEP = 40e-12            # noise sample interval and largest time step: white to well past 1 / (2 x 145 ps)
NOISE_FREQUENCY = 1e9          # white level read above the flicker corner
LEVELS, REPEATS = 9, 40        # input levels around the 50% point, decisions at each level
LEVEL_STEP = 0.5               # level spacing as a fraction of the hand estimate, so the levels span +-2 sigma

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
    plus = " ".join(f"{t:.6g} {{{vcm}+({v:.6g})/2}}" for t, v in points)
    minus = " ".join(f"{t:.6g} {{{vcm}-({v:.6g})/2}}" for t, v in points)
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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    lsb = analysis.lsb(vdd)
    netlist = Path(netlist_path).read_text()
    devices = transistors(netlist, CELL)
    nets = sorted({net for t in devices for net in (t.drain, t.gate, t.source, t.body)} - {"VSS"})

    # BIAS AND 50% POINT WITHOUT NOISE
    mu0, time, clock, voltage = bias_and_threshold(folder, header, netlist_path, vdd, nets)
    rise = next(t for t, v in zip(time, clock) if v > vdd / 2)
    print(f"search threshold {mu0 / lsb:.4f} LSB")

    # integration phase: DP and DN half a threshold below VDD in the first cycle
    falling = [(t, index) for index, t in enumerate(time) if t > rise and t < FIRST + HIGH
               and (voltage["dp"][index] + voltage["dn"][index]) / 2 < vdd - 0.25]
    if not falling:
        raise MeasureError("DP and DN never fall in the first cycle")
    t_int, sample = falling[0]
    bias = {net: voltage[net][sample] for net in nets}
    bias["VSS"] = 0.0

    # DEVICE NOISE FROM .NOISE AT THAT BIAS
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
    log = run("\n".join(lines + control + [".endc", ".end", ""]), folder, "devices")
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            values[words[0].lower()] = float(words[2])
    psd = [values[f"psd{index}"] for index in range(len(devices))]
    gm = [values[f"@m.xn{index}.m{t.model}[gm]".lower()] for index, t in enumerate(devices)]
    vth = [values[f"@m.xn{index}.m{t.model}[vth]".lower()] for index, t in enumerate(devices)]

    # hand estimate from the input pair alone: sigma^2 = S_i / (gm^2 T) with T the time to fall one threshold
    pair = [index for index, t in enumerate(devices) if net_of(t.gate) in ("INP", "INN")]
    side = {name: [i for i in pair if net_of(devices[i].gate) == name] for name in ("INP", "INN")}
    latch = [index for index, t in enumerate(devices)
             if net_of(t.source) in ("dp", "dn") and net_of(t.gate) in ("ap", "an")]
    threshold = sum(vth[i] for i in latch) / len(latch)
    crossing = [t for index, t in enumerate(time) if t > rise and t < FIRST + HIGH
                and (voltage["dp"][index] + voltage["dn"][index]) / 2 < vdd - threshold]
    if not crossing:
        raise MeasureError("DP and DN never fall one threshold in the first cycle")
    t_fall = crossing[0] - rise
    variance = sum(sum(psd[i] for i in side[name]) / sum(gm[i] for i in side[name]) ** 2 for name in side) / 2 / t_fall
    print(f"integration_ps = {t_fall * 1e12:.1f}")
    print(f"hand_estimate_lsb = {math.sqrt(variance) / lsb:.4f}")

    # NOISY DECISIONS AROUND THE 50% POINT
    text = netlist.splitlines()
    end = next(i for i, line in enumerate(text) if line.lower().startswith(f".ends {CELL}".lower()))
    # Gaussian trrandom samples held for NOISE_STEP have the white density of trnoise at that step, and
    # repeat with the deck's seed, where ngspice 45 draws trnoise afresh on every run.
    sources = [f"Itn{index} {t.drain} {t.source} dc 0 trrandom(2 {NOISE_STEP:g} 0 "
               f"{sample_rms(psd[index], NOISE_STEP):.4g} 0)" for index, t in enumerate(devices)]
    noisy_path = folder / "cells_noise.spice"
    noisy_path.write_text("\n".join(text[:end] + sources + text[end:]) + "\n")
    spacing = LEVEL_STEP * math.sqrt(variance)
    levels = [mu0 + (index - LEVELS // 2) * spacing for index in range(LEVELS)]
    corners, t = [(0.0, levels[0])], FIRST - PERIOD / 2
    for level in levels:
        corners += [(max(t, 1e-12), level), (t + REPEATS * PERIOD - 1e-12, level)]
        t += REPEATS * PERIOD
    stop = t
    plus, minus = waveform(corners, "vdd/2")
    run(FRAME.format(title="noise: decisions with device noise", header=header, netlist=noisy_path, first=FIRST,
                     high=HIGH, period=PERIOD, plus=plus, minus=minus, cell=CELL, step=f"{NOISE_STEP:g}",
                     stop=f"{stop:.6g}", max_step=f"{NOISE_STEP:g}", data="decisions.txt",
                     vectors="v(clk) v(inp)-v(inn) v(outp)"),
        folder, "decisions")
    time, (clock, differential, positive) = read_wrdata(folder / "decisions.txt", 3)
    counts = {index: [0, 0] for index in range(LEVELS)}
    for value, high in decisions(time, clock, positive, vdd, differential):
        index = round((value - levels[0]) / spacing)
        if not 0 <= index < LEVELS or abs(value - levels[index]) > 0.01 * spacing:
            raise MeasureError(f"a decision at {value:g} V lies between the levels")
        counts[index][0] += high
        counts[index][1] += 1
    points = [(levels[index], highs, total) for index, (highs, total) in counts.items()]
    if any(total < REPEATS - 1 for _, _, total in points):
        raise MeasureError(f"some levels got fewer than {REPEATS - 1} decisions: {[p[2] for p in points]}")
    mu, sigma = probit_fit(points)
    print(f"mu_lsb = {mu / lsb:.4f}")
    print(f"noise_lsb = {sigma / lsb:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, StopIteration, ValueError) as error:
        sys.exit(f"noise: {type(error).__name__}: {error}")
