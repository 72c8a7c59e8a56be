#!/usr/bin/env python3
"""korclk loop runs.

    python3 model/run.py loop    the transistor loop at this corner (signoff bench `loop`)
    python3 model/run.py behav   the same run on the behavioural analog half (model/behav_analog.spice)

Both read the signoff environment: SIGNOFF_HEADER (models, .temp, .param vdd, ndiv), SIGNOFF_NETLIST
(the leaf cells), SIGNOFF_DIR (the run folder), SIGNOFF_NDIV (32 or 33), SIGNOFF_VDD, SIGNOFF_CORNER.
The levels above the leaf cells (cells/vco.spice, cells/divider.spice, cells/korclk_analog.spice) are
included from the project.

The run (DR-8): the loop starts in its final band with this corner's locked integral code (integer and
fraction, the delta-sigma modulator running) and a 50 ps phase error, and runs at least 150 reference
cycles. Steps:
  1. open-loop frequency runs of the same netlist (pump disabled, no reference) find the band whose
     fine range holds N x 100 MHz and the fine code, with its fraction, that gives it at vctl = vmid;
  2. a warm-up run without reference finds the divider's edges; the reference's first rising edge is
     placed 50 ps before a divider edge, so the pump and the detector start from a 50 ps error;
  3. the closed-loop run: the real integral RTL (rtl/integral.sv) runs in ngspice through d_cosim.
Figures: settle_cycles (the first cycle after which every phase error stays within 5 ps of the settled
value, the mean of the last 50 cycles), power_mw (every supply over the last 50 cycles, printed only
when the run locked), and for information the settled phase error, its spread, the preset code and the
loop's band. Any failed simulation or unreadable result exits non-zero with a message.
"""
import math
import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

F_REF = 100e6
T_REF = 1.0 / F_REF
CYCLES = 160             # closed-loop reference cycles (>= 150, DR-8)
SETTLED_LAST = 50        # the settled value is the mean of the last 50 cycles
SETTLE_BAND_PS = 5.0
START_ERROR_PS = 50.0    # the reference leads the divider by 50 ps at the first edge
KI_TRACK = 8             # tracking gear: Ki = 2^-8 LSB a decision (integral zero near fc/10)
F_BITS = 10              # accumulator fraction bits (rtl/integral.sv parameter F)


class RunError(Exception):
    pass


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def env(mode):
    if mode == "behav" and not os.environ.get("SIGNOFF_DIR"):
        # the behavioural loop needs no kit netlist: it runs at tt values in build/behav
        ndiv = int(os.environ.get("SIGNOFF_NDIV", "32"))
        run_dir = os.path.join(ROOT, "build", "behav", f"ndiv_{ndiv}")
        os.makedirs(run_dir, exist_ok=True)
        return dict(header=None, netlist=None, dir=run_dir, vdd=1.8, corner="tt", ndiv=ndiv)
    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        fail("run under signoff (signoff sim signoff/korclk.toml loop --corner tt); missing " + ", ".join(missing))
    ndiv = int(os.environ.get("SIGNOFF_NDIV", "32"))
    if ndiv not in (32, 33):
        fail(f"SIGNOFF_NDIV must be 32 or 33, not {ndiv}")
    return dict(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                dir=os.environ["SIGNOFF_DIR"], vdd=float(os.environ["SIGNOFF_VDD"]),
                corner=os.environ["SIGNOFF_CORNER"], ndiv=ndiv)


# ---------------------------------------------------------------------------------------- decks

THERM = [f"t{k}" for k in range(255)]
PORTS = ["ref", "en", "pfd_en", "mod", "r33", "b0", "b1", "b2", "b3"] + THERM + \
        ["dith", "early", "div", "divb", "ckp", "ckn", "vctl", "vmid", "outp", "outn", "vdda", "vssa", "vddd", "vssd"]

# Behavioural numbers (the plan's, architecture.md "Loop"): used by `behav` only.
BEHAV = dict(bv_kvp=100e6, bv_lsb=0.25e6, bv_icp=450e-6, bv_r=10e3, bv_c2=1.5e-12)


def analog_includes(mode, e):
    if mode == "behav":
        return [f".include {ROOT}/model/behav_analog.spice"]
    return [f".include {e['header']}", f".include {e.get('netlist_run', e['netlist'])}",
            f".include {ROOT}/cells/vco.spice", f".include {ROOT}/cells/divider.spice",
            f".include {ROOT}/cells/korclk_analog.spice"]


def deck_head(mode, e, title):
    # KLU halves the transient time of this deck against SPARSE (measured: 60 s against 100 s for
    # 20 ns open loop at tt); known-here.md keeps KLU out of .noise decks only
    lines = [f"* {title}", ".options method=trap" + (" klu" if mode == "loop" else "")]
    if mode == "behav":
        lines += [f".param vdd={e['vdd']}", ".temp 27", ".options reltol=1e-4"]
        lines += [".param " + " ".join(f"{k}={v:g}" for k, v in BEHAV.items()) + f" bv_f0={e['bv_f0']:.6e}"]
    lines += analog_includes(mode, e)
    lines += ["Vdda vdda 0 {vdd}", "Vddd vddd 0 {vdd}", "Vssa vssa 0 0", "Vssd vssd 0 0",
              "Ven en 0 {vdd}",
              f"Vmod mod 0 {{{'vdd' if e['ndiv'] == 32 else '0'}}}",
              f"Vr33 r33 0 {{{'0' if e['ndiv'] == 32 else 'vdd'}}}"]
    return lines


def band_sources(band):
    return [f"Vb{i} b{i} 0 {{{'vdd' if (band >> i) & 1 else '0'}}}" for i in range(4)]


def code_sources(code):
    """Static fine-bank drive for open-loop runs: the integer part as thermometer, no dither."""
    return [f"Vt{k} t{k} 0 {{{'vdd' if k < code else '0'}}}" for k in range(255)] + ["Vdith dith 0 0"]


def xana():
    return "Xana " + " ".join(PORTS) + " korclk_analog"


# The oscillator's start-up kick: 2 mA across the tank for 100 ps right after the operating point,
# about 0.2 pC or 80 mV differential. (An .ic across the tank forces a large current through the
# coil's DC path at the operating point; at ff_cold that operating point does not converge.)
KICK = "Ikick outp outn PULSE(0 2m 10p 10p 10p 100p 1)"


def run_spice(deck_lines, name, e):
    path = os.path.join(e["dir"], name + ".sp")
    log = os.path.join(e["dir"], name + ".log")
    with open(path, "w") as f:
        f.write("\n".join(deck_lines) + "\n.end\n")
    with open(log, "w") as lf:
        rc = subprocess.run(["ngspice", "-b", path], cwd=e["dir"], stdout=lf, stderr=subprocess.STDOUT).returncode
    text = open(log, errors="replace").read()
    bad = [ln for ln in text.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in ln.lower()
           or "timestep too small" in ln.lower() or "no such vector" in ln.lower()
           # XSPICE syntax faults that still end ngspice with exit 0
           or "missing [" in ln.lower() or "could not find" in ln.lower() or "unknown model" in ln.lower()]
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
    """Times of rising crossings of level, linearly interpolated."""
    above = v >= level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


# ------------------------------------------------------------------- fine-bank reduction
#
# The fine bank is 256 one-device units on the tank, over half of the loop's simulation time. In a run
# whose thermometer bits outside a window [lo, hi] never change, every unit below the window (bit 1)
# and every unit above it (bit 0) has the same terminal waveforms as the other units of its side and
# state: those are merged, per side and state, into one device with m = their count. Parallel
# identical devices on the same nodes are the same circuit, so this reduction is exact; the units in
# the window and the dither unit stay as drawn. After a closed-loop run, check_window() fails the run
# if the code left the window. The netlist from $SIGNOFF_NETLIST is otherwise used as it is.

def reduce_fine_bank(e, lo, hi, name):
    import re
    text = open(e["netlist"]).read()
    a = text.find(".subckt fine_bank")
    b = text.find(".ends", a)
    if a < 0 or b < 0:
        raise RunError("the netlist has no fine_bank subcircuit")
    body = text[a:b].splitlines()
    unit = re.compile(r"^XMu(\d+)\s+(t\d+)\s+(\S+)\s+(t\d+)\s+(\S+)\s+(\S+)\s+([^;$]*)")
    kept, groups, n_units = [], {}, 0
    for ln in body:
        m = unit.match(ln)
        if not m:
            kept.append(ln)
            continue
        k, d, g, s_, bulk, model, params = m.groups()
        k = int(k)
        n_units += 1
        if d != f"t{k}" or s_ != f"t{k}":
            raise RunError(f"fine_bank unit {k} is not wired as its bit's varactor: {ln.strip()}")
        if lo <= k <= hi:
            kept.append(ln)
            continue
        state = 1 if k < lo else 0
        groups.setdefault((g, state, bulk, model, params.strip()), []).append(k)
    if n_units != 255:
        raise RunError(f"fine_bank has {n_units} thermometer units in the expected form, not 255")
    for (g, state, bulk, model, params), ks in sorted(groups.items()):
        t = f"t{ks[0]}"   # every member's bit is driven to the same level for the whole run
        kept.append(f"XMmerge_{g}_{state} {t} {g} {t} {bulk} {model} {params} m={len(ks)}"
                    f" ; units {ks[0]}..{ks[-1]} ({len(ks)}) merged: bit {state} all run")
    out = os.path.join(e["dir"], name)
    with open(out, "w") as f:
        f.write(text[:a] + "\n".join(kept) + "\n" + text[b:])
    e["netlist_run"] = out
    e["window"] = (lo, hi)


def check_window(e, codes):
    lo, hi = e["window"]
    # therm[k] = (integer code > k): bits outside [lo, hi] hold while the integer code stays in [lo, hi+1]
    ints = np.floor(codes).astype(int)
    if ints.min() < lo or ints.max() > hi + 1:
        raise RunError(f"the fine code ran from {codes.min():.3f} to {codes.max():.3f}, outside the window"
                       f" [{lo}, {hi + 1}] in which the reduced fine bank is exact: widen the window")


# ----------------------------------------------------------------------- open-loop frequency

WARM_NS = 12.0      # oscillator start-up before counting (tank time constant 2Q/w is about 1 ns)
COUNT_NS = 8.0      # counting window on ckdiv: about 26 VCO cycles


def freq_runs(mode, e, points, name):
    """VCO frequency (Hz) at each (band, code) with vctl = vmid, pump off and no reference: one short
    ngspice run a point, with the whole fine bank static (so merged, see reduce_fine_bank)."""
    if mode == "behav":
        return [e["bv_f0"] + BEHAV["bv_lsb"] * c for (_, c) in points]
    vdd = e["vdd"]
    out = []
    for i, (b, c) in enumerate(points):
        tag = f"{name}_{i}"
        reduce_fine_bank(e, c, c - 1, f"cells_{tag}.spice")
        lines = deck_head(mode, e, f"open-loop VCO frequency at band {b}, code {c}")
        # vctl held at vmid: the preset is the code that gives N x 100 MHz there (the pump, disabled,
        # would otherwise leave vctl settling from its operating point through the count)
        lines += ["Vref ref 0 0", "Vpfd pfd_en 0 0", "Evctl vctl 0 vmid 0 1"] + band_sources(b) + code_sources(c)
        lines += [xana(), KICK,
                  ".save v(xana.ckdiv)",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"tran 6p {WARM_NS + COUNT_NS}n 0 6p", f"wrdata {tag}.txt v(xana.ckdiv)", "quit", ".endc"]
        run_spice(lines, tag, e)
        w = read_wrdata(os.path.join(e["dir"], f"{tag}.txt"), ["ck"])
        tr = rising(w["time"], w["ck"], vdd / 2)
        tr = tr[tr > WARM_NS * 1e-9]
        per = np.diff(tr)
        if len(tr) < 10 or per.max() > 1.5 * np.median(per):
            raise RunError(f"{tag}: no steady oscillation at band {b} code {c} ({len(tr)} edges after {WARM_NS} ns)")
        out.append((len(tr) - 1) / (tr[-1] - tr[0]))
    e.pop("netlist_run", None)
    return out


def find_preset(mode, e):
    """The final band and fine code (with fraction) putting the VCO at N x 100 MHz with vctl = vmid:
    what the band search and the integral path reach at this corner. Bands are judged by their
    mid-code frequency (two bands measured give the bank's capacitance step, the rest follow from
    f = 1/(2 pi sqrt(L C))); the chosen band is then measured at two codes and interpolated."""
    target = e["ndiv"] * F_REF
    if mode == "behav":
        return 0, 127.4, [("behav", target)]
    f_lo, f_hi = freq_runs(mode, e, [(0, 128), (15, 128)], "fband")
    # binary bank: C(band) linear in the code, f^-2 linear in C
    inv = lambda f: 1.0 / (f * f)
    slope = (inv(f_hi) - inv(f_lo)) / 15.0
    band = int(round((inv(target) - inv(f_lo)) / slope))
    band = min(15, max(0, band))
    fa, fb = freq_runs(mode, e, [(band, 64), (band, 192)], "fcode")
    lsb = (fb - fa) / 128.0
    if lsb <= 0:
        raise RunError(f"fine bank not monotonic at band {band}: {fa/1e9:.4f} GHz at 64, {fb/1e9:.4f} GHz at 192")
    code = 64 + (target - fa) / lsb
    trace = [("band0_mid", f_lo), ("band15_mid", f_hi), (f"band{band}_c64", fa), (f"band{band}_c192", fb)]
    if not 8 <= code <= 247:
        # the nearer neighbour holds the target better: step once toward it
        band = min(15, max(0, band + (1 if code > 247 else -1)))
        fa, fb = freq_runs(mode, e, [(band, 64), (band, 192)], "fcode2")
        lsb = (fb - fa) / 128.0
        code = 64 + (target - fa) / lsb
        trace += [(f"band{band}_c64", fa), (f"band{band}_c192", fb)]
    if not 0 <= code <= 254:
        raise RunError(f"no band holds {target/1e9:.3f} GHz in its fine range (band {band}, code {code:.1f})")
    e["fine_lsb_hz"] = lsb
    return band, code, trace


# ------------------------------------------------------------------------- pump gain (DR-1)

def pump_gain(e):
    """Icp and R at this corner and ratio from the same leaf cells (bias, cp, lf_prop), DC: the pump
    sourcing into vctl held at vmid gives Icp (the resistor then carries nothing); 20 mV across the
    resistor with the pump idle gives R. The VCO tail's diode is stood in for by 0.75 V on ib_vco."""
    vdd = e["vdd"]
    r33 = "0" if e["ndiv"] == 32 else "{vdd}"
    lines = ["* pump gain Icp*R", f".include {e['header']}", f".include {e['netlist']}",
             "Vdda vdda 0 {vdd}", "Vssa vssa 0 0", "Ven en 0 {vdd}", "Vibv ib_vco vssa 0.75",
             "Xbias en vmid ib_vco ib_cp vdda vssa bias", "Xlf vctl vmid vdda vssa lf_prop",
             f"Vr33 r33 0 {r33}", "Xcp up upb dn dnb ib_cp r33 vctl vdda vssa cp",
             # the down pair both off: a source steered into idle would overload the idle buffer
             "Vup up 0 {vdd}", "Vupb upb 0 0", "Vdn dn 0 0", "Vdnb dnb 0 0",
             "Ehold hold 0 vmid 0 1", "Voff hold hold2 0", "Vm hold2 vctl 0",
             ".control", "set num_threads=1", "op", "let a = i(vm)", "echo \"pg_icp_a = $&a\"",
             f"alter vup dc=0", f"alter vupb dc={vdd}", "alter voff dc=0.02", "op",
             "let b = i(vm)", "echo \"pg_ir_a = $&b\"", "quit", ".endc"]
    text = run_spice(lines, "pump_gain", e)
    vals = {}
    for ln in text.splitlines():
        parts = ln.split("=")
        if len(parts) == 2 and parts[0].strip() in ("pg_icp_a", "pg_ir_a"):
            vals[parts[0].strip()] = float(parts[1])
    if len(vals) != 2 or vals["pg_ir_a"] == 0:
        raise RunError(f"pump gain run gave {vals}: a measure is missing")
    icp = abs(vals["pg_icp_a"])
    r = 0.02 / abs(vals["pg_ir_a"])
    return icp, r


# --------------------------------------------------------------------------- closed loop

WARMUP_NS = 60.0     # oscillator, bias, divider and vctl (R*C2 = 15 ns) settle before the reference arrives
WINDOW = 3           # fine-bank units kept as drawn on each side of the preset code (reduce_fine_bank)


def loop_lines(mode, e, band, code, ki_shift, gear, t_first_ref, tstop, with_ref, name):
    """Deck of the loop: reference (absent before t_first_ref), pump enabled and the integral path
    released 2 ns before the first reference edge, the RTL through d_cosim."""
    import cosim
    vdd = e["vdd"]
    lines = deck_head(mode, e, "korclk transistor loop" if mode == "loop" else "korclk behavioural loop")
    lines += band_sources(band)
    t_en = t_first_ref - 2e-9
    if with_ref:
        # 100 MHz, 50 ps edges, high for half a period; nothing before the first edge
        lines.append(f"Vref ref 0 PULSE(0 {{vdd}} {t_first_ref - 25e-12:.6e} 50p 50p {T_REF/2 - 50e-12:.6e} {T_REF:.6e})")
    else:
        lines.append("Vref ref 0 0")
    lines.append(f"Vpfd pfd_en 0 PWL(0 0 {t_en:.6e} 0 {t_en + 50e-12:.6e} {{vdd}})")
    lines.append(f"Vrst rst_n 0 PWL(0 0 {t_en:.6e} 0 {t_en + 50e-12:.6e} {{vdd}})")
    lines += cosim.integral_cosim(e["dir"], preset_code=code, ki_shift=ki_shift, gear=gear, f_bits=F_BITS,
                                  clk_ref_node="ref", early_node="early", rstn_node="rst_n",
                                  therm_prefix="t", dith_node="dith", vdd_param="vdd")
    lines.append(xana())
    if mode == "behav":
        lines.append(".ic v(xana.th)=0")   # the phase integrator starts at zero (it has no DC path)
    if mode == "loop":
        lines.append(KICK)
    # behavioural: 5 ps, since the XSPICE detector sees edges only at time points
    step = "5p" if mode == "behav" else "6p"
    # xtrtol: XSPICE devices otherwise drop trtol from 7 to 1 for the whole run; save only what is read
    lines += [".save v(ref) v(div) v(vctl) i(vdda) i(vddd)",
              ".control", "set num_threads=1", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames",
              f"tran {step} {tstop:.6e} 0 {step}",
              f"wrdata {name}.txt v(ref) v(div) v(vctl) i(vdda) i(vddd)",
              "quit", ".endc"]
    return lines


def phase_errors(w, vdd, t_first_ref):
    tr = rising(w["time"], w["ref"], vdd / 2)
    td = rising(w["time"], w["div"], vdd / 2)
    tr = tr[tr >= t_first_ref - 1e-12]
    errs, times = [], []
    for t in tr:
        # the divider edge nearest this reference edge, within half a period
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
    ref = errs_ps[-SETTLED_LAST:].mean()
    outside = np.nonzero(np.abs(errs_ps - ref) > SETTLE_BAND_PS)[0]
    cycles = 0 if len(outside) == 0 else int(outside[-1]) + 1
    return cycles, ref


def closed_run(mode, e, band, code, ki_shift, gear, cycles, name, window):
    """One closed-loop run in its own folder: the fine bank reduced around the preset code (transistor
    loop), a warm-up run without reference to find the divider's edges, then `cycles` reference cycles
    from a 50 ps start. Returns the phase errors (s), edge times, waveforms and the accumulator trace."""
    import cosim
    e = dict(e, dir=os.path.join(e["dir"], name))
    os.makedirs(e["dir"], exist_ok=True)
    vdd = e["vdd"]
    if mode == "loop":
        i0 = int(math.floor(code))
        reduce_fine_bank(e, max(0, i0 - window), min(254, i0 + window), "cells_run.spice")
    pre = loop_lines(mode, e, band, code, ki_shift, gear, 1.0, (WARMUP_NS + 25) * 1e-9, False, "warmup")
    run_spice(pre, "warmup", e)
    w = read_wrdata(os.path.join(e["dir"], "warmup.txt"), ["ref", "div", "vctl", "idda", "iddd"])
    td = rising(w["time"], w["div"], vdd / 2)
    td = td[td > WARMUP_NS * 1e-9]
    if len(td) < 2:
        raise RunError(f"{name}: the divider gave fewer than two edges after the warm-up: VCO or divider did not start")
    if abs((td[1] - td[0]) - T_REF) > 0.01 * T_REF:
        raise RunError(f"{name}: open-loop divider period {1e9*(td[1]-td[0]):.3f} ns is not within 1% of 10 ns")
    t_first = td[0] - START_ERROR_PS * 1e-12
    tstop = t_first + (cycles + 0.5) * T_REF
    run_spice(loop_lines(mode, e, band, code, ki_shift, gear, t_first, tstop, True, "loop"), "loop", e)
    w = read_wrdata(os.path.join(e["dir"], "loop.txt"), ["ref", "div", "vctl", "idda", "iddd"])
    times, errs, td = phase_errors(w, vdd, t_first)
    if len(errs) < cycles - 1:
        raise RunError(f"{name}: only {len(errs)} of {cycles} reference cycles were compared")
    acc = cosim.read_acc_trace(e["dir"], F_BITS)
    if mode == "loop":
        check_window(e, acc["code"])
    return dict(dir=e["dir"], times=times, eps=errs * 1e12, td=td, w=w, acc=acc, t_first=t_first)


def run_loop(mode, e):
    band, code, trace = find_preset(mode, e)
    for n, f in trace:
        print(f"# open-loop {n}: {f/1e9:.5f} GHz")
    vdd = e["vdd"]
    # tracking gear: the code moves under one LSB in 160 cycles; the window leaves three each way
    r = closed_run(mode, e, band, code, KI_TRACK, 1, CYCLES, "track", WINDOW)
    times, eps, td, w, acc = r["times"], r["eps"], r["td"], r["w"], r["acc"]
    if len(eps) < 150:
        raise RunError(f"only {len(eps)} reference cycles were compared (at least 150 are needed)")
    cycles, settled = settle(eps)
    tail = eps[-SETTLED_LAST:]
    # locked: the last 50 cycles hold within the band, the divider runs at the reference's rate
    per = np.diff(td[td > times[-SETTLED_LAST]])
    locked = (np.abs(tail - settled).max() <= SETTLE_BAND_PS and abs(settled) < 100.0
              and len(per) > 10 and abs(per.mean() - T_REF) < 1e-4 * T_REF)
    # vctl at each reference edge, for the plot
    vctl = np.interp(times, w["time"], w["vctl"])
    with open(os.path.join(r["dir"], "lock_trace.csv"), "w") as f:
        f.write("cycle,t_ns,phase_error_ps,vctl_v\n")
        for k, (t, p, v) in enumerate(zip(times, eps, vctl)):
            f.write(f"{k},{t*1e9:.4f},{p:.4f},{v:.5f}\n")
    print(f"# corner {e['corner']}, divide by {e['ndiv']}: band {band}, preset code {code:.3f}; run in {r['dir']}")
    print(f"# phase error: start {eps[0]:.2f} ps, settled {settled:.3f} ps, last-50 spread {tail.min()-settled:.2f} to {tail.max()-settled:.2f} ps")
    icp, res = pump_gain(e)
    print(f"icp_ua = {icp*1e6:.2f}")
    print(f"r_kohm = {res/1e3:.3f}")
    print(f"icp_r_v = {icp*res:.4f}")
    print(f"band = {band}")
    print(f"preset_code = {code:.4f}")
    print(f"code_end = {acc['code'][-1]:.4f}")
    print(f"start_error_ps = {eps[0]:.3f}")
    print(f"settled_error_ps = {settled:.3f}")
    print(f"settle_cycles = {cycles}")
    print(f"locked = {1 if locked else 0}")
    if locked:
        tt = w["time"]
        sel = tt >= times[-SETTLED_LAST]
        # trapezoidal mean over the window: ngspice's steps are not uniform
        i_tot = -(w["idda"] + w["iddd"])
        p = np.trapezoid(i_tot[sel], tt[sel]) / (tt[sel][-1] - tt[sel][0]) * vdd
        print(f"power_mw = {p*1e3:.3f}")
    else:
        print("# not locked: power is not printed", file=sys.stderr)
    return locked


SIGN_OFFSET = 8          # LSB: the sign runs start this far from the locked code, once each way
SIGN_CYCLES = 70         # reference cycles of each sign run
KI_ACQ = 2               # acquisition gear: Ki = 2^-2 LSB a decision


def run_sign(mode, e):
    """The integral path's sign through the transistor loop (second review, case 2): two runs in the
    acquisition gear with the code preset SIGN_OFFSET LSB above and below this corner's estimated
    locked code (the open-loop estimate can miss the code at which the loop balances by a few LSB).
    With the right sign each run's code walks toward the lock point, which lies between them, and the
    gap between the two closes; with the detector's sense inverted against the RTL's both run away and
    the gap grows. Figure: the share of the starting gap that closed (negative when it grew)."""
    from concurrent.futures import ThreadPoolExecutor
    band, code, trace = find_preset(mode, e)
    for n, f in trace:
        print(f"# open-loop {n}: {f/1e9:.5f} GHz")
    if not SIGN_OFFSET + 2 <= code <= 252 - SIGN_OFFSET:
        raise RunError(f"locked code {code:.2f} leaves no room for +-{SIGN_OFFSET} LSB sign runs")
    runs = {"up": code + SIGN_OFFSET, "down": code - SIGN_OFFSET}
    with ThreadPoolExecutor(max_workers=2) as ex:
        fut = {k: ex.submit(closed_run, mode, e, band, c, KI_ACQ, 0, SIGN_CYCLES, f"sign_{k}", SIGN_OFFSET + 4)
               for k, c in runs.items()}
        res = {k: f.result() for k, f in fut.items()}
    print(f"estimated_code = {code:.4f}")
    print(sign_figures(runs, {k: r["acc"]["code"] for k, r in res.items()}))


def sign_figures(starts, codes):
    """Lines of the sign run's figures from the two runs' start codes and code traces."""
    ends = {k: float(np.mean(c[-8:])) for k, c in codes.items()}   # the last 8 logic cycles, past the dither
    gap0 = starts["up"] - starts["down"]
    gap1 = ends["up"] - ends["down"]
    out = [f"# sign run {k}: preset {starts[k]:.3f}, end {ends[k]:.3f}" for k in ("up", "down")]
    out += [f"sign_up_end_code = {ends['up']:.4f}", f"sign_down_end_code = {ends['down']:.4f}",
            f"sign_gap_closed_pct = {100.0 * (1.0 - gap1 / gap0):.2f}"]
    return "\n".join(out)


def main():
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in ("loop", "behav", "sign") or \
            (len(sys.argv) == 3 and sys.argv[2] != "behav"):
        fail("usage: run.py loop|behav|sign [behav]")
    what = sys.argv[1]
    mode = "behav" if "behav" in sys.argv[1:] else "loop"
    e = env(mode)
    if mode == "behav":
        # the behavioural VCO is at the target with code 127.4 (a fraction exercises the modulator)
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
