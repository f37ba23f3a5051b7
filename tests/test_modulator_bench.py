import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import modulator  # noqa: E402


def record(path, bits, idd=2e-3, int1_step=0.0, vdd=1.2, step=0.25e-9):
    """A wrdata file as the modulator deck writes it: clk, d, int1, int2, supply current."""
    time = np.arange(0, 5.02e-6, step)
    period = 25e-9
    phase = (time - 12.5e-9) % period
    clock = np.where((time >= 12.4e-9) & (phase < period / 2), vdd, 0.0)
    # each decision reaches d 3.5 ns after its sampling edge
    index = np.floor((time - 12.5e-9 - 3.5e-9) / period).astype(int)
    d = np.where(index >= 0, vdd * np.asarray(bits)[np.clip(index, 0, len(bits) - 1)], 0.0)
    int1 = int1_step * np.clip((time - 1.0125e-6) / 4e-6, 0, 1)
    columns = [time, clock, time, d, time, int1, time, np.zeros_like(time), time, -idd * np.ones_like(time)]
    np.savetxt(path, np.column_stack(columns))


def test_density_and_current_of_a_known_record(tmp_path):
    bits = [0] * 40 + [1, 1, 0, 1, 0] * 32
    record(tmp_path / "modulator.txt", bits, idd=2.5e-3)
    values, _ = modulator.figures(tmp_path / "modulator.txt", 1.2)
    assert values["density"] == pytest.approx(0.6)
    assert values["idd_ma"] == pytest.approx(2.5, rel=1e-6)
    assert values["density_int1_corrected"] == pytest.approx(0.6, abs=1e-9)


def test_first_forty_cycles_are_left_out(tmp_path):
    bits = [1] * 40 + [0, 1, 1, 1] * 40
    record(tmp_path / "modulator.txt", bits)
    values, _ = modulator.figures(tmp_path / "modulator.txt", 1.2)
    assert values["density"] == pytest.approx(0.75)


def test_int1_charge_correction_sign(tmp_path):
    bits = [0, 1] * 100
    record(tmp_path / "modulator.txt", bits, int1_step=0.064)
    values, _ = modulator.figures(tmp_path / "modulator.txt", 1.2)
    # a rising int1 means more input than feedback over the window
    assert values["density_int1_corrected"] == pytest.approx(0.5 + 0.064 / (2 * 0.2 * 160), abs=2e-4)


def test_short_or_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        modulator.figures(tmp_path / "missing.txt", 1.2)
    np.savetxt(tmp_path / "short.txt", np.zeros((2000, 10)))
    with pytest.raises(measure.MeasureError):
        modulator.figures(tmp_path / "short.txt", 1.2)
