"""Floorplan and routing shared by the cells: the grid snap, rows stacked in a column, metal2 trunks beside
them, tap rings around a box, supply buses run out to a ring, and metal3 track channels between blocks.
Lengths are integer nm; design rules come from asaprim.tech."""

from dataclasses import dataclass, field

from . import tech
from .checks import LayoutError
from .magic import Box, nm, snap, union
from .primitives.guard import CLEARANCE, MIN_WIDTH, GuardRingParams, draw_guard_ring

ROW_GAP = 500              # between two rows, and from the rows to the first trunk
TRUNK_PITCH = 460
TRUNK_WIDTH = 260
TRUNK_END = 160            # a trunk past its last via
BUS_OVERLAP = 10           # a bus extension over the bus it extends
TRUNK_OVERHANG = 30        # a bus extension past the trunk's far edge
INTO_RING = 100            # a supply bus past a ring's inner edge, onto the ring's metal1 strap


def well_gap():
    """Extra space below and above a row inside an nwell ring: the ring's clearance, its width, the nwell past
    the ring, and the nwell to the n diffusion of the row beside it."""
    return (nm(CLEARANCE) + nm(MIN_WIDTH) + nm(tech.rule("nwell_enc_ntap")) + nm(tech.rule("ndiff_to_nwell"))
            + ROW_GAP)


# ROWS
@dataclass
class Placed:
    """A row of asaprim.primitives.row placed at (dx, dy), mirrored about x = 0 first where mirrored."""
    row: object
    dx: int
    dy: int
    mirrored: bool = False

    def _moved(self, box):
        return (box.mirrored_x() if self.mirrored else box).moved(self.dx, self.dy)

    def box(self):
        return self._moved(self.row.layout.bbox())

    def bus(self, net):
        return self._moved(self.row.bus(net))

    def buses(self):
        return [(net, self._moved(bus)) for net, bus in self.row.buses()]


def stack(layout, groups, well=()):
    """Place groups of rows bottom to top, ROW_GAP apart, each group's rows side by side on one line; a group
    whose index is in well has well_gap() more below it. A group is a list of (row, dx, mirrored)."""
    placed, y = [], 0
    for index, group in enumerate(groups):
        box = group[0][0].layout.bbox()
        if index in well:
            y += well_gap()
        dy = y - box.y0
        line = []
        for row, dx, mirrored in group:
            layout.place(row.layout, dx, dy, mirror_x=mirrored)
            line.append(Placed(row, dx, dy, mirrored))
        placed.append(line)
        y = box.y1 + dy + ROW_GAP
    return placed


# TRUNKS
def trunk_slots(start, count):
    """The x of count trunks TRUNK_PITCH apart from start."""
    return [snap(start + index * TRUNK_PITCH) for index in range(count)]


class Trunks:
    """Vertical metal2 trunks, each reached from metal1 buses through a via on the bus's centre line."""

    def __init__(self, positions):
        self.positions = dict(positions)        # key (a net, or a net with a side) -> x
        self.ends = {}

    def connect(self, layout, key, bus, reach=None):
        """Join the metal1 bus to the trunk of key; reach 'right' or 'left' extends the bus to the trunk, None
        leaves a bus that already crosses it."""
        x = self.positions[key]
        if reach == "right":
            layout.paint("metal1", Box(bus.x1 - BUS_OVERLAP, bus.y0, x + TRUNK_WIDTH // 2 + TRUNK_OVERHANG, bus.y1))
        elif reach == "left":
            layout.paint("metal1", Box(x - TRUNK_WIDTH // 2 - TRUNK_OVERHANG, bus.y0, bus.x0 + BUS_OVERLAP, bus.y1))
        elif reach is not None:
            raise LayoutError(f"a bus reaches its trunk 'left' or 'right', not {reach!r}")
        centre = snap((bus.y0 + bus.y1) // 2)
        layout.via("metal1", "metal2", x, centre)
        self.ends.setdefault(key, []).append(centre)

    def paint(self, layout, tops=None, span=None):
        """Paint every trunk from its lowest via to its highest, or up to tops[key] where given; span (y0, y1)
        widens every trunk to reach at least from y0 to y1."""
        tops = tops or {}
        trunks = {}
        for key, ys in self.ends.items():
            x = self.positions[key]
            bottom, top = min(ys) - TRUNK_END, tops.get(key, max(ys) + TRUNK_END)
            if span is not None:
                bottom, top = min(bottom, span[0]), max(top, span[1])
            trunks[key] = layout.paint("metal2", Box(x - TRUNK_WIDTH // 2, bottom, x + TRUNK_WIDTH // 2, top))
        return trunks


# RINGS AND SUPPLIES
def ring_around(layout, content, kind, net, inner=None, label=False):
    """A tap ring of the kind ('p' in substrate, 'n' in nwell) on net, CLEARANCE outside content or on the
    given inner box; returns the ring's inner box."""
    inner = inner if inner is not None else content.grown(nm(CLEARANCE))
    params = GuardRingParams(kind, tuple(value / 1000 for value in (inner.x0, inner.y0, inner.x1, inner.y1)),
                             net=net)
    draw_guard_ring(layout, params, content=content, label=label)
    return inner


def run_out(layout, bus, x):
    """A metal1 bus lengthened to x, left or right, as a supply bus runs onto its ring."""
    box = Box(x, bus.y0, bus.x1, bus.y1) if x < bus.x0 else Box(bus.x0, bus.y0, x, bus.y1)
    return layout.paint("metal1", box)


# CHANNELS
CHANNEL_TRACK = 400        # metal3 track width
CHANNEL_PITCH = 1000
DROP_WIDTH = 260           # metal2 drop from a port to its track
DROP_END = 150             # a drop past its vias
DROP_CLEARANCE = 450       # from a drop to another net's via beside it
TRACK_END = 300            # a track past its last drop


@dataclass
class Channel:
    """Horizontal metal3 tracks, one a net, below or above a row of blocks, each reached by metal2 drops."""
    top: int
    nets: list
    spans: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)

    def y(self, net):
        if net not in self.nets:
            raise LayoutError(f"the channel has no track for {net}; its tracks: {' '.join(self.nets)}")
        return self.top - CHANNEL_TRACK // 2 - self.nets.index(net) * CHANNEL_PITCH

    @property
    def bottom(self):
        return self.top - len(self.nets) * CHANNEL_PITCH

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def landing(self, net, box):
        """Where a drop from box lands: on a via of its own net close by, so that the two drops make one line."""
        x = snap((box.x0 + box.x1) // 2)
        for existing in self.vias.get(net, []):
            if abs(existing - x) < CHANNEL_PITCH and box.x0 + DROP_WIDTH // 2 <= existing <= box.x1 - DROP_WIDTH // 2:
                return existing
        return x

    def via(self, layout, net, x):
        """A via from a metal2 line at x up to the track of net."""
        self.reach(net, x)
        layout.via("metal2", "metal3", x, self.y(net))

    def tracks(self, layout):
        return {net: layout.paint("metal3", Box(low - TRACK_END, self.y(net) - CHANNEL_TRACK // 2, high + TRACK_END,
                                                self.y(net) + CHANNEL_TRACK // 2))
                for net, (low, high) in self.spans.items()}


def _check_clear(channels, net, x, low, high):
    """A drop must keep clear of every other net's via that lies along it."""
    for channel in channels:
        for other, xs in channel.vias.items():
            y = channel.y(other)
            for existing in xs:
                if other != net and low <= y <= high and abs(existing - x) < DROP_CLEARANCE:
                    raise LayoutError(f"the drop of {net} passes {abs(existing - x)} nm from a via of {other}")


def drop(layout, channel, net, box, layer, channels):
    """A metal2 line from a port box on layer straight down or up to the track of net, with the vias at both
    ends; returns its x."""
    x = channel.landing(net, box)
    y_port = snap((box.y0 + box.y1) // 2)
    y_track = channel.y(net)
    _check_clear(channels, net, x, min(y_port, y_track), max(y_port, y_track))
    if layer == "metal1":
        layout.via("metal1", "metal2", x, y_port)
    elif layer != "metal2":
        raise LayoutError(f"a drop starts on metal1 or metal2, not {layer}")
    low, high = sorted((y_port, y_track))
    layout.paint("metal2", Box(x - DROP_WIDTH // 2, low - DROP_END, x + DROP_WIDTH // 2, high + DROP_END))
    near = [existing for existing in channel.vias.get(net, []) if abs(existing - x) < CHANNEL_PITCH]
    if near:
        # too close for a via of its own: join the other drop's via on metal2
        low, high = sorted((x, near[0]))
        layout.paint("metal2", Box(low - DROP_WIDTH // 2, y_track - 250, high + DROP_WIDTH // 2, y_track + 250))
        channel.reach(net, x)
    else:
        channel.via(layout, net, x)
        channel.vias.setdefault(net, []).append(x)
    return x
