"""A cell: its ports, its devices or instances, its netlist and its layout, made from one parameter object."""

from dataclasses import dataclass, field

from .magic import Box, Layout
from .checks import LayoutError
from .render import render


@dataclass
class Device:
    """A MOS transistor of the kit."""
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float

    def nets(self):
        return [self.d, self.g, self.s, self.b]

    def renamed(self, name, nets):
        return Device(name, self.model, nets(self.d), nets(self.g), nets(self.s), nets(self.b), self.w, self.l)


@dataclass
class Resistor:
    """A resistor of the kit: one segment between a and b over its body."""
    name: str
    model: str
    a: str
    b: str
    body: str
    w: float
    l: float

    def nets(self):
        return [self.a, self.b, self.body]


@dataclass
class Capacitor:
    """A MIM of the kit, top plate first as the kit's subcircuit has it."""
    name: str
    model: str
    top: str
    bottom: str
    w: float
    l: float

    def nets(self):
        return [self.top, self.bottom]


@dataclass(frozen=True)
class Port:
    """A port of a cell: its net, and the labelled box on metal where the level above connects."""
    net: str
    layer: str
    box: Box

    def moved(self, dx, dy, mirror_x=False):
        box = self.box.mirrored_x() if mirror_x else self.box
        return Port(self.net, self.layer, box.moved(dx, dy))


@dataclass
class Instance:
    """A cell placed in another: its ports joined to the parent's nets through nets, a map from each of the
    child's ports to a parent net, and its layout moved by (dx, dy) nm."""
    cell: "Cell"
    name: str
    nets: dict
    dx: int = 0
    dy: int = 0
    mirrored: bool = False

    def port(self, net):
        return self.cell.port(net).moved(self.dx, self.dy, self.mirrored)


@dataclass
class Cell:
    name: str
    ports: list                   # Port objects, in the subcircuit's order
    devices: list
    layout: Layout
    params: object = None
    instances: list = field(default_factory=list)
    probes: dict = field(default_factory=dict)      # an inner net a bench may read -> its name in the netlist
    schematic: str = None         # a netlist of the cell's own template, where the cell has one

    @classmethod
    def from_layout(cls, name, port_order, devices, layout, params=None, **more):
        """A cell whose ports are the port labels of its layout, in port_order."""
        cell = cls(name, [], devices, layout, params, **more)
        cell.take_ports(port_order)
        return cell

    def take_ports(self, port_order):
        """Make the port labels of the layout this cell's ports, in port_order; each must be labelled once."""
        labelled = {}
        for label in self.layout.labels:
            if label.port:
                if label.text in labelled:
                    raise LayoutError(f"{self.name}: port {label.text} is labelled twice")
                labelled[label.text] = Port(label.text, label.layer, label.box)
        if sorted(labelled) != sorted(port_order) or len(set(port_order)) != len(port_order):
            raise LayoutError(f"{self.name}: ports {port_order} but labels {list(labelled)}")
        self.ports = [labelled[net] for net in port_order]

    @property
    def port_names(self):
        return [port.net for port in self.ports]

    def port(self, net):
        for port in self.ports:
            if port.net == net:
                return port
        raise LayoutError(f"{self.name} has no port {net}; its ports: {' '.join(self.port_names)}")

    def probe(self, net):
        """The netlist name of an inner net that this cell exports to benches."""
        if net not in self.probes:
            raise LayoutError(f"{self.name} exports no net {net} to benches; it exports: {' '.join(self.probes)}")
        return self.probes[net]

    # INSTANCES
    def add(self, child, name, nets, dx=0, dy=0, mirror_x=False):
        """Place child flat in this layout, with each of its ports on the net that nets names; mirror_x mirrors
        it about x = 0 before the move."""
        missing = [port for port in child.port_names if port not in nets]
        unknown = [port for port in nets if port not in child.port_names]
        if missing or unknown:
            raise LayoutError(f"{self.name}: instance {name} of {child.name} maps ports {sorted(nets)}, "
                              f"the cell has {child.port_names}")
        self.layout.place(child.layout, dx, dy, mirror_x=mirror_x)
        instance = Instance(child, name, dict(nets), dx, dy, mirror_x)
        self.instances.append(instance)
        return instance

    def inner(self, instance_name, net):
        """The flat name that extraction gives a net inside an instance: its path joined with '_'."""
        instance = next((item for item in self.instances if item.name == instance_name), None)
        if instance is None:
            raise LayoutError(f"{self.name} has no instance {instance_name}")
        if net in instance.nets:
            return instance.nets[net]
        return f"{instance_name}_{instance.cell.probe(net)}"

    # NETLIST
    def children(self):
        """The distinct cells below this one, deepest first."""
        found = {}
        for instance in self.instances:
            for cell in instance.cell.children() + [instance.cell]:
                found.setdefault(cell.name, cell)
        return list(found.values())

    def subckt(self):
        if self.schematic is not None:
            return self.schematic
        return render("subckt.spice.j2", cell=self)

    def netlist(self):
        """This cell's subcircuit after those of the cells it instantiates."""
        return "".join(child.subckt() for child in self.children()) + self.subckt()
