"""Reading the waveform tables that the benches write with ngspice's wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform table is missing, empty or garbled."""


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform table")
    lines = path.read_text().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty waveform table")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    data = np.array(rows)
    table = {_plain(name): data[:, index] for index, name in enumerate(names)}
    if "time" not in table:
        raise WaveformError(f"{path}: no time column (names: {' '.join(names)})")
    if np.any(np.diff(table["time"]) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return table


def _plain(name):
    """v(hold_p) and hold_p name the same node voltage."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def column(table, name):
    try:
        return table[_plain(name)]
    except KeyError:
        raise WaveformError(f"no column {name} (there are: {' '.join(table)})") from None
