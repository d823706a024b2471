import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from asaprim.measure import MeasureError, decision_delays, read_wrdata

try:
    time, (clock, ready, positive, negative) = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "delay.txt", 4)
    delays = decision_delays(time, clock, ready, positive, negative, float(os.environ["SIGNOFF_VDD"]))
except (MeasureError, KeyError, ValueError) as error:
    sys.exit(f"delay: {error}")
print(f"ready_ps = {max(ready for ready, _ in delays) * 1e12:.1f}")
print(f"output_ps = {max(output for _, output in delays) * 1e12:.1f}")
print(f"output_after_ready_ps = {max(output - ready for ready, output in delays) * 1e12:.1f}")
