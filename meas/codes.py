"""Output codes of the modulator from a bench's logic table"""

import numpy as np

from meas import wrdata


def levels(vector):
    """Logic levels of a bridged digital vector, split at half its swing."""
    high, low = np.max(vector), np.min(vector)
    if high - low < 0.5:
        raise wrdata.BadTable("a logic vector never swings, so it can't be read")
    return vector > (high + low) / 2


def read(path):
    """Codes 0..7, one per sample, and the times of the P1 edges that start the next sample.

    The table holds p1 and the code bits c2, c1, c0 at regular steps. CODE
    changes at the start of P2 and holds until the next P2, so the value on
    the step before each rising edge of P1 is the code of the sample that
    ends there.
    """
    table = wrdata.read(path)
    time = table[next(iter(table))]
    p1 = levels(wrdata.column(table, "p1", path))
    bits = [levels(wrdata.column(table, name, path)) for name in ("c2", "c1", "c0")]
    rising = np.flatnonzero(p1[1:] & ~p1[:-1]) + 1
    if len(rising) < 2:
        raise wrdata.BadTable(f"{path}: fewer than two samples")
    before = rising - 1
    codes = 4 * bits[0][before] + 2 * bits[1][before] + bits[2][before]
    return codes.astype(int), time[rising]


def level(codes):
    """The DAC level of each code, in units of Vr: (2k - 7)/7."""
    codes = np.asarray(codes)
    if np.any((codes < 0) | (codes > 7)):
        raise ValueError("a code lies outside 0..7")
    return (2 * codes - 7) / 7
