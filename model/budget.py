"""Random-jitter budget of the locked loop from the measured blocks: each source's phase-time spectrum
is shaped by the linearised loop and integrated over 10 kHz to 50 MHz. Every figure is an estimate."""
import math

import numpy as np

from loop_params import filter_r, tracking_ki_shift

F_REF = 100e6
T_REF = 1.0 / F_REF
T_LOGIC = 2 * T_REF
F_LOW, F_HIGH = 1e4, 50e6
KI_TRACK = tracking_ki_shift()
REF_FLOOR_DBC = -150.0
SIGMA_T_START = 1.4e-12
# decision at the ref edge, captured on the falling edge, registered in clk_log, then accumulated:
# about 1.75 logic cycles on average before the fine bank moves
INTEGRAL_DELAY_S = 1.75 * T_LOGIC
SOURCES = ("reference", "pump_filter", "vco", "dsm", "bang_bang")


class BudgetError(RuntimeError):
    pass


def need(params, names):
    missing = [n for n in names if n not in params or not np.isfinite(params[n])]
    if missing:
        raise BudgetError("parameters missing: " + ", ".join(missing))


def fine_lsb(params):
    return (params["f_lock_c192_hz"] - params["f_lock_c64_hz"]) / 128.0


def loop_tf(params, ndiv, f, sigma_t=SIGMA_T_START, ki=2.0 ** -KI_TRACK, delays=True):
    """Linearised loop in divider time (s) at frequencies f (Hz). Proportional path: Icp into R to vmid
    (with vmid's source resistance) and C2, Kvp. Integral path: the detector's gain sqrt(2/pi)/sigma_t, Ki LSB a decision at the
    reference rate. Returns the parts, the open loop, H = L/(1+L) and the error share 1/(1+L)."""
    need(params, ["icp_a", "r_ohm", "rmid_ohm", "c2_f", "kvp_hz_per_v", "f_lock_c64_hz", "f_lock_c192_hz", "div_delay_s"])
    if sigma_t <= 0 or ndiv not in (32, 33):
        raise BudgetError(f"no loop for sigma_t {sigma_t} and divide by {ndiv}")
    s = 2j * math.pi * np.asarray(f, float)
    r, c2 = filter_r(params), params["c2_f"]
    prop_delay = T_REF / 2 + params["div_delay_s"] if delays else 0.0
    int_delay = INTEGRAL_DELAY_S if delays else 0.0
    lp = params["icp_a"] * r * params["kvp_hz_per_v"] / (ndiv * s * (1 + s * r * c2)) * np.exp(-s * prop_delay)
    per_decision = ki * fine_lsb(params) / (ndiv * s * s) * np.exp(-s * int_delay)
    kbb = math.sqrt(2 / math.pi) / sigma_t
    loop = lp + kbb * per_decision
    return dict(lp=lp, li=kbb * per_decision, per_decision=per_decision, kbb=kbb, open=loop,
                closed=loop / (1 + loop), error=1 / (1 + loop))


def bandwidth(f, closed):
    """First frequency at which |H| falls below -3 dB, interpolated in log f."""
    gain = 20 * np.log10(np.abs(closed))
    below = np.nonzero(gain < -3.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise BudgetError("the closed loop does not cross -3 dB inside the frequency grid")
    k = below[0]
    x0, x1 = math.log10(f[k - 1]), math.log10(f[k])
    return 10 ** (x0 + (-3.0 - gain[k - 1]) * (x1 - x0) / (gain[k] - gain[k - 1]))


def peaking(closed):
    return max(0.0, float(20 * np.log10(np.abs(closed)).max()))


def integrate_rms(f, psd, f_low=F_LOW, f_high=F_HIGH):
    """rms of a one-sided spectrum over [f_low, f_high], trapezoids in linear frequency."""
    f = np.asarray(f, float)
    psd = np.asarray(psd, float)
    if f.shape != psd.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise BudgetError("spectrum and frequencies do not pair up or are not increasing")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise BudgetError("spectrum holds a negative or non-finite value")
    if f[0] > f_low * 1.0001 or f[-1] < f_high * 0.9999:
        raise BudgetError(f"spectrum covers {f[0]:.3g} to {f[-1]:.3g} Hz, not {f_low:.3g} to {f_high:.3g}")
    sel = (f >= f_low * 0.9999) & (f <= f_high * 1.0001)
    return math.sqrt(np.trapezoid(psd[sel], f[sel]))


def log_interp(f, f_known, values):
    """Spectrum at f from points on a log grid, interpolated in log-log and held flat beyond the ends."""
    values = np.maximum(np.asarray(values, float), 1e-300)
    return 10 ** np.interp(np.log10(f), np.log10(f_known), np.log10(values))


# open-loop spectra of each source, as divider or output time (s^2/Hz, one-sided)

def reference_psd(f, floor_dbc=REF_FLOOR_DBC):
    return 2 * 10 ** (floor_dbc / 10) / (2 * math.pi * F_REF) ** 2 * np.ones_like(f)


def vctl_psd(f, params, ndiv, noise):
    """vctl noise of bias, pump and filter: the idle state all the time, and the pump's on-state excess
    for the reset pulse. The excess is taken back to current through R parallel C2 and split at its
    50 MHz value: the white part counts by the pulse's duty, while the slow part stays correlated over
    each pulse and counts by the duty squared."""
    duty = params["pfd_reset_s"] / T_REF
    idle = log_interp(f, noise["pump"]["idle"]["freq"], noise["pump"]["idle"]["psd"])
    excess = np.maximum(noise["pump"]["on"]["psd"] - log_interp(noise["pump"]["on"]["freq"], noise["pump"]["idle"]["freq"],
                                                                noise["pump"]["idle"]["psd"]), 0.0)
    impedance = lambda x: filter_r(params) ** 2 / (1 + (2 * math.pi * x * filter_r(params) * params["c2_f"]) ** 2)
    current = excess / impedance(noise["pump"]["on"]["freq"])
    white = current[-1]
    slow = np.maximum(current - white, 0.0)
    volts = idle + impedance(f) * (duty * white + duty ** 2 * log_interp(f, noise["pump"]["on"]["freq"], slow))
    return volts * (params["kvp_hz_per_v"] / (ndiv * F_REF)) ** 2 / (2 * math.pi * f) ** 2


def vco_psd(f, isf_values, vco_noise):
    """Device noise through the impulse sensitivity function h (s/C) at the bias points: white density at
    the oscillation frequency weighted by h^2, the low-frequency excess over the 50 MHz floor by the
    square of the mean of h times its root (flicker up-conversion)."""
    h = np.asarray(isf_values, float)
    white = float(np.mean(h ** 2 * vco_noise["white"]))
    excess = np.maximum(vco_noise["low"] - vco_noise["low"][:, -1:], 0.0)
    roots = np.array([np.sqrt(log_interp(f, vco_noise["freq"], row)) for row in excess])
    upconverted = np.mean(h[:, None] * roots, axis=0) ** 2
    return (white + upconverted) / (2 * math.pi * f) ** 2


def dsm_psd(f, lsb_hz, f_out, period=T_LOGIC):
    """First-order modulator on one fine unit: the frequency steps by LSB (e[n] - e[n-1]) each logic
    cycle, e uniform over one LSB, so the phase is (LSB T / f_out) e[n] joined by straight lines."""
    x = np.sinc(np.asarray(f, float) * period)
    return 2 * (lsb_hz * period / f_out) ** 2 / 12.0 * period * x ** 4


def bang_bang_psd(f, per_decision):
    """The detector's error against its linear gain, variance 1 - 2/pi a decision at the reference rate,
    through the integral path."""
    return 2 * (1 - 2 / math.pi) * T_REF * np.sinc(np.asarray(f) * T_REF) ** 2 * np.abs(per_decision) ** 2


def spectra(params, ndiv, noise, f, sigma_t):
    tf = loop_tf(params, ndiv, f, sigma_t=sigma_t)
    share = np.abs(tf["error"]) ** 2
    h_at = noise["isf_at_bias"]
    out = dict(reference=reference_psd(f) * np.abs(tf["closed"]) ** 2,
               pump_filter=vctl_psd(f, params, ndiv, noise) * share,
               vco=vco_psd(f, h_at, noise["vco"]) * share,
               dsm=dsm_psd(f, fine_lsb(params), ndiv * F_REF) * share,
               bang_bang=bang_bang_psd(f, tf["per_decision"]) * share)
    # what the detector sees: the output terms, with the reference through 1 - H instead of H
    error = sum(out[k] for k in SOURCES if k != "reference") + reference_psd(f) * share
    return out, tf, error


def jitter(e, params, f=None):
    """Jitter terms by source and their rss (ps rms, 10 kHz to 50 MHz), with the detector's gain
    iterated to the timing noise that the loop itself leaves at the detector."""
    noise = e.get("noise")
    if not noise:
        raise BudgetError("no noise data: measure.measure(e) must run first")
    need(params, ["pfd_reset_s", "kvp_hz_per_v", "r_ohm", "rmid_ohm", "c2_f"])
    ndiv = e["ndiv"]
    if f is None:
        f = np.logspace(3, math.log10(F_HIGH), 1200)
    sigma = SIGMA_T_START
    for _ in range(30):
        out, tf, error = spectra(params, ndiv, noise, f, sigma)
        new = integrate_rms(f, error, f[0], F_HIGH)
        if abs(new - sigma) < 1e-3 * sigma:
            break
        sigma = math.sqrt(sigma * new)
    else:
        raise BudgetError(f"the detector's timing noise did not settle ({sigma * 1e12:.3f} ps, then {new * 1e12:.3f} ps)")
    terms = {k: integrate_rms(f, out[k]) * 1e12 for k in SOURCES}
    total = math.sqrt(sum(v * v for v in terms.values()))
    # the part of the detector's noise from sources that the real-number model leaves out
    external = integrate_rms(f, np.maximum(error - out["dsm"] - out["bang_bang"], 0.0), f[0], F_HIGH)
    return dict(terms=terms, total_ps=total, sigma_t_s=sigma, sigma_external_s=external, f=f, spectra=out, tf=tf,
                bandwidth_hz=bandwidth(f, tf["closed"]), peaking_db=peaking(tf["closed"]))


def phase_noise_dbc(psd_time, f_out):
    """Single-sideband phase noise (dBc/Hz) of the output from a time spectrum (s^2/Hz)."""
    return 10 * np.log10(np.maximum((2 * math.pi * f_out) ** 2 * np.asarray(psd_time) / 2, 1e-300))


def write_spectra(result, f_out, path):
    f = result["f"]
    total = sum(result["spectra"][k] for k in SOURCES)
    with open(path, "w") as out:
        out.write("freq_hz," + ",".join(SOURCES) + ",total\n")
        for i in range(len(f)):
            values = [phase_noise_dbc(result["spectra"][k][i], f_out) for k in SOURCES] + [phase_noise_dbc(total[i], f_out)]
            out.write(f"{f[i]:.6e}," + ",".join(f"{v:.3f}" for v in values) + "\n")
