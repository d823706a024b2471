"""Asynchronous SAR: nine bit slices, the comparator clock loop on VDDG, and the reset pulse, sampling-gate
drivers and DONE gate on VDD."""

from dataclasses import dataclass, replace

from asaprim.dnl import HALVES
from asaprim.primitives.logic import Domain, Gate, LogicParams, logic_block

BITS = 9
DAC_BITS = [7, 6, 5, 4, 3, 2, 1, 0]            # the DAC bit that decision j switches, j = 0 to 7
PORTS = (["CLK", "ISO", "RDY", "OUTP", "OUTN", "CMPCLK", "SAMPLE", "SAMPLEB", "SHORT", "SHORTB", "DONE"]
         + [f"D{bit}" for bit in range(BITS - 1, -1, -1)] + list(HALVES) + ["VDD", "VDDG", "VSS"])
PROBES = ("DP", "DN", "T", "G")


@dataclass(frozen=True)
class SarSizes:
    logic_n: float = 0.42
    logic_p: float = 0.84
    driver_n: float = 1.0              # DAC drivers, each bottom-plate half
    driver_p: float = 2.0
    buffer_fingers: int = 2            # SHORT across the nine slices, each finger a driver's size
    output_fingers: int = 3            # OUTP and OUTN across the slices
    ready_fingers: int = 4             # RDYB across the slices
    clock_fingers: int = 2             # CMPCLK into the comparator
    flag_n: float = 0.84               # set path of a flag: AOI pull-down and NOR pull-up
    flag_p: float = 1.68
    gate_n: float = 1.0                # sampling and short gates
    gate_p: float = 2.0
    pulse_l: float = 8.0               # the slow inverter that sets the reset pulse
    pulse_cap_w: float = 1.0           # nfet load on its output
    pulse_cap_l: float = 3.6


def slice_gates(s, index):
    """One decision: G selects the slice while the previous slice's token is set, its own is clear and RDY is
    high; the flags DP and DN take OUTP and OUTN on G; the token T follows once RDY has fallen."""
    logic = dict(wn=s.logic_n, wp=s.logic_p)
    driver = dict(wn=s.driver_n, wp=s.driver_p)
    flag_set = dict(wn=s.flag_n, wp=s.logic_p)
    flag_out = dict(wn=s.logic_n, wp=s.flag_p)
    net = lambda name: f"{name}{index}"
    gate = lambda kind, name, inputs, output, sizes: Gate(kind, f"s{index}{name}", inputs, output, **sizes)
    select = ("T", "RDYB") if index == 0 else (f"TB{index - 1}", "T", "RDYB")
    halves = [f"{side}{DAC_BITS[index]}{half}" if index < len(DAC_BITS) else f"X{index}{side}{half}"
              for side, half in (("P", "H"), ("N", "L"), ("P", "L"), ("N", "H"))]
    local = lambda names: tuple(net(name) if name in ("T", "G", "DP", "DPB", "DN", "DNB", "DEC", "TB") else
                                "OUTPX" if name == "OUTP" else "OUTNX" if name == "OUTN" else
                                "SHORT" if name == "RST" else name for name in names)
    return (
        gate("nor", "g", local(select), net("G"), logic),
        gate("aoi21", "fp", local(("G", "OUTP", "DP")), net("DPB"), flag_set),
        gate("nor", "lp", local(("RST", "DPB")), net("DP"), flag_out),
        gate("aoi21", "fn", local(("G", "OUTN", "DN")), net("DNB"), flag_set),
        gate("nor", "ln", local(("RST", "DNB")), net("DN"), flag_out),
        gate("nand", "dec", local(("DPB", "DNB")), net("DEC"), logic),
        gate("aoi21", "tk", local(("DEC", "RDYB", "T")), net("TB"), logic),
        gate("nor", "lt", local(("RST", "TB")), net("T"), logic),
        gate("inv", "dph", local(("DP",)), halves[0], driver),
        gate("inv", "dnl", local(("DPB",)), halves[1], driver),
        gate("inv", "dpl", local(("DNB",)), halves[2], driver),
        gate("inv", "dnh", local(("DN",)), halves[3], driver),
        gate("inv", "code", local(("DPB",)), f"D{BITS - 1 - index}", logic),
    )


def loop_gates(s):
    """The comparator clock on VDDG: high while converting, low from RDY until RDY has fallen again and
    RDYB has followed it to the loop, and held low once the last slice has decided. OUTP, OUTN and RDY are buffered onto the lines
    across the slices, RDY through one stage more, so that RDYB reaches a slice after the outputs. The clock
    falls only once RDYB has fallen at the loop, so RDYB stays low at the slices for the whole round trip
    whatever the comparator's own reset delay, long enough for the selected slice to set its flag."""
    logic = dict(wn=s.logic_n, wp=s.logic_p)
    line = dict(wn=s.driver_n, wp=s.driver_p, fingers=s.output_fingers)
    return (
        Gate("inv", "opa", ("OUTP",), "OPA", wn=2 * s.logic_n, wp=2 * s.logic_p),
        Gate("inv", "opx", ("OPA",), "OUTPX", **line),
        Gate("inv", "ona", ("OUTN",), "ONA", wn=2 * s.logic_n, wp=2 * s.logic_p),
        Gate("inv", "onx", ("ONA",), "OUTNX", **line),
        Gate("inv", "rda", ("RDY",), "RDA", **logic),
        Gate("inv", "rdm", ("RDA",), "RDM", wn=s.driver_n, wp=s.driver_p),
        Gate("inv", "rdyb", ("RDM",), "RDYB", wn=s.driver_n, wp=s.driver_p, fingers=s.ready_fingers),
        Gate("inv", "rdyf", ("RDYB",), "RDYF", **logic),
        Gate("inv", "idle", ("RDYF",), "IDLE", **logic),
        Gate("nand", "runb", ("CLK", "SAMPLEB"), "RUNB", **logic),
        Gate("nor", "go", ("RUNB", f"DEC{BITS - 1}"), "GO", **logic),
        Gate("nand", "clkb", ("IDLE", "GO"), "CMPCLKB", wn=2 * s.logic_n, wp=2 * s.logic_p),
        Gate("inv", "clk", ("CMPCLKB",), "CMPCLK", wn=s.driver_n, wp=s.driver_p, fingers=s.clock_fingers),
        Gate("inv", "doneb", (f"DEC{BITS - 1}",), "DONERB", **logic),
    )


def control_gates(s):
    """The always-on part on VDD: CLK falling starts the reset pulse, which shorts the top plates and resets
    the slices, and the sampling gates follow CLK low once the pulse is over. SAMPLE also pulses as CLK falls,
    before SHORT is up. DONE passes only with CLKB and ISO low, so ISO must stay high after CLK falls until
    CLKB has risen."""
    logic = dict(wn=s.logic_n, wp=s.logic_p)
    gate = dict(wn=s.gate_n, wp=s.gate_p)
    return (
        Gate("inv", "clkb", ("CLK",), "CLKB", **logic),
        Gate("inv", "slow", ("CLKB",), "SLOW", wn=s.logic_n, wp=s.logic_p, l=s.pulse_l),
        Gate("ncap", "load", ("SLOW",), wn=s.pulse_cap_w, l=s.pulse_cap_l),
        Gate("nand", "rstb", ("CLKB", "SLOW"), "SHORTB", **gate),
        Gate("inv", "rst", ("SHORTB",), "SHORT", wn=s.driver_n, wp=s.driver_p, fingers=s.buffer_fingers),
        Gate("nor", "sample", ("CLK", "SHORT"), "SAMPLE", **gate),
        Gate("inv", "sampleb", ("SAMPLE",), "SAMPLEB", **gate),
        Gate("nor", "done", ("DONERB", "CLKB", "ISO"), "DONE", **logic),
    )


def sar(sizes=SarSizes(), name="sar"):
    """One row: the control on VDD at the left, then the loop and the nine slices on VDDG."""
    control = tuple(replace(gate, name=f"c{gate.name}") for gate in control_gates(sizes))
    converter = tuple(replace(gate, name=f"l{gate.name}") for gate in loop_gates(sizes))
    for index in range(BITS):
        converter += slice_gates(sizes, index)
    params = LogicParams(name, (Domain("VDD", control, "pfet_01v8_hvt"), Domain("VDDG", converter)), tuple(PORTS))
    cell = logic_block(params)
    cell.probes = {f"{net}{index}": f"{net}{index}" for net in PROBES for index in range(BITS)}
    return cell
