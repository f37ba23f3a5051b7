"""Prints how far a running transient has got, from the reference values that ngspice writes to its log."""

import os
import re
import sys
import time
from pathlib import Path

REFERENCE = re.compile(rb"Reference value\s*:\s*([0-9.eE+-]+)")


def simulated(path):
    """The last time point that the log reports, or None before the transient starts."""
    try:
        tail = Path(path).read_bytes()[-4096:]
    except FileNotFoundError:
        return None
    values = REFERENCE.findall(tail)
    return float(values[-1]) if values else None


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: progress.py PID LOG STOP_TIME_S INTERVAL_S")
    pid, log, stop, interval = int(sys.argv[1]), sys.argv[2], float(sys.argv[3]), float(sys.argv[4])
    started = time.monotonic()
    while alive(pid):
        time.sleep(interval)
        now = simulated(log)
        elapsed = time.monotonic() - started
        if now is None:
            print(f"  {elapsed:5.0f} s: setting up", flush=True)
        else:
            print(f"  {elapsed:5.0f} s: {now * 1e6:.2f} of {stop * 1e6:.2f} us simulated ({100 * now / stop:.0f} %)", flush=True)


if __name__ == "__main__":
    main()
