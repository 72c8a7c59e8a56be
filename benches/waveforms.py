import os

import numpy as np


def load(workdir, name, columns, stop):
    """wrdata output of run `name`: every column there and the transient run to its end."""
    path = os.path.join(workdir, name + ".txt")
    if not os.path.exists(path):
        raise RuntimeError(f"{name}: no waveform written (see {name}.log)")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != columns:
        raise RuntimeError(f"{name}: {data.shape[1]} columns, expected {columns}")
    if data[-1, 0] < 0.999 * stop:
        raise RuntimeError(f"{name}: the transient stopped at {data[-1, 0]:.4e} s")
    return data

def crossings(t, y, level=0.0, rising=True):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise ValueError("time and signal must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("signal holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    a = y[:-1] - level
    b = y[1:] - level
    i = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    return t[i] + (t[i + 1] - t[i]) * a[i] / (a[i] - b[i])
