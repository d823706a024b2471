"""Static CMOS gates drawn as an nfet row and a pfet row on one supply, joined by metal2 trunks on the right."""

from dataclasses import dataclass

from .. import tech
from ..cell import Cell, Device
from ..checks import LayoutError, check_choice, check_count, check_device
from ..floorplan import INTO_RING, ROW_GAP, TRUNK_PITCH, Trunks, ring_around, run_out, stack, trunk_slots, union
from ..magic import Box, Layout
from .row import Segment, draw_row

KINDS = ("inv", "nand", "nor", "aoi21", "ncap")
P_DEVICES = ("pfet_01v8", "pfet_01v8_hvt")


@dataclass(frozen=True)
class Gate:
    """One gate: inv, nand and nor of any fan-in, aoi21 (NOT(A.B + C) for inputs A, B, C), or ncap, an nfet
    whose source and drain sit on VSS as a load on its one input. Widths and lengths are of each device."""
    kind: str
    name: str
    inputs: tuple
    output: str = None
    wn: float = 0.42
    wp: float = 0.84
    ln: float = 0.15
    lp: float = 0.15

    def check(self, p_device):
        check_choice(self.kind, f"{self.name}: kind", KINDS)
        check_device("nfet_01v8", self.wn, self.ln, (f"{self.name}: nfet", "wn", "ln"))
        if self.kind != "ncap":
            check_device(p_device, self.wp, self.lp, (f"{self.name}: pfet", "wp", "lp"))
        fan_in = {"inv": (1, 1), "nand": (2, 4), "nor": (2, 4), "aoi21": (3, 3), "ncap": (1, 1)}[self.kind]
        if not fan_in[0] <= len(self.inputs) <= fan_in[1]:
            raise LayoutError(f"{self.name}: a {self.kind} takes {fan_in[0]} to {fan_in[1]} inputs, "
                              f"not {len(self.inputs)}")
        if (self.output is None) != (self.kind == "ncap"):
            raise LayoutError(f"{self.name}: an ncap has no output and every other gate has one")
        if self.output in self.inputs:
            raise LayoutError(f"{self.name}: output {self.output} is also an input")

    def inner(self, index):
        return f"{self.name}_{index}"

    def networks(self, supply):
        """(gates, source/drain nets) of the pull-down and the pull-up, from the rail out; None is an unshared
        node inside a series stack."""
        y, inputs = self.output, list(self.inputs)
        series = lambda rail: (inputs, [rail] + [None] * (len(inputs) - 1) + [y])
        parallel = lambda rail: (inputs, [rail if index % 2 == 0 else y for index in range(len(inputs) + 1)])
        if self.kind == "inv":
            return series("VSS"), series(supply)
        if self.kind == "nand":
            return series("VSS"), parallel(supply)
        if self.kind == "nor":
            return parallel("VSS"), series(supply)
        if self.kind == "aoi21":
            a, b, c = inputs
            middle = self.inner("m")
            return ([b, a, c], ["VSS", None, y, "VSS"]), ([a, b, c], [middle, supply, middle, y])
        return (inputs, ["VSS", "VSS"]), None

    def devices(self, supply, p_device):
        found = []
        for networks, model, w, l, body in ((0, "nfet_01v8", self.wn, self.ln, "VSS"),
                                            (1, p_device, self.wp, self.lp, supply)):
            network = self.networks(supply)[networks]
            if network is None:
                continue
            gates, sd = network
            nets = [net if net is not None else self.inner(f"{model[0]}{index}") for index, net in enumerate(sd)]
            for index, gate in enumerate(gates):
                found.append(Device(f"M{self.name}_{model[0]}{index}", model, nets[index + 1], gate, nets[index],
                                    body, w, l))
        return found


def _segments(gates, side, supply):
    """The gates' networks on one side as segments, a gate's diffusion joined to its neighbour's where their
    facing ends are on one net of the same width and length."""
    segments = []
    for gate in gates:
        network = gate.networks(supply)[side]
        if network is None:
            continue
        fingers, sd = network
        w, l = (gate.wn, gate.ln) if side == 0 else (gate.wp, gate.lp)
        last = segments[-1] if segments else None
        if last is not None and (last.w, last.l) == (w, l) and sd[-1] == last.sd[-1] and sd[0] != last.sd[-1]:
            fingers, sd = fingers[::-1], sd[::-1]
        if last is not None and (last.w, last.l) == (w, l) and sd[0] == last.sd[-1]:
            segments[-1] = Segment(last.gates + fingers, last.sd + sd[1:], w=w, l=l)
        else:
            segments.append(Segment(list(fingers), list(sd), w=w, l=l))
    for segment in segments:
        # draw_row ties an end finger whose gate is on the end's own net as a dummy
        if segment.gates[0] == segment.sd[0] or segment.gates[-1] == segment.sd[-1]:
            raise LayoutError(f"a gate input on {segment.gates[0]} or {segment.gates[-1]} meets the end of its "
                              f"diffusion on the same net")
    return segments


@dataclass(frozen=True)
class LogicParams:
    """Gates on one supply; port_nets lists the nets that leave the block, each on a trunk."""
    name: str
    gates: tuple
    port_nets: tuple
    supply: str = "VDD"
    p_device: str = "pfet_01v8"

    def check(self):
        check_choice(self.p_device, "p_device", P_DEVICES)
        check_count(len(self.gates), "gates", 1)
        names = [gate.name for gate in self.gates]
        if len(set(names)) != len(names):
            raise LayoutError(f"{self.name}: two gates share a name")
        for gate in self.gates:
            gate.check(self.p_device)
        driven = [gate.output for gate in self.gates if gate.output is not None]
        twice = sorted({net for net in driven if driven.count(net) > 1})
        if twice:
            raise LayoutError(f"{self.name}: {', '.join(twice)} driven by two gates")
        nets = set(driven) | {net for gate in self.gates for net in gate.inputs}
        for port in self.port_nets:
            if port not in nets and port not in ("VSS", self.supply):
                raise LayoutError(f"{self.name}: port {port} is on no gate")
        for supply in ("VSS", self.supply):
            if supply not in self.port_nets:
                raise LayoutError(f"{self.name}: supply {supply} is not a port")
        floating = sorted({net for gate in self.gates for net in gate.inputs}
                          - set(driven) - set(self.port_nets) - {"VSS", self.supply})
        if floating:
            raise LayoutError(f"{self.name}: inputs {', '.join(floating)} are neither driven nor ports")

    def ports(self):
        return list(self.port_nets)

    def devices(self):
        return [device for gate in self.gates for device in gate.devices(self.supply, self.p_device)]


def _trunk_nets(params, placed):
    """A trunk for each port, and for each other net with buses in both rows."""
    nets = []
    for row in placed:
        for net, _ in row.buses():
            if net not in nets:
                nets.append(net)
    for port in params.ports():
        if port not in nets:
            nets.append(port)
    return [net for net in nets
            if net in params.ports() or sum(net in dict(row.buses()) for row in placed) > 1]


def logic_block(params):
    params.check()
    layout = Layout(params.name)
    supply = params.supply
    rows = [draw_row("n", "nfet_01v8", 0.42, 0.15, _segments(params.gates, 0, supply), under_net="VSS")]
    p_segments = _segments(params.gates, 1, supply)
    if p_segments:
        rows.append(draw_row("p", params.p_device, 0.42, 0.15, p_segments, under_net=supply))

    # ROWS BOTTOM TO TOP, THE PFET ROW IN ITS NWELL RING, TRUNKS ON THE RIGHT, EACH OVER THE BLOCK'S HEIGHT
    placed = [line[0] for line in stack(layout, [[(row, 0, False)] for row in rows], well={1})]
    nets = _trunk_nets(params, placed)
    right = max(row.box().x1 for row in placed)
    trunks = Trunks(zip(nets, trunk_slots(right + ROW_GAP + TRUNK_PITCH // 2, len(nets))))
    for row in placed:
        for net, bus in row.buses():
            if net in trunks.positions:
                trunks.connect(layout, net, bus, reach="right")
    bottom = placed[0].box().y0
    top = placed[-1].box().y1
    metal2 = trunks.paint(layout, span=(bottom, top))

    # NWELL RING AROUND THE PFET ROW AND THE TRUNKS BESIDE IT, SUBSTRATE RING AROUND EVERYTHING
    if len(placed) > 1:
        pbox = placed[1].box()
        pbox = Box(pbox.x0, pbox.y0, max(trunk.x1 for trunk in metal2.values()), pbox.y1)
        inner = ring_around(layout, pbox, "n", supply)
        run_out(layout, placed[1].bus(supply), inner.x0 - INTO_RING)
    outer = ring_around(layout, layout.bbox(), "p", "VSS")
    run_out(layout, placed[0].bus("VSS"), outer.x0 - INTO_RING)

    for port in params.ports():
        layout.label(port, "metal2", metal2[port], port=True)
    return Cell.from_layout(params.name, params.ports(), params.devices(), layout, params)
