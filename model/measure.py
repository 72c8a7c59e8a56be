"""Block parameters of the real-number model, measured on the transistor netlist at this corner and ratio."""
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import run

sys.path.insert(0, os.path.join(run.ROOT, "benches"))
import pump as pump_bench  # noqa: E402

# 6 ps reads 3.9 MHz low at 3.2 GHz; trap_correction() brings it within 30 kHz of a 3 ps run
STEP_S = 6e-12
WARM_NS = 12.0
WINDOW_NS = 3.5
SETTLE_NS = 1.5
CODE_WINDOW_NS = 2.5
CODE_SETTLE_NS = 1.0
# the bias still drifts the frequency by about 0.2 MHz/ns at tt: the fine-bank frequencies are
# extrapolated along the drift to this time after start-up
FREQUENCY_AT_NS = 18.75
KVP_STEP_V = 0.05
CODE_LOW, CODE_HIGH, CODE_KVP = 64, 192, 128
KICKS = 12
KICK_SPACING_NS = 2.3
KICK_CHARGE_C = 50e-15
KICK_WIDTH_S = 20e-12
BIAS_POINTS = 10
NOISE_FREQS = (1e4, 3e4, 1e5, 3e5, 1e6, 3e6, 1e7, 5e7)
BB_SKEWS_PS = (6, 3, 2, 1.5, 1, 0.5, 0.25, 0.0)
T_REF = run.T_REF


class MeasureError(run.RunError):
    pass


# edges and frequency

def crossings(t, v, level=0.0):
    """Rising crossings of level, linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.all(np.isfinite(v)):
        raise MeasureError("waveform is empty, garbled or of unequal lengths")
    return run.rising(t, v, level)


def frequency(edges, t0, t1, min_edges=8):
    """Mean frequency of the edges inside [t0, t1]: cycles counted over first to last edge."""
    edges = np.asarray(edges, float)
    sel = edges[(edges >= t0) & (edges <= t1)]
    if len(sel) < min_edges:
        raise MeasureError(f"{len(sel)} edges between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns, need {min_edges}")
    periods = np.diff(sel)
    if periods.max() > 1.2 * np.median(periods) or periods.min() < 0.8 * np.median(periods):
        raise MeasureError(f"uneven oscillation between {t0 * 1e9:.2f} and {t1 * 1e9:.2f} ns")
    return (len(sel) - 1) / (sel[-1] - sel[0])


def trap_correction(f, step):
    """Frequency that trap at this fixed step reads as f: it reads an LC tank low by f (2 pi f h)^2 / 12."""
    return f * (1.0 + (2 * math.pi * f * step) ** 2 / 12.0)


def drift_removed(first, middle, last):
    """Middle segment against the mean of the two around it (equal spacing): linear drift cancels."""
    return middle - 0.5 * (first + last)


def drift_referred(first, middle, last, times, at):
    """Frequencies of the outer pair and of the middle segment, each moved along the drift that the
    outer pair shows to the time at. times are the three segments' centres, equally spaced."""
    t_first, t_middle, t_last = times
    if not t_first < t_middle < t_last or abs((t_middle - t_first) - (t_last - t_middle)) > 1e-12:
        raise MeasureError("the three segments are not equally spaced in time")
    slope = (last - first) / (t_last - t_first)
    return 0.5 * (first + last) + slope * (at - t_middle), middle + slope * (at - t_middle)


# detector

def balance_from_decisions(skews, early):
    """Skew (div - ref) at which the decisions change over: midpoint between the latest skew decided
    early and the earliest decided late. Every early decision must lie below every late one."""
    skews = np.asarray(skews, float)
    early = np.asarray(early)
    if len(skews) == 0 or skews.shape != early.shape:
        raise MeasureError("decisions and skews do not pair up")
    if not np.all(np.isin(early, (0, 1))):
        raise MeasureError("a decision is neither 0 nor 1")
    e_sk, l_sk = skews[early == 1], skews[early == 0]
    if len(e_sk) == 0 or len(l_sk) == 0:
        raise MeasureError("every decision went one way: the balance is outside the swept skews")
    if e_sk.max() >= l_sk.min():
        raise MeasureError(f"decisions overlap: early at {e_sk.max() * 1e12:.2f} ps, late at {l_sk.min() * 1e12:.2f} ps")
    return 0.5 * (e_sk.max() + l_sk.min())


def latest_before(edges, t):
    k = np.searchsorted(edges, t) - 1
    if k < 0:
        raise MeasureError(f"no edge before {t * 1e9:.3f} ns")
    return edges[k]


# impulse sensitivity

def isf_from_edges(edges, kick_times, charge, before, after):
    """Time shift of the zero crossings per kick charge (s/C) and the kick's phase (0..1 from a rising
    crossing), one per kick. Lines through the crossings in the spans before and after each kick
    (seconds from the kick, as (near, far)) are compared at the kick."""
    edges = np.asarray(edges, float)
    shifts, phases = [], []
    for tk in kick_times:
        ahead = edges[(edges > tk - before[1]) & (edges < tk - before[0])]
        behind = edges[(edges > tk + after[0]) & (edges < tk + after[1])]
        if len(ahead) < 3 or len(behind) < 3:
            raise MeasureError(f"too few crossings around the kick at {tk * 1e9:.3f} ns")
        period = np.mean(np.diff(ahead))
        fit_ahead = np.polyfit(np.round((ahead - ahead[0]) / period), ahead, 1)
        fit_behind = np.polyfit(np.round((behind - ahead[0]) / period), behind, 1)
        cycle = (tk - ahead[0]) / fit_ahead[0]
        shifts.append((np.polyval(fit_behind, cycle) - np.polyval(fit_ahead, cycle)) / charge)
        phases.append(((tk - latest_before(edges, tk)) / period) % 1.0)
    return np.array(phases), np.array(shifts)


def isf_fit(phases, values, harmonics=3):
    """Fourier coefficients (a0, a1, b1, a2, b2, ...) of a periodic function sampled at phases 0..1."""
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    if len(phases) != len(values) or len(phases) < 2 * harmonics + 3:
        raise MeasureError(f"{len(phases)} impulse-sensitivity samples for {harmonics} harmonics")
    if np.ptp(phases) < 0.7:
        raise MeasureError("the kicks cover under 0.7 of the cycle")
    return np.linalg.lstsq(fourier_basis(phases, harmonics), values, rcond=None)[0]


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * n * phases), np.sin(2 * math.pi * n * phases)]
    return np.column_stack(columns)


def isf_at(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(np.asarray(phases, float), harmonics) @ coefficients


# merged fine bank

def merge_fine_bank(e, groups, name):
    """Netlist copy whose thermometer units are merged by group: groups is a list of (first, last) unit
    ranges, each driven through its first unit's bit for the whole run. Parallel units on the same
    nodes are one unit whose devices carry m = their count, so this is exact in a nominal run."""
    text = open(e["netlist"]).read()
    a, b, units, other = run.parse_fine_bank(text)
    owner = {}
    for first, last in groups:
        for k in range(first, last + 1):
            owner[k] = first
    if sorted(owner) != list(range(255)):
        raise MeasureError("the groups do not cover the 255 thermometer units once each")
    kept, merged = list(other), {}
    for k in range(255):
        template, tank = run.unit_template(k, units[k])
        merged.setdefault((owner[k], tank, tuple(template[r] for r in run.UNIT_ROLES)), []).append(k)
    kept += [f"XM{role}d {units['d'][role]}" for role in run.UNIT_ROLES]
    for (first, tank, template), members in sorted(merged.items()):
        for role, line in zip(run.UNIT_ROLES, template):
            kept.append(f"XM{role}_{first}_{tank} " + line.replace("{bit}", f"t{first}") + f" m={len(members)}")
    path = os.path.join(e["dir"], name)
    with open(path, "w") as f:
        f.write(text[:a] + "\n".join(kept) + "\n" + text[b:])
    return path


# decks

def pwl(levels, times, edge=20e-12):
    """PWL text of a level held from 0 and stepped to levels[i] at times[i]."""
    points = [f"0 {levels[0]}"]
    for t, (before, after) in zip(times, zip(levels, levels[1:])):
        points.append(f"{t:.6e} {before} {t + edge:.6e} {after}")
    return "PWL(" + " ".join(points) + ")"


def segments(t0=WARM_NS * 1e-9, window_ns=WINDOW_NS, settle_ns=SETTLE_NS):
    """(start, end) of three measuring windows from t0 and the three switching times after them, in
    seconds."""
    out, switches = [], []
    for k in range(3):
        start = t0 + (0 if k == 0 else settle_ns * 1e-9)
        out.append((start, start + window_ns * 1e-9))
        t0 = start + window_ns * 1e-9
        switches.append(t0)
    return out, switches


def code_segments():
    return segments(WARM_NS * 1e-9, CODE_WINDOW_NS, CODE_SETTLE_NS)


def kvp_segments():
    return segments(code_segments()[1][2] + SETTLE_NS * 1e-9)


def vco_deck(e, title, band, code_groups, code_source, vctl_steps, kicks, tstop, name):
    """Open-loop VCO deck: the whole analog half with the pump disabled and no reference, vctl held
    by a source at vmid + offset. vctl_steps is (offsets, times); code_source gives the PWL or level
    of each group's bit."""
    ed = dict(e, netlist_run=merge_fine_bank(e, code_groups, f"cells_{name}.spice"))
    lines = run.deck_head("model", ed, title) + run.band_sources(band)
    for k in range(255):
        lines.append(f"Vt{k} t{k} 0 {code_source(k)}")
    offsets, vtimes = vctl_steps
    lines += run.reference_lines() + run.early_load() + ["Vdith dith 0 0", "Vpfd pfd_en 0 0",
              f"Voff vctl vctl_set {pwl(offsets, vtimes) if len(offsets) > 1 else offsets[0]}",
              "Evctl vctl_set 0 vmid 0 1", run.xana(), run.KICK]
    current = KICK_CHARGE_C / KICK_WIDTH_S
    for j, tk in enumerate(kicks):
        lines.append(f"Iisf{j} outn outp PULSE(0 {current:.4e} {tk - KICK_WIDTH_S / 2:.6e} 1p 1p {KICK_WIDTH_S - 1e-12:.4e} 1)")
    probes = "v(outp) v(outn) v(xana.ckdiv) v(xana.xdiv.pqb) v(div) v(vctl) v(vmid)"
    step = f"{STEP_S * 1e12:g}p"
    lines += [f".save {probes}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              run.OPTRAN, f"tran {step} {tstop:.6e} 0 {step}", f"wrdata {name}.txt {probes}", "quit", ".endc"]
    run.run_spice(lines, name, e)
    return run.read_wrdata(os.path.join(e["dir"], f"{name}.txt"), ["outp", "outn", "ckdiv", "pqb", "div", "vctl", "vmid"])


def static_code(code):
    return lambda k: f"{'{vdd}' if k < code else 0}"


def three_windows(edges, windows):
    return [frequency(edges, a, b) for a, b in windows]


def band_point(e, band):
    """Frequency at one band, code 128, vctl = vmid. Each band has its own run: a switched band bank
    settles through its 40 kOhm bias resistors for several nanoseconds."""
    start = WARM_NS * 1e-9
    stop = start + WINDOW_NS * 1e-9
    w = vco_deck(e, f"VCO at band {band}, code 128", band, [(0, 127), (128, 254)], static_code(128),
                 ([0], []), [], stop, f"vco_band{band}")
    return frequency(crossings(w["time"], w["outp"] - w["outn"]), start, stop)


def kick_times(f_estimate):
    """Kick instants after the Kvp windows, whole periods apart plus a golden-ratio share of a period,
    so that the phases spread over the cycle even when the estimate is a little off."""
    period = 1.0 / f_estimate
    start = kvp_segments()[1][2] + SETTLE_NS * 1e-9 + 1e-9
    whole = round(KICK_SPACING_NS * 1e-9 / period) * period
    return [start + j * whole + ((j * 0.6180339887) % 1.0) * period for j in range(KICKS)]


def locked_band_run(e, band, f_estimate, kvp=True):
    """One run at the locked band: codes 64, 192 and 64 at vmid, then code 128 at vmid - 50 mV,
    + 50 mV and - 50 mV for Kvp, then kicks into the tank at vmid. The code windows come first
    because a vctl step moves vmid (and vctl with it) for some tens of ns."""
    vdd = e["vdd"]
    code_windows, code_switches = code_segments()
    kvp_windows, kvp_switches = kvp_segments()
    if kvp:
        kicks = kick_times(f_estimate)
        stop = kicks[-1] + KICK_SPACING_NS * 1e-9
        offsets = [0, -KVP_STEP_V, KVP_STEP_V, -KVP_STEP_V, 0]
        vctl = (offsets, code_switches[2:] + kvp_switches)
        first_group = pwl([0, vdd, 0, vdd], code_switches)
        second_group = pwl([0, vdd, 0], code_switches[:2])
        name, what = f"vco_lock_b{band}", f"codes {CODE_LOW}, {CODE_HIGH} and Kvp, impulse sensitivity at {CODE_KVP}"
    else:
        kicks, stop, vctl = [], code_switches[2], ([0], [])
        first_group = second_group = pwl([0, vdd, 0], code_switches[:2])
        name, what = f"vco_codes_b{band}", f"codes {CODE_LOW} and {CODE_HIGH}"
    low = static_code(CODE_LOW)
    w = vco_deck(e, f"VCO at band {band}: {what}", band,
                 [(0, CODE_LOW - 1), (CODE_LOW, CODE_KVP - 1), (CODE_KVP, CODE_HIGH - 1), (CODE_HIGH, 254)],
                 lambda k: first_group if k == CODE_LOW else second_group if k == CODE_KVP else low(k),
                 vctl, kicks, stop, name)
    edges = crossings(w["time"], w["outp"] - w["outn"])
    centres = [0.5 * (a + b) for a, b in code_windows]
    f_low, f_high = drift_referred(*three_windows(edges, code_windows), centres, FREQUENCY_AT_NS * 1e-9)
    out = dict(f_low=f_low, f_high=f_high, w=w, edges=edges)
    if kvp:
        fa, fb, fc = (trap_correction(f, STEP_S) for f in three_windows(edges, kvp_windows))
        # vctl is held against vmid, which rises under the 5 uA that the 50 mV drives through R (10 ns
        # time constant): Kvp is taken against vctl itself, each window's mean
        va, vb, vc = (run.cycle_means(w["time"], w["vctl"], [a, b])[0] for a, b in kvp_windows)
        # the phase settles within 1 ns of a kick (four crossings): each fitted line keeps clear of that
        phases, shifts = isf_from_edges(edges, kicks, KICK_CHARGE_C, (0.05e-9, 1.05e-9), (0.9e-9, 1.95e-9))
        out.update(kvp=drift_removed(fa, fb, fc) / drift_removed(va, vb, vc), f_osc=fa, kicks=kicks, isf_phase=phases,
                   isf=shifts)
    return out


def divider_delay(w, vdd):
    """VCO edge to div edge, through the prescaler output: div's rising edge against the prescaler
    edge before it, and that against the ckdiv edge before it (each stage's delay is under its
    clock's period)."""
    ck = crossings(w["time"], w["ckdiv"], vdd / 2)
    pre = crossings(w["time"], w["pqb"], vdd / 2)
    div = crossings(w["time"], w["div"], vdd / 2)
    div = div[div > WARM_NS * 1e-9]
    if len(div) < 2:
        raise MeasureError("fewer than two divider edges after the warm-up")
    delays = []
    for t in div:
        p = latest_before(pre, t)
        delays.append(t - latest_before(ck, p))
    return float(np.median(delays))


# detector and PFD

def detector_deck(e):
    """Detector and PFD on the same ref and div, each through two kit inverters, the PFD into the
    pump and filter, early into a kit flop. Each cycle's div edge sits at the next skew of a
    list alternating in sign, so almost every decision changes early."""
    vdd = e["vdd"]
    skews = []
    for s in BB_SKEWS_PS:
        skews += [-s * 1e-12, s * 1e-12] if s else [0.0]
    first = 5e-9
    ref_pts, div_pts = ["0 0"], ["0 0"]
    for k, s in enumerate(skews):
        for pts, t in ((ref_pts, first + k * T_REF), (div_pts, first + k * T_REF + s)):
            pts.append(f"{t:.9e} 0 {t + 40e-12:.9e} {vdd} {t + T_REF / 2:.9e} {vdd} {t + T_REF / 2 + 40e-12:.9e} 0")
    inv = "sky130_fd_sc_hd__inv_2"
    r33 = "0" if e["ndiv"] == 32 else "{vdd}"
    lines = ["* detector balance, resolve time and PFD reset pulse", ".options method=trap",
             f".include {e['header']}", f".include {e['netlist']}",
             "Vdda vdda 0 {vdd}", "Vddd vddd 0 {vdd}", "Ven en 0 {vdd}", f"Vr33 r33 0 {r33}",
             "Vrs ref_src 0 PWL(" + " ".join(ref_pts) + ")",
             "Vds div_src 0 PWL(" + " ".join(div_pts) + ")",
             f"Xr1 ref_src 0 0 vddd vddd ref_m {inv}", f"Xr2 ref_m 0 0 vddd vddd ref_b {inv}",
             f"Xd1 div_src 0 0 vddd vddd div_m {inv}", f"Xd2 div_m 0 0 vddd vddd div_b {inv}",
             f"Xdr ref_b ref vddd 0 det_driver", f"Xdd div_b div vddd 0 det_driver",
             "Xbb ref div early vdda 0 bbpd",
             "Xpfd ref div en up upb dn dnb vddd 0 pfd",
             "Xbias en vmid ib_vco ib_cp vdda 0 bias", "Vibv ib_vco 0 0.75",
             "Xcp up upb dn dnb ib_cp r33 vctl vdda 0 cp",
             "Xlf vctl vmid vdda 0 lf_prop",
             # the flop on early is clocked from its own buffers: on ref it would delay ref by 5 ps
             # against div and move every programmed skew
             f"Xc1 ref_src 0 0 vddd vddd ref_n {inv}", f"Xc2 ref_n 0 0 vddd vddd ref_ck {inv}",
             "Xflop ref_ck early vddd 0 0 vddd vddd q sky130_fd_sc_hd__dfrtp_1",
             ".save v(ref) v(div) v(early) v(up) v(dn)",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             # a 4 ps ceiling stalls the step control when ref falls while div is high
             f"tran 1p {first + len(skews) * T_REF:.6e} 0 20p",
             "wrdata detector.txt v(ref) v(div) v(early) v(up) v(dn)", "quit", ".endc"]
    run.run_spice(lines, "detector", e)
    w = run.read_wrdata(os.path.join(e["dir"], "detector.txt"), ["ref", "div", "early", "up", "dn"])
    return detector_figures(w, vdd, first, np.array(skews))


def detector_figures(w, vdd, first, skews):
    """Balance from the programmed skews: the ref and div buffers and loads are alike, and interpolated
    crossings of the buffered edges carry a tenth of a picosecond of step error."""
    t = w["time"]
    cycles = len(skews)
    ref = crossings(t, w["ref"], vdd / 2)
    div = crossings(t, w["div"], vdd / 2)
    ref = ref[ref > first - 1e-9]
    div = div[div > first - 1e-9]
    if len(ref) < cycles or len(div) < cycles:
        raise MeasureError(f"detector run: {len(ref)} ref and {len(div)} div edges for {cycles} cycles")
    early = [int(np.interp(r + 0.8 * T_REF, t, w["early"]) > vdd / 2) for r in ref[:cycles]]
    balance = balance_from_decisions(skews, np.array(early))
    resolve, overlap = [], []
    up_edges = crossings(t, w["up"], vdd / 2)
    for k in range(1, cycles):
        later = max(ref[k], div[k])
        both = (t > later - 0.2e-9) & (t < later + 2e-9)
        pulse = np.minimum(w["up"][both], w["dn"][both])
        rise = crossings(t[both], pulse, vdd / 2)
        fall = crossings(t[both], -pulse, -vdd / 2)
        if len(rise) and len(fall) and fall[-1] > rise[0]:
            overlap.append(fall[-1] - rise[0])
        if early[k] != early[k - 1] and 1e-12 <= abs(skews[k] - balance) <= 6.5e-12:
            level = vdd / 2
            seg = (t > later) & (t < later + 3e-9)
            v = w["early"][seg]
            ts = t[seg]
            idx = np.nonzero((v[:-1] - level) * (v[1:] - level) <= 0)[0]
            if len(idx):
                i = idx[0]
                resolve.append(ts[i] + (level - v[i]) * (ts[i + 1] - ts[i]) / (v[i + 1] - v[i]) - later)
    if len(resolve) < 4 or len(overlap) < cycles // 2 or len(up_edges) < cycles // 2:
        raise MeasureError(f"detector run: {len(resolve)} resolve times and {len(overlap)} reset pulses found")
    return dict(bb_balance_s=balance, bb_resolve_s=float(np.median(resolve)), pfd_reset_s=float(np.median(overlap)))


# pump and filter: C2, vmid and .noise at the locked states

def pump_noise_deck(e, tank_cm):
    """vctl noise of bias, pump and filter with the pump idle and with both currents on (the reset
    pulse), C2 from the admittance at vctl, and vmid."""
    r33 = "0" if e["ndiv"] == 32 else "{vdd}"
    level = lambda x: "{vdd}" if x else "0"
    out = {}
    for state, on in (("idle", 0), ("on", 1)):
        # the operating point converges only by source stepping. With both currents on, the up and
        # down mismatch has nowhere to go at DC and vctl settles near a rail, so a 1 kH choke from vmid
        # holds vctl's DC level; it is open from 10 kHz up.
        lines = [f"* pump and filter noise at vctl, pump {state}", ".options method=trap itl1=500 gminsteps=20",
                 f".include {e['header']}", f".include {e['netlist']}",
                 "Vdda vdda 0 {vdd}", "Ven en 0 {vdd}", f"Vr33 r33 0 {r33}", "Vibv ib_vco 0 0.75",
                 "Xbias en vmid ib_vco ib_cp vdda 0 bias", "Xlf vctl vmid vdda 0 lf_prop",
                 f"Vup up 0 {level(on)}", f"Vupb upb 0 {level(1 - on)}", f"Vdn dn 0 {level(on)}", f"Vdnb dnb 0 {level(1 - on)}",
                 "Xcp up upb dn dnb ib_cp r33 vctl vdda 0 cp",
                 f"Vtank tank 0 {tank_cm:.4f}", "Xvar tank tank vctl 0 varactor_prop",
                 "Ehold hold 0 vmid 0 1", "Lhold hold vctl 1k", "Iac 0 vctl DC 0 AC 1",
                 ".control", "set num_threads=1", "op", "print v(vmid) v(vctl) i(Ehold)",
                 f"noise v(vctl) Iac dec 4 {NOISE_FREQS[0]:g} {NOISE_FREQS[-1]:g}",
                 "setplot noise1", f"wrdata pump_noise_{state}.txt onoise_spectrum",
                 "ac lin 1 30e6 30e6", "let y = 1/v(vctl)", "print real(y) imag(y)", "quit", ".endc"]
        text = run.run_spice(lines, f"pump_noise_{state}", e)
        values = parse_prints(text, ["v(vmid)", "v(vctl)", "i(ehold)", "real(y)", "imag(y)"])
        spec = np.loadtxt(os.path.join(e["dir"], f"pump_noise_{state}.txt"), ndmin=2)
        if spec.ndim != 2 or len(spec) < 5:
            raise MeasureError(f"pump noise ({state}) wrote no spectrum")
        out[state] = dict(freq=spec[:, 0], psd=spec[:, 1] ** 2, vmid=values["v(vmid)"], vctl=values["v(vctl)"],
                          mismatch_a=values["i(ehold)"], c_vctl=values["imag(y)"] / (2 * math.pi * 30e6))
    return out


# pump gain: charge per picosecond of skew as the loop settles
#
# The skews keep one sign and shrink by SLOPE_RATIO a cycle, as a settling loop's error does, because
# each pulse leaves vctl and the replica loop off their rest for the next one: the slope of such a run
# lies up to 15 % above the DC current, where a staircase of alternating sign reads about the DC
# current. The line is fitted over both signs within SLOPE_SPAN_PS, where the settling count is
# decided, and the larger skews before it give the tail its history. A 10 ps step at reltol 1e-4 reads the slope 0.5 % below
# 5 ps at 1e-5, in half the time.
SLOPE_START_PS = 50.0
SLOPE_RATIO = 0.75
SLOPE_END_PS = 2.0
SLOPE_REST = 4
SLOPE_SPAN_PS = 20.0


def slope_skews():
    magnitudes = []
    skew = SLOPE_START_PS
    while skew >= SLOPE_END_PS:
        magnitudes.append(skew)
        skew *= SLOPE_RATIO
    return magnitudes + [0.0] * SLOPE_REST + [-m for m in magnitudes] + [0.0] * SLOPE_REST


def charge_slope(skews_ps, charges_fc, span_ps=SLOPE_SPAN_PS):
    """Slope (A) of the line through charge (fC) against skew (ps) over the skews within span_ps of
    zero; at least three skews of each sign are needed."""
    skews = np.asarray(skews_ps, dtype=float)
    charges = np.asarray(charges_fc, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape or not np.all(np.isfinite(charges)):
        raise MeasureError("pump slope: skews and charges must be equal 1-D arrays of numbers")
    used = np.abs(skews) <= span_ps
    if np.count_nonzero(used & (skews > 0.5)) < 3 or np.count_nonzero(used & (skews < -0.5)) < 3:
        raise MeasureError(f"pump slope: fewer than three skews of each sign within {span_ps:g} ps")
    slope = np.polyfit(skews[used], charges[used], 1)[0]
    if not slope > 0:
        raise MeasureError(f"pump slope: charge falls with skew ({slope:.4f} fC/ps)")
    return float(slope) * 1e-3


def pump_slope_deck(e, tank_cm):
    """The PFD and pump on the loop filter and the VCO's proportional varactor, as in the loop, through
    the pump bench's deck, with the skews of slope_skews(); returns the charge slope (A)."""
    skews = slope_skews()
    r33 = "0" if e["ndiv"] == 32 else "{vdd}"
    load = f"Vtank tank 0 {tank_cm:.4f}\nXvar tank tank vctl 0 varactor_prop"
    text = pump_bench.deck(e["header"], e["netlist"], skews, "pump_slope.txt", 10, "reltol=1e-4", load="filter",
                           r33=r33, extra=load)
    run.run_spice([ln for ln in text.splitlines() if ln.strip().lower() != ".end"], "pump_slope", e)
    try:
        data = pump_bench.read_data(os.path.join(e["dir"], "pump_slope.txt"), 6)
        measured, charges, _ = pump_bench.cycles(data, e["vdd"], skews)
    except pump_bench.BenchError as err:
        raise MeasureError(f"pump slope: {err}")
    return charge_slope(measured, charges)


def parse_prints(text, names):
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m and m.group(1) in names:
            found[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError("missing from the log: " + ", ".join(missing))
    return found


# VCO device noise

def bias_points(w, edges, count):
    """Tank voltages at count evenly spaced phases of one settled cycle before the kicks."""
    t_end = kvp_segments()[1][2] + SETTLE_NS * 1e-9
    start = latest_before(edges, t_end)
    period = start - latest_before(edges, start - 1e-15)
    points = []
    for k in range(count):
        tk = start + k * period / count
        points.append((k / count, float(np.interp(tk, w["time"], w["outp"])), float(np.interp(tk, w["time"], w["outn"]))))
    return points


def vco_noise_deck(e, band, points, f_osc):
    """Differential noise current into the tank from every VCO device and the coil, with the tank held at
    each bias point: low frequencies for flicker, the oscillation frequency for the white part (the
    coil's loss and the band switches behind their capacitors count only there)."""
    ed = dict(e, netlist_run=merge_fine_bank(e, [(0, CODE_KVP - 1), (CODE_KVP, 254)], "cells_vco_noise.spice"))
    lines = ["* VCO device noise at bias points of the cycle", ".options method=trap itl1=500 gminsteps=20",
             f".include {e['header']}", f".include {ed['netlist_run']}", f".include {run.ROOT}/cells/vco.spice",
             "Vdda vdda 0 {vdd}", "Ven en 0 {vdd}", "Xbias en vmid ib_vco ib_cp vdda 0 bias",
             "Xlf vctl vmid vdda 0 lf_prop", "Vcp ib_cp 0 0"]
    lines += run.band_sources(band) + [f"Vt{k} t{k} 0 {'{vdd}' if k < CODE_KVP else 0}" for k in range(255)] + ["Vdith dith 0 0"]
    lines += ["Vfp outp 0 0.9", "Vfn outn 0 0.9", "Hp ip 0 Vfp 1", "Hn in 0 Vfn 1", "Iin 0 spare DC 0 AC 1", "Rspare spare 0 1",
              "Xvco outp outn ckp ckn ckdiv vctl ib_vco b0 b1 b2 b3 " + " ".join(f"t{k}" for k in range(255)) + " dith vdda 0 vco",
              "Cckp ckp 0 50f", "Cckn ckn 0 50f", "Cdiv ckdiv 0 20f",
              ".control", "set num_threads=1"]
    for k, (_, vp, vn) in enumerate(points):
        lines += [f"alter Vfp dc={vp:.5f}", f"alter Vfn dc={vn:.5f}",
                  f"noise v(ip,in) Iin dec 4 {NOISE_FREQS[0]:g} {NOISE_FREQS[-1]:g}",
                  f"setplot noise{3 * k + 1}", f"wrdata vco_noise_low_{k}.txt onoise_spectrum",
                  f"noise v(ip,in) Iin lin 1 {f_osc:.6e} {f_osc:.6e}",
                  f"setplot noise{3 * k + 3}", f"wrdata vco_noise_f0_{k}.txt onoise_spectrum"]
    lines += ["quit", ".endc"]
    run.run_spice(lines, "vco_noise", e)
    low, white = [], []
    for k in range(len(points)):
        a = np.loadtxt(os.path.join(e["dir"], f"vco_noise_low_{k}.txt"), ndmin=2)
        b = np.loadtxt(os.path.join(e["dir"], f"vco_noise_f0_{k}.txt"), ndmin=2)
        if len(a) < 5 or len(b) < 1:
            raise MeasureError(f"VCO noise at bias point {k} wrote no spectrum")
        # differential current (i_p - i_n)/2 from the sensed difference
        low.append(a[:, 1] ** 2 / 4)
        white.append(b[0, 1] ** 2 / 4)
    return dict(freq=a[:, 0], low=np.array(low), white=np.array(white), phase=np.array([p[0] for p in points]))


# band, code and the whole measurement

def lock_band(f_b0, f_b15, target):
    inverse = lambda f: 1.0 / (f * f)
    slope = (inverse(f_b15) - inverse(f_b0)) / 15.0
    if slope >= 0:
        raise MeasureError(f"band 15 ({f_b15 / 1e9:.4f} GHz) is not above band 0 ({f_b0 / 1e9:.4f} GHz)")
    return min(15, max(0, int(round((inverse(target) - inverse(f_b0)) / slope))))


def band_frequency(f_b0, f_b15, band):
    inverse_b0, inverse_b15 = 1.0 / f_b0 ** 2, 1.0 / f_b15 ** 2
    return 1.0 / math.sqrt(inverse_b0 + band * (inverse_b15 - inverse_b0) / 15.0)


def code_at(f_low, f_high, target):
    lsb = (f_high - f_low) / (CODE_HIGH - CODE_LOW)
    if lsb <= 0:
        raise MeasureError(f"fine bank not monotonic: {f_low / 1e9:.5f} GHz at {CODE_LOW}, {f_high / 1e9:.5f} at {CODE_HIGH}")
    return CODE_LOW + (target - f_low) / lsb, lsb


def measure(e):
    """Parameters of the model (the interface's names, SI units); the noise data for the budget are
    left in e['noise']."""
    target = e["ndiv"] * run.F_REF
    with ThreadPoolExecutor(max_workers=2) as pool:
        low_job, high_job = pool.submit(band_point, e, 0), pool.submit(band_point, e, 15)
        detector_job, pump_job = pool.submit(detector_deck, e), pool.submit(run.pump_gain, e)
        f_b0 = trap_correction(low_job.result(), STEP_S)
        f_b15 = trap_correction(high_job.result(), STEP_S)
        band = lock_band(f_b0, f_b15, target)
        lock_job = pool.submit(locked_band_run, e, band, band_frequency(f_b0, f_b15, band))
        detector, gain = detector_job.result(), pump_job.result()
        kvp = lock_job.result()
    codes = kvp
    code, lsb = code_at(trap_correction(codes["f_low"], STEP_S), trap_correction(codes["f_high"], STEP_S), target)
    if not 8 <= code <= 247:
        # only the codes are measured again: Kvp and the impulse sensitivity stay those of the first band
        band = min(15, max(0, band + (1 if code > 247 else -1)))
        codes = locked_band_run(e, band, None, kvp=False)
        code, lsb = code_at(trap_correction(codes["f_low"], STEP_S), trap_correction(codes["f_high"], STEP_S), target)
    if not 0 <= code <= 254:
        raise MeasureError(f"no band holds {target / 1e9:.3f} GHz in its fine range (band {band}, code {code:.1f})")

    w = kvp["w"]
    tank_cm = float(np.mean(0.5 * (w["outp"] + w["outn"])[w["time"] > WARM_NS * 1e-9]))
    f_osc = kvp["f_osc"]
    points = bias_points(w, kvp["edges"], BIAS_POINTS)
    with ThreadPoolExecutor(max_workers=3) as pool:
        pump_job = pool.submit(pump_noise_deck, e, tank_cm)
        vco_job = pool.submit(vco_noise_deck, e, band, points, f_osc)
        slope_job = pool.submit(pump_slope_deck, e, tank_cm)
        pump = pump_job.result()
        vco_noise = vco_job.result()
        icp_slope = slope_job.result()
    coefficients = isf_fit(kvp["isf_phase"], kvp["isf"])

    params = dict(f_b0_hz=f_b0, f_b15_hz=f_b15, lock_band=band,
                  f_lock_c64_hz=trap_correction(codes["f_low"], STEP_S),
                  f_lock_c192_hz=trap_correction(codes["f_high"], STEP_S),
                  kvp_hz_per_v=kvp["kvp"], vmid_v=pump["idle"]["vmid"], icp_a=icp_slope, r_ohm=gain["r"], rmid_ohm=gain["rmid"],
                  c2_f=pump["idle"]["c_vctl"], pfd_reset_s=detector["pfd_reset_s"],
                  bb_balance_s=detector["bb_balance_s"], bb_resolve_s=detector["bb_resolve_s"],
                  div_delay_s=divider_delay(w, e["vdd"]), shift_hz=0.0)
    e["noise"] = dict(pump=pump, vco=vco_noise, isf_phase=kvp["isf_phase"], isf=kvp["isf"], isf_fit=coefficients,
                      isf_at_bias=isf_at(coefficients, vco_noise["phase"]), f_osc=f_osc, tank_cm=tank_cm,
                      lock_code=code, fine_lsb_hz=lsb)
    return params


def write_params(params, path):
    with open(path, "w") as f:
        for name, value in params.items():
            f.write(f"{name} {value:.9g}\n")
