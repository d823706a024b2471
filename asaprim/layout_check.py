"""Check a GDS cell for a closed p+ tap ring on VSS around every device."""

import argparse
import sys
from pathlib import Path

# SKY130 GDS LAYERS
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
PSDM = (94, 20)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
LABEL_PURPOSE = 5

GDS_HEADER = b"\x00\x06\x00\x02"   # first record of a GDSII stream: six bytes long, HEADER, two-byte integer
GROUND = "VSS"
LISTED = 20                 # device lines printed before the rest are counted only


class CheckError(Exception):
    pass


def _import_klayout():
    try:
        import klayout.db
    except ImportError:
        raise CheckError(f"{sys.executable} cannot import klayout.db; "
                         "set PYTHON_EXE to a Python that has it, or pip install klayout") from None
    return klayout.db


def read_cell(db, path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no such layout file: {path}")

    # KLayout reads OASIS, CIF, DXF and more without complaint, so the format is checked here.
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise CheckError(f"{path} is not a GDS file: it does not begin with a GDSII HEADER record")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"cannot read {path} as a layout: {error}") from None
    names = sorted(cell.name for cell in layout.each_cell())
    if not names:
        raise CheckError(f"{path} holds no cell")
    if not layout.has_cell(name):
        raise CheckError(f"{path} has no cell {name} (it has {', '.join(names)})")
    cell = layout.cell(name)

    # The cell is flattened so that labels and devices of subcells land on the nets of one circuit.
    layout.flatten(cell.cell_index(), -1, True)
    return layout, cell


def layer_index(layout, pair):
    index = layout.find_layer(*pair)
    return layout.layer(*pair) if index is None else index


def um(layout, value):
    return f"{value * layout.dbu:.3f}"


def where(layout, box):
    return f"({um(layout, box.left)}, {um(layout, box.bottom)}) to ({um(layout, box.right)}, {um(layout, box.top)}) um"


def extract(db, layout, cell):
    """The p+ tap region and its connectivity up to metal2, with the labels of li1, met1 and met2."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def drawn(pair):
        return l2n.make_polygon_layer(layer_index(layout, pair), f"{pair[0]}/{pair[1]}")

    tap, nwell, psdm = drawn(TAP), drawn(NWELL), drawn(PSDM)
    ptap = (tap & psdm) - nwell
    l2n.register(ptap, "ptap")
    stack = [ptap, drawn(LICON), drawn(LI), drawn(MCON), drawn(MET1), drawn(VIA), drawn(MET2)]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    for layer in stack:
        l2n.connect(layer)

    # LABELS ON THE PIN PURPOSE AND AS TEXTS ON THE DRAWING LAYER
    for pair, conductor in ((LI, stack[2]), (MET1, stack[4]), (MET2, stack[6])):
        for purpose in (LABEL_PURPOSE, pair[1]):
            index = layer_index(layout, (pair[0], purpose))
            texts = l2n.make_text_layer(index, f"{pair[0]}/{purpose} text")
            l2n.connect(conductor, texts)

    l2n.extract_netlist()
    return l2n, ptap


def ring_nets(l2n, ptap, cell_name, polygon_region):
    circuit = l2n.netlist().circuit_by_name(cell_name)
    names = set()
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, ptap, True)
        if not shapes.is_empty() and not shapes.interacting(polygon_region).is_empty():
            names.add(net.name or "")
    return names


def net_text(names):
    shown = sorted(name or "unlabelled" for name in names)
    return ", ".join(shown) if shown else "unlabelled"


def on_ground(names):
    """True when the ring is on VSS alone. KLayout names a net with several labels 'VDD,VSS', which is a short."""
    return bool(names) and all(set(name.split(",")) == {GROUND} for name in names)


def check(path, cell_name):
    """Print the findings; returns True when every device has a closed p+ ring on VSS."""
    db = _import_klayout()
    layout, cell = read_cell(db, path, cell_name)
    print(f"layout check of cell {cell_name} in {path}")

    # DEVICES
    diff = db.Region(cell.begin_shapes_rec(layer_index(layout, DIFF)))
    poly = db.Region(cell.begin_shapes_rec(layer_index(layout, POLY)))
    gates = (diff & poly).merged()
    devices = [db.Region(polygon) for polygon in gates.each()]
    if not devices:
        raise CheckError(f"cell {cell_name} has no device (no diff {DIFF[0]}/{DIFF[1]} "
                         f"under poly {POLY[0]}/{POLY[1]})")
    print(f"devices (gates of diff and poly): {len(devices)}")

    # P+ TAP RINGS
    l2n, ptap = extract(db, layout, cell)
    tap_polygons = list(ptap.merged().each())
    rings = [polygon for polygon in tap_polygons if polygon.holes() > 0]
    print(f"p+ tap shapes after merging: {len(tap_polygons)}")
    print(f"closed p+ rings: {len(rings)}")

    grounded = [False] * len(devices)
    other_nets = [set() for _ in devices]
    for number, polygon in enumerate(rings, 1):
        names = ring_nets(l2n, ptap, cell_name, db.Region(polygon))
        enclosed = set()
        for hole in range(polygon.holes()):
            opening = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            for index, device in enumerate(devices):
                if not device.inside(opening).is_empty():
                    enclosed.add(index)
        for index in enclosed:
            if on_ground(names):
                grounded[index] = True
            else:
                other_nets[index].update(names)
        print(f"ring {number} at {where(layout, polygon.bbox())} on net {net_text(names)} "
              f"encloses {len(enclosed)} of {len(devices)} devices")
    for polygon in tap_polygons:
        if polygon.holes() == 0:
            names = ring_nets(l2n, ptap, cell_name, db.Region(polygon))
            print(f"p+ tap at {where(layout, polygon.bbox())} on net {net_text(names)} is open, not a ring")

    # VERDICT
    missing = [index for index, done in enumerate(grounded) if not done]
    for index in missing[:LISTED]:
        centre = devices[index].bbox().center()
        reason = f" (its ring is on {net_text(other_nets[index])})" if other_nets[index] else ""
        print(f"device at ({um(layout, centre.x)}, {um(layout, centre.y)}) um: no closed p+ ring on {GROUND}{reason}")
    if len(missing) > LISTED:
        print(f"... and {len(missing) - LISTED} more devices with no closed p+ ring on {GROUND}")
    if missing:
        print(f"LAYOUT CHECK FAIL: {len(missing)} of {len(devices)} devices of {cell_name} "
              f"have no closed p+ ring on {GROUND}")
        return False
    print(f"LAYOUT CHECK PASS: all {len(devices)} devices of {cell_name} lie in a closed p+ ring on {GROUND}")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m asaprim.layout_check", description=__doc__)
    parser.add_argument("gds", help="layout file (GDS)")
    parser.add_argument("cell", help="cell to check")
    args = parser.parse_args(argv)
    try:
        return 0 if check(args.gds, args.cell) else 1
    except CheckError as error:
        print(f"LAYOUT CHECK ERROR: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
