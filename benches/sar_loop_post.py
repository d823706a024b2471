import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from asaprim.measure import MeasureError
from tsense.sar_loop import loop_figures, read_table


try:
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = loop_figures(read_table(folder / "sar_loop.txt"), float(os.environ["SIGNOFF_VDD"]))
except (MeasureError, KeyError, ValueError, OSError) as error:
    sys.exit(f"sar_loop: {error}")
for name, value in found.items():
    print(f"{name} = {value:.4f}")
