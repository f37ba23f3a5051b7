"""Runs the modulator deck at one corner and prints its density and supply current, then the model's density
from the same start and its difference from the transistors."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
import model_run

CLOCK_PERIOD = 25e-9
CYCLES = 200
# the deck's input, 0.3 FS
FULL_SCALE_SHARE = 0.3
WINDOW = 160
# int1 gains Ts/(Rin C1) volts a period at full scale, restored by the trim at every corner
INT1_GAIN = 0.2

# defined start: integrating capacitors empty with both sides at the common mode, the last decision a zero
START = {"v(xdut.int1p)": "0.6", "v(xdut.int1n)": "0.6", "v(xdut.vgp)": "0.6", "v(xdut.vgn)": "0.6",
         "v(xdut.int2p)": "0.6", "v(xdut.int2n)": "0.6", "v(xdut.xint2.vgp)": "0.6", "v(xdut.xint2.vgn)": "0.6",
         "v(xdut.xint2.zp)": "0.6", "v(xdut.xint2.zn)": "0.6", "v(d)": "0", "v(db)": "{vdd}"}


def compose(root, folder, header, netlist):
    lines = (root / "benches" / "modulator.sp").read_text().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT", str(root))
    vdd = os.environ.get("SIGNOFF_VDD", "1.2")
    start = " ".join(f"{node}={value.replace('{vdd}', vdd)}" for node, value in START.items())
    deck = folder / "modulator_run.sp"
    deck.write_text("\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"',
                               f'.include "{root}/ip/ormct2.spice"', f".ic {start}", body, ".end", ""]))
    return deck


def figures(path, vdd):
    time, clock, _, d, _, int1, _, int2, _, current = measure.read_columns(path, count=1000)
    edges = []
    after = None
    while len(edges) < CYCLES:
        edges.append(measure.first_crossing(time, clock, vdd / 2, after=after))
        after = edges[-1] + CLOCK_PERIOD / 2
    # d settles within the half period after each sampling edge
    bits = measure.sample_bits(time, d, vdd / 2, np.array(edges) + CLOCK_PERIOD / 2)
    density = measure.density(bits, WINDOW)
    start, stop = edges[CYCLES - WINDOW], edges[-1] + CLOCK_PERIOD / 2
    idd_ma = -measure.average(time, current, start, stop) * 1e3
    held = np.interp([start, stop], time, int1)
    corrected = density + (held[1] - held[0]) / (2 * INT1_GAIN * WINDOW)
    return {"density": density, "density_int1_corrected": corrected, "idd_ma": idd_ma,
            "int1_peak_v": float(np.max(np.abs(int1))), "int2_peak_v": float(np.max(np.abs(int2)))}, (time, d, int1, int2)


def plot(traces, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, d, int1, int2 = traces
    figure, axes = plt.subplots(3, 1, figsize=(6, 4), sharex=True)
    for axis, trace, label in zip(axes, (d, int1, int2), ("d (V)", "int1 (V diff)", "int2 (V diff)")):
        axis.plot(time * 1e6, trace, linewidth=0.6)
        axis.set_ylabel(label, fontsize=7)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (us)", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def model_density(folder, blocks):
    """Ones density of the model over the same window, from the same start, without noise or mismatch."""
    values = model_run.parameters(blocks)
    result = model_run.run(folder, values, model_run.Stimulus(cycles=CYCLES, dc=FULL_SCALE_SHARE, noise=False, trace_cycles=CYCLES + 1), "agreement")
    return measure.density(result.bits, WINDOW)


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    deck = compose(root, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    # The transistor run and the block characterisation run side by side, one ngspice thread each.
    with open(folder / "modulator_run.log", "w") as log:
        # unbuffered, so that make modulator's progress line reads the log as it grows
        transistors = subprocess.Popen(["stdbuf", "-o0", "-e0", "ngspice", "-b", str(deck)], cwd=folder,
                                       stdout=log, stderr=subprocess.STDOUT)
        try:
            import characterise
            blocks = characterise.shared(folder / "blocks", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        except BaseException:
            transistors.kill()
            raise
        returncode = transistors.wait()
    output = (folder / "modulator_run.log").read_text()
    problems = [line for line in output.split("\n")
                if re.search(r"(?i)\berror\b|timestep too small|aborted|singular", line)]
    if returncode != 0 or problems:
        print("\n".join(problems[:10]) or output[-2000:])
        sys.exit(f"ngspice failed on {deck} (exit {returncode}); see modulator_run.log")
    values, traces = figures(folder / "modulator.txt", float(os.environ.get("SIGNOFF_VDD", "1.2")))
    plot(traces, folder / "modulator.png")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")

    model = model_density(folder, blocks)
    print(f"model_density = {model:.6g}")
    print(f"density_error = {abs(model - values['density']):.6g}")


if __name__ == "__main__":
    main()
