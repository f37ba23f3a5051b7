"""In-band signal to noise ratio of a modulator's output record."""

import math
from dataclasses import dataclass

import numpy as np


class SpectrumError(ValueError):
    pass


CLOCK_HZ = 40e6
BAND_HZ = 400e3

# hann window: bins taken as the tone on either side of its peak, and as dc
SIGNAL_SPREAD = 3
DC_BINS = 3
# fewest in-band bins left for the noise estimate
LEAST_NOISE_BINS = 64


@dataclass
class Result:
    sqnr_db: float
    signal_bin: int
    signal_power: float
    noise_power: float


def sqnr(record, signal_hz, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """SQNR in dB of a sine at signal_hz within 0 to band_hz, from a Hann-windowed FFT of record.

    Powers are those of the record itself (a sine of amplitude A gives A^2/2). The noise is the mean
    power of the in-band bins away from dc and the tone, times the number of in-band bins, so white
    noise reads at its full in-band power although some bins are set aside.
    """
    record = np.asarray(record)
    if record.ndim != 1:
        raise SpectrumError(f"the record must be one-dimensional, not of shape {record.shape}")
    if not np.issubdtype(record.dtype, np.number) or np.iscomplexobj(record):
        raise SpectrumError("the record must hold real numbers")
    record = record.astype(float)
    if not np.all(np.isfinite(record)):
        raise SpectrumError("the record holds a value that is not finite")
    if not 0 < band_hz <= clock_hz / 2:
        raise SpectrumError(f"the band {band_hz:g} Hz must lie within half the clock {clock_hz:g} Hz")

    count = len(record)
    resolution = clock_hz / count
    band_bins = int(math.floor(band_hz / resolution))
    if band_bins - DC_BINS - (2 * SIGNAL_SPREAD + 1) < LEAST_NOISE_BINS:
        raise SpectrumError(f"a record of {count} samples leaves too few bins in the {band_hz:g} Hz band")

    expected = int(round(signal_hz / resolution))
    if not DC_BINS + SIGNAL_SPREAD < expected <= band_bins - SIGNAL_SPREAD:
        raise SpectrumError(f"the tone at {signal_hz:g} Hz is not clear of dc and inside the band")

    window = np.hanning(count)
    # one-sided power, scaled so that a sine of amplitude A sums to A^2/2 over its bins
    spectrum = np.abs(np.fft.rfft(record * window)) ** 2 * 2 / (np.sum(window) ** 2 * 1.5)
    in_band = spectrum[: band_bins + 1]

    found = DC_BINS + 1 + int(np.argmax(in_band[DC_BINS + 1 :]))
    if abs(found - expected) > 1:
        raise SpectrumError(f"the strongest in-band tone is at bin {found}, not at the signal's bin {expected}")

    tone = slice(found - SIGNAL_SPREAD, found + SIGNAL_SPREAD + 1)
    signal_power = float(np.sum(in_band[tone]))
    noise = np.ones(band_bins + 1, bool)
    noise[: DC_BINS + 1] = False
    noise[tone] = False
    noise_power = float(np.mean(in_band[noise]) * band_bins)
    if noise_power <= 0:
        raise SpectrumError("the record holds no noise in the band, so the ratio has no value")
    return Result(10 * math.log10(signal_power / noise_power), found, signal_power, noise_power)
