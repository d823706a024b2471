import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from asaprim import analysis
from asaprim.dnl import BITS, bit_weights, figures, linearity, read_steps
from asaprim.measure import MeasureError
from tsense.dnl_bench import DNL_STEPS


def write_codes(path, result):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "width_lsb", "dnl_lsb", "inl_lsb"])
        for code, width in result["width"].items():
            writer.writerow([code, f"{width:.6f}", f"{result['dnl'][code]:.6f}", f"{result['inl'][code]:.6f}"])


def write_weights(path, weights):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bit", "high_mv", "low_mv"])
        for bit in BITS:
            high, low = weights[bit]
            writer.writerow([bit, f"{high * 1e3:.6f}", f"{low * 1e3:.6f}"])


try:
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    weights = bit_weights(read_steps(folder / "dnl.txt", DNL_STEPS))
    result = linearity(weights)
    found = figures(weights)
    write_codes(folder / "dnl_codes.csv", result)
    write_weights(folder / "dnl_weights.csv", weights)
except (MeasureError, KeyError, ValueError, OSError) as error:
    sys.exit(f"dnl: {error}")
print(f"end-point LSB {result['lsb'] * 1e3:.4f} mV, nominal {analysis.lsb(vdd) * 1e3:.4f} mV")
for name, value in found.items():
    print(f"{name} = {value:.4f}")
