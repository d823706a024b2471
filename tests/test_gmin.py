"""Review C3: leakage read with gmin at 1e-15 is within 2% of the figure at 1e-18, where 1e-12 is not."""

import pytest

from asaprim import ngspice
from asaprim.benches import bench_decks as library_decks
from asaprim.render import render as library_render
from tsense.benches import bench_decks
from tsense.bridge import bridge
from tsense.sar import sar
from tsense.render import render

DECK = """sleeping bridge held at VSS, gmin {gmin}
{header}
.option gmin={gmin}
{netlist}
Vdd vdd 0 1.8
Vp p 0 0
Vn n 0 0
Xsleep 0 vdd p n vdd 0 bridge
.control
op
let leak_pa = 1e12 * abs(i(vdd))
print leak_pa
.endc
"""


@pytest.fixture(scope="module")
def leakage(tmp_path_factory):
    netlist = bridge().netlist()
    folder = tmp_path_factory.mktemp("gmin")
    figures = {}
    for gmin in ("1e-12", "1e-15", "1e-18"):
        log = ngspice.run(DECK.format(gmin=gmin, header=ngspice.header("tt"), netlist=netlist), folder / gmin)
        figures[gmin] = ngspice.values(log)["leak_pa"]
    return figures


def test_gmin_of_1e_15_reads_the_leakage(leakage):
    print(leakage)
    assert abs(leakage["1e-15"] / leakage["1e-18"] - 1) < 0.02
    assert leakage["1e-12"] / leakage["1e-18"] > 1.1


def test_leakage_benches_set_gmin():
    template, values = bench_decks([bridge(), sar()])["bridge.sp"]
    assert ".option gmin=1e-15" in render(template, **values)
    template, values = bench_decks([bridge(), sar()])["sar_leak.sp"]
    assert ".option gmin=1e-15" in render(template, **values)
    template, values = library_decks()["tristate.sp"]
    assert ".option gmin=1e-15" in library_render(template, **values)
