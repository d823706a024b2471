"""Offset, hysteresis and noise benches on a behavioural comparator with a set offset: the threshold search
over the full scale, the ramps about it, and the post scripts."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from asaprim import ngspice
from asaprim.analysis import lsb
from asaprim.measure import FULL_SCALE, MeasureError, read_search
from tsense.render import render
from tsense.benches import DECKS

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "comparator_stand_in.spice"
sys.path.insert(0, str(ROOT / "benches"))
import noise_bench  # noqa: E402

VDD = 1.8
LSB = lsb(VDD)
TOLERANCE = 0.05 * LSB
EDGE = FULL_SCALE * LSB                 # 420 mV at 1.8 V


def run_deck(bench, offset, folder):
    """The bench's deck on the stand-in, with the supply and offset put ahead of it as signoff puts its own."""
    template, values = DECKS[f"{bench}.sp"]
    title, body = render(template, **values).split("\n", 1)
    deck = f'{title}\n.param vdd={VDD} comparator_offset={offset!r}\n.include "{STAND_IN}"\n{body}'
    ngspice.run(deck, folder, name="run")
    return folder


def post(bench, folder):
    """Exit code, figures and output of the bench's post script on the data in folder."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}_post.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    return result.returncode, ngspice.values(result.stdout), output


def noise_threshold(offset, folder):
    header = folder / "header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    header.write_text(f".param vdd={VDD} comparator_offset={offset!r}\n")
    threshold, time, clock, voltage = noise_bench.bias_and_threshold(folder, str(header), str(STAND_IN), VDD, [])
    return threshold, time, clock


# OFFSET BENCH
@pytest.mark.parametrize("offset", [-9e-3, 9e-3, -11e-3, 11e-3, 1e-3 - EDGE, EDGE - 1e-3])
def test_offset_bench_finds_the_set_offset(offset, tmp_path):
    status, figures, output = post("offset", run_deck("offset", offset, tmp_path))
    assert status == 0, output
    assert figures["offset_mv"] * 1e-3 == pytest.approx(offset, abs=TOLERANCE)


@pytest.mark.parametrize("offset", [-0.5, 0.5, -EDGE - 1e-3, EDGE + 1e-3])
def test_offset_bench_fails_on_an_input_that_never_flips(offset, tmp_path):
    status, figures, output = post("offset", run_deck("offset", offset, tmp_path))
    assert status != 0
    assert "offset_mv" not in figures
    assert "the decision never flips" in output


@pytest.fixture(scope="module")
def offset_run(tmp_path_factory):
    return run_deck("offset", -11e-3, tmp_path_factory.mktemp("offset"))


def copy_of(folder, destination):
    for name in ("offset.txt", "offset_search.txt"):
        (destination / name).write_text((folder / name).read_text())
    return destination


def test_offset_post_fails_on_a_ramp_without_a_flip(offset_run, tmp_path):
    folder = copy_of(offset_run, tmp_path)
    lines = []
    for line in (folder / "offset.txt").read_text().splitlines():
        words = line.split()
        words[5] = "0"                  # OUTP held low
        lines.append(" ".join(words))
    (folder / "offset.txt").write_text("\n".join(lines) + "\n")
    status, figures, output = post("offset", folder)
    assert status != 0
    assert "every decision is low" in output


@pytest.mark.parametrize("name", ["offset.txt", "offset_search.txt"])
def test_offset_post_fails_on_a_missing_file(offset_run, tmp_path, name):
    folder = copy_of(offset_run, tmp_path)
    (folder / name).unlink()
    status, figures, output = post("offset", folder)
    assert status != 0
    assert f"{name}: no such" in output


@pytest.mark.parametrize("name, text, message", [
    ("offset.txt", "0 0 0 1.8 0\n", "5 columns, expected 8"),
    ("offset.txt", "0 0 0 nan 0 0 0 0\n", "a value is not finite"),
    ("offset_search.txt", "-6.7\n", "1 words, expected the bracket"),
    ("offset_search.txt", "low high\n", "not a number")], ids=["short_line", "not_finite", "one_bound", "words"])
def test_offset_post_fails_on_a_garbled_file(offset_run, tmp_path, name, text, message):
    folder = copy_of(offset_run, tmp_path)
    path = folder / name
    path.write_text(text + path.read_text() if name == "offset.txt" else text)
    status, figures, output = post("offset", folder)
    assert status != 0
    assert message in output
    assert "offset_mv" not in figures


# HYSTERESIS BENCH
def test_hysteresis_bench_ramps_about_the_set_offset(tmp_path):
    status, figures, output = post("hysteresis", run_deck("hysteresis", -11e-3, tmp_path))
    assert status == 0, output
    assert figures["rising_mv"] * 1e-3 == pytest.approx(-11e-3, abs=TOLERANCE)
    assert figures["falling_mv"] * 1e-3 == pytest.approx(-11e-3, abs=TOLERANCE)
    assert figures["hysteresis_lsb"] < 0.1


def test_hysteresis_post_fails_without_its_search(tmp_path):
    status, figures, output = post("hysteresis", tmp_path)
    assert status != 0
    assert "hysteresis_search.txt: no such search file" in output


# NOISE BENCH SEARCH
@pytest.mark.parametrize("offset", [-4e-3, 4e-3, -6e-3, 6e-3])
def test_noise_search_finds_the_set_offset(offset, tmp_path):
    threshold, time, clock = noise_threshold(offset, tmp_path)
    assert threshold == pytest.approx(offset, abs=TOLERANCE)
    assert time[-1] == pytest.approx(noise_bench.FIRST + noise_bench.PERIOD)
    assert max(clock) == pytest.approx(VDD)


@pytest.mark.parametrize("offset", [-0.5, 0.5])
def test_noise_search_fails_on_an_input_that_never_flips(offset, tmp_path):
    with pytest.raises(MeasureError, match="the decision never flips"):
        noise_threshold(offset, tmp_path)


@pytest.mark.parametrize("piece, net", [("dp", "dp"), ("dp__a_n1496_1944t2", "dp"), ("INP__label0xt2", "INP")])
def test_noise_bench_net_of_an_extracted_piece(piece, net):
    assert noise_bench.net_of(piece) == net


# SEARCH FILE
@pytest.mark.parametrize("text, threshold", [("-7.49219 -7.48438", -7.488285), ("-255.7 -255.6", -255.65),
                                             ("255.6 255.7", 255.65)])
def test_search_bracket_inside_the_full_scale(tmp_path, text, threshold):
    (tmp_path / "search.txt").write_text(text + "\n")
    assert read_search(tmp_path / "search.txt") == pytest.approx(threshold)


@pytest.mark.parametrize("text", ["-256 -255.992", "255.992 256", "-255.98 -255.99", "3 3", "-300 -299.99",
                                  "1 2 3", "", "inf 1", "0x 1"])
def test_search_bracket_at_an_end_or_garbled_fails(tmp_path, text):
    (tmp_path / "search.txt").write_text(text + "\n")
    with pytest.raises(MeasureError):
        read_search(tmp_path / "search.txt")


# brackets of the 16-step search, 1/128 LSB wide, two and one widths from each end
@pytest.mark.parametrize("inside, outside", [("-255.984375 -255.9765625", "-255.9921875 -255.984375"),
                                             ("255.9765625 255.984375", "255.984375 255.9921875")],
                         ids=["low_end", "high_end"])
def test_search_bracket_one_width_from_an_end(tmp_path, inside, outside):
    (tmp_path / "inside.txt").write_text(inside + "\n")
    (tmp_path / "outside.txt").write_text(outside + "\n")
    assert abs(read_search(tmp_path / "inside.txt")) == pytest.approx(255.98046875)
    with pytest.raises(MeasureError, match="never flips"):
        read_search(tmp_path / "outside.txt")


def test_missing_search_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such search file"):
        read_search(tmp_path / "search.txt")
