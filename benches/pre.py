#!/usr/bin/env python3
import os
import re
import subprocess
import sys

import numpy as np

from waveforms import crossings, load

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_START = 2.8e9
F_STEP = 10e6
STEPS = 160            # 2.8 to 4.4 GHz
SETTLE = 3             # output periods at F_START before the first judged one
STEP = 10e-12
TANK_OHM = 115
SWING = 0.8
MOD = {33: 0, 32: 1}
# the row is judged at divide by 33; KORCLK_PRE_RATIOS=33,32 (make pre-sweep) adds divide by 32
def ratios():
    text = os.environ.get("KORCLK_PRE_RATIOS", "33")
    found = [int(r) for r in text.split(",") if r.strip().isdigit()]
    if len(found) != len(text.split(",")) or 33 not in found or not set(found) <= set(MOD):
        raise RuntimeError(f"KORCLK_PRE_RATIOS must hold 33 and may add 32, not {text!r}")
    return found
WAKE_TOP = 3.6e9       # the wake-up margin is taken over the row's span
MODES = [(mode, mc, f) for mode, mc in (("div2", 1), ("div3", 0)) for f in (3.2e9, 3.3e9)]
MODE_FROM, MODE_STOP = 20e-9, 40e-9


# measurement

def staircase(ratio):
    """Input phase (rad) against time: SETTLE periods at F_START, then one output period (ratio input
    cycles) at each frequency from F_START upward in F_STEP steps."""
    points = [(0.0, 0.0)]
    for k in range(-SETTLE, STEPS + 1):
        f = F_START + max(k, 0) * F_STEP
        t, phase = points[-1]
        points.append((t + ratio / f, phase + 2 * np.pi * ratio))
    return points


def top_of_span(freqs, good):
    """Highest frequency of the run of right counts that starts at the first judged period; 0 when
    that period miscounts."""
    if len(freqs) != len(good) or not len(freqs):
        raise ValueError("one verdict a period")
    top = 0.0
    for f, ok in zip(freqs, good):
        if not ok:
            break
        top = f
    return top


def judge(t, phase, out, vdd, ratio, t_first):
    edges = crossings(t, out, vdd / 2, True)
    edges = edges[edges >= t_first - 0.5 * ratio / F_START]
    if len(edges) < 2:
        raise RuntimeError(f"divide by {ratio}: fewer than two output edges after the settling periods")
    cycles = np.interp(edges, t, phase) / (2 * np.pi)
    counts = np.diff(cycles)
    freqs = counts / np.diff(edges)
    good = np.abs(counts - ratio) < 0.5
    return freqs, good


def wake_margin(t, phase, ck, mc, q, vh, vdd):
    """Least time from vh reaching 90 % of vdd after mc falls to the clock edge at which DFF1 takes
    q high, over the falls of mc at input frequencies up to WAKE_TOP."""
    ck_up = crossings(t, ck, vdd / 2, True)
    vh_up = crossings(t, vh, 0.9 * vdd, True)
    freq = np.gradient(phase, t) / (2 * np.pi)
    margins = []
    for fall in crossings(t, mc, vdd / 2, False):
        if np.interp(fall, t, freq) > WAKE_TOP:
            continue
        woke = vh_up[vh_up > fall]
        sample = [e for e in ck_up[ck_up > fall] if np.interp(e - 20e-12, t, q) > vdd / 2]
        if not len(woke) or not sample:
            continue
        margins.append(sample[0] - woke[0])
    if not margins:
        raise RuntimeError("no fall of mc with a wake-up and a sampling edge after it")
    return min(margins)


def mode_name(mode, f):
    return f"i_{mode}_{f / 1e9:.1f}".replace(".", "g")


def mode_currents(log_text):
    found = dict(re.findall(r"^(i_div[23]_\dg\d)\s*=\s*(\S+)", log_text, flags=re.M))
    want = [mode_name(mode, f) for mode, _, f in MODES]
    if sorted(found) != sorted(want):
        raise RuntimeError(f"the mode deck measured {sorted(found)}, not {want}")
    return {k: -float(found[k]) for k in want}


# decks

def deck(header, netlist, ratio, name):
    points = staircase(ratio)
    stop = points[-1][0]
    pwl = "\n+ ".join(" ".join(f"{t:.9e} {p:.9e}" for t, p in points[i:i + 4]) for i in range(0, len(points), 4))
    includes = "\n".join(f".include {os.path.join(ROOT, 'cells', c + '.spice')}"
                         for c in ("vco_buf", "mc_logic", "retime", "divider"))
    return stop, f"""* korclk prescaler bench, divide by {ratio}
.include {header}
.include {netlist}
{includes}
.options method=trap

Vana vana 0 {{vdd}}
Vdiv vdiv 0 {{vdd}}

* tank stand-in: the weakest swing allowed behind the tank's loss resistance
Vphi phi 0 pwl({pwl})
Bp sp 0 V = 0.6*{{vdd}} + {SWING / 2}*sin(v(phi))
Bn sn 0 V = 0.6*{{vdd}} - {SWING / 2}*sin(v(phi))
Rp sp inp {TANK_OHM}
Rn sn inn {TANK_OHM}

* the loop's divider drive and the whole divider as its load
Xbuf inp inn ckp ckn ck vana 0 vco_buf
Cckp ckp 0 50f
Cckn ckn 0 50f
Vmod mod 0 {{{MOD[ratio]}*vdd}}
Xdut ck mod div divb vdiv 0 divider
Cdiv div 0 10f
Cdivb divb 0 10f

.control
set num_threads=1
set wr_singlescale
save v(phi) v(xdut.qb4) v(ck) v(xdut.mc) v(xdut.pq) v(xdut.xpre.vh)
tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}
wrdata {name}.txt v(phi) v(xdut.qb4) v(ck) v(xdut.mc) v(xdut.pq) v(xdut.xpre.vh)
quit
.endc
.end
"""


def modes_deck(header, netlist):
    runs = "".join(f"alterparam fin = {f:.4e}\nalterparam mcv = {mc}\nreset\ntran {STEP:.4e} {MODE_STOP:.4e} 0 {STEP:.4e}\n"
                   f"meas tran {mode_name(mode, f)} avg i(vpre) from={MODE_FROM:.4e} to={MODE_STOP:.4e}\n"
                   for mode, mc, f in MODES)
    return f"""* korclk prescaler bench, supply current of the prescaler alone in each mode
.include {header}
.include {netlist}
.include {os.path.join(ROOT, 'cells', 'vco_buf.spice')}
.options method=trap
.param fin=3.2e9 mcv=1

Vana vana 0 {{vdd}}
Vpre vpre 0 {{vdd}}
Vdiv vdiv 0 {{vdd}}
Bp sp 0 V = 0.6*{{vdd}} + {SWING / 2}*sin(2*pi*fin*time)
Bn sn 0 V = 0.6*{{vdd}} - {SWING / 2}*sin(2*pi*fin*time)
Rp sp inp {TANK_OHM}
Rn sn inn {TANK_OHM}
Xbuf inp inn ckp ckn ck vana 0 vco_buf
Cckp ckp 0 50f
Cckn ckn 0 50f

* the prescaler on its own supply, mc static, the first div2 as its load
Vmc mc 0 {{mcv*vdd}}
Xpre ck mc pq pqb vpre 0 prescaler23
Xd1 pqb q1 qb1 vdiv 0 div2

.control
set num_threads=1
{runs}quit
.endc
.end
"""


def bench():
    chosen = ratios()
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(k)]
    if missing:
        raise RuntimeError(f"{', '.join(missing)} not set (run it through signoff)")
    workdir = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    os.makedirs(workdir, exist_ok=True)

    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    texts, stops = {"pre_modes": modes_deck(header, netlist)}, {}
    for ratio in chosen:
        stops[ratio], texts[f"pre_{ratio}"] = deck(header, netlist, ratio, f"pre_{ratio}")
    jobs = {}
    for name, text in texts.items():
        with open(os.path.join(workdir, name + ".sp"), "w") as f:
            f.write(text)
        log = open(os.path.join(workdir, name + ".log"), "w")
        jobs[name] = (subprocess.Popen(["ngspice", "-b", name + ".sp"], stdout=log, stderr=subprocess.STDOUT,
                                       cwd=workdir), log)
    for name, (proc, log) in jobs.items():
        code = proc.wait()
        log.close()
        if code != 0:
            raise RuntimeError(f"ngspice failed on {name} (exit {code}, see {name}.log)")
    with open(os.path.join(workdir, "pre_modes.log")) as f:
        currents = mode_currents(f.read())

    tops = {}
    for ratio in chosen:
        d = load(workdir, f"pre_{ratio}", 7, stops[ratio])
        # the staircase's corners can repeat a time point
        d = d[np.concatenate(([True], np.diff(d[:, 0]) > 0))]
        t_first = staircase(ratio)[SETTLE][0]
        freqs, good = judge(d[:, 0], d[:, 1], d[:, 2], vdd, ratio, t_first)
        if ratio == 33:
            wake = wake_margin(d[:, 0], d[:, 1], d[:, 3], d[:, 4], d[:, 5], d[:, 6], vdd)
        bad = [round(f / 1e6) for f, ok in zip(freqs, good) if not ok]
        print(f"# divide by {ratio}: {len(freqs)} periods from {freqs[0] / 1e9:.3f} to {freqs[-1] / 1e9:.3f} GHz,"
              f" miscounts at {bad[:8] if bad else 'no period'} (MHz)")
        tops[ratio] = top_of_span(freqs, good)
        if tops[ratio] and all(good):
            print(f"# divide by {ratio} counts right to the end of the sweep: its top is a bound")
        os.remove(os.path.join(workdir, f"pre_{ratio}.txt"))
    print(f"f_max_ghz = {tops[33] / 1e9:.3f}")
    if 32 in tops:
        print(f"f_max_32_ghz = {tops[32] / 1e9:.3f}")
    print(f"wake_margin_ps = {wake * 1e12:.1f}")
    for name, current in currents.items():
        print(f"{name}_ua = {current * 1e6:.2f}")


def main():
    try:
        bench()
    except (RuntimeError, ValueError) as error:
        sys.exit(f"pre bench: {error}")


if __name__ == "__main__":
    main()
