"""Runs the real-number model of ormct2 in Icarus with block parameters from characterise()."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CLOCK_HZ = 40e6
WINDOW = 4096

# model parameter: the characterisation figure that sets it
FROM_BLOCKS = {
    "Int1TauRatio": "int1_tau_ratio",
    "Int1GainDb": "opamp1_gain_db",
    "Int1GbwMhz": "opamp1_gbw_mhz",
    "Int1SwingV": "int1_swing_v",
    "Int2TauRatio": "int2_tau_ratio",
    "Int2ZeroRatio": "int2_zero_ratio",
    "Int2GainDb": "opamp2_gain_db",
    "Int2GbwMhz": "opamp2_gbw_mhz",
    "Int2SwingV": "int2_swing_v",
    "K0Mv": "k0_mv",
    "QuantOffsetMv": "quantizer_offset_mv",
    "ClockToDNs": "clock_to_d_ns",
    "DacGain": "dac_gain",
    "DacRiseNs": "dac_rise_ns",
    "DacFallNs": "dac_fall_ns",
    "DacEdgeNs": "dac_edge_ns",
    "NoiseUvrms": "noise_uvrms",
    "DacNoiseUvrms": "dac_noise_uvrms",
}


class ModelError(RuntimeError):
    pass


@dataclass
class Stimulus:
    cycles: int
    dc: float = 0.0
    amplitude: float = 0.0
    signal_bin: int = 0
    noise: bool = True
    seed: int = 1
    offset_mv: float = 0.0
    gain_scale: float = 1.0
    skew_ps: float = None
    test_start: int = -1
    frames: int = 0
    trace_cycles: int = 0


@dataclass
class Result:
    bits: np.ndarray
    counts: list = field(default_factory=list)
    log: str = ""


def parameters(blocks):
    """SystemVerilog parameters of the model from the characterisation figures, which must all be there."""
    missing = [name for name in FROM_BLOCKS.values() if name not in blocks]
    if missing:
        raise ModelError(f"the characterisation gave no {', '.join(missing)}")
    values = {}
    for parameter, name in FROM_BLOCKS.items():
        value = float(blocks[name])
        if not math.isfinite(value):
            raise ModelError(f"{name} = {value} is not a number")
        values[parameter] = value
    if values["DacNoiseUvrms"] > values["NoiseUvrms"]:
        raise ModelError("the dac's noise exceeds the whole input-referred noise")
    return values


def include(values, stimulus):
    """The run's include for benches/model_tb.sv."""
    model = dict(values)
    model["DacGain"] = values["DacGain"] * stimulus.gain_scale
    if stimulus.skew_ps is not None:
        middle = (values["DacRiseNs"] + values["DacFallNs"]) / 2
        model["DacRiseNs"] = middle + stimulus.skew_ps / 2000
        model["DacFallNs"] = middle - stimulus.skew_ps / 2000
    model["Int1OffsetMv"] = stimulus.offset_mv
    if not stimulus.noise:
        model["NoiseUvrms"] = model["DacNoiseUvrms"] = 0.0
    lines = [f"localparam real {name} = {value!r};" for name, value in model.items()]
    lines += [f"localparam integer Seed = {stimulus.seed};",
              f"localparam integer Cycles = {stimulus.cycles};",
              f"localparam real InputDc = {stimulus.dc!r};",
              f"localparam real InputAmplitude = {stimulus.amplitude!r};",
              f"localparam integer SignalBin = {stimulus.signal_bin};",
              f"localparam integer TestStart = {stimulus.test_start};",
              f"localparam integer Frames = {stimulus.frames};",
              f"localparam integer TraceCycles = {stimulus.trace_cycles};"]
    return "\n".join(lines) + "\n"


def sources():
    files = sorted((ROOT / "model").glob("*_pkg.sv")) + sorted(
        path for path in (ROOT / "model").glob("*.sv") if not path.name.endswith("_pkg.sv"))
    files += sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise ModelError("no model sources")
    return files + [ROOT / "benches" / "model_tb.sv"]


def check_frames(bits, frames):
    """Each frame's count against the ones of its window in the bitstream.

    frames holds (count, cycle) with the cycle at the frame's first bit. The window ends at the
    rising edge before that cycle, which wrote bit cycle - 2 of the record (the record starts at cycle 1).
    """
    for number, (count, cycle) in enumerate(frames, 1):
        start, end = cycle - WINDOW - 1, cycle - 1
        if start < 0 or end > len(bits):
            raise ModelError(f"frame {number}'s window, bits {start} to {end - 1}, lies outside the record of {len(bits)}")
        tally = int(np.sum(bits[start:end]))
        if tally != count:
            raise ModelError(f"frame {number} counts {count} ones, but its window of the bitstream holds {tally}")


def run(folder, values, stimulus, name="model"):
    """Compiles and runs one model run in its own folder under folder; returns its bitstream and frame counts."""
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        raise ModelError(f"{' and '.join(missing)} not found; the model runs in Icarus Verilog")
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "model_run.svh").write_text(include(values, stimulus))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "model.vvp", "-I", str(where)] + [str(path) for path in sources()],
                              cwd=where, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed in {where}:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", "model.vvp"], cwd=where, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (where / "model_run.log").write_text(log)
    if ran.returncode != 0 or "model_tb: done" not in log:
        raise ModelError(f"the model run in {where} did not finish:\n{log[-2000:]}")
    problems = [line for line in log.split("\n") if line.startswith("model_tb:") and "done" not in line]
    if problems:
        raise ModelError(f"the model run in {where}: " + "; ".join(problems))
    bits = np.loadtxt(where / "model_bits.txt", dtype=int, ndmin=1)
    if len(bits) != stimulus.cycles or not np.all((bits == 0) | (bits == 1)):
        raise ModelError(f"{where}/model_bits.txt holds {len(bits)} bits, not {stimulus.cycles} of 0 and 1")
    frames = [(int(count), int(cycle)) for count, cycle in
              re.findall(r"^frame \d+ count = (\d+) from cycle (\d+)$", log, re.MULTILINE)]
    if len(frames) < stimulus.frames:
        raise ModelError(f"the model run in {where} gave {len(frames)} frames, not {stimulus.frames}")
    check_frames(bits, frames)
    return Result(bits, [count for count, _ in frames[:stimulus.frames]], log)
