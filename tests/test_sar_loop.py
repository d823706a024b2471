import pytest

from asaprim.measure import MeasureError
from tsense.sar_loop import BITS, COLUMNS, crossings, loop_figures, read_table

VDD = 1.8
STEP = 0.1e-9


def table(clocks=BITS, done_at=60e-9, vddg=None):
    """A bench table with CLK rising at 5 ns, a comparator clock every 5 ns from 6 ns, each answered 2 ns
    later, and DONE rising at done_at."""
    times = [index * STEP for index in range(800)]
    columns = {name: [] for name in COLUMNS}
    vddg = vddg or [VDD] * (clocks + 1)
    for time in times:
        columns["clk"].append(VDD if time >= 5e-9 else 0.0)
        columns["done"].append(VDD if done_at is not None and time >= done_at else 0.0)
        phase = [(time - 6e-9 - 5e-9 * index) for index in range(clocks)]
        columns["cmpclk"].append(VDD if any(0 <= p < 3e-9 for p in phase) else 0.0)
        columns["rdy"].append(VDD if any(2e-9 <= p < 3e-9 for p in phase) else 0.0)
        index = min(range(clocks + 1), key=lambda k: abs(time - (6e-9 + 5e-9 * k)))
        columns["vddg"].append(vddg[index])
        columns["outp"].append(0.0)
        for name in COLUMNS[6:-1]:
            columns[name].append(0.0)
        columns["supply"].append(-1e-3 if 10e-9 <= time < 20e-9 else 0.0)
    return {"time": times, **columns}


def test_crossings_interpolate_both_ways():
    found = crossings([0, 1, 2, 3], [0, 2, 2, 0], 1)
    assert found == [(0.5, True), (2.5, False)]


def test_energy_is_the_supply_charge_from_clk_to_done():
    assert loop_figures(table(), VDD)["energy_pj"] == pytest.approx(VDD * 1e-3 * 10e-9 * 1e12, rel=0.02)
    assert loop_figures(table(done_at=15e-9 + 48e-9), VDD)["energy_pj"] == pytest.approx(18, rel=0.02)


def test_loop_time_and_decision_time():
    figures = loop_figures(table(), VDD)
    assert figures["loop_ns"] == pytest.approx(55, abs=0.11)
    assert figures["decision_ns"] == pytest.approx((8e-9 + 5e-9 * 8 - 5e-9) * 1e9 / BITS, abs=0.05)


@pytest.mark.parametrize("low_first", [True, False])
def test_vddg_spread_takes_the_clocks_after_the_first_in_either_order(low_first):
    levels = [1.70] + ([1.795, 1.80] if low_first else [1.80, 1.795]) + [1.798] * (BITS - 2)
    figures = loop_figures(table(vddg=levels), VDD)
    assert figures["vddg_error_mv"] == pytest.approx(5.0, abs=0.01)


def test_a_missing_done_fails():
    with pytest.raises(MeasureError, match="DONE never rises"):
        loop_figures(table(done_at=None), VDD)


def test_eight_decisions_fail():
    with pytest.raises(MeasureError, match="8 comparator clocks"):
        loop_figures(table(clocks=8, done_at=55e-9), VDD)


def test_a_short_or_missing_column_fails():
    short = table()
    short["rdy"] = short["rdy"][:10]
    with pytest.raises(MeasureError, match="rdy"):
        loop_figures(short, VDD)
    missing = table()
    del missing["vddg"]
    with pytest.raises(MeasureError, match="vddg"):
        loop_figures(missing, VDD)


def test_a_garbled_or_empty_table_fails(tmp_path):
    good = " ".join(["1e-9 0.5"] * len(COLUMNS))
    path = tmp_path / "sar_loop.txt"
    path.write_text(good + "\n" + good.replace("0.5", "nan?", 1) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_table(path)
    path.write_text(good + "\n" + " ".join(["1e-9 0.5"] * (len(COLUMNS) - 1)) + "\n")
    with pytest.raises(MeasureError, match="columns, expected"):
        read_table(path)
    path.write_text("")
    with pytest.raises(MeasureError):
        read_table(path)
    later = " ".join(["2e-9 0.7"] * len(COLUMNS))
    path.write_text(good + "\n" + later + "\n")
    assert read_table(path)["outp"] == [0.5, 0.7]
