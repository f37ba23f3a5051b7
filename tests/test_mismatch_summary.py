import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from mismatch_summary import SummaryError, read_samples, statistics, table  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_statistics_of_known_samples():
    mean, sigma, worst = statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))
    assert worst == 4.0


def test_worst_is_furthest_from_zero_in_either_order():
    assert statistics([0.5, -3.0, 2.0])[2] == -3.0
    assert statistics([2.0, -3.0, 0.5])[2] == -3.0
    assert statistics([-1.0, 4.0])[2] == 4.0
    assert statistics([4.0, -1.0])[2] == 4.0


def test_samples_are_grouped_by_row_and_corner_in_sample_order(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                 "gain,tt sample 2,3.0,%,schematic\n"
                 "gain,tt sample 1,1.0,%,schematic\n"
                 "gain,slow_hot sample 1,-2.0,%,schematic\n"
                 "offset,tt sample 1,0.5,mV,schematic\n")
    samples = read_samples(path)
    assert samples[("gain", "tt")] == [1.0, 3.0]
    assert samples[("gain", "slow_hot")] == [-2.0]
    assert samples[("offset", "tt")] == [0.5]


def test_table_gives_each_row_and_corner(tmp_path):
    path = write(tmp_path, "row,where,value,unit,netlist\n"
                 "gain,tt sample 1,1.0,%,schematic\ngain,tt sample 2,3.0,%,schematic\n")
    text = table(read_samples(path), expected=2)
    assert "   * - gain\n     - tt\n     - 2\n     - 2\n     - 1.414\n     - 3\n" in text


def test_too_few_samples_fail():
    with pytest.raises(SummaryError):
        statistics([1.0])
    with pytest.raises(SummaryError):
        statistics([1.0, 2.0, 3.0], expected=100)


@pytest.mark.parametrize("text", [
    "",
    "row,where,value\n",
    "row,where,value\ngain,tt sample 1,abc\n",
    "row,where,value\ngain,tt,1.0\n",
    "row,where,value\ngain,tt sample 1,nan\n",
    "name,value\ngain,1.0\n",
])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(SummaryError):
        read_samples(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SummaryError):
        read_samples(tmp_path / "absent.csv")
