"""StrongARM comparator with inverter-buffered NOR output latch and a ready signal that waits for it."""

from dataclasses import dataclass

from asaprim.cell import Cell
from asaprim.magic import Box, Layout, nm
from asaprim.primitives.guard import CLEARANCE, GuardRingParams, draw_guard_ring
from asaprim.primitives.mos import PairParams, pair_segment
from asaprim.primitives.row import Segment, draw_row
from asaprim.render import render

PORTS = ["INP", "INN", "CLK", "OUTP", "OUTN", "RDY", "VDD", "VSS"]
ROW_GAP = 500
TRUNK_PITCH = 460
TRUNK_WIDTH = 260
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
        self.pair.check()
        for value, what in ((self.tail_fingers, "tail fingers"), (self.latch_fingers, "latch fingers")):
            if not isinstance(value, int) or value < 1 or value % 2:
                raise ValueError(f"{what} must be a positive even whole number, not {value!r}")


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


def _centred(value):
    return value - value % 5


def comparator(params=ComparatorParams()):
    params.check()
    layout = Layout(params.name)
    specs = _rows(params)
    pfet_index = 2
    ring_space = nm(CLEARANCE) + nm(0.41) + nm(0.18) + nm(0.34) + ROW_GAP

    # HALF ROWS
    halves = []
    for index, spec in enumerate(specs):
        if index == 0:
            halves.append((_draw(spec), None))
        else:
            halves.append((_draw(spec), _draw(spec, mirrored=True)))

    # TRUNK SLOTS IN THE CENTRAL CHANNEL
    left_nets, centre_nets = [], []
    rows_of = {}
    for index, (left, right) in enumerate(halves):
        for net, _ in left.buses():
            rows_of.setdefault(net, set()).add(index)
        if right is not None:
            for net, _ in right.buses():
                rows_of.setdefault(net, set()).add(index)
    for net, rows in rows_of.items():
        if net in ("VSS", "VDD") or len(rows) < 2:
            continue
        if swapped(net) == net:
            centre_nets.append(net)
        elif net not in left_nets and any(net in left.top or net in left.bottom for left, right in halves[1:]):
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
    slots = len(left_nets) * 2 + len(centre_nets)
    channel_half = (slots * TRUNK_PITCH) // 2 + ROW_GAP // 2
    channel_half = _centred(channel_half)
    first = -(slots * TRUNK_PITCH) // 2 + TRUNK_PITCH // 2
    position = {}
    for index, net in enumerate(left_nets):
        x = _centred(first + index * TRUNK_PITCH)
        position[("L", net)] = x
        position[("R", swapped(net))] = -x
    for index, net in enumerate(centre_nets):
        if net is None:
            continue
        position[("C", net)] = _centred(first + (len(left_nets) + index) * TRUNK_PITCH)

    # ROW PLACEMENT
    placed, y = [], 0
    for index, (left, right) in enumerate(halves):
        box = left.layout.bbox()
        if right is None:
            box = Box(box.x0, box.y0, box.x1, box.y1)
        if index in (pfet_index, pfet_index + 1):
            y += ring_space
        dy = y - box.y0
        if right is None:
            dx = _centred(-left.width // 2)
            layout.place(left.layout, dx, dy)
            placed.append([(left, dx, dy, False)])
        else:
            dx = -channel_half - left.width
            layout.place(left.layout, dx, dy)
            layout.place(right.layout, channel_half + right.width, dy, mirror_x=True)
            placed.append([(left, dx, dy, False), (right, channel_half + right.width, dy, True)])
        y = box.y1 + dy + ROW_GAP

    def bus_box(row, bus, dx, dy, mirrored):
        return (bus.mirrored_x() if mirrored else bus).moved(dx, dy)

    # BUS EXTENSIONS, VIAS AND TRUNKS
    ends = {}
    for pieces in placed:
        for row, dx, dy, mirrored in pieces:
            side = "R" if mirrored else "L"
            for net, bus in row.buses():
                box = bus_box(row, bus, dx, dy, mirrored)
                centre = _centred((box.y0 + box.y1) // 2)
                if len(pieces) == 1:
                    targets = [position[key] for key in (("L", net), ("R", net), ("C", net)) if key in position]
                elif swapped(net) == net:
                    layout.paint("metal1", Box(-channel_half - 10, box.y0, channel_half + 10, box.y1))
                    targets = [position[("C", net)]] if ("C", net) in position else []
                else:
                    targets = [position[(side, net)]] if (side, net) in position else []
                    if targets:
                        x = targets[0]
                        if side == "L":
                            layout.paint("metal1", Box(box.x1 - 10, box.y0, x + TRUNK_WIDTH // 2 + 30, box.y1))
                        else:
                            layout.paint("metal1", Box(x - TRUNK_WIDTH // 2 - 30, box.y0, box.x0 + 10, box.y1))
                for x in targets:
                    layout.via("metal1", "metal2", x, centre)
                    key = next(key for key in (("L", net), ("R", net), ("C", net)) if position.get(key) == x)
                    ends.setdefault(key, []).append(centre)
    top = layout.bbox().y1
    strap_y = top + 600

    # The output straps go lowest, and span only the inner slots. The latch-node trunks all run up to the
    # last strap, so each one has its mirror image as a neighbour all the way up.
    strapped = [net for net in left_nets if ("R", net) in position]
    strapped.sort(key=lambda net: (net not in OUTPUT_NETS, left_nets.index(net)))
    latch_top = strap_y + (len(strapped) - 1) * 700 + 185
    trunks = {}
    for key, ys in ends.items():
        side, net = key
        x = position[key]
        high = max(ys) + 160
        if side != "C" and net in strapped and net not in OUTPUT_NETS:
            high = latch_top
        trunks[key] = layout.paint("metal2", Box(x - TRUNK_WIDTH // 2, min(ys) - 160, x + TRUNK_WIDTH // 2, high))

    # METAL3 STRAPS JOINING EACH NET'S LEFT AND RIGHT TRUNKS
    for strap, net in enumerate(strapped):
        y_strap = strap_y + strap * 700
        x_left, x_right = sorted((position[("L", net)], position[("R", net)]))
        for x in (x_left, x_right):
            layout.via("metal2", "metal3", x, y_strap)
            trunk = trunks[("L", net) if x == position[("L", net)] else ("R", net)]
            trunks[("L", net) if x == position[("L", net)] else ("R", net)] = trunk
            layout.paint("metal2", Box(x - TRUNK_WIDTH // 2, trunk.y0, x + TRUNK_WIDTH // 2, y_strap + 185))
        layout.paint("metal3", Box(x_left - 165, y_strap - 165, x_right + 165, y_strap + 165))

    # NWELL TAP RING AROUND THE PFETS
    pfet_pieces = placed[pfet_index]
    pbox = None
    for row, dx, dy, mirrored in pfet_pieces:
        box = row.layout.bbox()
        box = (box.mirrored_x() if mirrored else box).moved(dx, dy)
        pbox = box if pbox is None else pbox.union(box)
    inner = pbox.grown(nm(CLEARANCE))
    nring = GuardRingParams("n", tuple(v / 1000 for v in (inner.x0, inner.y0, inner.x1, inner.y1)), net="VDD")
    draw_guard_ring(layout, nring, content=pbox, label=False)
    vdd_bus = None
    for row, dx, dy, mirrored in pfet_pieces:
        box = bus_box(row, row.top["VDD"], dx, dy, mirrored)
        vdd_bus = box
        if mirrored:
            layout.paint("metal1", Box(box.x0, box.y0, inner.x1 + 100, box.y1))
        else:
            layout.paint("metal1", Box(inner.x0 - 100, box.y0, box.x1, box.y1))

    # SUBSTRATE TAP RING AROUND EVERYTHING
    content = layout.bbox()
    outer = content.grown(nm(CLEARANCE))
    pring = GuardRingParams("p", tuple(v / 1000 for v in (outer.x0, outer.y0, outer.x1, outer.y1)), net="VSS")
    draw_guard_ring(layout, pring, content=content, label=False)
    vss_bus = None
    for pieces in placed:
        for row, dx, dy, mirrored in pieces:
            for net, bus in row.buses():
                if net != "VSS":
                    continue
                box = bus_box(row, bus, dx, dy, mirrored)
                vss_bus = box
                if mirrored or len(pieces) == 1:
                    layout.paint("metal1", Box(box.x0, box.y0, outer.x1 + 100, box.y1))
                if not mirrored:
                    layout.paint("metal1", Box(outer.x0 - 100, box.y0, box.x1, box.y1))

    # PORT LABELS
    input_row, input_dx, input_dy, _ = placed[0][0]
    for port in PORTS:
        if port == "VDD":
            layout.label(port, "metal1", vdd_bus, port=True)
        elif port == "VSS":
            layout.label(port, "metal1", vss_bus, port=True)
        elif port in ("INP", "INN"):
            layout.label(port, "metal1", input_row.bus(port).moved(input_dx, input_dy), port=True)
        else:
            key = next(key for key in (("C", port), ("L", port), ("R", port)) if key in trunks)
            layout.label(port, "metal2", trunks[key], port=True)
    return Cell(params.name, PORTS, [], layout, params, schematic=comparator_netlist(params))


def comparator_netlist(params=ComparatorParams()):
    return render("comparator.spice.j2", p=params, name=params.name, ports=PORTS)
