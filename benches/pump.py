#!/usr/bin/env python3
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

PERIOD = 10e-9
EDGE = 40e-12
WARM_CYCLES = 6

FINE_STEPS_PS = [0, 0.25, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 10, 20]
FIT_SPAN_PS = 20.0

# the acquisition pair runs last, because the pump needs about five cycles to recover from a 2 ns
# pulse (several fC a cycle off the line). A wrong decision there leaves no bracket.
ACQUISITION_PS = [2000.0, -2000.0]


class BenchError(Exception):
    pass


def staircase(steps_ps):
    """Skews in ps, widest pair first, the two signs alternating, zero last."""
    magnitudes = sorted({abs(s) for s in steps_ps if s != 0}, reverse=True)
    order = []
    for index, value in enumerate(magnitudes):
        pair = [value, -value] if index % 2 == 0 else [-value, value]
        order += pair
    if 0 in steps_ps:
        order.append(0.0)
    return [float(s) for s in order]


def clock_sources(skews_ps, warm=WARM_CYCLES):
    """PWL text of ref and div: warm-up cycles at zero skew, then one cycle a skew."""
    all_skews = [0.0] * warm + list(skews_ps)
    ref, div = ["0 0"], ["0 0"]
    for cycle, skew in enumerate(all_skews):
        start = (cycle + 0.5) * PERIOD
        for points, shift in ((ref, 0.0), (div, skew * 1e-12)):
            rise = start + shift
            fall = rise + PERIOD / 2
            points.append(f"{rise:.6e} 0 {rise + EDGE:.6e} {{vdd}} {fall:.6e} {{vdd}} {fall + EDGE:.6e} 0")
    stop = (len(all_skews) + 0.5) * PERIOD
    return " ".join(ref), " ".join(div), stop


# out held at vdd/2, or on the loop filter as in the loop (out = vctl), sensed by a 0 V source
LOADS = {
    "held": ("Xlf vctl vmid vaux 0 lf_prop\nVhold out 0 {vdd/2}", "v(ref) v(div) v(early) i(vhold)"),
    "filter": ("Xlf vctl vmid vaux 0 lf_prop\nVsense out vctl 0", "v(ref) v(div) v(early) i(vsense) v(out)"),
}


def deck(header, netlist, skews_ps, data_file, max_step_ps, options="", warm=WARM_CYCLES, load="held", r33="0",
         extra=""):
    if load not in LOADS:
        raise BenchError(f"deck: unknown load {load!r}")
    output, probes = LOADS[load]
    ref, div, stop = clock_sources(skews_ps, warm)
    return f"""pump and detector bench
.include {header}
.include {netlist}

Vddd vddd 0 {{vdd}}
Vdda vdda 0 {{vdd}}
Vaux vaux 0 {{vdd}}
Ven en 0 {{vdd}}
Vr33 r33 0 {r33}

* clocks
Vrefs refs 0 pwl({ref})
Vdivs divs 0 pwl({div})
Rrefs refs refi 50
Rdivs divs divi 50
Xbref refi 0 0 vaux vaux refb sky130_fd_sc_hd__buf_1
Xbdiv divi 0 0 vaux vaux divbuf sky130_fd_sc_hd__buf_1
Xdref refb ref vaux 0 det_driver
Xddiv divbuf div vaux 0 det_driver

* blocks
Xpfd ref div en up upb dn dnb vddd 0 pfd
Xcp up upb dn dnb ib r33 out vdda 0 cp
Xbias en vmid ibvco ib vaux 0 bias
Rvco ibvco 0 5k
{output}
{extra}
Xbbpd ref div early vdda 0 bbpd

* early loaded by the logic's input flop, clocked apart so that ref and div carry equal loads
Vclk clk 0 0
Xflop clk early vaux 0 0 vaux vaux q sky130_fd_sc_hd__dfrtp_1

.options method=trap {options}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {probes}
tran 1p {stop:.6e} 0 {max_step_ps}p
wrdata {data_file} {probes}
quit
.endc
.end
"""


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise BenchError("crossings: time and signal must be equal 1-D arrays")
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.where(below & above)[0] if rising else np.where(~below & ~above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def bracket(skews, decisions):
    """Balance bracket (low, high) from decisions: 1 early, 0 late, None unresolved.
    low is the largest skew below which every decision was early, high the smallest skew above
    which every decision was late. Raises when the staircase does not hold the balance point."""
    if len(skews) != len(decisions) or not skews:
        raise BenchError("bracket: skews and decisions must be equal, non-empty lists")
    for d in decisions:
        if d not in (0, 1, None):
            raise BenchError(f"bracket: decision {d!r} is neither 0, 1 nor None")
    pairs = sorted(zip(skews, decisions), key=lambda pair: pair[0])
    low = None
    for skew, decision in pairs:
        if decision != 1:
            break
        low = skew
    high = None
    for skew, decision in reversed(pairs):
        if decision != 0:
            break
        high = skew
    if low is None or high is None:
        raise BenchError("bracket: the balance point lies outside the staircase")
    if high <= low:
        raise BenchError("bracket: decisions overlap")
    return low, high


def zero_skew(skews, charges, span=FIT_SPAN_PS):
    """Skew at which the pump's net charge crosses zero, and the charge slope there (fC/ps).
    The crossing must lie between two measured skews, one with negative charge and the next with
    zero or positive charge. The line is fitted to that pair and to every other skew within span
    of the crossing, and its zero must fall inside the fitted skews."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.shape != charges.shape or skews.ndim != 1 or len(skews) < 2:
        raise BenchError("zero_skew: skews and charges must be equal 1-D arrays of two or more")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise BenchError("zero_skew: a value is not finite")
    order = np.argsort(skews, kind="stable")
    skews, charges = skews[order], charges[order]

    rising = np.where((charges[:-1] < 0) & (charges[1:] >= 0) & (skews[1:] > skews[:-1]))[0]
    if len(rising) == 0:
        raise BenchError(f"zero_skew: no pair of skews brackets the zero charge (charge {charges.min():.3f} "
                         f"to {charges.max():.3f} fC over skews {skews[0]:.3f} to {skews[-1]:.3f} ps)")
    estimates = [skews[i] - charges[i] * (skews[i + 1] - skews[i]) / (charges[i + 1] - charges[i]) for i in rising]
    estimate = float(np.mean(estimates))

    # the bracketing pairs stay in the fit even when the steps there are wider than the span
    used = np.abs(skews - estimate) <= span
    used[rising] = True
    used[rising + 1] = True
    slope, offset = np.polyfit(skews[used], charges[used], 1)
    if slope <= 0:
        raise BenchError("zero_skew: charge does not rise with skew")
    zero = -offset / slope
    if not skews[used].min() <= zero <= skews[used].max():
        raise BenchError(f"zero_skew: the fitted zero {zero:.3f} ps lies outside the fitted skews")
    return zero, slope


def integrate(values, time):
    values = np.asarray(values, dtype=float)
    time = np.asarray(time, dtype=float)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def read_data(path, columns=5):
    if not os.path.exists(path):
        raise BenchError(f"no output file {path}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != columns or len(data) < 100:
        raise BenchError(f"output file {path} has the wrong shape")
    return data


def cycles(data, vdd, skews_ps, warm=WARM_CYCLES):
    """Per staircase cycle: skew at the pins (ps), net charge into out (fC), decision.
    Skew is div's rising edge minus ref's, so a negative skew means div is early, which the
    detector reports as early = 1 and the pump answers with a net sink."""
    time, ref, div, early, current = data.T[:5]
    ref_edges = crossings(time, ref, vdd / 2)
    div_edges = crossings(time, div, vdd / 2)
    total = warm + len(skews_ps)
    if len(ref_edges) != total or len(div_edges) != total:
        raise BenchError(f"expected {total} edges on ref and div, found {len(ref_edges)} and {len(div_edges)}")
    skews, charges, decisions = [], [], []
    for cycle in range(warm, total):
        edge = ref_edges[cycle]
        skews.append((div_edges[cycle] - edge) * 1e12)
        window = (time >= edge - 0.25 * PERIOD) & (time <= edge + 0.75 * PERIOD)
        charges.append(integrate(current[window], time[window]) * 1e15)
        level = np.interp(edge + 0.5 * PERIOD, time, early)
        decisions.append(1 if level > 0.9 * vdd else 0 if level < 0.1 * vdd else None)
    return skews, charges, decisions


def excursion(data, vdd, skews_ps, warm=WARM_CYCLES, span=FIT_SPAN_PS):
    """Largest swing of out (V) from its level just before the first input edge of a cycle, over the
    1.5 ns after that edge, among the cycles whose skew at the pins lies within span."""
    if data.ndim != 2 or data.shape[1] < 6:
        raise BenchError("excursion: the data holds no column for out")
    time, ref, div, out = data[:, 0], data[:, 1], data[:, 2], data[:, 5]
    ref_edges = crossings(time, ref, vdd / 2)
    div_edges = crossings(time, div, vdd / 2)
    total = warm + len(skews_ps)
    if len(ref_edges) != total or len(div_edges) != total:
        raise BenchError(f"expected {total} edges on ref and div, found {len(ref_edges)} and {len(div_edges)}")
    peak = None
    for cycle in range(warm, total):
        first = min(ref_edges[cycle], div_edges[cycle])
        if abs(div_edges[cycle] - ref_edges[cycle]) * 1e12 > span:
            continue
        before = np.interp(first - 0.1e-9, time, out)
        window = (time >= first) & (time <= first + 1.5e-9)
        if not window.any():
            raise BenchError("excursion: no time point after an edge")
        swing = float(np.max(np.abs(out[window] - before)))
        peak = swing if peak is None else max(peak, swing)
    if peak is None:
        raise BenchError("excursion: no cycle within the span")
    return peak


def run_deck(header, netlist, workdir, skews, max_step_ps, tag, options="", warm=WARM_CYCLES, load="held"):
    data_file = f"{tag}.txt"
    for name in (data_file, f"{tag}.sp", f"{tag}.log"):
        path = os.path.join(workdir, name)
        if os.path.exists(path):
            os.remove(path)
    with open(os.path.join(workdir, f"{tag}.sp"), "w") as handle:
        handle.write(deck(header, netlist, skews, data_file, max_step_ps, options, warm, load))
    with open(os.path.join(workdir, f"{tag}.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", f"{tag}.sp"], stdout=log, stderr=subprocess.STDOUT, cwd=workdir)
    if code != 0:
        raise BenchError(f"ngspice failed (exit {code}), see {workdir}/{tag}.log")
    return read_data(os.path.join(workdir, data_file), 6 if load == "filter" else 5)


def simulate(header, netlist, workdir, steps_ps, max_step_ps, tag="pump", options="", last=(), warm=WARM_CYCLES,
             load="held"):
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    skews = staircase(steps_ps) + list(last)
    data = run_deck(header, netlist, workdir, skews, max_step_ps, tag, options, warm, load)
    return cycles(data, vdd, skews, warm)


def simulate_filter(header, netlist, workdir, steps_ps, max_step_ps, tag="pump_filter", options="",
                    warm=WARM_CYCLES):
    """As simulate, on the loop filter, with out's largest swing during the pulses (V)."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    skews = staircase(steps_ps)
    data = run_deck(header, netlist, workdir, skews, max_step_ps, tag, options, warm, "filter")
    return cycles(data, vdd, skews, warm), excursion(data, vdd, skews, warm)


def environment():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it through signoff)")
    return header, netlist, os.environ.get("SIGNOFF_DIR", os.getcwd())


def main():
    try:
        header, netlist, workdir = environment()
        # the ff_cold skew moved by 0.08 ps from reltol 1e-4 at 10 ps to 1e-5 at 5 ps, most of its
        # margin, so the nominal run is made at the tighter setting.
        with ThreadPoolExecutor(max_workers=2) as pool:
            held = pool.submit(simulate, header, netlist, workdir, FINE_STEPS_PS, 5, options="reltol=1e-5",
                               last=ACQUISITION_PS)
            filtered = pool.submit(simulate_filter, header, netlist, workdir, FINE_STEPS_PS, 5,
                                   options="reltol=1e-5")
            skews, charges, decisions = held.result()
            (filter_skews, filter_charges, _), swing = filtered.result()
        zero, slope = zero_skew(skews, charges)
        low, high = bracket(skews, decisions)
        filter_zero, filter_slope = zero_skew(filter_skews, filter_charges)
    except BenchError as error:
        sys.exit(f"pump bench: {error}")
    print(f"cp_zero_skew_ps = {zero:.3f}")
    print(f"cp_charge_slope_fc_per_ps = {slope:.4f}")
    print(f"bbpd_bracket_low_ps = {low:.3f}")
    print(f"bbpd_bracket_high_ps = {high:.3f}")
    print(f"bbpd_from_pump_ps = {max(abs(low - zero), abs(high - zero)):.3f}")
    print(f"cp_filter_zero_skew_ps = {filter_zero:.3f}")
    print(f"cp_filter_charge_slope_fc_per_ps = {filter_slope:.4f}")
    print(f"cp_filter_out_swing_mv = {swing * 1e3:.2f}")


if __name__ == "__main__":
    main()
