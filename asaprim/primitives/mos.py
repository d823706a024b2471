"""MOS stack and common-centroid pair, each in its own tap ring."""

from dataclasses import dataclass

from .. import tech
from ..cell import Cell, Device
from ..checks import LayoutError, check_count, check_device, check_choice, name_part
from ..floorplan import ring_around
from .row import Segment, draw_row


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
        check_device(self.device, self.w, self.l)
        check_count(self.fingers, "fingers", 1)
        check_count(self.series, "series", 1)
        check_count(self.dummies, "dummies", 0)
        check_count(self.contacts, "contacts", 1)

    @property
    def name(self):
        stack = f"_s{self.series}" if self.series > 1 else ""
        contacts = f"_c{self.contacts}" if self.contacts > 1 else ""
        return (f"stack_{self.device}_w{name_part(self.w)}_l{name_part(self.l)}"
                f"_f{self.fingers}{stack}{contacts}_d{self.dummies}")

    def gate_nets(self):
        return ["G"] if self.series == 1 else [f"G{index + 1}" for index in range(self.series)]

    def ports(self):
        return ["D"] + self.gate_nets() + ["S", "B"]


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


def _boxed(params, row, devices, body_net="B"):
    """Put a row inside its tap ring, which is the body port, and label the other ports on their buses."""
    layout = row.layout
    layout.name = params.name
    ring_kind = "p" if tech.polarity(params.device) == "n" else "n"
    ring_around(layout, layout.bbox(), ring_kind, body_net, label=True)
    for port in params.ports():
        if port != body_net:
            layout.label(port, "metal1", row.bus(port), port=True)
    return Cell.from_layout(params.name, params.ports(), devices, layout, params)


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
    return _boxed(params, row, devices)


@dataclass(frozen=True)
class PairParams:
    device: str
    w: float
    l: float
    fingers: int = 4           # per side, two fingers to a unit
    pattern: str = "ABBA"
    dummies: int = 1

    def check(self):
        check_device(self.device, self.w, self.l)
        check_count(self.fingers, "fingers", 4)
        check_count(self.dummies, "dummies", 0)
        check_choice(self.pattern, "pattern", ("ABBA",))
        if self.fingers % 4:
            raise LayoutError(f"fingers = {self.fingers}: an ABBA pair needs a multiple of 4 fingers a side")

    @property
    def name(self):
        return f"pair_{self.device}_w{name_part(self.w)}_l{name_part(self.l)}_f{self.fingers}_d{self.dummies}"

    def units(self):
        return list("ABBA" * (self.fingers // 4))

    def ports(self):
        return ["DA", "DB", "GA", "GB", "S", "B"]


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
    return _boxed(params, row, pair_devices(params, nets))
