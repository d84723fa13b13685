# ==============================================================================
# waves.py  Readers of ngspice waveform and table files
# ==============================================================================

import math
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    """A waveform or table file that cannot give a figure."""


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def read_table(path, columns=None):
    """Read a header line of names and rows of numbers into arrays by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")

    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveError(f"{path}: empty file")

    names = lines[0][1]
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated column name in {' '.join(names)}")
    if len(lines) < 2:
        raise WaveError(f"{path}: no rows after the header")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, "
                            f"header has {len(names)} (file cut short?)")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise WaveError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise WaveError(f"{path}:{number}: {field!r} is not finite")
            row.append(value)
        rows.append(row)
    data = np.array(rows)

    wanted = names if columns is None else list(columns)
    missing = [name for name in wanted if name not in names]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)} "
                        f"(has {' '.join(names)})")
    return {name: data[:, names.index(name)] for name in wanted}


def read_wave(path, columns, scale="time"):
    """Read a wrdata file whose first column is a non-decreasing scale."""
    table = read_table(path)
    first = next(iter(table))
    if first != scale:
        raise WaveError(f"{path}: first column is {first}, expected {scale}")

    steps = np.diff(table[scale])
    if np.any(steps < 0):
        where = int(np.argmax(steps < 0)) + 1
        raise WaveError(f"{path}: {scale} runs backwards after data row {where}")

    missing = [name for name in columns if name not in table]
    if missing:
        raise WaveError(f"{path}: no column {', '.join(missing)} "
                        f"(has {' '.join(table)})")
    return {name: table[name] for name in [scale, *columns]}


# ------------------------------------------------------------------------------
# Sampling
# ------------------------------------------------------------------------------

def sample(t, y, times):
    """Linear interpolation of y at times, which must lie inside t."""
    times = np.atleast_1d(np.asarray(times, dtype=float))
    outside = (times < t[0]) | (times > t[-1])
    if np.any(outside):
        raise WaveError(f"sample time {times[outside][0]:.6g} s lies outside "
                        f"the waveform ({t[0]:.6g} to {t[-1]:.6g} s)")
    return np.interp(times, t, y)
