#!/usr/bin/env python3
import os
import sys

import numpy as np

from waveforms import crossings, load
import vco

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from run import RunError, reduce_fine_bank  # noqa: E402

# a 0.1 fC kick is about the tank's kT/C noise (40 uV on 2.5 pF), so the growth from it is the
# start-up that the core alone would make
KICK_CHARGE = 0.1e-15
KICK_WIDTH = 10e-12
KICK_TIME = 1e-9
STOP = 70e-9
STEP = vco.STEP
GROWN_FRACTION = 0.9
MIN_SWING = 0.3
MIN_PERIODS = 2
MIN_BIAS_A = 30e-6

# band, fine code (all units off or on), divide ratio and whether the duty cycle is judged; band 0
# lies below 3 GHz at every corner, outside the 3.2 and 3.3 GHz of operation, so its duty is printed only
RUNS = [("crossing_low", 0, 0, 33, False), ("crossing_mid", 8, 0, 32, True),
        ("crossing_high", 15, 1, 32, True)]


# measurement

def envelope(t, vd):
    """Half the peak-to-peak of each whole period between rising zero crossings, at the period's end."""
    t = np.asarray(t, dtype=float)
    vd = np.asarray(vd, dtype=float)
    rise = crossings(t, vd, 0.0, True)
    ends, peaks = [], []
    for first, second in zip(rise[:-1], rise[1:]):
        period = vd[(t >= first) & (t < second)]
        ends.append(second)
        peaks.append(0.5 * (period.max() - period.min()))
    return np.array(ends), np.array(peaks)


def startup(t, vd, kick, settled=10, fraction=GROWN_FRACTION, min_swing=MIN_SWING):
    """Time from the kick until the envelope first reaches `fraction` of its mean over the last
    `settled` periods, and that mean; None for the time when the tank did not grow."""
    t = np.asarray(t, dtype=float)
    after = t >= kick
    ends, peaks = envelope(t[after], np.asarray(vd, dtype=float)[after])
    if len(peaks) < 2 * settled:
        return None, float(peaks[-settled:].mean()) if len(peaks) else 0.0
    final = float(peaks[-settled:].mean())
    if final < min_swing or peaks[-settled:].min() < fraction * final:
        return None, final
    return float(ends[np.argmax(peaks >= fraction * final)] - kick), final


def period_counts(clock_edges, divided_edges):
    """Clock rising edges inside each divided period (after the first edge, up to the next)."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if len(divided_edges) < 2:
        raise ValueError("fewer than two divided edges")
    return [int(((clock_edges > a) & (clock_edges <= b)).sum())
            for a, b in zip(divided_edges[:-1], divided_edges[1:])]


def duty_error(duties):
    if not duties or not all(np.isfinite(duties)):
        raise ValueError("no duty cycle to judge")
    return max(abs(d - 50.0) for d in duties)


# decks

def deck(header, netlist, vdd, band, fine_on, ratio, name):
    bands = [f"Vb{bit} b{bit} 0 {vdd if (band >> bit) & 1 else 0.0}" for bit in range(4)]
    fine = [f"Vfine fine 0 {vdd if fine_on else 0.0}"]
    lines = vco.preamble(header, netlist, f"start-up, band {band}, divide by {ratio}", bands, fine,
                         " ".join(["fine"] * vco.N_THERM), "{vdd/2}")
    amplitude = KICK_CHARGE / KICK_WIDTH
    mod = "vdig" if ratio == 32 else "0"
    out = []
    for line in lines:
        if line.startswith("Xdiv "):
            line = f"Xdiv ckdiv {mod} div divb vdig 0 divider"
        elif line.startswith("Ik "):
            line = f"Ik outp outn pulse(0 {amplitude:.4e} {KICK_TIME:.4e} 1p 1p {KICK_WIDTH:.1e} 1)"
        elif line.startswith("* a 1 pC kick") or line.startswith("* from a small one"):
            continue
        out.append(line)
    tail = "@m.xvco.xcore.xmt.msky130_fd_pr__nfet_01v8[id]"
    diode = "@m.xvco.xcore.xmd.msky130_fd_pr__nfet_01v8[id]"
    out += [f".save v(outp) v(outn) v(ckp) v(ckn) v(ckdiv) v(div) {tail} {diode}",
            ".control", "set num_threads=1", "set wr_singlescale",
            f"tran 1p {STOP:.4e} 0 {STEP:.1e}",
            f"wrdata {name}.txt v(outp)-v(outn) v(ckp) v(ckn) v(ckdiv) v(div) {tail} {diode}",
            "quit", ".endc", ".end"]
    return "\n".join(out) + "\n"


# runs

def bench():
    header, netlist, workdir, vdd = vco.environment()
    os.makedirs(workdir, exist_ok=True)
    for name in os.listdir(workdir):
        if name.startswith("crossing_") and name.endswith((".sp", ".log", ".txt", ".spice")):
            os.remove(os.path.join(workdir, name))

    # every unit of the fine bank shares one bit here, so they merge into one per side and state
    decks = []
    for name, band, fine_on, ratio, judged in RUNS:
        reduced = {"netlist": netlist, "dir": workdir}
        if fine_on:
            reduce_fine_bank(reduced, vco.N_THERM, vco.N_THERM - 1, name + "_bank.spice")
        else:
            reduce_fine_bank(reduced, 0, -1, name + "_bank.spice")
        decks.append((name, deck(header, reduced["netlist_run"], vdd, band, fine_on, ratio, name)))
    vco.run_decks(decks, workdir)

    times, swings, duties, miscounts = [], {}, [], 0
    for name, band, fine_on, ratio, judged in RUNS:
        data = load(workdir, name, 8, STOP)
        t = data[:, 0]
        bias = data[-1, 7]
        if bias < MIN_BIAS_A:
            raise RuntimeError(f"{name}: the bias gives {bias * 1e6:.1f} uA, not running")
        grown, swing = startup(t, data[:, 1], KICK_TIME)
        if grown is None:
            raise RuntimeError(f"{name}: the core did not start (envelope {swing:.3f} V after "
                               f"{(STOP - KICK_TIME) * 1e9:.0f} ns)")
        times.append(grown)
        swings[name] = swing
        late = (t[-1] - 8e-9, t[-1])
        own = [vco.duty(t, data[:, k], vdd / 2, *late) for k in (2, 3, 4)]
        if judged:
            duties += own
        clock = crossings(t, data[:, 4], vdd / 2, True)
        divided = crossings(t, data[:, 5], vdd / 2, True)
        counts = period_counts(clock, divided[divided >= KICK_TIME + grown])
        if len(counts) < MIN_PERIODS:
            raise RuntimeError(f"{name}: {len(counts)} whole divided periods after the start-up")
        wrong = [c for c in counts if c != ratio]
        miscounts += len(wrong)
        print(f"# {name}: band {band}, divide by {ratio}, start-up {grown * 1e9:.2f} ns, "
              f"swing {swing:.3f} V, duty {' '.join(f'{d:.2f}' for d in own)} %, periods {counts}")

    print(f"startup_ns = {max(times) * 1e9:.2f}")
    print(f"swing_vpk_diff = {swings['crossing_mid']:.3f}")
    print(f"swing_min_vpk_diff = {min(swings.values()):.3f}")
    print(f"duty_error_pct = {duty_error(duties):.2f}")
    print(f"miscounts = {miscounts}")


def main():
    try:
        bench()
    except (RuntimeError, ValueError, RunError) as error:
        sys.exit(f"crossing bench: {error}")


if __name__ == "__main__":
    main()
