#!/usr/bin/env python3
import os
import subprocess
import sys

import numpy as np

from waveforms import crossings, load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_START, F_STOP = 2.74e9, 3.66e9
LOW_BOUND, HIGH_BOUND = 2.8e9, 3.6e9
PERIODS = 50
START = 1.5
# the input's frequency comes from the source's phase, not from the step: edges at 10 ps lie
# within 1.1 ps of those at 6.25 ps, and the slacks are differences of such edges
STEP = 10e-12
TANK_OHM = 115
SWING = 0.8
SKEWS = [-120e-12 + 4e-12 * k for k in range(61)]
EDGE = 40e-12


# measurement

def period_counts(edges, t, phase):
    """Input periods between successive output edges, from the input's phase in radians."""
    if len(edges) < 2:
        raise ValueError("fewer than two output edges")
    cycles = np.interp(edges, t, phase) / (2 * np.pi)
    return np.diff(cycles)


def period_frequencies(edges, t, phase):
    """Mean input frequency over each output period."""
    cycles = np.interp(edges, t, phase) / (2 * np.pi)
    return np.diff(cycles) / np.diff(edges)


def contiguous(freqs, good, centre):
    """Lowest and highest frequency of the run of good periods that holds the period nearest
    `centre`; None when that period miscounts."""
    if len(freqs) != len(good) or len(freqs) == 0:
        raise ValueError("one verdict a period")
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise ValueError("frequencies must rise")
    k = int(np.argmin(np.abs(np.asarray(freqs) - centre)))
    if not good[k]:
        return None
    low = high = k
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(freqs) - 1 and good[high + 1]:
        high += 1
    return freqs[low], freqs[high]


def slacks(data_edges, clock_edges, setup):
    """Setup and hold slack of each data edge against the clock's rising edges; `setup` is the
    clock-minus-data skew at which the flop stops capturing the new value."""
    out = []
    for x in data_edges:
        before, after = clock_edges[clock_edges < x], clock_edges[clock_edges > x]
        if len(before) == 0 or len(after) == 0:
            continue
        out.append(min((after[0] - x) - setup, (x - before[-1]) + setup))
    return out


def flip_point(skews, captured):
    """Skew between the last miss and the first capture; the captures must form one run at the
    end of the sweep."""
    if len(skews) != len(captured) or not captured or not captured[-1]:
        raise ValueError("the latest data is never captured")
    first = len(captured) - 1
    while first > 0 and captured[first - 1]:
        first -= 1
    if first == 0 or any(captured[:first]):
        raise ValueError("no single flip point")
    return 0.5 * (skews[first] + skews[first - 1])


# decks

def chirp(ratio_max=33):
    """Input phase as a piecewise-linear function of time: a lead-in at F_START, then a linear
    frequency ramp to F_STOP over about PERIODS output periods."""
    lead = START * ratio_max / F_START
    ramp = PERIODS * ratio_max / (0.5 * (F_START + F_STOP))
    points = [(0.0, 0.0), (lead, 2 * np.pi * F_START * lead)]
    count = int(ramp / 1e-9) + 1
    for k in range(1, count + 1):
        x = ramp * k / count
        phase = 2 * np.pi * (F_START * x + 0.5 * (F_STOP - F_START) / ramp * x * x)
        points.append((lead + x, points[1][1] + phase))
    return points, lead, lead + ramp


def main_deck(header, netlist, mod, stop, points, name):
    pwl = " ".join(f"{t:.6e} {p:.6e}" for t, p in points)
    amplitude = SWING / 2
    return f"""* korclk divider bench, mod = {mod}
.include {header}
.include {netlist}
.include {os.path.join(ROOT, 'cells', 'divider.spice')}
.options method=trap

* supplies
Vana vana 0 {{vdd}}
Vdig vdig 0 {{vdd}}
Vdiv vdiv 0 {{vdd}}

* tank stand-in: the weakest swing allowed behind the tank's loss resistance
Vphi phi 0 pwl({pwl})
Bp sp 0 V = 0.6*{{vdd}} + {amplitude}*sin(v(phi))
Bn sn 0 V = 0.6*{{vdd}} - {amplitude}*sin(v(phi))
Rp sp inp {TANK_OHM}
Rn sn inn {TANK_OHM}

* buffer and divider
Xbuf inp inn ckp ckn ck vana 0 vco_buf
Cckp ckp 0 50f
Cckn ckn 0 50f
Vmod mod 0 {{{mod}*vdd}}
Xdut ck mod div divb vdiv 0 divider

* reference through its source resistance and a kit buffer
Vref refsrc 0 pulse(0 {{vdd}} 1n 100p 100p 4.9n 10n)
Rref refsrc refin 1k
Xrefbuf refin 0 0 vdig vdig ref sky130_fd_sc_hd__buf_1

* final drivers, phase detector, detector and the logic's input flop
Xdref ref refd vdig 0 det_driver
Xddiv div divd vdig 0 det_driver
Cw_div div 0 2f
Xpfd refd divd vdig up upb dn dnb vdig 0 pfd
Cup up 0 70f
Cupb upb 0 70f
Cdn dn 0 70f
Cdnb dnb 0 70f
Xbb refd divd early vana 0 bbpd
Xflop ref early vdig 0 0 vdig vdig earlyq sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
set wr_singlescale
save v(phi) v(div) v(xdut.qb4) v(xdut.qb1) v(xdut.xrt.r1) v(xdut.pqb) i(vdiv) v(ck)
tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}
wrdata {name}.txt v(phi) v(div) v(xdut.qb4) v(xdut.qb1) v(xdut.xrt.r1) v(xdut.pqb) i(vdiv) v(ck)
quit
.endc
.end
"""


def char_deck(header, netlist):
    loop = "".join(f"alterparam sk = {s:.4e}\nreset\ntran 2p 1.4n\nwrdata div_char_{k}.txt v(da) "
                   f"v(ca) v(xa.r1) v(xb.r1) v(cb2) v(xb.r2)\n" for k, s in enumerate(SKEWS))
    tr = EDGE
    return f"""* korclk divider bench, setup and hold of the retiming flops
.include {header}
.include {netlist}
.param sk=0
Vdd vddd 0 {{vdd}}

* first flop: ck1 at 0.15 ns sets r1 high, d rises at 0.6 ns, ck1 rises again at 0.6 ns + sk
Vda da 0 pwl(0 0 {0.6e-9 - tr / 2} 0 {0.6e-9 + tr / 2} {{vdd}})
Vca ca 0 pwl(0 0 {0.15e-9 - tr / 2} 0 {0.15e-9 + tr / 2} {{vdd}} 0.35n {{vdd}} {0.35e-9 + tr} 0
+ {{0.6n - {tr / 2} + sk}} 0 {{0.6n + {tr / 2} + sk}} {{vdd}})
Xa da ca 0 diva divba vddd 0 retime

* second flop: r1 falls after the ck1 edge at 0.6 ns, ck2 rises 60 ps + sk later
Vdb db 0 pwl(0 0 {0.4e-9 - tr / 2} 0 {0.4e-9 + tr / 2} {{vdd}})
Vcb1 cb1 0 pwl(0 0 {0.15e-9 - tr / 2} 0 {0.15e-9 + tr / 2} {{vdd}} 0.35n {{vdd}} {0.35e-9 + tr} 0
+ {0.6e-9 - tr / 2} 0 {0.6e-9 + tr / 2} {{vdd}})
Vcb2 cb2 0 pwl(0 0 {0.3e-9 - tr / 2} 0 {0.3e-9 + tr / 2} {{vdd}} 0.45n {{vdd}} {0.45e-9 + tr} 0
+ {{0.66n - {tr / 2} + sk}} 0 {{0.66n + {tr / 2} + sk}} {{vdd}})
Xb db cb1 cb2 divb2 divbb vddd 0 retime
Cla diva 0 15f
Clb divb2 0 15f
.options method=trap
.control
set num_threads=1
set wr_singlescale
{loop}quit
.endc
.end
"""


# runs

def start(workdir, name, text):
    with open(os.path.join(workdir, name + ".sp"), "w") as fh:
        fh.write(text)
    log = open(os.path.join(workdir, name + ".log"), "w")
    return subprocess.Popen(["ngspice", "-b", name + ".sp"], stdout=log, stderr=subprocess.STDOUT,
                            cwd=workdir), log


def finish(job, name):
    proc, log = job
    code = proc.wait()
    log.close()
    if code != 0:
        raise RuntimeError(f"ngspice failed on {name} (exit {code}, see {name}.log)")




def setup_times(workdir, vdd):
    half = vdd / 2
    first, second, skew_first, skew_second = [], [], [], []
    for k in range(len(SKEWS)):
        d = load(workdir, f"div_char_{k}", 7, 1.4e-9)
        t = d[:, 0]
        first.append(d[-1, 3] < half)
        second.append(d[-1, 6] > half)
        data_first = crossings(t, d[:, 1], half, True)
        clock_first = crossings(t, d[:, 2], half, True)
        data_second = crossings(t, d[:, 4], half, False)
        clock_second = crossings(t, d[:, 5], half, True)
        if min(len(data_first), len(clock_first), len(data_second), len(clock_second)) == 0:
            raise RuntimeError(f"characterisation run {k}: an edge is missing")
        skew_first.append(clock_first[-1] - data_first[-1])
        skew_second.append(clock_second[-1] - data_second[-1])
    return flip_point(skew_first, first), flip_point(skew_second, second)


def clean(workdir):
    for name in os.listdir(workdir):
        if name.startswith("div_") and name.endswith((".sp", ".log", ".txt")):
            os.remove(os.path.join(workdir, name))


def bench():
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(k)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set (run it through signoff)")
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    os.makedirs(workdir, exist_ok=True)
    clean(workdir)

    # the short characterisation runs beside the first ratio, then the second ratio
    points, lead, stop = chirp()
    jobs = {}
    jobs["div_char"] = start(workdir, "div_char", char_deck(header, netlist))
    jobs["div_main_32"] = start(workdir, "div_main_32", main_deck(header, netlist, 1, stop, points,
                                                                  "div_main_32"))
    finish(jobs.pop("div_char"), "div_char")
    jobs["div_main_33"] = start(workdir, "div_main_33", main_deck(header, netlist, 0, stop, points,
                                                                  "div_main_33"))
    for name, job in jobs.items():
        finish(job, name)
    setup_first, setup_second = setup_times(workdir, vdd)

    # counts, range and retiming margin of each ratio over the ramp
    half = vdd / 2
    ramp = stop - lead
    judged = (lead + (LOW_BOUND - F_START) / (F_STOP - F_START) * ramp,
              lead + (HIGH_BOUND - F_START) / (F_STOP - F_START) * ramp)
    spans, bounds = [], []
    margin = np.inf
    power = None
    for ratio in (32, 33):
        d = load(workdir, f"div_main_{ratio}", 9, stop)
        t = d[:, 0]
        edges = crossings(t, d[:, 2], half, True)
        edges = edges[edges >= lead]
        counts = period_counts(edges, t, d[:, 1])
        freqs = period_frequencies(edges, t, d[:, 1])
        good = [abs(c - ratio) < 0.5 for c in counts]
        bad = [round(f / 1e6) for f, ok in zip(freqs, good) if not ok]
        print(f"# divide by {ratio}: {len(counts)} periods from {freqs[0] / 1e9:.3f} to "
              f"{freqs[-1] / 1e9:.3f} GHz, miscounts at {bad if bad else 'no period'} (MHz)")
        span = contiguous(list(freqs), good, 3.2e9)
        if span is None:
            raise RuntimeError(f"divide by {ratio} miscounts at 3.2 GHz")
        spans.append(span)
        bounds.append((span[0] == freqs[0], span[1] == freqs[-1]))

        for data, clock, setup in ((3, 4, setup_first), (5, 6, setup_second)):
            data_edges = np.sort(np.concatenate([crossings(t, d[:, data], half, True),
                                                 crossings(t, d[:, data], half, False)]))
            data_edges = data_edges[(data_edges > judged[0]) & (data_edges < judged[1])]
            found = slacks(data_edges, crossings(t, d[:, clock], half, True), setup)
            if not found:
                raise RuntimeError(f"no retiming edges, divide by {ratio}")
            margin = min(margin, min(found))
        if ratio == 33:
            k = int(np.argmin(np.abs(freqs - 3.3e9)))
            inside = (t >= edges[k]) & (t <= edges[k + 1])
            power = -np.trapezoid(d[inside, 7], t[inside]) / (edges[k + 1] - edges[k]) * vdd
    for name in os.listdir(workdir):
        if name.startswith("div_") and name.endswith(".txt"):
            os.remove(os.path.join(workdir, name))

    print(f"setup_r1_ps = {setup_first * 1e12:.1f}")
    print(f"setup_r2_ps = {setup_second * 1e12:.1f}")
    print(f"f_low_ghz = {max(s[0] for s in spans) / 1e9:.3f}")
    print(f"f_high_ghz = {min(s[1] for s in spans) / 1e9:.3f}")
    if all(b[0] for b in bounds):
        print("# f_low_ghz is the first period of the ramp: a bound, not the end of the range")
    if all(b[1] for b in bounds):
        print("# f_high_ghz is the last period of the ramp: a bound, not the end of the range")
    print(f"retime_margin_ps = {margin * 1e12:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")


def main():
    try:
        bench()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"div bench: {error}")


if __name__ == "__main__":
    main()
