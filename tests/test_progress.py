import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import progress  # noqa: E402


def test_last_reference_value_is_read(tmp_path):
    log = tmp_path / "run.log"
    log.write_bytes(b"Circuit: x\n Reference value :  1.20000e-07\r Reference value :  2.50000e-06\r")
    assert progress.simulated(log) == 2.5e-06


def test_no_reference_value_before_the_transient(tmp_path):
    log = tmp_path / "run.log"
    log.write_bytes(b"Circuit: x\nDoing analysis at TEMP = 27\n")
    assert progress.simulated(log) is None
    assert progress.simulated(tmp_path / "missing.log") is None
