#!/usr/bin/env python3
"""Phase noise by source from a model run's phase_noise.csv, with each source's rms jitter.

    python3 model/plot_noise.py RUN_DIR OUT.png
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = dict(reference="reference floor", pump_filter="pump, bias and filter", vco="VCO devices",
              dsm="delta-sigma modulator", bang_bang="bang-bang dither", total="total")
F_LOW, F_HIGH = 1e4, 5e7


def read_jitter(path, names):
    jitter = {}
    with open(path) as fh:
        for line in fh:
            name, sep, value = line.partition(" = ")
            if sep and name.startswith("jitter_") and name.endswith("_ps"):
                jitter[name[len("jitter_"):-len("_ps")]] = float(value)
    jitter["total"] = jitter.pop("rms", None)
    missing = [n for n in names if jitter.get(n) is None]
    if missing:
        sys.exit(f"error: {path} prints no jitter for {', '.join(missing)}")
    return jitter


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_noise.py RUN_DIR OUT.png")
    run_dir, out = sys.argv[1:]
    table = os.path.join(run_dir, "phase_noise.csv")
    log = os.path.join(run_dir, "command.log")
    for path in (table, log):
        if not os.path.exists(path):
            sys.exit(f"error: {path} is missing: run "
                     "`signoff sim signoff/korclk.toml model --corner tt --at ndiv=32`")
    corner, sep, ndiv = os.path.basename(os.path.normpath(run_dir)).partition("_ndiv_")
    if not sep:
        sys.exit(f"error: {run_dir} is not a model run's folder (CORNER_ndiv_N)")

    with open(table) as fh:
        names = fh.readline().strip().split(",")
    data = np.loadtxt(table, delimiter=",", skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "freq_hz" or len(data) < 10:
        sys.exit(f"error: {table} is not a phase-noise table")
    jitter = read_jitter(log, names[1:])
    shown = (data[:, 0] >= F_LOW) & (data[:, 0] <= F_HIGH)

    fig, ax = plt.subplots(figsize=(8.4, 4.0))
    for i, name in enumerate(names[1:], start=1):
        style = dict(color="black", linewidth=2.0) if name == "total" else dict(linewidth=1.2)
        label = f"{LABELS.get(name, name)}, {jitter[name]:.3f} ps"
        ax.semilogx(data[shown, 0], data[shown, i], label=label, **style)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("phase noise (dBc/Hz)")
    ax.set_title(f"korclk output phase noise by source at {corner}, divide by {float(ndiv):.0f}, "
                 "model estimate", fontsize=9)
    ax.set_xlim(F_LOW, F_HIGH)
    ax.set_ylim(-170, -80)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(title="rms jitter, 10 kHz to 50 MHz", title_fontsize=8, fontsize=8, loc="upper left",
              bbox_to_anchor=(1.02, 1.0))
    fig.tight_layout()
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
