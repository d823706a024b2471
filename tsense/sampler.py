from dataclasses import dataclass

from asaprim.cell import Cell, Device
from asaprim.checks import LayoutError, check_choice, check_count, check_device
from asaprim.floorplan import BUS_OVERLAP, ROW_GAP, TRUNK_PITCH, Trunks, ring_around, snap, stack, trunk_slots, union
from asaprim.magic import Box, Layout
from asaprim.primitives.row import Segment, draw_row

PORTS = ["SP", "SN", "TP", "TN", "SAMPLE", "SAMPLEB", "SHORT", "SHORTB", "VDD", "VSS"]
SWAP = {"SP": "SN", "SN": "SP", "TP": "TN", "TN": "TP"}
SIDE_NETS = ("SP", "TP", "TN")          # trunks of the P half, from the row towards the axis
GATES = {"n": ("SAMPLE", "SHORT"), "p": ("SAMPLEB", "SHORTB")}
STRAP_HALF = 165
STRAP_PITCH = 700


@dataclass(frozen=True)
class SamplerParams:
    n_w: float = 7.0
    p_w: float = 7.0
    fingers: int = 4                 # each sampling gate, nfet and pfet alike
    short_fingers: int = 8           # the top-plate short, nfet and pfet alike
    l: float = 0.15
    p_device: str = "pfet_01v8"
    name: str = "sampler"

    def check(self):
        check_device("nfet_01v8", self.n_w, self.l, ("n device", "n_w", "l"))
        check_choice(self.p_device, "p_device", ("pfet_01v8", "pfet_01v8_hvt"))
        check_device(self.p_device, self.p_w, self.l, ("p_device", "p_w", "l"))
        check_count(self.fingers, "fingers", 2)
        if self.fingers % 2:
            raise LayoutError(f"fingers = {self.fingers}: must be even, so that SP or SN is at both ends of its gate")
        check_count(self.short_fingers, "short_fingers", 2 * self.fingers)
        if self.short_fingers % (2 * self.fingers):
            raise LayoutError(f"short_fingers = {self.short_fingers}: must be a multiple of {2 * self.fingers}, "
                              f"an even run of short fingers at every top-plate region of both halves")

    @property
    def short_run(self):
        """Short fingers beside each top-plate region of a half row."""
        return self.short_fingers // self.fingers

    def ports(self):
        return list(PORTS)


def swapped(net):
    return SWAP.get(net, net)


# DEVICES
def _devices(p):
    devices = []
    for side, (source, plate) in (("P", ("SP", "TP")), ("N", ("SN", "TN"))):
        devices += [Device(f"MN{side}{index}", "nfet_01v8", plate, "SAMPLE", source, "VSS", p.n_w, p.l)
                    for index in range(p.fingers)]
        devices += [Device(f"MP{side}{index}", p.p_device, plate, "SAMPLEB", source, "VDD", p.p_w, p.l)
                    for index in range(p.fingers)]
    devices += [Device(f"MNS{index}", "nfet_01v8", "TN", "SHORT", "TP", "VSS", p.n_w, p.l)
                for index in range(p.short_fingers)]
    devices += [Device(f"MPS{index}", p.p_device, "TN", "SHORTB", "TP", "VDD", p.p_w, p.l)
                for index in range(p.short_fingers)]
    return devices


# ROWS
def _half_segment(p, sample, short):
    """The P half of a row on one diffusion: the sampling fingers alternate SP and TP, every TP region opens a
    run of short fingers to TN and back, and a dummy on SP closes each end."""
    gates, sd = [], ["SP"]
    for index in range(p.fingers):
        gates.append(sample)
        sd.append("TP" if index % 2 == 0 else "SP")
        if sd[-1] == "TP":
            for step in range(p.short_run):
                gates.append(short)
                sd.append("TN" if step % 2 == 0 else "TP")
    return Segment(["SP"] + gates + ["SP"], ["SP"] + sd + ["SP"])


def _halves(p, kind):
    """A row's P half and its N half, the N half drawn with P and N swapped, to be placed mirrored."""
    device, w = ("nfet_01v8", p.n_w) if kind == "n" else (p.p_device, p.p_w)
    segment = _half_segment(p, *GATES[kind])
    mirror = Segment([swapped(net) for net in segment.gates], [swapped(net) for net in segment.sd])
    top = ["TP", "TN", "SP"]
    return (draw_row(kind, device, w, p.l, [segment], top_nets=top, bottom_nets=list(GATES[kind])),
            draw_row(f"{kind}_r", device, w, p.l, [mirror], top_nets=[swapped(net) for net in top],
                     bottom_nets=list(GATES[kind])))


# TRUNKS
def _positions():
    """Each trunk's x: the P half's nets left of the axis, their twins mirrored right of it, and the four gate
    ports on the axis, where each stub holds a single via."""
    slots = 2 * len(SIDE_NETS) + 1
    first = -(slots * TRUNK_PITCH) // 2 + TRUNK_PITCH // 2
    position = {}
    for net, x in zip(SIDE_NETS, trunk_slots(first, len(SIDE_NETS))):
        position[("L", net)] = x
        position[("R", swapped(net))] = -x
    for kind in GATES:
        for net in GATES[kind]:
            position[("C", net)] = 0
    return position, snap((slots * TRUNK_PITCH) // 2 + ROW_GAP // 2)


def _connect(layout, placed, trunks, channel_half):
    """The gate buses of the two halves meet across the channel on metal1; every other bus runs to the trunk
    of its own side."""
    for line in placed:
        for piece in line:
            side, reach = ("R", "left") if piece.mirrored else ("L", "right")
            for net, bus in piece.buses():
                if ("C", net) in trunks.positions:
                    if not piece.mirrored:
                        layout.paint("metal1", Box(-channel_half - BUS_OVERLAP, bus.y0, channel_half + BUS_OVERLAP,
                                                   bus.y1))
                        trunks.connect(layout, ("C", net), bus)
                else:
                    trunks.connect(layout, (side, net), bus, reach)


def _straps(layout, trunks, metal2, low, high):
    """Metal3 straps between the rows joining each top plate's trunks on both sides. Either strap is the
    mirror image of the other, so the two plates see the same wiring."""
    centre = snap((low + high) // 2)
    for index, net in enumerate(("TP", "TN")):
        y = centre + (2 * index - 1) * STRAP_PITCH // 2
        xs = []
        for key in (("L", net), ("R", net)):
            trunk, x = metal2[key], trunks.positions[key]
            if not (trunk.y0 < y - STRAP_HALF and y + STRAP_HALF < trunk.y1):
                raise LayoutError(f"the {net} trunk at x = {x} nm does not reach its strap at y = {y} nm")
            layout.via("metal2", "metal3", x, y)
            xs.append(x)
        layout.paint("metal3", Box(min(xs) - STRAP_HALF, y - STRAP_HALF, max(xs) + STRAP_HALF, y + STRAP_HALF))


def sampler(params=SamplerParams()):
    params.check()
    layout = Layout(params.name)
    position, channel_half = _positions()

    # NFET LINE, PFET LINE IN ITS NWELL RING, N HALVES MIRRORED ACROSS THE CHANNEL
    groups = []
    for kind in ("n", "p"):
        left, right = _halves(params, kind)
        groups.append([(left, -channel_half - left.width, False), (right, channel_half + right.width, True)])
    placed = stack(layout, groups, well={1})
    trunks = Trunks(position)
    _connect(layout, placed, trunks, channel_half)
    metal2 = trunks.paint(layout)
    low = max(piece.box().y1 for piece in placed[0])
    high = min(piece.box().y0 for piece in placed[1])
    _straps(layout, trunks, metal2, low, high)

    # SUPPLIES: THE NWELL RING ON VDD, A SUBSTRATE RING ON VSS AROUND EVERYTHING
    ring_around(layout, union(piece.box() for piece in placed[1]), "n", "VDD", label=True)
    ring_around(layout, layout.bbox(), "p", "VSS", label=True)

    labels = {"SP": ("L", "SP"), "TP": ("L", "TP"), "SN": ("R", "SN"), "TN": ("R", "TN")}
    for port in PORTS[:-2]:
        layout.label(port, "metal2", metal2[labels.get(port, ("C", port))], port=True)
    return Cell.from_layout(params.name, PORTS, _devices(params), layout, params)
