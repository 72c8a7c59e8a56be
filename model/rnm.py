#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

import budget  # noqa: E402
import loop_params  # noqa: E402

MODEL = ["rn_pkg.sv", "vco_rn.sv", "pump_rn.sv", "div_rn.sv", "bbpd_rn.sv", "korclk_analog_rn.sv"]
REQUIRED = ["f_b0_hz", "f_b15_hz", "lock_band", "f_lock_c64_hz", "f_lock_c192_hz", "kvp_hz_per_v",
            "vmid_v", "icp_a", "r_ohm", "rmid_ohm", "c2_f", "pfd_reset_s", "bb_balance_s", "bb_resolve_s",
            "div_delay_s"]
FRACTION_BITS = 11
REF_PS = 10000.0
WINDOW_US = 8192 * REF_PS * 1e-6
SETTLED_LAST = 50
SETTLE_BAND_PS = 5.0
RAIL_MARGIN = 8

# phase transfer at the locked loop's detector noise. Each tone leaves TONE_ERROR_PS at the
# detector, so tones well inside the loop are larger at the input (up to TONE_LARGEST_PS). A record
# is cut into parts whose scatter gives each tone's weight and the jackknife's errors; another
# record with a new seed is added while the peaking's error is over PEAKING_SE_GOAL_DB.
SIGMA_PLAN = 0.85e-12
INTEGRAL_DELAY_S = budget.INTEGRAL_DELAY_S
TONES_MHZ = [0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.7, 2.3, 3.0, 3.8, 4.8, 6.0, 8.0]
TONE_ERROR_PS = 0.15
TONE_LARGEST_PS = 1.0
PARTS = 8
RECORD_US = 160.0
RECORDS_MAX = 4
PEAKING_SE_GOAL_DB = 0.08
PEAKING_SE_LIMIT_DB = 0.12
BANDWIDTH_SE_LIMIT_MHZ = 0.15
SIGMA_SEEN_TOLERANCE = 0.2
DR1_SCALES = ((1.15, 1.10), (1.15, 0.90), (0.85, 1.10), (0.85, 0.90))

DSM_FRACTIONS = (0.1, 0.35, 0.6, 0.85)
SWEEP_SPAN_MHZ = 35
SWEEP_STEP_SUBSET_MHZ = 20


class RnmError(RuntimeError):
    pass


# parameters

def write_params(params, ndiv, path):
    missing = [name for name in REQUIRED if name not in params]
    if missing:
        raise RnmError(f"parameters missing: {', '.join(missing)}")
    values = dict(params)
    values.setdefault("icp_r33", 1 if int(ndiv) == 33 else 0)
    with open(path, "w") as f:
        for name, value in values.items():
            value = float(value)
            if not math.isfinite(value):
                raise RnmError(f"parameter {name} is not finite: {value}")
            f.write(f"{name} {value!r}\n")
    return path


def read_params(path):
    params = {}
    with open(path) as f:
        for number, line in enumerate(f, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2:
                raise RnmError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
            try:
                params[fields[0]] = float(fields[1])
            except ValueError:
                raise RnmError(f"{path}:{number}: {fields[1]!r} is not a number") from None
    return params


def lsb_hz(params):
    return (params["f_lock_c192_hz"] - params["f_lock_c64_hz"]) / 128.0


def pump_current(params, ndiv):
    """icp_a is the current at the ratio it was measured at (icp_r33), the /33 step being x0.94."""
    step = params.get("icp_step33", 0.94)
    measured_at_33 = params.get("icp_r33", 1 if int(ndiv) == 33 else 0) > 0.5
    icp = params["icp_a"] / step if measured_at_33 else params["icp_a"]
    return icp * step if int(ndiv) == 33 else icp


def vco_frequency(params, band, code):
    """The model's table law, anchored at the lock band as in vco_rn.sv."""
    x0 = params["f_b0_hz"] ** -2
    beta = (params["f_b15_hz"] ** -2 - x0) / 15.0
    x64, x192 = params["f_lock_c64_hz"] ** -2, params["f_lock_c192_hz"] ** -2
    gamma = (x192 - x64) / 128.0
    a = 0.5 * (x64 + x192) - params["lock_band"] * beta - 128.0 * gamma
    return (a + band * beta + code * gamma) ** -0.5 + params.get("shift_hz", 0.0)


def lock_code(params, ndiv, band):
    """The fine code (with fraction) at which the model's table gives ndiv x 100 MHz in band: 1/f^2
    is linear in the code. Interpolating the frequency linearly between codes 64 and 192 instead
    puts the code 0.2 to 0.5 LSB low mid-range, which the tracking gear then holds as 1 ps of static
    error for over a hundred cycles."""
    target = ndiv * 1e8
    low, high = vco_frequency(params, band, 0.0), vco_frequency(params, band, 255.0)
    return 255.0 * (target ** -2 - low ** -2) / (high ** -2 - low ** -2)


def preset_for(params, ndiv):
    """The band whose code for ndiv x 100 MHz lies nearest mid range, and that code."""
    choices = []
    for band in range(16):
        code = lock_code(params, ndiv, band)
        choices.append((abs(code - 128.0), band, code))
    _, band, code = min(choices)
    return band, code


# simulation

def _cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def compile_bench(run_dir, settle=False):
    os.makedirs(run_dir, exist_ok=True)
    image = os.path.join(run_dir, "settle_tb.vvp" if settle else "model_tb.vvp")
    if os.path.exists(image):
        os.remove(image)
    sources = [os.path.join(HERE, name) for name in MODEL] + [os.path.join(HERE, "model_tb.sv")]
    if settle:
        sources.append(os.path.join(ROOT, "rtl", "integral.sv"))
    else:
        rtl = os.path.join(ROOT, "rtl")
        sources += sorted(os.path.join(rtl, n) for n in os.listdir(rtl) if n.endswith(".sv"))
    command = ["iverilog", "-g2012", "-s", "model_tb", "-o", image]
    if settle:
        command += ["-P", "model_tb.SETTLE=1"]
    done = subprocess.run(command + sources, capture_output=True, text=True)
    if done.returncode != 0 or not os.path.exists(image):
        raise RnmError(f"iverilog failed ({done.returncode}):\n{done.stderr.strip()}")
    return image


def simulate(image, run_dir, name, plusargs):
    log = os.path.join(run_dir, name + ".log")
    if os.path.exists(log):
        os.remove(log)
    start_cpu, start_wall = _cpu_children(), time.time()
    done = subprocess.run(["vvp", "-n", image] + plusargs, capture_output=True, text=True, cwd=run_dir)
    cpu, wall = _cpu_children() - start_cpu, time.time() - start_wall
    with open(log, "w") as f:
        f.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RnmError(f"{name}: vvp exited with {done.returncode}, log {log}")
    figures, failures = parse_output(done.stdout)
    if failures:
        raise RnmError(f"{name}: " + "; ".join(failures) + f" (log {log})")
    return figures, cpu, wall


FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


def parse_output(text):
    """'name = number' lines into a dict, and the bench's 'fail:' lines. A figure line whose value
    is not a finite number raises."""
    figures, failures = {}, []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("fail:"):
            failures.append(line[5:].strip())
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise RnmError(f"garbled figure line: {line!r}") from None
        if not math.isfinite(value):
            raise RnmError(f"figure is not finite: {line!r}")
        figures[match.group(1)] = value
    return figures, failures


def need(figures, name, run):
    if name not in figures:
        raise RnmError(f"{run}: the bench printed no {name}")
    return figures[name]


# edge traces

def read_trace(path):
    """Reference and divider rising edges (ps) from 'r t' and 'd t' lines."""
    refs, divs = [], []
    with open(path) as f:
        for number, line in enumerate(f, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 or fields[0] not in ("r", "d"):
                raise RnmError(f"{path}:{number}: garbled trace line {line.strip()!r}")
            try:
                value = float(fields[1])
            except ValueError:
                raise RnmError(f"{path}:{number}: garbled time {fields[1]!r}") from None
            (refs if fields[0] == "r" else divs).append(value)
    if len(refs) < 2 or len(divs) < 2:
        raise RnmError(f"{path}: too few edges ({len(refs)} reference, {len(divs)} divider)")
    return np.array(refs), np.array(divs)


def phase_errors(refs, divs, period_ps=REF_PS):
    """Divider minus reference edge (ps) for every reference edge inside the divider trace, from
    the nearest divider edge."""
    refs, divs = np.asarray(refs, float), np.sort(np.asarray(divs, float))
    if len(divs) == 0:
        raise RnmError("no divider edges")
    refs = refs[(refs >= divs[0] - period_ps / 2) & (refs <= divs[-1] + period_ps / 2)]
    errors = []
    for t in refs:
        j = np.searchsorted(divs, t)
        near = [divs[k] for k in (j - 1, j) if 0 <= k < len(divs)]
        d = min(near, key=lambda x: abs(x - t))
        if abs(d - t) > period_ps / 2:
            raise RnmError(f"no divider edge within half a period of the reference edge at {t:.1f} ps")
        errors.append(d - t)
    return np.array(errors)


def tone_fit(times_ps, values_ps, freqs_hz):
    """Complex amplitude of each tone (value = Re(A exp(j 2 pi f t))) by least squares, with an
    offset and a slope in the fit."""
    t = np.asarray(times_ps, float) * 1e-12
    y = np.asarray(values_ps, float)
    if len(t) != len(y) or len(t) < 2 * len(freqs_hz) + 2:
        raise RnmError("tone fit: too few samples")
    span = t - t.mean()
    columns = [np.ones_like(t), span / (np.ptp(t) or 1.0)]
    for f in freqs_hz:
        columns += [np.cos(2 * math.pi * f * t), -np.sin(2 * math.pi * f * t)]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, y, rcond=None)
    return np.array([complex(solution[2 + 2 * i], solution[3 + 2 * i]) for i in range(len(freqs_hz))])


def tone_amplitudes(refs, divs, freqs_hz, segments=1):
    """Tone amplitudes of the reference's own deviation (input) and of the divider's (output), one
    row for each of `segments` equal parts of the record, and the phase errors."""
    refs = np.asarray(refs, float)
    errors = phase_errors(refs, divs)
    refs = refs[:len(errors)]
    grid = refs[0] + REF_PS * np.arange(len(refs))
    x, y = refs - grid, refs - grid + errors
    size = len(refs) // segments
    if size < 2 * len(freqs_hz) + 2 or size * REF_PS * 1e-12 * min(np.diff(sorted(freqs_hz)), default=1e9) < 1.0:
        raise RnmError(f"transfer: {len(refs)} cycles in {segments} parts cannot resolve the tones")
    parts = [slice(k * size, (k + 1) * size) for k in range(segments)]
    inputs = np.array([tone_fit(grid[p], x[p], freqs_hz) for p in parts])
    outputs = np.array([tone_fit(grid[p], y[p], freqs_hz) for p in parts])
    if np.any(np.abs(inputs) < 1e-6):
        raise RnmError("transfer: a tone is missing from the reference")
    return inputs, outputs, errors


def transfer(refs, divs, freqs_hz):
    """Output over input phase at each tone, the input being the reference's own deviation."""
    inputs, outputs, _ = tone_amplitudes(refs, divs, freqs_hz)
    return outputs[0] / inputs[0]


def open_loop_parts(params, ndiv, freqs_hz, sigma_t, ki, integral_delay_s=INTEGRAL_DELAY_S):
    """Proportional and integral open-loop gains of the linear equations at each frequency, the
    detector's gain being sqrt(2/pi)/sigma_t and the integral path carrying its logic delay."""
    s = 2j * math.pi * np.asarray(freqs_hz, float)
    r = loop_params.filter_r(params)
    gain = pump_current(params, ndiv) * r * params["kvp_hz_per_v"]
    lp = gain / (ndiv * s * (1 + s * r * params["c2_f"]))
    kbb = math.sqrt(2 / math.pi) / sigma_t
    li = kbb * ki * lsb_hz(params) / (ndiv * s * s) * np.exp(-s * integral_delay_s)
    return lp, li


def fit_loop(freqs_hz, h, lp, li, weights=None, delays_ps=np.arange(0.0, 10001.0, 100.0)):
    """Scale factors of the proportional and integral gains and a loop delay that best explain the
    measured closed-loop response h = L/(1+L), with L = (a*lp + b*li)*exp(-s*delay). For a given
    delay, h = L*(1-h) is linear in a and b; each tone counts by its weight."""
    h, lp, li = (np.asarray(v, complex) for v in (h, lp, li))
    w = np.ones(len(h)) if weights is None else np.asarray(weights, float)
    if len(w) != len(h) or not np.all(np.isfinite(w)) or np.any(w <= 0):
        raise RnmError("loop fit: every tone needs a finite positive weight")
    if not np.all(np.isfinite(h)):
        raise RnmError("loop fit: the response is not finite")
    s = 2j * math.pi * np.asarray(freqs_hz, float)
    best = None
    for delay in delays_ps:
        lag = np.exp(-s * delay * 1e-12)
        rows = np.array([lp * lag * (1 - h), li * lag * (1 - h)]).T * w[:, None]
        matrix = np.vstack([rows.real, rows.imag])
        target = np.concatenate([(h * w).real, (h * w).imag])
        (a, b), *_ = np.linalg.lstsq(matrix, target, rcond=None)
        miss = float(np.sum((matrix @ np.array([a, b]) - target) ** 2))
        if best is None or miss < best[0]:
            best = (miss, float(a), float(b), float(delay))
    return best[1], best[2], best[3]


def fitted_response(params, ndiv, a, b, delay_ps, sigma_t, ki, freqs_hz=np.logspace(4, 8, 2000),
                    integral_delay_s=INTEGRAL_DELAY_S):
    lp, li = open_loop_parts(params, ndiv, freqs_hz, sigma_t, ki, integral_delay_s)
    loop = (a * lp + b * li) * np.exp(-2j * math.pi * freqs_hz * delay_ps * 1e-12)
    return freqs_hz, 20 * np.log10(np.abs(loop / (1 + loop)))


def loop_figures(params, ndiv, freqs_hz, h, weights, sigma_t, ki, integral_delay_s=INTEGRAL_DELAY_S):
    """-3 dB bandwidth (Hz) and peaking (dB) of the loop fitted to h, with the fit's (a, b, delay).
    The delay is held at the divider's: set free, it wanders by nanoseconds between seeds and
    carries the bandwidth with it."""
    lp, li = open_loop_parts(params, ndiv, freqs_hz, sigma_t, ki, integral_delay_s)
    a, b, delay = fit_loop(freqs_hz, h, lp, li, weights, delays_ps=[params["div_delay_s"] * 1e12])
    if a <= 0 or b <= 0:
        raise RnmError(f"loop fit: gains of the wrong sign (proportional x{a:.3f}, integral x{b:.3f})")
    f, gain = fitted_response(params, ndiv, a, b, delay, sigma_t, ki, integral_delay_s=integral_delay_s)
    return bandwidth(f, gain), peaking(gain), (a, b, delay)


def jackknife(inputs, outputs, figures):
    """Figures of the whole record and their standard errors from the record less one part at a
    time; figures(h, weights) returns a tuple of numbers."""
    count = len(inputs)
    if count < 3:
        raise RnmError("jackknife: fewer than 3 parts")
    h = outputs.sum(0) / inputs.sum(0)
    weights = tone_weights(inputs, outputs)
    whole = np.array(figures(h, weights)[:2], float)
    left = []
    for k in range(count):
        keep = np.arange(count) != k
        left.append(figures(outputs[keep].sum(0) / inputs[keep].sum(0), weights)[:2])
    left = np.array(left, float)
    spread = np.sqrt((count - 1) / count * ((left - left.mean(0)) ** 2).sum(0))
    return h, weights, whole, spread


def tone_weights(inputs, outputs):
    """One over each tone's standard error of h, from the scatter of its parts."""
    parts = outputs / inputs
    error = parts.std(0) / math.sqrt(len(parts))
    if not np.all(np.isfinite(error)):
        raise RnmError("transfer: a tone's error is not finite")
    return 1.0 / np.maximum(error, 1e-4)


def tone_plan(params, ndiv, freqs_hz, sigma_t, ki, error_ps=TONE_ERROR_PS, largest_ps=TONE_LARGEST_PS):
    """Tone amplitudes (ps) that leave error_ps each at the detector in the linear loop, capped at
    largest_ps, the errors that they leave (ps), and the rms phase error (s) that the model makes
    by itself there: its DSM and the detector's decisions through the loop."""
    lp, li = open_loop_parts(params, ndiv, freqs_hz, sigma_t, ki)
    share = np.abs(1 / (1 + lp + li))
    amplitudes = np.minimum(error_ps / share, largest_ps)
    grid = np.logspace(3, math.log10(budget.F_HIGH), 1200)
    lp, li = open_loop_parts(params, ndiv, grid, sigma_t, ki)
    per_decision = li / (math.sqrt(2 / math.pi) / sigma_t)
    own = (budget.dsm_psd(grid, lsb_hz(params), ndiv * 1e8) + budget.bang_bang_psd(grid, per_decision)) \
        * np.abs(1 / (1 + lp + li)) ** 2
    return amplitudes, amplitudes * share, budget.integrate_rms(grid, own, grid[0], budget.F_HIGH)


def bandwidth(freqs_hz, gain_db, level_db=-3.0):
    """First crossing of level_db, interpolated on a log frequency axis."""
    f = np.asarray(freqs_hz, float)
    g = np.asarray(gain_db, float)
    for i in range(1, len(f)):
        if g[i - 1] >= level_db > g[i]:
            share = (g[i - 1] - level_db) / (g[i - 1] - g[i])
            return float(10 ** (math.log10(f[i - 1]) + share * math.log10(f[i] / f[i - 1])))
    raise RnmError(f"the gain never falls through {level_db} dB between {f[0]:.3g} and {f[-1]:.3g} Hz")


def peaking(gain_db):
    gain_db = np.asarray(gain_db, float)
    if len(gain_db) == 0 or not np.all(np.isfinite(gain_db)):
        raise RnmError("peaking: no finite gain")
    return max(0.0, float(gain_db.max()))


def rms_jitter(errors_ps):
    """rms of the phase error after its mean and linear drift are removed."""
    e = np.asarray(errors_ps, float)
    if len(e) < 10 or not np.all(np.isfinite(e)):
        raise RnmError("jitter: too few phase errors")
    k = np.arange(len(e))
    trend = np.polyval(np.polyfit(k, e, 1), k)
    return float(np.sqrt(np.mean((e - trend) ** 2)))


def settle_cycles(errors_ps):
    """Cycles until the error stays within 5 ps of its settled value (mean of the last 50)."""
    e = np.asarray(errors_ps, float)
    if len(e) < 3 * SETTLED_LAST or not np.all(np.isfinite(e)):
        raise RnmError(f"settling needs at least {3 * SETTLED_LAST} finite phase errors, not {len(e)}")
    settled = e[-SETTLED_LAST:].mean()
    outside = np.nonzero(np.abs(e - settled) > SETTLE_BAND_PS)[0]
    return (0 if len(outside) == 0 else int(outside[-1]) + 1), float(settled)


FLAG_CASES = ("plus", "minus", "missing", "power-up")


def worst_flag(flags):
    """Slowest of the flag cases, in windows; every case must be there."""
    missing = set(FLAG_CASES) - set(flags)
    if missing:
        raise RnmError(f"flag cases missing: {', '.join(sorted(missing))}")
    return max(flags[k] for k in FLAG_CASES)


def rail_distance(code):
    return min(code, 255 - code)


# scenarios

class Runner:
    def __init__(self, params, ndiv, run_dir):
        if int(ndiv) not in (32, 33):
            raise RnmError(f"ratio {ndiv} is not 32 or 33")
        self.ndiv = int(ndiv)
        self.params = dict(params)
        self.dir = os.path.abspath(run_dir)
        os.makedirs(self.dir, exist_ok=True)
        self.image = None
        self.times = {}

    def params_file(self, name, changes=None):
        values = dict(self.params)
        values.update(changes or {})
        return write_params(values, self.ndiv, os.path.join(self.dir, name + ".params"))

    def run(self, name, scenario, extra=(), changes=None):
        if self.image is None:
            self.image = compile_bench(self.dir)
        params = self.params_file(name, changes)
        args = [f"+params={params}", f"+scenario={scenario}", f"+ratio={self.ndiv}"] + list(extra)
        figures, cpu, wall = simulate(self.image, self.dir, name, args)
        self.times[name] = (cpu, wall)
        return figures

    def traced(self, name, scenario, extra=(), changes=None):
        path = os.path.join(self.dir, name + ".trace")
        if os.path.exists(path):
            os.remove(path)
        figures = self.run(name, scenario, [f"+trace={path}"] + list(extra), changes)
        return figures, read_trace(path)

    def transfer_run(self, name, amplitudes_ps, record_us, changes):
        tones = os.path.join(self.dir, name + ".tones")
        count = len(TONES_MHZ)
        with open(tones, "w") as f:
            for k, (mhz, amplitude) in enumerate(zip(TONES_MHZ, amplitudes_ps)):
                phase = -math.pi * k * (k - 1) / count
                f.write(f"{mhz * 1e6:.1f} {amplitude:.5f} {phase:.6f}\n")
        figures, (refs, divs) = self.traced(name, "transfer", [f"+tones={tones}", f"+record_us={record_us:g}",
                                                               "+hold_us=5"], changes)
        if need(figures, "transfer_lock", name) != 1:
            raise RnmError(f"{name}: the loop left lock during the tones")
        return tone_amplitudes(refs, divs, [m * 1e6 for m in TONES_MHZ], PARTS)


def phase_transfer(r, params, sigma, name, label, info, record_us=RECORD_US):
    """The loop's -3 dB bandwidth (MHz) and peaking (dB) at a detector noise of sigma (s), from
    tones on the reference and the loop fitted to them, and what could not be pinned. A figure whose
    jackknife error is over its limit is None, with the reason in the list: the records ran, but
    they do not fix that figure well enough to judge it."""
    ki = 2.0 ** -loop_params.tracking_ki_shift()
    freqs = np.array(TONES_MHZ) * 1e6
    amplitudes, errors, own = tone_plan(params, r.ndiv, freqs, sigma, ki)
    tones = math.sqrt(float(np.sum(errors ** 2)) / 2) * 1e-12
    injected = sigma ** 2 - own ** 2 - tones ** 2
    if injected <= 0:
        raise RnmError(f"{label}: the model's own {own * 1e12:.3f} ps and the tones' {tones * 1e12:.3f} ps"
                       f" already pass the detector noise of {sigma * 1e12:.3f} ps")
    injected = math.sqrt(injected)
    changes = {k: v for k, v in params.items() if r.params.get(k) != v}

    def figures(h, weights):
        return loop_figures(params, r.ndiv, freqs, h, weights, sigma, ki)

    inputs, outputs, seen = [], [], []
    for seed in range(1, RECORDS_MAX + 1):
        parts_in, parts_out, phase = r.transfer_run(f"{name}_{seed}" if seed > 1 else name, amplitudes, record_us,
                                                    dict(changes, bb_noise_s=injected, bb_seed=seed))
        inputs.append(parts_in)
        outputs.append(parts_out)
        seen.append(math.hypot(injected, float(np.std(phase)) * 1e-12))
        h, weights, (f3db, peak), (f3db_error, peak_error) = jackknife(np.vstack(inputs), np.vstack(outputs), figures)
        if peak_error <= PEAKING_SE_GOAL_DB:
            break
    a, b, delay = figures(h, weights)[2]
    lin_f, lin_gain = fitted_response(params, r.ndiv, 1.0, 1.0, params["div_delay_s"] * 1e12, sigma, ki)
    gain = 20 * np.log10(np.abs(h))
    seen = float(np.mean(seen))
    info.append(f"{label}: detector noise {sigma * 1e12:.3f} ps (injected {injected * 1e12:.3f}, model"
                f" {own * 1e12:.3f}, tones {tones * 1e12:.3f}), seen {seen * 1e12:.3f} ps;"
                f" {len(inputs)} record(s) of {record_us:g} us")
    info.append(f"{label}: tones (dB) " + ", ".join(f"{f / 1e6:g} MHz {g:+.2f}+-{8.69 / (w * abs(x)):.2f}"
                                                 for f, g, w, x in zip(freqs, gain, weights, h)))
    info.append(f"{label}: fitted -3 dB {f3db / 1e6:.3f}+-{f3db_error / 1e6:.3f} MHz, peaking {peak:.3f}+-"
                f"{peak_error:.3f} dB (proportional gain x{a:.3f}, integral gain x{b:.3f}, delay"
                f" {delay / 1e3:.2f} ns); linear equations {bandwidth(lin_f, lin_gain) / 1e6:.3f} MHz,"
                f" {peaking(lin_gain):.3f} dB")
    if abs(seen / sigma - 1) > SIGMA_SEEN_TOLERANCE:
        raise RnmError(f"{label}: the detector saw {seen * 1e12:.3f} ps, not the locked loop's {sigma * 1e12:.3f} ps")
    unpinned = []
    if f3db_error / 1e6 > BANDWIDTH_SE_LIMIT_MHZ:
        unpinned.append(f"{label}: -3 dB known to +-{f3db_error / 1e6:.3f} MHz only, over {BANDWIDTH_SE_LIMIT_MHZ} MHz")
    if peak_error > PEAKING_SE_LIMIT_DB:
        unpinned.append(f"{label}: peaking known to +-{peak_error:.3f} dB only, over {PEAKING_SE_LIMIT_DB} dB")
    return (None if f3db_error / 1e6 > BANDWIDTH_SE_LIMIT_MHZ else f3db / 1e6,
            None if peak_error > PEAKING_SE_LIMIT_DB else peak, unpinned)


def shift_sweep(r, step_mhz, info):
    """The VCO table shifted across two band steps: every point must lock with no CAL_FAIL and a
    code at least RAIL_MARGIN from either rail."""
    shifts = list(range(-SWEEP_SPAN_MHZ, SWEEP_SPAN_MHZ + 1, step_mhz))
    failures, distances = [], []
    for mhz in shifts:
        name = f"shift_{mhz:+d}"
        try:
            f = r.run(name, "sweep", changes={"shift_hz": mhz * 1e6})
        except RnmError as error:
            failures.append(f"{mhz:+d} MHz ({error})")
            continue
        code = need(f, "sweep_code", name)
        distances.append(rail_distance(code))
        if need(f, "sweep_cal_fail", name) != 0 or need(f, "sweep_lock", name) != 1 \
                or rail_distance(code) < RAIL_MARGIN:
            failures.append(f"{mhz:+d} MHz (band {f.get('sweep_band', -1):.0f}, code {code:.0f},"
                            f" cal_fail {f.get('sweep_cal_fail', -1):.0f})")
    out = {"dr4_points": len(shifts), "dr4_failures": len(failures)}
    if distances:
        out["dr4_rail_distance_min"] = min(distances)
    info.append(f"DR-4: {len(shifts)} shifts, {step_mhz} MHz apart, {len(failures)} failed"
                + (": " + "; ".join(failures) if failures else ""))
    return out


def run_all(params, ndiv, run_dir, detector_sigma=None):
    """Every model scenario at one ratio. detector_sigma is the locked loop's timing noise at the
    detector (s), or a function of the parameters that gives it; SIGMA_PLAN without it. Returns
    figure name -> value; 'info' holds printable lines and 'errors' what could not be made (those
    figures are absent)."""
    r = Runner(params, ndiv, run_dir)
    out = {"info": [], "errors": [], "unpinned": []}
    info = out["info"]

    def attempt(label, work):
        try:
            work()
        except RnmError as error:
            out["errors"].append(f"{label}: {error}")

    # start-up, counts and rate writes
    def start():
        f = r.run("start", "start", ["+rates"])
        out["lock_time_us"] = need(f, "lock_time_us", "start")
        out["monitor_count_error"] = need(f, "count_error", "start")
        out["monitor_false_flags"] = need(f, "false_flags", "start")
        out["rate_relock_us"] = max(need(f, "rate_relock_us", "start"), need(f, "rate_back_relock_us", "start"))
        if "gear_offset_lsb" in f:
            out["gear_offset_lsb"] = f["gear_offset_lsb"]
        info.append(f"start: band {f.get('start_band', -1):.0f}, code {f.get('start_code', -1):.0f} at lock,"
                    f" last gear step to Ki 2^-{f.get('tracking_ki', -1):.0f} {f.get('gear_step_us', float('nan')):.2f} us"
                    " after reset release")
    attempt("start", start)

    # offsets and a lost reference
    flags = {}

    def offsets():
        for sign, label in ((1, "plus"), (-1, "minus")):
            f = r.run(f"offset_{label}", "offset", [f"+offset_ppm={sign * 5000}"])
            flags[label] = need(f, "flag_windows", f"offset_{label}")
    attempt("offset", offsets)

    def unflagged(f, run, label):
        watched = need(f, f"{run}_flag_watched_us", run)
        info.append(f"{run}: no mon_flag in the {watched:.1f} us watched, counted as {watched / WINDOW_US:.4f}"
                    " windows, a lower bound")
        flags[label] = watched / WINDOW_US

    def outage():
        f = r.run("outage", "outage", ["+outage_us=1000"])
        if "outage_flag_us" in f:
            flags["missing"] = f["outage_flag_us"] / WINDOW_US
            out["outage_flag_us"] = f["outage_flag_us"]
        else:
            unflagged(f, "outage", "missing")
        out["outage_lock_low_us"] = need(f, "outage_lock_low_us", "outage")
        out["outage_relock_us"] = need(f, "outage_relock_us", "outage")
        out["outage_lock_rises"] = need(f, "outage_lock_rises", "outage")
        out["outage_lock_held"] = need(f, "outage_lock_held", "outage")
    attempt("outage", outage)

    def noref():
        f = r.run("noref", "noref")
        if "noref_flag_us" in f:
            flags["power-up"] = f["noref_flag_us"] / WINDOW_US
            out["noref_flag_us"] = f["noref_flag_us"]
        else:
            unflagged(f, "noref", "power-up")
        out["noref_lock_us"] = need(f, "noref_lock_us", "noref")
    attempt("noref", noref)

    attempt("monitor_flag", lambda: out.update(monitor_flag_windows=worst_flag(flags)))
    info.append("monitor flag (windows): " + ", ".join(f"{k} {v:.4f}" for k, v in flags.items()))

    # phase transfer at the detector noise of the locked loop, nominal and at the budget's extremes
    def transfer_case(name, label, changes):
        p = dict(params, **changes)
        sigma = float(detector_sigma(p) if callable(detector_sigma) else detector_sigma or SIGMA_PLAN)
        return phase_transfer(r, p, sigma, name, label, info)

    def keep(names, figures):
        for name, value in zip(names, figures):
            if value is not None:
                out[name] = value
        out["unpinned"].extend(figures[2])

    def transfer_nominal():
        keep(("bandwidth_mhz", "peaking_db"), transfer_case("transfer", "transfer", {}))
    attempt("transfer", transfer_nominal)

    def transfer_extremes():
        worst = []
        for k_scale, i_scale in DR1_SCALES:
            tag = f"kvp_{'high' if k_scale > 1 else 'low'}_icpr_{'high' if i_scale > 1 else 'low'}"
            changes = {"kvp_hz_per_v": params["kvp_hz_per_v"] * k_scale, "icp_a": params["icp_a"] * i_scale}
            figures = transfer_case(f"transfer_{tag}", f"DR-1 Kvp x{k_scale}, Icp*R x{i_scale}", changes)
            keep((f"dr1_bandwidth_{tag}_mhz", f"dr1_peaking_{tag}_db"), figures)
            worst.append(figures[1])
        # the worst extreme only when all four are pinned
        if None not in worst:
            out["peaking_extreme_db"] = max(worst)
    attempt("dr1", transfer_extremes)

    # the dsm as the only noise source: tracking gear slowed to 2^-12, and the table shifted to
    # put the fraction at several points because the dsm pattern depends on it
    def dsm():
        results = []
        for target in (None,) + DSM_FRACTIONS:
            changes = {}
            if target is not None:
                fraction = results[0][0] % 1.0
                changes = {"shift_hz": (fraction - target) * lsb_hz(params)}
            name = "dsm" if target is None else f"dsm_{target:g}"
            f, (refs, divs) = r.traced(name, "jitter", ["+ki=c2", "+record_us=40"], changes)
            if need(f, "jitter_lock", name) != 1:
                raise RnmError(f"{name}: the loop left lock")
            results.append((need(f, "jitter_code", name), rms_jitter(phase_errors(refs, divs))))
        out["dr3_dsm_jitter_ps"] = max(j for _, j in results)
        open_loop = lsb_hz(params) * 2 * REF_PS * 1e-12 / math.sqrt(12) / (ndiv * 1e8) * 1e12
        info.append("DR-3: DSM alone (noiseless model, ps rms by code) "
                    + ", ".join(f"{c:.3f} {j:.3f}" for c, j in results)
                    + f"; LSB*T_logic/sqrt(12) before the loop {open_loop:.3f} ps")
    attempt("dr3", dsm)

    # shifted vco table
    attempt("dr4", lambda: out.update(shift_sweep(r, SWEEP_STEP_SUBSET_MHZ, info)))

    cpu = sum(c for c, _ in r.times.values())
    out["icarus_cpu_s"] = cpu
    info.append("Icarus CPU (s): " + ", ".join(f"{k} {c:.1f}" for k, (c, _) in r.times.items()))
    return out


def settle_run(params, ndiv, preset_code, start_error_ps, cycles, run_dir=None, band=None):
    """The model started like the transistor loop run: its final band (the lock band unless
    given), preset code with fraction, a phase error (div - ref, ps) and the tracking gear.
    Returns (settle cycles, errors in ps)."""
    band = int(params["lock_band"] if band is None else band)
    if cycles < 3 * SETTLED_LAST:
        raise RnmError(f"settling needs at least {3 * SETTLED_LAST} cycles, not {cycles}")
    raw = int(round(preset_code * (1 << FRACTION_BITS)))
    if not 0 <= raw < (256 << FRACTION_BITS):
        raise RnmError(f"preset code {preset_code} is outside the accumulator")
    run_dir = os.path.abspath(run_dir or os.path.join(ROOT, "build", "rnm", f"settle_{ndiv}"))
    os.makedirs(run_dir, exist_ok=True)
    image = compile_bench(run_dir, settle=True)
    params_path = write_params(params, ndiv, os.path.join(run_dir, "settle.params"))
    trace = os.path.join(run_dir, "settle.trace")
    if os.path.exists(trace):
        os.remove(trace)
    args = [f"+params={params_path}", f"+trace={trace}", f"+preset_raw={raw}",
            f"+band={band}", f"+start_error_ps={start_error_ps}", f"+cycles={int(cycles)}",
            f"+ratio={int(ndiv)}", f"+ki={loop_params.tracking_ki_shift()}"]
    simulate(image, run_dir, "settle", args)
    refs, divs = read_trace(trace)
    errors = phase_errors(refs, divs)
    if len(errors) != int(cycles):
        raise RnmError(f"settle: {len(errors)} phase errors traced, {cycles} asked")
    return settle_cycles(errors)[0], errors


def main():
    parser = argparse.ArgumentParser(description="real-number model scenarios of korclk in Icarus")
    parser.add_argument("what", choices=["all", "sweep", "settle"])
    parser.add_argument("--params", default=os.path.join(HERE, "nominal_params.txt"))
    parser.add_argument("--ndiv", type=int, default=32)
    parser.add_argument("--dir", default=os.path.join(ROOT, "build", "rnm"))
    parser.add_argument("--full", action="store_true", help="DR-4 sweep in 1 MHz steps")
    parser.add_argument("--preset", type=float, help="settle: preset code with fraction")
    parser.add_argument("--error-ps", type=float, default=50.0)
    parser.add_argument("--cycles", type=int, default=150)
    parser.add_argument("--sigma-ps", type=float, default=SIGMA_PLAN * 1e12,
                        help="the locked loop's timing noise at the detector")
    a = parser.parse_args()

    params = read_params(a.params)
    run_dir = os.path.join(a.dir, f"ndiv_{a.ndiv}")
    if a.what == "settle":
        band, preset = preset_for(params, a.ndiv)
        if a.preset is not None:
            preset = a.preset
        cycles, errors = settle_run(params, a.ndiv, preset, a.error_ps, a.cycles, os.path.join(run_dir, "settle"),
                                    band)
        print(f"settle_cycles = {cycles}")
        print(f"settled_error_ps = {errors[-SETTLED_LAST:].mean():.3f}")
        return 0

    if a.what == "sweep":
        info = []
        result = shift_sweep(Runner(params, a.ndiv, run_dir), 1 if a.full else SWEEP_STEP_SUBSET_MHZ, info)
        result.update(info=info, errors=[])
    else:
        result = run_all(params, a.ndiv, run_dir, a.sigma_ps * 1e-12)
    for name, value in result.items():
        if name not in ("info", "errors"):
            print(f"{name} = {value:.6g}")
    for line in result["info"]:
        print("note: " + line)
    for line in result["errors"]:
        print("error: " + line, file=sys.stderr)
    return 1 if result["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
