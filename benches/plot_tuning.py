#!/usr/bin/env python3
import csv
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

N_THERM = 255
RANGE_GHZ = (3.17, 3.33)


def read_ends(path):
    ends = {}
    with open(path) as fh:
        for row in csv.DictReader(fh):
            ends[(int(row["band"]), int(row["code"]))] = float(row["f_ghz"])
    bands = sorted({band for band, _ in ends})
    missing = [b for b in bands if (b, 0) not in ends or (b, N_THERM) not in ends]
    if len(bands) != 16 or missing:
        sys.exit(f"error: {path} does not hold all 16 bands at fine codes 0 and {N_THERM}")
    return bands, ends


def read_figures(path, names):
    figures = {}
    with open(path) as fh:
        for line in fh:
            name, sep, value = line.partition(" = ")
            if sep and name in names:
                figures[name] = float(value)
    missing = [n for n in names if n not in figures]
    if missing:
        sys.exit(f"error: {path} prints no {', '.join(missing)}")
    return figures


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_tuning.py RUN_DIR OUT.png")
    run_dir, out = sys.argv[1:]
    tuning = os.path.join(run_dir, "tuning.csv")
    log = os.path.join(run_dir, "command.log")
    for path in (tuning, log):
        if not os.path.exists(path):
            sys.exit(f"error: {path} is missing: run `signoff sim signoff/korclk.toml vco --corner tt`")
    bands, ends = read_ends(tuning)
    kvp = read_figures(log, ("kvp_mhz_per_v", "kvp_band", "kvp_code", "kvp_f_ghz"))
    corner = os.path.basename(os.path.normpath(run_dir))

    fig, ax = plt.subplots(figsize=(6.0, 3.6))
    for band in bands:
        low, high = ends[(band, 0)], ends[(band, N_THERM)]
        ax.plot([band, band], [low, high], color="tab:blue", lw=5, solid_capstyle="butt")
        ax.plot([band, band], [low, high], ls="none", marker="_", color="k", ms=8)
    for level in RANGE_GHZ:
        ax.axhline(level, color="tab:red", lw=0.8, ls="--")
    ax.plot([kvp["kvp_band"]], [kvp["kvp_f_ghz"]], marker="o", color="tab:orange", ms=5)
    ax.annotate(f"Kvp {kvp['kvp_mhz_per_v']:.1f} MHz/V\n(band {kvp['kvp_band']:.0f}, "
                f"code {kvp['kvp_code']:.0f}, {kvp['kvp_f_ghz']:.4f} GHz)",
                (kvp["kvp_band"], kvp["kvp_f_ghz"]), xytext=(-110, 30), textcoords="offset points",
                fontsize=7, arrowprops=dict(arrowstyle="-", lw=0.6))
    for band in (bands[0], bands[-1]):
        ax.annotate(f"{ends[(band, 0)]:.3f} to\n{ends[(band, N_THERM)]:.3f} GHz",
                    (band, ends[(band, 0)]), xytext=(0, -6), textcoords="offset points",
                    ha="center", va="top", fontsize=7)

    ax.set_xlabel(f"band code (each bar spans fine code 0 to {N_THERM})")
    ax.set_ylabel("oscillation frequency (GHz)")
    ax.set_title(f"VCO tuning at {corner}, vctl = VDD/2 (dashed: required {RANGE_GHZ[0]} to "
                 f"{RANGE_GHZ[1]} GHz)", fontsize=9)
    ax.set_xticks(bands)
    ax.set_xlim(bands[0] - 1, bands[-1] + 1)
    ax.margins(y=0.15)
    ax.tick_params(labelsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
