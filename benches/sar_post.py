import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from asaprim.measure import MeasureError
from tsense.benches import SAR_CODES, SAR_VECTORS, sar_input
from tsense.sar_measure import read_table, sar_errors

try:
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(Path(os.environ["SIGNOFF_DIR"]) / "sar.txt", SAR_VECTORS)
    errors, pulses = sar_errors(table, [sar_input(code) for code in SAR_CODES], vdd)
except (MeasureError, KeyError, ValueError, OSError) as error:
    sys.exit(f"sar: {error}")
for message in errors:
    print(message)
print(f"code_errors = {len(errors)}")
for width in pulses:
    print(f"reset_pulse_ns = {width * 1e9:.3f}")
