import math
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402

VDD = 1.8


def sine(freq, stop, step=3e-12, phase=0.0):
    t = np.arange(0.0, stop, step)
    return t, np.sin(2 * math.pi * freq * t + phase)


def clock(edges, t, high=None, ramp=10e-12):
    """0/VDD clock with linear ramps, rising at each edge, high for `high` seconds."""
    v = np.zeros_like(t)
    for e in edges:
        width = high if high is not None else 1.0
        v = np.maximum(v, VDD * np.clip((t - e) / ramp + 0.5, 0, 1) * np.clip((e + width - t) / ramp + 0.5, 0, 1))
    return v


class Frequency(unittest.TestCase):
    def test_known_frequency(self):
        t, v = sine(3.2e9, 20e-9)
        f = measure.frequency(measure.crossings(t, v), 2e-9, 18e-9)
        self.assertAlmostEqual(f / 3.2e9, 1.0, places=5)

    def test_half_rate_is_not_taken_for_full(self):
        t, v = sine(1.6e9, 20e-9)
        f = measure.frequency(measure.crossings(t, v), 2e-9, 18e-9)
        self.assertAlmostEqual(f / 1.6e9, 1.0, places=5)

    def test_too_few_edges_fail(self):
        t, v = sine(3.2e9, 20e-9)
        with self.assertRaises(measure.MeasureError):
            measure.frequency(measure.crossings(t, v), 2e-9, 3e-9)

    def test_missing_cycle_fails(self):
        edges = np.arange(30) * 312.5e-12
        with self.assertRaises(measure.MeasureError):
            measure.frequency(np.delete(edges, 12), 0, 10e-9)

    def test_garbled_waveform_fails(self):
        t, v = sine(3.2e9, 5e-9)
        v[100] = np.nan
        with self.assertRaises(measure.MeasureError):
            measure.crossings(t, v)
        with self.assertRaises(measure.MeasureError):
            measure.crossings(t[:-3], v)


class TrapAndDrift(unittest.TestCase):
    def test_trap_reads_low_by_known_amount(self):
        # 1.0 MHz at 3 ps and 3.9 MHz at 6 ps, at 3.2 GHz
        self.assertAlmostEqual((measure.trap_correction(3.2e9, 3e-12) - 3.2e9) / 1e6, 0.97, delta=0.02)
        self.assertAlmostEqual((measure.trap_correction(3.2e9, 6e-12) - 3.2e9) / 1e6, 3.88, delta=0.05)

    def test_trap_lc_at_coarse_step(self):
        # trapezoidal steps of an ideal LC tank at 6 ps, read through the crossings
        f_true, step = 3.2e9, 6e-12
        w = 2 * math.pi * f_true
        advance = np.linalg.solve(np.array([[1.0, -step / 2], [w * w * step / 2, 1.0]]),
                                  np.array([[1.0, step / 2], [-w * w * step / 2, 1.0]]))
        state, v = np.array([0.0, w]), []
        for _ in range(4000):
            v.append(state[0])
            state = advance @ state
        t = np.arange(len(v)) * step
        f_read = measure.frequency(measure.crossings(t, np.array(v)), 2e-9, 22e-9)
        self.assertAlmostEqual((f_true - f_read) / 1e6, 3.9, delta=0.1)
        self.assertAlmostEqual((measure.trap_correction(f_read, step) - f_true) / 1e6, 0.0, delta=0.03)

    def test_drift_referred(self):
        drift = lambda t: 3.2e9 + 0.2e6 * t / 1e-9
        lsb_span = 32e6
        times = (13.25e-9, 16.75e-9, 20.25e-9)
        low, high = measure.drift_referred(drift(times[0]), drift(times[1]) + lsb_span, drift(times[2]), times, 18.75e-9)
        self.assertAlmostEqual((low - drift(18.75e-9)) / 1e3, 0.0, places=6)
        self.assertAlmostEqual((high - low) / lsb_span, 1.0, places=9)
        falling = lambda t: 3.2e9 - 0.2e6 * t / 1e-9
        low, _ = measure.drift_referred(falling(times[0]), falling(times[1]), falling(times[2]), times, 18.75e-9)
        self.assertAlmostEqual((low - falling(18.75e-9)) / 1e3, 0.0, places=6)

    def test_drift_referred_needs_equal_spacing(self):
        for times in ((13e-9, 16e-9, 20e-9), (20e-9, 16e-9, 12e-9)):
            with self.assertRaises(measure.MeasureError):
                measure.drift_referred(1.0, 2.0, 3.0, times, 18e-9)

    def test_windows_in_order(self):
        code_windows, code_switches = measure.code_segments()
        kvp_windows, kvp_switches = measure.kvp_segments()
        starts = [a for a, _ in code_windows + kvp_windows]
        self.assertEqual(starts, sorted(starts))
        self.assertGreaterEqual(kvp_windows[0][0] - code_switches[2], measure.SETTLE_NS * 1e-9 - 1e-15)
        self.assertLess(kvp_switches[2], measure.kick_times(3.2e9)[0])

    def test_linear_drift_cancels(self):
        drift = lambda t: 3.2e9 + 0.05e6 * t / 1e-9
        step = 31e6
        first, middle, last = drift(14e-9), drift(19e-9) + step, drift(24e-9)
        self.assertAlmostEqual(measure.drift_removed(first, middle, last) / step, 1.0, places=9)
        self.assertAlmostEqual(measure.drift_removed(first, drift(19e-9) - step, last) / step, -1.0, places=9)


class Detector(unittest.TestCase):
    def test_balance_either_order(self):
        skews = np.array([-2, -1, -0.5, 0.5, 1, 2]) * 1e-12 + 3e-12
        early = np.array([1, 1, 1, 0, 0, 0])
        self.assertAlmostEqual(measure.balance_from_decisions(skews, early) * 1e12, 3.0, places=9)
        order = [3, 0, 5, 1, 4, 2]
        self.assertAlmostEqual(measure.balance_from_decisions(skews[order], early[order]) * 1e12, 3.0, places=9)

    def test_sense_matters(self):
        skews = np.array([-2, -1, 1, 2]) * 1e-12
        with self.assertRaises(measure.MeasureError):
            measure.balance_from_decisions(skews, np.array([0, 0, 1, 1]))

    def test_one_sided_or_garbled_fails(self):
        skews = np.array([-2, -1, 1, 2]) * 1e-12
        for early in ([1, 1, 1, 1], [0, 0, 0, 0], [1, 2, 0, 0], [1, 1, 0]):
            with self.assertRaises(measure.MeasureError):
                measure.balance_from_decisions(skews, np.array(early))

    def test_resolve_and_reset_from_waveforms(self):
        first, period, balance = 20e-9, 10e-9, 0.7e-12
        skews = np.array([-3, 3, -2, 2, -1.5, 1.5, -1, 1, 0.5, -0.5]) * 1e-12
        t = np.arange(0.0, first + len(skews) * period, 0.5e-12)
        refs = first + np.arange(len(skews)) * period
        divs = refs + skews
        later = np.maximum(refs, divs)
        w = dict(time=t, ref=clock(refs, t, 5e-9), div=clock(divs, t, 5e-9))
        early = np.zeros_like(t)
        for k, s in enumerate(skews):
            settle = later[k] + 200e-12
            early[t >= settle] = VDD if s < balance else 0.0
        w["early"] = early
        w["up"] = np.zeros_like(t)
        w["dn"] = np.zeros_like(t)
        for k in range(len(skews)):
            w["up"] = np.maximum(w["up"], clock([refs[k]], t, later[k] - refs[k] + 300e-12))
            w["dn"] = np.maximum(w["dn"], clock([divs[k]], t, later[k] - divs[k] + 300e-12))
        fig = measure.detector_figures(w, VDD, first, skews)
        self.assertAlmostEqual(fig["bb_balance_s"] * 1e12, 0.75, places=6)
        self.assertAlmostEqual(fig["bb_resolve_s"] * 1e12, 200.0, delta=2.0)
        self.assertAlmostEqual(fig["pfd_reset_s"] * 1e12, 300.0, delta=3.0)


class ImpulseSensitivity(unittest.TestCase):
    def kicked_edges(self, isf, period=312.5e-12, kicks=20, charge=50e-15):
        kick_times = [5e-9 + j * 7 * period + ((j * 0.618) % 1.0) * period for j in range(kicks)]
        edges, shift = [], 0.0
        t = 0.0
        pending = list(kick_times)
        while t < kick_times[-1] + 3e-9:
            while pending and pending[0] < t + shift:
                phase = ((pending[0] - (edges[-1] if edges else 0.0)) / period) % 1.0
                shift += isf(phase) * charge
                pending.pop(0)
            edges.append(t + shift)
            t += period
        return np.array(edges), kick_times, charge

    def test_known_isf(self):
        isf = lambda p: 20.0 * math.sin(2 * math.pi * p) + 2.0
        edges, kicks, charge = self.kicked_edges(isf)
        phases, shifts = measure.isf_from_edges(edges, kicks, charge, (0.05e-9, 1.05e-9), (0.9e-9, 1.95e-9))
        for p, h in zip(phases, shifts):
            self.assertAlmostEqual(h, isf(p), delta=0.05)
        coefficients = measure.isf_fit(phases, shifts)
        self.assertAlmostEqual(coefficients[0], 2.0, delta=0.05)
        self.assertAlmostEqual(coefficients[2], 20.0, delta=0.1)
        self.assertAlmostEqual(float(measure.isf_at(coefficients, [0.25])[0]), 22.0, delta=0.1)

    def test_sign_of_shift(self):
        edges, kicks, charge = self.kicked_edges(lambda p: -10.0)
        _, shifts = measure.isf_from_edges(edges, kicks, charge, (0.05e-9, 1.05e-9), (0.9e-9, 1.95e-9))
        self.assertTrue(np.allclose(shifts, -10.0, atol=0.02))

    def test_missing_edges_fail(self):
        edges, kicks, charge = self.kicked_edges(lambda p: 5.0)
        with self.assertRaises(measure.MeasureError):
            measure.isf_from_edges(edges[edges < kicks[3]], kicks, charge, (0.05e-9, 1.05e-9), (0.9e-9, 1.95e-9))

    def test_fit_needs_coverage(self):
        with self.assertRaises(measure.MeasureError):
            measure.isf_fit(np.linspace(0.1, 0.5, 20), np.ones(20))
        with self.assertRaises(measure.MeasureError):
            measure.isf_fit(np.linspace(0, 1, 5), np.ones(5))


class PumpSlope(unittest.TestCase):
    def test_known_slope_with_offset(self):
        skews = np.array(measure.slope_skews())
        self.assertAlmostEqual(measure.charge_slope(skews, 0.62 * skews - 0.3), 0.62e-3, places=9)

    def test_skews_shrink_with_one_sign_then_the_other(self):
        skews = measure.slope_skews()
        positive = [s for s in skews if s > 0]
        negative = [s for s in skews if s < 0]
        self.assertEqual(positive, sorted(positive, reverse=True))
        self.assertEqual(negative, sorted(negative))
        self.assertLess(skews.index(positive[-1]), skews.index(negative[0]))

    def test_only_the_settling_span_is_fitted(self):
        skews = np.array([-40.0, -30.0, -15.0, -8.0, -4.0, 4.0, 8.0, 15.0, 30.0, 40.0])
        charges = np.where(np.abs(skews) <= 20, 0.6 * skews, 0.3 * skews)
        self.assertAlmostEqual(measure.charge_slope(skews, charges), 0.6e-3, places=9)

    def test_one_sign_or_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.charge_slope([2.0, 4.0, 8.0, 16.0], [1.0, 2.0, 4.0, 8.0])
        with self.assertRaises(measure.MeasureError):
            measure.charge_slope([-4.0, -2.0, -1.0, 1.0, 2.0, 4.0], [1.0, 0.5, float("nan"), -0.2, -0.5, -1.0])
        with self.assertRaises(measure.MeasureError):
            measure.charge_slope([-4.0, -2.0, -1.0, 1.0, 2.0, 4.0], [2.0, 1.0, 0.5, -0.5, -1.0, -2.0])
        with self.assertRaises(measure.MeasureError):
            measure.charge_slope([-4.0, -2.0, 1.0, 2.0], [-2.0, -1.0, 0.5])


class Divider(unittest.TestCase):
    def test_delay_through_prescaler(self):
        period = 312.5e-12
        t = np.arange(0.0, 40e-9, 1e-12)
        ck = np.arange(0.0, 40e-9, period) + 5e-12
        pre = ck[::2] + 90e-12
        div = pre[16::16] + 180e-12
        w = dict(time=t, ckdiv=clock(ck, t, period / 2), pqb=clock(pre, t, period), div=clock(div, t, 16 * period))
        self.assertAlmostEqual(measure.divider_delay(w, VDD) * 1e12, 270.0, delta=1.0)

    def test_no_divider_edges_fail(self):
        t = np.arange(0.0, 40e-9, 1e-12)
        w = dict(time=t, ckdiv=clock([1e-9], t, 1e-10), pqb=clock([1e-9], t, 1e-10), div=np.zeros_like(t))
        with self.assertRaises(measure.MeasureError):
            measure.divider_delay(w, VDD)


class Table(unittest.TestCase):
    def test_band_and_code(self):
        f_b0, f_b15 = 3.0e9, 3.5e9
        band = measure.lock_band(f_b0, f_b15, 3.2e9)
        self.assertEqual(band, 7)
        self.assertAlmostEqual(measure.band_frequency(f_b0, f_b15, 15) / f_b15, 1.0, places=12)
        code, lsb = measure.code_at(3.19e9, 3.222e9, 3.2e9)
        self.assertAlmostEqual(lsb, 0.25e6, places=3)
        self.assertAlmostEqual(code, 104.0, places=6)

    def test_swapped_order_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.lock_band(3.5e9, 3.0e9, 3.2e9)
        with self.assertRaises(measure.MeasureError):
            measure.code_at(3.222e9, 3.19e9, 3.2e9)

    def test_log_parsing(self):
        text = "v(vmid) = 8.999998e-01\nnoise\nimag(y) = 2.6e-04\n"
        values = measure.parse_prints(text, ["v(vmid)", "imag(y)"])
        self.assertAlmostEqual(values["v(vmid)"], 0.9, places=5)
        with self.assertRaises(measure.MeasureError):
            measure.parse_prints("v(vmid) = \n", ["v(vmid)"])


if __name__ == "__main__":
    unittest.main()
