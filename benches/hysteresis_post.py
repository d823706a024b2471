import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from asaprim import analysis
from asaprim.measure import MeasureError, decisions, history_flips, read_search, read_wrdata

try:
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    threshold = read_search(folder / "hysteresis_search.txt")
    time, (clock, differential, positive) = read_wrdata(folder / "hysteresis.txt", 3)
    # the first decision is taken while the SR latch leaves the metastable point of the DC solution
    rising, falling = history_flips(decisions(time, clock, positive, vdd, differential)[1:])
except (MeasureError, KeyError, ValueError) as error:
    sys.exit(f"hysteresis: {error}")
print(f"search threshold {threshold:.4f} LSB")
print(f"rising_mv = {rising * 1e3:.3f}")
print(f"falling_mv = {falling * 1e3:.3f}")
print(f"hysteresis_lsb = {abs(rising - falling) / analysis.lsb(vdd):.3f}")
