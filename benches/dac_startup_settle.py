"""Dac reference start-up time from the supply ramp record of benches/dac_startup.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, average, read_columns, settle_time


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "dac_startup.dat"
    try:
        time, ramp, _, vref, _, rref = read_columns(path, count=100)
    except (MeasureError, ValueError) as error:
        print(f"dac_startup_settle: {error}", file=sys.stderr)
        return 1

    start = time[(ramp >= ramp[-1] - 1e-4).argmax()]

    # settled levels over the last microsecond, 40 ripple periods
    try:
        rref_end = average(time, rref, time[-1] - 1e-6, time[-1])
        vref_end = average(time, vref, time[-1] - 1e-6, time[-1])
    except MeasureError as error:
        print(f"dac_startup_settle: {error}", file=sys.stderr)
        return 1

    # The dead state also ends flat, so it must be rejected before the settling is read.
    if abs(rref_end - vref_end) > 0.1 * vref_end:
        print(f"dac_startup_settle: the reference did not start, rref {rref_end:.4f} V "
              f"against vref {vref_end:.4f} V", file=sys.stderr)
        return 1

    try:
        settle = settle_time(time, rref, start, 0.01)
    except MeasureError as error:
        print(f"dac_startup_settle: {error}", file=sys.stderr)
        return 1
    print(f"dac_settle_us = {settle * 1e6:.4f}")
    print(f"rref_error_mv = {(rref_end - vref_end) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
