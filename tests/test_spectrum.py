import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "design"))
import spectrum  # noqa: E402

COUNT = 2**20
CLOCK = 40e6
BAND = 400e3


def tone_in_noise(amplitude, sigma, signal_bin, count=COUNT, seed=1):
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * signal_bin * n / count + 0.3) + rng.normal(0, sigma, count)


def expected_db(amplitude, sigma):
    return 10 * math.log10((amplitude**2 / 2) / (sigma**2 * 2 * BAND / CLOCK))


@pytest.mark.parametrize("signal_bin", [2097, 5003])
def test_sine_in_white_noise(signal_bin):
    record = tone_in_noise(0.5, 1e-2, signal_bin)
    result = spectrum.sqnr(record, signal_bin * CLOCK / COUNT)
    assert result.sqnr_db == pytest.approx(expected_db(0.5, 1e-2), abs=0.2)
    assert result.signal_bin == signal_bin
    assert result.signal_power == pytest.approx(0.125, rel=0.01)


def test_twice_the_noise_power_reads_3_db_lower():
    quiet = spectrum.sqnr(tone_in_noise(0.5, 1e-2, 2097), 2097 * CLOCK / COUNT).sqnr_db
    loud = spectrum.sqnr(tone_in_noise(0.5, 1e-2 * math.sqrt(2), 2097), 2097 * CLOCK / COUNT).sqnr_db
    assert quiet - loud == pytest.approx(3.01, abs=0.2)


def test_noise_outside_the_band_is_left_out():
    # the same noise power pushed above the band must not count
    rng = np.random.default_rng(2)
    white = rng.normal(0, 1e-2, COUNT)
    shaped = np.diff(np.diff(np.concatenate([[0, 0], white])))
    n = np.arange(COUNT)
    record = 0.5 * np.sin(2 * np.pi * 2097 * n / COUNT) + shaped
    assert spectrum.sqnr(record, 2097 * CLOCK / COUNT).sqnr_db > expected_db(0.5, 1e-2) + 20


def test_wrong_signal_bin_is_refused():
    record = tone_in_noise(0.5, 1e-2, 2097)
    with pytest.raises(spectrum.SpectrumError, match="strongest"):
        spectrum.sqnr(record, 3001 * CLOCK / COUNT)


def test_tone_outside_the_band_is_refused():
    record = tone_in_noise(0.5, 1e-2, 2097)
    with pytest.raises(spectrum.SpectrumError, match="inside the band"):
        spectrum.sqnr(record, 20000 * CLOCK / COUNT)


def test_short_record_is_refused():
    with pytest.raises(spectrum.SpectrumError, match="too few bins"):
        spectrum.sqnr(tone_in_noise(0.5, 1e-2, 5, count=4096), 5 * CLOCK / 4096)


@pytest.mark.parametrize(
    "record, message",
    [
        (np.array([[1.0, -1.0]] * 4096), "one-dimensional"),
        (np.array(["1", "-1"] * 4096), "real numbers"),
        (np.where(np.arange(8192) == 77, np.nan, 1.0), "not finite"),
    ],
)
def test_garbled_record_is_refused(record, message):
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.sqnr(record, 1e5)
