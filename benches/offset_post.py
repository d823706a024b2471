import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from asaprim.measure import MeasureError, decisions, flip_point, read_wrdata

try:
    time, (clock, differential, positive, negative) = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "offset.txt", 4)
    vdd = float(os.environ["SIGNOFF_VDD"])
    # the first decision is taken while the SR latch leaves the metastable point of the DC solution
    offset = flip_point(decisions(time, clock, positive, vdd, differential)[1:])
except (MeasureError, KeyError) as error:
    sys.exit(f"offset: {error}")
print(f"offset_mv = {offset * 1e3:.3f}")
