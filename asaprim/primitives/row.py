"""A row of MOS fingers on shared diffusion, with metal1 buses for drains, sources and gates."""

from dataclasses import dataclass, field

from .. import tech
from ..checks import LayoutError, check_device, check_least
from ..magic import Box, Layout, nm, snap

SD_LENGTH = 360          # source or drain region between two gates, with one contact column
CONTACT_INSET = 60       # diffusion contact inside the diffusion edge
BUS_HEIGHT = 290
BUS_PITCH = 460
TOP_BUS_GAP = 150        # diffusion top to the first source/drain bus
GATE_PAD_TOP = -230      # poly pad spans GATE_PAD_TOP - 330 to GATE_PAD_TOP
BOTTOM_BUS_TOP = -700
SEGMENT_GAP = 480        # diffusion to diffusion between segments of one row


@dataclass
class Segment:
    """Fingers on one piece of diffusion: gates[i] sits between sd[i] and sd[i + 1]."""
    gates: list
    sd: list
    w: float = None          # default: the row's
    l: float = None
    contacts: int | list = 1     # contact columns in every source/drain region, or one count a region

    def __post_init__(self):
        if len(self.sd) != len(self.gates) + 1:
            raise LayoutError(f"a segment of {len(self.gates)} fingers needs {len(self.gates) + 1} source/drain nets")
        if not self.gates:
            raise LayoutError("a segment needs at least one finger")
        counts = self.region_contacts()
        if len(counts) != len(self.sd):
            raise LayoutError(f"{len(counts)} contact counts for {len(self.sd)} source/drain regions")
        for count in counts:
            if not isinstance(count, int) or isinstance(count, bool) or count < 1:
                raise LayoutError(f"a source/drain region needs a whole number of contact columns, not {count!r}")

    def region_contacts(self):
        if isinstance(self.contacts, (list, tuple)):
            return list(self.contacts)
        return [self.contacts] * len(self.sd)


@dataclass
class Row:
    layout: Layout
    device: str
    top: dict = field(default_factory=dict)       # net -> bus box above the diffusion
    bottom: dict = field(default_factory=dict)    # net -> gate bus box below the gate pads
    under: dict = field(default_factory=dict)     # net -> bus box between the diffusion and the gate pads
    diffusion: list = field(default_factory=list)
    spare: list = field(default_factory=list)      # (net, box) of second buses
    width: int = 0

    def bus(self, net):
        for buses in (self.top, self.under):
            if net in buses:
                return buses[net]
        return self.bottom[net]

    def buses(self):
        return list(self.top.items()) + self.spare + list(self.under.items()) + list(self.bottom.items())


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


def _spread(start, stop, size, space):
    """The lower edges of the most cuts of one size and spacing that fit from start to stop, centred there."""
    count = max(1, (stop - start + space) // (size + space))
    first = snap(start + (stop - start - count * size - (count - 1) * space) // 2)
    return [first + index * (size + space) for index in range(count)]


def _contact_pitch():
    """Column pitch of the diffusion contacts in one region, which also holds an mcon over each."""
    return max(nm(tech.rule("licon") + tech.rule("licon_space")), nm(tech.rule("mcon") + tech.rule("mcon_space")))


def _region_length(contacts):
    return SD_LENGTH + (contacts - 1) * _contact_pitch()


def _contact_columns(region):
    """The left edges of the contact columns that a region of its length holds."""
    size, pitch = nm(tech.rule("licon")), _contact_pitch()
    count = (region.width - SD_LENGTH) // pitch + 1
    first = region.x0 + (region.width - size - (count - 1) * pitch) // 2
    return [first + index * pitch for index in range(count)]


def _sd_contact(layout, contact, region, bus_y0, on_metal1):
    """Contact one source/drain region and join it to its bus.

    A metal1 strap over the contacts takes the current off the local interconnect at once. The bus under
    the diffusion and the nearest one above are reached on metal1. A farther bus is reached on a
    local-interconnect riser as wide as the region allows, since metal1 would cross the nearer buses."""
    size = nm(tech.rule("licon"))
    columns = _contact_columns(region)
    y0, y1 = CONTACT_INSET, region.y1 - CONTACT_INSET
    for x0 in columns:
        layout.paint(contact, Box(x0, y0, x0 + size, y1))
    li_end = nm(tech.rule("li_enc_dir"))
    layout.paint("locali", Box(columns[0], y0 - li_end, columns[-1] + size, y1 + li_end))

    # mcons and metal1 strap over the contacts
    mcon = nm(tech.rule("mcon"))
    bottoms = _spread(y0, y1, mcon, nm(tech.rule("mcon_space")))
    for x0 in columns:
        for y in bottoms:
            layout.paint("mcon", Box(x0, y, x0 + mcon, y + mcon))
    side, end = nm(tech.rule("m1_enc_mcon")), nm(tech.rule("m1_enc_mcon_dir"))
    strap = Box(columns[0] - side, bottoms[0] - end, columns[-1] + size + side, bottoms[-1] + mcon + end)
    short = -(-round(tech.rule("m1_area") * 1e6) // strap.width) - strap.height
    if short > 0:
        grow = -(-short // 10) * 5
        strap = Box(strap.x0, strap.y0 - grow, strap.x1, strap.y1 + grow)
    if on_metal1:
        layout.paint("metal1", Box(strap.x0, min(strap.y0, bus_y0), strap.x1, max(strap.y1, bus_y0 + BUS_HEIGHT)))
        return
    layout.paint("metal1", strap)

    # riser under the nearer buses, li_space clear of a riser across the shortest gate
    inset = (nm(tech.rule("li_space")) - nm(min(tech.MIN_L.values()))) // 2
    centre_y = bus_y0 + BUS_HEIGHT // 2
    layout.paint("locali", Box(region.x0 + inset, y1, region.x1 - inset, centre_y))
    for x0 in _spread(region.x0 + inset, region.x1 - inset, mcon, nm(tech.rule("mcon_space"))):
        layout.via("locali", "metal1", x0 + mcon // 2, centre_y)


def _size(value, default):
    return nm(value if value is not None else default)


def _check_sizes(device, w, l, segments):
    check_device(device, w, l)
    for segment in segments:
        if segment.w is not None:
            check_least(segment.w, f"segment w ({device} width)", tech.MIN_W[device], "smallest model bin")
        if segment.l is not None:
            check_least(segment.l, f"segment l ({device} length)", tech.MIN_L[device], "smallest model bin")


def _bus_nets(name, segments, top_nets, bottom_nets, under_net):
    """The nets of the buses above the diffusion and below the gate pads, in order from the diffusion out.
    Either list defaults to the nets in the order the segments meet them; a dummy gate needs no bus."""
    sd_nets = [net for segment in segments for net in segment.sd if net is not None]
    gate_nets = [net for segment in segments for net, first, last in _gate_groups(segment.gates)
                 if _edge_tie(segment, first, last) is None]
    top_nets = list(top_nets) if top_nets else list(dict.fromkeys(net for net in sd_nets if net != under_net))
    bottom_nets = list(bottom_nets) if bottom_nets else list(dict.fromkeys(gate_nets))
    missing = (set(sd_nets) - set(top_nets) - {under_net}) | (set(gate_nets) - set(bottom_nets))
    if missing:
        raise LayoutError(f"{name}: no bus for {', '.join(sorted(missing))}")
    if under_net is not None and under_net in top_nets:
        raise LayoutError(f"{name}: {under_net} has a bus both above and under the diffusion")
    return top_nets, bottom_nets


@dataclass
class _BusPlan:
    """The lower edge of every bus, known before the row's width is."""
    top: dict              # net -> y0 of its first bus above the diffusion
    spare: list            # (net, y0) of second buses
    bottom: dict           # gate net -> y0
    under_net: str
    under: int             # y0 of the bus under the diffusion
    nearest: int           # y0 of the bus above the diffusion nearest to it


def _plan_buses(top_nets, bottom_nets, under_net, widest):
    # a net may be listed twice: the first bus takes the contacts, the second only balances a neighbour
    top, spare = {}, []
    for index, net in enumerate(top_nets):
        y = widest + TOP_BUS_GAP + index * BUS_PITCH
        if net in top:
            spare.append((net, y))
        else:
            top[net] = y
    bottom = {net: BOTTOM_BUS_TOP - BUS_HEIGHT - index * BUS_PITCH for index, net in enumerate(bottom_nets)}
    under = -nm(tech.rule("m1_space")) - BUS_HEIGHT
    return _BusPlan(top, spare, bottom, under_net, under, widest + TOP_BUS_GAP)


def _draw_fingers(layout, device, segment, x, width, length, plan):
    """One segment's source/drain regions and gates from x, each region contacted to its bus; returns the
    gates' (x0, x1) and the regions."""
    kind = tech.polarity(device)
    diff, contact = tech.DIFF[kind], tech.DIFF_CONTACT[kind]
    gate_type = tech.DEVICE_TYPES[device]
    gate_x, regions = [], []
    for index, (net, contacts) in enumerate(zip(segment.sd, segment.region_contacts())):
        region = layout.paint(diff, Box(x, 0, x + _region_length(contacts), width))
        regions.append(region)
        if net == plan.under_net:
            _sd_contact(layout, contact, region, plan.under, True)
        elif net is not None:
            _sd_contact(layout, contact, region, plan.top[net], plan.top[net] == plan.nearest)
        x = region.x1
        if index < len(segment.gates):
            layout.paint(gate_type, Box(x, 0, x + length, width))
            layout.paint("poly", Box(x, width, x + length, width + nm(tech.rule("poly_ext_gate"))))
            layout.paint("poly", Box(x, GATE_PAD_TOP, x + length, 0))
            gate_x.append((x, x + length))
            x += length
    return gate_x, regions


def _draw_gate_pads(layout, segment, gate_x, regions, bottom):
    """A poly pad and contact under each run of gates on one net, joined down to its gate bus."""
    contact_size = nm(tech.rule("licon"))
    pad_half = contact_size // 2 + 50
    for net, first, last in _gate_groups(segment.gates):
        left, right = gate_x[first][0], gate_x[last][1]
        centre = snap((left + right) // 2)
        layout.paint("poly", Box(min(left, centre - pad_half), GATE_PAD_TOP - 330, max(right, centre + pad_half),
                                 GATE_PAD_TOP))
        pc = layout.paint("pc", Box(centre - contact_size // 2, GATE_PAD_TOP - 80 - contact_size,
                                    centre + contact_size // 2, GATE_PAD_TOP - 80))
        tie = _edge_tie(segment, first, last)
        if tie is not None:
            # dummy gate tied to its outer source/drain through local interconnect
            column = _contact_columns(regions[0])[-1] if tie == "left" else _contact_columns(regions[-1])[0]
            strap_x0, strap_x1 = min(column, pc.x0), max(column + contact_size, pc.x1)
            layout.paint("locali", Box(column, pc.y0 - 80, column + contact_size, CONTACT_INSET))
            layout.paint("locali", Box(strap_x0, pc.y0 - 80, strap_x1, pc.y1 + 80))
            continue
        centre_y = bottom[net] + BUS_HEIGHT // 2
        layout.paint("locali", Box(pc.x0, centre_y, pc.x1, GATE_PAD_TOP))
        layout.via("locali", "metal1", centre, centre_y)


def _draw_buses(row, plan):
    """Every bus as a metal1 strip across the whole row."""
    def bus(y0):
        return row.layout.paint("metal1", Box(0, y0, row.width, y0 + BUS_HEIGHT))

    for net, y0 in plan.top.items():
        row.top[net] = bus(y0)
    for net, y0 in plan.spare:
        row.spare.append((net, bus(y0)))
    if plan.under_net is not None:
        row.under[plan.under_net] = bus(plan.under)
    for net, y0 in plan.bottom.items():
        row.bottom[net] = bus(y0)


def draw_row(name, device, w, l, segments, top_nets=None, bottom_nets=None, under_net=None):
    """Draw segments of fingers left to right from x = 0, diffusion from y = 0 to w. The source/drain net
    under_net, if given, has its bus under the diffusion, across the gate poly."""
    _check_sizes(device, w, l, segments)
    top_nets, bottom_nets = _bus_nets(name, segments, top_nets, bottom_nets, under_net)
    widest = max(_size(segment.w, w) for segment in segments)
    plan = _plan_buses(top_nets, bottom_nets, under_net, widest)
    row = Row(Layout(name), device)

    x = 0
    for segment in segments:
        width = _size(segment.w, w)
        gate_x, regions = _draw_fingers(row.layout, device, segment, x, width, _size(segment.l, l), plan)
        row.diffusion.append(Box(x, 0, regions[-1].x1, width))
        _draw_gate_pads(row.layout, segment, gate_x, regions, plan.bottom)
        x = regions[-1].x1 + SEGMENT_GAP
    row.width = x - SEGMENT_GAP

    _draw_buses(row, plan)
    return row
