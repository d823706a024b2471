"""Check a GDS cell for a closed p+ tap ring on VSS around every device, or for a metal2 shield on VSS under
every MIM's bottom plate."""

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
MET3 = (70, 20)
CAPM = (89, 44)
LABEL_PURPOSE = 5
PLATE_ENCLOSURE = 0.14      # um of metal3 past a MIM, capm.3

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
    """The conductors from p+ tap up to metal2 and their connectivity, with the labels of li1, met1 and met2."""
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
    return l2n, stack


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
    l2n, stack = extract(db, layout, cell)
    ptap = stack[0]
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


def metal2_nets(l2n, metal2, cell_name):
    """The metal2 of every net that has some, as (name, region)."""
    circuit = l2n.netlist().circuit_by_name(cell_name)
    # KLayout makes no circuit for a cell with nothing on the extracted layers.
    if circuit is None:
        return []
    nets = []
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, metal2, True)
        if not shapes.is_empty():
            nets.append((net.name or "", shapes))
    return nets


def square_um(layout, area):
    return f"{area * layout.dbu ** 2:.3f}"


def shield_check(path, cell_name):
    """Print the findings; returns True when every MIM's bottom plate lies wholly over metal2 on VSS."""
    db = _import_klayout()
    layout, cell = read_cell(db, path, cell_name)
    print(f"shield check of cell {cell_name} in {path}")

    # BOTTOM PLATES
    capm = db.Region(cell.begin_shapes_rec(layer_index(layout, CAPM))).merged()
    mims = sorted(capm.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    if not mims:
        raise CheckError(f"cell {cell_name} has no MIM (no capm {CAPM[0]}/{CAPM[1]})")
    metal3 = db.Region(cell.begin_shapes_rec(layer_index(layout, MET3)))
    enclosure = round(PLATE_ENCLOSURE / layout.dbu)
    # A plate is the metal3 within capm.3 of its MIM, not the whole metal3 shape, which runs on to a channel.
    plates = [((db.Region(mim).sized(enclosure) & metal3) + db.Region(mim)).merged() for mim in mims]
    print(f"MIMs (capm {CAPM[0]}/{CAPM[1]}): {len(mims)}")

    # METAL2 ON VSS
    # Via2 is left out: a plate on VSS through via2 must not ground the shield it sits on.
    l2n, stack = extract(db, layout, cell)
    nets = metal2_nets(l2n, stack[-1], cell_name)
    ground = db.Region()
    for name, shapes in nets:
        if on_ground({name}):
            ground += shapes
    ground.merge()
    print(f"metal2 nets: {len(nets)}, on {GROUND}: {sum(1 for name, _ in nets if on_ground({name}))}")
    print(f"metal2 on {GROUND}: {ground.count()} shapes, {square_um(layout, ground.area())} um2")

    # VERDICT
    missing = []
    for mim, plate in zip(mims, plates):
        bare = plate - ground
        if not bare.is_empty():
            missing.append((mim, plate, bare))
    for mim, plate, bare in missing[:LISTED]:
        centre = mim.bbox().center()
        there = {name for name, shapes in nets if not (shapes & bare).is_empty()}
        metal = f"metal2 there on net {net_text(there)}" if there else "no metal2 there"
        print(f"MIM at ({um(layout, centre.x)}, {um(layout, centre.y)}) um: bottom plate without a metal2 shield "
              f"on {GROUND} ({square_um(layout, bare.area())} of {square_um(layout, plate.area())} um2 bare, {metal})")
    if len(missing) > LISTED:
        print(f"... and {len(missing) - LISTED} more MIMs with a bottom plate without a metal2 shield on {GROUND}")
    if missing:
        print(f"LAYOUT CHECK FAIL: {len(missing)} of {len(mims)} bottom plates of {cell_name} "
              f"do not lie wholly over a metal2 shield on {GROUND}")
        return False
    print(f"LAYOUT CHECK PASS: all {len(mims)} bottom plates of {cell_name} lie over a metal2 shield on {GROUND}")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m asaprim.layout_check", description=__doc__)
    parser.add_argument("gds", help="layout file (GDS)")
    parser.add_argument("cell", help="cell to check")
    parser.add_argument("--shield", action="store_true",
                        help="check the metal2 shield under the MIM bottom plates instead of the p+ rings")
    args = parser.parse_args(argv)
    try:
        passed = shield_check(args.gds, args.cell) if args.shield else check(args.gds, args.cell)
    except CheckError as error:
        print(f"LAYOUT CHECK ERROR: {error}")
        return 2
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
