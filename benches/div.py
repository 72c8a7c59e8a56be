"""div: the divider bench (transistors), a signoff command bench.

Cells: prescaler23, div2, mc_logic, retime ($SIGNOFF_NETLIST) and the level above, cells/divider.spice.

Input: a rail-to-rail clock like the VCO buffer's: a sine of stepped frequency (its phase a
piecewise-linear ramp, so the phase is continuous at every step) through two inverters of kit
transistors made here. Frequencies: 2.70, 2.75, then 2.80 to 3.60 GHz in 10 MHz steps, then 3.65,
3.70 GHz, in that order, each held for one settling output period plus two or more counted output
periods (3.05 output periods in all; a retiming fault at a frequency repeats in every period there, so
two periods find it, and the retiming margin is measured at every edge). One ngspice session per ratio (MOD high: 32; MOD low: 33),
two in parallel, one transient each.

Checks and figures (printed as "name = number"):
  f_low_ghz, f_high_ghz  the contiguous input range around 3.2 GHz over which every counted output
                         period (rising edge of div to the next) holds exactly 32 (or 33) input
                         periods, for both ratios; the input periods are counted from the phase
  retime_margin_ps       smallest setup or hold slack over all data edges at both retiming flops
                         (R1: qb4 sampled on qb1; R2: R1's output sampled on the prescaler's qb)
                         over 2.8-3.6 GHz and both ratios; slack = distance of the data edge from
                         the sampling clock edge (mid-supply) less the flop's own setup or hold
                         time, which a first small deck measures at this corner (the clock-to-data
                         skew at which the captured value flips)
  power_mw               divider supply power over the counted periods at 3.30 GHz, divide by 33
                         (the input inverters have their own supply and are not counted)
Exits non-zero when an ngspice run fails, a needed edge or measure is missing, or a file is short.
"""
import os
import subprocess
import sys

import numpy as np

ROOT = os.getcwd()
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
WORK = os.environ.get("SIGNOFF_DIR", ".")
VDD = float(os.environ.get("SIGNOFF_VDD", "1.8"))
DIVIDER = os.path.join(ROOT, "cells", "divider.spice")

FREQS = [2.70e9, 2.75e9] + [2.80e9 + 10e6 * k for k in range(81)] + [3.65e9, 3.70e9]
SETTLE = 1.0        # settling output periods at each frequency (fixed)
HOLD = 3.05         # output periods at each frequency: settling + >= 2 counted
COUNTED = 2         # counted output periods needed at each frequency
START = 1.5         # extra output periods at t = 0 for the start-up from the operating point
TMAX = 1 / 3.2e9 / 50   # 50 steps a VCO period at 3.2 GHz (56 at 3.6, 44 at 2.8 GHz)
LOAD = "15f"        # div and divb each: PFD clock pin, BBPD input and wire (estimate)

DRIVER = """* input: stepped-frequency sine through two inverters of kit transistors (like the VCO buffer)
Vdrv vdrv 0 {vdd}
Bsin sin 0 V = {vdd}/2 + {vdd}/2*sin(v(phi))
XPa cka sin vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa cka sin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb ck cka vdrv vdrv sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNb ck cka 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
"""


def run(cmd, log):
    with open(log, "w") as f:
        return subprocess.Popen(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=WORK)


def fail(msg):
    print("div bench: " + msg, file=sys.stderr)
    sys.exit(1)


def load(path, ncol):
    if not os.path.exists(path):
        fail("no output file %s" % path)
    d = np.loadtxt(path, skiprows=1)
    if d.ndim != 2 or d.shape[1] != ncol:
        fail("output file %s has the wrong shape" % path)
    return d


def cross(t, y, level, rising):
    a, b = y[:-1] - level, y[1:] - level
    i = np.where((a < 0) & (b >= 0))[0] if rising else np.where((a > 0) & (b <= 0))[0]
    return t[i] + (t[i + 1] - t[i]) * (level - y[i]) / (y[i + 1] - y[i])


# ---------- 1. setup and hold of the two retiming flops at this corner ----------
SKEWS = [-120e-12 + 4e-12 * k for k in range(61)]


def char_deck():
    # A: R1 alone (d against ck1). B: R2 (r1 against ck2), r1 launched by ck1.
    # Edges 40 ps (0-100 %). The skew is clock mid-crossing minus data mid-crossing.
    tr = 40e-12
    loop = "".join("alterparam sk = %.4e\nreset\ntran 2p 1.4n\nwrdata char_%d.txt v(da) v(ca) v(xa.r1) "
                   "v(xb.r1) v(cb2) v(xb.r2)\n" % (s, k) for k, s in enumerate(SKEWS))
    return f"""div bench: setup and hold of the retiming flops
.include {HEADER}
.include {NETLIST}
.param sk=0
Vdd vddd 0 {{vdd}}
Vss vssd 0 0
* A: ck1 edge at 0.15 ns sets r1 = 1 (d low); d rises at 0.6 ns; ck1 rises at 0.6 ns + sk
Vda da 0 pwl(0 0 {0.6e-9 - tr/2} 0 {0.6e-9 + tr/2} {{vdd}})
Vca ca 0 pwl(0 0 {0.15e-9 - tr/2} 0 {0.15e-9 + tr/2} {{vdd}} 0.35n {{vdd}} {0.35e-9 + tr} 0
+ {{0.6n - {tr/2} + sk}} 0 {{0.6n + {tr/2} + sk}} {{vdd}})
Xa da ca 0 diva divba vddd vssd retime
* B: ck1 edge at 0.15 ns sets r1 = 1, ck2 edge at 0.3 ns sets r2 = 0; d rises at 0.4 ns;
* ck1 edge at 0.6 ns makes r1 fall; ck2 rises at 0.6 ns + 60 ps + sk (60 ps ~ R1 clock-to-q)
Vdb db 0 pwl(0 0 {0.4e-9 - tr/2} 0 {0.4e-9 + tr/2} {{vdd}})
Vcb1 cb1 0 pwl(0 0 {0.15e-9 - tr/2} 0 {0.15e-9 + tr/2} {{vdd}} 0.35n {{vdd}} {0.35e-9 + tr} 0
+ {0.6e-9 - tr/2} 0 {0.6e-9 + tr/2} {{vdd}})
Vcb2 cb2 0 pwl(0 0 {0.3e-9 - tr/2} 0 {0.3e-9 + tr/2} {{vdd}} 0.45n {{vdd}} {0.45e-9 + tr} 0
+ {{0.66n - {tr/2} + sk}} 0 {{0.66n + {tr/2} + sk}} {{vdd}})
Xb db cb1 cb2 divb2 divbb vddd vssd retime
Cla diva 0 {LOAD}
Clb divb2 0 {LOAD}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{loop}quit
.endc
.end
"""


def characterise():
    with open(os.path.join(WORK, "char.sp"), "w") as f:
        f.write(char_deck())
    p = run(["ngspice", "-b", "char.sp"], os.path.join(WORK, "char.log"))
    return p


def char_result():
    h = VDD / 2
    newa, newb, ska, skb = [], [], [], []
    for k, s in enumerate(SKEWS):
        d = load(os.path.join(WORK, "char_%d.txt" % k), 7)
        t = d[:, 0]
        if t[-1] < 1.39e-9:
            fail("characterisation run %d stopped early" % k)
        # A: new value of d (high) captured -> r1 low at the end
        newa.append(d[-1, 3] < h)
        td = cross(t, d[:, 1], h, True)
        tc = cross(t, d[:, 2], h, True)
        ska.append(tc[-1] - td[-1])
        # B: new value of r1 (low) captured -> r2 high at the end
        newb.append(d[-1, 6] > h)
        tr1 = cross(t, d[:, 4], h, False)
        tc2 = cross(t, d[:, 5], h, True)
        if len(tr1) == 0 or len(tc2) < 2:
            fail("characterisation run %d: missing edge" % k)
        skb.append(tc2[-1] - tr1[-1])
    # flip points, expressed as measured clock-minus-data skew
    if not (newa[-1] and newb[-1]):
        fail("setup/hold characterisation: the latest data is never captured")
    ia = [i for i in range(len(SKEWS)) if all(newa[i:])][0]
    ib = [i for i in range(len(SKEWS)) if all(newb[i:])][0]
    if ia == 0 or ib == 0 or not all(newa[ia:]) or any(newa[:ia]) or any(newb[:ib]):
        fail("setup/hold characterisation: no single flip point")
    setup_a = 0.5 * (ska[ia] + ska[ia - 1])
    setup_b = 0.5 * (skb[ib] + skb[ib - 1])
    return setup_a, setup_b


# ---------- 2. the divider at stepped frequencies, one session per ratio ----------
def schedule():
    """Segment start times and the phase PWL (continuous phase, stepped frequency)."""
    t, ph = 0.0, 0.0
    segs, pts = [], [(0.0, 0.0)]
    for i, f in enumerate(FREQS):
        n_out = HOLD + (START if i == 0 else 0.0)
        dur = n_out * 33 / f
        segs.append((f, t, t + dur, t + (SETTLE + (START if i == 0 else 0.0)) * 33 / f))
        t += dur
        ph += 2 * np.pi * f * dur
        pts.append((t, ph))
    return segs, pts, t


def main_deck(mod, tstop, pts, tag):
    pwl = " ".join("%.6e %.6e" % p for p in pts)
    return f"""div bench: divider, MOD = {mod}
.include {HEADER}
.include {NETLIST}
.include {DIVIDER}
Vdd vddd 0 {{vdd}}
Vss vssd 0 0
Vmod mod 0 {{{mod}*vdd}}
Vphi phi 0 pwl({pwl})
{DRIVER}
Xdut ck mod div divb vddd vssd divider
Cl1 div 0 {LOAD}
Cl2 divb 0 {LOAD}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phi) v(div) v(divb) v(xdut.qb4) v(xdut.qb1) v(xdut.xrt.r1) v(xdut.pqb) vdd#branch
tran {TMAX:.4e} {tstop:.6e} 0 {TMAX:.4e}
wrdata main_{tag}.txt v(phi) v(div) v(xdut.qb4) v(xdut.qb1) v(xdut.xrt.r1) v(xdut.pqb) vdd#branch v(divb)
quit
.endc
.end
"""


def slacks(t, data, clk, h, lo, hi, setup):
    """Setup and hold slack of every data edge in [lo, hi] against the rising edges of clk."""
    de = np.sort(np.concatenate([cross(t, data, h, True), cross(t, data, h, False)]))
    ce = cross(t, clk, h, True)
    out = []
    for x in de[(de > lo) & (de < hi)]:
        before, after = ce[ce < x], ce[ce > x]
        if len(before) == 0 or len(after) == 0:
            continue
        out.append(min((after[0] - x) - setup, (x - before[-1]) + setup))
    return out


def main():
    segs, pts, tstop = schedule()
    pc = characterise()
    procs = {}
    for mod, n in ((1, 32), (0, 33)):
        with open(os.path.join(WORK, "main_%d.sp" % n), "w") as f:
            f.write(main_deck(mod, tstop, pts, n))
    # at most two ngspice processes: the short characterisation first, then the two ratios
    procs[32] = run(["ngspice", "-b", "main_32.sp"], os.path.join(WORK, "main_32.log"))
    if pc.wait() != 0:
        fail("ngspice failed in the setup/hold characterisation (see char.log)")
    procs[33] = run(["ngspice", "-b", "main_33.sp"], os.path.join(WORK, "main_33.log"))
    for n, p in procs.items():
        if p.wait() != 0:
            fail("ngspice failed for divide by %d (see main_%d.log)" % (n, n))
    su1, su2 = char_result()
    print("setup_r1_ps = %.1f" % (su1 * 1e12))
    print("setup_r2_ps = %.1f" % (su2 * 1e12))

    h = VDD / 2
    good = {}
    margin = np.inf
    power = None
    for n in (32, 33):
        d = load(os.path.join(WORK, "main_%d.txt" % n), 9)
        t = d[:, 0]
        if t[-1] < tstop * 0.999:
            fail("divide by %d: the transient stopped at %.3g s" % (n, t[-1]))
        phi, div = d[:, 1], d[:, 2]
        e = cross(t, div, h, True)
        pe = np.interp(e, t, phi) / (2 * np.pi)
        for (f, s, end, cnt) in segs:
            idx = np.where((e > cnt) & (e <= end))[0]
            idx = idx[idx > 0]
            ok = len(idx) >= COUNTED and e[idx[0] - 1] >= s
            if ok:
                counts = pe[idx] - pe[idx - 1]
                ok = bool(np.all(np.abs(counts - n) < 0.5))
            good[(n, round(f / 1e6))] = ok
            if 2.8e9 - 1 < f < 3.6e9 + 1:
                m1 = slacks(t, d[:, 3], d[:, 4], h, cnt, end, su1)
                m2 = slacks(t, d[:, 5], d[:, 6], h, cnt, end, su2)
                if not m1 or not m2:
                    fail("no retiming edges at %.2f GHz, divide by %d" % (f / 1e9, n))
                margin = min(margin, min(m1), min(m2))
            if n == 33 and abs(f - 3.30e9) < 1 and len(idx) >= COUNTED:
                a, b = e[idx[0] - 1], e[idx[-1]]
                sel = (t >= a) & (t <= b)
                iavg = -np.trapezoid(d[sel, 7], t[sel]) / (b - a)
                power = iavg * VDD * 1e3
        bad = [f for (m, f), v in good.items() if m == n and not v]
        print("div bench: divide by %d fails at %s MHz" % (n, bad if bad else "none"), file=sys.stderr)
    if power is None:
        fail("no counted periods at 3.30 GHz, divide by 33")
    fs = [round(f / 1e6) for f in FREQS]
    i0 = fs.index(3200)
    if not (good[(32, 3200)] and good[(33, 3200)]):
        fail("the divider does not count right at 3.2 GHz")
    lo = hi = i0
    while lo > 0 and good[(32, fs[lo - 1])] and good[(33, fs[lo - 1])]:
        lo -= 1
    while hi < len(fs) - 1 and good[(32, fs[hi + 1])] and good[(33, fs[hi + 1])]:
        hi += 1
    for name in os.listdir(WORK):   # waveforms are scratch: keep the decks and logs only
        if name.endswith(".txt") and (name.startswith("main_") or name.startswith("char_")):
            os.remove(os.path.join(WORK, name))
    print("f_low_ghz = %.3f" % (fs[lo] / 1e3))
    print("f_high_ghz = %.3f" % (fs[hi] / 1e3))
    print("retime_margin_ps = %.1f" % (margin * 1e12))
    print("power_mw = %.3f" % power)


if __name__ == "__main__":
    main()
