import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

FINISHED = """\
512325000: edge 4102 test_frame 0 test_data 1, expected 1 1
failures = 3
unknown_outputs = 1
logic_tb finished
"""


def test_figures_of_a_finished_log():
    assert logic.read_figures(FINISHED) == {"failures": 3, "unknown_outputs": 1}


def test_log_without_its_end_fails():
    with pytest.raises(logic.BenchError, match="end"):
        logic.read_figures(FINISHED.replace("logic_tb finished\n", ""))


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError, match="unknown_outputs"):
        logic.read_figures(FINISHED.replace("unknown_outputs = 1\n", ""))


@pytest.mark.parametrize("value", ["x", "-1", "2.5", ""])
def test_garbled_count_fails(value):
    with pytest.raises(logic.BenchError, match="failures"):
        logic.read_figures(FINISHED.replace("failures = 3", f"failures = {value}"))


def test_figure_printed_twice_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.read_figures(FINISHED.replace("failures = 3\n", "failures = 3\nfailures = 0\n"))
