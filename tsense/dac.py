"""Differential DAC: for each side a main unit-capacitor array, a sub-array and its bridge capacitor, the N side
the mirror image of the P side about the centre line."""

from dataclasses import dataclass

from asaprim import registry
from asaprim.cell import Capacitor, Cell
from asaprim.checks import LayoutError, check_least, check_part
from asaprim.dnl import HALVES, MAIN_UNITS, SUB_UNITS
from asaprim.magic import Box, Layout, nm, snap
from asaprim.primitives.capacitor import (CONTACT, MIN_UNIT, MODEL, PLATE_ENCLOSURE, VIA3_TO_MIM, CapArrayParams,
                                          contact, spines)

from .sizing import BRIDGE_SIDE, DAC_MAIN, DAC_SUB

UNITS = {**MAIN_UNITS, **SUB_UNITS}
MAIN_BITS = list(MAIN_UNITS)
SUB_BITS = list(SUB_UNITS)
SIDES = ["P", "N"]
PORTS = HALVES + ["TP", "TN", "VSS"]

CENTRE_GAP = 2000          # between the two main arrays' rings
BRIDGE_GAP = 6000          # between a sub-array's ring and its main array's ring, where the bridge sits
BRIDGE_TO_SPINE = 2000     # from the bridge plate to the main array's spine
BRIDGE_SPACE = 1000        # between the two bridge MIMs
BAR_WIDTH = 600            # metal4 from a spine to the bridge
SHIELD_MARGIN = 500        # metal2 past the bridge's metal3 plate
STRAP_HEIGHT = 1200        # metal2 joining the shields


@dataclass(frozen=True)
class DacParams:
    main: CapArrayParams = DAC_MAIN
    sub: CapArrayParams = DAC_SUB
    bridge_side: float = BRIDGE_SIDE      # each of the two bridge MIMs is this square
    name: str = "dac"

    def check(self):
        check_part(self.main, "main")
        check_part(self.sub, "sub")
        check_least(self.bridge_side, "bridge_side", MIN_UNIT, "capm.1")
        for part, bits in (("main", MAIN_BITS), ("sub", SUB_BITS)):
            groups = dict(getattr(self, part).groups)
            for bit in bits:
                for half in "HL":
                    if groups.get(f"B{bit}{half}") != UNITS[bit] // 2:
                        raise LayoutError(f"{part}: bit {bit} needs {UNITS[bit] // 2} units in B{bit}{half}, "
                                          f"not {groups.get(f'B{bit}{half}')}")
        if self.main.shield != "VSS" or self.sub.shield != "VSS":
            raise LayoutError("main, sub: the shields are on VSS")

    def ports(self):
        return list(PORTS)


def array_nets(params, side, top):
    nets = {net: f"{side}{net[1:]}" for net, _ in params.groups if net != params.shield}
    nets.update({params.top: top, params.shield: "VSS"})
    return nets


def _bridge(params, sub_spine, main_spine, y):
    """The two bridge MIMs between the P sub-array's right spine and the P main array's left spine, their metal3
    plate on TP and their top plates on SP, over a metal2 patch of the shield; returns the layout and the
    devices."""
    layout = Layout("bridge")
    side = nm(params.bridge_side)
    tops = [snap(y - BRIDGE_SPACE // 2 - side), snap(y + BRIDGE_SPACE // 2)]
    via_x = main_spine.x0 - BRIDGE_TO_SPINE - CONTACT // 2 - PLATE_ENCLOSURE
    x0 = via_x - CONTACT // 2 - VIA3_TO_MIM - side
    plate = Box(x0 - PLATE_ENCLOSURE, tops[0] - PLATE_ENCLOSURE, via_x + CONTACT // 2 + PLATE_ENCLOSURE,
                tops[1] + side + PLATE_ENCLOSURE)
    layout.paint("metal3", plate)
    layout.paint("metal2", plate.grown(SHIELD_MARGIN))
    devices = []
    for index, y0 in enumerate(tops):
        centre_y = y0 + side // 2
        layout.paint("mimcap", Box(x0, y0, x0 + side, y0 + side))
        contact(layout, "mimcc", x0 + side // 2, centre_y)
        contact(layout, "via3", via_x, centre_y)
        layout.paint("metal4", Box(sub_spine.x0, centre_y - BAR_WIDTH // 2, x0 + side // 2, centre_y + BAR_WIDTH // 2))
        layout.paint("metal4", Box(via_x, centre_y - BAR_WIDTH // 2, main_spine.x1, centre_y + BAR_WIDTH // 2))
        devices.append(Capacitor(f"CB{index}", MODEL, "SP", "TP", params.bridge_side, params.bridge_side))
    return layout, devices


def _mirrored(devices):
    names = {"SP": "SN", "TP": "TN"}
    return [Capacitor(device.name.replace("CB", "CBN"), device.model, names[device.top], names[device.bottom],
                      device.w, device.l) for device in devices]


def dac(params=DacParams()):
    params.check()
    main, sub = registry.draw(params.main), registry.draw(params.sub)
    cell = Cell(params.name, [], [], Layout(params.name), params)
    main_box, sub_box = main.layout.bbox(), sub.layout.bbox()

    # PLACEMENT, N MIRRORED ABOUT X = 0
    main_dx = -CENTRE_GAP // 2 - main_box.x1
    main_dy = -main_box.y0
    sub_dx = main_dx + main_box.x0 - BRIDGE_GAP - sub_box.x1
    sub_dy = snap(main_dy + (main_box.y0 + main_box.y1) // 2 - (sub_box.y0 + sub_box.y1) // 2)
    placed = {}
    for side, sign in (("P", 1), ("N", -1)):
        mirrored = side == "N"
        placed[f"main{side}"] = cell.add(main, f"XM{side}", array_nets(params.main, side, f"T{side}"),
                                         sign * main_dx, main_dy, mirror_x=mirrored)
        placed[f"sub{side}"] = cell.add(sub, f"XS{side}", array_nets(params.sub, side, f"S{side}"),
                                        sign * sub_dx, sub_dy, mirror_x=mirrored)

    # BRIDGE CAPACITORS
    sub_spine = spines(params.sub)[1].moved(sub_dx, sub_dy)
    main_spine = spines(params.main)[0].moved(main_dx, main_dy)
    centre_y = snap((sub_spine.y0 + sub_spine.y1) // 2)
    bridge, devices = _bridge(params, sub_spine, main_spine, centre_y)
    cell.layout.place(bridge)
    cell.layout.place(bridge, mirror_x=True)
    cell.devices = devices + _mirrored(devices)

    # SHIELDS JOINED ACROSS THE GAPS
    shields = {key: instance.port("VSS").box for key, instance in placed.items()}
    for left, right, y in (("subP", "mainP", centre_y), ("mainN", "subN", centre_y),
                           ("mainP", "mainN", snap((shields["mainP"].y0 + shields["mainP"].y1) // 2))):
        cell.layout.paint("metal2", Box(shields[left].x1 - SHIELD_MARGIN, y - STRAP_HEIGHT // 2,
                                        shields[right].x0 + SHIELD_MARGIN, y + STRAP_HEIGHT // 2))

    # PORTS
    for key, instance in placed.items():
        for port, net in instance.nets.items():
            if net not in ("VSS", "SP", "SN"):
                port_box = instance.port(port)
                cell.layout.label(net, port_box.layer, port_box.box, port=True)
    for side in SIDES:
        port_box = placed[f"sub{side}"].port("T")
        cell.layout.label(f"S{side}", port_box.layer, port_box.box)
    vss = placed["mainP"].port("VSS")
    cell.layout.label("VSS", vss.layer, vss.box, port=True)
    cell.take_ports(PORTS)
    cell.probes = {"SP": "SP", "SN": "SN"}
    return cell
