"""Prints how far a running modulator bench has got, every INTERVAL seconds while its process lives.

ngspice writes the transient's time point to its log as 'Reference value' lines, unless the variable
norefvalue is set; signoff's spiceinit sets it, so under signoff the transient shows no time point and
the line says so. The block characterisation that runs beside it writes one deck a run into blocks/
next to the log, and the line counts them and names the newest.
"""

import os
import re
import sys
import time
from pathlib import Path

REFERENCE = re.compile(rb"Reference value\s*:\s*([0-9.eE+-]+)")
TRANSIENT_STARTED = b"Initial Transient Solution"


def simulated(path):
    """The last time point that the log reports, or None where it reports none."""
    try:
        tail = Path(path).read_bytes()[-4096:]
    except FileNotFoundError:
        return None
    values = REFERENCE.findall(tail)
    return float(values[-1]) if values else None


def transient_started(path):
    """Whether ngspice has found the operating point and begun the transient."""
    try:
        return TRANSIENT_STARTED in Path(path).read_bytes()
    except FileNotFoundError:
        return False


def block_decks(folder):
    """The characterisation decks written so far, oldest first."""
    decks = Path(folder).glob("*.sp")
    return sorted(decks, key=lambda deck: (deck.stat().st_mtime, deck.name))


def status(log, stop):
    """One line on the transient in LOG and the block runs beside it."""
    now = simulated(log)
    if now is not None:
        transient = f"{now * 1e6:.2f} of {stop * 1e6:.2f} us simulated ({100 * now / stop:.0f} %)"
    elif transient_started(log):
        transient = "transient running (no time point in the log: norefvalue is set)"
    else:
        transient = "setting up"
    decks = block_decks(Path(log).parent / "blocks")
    blocks = f"{len(decks)} block decks written, newest {decks[-1].stem}" if decks else "no block deck yet"
    return f"{transient}; {blocks}"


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
        print(f"  {time.monotonic() - started:5.0f} s: {status(log, stop)}", flush=True)


if __name__ == "__main__":
    main()
