import argparse
import csv
import sys
from pathlib import Path

try:
    import matplotlib
except ImportError:
    sys.exit("dnl_plot: matplotlib is missing, install the plot extra with pip install -e '.[plot]'")

matplotlib.use("Agg")
import matplotlib.pyplot as plt

LIMIT = 0.5                       # LSB, the dnl_max and dnl_min rows


def read_codes(argument):
    """(label, codes, DNL, INL) from LABEL=PATH or PATH, a run folder or its dnl_codes.csv."""
    label, _, name = argument.rpartition("=")
    path = Path(name)
    if path.is_dir():
        path = path / "dnl_codes.csv"
    if not path.is_file():
        sys.exit(f"dnl_plot: {path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"dnl_plot: {path} has no rows")
    try:
        columns = [[kind(row[key]) for row in rows] for key, kind in (("code", int), ("dnl_lsb", float),
                                                                      ("inl_lsb", float))]
    except (KeyError, ValueError) as error:
        sys.exit(f"dnl_plot: {path}: no readable {error}")
    return (label or path.parent.name, *columns)


def main():
    parser = argparse.ArgumentParser(description="DNL and INL against code of one or more DNL bench runs")
    parser.add_argument("runs", nargs="+", help="LABEL=PATH or PATH, each a run folder or a dnl_codes.csv")
    parser.add_argument("--out", default="dnl.png")
    args = parser.parse_args()

    figure, (dnl_axis, inl_axis) = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    for label, codes, dnl, inl in map(read_codes, args.runs):
        dnl_axis.step(codes, dnl, where="mid", linewidth=0.8, label=label)
        inl_axis.plot(codes, inl, linewidth=0.8, label=label)
    for bound in (LIMIT, -LIMIT):
        dnl_axis.axhline(bound, color="black", linestyle="--", linewidth=1)
    dnl_axis.set_ylabel("DNL (LSB)")
    inl_axis.set_ylabel("INL at the code's lower edge (LSB)")
    inl_axis.set_xlabel("code")
    dnl_axis.set_title("Behavioural SAR loop on the DAC's bit weights, end-point LSB")
    dnl_axis.legend(fontsize=8)
    for axis in (dnl_axis, inl_axis):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=120)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
