"""Resistive bridge: an nd array (R1, R3), an xhigh_po array (R2, R4) and the two rail drivers."""

import re
from dataclasses import dataclass, field

from asaprim.cell import Cell
from asaprim.magic import Box, Layout
from asaprim.primitives.resistor import ResistorArrayParams, resistor_array
from asaprim.primitives.switch import TristateParams, tristate_switch
from asaprim.sweep import BRIDGE_ND, BRIDGE_XHIGH_PO, TRISTATE_POINTS

PORTS = ["DIR", "OFF", "VP", "VN", "VDD", "VSS"]
TRACK_WIDTH = 400
TRACK_PITCH = 1000
DROP_WIDTH = 260
GAP = 2000                 # between blocks and from a block to a channel
CLEARANCE = 450            # from a drop to another net's via beside it, the trunk pitch of the drivers

# ARMS
# P hangs from rail A through R2 (po) and sits on rail B through R1 (nd); N the other way round, so
# Vp - Vn = VDD (R_nd - R_po) / (R_nd + R_po) with rail A high (DIR = 0).
ND_NETS = {"R1A": "VP", "R1B": "RB", "R2A": "RA", "R2B": "VN", "B": "VSS"}
PO_NETS = {"R1A": "RA", "R1B": "VP", "R2A": "VN", "R2B": "RB", "B": "VSS"}
DRIVER_NETS = {"A": {"IN": "DIR", "ENB": "OFF", "OUT": "RA", "VDD": "VDD", "VSS": "VSS"},
               "B": {"IN": "DIR", "ENB": "OFF", "OUT": "RB", "VDD": "VDD", "VSS": "VSS"}}


@dataclass(frozen=True)
class BridgeParams:
    nd: ResistorArrayParams = BRIDGE_ND
    po: ResistorArrayParams = BRIDGE_XHIGH_PO
    rail_a: TristateParams = TRISTATE_POINTS[0]
    rail_b: TristateParams = TRISTATE_POINTS[1]
    name: str = "bridge"

    def check(self):
        self.nd.check()
        self.po.check()
        self.rail_a.check()
        self.rail_b.check()
        if self.nd.device != "res_generic_nd" or self.po.device != "res_xhigh_po":
            raise ValueError("R1 and R3 must be res_generic_nd and R2 and R4 res_xhigh_po")
        if self.nd.resistors != 2 or self.po.resistors != 2:
            raise ValueError("each array holds exactly the two resistors of its type")
        if not self.rail_a.invert or self.rail_b.invert or self.rail_a.enable != "low" or self.rail_b.enable != "low":
            raise ValueError("rail A inverts DIR and rail B follows it, both off while OFF is high")


# NETLIST
def _flat_lines(cell, prefix, nets):
    """The device lines of a primitive's netlist with its ports on the bridge's nets and its own nets
    prefixed."""
    text = re.sub(r"\n\+", " ", cell.netlist())
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        terminals = [nets[net] if net in nets else f"{prefix}_{net}" for net in words[1:model]]
        lines.append(" ".join([f"X{prefix}_{words[0][1:]}"] + terminals + words[model:]))
    return lines


def bridge_netlist(params, cells):
    lines = [f"* {params.name}: resistive bridge with its rail drivers", f".subckt {params.name} {' '.join(PORTS)}"]
    lines += _flat_lines(cells["nd"], "ND", ND_NETS)
    lines += _flat_lines(cells["po"], "PO", PO_NETS)
    for rail in ("A", "B"):
        lines += _flat_lines(cells[rail], f"D{rail}", DRIVER_NETS[rail])
    lines.append(f".ends {params.name}")
    return "\n".join(lines) + "\n"


# LAYOUT
def _port_box(cell, port):
    return next(label.box for label in cell.layout.labels if label.text == port and label.port)


def _port_layer(cell, port):
    return next(label.layer for label in cell.layout.labels if label.text == port and label.port)


@dataclass
class _Channel:
    """Horizontal metal3 tracks, one a net, below or above a row of blocks."""
    top: int
    nets: list
    spans: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)

    def y(self, net):
        return self.top - TRACK_WIDTH // 2 - self.nets.index(net) * TRACK_PITCH

    @property
    def bottom(self):
        return self.top - len(self.nets) * TRACK_PITCH

    def reach(self, net, x):
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def landing(self, net, box):
        """Where a drop from box lands: on a via of its own net close by, so that the two drops make one line."""
        x = (box.x0 + box.x1) // 2
        x -= x % 5
        for existing in self.vias.get(net, []):
            if abs(existing - x) < TRACK_PITCH and box.x0 + DROP_WIDTH // 2 <= existing <= box.x1 - DROP_WIDTH // 2:
                return existing
        return x


def _check_clear(channels, net, x, low, high):
    """A drop must keep clear of every other net's via that lies along it."""
    for channel in channels:
        for other, xs in channel.vias.items():
            y = channel.y(other)
            for existing in xs:
                if other != net and low <= y <= high and abs(existing - x) < CLEARANCE:
                    raise ValueError(f"the drop of {net} passes {abs(existing - x)} nm from a via of {other}")


def _drop(layout, channel, net, box, layer, channels):
    """A metal2 line from a port box straight down or up to its track, with the vias at both ends."""
    x = channel.landing(net, box)
    y_port = (box.y0 + box.y1) // 2
    y_port -= y_port % 5
    y_track = channel.y(net)
    _check_clear(channels, net, x, min(y_port, y_track), max(y_port, y_track))
    if layer == "metal1":
        layout.via("metal1", "metal2", x, y_port)
    low, high = sorted((y_port, y_track))
    layout.paint("metal2", Box(x - DROP_WIDTH // 2, low - 150, x + DROP_WIDTH // 2, high + 150))
    near = [existing for existing in channel.vias.get(net, []) if abs(existing - x) < TRACK_PITCH]
    if near:
        # too close for a via of its own: join the other drop's via on metal2
        low, high = sorted((x, near[0]))
        layout.paint("metal2", Box(low - DROP_WIDTH // 2, y_track - 250, high + DROP_WIDTH // 2, y_track + 250))
    else:
        layout.via("metal2", "metal3", x, y_track)
        channel.vias.setdefault(net, []).append(x)
    channel.reach(net, x)
    return x


def _tracks(layout, channel, extra=0):
    boxes = {}
    for net, (low, high) in channel.spans.items():
        y = channel.y(net)
        boxes[net] = layout.paint("metal3", Box(low - 300 - extra, y - TRACK_WIDTH // 2, high + 300,
                                                y + TRACK_WIDTH // 2))
    return boxes


def bridge(params=BridgeParams()):
    params.check()
    cells = {"nd": resistor_array(params.nd), "po": resistor_array(params.po),
             "A": tristate_switch(params.rail_a), "B": tristate_switch(params.rail_b)}
    layout = Layout(params.name)

    # ARRAYS ON TOP
    nd_box = cells["nd"].layout.bbox()
    po_box = cells["po"].layout.bbox()
    offsets = {"nd": (-nd_box.x0, -nd_box.y0)}
    offsets["po"] = (nd_box.x1 - nd_box.x0 + GAP - po_box.x0, -po_box.y0)
    upper = _Channel(-GAP, ["RA", "RB", "VP", "VN", "VSS"])

    # DRIVERS BELOW THE UPPER CHANNEL
    x = 0
    for rail in ("A", "B"):
        box = cells[rail].layout.bbox()
        offsets[rail] = (x - box.x0, upper.bottom - GAP - box.y1)
        x += box.x1 - box.x0 + GAP
    lowest = min(cells[rail].layout.bbox().y0 + offsets[rail][1] for rail in ("A", "B"))
    lower = _Channel(lowest - GAP, ["DIR", "OFF", "VDD", "VSS"])
    channels = (upper, lower)
    for key, (dx, dy) in offsets.items():
        layout.place(cells[key].layout, dx, dy)

    # DRIVER OUTPUTS UP, CONTROLS AND SUPPLIES DOWN
    for rail in ("A", "B"):
        cell, (dx, dy) = cells[rail], offsets[rail]
        nets = DRIVER_NETS[rail]
        _drop(layout, upper, nets["OUT"], _port_box(cell, "OUT").moved(dx, dy), "metal2", channels)
        for port in ("IN", "ENB"):
            _drop(layout, lower, nets[port], _port_box(cell, port).moved(dx, dy), "metal2", channels)
        for port in ("VDD", "VSS"):
            box = _port_box(cell, port).moved(dx, dy)
            # the supply buses run out to the rings on the left: drop near their left end
            box = Box(box.x0 + 150, box.y0, box.x0 + 550, box.y1)
            _drop(layout, lower, nets[port], box, "metal1", channels)

    # RESISTOR TERMINALS AND BODIES UP TO THE UPPER CHANNEL
    for key, nets in (("nd", ND_NETS), ("po", PO_NETS)):
        cell, (dx, dy) = cells[key], offsets[key]
        for port, net in nets.items():
            box = _port_box(cell, port).moved(dx, dy)
            if port == "B":
                # the ring's bottom strap: drop at its left end, clear of the terminal drops
                box = Box(box.x0, box.y0, box.x0 + 400, box.y1)
            _drop(layout, upper, net, box, _port_layer(cell, port), channels)

    # VSS OF THE TWO CHANNELS JOINED LEFT OF EVERYTHING
    left = layout.bbox().x0 - GAP
    left -= left % 5
    for channel in (upper, lower):
        channel.reach("VSS", left)
        layout.via("metal2", "metal3", left, channel.y("VSS"))
    layout.paint("metal2", Box(left - DROP_WIDTH // 2, lower.y("VSS") - 150, left + DROP_WIDTH // 2,
                               upper.y("VSS") + 150))
    upper_tracks = _tracks(layout, upper)
    lower_tracks = _tracks(layout, lower)

    # PORTS
    for port in ("VP", "VN"):
        layout.label(port, "metal3", upper_tracks[port], port=True)
    for port in ("DIR", "OFF", "VDD", "VSS"):
        layout.label(port, "metal3", lower_tracks[port], port=True)
    return Cell(params.name, PORTS, [], layout, params, schematic=bridge_netlist(params, cells))
