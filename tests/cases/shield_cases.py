"""The DAC with its metal2 shield as drawn, deleted, holed under one plate, relabelled or cut off from
its ring, and small cells drawn with KLayout around one MIM."""

import sys
from pathlib import Path

import klayout.db as db

from asaprim.magic import Box, Label
from asaprim.primitives.capacitor import PLATE_ENCLOSURE
from ring_cases import write_layout
from tsense.dac import dac

OTHER_NET = "VDD"


def drawn_cell():
    return dac()


def shield_boxes(layout):
    """Indices in layout.shapes of the metal2 boxes under a MIM."""
    mims = layout.layer_boxes("mimcap")
    return [index for index, (layer, box) in enumerate(layout.shapes)
            if layer == "metal2" and any(box.overlaps(mim) for mim in mims)]


def remove(layout, indices):
    dropped = set(indices)
    layout.shapes = [shape for index, shape in enumerate(layout.shapes) if index not in dropped]


def around(box, hole):
    """The parts of box outside hole."""
    parts = [Box(box.x0, box.y0, box.x1, hole.y0), Box(box.x0, hole.y1, box.x1, box.y1),
             Box(box.x0, max(box.y0, hole.y0), hole.x0, min(box.y1, hole.y1)),
             Box(hole.x1, max(box.y0, hole.y0), box.x1, min(box.y1, hole.y1))]
    return [part for part in parts if part.width > 0 and part.height > 0]


def ground_labels(layout):
    return [label for label in layout.labels if label.layer == "metal2" and label.text == "VSS"]


# VARIANTS
def drawn(layout):
    pass


def deleted(layout):
    remove(layout, shield_boxes(layout))


def holed(layout):
    """The shield cut away under the whole plate of one MIM a quarter of the way through the array."""
    mims = sorted(layout.layer_boxes("mimcap"), key=lambda box: (box.y0, box.x0))
    label_points = [((label.box.x0 + label.box.x1) // 2, (label.box.y0 + label.box.y1) // 2)
                    for label in layout.labels if label.layer == "metal2"]

    # Magic writes a label at the centre of its box, and a hole there would leave the shield unlabelled.
    for mim in mims[len(mims) // 4:]:
        hole = mim.grown(PLATE_ENCLOSURE)
        if not any(hole.x0 <= x <= hole.x1 and hole.y0 <= y <= hole.y1 for x, y in label_points):
            break
    else:
        raise RuntimeError("every MIM past the first quarter has a metal2 label on its plate")
    cut = [index for index in shield_boxes(layout) if layout.shapes[index][1].overlaps(hole)]
    pieces = [("metal2", part) for index in cut for part in around(layout.shapes[index][1], hole)]
    remove(layout, cut)
    layout.shapes += pieces


def relabelled(layout):
    labels = ground_labels(layout)
    if not labels:
        raise RuntimeError("no VSS label on metal2")
    for label in labels:
        label.text = OTHER_NET


def floating(layout):
    """Every via1 removed, which cuts the shield off from the ring, and the VSS label moved from the shield to
    the ring's metal1; the shield still meets the plates of shield-net units through via2."""
    remove(layout, [index for index, (layer, _) in enumerate(layout.shapes) if layer == "via1"])
    labels = ground_labels(layout)
    if not labels:
        raise RuntimeError("no VSS label on metal2")
    strap = max(layout.layer_boxes("metal1"), key=lambda box: box.width * box.height)
    layout.labels = [label for label in layout.labels if label not in labels]
    layout.labels.append(Label("VSS", "metal1", strap, port=True))


VARIANTS = {"drawn": drawn, "deleted": deleted, "holed": holed, "relabelled": relabelled, "floating": floating}


def write(variant, folder):
    """Draw one variant and write it through Magic as folder/CELL_VARIANT.gds; returns the file and the cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    layout = drawn_cell().layout
    VARIANTS[variant](layout)
    return write_layout(layout, variant, folder), layout.name


# SMALL CELLS
# SKY130 GDS layers, written out here and not taken from asaprim.layout_check so that a wrong number there shows.
GDS = {"capm": (89, 44), "met3": (70, 20), "met3_label": (70, 5), "via2": (69, 44), "met2": (69, 20),
       "met2_label": (69, 5), "via": (68, 44), "met1": (68, 20), "met1_label": (68, 5)}
SMALL = "shielded"
MIM = 1000                  # nm, one side
ENCLOSURE = 140             # nm of metal3 past the MIM
STRIP_END = 3000            # nm the metal3 strip runs on above the MIM
TIE = 2000                  # nm from the plate to the metal1 tie


def small_cell(path, label="VSS", label_layer="met2_label", tie="shield", short=0, halves=None, gap=0, capm=True,
               alone=False):
    """One MIM at the origin on a metal3 strip that runs on upwards, over a metal2 shield that covers its plate.

    tie says where the label is: on the shield, on metal1 joined to the shield by via1 beside the plate, or on
    the strip with the shield joined to it by via2 beside the plate. short cuts that many nm off the shield's
    left side; halves gives the labels of a shield split into a left and a right half, gap nm apart. alone draws
    the MIM and nothing else.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(SMALL)

    def put(name, shape):
        cell.shapes(layout.layer(*GDS[name])).insert(shape)

    edge = MIM // 2 + ENCLOSURE
    if capm:
        put("capm", db.Box(-MIM // 2, -MIM // 2, MIM // 2, MIM // 2))
    if alone:
        layout.write(str(path))
        return path
    put("met3", db.Box(-edge, -edge, edge, edge + STRIP_END))

    shield = db.Box(-edge + short, -edge, edge, edge)
    if halves:
        for part, text in zip((db.Box(shield.left, shield.bottom, -gap // 2, shield.top),
                               db.Box(gap // 2, shield.bottom, shield.right, shield.top)), halves):
            put("met2", part)
            put("met2_label", db.Text(text, db.Trans(part.center().x, part.center().y)))
    else:
        put("met2", shield)

    # TIES
    beside = db.Box(-100, edge + TIE - 100, 100, edge + TIE + 100)
    if tie == "metal1":
        put("met2", db.Box(-100, 0, 100, edge + TIE + 100))
        put("via", beside)
        put("met1", beside.enlarged(100, 100))
        put("met1_label", db.Text(label, db.Trans(0, edge + TIE)))
    elif tie == "strip":
        put("met2", db.Box(-100, 0, 100, edge + TIE + 100))
        put("via2", beside)
        put("met3_label", db.Text(label, db.Trans(0, edge + STRIP_END - 100)))
    elif not halves:
        put(label_layer, db.Text(label, db.Trans(0, 0)))

    layout.write(str(path))
    return path


if __name__ == "__main__":
    for name in sys.argv[2:] or VARIANTS:
        print(*write(name, sys.argv[1]))
