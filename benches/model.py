"""Characterises the blocks at one corner and runs the real-number model: sndr_db, count_zero and count_span."""

import os
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))

import model_run
import spectrum

SNDR_CYCLES = 2**16
SIGNAL_BIN = 131
SNDR_AMPLITUDE = 0.5
SEED = 1

# test counts: the modulator settles with test_mode low, and the first frame after it rises holds a full window
WINDOW = 4096
AIM = 2048
SETTLE = 512
COUNT_CYCLES = SETTLE + 2 * WINDOW + 64

MISMATCH_RECORD = Path(__file__).resolve().parent.parent / "model" / "mismatch.toml"


def spread(record, row, corner):
    """Mean and sigma of a mismatch row at the corner. A corner that the record lacks takes the
    recorded corner whose mean and three sigma reach furthest from zero."""
    if row not in record or not record[row]:
        raise model_run.ModelError(f"the mismatch record has no row {row}")
    entries = record[row]
    if corner not in entries:
        corner = max(entries, key=lambda name: abs(entries[name]["mean"]) + 3 * entries[name]["sigma"])
    return entries[corner]["mean"], entries[corner]["sigma"]


def count(folder, values, name, **stimulus):
    result = model_run.run(folder, values, model_run.Stimulus(cycles=COUNT_CYCLES, test_start=SETTLE, frames=1,
                                                              seed=SEED, **stimulus), name)
    return result.counts[0]


def furthest(counts):
    """The count furthest from the aim, the first of equals."""
    return max(counts, key=lambda value: abs(value - AIM))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    from characterise import characterise

    blocks = characterise(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    for name in model_run.FROM_BLOCKS.values():
        print(f"block {name} = {blocks[name]:.6g}")
    values = model_run.parameters(blocks)
    record = tomllib.loads(MISMATCH_RECORD.read_text())
    mean, sigma = spread(record, "opamp1_offset", corner)
    offsets = [mean - 3 * sigma, mean + 3 * sigma]
    # the mean gain error is the circuit's own, which dac_gain already holds
    _, sigma = spread(record, "modulator_gain", corner)
    gains = [1 - 3 * sigma / 100, 1 + 3 * sigma / 100]
    print(f"op-amp 1 offset at 3 sigma: {offsets[0]:.3f} and {offsets[1]:.3f} mV")
    print(f"dac gain scale at 3 sigma: {gains[0]:.5f} and {gains[1]:.5f}")

    # sndr at -6 dBFS, noise on
    result = model_run.run(folder, values, model_run.Stimulus(cycles=SNDR_CYCLES, amplitude=SNDR_AMPLITUDE,
                                                              signal_bin=SIGNAL_BIN, seed=SEED), "sndr")
    sndr = spectrum.sqnr(2.0 * result.bits - 1, signal_hz=SIGNAL_BIN * model_run.CLOCK_HZ / SNDR_CYCLES)
    print(f"sndr_db = {sndr.sqnr_db:.2f}")

    # zero and span over the offset's sign and the gain's
    zeros = []
    for offset in offsets:
        zeros.append(count(folder, values, f"zero_{offset:+.3f}", offset_mv=offset))
        print(f"count at 0 FS with {offset:+.3f} mV: {zeros[-1]}")
    spans = []
    for offset in offsets:
        for gain in gains:
            high = count(folder, values, f"high_{offset:+.3f}_{gain:.5f}", dc=0.5, offset_mv=offset, gain_scale=gain)
            low = count(folder, values, f"low_{offset:+.3f}_{gain:.5f}", dc=-0.5, offset_mv=offset, gain_scale=gain)
            spans.append(high - low)
            print(f"span with {offset:+.3f} mV and gain {gain:.5f}: {high} - {low} = {spans[-1]}")
    print(f"count_zero = {furthest(zeros)}")
    print(f"count_span = {furthest(spans)}")


if __name__ == "__main__":
    try:
        main()
    except (model_run.ModelError, spectrum.SpectrumError) as error:
        sys.exit(f"model: {error}")
