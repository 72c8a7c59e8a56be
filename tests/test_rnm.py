import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
import rnm  # noqa: E402

NOMINAL = os.path.join(ROOT, "model", "nominal_params.txt")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


class Output(unittest.TestCase):
    def test_figures_and_notes(self):
        figures, failures = rnm.parse_output(case("rnm_bench_output.txt"))
        self.assertEqual(failures, [])
        self.assertEqual(figures["lock_time_us"], 37.343)
        self.assertEqual(figures["count_error"], 1)
        self.assertEqual(figures["start_code"], 91)
        self.assertNotIn("note", figures)

    def test_garbled_value_fails(self):
        with self.assertRaises(rnm.RnmError):
            rnm.parse_output(case("rnm_bench_garbled.txt"))

    def test_fail_line_is_kept(self):
        figures, failures = rnm.parse_output(case("rnm_bench_failed.txt"))
        self.assertEqual(len(failures), 1)
        self.assertIn("5000 ppm", failures[0])
        with self.assertRaises(rnm.RnmError):
            rnm.need(figures, "flag_windows", "offset")

    def test_empty_output_has_no_figure(self):
        figures, failures = rnm.parse_output("")
        with self.assertRaises(rnm.RnmError):
            rnm.need(figures, "lock_time_us", "start")


class Traces(unittest.TestCase):
    def test_short_trace(self):
        refs, divs = rnm.read_trace(os.path.join(CASES, "rnm_trace_short.txt"))
        self.assertEqual(len(refs), 3)
        errors = rnm.phase_errors(refs, divs)
        self.assertTrue(np.allclose(errors, [100.0, -50.0]))

    def test_garbled_trace_fails(self):
        with self.assertRaises(rnm.RnmError):
            rnm.read_trace(os.path.join(CASES, "rnm_trace_garbled.txt"))

    def test_missing_trace_fails(self):
        with self.assertRaises(OSError):
            rnm.read_trace(os.path.join(CASES, "no_such_trace.txt"))

    def test_late_divider_is_positive(self):
        refs = 10000.0 * np.arange(20)
        errors = rnm.phase_errors(refs, refs + 30.0)
        self.assertTrue(np.allclose(errors, 30.0))
        errors = rnm.phase_errors(refs, refs - 30.0)
        self.assertTrue(np.allclose(errors, -30.0))

    def test_slip_fails(self):
        refs = 10000.0 * np.arange(20)
        divs = np.delete(refs + 30.0, 10)
        with self.assertRaises(rnm.RnmError):
            rnm.phase_errors(refs, divs)


class Transfer(unittest.TestCase):
    freqs = [0.5e6, 1e6, 3e6]

    def edges(self, gains, delays_ps):
        k = np.arange(4000)
        grid = 2500.0 + 10000.0 * k
        t = grid * 1e-12
        x = sum(2.0 * np.sin(2 * math.pi * f * t) for f in self.freqs)
        y = sum(2.0 * g * np.sin(2 * math.pi * f * (t - d * 1e-12))
                for f, g, d in zip(self.freqs, gains, delays_ps))
        return grid + x, grid + y + 40.0

    def test_known_gains(self):
        refs, divs = self.edges([1.0, 0.5, 2.0], [0.0, 0.0, 0.0])
        h = rnm.transfer(refs, divs, self.freqs)
        self.assertTrue(np.allclose(np.abs(h), [1.0, 0.5, 2.0], rtol=1e-3))
        self.assertTrue(np.allclose(np.angle(h), 0.0, atol=1e-3))

    def test_lag_has_negative_phase(self):
        refs, divs = self.edges([1.0, 1.0, 1.0], [0.0, 0.0, 50000.0])
        h = rnm.transfer(refs, divs, self.freqs)
        self.assertAlmostEqual(float(np.angle(h[2])), -2 * math.pi * 3e6 * 50e-9, places=3)

    def test_fit_recovers_gains_and_delay(self):
        params = rnm.read_params(NOMINAL)
        freqs = np.array([0.2, 0.5, 1.0, 2.0, 3.0, 4.0, 6.0]) * 1e6
        lp, li = rnm.open_loop_parts(params, 32, freqs, 0.85e-12, 2.0 ** -9)
        loop = (1.2 * lp + 0.5 * li) * np.exp(-2j * math.pi * freqs * 1500e-12)
        a, b, delay = rnm.fit_loop(freqs, loop / (1 + loop), lp, li)
        self.assertAlmostEqual(a, 1.2, places=3)
        self.assertAlmostEqual(b, 0.5, places=3)
        self.assertEqual(delay, 1500.0)
        a, b, delay = rnm.fit_loop(freqs, loop / (1 + loop), li, lp)
        self.assertAlmostEqual(a, 0.5, places=3)
        self.assertAlmostEqual(b, 1.2, places=3)

    def test_fitted_response_matches_linear_equations(self):
        params = rnm.read_params(NOMINAL)
        f, g = rnm.fitted_response(params, 32, 1.0, 1.0, 0.0, 1.4e-12, 2.0 ** -8, integral_delay_s=0.0)
        # loop_params.loop() at R + Rmid = 12.5 kOhm: 4.03 MHz, 0.41 dB (3.05 MHz, 0.58 dB at 10 kOhm)
        self.assertAlmostEqual(rnm.bandwidth(f, g) / 1e6, 4.03, delta=0.02)
        self.assertAlmostEqual(rnm.peaking(g), 0.41, delta=0.02)
        f, g = rnm.fitted_response(dict(params, rmid_ohm=0.0), 32, 1.0, 1.0, 0.0, 1.4e-12, 2.0 ** -8,
                                   integral_delay_s=0.0)
        self.assertAlmostEqual(rnm.bandwidth(f, g) / 1e6, 3.05, delta=0.02)

    def test_detector_noise_sets_integral_gain(self):
        params = rnm.read_params(NOMINAL)
        _, wide = rnm.open_loop_parts(params, 32, [1e6], 0.5e-12, 2.0 ** -9)
        _, narrow = rnm.open_loop_parts(params, 32, [1e6], 1.0e-12, 2.0 ** -9)
        self.assertAlmostEqual(abs(wide[0] / narrow[0]), 2.0, places=9)


class SecondOrder(unittest.TestCase):
    """H = (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2) at z = 1/sqrt(2): -3 dB at 2.058 fn and
    2.090 dB of peaking. The parameters put the proportional pole far out and the integral path
    without delay, so the loop fit has this form exactly."""
    fn = 1e6
    freqs = np.array([0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.7, 2.3, 3.0, 3.8]) * 1e6
    params = dict(rnm.read_params(NOMINAL), c2_f=1e-21, div_delay_s=0.0)

    def response(self, freqs):
        s = 2j * math.pi * np.asarray(freqs)
        wn, z = 2 * math.pi * self.fn, 1 / math.sqrt(2)
        return (2 * z * wn * s + wn ** 2) / (s * s + 2 * z * wn * s + wn ** 2)

    def figures(self, h, weights=None):
        weights = np.ones(len(h)) if weights is None else weights
        return rnm.loop_figures(self.params, 32, self.freqs, h, weights, 0.85e-12, 2.0 ** -9, integral_delay_s=0.0)

    def test_known_figures(self):
        f3db, peak, (a, b, delay) = self.figures(self.response(self.freqs))
        self.assertAlmostEqual(f3db / self.fn, 2.058, delta=0.005)
        self.assertAlmostEqual(peak, 2.090, delta=0.005)
        self.assertEqual(delay, 0.0)

    def test_double_integral_gain_moves_figures(self):
        lp, li = rnm.open_loop_parts(self.params, 32, self.freqs, 0.85e-12, 2.0 ** -9, 0.0)
        _, _, (a, b, _) = self.figures(self.response(self.freqs))
        loop = a * lp + 2 * b * li
        f3db, peak, _ = self.figures(loop / (1 + loop))
        self.assertGreater(peak, 2.09 + 0.5)
        _, _, (_, b2, _) = self.figures(loop / (1 + loop))
        self.assertAlmostEqual(b2 / b, 2.0, places=3)

    def test_noisy_parts_and_jackknife(self):
        rng = np.random.default_rng(7)
        h = self.response(self.freqs)
        inputs = np.full((8, len(self.freqs)), 1.0 + 0j)
        noise = 0.01 * (rng.standard_normal(inputs.shape) + 1j * rng.standard_normal(inputs.shape))
        outputs = h * inputs + noise
        whole_h, weights, whole, spread = rnm.jackknife(inputs, outputs, self.figures)
        self.assertAlmostEqual(whole[0] / self.fn / 1e0, 2.058, delta=0.05)
        self.assertAlmostEqual(whole[1], 2.090, delta=0.1)
        self.assertTrue(0 < spread[1] < 0.1)
        self.assertTrue(np.all(weights > 0))

    def test_wrong_sign_fails(self):
        with self.assertRaises(rnm.RnmError):
            self.figures(np.conj(self.response(self.freqs)))

    def test_bad_weights_fail(self):
        h = self.response(self.freqs)
        with self.assertRaises(rnm.RnmError):
            self.figures(h, np.zeros(len(h)))
        with self.assertRaises(rnm.RnmError):
            self.figures(np.where(self.freqs > 1e6, np.nan, h))


class Jackknife(unittest.TestCase):
    def test_error_of_a_mean(self):
        values = np.array([1.0, 3.0, 2.0, 6.0, 4.0, 2.0, 5.0, 1.0])
        inputs = np.ones((8, 1), complex)
        outputs = values[:, None] + 0j

        def figures(h, weights):
            return float(h[0].real), 0.0
        _, _, whole, spread = rnm.jackknife(inputs, outputs, figures)
        self.assertAlmostEqual(whole[0], values.mean(), places=12)
        self.assertAlmostEqual(spread[0], values.std(ddof=1) / math.sqrt(8), places=12)

    def test_too_few_parts(self):
        with self.assertRaises(rnm.RnmError):
            rnm.jackknife(np.ones((2, 1), complex), np.ones((2, 1), complex), lambda h, w: (0.0, 0.0))


class TonePlan(unittest.TestCase):
    def test_each_tone_leaves_the_same_error(self):
        params = rnm.read_params(NOMINAL)
        freqs = np.array(rnm.TONES_MHZ) * 1e6
        amplitudes, errors, own = rnm.tone_plan(params, 32, freqs, 0.85e-12, 2.0 ** -9)
        lp, li = rnm.open_loop_parts(params, 32, freqs, 0.85e-12, 2.0 ** -9)
        share = np.abs(1 / (1 + lp + li))
        self.assertTrue(np.allclose(errors, amplitudes * share))
        free = amplitudes < rnm.TONE_LARGEST_PS
        self.assertTrue(np.allclose(errors[free], rnm.TONE_ERROR_PS))
        self.assertTrue(np.all(errors <= rnm.TONE_ERROR_PS + 1e-12))
        self.assertGreater(amplitudes[0], amplitudes[-1])
        # the dsm alone leaves about LSB T_logic / sqrt(12) = 0.45 ps before the loop
        self.assertTrue(0.3e-12 < own < 0.5e-12)


class TracedTones(unittest.TestCase):
    freqs = np.array([0.5e6, 1e6, 3e6])

    def edges(self, cycles, noise_ps=0.0, seed=3):
        k = np.arange(cycles)
        grid = 2500.0 + 10000.0 * k
        t = grid * 1e-12
        x = sum(0.2 * np.sin(2 * math.pi * f * t) for f in self.freqs)
        y = sum(0.2 * g * np.sin(2 * math.pi * f * t) for f, g in zip(self.freqs, [1.1, 0.7, 0.3]))
        y = y + noise_ps * np.random.default_rng(seed).standard_normal(cycles)
        return grid + x, grid + y + 40.0

    def test_parts_give_known_gains_and_error(self):
        refs, divs = self.edges(16000, noise_ps=0.1)
        inputs, outputs, errors = rnm.tone_amplitudes(refs, divs, self.freqs, 8)
        self.assertEqual(inputs.shape, (8, 3))
        h = outputs.sum(0) / inputs.sum(0)
        self.assertTrue(np.allclose(np.abs(h), [1.1, 0.7, 0.3], atol=0.02))
        # white noise of 0.1 ps over 16000 samples: each quadrature within 0.1 sqrt(2/16000) ps
        expected = 0.1 * math.sqrt(2 / 16000) / 0.2
        error = 1 / rnm.tone_weights(inputs, outputs)
        self.assertTrue(np.all((error > 0.5 * expected) & (error < 2.5 * expected)))

    def test_short_record_fails(self):
        refs, divs = self.edges(400)
        with self.assertRaises(rnm.RnmError):
            rnm.tone_amplitudes(refs, divs, self.freqs, 8)

    def test_garbled_trace_fails(self):
        refs, divs = self.edges(4000)
        with self.assertRaises(rnm.RnmError):
            rnm.tone_amplitudes(refs, np.delete(divs, 2000), self.freqs, 4)


class Figures(unittest.TestCase):
    def test_bandwidth_of_first_order(self):
        f = np.logspace(5, 8, 300)
        gain = -10 * np.log10(1 + (f / 3e6) ** 2)
        self.assertAlmostEqual(rnm.bandwidth(f, gain) / 1e6, 3.0, delta=0.02)

    def test_bandwidth_needs_a_crossing(self):
        with self.assertRaises(rnm.RnmError):
            rnm.bandwidth([1e6, 2e6, 3e6], [0.0, -1.0, -2.0])

    def test_peaking_both_orders(self):
        self.assertEqual(rnm.peaking([0.2, 1.1, -3.0]), 1.1)
        self.assertEqual(rnm.peaking([-3.0, 1.1, 0.2]), 1.1)
        self.assertEqual(rnm.peaking([-0.5, -3.0]), 0.0)
        with self.assertRaises(rnm.RnmError):
            rnm.peaking([])
        with self.assertRaises(rnm.RnmError):
            rnm.peaking([0.1, float("nan")])

    def test_worst_flag_both_orders(self):
        self.assertEqual(rnm.worst_flag({"plus": 0.6, "minus": 0.9, "missing": 0.01, "power-up": 0.0}), 0.9)
        self.assertEqual(rnm.worst_flag({"plus": 0.9, "minus": 0.6, "missing": 0.01, "power-up": 0.0}), 0.9)
        self.assertEqual(rnm.worst_flag({"plus": 0.6, "minus": 0.6, "missing": 12.2, "power-up": 2.4}), 12.2)
        with self.assertRaises(rnm.RnmError):
            rnm.worst_flag({"plus": 0.6, "missing": 0.01})
        with self.assertRaises(rnm.RnmError):
            rnm.worst_flag({"plus": 0.6, "minus": 0.9, "missing": 0.01})

    def test_rms_jitter_of_sine_and_drift(self):
        k = np.arange(4000)
        errors = 3.0 * np.sin(2 * math.pi * k / 37.0) + 0.01 * k - 20.0
        self.assertAlmostEqual(rnm.rms_jitter(errors), 3.0 / math.sqrt(2), delta=0.01)
        with self.assertRaises(rnm.RnmError):
            rnm.rms_jitter([1.0, 2.0])

    def test_settle_cycles(self):
        k = np.arange(200)
        errors = 50.0 * 0.8 ** k - 3.0
        cycles, settled = rnm.settle_cycles(errors)
        self.assertEqual(cycles, 11)
        self.assertAlmostEqual(settled, -3.0, places=6)
        cycles, settled = rnm.settle_cycles(-errors)
        self.assertEqual(cycles, 11)
        self.assertAlmostEqual(settled, 3.0, places=6)

    def test_settle_needs_enough_cycles(self):
        with self.assertRaises(rnm.RnmError):
            rnm.settle_cycles(np.zeros(100))

    def test_rail_distance(self):
        self.assertEqual(rnm.rail_distance(7), 7)
        self.assertEqual(rnm.rail_distance(250), 5)


class Parameters(unittest.TestCase):
    def test_round_trip_and_ratio_flag(self):
        params = rnm.read_params(NOMINAL)
        params.pop("icp_r33")
        with tempfile.TemporaryDirectory() as folder:
            path = rnm.write_params(params, 33, os.path.join(folder, "p.txt"))
            back = rnm.read_params(path)
        self.assertEqual(back["icp_r33"], 1)
        self.assertEqual(back["icp_a"], 450e-6)

    def test_missing_parameter_fails(self):
        params = rnm.read_params(NOMINAL)
        params.pop("kvp_hz_per_v")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(rnm.RnmError):
                rnm.write_params(params, 32, os.path.join(folder, "p.txt"))

    def test_garbled_parameter_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "p.txt")
            with open(path, "w") as f:
                f.write("icp_a 450u\n")
            with self.assertRaises(rnm.RnmError):
                rnm.read_params(path)

    def test_pump_current_by_ratio(self):
        params = rnm.read_params(NOMINAL)
        self.assertAlmostEqual(rnm.pump_current(params, 32), 450e-6)
        self.assertAlmostEqual(rnm.pump_current(params, 33), 423e-6)
        measured = dict(params, icp_a=423e-6, icp_r33=1)
        self.assertAlmostEqual(rnm.pump_current(measured, 33), 423e-6)
        self.assertAlmostEqual(rnm.pump_current(measured, 32), 450e-6)

    def test_preset_for_each_ratio(self):
        params = rnm.read_params(NOMINAL)
        band, code = rnm.preset_for(params, 32)
        self.assertEqual(band, 7)
        self.assertAlmostEqual(code, 91.68, delta=0.05)
        self.assertAlmostEqual(rnm.vco_frequency(params, band, code), 3.2e9, delta=1.0)
        band, code = rnm.preset_for(params, 33)
        self.assertAlmostEqual(rnm.vco_frequency(params, band, code), 3.3e9, delta=1.0)

    def test_lock_code_in_a_given_band(self):
        params = rnm.read_params(NOMINAL)
        band = int(params["lock_band"])
        for ndiv in (32, 33):
            code = rnm.lock_code(params, ndiv, band)
            self.assertAlmostEqual(rnm.vco_frequency(params, band, code), ndiv * 1e8, delta=1.0)

    def test_vco_table(self):
        params = rnm.read_params(NOMINAL)
        band = params["lock_band"]
        self.assertAlmostEqual(rnm.vco_frequency(params, band, 64) / params["f_lock_c64_hz"], 1.0, places=9)
        self.assertAlmostEqual(rnm.vco_frequency(params, band, 192) / params["f_lock_c192_hz"], 1.0, places=9)
        self.assertAlmostEqual(rnm.vco_frequency(params, 0, 128) / 2.99e9, 1.0, places=6)
        self.assertAlmostEqual(rnm.vco_frequency(params, 15, 128) / 3.53e9, 1.0, places=6)
        self.assertAlmostEqual(rnm.lsb_hz(params) / 0.25e6, 1.0, places=3)


class Unpinned(unittest.TestCase):
    """phase_transfer leaves out a figure whose jackknife error stays over its limit after
    RECORDS_MAX records, and keeps the one that is pinned."""

    class FakeRunner:
        ndiv = 32

        def __init__(self, params, sigma):
            self.params = params
            self.sigma = sigma
            self.records = 0

        def transfer_run(self, name, amplitudes, record_us, changes):
            self.records += 1
            parts = np.ones((rnm.PARTS, len(amplitudes)), complex)
            # a phase record whose spread, with the injected noise, is the detector's sigma
            rest_ps = math.sqrt(self.sigma ** 2 - changes["bb_noise_s"] ** 2) * 1e12
            return parts, parts, rest_ps * np.array([1.0, -1.0] * 50)

    def run_with(self, f3db_error_hz, peak_error_db):
        params = rnm.read_params(NOMINAL)
        saved = rnm.jackknife, rnm.loop_figures

        def jackknife(inputs, outputs, figures):
            return np.ones(len(rnm.TONES_MHZ), complex), np.ones(len(rnm.TONES_MHZ)), \
                (3.2e6, 0.4), (f3db_error_hz, peak_error_db)
        rnm.jackknife = jackknife
        rnm.loop_figures = lambda *a, **k: (3.2e6, 0.4, (1.0, 1.0, 300.0))
        try:
            sigma = 0.85e-12
            r = self.FakeRunner(params, sigma)
            return r, rnm.phase_transfer(r, params, sigma, "transfer", "transfer", [])
        finally:
            rnm.jackknife, rnm.loop_figures = saved

    def test_peaking_left_out_bandwidth_kept(self):
        r, (f3db, peak, unpinned) = self.run_with(0.05e6, 0.2)
        self.assertEqual(r.records, rnm.RECORDS_MAX)
        self.assertAlmostEqual(f3db, 3.2)
        self.assertIsNone(peak)
        self.assertEqual(len(unpinned), 1)
        self.assertIn("peaking known to", unpinned[0])

    def test_both_pinned(self):
        r, (f3db, peak, unpinned) = self.run_with(0.05e6, 0.05)
        self.assertEqual(r.records, 1)
        self.assertEqual((f3db, peak, unpinned), (3.2, 0.4, []))

    def test_bandwidth_left_out(self):
        _, (f3db, peak, unpinned) = self.run_with(0.3e6, 0.05)
        self.assertIsNone(f3db)
        self.assertEqual(peak, 0.4)
        self.assertIn("-3 dB known to", unpinned[0])


if __name__ == "__main__":
    unittest.main()
