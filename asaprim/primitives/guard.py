"""Guard ring: a closed tap ring with contacts, local interconnect and a metal1 strap."""

import math
from dataclasses import dataclass

from .. import tech
from ..cell import Cell, Device
from ..checks import LayoutError, check_choice, check_least, on_grid
from ..magic import Box, nm, snap
from .row import Segment, draw_row

# tap ring width that holds a contact with licon.7 on both sides
MIN_WIDTH = round(tech.rule("licon") + 2 * tech.rule("tap_enc_licon_dir"), 3)
CLEARANCE = 0.30           # from the enclosed drawing to the ring's inner edge
NWELL_MARGIN = tech.rule("nwell_enc_ntap")
OPENING = tech.rule("nwell_width")     # the smallest opening


@dataclass(frozen=True)
class GuardRingParams:
    kind: str                      # "p" for a p+ ring in substrate, "n" for an n+ ring in nwell
    inner: tuple                   # enclosed box (x0, y0, x1, y1) in um
    width: float = MIN_WIDTH
    net: str = "VSS"

    def check(self, content=None):
        check_choice(self.kind, "kind", ("p", "n"))
        check_least(self.width, "width", MIN_WIDTH, "a contact with licon.7 on both sides")
        if (not isinstance(self.inner, tuple) or len(self.inner) != 4
                or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in self.inner)):
            raise LayoutError(f"inner = {self.inner!r}: must be a box (x0, y0, x1, y1) in um")
        if not all(on_grid(value) for value in self.inner):
            raise LayoutError(f"inner = {self.inner}: off the {tech.GRID} um grid")
        x0, y0, x1, y1 = self.inner
        if x1 - x0 < OPENING - 1e-9 or y1 - y0 < OPENING - 1e-9:
            raise LayoutError(f"inner = {self.inner}: opening {x1 - x0:.3f} x {y1 - y0:.3f} um is under "
                              f"{OPENING} um, the nwell width of nwell.1")
        if content is not None:
            need = content.grown(nm(CLEARANCE))
            if not Box.um(*self.inner).contains(need):
                raise LayoutError(
                    f"inner = {self.inner}: opening too small for what it encloses "
                    f"({need.x0 / 1000:.3f}, {need.y0 / 1000:.3f}, {need.x1 / 1000:.3f}, {need.y1 / 1000:.3f} "
                    f"with {CLEARANCE} um clearance)")


def ring_sides(inner, width):
    """The four sides of a ring of the given width around the box inner, all in nm."""
    return [Box(inner.x0 - width, inner.y0 - width, inner.x1 + width, inner.y0),
            Box(inner.x0 - width, inner.y1, inner.x1 + width, inner.y1 + width),
            Box(inner.x0 - width, inner.y0, inner.x0, inner.y1),
            Box(inner.x1, inner.y0, inner.x1 + width, inner.y1)]


def strap_sides(inner, width):
    """The metal1 strap over a ring of the given width around inner (nm): bottom, top, left and right."""
    contact_width = nm(tech.rule("licon"))
    contact_inner = inner.grown(snap((width - contact_width) // 2))
    return ring_sides(contact_inner.grown(-60), contact_width + 120)


def draw_guard_ring(layout, params, content=None, label=True):
    """Paint the ring into layout; returns its outer box."""
    params.check(content)
    inner = Box.um(*params.inner)
    width = nm(params.width)
    tap, contact = tech.TAP[params.kind], tech.TAP_CONTACT[params.kind]
    contact_width = nm(tech.rule("licon"))
    inset = snap((width - contact_width) // 2)
    for side in ring_sides(inner, width):
        layout.paint(tap, side)
    contact_inner = inner.grown(inset)
    for side in ring_sides(contact_inner, contact_width):
        layout.paint(contact, side)
    li_inner = contact_inner.grown(-80)
    for side in ring_sides(li_inner, contact_width + 160):
        layout.paint("locali", side)
    for side in ring_sides(contact_inner, contact_width):
        layout.paint("mcon", side)
    strap = [layout.paint("metal1", side) for side in strap_sides(inner, width)]
    outer = inner.grown(width)
    if params.kind == "n":
        layout.paint(tech.NWELL, outer.grown(nm(NWELL_MARGIN)))
    if label:
        layout.label(params.net, "metal1", strap[0], port=True)
    return outer


# THE RING AS A PRIMITIVE OF ITS OWN: A SAMPLE AROUND ONE SMALL DEVICE
@dataclass(frozen=True)
class RingSampleParams:
    """A guard ring of kind, width and clearance past the minimum, around one small device of the ring's well,
    the ring being the device's body contact."""
    kind: str
    width: float = MIN_WIDTH
    extra: float = 0.0

    def check(self):
        check_choice(self.kind, "kind", ("p", "n"))
        check_least(self.width, "width", MIN_WIDTH, "a contact with licon.7 on both sides")
        check_least(self.extra, "extra", 0.0, "clearance past the ring's own")

    @property
    def name(self):
        return f"ring_{self.kind}_w{self.width:g}_c{self.extra:g}".replace(".", "p")

    @property
    def device(self):
        return "nfet_01v8" if self.kind == "p" else "pfet_01v8"

    @property
    def net(self):
        return "VSS" if self.kind == "p" else "VDD"

    def ports(self):
        return ["D", "G", "S", self.net]


def ring_sample(params):
    params.check()
    row = draw_row(params.name, params.device, 0.42, 0.15, [Segment(["G"], ["S", "D"])])
    layout = row.layout
    content = layout.bbox()
    inner = content.grown(nm(CLEARANCE + params.extra))
    ring = GuardRingParams(params.kind, tuple(v / 1000 for v in (inner.x0, inner.y0, inner.x1, inner.y1)),
                           params.width, params.net)
    draw_guard_ring(layout, ring, content=content)
    for port in ("D", "G", "S"):
        layout.label(port, "metal1", row.bus(port), port=True)
    devices = [Device("M0", params.device, "D", "G", "S", params.net, 0.42, 0.15)]
    return Cell.from_layout(params.name, params.ports(), devices, layout, params)
