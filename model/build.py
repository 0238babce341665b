"""The model's circuit from the netlist's capacitors and the block runs"""

import numpy as np

from model import loop, mim

NOISE_KEYS = ("ota1_noise", "ota2_noise")


class BlockError(ValueError):
    pass


def field(blocks, key, kind=None):
    if key not in blocks:
        raise BlockError(f"the block runs give no {key}")
    value = blocks[key]
    if kind is float:
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise BlockError(f"{key} = {value!r} is not a number") from None
        if not np.isfinite(value):
            raise BlockError(f"{key} is not finite")
    return value


def amplifier(blocks, key):
    """An OTA's transfer as the virtual-ground voltage for each output.

    The block runs give the differential input (INP - INN) that holds each
    differential output. The integrator feeds OUTP's own virtual ground to
    INN, so that voltage is the input's negative.
    """
    table = field(blocks, key)
    try:
        vout = np.asarray(table["vout"], float)
        vin = np.asarray(table["vin"], float)
    except (KeyError, TypeError, ValueError):
        raise BlockError(f"{key} has no numeric vout and vin tables") from None
    if vout.shape != vin.shape or vout.ndim != 1 or len(vout) < 5:
        raise BlockError(f"{key}: vout and vin must be tables of equal length")
    if not (np.all(np.isfinite(vout)) and np.all(np.isfinite(vin))):
        raise BlockError(f"{key} holds a value that is not finite")
    order = np.argsort(vout)
    vout, vground = vout[order], -vin[order]
    keep = np.concatenate(([True], np.diff(vout) > 0))
    vout, vground = vout[keep], vground[keep]
    centre = np.argmin(np.abs(vout))
    lo, hi = max(centre - 2, 0), min(centre + 2, len(vout) - 1)
    if hi == lo or (vground[hi] - vground[lo]) / (vout[hi] - vout[lo]) >= 0:
        raise BlockError(f"{key}: the output does not fall with the virtual ground, so the table's sign is wrong")
    return loop.Amplifier(vout, vground)


def density(blocks, key):
    table = field(blocks, key)
    try:
        freq = np.asarray(table["freq"], float)
        values = np.asarray(table["density"], float)
    except (KeyError, TypeError, ValueError):
        raise BlockError(f"{key} has no numeric freq and density tables") from None
    if freq.shape != values.shape or freq.ndim != 1 or len(freq) < 4:
        raise BlockError(f"{key}: freq and density must be tables of equal length")
    if np.any(~np.isfinite(values)) or np.any(values < 0) or np.any(np.diff(freq) <= 0):
        raise BlockError(f"{key}: a density is negative or not finite, or the frequencies don't rise")
    return freq, values


def drawn(units, unit_c, rng):
    """Total capacitance of one side's units, each with its own mismatch."""
    total = 0.0
    for size in units:
        deviation = rng.standard_normal() * mim.sigma(*size) if rng is not None else 0.0
        total += unit_c[size] * (1 + deviation)
    return total


def pair(sides, unit_c, rng):
    """The differential value of a P and N pair: the mean of the two sides."""
    return sum(drawn(side, unit_c, rng) for side in sides) / len(sides)


def circuit(caps, sar, signals, parasitic, unit_c, blocks, seeds, thermal=True):
    """One model circuit, a run for each seed; None stands for no mismatch."""
    values = {name: [] for name in list(caps) + ["sar_" + bit for bit in sar]}
    for seed in seeds:
        rng = np.random.default_rng(seed) if seed is not None else None
        for name, sides in caps.items():
            values[name].append(pair(sides, unit_c, rng))
        for bit, sides in sar.items():
            values["sar_" + bit].append(pair(sides, unit_c, rng))
    values = {name: np.array(v) for name, v in values.items()}

    residue = field(blocks, "settle_residue", float)
    if not 0 <= residue < 0.5:
        raise BlockError(f"settle_residue {residue} is not a fraction of a step")
    return loop.Circuit(
        cs=values["cs"], cf=values["cf"], cd=values["cd"], cp1=parasitic["cp1"],
        cs2=values["cs2"], cf2=values["cf2"], cp2=parasitic["cp2"],
        sar={bit: values["sar_" + bit] for bit in sar}, signals=signals,
        ota1=amplifier(blocks, "ota1_transfer"), ota2=amplifier(blocks, "ota2_transfer"),
        residue=residue, offset=field(blocks, "cmp_offset_v", float),
        temp_c=field(blocks, "temp_c", float), thermal=thermal,
    )
