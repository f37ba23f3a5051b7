import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_settle_time_of_a_first_order_step():
    tau = 1e-6
    time = np.linspace(0, 20e-6, 20001)
    value = 1 - np.exp(-time / tau)
    assert measure.settle_time(time, value, 0.0, 0.05) == pytest.approx(tau * math.log(20), rel=2e-3)
    assert measure.settle_time(time, value, 1e-6, 0.05) == pytest.approx(tau * math.log(20) - 1e-6, rel=2e-3)
    assert measure.settle_time(time, value, 0.0, 0.01) == pytest.approx(tau * math.log(100), rel=2e-3)


def test_settle_time_from_above_and_already_settled():
    time = np.linspace(0, 10, 1001)
    value = 2 + np.exp(-time)
    assert measure.settle_time(time, value, 0.0, 0.05) == pytest.approx(math.log(10), rel=2e-3)
    assert measure.settle_time(time, value, 5.0, 0.05) == 0.0


def test_settle_time_counts_a_late_excursion():
    time = np.linspace(0, 10, 1001)
    value = np.ones_like(time)
    value[(time > 4) & (time < 5)] = 1.5
    assert measure.settle_time(time, value, 1.0, 0.05) == pytest.approx(4.0, abs=0.02)


def test_settle_time_refuses_bad_records():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.linspace(0, 1, 10), 0.0, 0.05)
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.zeros(11), 0.0, 0.05)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time, 2.0, 0.05)
    with pytest.raises(MeasureError, match="end"):
        measure.settle_time(np.linspace(0, 1, 101), 1 + np.linspace(0, 1, 101), 0.0, 0.01)


def test_worst_in_both_orders():
    assert measure.worst([1.2, 3.4, 2.0]) == 3.4
    assert measure.worst([3.4, 1.2, 2.0]) == 3.4
    assert measure.worst([1.2, 3.4, 2.0], largest=False) == 1.2
    assert measure.worst([3.4, 2.0, 1.2], largest=False) == 1.2


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [None, 1.0], [math.inf]])
def test_worst_refuses_missing_values(values):
    with pytest.raises(MeasureError):
        measure.worst(values)


def test_density_of_known_bits():
    bits = [0] * 40 + [1, 1, 0, 1] * 40
    assert measure.density(bits, 160) == pytest.approx(0.75)
    assert measure.density([1] * 40 + [0] * 160, 160) == 0.0
    with pytest.raises(MeasureError):
        measure.density([1] * 100, 160)
    with pytest.raises(MeasureError):
        measure.density([1, 2] * 100, 160)


def test_sample_bits_at_instants():
    time = np.linspace(0, 10, 1001)
    value = np.where((time % 2) < 1, 1.2, 0.0)
    bits = measure.sample_bits(time, value, 0.6, [0.5, 1.5, 2.5, 3.5])
    assert list(bits) == [1, 0, 1, 0]
    with pytest.raises(MeasureError):
        measure.sample_bits(time, value, 0.6, [11.0])


def test_first_crossing_direction_and_place():
    time = np.linspace(0, 4, 401)
    value = np.where(time < 2, time, 4 - time)
    assert measure.first_crossing(time, value, 1.0) == pytest.approx(1.0, abs=1e-9)
    assert measure.first_crossing(time, value, 1.0, rising=False) == pytest.approx(3.0, abs=1e-9)
    assert measure.first_crossing(time, value, 1.5, after=1.6, rising=False) == pytest.approx(2.5, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.first_crossing(time, value, 1.0, after=1.5, rising=True)
    with pytest.raises(MeasureError):
        measure.first_crossing(time, value, 5.0)


def test_average_of_a_ramp_and_a_step():
    time = np.linspace(0, 2, 201)
    assert measure.average(time, time, 0.0, 2.0) == pytest.approx(1.0)
    assert measure.average(time, np.where(time < 1, 0.0, 2.0), 1.0, 2.0) == pytest.approx(2.0, rel=1e-2)
    with pytest.raises(MeasureError):
        measure.average(time, time, 1.0, 3.0)


def test_read_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1.0 0.0 2.0\n 1.0 1.5 1.0 2.5\n")
    columns = measure.read_columns(good)
    assert len(columns) == 4
    assert list(columns[3]) == [2.0, 2.5]
    with pytest.raises(MeasureError):
        measure.read_columns(good, count=3)
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0.0 1.0\n 1.0 nan-ish\n")
    with pytest.raises(MeasureError):
        measure.read_columns(garbled)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text(" 0.0 1.0\n 1.0\n")
    with pytest.raises(MeasureError):
        measure.read_columns(ragged)
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(MeasureError):
        measure.read_columns(empty)


def noise_listing(first, second, gain):
    """A noise2 listing of two devices with the given input-referred noise, listed gain times larger."""
    total = math.hypot(first, second)
    return (f"inoise_total = {total:.6e}\n"
            f"onoise_total = {total * gain:.6e}\n"
            f"inoise_total_n.xdac.xc1.nsg13_lv_pmos = {first * gain:.6e}\n"
            f"inoise_total_n.xdac.xc1.nsg13_lv_pmos_flicker = {first * gain:.6e}\n"
            f"inoise_total_n.xdac.xc1.nsg13_lv_pmos_idid = {first * gain * 99:.6e}\n"
            f"inoise_total_n.xint1.xrinp1.nr1 = {second * gain:.6e}\n"
            f"inoise_total_n.xint1.xrinp1.nr1_body thermal noise = {second * gain * 50:.6e}\n"
            f"onoise_total_n.xint1.xrinp1.nr1 = {second * gain:.6e}\n")


def test_noise_contributors_output_referred_in_both_orders():
    ranked = measure.noise_contributors(noise_listing(3e-6, 4e-6, 137.0))
    assert [name for name, _, _ in ranked] == ["xint1.xrinp1", "xdac.xc1"]
    assert ranked[0][1] == pytest.approx(4e-6, rel=1e-5)
    assert ranked[0][2] == pytest.approx(0.64, rel=1e-5)
    assert ranked[1][1] == pytest.approx(3e-6, rel=1e-5)
    assert ranked[1][2] == pytest.approx(0.36, rel=1e-5)
    ranked = measure.noise_contributors(noise_listing(4e-6, 3e-6, 137.0), count=1)
    assert ranked == [("xdac.xc1", pytest.approx(4e-6, rel=1e-5), pytest.approx(0.64, rel=1e-5))]


def test_noise_contributors_already_input_referred():
    total, referred = measure.noise_referred(noise_listing(1e-6, 2e-6, 1.0).replace(
        "onoise_total = 2.236068e-06", "onoise_total = 3.0e-04"))
    assert total == pytest.approx(math.hypot(1e-6, 2e-6), rel=1e-5)
    assert referred["xint1.xrinp1"] == pytest.approx(2e-6, rel=1e-5)
    assert referred["xdac.xc1"] == pytest.approx(1e-6, rel=1e-5)


@pytest.mark.parametrize("text", [
    "inoise_total_n.xa.r1.nr1 = many\ninoise_total = 1e-6\nonoise_total = 1e-4\n",
    "inoise_total = 1e-6\ninoise_total_n.xa.r1.nr1 = 1e-4\n",
    "inoise_total = 1e-6\nonoise_total = 1e-4\n",
    "inoise_total = 1e-6\nonoise_total = 1e-4\ninoise_total_n.xa.r1.nr1 = 5e-5\n",
    "",
])
def test_noise_contributors_refuse_garbled_or_missing(text):
    with pytest.raises(MeasureError):
        measure.noise_contributors(text)
