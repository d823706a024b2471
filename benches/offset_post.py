import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from asaprim import analysis
from asaprim.measure import MeasureError, decisions, flip_point, read_search, read_wrdata

try:
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    threshold = read_search(folder / "offset_search.txt")
    time, (clock, differential, positive, negative) = read_wrdata(folder / "offset.txt", 4)
    # the first decision is taken while the SR latch leaves the metastable point of the DC solution
    offset = flip_point(decisions(time, clock, positive, vdd, differential)[1:])
except (MeasureError, KeyError, ValueError) as error:
    sys.exit(f"offset: {error}")
print(f"search threshold {threshold:.4f} LSB, ramp flip {offset / analysis.lsb(vdd):.4f} LSB")
print(f"offset_mv = {offset * 1e3:.3f}")
