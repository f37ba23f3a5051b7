import os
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


def test_status_without_reference_values_names_the_transient_and_the_block_decks(tmp_path):
    log = tmp_path / "run.log"
    log.write_bytes(b"Circuit: x\nInitial Transient Solution\n")
    blocks = tmp_path / "blocks"
    blocks.mkdir()
    (blocks / "loop.sp").write_text("* first\n")
    (blocks / "dac_gain.sp").write_text("* second\n")
    os.utime(blocks / "loop.sp", (1, 1))
    os.utime(blocks / "dac_gain.sp", (2, 2))
    line = progress.status(log, 5.02e-6)
    assert line.startswith("transient running")
    assert line.endswith("2 block decks written, newest dac_gain")


def test_status_before_the_transient_and_the_blocks(tmp_path):
    assert progress.status(tmp_path / "missing.log", 5.02e-6) == "setting up; no block deck yet"


def test_status_with_a_reference_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_bytes(b"Initial Transient Solution\n Reference value :  2.51000e-06\r")
    assert progress.status(log, 5.02e-6).startswith("2.51 of 5.02 us simulated (50 %)")
