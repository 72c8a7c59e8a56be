#!/usr/bin/env python3
import os
import re
import subprocess
import sys

import numpy as np

from waveforms import crossings, load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from run import RunError, reduce_fine_bank  # noqa: E402

N_THERM = 255
F_COVER_HZ = 3.25e9
F_KVP_HZ = 3.2e9
# the off band switches settle through 40 kohm (tau up to 20 ns near 3.2 GHz), so the run that
# repeats vmid warms up for 80 ns; the sweep keeps 10 ns and about 1 MHz of drift common to both ends
WARMUP = 80e-9
SWEEP_WARMUP = 10e-9
MEASURE = 2.5e-9
SETTLE_CODE = 0.5e-9
STEP = 6e-12
EDGE = 30e-12
DV_KVP = 0.05
SEGMENT = 3.0e-9
REPEAT_TOLERANCE_HZ = 0.1e6
HALVES = [list(range(0, 16, 2)), list(range(1, 16, 2))]

# each stair visits its codes up and back down (c, c+1, c+2, c+1, c) in equal slots, so a linear
# drift leaves the steps alone. A curved drift would read the first step high, so the stairs warm up
# as long as the Kvp run.
STAIR_CODES = [0, 127, 253]
STAIR_WARMUP = WARMUP
STAIR_SETTLE = 1e-9
STAIR_SLOT = 6e-9
# a single-LSB step must rise by more than a quarter of the band's mean LSB
MIN_STEP_LSB = 0.25
# a stair's two visits to one code must agree as closely as the Kvp run's repeated point, or the
# stair measured a drift rather than the bank
STAIR_REPEAT_TOLERANCE_HZ = REPEAT_TOLERANCE_HZ

# a deck whose operating point fails can start with the bias in its zero-current state (ss, 1.71 V,
# -40 C), so each deck takes its nodeset from the bias's own operating point and must hold at least
# this fraction of that point's core current from its first instant to its first measurement
MIN_BIAS_FRACTION = 0.5
# the preamble's default, which the crossing bench replaces with its own
GUESS_NODESET = ".nodeset v(xbias.vgn)=0.8 v(xbias.vgp)=0.45"
DIODE = "@m.xvco.xcore.xmd.msky130_fd_pr__nfet_01v8[id]"

# simulators a corner runs at once
JOBS = int(os.environ.get("KORCLK_VCO_JOBS", "2"))


# measurement

def window(edges, start, stop):
    return edges[(edges >= start) & (edges <= stop)]


def frequency(t, v, start, stop, min_periods=6):
    rise = window(crossings(t, v, 0.0, True), start, stop)
    if len(rise) < min_periods + 1:
        raise ValueError(f"{len(rise)} rising crossings in {start:.3e}..{stop:.3e} s")
    return (len(rise) - 1) / (rise[-1] - rise[0])


def duty(t, v, level, start, stop, min_periods=4):
    rise = window(crossings(t, v, level, True), start, stop)
    fall = crossings(t, v, level, False)
    high = []
    for first, second in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} falling edges in one period")
        high.append((inside[0] - first) / (second - first))
    if len(high) < min_periods:
        raise ValueError(f"{len(high)} whole periods for the duty cycle")
    return 100.0 * float(np.mean(high))


def swing(t, vd, start, stop, min_periods=4):
    t = np.asarray(t, dtype=float)
    vd = np.asarray(vd, dtype=float)
    rise = window(crossings(t, vd, 0.0, True), start, stop)
    if len(rise) < min_periods + 1:
        raise ValueError(f"{len(rise)} rising crossings for the swing")
    peaks = []
    for first, second in zip(rise[:-1], rise[1:]):
        period = vd[(t >= first) & (t < second)]
        peaks.append(0.5 * (period.max() - period.min()))
    return float(np.mean(peaks))


def average(t, y, start, stop):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise ValueError("no samples to average")
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def check_order(ends):
    if len(ends) < 2:
        raise ValueError("fewer than two bands")
    for band, (low, high) in enumerate(ends):
        if not high > low:
            raise ValueError(f"band {band}: fine code {N_THERM} does not raise the frequency")
    for band in range(len(ends) - 1):
        if not ends[band + 1][0] > ends[band][0]:
            raise ValueError(f"band {band + 1} is not above band {band}")


def band_figures(ends):
    check_order(ends)
    mids = [0.5 * (low + high) for low, high in ends]
    steps = [mids[k + 1] - mids[k] for k in range(len(ends) - 1)]
    overlaps = [100.0 * (ends[k][1] - ends[k + 1][0]) / steps[k] for k in range(len(ends) - 1)]
    ranges = [high - low for low, high in ends]
    return mids, steps, overlaps, ranges


def coverage(ends, f_hold):
    """Ends of the continuous union of the bands' fine ranges that holds f_hold, each as
    (frequency, band, code)."""
    check_order(ends)
    spans = []
    for band, (low, high) in enumerate(ends):
        if spans and low <= spans[-1][1][0]:
            if high > spans[-1][1][0]:
                spans[-1][1] = (high, band, N_THERM)
        else:
            spans.append([(low, band, 0), (high, band, N_THERM)])
    for low, high in spans:
        if low[0] <= f_hold <= high[0]:
            return low, high
    raise ValueError(f"no band holds {f_hold / 1e9:.3f} GHz")


def kvp(f_down_first, f_up, f_down_second, dv):
    return (f_up - 0.5 * (f_down_first + f_down_second)) / (2.0 * dv)


def repeat_error(f_first, f_second):
    return f_second - f_first


def monotonic(codes, freqs, min_step=0.0):
    if len(codes) != len(freqs) or len(codes) < 2:
        raise ValueError("codes and frequencies must be equal lists of two or more")
    if any(b <= a for a, b in zip(codes, codes[1:])):
        raise ValueError("codes must rise")
    if not all(np.isfinite(freqs)):
        raise ValueError("a frequency is not a number")
    return all(b - a > min_step for a, b in zip(freqs, freqs[1:]))


def palindrome(first, count=3):
    """Codes of a stair that rises by one LSB count - 1 times and comes back down."""
    up = list(range(first, first + count))
    return up + up[-2::-1]


def revisits(sequence, freqs):
    """Each code that an up-and-down stair visits twice, with its second reading less its first."""
    if len(sequence) != len(freqs):
        raise ValueError("a stair needs one frequency a slot")
    half = len(sequence) // 2
    return [(sequence[k], freqs[-1 - k] - freqs[k]) for k in range(half)]


def bias_running(t, current, reference, instants, fraction=MIN_BIAS_FRACTION):
    """The first of `instants` at which the current is below `fraction` of `reference`, with the
    current there, or None when the bias runs at every one."""
    if not reference > 0:
        raise ValueError("the bias's operating point gives no core current")
    for instant in instants:
        value = float(np.interp(instant, t, current))
        if not value >= fraction * reference:
            return instant, value
    return None


def code_means(sequence, freqs):
    """Codes of an up-and-down stair in rising order and the mean frequency of each."""
    if len(sequence) != len(freqs) or len(sequence) < 3 or len(sequence) % 2 == 0:
        raise ValueError("a stair needs an odd number of slots, three or more, one frequency each")
    if list(sequence) != list(sequence)[::-1]:
        raise ValueError("the stair does not come back down the way it went up")
    half = len(sequence) // 2
    codes = list(sequence[:half + 1])
    if any(b - a != 1 for a, b in zip(codes, codes[1:])):
        raise ValueError("the stair must rise one code a slot")
    if not all(np.isfinite(freqs)):
        raise ValueError("a frequency is not a number")
    means = [0.5 * (freqs[k] + freqs[-1 - k]) for k in range(half)] + [freqs[half]]
    return codes, means


# decks

def trap_corrected(f, step):
    """Frequency of the tank that trapezoidal integration at a fixed step shows as f."""
    return np.tan(np.pi * f * step) / (np.pi * step)


def pwl(levels, start_level):
    """Source text for a level that changes at the given times: [(time, level), ...]."""
    points = [f"0 {start_level}"]
    before = start_level
    for time, level in levels:
        if level != before:
            points.append(f"{time:.4e} {before} {time + EDGE:.4e} {level}")
            before = level
    return f"pwl({' '.join(points)})" if len(points) > 1 else f"{start_level}"


def bit_sources(schedule, vdd):
    """Sources of t0..t254 for a code schedule [(time, code), ...] that starts at time 0."""
    lines = []
    for bit in range(N_THERM):
        levels = [(time, vdd if code > bit else 0.0) for time, code in schedule]
        lines.append(f"Vt{bit} t{bit} 0 {pwl(levels[1:], levels[0][1])}")
    return lines


def preamble(header, netlist, title, band_sources, fine_sources, tports, vctl,
             nodeset=GUESS_NODESET):
    lines = [f"* korclk vco bench: {title}",
             f".include {header}",
             f".include {netlist}",
             f".include {os.path.join(ROOT, 'cells', 'vco.spice')}",
             f".include {os.path.join(ROOT, 'cells', 'divider.spice')}",
             ".options method=trap",
             "",
             "* supplies; the node is not named vdd because ngspice would read the parameter",
             "Vsup vsup 0 {vdd}",
             "Vana vana 0 {vdd}",
             "Vdig vdig 0 {vdd}",
             "",
             "* bias and filter",
             "Xbias vana vmid ibv ibc vana 0 bias",
             "* the bias's nodes from its own operating point, because at ss and -40 C the deck's",
             "* can leave it in its zero-current state",
             nodeset,
             "XMcp ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58",
             "Xlf vctl vmid vana 0 lf_prop",
             f"Vctl vctl 0 {vctl}",
             "",
             "* codes"]
    lines += band_sources + fine_sources
    lines += ["Vdith dith 0 0",
              "",
              "* oscillator and its loads",
              f"Xvco outp outn ckp ckn ckdiv vctl ibv b0 b1 b2 b3 {tports} dith vsup 0 vco",
              "Cckp ckp 0 50f",
              "Cckn ckn 0 50f",
              "Xdiv ckdiv vdig div divb vdig 0 divider",
              "Cdiv div 0 15f",
              "Cdivb divb 0 15f",
              "",
              "* a 1 pC kick starts the tank near its final swing, since at ss_hot it grows for 15 ns",
              "* from a small one",
              "Ik outp outn pulse(0 20m 0 10p 10p 40p 1)"]
    return lines


def sweep_plan():
    """Windows at code 0 and at full code, the time of the code change and the stop time."""
    low = (SWEEP_WARMUP, SWEEP_WARMUP + MEASURE)
    switch = low[1] + 0.1e-9
    high = (switch + SETTLE_CODE, switch + SETTLE_CODE + MEASURE)
    return low, high, switch, high[1] + 0.1e-9


def sweep_deck(header, netlist, vdd, bands, name, nodeset=GUESS_NODESET):
    low, high, switch, stop = sweep_plan()
    band_sources = [f"Vb{bit} b{bit} 0 {vdd if (bands[0] >> bit) & 1 else 0.0}" for bit in range(4)]
    fine = [f"Vfine fine 0 {pwl([(switch, vdd)], 0.0)}"]
    lines = preamble(header, netlist, "bands at both fine ends", band_sources, fine,
                     " ".join(["fine"] * N_THERM), "{vdd/2}", nodeset)
    lines += [f".save v(outp) v(outn) {DIODE}", ".control", "set num_threads=1",
              "set wr_singlescale"]
    for band in bands:
        lines += [f"alter vb{bit} dc = {vdd if (band >> bit) & 1 else 0.0}" for bit in range(4)]
        lines += [f"tran 1p {stop:.4e} 0 {STEP:.1e}",
                  f"wrdata {name}_{band}.txt v(outp)-v(outn) {DIODE}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", low, high, stop


def kvp_plan(vdd):
    """Segments of the settled oscillator (vmid, down, up, down, vmid) and the vctl source."""
    levels = [0.0, -DV_KVP, DV_KVP, -DV_KVP, 0.0]
    starts = [WARMUP + k * SEGMENT for k in range(len(levels))]
    vctl = pwl([(start, vdd / 2 + level) for start, level in zip(starts[1:], levels[1:])], vdd / 2)
    return starts, vctl


def band_lines(vdd, band):
    return [f"Vb{bit} b{bit} 0 {vdd if (band >> bit) & 1 else 0.0}" for bit in range(4)]


def kvp_deck(header, netlist, vdd, band, code, name, nodeset=GUESS_NODESET):
    starts, vctl = kvp_plan(vdd)
    stop = starts[-1] + SEGMENT + 0.1e-9
    lines = preamble(header, netlist, f"Kvp, band {band}, code {code}", band_lines(vdd, band),
                     bit_sources([(0.0, code)], vdd), " ".join(f"t{i}" for i in range(N_THERM)), vctl,
                     nodeset)
    tail = "@m.xvco.xcore.xmt.msky130_fd_pr__nfet_01v8[id]"
    lines += [f".save v(outp) v(outn) v(ckp) v(ckn) v(ckdiv) i(vsup) {tail} {DIODE}",
              ".control", "set num_threads=1", "set wr_singlescale",
              f"tran 1p {stop:.4e} 0 {STEP:.1e}",
              f"wrdata {name}.txt v(outp)-v(outn) v(outp)+v(outn) v(ckp) v(ckn) v(ckdiv) "
              f"i(vsup) {tail} {DIODE}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", starts, stop


def stair_plan(sequence):
    """Start of each slot of a stair, its counting windows and the stop time."""
    starts = [STAIR_WARMUP + k * STAIR_SLOT for k in range(len(sequence))]
    windows = [(start + STAIR_SETTLE, start + STAIR_SLOT) for start in starts]
    return starts, windows, starts[-1] + STAIR_SLOT + 0.1e-9


def stair_deck(header, netlist, vdd, band, sequence, name, nodeset=GUESS_NODESET):
    starts, windows, stop = stair_plan(sequence)
    schedule = [(0.0, sequence[0])] + list(zip(starts[1:], sequence[1:]))
    lines = preamble(header, netlist, f"fine steps from code {sequence[0]}, band {band}",
                     band_lines(vdd, band), bit_sources(schedule, vdd),
                     " ".join(f"t{i}" for i in range(N_THERM)), "{vdd/2}", nodeset)
    lines += [f".save v(outp) v(outn) {DIODE}", ".control", "set num_threads=1",
              "set wr_singlescale", f"tran 1p {stop:.4e} 0 {STEP:.1e}",
              f"wrdata {name}.txt v(outp)-v(outn) {DIODE}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows, stop


def stair_frequencies(t, vd, windows):
    return [trap_corrected(frequency(t, vd, *w), STEP) for w in windows]


def cvctl_deck(header, netlist, vdd, vcm, vpk_diff, f_hz, name):
    """The proportional varactor alone, its tank pins driven with the measured swing and common
    mode, while vctl ramps up and down by 2 dv."""
    period = 1.0 / f_hz
    ramp = 16 * period
    low, high = vdd / 2 - DV_KVP, vdd / 2 + DV_KVP
    lines = ["* korclk vco bench: capacitance of the proportional varactor at vctl",
             f".include {header}", f".include {netlist}",
             ".options method=trap",
             f"Vp outp 0 sin({vcm:.4f} {vpk_diff / 2:.4f} {f_hz:.6e})",
             f"Vn outn 0 sin({vcm:.4f} {-vpk_diff / 2:.4f} {f_hz:.6e})",
             f"Vc vctl 0 pwl(0 {low} {2 * period:.4e} {low} {2 * period + ramp:.4e} {high} "
             f"{2 * period + 2 * ramp:.4e} {low})",
             "Xvar outp outn vctl 0 varactor_prop",
             ".control", "set num_threads=1", "set wr_singlescale",
             f"tran 0.5p {2 * period + 2 * ramp:.4e} 0 {period / 100:.4e}",
             f"wrdata {name}.txt i(vc)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", 2 * period, ramp


def settled_figures(data, starts, vdd):
    """Figures of the settled run: Kvp with the drift removed, the repeated point, swing, common
    mode, duty cycles and supply currents."""
    t = data[:, 0]
    segment = [trap_corrected(frequency(t, data[:, 1], s + SETTLE_CODE, s + SEGMENT), STEP)
               for s in starts]
    first = (starts[0], starts[0] + SEGMENT)
    return {"f": segment[0],
            "repeat": repeat_error(segment[0], segment[4]),
            "kvp": kvp(segment[1], segment[2], segment[3], DV_KVP),
            "swing": swing(t, data[:, 1], *first),
            "cm": 0.5 * average(t, data[:, 2], *first),
            "duty": [duty(t, data[:, k], vdd / 2, *first) for k in (3, 4, 5)],
            "supply": -average(t, data[:, 6], *first),
            "tail": average(t, data[:, 7], *first),
            "diode": average(t, data[:, 8], *first)}


# runs

def run_decks(decks, workdir, parallel=JOBS):
    """Write and run (name, text) decks, at most `parallel` at a time; fail on any error."""
    pending = list(decks)
    running = []
    while pending or running:
        while pending and len(running) < parallel:
            name, text = pending.pop(0)
            with open(os.path.join(workdir, name + ".sp"), "w") as fh:
                fh.write(text)
            log = open(os.path.join(workdir, name + ".log"), "w")
            proc = subprocess.Popen(["ngspice", "-b", name + ".sp"], stdout=log,
                                    stderr=subprocess.STDOUT, cwd=workdir)
            running.append((name, proc, log))
        name, proc, log = running.pop(0)
        code = proc.wait()
        log.close()
        if code != 0:
            raise RuntimeError(f"ngspice failed on {name} (exit {code}, see {name}.log)")




def bias_point(header, netlist, workdir):
    """Nodeset from the operating point of the bias and filter alone, and the core's current
    there."""
    # crossing imports this module at its top, so it is imported here
    from crossing import bias_deck, parse_bias, BIAS_NODES

    diode = "@m.xmv.msky130_fd_pr__nfet_01v8[id]"
    text = bias_deck(header, netlist)
    if "\nquit\n" not in text:
        raise RuntimeError("the crossing bench's bias deck has no quit to print before")
    run_decks([("vco_bias", text.replace("\nquit\n", f"\nprint {diode}\nquit\n", 1))], workdir)
    with open(os.path.join(workdir, "vco_bias.log")) as fh:
        log = fh.read()
    nodes = parse_bias(log)
    match = re.search(r"^@m\.xmv\.msky130_fd_pr__nfet_01v8\[id\]\s*=\s*(\S+)", log, re.M)
    if not match:
        raise RuntimeError("the bias's operating point gave no core current (see vco_bias.log)")
    nodeset = ".nodeset " + " ".join(f"v(xbias.{node})={nodes[node]:.5f}" for node in BIAS_NODES)
    return nodeset, float(match.group(1))


def check_bias(name, t, current, reference, instants):
    """Fail when a deck's core current is not running at its first instant or at the start of
    its measurement."""
    stopped = bias_running(t, current, reference, instants)
    if stopped:
        instant, value = stopped
        raise RuntimeError(f"{name}: the bias is not running at {instant * 1e9:.1f} ns "
                           f"(ib_vco {value * 1e6:.1f} uA, under {MIN_BIAS_FRACTION} of the "
                           f"{reference * 1e6:.1f} uA of its operating point); the deck did not "
                           "start from the bias's operating point (see its log)")


def clean(workdir):
    for name in os.listdir(workdir):
        if name.startswith("vco_") and name.endswith((".sp", ".log", ".txt", ".spice")):
            os.remove(os.path.join(workdir, name))
    csv = os.path.join(workdir, "tuning.csv")
    if os.path.exists(csv):
        os.remove(csv)


def environment():
    missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(key)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set (run it through signoff)")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            os.environ["SIGNOFF_DIR"], float(os.environ.get("SIGNOFF_VDD", "1.8")))


def bench():
    header, netlist, workdir, vdd = environment()
    os.makedirs(workdir, exist_ok=True)
    clean(workdir)
    nodeset, ib_point = bias_point(header, netlist, workdir)
    print(f"# bias operating point: {nodeset}, ib_vco {ib_point * 1e6:.1f} uA")

    # every band at both fine ends
    # all 255 bits of a sweep share one source, so the units merge into one per side
    swept = reduce_fine_bank({"netlist": netlist, "dir": workdir}, N_THERM, N_THERM - 1,
                             "vco_sweep_bank.spice")
    if sorted(swept.values()) != [127, 128]:
        raise RuntimeError(f"the swept fine bank merged into {swept}, not 128 and 127 units a side")
    sweep_netlist = os.path.join(workdir, "vco_sweep_bank.spice")
    decks = []
    for k, bands in enumerate(HALVES):
        text, low_window, high_window, stop = sweep_deck(header, sweep_netlist, vdd, bands,
                                                         f"vco_sweep{k}", nodeset)
        decks.append((f"vco_sweep{k}", text))
    run_decks(decks, workdir)
    ends = []
    for band in range(16):
        name = f"vco_sweep{band % 2}_{band}"
        data = load(workdir, name, 3, stop)
        check_bias(name, data[:, 0], data[:, 2], ib_point, (0.0, low_window[0]))
        ends.append(tuple(trap_corrected(frequency(data[:, 0], data[:, 1], *w), STEP)
                          for w in (low_window, high_window)))
    with open(os.path.join(workdir, "tuning.csv"), "w") as fh:
        fh.write("band,code,f_ghz\n")
        for band, (low, high) in enumerate(ends):
            fh.write(f"{band},0,{low / 1e9:.6f}\n{band},{N_THERM},{high / 1e9:.6f}\n")
    mids, steps, overlaps, ranges = band_figures(ends)
    low, high = coverage(ends, F_COVER_HZ)

    # band and code nearest 3.2 GHz
    holding = [b for b in range(16) if ends[b][0] <= F_KVP_HZ <= ends[b][1]]
    if not holding:
        raise RuntimeError(f"no band holds {F_KVP_HZ / 1e9:.2f} GHz")
    band = min(holding, key=lambda b: abs(mids[b] - F_KVP_HZ))
    lsb = ranges[band] / N_THERM
    code = int(round((F_KVP_HZ - ends[band][0]) / lsb))

    # settled Kvp, power, swing and duty, and single-LSB stairs in that band
    # units whose bit holds for the whole deck are merged per side and state, the stepped ones stay
    decks = []
    reduced = {"netlist": netlist, "dir": workdir}
    reduce_fine_bank(reduced, code, code - 1, "vco_kvp_bank.spice")
    text, starts, kvp_stop = kvp_deck(header, reduced["netlist_run"], vdd, band, code, "vco_kvp",
                                      nodeset)
    decks.append(("vco_kvp", text))
    stairs = []
    for first in STAIR_CODES:
        sequence = palindrome(first)
        name = f"vco_stair{first}"
        reduced = {"netlist": netlist, "dir": workdir}
        reduce_fine_bank(reduced, first, sequence[len(sequence) // 2] - 1, name + "_bank.spice")
        text, windows, stair_stop = stair_deck(header, reduced["netlist_run"], vdd, band, sequence,
                                               name, nodeset)
        decks.append((name, text))
        stairs.append((name, sequence, windows, stair_stop))
    run_decks(decks, workdir)
    data = load(workdir, "vco_kvp", 9, kvp_stop)
    check_bias("vco_kvp", data[:, 0], data[:, 8], ib_point, (0.0, starts[0]))
    settled = settled_figures(data, starts, vdd)
    stair_codes, stair_freqs, rejected = [], [], []
    for name, sequence, windows, stair_stop in stairs:
        data = load(workdir, name, 3, stair_stop)
        check_bias(name, data[:, 0], data[:, 2], ib_point, (0.0, windows[0][0]))
        freqs = stair_frequencies(data[:, 0], data[:, 1], windows)
        moved = [(c, d) for c, d in revisits(sequence, freqs) if abs(d) > STAIR_REPEAT_TOLERANCE_HZ]
        if moved:
            rejected.append(f"{name}: " + ", ".join(f"code {c} moved {d / 1e6:+.3f} MHz"
                                                     for c, d in moved))
            continue
        codes, means = code_means(sequence, freqs)
        stair_codes += codes
        stair_freqs += means
    single = [b - a for (ca, a), (cb, b) in zip(zip(stair_codes, stair_freqs),
                                                zip(stair_codes[1:], stair_freqs[1:]))
              if cb - ca == 1]

    # capacitance at vctl
    text, ramp_start, ramp = cvctl_deck(header, netlist, vdd, settled["cm"], settled["swing"],
                                        settled["f"], "vco_cvctl")
    run_decks([("vco_cvctl", text)], workdir)
    data = load(workdir, "vco_cvctl", 2, ramp_start + 2 * ramp)
    rising = average(data[:, 0], data[:, 1], ramp_start, ramp_start + ramp)
    falling = average(data[:, 0], data[:, 1], ramp_start + ramp, ramp_start + 2 * ramp)
    cvctl = abs(rising - falling) / (2 * (2 * DV_KVP / ramp))

    figures = [
        ("cover_low_ghz", low[0] / 1e9, 4), ("cover_high_ghz", high[0] / 1e9, 4),
        ("overlap_min_pct", min(overlaps), 2),
        ("fine_lsb_mhz", lsb / 1e6, 4), ("fine_range_mhz", ranges[band] / 1e6, 2),
        ("fine_range_min_mhz", min(ranges) / 1e6, 2)]

    # a rejected stair leaves the stairs' figures unprinted, so their rows fail
    rising = None
    if not rejected:
        rising = monotonic(stair_codes, stair_freqs, MIN_STEP_LSB * lsb)
        figures += [("fine_lsb_min_mhz", min(single) / 1e6, 4),
                    ("fine_lsb_max_mhz", max(single) / 1e6, 4),
                    ("fine_monotonic", 1 if rising else 0, 0)]
    figures += [
        ("band_step_max_mhz", max(steps) / 1e6, 2),
        ("band_step_at_3g2_mhz", steps[min(band, 14)] / 1e6, 2),
        ("fine_over_step_min", min(ranges[b] / steps[min(b, 14)] for b in range(16)), 3),
        ("band_mid_low_ghz", mids[0] / 1e9, 4), ("band_mid_high_ghz", mids[15] / 1e9, 4),
        ("kvp_mhz_per_v", settled["kvp"] / 1e6, 2), ("kvp_band", band, 0), ("kvp_code", code, 0),
        ("kvp_f_ghz", settled["f"] / 1e9, 4), ("vmid_repeat_mhz", settled["repeat"] / 1e6, 3),
        ("cvctl_pf", cvctl * 1e12, 3),
        ("core_power_mw", vdd * (settled["tail"] + settled["diode"]) * 1e3, 3),
        ("buf_power_mw", vdd * (settled["supply"] - settled["tail"]) * 1e3, 3),
        ("ib_vco_ua", settled["diode"] * 1e6, 1),
        ("swing_vpk_diff", settled["swing"], 3), ("tank_cm_v", settled["cm"], 3),
        ("duty_ckp_pct", settled["duty"][0], 2), ("duty_ckn_pct", settled["duty"][1], 2),
        ("duty_ckdiv_pct", settled["duty"][2], 2)]
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")

    failures = []
    if rejected:
        failures.append("a stair's two visits to one code differ by more than "
                        f"{STAIR_REPEAT_TOLERANCE_HZ / 1e6:.1f} MHz, so it measured a drift and not "
                        f"the fine bank ({'; '.join(rejected)})")
    elif not rising:
        text = ", ".join(f"{c}:{f / 1e9:.6f}" for c, f in zip(stair_codes, stair_freqs))
        failures.append(f"the fine bank is not monotonic: a step is below {MIN_STEP_LSB} of the "
                        f"{lsb / 1e6:.4f} MHz LSB (code:GHz {text})")
    repeat = settled["repeat"]
    if abs(repeat) > REPEAT_TOLERANCE_HZ:
        failures.append(f"the repeated point at vmid moved {repeat / 1e6:.3f} MHz "
                        f"(at most {REPEAT_TOLERANCE_HZ / 1e6:.1f}): the oscillator is not settled")
    return failures


def main():
    try:
        failures = bench()
    except (RuntimeError, ValueError, RunError) as error:
        sys.exit(f"vco bench: {error}")
    if failures:
        sys.exit("vco bench: " + "; ".join(failures))


if __name__ == "__main__":
    main()
