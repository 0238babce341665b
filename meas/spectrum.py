"""SNDR of a code stream over the signal band"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from meas import codes as codestream
from meas import wrdata

SAMPLE_RATE = 640e3
TONE = 1e3
BAND = 5e3
SETTLING = 64
BLOCKS = 8
HARMONICS = (2, 3)


def hann(count):
    """Periodic Hann window of a record of count samples."""
    return np.hanning(count + 1)[:-1]


def spectrum(samples):
    """One-sided power spectrum of a record through a Hann window."""
    samples = np.asarray(samples, dtype=float)
    samples = samples - samples.mean()
    return np.abs(np.fft.rfft(samples * hann(len(samples)))) ** 2


def checked(samples):
    """The record as a float array, failing on a record that can't be a code stream."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise ValueError("the record is not a row of finite samples")
    if len(samples) and np.ptp(samples) == 0:
        raise ValueError("the record never changes, so it holds no tone")
    return samples


def sndr(samples, sample_rate=SAMPLE_RATE, tone=TONE, band=BAND):
    """SNDR in dB of a record that holds a whole number of tone periods.

    A Hann window leaves a coherent tone in exactly three bins, m - 1 to
    m + 1, which are summed as the signal. Noise and distortion are the
    other bins of the band, from bin 2 up, because bins 0 and 1 hold the
    window's copy of any offset. The mean is taken out first, because with
    two periods its window copy would fall into the signal's lower bin.
    A record of one period is read by single_period_sndr.
    """
    samples = checked(samples)
    count = len(samples)
    periods = count * tone / sample_rate
    if abs(periods - round(periods)) > 1e-9 or round(periods) < 1:
        raise ValueError(f"{count} samples hold {periods:g} tone periods; a whole number is needed")
    m = round(periods)
    if m == 1:
        return single_period_sndr(samples, sample_rate, band)
    top = int(np.floor(band * count / sample_rate))
    power = spectrum(samples)
    signal = power[m - 1:m + 2].sum()
    noise_bins = [k for k in range(2, top + 1) if abs(k - m) > 1]
    if not noise_bins:
        raise ValueError("the band holds no bin outside the signal")
    noise = power[noise_bins].sum()
    if noise <= 0:
        return float("inf")
    return 10 * np.log10(signal / noise)


def fit_tone(samples, periods=1):
    """Fit of the mean, the tone and its second and third harmonics to a record.

    The fit is weighted by the Hann window, which keeps the shaped noise's
    jump at the record's ends out of the fitted tone. Those weights also tie
    each bin to its neighbours, so the harmonics are fitted with the tone
    rather than left to pull it. Returns the tone's power, the harmonics'
    power, the residual after the tone and the mean, and the harmonics.
    """
    samples = checked(samples)
    count = len(samples)
    phase = 2 * np.pi * periods * np.arange(count) / count
    columns = [np.ones(count)]
    for order in (1, *HARMONICS):
        columns += [np.sin(order * phase), np.cos(order * phase)]
    basis = np.column_stack(columns)
    weight = np.sqrt(hann(count))
    fit, *_ = np.linalg.lstsq(basis * weight[:, None], samples * weight, rcond=None)
    tone = (fit[1] ** 2 + fit[2] ** 2) / 2
    harmonics = np.sum(fit[3:] ** 2) / 2
    return tone, harmonics, samples - basis[:, :3] @ fit[:3], basis[:, 3:] @ fit[3:]


def single_period_sndr(samples, sample_rate=SAMPLE_RATE, band=BAND):
    """SNDR in dB of a record of exactly one tone period.

    With one period the tone sits in bin 1 beside the mean and its second
    and third harmonics in bins 2 and 3, whose Hann copies overlap. Their
    powers therefore come from fit_tone, and the noise is the Hann spectrum
    of what the fit leaves, from bin 2 to the band edge, scaled so that
    white noise reads its share of the variance. A white floor reads about
    0.4 dB low this way, and a harmonic reads its own power.
    """
    samples = checked(samples)
    count = len(samples)
    top = int(np.floor(band * count / sample_rate))
    if top < max(HARMONICS):
        raise ValueError("the band does not reach the fitted harmonics")
    signal, distortion, residual, harmonics = fit_tone(samples)
    power = spectrum(residual - harmonics)
    noise = 2 * power[2:top + 1].sum() / (count * np.sum(hann(count) ** 2))
    if noise + distortion <= 0:
        return float("inf")
    return 10 * np.log10(signal / (noise + distortion))


def block_means(samples, blocks=BLOCKS):
    """Means of the residual after the tone and the mean, over equal blocks of the record."""
    periods = round(len(samples) * TONE / SAMPLE_RATE)
    _, _, residual, _ = fit_tone(samples, periods)
    return np.array([block.mean() for block in np.array_split(residual, blocks)])


def record(levels, settling=SETTLING, sample_rate=SAMPLE_RATE, tone=TONE):
    """The longest record after the settling samples that holds whole tone periods."""
    per_period = sample_rate / tone
    usable = len(levels) - settling
    periods = int(usable // per_period)
    if periods < 1:
        raise ValueError(f"{len(levels)} samples leave less than one tone period after {settling} settling samples")
    return np.asarray(levels[settling:settling + int(round(periods * per_period))])


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the code stream a bench wrote")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--table", default="typ_logic.txt", help="logic table with p1, c2, c1, c0")
    parser.add_argument("--plot", help="write the spectrum as a PNG here")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    table = Path(args.dir) / args.table

    print(f"reading codes from {table}", flush=True)
    stream, _ = codestream.read(table)
    samples = record(codestream.level(stream))
    print(f"record: {len(samples)} samples after {SETTLING} settling samples", flush=True)
    wrdata.figure("samples", len(samples))
    wrdata.figure("sndr_db", sndr(samples), digits=5)

    # show any start-up tail
    means = " ".join(f"{mean:+.1e}" for mean in block_means(samples))
    print(f"residual block means over {BLOCKS} blocks of {len(samples) // BLOCKS} samples (full scale 1): {means}", flush=True)

    if args.plot:
        plot(samples, args.plot)
    return 0


def plot(samples, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = spectrum(samples)
    full_scale = (hann(len(samples)).sum() / 2) ** 2
    frequency = np.arange(len(power)) * SAMPLE_RATE / len(samples)
    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.8)
    axes.axvline(BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-160, 10)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    print(f"spectrum written to {path}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
