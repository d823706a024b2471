"""StrongARM comparator with an SR output latch and a ready NAND."""

from dataclasses import dataclass

from asaprim.cell import Cell
from asaprim.magic import Box, Layout, nm
from asaprim.primitives.guard import CLEARANCE, GuardRingParams, draw_guard_ring
from asaprim.primitives.mos import PairParams, pair_segment
from asaprim.primitives.row import Segment, draw_row
from asaprim.render import render

PORTS = ["INP", "INN", "CLK", "OUTP", "OUTN", "RDY", "VDD", "VSS"]
ROW_GAP = 500
TRUNK_PITCH = 400
TRUNK_WIDTH = 260


@dataclass(frozen=True)
class ComparatorParams:
    pair: PairParams = PairParams("nfet_01v8", 4.0, 0.3, fingers=4, dummies=1)
    tail_w: float = 4.0
    tail_fingers: int = 2
    latch_n_w: float = 2.0            # cross-coupled nfet, each side
    latch_p_w: float = 2.0            # cross-coupled pfet, each side
    latch_fingers: int = 2
    reset_w: float = 1.0
    logic_n_w: float = 1.0
    logic_p_w: float = 1.0
    l: float = 0.15
    name: str = "comparator"

    def check(self):
        self.pair.check()
        for value, what in ((self.tail_fingers, "tail fingers"), (self.latch_fingers, "latch fingers")):
            if not isinstance(value, int) or value < 1 or value % 2:
                raise ValueError(f"{what} must be a positive even whole number, not {value!r}")


def _rows(p):
    """The four rows, bottom to top: input pair and tail, nfet latch, pfets, output logic nfets."""
    nets = {"DA": "DP", "DB": "DN", "GA": "INP", "GB": "INN", "S": "TAIL", "B": "VSS"}
    pair_gates, pair_sd = pair_segment(p.pair, nets)
    tail = Segment(["VSS"] + ["CLK"] * p.tail_fingers + ["VSS"],
                   ["VSS"] + ["VSS" if i % 2 == 0 else "TAIL" for i in range(p.tail_fingers + 1)] + ["VSS"],
                   w=p.tail_w, l=p.l)
    input_row = draw_row("input", "nfet_01v8", p.pair.w, p.pair.l, [tail, Segment(pair_gates, pair_sd)],
                         top_nets=["VSS", "TAIL", "DP", "DN"], bottom_nets=["CLK", "INP", "INN"])

    half = p.latch_fingers

    def latch(gate, drain, source):
        sd = [source] + [drain if i % 2 == 0 else source for i in range(half)]
        return Segment([source] + [gate] * half + [source], [source] + sd + [source])

    latch_row = draw_row("latchn", "nfet_01v8", p.latch_n_w, p.l,
                         [latch("AP", "AN", "DP"), latch("AN", "AP", "DN")],
                         top_nets=["DP", "AN", "AP", "DN"], bottom_nets=["AP", "AN"])

    def pfet_latch(gate, drain):
        sd = ["VDD"] + [drain if i % 2 == 0 else "VDD" for i in range(half)]
        return [gate] * half, sd

    left_gates, left_sd = pfet_latch("AP", "AN")
    right_gates, right_sd = pfet_latch("AN", "AP")
    pfets = [
        Segment(["CLK", "CLK"], ["DP", "VDD", "AN"], w=p.reset_w),
        Segment(["VDD"] + left_gates + right_gates + ["VDD"], ["VDD"] + left_sd + right_sd[1:] + ["VDD"],
                w=p.latch_p_w),
        Segment(["CLK", "CLK"], ["AP", "VDD", "DN"], w=p.reset_w),
        Segment(["AN", "OUTN"], ["OUTP", "VDD", "OUTP"], w=p.logic_p_w),
        Segment(["AP", "OUTP"], ["OUTN", "VDD", "OUTN"], w=p.logic_p_w),
        Segment(["AP", "AN"], ["RDY", "VDD", "RDY"], w=p.logic_p_w),
    ]
    pfet_row = draw_row("pfets", "pfet_01v8", p.latch_p_w, p.l, pfets,
                        top_nets=["VDD", "DP", "AN", "AP", "DN", "OUTP", "OUTN", "RDY"],
                        bottom_nets=["CLK", "AP", "AN", "OUTN", "OUTP"])

    logic = [
        Segment(["OUTN", "AN"], ["VSS", None, "OUTP"]),
        Segment(["OUTP", "AP"], ["VSS", None, "OUTN"]),
        Segment(["AP", "AN", "AP", "AN"], ["VSS", None, "RDY", None, "VSS"]),
    ]
    logic_row = draw_row("logicn", "nfet_01v8", p.logic_n_w, p.l, logic,
                         top_nets=["VSS", "OUTP", "OUTN", "RDY"], bottom_nets=["OUTN", "AN", "OUTP", "AP"])
    return input_row, latch_row, pfet_row, logic_row


def comparator(params=ComparatorParams()):
    params.check()
    layout = Layout(params.name)
    rows = _rows(params)
    pfet_index = 2
    ring_space = nm(CLEARANCE) + nm(0.41) + nm(0.18) + nm(0.34) + ROW_GAP

    # ROW PLACEMENT
    placed, y = [], 0
    for index, row in enumerate(rows):
        box = row.layout.bbox()
        if index == pfet_index or index == pfet_index + 1:
            y += ring_space
        dy = y - box.y0
        layout.place(row.layout, 0, dy)
        placed.append((row, dy))
        y = box.y1 + dy + ROW_GAP
    width = max(row.width for row in rows)

    # TRUNKS
    buses = {}
    for row, dy in placed:
        for net, bus in row.buses():
            buses.setdefault(net, []).append((row, bus.moved(0, dy)))
    trunk_nets = [net for net, found in buses.items() if len(found) > 1]
    channel = width + ROW_GAP
    trunk_x = {net: channel + TRUNK_WIDTH // 2 + index * TRUNK_PITCH for index, net in enumerate(trunk_nets)}
    channel_end = channel + len(trunk_nets) * TRUNK_PITCH
    trunks = {}
    for net in trunk_nets:
        x = trunk_x[net]
        ys = []
        for row, bus in buses[net]:
            layout.paint("metal1", Box(bus.x1, bus.y0, channel_end, bus.y1))
            centre = (bus.y0 + bus.y1) // 2
            centre -= centre % 5
            layout.via("metal1", "metal2", x, centre)
            ys.append(centre)
        trunks[net] = layout.paint("metal2", Box(x - TRUNK_WIDTH // 2, min(ys) - 160,
                                                 x + TRUNK_WIDTH // 2, max(ys) + 160))

    # NWELL TAP RING AROUND THE PFETS
    pfet_row, pfet_dy = placed[pfet_index]
    pbox = pfet_row.layout.bbox().moved(0, pfet_dy)
    pbox = Box(pbox.x0, pbox.y0, channel_end, pbox.y1)
    inner = pbox.grown(nm(CLEARANCE))
    nring = GuardRingParams("n", tuple(v / 1000 for v in (inner.x0, inner.y0, inner.x1, inner.y1)), net="VDD")
    draw_guard_ring(layout, nring, content=pbox, label=False)
    for net in ("VDD",):
        bus = pfet_row.bus(net).moved(0, pfet_dy)
        layout.paint("metal1", Box(inner.x0 - 100, bus.y0, bus.x1, bus.y1))

    # SUBSTRATE TAP RING AROUND EVERYTHING
    content = layout.bbox()
    outer_inner = content.grown(nm(CLEARANCE))
    pring = GuardRingParams("p", tuple(v / 1000 for v in (outer_inner.x0, outer_inner.y0,
                                                          outer_inner.x1, outer_inner.y1)), net="VSS")
    draw_guard_ring(layout, pring, content=content, label=False)
    for row, dy in placed:
        if "VSS" in row.top:
            bus = row.top["VSS"].moved(0, dy)
            layout.paint("metal1", Box(outer_inner.x0 - 100, bus.y0, bus.x0, bus.y1))

    # PORT LABELS
    input_row, input_dy = placed[0]
    for port in PORTS:
        if port in trunks:
            layout.label(port, "metal2", trunks[port], port=True)
        elif port == "VDD":
            layout.label(port, "metal1", pfet_row.bus("VDD").moved(0, pfet_dy), port=True)
        else:
            row, dy = next((row, dy) for row, dy in placed if port in row.top or port in row.bottom)
            layout.label(port, "metal1", row.bus(port).moved(0, dy), port=True)
    return Cell(params.name, PORTS, [], layout, params, schematic=comparator_netlist(params))


def comparator_netlist(params=ComparatorParams()):
    return render("comparator.spice.j2", p=params, name=params.name, ports=PORTS)
