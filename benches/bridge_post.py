import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from asaprim import ngspice
from asaprim.measure import MeasureError
from tsense.bridge_measure import bridge_figures

try:
    log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
    figures = bridge_figures(ngspice.values(log), float(os.environ["SIGNOFF_VDD"]))
except (MeasureError, KeyError, OSError, ValueError) as error:
    sys.exit(f"bridge: {error}")
for name, value in figures.items():
    print(f"{name} = {value:.6g}")
