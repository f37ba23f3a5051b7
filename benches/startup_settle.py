"""Bias start-up time from the supply ramp record of benches/startup.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_columns, settle_time


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "startup.dat"
    try:
        time, ramp, _, current = read_columns(path, count=100)
    except (MeasureError, ValueError) as error:
        print(f"startup_settle: {error}", file=sys.stderr)
        return 1

    # start where the ramp passes 1.08 V, or its own end on a 1.08 V corner
    threshold = min(1.08, ramp[-1]) - 1e-3
    passed = ramp >= threshold
    if not passed.any():
        print("startup_settle: the supply never reaches 1.08 V", file=sys.stderr)
        return 1
    start = time[passed.argmax()]

    try:
        settle = settle_time(time, current, start, 0.05)
    except MeasureError as error:
        print(f"startup_settle: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settle * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
