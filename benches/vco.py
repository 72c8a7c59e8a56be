#!/usr/bin/env python3
"""vco: the VCO tuning bench (command bench of signoff; started in the project root).

Every band 0..15 at both fine ends (all thermometer bits 0, then all 1; dith 0), vctl at
vmid = VDD/2 from an ideal source, ib from an ideal 100 uA source (the bias block is another
group's), ckp/ckn each loaded by 50 fF, ckdiv loaded by the real divider when cells/divider.spice
defines `divider` (else by a 10 fF stand-in, said in a printed note). Then, at the band and fine code
nearest 3.2 GHz: Kvp (vctl +-50 mV), swing, tank common mode, core and buffer power, buffer duty;
then the capacitance that the proportional varactor shows at vctl (the varactor alone, driven by
the measured swing and common mode, vctl ramped up and down by 100 mV).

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
            L.append(f"meas tran {nm} when v({node})={vh} {edge}={n} td={T2_NS + 0.8}n")
            out += f" $&{nm}"
    L.append("let cm = -1")
    L.append("meas tran cm avg v(outp) from=za to=zb")
    out += " $&cm"
    L += [out + '"', ".endc", ".end"]
    return "\n".join(L) + "\n"


def _deck_cvctl(header, netlist, vcm, vpk_diff, f_ghz, tag, vddv):
    """The proportional varactor alone, its tank pins driven by the measured swing (ideal sines at
    the measured common mode): vctl ramps up then down by 100 mV; the capacitance at vctl is
    (I_up - I_down) / (2 * ramp rate), averaged over whole periods."""
    a = 0.5 * vpk_diff
    per = 1.0 / (f_ghz * 1e9)
    n = 16
    tr = n * per
    L = [f"* korclk vco bench: capacitance of the proportional varactor at vctl ({tag})",
         f".include {header}", f".include {netlist}",
         ".options num_threads=1 method=trap",
         f"Vp outp 0 sin({vcm} {a} {f_ghz}g)",
         f"Vn outn 0 sin({vcm} {-a} {f_ghz}g)",
         f"Vc vctl 0 pwl(0 {vddv / 2 - DV_KVP} {2 * per} {vddv / 2 - DV_KVP} {2 * per + tr} "
         f"{vddv / 2 + DV_KVP} {2 * per + 2 * tr} {vddv / 2 - DV_KVP})",
         "Xvar outp outn vctl 0 varactor_prop",
         ".control", "set num_threads=1",
         f"tran 0.5p {2 * per + 2 * tr} 0 {per / 100}",
         "let qu = -1e9", "let qd = -1e9",
         f"meas tran qu integ i(vc) from={2 * per} to={2 * per + tr}",
         f"meas tran qd integ i(vc) from={2 * per + tr} to={2 * per + 2 * tr}",
         f'echo "CV {tag} $&qu $&qd {tr}"', ".endc", ".end"]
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
        outs.append(txt)
    return outs


def _parse(txt, key, tag, count):
    """Rows 'KEY tag k v1 v2 ...' (or 'KEY tag v1 ...' when count is None) as float lists."""
    if count is None:
        m = re.search(rf"^{key} {tag} (.*)$", txt, re.M)
        return [float(x) for x in m.group(1).split()] if m else None
    rows = [None] * count
    for m in re.finditer(rf"^{key} {tag} (\d+) (.*)$", txt, re.M):
        rows[int(m.group(1))] = [float(x) for x in m.group(2).split()]
    return rows


def _f(a, b, n):
    """GHz from two crossing times n periods apart; None when a measure failed."""
    if a <= 0 or b <= a:
        return None
    return n / (b - a) / 1e9


def _split(items, nproc):
    nproc = max(1, min(nproc, 2, len(items)))
    return [list(range(i, len(items), nproc)) for i in range(nproc)]


def measure(points, header, netlist, workdir=None, maxstep_ps=MAXSTEP_PS, nproc=2):
    """f(band, code[, dvctl]) in GHz for every point: vctl = VDD/2 + dvctl, dith 0, thermometer
    bits t0..t(code-1) at 1. header/netlist: the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
    One transient a point (settled by 5 ns, 12 periods measured), one ngspice session per process,
    at most two processes; runs in workdir (a fresh temporary folder if None)."""
    workdir = workdir or tempfile.mkdtemp(prefix="vco_measure_")
    os.makedirs(workdir, exist_ok=True)
    vddv = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    chunks = _split(points, nproc)
    decks = [(f"vco_pts{c}", _deck_generic(header, netlist, [points[i] for i in idx], f"c{c}",
                                           maxstep_ps, vddv)) for c, idx in enumerate(chunks)]
    outs = _run_ngspice(decks, workdir)
    res = [None] * len(points)
    for c, (idx, txt) in enumerate(zip(chunks, outs)):
        for k, row in enumerate(_parse(txt, "PT", f"c{c}", len(idx))):
            f = _f(row[0], row[1], N_PER) if row else None
            if f is None:
                raise RuntimeError(f"point {points[idx[k]]}: frequency measure failed "
                                   f"(see {workdir}/vco_pts{c}.log)")
            res[idx[k]] = f
    return res


def fine_code_for(f_ghz, band, header, netlist, workdir=None, maxstep_ps=MAXSTEP_PS):
    """Fine code (float, 0..255) that puts `band` at f_ghz with vctl = VDD/2: measures the two fine
    ends, then the two integer codes around the linear estimate, and interpolates between them.
    Returns (code, f_floor_ghz, f_ceil_ghz). Raises ValueError if f_ghz is outside the band."""
    f0, f1 = measure([(band, 0), (band, N_THERM)], header, netlist, workdir, maxstep_ps)
    if not f0 <= f_ghz <= f1:
        raise ValueError(f"{f_ghz} GHz outside band {band}: {f0:.4f}..{f1:.4f} GHz")
    lo = max(0, min(N_THERM - 1, int(math.floor((f_ghz - f0) / (f1 - f0) * N_THERM))))
    fa, fb = measure([(band, lo), (band, lo + 1)], header, netlist, workdir, maxstep_ps)
    return lo + (f_ghz - fa) / (fb - fa), fa, fb


def sweep(header, netlist, workdir, maxstep_ps=MAXSTEP_PS):
    """{band: (f at code 0, f at code 255)} in GHz, vctl = VDD/2: one transient a band."""
    vddv = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    bands = list(range(16))
    chunks = _split(bands, 2)
    decks = [(f"vco_sweep{c}", _deck_sweep(header, netlist, [bands[i] for i in idx], f"c{c}",
                                           maxstep_ps, vddv)) for c, idx in enumerate(chunks)]
    outs = _run_ngspice(decks, workdir)
    res = {}
    for c, (idx, txt) in enumerate(zip(chunks, outs)):
        for k, row in enumerate(_parse(txt, "PT", f"c{c}", len(idx))):
            f0 = _f(row[0], row[1], 8) if row else None
            f1 = _f(row[2], row[3], 8) if row else None
            if f0 is None or f1 is None:
                raise RuntimeError(f"band {bands[idx[k]]}: frequency measure failed "
                                   f"(see {workdir}/vco_sweep{c}.log)")
            res[bands[idx[k]]] = (f0, f1)
    return res


def _coverage(bands):
    """bands: {band: (f0, f255)}. Continuous union of the intervals that holds F_MID_GHZ."""
    merged = []
    for a, b in sorted((min(v), max(v)) for v in bands.values()):
        if merged and a <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], b)
        else:
            merged.append([a, b])
    for a, b in merged:
        if a <= F_MID_GHZ <= b:
            return a, b
    return None, None


def _duty(r1, r9, f1, f9):
    """Duty (%) from rise/fall crossings 1 and 9 (8 periods)."""
    per = (r9 - r1) / 8.0
    h1 = (f1 - r1) % per
    h9 = (f9 - r9) % per
    return 100.0 * 0.5 * (h1 + h9) / per


def main():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="vco_bench_")
    if not header or not netlist:
        sys.exit("vco bench: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run it through signoff)")
    os.makedirs(workdir, exist_ok=True)
    vddv = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    _, note = _divider_load()
    if note:
        print(note)
    try:
        bands = sweep(header, netlist, workdir)
    except RuntimeError as e:
        sys.exit(f"vco bench: {e}")
    with open(os.path.join(workdir, "tuning.csv"), "w") as fh:
        fh.write("band,code,f_ghz\n")
        for b in range(16):
            fh.write(f"{b},0,{bands[b][0]:.6f}\n{b},{N_THERM},{bands[b][1]:.6f}\n")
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
    steps = [mids[b + 1] - mids[b] for b in range(15)]
    ovl = [100.0 * (bands[b][1] - bands[b + 1][0]) / steps[b] for b in range(15)]
    ranges = [bands[b][1] - bands[b][0] for b in range(16)]

    # the band holding 3.2 GHz nearest its mid-fine, and the code nearest 3.2 GHz in it
    cand = [b for b in range(16) if bands[b][0] <= F_KVP_GHZ <= bands[b][1]]
    if not cand:
        sys.exit(f"vco bench: no band holds {F_KVP_GHZ} GHz")
    bk = min(cand, key=lambda b: abs(mids[b] - F_KVP_GHZ))
    f0, f1 = bands[bk]
    lsb = (f1 - f0) / N_THERM
    code = max(0, min(N_THERM, int(round((F_KVP_GHZ - f0) / lsb))))

    try:
        txt = _run_ngspice([("vco_kvp", _deck_kvp(header, netlist, bk, code, "k", MAXSTEP_PS,
                                                   vddv))], workdir)[0]
    except RuntimeError as e:
        sys.exit(f"vco bench: {e}")
    r = _parse(txt, "KV", "k", None)
    if r is None or len(r) != 22:
        sys.exit(f"vco bench: the Kvp/info run gave no result (see {workdir}/vco_kvp.log)")
    fz, fm, fp = _f(r[0], r[1], 8), _f(r[2], r[3], 8), _f(r[4], r[5], 8)
    if None in (fz, fm, fp) or min(r[6:]) == -1:
        sys.exit(f"vco bench: a Kvp/swing/power/duty measure failed (see {workdir}/vco_kvp.log)")
    kvp = (fp - fm) / (2 * DV_KVP) * 1e3
    sw, idd, itl, vcm = r[6], r[7], r[8], r[21]
    core_mw = vddv * (itl + 100e-6) * 1e3            # tail + the ib diode
    buf_mw = vddv * (-idd - itl - 100e-6) * 1e3       # the rest of the supply: the buffer
    d_ckp, d_ckn, d_div = (_duty(*r[9 + 4 * j:13 + 4 * j]) for j in range(3))
    try:
        txt = _run_ngspice([("vco_cvctl", _deck_cvctl(header, netlist, vcm, sw, fz, "c",
                                                       vddv))], workdir)[0]
    except RuntimeError as e:
        sys.exit(f"vco bench: {e}")
    c = _parse(txt, "CV", "c", None)
    if c is None or -1e9 in c[:2]:
        sys.exit(f"vco bench: the vctl capacitance measure failed (see {workdir}/vco_cvctl.log)")
    rate = 2 * DV_KVP / c[2]
    cvctl_pf = (c[0] - c[1]) / c[2] / (2 * rate) * 1e12
    cvctl_pf = abs(cvctl_pf)

    print(f"cover_low_ghz = {lo:.4f}")
    print(f"cover_high_ghz = {hi:.4f}")
    print(f"overlap_min_pct = {min(ovl):.2f}")
    print(f"fine_lsb_mhz = {lsb * 1e3:.4f}")
    print(f"fine_range_mhz = {ranges[bk] * 1e3:.2f}")
    print(f"fine_range_min_mhz = {min(ranges) * 1e3:.2f}")
    print(f"band_step_max_mhz = {max(steps) * 1e3:.2f}")
    print(f"band_step_at_3g2_mhz = {steps[min(bk, 14)] * 1e3:.2f}")
    print(f"fine_over_step_min = {min(ranges[b] / steps[min(b, 14)] for b in range(16)):.3f}")
    print(f"band_mid_low_ghz = {mids[0]:.4f}")
    print(f"band_mid_high_ghz = {mids[15]:.4f}")
    print(f"kvp_mhz_per_v = {kvp:.2f}")
    print(f"kvp_band = {bk}")
    print(f"kvp_code = {code}")
    print(f"kvp_f_ghz = {fz:.4f}")
    print(f"cvctl_pf = {cvctl_pf:.3f}")
    print(f"core_power_mw = {core_mw:.3f}")
    print(f"buf_power_mw = {buf_mw:.3f}")
    print(f"swing_vpk_diff = {sw:.3f}")
    print(f"tank_cm_v = {vcm:.3f}")
    print(f"duty_ckp_pct = {d_ckp:.2f}")
    print(f"duty_ckn_pct = {d_ckn:.2f}")
    print(f"duty_ckdiv_pct = {d_div:.2f}")


if __name__ == "__main__":
    main()
