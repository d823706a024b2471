import tomllib
from pathlib import Path

import pytest

from asaprim import ngspice
from tsense.benches import DECKS
from tsense.render import render

ROOT = Path(__file__).resolve().parent.parent

# a sampler of plain resistors and capacitors, each path on whatever its gates
STAND_IN = """.param vdd=1.62
.subckt sampler SP SN TP TN SAMPLE SAMPLEB SHORT SHORTB VDD VSS
RP SP TP {p}
RN SN TN {n}
{short}
CP TP VSS {load}f
CN TN VSS {load}f
CM TP TN {coupling}f
.ends sampler
"""


def limit(row):
    rows = tomllib.loads((ROOT / "signoff" / "tsense.toml").read_text())["spec"]
    return next(spec for spec in rows if spec["name"] == row)["max"]


def run(folder, p=2000.0, n=2000.0, short="RS TP TN 800", load=100.0, coupling=10.0):
    template, values = DECKS["sampler.sp"]
    title, body = render(template, **values).split("\n", 1)
    stand_in = STAND_IN.format(p=p, n=n, short=short, load=load, coupling=coupling)
    return ngspice.values(ngspice.run(f"{title}\n{stand_in}{body}", folder))


def test_each_path_read_back(tmp_path):
    figures = run(tmp_path, p=2000.0, n=2500.0)
    expected = dict(ron_p_ohm=2000, ron_n_ohm=2500, ron_max_ohm=2500, ron_short_ohm=800, ron_span_max_ohm=2500,
                    load_p_ff=120, load_n_ff=120)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-4), name


@pytest.mark.parametrize("p, n", [(3100.0, 2900.0), (2900.0, 3100.0)])
def test_worst_sampling_gate_either_side(tmp_path, p, n):
    figures = run(tmp_path, p=p, n=n)
    assert figures["ron_max_ohm"] == pytest.approx(3100.0, rel=1e-4)
    assert figures["ron_span_max_ohm"] == pytest.approx(3100.0, rel=1e-4)


def test_just_past_the_limits(tmp_path):
    sampling, short = limit("sampler_ron"), limit("sampler_short_ron")
    figures = run(tmp_path / "past", p=sampling + 1, short=f"RS TP TN {short + 1}")
    assert figures["ron_max_ohm"] > sampling and figures["ron_short_ohm"] > short
    figures = run(tmp_path / "inside", p=sampling - 1, short=f"RS TP TN {short - 1}")
    assert figures["ron_max_ohm"] < sampling and figures["ron_short_ohm"] < short


def test_open_short_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="divide|evaluate"):
        run(tmp_path, short="")


def test_missing_cell_fails(tmp_path):
    template, values = DECKS["sampler.sp"]
    title, body = render(template, **values).split("\n", 1)
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(f"{title}\n.param vdd=1.62\n{body}", tmp_path)


def test_cell_of_another_port_count_fails(tmp_path):
    template, values = DECKS["sampler.sp"]
    title, body = render(template, **values).split("\n", 1)
    stand_in = ".param vdd=1.62\n.subckt sampler SP SN TP TN SAMPLE SHORT VDD VSS\nRP SP TP 1k\n.ends sampler\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(f"{title}\n{stand_in}{body}", tmp_path)
