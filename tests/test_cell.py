import pytest

from asaprim.cell import Cell, Device
from asaprim.checks import LayoutError
from asaprim.magic import Box, Layout


def labelled(name, labels):
    layout = Layout(name)
    for index, net in enumerate(labels):
        box = layout.paint("metal1", Box(index * 1000, 0, index * 1000 + 500, 500))
        layout.label(net, "metal1", box, port=True)
    return layout


def leaf(name="leaf", ports=("A", "B"), **more):
    device = Device("M0", "nfet_01v8", ports[0], ports[1], ports[0], ports[1], 0.42, 0.15)
    return Cell.from_layout(name, list(ports), [device], labelled(name, ports), **more)


def empty(name="top"):
    return Cell(name, [], [], Layout(name))


# PORTS
@pytest.mark.parametrize("labels, message", [
    pytest.param(["A"], r"^leaf: ports \['A', 'B'\] but labels \['A'\]", id="missing"),
    pytest.param(["A", "B", "C"], r"^leaf: ports \['A', 'B'\] but labels \['A', 'B', 'C'\]", id="extra"),
    pytest.param(["A", "B", "A"], r"^leaf: port A is labelled twice", id="twice"),
])
def test_from_layout_refuses_labels_that_are_not_the_ports(labels, message):
    with pytest.raises(LayoutError, match=message):
        Cell.from_layout("leaf", ["A", "B"], [], labelled("leaf", labels))


def test_port_of_an_unknown_net_names_the_ports():
    with pytest.raises(LayoutError, match=r"^leaf has no port C; its ports: A B$"):
        leaf().port("C")


# INSTANCES
@pytest.mark.parametrize("nets", [{"A": "n1"}, {"A": "n1", "B": "n2", "C": "n3"}], ids=["missing", "unknown"])
def test_add_refuses_a_net_map_that_is_not_the_ports(nets):
    parent = empty()
    with pytest.raises(LayoutError, match=r"^top: instance X1 of leaf maps ports .*, the cell has \['A', 'B'\]"):
        parent.add(leaf(), "X1", nets)
    assert parent.instances == [] and parent.layout.shapes == []


def test_inner_names():
    parent = empty()
    parent.add(leaf("driver", ("IN", "OUT"), probes={"PG": "PG"}), "XDA", {"IN": "DIR", "OUT": "RA"})

    assert parent.inner("XDA", "OUT") == "RA"
    assert parent.inner("XDA", "PG") == "XDA_PG"
    with pytest.raises(LayoutError, match=r"^top has no instance XDB"):
        parent.inner("XDB", "PG")
    with pytest.raises(LayoutError, match=r"^driver exports no net NG to benches; it exports: PG"):
        parent.inner("XDA", "NG")


# NETLIST
def subckt_order(netlist):
    return [line.split()[1] for line in netlist.splitlines() if line.startswith(".subckt")]


def test_netlist_puts_each_child_once_before_its_parent():
    bottom = leaf("bottom", ("B", "A"))
    middle = Cell.from_layout("middle", ["P", "Q"], [], labelled("middle", ["P", "Q"]))
    middle.add(bottom, "XL1", {"A": "P", "B": "Q"})
    top = empty()
    top.add(middle, "XM1", {"Q": "q", "P": "p"})
    top.add(bottom, "XL2", {"A": "a", "B": "b"})

    netlist = top.netlist()
    assert subckt_order(netlist) == ["bottom", "middle", "top"]
    lines = netlist.splitlines()
    assert "XL1 Q P bottom" in lines
    assert "XM1 p q middle" in lines
    assert "XL2 b a bottom" in lines
