"""Asynchronous SAR: nine bit slices, the comparator clock loop on VDDG, and the reset pulse, sampling-gate
drivers and DONE gate on VDD."""

from dataclasses import dataclass, field

from asaprim.cell import Cell
from asaprim.checks import LayoutError
from asaprim.dnl import HALVES
from asaprim.floorplan import TRUNK_WIDTH
from asaprim.magic import Box, Layout, snap
from asaprim.primitives.logic import Gate, LogicParams, logic_block

BITS = 9
DAC_BITS = [7, 6, 5, 4, 3, 2, 1, 0]            # the DAC bit that decision j switches, j = 0 to 7
SLICE_PORTS = ("TBPREV", "TB", "RDYB", "OUTP", "OUTN", "RST", "PH", "PL", "NH", "NL", "D", "DEC", "VDDG", "VSS")
PORTS = (["CLK", "ISO", "RDY", "OUTP", "OUTN", "CMPCLK", "SAMPLE", "SAMPLEB", "SHORT", "SHORTB", "DONE"]
         + [f"D{bit}" for bit in range(BITS - 1, -1, -1)] + list(HALVES) + ["VDD", "VDDG", "VSS"])

LINE_WIDTH = 400           # metal3 line over the blocks
LINE_PITCH = 800
LINE_END = 300             # a line past its last via
BLOCK_GAP = 1000           # between the substrate rings of two blocks


@dataclass(frozen=True)
class SarSizes:
    logic_n: float = 0.42
    logic_p: float = 0.84
    driver_n: float = 1.0              # DAC drivers, each bottom-plate half
    driver_p: float = 2.0
    buffer_n: float = 1.0              # RDYB and RST, each across the nine slices
    buffer_p: float = 2.0
    clock_n: float = 2.0               # CMPCLK into the comparator
    clock_p: float = 4.0
    gate_n: float = 1.0                # sampling and short gates
    gate_p: float = 2.0
    loop_p_l: float = 1.0              # the slow pull-up that sets the comparator's reset time
    pulse_n_l: float = 8.0             # the slow pull-down that sets the reset pulse
    pulse_cap_w: float = 4.0           # nfet load on the slow node of the reset pulse
    pulse_cap_l: float = 4.0


def slice_gates(s):
    """One decision: G selects the slice while the previous slice's token is set, its own is clear and RDY is
    high; the flags DP and DN take OUTP and OUTN on G; the token T follows once RDY has fallen."""
    n, p = s.logic_n, s.logic_p
    logic = dict(wn=n, wp=p)
    driver = dict(wn=s.driver_n, wp=s.driver_p)
    return (
        Gate("nor", "g", ("TBPREV", "T", "RDYB"), "G", **logic),
        Gate("aoi21", "fp", ("G", "OUTP", "DP"), "DPB", **logic),
        Gate("nor", "lp", ("RST", "DPB"), "DP", **logic),
        Gate("aoi21", "fn", ("G", "OUTN", "DN"), "DNB", **logic),
        Gate("nor", "ln", ("RST", "DNB"), "DN", **logic),
        Gate("nand", "dec", ("DPB", "DNB"), "DEC", **logic),
        Gate("aoi21", "tk", ("DEC", "RDYB", "T"), "TB", **logic),
        Gate("nor", "lt", ("RST", "TB"), "T", **logic),
        Gate("inv", "dph", ("DP",), "PH", **driver),
        Gate("inv", "dnl", ("DPB",), "NL", **driver),
        Gate("inv", "dpl", ("DNB",), "PL", **driver),
        Gate("inv", "dnh", ("DN",), "NH", **driver),
        Gate("inv", "code", ("DPB",), "D", **logic),
    )


def loop_gates(s):
    """The comparator clock on VDDG: high while converting, low from RDY until the delayed RDY has fallen, and
    held low once the last slice has decided."""
    logic = dict(wn=s.logic_n, wp=s.logic_p)
    return (
        Gate("inv", "rdyb", ("RDY",), "RDYB", wn=s.buffer_n, wp=s.buffer_p),
        Gate("inv", "slow", ("RDY",), "RDYS", wn=s.logic_n, wp=s.logic_p, lp=s.loop_p_l),
        Gate("inv", "rdyd", ("RDYS",), "RDYD", **logic),
        Gate("nor", "idle", ("RDY", "RDYD"), "IDLE", **logic),
        Gate("nand", "runb", ("CLK", "SAMPLEB"), "RUNB", **logic),
        Gate("nor", "go", ("RUNB", "DEC8"), "GO", **logic),
        Gate("nand", "clkb", ("IDLE", "GO"), "CMPCLKB", **logic),
        Gate("inv", "clk", ("CMPCLKB",), "CMPCLK", wn=s.clock_n, wp=s.clock_p),
        Gate("inv", "doneb", ("DEC8",), "DONERB", **logic),
    )


def control_gates(s):
    """The always-on part on VDD: CLK falling starts the reset pulse, which shorts the top plates and resets
    the slices; the sampling gates follow CLK low once the pulse is over; DONE passes only with CLK high and
    ISO low."""
    logic = dict(wn=s.logic_n, wp=s.logic_p)
    gate = dict(wn=s.gate_n, wp=s.gate_p)
    return (
        Gate("inv", "clkb", ("CLK",), "CLKB", **logic),
        Gate("inv", "slow", ("CLKB",), "SLOW", wn=s.logic_n, wp=s.logic_p, ln=s.pulse_n_l),
        Gate("ncap", "load", ("SLOW",), wn=s.pulse_cap_w, ln=s.pulse_cap_l),
        Gate("nand", "rstb", ("CLKB", "SLOW"), "SHORTB", **gate),
        Gate("inv", "rst", ("SHORTB",), "SHORT", wn=s.buffer_n, wp=s.buffer_p),
        Gate("nor", "sample", ("CLK", "SHORT"), "SAMPLE", **gate),
        Gate("inv", "sampleb", ("SAMPLE",), "SAMPLEB", **gate),
        Gate("nor", "done", ("DONERB", "CLKB", "ISO"), "DONE", **logic),
    )


SLICE = "sar_slice"
LOOP = "sar_loop"
CONTROL = "sar_control"


PROBES = ("DP", "DN", "T", "G")


def blocks(sizes=SarSizes()):
    parts = {
        SLICE: logic_block(LogicParams(SLICE, slice_gates(sizes), SLICE_PORTS, supply="VDDG")),
        LOOP: logic_block(LogicParams(LOOP, loop_gates(sizes), ("RDY", "CLK", "SAMPLEB", "DEC8", "RDYB",
                                                                 "CMPCLK", "DONERB", "VDDG", "VSS"),
                                      supply="VDDG")),
        CONTROL: logic_block(LogicParams(CONTROL, control_gates(sizes), ("CLK", "ISO", "DONERB", "SHORT",
                                                                          "SHORTB", "SAMPLE", "SAMPLEB", "DONE",
                                                                          "VDD", "VSS"),
                                         supply="VDD", p_device="pfet_01v8_hvt")),
    }
    parts[SLICE].probes = {net: net for net in PROBES}
    return parts


def slice_nets(index):
    """The sar's nets on the ports of slice index: its token goes to the next slice, and its flags drive the
    halves of the DAC bit that its decision sets."""
    nets = {"TBPREV": "VSS" if index == 0 else f"TB{index - 1}", "TB": f"TB{index}", "RDYB": "RDYB",
            "OUTP": "OUTP", "OUTN": "OUTN", "RST": "SHORT", "D": f"D{BITS - 1 - index}", "DEC": f"DEC{index}",
            "VDDG": "VDDG", "VSS": "VSS"}
    for port in ("PH", "PL", "NH", "NL"):
        nets[port] = f"{port[0]}{DAC_BITS[index]}{port[1]}" if index < len(DAC_BITS) else f"X{index}{port}"
    return nets


LOOP_NETS = {"RDY": "RDY", "CLK": "CLK", "SAMPLEB": "SAMPLEB", "DEC8": "DEC8", "RDYB": "RDYB", "CMPCLK": "CMPCLK",
             "DONERB": "DONERB", "VDDG": "VDDG", "VSS": "VSS"}
CONTROL_NETS = {net: net for net in ("CLK", "ISO", "DONERB", "SHORT", "SHORTB", "SAMPLE", "SAMPLEB", "DONE", "VDD",
                                     "VSS")}


@dataclass
class Lines:
    """Horizontal metal3 lines over a row of blocks, one a net, each reached by via2 on the blocks' trunks.
    Nets whose spans do not overlap share a height."""
    bottom: int
    spans: dict = field(default_factory=dict)       # net -> [x of each via]
    heights: dict = field(default_factory=dict)

    def reach(self, net, x):
        self.spans.setdefault(net, []).append(x)

    def pack(self, order):
        """Give each net a height, lowest first, in order."""
        taken = []          # (y, [(low, high)])
        for net in order:
            low, high = min(self.spans[net]) - LINE_END, max(self.spans[net]) + LINE_END
            for y, spans in taken:
                if all(high + LINE_PITCH <= other_low or low >= other_high + LINE_PITCH
                       for other_low, other_high in spans):
                    spans.append((low, high))
                    self.heights[net] = y
                    break
            else:
                y = self.bottom + len(taken) * LINE_PITCH
                taken.append((y, [(low, high)]))
                self.heights[net] = y
        return len(taken)

    def paint(self, layout):
        lines = {}
        for net, xs in self.spans.items():
            y = self.heights[net]
            for x in xs:
                layout.via("metal2", "metal3", x, y)
            lines[net] = layout.paint("metal3", Box(min(xs) - LINE_END, y - LINE_WIDTH // 2, max(xs) + LINE_END,
                                                    y + LINE_WIDTH // 2))
        return lines


def sar(sizes=SarSizes(), name="sar"):
    parts = blocks(sizes)
    cell = Cell(name, [], [], Layout(name), sizes)

    # BLOCKS LEFT TO RIGHT ON ONE BASELINE: CONTROL, LOOP, SLICES 0 TO 8
    placed, x = [], 0
    for part, instance, nets in ([(CONTROL, "XC", CONTROL_NETS), (LOOP, "XL", LOOP_NETS)]
                                 + [(SLICE, f"XS{index}", slice_nets(index)) for index in range(BITS)]):
        box = parts[part].layout.bbox()
        placed.append(cell.add(parts[part], instance, nets, x - box.x0, -box.y0))
        x += box.width + BLOCK_GAP
    layout = cell.layout

    # EVERY NET OF TWO OR MORE BLOCKS ON A METAL3 LINE, THE REST LABELLED ON THEIR TRUNK
    top = min(instance.port("VSS").box.y1 for instance in placed)
    blocks_of = {}
    for instance in placed:
        for port, net in instance.nets.items():
            blocks_of.setdefault(net, []).append(instance.port(port).box)
    lines = Lines(bottom=0)
    for net, boxes in blocks_of.items():
        if len(boxes) > 1 or net in ("CLK", "ISO", "RDY", "OUTP", "OUTN", "VDDG", "VSS"):
            for box in boxes:
                lines.reach(net, snap((box.x0 + box.x1) // 2))
    low = max(box.y0 for boxes in blocks_of.values() for box in boxes)
    high = min(box.y1 for boxes in blocks_of.values() for box in boxes)
    lines.bottom = snap(low + LINE_PITCH)
    count = lines.pack(sorted(lines.spans, key=lambda net: -len(lines.spans[net])))
    if lines.bottom + count * LINE_PITCH > high:
        raise LayoutError(f"{name}: {count} metal3 lines do not fit over the trunks")
    painted = lines.paint(layout)
    for net in PORTS:
        if net in painted:
            layout.label(net, "metal3", painted[net], port=True)
        else:
            box = blocks_of[net][0]
            layout.label(net, "metal2", box, port=True)
    cell.take_ports(PORTS)
    cell.probes = {}
    for index in range(BITS):
        for net in PROBES:
            cell.probes[f"{net}{index}"] = cell.inner(f"XS{index}", net)
    return cell
