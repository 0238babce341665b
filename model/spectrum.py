"""SNDR, SFDR and dynamic range from the model's long code streams"""

import numpy as np

SAMPLE_RATE = 640e3
BAND = 5e3
LENGTH = 2**16
SETTLING = 512

# 103 periods in 2^16 samples: 1.006 kHz, coherent, and no harmonic below
# the band's edge falls on another's bin
PERIODS = 103
DC_BINS = 3


def tone(amplitude, length=LENGTH, periods=PERIODS, settling=SETTLING):
    """Input samples of a coherent sine, with the settling samples ahead."""
    n = np.arange(-settling, length)
    return amplitude * np.sin(2 * np.pi * periods * n / length)


def power_spectrum(samples):
    """One-sided power of each bin through a Hann window."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 1024:
        raise ValueError("a spectrum needs one record of at least 1024 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds a value that is not finite")
    window = np.hanning(len(samples) + 1)[:-1]
    return np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2


def band_bins(length, band=BAND, sample_rate=SAMPLE_RATE):
    return int(np.floor(band / sample_rate * length))


def sndr_sfdr(samples, periods=PERIODS, band=BAND, sample_rate=SAMPLE_RATE):
    """SNDR and SFDR in dB over the band, the tone on bins periods +/- 1."""
    power = power_spectrum(samples)
    top = band_bins(len(samples), band, sample_rate)
    if not DC_BINS + 2 < periods < top - 2:
        raise ValueError(f"the tone's bin {periods} lies outside the band's {top} bins")
    signal_bins = np.arange(periods - 1, periods + 2)
    signal = power[signal_bins].sum()
    rest = np.ones(top + 1, bool)
    rest[:DC_BINS] = False
    rest[signal_bins] = False
    noise = power[: top + 1][rest].sum()
    if noise <= 0:
        raise ValueError("the band holds no noise at all, so the record is not a modulator's")

    # a spur spreads over three bins in the Hann window, like the tone
    spread = np.convolve(power, np.ones(3), mode="same")[: top + 1]
    spread[np.maximum(signal_bins.min() - 1, 0): signal_bins.max() + 2] = 0
    spread[: DC_BINS + 1] = 0
    spur = spread.max()
    return 10 * np.log10(signal / noise), 10 * np.log10(signal / spur)


def dynamic_range(levels_dbfs, sndr_db, below=-30.0):
    """Input range from full scale down to the level where SNDR would be 0 dB,
    extrapolated from the levels at or below `below` dBFS."""
    levels_dbfs = np.asarray(levels_dbfs, float)
    sndr_db = np.asarray(sndr_db, float)
    low = levels_dbfs <= below
    if levels_dbfs.shape != sndr_db.shape or low.sum() < 2:
        raise ValueError(f"the dynamic range needs two levels at or below {below} dBFS")
    return float(np.median(sndr_db[low] - levels_dbfs[low]))
