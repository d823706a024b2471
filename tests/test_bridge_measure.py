import os
import subprocess
import sys
from pathlib import Path

import pytest

from asaprim import analysis
from asaprim.measure import MeasureError
from tsense.bridge_measure import LEAK_TEMP, SLEEPERS, SPAN_TEMPS, bridge_figures

VDD = 1.8
POST = Path(__file__).resolve().parent.parent / "benches" / "bridge_post.py"


def printed(span=(-100.0, 50.0), ron=(500.0, 400.0), drive=0.0, leak=None, d1=None):
    """Values as the bridge deck prints them; d1 is DIR = 1's differential where it is not d0's negative."""
    leak = leak or {sleeper: 30.0 for sleeper in SLEEPERS}
    values = {}
    for temp in SPAN_TEMPS + (LEAK_TEMP,):
        tag = f"t{temp}".replace("-", "m")
        difference = span[0] if temp == -20 else span[1]
        values[f"d0_{tag}_mv"] = difference
        values[f"d1_{tag}_mv"] = -difference if d1 is None else d1
        for direction in (0, 1):
            values[f"i{direction}_{tag}"] = 1e-5
            values[f"ra{direction}_{tag}"] = ron[0] * 1e-5
            values[f"rb{direction}_{tag}"] = ron[1] * 1e-5
        for sleeper in SLEEPERS:
            for gate in ("pga", "pgb", "nga", "ngb"):
                values[f"{sleeper}_{gate}_{tag}"] = 0.0
            values[f"{sleeper}_leak_{tag}_pa"] = leak.get(sleeper, 30.0)
    if drive:
        values["h1_ngb_t120"] = drive
    return values


def test_figures_of_a_plain_run():
    figures = bridge_figures(printed(), VDD)
    assert figures["span_mv"] == pytest.approx(100.0)
    assert figures["span_fraction"] == pytest.approx(100.0 / 420.0)
    assert figures["ron_max_ohm"] == pytest.approx(500.0)
    assert figures["sleep_conducting"] == 0
    assert figures["sleep_leak_pa"] == pytest.approx(30.0)


def test_worst_values_in_both_orders():
    assert bridge_figures(printed(span=(50.0, -120.0)), VDD)["span_mv"] == pytest.approx(120.0)
    assert bridge_figures(printed(ron=(400.0, 900.0)), VDD)["ron_max_ohm"] == pytest.approx(900.0)
    assert bridge_figures(printed(ron=(900.0, 400.0)), VDD)["ron_max_ohm"] == pytest.approx(900.0)


def test_unequal_directions_in_both_orders():
    assert bridge_figures(printed(span=(10.0, 10.0), d1=-150.0), VDD)["span_mv"] == pytest.approx(150.0)
    assert bridge_figures(printed(span=(150.0, 150.0), d1=-10.0), VDD)["span_mv"] == pytest.approx(150.0)


@pytest.mark.parametrize("high, low", [("z0", "z1"), ("z1", "z0"), ("h0", "z0"), ("z0", "h0"), ("l1", "h1"),
                                       ("h1", "l1")])
def test_the_leakiest_sleeper_sets_the_leakage(high, low):
    figures = bridge_figures(printed(leak={high: 70.0, low: 20.0}), VDD)
    assert figures["sleep_leak_pa"] == pytest.approx(70.0)


def test_every_load_is_judged():
    assert SLEEPERS == ("z0", "z1", "l0", "l1", "h0", "h1")
    for sleeper in SLEEPERS:
        assert bridge_figures(printed(leak={sleeper: 101.0}), VDD)["sleep_leak_pa"] == pytest.approx(101.0)


def test_full_scale_follows_vdd_and_a_span_just_past_it():
    just_past = 1000 * analysis.lsb(1.62) * 256 * 1.001
    assert bridge_figures(printed(span=(just_past, 0.0)), 1.62)["span_fraction"] > 1
    assert bridge_figures(printed(span=(just_past, 0.0)), VDD)["span_fraction"] < 1


def test_a_gate_driven_just_past_the_limit_counts():
    assert bridge_figures(printed(drive=0.21), VDD)["sleep_conducting"] == 1
    assert bridge_figures(printed(drive=0.19), VDD)["sleep_conducting"] == 0


def test_missing_or_zero_values_fail():
    values = printed()
    del values["h0_leak_t27_pa"]
    with pytest.raises(MeasureError, match="printed no h0_leak_t27_pa"):
        bridge_figures(values, VDD)
    values = printed()
    values["i1_t50"] = 0.0
    with pytest.raises(MeasureError, match="no bridge current"):
        bridge_figures(values, VDD)


# POST SCRIPT
def post(folder, log):
    if log is not None:
        (folder / "run.log").write_text(log)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(POST)], env=environment, capture_output=True, text=True)


def test_post_prints_the_figures(tmp_path):
    result = post(tmp_path, "".join(f"{name} = {value:.6e}\n" for name, value in printed().items()))
    assert result.returncode == 0, result.stderr
    assert "ron_max_ohm = 500" in result.stdout
    assert "sleep_leak_pa = 30" in result.stdout


def test_post_fails_on_a_garbled_or_missing_log(tmp_path):
    lines = [f"{name} = {value:.6e}" for name, value in printed().items()]
    garbled = "\n".join(line if not line.startswith("h1_leak_t27_pa") else "h1_leak_t27_pa = 3.0e+0l1"
                        for line in lines)
    result = post(tmp_path, garbled)
    assert result.returncode != 0 and "h1_leak_t27_pa" in result.stderr
    missing = tmp_path / "missing"
    missing.mkdir()
    result = post(missing, None)
    assert result.returncode != 0 and result.stderr.startswith("bridge:")
