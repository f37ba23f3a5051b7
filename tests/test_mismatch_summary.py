import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from mismatch_summary import SummaryError, read_model, read_samples, statistics, table  # noqa: E402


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


def model_log(folder, corner, text):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / "command.log").write_text(text)


GOOD_LOG = ("seed 1: offset +0.9 mV\noffset_mean_mv = -0.09\noffset_sigma_mv = 0.70\ngain_mean_pct = 0.06\n"
            "gain_sigma_pct = 0.13\nskew_mean_ps = -15.7\nskew_sigma_ps = 27.5\nsndr_db = 63.7\n")


def test_model_figures_are_read_for_each_corner(tmp_path):
    model_log(tmp_path, "tt", GOOD_LOG)
    model_log(tmp_path, "slow_hot", GOOD_LOG.replace("27.5", "31.0"))
    found = read_model(tmp_path, ["tt", "slow_hot"])
    assert found[("opamp1_offset", "tt")] == (-0.09, 0.70)
    assert found[("dac_edge_skew", "slow_hot")] == (-15.7, 31.0)
    assert found[("modulator_gain", "tt")] == (0.06, 0.13)


@pytest.mark.parametrize("text", [GOOD_LOG.replace("skew_sigma_ps = 27.5\n", ""),
                                  GOOD_LOG.replace("0.70", "abc"),
                                  GOOD_LOG.replace("0.70", "nan"),
                                  GOOD_LOG + "gain_mean_pct = 0.07\n"])
def test_a_garbled_model_log_fails(tmp_path, text):
    model_log(tmp_path, "tt", text)
    with pytest.raises(SummaryError):
        read_model(tmp_path, ["tt"])


def test_a_missing_corner_of_the_model_fails(tmp_path):
    model_log(tmp_path, "tt", GOOD_LOG)
    with pytest.raises(SummaryError):
        read_model(tmp_path, ["tt", "fast_hot"])


def test_table_sets_the_twenty_seeds_beside_the_hundred(tmp_path):
    samples = {("dac_edge_skew", "tt"): [-10.0, 10.0], ("cell_difference", "tt"): [1.0, 3.0]}
    text = table(samples, {("dac_edge_skew", "tt"): (-15.7, 27.5)}, expected=2)
    assert "   * - dac_edge_skew\n     - tt\n     - 2\n     - 0\n     - 14.14\n     - -10\n     - -42.43 to 42.43\n" \
           "     - -15.7\n     - 27.5" in text
    assert "   * - cell_difference\n     - tt\n     - 2\n     - 2\n     - 1.414\n     - 3\n     - -2.243 to 6.243\n     - \n" in text
    with pytest.raises(SummaryError):
        table({("opamp1_offset", "tt"): [1.0, 2.0]}, {("dac_edge_skew", "tt"): (-15.7, 27.5)})
