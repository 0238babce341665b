"""Sampled amplifier noise from a .noise density

ngspice has no periodic noise analysis, so the noise of the clocked
integrators is an estimate: the virtual ground's density from .noise with
the loop closed in P2 is taken as the noise that each capacitor carries away
when it leaves the node. Below half the event rate the density is kept as it
is; the noise above folds down and is spread evenly over the first Nyquist
zone, as white noise sampled well above its bandwidth does.
"""

import numpy as np


def check(freq, density):
    freq = np.asarray(freq, float)
    density = np.asarray(density, float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 4:
        raise ValueError("a noise density needs matching freq and density tables of four points or more")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise ValueError("the noise frequencies must be positive and rise")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise ValueError("a noise density is negative or not finite")
    return freq, density


def integral(freq, density, low, high):
    """Power of the density between low and high, log-log interpolated."""
    freq, density = check(freq, density)
    low, high = max(low, freq[0]), min(high, freq[-1])
    if high <= low:
        return 0.0
    grid = np.geomspace(low, high, 2000)
    return float(np.trapezoid(interpolate(freq, density, grid), grid))


def interpolate(freq, density, at):
    floor = 1e-40
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(np.maximum(density, floor))))


def aliased(freq, density, rate, grid):
    """One-sided density of the sampled sequence at the grid's frequencies."""
    freq, density = check(freq, density)
    nyquist = rate / 2
    kept = interpolate(freq, density, np.clip(grid, freq[0], nyquist))
    folded = integral(freq, density, nyquist, np.inf) / nyquist
    return kept + folded


def sequence(freq, density, rate, count, rng):
    """count samples at `rate` whose one-sided density is the aliased one."""
    bins = np.fft.rfftfreq(count, 1 / rate)
    shape = np.zeros_like(bins)
    shape[1:] = aliased(freq, density, rate, bins[1:])
    scale = np.sqrt(shape * rate * count / 4)
    spectrum = scale * (rng.standard_normal(len(bins)) + 1j * rng.standard_normal(len(bins)))
    return np.fft.irfft(spectrum, count)
