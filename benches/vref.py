"""Runs the dac reference loop's bench (benches/vref.sp) at one corner.

The loop is broken at the gate of the reference pair's xa1, the input that reads rref. The
dac's netlist is read from the corner's netlist and written again beside the deck as
dac_loop_break, the same subcircuit with one more pin, rref_g, to which xa1's gate moves.
Nothing else in it changes. The deck closes the loop through a source from rref to rref_g and
reads it by Middlebrook's double injection, so every path that the gate's capacitance opens
stays in the loop's reading.
"""

import os
import re
import sys
from pathlib import Path

import characterise
from measure import MeasureError

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
# the figures that the deck echoes in each d state; its measures print others under one name in both
STATES = ("d1", "d0")
FIGURES = ("rref_error_mv", "start_phase", "pm_deg", "gain_margin_db", "loopgain_db", "crossover_mhz")
NAMES = tuple(f"{figure}_{state}" for state in STATES for figure in FIGURES)
# the reference pair's device that reads rref; its gate is the break
PAIR_DEVICE = "xa1"


def break_copy(netlist):
    """The dac subcircuit of the netlist with xa1's gate on a new pin rref_g, as dac_loop_break."""
    text = Path(netlist).read_text()
    blocks = re.findall(r"^\.subckt\s+dac\s.*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(blocks) != 1:
        raise MeasureError(f"{netlist} holds {len(blocks)} dac subcircuits, expected one")
    header, *body = blocks[0].split("\n")
    pins = header.split()[2:]
    if "rref" not in pins:
        raise MeasureError(f"the dac's pins {pins} hold no rref")
    pins.insert(pins.index("rref") + 1, "rref_g")
    moved = 0
    for k, line in enumerate(body):
        words = line.split()
        if words and words[0].lower() == PAIR_DEVICE:
            if len(words) < 5 or words[2].lower() != "rref":
                raise MeasureError(f"{PAIR_DEVICE} does not have its gate on rref: {line.strip()!r}")
            words[2] = "rref_g"
            body[k] = " ".join(words)
            moved += 1
    if moved != 1:
        raise MeasureError(f"the dac holds {moved} devices named {PAIR_DEVICE}, expected one")
    return "\n".join([".subckt dac_loop_break " + " ".join(pins), *body[:-1], ".ends dac_loop_break", ""])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    try:
        copy = folder / "dac_loop_break.spice"
        copy.write_text(break_copy(netlist))
        deck = characterise.compose(folder, header, netlist, "vref", "vref_run", lines=[f'.include "{copy}"'])
        output = characterise.simulate(deck)
    except MeasureError as error:
        sys.exit(f"vref: {error}")
    printed = {}
    for line in output.split("\n"):
        found = FIGURE.match(line)
        if found and found.group(1) in NAMES:
            try:
                printed[found.group(1)] = float(found.group(2))
            except ValueError:
                sys.exit(f"vref: not a number: {line.strip()!r}")
    missing = [name for name in NAMES if name not in printed]
    if missing:
        print(output[-2000:])
        sys.exit(f"vref: the deck printed no {', '.join(missing)}")
    for name in NAMES:
        print(f"{name} = {printed[name]:.6g}")
    # the row reads the worse of the two held states, and the other figures are the worse too
    print(f"pm_deg = {min(printed[f'pm_deg_{state}'] for state in STATES):.6g}")
    print(f"loopgain_db = {min(printed[f'loopgain_db_{state}'] for state in STATES):.6g}")
    print(f"gain_margin_db = {min(printed[f'gain_margin_db_{state}'] for state in STATES):.6g}")
    print(f"crossover_mhz = {max(printed[f'crossover_mhz_{state}'] for state in STATES):.6g}")


if __name__ == "__main__":
    main()
