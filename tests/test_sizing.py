import re

import pytest

from asaprim.sweep import POINTS
from tsense.benches import bench_decks
from tsense.bridge import bridge
from tsense.render import render
from tsense.sizing import PRIMITIVE_POINTS
from tsense.sar import sar

PROBES = {"RA": "RA", "RB": "RB", "PGA": "XDA_PG", "NGA": "XDA_NG", "PGB": "XDB_PG", "NGB": "XDB_NG"}


@pytest.fixture(scope="module")
def bridge_cell():
    return bridge()


def subckts(netlist):
    """Each subcircuit's lines, as lists of words, with its .subckt line first."""
    blocks, name = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name = words[1]
            blocks[name] = [words]
        elif words[:1] == [".ends"]:
            name = None
        elif name and words and not words[0].startswith("*"):
            blocks[name].append(words)
    return blocks


def nets(block):
    """The ports and every net that a device or instance line joins."""
    found = set(block[0][2:])
    for words in block[1:]:
        found.update([word for word in words[1:] if "=" not in word][:-1])
    return found


@pytest.mark.parametrize("point", PRIMITIVE_POINTS, ids=lambda point: point.name)
def test_sensor_sizes_are_library_sweep_points(point):
    assert point in POINTS


@pytest.mark.parametrize("probe, name", PROBES.items())
def test_bridge_probe_is_a_net_of_its_netlist(bridge_cell, probe, name):
    assert bridge_cell.probe(probe) == name
    blocks = subckts(bridge_cell.netlist())
    if "_" not in name:
        assert name in nets(blocks["bridge"])
        return

    # an inner net: the instance in the bridge, the net in the instance's subcircuit
    instance, net = name.split("_", 1)
    line = next(words for words in blocks["bridge"][1:] if words[0] == instance)
    assert net in nets(blocks[line[-1]])


def test_bridge_bench_reads_the_exported_names(bridge_cell):
    template, values = bench_decks([bridge_cell, sar()])["bridge.sp"]
    deck = render(template, **values)

    assert set(re.findall(r"v\(x\w+\.(\w+)\)", deck)) == set(PROBES.values())
    assert re.findall(r"\.D[AB]_", deck) == []
