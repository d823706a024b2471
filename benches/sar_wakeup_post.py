import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from asaprim.measure import MeasureError
from tsense.benches import WAKE_CASES, WAKE_VECTORS
from tsense.sar_measure import read_table, wake_failures

try:
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    failures = {case["name"]: wake_failures(read_table(folder / f"wake_{case['name']}.txt", WAKE_VECTORS), vdd)
                for case in WAKE_CASES}
except (MeasureError, KeyError, ValueError, OSError) as error:
    sys.exit(f"sar_wakeup: {error}")
for name, (glitch, missed) in failures.items():
    print(f"case {name}: {'DONE before the ninth decision' if glitch else 'no early DONE'}, "
          f"{'no DONE after it' if missed else 'DONE after it'}")
print(f"done_glitches = {sum(glitch + missed for glitch, missed in failures.values())}")
