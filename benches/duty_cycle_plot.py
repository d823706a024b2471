import argparse
import csv
import subprocess
import sys
from pathlib import Path

try:
    import matplotlib
except ImportError:
    sys.exit("duty_cycle_plot: matplotlib is missing, install the plot extra with pip install -e '.[plot]'")

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
MEMORY_LSB = 0.125


def commit():
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          check=True).stdout.strip()
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain"],
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def read_rows(path):
    if not path.is_file():
        sys.exit(f"duty_cycle_plot: {path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"duty_cycle_plot: {path} has no rows")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Energy and reset residue against duty cycle, per corner")
    parser.add_argument("runs", help="folder holding one study folder per corner, as tt/, ss/, ff/")
    parser.add_argument("--out", default=str(ROOT / "doc" / "figures" / "duty_cycle.png"))
    args = parser.parse_args()
    runs = Path(args.runs)

    figure, (energy_axis, residue_axis) = plt.subplots(2, 1, figsize=(7, 7), sharex=True)
    for corner in CORNERS:
        rows = read_rows(runs / corner / f"duty_cycle_{corner}.csv")
        (limits,) = read_rows(runs / corner / f"duty_cycle_{corner}_timing.csv")
        duty = [100 * float(row["duty"]) for row in rows]
        energy = [float(row["energy_fj"]) for row in rows]
        residue = [float(row["residue_lsb"]) for row in rows]
        valid = [row["valid"] == "True" for row in rows]
        colour = COLOURS[corner]

        # sweep, with the valid points filled
        label = f"{corner}, {limits['vdd']} V, {limits['temp']} C, threshold {float(limits['threshold_mv']):.2f} mV"
        energy_axis.plot(duty, energy, "-", color=colour, label=label)
        energy_axis.plot([d for d, good in zip(duty, valid) if good], [e for e, good in zip(energy, valid) if good],
                         "o", color=colour, markersize=4)
        residue_axis.semilogy(duty, residue, "-", color=colour, label=corner)
        residue_axis.semilogy([d for d, good in zip(duty, valid) if good],
                              [r for r, good in zip(residue, valid) if good], "o", color=colour, markersize=4)

        # window from the latch's own decision and reset times
        shortest = max(float(limits["predicted_shortest"]), float(limits["predicted_shortest_output"]))
        for bound in (shortest, float(limits["predicted_longest"])):
            for axis in (energy_axis, residue_axis):
                axis.axvline(100 * bound, color=colour, linestyle=":", linewidth=1)

    residue_axis.axhline(MEMORY_LSB, color="black", linestyle="--", linewidth=1, label="residue limit")
    energy_axis.set_ylabel("energy from VDD per decision (fJ)")
    residue_axis.set_ylabel("reset residue, input-referred (LSB)")
    residue_axis.set_xlabel("duty cycle, CLK high (%), period 4 ns")
    energy_axis.set_title("Comparator duty cycle, extracted layout, input at threshold +-0.5 LSB")
    energy_axis.legend(fontsize=8)
    residue_axis.legend(fontsize=8)
    for axis in (energy_axis, residue_axis):
        axis.grid(True, which="both", alpha=0.3)
    figure.text(0.01, 0.005, f"python -m tsense.duty_cycle per corner, asaprim {commit()}\n"
                "Filled points pass. Dotted lines bound the window from the later of RDY and OUTP and the reset time.",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.035, 1, 1))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=120)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
