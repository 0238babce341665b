"""Reader for ngspice wrdata tables"""

import math
from pathlib import Path

import numpy as np


class BadTable(ValueError):
    """A table that is missing, empty or not in wrdata's form."""


def read(path):
    """Read a table written with wr_singlescale and wr_vecnames set.

    Returns a dict from vector name to numpy array; the first column is
    returned under its own name (time or frequency). A name that heads
    two neighbouring columns is a complex vector (real, imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise BadTable(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BadTable(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BadTable(f"{path}: {error}") from None
    if rows.shape[1] != len(names):
        raise BadTable(f"{path}: {rows.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise BadTable(f"{path}: a value is not finite")

    # pair up repeated names as complex columns
    table, column = {names[0]: rows[:, 0]}, 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def column(table, name, path="table"):
    """One vector of a table, failing plainly where it is missing."""
    if name not in table:
        raise BadTable(f"{path}: no vector {name} (has {', '.join(table)})")
    return table[name]


def figure(name, value, digits=6):
    """Print a figure as signoff reads it; a value that is not finite is an error."""
    if value is None or not math.isfinite(value):
        raise BadTable(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)
