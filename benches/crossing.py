#!/usr/bin/env python3
import os
import re
import subprocess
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
# the tank's frequency is read over the last 8 ns of each run, at least 20 periods of band 0
FREQ_WINDOW = 8e-9

# the bias's two loops (beta multiplier on vgn and vgp, V/R loop on vgr, x and oa) each have a
# zero-current state, so the whole deck's operating point can fail (ss, 1.71 V, -40 C with resistors
# and capacitors low) and ngspice then runs 10 us of transient operating point at 6 ps. The bias and
# the filter alone settle in one operating point, whose five node voltages become the nodeset.
BIAS_NODES = ("vgn", "vgp", "vgr", "x", "oa")

# band, fine code (all units off or on), divide ratio and whether the duty cycle is judged
# band 0 lies below 3 GHz at every corner, so its duty is printed only. Band 0 with every unit off and
# band 15 with every unit on are the ends of the tuning range and bound the range rows at the crossings.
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

def bias_deck(header, netlist):
    """The bias with the filter that makes vmid, its outputs loaded by diodes as the core's and
    the pump's mirrors load them, and an operating point that prints the bias's inner nodes."""
    return "\n".join([
        "* korclk crossing bench: the bias's operating point",
        f".include {header}",
        f".include {netlist}",
        "Vana vana 0 {vdd}",
        "Xbias vana vmid ibv ibc vana 0 bias",
        ".nodeset v(xbias.vgn)=0.8 v(xbias.vgp)=0.45",
        "XMcp ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "* the core's mirror diode (vco_core XMd)",
        "XMv ibv ibv 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
        "Xlf vctl vmid vana 0 lf_prop",
        "Vctl vctl 0 {vdd/2}",
        ".control",
        "set num_threads=1",
        "op",
        "print " + " ".join(f"v(xbias.{node})" for node in BIAS_NODES),
        "quit",
        ".endc",
        ".end"]) + "\n"


def parse_bias(text):
    """Node voltages printed by the bias deck, or an error naming the missing ones."""
    found = {}
    for node in BIAS_NODES:
        match = re.search(rf"^v\(xbias\.{node}\)\s*=\s*(\S+)", text, re.M)
        if match:
            found[node] = float(match.group(1))
    missing = [node for node in BIAS_NODES if node not in found]
    if missing:
        raise RuntimeError(f"the bias's operating point gave no {', '.join(missing)}")
    return found


def bias_nodeset(header, netlist, workdir):
    path = os.path.join(workdir, "crossing_bias.sp")
    with open(path, "w") as fh:
        fh.write(bias_deck(header, netlist))
    run = subprocess.run(["ngspice", "-b", "crossing_bias.sp"], cwd=workdir, text=True,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    with open(os.path.join(workdir, "crossing_bias.log"), "w") as fh:
        fh.write(run.stdout)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed on crossing_bias (exit {run.returncode}, "
                           "see crossing_bias.log)")
    nodes = parse_bias(run.stdout)
    return ".nodeset " + " ".join(f"v(xbias.{node})={nodes[node]:.5f}" for node in BIAS_NODES)


def deck(header, netlist, vdd, band, fine_on, ratio, name, nodeset):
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
        elif line.startswith(".nodeset v(xbias."):
            line = nodeset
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

    nodeset = bias_nodeset(header, netlist, workdir)
    print(f"# bias operating point: {nodeset}")

    # every unit of the fine bank shares one bit here, so they merge into one per side and state
    decks = []
    for name, band, fine_on, ratio, judged in RUNS:
        reduced = {"netlist": netlist, "dir": workdir}
        if fine_on:
            reduce_fine_bank(reduced, vco.N_THERM, vco.N_THERM - 1, name + "_bank.spice")
        else:
            reduce_fine_bank(reduced, 0, -1, name + "_bank.spice")
        decks.append((name, deck(header, reduced["netlist_run"], vdd, band, fine_on, ratio, name,
                                 nodeset)))
    vco.run_decks(decks, workdir)

    times, swings, freqs, duties, miscounts = [], {}, {}, [], 0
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
        freqs[name] = vco.trap_corrected(vco.frequency(t, data[:, 1], t[-1] - FREQ_WINDOW, t[-1]),
                                         STEP)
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
              f"swing {swing:.3f} V, {freqs[name] / 1e9:.4f} GHz, duty {' '.join(f'{d:.2f}' for d in own)} %, periods {counts}")

    print(f"startup_ns = {max(times) * 1e9:.2f}")
    print(f"swing_vpk_diff = {swings['crossing_mid']:.3f}")
    print(f"swing_min_vpk_diff = {min(swings.values()):.3f}")
    print(f"duty_error_pct = {duty_error(duties):.2f}")
    print(f"band_low_ghz = {freqs['crossing_low'] / 1e9:.4f}")
    print(f"band_high_ghz = {freqs['crossing_high'] / 1e9:.4f}")
    print(f"miscounts = {miscounts}")


def main():
    try:
        bench()
    except (RuntimeError, ValueError, RunError) as error:
        sys.exit(f"crossing bench: {error}")


if __name__ == "__main__":
    main()
