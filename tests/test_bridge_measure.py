import pytest

from asaprim import analysis
from asaprim.measure import MeasureError
from tsense.bridge_measure import LEAK_TEMP, SPAN_TEMPS, bridge_figures

VDD = 1.8


def printed(span=(-100.0, 50.0), ron=(500.0, 400.0), drive=0.0, leak=(30.0, 40.0)):
    values = {}
    for temp in SPAN_TEMPS + (LEAK_TEMP,):
        tag = f"t{temp}".replace("-", "m")
        difference = span[0] if temp == -20 else span[1]
        values[f"d0_{tag}_mv"], values[f"d1_{tag}_mv"] = difference, -difference
        for direction in (0, 1):
            values[f"i{direction}_{tag}"] = 1e-5
            values[f"ra{direction}_{tag}"] = ron[0] * 1e-5
            values[f"rb{direction}_{tag}"] = ron[1] * 1e-5
        for sleeper, current in zip(("z0", "z1"), leak):
            for gate in ("pga", "pgb", "nga", "ngb"):
                values[f"{sleeper}_{gate}_{tag}"] = 0.0
            values[f"{sleeper}_leak_{tag}_pa"] = current
    if drive:
        values["z1_ngb_t120"] = drive
    return values


def test_figures_of_a_plain_run():
    figures = bridge_figures(printed(), VDD)
    assert figures["span_mv"] == pytest.approx(100.0)
    assert figures["span_fraction"] == pytest.approx(100.0 / 420.0)
    assert figures["ron_max_ohm"] == pytest.approx(500.0)
    assert figures["sleep_conducting"] == 0
    assert figures["sleep_leak_pa"] == pytest.approx(40.0)


def test_worst_values_in_both_orders():
    assert bridge_figures(printed(span=(50.0, -120.0)), VDD)["span_mv"] == pytest.approx(120.0)
    assert bridge_figures(printed(ron=(400.0, 900.0)), VDD)["ron_max_ohm"] == pytest.approx(900.0)
    assert bridge_figures(printed(ron=(900.0, 400.0)), VDD)["ron_max_ohm"] == pytest.approx(900.0)
    assert bridge_figures(printed(leak=(70.0, 20.0)), VDD)["sleep_leak_pa"] == pytest.approx(70.0)


def test_full_scale_follows_vdd_and_a_span_just_past_it():
    just_past = 1000 * analysis.lsb(1.62) * 256 * 1.001
    assert bridge_figures(printed(span=(just_past, 0.0)), 1.62)["span_fraction"] > 1
    assert bridge_figures(printed(span=(just_past, 0.0)), VDD)["span_fraction"] < 1


def test_a_gate_driven_just_past_the_limit_counts():
    assert bridge_figures(printed(drive=0.21), VDD)["sleep_conducting"] == 1
    assert bridge_figures(printed(drive=0.19), VDD)["sleep_conducting"] == 0


def test_missing_or_zero_values_fail():
    values = printed()
    del values["z0_leak_t27_pa"]
    with pytest.raises(MeasureError, match="printed no z0_leak_t27_pa"):
        bridge_figures(values, VDD)
    values = printed()
    values["i1_t50"] = 0.0
    with pytest.raises(MeasureError, match="no bridge current"):
        bridge_figures(values, VDD)
