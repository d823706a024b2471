import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from asaprim.measure import MeasureError, read_wrdata, regeneration_tau

try:
    time, (clock, first, second) = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "regen.txt", 3)
    vdd = float(os.environ["SIGNOFF_VDD"])
    start = next(t for t, v in zip(time, clock) if v > vdd / 2)
    # Below 100 mV the extracted latch is still handing over from the input pair, so the local tau there
    # is up to 1.6 times the flat value that 100 mV to 400 mV gives at every corner.
    tau = regeneration_tau(time, first, second, start, low=0.1, high=0.4)
except (MeasureError, StopIteration, KeyError) as error:
    sys.exit(f"regen: {error or 'the clock never rises'}")
print(f"tau_ps = {tau * 1e12:.2f}")
