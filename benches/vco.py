#!/usr/bin/env python3
"""vco: the VCO tuning bench (command bench of signoff; started in the project root).

Every band 0..15 at both fine ends (all thermometer bits 0, then all 1; dith 0), vctl at
vmid = VDD/2 from an ideal source, ib from an ideal 100 uA source (the bias block is another
group's), ckp/ckn each loaded by 50 fF, ckdiv loaded by the real divider when cells/divider.spice
defines `divider` (else by a 10 fF stand-in, said in a printed note). Then, at the band and fine code
nearest 3.2 GHz: Kvp (vctl +-50 mV), swing, core and buffer power, buffer duty, and the capacitance
that the proportional varactor shows at vctl (from the charge of a 50 mV step).

It includes $SIGNOFF_HEADER (models, .temp, .param vdd) and $SIGNOFF_NETLIST (the leaf cells) plus
cells/vco.spice in its own decks, runs in $SIGNOFF_DIR, prints "name = number", writes
tuning.csv (band, code, f_ghz) there, and exits non-zero when a run or a measure fails.

The tank frequency is measured from the differential zero crossings of outp-outn over 20 periods
after the start-up kick has settled. Reusable from other scripts:

    from benches.vco import measure, fine_code_for
    f = measure([(band, code), (band, code, dvctl), ...], header, netlist)   # GHz list

Each point is (band 0..15, fine code 0..255 = number of thermometer bits at 1, optional vctl offset
from VDD/2 in volts). One ngspice session per process serves many points (alter + tran loop);
at most two processes.
"""
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
N_THERM = 255
F_MID_GHZ = 3.25          # coverage must hold this frequency
F_KVP_GHZ = 3.2           # Kvp, LSB and power are taken at the band and code nearest this
T_STOP_NS = 10.5          # per point: kick at 0, amplitude and frequency settled by ~5 ns
T_MEAS_NS = 6.0           # measure window starts here
N_PER = 12                # periods measured (per-period scatter ~0.05 MHz)
MAXSTEP_PS = 6.0          # ~50 steps a cycle at 3.2 GHz (project rule for frequency runs)
C_CK_F = 50e-15           # link clock loads (outside the cell)


def _divider_load():
    """Real divider if cells/divider.spice defines it, else the 10 fF stand-in."""
    path = os.path.join(ROOT, "cells", "divider.spice")
    if os.path.exists(path):
        with open(path) as fh:
            if re.search(r"^\s*\.subckt\s+divider\b", fh.read(), re.I | re.M):
                return (f".include {path}\n"
                        "Vmod mod 0 {vdd}   ; MOD high: divide by 32\n"
                        "Xdiv ckdiv mod div divb vsup 0 divider   ; the real divider loads ckdiv\n"), None
    return ("Cdiv ckdiv 0 10f   ; STAND-IN: cells/divider.spice defines no `divider` yet; 10 fF "
            "in place of the prescaler's clock input\n"), \
        "note: ckdiv loaded by a 10 fF stand-in (cells/divider.spice has no `divider` subcircuit)"


def _preamble(header, netlist, tag, tsrc):
    """Deck head: models, cells, sources, the VCO and its loads. tsrc(i) gives the source of t<i>."""
    divload, _ = _divider_load()
    tports = " ".join(f"t{i}" for i in range(N_THERM))
    L = [f"* korclk vco bench deck ({tag})",
         f".include {header}",
         f".include {netlist}",
         f".include {os.path.join(ROOT, 'cells', 'vco.spice')}",
         ".options num_threads=1 method=trap",
         "Vdd vsup 0 {vdd}   ; supply node not named vdd: on the long vco line ngspice would read the .param",
         "Iib vsup ib 100u   ; ideal 100 uA: stands for the bias block (another group's)",
         "Vmid vmid 0 {vdd/2}"]
    for b in range(4):
        L.append(f"Vb{b} b{b} 0 0")
    for i in range(N_THERM):
        L.append(f"Vt{i} t{i} 0 {tsrc(i)}")
    L += ["Vdith dith 0 0",
          f"Xvco outp outn ckp ckn ckdiv vctl ib b0 b1 b2 b3 {tports} dith vsup 0 vco",
          "Cckp ckp 0 50f   ; link clock load",
          "Cckn ckn 0 50f   ; link clock load",
          divload.rstrip(),
          "Ik outp outn pulse(0 1m 0 10p 10p 50p 1)   ; start-up kick, 50 fC"]
    return L


def _freq_meas(L, name, td_ns, n_per=N_PER):
    """Two crossing times of outp-outn, n_per periods apart, after td_ns (each reset first)."""
    L.append(f"let {name}a = -1")
    L.append(f"let {name}b = -1")
    L.append(f"meas tran {name}a when vd=0 rise=1 td={td_ns}n")
    L.append(f"meas tran {name}b when vd=0 rise={1 + n_per} td={td_ns}n")
    return f" $&{name}a $&{name}b"


def _band_alters(L, band, vddv):
    for b in range(4):
        L.append(f"alter vb{b} dc = {((band >> b) & 1) * vddv}")


def _deck_generic(header, netlist, points, tag, maxstep_ps, vddv):
    """Any (band, code[, dvctl]) points, one transient each, bits set by alter."""
    L = _preamble(header, netlist, tag, lambda i: "0")
    L.append("Vstep vctl vmid 0   ; vctl offset from vmid (altered per point)")
    L.append(".save v(outp) v(outn)")
    L += [".control", "set num_threads=1"]
    cur = None
    for k, pt in enumerate(points):
        band, code = int(pt[0]), int(pt[1])
        dv = float(pt[2]) if len(pt) > 2 else 0.0
        _band_alters(L, band, vddv)
        if cur is None:
            rng = range(N_THERM)
        else:
            rng = range(min(cur, code), max(cur, code))
        for i in rng:
            L.append(f"alter vt{i} dc = {vddv if i < code else 0}")
        cur = code
        L.append(f"alter vstep dc = {dv}")
        L.append(f"tran 1p {T_STOP_NS}n 0 {maxstep_ps}p")
        L.append("let vd = v(outp) - v(outn)")
        out = f'echo "PT {tag} {k}' + _freq_meas(L, "m", T_MEAS_NS) + '"'
        L += [out, "destroy all"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


# sweep: one transient per band, fine code 0 until T_SW, then 255
T_SW_NS = 9.0
T_SWEEP_NS = 13.0


def _deck_sweep(header, netlist, bands, tag, maxstep_ps, vddv):
    pwl = f"pwl(0 0 {T_SW_NS}n 0 {T_SW_NS + 0.03}n {vddv})"
    L = _preamble(header, netlist, tag, lambda i: pwl)
    L.append("Vstep vctl vmid 0")
    L.append(".save v(outp) v(outn)")
    L += [".control", "set num_threads=1"]
    for k, band in enumerate(bands):
        _band_alters(L, band, vddv)
        L.append(f"tran 1p {T_SWEEP_NS}n 0 {maxstep_ps}p")
        L.append("let vd = v(outp) - v(outn)")
        out = f'echo "PT {tag} {k}' + _freq_meas(L, "lo", T_MEAS_NS - 1.0, 8) \
            + _freq_meas(L, "hi", T_SW_NS + 0.8, 8) + '"'
        L += [out, "destroy all"]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n"


# Kvp and info run: vctl = vmid (start-up, info) until T1, vmid-50 mV until T2, vmid+50 mV after
T1_NS, T2_NS, T3_NS = 9.0, 13.0, 17.0
DV_KVP = 0.05


def _deck_kvp(header, netlist, band, code, tag, maxstep_ps, vddv):
    L = _preamble(header, netlist, tag, lambda i: f"{vddv if i < code else 0}")
    L.append(f"Vstep vctl vmid pwl(0 0 {T1_NS}n 0 {T1_NS + 0.05}n {-DV_KVP} "
             f"{T2_NS}n {-DV_KVP} {T2_NS + 0.05}n {DV_KVP})   ; vmid, then -50 mV, then +50 mV")
    itail = "@m.xvco.xcore.xmt.msky130_fd_pr__nfet_01v8[id]"
    L.append(f".save v(outp) v(outn) v(ckp) v(ckn) v(ckdiv) i(vdd) i(vstep) {itail}")
    L += [".control", "set num_threads=1"]
    _band_alters(L, band, vddv)
    L.append(f"tran 1p {T3_NS}n 0 {maxstep_ps}p")
    L.append("let vd = v(outp) - v(outn)")
    out = f'echo "KV {tag}'
    out += _freq_meas(L, "z", T_MEAS_NS - 1.0, 8)
    out += _freq_meas(L, "m", T1_NS + 0.8, 8)
    out += _freq_meas(L, "p", T2_NS + 0.8, 8)
    # info at vmid: swing, supply and tail current over the 8 periods z
    for nm, expr in (("sw", "max vd"), ("idd", "avg i(vdd)"), ("itl", f"avg {itail}")):
        L.append(f"let {nm} = -1")
        L.append(f"meas tran {nm} {expr} from=za to=zb")
        out += f" $&{nm}"
    vh = 0.5 * vddv
    for node in ("ckp", "ckn", "ckdiv"):
        for edge, n in (("rise", 1), ("rise", 9), ("fall", 1), ("fall", 9)):
            nm = f"{node}{edge[0]}{n}"
            L.append(f"let {nm} = -1")
            L.append(f"meas tran {nm} when v({node})={vh} {edge}={n} td={T_MEAS_NS - 1.0}n")
            out += f" $&{nm}"
    # charge into vctl across the -50 -> +50 mV step, over whole tank periods
    L.append("let qa = -1")
    L.append("let qb = -1")
    L.append("let q = -1e9")
    L.append(f"meas tran qa when vd=0 rise=1 td={T2_NS - 0.5}n")
    L.append(f"meas tran qb when vd=0 rise=1 td={T3_NS - 1.2}n")
    L.append("meas tran q integ i(vstep) from=qa to=qb")
    out += " $&qa $&qb $&q"
    # the same window length before the step: the periodic charge that is not the step's
    L.append("let q0 = -1e9")
    L.append("let qc = -1")
    L.append(f"meas tran qc when vd=0 rise=1 td={T1_NS + 0.5}n")
    L.append("let qd = qc + (qb - qa)")
    L.append("meas tran q0 integ i(vstep) from=qc to=qd")
    out += " $&q0"
    L += [out + '"', ".endc", ".end"]
    return "\n".join(L) + "\n"


def _run_ngspice(decks, workdir):
    """Run up to two decks at once; return the stdout text of each; raise on failure."""
    procs = []
    for name, text in decks:
        path = os.path.join(workdir, name + ".sp")
        with open(path, "w") as fh:
            fh.write(text)
        log = open(os.path.join(workdir, name + ".log"), "w")
        procs.append((name, subprocess.Popen(["ngspice", "-b", path], stdout=log,
                                             stderr=subprocess.STDOUT, cwd=workdir), log))
    outs = []
    for name, p, log in procs:
        rc = p.wait()
        log.close()
        with open(os.path.join(workdir, name + ".log")) as fh:
            txt = fh.read()
        if rc != 0:
            raise RuntimeError(f"ngspice run {name} failed (exit {rc}); see {workdir}/{name}.log")
        if re.search(r"^\s*(Error|error):", txt, re.M) and "PT " not in txt:
            raise RuntimeError(f"ngspice run {name} reported errors; see {workdir}/{name}.log")
        outs.append(txt)
    return outs


def _run_points(points, header, netlist, workdir, maxstep_ps=MAXSTEP_PS, extras=None, nproc=2):
    """Return a list of raw result tuples (floats), one per point, in order."""
    extras = extras or [set() for _ in points]
    nproc = max(1, min(nproc, 2, len(points)))
    chunks = [list(range(i, len(points), nproc)) for i in range(nproc)]
    decks = []
    for c, idx in enumerate(chunks):
        decks.append((f"vco_run{c}", _deck(header, netlist, [points[i] for i in idx], f"c{c}",
                                           maxstep_ps, [extras[i] for i in idx])))
    outs = _run_ngspice(decks, workdir)
    res = [None] * len(points)
    for c, (idx, txt) in enumerate(zip(chunks, outs)):
        for m in re.finditer(rf"^PT c{c} (\d+) (.*)$", txt, re.M):
            k = int(m.group(1))
            vals = [float(x) for x in m.group(2).split()]
            res[idx[k]] = vals
    for i, r in enumerate(res):
        if r is None:
            raise RuntimeError(f"point {points[i]} gave no result (see {workdir}/vco_run*.log)")
        if r[0] <= 0 or r[1] <= r[0]:
            raise RuntimeError(f"point {points[i]}: frequency measure failed (no oscillation?)")
    return res


def measure(points, header, netlist, workdir=None, maxstep_ps=MAXSTEP_PS):
    """f(band, code[, dvctl]) in GHz for every point, vctl = VDD/2 + dvctl, dith 0.

    header/netlist: the $SIGNOFF_HEADER and $SIGNOFF_NETLIST files of the corner. Runs in
    workdir (a fresh temporary folder if None) with at most two ngspice processes."""
    workdir = workdir or tempfile.mkdtemp(prefix="vco_measure_")
    res = _run_points(points, header, netlist, workdir, maxstep_ps)
    return [N_PER / (r[1] - r[0]) / 1e9 for r in res]


def fine_code_for(f_ghz, band, header, netlist, workdir=None, maxstep_ps=MAXSTEP_PS):
    """Fine code (float, 0..255) that puts `band` at f_ghz with vctl = VDD/2: measures the two fine
    ends, then the two integer codes around the linear estimate, and interpolates between them.
    Returns (code, f_at_floor_ghz, f_at_ceil_ghz). Raises if f_ghz is outside the band's range."""
    f0, f1 = measure([(band, 0), (band, N_THERM)], header, netlist, workdir, maxstep_ps)
    if not f0 <= f_ghz <= f1:
        raise ValueError(f"{f_ghz} GHz outside band {band}: {f0:.4f}..{f1:.4f} GHz")
    est = (f_ghz - f0) / (f1 - f0) * N_THERM
    lo = max(0, min(N_THERM - 1, int(math.floor(est))))
    fa, fb = measure([(band, lo), (band, lo + 1)], header, netlist, workdir, maxstep_ps)
    # a step of one LSB is the slope; extrapolate from the nearer neighbour if needed
    code = lo + (f_ghz - fa) / (fb - fa)
    return code, fa, fb


def _coverage(bands):
    """bands: {band: (f0, f255)}. Continuous union of intervals holding F_MID_GHZ."""
    iv = sorted((min(a, b), max(a, b)) for a, b in bands.values())
    lo = hi = None
    merged = []
    for a, b in iv:
        if merged and a <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], b)
        else:
            merged.append([a, b])
    for a, b in merged:
        if a <= F_MID_GHZ <= b:
            lo, hi = a, b
    return lo, hi


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="vco_bench_")
    if not header or not netlist:
        sys.exit("vco bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it through signoff)")
    os.makedirs(workdir, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    _, note = _divider_load()
    if note:
        print(note)

    # -- phase 1: every band at both fine ends
    pts = [(b, c) for b in range(16) for c in (0, N_THERM)]
    try:
        fs = measure(pts, header, netlist, workdir)
    except (RuntimeError, ValueError) as e:
        sys.exit(f"vco bench: {e}")
    bands = {b: (fs[2 * b], fs[2 * b + 1]) for b in range(16)}
    with open(os.path.join(workdir, "tuning.csv"), "w") as fh:
        fh.write("band,code,f_ghz\n")
        for (b, c), f in zip(pts, fs):
            fh.write(f"{b},{c},{f:.6f}\n")
    for b in range(16):
        if bands[b][1] <= bands[b][0]:
            sys.exit(f"vco bench: band {b}: fine code 255 does not raise the frequency")
    for b in range(15):
        if bands[b + 1][0] <= bands[b][0]:
            sys.exit(f"vco bench: band {b + 1} is not above band {b} (code up must be frequency up)")
    lo, hi = _coverage(bands)
    if lo is None:
        sys.exit(f"vco bench: no band holds {F_MID_GHZ} GHz")
    mids = [0.5 * (bands[b][0] + bands[b][1]) for b in range(16)]
    ovl = []
    for b in range(15):
        step = mids[b + 1] - mids[b]
        ovl.append(100.0 * (bands[b][1] - bands[b + 1][0]) / step)
    steps = [mids[b + 1] - mids[b] for b in range(15)]

    # band holding 3.2 GHz nearest its mid-fine
    cand = [b for b in range(16) if bands[b][0] <= F_KVP_GHZ <= bands[b][1]]
    if not cand:
        sys.exit(f"vco bench: no band holds {F_KVP_GHZ} GHz")
    bk = min(cand, key=lambda b: abs(mids[b] - F_KVP_GHZ))
    f0, f1 = bands[bk]
    lsb = (f1 - f0) / N_THERM
    code = int(round((F_KVP_GHZ - f0) / (f1 - f0) * N_THERM))
    code = max(0, min(N_THERM, code))

    # -- phase 2: Kvp, info and the vctl capacitance at (bk, code)
    pts2 = [(bk, code, -0.05), (bk, code, 0.05), (bk, code, 0.0), (bk, code, 0.0)]
    extras = [set(), set(), {"info"}, {"cvctl"}]
    try:
        r2 = _run_points(pts2, header, netlist, workdir, extras=extras)
    except RuntimeError as e:
        sys.exit(f"vco bench: {e}")
    fm, fp = (N_PER / (r[1] - r[0]) / 1e9 for r in r2[:2])
    kvp = (fp - fm) / 0.1 * 1e3
    info = r2[2]
    if any(v == -1 for v in info[2:]):
        sys.exit(f"vco bench: a swing/power/duty measure failed at band {bk} code {code}")
    f_info = N_PER / (info[1] - info[0]) / 1e9
    sw, idd, itl = info[2], info[3], info[4]
    core_mw = vdd * (itl + 100e-6) * 1e3
    buf_mw = vdd * (-idd - itl - 100e-6) * 1e3

    def duty(r1, r2_, f1_, f2_):
        per = (r2_ - r1) / 8.0
        h1 = (f1_ - r1) % per
        h2 = (f2_ - r2_) % per
        return 100.0 * 0.5 * (h1 + h2) / per

    d_ckp = duty(*info[5:9])
    d_ckn = duty(*info[9:13])
    d_div = duty(*info[13:17])
    cq = r2[3]
    if cq[2] == -1:
        sys.exit("vco bench: the vctl charge measure failed")
    cvctl_pf = abs(cq[2]) / 0.05 * 1e12

    print(f"cover_low_ghz = {lo:.4f}")
    print(f"cover_high_ghz = {hi:.4f}")
    print(f"overlap_min_pct = {min(ovl):.2f}")
    print(f"fine_lsb_mhz = {lsb * 1e3:.4f}")
    print(f"fine_range_mhz = {min(bands[b][1] - bands[b][0] for b in range(16)) * 1e3:.2f}")
    print(f"fine_range_band_mhz = {(f1 - f0) * 1e3:.2f}")
    print(f"band_step_max_mhz = {max(steps) * 1e3:.2f}")
    print(f"band_step_at_3g2_mhz = {max(steps[max(0, bk - 1)], steps[min(14, bk)]) * 1e3:.2f}")
    print(f"fine_over_step_min = {min((bands[b][1] - bands[b][0]) / steps[min(b, 14)] for b in range(16)):.3f}")
    print(f"band_low_ghz = {bands[0][0]:.4f}")
    print(f"band_high_ghz = {bands[15][1]:.4f}")
    print(f"kvp_mhz_per_v = {kvp:.2f}")
    print(f"kvp_band = {bk}")
    print(f"kvp_code = {code}")
    print(f"kvp_f_ghz = {f_info:.4f}")
    print(f"cvctl_pf = {cvctl_pf:.3f}")
    print(f"core_power_mw = {core_mw:.3f}")
    print(f"buf_power_mw = {buf_mw:.3f}")
    print(f"swing_vpk_diff = {sw:.3f}")
    print(f"duty_ckp_pct = {d_ckp:.2f}")
    print(f"duty_ckn_pct = {d_ckn:.2f}")
    print(f"duty_ckdiv_pct = {d_div:.2f}")


if __name__ == "__main__":
    main()
