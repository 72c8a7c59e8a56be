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
