import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names {names}")
    try:
        rows = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable sample ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise WaveformError(f"{path}: rows do not have {len(names)} columns")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path}: a sample is not a finite number")
    columns = dict(zip(names, rows.T))
    time = columns.get("time")
    if time is None:
        raise WaveformError(f"{path}: no time column")
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return columns


def column(columns, name):
    key = name.lower()
    if key not in columns:
        raise WaveformError(f"no waveform {name} (have {', '.join(sorted(columns))})")
    return columns[key]


def is_number(value):
    return isinstance(value, (int, float)) and math.isfinite(value)
