"""StrongARM comparator with inverter-buffered NOR output latch and a ready signal that waits for it."""

from dataclasses import dataclass

from asaprim.cell import Cell
from asaprim.checks import LayoutError, check_choice, check_count, check_device, check_part
from asaprim.floorplan import (BUS_OVERLAP, INTO_RING, ROW_GAP, TRUNK_PITCH, TRUNK_WIDTH, Trunks, ring_around, run_out,
                               snap, stack, trunk_slots, union)
from asaprim.magic import Box, Layout
from asaprim.primitives.mos import PairParams, pair_segment
from asaprim.primitives.row import Segment, draw_row

from .render import render

PORTS = ["INP", "INN", "CLK", "OUTP", "OUTN", "RDY", "VDD", "VSS"]
STRAP_GAP = 600          # the top of the rows to the first metal3 strap
STRAP_PITCH = 700
STRAP_HALF = 165         # half the width of a strap
STRAP_REACH = 185        # a trunk past its strap's centre line
SIDE_REACH = {"L": "right", "R": "left"}      # the way a half row's bus runs to its trunk
CHANNEL_ORDER = ("DP", "DN", "AN", "AP", "BP", "OUTP", "OUTN", "QN", "QP")     # left trunks, outer to inner
OUTPUT_NETS = ("OUTP", "OUTN")


@dataclass(frozen=True)
class ComparatorParams:
    pair: PairParams = PairParams("nfet_01v8", 4.0, 0.3, fingers=4, dummies=1)
    tail_w: float = 4.0
    tail_fingers: int = 2
    latch_n_w: float = 2.0            # cross-coupled nfet, each side
    latch_p_w: float = 2.0            # cross-coupled pfet, each side
    latch_fingers: int = 2
    reset_w: float = 1.0
    equalizer_w: float = 1.0           # reset shorts AP-AN and AP-DP in one half, AN-AP and AN-DN in the other
    logic_n_w: float = 1.0
    logic_p_w: float = 1.0
    nor_p_w: float = 2.0               # series pull-up of the output latch, which sets the rising output's delay
    l: float = 0.15
    name: str = "comparator"

    def check(self):
        check_part(self.pair, "pair")
        check_choice(self.pair.device, "pair.device", ("nfet_01v8",))
        for what in ("tail_fingers", "latch_fingers"):
            value = getattr(self, what)
            check_count(value, what, 2)
            if value % 2:
                raise LayoutError(f"{what} = {value}: must be even, half on each side of the mirror")
        for what in ("tail_w", "latch_n_w", "reset_w", "equalizer_w", "logic_n_w"):
            check_device("nfet_01v8" if what != "reset_w" and what != "equalizer_w" else "pfet_01v8",
                         getattr(self, what), self.l, ("device", what, "l"))
        for what in ("latch_p_w", "logic_p_w", "nor_p_w"):
            check_device("pfet_01v8", getattr(self, what), self.l, ("device", what, "l"))

    def ports(self):
        return list(PORTS)


SWAP = {"DP": "DN", "AP": "AN", "BP": "BN", "OUTP": "OUTN", "QP": "QN", "INP": "INN"}
SWAP.update({value: key for key, value in SWAP.items()})


def swapped(net):
    return SWAP.get(net, net)


def _mirror_segments(segments):
    return [Segment([swapped(n) for n in s.gates], [None if n is None else swapped(n) for n in s.sd], s.w, s.l)
            for s in segments]


def _rows(p):
    """Rows bottom to top; each but the input row is a left half, drawn again mirrored with P and N nets swapped."""
    nets = {"DA": "DP", "DB": "DN", "GA": "INP", "GB": "INN", "S": "TAIL", "B": "VSS"}
    pair_gates, pair_sd = pair_segment(p.pair, nets)
    half_tail = p.tail_fingers // 2
    tail_sd = ["VSS" if i % 2 == 0 else "TAIL" for i in range(half_tail + 1)]
    tail_gates = ["VSS"] + ["CLK"] * half_tail
    tail_left = Segment(tail_gates, ["VSS"] + tail_sd, w=p.tail_w, l=p.l)
    tail_right = Segment(tail_gates[::-1], tail_sd[::-1] + ["VSS"], w=p.tail_w, l=p.l)
    input_row = ("input", "nfet_01v8", p.pair.w, p.pair.l,
                 [tail_left, Segment(pair_gates, pair_sd), tail_right],
                 ["VSS", "DP", "TAIL", "DN", "VSS"], ["INP", "CLK", "INN"])

    half = p.latch_fingers
    latch_sd = ["DP"] + ["AN" if i % 2 == 0 else "DP" for i in range(half)]
    latch_n = ("latchn", "nfet_01v8", p.latch_n_w, p.l,
               [Segment(["DP"] + ["AP"] * half + [latch_sd[-1]], ["DP"] + latch_sd + [latch_sd[-1]])],
               ["DP", "AN"], ["AP"])

    latch_p_sd = ["VDD"] + ["AN" if i % 2 == 0 else "VDD" for i in range(half)]
    pfets = ("pfets", "pfet_01v8", p.latch_p_w, p.l, [
        Segment(["OUTN", "BP"], ["OUTP", None, "VDD"], w=p.nor_p_w),
        Segment(["AP", "QP"], ["BP", "VDD", "RDY"], w=p.logic_p_w),
        Segment(["BP", "OUTN"], ["QP", "VDD", "QP"], w=p.logic_p_w),
        Segment(["VDD"] + ["AP"] * half + [latch_p_sd[-1]], ["VDD"] + latch_p_sd + [latch_p_sd[-1]]),
        Segment(["CLK", "CLK"], ["AN", "VDD", "DP"], w=p.reset_w),
        Segment(["CLK", "CLK"], ["AP", "AN", "DN"], w=p.equalizer_w),
    ], ["VDD", "OUTP", "BP", "QP", "RDY", "AN", "AP", "DP", "DN"], ["CLK", "AP", "QP", "BP", "OUTN"])

    logic = ("logicn", "nfet_01v8", p.logic_n_w, p.l, [
        Segment(["OUTN", "BP", "AP"], ["VSS", "OUTP", "VSS", "BP"]),
        Segment(["BP", "OUTN"], ["VSS", None, "QP"]),
        Segment(["QP", "QN"], ["VSS", None, "RDY"]),
    ], ["VSS", "OUTP", "BP", "QP", "RDY"], ["OUTN", "BP", "AP", "QP", "QN"])
    return input_row, latch_n, pfets, logic


def _draw(spec, mirrored=False):
    name, device, w, l, segments, top, bottom = spec
    if mirrored:
        segments, top, bottom = _mirror_segments(segments), [swapped(n) for n in top], [swapped(n) for n in bottom]
    return draw_row(name + ("_r" if mirrored else ""), device, w, l, segments, top_nets=top, bottom_nets=bottom)


def _trunk_nets(halves):
    """Nets with buses in two or more rows: those of a P/N pair get a trunk each side of the channel, listed
    by their left one, and the others a trunk in the middle."""
    rows_of = {}
    for index, half in enumerate(halves):
        for row in half:
            for net, _ in row.buses():
                rows_of.setdefault(net, set()).add(index)
    left_nets, centre_nets = [], []
    for net, rows in rows_of.items():
        if net in ("VSS", "VDD") or len(rows) < 2:
            continue
        if swapped(net) == net:
            centre_nets.append(net)
        elif net not in left_nets and any(net in half[0].top or net in half[0].bottom for half in halves[1:]):
            left_nets.append(net)

    # The outputs dip when AP and AN fall, and only the high one can, so an output trunk next to a latch
    # node gives a kick that follows the last decision. The buffer trunk, held low, sits between them.
    left_nets.sort(key=lambda net: CHANNEL_ORDER.index(net) if net in CHANNEL_ORDER else len(CHANNEL_ORDER))

    # CLK swings at the start of every evaluation, so its trunk sits on the axis of the mirror, with an
    # empty slot across from RDY
    centre_nets = [net for net in centre_nets if net != "CLK"]
    if "CLK" in rows_of and len(rows_of["CLK"]) > 1:
        half = (len(centre_nets) + 1) // 2
        centre_nets = centre_nets[:half] + ["CLK"] + centre_nets[half:]
        centre_nets += [None] * (2 * half + 1 - len(centre_nets))
    return left_nets, centre_nets


def _positions(left_nets, centre_nets):
    """Each trunk's x, keyed by side ('L', 'R' or 'C') and net, and the half width of the channel."""
    slots = len(left_nets) * 2 + len(centre_nets)
    first = -(slots * TRUNK_PITCH) // 2 + TRUNK_PITCH // 2
    position = {}
    for net, x in zip(left_nets, trunk_slots(first, len(left_nets))):
        position[("L", net)] = x
        position[("R", swapped(net))] = -x
    for net, x in zip(centre_nets, trunk_slots(first + len(left_nets) * TRUNK_PITCH, len(centre_nets))):
        if net is not None:
            position[("C", net)] = x
    return position, snap((slots * TRUNK_PITCH) // 2 + ROW_GAP // 2)


def _connect(layout, placed, trunks, channel_half):
    """Every bus to its trunks: the centred input row's buses already cross the channel; a half row's bus of a
    net without a P/N twin crosses the channel on metal1 to the middle trunk, and the others run to their
    side's trunk."""
    for line in placed:
        for piece in line:
            side = "R" if piece.mirrored else "L"
            for net, bus in piece.buses():
                if len(line) == 1:
                    keys, reach = [("L", net), ("R", net), ("C", net)], None
                elif swapped(net) == net:
                    layout.paint("metal1", Box(-channel_half - BUS_OVERLAP, bus.y0, channel_half + BUS_OVERLAP, bus.y1))
                    keys, reach = [("C", net)], None
                else:
                    keys, reach = [(side, net)], SIDE_REACH[side]
                for key in keys:
                    if key in trunks.positions:
                        trunks.connect(layout, key, bus, reach)


def _straps(layout, trunks, left_nets):
    """Metal3 straps over the rows joining each net's left and right trunks. The output straps go lowest, and
    span only the inner slots. The latch-node trunks all run up to the last strap, so each one has its mirror
    image as a neighbour all the way up."""
    strapped = [net for net in left_nets if ("R", net) in trunks.positions]
    strapped.sort(key=lambda net: (net not in OUTPUT_NETS, left_nets.index(net)))
    strap_y = layout.bbox().y1 + STRAP_GAP
    latch_top = strap_y + (len(strapped) - 1) * STRAP_PITCH + STRAP_REACH
    metal2 = trunks.paint(layout, {(side, net): latch_top for net in strapped if net not in OUTPUT_NETS
                                   for side in ("L", "R")})
    for index, net in enumerate(strapped):
        y = strap_y + index * STRAP_PITCH
        for key in (("L", net), ("R", net)):
            x = trunks.positions[key]
            layout.via("metal2", "metal3", x, y)
            layout.paint("metal2", Box(x - TRUNK_WIDTH // 2, metal2[key].y0, x + TRUNK_WIDTH // 2, y + STRAP_REACH))
        x_left, x_right = sorted(trunks.positions[(side, net)] for side in ("L", "R"))
        layout.paint("metal3", Box(x_left - STRAP_HALF, y - STRAP_HALF, x_right + STRAP_HALF, y + STRAP_HALF))
    return metal2


def _supplies(layout, placed, pfet_index):
    """The nwell ring around the pfet rows and the substrate ring around everything, with the supply buses run
    out onto them; returns a VDD and a VSS bus to label."""
    pfets = placed[pfet_index]
    inner = ring_around(layout, union(piece.box() for piece in pfets), "n", "VDD")
    for piece in pfets:
        run_out(layout, piece.bus("VDD"), inner.x1 + INTO_RING if piece.mirrored else inner.x0 - INTO_RING)
    outer = ring_around(layout, layout.bbox(), "p", "VSS")
    for line in placed:
        for piece in line:
            for net, bus in piece.buses():
                if net != "VSS":
                    continue
                if piece.mirrored or len(line) == 1:
                    run_out(layout, bus, outer.x1 + INTO_RING)
                if not piece.mirrored:
                    run_out(layout, bus, outer.x0 - INTO_RING)
                vss = bus
    return pfets[-1].bus("VDD"), vss


def comparator(params=ComparatorParams()):
    params.check()
    layout = Layout(params.name)
    specs = _rows(params)
    pfet_index = 2
    halves = [[_draw(specs[0])]] + [[_draw(spec), _draw(spec, mirrored=True)] for spec in specs[1:]]
    left_nets, centre_nets = _trunk_nets(halves)
    position, channel_half = _positions(left_nets, centre_nets)

    # ROWS: THE INPUT ROW CENTRED, THE OTHERS EACH SIDE OF THE CHANNEL, THE PFETS IN THEIR NWELL RING
    groups = [[(halves[0][0], snap(-halves[0][0].width // 2), False)]]
    groups += [[(left, -channel_half - left.width, False), (right, channel_half + right.width, True)]
               for left, right in halves[1:]]
    placed = stack(layout, groups, well={pfet_index, pfet_index + 1})
    trunks = Trunks(position)
    _connect(layout, placed, trunks, channel_half)
    metal2 = _straps(layout, trunks, left_nets)
    vdd, vss = _supplies(layout, placed, pfet_index)

    for port in PORTS:
        if port in ("VDD", "VSS"):
            layout.label(port, "metal1", vdd if port == "VDD" else vss, port=True)
        elif port in ("INP", "INN"):
            layout.label(port, "metal1", placed[0][0].bus(port), port=True)
        else:
            key = next(key for key in (("C", port), ("L", port), ("R", port)) if key in metal2)
            layout.label(port, "metal2", metal2[key], port=True)
    return Cell.from_layout(params.name, PORTS, [], layout, params, schematic=comparator_netlist(params))


def comparator_netlist(params=ComparatorParams()):
    return render("comparator.spice.j2", p=params, name=params.name, ports=PORTS)
