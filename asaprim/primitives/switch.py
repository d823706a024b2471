"""Tri-state switch: a pfet to VDD and an nfet to VSS on one output, with their enable logic."""

from dataclasses import dataclass

from ..cell import Cell, Device
from ..checks import LayoutError, check_choice, check_count, check_device, check_flag, name_part
from ..floorplan import INTO_RING, ROW_GAP, TRUNK_PITCH, Trunks, ring_around, run_out, stack, trunk_slots, union
from ..magic import Box, Layout
from .row import Segment, draw_row

LOGIC_N = "nfet_01v8"
LOGIC_P = "pfet_01v8_hvt"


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
        check_choice(self.p_device, "p_device", ("pfet_01v8", "pfet_01v8_hvt"))
        check_device(self.p_device, self.p_w, self.l, ("p_device", "p_w", "l"))
        check_device("nfet_01v8", self.n_w, self.l, ("n_device", "n_w", "l"))
        check_device(LOGIC_N, self.logic_w, self.l, ("logic n device", "logic_w", "l"))
        check_device(LOGIC_P, self.logic_w, self.l, ("logic p device", "logic_w", "l"))
        check_count(self.p_fingers, "p_fingers", 1)
        check_count(self.n_fingers, "n_fingers", 1)
        check_choice(self.enable, "enable", ("high", "low"))
        check_flag(self.invert, "invert")

    @property
    def name(self):
        hvt = "hvt" if self.p_device == "pfet_01v8_hvt" else ""
        return (f"tristate_p{hvt}{name_part(self.p_w)}x{self.p_fingers}_n{name_part(self.n_w)}x{self.n_fingers}"
                f"_en{self.enable[0]}{'_inv' if self.invert else ''}")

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


def _trunk_nets(params, placed):
    """The nets that need a trunk: those with buses in more than one row, and the ports."""
    nets = []
    for row in placed:
        for net, _ in row.buses():
            if net not in ("VDD", "VSS") and net not in nets:
                nets.append(net)
    return [net for net in nets
            if sum(net in dict(row.buses()) for row in placed) > 1 or net in params.ports()]


def tristate_switch(params):
    params.check()
    layout = Layout(params.name)

    # ROWS BOTTOM TO TOP, THE PFET ROWS INSIDE THEIR NWELL RING, TRUNKS ON THE RIGHT
    placed = [line[0] for line in stack(layout, [[(row, 0, False)] for row in _rows(params)], well={1})]
    nets = _trunk_nets(params, placed)
    right = max(row.box().x1 for row in placed)
    trunks = Trunks(zip(nets, trunk_slots(right + ROW_GAP + TRUNK_PITCH // 2, len(nets))))
    for row in placed:
        for net, bus in row.buses():
            if net in trunks.positions:
                trunks.connect(layout, net, bus, reach="right")
    metal2 = trunks.paint(layout)
    for net in ("IN", "OUT", params.enable_nets[0]):
        if net not in metal2:
            raise LayoutError(f"{params.name}: port {net} has no trunk")

    # NWELL RING AROUND THE PFET ROWS AND THE TRUNKS BESIDE THEM, SUBSTRATE RING AROUND EVERYTHING
    pbox = union(row.box() for row in placed[1:])
    pbox = Box(pbox.x0, pbox.y0, max(trunk.x1 for trunk in metal2.values()), pbox.y1)
    inner = ring_around(layout, pbox, "n", "VDD")
    supplies = {}
    for row in placed[1:]:
        supplies["VDD"] = run_out(layout, row.bus("VDD"), inner.x0 - INTO_RING)
    outer = ring_around(layout, layout.bbox(), "p", "VSS")
    supplies["VSS"] = run_out(layout, placed[0].bus("VSS"), outer.x0 - INTO_RING)

    for port in params.ports():
        if port in supplies:
            layout.label(port, "metal1", supplies[port], port=True)
        else:
            layout.label(port, "metal2", metal2[port], port=True)
    return Cell.from_layout(params.name, params.ports(), _devices(params), layout, params,
                            probes={"PG": "PG", "NG": "NG"})
