#!/usr/bin/env python3
"""Phase error, vctl and fine code of a loop run against reference cycles.

    python3 model/plot_lock.py RUN_DIR OUT.png
"""
import os
import sys

import numpy as np


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py RUN_DIR OUT.png")
    run_dir, out = sys.argv[1:]
    path = os.path.join(run_dir, "lock_trace.csv")
    if not os.path.exists(path):
        sys.exit(f"error: {path} is missing: run `make lock` first")
    d = np.genfromtxt(path, delimiter=",", names=True)
    if d.dtype.names is None or "vctl_mean_v" not in d.dtype.names or len(d) < 50:
        sys.exit(f"error: {path} does not hold a whole run with each cycle's mean vctl")
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import cosim
    import run as loop_run
    trace = cosim.read_acc_trace(run_dir, loop_run.F_BITS)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(3, 1, figsize=(7, 6.5), sharex=True)

    settled = d["phase_error_ps"][-loop_run.SETTLED_LAST:].mean()
    ax[0].plot(d["cycle"], d["phase_error_ps"], ".-", ms=3)
    ax[0].axhspan(settled - 5, settled + 5, color="g", alpha=0.15, label="settled value +-5 ps")
    ax[0].set_ylabel("phase error (ps)")
    ax[0].legend(loc="upper right", fontsize=8)

    ax[1].plot(d["cycle"], d["vctl_mean_v"] * 1e3, ".-", ms=3)
    ax[1].set_ylabel("vctl, cycle mean (mV)")

    t0 = d["t_ns"][0]
    ax[2].step((trace["t"] * 1e9 - t0) / 10.0, trace["code"], where="post")
    ax[2].set_xlim(d["cycle"][0] - 1, d["cycle"][-1] + 1)
    ax[2].set_ylabel("fine code (LSB)")
    ax[2].set_xlabel("reference cycles from the 50 ps start")

    fig.suptitle(os.path.basename(os.path.normpath(run_dir)) + ": loop from a 50 ps start, tracking gear")
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
