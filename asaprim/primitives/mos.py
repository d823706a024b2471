"""MOS stack and common-centroid pair, each in its own tap ring."""

from dataclasses import dataclass

from .. import tech
from ..cell import Cell, Device
from ..magic import Box, Layout, nm
from .guard import CLEARANCE, GuardRingParams, draw_guard_ring
from .row import LayoutError, Segment, draw_row


def _check_device(device, w, l):
    if device not in tech.DEVICE_TYPES:
        raise LayoutError(f"unknown device {device!r}; known: {', '.join(tech.DEVICE_TYPES)}")
    if w < tech.MIN_W[device] - 1e-9:
        raise LayoutError(f"{device} width {w} um is under the kit's minimum {tech.MIN_W[device]} um")
    if l < tech.MIN_L[device] - 1e-9:
        raise LayoutError(f"{device} length {l} um is under the kit's minimum {tech.MIN_L[device]} um")
    for value, what in ((w, "width"), (l, "length")):
        if abs(value / tech.GRID - round(value / tech.GRID)) > 1e-6:
            raise LayoutError(f"{device} {what} {value} um is off the {tech.GRID} um grid")


def _check_count(value, what, least=0):
    if not isinstance(value, int) or isinstance(value, bool):
        raise LayoutError(f"{what} must be a whole number, not {value!r}")
    if value < least:
        raise LayoutError(f"{what} must be at least {least}, not {value}")


def _name_part(value):
    return f"{value:g}".replace(".", "p")


@dataclass(frozen=True)
class MosStackParams:
    device: str
    w: float
    l: float
    fingers: int = 1
    series: int = 1
    dummies: int = 1
    contacts: int = 1          # contact columns in each source/drain region

    def check(self):
        _check_device(self.device, self.w, self.l)
        _check_count(self.fingers, "fingers", 1)
        _check_count(self.series, "series", 1)
        _check_count(self.dummies, "dummies", 0)
        _check_count(self.contacts, "contact columns", 1)

    @property
    def name(self):
        stack = f"_s{self.series}" if self.series > 1 else ""
        contacts = f"_c{self.contacts}" if self.contacts > 1 else ""
        return (f"stack_{self.device}_w{_name_part(self.w)}_l{_name_part(self.l)}"
                f"_f{self.fingers}{stack}{contacts}_d{self.dummies}")

    def gate_nets(self):
        return ["G"] if self.series == 1 else [f"G{index + 1}" for index in range(self.series)]


def stack_segment(params, prefix="", nets=None):
    """The fingers of a stack: each copy runs S, gates, D, and every other copy is turned round."""
    nets = nets or {}
    net = lambda name: nets.get(name, prefix + name)
    gates, sd, devices = [], [net("S")], []
    order = params.gate_nets()
    for copy in range(params.fingers):
        forward = copy % 2 == 0
        sequence = order if forward else order[::-1]
        end = net("D") if forward else net("S")
        for index, gate in enumerate(sequence):
            gates.append(net(gate))
            last = index == len(sequence) - 1
            sd.append(end if last else None)
        # series devices from source side: G1 next to S
        for index, gate in enumerate(order):
            lower = net("S") if index == 0 else f"{prefix}n{copy}_{index}"
            upper = net("D") if index == len(order) - 1 else f"{prefix}n{copy}_{index + 1}"
            devices.append((gate, upper, lower))
    return gates, sd, devices


def _with_dummies(gates, sd, count):
    """Dummy fingers at both ends, gate and both sides on the end's own net, so they carry no current."""
    left, right = sd[0], sd[-1]
    return [left] * count + gates + [right] * count, [left] * count + sd + [right] * count


def _boxed(name, params, row, ports, body_net, devices):
    """Put a row inside its tap ring, tie the body bus to the ring, label the ports."""
    layout = row.layout
    layout.name = name
    kind = tech.polarity(params.device)
    content = layout.bbox()
    inner = content.grown(nm(CLEARANCE))
    ring = GuardRingParams("p" if kind == "n" else "n", (inner.x0 / 1000, inner.y0 / 1000,
                                                       inner.x1 / 1000, inner.y1 / 1000), net=body_net)
    draw_guard_ring(layout, ring, content=content)
    for port in ports:
        if port == body_net:
            continue
        layout.label(port, "metal1", row.bus(port), port=True)
    return Cell(name, ports, devices, layout, params)


def mos_stack(params):
    params.check()
    gates, sd, chain = stack_segment(params)
    gates, sd = _with_dummies(gates, sd, params.dummies)
    # regions with only dummies beside them carry no current
    ends = [1] * params.dummies
    contacts = ends + [params.contacts] * (len(sd) - 2 * params.dummies) + ends
    row = draw_row(params.name, params.device, params.w, params.l, [Segment(gates, sd, contacts=contacts)],
                   top_nets=["D"], bottom_nets=params.gate_nets(), under_net="S")
    devices = [Device(f"M{index}", params.device, d, g, s, "B", params.w, params.l)
               for index, (g, d, s) in enumerate(chain)]
    ports = ["D"] + params.gate_nets() + ["S", "B"]
    return _boxed(params.name, params, row, ports, "B", devices)


@dataclass(frozen=True)
class PairParams:
    device: str
    w: float
    l: float
    fingers: int = 4           # per side, two fingers to a unit
    pattern: str = "ABBA"
    dummies: int = 1

    def check(self):
        _check_device(self.device, self.w, self.l)
        _check_count(self.fingers, "fingers per side", 2)
        _check_count(self.dummies, "dummies", 0)
        if self.pattern != "ABBA":
            raise LayoutError(f"pattern {self.pattern!r} is not supported; use ABBA")
        if self.fingers % 4:
            raise LayoutError(f"an ABBA pair needs a multiple of 4 fingers per side, not {self.fingers}")

    @property
    def name(self):
        return f"pair_{self.device}_w{_name_part(self.w)}_l{_name_part(self.l)}_f{self.fingers}_d{self.dummies}"

    def units(self):
        return list("ABBA" * (self.fingers // 4))


def pair_segment(params, nets):
    """ABBA units of two fingers that share a drain; sources at every unit edge."""
    gates, sd = [], [nets["S"]]
    for unit in params.units():
        gates += [nets["G" + unit]] * 2
        sd += [nets["D" + unit], nets["S"]]
    return _with_dummies(gates, sd, params.dummies)


def pair_devices(params, nets, prefix="M"):
    devices = []
    for index, unit in enumerate(params.units()):
        for finger in range(2):
            devices.append(Device(f"{prefix}{unit}{index}_{finger}", params.device, nets["D" + unit],
                                  nets["G" + unit], nets["S"], nets["B"], params.w, params.l))
    return devices


def cc_pair(params):
    params.check()
    nets = {name: name for name in ("DA", "DB", "GA", "GB", "S", "B")}
    gates, sd = pair_segment(params, nets)
    row = draw_row(params.name, params.device, params.w, params.l, [Segment(gates, sd)],
                   top_nets=["DA", "S", "DB"], bottom_nets=["GA", "GB"])
    ports = ["DA", "DB", "GA", "GB", "S", "B"]
    return _boxed(params.name, params, row, ports, "B", pair_devices(params, nets))
