#!/usr/bin/env python3
import csv
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    src = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/korclk.sim.vco/spec/vco/tt/tuning.csv"
    dst = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/tuning_tt.png"
    f = {}
    with open(src) as fh:
        for row in csv.DictReader(fh):
            f[(int(row["band"]), int(row["code"]))] = float(row["f_ghz"])
    bands = sorted({b for b, _ in f})
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for b in bands:
        lo, hi = f[(b, 0)], f[(b, 255)]
        ax.plot([b, b], [lo, hi], color="tab:blue", lw=5, solid_capstyle="butt")
        ax.plot([b], [lo], marker="_", color="k", ms=8)
        ax.plot([b], [hi], marker="_", color="k", ms=8)
    for y in (3.17, 3.33):
        ax.axhline(y, color="tab:red", lw=0.8, ls="--")
    ax.axhline(3.2, color="0.5", lw=0.6, ls=":")
    ax.axhline(3.3, color="0.5", lw=0.6, ls=":")
    ax.set_xlabel("band code (fine code 0 to 255 in each bar)")
    ax.set_ylabel("f (GHz)")
    ax.set_title("VCO tuning, tt, vctl = VDD/2 (red: required 3.17-3.33 GHz)", fontsize=9)
    ax.set_xticks(bands)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(dst)
    print(f"wrote {dst}")


if __name__ == "__main__":
    main()
