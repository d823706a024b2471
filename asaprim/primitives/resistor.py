"""Interdigitated resistor array in its tap ring."""

from dataclasses import dataclass

from .. import tech
from ..cell import Cell, Resistor
from ..checks import LayoutError, check_choice, check_count, check_least, name_part
from ..floorplan import ring_around
from ..magic import Box, Layout, nm, snap
from .guard import CLEARANCE, MIN_WIDTH

TRACK_HEIGHT = 290
TRACK_PITCH = 460
TRACK_GAP = 200          # end of the segments to the first jumper track
BODY_NET = "B"


@dataclass(frozen=True)
class ResistorArrayParams:
    device: str
    w: float
    l: float                 # of one segment, as the netlist gives it
    segments: int = 2        # per resistor
    resistors: int = 2
    dummies: int = 1         # at each end of the row

    def check(self):
        check_choice(self.device, "device", tuple(tech.RESISTOR_TYPES))
        check_least(self.w, f"w ({self.device} width)", tech.RESISTOR_MIN_W[self.device], "the kit's generator")
        if self.device == "res_xhigh_po" and not any(abs(self.w - w) < 1e-9 for w in tech.XHIGH_PO_WIDTHS):
            raise LayoutError(f"w = {self.w}: res_xhigh_po comes only in the kit's widths "
                              f"{', '.join(f'{w:g}' for w in tech.XHIGH_PO_WIDTHS)} um, each with its own model")
        check_least(self.l, f"l ({self.device} segment length)", tech.RESISTOR_MIN_L[self.device],
                    "the kit's generator")
        check_count(self.segments, "segments", 2)
        check_count(self.resistors, "resistors", 2)
        check_count(self.dummies, "dummies", 0)
        if self.segments % 2:
            raise LayoutError(f"segments = {self.segments}: must be even for a common centroid")

    @property
    def name(self):
        return (f"resarray_{self.device.removeprefix('res_')}_w{name_part(self.w)}_l{name_part(self.l)}"
                f"_s{self.segments}_r{self.resistors}_d{self.dummies}")

    @property
    def model(self):
        if self.device == "res_xhigh_po":
            return f"res_xhigh_po_{self.w:.2f}".replace(".", "p")
        return self.device

    def order(self):
        """The resistor of each segment, left to right, dummies left out."""
        # ABBA ABBA: an even count of mirrored blocks puts every centroid at the centre, so a linear gradient cancels
        owners = list(range(self.resistors))
        columns = []
        for block in range(self.segments):
            columns += owners if block % 2 == 0 else owners[::-1]
        return columns

    def ports(self):
        ends = [f"R{index + 1}{end}" for index in range(self.resistors) for end in "AB"]
        return ends + [BODY_NET]


# DEVICE GEOMETRY
# Three contacts deep at each nd end. Magic's rc extraction gives a contact 185 Ohm, and the 20 ends of the
# 10-segment bridge resistor then add 5% of temperature-flat resistance with one contact, 3.5% with three.
ND_END_CONTACTS = 3


@dataclass(frozen=True)
class _Style:
    body: str
    end: str
    contact: str
    end_length: int        # end material past the body, in nm
    contact_inset: int     # contact to the end's edges
    space: int             # between neighbouring segments
    tap_space: int         # from the resistive layers to the tap ring


def _style(params):
    body = tech.RESISTOR_TYPES[params.device]
    end, contact = tech.RESISTOR_ENDS[params.device]
    if params.device == "res_xhigh_po":
        # the whole end is the contact: xpc carries its own local interconnect
        return _Style(body, end, contact, nm(tech.rule("xpc_length")), 0,
                      nm(tech.rule("xres_space")), nm(tech.rule("xres_to_diff")))
    contacts = ND_END_CONTACTS * nm(tech.rule("licon")) + (ND_END_CONTACTS - 1) * nm(tech.rule("licon_space"))
    enclosure = nm(tech.rule("diff_enc_licon_dir"))
    return _Style(body, end, contact, contacts + 2 * enclosure, enclosure,
                  nm(tech.rule("diff_space")), nm(tech.rule("diff_space")))


def _drawn_length(params):
    if params.device == "res_xhigh_po":
        return nm(params.l - tech.XHIGH_PO_LENGTH_ADDED)
    return nm(params.l)


# NETLIST
def array_devices(params):
    """Each resistor's segments in series from its A to its B port; node k joins segments k - 1 and k."""
    # no dummies: they are drawn shorted to B, and LVS drops shorted devices
    devices = []
    for index in range(params.resistors):
        prefix = f"R{index + 1}"
        nodes = [prefix + "A"] + [f"{prefix}_{k}" for k in range(1, params.segments)] + [prefix + "B"]
        for k in range(params.segments):
            devices.append(Resistor(f"{prefix}_S{k}", params.model, nodes[k], nodes[k + 1], BODY_NET,
                                    params.w, params.l))
    return devices


# LAYOUT
def _wires(params):
    """Metal1 wires at each end: (net, columns) for jumpers and port pads, top and bottom."""
    order = params.order()
    columns = {}
    for column, index in enumerate(order):
        columns.setdefault(index, []).append(column + params.dummies)
    top, bottom = [], []
    for index in range(params.resistors):
        prefix = f"R{index + 1}"
        place = columns[index]
        bottom.append((prefix + "A", [place[0]]))
        for k in range(1, params.segments):
            # segment k - 1 runs up when k is odd, so odd nodes join at the top
            (top if k % 2 else bottom).append((f"{prefix}_{k}", [place[k - 1], place[k]]))
        bottom.append((prefix + "B", [place[-1]]))
    return top, bottom


def _assign_tracks(wires, centre, half):
    """Put each wire on the lowest track where it keeps the metal1 space to the wires already there."""
    space = nm(tech.rule("m1_space"))
    ends, placed = [], []
    for net, columns in sorted(wires, key=lambda wire: min(wire[1])):
        left = centre(min(columns)) - half
        right = centre(max(columns)) + half
        for track, end in enumerate(ends):
            if end + space <= left:
                ends[track] = right
                break
        else:
            track = len(ends)
            ends.append(right)
        placed.append((net, columns, track, left, right))
    return placed


@dataclass(frozen=True)
class _Columns:
    """The segment columns, dummies included, left to right from x = 0."""
    count: int
    width: int
    pitch: int
    length: int            # drawn body, from y = 0

    def x0(self, column):
        return column * self.pitch

    def centre(self, column):
        return column * self.pitch + snap(self.width // 2)


def _draw_segments(layout, style, columns):
    """Every segment with its two ends; returns the box a wire reaches at each end, by (column, side)."""
    reach = nm(tech.rule("li_enc_dir"))
    terminals = {}
    for column in range(columns.count):
        x0 = columns.x0(column)
        layout.paint(style.body, Box(x0, 0, x0 + columns.width, columns.length))
        for side, y0 in (("top", columns.length), ("bottom", -style.end_length)):
            end = layout.paint(style.end, Box(x0, y0, x0 + columns.width, y0 + style.end_length))
            if style.contact != style.end:
                contact = layout.paint(style.contact, end.grown(-style.contact_inset))
                terminals[(column, side)] = Box(contact.x0, contact.y0 - reach, contact.x1, contact.y1 + reach)
            else:
                terminals[(column, side)] = end
    return terminals


def _track_y0(style, columns, side, track):
    if side == "top":
        return columns.length + style.end_length + TRACK_GAP + track * TRACK_PITCH
    return -style.end_length - TRACK_GAP - TRACK_HEIGHT - track * TRACK_PITCH


def _draw_wires(layout, params, style, columns, terminals):
    """Jumpers and port pads on metal1 tracks past both ends, each end reached by a local-interconnect stub
    and a via; returns the pad of each port."""
    landing = nm(tech.rule("mcon")) // 2 + nm(tech.rule("m1_enc_mcon"))
    half = max(snap((columns.pitch - nm(tech.rule("m1_space"))) // 2), landing)
    top, bottom = _wires(params)
    pads = {}
    for side, wires in (("top", top), ("bottom", bottom)):
        for net, places, track, left, right in _assign_tracks(wires, columns.centre, half):
            y0 = _track_y0(style, columns, side, track)
            wire = layout.paint("metal1", Box(left, y0, right, y0 + TRACK_HEIGHT))
            middle = y0 + TRACK_HEIGHT // 2
            for column in places:
                terminal = terminals[(column, side)]
                stub = (Box(terminal.x0, terminal.y0, terminal.x1, middle) if side == "top"
                        else Box(terminal.x0, middle, terminal.x1, terminal.y1))
                layout.paint("locali", stub)
                layout.via("locali", "metal1", columns.centre(column), middle)
            if len(places) == 1:
                pads[net] = wire
    return pads


def _tie_dummies(layout, params, columns, terminals, inner):
    """Both ends of every dummy run on local interconnect onto the tap ring."""
    into_ring = snap(nm(MIN_WIDTH) // 2)
    dummies = list(range(params.dummies)) + list(range(columns.count - params.dummies, columns.count))
    for column in dummies:
        top_end, bottom_end = terminals[(column, "top")], terminals[(column, "bottom")]
        layout.paint("locali", Box(top_end.x0, top_end.y0, top_end.x1, inner.y1 + into_ring))
        layout.paint("locali", Box(bottom_end.x0, inner.y0 - into_ring, bottom_end.x1, bottom_end.y1))


def resistor_array(params):
    params.check()
    style = _style(params)
    width = nm(params.w)
    columns = _Columns(len(params.order()) + 2 * params.dummies, width, width + style.space, _drawn_length(params))
    layout = Layout(params.name)

    terminals = _draw_segments(layout, style, columns)
    drawn = layout.bbox()
    pads = _draw_wires(layout, params, style, columns, terminals)

    # tap ring, clear of the resistive layers by their own spacing
    inner = layout.bbox().grown(nm(CLEARANCE)).union(drawn.grown(style.tap_space))
    ring_around(layout, layout.bbox(), "p", BODY_NET, inner=inner, label=True)
    _tie_dummies(layout, params, columns, terminals, inner)

    for port in params.ports():
        if port != BODY_NET:
            layout.label(port, "metal1", pads[port], port=True)
    return Cell.from_layout(params.name, params.ports(), array_devices(params), layout, params)
