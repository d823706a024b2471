import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from asaprim.measure import MeasureError, crossings, read_search, read_wrdata, regeneration_tau

try:
    folder = Path(os.environ["SIGNOFF_DIR"])
    read_search(folder / "regen_search.txt")
    time, (clock, first, second) = read_wrdata(folder / "regen.txt", 3)
    vdd = float(os.environ["SIGNOFF_VDD"])
    rises = crossings(time, clock, vdd / 2)
    if len(rises) != 2:
        raise MeasureError(f"the clock rises {len(rises)} times, not twice")
    # the second evaluation, after one with the same input
    start = rises[-1]
    # Below 100 mV the extracted latch is still handing over from the input pair, so the local tau there
    # is up to 1.6 times the flat value that 100 mV to 400 mV gives at every corner.
    tau = regeneration_tau(time, first, second, start, low=0.1, high=0.4)
except (MeasureError, KeyError) as error:
    sys.exit(f"regen: {error}")
print(f"tau_ps = {tau * 1e12:.2f}")
