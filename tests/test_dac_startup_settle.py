import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def record(folder, rref_end, start=10e-6):
    # as wrdata writes v(ramp) v(vref) v(rref), each after its own scale column
    time = np.linspace(0, 30e-6, 3001)
    ramp = np.minimum(time / 10e-6, 1) * 1.08
    vref = np.full_like(time, 0.5)
    rref = np.where(time < start, 0.0, rref_end)
    rows = np.column_stack([time, ramp, time, vref, time, rref])
    np.savetxt(folder / "dac_startup.dat", rows, fmt="%.8e")


def run(folder):
    env = {"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(ROOT / "benches/dac_startup_settle.py")], env=env, capture_output=True, text=True)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_started_reference(tmp_path):
    record(tmp_path, 0.501, start=12e-6)
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    values = figures(done.stdout)
    assert abs(values["dac_settle_us"] - 2.0) < 0.02
    assert abs(values["rref_error_mv"] - 1.0) < 1e-3


def test_dead_reference_prints_no_figure(tmp_path):
    record(tmp_path, 0.002)
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "did not start" in done.stderr


def test_reference_still_rising_at_the_end_prints_no_figure(tmp_path):
    record(tmp_path, 0.5, start=29.5e-6)
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
