"""Static CMOS gates in one row: each gate's nfets and pfets share their poly, the row carries a VSS rail with
its substrate tap below and a supply rail with its nwell tap above, and every net between gates runs on a
metal3 line over the row, reached by metal2 drops from the gates' pins."""

from dataclasses import dataclass, field

from .. import tech
from ..cell import Cell, Device
from ..checks import LayoutError, check_choice, check_count, check_device
from ..magic import Box, Layout, nm, snap

KINDS = ("inv", "nand", "nor", "aoi21", "ncap")
P_DEVICES = ("pfet_01v8", "pfet_01v8_hvt")

REGION = 600               # source/drain region: its li strap keeps li spacing to the poly contacts beside it
GATE_GAP = 300             # diffusion to diffusion between two gates
RAIL_HALF = 240            # half the metal1 rail
TAP_HALF = 205             # half the tap strip under each rail, a contact with licon.7 above and below
TAP_TO_DIFF = 275
PIN_TO_DIFF = 275          # the nfets' top to the poly contacts, licon.14 with the contact's half
PIN_PITCH = 460            # input pins to output pins, two via1 pads with met1.2 between
PIN_TO_PDIFF = 130         # output pins to the pfets' bottom, li.3 from a pin to the li of a pfet region above it
DOMAIN_GAP = 2400          # between the diffusions of two supplies, their nwells nwell.2a apart
LINE_WIDTH = 400
LINE_PITCH = 800
LINE_END = 300             # a line past its last via
LINE_GAP = 800             # the supply rail's centre to the first line
DROP_WIDTH = 140
TAP_PITCH = 2000           # contacts along a tap strip: each adds nodes to the R+C extraction of the rail
STRAP_WIDTH = 1600         # metal4 over each rail, reaching in over the row
STRAP_PITCH = 3000         # least distance between two via stacks from a rail to its strap
STACK_PAD = 500            # metal3 under a via3, square, for met3 area


@dataclass(frozen=True)
class Gate:
    """One gate: inv, nand and nor of any fan-in, aoi21 (NOT(A.B + C) for inputs A, B, C), or ncap, an nfet
    whose source and drain sit on VSS as a load on its one input. wn and wp are each device's width, and l the
    length of both; an inverter may have several fingers in parallel."""
    kind: str
    name: str
    inputs: tuple
    output: str = None
    wn: float = 0.42
    wp: float = 0.84
    l: float = 0.15
    fingers: int = 1

    def check(self, p_device):
        check_choice(self.kind, f"{self.name}: kind", KINDS)
        check_device("nfet_01v8", self.wn, self.l, (f"{self.name}: nfet", "wn", "l"))
        if self.kind != "ncap":
            check_device(p_device, self.wp, self.l, (f"{self.name}: pfet", "wp", "l"))
        fan_in = {"inv": (1, 1), "nand": (2, 4), "nor": (2, 4), "aoi21": (3, 3), "ncap": (1, 1)}[self.kind]
        if not fan_in[0] <= len(self.inputs) <= fan_in[1]:
            raise LayoutError(f"{self.name}: a {self.kind} takes {fan_in[0]} to {fan_in[1]} inputs, "
                              f"not {len(self.inputs)}")
        if (self.output is None) != (self.kind == "ncap"):
            raise LayoutError(f"{self.name}: an ncap has no output and every other gate has one")
        if self.output in self.inputs:
            raise LayoutError(f"{self.name}: output {self.output} is also an input")
        check_count(self.fingers, f"{self.name}: fingers", 1)
        if self.fingers > 1 and self.kind != "inv":
            raise LayoutError(f"{self.name}: only an inverter has fingers")

    def inner(self, label):
        return f"{self.name}_{label}"

    def networks(self, supply):
        """The poly order and the source/drain nets of the pull-down and of the pull-up, left to right; None is
        an uncontacted node inside a series stack."""
        y, inputs = self.output, list(self.inputs)
        series = lambda rail: [rail] + [None] * (len(inputs) - 1) + [y]
        parallel = lambda rail: [rail if index % 2 == 0 else y for index in range(len(inputs) + 1)]
        if self.kind == "inv":
            inputs = inputs * self.fingers
            return inputs, parallel("VSS"), parallel(supply)
        if self.kind == "nand":
            return inputs, series("VSS"), parallel(supply)
        if self.kind == "nor":
            return inputs, parallel("VSS"), series(supply)
        if self.kind == "aoi21":
            a, b, c = inputs
            middle = self.inner("m")
            return [b, a, c], ["VSS", None, y, "VSS"], [middle, supply, middle, y]
        return inputs, ["VSS", "VSS"], None

    def devices(self, supply, p_device):
        polys, n_sd, p_sd = self.networks(supply)
        found = []
        for sd, model, w, body in ((n_sd, "nfet_01v8", self.wn, "VSS"), (p_sd, p_device, self.wp, supply)):
            if sd is None:
                continue
            nets = [net if net is not None else self.inner(f"{model[0]}{index}") for index, net in enumerate(sd)]
            for index, gate in enumerate(polys):
                found.append(Device(f"M{self.name}_{model[0]}{index}", model, nets[index + 1], gate, nets[index],
                                    body, w, self.l))
        return found


@dataclass(frozen=True)
class Domain:
    """Gates on one supply rail, drawn left to right."""
    supply: str
    gates: tuple
    p_device: str = "pfet_01v8"


@dataclass(frozen=True)
class LogicParams:
    """Domains of gates in one row; port_nets lists the nets that leave the block, each on a line, and the
    supplies, on their rails."""
    name: str
    domains: tuple
    port_nets: tuple

    @property
    def gates(self):
        return [gate for domain in self.domains for gate in domain.gates]

    def check(self):
        check_count(len(self.domains), "domains", 1)
        for domain in self.domains:
            check_choice(domain.p_device, f"{domain.supply}: p_device", P_DEVICES)
            check_count(len(domain.gates), f"{domain.supply}: gates", 1)
            for gate in domain.gates:
                gate.check(domain.p_device)
        supplies = [domain.supply for domain in self.domains]
        if len(set(supplies)) != len(supplies) or "VSS" in supplies:
            raise LayoutError(f"{self.name}: each domain needs a supply of its own, other than VSS")
        names = [gate.name for gate in self.gates]
        if len(set(names)) != len(names):
            raise LayoutError(f"{self.name}: two gates share a name")
        driven = [gate.output for gate in self.gates if gate.output is not None]
        twice = sorted({net for net in driven if driven.count(net) > 1})
        if twice:
            raise LayoutError(f"{self.name}: {', '.join(twice)} driven by two gates")
        rails = set(supplies) | {"VSS"}
        inputs = {net for gate in self.gates for net in gate.inputs}
        for port in self.port_nets:
            if port not in inputs | set(driven) | rails:
                raise LayoutError(f"{self.name}: port {port} is on no gate")
        for rail in rails:
            if rail not in self.port_nets:
                raise LayoutError(f"{self.name}: supply {rail} is not a port")
        floating = sorted(inputs - set(driven) - set(self.port_nets))
        if floating:
            raise LayoutError(f"{self.name}: inputs {', '.join(floating)} are neither driven nor ports")

    def ports(self):
        return list(self.port_nets)

    def devices(self):
        return [device for domain in self.domains for gate in domain.gates
                for device in gate.devices(domain.supply, domain.p_device)]


@dataclass
class Lines:
    """Horizontal metal3 lines over the row, one a net, each reached by via2 on its drops; nets whose spans do
    not overlap share a height."""
    bottom: int
    spans: dict = field(default_factory=dict)       # net -> [x of each drop]
    heights: dict = field(default_factory=dict)

    def reach(self, net, x):
        self.spans.setdefault(net, []).append(x)

    def pack(self):
        """Heights from the bottom up, the longest spans first; returns the number of heights."""
        taken = []
        order = sorted(self.spans, key=lambda net: (min(self.spans[net]) - max(self.spans[net]), net))
        for net in order:
            low, high = min(self.spans[net]) - LINE_END, max(self.spans[net]) + LINE_END
            for y, spans in taken:
                if all(high + LINE_PITCH - LINE_WIDTH <= other_low or low >= other_high + LINE_PITCH - LINE_WIDTH
                       for other_low, other_high in spans):
                    spans.append((low, high))
                    self.heights[net] = y
                    break
            else:
                y = self.bottom + len(taken) * LINE_PITCH
                taken.append((y, [(low, high)]))
                self.heights[net] = y
        return len(taken)

    def paint(self, layout):
        lines = {}
        for net, xs in self.spans.items():
            y = self.heights[net]
            for x in xs:
                layout.via("metal2", "metal3", x, y)
            lines[net] = layout.paint("metal3", Box(min(xs) - LINE_END, y - LINE_WIDTH // 2, max(xs) + LINE_END,
                                                    y + LINE_WIDTH // 2))
        return lines


@dataclass
class _Heights:
    """The row's heights, from the VSS rail's centre at 0 up to the supply rail's."""
    n_bottom: int
    input_pins: int
    output_pins: int
    p_bottom: int
    rail: int

    @classmethod
    def of(cls, gates):
        n_bottom = TAP_HALF + TAP_TO_DIFF
        n_top = n_bottom + max(nm(gate.wn) for gate in gates)
        input_pins = n_top + PIN_TO_DIFF
        output_pins = input_pins + PIN_PITCH
        p_bottom = output_pins + PIN_TO_PDIFF + PIN_PITCH // 2
        p_top = p_bottom + max((nm(gate.wp) for gate in gates if gate.kind != "ncap"), default=0)
        return cls(n_bottom, input_pins, output_pins, p_bottom, p_top + TAP_TO_DIFF + TAP_HALF)


def _contacts(layout, kind, region, y0, y1):
    """A column of diffusion contacts down the middle of a region, from y0 to y1; returns the li strap."""
    size, space = nm(tech.rule("licon")), nm(tech.rule("licon_space"))
    inset = nm(tech.rule("diff_enc_licon_dir"))
    x0 = snap(region.x0 + (region.width - size) // 2)
    count = max(1, (y1 - y0 - 2 * inset + space) // (size + space))
    first = snap(y0 + (y1 - y0 - count * size - (count - 1) * space) // 2)
    for index in range(count):
        layout.paint(tech.DIFF_CONTACT[kind], Box(x0, first + index * (size + space), x0 + size,
                                                  first + index * (size + space) + size))
    return Box(x0, first - nm(tech.rule("li_enc_dir")), x0 + size,
               first + count * size + (count - 1) * space + nm(tech.rule("li_enc_dir")))


def _tap_strip(layout, kind, x0, x1, y):
    """A tap strip centred on y from x0 to x1 with contacts, li and mcons to the rail over it."""
    layout.paint(tech.TAP[kind], Box(x0, y - TAP_HALF, x1, y + TAP_HALF))
    size = nm(tech.rule("licon"))
    pitch = TAP_PITCH
    count = (x1 - x0 - 2 * 100 + pitch - size) // pitch
    first = snap(x0 + (x1 - x0 - count * pitch + pitch - size) // 2)
    for index in range(count):
        cx = first + index * pitch
        layout.paint(tech.TAP_CONTACT[kind], Box(cx, y - size // 2, cx + size, y + size // 2))
        layout.paint("mcon", Box(cx, y - size // 2, cx + size, y + size // 2))
    layout.paint("locali", Box(x0, y - size // 2 - 20, x1, y + size // 2 + 20))
    return layout.paint("metal1", Box(x0, y - RAIL_HALF, x1, y + RAIL_HALF))


class _Row:
    def __init__(self, params):
        self.params = params
        self.layout = Layout(params.name)
        self.heights = _Heights.of(params.gates)
        self.pins = {}          # net -> [x of each pin], a pin being an input's poly contact or an output's via
        self.rails = {}

    def pin(self, net, x, y):
        self.layout.via("metal1", "metal2", x, y)
        self.pins.setdefault(net, []).append((x, y))

    def gate(self, gate, supply, p_device, x):
        """Draw one gate from x; returns the x of its right end."""
        h, layout = self.heights, self.layout
        polys, n_sd, p_sd = gate.networks(supply)
        length = nm(gate.l)
        wn, wp = nm(gate.wn), nm(gate.wp)
        n_box = Box(x, h.n_bottom, x + len(n_sd) * REGION + len(polys) * length, h.n_bottom + wn)
        layout.paint(tech.DIFF["n"], n_box)
        if p_sd is not None:
            p_box = Box(x, h.p_bottom, n_box.x1, h.p_bottom + wp)
            layout.paint(tech.DIFF["p"], p_box)
        ext = nm(tech.rule("poly_ext_gate"))
        pad_half = nm(tech.rule("licon")) // 2 + nm(tech.rule("poly_enc_pc"))
        pad_height = nm(tech.rule("licon")) // 2 + nm(tech.rule("poly_enc_pc_dir"))

        # POLY: ONE STRIP A INPUT ACROSS BOTH DIFFUSIONS, ITS CONTACT BETWEEN THEM
        for index, net in enumerate(polys):
            x0 = x + (index + 1) * REGION + index * length
            x1 = x0 + length
            top = h.p_bottom + wp + ext if p_sd is not None else h.input_pins + pad_height
            layout.paint("poly", Box(x0, h.n_bottom - ext, x1, h.n_bottom))
            layout.paint(tech.DEVICE_TYPES["nfet_01v8"], Box(x0, h.n_bottom, x1, h.n_bottom + wn))
            if p_sd is not None:
                layout.paint("poly", Box(x0, h.n_bottom + wn, x1, h.p_bottom))
                layout.paint(tech.DEVICE_TYPES[p_device], Box(x0, h.p_bottom, x1, h.p_bottom + wp))
                layout.paint("poly", Box(x0, h.p_bottom + wp, x1, top))
            else:
                layout.paint("poly", Box(x0, h.n_bottom + wn, x1, top))
            centre = snap((x0 + x1) // 2)
            layout.paint("poly", Box(min(x0, centre - pad_half), h.input_pins - pad_height,
                                     max(x1, centre + pad_half), h.input_pins + pad_height))
            size = nm(tech.rule("licon"))
            layout.paint("pc", Box(centre - size // 2, h.input_pins - size // 2, centre + size // 2,
                                   h.input_pins + size // 2))
            layout.via("locali", "metal1", centre, h.input_pins)
            self.pin(net, centre, h.input_pins)

        # SOURCE AND DRAIN REGIONS: RAILS BY LI TO THE TAPS, THE OUTPUT BY LI TO ITS PINS
        outputs = []
        for side, sd, kind in ((0, n_sd, "n"), (1, p_sd, "p")):
            if sd is None:
                continue
            y0, y1 = (h.n_bottom, h.n_bottom + wn) if side == 0 else (h.p_bottom, h.p_bottom + wp)
            shared = {}
            for index, net in enumerate(sd):
                if net is None:
                    continue
                region = Box(x + index * (REGION + length), y0, x + index * (REGION + length) + REGION, y1)
                strap = _contacts(layout, kind, region, y0, y1)
                rail = 0 if side == 0 else h.rail
                if net in ("VSS", supply):
                    reach = Box(strap.x0, min(strap.y0, rail), strap.x1, max(strap.y1, rail))
                    layout.paint("locali", reach)
                elif net == gate.output:
                    layout.paint("locali", Box(strap.x0, min(strap.y0, h.output_pins - 165), strap.x1,
                                               max(strap.y1, h.output_pins + 165)))
                    centre = snap((strap.x0 + strap.x1) // 2)
                    layout.via("locali", "metal1", centre, h.output_pins)
                    outputs.append(centre)
                else:
                    layout.paint("locali", strap)
                    centre = snap((strap.x0 + strap.x1) // 2)
                    middle = snap((y0 + y1) // 2)
                    layout.via("locali", "metal1", centre, middle)
                    shared.setdefault(net, []).append((centre, middle))
            for net, points in shared.items():
                if len(points) < 2:
                    raise LayoutError(f"{gate.name}: inner net {net} has one region")
                xs = [point[0] for point in points]
                y = points[0][1]
                layout.paint("metal1", Box(min(xs) - 115, y - 145, max(xs) + 115, y + 145))
        if outputs:
            layout.paint("metal1", Box(min(outputs) - 115, h.output_pins - 145, max(outputs) + 115,
                                       h.output_pins + 145))
            self.pin(gate.output, outputs[0], h.output_pins)
        return n_box.x1

    def draw(self):
        h, layout = self.heights, self.layout
        x = 0
        spans = []
        for index, domain in enumerate(self.params.domains):
            start = x
            for gate in domain.gates:
                x = self.gate(gate, domain.supply, domain.p_device, x) + GATE_GAP
            end = x - GATE_GAP
            spans.append((domain, start, end))
            x = end + DOMAIN_GAP

        # TAPS AND RAILS: VSS ACROSS THE ROW, EACH SUPPLY OVER ITS OWN GATES IN ITS NWELL
        margin = GATE_GAP
        self.rails["VSS"] = _tap_strip(layout, "p", spans[0][1] - margin, spans[-1][2] + margin, 0)
        for domain, start, end in spans:
            self.rails[domain.supply] = _tap_strip(layout, "n", start - margin, end + margin, h.rail)
            well = nm(tech.rule("nwell_enc_pdiff"))
            layout.paint(tech.NWELL, Box(start - margin - well, h.p_bottom - well, end + margin + well,
                                         h.rail + TAP_HALF + well))

        # LINES OVER THE ROW FOR EVERY NET OF TWO OR MORE PINS AND EVERY PORT
        lines = Lines(bottom=h.rail + LINE_GAP)
        for net, pins in self.pins.items():
            if len(pins) > 1 or net in self.params.port_nets:
                for pin_x, _ in pins:
                    lines.reach(net, pin_x)
        missing = [net for net in self.params.port_nets if net not in lines.spans and net not in self.rails]
        if missing:
            raise LayoutError(f"{self.params.name}: ports {', '.join(missing)} have no pin")
        lines.pack()
        for net, pins in self.pins.items():
            if net not in lines.heights:
                continue
            for pin_x, pin_y in pins:
                layout.paint("metal2", Box(pin_x - DROP_WIDTH // 2, pin_y - 160, pin_x + DROP_WIDTH // 2,
                                           lines.heights[net] + 185))
        self.lines = lines.paint(layout)

        # STRAPS: METAL4 OVER EVERY RAIL, TIED DOWN WHERE NO DROP CROSSES THE RAIL
        for net, rail in self.rails.items():
            self.strap(net, rail, up=net == "VSS")
        return self

    def strap(self, net, rail, up):
        """A metal4 strap over a rail, joined to it by via stacks at least STRAP_PITCH apart, each placed where
        its metal2 and metal3 pads keep their spacing to the drops and lines."""
        layout = self.layout
        y = (rail.y0 + rail.y1) // 2
        via2 = nm(tech.rule("via2"))
        m2_half, m3_half = (via2 // 2, via2 // 2 + nm(tech.rule("m2_enc_via2_dir"))), STACK_PAD // 2
        m2_keep = Box(-m2_half[0], y - m2_half[1], m2_half[0], y + m2_half[1]).grown(nm(tech.rule("m2_space")))
        m3_keep = Box(-m3_half, y - m3_half, m3_half, y + m3_half).grown(nm(tech.rule("m3_space")))
        blocks = [(box, keep) for keep, layer in ((m2_keep, "metal2"), (m3_keep, "metal3"))
                  for box in layout.layer_boxes(layer) if box.y1 > keep.y0 and box.y0 < keep.y1]
        stacks = []
        x = rail.x0 + STACK_PAD
        while x <= rail.x1 - STACK_PAD:
            if all(not keep.moved(x, 0).overlaps(box) for box, keep in blocks):
                stacks.append(x)
                x += STRAP_PITCH
            else:
                x += 10
        if not stacks:
            raise LayoutError(f"{self.params.name}: no room for a via stack on the {net} rail")
        for x in stacks:
            layout.via("metal1", "metal4", x, y)
            layout.paint("metal3", Box(x - m3_half, y - m3_half, x + m3_half, y + m3_half))
        y0, y1 = (rail.y0, rail.y0 + STRAP_WIDTH) if up else (rail.y1 - STRAP_WIDTH, rail.y1)
        layout.paint("metal4", Box(rail.x0, y0, rail.x1, y1))


def logic_block(params):
    params.check()
    row = _Row(params).draw()
    for port in params.ports():
        if port in row.rails:
            row.layout.label(port, "metal1", row.rails[port], port=True)
        else:
            row.layout.label(port, "metal3", row.lines[port], port=True)
    return Cell.from_layout(params.name, params.ports(), params.devices(), row.layout, params)
