import pytest

from asaprim.dnl import HALVES
from tsense.sar import BITS, PORTS, SarSizes, control_gates, sar, slice_gates


@pytest.fixture(scope="module")
def cell():
    return sar()


def test_ports_are_the_control_the_code_the_halves_and_the_supplies(cell):
    assert cell.port_names == PORTS
    assert cell.port_names[11:20] == [f"D{bit}" for bit in range(8, -1, -1)]
    assert cell.port_names[20:52] == HALVES


@pytest.mark.parametrize("index", range(BITS))
def test_decision_j_moves_one_half_of_dac_bit_7_less_j_on_each_side(index):
    gates = {gate.name[len(f"s{index}"):]: gate for gate in slice_gates(SarSizes(), index)}
    if index < 8:
        bit = 7 - index
        # OUTP pulls the P side's high half down and the N side's low half up, OUTN the other two
        assert (gates["dph"].inputs, gates["dph"].output) == ((f"DP{index}",), f"P{bit}H")
        assert (gates["dnl"].inputs, gates["dnl"].output) == ((f"DPB{index}",), f"N{bit}L")
        assert (gates["dpl"].inputs, gates["dpl"].output) == ((f"DNB{index}",), f"P{bit}L")
        assert (gates["dnh"].inputs, gates["dnh"].output) == ((f"DN{index}",), f"N{bit}H")
    assert gates["code"].output == f"D{8 - index}"
    assert gates["fp"].inputs[1] == "OUTPX" and gates["fn"].inputs[1] == "OUTNX"
    previous = () if index == 0 else (f"TB{index - 1}",)
    assert gates["g"].inputs == previous + (f"T{index}", "RDYB")


def test_every_vdd_pfet_is_high_vt_and_every_vddg_pfet_is_not(cell):
    for device in cell.devices:
        if device.model.startswith("pfet"):
            assert device.b in ("VDD", "VDDG")
            assert (device.model == "pfet_01v8_hvt") == (device.b == "VDD"), device


def test_done_is_blocked_by_clk_low_and_by_iso_in_vdd_logic():
    done = next(gate for gate in control_gates(SarSizes()) if gate.output == "DONE")
    assert done.kind == "nor" and set(done.inputs) == {"DONERB", "CLKB", "ISO"}


def test_the_probes_are_nets_of_the_netlist(cell):
    nets = {net for device in cell.devices for net in device.nets()}
    for name in cell.probes.values():
        assert name in nets
