"""A row of MOS fingers on shared diffusion, with metal1 buses for drains, sources and gates."""

from dataclasses import dataclass, field

from .. import tech
from ..magic import Box, Layout, nm

SD_LENGTH = 360          # source or drain region between two gates
CONTACT_INSET = 60       # diffusion contact inside the diffusion edge
BUS_HEIGHT = 290
BUS_PITCH = 460
TOP_BUS_GAP = 150        # diffusion top to the first source/drain bus
GATE_PAD_TOP = -230      # poly pad spans GATE_PAD_TOP - 330 to GATE_PAD_TOP
BOTTOM_BUS_TOP = -700
SEGMENT_GAP = 480        # diffusion to diffusion between segments of one row


class LayoutError(ValueError):
    pass


@dataclass
class Segment:
    """Fingers on one piece of diffusion: gates[i] sits between sd[i] and sd[i + 1]."""
    gates: list
    sd: list
    w: float = None          # default: the row's
    l: float = None

    def __post_init__(self):
        if len(self.sd) != len(self.gates) + 1:
            raise LayoutError(f"a segment of {len(self.gates)} fingers needs {len(self.gates) + 1} source/drain nets")
        if not self.gates:
            raise LayoutError("a segment needs at least one finger")


@dataclass
class Row:
    layout: Layout
    device: str
    top: dict = field(default_factory=dict)       # net -> bus box above the diffusion
    bottom: dict = field(default_factory=dict)    # net -> bus box below the diffusion
    diffusion: list = field(default_factory=list)
    spare: list = field(default_factory=list)      # (net, box) of second buses
    width: int = 0

    def bus(self, net):
        if net in self.top:
            return self.top[net]
        return self.bottom[net]

    def buses(self):
        return list(self.top.items()) + self.spare + list(self.bottom.items())


def _gate_groups(gates):
    """Runs of neighbouring fingers with one gate net, as (net, first, last)."""
    groups = []
    for index, net in enumerate(gates):
        if groups and groups[-1][0] == net and groups[-1][2] == index - 1:
            groups[-1] = (net, groups[-1][1], index)
        else:
            groups.append((net, index, index))
    return groups


def _edge_tie(segment, first, last):
    """A gate run at a segment's end whose net is that end's source/drain: a dummy, tied there."""
    if first == 0 and segment.gates[0] == segment.sd[0]:
        return "left"
    if last == len(segment.gates) - 1 and segment.gates[-1] == segment.sd[-1]:
        return "right"
    return None


def draw_row(name, device, w, l, segments, top_nets=None, bottom_nets=None):
    """Draw segments of fingers left to right from x = 0, diffusion from y = 0 to w."""
    if device not in tech.DEVICE_TYPES:
        raise LayoutError(f"unknown device {device!r}; known: {', '.join(tech.DEVICE_TYPES)}")
    if w < tech.MIN_W[device] - 1e-9:
        raise LayoutError(f"{device} width {w} um is under the kit's minimum {tech.MIN_W[device]} um")
    if l < tech.MIN_L[device] - 1e-9:
        raise LayoutError(f"{device} length {l} um is under the kit's minimum {tech.MIN_L[device]} um")
    for segment in segments:
        seg_w = segment.w if segment.w is not None else w
        seg_l = segment.l if segment.l is not None else l
        if seg_w < tech.MIN_W[device] - 1e-9 or seg_l < tech.MIN_L[device] - 1e-9:
            raise LayoutError(f"{device} segment {seg_w} / {seg_l} um is under the kit's minimum size")
    kind = tech.polarity(device)
    gate_type = tech.DEVICE_TYPES[device]
    diff, contact = tech.DIFF[kind], tech.DIFF_CONTACT[kind]
    widest = max(nm(segment.w if segment.w is not None else w) for segment in segments)
    layout = Layout(name)

    sd_nets = [net for segment in segments for net in segment.sd if net is not None]
    gate_nets = [net for segment in segments for net, first, last in _gate_groups(segment.gates)
                 if _edge_tie(segment, first, last) is None]
    top_nets = list(top_nets) if top_nets else list(dict.fromkeys(sd_nets))
    bottom_nets = list(bottom_nets) if bottom_nets else list(dict.fromkeys(gate_nets))
    missing = (set(sd_nets) - set(top_nets)) | (set(gate_nets) - set(bottom_nets))
    if missing:
        raise LayoutError(f"{name}: no bus for {', '.join(sorted(missing))}")
    # a net may be listed twice: the first bus takes the contacts, the second only balances a neighbour
    top_y, spare_y = {}, []
    for index, net in enumerate(top_nets):
        y = widest + TOP_BUS_GAP + index * BUS_PITCH
        if net in top_y:
            spare_y.append((net, y))
        else:
            top_y[net] = y
    bottom_y = {net: BOTTOM_BUS_TOP - BUS_HEIGHT - index * BUS_PITCH for index, net in enumerate(bottom_nets)}

    row = Row(layout, device)
    contact_size = nm(tech.rule("licon"))
    x = 0
    for segment in segments:
        width = nm(segment.w if segment.w is not None else w)
        length = nm(segment.l if segment.l is not None else l)
        start = x
        gate_x = []
        for index, net in enumerate(segment.sd):
            region = Box(x, 0, x + SD_LENGTH, width)
            layout.paint(diff, region)
            if net is not None:
                cx0 = x + (SD_LENGTH - contact_size) // 2
                layout.paint(contact, Box(cx0, CONTACT_INSET, cx0 + contact_size, width - CONTACT_INSET))
                bus_y0 = top_y[net]
                centre_y = bus_y0 + BUS_HEIGHT // 2
                layout.paint("locali", Box(cx0, CONTACT_INSET - 80, cx0 + contact_size, centre_y))
                layout.via("locali", "metal1", cx0 + contact_size // 2, centre_y)
            x += SD_LENGTH
            if index < len(segment.gates):
                layout.paint(gate_type, Box(x, 0, x + length, width))
                layout.paint("poly", Box(x, width, x + length, width + nm(tech.rule("poly_ext_gate"))))
                layout.paint("poly", Box(x, GATE_PAD_TOP, x + length, 0))
                gate_x.append((x, x + length))
                x += length
        row.diffusion.append(Box(start, 0, x, width))

        # gate pads and straps
        for net, first, last in _gate_groups(segment.gates):
            left, right = gate_x[first][0], gate_x[last][1]
            tie = _edge_tie(segment, first, last)
            centre = (left + right) // 2
            centre -= centre % 5
            pad_half = contact_size // 2 + 50
            pad = Box(min(left, centre - pad_half), GATE_PAD_TOP - 330, max(right, centre + pad_half), GATE_PAD_TOP)
            layout.paint("poly", pad)
            pc = Box(centre - contact_size // 2, GATE_PAD_TOP - 80 - contact_size, centre + contact_size // 2,
                     GATE_PAD_TOP - 80)
            layout.paint("pc", pc)
            if tie is not None:
                # dummy gate tied to its outer source/drain through local interconnect
                column = start + (SD_LENGTH - contact_size) // 2 if tie == "left" else x - SD_LENGTH + (SD_LENGTH - contact_size) // 2
                strap_x0, strap_x1 = min(column, pc.x0), max(column + contact_size, pc.x1)
                layout.paint("locali", Box(column, pc.y0 - 80, column + contact_size, CONTACT_INSET))
                layout.paint("locali", Box(strap_x0, pc.y0 - 80, strap_x1, pc.y1 + 80))
                continue
            bus_y0 = bottom_y[net]
            centre_y = bus_y0 + BUS_HEIGHT // 2
            layout.paint("locali", Box(pc.x0, centre_y, pc.x1, GATE_PAD_TOP))
            layout.via("locali", "metal1", centre, centre_y)
        x += SEGMENT_GAP
    x -= SEGMENT_GAP
    row.width = x

    for net, y0 in top_y.items():
        row.top[net] = layout.paint("metal1", Box(0, y0, x, y0 + BUS_HEIGHT))
    for net, y0 in spare_y:
        row.spare.append((net, layout.paint("metal1", Box(0, y0, x, y0 + BUS_HEIGHT))))
    for net, y0 in bottom_y.items():
        row.bottom[net] = layout.paint("metal1", Box(0, y0, x, y0 + BUS_HEIGHT))
    return row
