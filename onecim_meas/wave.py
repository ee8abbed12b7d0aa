"""Reading ngspice wrdata files and finding edges in them.

wrdata writes one row a time point and, for every saved vector, two columns:
its scale (time) and its value. Anything else -- a missing file, no rows, a
row of another length, text that is no number, time that does not rise --
is a garbled waveform and raises WaveformError: a figure is never taken from
such a file.
"""
import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """The waveform is missing or garbled."""


def read_wrdata(path, names):
    """Return {name: (t, v)} for the vectors written, in order, as `names`."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    rows = []
    for lineno, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(x) for x in line.split()]
        except ValueError:
            raise WaveformError(f"{path}:{lineno}: not a row of numbers: {line[:60]!r}")
        if len(row) != 2 * len(names):
            raise WaveformError(
                f"{path}:{lineno}: {len(row)} columns, expected {2 * len(names)} for {names}")
        if not all(math.isfinite(x) for x in row):
            raise WaveformError(f"{path}:{lineno}: a value is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    data = np.array(rows)
    out = {}
    for i, name in enumerate(names):
        t, v = data[:, 2 * i], data[:, 2 * i + 1]
        if np.any(np.diff(t) <= 0):
            raise WaveformError(f"{path}: time of {name} does not rise")
        out[name] = (t, v)
    return out


def crossings(t, v, level, edge):
    """Times where v crosses level, rising ('rise') or falling ('fall'), by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t = np.asarray(t, float)
    d = np.asarray(v, float) - level
    if edge == "rise":
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def value_at(t, v, ts):
    """v interpolated at the times ts, which must lie inside the record."""
    ts = np.atleast_1d(np.asarray(ts, float))
    if ts.size and (ts.min() < t[0] or ts.max() > t[-1]):
        raise WaveformError("a sample time lies outside the waveform")
    return np.interp(ts, t, v)
