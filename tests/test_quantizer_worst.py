import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import quantizer_worst as quantizer  # noqa: E402
from measure import MeasureError  # noqa: E402

NETS = [-1.0, 1.0, -0.99, 0.99, -1.01, 1.01, -1.0, 1.0]
STATES = [1.2, 0.0, 1.2, 0.0] * 4


def write(folder, name, values):
    # as wrdata writes them: a scale column, then the vector
    (folder / name).write_text("".join(f" {value:.8e}  {value:.8e}\n" for value in values))


def bench_files(folder, k0=(11.2, 11.0, 10.8, 11.0), delays=(0.5, 0.7, 0.6, 0.4, 0.5, 0.5, 0.5, 0.5)):
    write(folder, "quantizer_delay.txt", delays)
    write(folder, "quantizer_margin.txt", [2.5, 2.2, 2.4, 2.6, 2.5, 2.5, 2.5, 2.5])
    write(folder, "quantizer_clock_to_d.txt", [3.3, 3.2, 3.5, 3.3, 3.3, 3.3, 3.3, 3.3])
    write(folder, "quantizer_net.txt", NETS)
    write(folder, "quantizer_state.txt", STATES)
    write(folder, "quantizer_k0.txt", k0)


def run(folder):
    env = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"}
    return subprocess.run([sys.executable, str(ROOT / "benches/quantizer_worst.py")], env=env, capture_output=True, text=True)


def test_k0_in_mv_and_loop_units():
    mv, units = quantizer.k0_figures([11.0, 11.4, 10.6, 11.0], 0.05)
    assert mv == pytest.approx(11.0)
    assert units == pytest.approx(0.22)
    _, half = quantizer.k0_figures([11.0] * 4, 0.1)
    assert half == pytest.approx(0.11)


def test_k0_along_d_is_refused():
    with pytest.raises(MeasureError, match="against"):
        quantizer.k0_figures([-11.0] * 4, 0.05)


def test_missing_k0_reading_is_refused():
    with pytest.raises(MeasureError, match="k0 readings"):
        quantizer.k0_figures([11.0] * 3, 0.05)


def test_nets_of_one_millivolt_pass():
    quantizer.check_nets(NETS)


@pytest.mark.parametrize("case, value", [(0, -1.2), (1, 0.8), (6, -12.0), (7, -1.0)])
def test_a_step_that_misses_one_millivolt_is_refused(case, value):
    nets = list(NETS)
    nets[case] = value
    with pytest.raises(MeasureError, match=f"case {case}"):
        quantizer.check_nets(nets)


def test_d_states_must_alternate():
    quantizer.check_states(STATES, 1.2)
    stuck = list(STATES)
    stuck[4] = 0.0
    with pytest.raises(MeasureError, match="low before k0 reading 4"):
        quantizer.check_states(stuck, 1.2)
    with pytest.raises(MeasureError, match="d states"):
        quantizer.check_states(STATES[:-1], 1.2)


def test_whole_post_prints_the_worst(tmp_path):
    bench_files(tmp_path)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["delay_ns"]) == pytest.approx(0.7)
    assert float(figures["retime_margin_ns"]) == pytest.approx(2.2)
    assert float(figures["k0_mv"]) == pytest.approx(11.0)
    assert float(figures["k0_units"]) == pytest.approx(0.22)
    assert float(figures["eld_ns"]) == pytest.approx(3.5)

    # the worst delay in the other order
    bench_files(tmp_path, delays=(0.7, 0.5, 0.6, 0.4, 0.5, 0.5, 0.5, 0.5))
    assert "delay_ns = 0.7000" in run(tmp_path).stdout


def test_whole_post_fails_on_a_missing_file(tmp_path):
    bench_files(tmp_path)
    (tmp_path / "quantizer_k0.txt").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert "k0" in result.stderr
    assert "k0_mv" not in result.stdout


def test_whole_post_fails_on_a_garbled_file(tmp_path):
    bench_files(tmp_path)
    (tmp_path / "quantizer_delay.txt").write_text("0.5 nan\n" * 8)
    assert run(tmp_path).returncode != 0
