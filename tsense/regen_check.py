"""Regeneration tau two ways on the comparator schematic: the transient fit, and C/G of the latch at its
metastable point from the differential admittance, evaluated at the regeneration frequency."""

import math
import re

from asaprim import analysis, measure, ngspice

from .benches import DECKS
from .comparator import ComparatorParams, comparator_netlist
from .render import render

PROBE_PORTS = "INP INN CLK OUTP OUTN RDY VDD VSS AP AN"

ADMITTANCE = """metastable latch admittance
{header}
{netlist}
Vdd vdd 0 {vdd}
Vclk clk 0 {vdd}
Vp inp 0 {half}
Vn inn 0 {half}
Xdut inp inn clk outp outn rdy vdd 0 ap an comparator_probe
Ip 0 ap dc 0 ac 1
In 0 an dc 0 ac 1 180
.control
ac lin 1 {frequency} {frequency}
let y = 2 / (v(ap) - v(an))
let g_s = real(-real(y))
let c_f = real(imag(y) / (2 * pi * frequency))
print g_s c_f
.endc
"""


def transient_tau(folder, corner="tt", vdd=1.8, params=ComparatorParams()):
    template, values = DECKS["regen.sp"]
    deck = render(template, **values)
    title, body = deck.split("\n", 1)
    deck = "\n".join([title, ngspice.header(corner), f".param vdd={vdd}", comparator_netlist(params), body])
    ngspice.run(deck, folder)
    time, (clock, first, second) = measure.read_wrdata(folder / "regen.txt", 3)
    start = measure.crossings(time, clock, vdd / 2)[-1]
    return measure.regeneration_tau(time, first, second, start)


def admittance_tau(log, source="the admittance run"):
    """C / G of the latch from the c_f and g_s lines of an admittance run's log: (tau, c_f, g_s)."""
    found = ngspice.values(log)
    missing = [name for name in ("c_f", "g_s") if name not in found]
    if missing:
        raise measure.MeasureError(f"{source} prints no {' and no '.join(missing)}")
    capacitance, conductance = found["c_f"], found["g_s"]
    try:
        return analysis.latch_tau(capacitance, conductance), capacitance, conductance
    except ValueError as error:
        raise measure.MeasureError(f"{source}: {error}") from None


def metastable_tau(folder, corner="tt", vdd=1.8, params=ComparatorParams(), guess=25e-12, rounds=2):
    """C / G at s = j / tau, iterated from a guess, with AP and AN brought out as ports."""
    if rounds < 1:
        raise measure.MeasureError(f"{rounds} rounds of the admittance run, at least one is needed")
    netlist = comparator_netlist(params)
    netlist = re.sub(r"(?m)^\.subckt comparator .*$", f".subckt comparator_probe {PROBE_PORTS}", netlist)
    netlist = netlist.replace(".ends comparator", ".ends comparator_probe")
    tau = guess
    for round_ in range(rounds):
        frequency = 1 / (2 * math.pi * tau)
        deck = ADMITTANCE.format(header=ngspice.header(corner), netlist=netlist, vdd=vdd, half=vdd / 2,
                                 frequency=f"{frequency:.4g}")
        run = folder / f"round{round_}"
        tau, capacitance, conductance = admittance_tau(ngspice.run(deck, run), f"the admittance run in {run}")
    return tau, capacitance, conductance
