"""Guard ring: a closed tap ring with contacts, local interconnect and a metal1 strap."""

from dataclasses import dataclass

from .. import tech
from ..magic import Box, Layout, nm
from .row import LayoutError

MIN_WIDTH = 0.41           # tap ring width that holds a contact with licon.7 on both sides
CLEARANCE = 0.30           # from the enclosed drawing to the ring's inner edge
NWELL_MARGIN = 0.18


@dataclass(frozen=True)
class GuardRingParams:
    kind: str                      # "p" for a p+ ring in substrate, "n" for an n+ ring in nwell
    inner: tuple                   # enclosed box (x0, y0, x1, y1) in um
    width: float = MIN_WIDTH
    net: str = "VSS"

    def check(self, content=None):
        if self.kind not in ("p", "n"):
            raise LayoutError(f"guard ring kind {self.kind!r} is neither 'p' nor 'n'")
        if self.width < MIN_WIDTH - 1e-9:
            raise LayoutError(f"guard ring width {self.width} um is under {MIN_WIDTH} um")
        x0, y0, x1, y1 = self.inner
        if x1 - x0 < 0.84 or y1 - y0 < 0.84:
            raise LayoutError(f"guard ring opening {x1 - x0:.3f} x {y1 - y0:.3f} um is too small")
        if content is not None:
            need = content.grown(nm(CLEARANCE))
            if not Box.um(*self.inner).contains(need):
                raise LayoutError(
                    f"guard ring opening {self.inner} is too small for what it encloses "
                    f"({need.x0 / 1000:.3f}, {need.y0 / 1000:.3f}, {need.x1 / 1000:.3f}, {need.y1 / 1000:.3f} "
                    f"with {CLEARANCE} um clearance)")


def ring_sides(inner, width):
    """The four sides of a ring of the given width around the box inner, all in nm."""
    return [Box(inner.x0 - width, inner.y0 - width, inner.x1 + width, inner.y0),
            Box(inner.x0 - width, inner.y1, inner.x1 + width, inner.y1 + width),
            Box(inner.x0 - width, inner.y0, inner.x0, inner.y1),
            Box(inner.x1, inner.y0, inner.x1 + width, inner.y1)]


def draw_guard_ring(layout, params, content=None, label=True):
    """Paint the ring into layout; returns its outer box."""
    params.check(content)
    inner = Box.um(*params.inner)
    width = nm(params.width)
    tap, contact = tech.TAP[params.kind], tech.TAP_CONTACT[params.kind]
    contact_width = nm(tech.rule("licon"))
    inset = (width - contact_width) // 2
    inset -= inset % 5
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
    metal_inner = contact_inner.grown(-60)
    strap = []
    for side in ring_sides(metal_inner, contact_width + 120):
        strap.append(layout.paint("metal1", side))
    outer = inner.grown(width)
    if params.kind == "n":
        layout.paint(tech.NWELL, outer.grown(nm(NWELL_MARGIN)))
    if label:
        layout.label(params.net, "metal1", strap[0], port=True)
    return outer
