import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_columns, worst

CASES = 8

try:
    folder = Path(os.environ["SIGNOFF_DIR"])
    delays = read_columns(folder / "quantizer_delay.txt", count=CASES)[-1]
    margins = read_columns(folder / "quantizer_margin.txt", count=CASES)[-1]
    print(f"delay_ns = {worst(delays):.4f}")
    print(f"retime_margin_ns = {worst(margins, largest=False):.4f}")
except (KeyError, MeasureError) as error:
    sys.exit(f"quantizer_worst: {error}")
