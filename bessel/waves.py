"""Reading of ngspice wrdata files."""

from pathlib import Path

import numpy as np


class WaveError(RuntimeError):
    """A simulator output file is missing or cannot be read."""


def read_columns(path, columns):
    """Return the numeric columns of a wrdata file as a 2-D array with one row per point."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != columns:
            raise WaveError(f"{path}:{number}: {len(values)} columns where {columns} were expected")
        rows.append(values)

    if len(rows) < 2:
        raise WaveError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: holds a value that is not finite")
    return data


def read_signal(path):
    """Return (x, y) of a file written by `wrdata FILE v(a,b)`: x then y."""
    data = read_columns(path, 2)
    return data[:, 0], data[:, 1]


def read_complex(path):
    """Return (frequency, response) of a file written by `wrdata FILE v(a,b)` after an AC run."""
    data = read_columns(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]
