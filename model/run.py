#!/usr/bin/env python3
"""korclk loop runs.

    python3 model/run.py loop    this corner's loop (signoff bench `loop`)
    python3 model/run.py sign    the integral path's sign through the transistor loop (bench `sign`)
    python3 model/run.py behav   the loop on the behavioural analog half at tt values
    python3 model/run.py model   block parameters, the real-number model and the jitter budget (bench `model`)
    python3 model/run.py converge  the model against fitted settling runs on finer rulers (bench `converge`)

Figures are printed as "name = number". Any failed simulation, missing measure or unlocked loop
exits non-zero.
"""
import concurrent.futures
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import loop_params  # noqa: E402

F_REF = 100e6
T_REF = 1.0 / F_REF
CYCLES = 160
SETTLED_LAST = 50
SETTLE_BAND_PS = 5.0
START_ERROR_PS = 50.0
KI_TRACK = loop_params.tracking_ki_shift()
F_BITS = loop_params.fraction_bits()

# locked test
DRIFT_MAX_LSB = 0.1
EARLY_SHARE_PCT = (25.0, 75.0)
SETTLED_MAX_PS = 30.0

# A transistor loop pair takes over 30 minutes at every corner, so by default the loop is judged by
# a settling run with the VCO and divider fitted to the corner's transistors and a ten-cycle
# transistor run. The whole transistor run is made at the corners listed in KORCLK_FULL_LOOP (comma
# separated).
FULL_CORNERS = tuple(c for c in os.environ.get("KORCLK_FULL_LOOP", "").split(",") if c)


class RunError(Exception):
    pass


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def parse_ndiv(text):
    try:
        value = float(text)
    except ValueError:
        value = 0.0
    if value not in (32.0, 33.0):
        fail(f"SIGNOFF_NDIV must be 32 or 33, not {text!r}")
    return int(value)


def env(mode):
    if mode == "behav" and not os.environ.get("SIGNOFF_DIR"):
        # the behavioural loop alone needs no kit netlist
        ndiv = parse_ndiv(os.environ.get("SIGNOFF_NDIV", "32"))
        run_dir = os.path.join(ROOT, "build", "behav", f"ndiv_{ndiv}")
        os.makedirs(run_dir, exist_ok=True)
        return dict(header=None, netlist=None, dir=run_dir, vdd=1.8, corner="tt", ndiv=ndiv)
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_NDIV"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        fail("run under signoff (signoff sim signoff/korclk.toml loop --corner tt); missing " + ", ".join(missing))
    ndiv = parse_ndiv(os.environ["SIGNOFF_NDIV"])
    return dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                dir=os.environ["SIGNOFF_DIR"], vdd=float(os.environ["SIGNOFF_VDD"]),
                corner=os.environ["SIGNOFF_CORNER"], ndiv=ndiv)


# decks

THERM = [f"t{k}" for k in range(255)]
PORTS = ["ref", "en", "pfd_en", "mod", "r33", "b0", "b1", "b2", "b3"] + THERM + \
        ["dith", "early", "div", "divb", "ckp", "ckn", "vctl", "vmid", "outp", "outn", "vdda", "vssa", "vddd", "vssd"]

# behavioural values at tt; a fitted run replaces them with its corner's measurements
BEHAV = dict(bv_kvp=100e6, bv_lsb=0.25e6, bv_icp=450e-6, bv_r=10e3, bv_c2=1.5e-12, bv_tdiv=0.0)

REF_SOURCE_OHM = 50.0
REF_EDGE_S = 50e-12


def analog_includes(mode, e):
    if mode == "behav":
        return [f".include {ROOT}/model/behav_analog.spice"]
    if mode == "fitted":
        return [f".include {e['header']}", f".include {e['netlist']}", f".include {ROOT}/model/fitted_analog.spice"]
    return [f".include {e['header']}", f".include {e.get('netlist_run', e['netlist'])}",
            f".include {ROOT}/cells/vco.spice", f".include {ROOT}/cells/divider.spice",
            f".include {e.get('top_probed', ROOT + '/cells/korclk_analog.spice')}"]


PUMP_LINE = "Xcp up upb dn dnb ib_cp r33 vctl vdda vssa cp"


def probe_pump(e):
    """A copy of the analog top in the run folder with an ammeter between the pump and vctl, as the
    fitted deck has, so that the whole transistor loop reads the pump's pulses too."""
    text = open(os.path.join(ROOT, "cells", "korclk_analog.spice")).read()
    if text.count(PUMP_LINE) != 1:
        raise RunError(f"cells/korclk_analog.spice does not hold the pump's line '{PUMP_LINE}' once")
    path = os.path.join(e["dir"], "korclk_analog_probed.spice")
    with open(path, "w") as f:
        f.write(text.replace(PUMP_LINE, PUMP_LINE.replace(" vctl ", " cp_out ") +
                             "\nVcp_out cp_out vctl 0   ; ammeter: the pump's output current"))
    e["top_probed"] = path


def deck_head(mode, e, title):
    # KLU: 60 s against 100 s for 20 ns of the open-loop deck at tt
    lines = [f"* {title}", ".options method=trap" + (" klu" if mode == "loop" else "")]
    if mode == "behav":
        values = dict(BEHAV, **e.get("behav", {}))
        lines += [f".param vdd={e['vdd']}", ".temp 27", ".options reltol=1e-4"]
        lines += [".param " + " ".join(f"{k}={v:g}" for k, v in values.items()) + f" bv_f0={e['bv_f0']:.6e}"]
    if mode == "fitted":
        lines += [".param " + " ".join(f"{k}={v:.6e}" for k, v in e["behav"].items()) + f" bv_f0={e['bv_f0']:.6e}"]
    lines += analog_includes(mode, e)
    lines += ["Vdda vdda 0 {vdd}", "Vddd vddd 0 {vdd}", "Vssa vssa 0 0", "Vssd vssd 0 0",
              "Ven en 0 {vdd}",
              f"Vmod mod 0 {{{'vdd' if e['ndiv'] == 32 else '0'}}}",
              f"Vr33 r33 0 {{{'0' if e['ndiv'] == 32 else 'vdd'}}}"]
    return lines


def reference_lines(edges=None, tstop=None):
    """The reference generator behind its source resistance: rising edges at the given times (the
    vdd/2 crossings), falling half a period later; held low without edges."""
    lines = [f"Rref refsrc ref {REF_SOURCE_OHM:g}"]
    if edges is None:
        return lines + ["Vref refsrc 0 0"]
    half = REF_EDGE_S / 2
    pts = ["0 0"]
    for t in edges:
        for tp, level in ((t - half, "0"), (t + half, "{vdd}"), (t + T_REF / 2 - half, "{vdd}"),
                          (t + T_REF / 2 + half, "0")):
            if tp > 0 and (tstop is None or tp < tstop):
                pts.append(f"{tp:.7e} {level}")
    rows = [" ".join(pts[i:i + 6]) for i in range(0, len(pts), 6)]
    return lines + ["Vref refsrc 0 PWL(" + rows[0]] + ["+ " + r for r in rows[1:]] + ["+ )"]


def band_sources(band):
    return [f"Vb{i} b{i} 0 {{{'vdd' if (band >> i) & 1 else '0'}}}" for i in range(4)]


def code_sources(code):
    return [f"Vt{k} t{k} 0 {{{'vdd' if k < code else '0'}}}" for k in range(255)] + ["Vdith dith 0 0"]


def xana():
    return "Xana " + " ".join(PORTS) + " korclk_analog"


def early_load():
    # the logic's input flop on early, clocked by the reference pad
    return ["Xearly_ff ref early vddd vssd vssd vddd vddd early_q sky130_fd_sc_hd__dfrtp_1"]


# The oscillator is started by 2 mA across the tank for 100 ps (about 80 mV). An .ic across the tank
# forces a large current through the coil's DC path, and at ff_cold that operating point fails.
KICK = "Ikick outp outn PULSE(0 2m 10p 10p 10p 100p 1)"


# With signoff's spiceinit (ngbehavior=hsa and others), KLU's operating point of the transistor loop
# fails gmin and source stepping at some corners and codes (ff_cold, divide by 33, singular at the
# VCO buffer's coupling node; tt, divide by 32, once a 1 TOhm shunt was added for ff_cold), while
# the sparse solver finds it in every case tried. ngspice then falls back to its transient operating
# point, by default 10 us in 100 ns steps, which the kicked tank turns into hours: that is bounded to
# 200 steps of 10 ps, and a deck whose operating point needed it is run again with the other solver.
# The bias is started on its running branch, as in the VCO bench.
OPTRAN = "optran 1 1 1 10p 2n 0"
BIAS_NODESET = ".nodeset v(xana.xbias.vgn)=0.8 v(xana.xbias.vgp)=0.45"
OP_FALLBACK = "transient op started"
OP_DONE = "transient op finished successfully"


def ngspice(deck_lines, path, log, folder):
    with open(path, "w") as f:
        f.write("\n".join(deck_lines) + "\n.end\n")
    with open(log, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=lf, stderr=subprocess.STDOUT).returncode
    return rc, open(log, errors="replace").read()


def run_spice(deck_lines, name, e):
    path = os.path.join(e["dir"], name + ".sp")
    log = os.path.join(e["dir"], name + ".log")
    for old in (log, os.path.join(e["dir"], name + ".txt")):
        if os.path.exists(old):
            os.remove(old)
    rc, text = ngspice(deck_lines, path, log, e["dir"])
    options = [k for k, ln in enumerate(deck_lines) if ln.startswith(".options")]
    noise = any(ln.strip().lower().startswith(("noise", ".noise")) for ln in deck_lines)
    fell_back = text.lower().count(OP_FALLBACK)
    if options and fell_back and noise and fell_back == text.lower().count(OP_DONE):
        # a noise deck holds no oscillator: its transient operating point only ramps the supplies to
        # the settled bias (the pump's decks at ff_cold need it), and a noise deck cannot use KLU
        print(f"# {name}: operating point found by ngspice's transient fallback")
    elif options and fell_back:
        deck_lines = list(deck_lines)
        line = deck_lines[options[0]]
        if " klu" in line:
            print(f"# {name}: KLU found no operating point; run again with the sparse solver")
            deck_lines[options[0]] = line.replace(" klu", "")
        elif not noise:
            # the VCO decks of the model bench at ff_cold, divide by 33, fail the other way round
            print(f"# {name}: the sparse solver found no operating point; run again with KLU")
            deck_lines[options[0]] = line + " klu"
        else:
            raise RunError(f"ngspice run {name}: no operating point, and a noise deck cannot use KLU (log {log})")
        rc, text = ngspice(deck_lines, path, log, e["dir"])
        if OP_FALLBACK in text.lower():
            raise RunError(f"ngspice run {name}: no operating point with either solver (log {log})")
    bad = [ln for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln.lower()
           or "timestep too small" in ln.lower() or "no such vector" in ln.lower()
           # XSPICE syntax faults that still end ngspice with exit 0
           or "missing [" in ln.lower() or "could not find" in ln.lower() or "unknown model" in ln.lower()
           # d_cosim without its image, which also ends with exit 0
           or "unable to open input file" in ln.lower()]
    if rc != 0 or bad:
        raise RunError(f"ngspice run {name} failed (exit {rc}): " + "; ".join(bad[:3]) + f" (log {log})")
    return text


def read_wrdata(path, names):
    if not os.path.exists(path):
        raise RunError(f"no waveform file {path}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names) + 1 or len(data) < 10:
        raise RunError(f"waveform file {path} has {data.shape} values, not {len(names) + 1} columns")
    return {"time": data[:, 0], **{n: data[:, i + 1] for i, n in enumerate(names)}}


def rising(t, v, level):
    """Times at which v rises through level, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise RunError(f"time and signal differ in shape: {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise RunError("the waveform holds values that are not numbers")
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rise_times(t, v, vdd, t_from=0.0):
    """10-90 % time of each rising edge of v after t_from (s): every 90 % crossing paired with the last
    10 % crossing before it."""
    low = rising(t, v, 0.1 * vdd)
    high = rising(t, v, 0.9 * vdd)
    high = high[high > t_from]
    out = []
    for th in high:
        before = low[low < th]
        if len(before):
            out.append(th - before[-1])
    return np.array(out)


def edge_mismatch_pct(rise_a, rise_b):
    """How far apart two drivers' mean rise times are, in % of the faster one."""
    if len(rise_a) < 3 or len(rise_b) < 3:
        raise RunError(f"only {len(rise_a)} and {len(rise_b)} rising edges to compare")
    a, b = float(np.mean(rise_a)), float(np.mean(rise_b))
    if min(a, b) <= 0:
        raise RunError(f"rise times {a:.3g} and {b:.3g} s are not positive")
    return 100.0 * abs(a - b) / min(a, b)


def cycle_means(t, v, edges):
    """Mean of v between consecutive edges (trapezoidal, since ngspice's steps are not uniform)."""
    out = []
    for a, b in zip(edges[:-1], edges[1:]):
        sel = (t > a) & (t < b)
        tt = np.concatenate(([a], t[sel], [b]))
        vv = np.concatenate(([np.interp(a, t, v)], v[sel], [np.interp(b, t, v)]))
        out.append(np.trapezoid(vv, tt) / (b - a))
    return np.array(out)


# fine-bank reduction
#
# A unit whose bit holds still for a whole run has the same terminal waveforms as every other unit
# of its tank side and state. Such units are merged, per side and state, into one unit whose kit
# devices carry m = count: parallel identical devices on the same nodes are the same circuit in a
# nominal run. Units in the window [lo, hi] and the dither unit stay as drawn, and check_window()
# fails a run whose code left the window.

UNIT_ROLES = ("na", "pa", "nb", "pb", "u")


def parse_fine_bank(text):
    """The fine_bank subcircuit's lines split into its units' device lines by index (and 'd' for
    the dither unit) and the remaining lines; raises RunError on any unit not in the drawn form."""
    import re
    a = text.find(".subckt fine_bank")
    b = text.find(".ends", a)
    if a < 0 or b < 0:
        raise RunError("the netlist has no fine_bank subcircuit")
    device = re.compile(r"^XM(na|pa|nb|pb|u)(\d+|d)\s+(.*)$")
    units, other = {}, []
    for ln in text[a:b].splitlines():
        m = device.match(ln.strip())
        if not m:
            other.append(ln)
            continue
        role, index, rest = m.groups()
        index = index if index == "d" else int(index)
        units.setdefault(index, {})
        if role in units[index]:
            raise RunError(f"fine_bank unit {index} has two {role} devices")
        units[index][role] = rest.split(";")[0].split("$")[0].strip()
    n_therm = sum(1 for k in units if k != "d")
    if n_therm != 255 or "d" not in units or sorted(k for k in units if k != "d") != list(range(255)):
        raise RunError(f"fine_bank has {n_therm} thermometer units in the drawn form, not 255 and a dither unit")
    for k, roles in units.items():
        if set(roles) != set(UNIT_ROLES):
            raise RunError(f"fine_bank unit {k} has devices {sorted(roles)}, not {list(UNIT_ROLES)}")
    return a, b, units, other


def unit_template(index, roles):
    """A unit's devices with its own nodes replaced by placeholders, and its tank node."""
    import re
    bit = f"t{index}"
    own = re.compile(rf"\b{bit}(b|d)?\b")
    template = {}
    for role, rest in roles.items():
        if re.search(r"\bm\s*=", rest):
            raise RunError(f"fine_bank unit {index} already carries m=: {rest}")
        template[role] = own.sub(lambda m: "{bit}" + (m.group(1) or ""), rest)
    words = template["u"].split()
    if len(words) < 5 or words[0] != "{bit}d" or words[2] != "{bit}d":
        raise RunError(f"fine_bank unit {index}'s varactor is not on its driven node: {roles['u']}")
    return template, words[1]


def reduce_fine_bank(e, lo, hi, name):
    text = open(e["netlist"]).read()
    a, b, units, other = parse_fine_bank(text)
    kept, groups = list(other), {}
    for k in range(255):
        if lo <= k <= hi:
            kept += [f"XM{role}{k} {units[k][role]}" for role in UNIT_ROLES]
            continue
        template, tank = unit_template(k, units[k])
        state = 1 if k < lo else 0
        key = (tank, state, tuple(template[r] for r in UNIT_ROLES))
        groups.setdefault(key, []).append(k)
    kept += [f"XM{role}d {units['d'][role]}" for role in UNIT_ROLES]
    for (tank, state, template), members in sorted(groups.items()):
        bit = f"t{members[0]}"
        for role, line in zip(UNIT_ROLES, template):
            kept.append(f"XM{role}_{tank}_{state} " + line.replace("{bit}", bit) + f" m={len(members)}")
    out = os.path.join(e["dir"], name)
    with open(out, "w") as f:
        f.write(text[:a] + "\n".join(kept) + "\n" + text[b:])
    e["netlist_run"] = out
    e["window"] = (lo, hi)
    return {key[:2]: len(members) for key, members in groups.items()}


def check_window(e, codes):
    lo, hi = e["window"]
    # bits outside [lo, hi] hold while the integer code stays within [lo, hi + 1]
    ints = np.floor(codes).astype(int)
    if ints.min() < lo or ints.max() > hi + 1:
        raise RunError(f"the fine code ran from {codes.min():.3f} to {codes.max():.3f}, outside the window"
                       f" [{lo}, {hi + 1}] in which the reduced fine bank is exact: widen the window")


# open-loop frequency

OPEN_WARM_NS = 12.0
OPEN_COUNT_NS = 8.0
OPEN_STEP_S = 6e-12


def open_runs(mode, e, points, name):
    """VCO frequency (Hz), the divider's delay after its clock (s) and the mean of vctl over the
    counting window (V) at each (band, code, dvctl), vctl held at vmid + dvctl, with the pump off and
    no reference."""
    vdd = e["vdd"]
    out = []
    for i, (b, c, dv) in enumerate(points):
        tag = f"{name}_{i}"
        reduce_fine_bank(e, c, c - 1, f"cells_{tag}.spice")
        lines = deck_head(mode, e, f"open-loop VCO at band {b}, code {c}, vctl offset {dv} V")
        # vctl is held so that the pump's start-up does not drift the count
        lines += reference_lines() + ["Vpfd pfd_en 0 0", "Evctl vctl vofs vmid 0 1", f"Vofs vofs 0 {dv}"]
        lines += band_sources(b) + code_sources(c)
        lines += [xana(), KICK, BIAS_NODESET, *early_load(),
                  ".save v(xana.ckdiv) v(div) v(vctl) v(outp) v(outn)",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", OPTRAN,
                  f"tran {OPEN_STEP_S:g} {OPEN_WARM_NS + OPEN_COUNT_NS}n 0 {OPEN_STEP_S:g}",
                  f"wrdata {tag}.txt v(xana.ckdiv) v(div) v(vctl) v(outp)+v(outn)", "quit", ".endc"]
        run_spice(lines, tag, e)
        w = read_wrdata(os.path.join(e["dir"], f"{tag}.txt"), ["ck", "div", "vctl", "tank_sum"])
        tr = rising(w["time"], w["ck"], vdd / 2)
        tr = tr[tr > OPEN_WARM_NS * 1e-9]
        per = np.diff(tr)
        if len(tr) < 10 or per.max() > 1.5 * np.median(per):
            raise RunError(f"{tag}: no steady oscillation at band {b} code {c} ({len(tr)} edges after {OPEN_WARM_NS} ns)")
        freq = (len(tr) - 1) / (tr[-1] - tr[0])
        td = rising(w["time"], w["div"], vdd / 2)
        td = td[td > tr[0]]
        # the output's own flip-flop needs at least 50 ps from its clock, so the clocking edge is
        # the last one 50 ps or more before the output edge
        delay = float("nan")
        if len(td):
            before = tr[tr < td[0] - 50e-12]
            if len(before):
                delay = td[0] - before[-1]
        window = [tr[0], tr[-1]]
        out.append((freq, delay, cycle_means(w["time"], w["vctl"], window)[0],
                    cycle_means(w["time"], w["tank_sum"], window)[0] / 2))
    e.pop("netlist_run", None)
    return out


def find_preset(mode, e):
    """Band and fine code (with fraction) that put the VCO at N x 100 MHz with vctl at vmid, from
    open-loop runs: band 0 and 15 at mid code give the band step (f^-2 is linear in the band's
    capacitance), then the chosen band is measured at codes 64 and 192."""
    target = e["ndiv"] * F_REF
    if mode in ("behav", "fitted"):
        values = dict(BEHAV, **e.get("behav", {}))
        e["fine_lsb_hz"] = values["bv_lsb"]
        code = (target - e["bv_f0"]) / e["fine_lsb_hz"]
        return 0, code, [(mode, target)]
    (f_lo, *_), (f_hi, *_) = open_runs(mode, e, [(0, 128, 0.0), (15, 128, 0.0)], "fband")
    inv = lambda f: 1.0 / (f * f)
    slope = (inv(f_hi) - inv(f_lo)) / 15.0
    band = min(15, max(0, int(round((inv(target) - inv(f_lo)) / slope))))
    trace = [("band0_mid", f_lo), ("band15_mid", f_hi)]
    for attempt in range(2):
        (fa, *_), (fb, *_) = open_runs(mode, e, [(band, 64, 0.0), (band, 192, 0.0)], f"fcode{attempt}")
        lsb = (fb - fa) / 128.0
        if lsb <= 0:
            raise RunError(f"fine bank not monotonic at band {band}: {fa/1e9:.4f} GHz at 64, {fb/1e9:.4f} GHz at 192")
        code = 64 + (target - fa) / lsb
        trace += [(f"band{band}_c64", fa), (f"band{band}_c192", fb)]
        if 8 <= code <= 247:
            break
        band = min(15, max(0, band + (1 if code > 247 else -1)))
    if not 0 <= code <= 254:
        raise RunError(f"no band holds {target/1e9:.3f} GHz in its fine range (band {band}, code {code:.1f})")
    e["fine_lsb_hz"] = lsb
    return band, code, trace


# pump gain (DR-1)

def pump_gain(e):
    """Icp, R, vmid's source resistance and vmid at this corner and ratio from the bias, pump and filter
    cells, DC. The pump sourcing into vctl held at vmid gives Icp; 20 mV across the resistor with the
    pump idle gives R, and the fall of vmid under that current, against 0 mV, gives Rmid. The VCO
    tail's diode is stood in for by 0.75 V on ib_vco. Returns a dict: icp, r, rmid (Ohm), vmid (V)."""
    vdd = e["vdd"]
    r33 = "0" if e["ndiv"] == 32 else "{vdd}"
    lines = ["* pump gain Icp*R", f".include {e['header']}", f".include {e['netlist']}",
             "Vdda vdda 0 {vdd}", "Vssa vssa 0 0", "Ven en 0 {vdd}", "Vibv ib_vco vssa 0.75",
             "Xbias en vmid ib_vco ib_cp vdda vssa bias", "Xlf vctl vmid vdda vssa lf_prop",
             f"Vr33 r33 0 {r33}", "Xcp up upb dn dnb ib_cp r33 vctl vdda vssa cp",
             # down pair off: a source steered into idle would overload the idle buffer
             "Vup up 0 {vdd}", "Vupb upb 0 0", "Vdn dn 0 0", "Vdnb dnb 0 0",
             "Ehold hold 0 vmid 0 1", "Voff hold hold2 0", "Vm hold2 vctl 0",
             ".control", "set num_threads=1", "op", "let a = i(vm)", "echo \"pg_icp_a = $&a\"",
             "alter vup dc=0", f"alter vupb dc={vdd}", "alter voff dc=0.02", "op",
             "let b = i(vm)", "echo \"pg_ir_a = $&b\"", "let c = v(vmid)", "echo \"pg_vmid_ir = $&c\"",
             "alter voff dc=0", "op", "let d = v(vmid)", "echo \"pg_vmid_0 = $&d\"", "quit", ".endc"]
    text = run_spice(lines, "pump_gain", e)
    names = ("pg_icp_a", "pg_ir_a", "pg_vmid_ir", "pg_vmid_0")
    vals = {}
    for ln in text.splitlines():
        parts = ln.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            vals[parts[0].strip()] = float(parts[1])
    if len(vals) != len(names) or vals["pg_ir_a"] == 0:
        raise RunError(f"pump gain run gave {vals}: a measure is missing")
    i_r = abs(vals["pg_ir_a"])
    # vctl held 20 mV below vmid draws i_r out of vmid
    rmid = (vals["pg_vmid_0"] - vals["pg_vmid_ir"]) / i_r
    if rmid <= 0:
        raise RunError(f"vmid rose by {(vals['pg_vmid_ir'] - vals['pg_vmid_0'])*1e3:.3f} mV with current drawn out of it")
    return dict(icp=abs(vals["pg_icp_a"]), r=0.02 / i_r, rmid=rmid, vmid=vals["pg_vmid_0"])


# closed loop

# The whole loop runs from CLOSE_S in every deck, so that a run starts in lock: the warm-up in the
# acquisition gear finds the lock code, and the runs preset it and hold the integral path until the
# reference's step. Lock codes cannot come from an open-loop count because the pump, once running,
# holds vctl some mV off vmid at lock.
CLOSE_S = 20e-9
# The warm-up acquires in a fast gear and finishes in a fine one, whose hunting is small enough for
# the average to start the tracking gear within a tenth of an LSB. The lock code itself moves by about
# an LSB over the first 300 ns while the bias and the pump's replica loop settle: Ki 2^0 from the
# loop's closing chased that by 10 LSB and the next gear was too slow to come back. So the integral
# path creeps at 2^-9 first and halves Ki once the code has settled in each gear. The transistor deck
# acquires at 2^-3 from 150 ns. The fitted deck creeps to 300 ns and acquires at 2^-4: its preset is
# now within a quarter LSB of lock, and at ff_cold, divide by 32, 2^-3 from 200 ns chased the start's
# phase transient 1.7 LSB away, which the finer gears had not brought back by 1200 ns. It ends with
# 2^-7 from 850 ns, because 2^-6 was still walking back over its whole window there (91 % early).
# The code is averaged, and the warm-up judged, over the last 20 cycles of the last gear: its hunting
# follows the modulator's pattern, some 12 cycles long, so a shorter window could catch one side of
# it. Over the whole gear from 850 ns, ss_hot, divide by 33, was judged 77 % early at -0.3 ps: 2^-6
# had overshot the lock code by 0.2 LSB, which 2^-7 walked back until 1100 ns. From 1000 ns the six
# runs of that clean-clone run read 35 to 65 % (doc/failures.md).
WARM_UP = {"loop": (430e-9, 560e-9), "fitted": (1000e-9, 1200e-9), "behav": (200e-9, 280e-9)}   # code averaged from, end
KI_WARM = {"loop": 9, "fitted": 9, "behav": 0}                     # first gear, Ki 2^-n
WARM_GEARS = {"loop": [(150e-9, 3), (250e-9, 4), (350e-9, 5)],
              "fitted": [(300e-9, 4), (450e-9, 5), (650e-9, 6), (850e-9, 7)],
              "behav": [(60e-9, 3)]}                                # (from, Ki shift)
# The transistor deck's lock code still drifts by about 0.7 LSB between 300 and 560 ns, and in 2^-5
# the code trailed it with every decision one way over 430 to 560 ns (tt and ss_hot, divide by 33).
# The ten-cycle run needs a balanced start rather than a precise code, so its warm-up stays in 2^-4,
# which keeps up with the drift, and is judged over 350 to 560 ns. The sign runs keep WARM_UP and
# WARM_GEARS.
TEN_WARM_UP = (350e-9, 560e-9)
TEN_WARM_GEARS = [(150e-9, 3), (250e-9, 4)]
# The whole transistor run (make lock) goes on from that gear and halves Ki every 12 cycles, as the
# sequencer's SHIFT state does, and is judged over its last gear. Straight from 2^-4 to tracking, the
# tracking gear started wherever a hunt of 0.88 LSB happened to end, 0.27 LSB from its mean in one
# run, and spent the run walking back (doc/failures.md).
FULL_WARM_UP = (920e-9, 1040e-9)
FULL_WARM_GEARS = TEN_WARM_GEARS + [(560e-9, 5), (680e-9, 6), (800e-9, 7), (920e-9, 8)]
STEP_FROM = {"loop": 250e-9, "behav": 120e-9}   # the sign runs' first cycle
WARM_WINDOW = 18
START_SLIP_S = 100e-12   # a start-up phase further than this from the phase deck's is retried
WINDOW = 3               # units kept as drawn each side of a run's codes
SAVED = ["ref", "refd", "divd", "vctl", "vmid", "early", "idda", "iddd"]


# 5 ps in the behavioural loop: its XSPICE detector sees edges only at time points. The fitted deck
# has no oscillator waveform, so its steps are set by the edges, and 50 ps between them keeps its
# run near 2 CPU-minutes (6 ps took 0.38 s a simulated ns).
MAX_STEP = {"loop": "6p", "fitted": "50p", "behav": "5p"}


def loop_lines(mode, e, band, code, ki_shift, ref_edges, t_release, tstop, name, extra_save=(), ki_later=None,
               pfd_at=None, grid=()):
    import cosim
    title = {"loop": "korclk transistor loop", "fitted": "korclk loop, behavioural VCO and divider",
             "behav": "korclk behavioural loop"}[mode]
    lines = deck_head(mode, e, title)
    lines += band_sources(band)
    lines += reference_lines(ref_edges, tstop)
    for src, node, t in (("Vpfd", "pfd_en", pfd_at or close_time(ref_edges)), ("Vrst", "rst_n", t_release)):
        lines.append(f"{src} {node} 0 PWL(0 0 {t:.7e} 0 {t + 50e-12:.7e} {{vdd}})")
    lines += cosim.integral_cosim(e["dir"], preset_code=code, ki_shift=ki_shift, f_bits=F_BITS, ki_later=ki_later,
                                  clk_ref_node="ref", early_node="early", rstn_node="rst_n",
                                  therm_prefix="t", dith_node="dith", vdd_param="vdd")
    lines.append(xana())
    if mode != "behav":
        lines += early_load()
    if mode != "loop":
        lines.append(".ic v(xana.th)=0")   # the phase integrator has no DC path
    if mode == "loop":
        lines.append(KICK)
    if mode != "behav":
        lines.append(BIAS_NODESET)
    lines += grid
    step = e["ruler"]["max_step"] if mode == "fitted" and "ruler" in e else MAX_STEP[mode]
    # the phase error is read at the pfd's and the detector's own inputs
    refd, divd = ("v(ref)", "v(div)") if mode == "behav" else ("v(xana.refd)", "v(xana.divd)")
    probes = ["v(ref)", refd, divd, "v(vctl)", "v(vmid)", "v(early)", "i(vdda)", "i(vddd)", *extra_save]
    # xtrtol: XSPICE devices otherwise drop trtol from 7 to 1 for the whole run
    lines += [".save " + " ".join(probes),
              ".control", "set num_threads=1", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames",
              OPTRAN, f"tran {step} {tstop:.7e} 0 {step}",
              f"wrdata {name}.txt " + " ".join(probes),
              "quit", ".endc"]
    return lines


def ref_grid(e, mode, tstop):
    """Reference edges at the pad, placed so that the detector-input edges meet the divider's."""
    phase = e["div_phase_s"] - e["ref_delay_s"]
    first = phase % T_REF + T_REF
    return list(np.arange(first, tstop, T_REF))


def close_time(edges):
    """pfd_en rises 3 ns before the first reference edge after CLOSE_S, while both inputs are low."""
    return next(t for t in edges if t >= CLOSE_S) - 3e-9


def ripple(t, v, ref_edges, quiet=(2e-9, 8e-9)):
    """Median peak-to-peak of v between 2 and 8 ns after each reference edge, away from the pump's
    pulses: the ripple at the VCO frequency."""
    spans = []
    for r in ref_edges:
        sel = (t > r + quiet[0]) & (t < r + quiet[1])
        if np.count_nonzero(sel) > 10:
            spans.append(np.ptp(v[sel]))
    if not spans:
        raise RunError("no reference cycle to read the ripple on vctl from")
    return float(np.median(spans))


def divider_phase(mode, e, band, code):
    """The divider's phase (s, modulo a reference period) when the loop closes, its frequency and the
    reference's delay from the pad to the detector inputs, from the first 42 ns of the loop deck itself
    with the loop held open. The start-up sets the phase, and the open-loop decks run some MHz slower
    than this deck. The fitted deck's frequency is set by its preset, so only its phase is read."""
    if mode == "behav":
        return dict(BEHAV, **e.get("behav", {}))["bv_tdiv"] % T_REF, None, 0.0
    tstop = CLOSE_S + 22e-9
    edges = list(np.arange(5e-9, tstop, T_REF))
    run_spice(loop_lines(mode, e, band, code, KI_WARM[mode], edges, 1.0, tstop, "phase", pfd_at=1.0), "phase", e)
    w = read_wrdata(os.path.join(e["dir"], "phase.txt"), SAVED)
    td = rising(w["time"], w["divd"], e["vdd"] / 2)
    td = td[td > CLOSE_S - 5e-9]
    if len(td) < 2:
        raise RunError("the divider gave fewer than two edges in the first 42 ns")
    delay = ref_delay(w, e["vdd"])
    return td[0] % T_REF, None if mode == "fitted" else e["ndiv"] * (len(td) - 1) / (td[-1] - td[0]), delay


def ref_delay(w, vdd):
    """Median delay from the reference pad to the detector inputs."""
    tr = rising(w["time"], w["ref"], vdd / 2)
    trd = rising(w["time"], w["refd"], vdd / 2)
    delays = [trd[trd > t][0] - t for t in tr if np.any(trd > t)]
    if not delays or not 0 < np.median(delays) < T_REF / 4:
        raise RunError(f"no reference delay to the detector inputs ({len(delays)} edges)")
    return float(np.median(delays))


class WarmUpError(RunError):
    """A warm-up that did not lock or ended off balance, with the divider's phase that its own deck
    started with; an off-balance one carries its figures (warm), so that what follows can go on."""

    def __init__(self, message, div_phase_s, warm=None):
        super().__init__(message)
        self.div_phase_s = div_phase_s
        self.warm = warm


# a warm-up is accepted only balanced and near zero error, so that what continues its deck starts in lock
WARM_EARLY_PCT = (25.0, 75.0)
WARM_ERROR_PS = 15.0
# The fitted deck's ruler: time points every 5 ps within the start error plus 50 ps of each expected
# detector-input edge, then every 20 ps over the pump's pulses. With 50 ps steps there, each cycle's
# pump charge came out up to 30 ps of Icp off, at random with the step placement, and the phase error
# wandered by +-10 ps. Each forced point costs about four steps, so only these windows get them: a
# ruled cycle took about 990 steps at 10 ps over the pulses against 244 without the ruler, 40 % of
# them between 0.3 and 1.2 ns after the edge, where the pulses lie (the pump's current is back within
# 0.1 uA of its level between pulses 0.94 ns after the edge at ff_cold, 1.19 ns at tt and 1.56 ns at
# ss_hot, where what follows 1.5 ns carries under 0.03 ps of Icp). 20 ps moved settling by at most
# one cycle and the settled error by at most 0.22 ps at the six runs (doc/failures.md).
GRID_STEP_S = 5e-12
GRID_MARGIN_S = 50e-12
PULSE_STEP_S = 20e-12
PULSE_END_S = 1.5e-9
FINE_FROM_S = {"fitted": 300e-9}
RULER = dict(name="20ps", grid_s=GRID_STEP_S, pulse_s=PULSE_STEP_S, max_step=MAX_STEP["fitted"])


def forced_points(centres, half_width, grid_step=GRID_STEP_S, pulse_step=PULSE_STEP_S):
    """A source on an unconnected node whose PWL corners force time points every grid_step within
    half_width of each centre, then every pulse_step up to PULSE_END_S after it."""
    offsets = np.concatenate((np.arange(-half_width, half_width + grid_step / 2, grid_step),
                              np.arange(half_width + pulse_step, PULSE_END_S + pulse_step / 2, pulse_step)))
    times = [t for c in centres for t in c + offsets if t > 0]
    pts = [f"{t:.7e} {1e-3 * (k % 2):g}" for k, t in enumerate(times, start=1)]
    rows = [" ".join(pts[i:i + 8]) for i in range(0, len(pts), 8)]
    return ["Vgrid grid 0 PWL(0 0 " + rows[0]] + ["+ " + r for r in rows[1:]] + ["+ )", "Rgrid grid 0 1meg"]


def warm_up(mode, e, band, code, after=None):
    """The whole loop in the acquisition gear from CLOSE_S: its code, averaged over the end of the
    warm-up, is the lock code. Also the phase error, the vctl offset from vmid and the ripple there.
    The same deck goes on in the tracking gear: with after="ten" for the ten-cycle run, with
    after="settle" for the settling run, the reference stepping START_ERROR_PS early."""
    import cosim
    vdd = e["vdd"]
    ten = mode == "loop" and after == "ten"
    full = mode == "loop" and after == "settle"
    average_from, t_end = FULL_WARM_UP if full else TEN_WARM_UP if ten else WARM_UP[mode]
    cycles = {None: 0, "ten": TEN_CYCLES, "settle": CYCLES}[after]
    tstop = t_end + ((cycles + 0.5) * T_REF if after else 0.0)
    edges = ref_grid(e, mode, tstop)
    steps = list(FULL_WARM_GEARS if full else TEN_WARM_GEARS if ten else WARM_GEARS[mode])
    first = None
    if after:
        first = next(k for k, t in enumerate(edges) if t >= t_end)
        shifts = ten_shift() if after == "ten" else {k: -START_ERROR_PS for k in range(len(edges) - first)}
        for k, shift in shifts.items():
            edges[first + k] += shift * 1e-12
        steps.append((edges[first] - 2e-9, KI_TRACK))
    extra = ("v(xana.ckdiv)",) if after == "ten" else ()
    probed = mode == "fitted" or "top_probed" in e
    if probed:
        extra += ("i(v.xana.vcp_out)",)
    grid = []
    if mode == "fitted":
        centres = [t + e["ref_delay_s"] for t in edges if t >= FINE_FROM_S[mode]]
        ruler = e.get("ruler", RULER)
        grid = forced_points(centres, (START_ERROR_PS * 1e-12 if after == "settle" else WARM_ERROR_PS * 1e-12)
                             + GRID_MARGIN_S, ruler["grid_s"], ruler["pulse_s"])
    run_spice(loop_lines(mode, e, band, code, KI_WARM[mode], edges, close_time(edges), tstop, "warmup", extra,
                         ki_later=steps, grid=grid), "warmup", e)
    acc = cosim.read_acc_trace(e["dir"], F_BITS)
    check_preset(acc, code)
    if mode == "loop":
        check_window(e, acc["code"])
    names = SAVED + (["ckdiv"] if after == "ten" else []) + (["icp_out"] if probed else [])
    w = read_wrdata(os.path.join(e["dir"], "warmup.txt"), names)
    times, errs, td = phase_errors(w, vdd, average_from)
    inside = times < t_end
    times, errs = times[inside], errs[inside]
    late = acc["code"][(acc["t"] >= average_from) & (acc["t"] < t_end)]
    per = np.diff(td[(td > average_from) & (td < t_end)])
    if len(late) < 4 or len(per) < 4 or abs(per.mean() - T_REF) > 1e-4 * T_REF or np.ptp(late) > 2.0:
        raise WarmUpError(f"the warm-up did not lock: code {late.min():.2f} to {late.max():.2f} from"
                          f" {average_from*1e9:.0f} ns, divider period {per.mean()*1e9:.4f} ns",
                          start_phase(w, vdd))
    share = 100.0 * float(np.mean(early_decisions(w["time"], w["early"], times, vdd)))
    error_ps = float(errs.mean() * 1e12)
    balanced = WARM_EARLY_PCT[0] <= share <= WARM_EARLY_PCT[1] and abs(error_ps) <= WARM_ERROR_PS
    off_balance = (f"the warm-up is off balance: {share:.0f} % early decisions, phase error {error_ps:+.1f} ps"
                   f" from {average_from*1e9:.0f} ns")
    sel = (w["time"] >= average_from) & (w["time"] < t_end)
    warm = dict(code=float(late.mean()), hunt=float(np.ptp(late)), error_ps=error_ps, early_pct=share,
                balanced=balanced, off_balance=off_balance,
                ripple_v=ripple(w["time"], w["vctl"], times),
                vctl_offset_v=np.trapezoid(w["vctl"][sel] - w["vmid"][sel], w["time"][sel]) / np.ptp(w["time"][sel]),
                ref_delay=ref_delay(w, vdd), code_start=code)
    if after:
        t_first = edges[first]
        times, errs, td = phase_errors(w, vdd, t_first - T_REF / 2)
        if len(errs) < cycles - 1:
            raise RunError(f"the run after the warm-up compared only {len(errs)} of {cycles} reference cycles")
        warm["after"] = dict(dir=e["dir"], times=times, eps=errs * 1e12, td=td, w=w, acc=acc, t_first=t_first)
    # an off-balance settling start is retried on its own start-up phase; every run after a warm-up
    # still goes on, and the warm-up's balance is a figure of its own
    if after == "settle" and not balanced:
        raise WarmUpError(off_balance, start_phase(w, vdd), warm)
    return warm


def start_phase(w, vdd):
    """The divider's phase (s, modulo a reference period) at its first edge after CLOSE_S - 5 ns, as
    divider_phase reads it: the deck's own start-up, before the loop closes."""
    td = rising(w["time"], w["divd"], vdd / 2)
    td = td[td > CLOSE_S - 5e-9]
    return float(td[0] % T_REF) if len(td) else None


def check_preset(acc, code):
    """The accumulator must hold the preset from the start of the run."""
    want = round(code * (1 << F_BITS)) / (1 << F_BITS)
    if len(acc["code"]) == 0 or abs(acc["code"][0] - want) > 0.5 / (1 << F_BITS):
        got = acc["code"][0] if len(acc["code"]) else float("nan")
        raise RunError(f"the integral path started at code {got:.4f}, not at its preset {want:.4f}")


def closed_run(mode, e, band, code, ki_shift, cycles, name, start_error_ps, ref_shift_ps=None,
               count_vco=False, window=None, phases=True):
    """One run in its own folder: the proportional path locks from CLOSE_S with the integral path
    held at `code`, then the reference steps start_error_ps early on the first edge after STEP_FROM
    and the integral path is released 2 ns before it, for `cycles` reference cycles. ref_shift_ps
    moves single reference edges further (cycle index to ps, negative is earlier)."""
    import cosim
    e = dict(e, dir=os.path.join(e["dir"], name))
    os.makedirs(e["dir"], exist_ok=True)
    vdd = e["vdd"]
    if mode == "loop":
        reduce_fine_bank(e, *(window or window_around(code)), "cells_run.spice")
    edges = ref_grid(e, mode, STEP_FROM[mode] + (cycles + 1) * T_REF)
    first = next(k for k, t in enumerate(edges) if t >= STEP_FROM[mode])
    t_first = edges[first]
    tstop = t_first + (cycles + 0.5) * T_REF
    for k in range(first, len(edges)):
        edges[k] += -start_error_ps * 1e-12 + (ref_shift_ps or {}).get(k - first, 0.0) * 1e-12
    extra = ("v(xana.ckdiv)",) if count_vco else ()
    lines = loop_lines(mode, e, band, code, ki_shift, edges, t_first - 2e-9, tstop, "loop", extra)
    run_spice(lines, "loop", e)
    names = SAVED + (["ckdiv"] if extra else [])
    w = read_wrdata(os.path.join(e["dir"], "loop.txt"), names)
    acc = cosim.read_acc_trace(e["dir"], F_BITS)
    check_preset(acc, code)
    if mode == "loop":
        check_window(e, acc["code"])
    if not phases:
        return dict(dir=e["dir"], w=w, acc=acc, t_first=t_first)
    times, errs, td = phase_errors(w, vdd, t_first - T_REF / 2)
    if len(errs) < cycles - 1:
        raise RunError(f"{name}: only {len(errs)} of {cycles} reference cycles were compared")
    return dict(dir=e["dir"], times=times, eps=errs * 1e12, td=td, w=w, acc=acc, t_first=t_first)


def phase_errors(w, vdd, t_first_ref):
    """Divider edge minus buffered reference edge for every reference edge from t_first_ref on."""
    tr = rising(w["time"], w["refd"], vdd / 2)
    td = rising(w["time"], w["divd"], vdd / 2)
    tr = tr[tr >= t_first_ref - 1e-12]
    errs, times = [], []
    for t in tr:
        j = np.searchsorted(td, t)
        cand = [td[k] for k in (j - 1, j) if 0 <= k < len(td)]
        if not cand:
            break
        d = min(cand, key=lambda x: abs(x - t))
        if abs(d - t) > T_REF / 2:
            raise RunError(f"no divider edge within half a period of the reference edge at {t*1e9:.2f} ns: the loop slipped")
        errs.append(d - t)
        times.append(t)
    return np.array(times), np.array(errs), td


def settle(errs_ps):
    """Cycles until the phase error stays within 5 ps of its settled value (mean of the last 50)."""
    errs_ps = np.asarray(errs_ps, dtype=float)
    if len(errs_ps) < SETTLED_LAST or not np.all(np.isfinite(errs_ps)):
        raise RunError(f"settling needs {SETTLED_LAST} finite phase errors, not {len(errs_ps)}")
    ref = errs_ps[-SETTLED_LAST:].mean()
    outside = np.nonzero(np.abs(errs_ps - ref) > SETTLE_BAND_PS)[0]
    cycles = 0 if len(outside) == 0 else int(outside[-1]) + 1
    return cycles, ref


def early_decisions(t, early, ref_edges, vdd, delay=2e-9):
    """The detector's output a fixed delay after each reference edge (1 = divider early)."""
    return (np.interp(np.asarray(ref_edges) + delay, t, early) > vdd / 2).astype(int)


# pump pulses: the PFD's active window around each reference edge
PULSE_WINDOW_S = (-1e-9, 2e-9)


def detector_gap(t, i_out, ref_edges, icp, ndiv):
    """The phase error at which the pump's pulses would carry no charge, relative to where the loop
    settled (s): each pulse's charge above the current between pulses, over the given cycles, divided
    by the pump's charge slope icp. The current between pulses (rectified ripple, leakage) only shifts
    vctl's DC level, so it is taken out. Both windows hold whole VCO periods, so that the ripple at
    the VCO frequency, which is locked to the reference, drops out of each. Also returns the mean
    output current (A) over the cycles."""
    t = np.asarray(t, dtype=float)
    i_out = np.asarray(i_out, dtype=float)
    edges = np.asarray(ref_edges, dtype=float)
    if t.ndim != 1 or t.shape != i_out.shape or len(t) < 2 or not np.all(np.isfinite(i_out)):
        raise RunError("detector gap: the pump current is missing or not a number")
    if len(edges) < 2 or not icp > 0:
        raise RunError(f"detector gap: {len(edges)} reference edges and a charge slope of {icp} A")
    if edges[0] + PULSE_WINDOW_S[0] < t[0] or edges[-1] > t[-1]:
        raise RunError("detector gap: the cycles run outside the saved waveform")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(t) * (i_out[1:] + i_out[:-1]) / 2)))
    q = lambda x: np.interp(x, t, charge)
    gaps = []
    for a, b in zip(edges[:-1], edges[1:]):
        t_vco = (b - a) / ndiv
        lo = a + PULSE_WINDOW_S[0]
        hi = lo + round((PULSE_WINDOW_S[1] - PULSE_WINDOW_S[0]) / t_vco) * t_vco
        between = (q(b + PULSE_WINDOW_S[0]) - q(hi)) / (b + PULSE_WINDOW_S[0] - hi)
        gaps.append((q(hi) - q(lo) - between * (hi - lo)) / icp)
    mean_current = (q(edges[-1]) - q(edges[0])) / (edges[-1] - edges[0])
    return float(np.mean(gaps)), float(mean_current)


def lock_figures(errs_ps, codes, decisions, div_periods):
    """The locked test over the last 50 cycles: code drift (LSB), early share (%), settled error (ps)
    and the mean divider period's distance from the reference's (ppm), with the verdict."""
    errs_ps = np.asarray(errs_ps, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if len(errs_ps) < SETTLED_LAST or len(decisions) < SETTLED_LAST or len(div_periods) < 10 or len(codes) < 2:
        raise RunError("the locked test needs the last 50 cycles' errors, decisions and divider periods")
    _, settled = settle(errs_ps)
    drift = float(np.ptp(codes))
    share = 100.0 * float(np.mean(decisions[-SETTLED_LAST:]))
    ppm = 1e6 * (float(np.mean(div_periods)) - T_REF) / T_REF
    locked = (drift < DRIFT_MAX_LSB and EARLY_SHARE_PCT[0] <= share <= EARLY_SHARE_PCT[1]
              and abs(settled) <= SETTLED_MAX_PS and abs(ppm) < 100.0)
    return dict(code_drift_lsb=drift, early_share_pct=share, settled_error_ps=settled,
                div_period_ppm=ppm, locked=locked)


def judge_run(r, vdd):
    times, eps, w, acc = r["times"], r["eps"], r["w"], r["acc"]
    t_tail = times[-SETTLED_LAST]
    codes = acc["code"][acc["t"] >= t_tail]
    decisions = early_decisions(w["time"], w["early"], times[:-1], vdd)
    per = np.diff(r["td"][r["td"] > t_tail])
    return lock_figures(eps, codes, decisions, per)


def write_trace(r, path):
    """Per reference cycle: phase error and the cycle's mean vctl. vctl carries a ripple at the VCO
    frequency, so a sample at the reference edge would be misleading."""
    times, eps, w = r["times"], r["eps"], r["w"]
    means = cycle_means(w["time"], w["vctl"], times)
    with open(path, "w") as f:
        f.write("cycle,t_ns,phase_error_ps,vctl_mean_v\n")
        for k, (t, p, v) in enumerate(zip(times[:-1], eps[:-1], means)):
            f.write(f"{k},{t*1e9:.4f},{p:.4f},{v:.5f}\n")


def prepare(mode, e, band, code, after=None, code_shift=0.0):
    """The divider's phase from the pre-run, then the warm-up (retried once on its own start-up phase).
    code_shift moves the preset from the open-loop count by what the pump's offset in lock is known to
    need."""
    if mode == "loop":
        code = float(math.floor(code))
        reduce_fine_bank(e, int(code), int(code) - 1, "cells_phase.spice")
    e["div_phase_s"], f_open, e["ref_delay_s"] = divider_phase(mode, e, band, code)
    if f_open is not None:
        code = code + (e["ndiv"] * F_REF - f_open) / e["fine_lsb_hz"] + code_shift
        reduce_fine_bank(e, *window_around(code, margin=WARM_WINDOW), "cells_warmup.spice")
    try:
        warm = warm_up(mode, e, band, code, after)
    except WarmUpError as err:
        slip = None if err.div_phase_s is None else (err.div_phase_s - e["div_phase_s"] + T_REF / 2) % T_REF - T_REF / 2
        if slip is None or abs(slip) < START_SLIP_S:
            warm = off_balance_or_raise(err)
        else:
            # The start-up can count one VCO cycle more or less than in the phase deck, whose fine
            # bank is merged otherwise. The same deck up to CLOSE_S repeats its own start-up exactly.
            print(f"# warm-up: the divider started {slip*1e12:+.0f} ps from the phase deck's phase and the"
                  f" warm-up failed ({err}); run again with the reference on its own start-up phase")
            e["div_phase_s"] = err.div_phase_s
            try:
                warm = warm_up(mode, e, band, code, after)
            except WarmUpError as again:
                warm = off_balance_or_raise(again)
    e.pop("netlist_run", None)
    return warm


def off_balance_or_raise(err):
    """A warm-up that locked off balance is kept, to be counted; one that did not lock stops the run."""
    if err.warm is None:
        raise err
    print(f"# {err}: counted in warm_up_unbalanced, and the run goes on from it")
    return err.warm


def window_around(*codes, margin=WINDOW):
    lo = int(math.floor(min(codes))) - margin
    hi = int(math.floor(max(codes))) + margin
    return max(0, lo), min(254, hi)


def full_run(mode, e, band, code, tag, code_shift=0.0):
    warm = prepare(mode, e, band, code, after="settle", code_shift=code_shift)
    r = warm["after"]
    if len(r["eps"]) < 150:
        raise RunError(f"only {len(r['eps'])} reference cycles were compared (at least 150 are needed)")
    write_trace(r, os.path.join(r["dir"], "lock_trace.csv"))
    cycles, _ = settle(r["eps"])
    fig = judge_run(r, e["vdd"])
    print(f"# run: {tag}, {CYCLES} cycles from a {START_ERROR_PS:g} ps start, folder {r['dir']}")
    print_warm(e, warm)
    return r, warm, cycles, fig


def print_warm(e, warm):
    print(f"# warm-up: from code {warm['code_start']:.3f} the acquisition gear locked at {warm['code']:.4f}"
          f" (hunting {warm['hunt']:.2f} LSB), phase error {warm['error_ps']:.1f} ps,"
          f" reference buffer {warm['ref_delay']*1e12:.0f} ps")
    line = (f"# vctl in lock: ripple {warm['ripple_v']*1e3:.1f} mV pk-pk at the VCO frequency, mean"
            f" {warm['vctl_offset_v']*1e3:+.2f} mV from vmid")
    if "pump" in e:
        icp, res = e["pump"]
        current = warm["vctl_offset_v"] / res
        line += (f": the pump's mean output is {current*1e9:+.1f} nA, as much charge as"
                 f" {current / icp * T_REF * 1e12:+.2f} ps of phase error")
    print(line)


def print_lock(fig, cycles, r, warm, ripple=True):
    print(f"preset_code = {warm['code']:.4f}")
    print(f"code_end = {r['acc']['code'][-1]:.4f}")
    print(f"start_error_ps = {r['eps'][0]:.3f}")
    print(f"settled_error_ps = {fig['settled_error_ps']:.3f}")
    print(f"settle_cycles = {cycles}")
    print(f"code_drift_lsb = {fig['code_drift_lsb']:.4f}")
    print(f"early_share_pct = {fig['early_share_pct']:.1f}")
    print(f"div_period_ppm = {fig['div_period_ppm']:.2f}")
    if ripple:
        print(f"vctl_ripple_mv = {warm['ripple_v']*1e3:.2f}")
    print(f"locked = {1 if fig['locked'] else 0}")


def power(r, vdd, t_from):
    w = r["w"]
    sel = w["time"] >= t_from
    tt = w["time"][sel]
    i_tot = -(w["idda"] + w["iddd"])[sel]
    return np.trapezoid(i_tot, tt) / (tt[-1] - tt[0]) * vdd


# ten-cycle run

TEN_CYCLES = 10
TEN_OFFSET_PS = 30.0
# cycles 0-1 and 8-9 in lock, 2-4 with the reference early (divider late), 5-7 with it late
TEN_SEGMENTS = {"late": range(2, 5), "early": range(5, 8)}


def ten_shift():
    shift = {k: -TEN_OFFSET_PS for k in TEN_SEGMENTS["late"]}
    shift.update({k: TEN_OFFSET_PS for k in TEN_SEGMENTS["early"]})
    return shift


def vco_counts(ck_edges, div_edges):
    """VCO cycles in each divider period."""
    ck_edges = np.asarray(ck_edges)
    return [int(np.count_nonzero((ck_edges > a) & (ck_edges <= b))) for a, b in zip(div_edges[:-1], div_edges[1:])]


def ten_figures(ndiv, counts, charges, code_steps):
    """Faults of the ten-cycle run: divider periods not counting ndiv, and segments whose pump charge
    or code step has the wrong sign (or none). charges and code_steps: dict late/early."""
    if len(counts) < TEN_CYCLES - 2 or set(charges) != {"late", "early"} or set(code_steps) != {"late", "early"}:
        raise RunError("the ten-cycle run lacks divider periods, charges or code steps")
    wrong_count = sum(1 for c in counts if c != ndiv)
    expect = {"late": 1.0, "early": -1.0}
    wrong_sign = sum(1 for k in expect if not charges[k] * expect[k] > 0) + \
        sum(1 for k in expect if not code_steps[k] * expect[k] > 0)
    return wrong_count, wrong_sign


def ten_run(e, band, code, r_ohm, code_shift=0.0):
    """Ten cycles in the tracking gear, in the warm-up's own deck once it has locked."""
    vdd = e["vdd"]
    warm = prepare("loop", e, band, code, after="ten", code_shift=code_shift)
    r = warm["after"]
    w, times = r["w"], r["times"]
    edges = list(times) + [times[-1] + T_REF]
    dv = cycle_means(w["time"], w["vctl"] - w["vmid"], edges)
    base = dv[:2].mean()
    charges = {k: float(np.sum(dv[list(ks)] - base) * T_REF / r_ohm) for k, ks in TEN_SEGMENTS.items()}
    acc = r["acc"]

    def code_at(t):
        before = acc["code"][acc["t"] <= t]
        return before[-1] if len(before) else acc["code"][0]

    # a decision reaches the accumulator two to three reference cycles after its edge
    lag = 2.5 * T_REF
    steps = {k: code_at(edges[ks[-1] + 1] + lag) - code_at(edges[ks[0]] + lag) for k, ks in TEN_SEGMENTS.items()}
    ck = rising(w["time"], w["ckdiv"], vdd / 2)
    counts = vco_counts(ck, r["td"][r["td"] >= times[0] - T_REF / 2])
    wrong_count, wrong_sign = ten_figures(e["ndiv"], counts, charges, steps)
    if not warm["balanced"]:
        print(f"# {warm['off_balance']}: counted in warm_up_unbalanced")
    print(f"# run: ten transistor cycles after the warm-up in the same deck, from code {code_at(times[0]):.4f},"
          f" reference moved {TEN_OFFSET_PS:g} ps each way, folder {r['dir']}")
    print(f"# phase errors (ps): " + " ".join(f"{x:.1f}" for x in r["eps"]))
    print(f"# VCO cycles a divider period: {counts}")
    print(f"ten_charge_late_fc = {charges['late']*1e15:.3f}")
    print(f"ten_charge_early_fc = {charges['early']*1e15:.3f}")
    print(f"ten_code_step_late_lsb = {steps['late']:.5f}")
    print(f"ten_code_step_early_lsb = {steps['early']:.5f}")
    print(f"ten_count_errors = {wrong_count}")
    print(f"ten_sign_errors = {wrong_sign}")
    print(f"ten_warmup_unbalanced = {0 if warm['balanced'] else 1}")
    print(f"ten_cycle_faults = {wrong_count + wrong_sign}")
    # the pfd's and the detector's inputs, each from its own det_driver
    rise_ref = rise_times(w["time"], w["refd"], vdd, times[0] - T_REF / 2)
    rise_div = rise_times(w["time"], w["divd"], vdd, times[0] - T_REF / 2)
    print(f"detector_rise_ref_ps = {np.mean(rise_ref) * 1e12:.2f}")
    print(f"detector_rise_div_ps = {np.mean(rise_div) * 1e12:.2f}")
    print(f"detector_edge_mismatch_pct = {edge_mismatch_pct(rise_ref, rise_div):.2f}")
    print(f"vctl_ripple_mv = {warm['ripple_v']*1e3:.2f}")
    print_warm(e, warm)
    print(f"power_mw = {power(r, vdd, times[0])*1e3:.3f}")
    return wrong_count + wrong_sign, warm["balanced"]


def vctl_fit(runs, vmid0):
    """Kvp (Hz/V) and the frequency at vctl = vmid0 from two open-loop runs (frequency, delay, mean
    vctl). vmid moves under the current that the held vctl drives through R, so the frequency step is
    divided by the step of vctl itself, not by the offset that was set."""
    (f_a, _, v_a, *_), (f_b, _, v_b, *_) = runs
    if not v_b - v_a > 0:
        raise RunError(f"vctl did not rise between the Kvp runs ({v_a:.4f} V, then {v_b:.4f} V)")
    kvp = (f_b - f_a) / (v_b - v_a)
    return kvp, f_a + kvp * (vmid0 - v_a)


def fitted_behav(e, band, code, vmid0):
    """VCO and divider values of the fitted settling run from this corner's transistors: Kvp from vctl
    held 50 mV either side of vmid at the preset code, the fine LSB from find_preset, the frequency at
    vctl = vmid0 and the divider's delay."""
    c = int(round(code))
    runs = open_runs("loop", e, [(band, c, -0.05), (band, c, 0.05)], "fkvp")
    kvp, f_vmid = vctl_fit(runs, vmid0)
    delays = [run[1] for run in runs if np.isfinite(run[1])]
    if kvp <= 0 or not delays:
        raise RunError(f"Kvp {kvp/1e6:.1f} MHz/V or the divider delay could not be measured")
    lsb = e["fine_lsb_hz"]
    values = dict(bv_kvp=kvp, bv_lsb=lsb, bv_vmid0=vmid0, bv_tdiv=float(np.mean(delays)),
                  bv_tank_cm=float(np.mean([run[3] for run in runs])))
    print(f"# fitted: Kvp {kvp/1e6:.2f} MHz/V over vctl {runs[0][2]:.4f} to {runs[1][2]:.4f} V, LSB {lsb/1e3:.1f} kHz,"
          f" {f_vmid/1e9:.5f} GHz at code {c} and vctl {vmid0:.4f} V, divider delay {values['bv_tdiv']*1e12:.0f} ps,"
          f" tank common mode {values['bv_tank_cm']:.4f} V")
    return values, f_vmid - c * lsb


def run_loop(mode, e):
    band, code, trace = find_preset(mode, e)
    for n, f in trace:
        print(f"# open-loop {n}: {f/1e9:.5f} GHz")
    vdd = e["vdd"]
    if mode == "loop":
        pump = pump_gain(e)
        icp, res = pump["icp"], pump["r"]
        e["pump"] = (icp, res)
        print(f"icp_ua = {icp*1e6:.2f}")
        print(f"r_kohm = {res/1e3:.3f}")
        print(f"rmid_kohm = {pump['rmid']/1e3:.3f}")
        print(f"icp_r_v = {icp*res:.4f}")
        print(f"icp_r_vmid_v = {icp*(res + pump['rmid']):.4f}")
    print(f"band = {band}")
    # the tracking gear of every run, as the budget and the model take it
    print(f"ki_track_shift = {KI_TRACK}")
    if mode == "behav" or e["corner"] in FULL_CORNERS:
        tag = f"{'transistor' if mode == 'loop' else 'behavioural'} loop, {e['corner']}, divide by {e['ndiv']}"
        shift = 0.0
        if mode == "loop":
            _, eb, bband, bcode = fitted_deck(e, band, code, pump)
            shift = lock_shift(prepare("fitted", eb, bband, bcode))
            probe_pump(e)
        r, warm, cycles, fig = full_run(mode, e, band, code, tag, code_shift=shift)
        print_lock(fig, cycles, r, warm)
        balanced = [warm["balanced"]]
        if mode == "loop":
            print_gap(r, icp, e["ndiv"])
            # in a folder of its own: the plot reads the settling run's trace from this one
            et = {k: v for k, v in e.items() if k != "top_probed"}
            et["dir"] = os.path.join(e["dir"], "ten")
            os.makedirs(et["dir"], exist_ok=True)
            faults, ten_balanced = ten_run(et, band, code, res, code_shift=shift)
            balanced.append(ten_balanced)
        print_unbalanced(balanced)
        if not fig["locked"]:
            raise RunError(f"the loop is not locked (drift {fig['code_drift_lsb']:.3f} LSB, early share"
                           f" {fig['early_share_pct']:.0f} %, settled {fig['settled_error_ps']:.1f} ps,"
                           f" divider {fig['div_period_ppm']:.1f} ppm)")
        if mode == "loop":
            print(f"# power of the whole transistor loop over its last {SETTLED_LAST} cycles")
            print(f"power_full_mw = {power(r, vdd, r['times'][-SETTLED_LAST])*1e3:.3f}")
            model_error(e, cycles, "the transistor loop")
        return
    # fallback corner: settling with the VCO and divider fitted, then ten transistor cycles
    values, eb, bband, bcode = fitted_deck(e, band, code, pump)
    tag = (f"VCO and divider behavioural, fitted to {e['corner']} transistors, bias, PFD, pump, filter and"
           f" detector transistors, divide by {e['ndiv']}")
    r, warm, cycles, fig = full_run("fitted", eb, bband, bcode, tag)
    # the fitted VCO has no tank, so its vctl ripple is not the loop's
    print_lock(fig, cycles, r, warm, ripple=False)
    print_gap(r, icp, e["ndiv"])
    faults, ten_balanced = ten_run(e, band, code, res, code_shift=lock_shift(warm))
    print_unbalanced([warm["balanced"], ten_balanced])
    if not fig["locked"]:
        raise RunError("the fitted settling run is not locked")
    model_error(e, cycles, "the settling run fitted to this corner",
                loop_params_measured(e, band, trace, pump, values))
    if faults:
        print(f"# the ten-cycle run has {faults} faults", file=sys.stderr)


# The fitted run's settling count can move by a cycle with its ruler, so the converge bench refines
# the loop bench's ruler until two successive rulers give the same count, and holds the model against
# that count. The grid stays at 2.5 ps, because 1.25 ps with a 12.5 ps largest step stopped with
# "timestep too small" on the behavioural divider.
CONVERGE_RULERS = [RULER,
                   dict(name="10ps", grid_s=GRID_STEP_S / 2, pulse_s=PULSE_STEP_S / 2, max_step="25p"),
                   dict(name="5ps", grid_s=GRID_STEP_S / 2, pulse_s=PULSE_STEP_S / 4, max_step="12.5p")]


def converged_count(counts):
    """The settling count once two successive rulers agree, or None."""
    for a, b in zip(counts, counts[1:]):
        if a == b:
            return b
    return None


def run_converge(e):
    band, code, trace = find_preset("loop", e)
    pump = pump_gain(e)
    e["pump"] = (pump["icp"], pump["r"])
    values, eb, bband, bcode = fitted_deck(e, band, code, pump)

    def ruled(ruler):
        er = dict(eb, ruler=ruler, dir=os.path.join(eb["dir"], ruler["name"]))
        os.makedirs(er["dir"], exist_ok=True)
        tag = (f"fitted to {e['corner']} transistors, divide by {e['ndiv']}, forced steps"
               f" {ruler['grid_s']*1e12:g} / {ruler['pulse_s']*1e12:g} ps, largest step {ruler['max_step']}")
        r, warm, cycles, fig = full_run("fitted", er, bband, bcode, tag)
        if not fig["locked"]:
            raise RunError(f"the fitted run with the {ruler['name']} ruler is not locked")
        print(f"settle_cycles_{ruler['name']} = {cycles}")
        print(f"settled_error_{ruler['name']}_ps = {fig['settled_error_ps']:.3f}")
        return cycles

    # the first two side by side, then one finer ruler at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        counts = list(pool.map(ruled, CONVERGE_RULERS[:2]))
    for ruler in CONVERGE_RULERS[2:]:
        if converged_count(counts) is not None:
            break
        counts.append(ruled(ruler))
    cycles = converged_count(counts)
    if cycles is None:
        raise RunError(f"the settling count still moves with the ruler ({', '.join(map(str, counts))} cycles):"
                       " no converged count to hold the model against")
    print(f"converged_settle_cycles = {cycles}")
    model_error(e, cycles, "the fitted run with its step converged",
                loop_params_measured(e, band, trace, pump, values))


def print_gap(r, icp, ndiv):
    gap, mean_current = detector_gap(r["w"]["time"], r["w"]["icp_out"], r["times"][-SETTLED_LAST:], icp, ndiv)
    print(f"# detector gap: pulse charge over the last {SETTLED_LAST - 1} cycles of the settling run, over Icp")
    print(f"detector_gap_signed_ps = {gap * 1e12:.3f}")
    print(f"detector_gap_ps = {abs(gap) * 1e12:.3f}")
    print(f"pump_mean_ua = {mean_current * 1e6:.3f}")


def print_unbalanced(balanced):
    """The warm-ups of this run that ended off balance (R-17), a figure of their own (R-27)."""
    print(f"warm_up_unbalanced = {sum(1 for b in balanced if not b)}")


def fitted_deck(e, band, code, pump):
    """The fitted deck's values, its environment (own folder) and its band and preset."""
    values, f0 = fitted_behav(e, band, code, pump["vmid"])
    eb = dict(e, behav=values, bv_f0=f0, dir=os.path.join(e["dir"], "fitted"))
    os.makedirs(eb["dir"], exist_ok=True)
    bband, bcode, _ = find_preset("fitted", eb)
    return values, eb, bband, bcode


def lock_shift(warm):
    """The fitted warm-up's lock code sits where the pump's offset in lock puts it from the open-loop
    count; a transistor warm-up starts there too, within about half an LSB of its own."""
    shift = warm["code"] - warm["code_start"]
    print(f"# the fitted warm-up locked {shift:+.2f} LSB from its open-loop preset")
    return shift


def loop_params_measured(e, band, trace, pump, fitted):
    """The model's parameters from this bench's own transistor runs (the open-loop VCO table, R and
    vmid from the DC pump runs, the fitted Kvp and divider delay), with the detector, C2 and pump
    charge-slope decks of the model bench added. The open-loop runs' step reads the frequency low,
    hence the trapezoidal correction."""
    import measure
    freq = {name: measure.trap_correction(f, OPEN_STEP_S) for name, f in trace}
    e = dict(e, dir=os.path.join(e["dir"], "model"))
    os.makedirs(e["dir"], exist_ok=True)
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
            detector_job = pool.submit(measure.detector_deck, e)
            c2_job = pool.submit(measure.pump_noise_deck, e, fitted["bv_tank_cm"])
            slope_job = pool.submit(measure.pump_slope_deck, e, fitted["bv_tank_cm"])
            detector, c2, icp_slope = detector_job.result(), c2_job.result()["idle"]["c_vctl"], slope_job.result()
    except measure.MeasureError as err:
        raise RunError(f"model parameters: {err}")
    print(f"icp_slope_ua = {icp_slope * 1e6:.2f}")
    return dict(f_b0_hz=freq["band0_mid"], f_b15_hz=freq["band15_mid"], lock_band=band,
                f_lock_c64_hz=freq[f"band{band}_c64"], f_lock_c192_hz=freq[f"band{band}_c192"],
                kvp_hz_per_v=fitted["bv_kvp"], vmid_v=pump["vmid"], icp_a=icp_slope,
                icp_r33=1.0 if e["ndiv"] == 33 else 0.0, r_ohm=pump["r"], rmid_ohm=pump["rmid"], c2_f=c2,
                pfd_reset_s=detector["pfd_reset_s"], bb_balance_s=detector["bb_balance_s"],
                bb_resolve_s=detector["bb_resolve_s"], div_delay_s=fitted["bv_tdiv"], shift_hz=0.0)


def model_error(e, loop_cycles, against, params=None):
    """The real-number model's settling from the same start as the loop run it is held against, its
    parameters measured from this corner's transistors (by the model bench's measurement unless
    given)."""
    import measure
    import rnm
    e = dict(e, dir=os.path.join(e["dir"], "model"))
    os.makedirs(e["dir"], exist_ok=True)
    try:
        if params is None:
            params = measure.measure(e)
        for name, value in params.items():
            print(f"# model parameter {name} {value:.6g}")
        # the model's own lock code, as the loop runs start from their own warm-up's
        code = rnm.lock_code(params, e["ndiv"], int(params["lock_band"]))
        model_cycles, _ = rnm.settle_run(params, e["ndiv"], code, START_ERROR_PS, CYCLES,
                                         run_dir=os.path.join(e["dir"], "settle"))
    except (measure.MeasureError, rnm.RnmError) as err:
        raise RunError(f"model comparison: {err}")
    print(f"# run: real-number model, parameters measured at {e['corner']}, preset {code:.3f},"
          f" {CYCLES} cycles from a {START_ERROR_PS:g} ps start")
    print(f"model_settle_cycles = {model_cycles}")
    if loop_cycles <= 0:
        raise RunError(f"{against} settled in 0 cycles: no error can be taken against it")
    print(f"# model_error_pct: the model against {against} ({loop_cycles} cycles)")
    print(f"model_error_pct = {abs(model_cycles - loop_cycles) / loop_cycles * 100:.1f}")


SIGN_OFFSET = 4
SIGN_CYCLES = 30
KI_ACQ = 2


def run_sign(mode, e):
    """Two runs in the acquisition gear, preset SIGN_OFFSET LSB above and below the code found in the
    warm-up. With the right sense each code walks back toward the lock point between them and the gap
    closes. With the detector's sense inverted against the RTL both run away and the gap grows."""
    band, code, trace = find_preset(mode, e)
    for n, f in trace:
        print(f"# open-loop {n}: {f/1e9:.5f} GHz")
    shift = 0.0
    if mode == "loop":
        _, eb, bband, bcode = fitted_deck(e, band, code, pump_gain(e))
        shift = lock_shift(prepare("fitted", eb, bband, bcode))
    warm = prepare(mode, e, band, code, code_shift=shift)
    lock = warm["code"]
    starts = {"up": lock + SIGN_OFFSET, "down": lock - SIGN_OFFSET}
    if not (8 <= starts["down"] and starts["up"] <= 246):
        raise RunError(f"code {lock:.2f} leaves no room for +-{SIGN_OFFSET} LSB sign runs")
    # Each window holds the largest walk either way, so that a run with the sense inverted still ends
    # with a figure.
    reach = int(math.ceil(SIGN_CYCLES / 2 * 2.0 ** (1 - KI_ACQ))) + 2
    # the two runs have their own folders and decks, so they run side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(starts)) as pool:
        jobs = {k: pool.submit(closed_run, mode, e, band, c, KI_ACQ, SIGN_CYCLES, f"sign_{k}", 0.0,
                               window=window_around(c, margin=reach), phases=False)
                for k, c in starts.items()}
        res = {k: job.result() for k, job in jobs.items()}
    print(f"# run: sign, {SIGN_CYCLES} cycles each from {SIGN_OFFSET} LSB either side, folders {e['dir']}/sign_*")
    print(f"warm_up_code = {lock:.4f}")
    print(sign_figures(starts, {k: r["acc"]["code"] for k, r in res.items()}))


def sign_figures(starts, codes):
    """The share of the gap between the two sign runs' start codes that closed (negative if it grew)."""
    if set(starts) != {"up", "down"} or set(codes) != {"up", "down"}:
        raise RunError("the sign figure needs an up and a down run")
    if any(len(c) < 4 for c in codes.values()):
        raise RunError("a sign run has fewer than 4 logic cycles of code")
    # the last 4 logic cycles, over the acquisition gear's hunting
    ends = {k: float(np.mean(c[-4:])) for k, c in codes.items()}
    gap0 = starts["up"] - starts["down"]
    if gap0 <= 0:
        raise RunError(f"the up run starts at or below the down run ({starts['up']:.3f}, {starts['down']:.3f})")
    gap1 = ends["up"] - ends["down"]
    out = [f"# sign run {k}: preset {starts[k]:.3f}, end {ends[k]:.3f}" for k in ("up", "down")]
    out += [f"sign_up_end_code = {ends['up']:.4f}", f"sign_down_end_code = {ends['down']:.4f}",
            f"sign_gap_closed_pct = {100.0 * (1.0 - gap1 / gap0):.2f}"]
    return "\n".join(out)


def run_model(e):
    """Block parameters from this corner's transistors, the real-number model on them, the noise budget."""
    import budget
    import measure
    try:
        import rnm
    except ImportError as err:
        rnm, rnm_missing = None, str(err)
    errors = (measure.run.RunError, budget.BudgetError) + ((rnm.RnmError,) if rnm else ())
    for old in ("params.txt", "phase_noise.csv"):
        if os.path.exists(os.path.join(e["dir"], old)):
            os.remove(os.path.join(e["dir"], old))
    try:
        params = measure.measure(e)
        params["icp_r33"] = 1.0 if e["ndiv"] == 33 else 0.0
        measure.write_params(params, os.path.join(e["dir"], "params.txt"))
        result = budget.jitter(e, params)
    except errors as err:
        fail(str(err))
    for name, value in params.items():
        print(f"# measured {name} {value:.6g}")
    print(f"ki_track_shift = {budget.KI_TRACK}")

    print("# jitter estimates, rms 10 kHz to 50 MHz: ngspice devices are silent in transient, so device noise"
          " enters only through .noise at bias points; divider and buffer noise is not estimated")
    for name, value in result["terms"].items():
        print(f"jitter_{name}_ps = {value:.4f}")
    print(f"jitter_rms_ps = {result['total_ps']:.4f}")
    print(f"# estimate: detector timing noise {result['sigma_t_s'] * 1e12:.3f} ps rms; linear loop -3 dB at"
          f" {result['bandwidth_hz'] / 1e6:.3f} MHz, peaking {result['peaking_db']:.3f} dB")
    budget.write_spectra(result, e["ndiv"] * F_REF, os.path.join(e["dir"], "phase_noise.csv"))

    if rnm is None:
        fail(f"model/rnm.py could not be imported ({rnm_missing}): bandwidth_mhz, peaking_db, lock_time_us and"
             " the monitor figures were not made")
    # bandwidth and peaking are measured at the detector noise that the budget finds for the same
    # block values, the budget's extremes included
    def detector_sigma(values):
        if values == params:
            return result["sigma_t_s"]
        try:
            return budget.jitter(e, values)["sigma_t_s"]
        except budget.BudgetError as err:
            raise rnm.RnmError(f"no detector noise from the budget: {err}") from None

    try:
        figures = rnm.run_all(params, e["ndiv"], os.path.join(e["dir"], "rnm"), detector_sigma)
    except errors as err:
        fail(f"the real-number model failed ({err}): bandwidth_mhz, peaking_db, lock_time_us and the monitor"
             " figures were not made")
    for line in figures.get("info", []):
        print(f"# {line}")
    for name, value in figures.items():
        if name not in ("info", "errors", "unpinned"):
            print(f"{name} = {value:.6g}")
    rows = ["bandwidth_mhz", "peaking_db", "peaking_extreme_db", "lock_time_us", "monitor_count_error",
            "monitor_flag_windows", "monitor_false_flags"]
    missing = [r for r in rows if r not in figures]
    unpinned = figures.get("unpinned", [])
    # A scenario that crashed, left lock or printed no figure is a failed simulation: exit 1. A
    # transfer whose records all ran but leave a figure's error over its limit prints the figures it
    # does fix and leaves that one out, so that signoff fails its row for want of a value.
    transfer_rows = ("bandwidth_mhz", "peaking_db", "peaking_extreme_db")
    if figures.get("errors") or any(r not in transfer_rows for r in missing) or (missing and not unpinned):
        fail("; ".join(figures.get("errors", []) + unpinned)
             + (f"; not made: {', '.join(missing)}" if missing else ""))
    for line in unpinned:
        print(f"# not pinned, so not printed: {line}")
        print(f"model: not pinned: {line}", file=sys.stderr)
    if missing:
        print(f"# not made: {', '.join(missing)}")
        print(f"model: not made: {', '.join(missing)}", file=sys.stderr)


def main():
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in ("loop", "behav", "sign", "model", "converge") or \
            (len(sys.argv) == 3 and sys.argv[2] != "behav"):
        fail("usage: run.py loop|behav|sign|model|converge [behav]")
    what = sys.argv[1]
    if what == "model":
        run_model(env("model"))
        return
    if what == "converge":
        try:
            run_converge(env("loop"))
        except RunError as err:
            fail(str(err))
        return
    mode = "behav" if "behav" in sys.argv[1:] else "loop"
    e = env(mode)
    if mode == "behav":
        # code 127.4 at the target: the fraction exercises the modulator
        e["bv_f0"] = e["ndiv"] * F_REF - 127.4 * BEHAV["bv_lsb"]
    try:
        if what == "sign":
            run_sign(mode, e)
        else:
            run_loop(mode, e)
    except RunError as err:
        fail(str(err))


if __name__ == "__main__":
    main()
