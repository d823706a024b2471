"""Tri-state switch: a pfet to VDD and an nfet to VSS on one output, with their enable logic."""

from dataclasses import dataclass

from .. import tech
from ..cell import Cell, Device
from ..magic import Box, Layout, nm
from .guard import CLEARANCE, GuardRingParams, draw_guard_ring
from .mos import _check_count, _check_device, _name_part
from .row import LayoutError, Segment, draw_row

LOGIC_N = "nfet_01v8"
LOGIC_P = "pfet_01v8_hvt"
ROW_GAP = 500
TRUNK_PITCH = 460
TRUNK_WIDTH = 260
RING_SPACE = nm(CLEARANCE) + nm(0.41) + nm(0.18) + nm(0.34) + ROW_GAP


@dataclass(frozen=True)
class TristateParams:
    """OUT follows IN (or its inverse) while enabled and floats otherwise; enable is 'high' (port EN) or 'low'
    (port ENB)."""
    p_w: float = 2.5
    p_fingers: int = 2
    n_w: float = 1.0
    n_fingers: int = 2
    enable: str = "high"
    invert: bool = False
    logic_w: float = 0.42
    l: float = 0.15
    p_device: str = "pfet_01v8"

    def check(self):
        if self.p_device not in ("pfet_01v8", "pfet_01v8_hvt"):
            raise LayoutError(f"switch pfet {self.p_device!r} is neither pfet_01v8 nor pfet_01v8_hvt")
        _check_device(self.p_device, self.p_w, self.l)
        _check_device("nfet_01v8", self.n_w, self.l)
        _check_device(LOGIC_N, self.logic_w, self.l)
        _check_device(LOGIC_P, self.logic_w, self.l)
        _check_count(self.p_fingers, "pfet fingers", 1)
        _check_count(self.n_fingers, "nfet fingers", 1)
        if self.enable not in ("high", "low"):
            raise LayoutError(f"enable polarity {self.enable!r} is neither 'high' nor 'low'")
        if not isinstance(self.invert, bool):
            raise LayoutError(f"invert must be True or False, not {self.invert!r}")

    @property
    def name(self):
        hvt = "hvt" if self.p_device == "pfet_01v8_hvt" else ""
        return (f"tristate_p{hvt}{_name_part(self.p_w)}x{self.p_fingers}_n{_name_part(self.n_w)}x{self.n_fingers}"
                f"_en{self.enable[0]}{'_inv' if self.invert else ''}")

    @property
    def ports(self):
        return ["IN", "EN" if self.enable == "high" else "ENB", "OUT", "VDD", "VSS"]

    @property
    def enable_nets(self):
        """(the port, the inverter's output)"""
        return ("EN", "ENB") if self.enable == "high" else ("ENB", "EN")

    @property
    def data(self):
        return "INB" if self.invert else "IN"


def _switch_segment(fingers, gate, rail, w, contacts=1):
    """Fingers of one switch between rail and OUT, a dummy tied to the rail at each end, where the outer regions
    carry no current and keep one contact column."""
    sd = [rail if index % 2 == 0 else "OUT" for index in range(fingers + 1)]
    return Segment([rail] + [gate] * fingers + [sd[-1]], [rail] + sd + [sd[-1]], w=w,
                   contacts=[1] + [contacts] * len(sd) + [1])


def _vdd_doubled(gates, sd):
    """Logic pfets with two contact columns in each VDD region, as the one p+ cut of a narrow region is 585 Ohm."""
    return Segment(gates, sd, contacts=[2 if net == "VDD" else 1 for net in sd])


def _devices(p):
    port, inverted = p.enable_nets
    n, ph, l, w, data = LOGIC_N, LOGIC_P, p.l, p.logic_w, p.data
    devices = []
    if p.invert:
        devices += [Device("MD0", n, "INB", "IN", "VSS", "VSS", w, l), Device("MD1", ph, "INB", "IN", "VDD", "VDD", w, l)]
    devices += [
        Device("MI0", n, inverted, port, "VSS", "VSS", w, l),
        Device("MI1", ph, inverted, port, "VDD", "VDD", w, l),
        Device("MA0", n, "PG", data, "ns", "VSS", w, l),
        Device("MA1", n, "ns", "EN", "VSS", "VSS", w, l),
        Device("MA2", ph, "PG", data, "VDD", "VDD", w, l),
        Device("MA3", ph, "PG", "EN", "VDD", "VDD", w, l),
        Device("MO0", n, "NG", data, "VSS", "VSS", w, l),
        Device("MO1", n, "NG", "ENB", "VSS", "VSS", w, l),
        Device("MO2", ph, "ps", data, "VDD", "VDD", w, l),
        Device("MO3", ph, "NG", "ENB", "ps", "VDD", w, l),
    ]
    devices += [Device(f"MP{index}", p.p_device, "OUT", "PG", "VDD", "VDD", p.p_w, l)
                for index in range(p.p_fingers)]
    devices += [Device(f"MN{index}", "nfet_01v8", "OUT", "NG", "VSS", "VSS", p.n_w, l)
                for index in range(p.n_fingers)]
    return devices


def _rows(p):
    port, inverted = p.enable_nets
    data = p.data
    if p.invert:
        inverters = (["IN", port], ["INB", "{rail}", inverted])
    else:
        inverters = ([port], ["{rail}", inverted])
    gates, sd = inverters
    logic_n = draw_row("n", LOGIC_N, p.logic_w, p.l, [
        Segment(gates, [net.format(rail="VSS") for net in sd]),
        Segment(["EN", data], ["VSS", None, "PG"]),
        Segment([data, "ENB"], ["NG", "VSS", "NG"]),
        _switch_segment(p.n_fingers, "NG", "VSS", p.n_w),
    ], top_nets=list(dict.fromkeys(["OUT"] + (["INB"] if p.invert else []) + [inverted, "PG", "NG"])),
        bottom_nets=list(dict.fromkeys(gates + ["EN", data, "ENB", "NG"])), under_net="VSS")
    logic_p = draw_row("ph", LOGIC_P, p.logic_w, p.l, [
        _vdd_doubled(gates, [net.format(rail="VDD") for net in sd]),
        _vdd_doubled([data, "EN"], ["PG", "VDD", "PG"]),
        _vdd_doubled([data, "ENB"], ["VDD", None, "NG"]),
    ], top_nets=list(dict.fromkeys(["VDD"] + (["INB"] if p.invert else []) + [inverted, "PG", "NG"])),
        bottom_nets=list(dict.fromkeys(gates + [data, "EN", "ENB"])))
    switch_p = draw_row("p", p.p_device, p.p_w, p.l, [_switch_segment(p.p_fingers, "PG", "VDD", p.p_w, 2)],
                        top_nets=["OUT"], bottom_nets=["PG"], under_net="VDD")
    return [logic_n, logic_p, switch_p]


def tristate_switch(params):
    params.check()
    layout = Layout(params.name)
    rows = _rows(params)

    # ROWS BOTTOM TO TOP, THE PFET ROWS INSIDE THEIR NWELL RING
    placed, y = [], 0
    for index, row in enumerate(rows):
        box = row.layout.bbox()
        if index == 1:
            y += RING_SPACE
        dy = y - box.y0
        layout.place(row.layout, 0, dy)
        placed.append((row, dy))
        y = box.y1 + dy + ROW_GAP

    # TRUNKS RIGHT OF THE ROWS
    nets = []
    for row, _ in placed:
        for net, _ in row.buses():
            if net not in ("VDD", "VSS") and net not in nets:
                nets.append(net)
    shared = [net for net in nets if sum(net in dict(row.buses()) for row, _ in placed) > 1 or net in params.ports]
    right = max(row.layout.bbox().x1 for row, _ in placed)
    position = {net: right + ROW_GAP + TRUNK_PITCH // 2 + index * TRUNK_PITCH for index, net in enumerate(shared)}
    position = {net: x - x % 5 for net, x in position.items()}
    ends = {}
    for row, dy in placed:
        for net, bus in row.buses():
            if net not in position:
                continue
            box = bus.moved(0, dy)
            centre = (box.y0 + box.y1) // 2
            centre -= centre % 5
            x = position[net]
            layout.paint("metal1", Box(box.x1 - 10, box.y0, x + TRUNK_WIDTH // 2 + 30, box.y1))
            layout.via("metal1", "metal2", x, centre)
            ends.setdefault(net, []).append(centre)
    trunks = {net: layout.paint("metal2", Box(position[net] - TRUNK_WIDTH // 2, min(ys) - 160,
                                              position[net] + TRUNK_WIDTH // 2, max(ys) + 160))
              for net, ys in ends.items()}
    for net in ("IN", "OUT", params.enable_nets[0]):
        if net not in trunks:
            raise LayoutError(f"{params.name}: port {net} has no trunk")

    # NWELL RING AROUND THE PFET ROWS AND THE TRUNKS BESIDE THEM
    pbox = None
    for row, dy in placed[1:]:
        box = row.layout.bbox().moved(0, dy)
        pbox = box if pbox is None else pbox.union(box)
    channel = max(trunk.x1 for trunk in trunks.values())
    pbox = Box(pbox.x0, pbox.y0, channel, pbox.y1)
    inner = pbox.grown(nm(CLEARANCE))
    nring = GuardRingParams("n", tuple(v / 1000 for v in (inner.x0, inner.y0, inner.x1, inner.y1)), net="VDD")
    draw_guard_ring(layout, nring, content=pbox, label=False)
    vdd_bus = None
    for row, dy in placed[1:]:
        box = row.bus("VDD").moved(0, dy)
        vdd_bus = layout.paint("metal1", Box(inner.x0 - 100, box.y0, box.x1, box.y1))

    # SUBSTRATE RING AROUND EVERYTHING
    content = layout.bbox()
    outer = content.grown(nm(CLEARANCE))
    pring = GuardRingParams("p", tuple(v / 1000 for v in (outer.x0, outer.y0, outer.x1, outer.y1)), net="VSS")
    draw_guard_ring(layout, pring, content=content, label=False)
    row, dy = placed[0]
    box = row.bus("VSS").moved(0, dy)
    vss_bus = layout.paint("metal1", Box(outer.x0 - 100, box.y0, box.x1, box.y1))

    # PORTS
    for port in params.ports:
        if port == "VDD":
            layout.label(port, "metal1", vdd_bus, port=True)
        elif port == "VSS":
            layout.label(port, "metal1", vss_bus, port=True)
        else:
            layout.label(port, "metal2", trunks[port], port=True)
    return Cell(params.name, params.ports, _devices(params), layout, params)
