"""Unit-capacitor array on cap_mim_m3_1: metal3 bottom plates in column strips over a shield, top plates
through the MIM contact to metal4 rows, in a p+ tap ring on the shield net."""

from dataclasses import dataclass

from .. import tech
from ..cell import Capacitor, Cell
from ..checks import LayoutError, check_choice, check_count, check_least, name_part
from ..floorplan import ring_around
from .guard import MIN_WIDTH, strap_sides
from ..magic import Box, Layout, nm, snap

MODEL = "cap_mim_m3_1"
MIN_UNIT = 1.0             # capm.1

# RULES IN NM
PLATE_ENCLOSURE = 140      # metal3 past the MIM, capm.3
STRIP_GAP = 1200           # metal3 of one strip to the next; with capm.3 this is capm.11's 1.34 um from a MIM
NECK = 800                 # metal3 between two plates of a strip
CONTACT = 320              # mimcc and via3 as Magic draws them, with their enclosure
VIA3_TO_MIM = 300          # a plain via3 from a MIM's edge (capm.5 wants 80 drawn)
METAL4_ENCLOSURE = 65
ROW_WIDTH = 600            # metal4 row over each row of top contacts
SPINE_WIDTH = 1000         # metal4 spine joining the rows at each side
SPINE_GAP = 1500           # from the outer strips to the spines
STUB_WIDTH = 450           # metal4 from a dummy's top contact to its own strip
TRACK_WIDTH = 500          # metal2 track of a group in a channel
TRACK_PITCH = 1000
CHANNEL_GAP = 600          # from the shield to the first track
TRACK_END = 400            # a track past its outer exit
TIE_HEIGHT = 1200          # shield run out to the ring
TIE_VIA_PITCH = 500
CUTS = {"mimcc", "via3", "via2", "via1", "mcon", "psc", "nsc"}


@dataclass(frozen=True)
class CapArrayParams:
    """A grid of unit MIMs. columns lists each column's units from bottom to top by the net of their bottom
    plate (None for a slot left empty, drawn as shield-net metal3 without a MIM); groups gives each net with its
    unit count. Every top plate is on top. A net equal to shield is tied to the shield in place; every other
    group's strips must reach the top or the bottom edge, all the same one, where a channel joins them."""
    tag: str
    groups: tuple                 # (net, units) each
    columns: tuple                # one tuple of nets a column, bottom to top
    unit: float = MIN_UNIT
    dummies: int = 1              # rows of dummies at each end, their plates shorted to their strip
    top: str = "T"
    shield: str = "VSS"
    shield_layer: str = "metal2"

    def check(self):
        if not isinstance(self.tag, str) or not self.tag.isidentifier():
            raise LayoutError(f"tag = {self.tag!r}: must be a name of letters, digits and underscores")
        check_least(self.unit, "unit (MIM side)", MIN_UNIT, "capm.1")
        check_count(self.dummies, "dummies", 0)
        check_choice(self.shield_layer, "shield_layer", ("metal1", "metal2"))
        for what, net in (("top", self.top), ("shield", self.shield)):
            if not isinstance(net, str) or not net.isidentifier():
                raise LayoutError(f"{what} = {net!r}: must be a net name")
        if self.top == self.shield:
            raise LayoutError(f"top = shield = {self.top!r}: the top plates and the shield need two nets")
        self._check_groups()
        self._check_columns()

    def _check_groups(self):
        if not isinstance(self.groups, tuple) or not self.groups:
            raise LayoutError(f"groups = {self.groups!r}: must be a tuple of (net, units)")
        seen = set()
        for group in self.groups:
            if not (isinstance(group, tuple) and len(group) == 2 and isinstance(group[0], str)
                    and group[0].isidentifier()):
                raise LayoutError(f"groups: {group!r} is not (net, units)")
            net, units = group
            check_count(units, f"groups: units of {net}", 1)
            if net in seen or net == self.top:
                raise LayoutError(f"groups: net {net} is given twice or is the top plate")
            seen.add(net)

    def _check_columns(self):
        if not isinstance(self.columns, tuple) or not self.columns:
            raise LayoutError(f"columns = {self.columns!r}: must be a tuple of columns")
        nets = {net for net, _ in self.groups}
        heights = {len(column) if isinstance(column, tuple) else -1 for column in self.columns}
        if len(heights) != 1 or min(heights) < 1:
            raise LayoutError(f"columns: every column must be a tuple of the same number of units, not {sorted(heights)}")
        placed = {}
        for index, column in enumerate(self.columns):
            for net in column:
                if net is not None and net not in nets:
                    raise LayoutError(f"columns: column {index} places {net!r}, which is no group")
                placed[net] = placed.get(net, 0) + 1
        for net, units in self.groups:
            if placed.get(net, 0) != units:
                raise LayoutError(f"groups: {net} has {units} units, the columns place {placed.get(net, 0)}")
        edges = {}
        for index, column in enumerate(self.columns):
            for net, low, high in segments(column, self.shield):
                if net == self.shield:
                    if high - low < 1 and not self._reaches_dummy(column, low, high):
                        raise LayoutError(f"columns: column {index} has a single {net} unit at row {low} with no "
                                          f"strip gap of its own, so no room for its via to the shield")
                    continue
                if low == 0 and high == len(column) - 1:
                    raise LayoutError(f"columns: column {index} is all {net}; a group's strip ends at one edge")
                edge = "bottom" if low == 0 else "top" if high == len(column) - 1 else None
                if edge is None:
                    raise LayoutError(f"columns: {net} in column {index}, rows {low} to {high}, reaches neither edge")
                if edges.setdefault(net, edge) != edge:
                    raise LayoutError(f"columns: {net} reaches both the top and the bottom edge; its strips must "
                                      f"share one channel")

    def _reaches_dummy(self, column, low, high):
        return self.dummies > 0 and (low == 0 or high == len(column) - 1)

    @property
    def name(self):
        return f"caparray_u{name_part(self.unit)}_{self.tag}"

    @property
    def rows(self):
        return len(self.columns[0])

    def ports(self):
        return [net for net, _ in self.groups if net != self.shield] + [self.top, self.shield]

    def edge(self, net):
        """The edge whose channel a group's strips reach."""
        for column in self.columns:
            for segment_net, low, _ in segments(column, self.shield):
                if segment_net == net:
                    return "bottom" if low == 0 else "top"
        raise LayoutError(f"{self.name} has no group {net}")

    def centroid(self, net):
        """The mean (column, row) of a group's units."""
        places = [(x, y) for x, column in enumerate(self.columns) for y, slot in enumerate(column) if slot == net]
        if not places:
            raise LayoutError(f"{self.name} places no unit of {net}")
        return (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))


def segments(column, shield):
    """Runs of one net in a column as (net, first row, last row); an empty slot is shield metal3."""
    runs = []
    for row, slot in enumerate(column):
        net = shield if slot is None else slot
        if runs and runs[-1][0] == net:
            runs[-1][2] = row
        else:
            runs.append([net, row, row])
    return [tuple(run) for run in runs]


def split_columns(bits, rows, columns, shield="VSS", empty=0):
    """Columns for split-half bits, the upper half of each bit from the top edge and the lower half from the
    bottom edge. bits runs from the centre out as (name, units a half, columns): the first takes the centre
    column, each other an even number of columns placed in mirrored pairs. Shield units fill the rest, and
    empty slots take the place of empty shield units in the middle rows of the outer columns, in mirrored pairs
    first."""
    if columns % 2 != 1:
        raise LayoutError(f"columns = {columns}: a mirrored placement needs an odd count")
    layout = {}
    place = 0
    for order, (name, units, count) in enumerate(bits):
        if (order == 0 and count != 1) or (order > 0 and count % 2):
            raise LayoutError(f"bits: {name} takes {count} columns; the centre bit takes one, the others pairs")
        if units % count or 2 * (units // count) > rows:
            raise LayoutError(f"bits: {units} units of {name}H over {count} columns do not fit {rows} rows")
        per = units // count
        column = tuple([f"{name}L"] * per + [shield] * (rows - 2 * per) + [f"{name}H"] * per)
        slots = [0] if order == 0 else [offset for pair in range(count // 2)
                                       for offset in (place + 1 + pair, -(place + 1 + pair))]
        for slot in slots:
            layout[slot] = list(column)
        place = max(abs(slot) for slot in layout)
    half = columns // 2
    if place > half:
        raise LayoutError(f"columns = {columns}: the bits need {2 * place + 1}")
    for slot in range(-half, half + 1):
        layout.setdefault(slot, [shield] * rows)
    outer = [slot for distance in range(half, 0, -1) for slot in (-distance, distance)
             if all(net == shield for net in layout[slot])]
    middle = sorted(range(rows), key=lambda row: abs(2 * row - rows + 1))
    spots = [(slot, row) for row in middle for slot in outer]
    if empty > len(spots):
        raise LayoutError(f"empty = {empty}: only {len(spots)} slots of the outer shield columns can be left empty")
    for slot, row in spots[:empty]:
        layout[slot][row] = None
    return tuple(tuple(layout[slot]) for slot in range(-half, half + 1))


def split_groups(columns, shield="VSS"):
    """The groups of a placement by name, the upper half of a bit before its lower half, then the shield."""
    counts = {}
    for column in columns:
        for net in column:
            if net is not None:
                counts[net] = counts.get(net, 0) + 1
    nets = sorted((net for net in counts if net != shield), key=lambda net: (net[:-1], net[-1] != "H"))
    tied = ((shield, counts[shield]),) if shield in counts else ()
    return tuple((net, counts[net]) for net in nets) + tied


# GEOMETRY
@dataclass(frozen=True)
class Grid:
    unit: int
    columns: int
    rows: int                     # active rows
    dummies: int

    @property
    def plate(self):
        return self.unit + 2 * PLATE_ENCLOSURE

    @property
    def pitch(self):
        return self.plate + STRIP_GAP

    def x0(self, column):
        return column * self.pitch

    def y0(self, row):
        """Lower edge of a tile's plate; rows below 0 and from rows up are dummies."""
        return row * self.pitch

    def mim(self, column, row):
        x, y = self.x0(column) + PLATE_ENCLOSURE, self.y0(row) + PLATE_ENCLOSURE
        return Box(x, y, x + self.unit, y + self.unit)

    def centre_x(self, column):
        return self.x0(column) + self.plate // 2

    def centre_y(self, row):
        return self.y0(row) + self.plate // 2

    @property
    def bottom(self):
        """Lower edge of the strips: the lowest dummy and the via of its top-plate stub."""
        return self.y0(-self.dummies) - self.outer_reach

    @property
    def top(self):
        return self.y0(self.rows + self.dummies) - STRIP_GAP + self.outer_reach

    @property
    def outer_reach(self):
        """Metal3 past a dummy's plate: the via3 of its stub, VIA3_TO_MIM past the MIM, and the via's enclosure,
        which equals the plate's."""
        return VIA3_TO_MIM + CONTACT

    @property
    def right(self):
        return self.x0(self.columns) - STRIP_GAP


def contact(layout, kind, x, y):
    """A mimcc or via3 centred on (x, y) with its metal4 cover."""
    half = CONTACT // 2
    layout.paint(kind, Box(x - half, y - half, x + half, y + half))
    cover = half + METAL4_ENCLOSURE
    layout.paint("metal4", Box(x - cover, y - cover, x + cover, y + cover))


def _paint_strip(layout, params, grid, index, low, high):
    """The plates of a strip's tiles, dummies at an edge included, joined by narrow necks, and its run past the
    edge that it reaches."""
    x0, x1 = grid.x0(index), grid.x0(index) + grid.plate
    cx = grid.centre_x(index)
    first = low - params.dummies if low == 0 else low
    last = high + params.dummies if high == params.rows - 1 else high
    for row in range(first, last + 1):
        layout.paint("metal3", Box(x0, grid.y0(row), x1, grid.y0(row) + grid.plate))
        if row < last:
            layout.paint("metal3", Box(cx - NECK // 2, grid.y0(row) + grid.plate, cx + NECK // 2, grid.y0(row + 1)))
    if low == 0:
        layout.paint("metal3", Box(x0, grid.bottom, x1, grid.y0(first)))
    if high == params.rows - 1:
        layout.paint("metal3", Box(x0, grid.y0(last) + grid.plate, x1, grid.top))


def _draw_strips(layout, params, grid):
    """Metal3 strips, MIMs with their top contacts, dummy stubs and the shield vias; returns the devices and,
    for each group, the x of each strip that leaves by its edge."""
    devices, exits = [], {}
    count = 0
    for index, column in enumerate(params.columns):
        cx = grid.centre_x(index)
        for net, low, high in segments(column, params.shield):
            _paint_strip(layout, params, grid, index, low, high)
            if net != params.shield:
                exits.setdefault(net, []).append(cx)
            for row in range(low, high + 1):
                if column[row] is None:
                    continue
                layout.paint("mimcap", grid.mim(index, row))
                contact(layout, "mimcc", cx, grid.centre_y(row))
                devices.append(Capacitor(f"C{count}", MODEL, params.top, net, params.unit, params.unit))
                count += 1
            if net == params.shield:
                # one via to the shield in every gap of the strip
                for row in range(low - (params.dummies if low == 0 else 0),
                                 high + (params.dummies if high == params.rows - 1 else 0)):
                    gap_y = grid.y0(row) + grid.plate + STRIP_GAP // 2
                    layout.via(params.shield_layer, "metal3", cx, gap_y)
        _draw_dummies(layout, params, grid, index)
    return devices, exits


def _draw_dummies(layout, params, grid, index):
    """Dummy rows at both ends of a column: each MIM's top plate runs on metal4 outwards to a via3 on its own
    strip, so the dummy is shorted."""
    cx = grid.centre_x(index)
    for step in range(params.dummies):
        for row, outwards in ((-1 - step, -1), (params.rows + step, 1)):
            layout.paint("mimcap", grid.mim(index, row))
            y = grid.centre_y(row)
            contact(layout, "mimcc", cx, y)
            via_y = y + outwards * (grid.unit // 2 + VIA3_TO_MIM + CONTACT // 2)
            contact(layout, "via3", cx, via_y)
            low, high = sorted((y, via_y))
            layout.paint("metal4", Box(cx - STUB_WIDTH // 2, low, cx + STUB_WIDTH // 2, high))


def spines(params):
    """The metal4 spines that join the top-plate rows, left and right, in the cell's nm."""
    grid = Grid(nm(params.unit), len(params.columns), params.rows, params.dummies)
    left = grid.x0(0) - SPINE_GAP - SPINE_WIDTH
    right = grid.right + SPINE_GAP
    low = grid.centre_y(0) - ROW_WIDTH // 2
    high = grid.centre_y(params.rows - 1) + ROW_WIDTH // 2
    return Box(left, low, left + SPINE_WIDTH, high), Box(right, low, right + SPINE_WIDTH, high)


def _draw_top(layout, params, grid):
    """Metal4 rows over the active rows' contacts, joined by a spine at each side; returns the left spine."""
    left, right = spines(params)
    for row in range(params.rows):
        y = grid.centre_y(row)
        layout.paint("metal4", Box(left.x0, y - ROW_WIDTH // 2, right.x1, y + ROW_WIDTH // 2))
    layout.paint("metal4", left)
    layout.paint("metal4", right)
    return left


def _draw_channels(layout, params, grid, exits, shield):
    """A metal2 track for each group past the edge it reaches, its strips run out to it on metal3; returns
    the track of each group."""
    tracks = {}
    for edge in ("bottom", "top"):
        nets = [net for net, _ in params.groups if net in exits and params.edge(net) == edge]
        for order, net in enumerate(nets):
            if edge == "bottom":
                y1 = shield.y0 - CHANNEL_GAP - order * TRACK_PITCH
                track_y = (y1 - TRACK_WIDTH, y1)
            else:
                y0 = shield.y1 + CHANNEL_GAP + order * TRACK_PITCH
                track_y = (y0, y0 + TRACK_WIDTH)
            xs = exits[net]
            half = grid.plate // 2
            track = layout.paint("metal2", Box(min(xs) - half - TRACK_END, track_y[0],
                                               max(xs) + half + TRACK_END, track_y[1]))
            centre = snap((track_y[0] + track_y[1]) // 2)
            for x in xs:
                if edge == "bottom":
                    layout.paint("metal3", Box(x - half, centre - 250, x + half, grid.bottom))
                else:
                    layout.paint("metal3", Box(x - half, grid.top, x + half, centre + 250))
                layout.via("metal2", "metal3", x, centre)
            tracks[net] = track
    return tracks


def _tie_shield(layout, params, shield, inner):
    """The shield runs out over the left and right sides of the tap ring, with vias down to its metal1 strap."""
    y_mid = snap((shield.y0 + shield.y1) // 2)
    for strap in strap_sides(inner, nm(MIN_WIDTH))[2:]:
        x = snap((strap.x0 + strap.x1) // 2)
        low, high = (strap.x0, shield.x0) if x < shield.x0 else (shield.x1, strap.x1)
        layout.paint(params.shield_layer, Box(low, y_mid - TIE_HEIGHT // 2, high, y_mid + TIE_HEIGHT // 2))
        if params.shield_layer != "metal1":
            for dy in (-TIE_VIA_PITCH, 0, TIE_VIA_PITCH):
                layout.via("metal1", params.shield_layer, x, y_mid + dy)


def capacitor_array(params):
    params.check()
    grid = Grid(nm(params.unit), len(params.columns), params.rows, params.dummies)
    layout = Layout(params.name)

    devices, exits = _draw_strips(layout, params, grid)
    spine = _draw_top(layout, params, grid)
    drawn = layout.bbox()
    shield = layout.paint(params.shield_layer, Box(drawn.x0, grid.bottom, drawn.x1, grid.top))
    tracks = _draw_channels(layout, params, grid, exits, shield)

    content = layout.bbox()
    inner = ring_around(layout, content, "p", params.shield)
    _tie_shield(layout, params, shield, inner)

    for net, track in tracks.items():
        layout.label(net, "metal2", track, port=True)
    layout.label(params.top, "metal4", spine, port=True)
    layout.label(params.shield, params.shield_layer, shield, port=True)
    # cuts after the metals they join
    layout.shapes.sort(key=lambda shape: shape[0] in CUTS)
    return Cell.from_layout(params.name, params.ports(), devices, layout, params)
