"""The delay bench's post script: trial files, the RDY-after-outputs row and the metastability fit."""

import importlib.util
import math
from pathlib import Path

import pytest

from asaprim.analysis import lsb
from asaprim.measure import MeasureError
from tsense.benches import DELAY_INPUTS

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("delay_post", ROOT / "benches" / "delay_post.py")
delay_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(delay_post)

VDD = 1.8
T0, TAU = 300e-12, 40e-12


def trials(ready_after=200e-12):
    """Trials whose CLK-to-RDY follows T0 + TAU ln(1 V / input) and whose outputs lead RDY by ready_after."""
    found = []
    for prior in delay_post.PRIORS:
        for delta in DELAY_INPUTS:
            ready = T0 + TAU * math.log(1 / (delta * lsb(VDD)))
            found.append((prior, delta, ready, ready - ready_after))
    return found


def write_trial(folder, prior, delta, ready, output, step=10e-12, high=2e-9, period=4e-9):
    """A wrdata file of the prior decision and then the trial, CLK rising at 0 and at period."""
    rows = []
    for index in range(round(2 * period / step)):
        moment = index * step
        cycle, phase = divmod(moment, period)
        evaluating = 0 < phase < high
        rdy = VDD if evaluating and phase >= (100e-12 if cycle == 0 else ready) else 0.0
        high_p = prior > 0 if cycle == 0 or phase < output else prior < 0
        positive, negative = (VDD, 0.0) if high_p else (0.0, VDD)
        values = (VDD if evaluating else 0.0, rdy, positive, negative)
        rows.append(" ".join(f"{moment:.6e} {value:.6e}" for value in values))
    (folder / f"delay_{prior}_{delta:g}.txt").write_text("\n".join(rows) + "\n")


# SUMMARY
def test_the_fit_gives_back_tau_and_the_slow_input():
    figures = delay_post.summary(trials(), VDD)
    assert figures["metastable_tau_ps"] == pytest.approx(TAU * 1e12, rel=1e-9)
    slow = math.exp(-(delay_post.BIT_TIME - T0) / TAU) / lsb(VDD)
    assert figures["slow_input_lsb"] == pytest.approx(slow, rel=1e-6)


@pytest.mark.parametrize("ready_after, fails", [(-1e-12, True), (1e-12, False)])
def test_ready_after_output_is_the_least_over_trials(ready_after, fails):
    found = trials()
    found[7] = found[7][:3] + (found[7][2] - ready_after,)
    assert (delay_post.summary(found, VDD)["ready_after_output_ps"] < 0) == fails


@pytest.mark.parametrize("late", [0, 11], ids=["first_trial", "last_trial"])
def test_the_least_margin_and_the_slowest_two_lsb_trial_are_found_in_either_place(late):
    found = trials()
    prior, delta, ready, output = found[late]
    found[late] = (prior, delta, ready + 50e-12, output + 120e-12)
    figures = delay_post.summary(found, VDD)
    assert figures["ready_after_output_ps"] == pytest.approx(130.0)
    if delta == 2:
        assert figures["output_ps"] == pytest.approx((ready + 50e-12) * 1e12)


@pytest.mark.parametrize("slower", delay_post.PRIORS)
def test_the_worse_sign_sets_tau(slower):
    found = [(prior, delta, ready * (1.5 if prior == slower else 1.0), output)
             for prior, delta, ready, output in trials()]
    assert delay_post.summary(found, VDD)["metastable_tau_ps"] == pytest.approx(1.5 * TAU * 1e12, rel=1e-9)


def test_a_delay_that_does_not_grow_as_the_input_falls_fails():
    found = [(prior, delta, 500e-12, 300e-12) for prior, delta, _, _ in trials()]
    with pytest.raises(MeasureError, match="does not grow"):
        delay_post.summary(found, VDD)


def write_bench(folder, searches=((-7.5, -7.49), (-7.5, -7.49))):
    """Every trial file with RDY at 900 ps and the outputs at 600 ps, and each prior's search bracket."""
    for prior, (low, high) in zip(delay_post.PRIORS, searches):
        (folder / f"delay_search_{prior}.txt").write_text(f"{low} {high}\n")
        for delta in DELAY_INPUTS:
            write_trial(folder, prior, delta, ready=900e-12, output=600e-12)


# TRIAL FILES
def test_trial_files_give_their_delays(tmp_path):
    write_bench(tmp_path)
    found = delay_post.trial_delays(tmp_path, VDD)
    assert len(found) == 2 * len(DELAY_INPUTS)
    for _, _, ready, output in found:
        assert ready == pytest.approx(900e-12, abs=11e-12)
        assert output == pytest.approx(600e-12, abs=11e-12)


def test_a_missing_trial_file_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "delay_-2_1.txt").unlink()
    with pytest.raises(MeasureError, match="no such waveform file"):
        delay_post.trial_delays(tmp_path, VDD)


def test_a_garbled_trial_file_fails(tmp_path):
    write_bench(tmp_path)
    path = tmp_path / "delay_-2_0.01.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="not a number"):
        delay_post.trial_delays(tmp_path, VDD)


def test_a_trial_whose_outputs_hold_fails(tmp_path):
    write_bench(tmp_path)
    write_trial(tmp_path, 2, 0.001, ready=900e-12, output=5e-9)
    with pytest.raises(MeasureError, match="holds through the reversed decision"):
        delay_post.trial_delays(tmp_path, VDD)


@pytest.mark.parametrize("searches", [((255.99, 256.0), (-7.5, -7.49)), ((-7.5, -7.49), (-256.0, -255.99))],
                         ids=["first_prior", "second_prior"])
def test_a_search_that_never_flips_fails(tmp_path, searches):
    write_bench(tmp_path, searches)
    with pytest.raises(MeasureError, match="never flips"):
        delay_post.trial_delays(tmp_path, VDD)


def test_a_missing_search_file_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "delay_search_2.txt").unlink()
    with pytest.raises(MeasureError, match="no such search file"):
        delay_post.trial_delays(tmp_path, VDD)
