"""The comparator with its outer p+ ring as drawn, deleted, broken or around the lower rows only, and small
cells drawn with KLayout around one transistor gate."""

import sys
from pathlib import Path

import klayout.db as db

from asaprim import tech
from asaprim.magic import Box, nm, run_magic
from asaprim.primitives.guard import CLEARANCE, GuardRingParams, draw_guard_ring
from tsense.comparator import comparator

TAP, CONTACT = tech.TAP["p"], tech.TAP_CONTACT["p"]
GAP = 1000                  # nm cut out of the ring's left side


def outer_ring(layout):
    """The outermost p+ ring's extent and width, and the indices in layout.shapes of its taps and contacts."""
    taps = [(index, box) for index, (layer, box) in enumerate(layout.shapes) if layer == TAP]
    extent = taps[0][1]
    for _, box in taps[1:]:
        extent = extent.union(box)
    sides = [index for index, box in taps
             if extent.x0 == box.x0 or extent.y0 == box.y0 or extent.x1 == box.x1 or extent.y1 == box.y1]
    side_boxes = [layout.shapes[index][1] for index in sides]
    width = min(min(box.width, box.height) for box in side_boxes)
    contacts = [index for index, (layer, box) in enumerate(layout.shapes)
                if layer == CONTACT and any(box.overlaps(side) for side in side_boxes)]
    return extent, width, sides, contacts


def remove(layout, indices):
    dropped = set(indices)
    layout.shapes = [shape for index, shape in enumerate(layout.shapes) if index not in dropped]


def cut(box, low, high):
    """The parts of a vertical box below low and above high."""
    return [part for part in (Box(box.x0, box.y0, box.x1, low), Box(box.x0, high, box.x1, box.y1))
            if part.height > 0]


# VARIANTS
def drawn(layout):
    pass


def deleted(layout):
    _, _, sides, contacts = outer_ring(layout)
    remove(layout, sides + contacts)


def broken(layout):
    extent, width, sides, contacts = outer_ring(layout)
    left = [index for index in sides + contacts
            if layout.shapes[index][1].x1 <= extent.x0 + width
            and layout.shapes[index][1].height > layout.shapes[index][1].width]
    if len(left) != 2:
        raise RuntimeError(f"expected one tap and one contact box on the ring's left side, found {len(left)}")
    middle = (extent.y0 + extent.y1) // 2
    middle -= middle % 5
    pieces = []
    for index in left:
        layer, box = layout.shapes[index]
        pieces += [(layer, part) for part in cut(box, middle - GAP // 2, middle + GAP // 2)]
    remove(layout, left)
    layout.shapes += pieces


def partial(layout):
    extent, width, sides, contacts = outer_ring(layout)
    remove(layout, sides + contacts)
    nwell = min(box.y0 for box in layout.layer_boxes(tech.NWELL))
    lower_top = max(box.y1 for _, box in layout.shapes if box.y1 < nwell)
    inner = Box(extent.x0 + width, extent.y0 + width, extent.x1 - width, lower_top + nm(CLEARANCE))
    if inner.y1 + width > nwell - nm(tech.rule("ptap_to_nwell")):
        raise RuntimeError("no room for a ring between the lower rows and the nwell")
    ring = GuardRingParams("p", tuple(value / 1000 for value in (inner.x0, inner.y0, inner.x1, inner.y1)),
                           width=width / 1000)
    draw_guard_ring(layout, ring, label=False)


VARIANTS = {"drawn": drawn, "deleted": deleted, "broken": broken, "partial": partial}


def write(variant, folder):
    """Draw one variant and write it through Magic as folder/comparator_VARIANT.gds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = comparator().layout
    VARIANTS[variant](layout)
    return write_layout(layout, variant, folder)


def write_layout(layout, variant, folder):
    """A layout through Magic as folder/NAME_VARIANT.gds."""
    gds = folder / f"{layout.name}_{variant}.gds"
    script = folder / f"{layout.name}_{variant}.tcl"
    script.write_text(layout.tcl(gds=str(gds.resolve())))
    run_magic(script, folder, log_path=folder / f"{layout.name}_{variant}.log")
    return gds


# SMALL CELLS
# SKY130 GDS layers, written out here and not taken from asaprim.layout_check so that a wrong number there shows.
GDS = {"diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "psdm": (94, 20), "poly": (66, 20),
       "licon": (66, 44), "li": (67, 20), "li_label": (67, 5)}
SMALL = "guarded"
RING_WIDTH = 500            # nm
RING_PITCH = 1000           # nm between the holes of nested rings


def small_cell(path, rings=(("VSS",),), device=True, outside=False, gap=0, nwell=False, file_format="GDS2"):
    """One gate at the origin inside nested p+ rings, innermost first, each given as its tuple of li labels.

    gap cuts that many nm out of the tap on the left side of every ring; outside adds a second gate beyond
    the outermost ring; nwell covers the rings with nwell, which makes them n-well taps.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(SMALL)

    def put(name, shape):
        cell.shapes(layout.layer(*GDS[name])).insert(shape)

    if device:
        put("diff", db.Box(-1000, -500, 1000, 500))
        put("poly", db.Box(-150, -1000, 150, 1000))
    reach = 2000 + RING_PITCH * len(rings)
    if outside:
        put("diff", db.Box(reach + 1000, -500, reach + 3000, 500))
        put("poly", db.Box(reach + 1850, -1000, reach + 2150, 1000))

    for number, labels in enumerate(rings):
        hole = 2000 + RING_PITCH * number
        edge = hole + RING_WIDTH
        ring = db.Region(db.Box(-edge, -edge, edge, edge)) - db.Region(db.Box(-hole, -hole, hole, hole))
        tap = ring - db.Region(db.Box(-edge, 0, -hole, gap)) if gap else ring
        for name, region in (("tap", tap), ("psdm", ring), ("li", ring)):
            for polygon in region.each():
                put(name, polygon)
        if nwell:
            put("nwell", db.Box(-edge, -edge, edge, edge))
        middle = -(hole + RING_WIDTH // 2)
        put("licon", db.Box(middle - 85, middle - 85, middle + 85, middle + 85))
        for index, label in enumerate(labels):
            put("li_label", db.Text(label, db.Trans(middle, 500 * index)))

    options = db.SaveLayoutOptions()
    options.format = file_format
    layout.write(str(path), options)
    return path


if __name__ == "__main__":
    for name in sys.argv[2:] or VARIANTS:
        print(write(name, sys.argv[1]))
