"""Resistive bridge: an nd array (R1, R3), an xhigh_po array (R2, R4) and the two rail drivers, placed as
instances of the library's primitives and joined on metal3 channels."""

from dataclasses import dataclass

from asaprim import registry
from asaprim.cell import Cell
from asaprim.checks import LayoutError, check_part
from asaprim.floorplan import DROP_END, DROP_WIDTH, Channel, drop, snap
from asaprim.magic import Box, Layout
from asaprim.primitives.resistor import ResistorArrayParams
from asaprim.primitives.switch import TristateParams

from .sizing import BRIDGE_ND, BRIDGE_XHIGH_PO, RAIL_A, RAIL_B

PORTS = ["DIR", "OFF", "VP", "VN", "VDD", "VSS"]
GAP = 2000                 # between blocks and from a block to a channel

# ARMS
# P hangs from rail A through R2 (po) and sits on rail B through R1 (nd); N the other way round, so
# Vp - Vn = VDD (R_nd - R_po) / (R_nd + R_po) with rail A high (DIR = 0).
ND_NETS = {"R1A": "VP", "R1B": "RB", "R2A": "RA", "R2B": "VN", "B": "VSS"}
PO_NETS = {"R1A": "RA", "R1B": "VP", "R2A": "VN", "R2B": "RB", "B": "VSS"}
DRIVER_NETS = {"A": {"IN": "DIR", "ENB": "OFF", "OUT": "RA", "VDD": "VDD", "VSS": "VSS"},
               "B": {"IN": "DIR", "ENB": "OFF", "OUT": "RB", "VDD": "VDD", "VSS": "VSS"}}
INSTANCES = {"nd": "XND", "po": "XPO", "A": "XDA", "B": "XDB"}


@dataclass(frozen=True)
class BridgeParams:
    nd: ResistorArrayParams = BRIDGE_ND
    po: ResistorArrayParams = BRIDGE_XHIGH_PO
    rail_a: TristateParams = RAIL_A
    rail_b: TristateParams = RAIL_B
    name: str = "bridge"

    def check(self):
        for what in ("nd", "po", "rail_a", "rail_b"):
            check_part(getattr(self, what), what)
        if self.nd.device != "res_generic_nd" or self.po.device != "res_xhigh_po":
            raise LayoutError(f"nd = {self.nd.device}, po = {self.po.device}: R1 and R3 are res_generic_nd, "
                              f"R2 and R4 res_xhigh_po")
        if self.nd.resistors != 2 or self.po.resistors != 2:
            raise LayoutError(f"resistors = {self.nd.resistors}, {self.po.resistors}: each array holds exactly "
                              f"the two resistors of its type")
        if not self.rail_a.invert or self.rail_b.invert or self.rail_a.enable != "low" or self.rail_b.enable != "low":
            raise LayoutError("rail_a, rail_b: rail A inverts DIR and rail B follows it, both off while OFF is high")

    def ports(self):
        return list(PORTS)


def _offsets(cells):
    """Where each block goes: the arrays side by side on top, the drivers side by side under the upper
    channel; and the two channels."""
    nd_box, po_box = cells["nd"].layout.bbox(), cells["po"].layout.bbox()
    offsets = {"nd": (-nd_box.x0, -nd_box.y0), "po": (nd_box.x1 - nd_box.x0 + GAP - po_box.x0, -po_box.y0)}
    upper = Channel(-GAP, ["RA", "RB", "VP", "VN", "VSS"])
    x = 0
    for rail in ("A", "B"):
        box = cells[rail].layout.bbox()
        offsets[rail] = (x - box.x0, upper.bottom - GAP - box.y1)
        x += box.x1 - box.x0 + GAP
    lowest = min(cells[rail].layout.bbox().y0 + offsets[rail][1] for rail in ("A", "B"))
    return offsets, upper, Channel(lowest - GAP, ["DIR", "OFF", "VDD", "VSS"])


def bridge(params=BridgeParams()):
    params.check()
    cells = {"nd": registry.draw(params.nd), "po": registry.draw(params.po),
             "A": registry.draw(params.rail_a), "B": registry.draw(params.rail_b)}
    cell = Cell(params.name, [], [], Layout(params.name), params)
    offsets, upper, lower = _offsets(cells)
    channels = (upper, lower)
    nets = {"nd": ND_NETS, "po": PO_NETS, "A": DRIVER_NETS["A"], "B": DRIVER_NETS["B"]}
    placed = {key: cell.add(cells[key], INSTANCES[key], nets[key], *offsets[key]) for key in cells}
    layout = cell.layout

    # DRIVER OUTPUTS UP, CONTROLS AND SUPPLIES DOWN
    for rail in ("A", "B"):
        driver = placed[rail]
        drop(layout, upper, driver.nets["OUT"], driver.port("OUT").box, "metal2", channels)
        for port in ("IN", "ENB"):
            drop(layout, lower, driver.nets[port], driver.port(port).box, "metal2", channels)
        for port in ("VDD", "VSS"):
            box = driver.port(port).box
            # the supply buses run out to the rings on the left: drop near their left end
            drop(layout, lower, driver.nets[port], Box(box.x0 + 150, box.y0, box.x0 + 550, box.y1), "metal1",
                 channels)

    # RESISTOR TERMINALS AND BODIES UP TO THE UPPER CHANNEL
    for key in ("nd", "po"):
        array = placed[key]
        for port, net in array.nets.items():
            box = array.port(port).box
            if port == "B":
                # the ring's bottom strap: drop at its left end, clear of the terminal drops
                box = Box(box.x0, box.y0, box.x0 + 400, box.y1)
            drop(layout, upper, net, box, array.port(port).layer, channels)

    # VSS OF THE TWO CHANNELS JOINED LEFT OF EVERYTHING
    left = snap(layout.bbox().x0 - GAP)
    for channel in channels:
        channel.via(layout, "VSS", left)
    layout.paint("metal2", Box(left - DROP_WIDTH // 2, lower.y("VSS") - DROP_END, left + DROP_WIDTH // 2,
                               upper.y("VSS") + DROP_END))
    tracks = {**lower.tracks(layout), **{net: box for net, box in upper.tracks(layout).items() if net != "VSS"}}
    for port in PORTS:
        layout.label(port, "metal3", tracks[port], port=True)
    cell.take_ports(PORTS)
    cell.probes = {"RA": "RA", "RB": "RB"}
    for rail in ("A", "B"):
        for net in ("PG", "NG"):
            cell.probes[f"{net}{rail}"] = cell.inner(INSTANCES[rail], net)
    return cell
