import pytest

from asaprim.capnet import NetlistError, mim_capacitance, read_capacitances
from tsense.dac import MAIN_BITS, SUB_BITS, UNITS
from tsense.dac_report import compare, kit_mim, report, weights

VDD = 1.8
KIT_LINES = {"nom": (0.0, 0.0), "high": (2.3e-16, 9.5e-08), "low": (-2.2e-16, -9.5e-08)}


@pytest.fixture
def kit(tmp_path):
    for corner, (area, growth) in KIT_LINES.items():
        (tmp_path / f"parameters_cap_{corner}.spice").write_text(
            f".param sw_cap_mim_ca = {{2e-15+corner_factor*{area}}} + process_mc_factor*1\n"
            f".param sw_cap_mim_dw = {{1.5e-07+corner_factor*{growth}}} + process_mc_factor*1\n")
    return tmp_path


def ideal_dac(path, attenuation_units=200):
    """Unit MIMs as the DAC has them, a bridge of 2 units that makes the attenuation exactly 1/8 with the
    sub-array's 14 units, and the attenuation as unit MIMs on VSS."""
    unit = mim_capacitance(1, 1, 2e-15, 0.15)
    lines, count = [], 0
    for side in "PN":
        for bit in MAIN_BITS + SUB_BITS:
            top = f"T{side}" if bit in MAIN_BITS else f"S{side}"
            for half in "HL":
                for _ in range(UNITS[bit] // 2):
                    lines.append(f"X{count} {top} {side}{bit}{half} sky130_fd_pr__cap_mim_m3_1 w=1 l=1")
                    count += 1
        for _ in range(attenuation_units):
            lines.append(f"X{count} T{side} VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1")
            count += 1
        lines.append(f"C{side} S{side} T{side} {2 * unit}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_kit_parameters_per_corner(kit):
    assert kit_mim("nominal", kit) == pytest.approx((2e-15, 0.15))
    assert kit_mim("high", kit) == pytest.approx((2.23e-15, 0.245))
    assert kit_mim("low", kit) == pytest.approx((1.78e-15, 0.055))


def test_garbled_kit_file_fails(kit):
    (kit / "parameters_cap_nom.spice").write_text(".param sw_cap_mim_ca = 2e-15\n")
    with pytest.raises(NetlistError, match="no sw_cap_mim_ca line"):
        kit_mim("nominal", kit)


def test_ideal_dac_by_hand(kit, tmp_path):
    netlist = ideal_dac(tmp_path / "dac.spice")
    steps = weights(read_capacitances(netlist, 2e-15, 0.15), VDD)
    # 62 switched units, the 2 x 14 / (2 + 14) units of the bridge path and 200 on VSS
    top = 62 + 200 + 2 * 14 / 16
    assert steps[("P", 7)] == pytest.approx(VDD * 32 / top)
    assert steps[("P", 0)] == pytest.approx(steps[("P", 3)] / 8)
    lines = report(netlist, VDD, kit)
    assert "attenuation 0.12500 (+0.000% from 1/8)" in lines[3]
    assert f"full scale +-{64 * VDD / top * 1e3:.2f} mV" in lines[3]


def weights_csv(path, netlist, scale=None):
    steps = weights(read_capacitances(netlist, 2e-15, 0.15), VDD)
    rows = ["bit,high_mv,low_mv"]
    for bit in MAIN_BITS + SUB_BITS:
        high, low = abs(steps[("P", bit)]) * 1e3, abs(steps[("N", bit)]) * 1e3
        if scale and bit == scale[0]:
            high, low = high * scale[1], low * scale[2]
        rows.append(f"{bit},{high},{low}")
    path.write_text("\n".join(rows) + "\n")
    return path


def test_bench_weights_agree(kit, tmp_path):
    netlist = ideal_dac(tmp_path / "dac.spice")
    lines = compare(netlist, weights_csv(tmp_path / "w.csv", netlist), VDD, kit_folder=kit)
    assert len(lines) == 16 and all(line.endswith("+0.0000%") or line.endswith("-0.0000%") for line in lines)


@pytest.mark.parametrize("scale", [(7, 2, 1), (7, 1, 0.5), (3, 1.02, 1), (0, 1, 0.98)],
                         ids=["twice", "half", "two percent high", "two percent low"])
def test_bench_weight_off_fails(kit, tmp_path, scale):
    netlist = ideal_dac(tmp_path / "dac.spice")
    with pytest.raises(NetlistError, match="differs from the hand sum"):
        compare(netlist, weights_csv(tmp_path / "w.csv", netlist, scale), VDD, kit_folder=kit)


def test_swapped_halves_fail(kit, tmp_path):
    # a bench that read bit 6's weight where bit 7's belongs, and the other way round
    netlist = ideal_dac(tmp_path / "dac.spice")
    path = weights_csv(tmp_path / "w.csv", netlist)
    rows = path.read_text().splitlines()
    rows[1], rows[2] = rows[2].replace("6,", "7,", 1), rows[1].replace("7,", "6,", 1)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(NetlistError, match="differs"):
        compare(netlist, path, VDD, kit_folder=kit)


def test_missing_and_garbled_weights_fail(kit, tmp_path):
    netlist = ideal_dac(tmp_path / "dac.spice")
    with pytest.raises(NetlistError, match="no such weights file"):
        compare(netlist, tmp_path / "absent.csv", VDD, kit_folder=kit)
    path = weights_csv(tmp_path / "w.csv", netlist)
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(NetlistError, match="no weight of bit 0"):
        compare(netlist, path, VDD, kit_folder=kit)
    path.write_text("bit,high_mv,low_mv\n7,abc,1\n")
    with pytest.raises(NetlistError, match="unreadable row"):
        compare(netlist, path, VDD, kit_folder=kit)
