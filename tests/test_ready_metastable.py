"""RDY at the latch's metastable point: the completion signal must stay low while the outputs are undecided."""

from asaprim import ngspice
from tsense.comparator import comparator_netlist

VDD = 1.8

DECK = """ready at the metastable point
{header}
{netlist}
Vdd vdd 0 {vdd}
Vclk clk 0 {vdd}
Vp inp 0 {half}
Vn inn 0 {half}
Xdut inp inn clk outp outn rdy vdd 0 comparator
.control
op
let rdy = v(rdy)
let ap = v(xdut.ap)
let an = v(xdut.an)
print rdy ap an
.endc
"""


def test_ready_stays_low_with_both_latch_nodes_at_the_metastable_point(tmp_path):
    deck = DECK.format(header=ngspice.header("tt"), netlist=comparator_netlist(), vdd=VDD, half=VDD / 2)
    found = ngspice.values(ngspice.run(deck, tmp_path))
    print(f"AP {found['ap']:.3f} V, AN {found['an']:.3f} V, RDY {found['rdy']:.3f} V")
    # both latch nodes part-way down, where a NAND of AP and AN read 1.59 V
    assert 0.3 * VDD < found["ap"] < 0.7 * VDD
    assert abs(found["ap"] - found["an"]) < 0.01
    assert found["rdy"] < 0.1 * VDD
