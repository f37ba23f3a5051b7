import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from opamp1_plot import PlotError, crossover, phase_margin, plot, read_loop  # noqa: E402

HEADER = " frequency         loop_mag          loop_phase       \n"


def write(path, rows):
    # as wrdata writes it with wr_singlescale and wr_vecnames
    path.write_text(HEADER + "".join(f" {f:.10e}  {m:.10e}  {p:.10e} \n" for f, m, p in rows))


def test_crossover_on_the_fall_after_a_rise():
    frequency = np.array([1e3, 1e5, 1e6, 1e8, 2e8, 3e8])
    magnitude = np.array([0.5, 30.0, 3.0, 1.5, 0.5, 0.2])
    phase = np.array([88.0, 10.0, -90.0, -110.0, -130.0, -170.0])
    at, phase_at = crossover(frequency, magnitude, phase)
    assert at == pytest.approx(1.5e8)
    assert phase_at == pytest.approx(-120.0)
    assert phase_margin(phase_at) == pytest.approx(60.0)


def test_margin_of_a_loop_above_zero_is_negative():
    assert phase_margin(10.0) == -10.0
    assert phase_margin(-170.0) == pytest.approx(10.0)


def test_loop_that_never_falls_through_one_fails():
    with pytest.raises(PlotError):
        crossover(np.array([1e3, 1e6]), np.array([2.0, 1.5]), np.array([-90.0, -100.0]))


def test_read_and_plot(tmp_path):
    write(tmp_path / "loop.txt", [(1e6, 10.0, -95.0), (1e7, 2.0, -100.0), (1e8, 0.5, -120.0)])
    frequency, magnitude, phase = read_loop(tmp_path / "loop.txt")
    assert list(frequency) == [1e6, 1e7, 1e8]
    assert list(magnitude) == [10.0, 2.0, 0.5]
    assert list(phase) == [-95.0, -100.0, -120.0]

    at, _ = plot(frequency, magnitude, phase, tmp_path / "loop.png", "test")
    assert at == pytest.approx(1e7 + 2 / 3 * 9e7)
    width, height = struct.unpack(">II", (tmp_path / "loop.png").read_bytes()[16:24])
    assert (width, height) == (450, 288)


@pytest.mark.parametrize("text", [
    "",
    " 1e6 10 -95\n 1e7 2 -100\n",
    HEADER + " 1e6 10 -95\n",
    HEADER + " 1e6 10 -95\n 1e7 2\n",
    HEADER + " 1e6 10 -95\n 1e7 two -100\n",
    HEADER + " 1e6 10 -95\n 1e7 nan -100\n",
    HEADER + " 1e7 10 -95\n 1e6 2 -100\n",
])
def test_garbled_loop_file_fails(tmp_path, text):
    (tmp_path / "loop.txt").write_text(text)
    with pytest.raises(PlotError):
        read_loop(tmp_path / "loop.txt")


def test_missing_loop_file_fails(tmp_path):
    with pytest.raises(PlotError):
        read_loop(tmp_path / "absent.txt")
