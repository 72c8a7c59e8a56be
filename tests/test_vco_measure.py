import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import vco  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def sine(f, amplitude=1.0, step=5e-12, stop=10e-9, offset=0.0):
    t = np.arange(0.0, stop, step)
    return t, offset + amplitude * np.sin(2 * np.pi * f * t + 0.3)


def square(f, high_fraction, step=2e-12, stop=10e-9, edge=20e-12, vdd=1.8):
    t = np.arange(0.0, stop, step)
    phase = (t * f + 0.1) % 1.0
    ramp = edge * f
    rise = np.clip(phase / ramp, 0, 1)
    fall = np.clip((phase - high_fraction) / ramp, 0, 1)
    return t, vdd * (rise - fall)


class Frequency(unittest.TestCase):
    def test_known_sine(self):
        t, v = sine(3.2e9)
        self.assertAlmostEqual(vco.frequency(t, v, 1e-9, 9e-9) / 3.2e9, 1.0, places=5)

    def test_window_too_short(self):
        t, v = sine(3.2e9)
        with self.assertRaises(ValueError):
            vco.frequency(t, v, 1e-9, 2e-9)

    def test_garbled(self):
        t, v = sine(3.2e9)
        v[100] = np.nan
        with self.assertRaises(ValueError):
            vco.crossings(t, v)
        with self.assertRaises(ValueError):
            vco.crossings(t[::-1], v)
        with self.assertRaises(ValueError):
            vco.crossings(t[:10], v)

    def test_waveform_file_cut_short(self):
        with self.assertRaises(RuntimeError):
            vco.load(CASES, "vco_short", 2, 40e-9)
        with self.assertRaises(RuntimeError):
            vco.load(CASES, "vco_missing", 2, 40e-9)


class DutyAndSwing(unittest.TestCase):
    def test_duty(self):
        t, v = square(3.2e9, 0.46)
        self.assertAlmostEqual(vco.duty(t, v, 0.9, 1e-9, 9e-9), 46.0, delta=0.2)

    def test_duty_inverted(self):
        t, v = square(3.2e9, 0.46)
        self.assertAlmostEqual(vco.duty(t, 1.8 - v, 0.9, 1e-9, 9e-9), 54.0, delta=0.2)

    def test_duty_missing_edges(self):
        t = np.arange(0.0, 10e-9, 2e-12)
        with self.assertRaises(ValueError):
            vco.duty(t, np.zeros_like(t), 0.9, 1e-9, 9e-9)

    def test_swing_is_peak_not_peak_to_peak(self):
        t, v = sine(3.2e9, amplitude=0.8)
        self.assertAlmostEqual(vco.swing(t, v, 1e-9, 9e-9), 0.8, delta=0.002)

    def test_average(self):
        t, v = sine(3.2e9, amplitude=0.5, offset=1.1)
        self.assertAlmostEqual(vco.average(t, v, 0.0, 10e-9), 1.1, delta=0.005)


ENDS = [(3.000e9 + 30e6 * b, 3.060e9 + 30e6 * b) for b in range(16)]


class Bands(unittest.TestCase):
    def test_figures(self):
        mids, steps, overlaps, ranges = vco.band_figures(ENDS)
        self.assertAlmostEqual(steps[0], 30e6)
        self.assertAlmostEqual(overlaps[0], 100.0)
        self.assertAlmostEqual(ranges[3], 60e6)

    def test_worst_overlap_in_both_orders(self):
        for worst in (0, 14):
            ends = list(ENDS)
            low, high = ends[worst + 1]
            ends[worst + 1] = (low + 20e6, high + 20e6)
            if worst + 2 < 16:
                ends[worst + 2] = (ends[worst + 2][0] + 20e6, ends[worst + 2][1] + 20e6)
            overlaps = vco.band_figures(ends)[2]
            self.assertEqual(int(np.argmin(overlaps)), worst)
            self.assertLess(min(overlaps), 30.0)

    def test_coverage(self):
        low, high = vco.coverage(ENDS, 3.25e9)
        self.assertEqual((low[0], low[1], low[2]), (3.0e9, 0, 0))
        self.assertAlmostEqual(high[0], 3.51e9)
        self.assertEqual((high[1], high[2]), (15, 255))

    def test_coverage_with_a_gap(self):
        ends = [(f0 + (80e6 if b >= 8 else 0.0), f1 + (80e6 if b >= 8 else 0.0))
                for b, (f0, f1) in enumerate(ENDS)]
        low, high = vco.coverage(ends, 3.1e9)
        self.assertEqual((low[1], high[1]), (0, 7))
        low, high = vco.coverage(ends, 3.4e9)
        self.assertEqual((low[1], high[1]), (8, 15))
        with self.assertRaises(ValueError):
            vco.coverage(ends, 3.28e9)

    def test_wrong_direction(self):
        ends = list(ENDS)
        ends[5] = (ends[5][1], ends[5][0])
        with self.assertRaises(ValueError):
            vco.band_figures(ends)
        ends = list(ENDS)
        ends[6], ends[7] = ends[7], ends[6]
        with self.assertRaises(ValueError):
            vco.band_figures(ends)


class Tuning(unittest.TestCase):
    def test_kvp_drift_removed(self):
        gain, drift = 100e6, 0.05e6
        f = [3.2e9 + gain * dv + drift * k for k, dv in enumerate((-0.05, 0.05, -0.05))]
        self.assertAlmostEqual(vco.kvp(*f, 0.05) / gain, 1.0, places=6)

    def test_kvp_sign(self):
        f = [3.2e9 + 100e6 * dv for dv in (0.05, -0.05, 0.05)]
        self.assertLess(vco.kvp(*f, 0.05), 0)

    def test_repeat_error(self):
        self.assertAlmostEqual(vco.repeat_error(3.2e9, 3.2e9 + 0.15e6), 0.15e6)
        self.assertAlmostEqual(vco.repeat_error(3.2e9 + 0.15e6, 3.2e9), -0.15e6)

    def test_monotonic(self):
        codes = [0, 1, 2, 128, 255]
        self.assertTrue(vco.monotonic(codes, [1.0, 1.25, 1.5, 33.0, 64.0]))
        self.assertFalse(vco.monotonic(codes, [1.0, 1.25, 1.2, 33.0, 64.0]))
        self.assertFalse(vco.monotonic(codes, [1.0, 1.25, 1.5, 33.0, 32.0]))
        with self.assertRaises(ValueError):
            vco.monotonic(codes, [1.0, 2.0])
        with self.assertRaises(ValueError):
            vco.monotonic([0, 2, 1], [1.0, 2.0, 3.0])

    def test_monotonic_needs_a_step_above_the_tolerance(self):
        codes = [0, 1, 2]
        lsb = 0.25e6
        self.assertTrue(vco.monotonic(codes, [3.2e9, 3.2e9 + 0.2e6, 3.2e9 + 0.4e6], 0.25 * lsb))
        self.assertFalse(vco.monotonic(codes, [3.2e9, 3.2e9 + 0.05e6, 3.2e9 + 0.3e6], 0.25 * lsb))
        self.assertFalse(vco.monotonic(codes, [3.2e9, 3.2e9 + 0.25e6, 3.2e9 + 0.3e6], 0.25 * lsb))
        with self.assertRaises(ValueError):
            vco.monotonic(codes, [3.2e9, float("nan"), 3.2e9 + 0.5e6], 0.25 * lsb)

    def test_palindrome(self):
        self.assertEqual(vco.palindrome(127), [127, 128, 129, 128, 127])
        self.assertEqual(vco.palindrome(253), [253, 254, 255, 254, 253])

    def test_code_means_remove_linear_drift(self):
        lsb, drift = 0.25e6, 0.1e6
        sequence = vco.palindrome(127)
        freqs = [3.2e9 + lsb * (code - 127) + drift * k for k, code in enumerate(sequence)]
        codes, means = vco.code_means(sequence, freqs)
        self.assertEqual(codes, [127, 128, 129])
        steps = np.diff(means)
        self.assertTrue(np.allclose(steps, lsb, rtol=1e-6))
        freqs = [3.2e9 - lsb * (code - 127) + drift * k for k, code in enumerate(sequence)]
        steps = np.diff(vco.code_means(sequence, freqs)[1])
        self.assertTrue(np.allclose(steps, -lsb, rtol=1e-6))

    def test_code_means_unequal_steps(self):
        sequence = vco.palindrome(0)
        freqs = [3.2e9, 3.2e9 + 0.1e6, 3.2e9 + 0.4e6, 3.2e9 + 0.1e6, 3.2e9]
        self.assertTrue(np.allclose(np.diff(vco.code_means(sequence, freqs)[1]), [0.1e6, 0.3e6]))
        freqs = [3.2e9, 3.2e9 + 0.3e6, 3.2e9 + 0.4e6, 3.2e9 + 0.3e6, 3.2e9]
        self.assertTrue(np.allclose(np.diff(vco.code_means(sequence, freqs)[1]), [0.3e6, 0.1e6]))

    def test_code_means_garbled(self):
        with self.assertRaises(ValueError):
            vco.code_means([0, 1, 2, 1], [1.0, 2.0, 3.0, 2.0])
        with self.assertRaises(ValueError):
            vco.code_means([0, 1, 2, 1, 1], [1.0, 2.0, 3.0, 2.0, 1.0])
        with self.assertRaises(ValueError):
            vco.code_means([0, 2, 4, 2, 0], [1.0, 2.0, 3.0, 2.0, 1.0])
        with self.assertRaises(ValueError):
            vco.code_means(vco.palindrome(0), [1.0, 2.0, 3.0])
        with self.assertRaises(ValueError):
            vco.code_means(vco.palindrome(0), [1.0, 2.0, float("nan"), 2.0, 1.0])

    def test_stair_plan(self):
        starts, windows, stop = vco.stair_plan(vco.palindrome(0))
        self.assertEqual(len(windows), 5)
        for start, (begin, end) in zip(starts, windows):
            self.assertAlmostEqual(begin - start, vco.STAIR_SETTLE)
            self.assertGreater(end - begin, 4.99e-9)
        self.assertLess(windows[-1][1], stop)

    def test_stair_frequencies(self):
        sequence = vco.palindrome(0)
        starts, windows, stop = vco.stair_plan(sequence)
        t = np.arange(0.0, stop, vco.STEP)
        slot = np.clip(np.searchsorted(starts, t, side="right") - 1, 0, len(sequence) - 1)
        f = 3.2e9 + 0.25e6 * np.array(sequence)[slot]
        v = np.sin(2 * np.pi * np.cumsum(f) * vco.STEP)
        shown = vco.stair_frequencies(t, v, windows)
        steps = np.diff(vco.code_means(sequence, shown)[1])
        self.assertTrue(np.allclose(steps, 0.25e6, atol=0.01e6), steps)

    def test_trap_correction(self):
        shown = 3.2e9 - 3.9e6
        self.assertAlmostEqual(vco.trap_corrected(shown, 6e-12) / 1e6, 3200.0, delta=0.1)
        self.assertAlmostEqual(vco.trap_corrected(shown, 3e-12) / 1e6, shown / 1e6 + 1.0, delta=0.1)

    def test_sweep_plan(self):
        low, high, switch, stop = vco.sweep_plan()
        self.assertLess(low[1], switch)
        self.assertLess(switch, high[0])
        self.assertLessEqual(high[1], stop)

    def test_pwl(self):
        self.assertEqual(vco.pwl([(1e-9, 1.8)], 0.0), "pwl(0 0.0 1.0000e-09 0.0 1.0300e-09 1.8)")
        self.assertEqual(vco.pwl([(1e-9, 0.0)], 0.0), "0.0")

    def test_bit_sources(self):
        lines = vco.bit_sources([(0.0, 0), (1e-9, 3)], 1.8)
        self.assertIn("pwl", lines[2])
        self.assertTrue(lines[3].endswith(" 0.0"))
        self.assertEqual(len(lines), vco.N_THERM)


class BiasStart(unittest.TestCase):
    def test_revisits(self):
        sequence = vco.palindrome(0)
        freqs = [3.2e9, 3.2e9 + 0.2e6, 3.2e9 + 0.4e6, 3.2e9 + 0.25e6, 3.2e9 - 0.05e6]
        moved = vco.revisits(sequence, freqs)
        self.assertEqual([code for code, _ in moved], [0, 1])
        self.assertTrue(np.allclose([d for _, d in moved], [-0.05e6, 0.05e6]))
        with self.assertRaises(ValueError):
            vco.revisits(sequence, freqs[:4])

    def test_stair_of_a_growing_tank_is_caught(self):
        # code 0 read 6.19 MHz lower at its second visit at ss, 1.71 V, -40 C (doc/crossings.md)
        sequence = vco.palindrome(0)
        freqs = [3.1917e9, 3.1869e9, 3.1843e9, 3.1845e9, 3.1855e9]
        worst = max(abs(d) for _, d in vco.revisits(sequence, freqs))
        self.assertGreater(worst, vco.STAIR_REPEAT_TOLERANCE_HZ)

    def test_bias_running(self):
        t = np.linspace(0.0, 100e-9, 1001)
        running = np.full_like(t, 80e-6)
        self.assertIsNone(vco.bias_running(t, running, 80e-6, (0.0, 81e-9)))
        late = np.where(t < 72e-9, 1e-9, 80e-6)
        instant, value = vco.bias_running(t, late, 80e-6, (0.0, 81e-9))
        self.assertEqual(instant, 0.0)
        self.assertLess(value, 1e-6)
        self.assertIsNone(vco.bias_running(t, late, 80e-6, (81e-9,)))
        self.assertIsNotNone(vco.bias_running(t, 0.45 * running, 80e-6, (0.0,)))
        with self.assertRaises(ValueError):
            vco.bias_running(t, running, 0.0, (0.0,))

    def test_decks_take_the_given_nodeset(self):
        nodeset = ".nodeset v(xbias.vgn)=0.71234 v(xbias.vgp)=0.31234"
        text = vco.stair_deck("h.spice", "n.spice", 1.8, 3, vco.palindrome(0), "s", nodeset)[0]
        self.assertIn(nodeset, text.splitlines())
        self.assertNotIn(vco.GUESS_NODESET, text)
        self.assertIn(f"wrdata s.txt v(outp)-v(outn) {vco.DIODE}", text)
        text = vco.sweep_deck("h.spice", "n.spice", 1.8, [0, 2], "w", nodeset)[0]
        self.assertIn(nodeset, text.splitlines())
        self.assertIn(f"wrdata w_2.txt v(outp)-v(outn) {vco.DIODE}", text)
        self.assertIn(nodeset, vco.kvp_deck("h.spice", "n.spice", 1.8, 3, 100, "k", nodeset)[0])

    def test_preamble_keeps_a_bias_nodeset_line(self):
        # the crossing bench replaces this line with its own
        lines = vco.preamble("h.spice", "n.spice", "t", [], [], "fine", "0.9")
        self.assertEqual(sum(ln.startswith(".nodeset v(xbias.") for ln in lines), 1)


if __name__ == "__main__":
    unittest.main()
