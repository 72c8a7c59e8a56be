#!/usr/bin/env python3
"""Phase noise by source from a model run's phase_noise.csv.

    python3 model/plot_noise.py build/signoff/korclk.sim.model/spec/model/tt_ndiv_32/phase_noise.csv doc/plots/phase_noise_tt.png
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LABELS = dict(reference="reference floor", pump_filter="pump, bias and filter", vco="VCO devices",
              dsm="delta-sigma modulator", bang_bang="bang-bang dither", total="total")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_noise.py PHASE_NOISE_CSV PNG")
    with open(sys.argv[1]) as f:
        names = f.readline().strip().split(",")
    data = np.loadtxt(sys.argv[1], delimiter=",", skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "freq_hz" or len(data) < 10:
        sys.exit(f"{sys.argv[1]}: not a phase-noise table")
    sel = (data[:, 0] >= 1e4) & (data[:, 0] <= 5e7)

    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for i, name in enumerate(names[1:], start=1):
        style = dict(color="black", linewidth=2.0) if name == "total" else dict(linewidth=1.2)
        ax.semilogx(data[sel, 0], data[sel, i], label=LABELS.get(name, name), **style)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("phase noise (dBc/Hz)")
    ax.set_title("korclk output phase noise by source, estimate (tt, divide by 32)")
    ax.set_ylim(-170, -80)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
