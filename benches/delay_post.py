import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from asaprim.analysis import lsb
from asaprim.measure import (MeasureError, decision_delays, metastability_fit, metastable_input, read_search,
                             read_wrdata)
from tsense.benches import DELAY_INPUTS

PRIORS = (2, -2)                  # LSB, the decision before each trial
BIT_TIME = 5e-9                   # per-bit share of the SAR's 45 ns for nine decisions at SS
FIT_BELOW = 0.1                   # LSB, trials in the metastable range


def trial_delays(folder, vdd):
    """(prior, input in LSB from the threshold, CLK to RDY, CLK to the later output) of every trial."""
    found = []
    for prior in PRIORS:
        read_search(folder / f"delay_search_{prior}.txt")
        for delta in DELAY_INPUTS:
            path = folder / f"delay_{prior}_{delta:g}.txt"
            time, (clock, ready, positive, negative) = read_wrdata(path, 4)
            delays = decision_delays(time, clock, ready, positive, negative, vdd, [prior > 0, prior < 0])
            if len(delays) != 1:
                raise MeasureError(f"{path.name}: {len(delays)} reversed decisions, one expected")
            found.append((prior, delta, *delays[0]))
    return found


def summary(trials, vdd):
    step = lsb(vdd)
    figures = {"ready_after_output_ps": min(ready - output for _, _, ready, output in trials) * 1e12,
               "output_ps": max(max(ready, output) for _, delta, ready, output in trials if delta == 2) * 1e12}
    taus, slow = [], []
    for prior in PRIORS:
        points = [(delta * step, ready) for sign, delta, ready, _ in trials if sign == prior and delta <= FIT_BELOW]
        t0, tau = metastability_fit([value for value, _ in points], [delay for _, delay in points])
        taus.append(tau)
        slow.append(metastable_input(t0, tau, BIT_TIME) / step)
    figures["metastable_tau_ps"] = max(taus) * 1e12
    figures["slow_input_lsb"] = max(slow)
    return figures


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    trials = trial_delays(Path(os.environ["SIGNOFF_DIR"]), vdd)
    for prior, delta, ready, output in trials:
        print(f"trial after {prior:+d} LSB at {delta:g} LSB: RDY {ready * 1e12:.1f} ps, outputs {output * 1e12:.1f} ps")
    for name, value in summary(trials, vdd).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError, OSError) as error:
        sys.exit(f"delay: {error}")
