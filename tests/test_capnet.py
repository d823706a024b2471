import pytest

from asaprim.capnet import NetlistError, floating_steps, mim_capacitance, read_capacitances, value

AREA_CAP = 2e-15
SHRINK = 0.15
UNIT = mim_capacitance(1, 1, AREA_CAP, SHRINK)


def netlist(tmp_path, body):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A B T VSS\n" + body + ".ends cell\n")
    return path


def test_mim_follows_the_model_card():
    assert UNIT == pytest.approx(2.645e-15)
    assert mim_capacitance(2, 1, AREA_CAP, SHRINK) == pytest.approx(2e-15 * 2.15 * 1.15)


def test_pieces_of_a_net_add_up(tmp_path):
    path = netlist(tmp_path, "X0 T__a A__b sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n"
                             "X1 t__c A sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n"
                             "C0 T__a VSS 1f\nC1 T__a T__c 3e-15\nR0 T__a T__c 5\n")
    caps = read_capacitances(path, AREA_CAP, SHRINK)
    assert caps == {("A", "T"): pytest.approx(2 * UNIT), ("T", "VSS"): pytest.approx(1e-15)}


def test_a_step_shares_charge_as_a_divider(tmp_path):
    # 2 units from A and one from B onto T, with 1 fF to VSS
    path = netlist(tmp_path, "X0 T A sky130_fd_pr__cap_mim_m3_1 l=1 w=1\nX1 T A sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n"
                             "X2 T B sky130_fd_pr__cap_mim_m3_1 l=1 w=1\nC0 T VSS 1f\n")
    caps = read_capacitances(path, AREA_CAP, SHRINK)
    total = 3 * UNIT + 1e-15
    assert floating_steps(caps, ["T"], "A")["T"] == pytest.approx(2 * UNIT / total)
    assert floating_steps(caps, ["T"], "B")["T"] == pytest.approx(UNIT / total)


def test_two_floating_nodes_in_series(tmp_path):
    # B drives S, which reaches T only through the 1 fF bridge
    path = netlist(tmp_path, "C0 S B 7f\nC1 S T 1f\nC2 T VSS 7f\n"
                             "X0 T A sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n")
    caps = read_capacitances(path, AREA_CAP, SHRINK)
    steps = floating_steps(caps, ["T", "S"], "B")
    c_t = 7e-15 + UNIT
    expected_s = 7e-15 * (c_t + 1e-15) / ((8e-15) * (c_t + 1e-15) - 1e-30)
    assert steps["S"] == pytest.approx(expected_s)
    assert steps["T"] == pytest.approx(expected_s * 1e-15 / (c_t + 1e-15))


@pytest.mark.parametrize("body, message", [
    ("C0 T VSS 1f\n", "no MIM"),
    ("X0 T A sky130_fd_pr__cap_mim_m3_1 l=1\n", "without w and l"),
    ("X0 T A sky130_fd_pr__cap_mim_m3_1 l=1 w=1\nC0 T VSS one\n", "not a number"),
    ("X0 T A sky130_fd_pr__cap_mim_m3_1 l=1 w=1\nC0 T VSS nan\n", "not a number"),
    ("X0 T A sky130_fd_pr__cap_mim_m3_1 l=1 w=1\nC0 T\n", "two nodes and a value"),
])
def test_garbled_netlists_fail(tmp_path, body, message):
    with pytest.raises(NetlistError, match=message):
        read_capacitances(netlist(tmp_path, body), AREA_CAP, SHRINK)


def test_missing_file_and_net_fail(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        read_capacitances(tmp_path / "absent.spice", AREA_CAP, SHRINK)
    caps = read_capacitances(netlist(tmp_path, "X0 T A sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n"), AREA_CAP, SHRINK)
    with pytest.raises(NetlistError, match="no capacitor touches B"):
        floating_steps(caps, ["T"], "B")


def test_suffixes():
    assert value("2.5f", "here") == pytest.approx(2.5e-15)
    assert value("1e-15", "here") == 1e-15
