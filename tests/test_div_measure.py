import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import div  # noqa: E402


def divided(f, ratio, periods, delay=80e-12, skip=None):
    """Phase of an input at f and the output's rising edges every `ratio` input periods; the
    period after output edge `skip` holds one input period more."""
    t = np.linspace(0.0, (periods + 1) * ratio / f, 20000)
    phase = 2 * np.pi * f * t
    counts = [ratio + (1 if k == skip else 0) for k in range(periods)]
    edges = delay + np.concatenate([[0.0], np.cumsum(counts)]) / f
    return t, phase, edges


class Counts(unittest.TestCase):
    def test_known_ratio(self):
        t, phase, edges = divided(3.2e9, 33, 6)
        counts = div.period_counts(edges, t, phase)
        self.assertTrue(np.allclose(counts, 33.0, atol=1e-6))

    def test_one_miscount(self):
        t, phase, edges = divided(3.2e9, 32, 6, skip=3)
        counts = div.period_counts(edges, t, phase)
        self.assertAlmostEqual(counts[3], 33.0, places=6)
        good = [abs(c - 32) < 0.5 for c in counts]
        self.assertEqual(good, [True, True, True, False, True, True])

    def test_period_frequency(self):
        t, phase, edges = divided(3.3e9, 33, 4)
        freqs = div.period_frequencies(edges, t, phase)
        self.assertTrue(np.allclose(freqs, 3.3e9, rtol=1e-6))

    def test_chirp_spans_the_range(self):
        points, lead, stop = div.chirp()
        t = np.array([p[0] for p in points])
        phase = np.array([p[1] for p in points])
        f = np.diff(phase) / np.diff(t) / (2 * np.pi)
        self.assertLess(f[1], div.LOW_BOUND)
        self.assertGreater(f[-1], div.HIGH_BOUND)
        self.assertTrue(np.all(np.diff(f[1:]) > 0))
        self.assertAlmostEqual(f[0], div.F_START, delta=1e3)

    def test_counted_periods_bracket_the_range(self):
        points, lead, stop = div.chirp()
        t = np.linspace(0.0, stop, 400000)
        phase = np.interp(t, [p[0] for p in points], [p[1] for p in points])
        start = np.interp(lead, t, phase) / (2 * np.pi)
        for ratio in (32, 33):
            for offset in (0.001, 0.25, 0.5, 0.75, 0.999):
                cycles = np.arange(start + offset * ratio, phase[-1] / (2 * np.pi), ratio)
                edges = np.interp(2 * np.pi * cycles, phase, t)
                freqs = div.period_frequencies(edges, t, phase)
                self.assertTrue(np.all(np.diff(freqs) > 0))
                self.assertLess(freqs[0], div.LOW_BOUND - 10e6)
                self.assertGreater(freqs[-1], div.HIGH_BOUND + 10e6)

    def test_missing_edges(self):
        t, phase, _ = divided(3.2e9, 32, 2)
        with self.assertRaises(ValueError):
            div.period_counts(np.array([1e-9]), t, phase)

    def test_garbled_waveform(self):
        t = np.linspace(0, 1e-9, 50)
        y = np.sin(2e10 * t)
        y[7] = np.inf
        with self.assertRaises(ValueError):
            div.crossings(t, y, 0.0, True)


class Range(unittest.TestCase):
    freqs = [2.8e9 + 0.1e9 * k for k in range(9)]

    def test_contiguous_both_ends(self):
        good = [False, True, True, True, True, True, True, False, True]
        self.assertEqual(div.contiguous(self.freqs, good, 3.2e9), (2.9e9, 3.4e9))
        self.assertEqual(div.contiguous(self.freqs, good[::-1], 3.2e9), (3.0e9, 3.5e9))

    def test_nearest_period_holds_the_centre(self):
        good = [True] * 9
        self.assertEqual(div.contiguous(self.freqs, good, 3.23e9), (2.8e9, 3.6e9))
        good[4] = False
        self.assertIsNone(div.contiguous(self.freqs, good, 3.21e9))
        self.assertEqual(div.contiguous(self.freqs, good, 3.27e9), (3.3e9, 3.6e9))

    def test_garbled(self):
        with self.assertRaises(ValueError):
            div.contiguous(self.freqs, [True] * 8, 3.2e9)
        with self.assertRaises(ValueError):
            div.contiguous(self.freqs[::-1], [True] * 9, 3.2e9)
        with self.assertRaises(ValueError):
            div.contiguous([], [], 3.2e9)


class Retiming(unittest.TestCase):
    def test_setup_and_hold_slack(self):
        clock = np.array([0.0, 1e-9, 2e-9])
        self.assertAlmostEqual(div.slacks([0.8e-9], clock, 30e-12)[0], 170e-12)
        self.assertAlmostEqual(div.slacks([1.1e-9], clock, 30e-12)[0], 130e-12)
        self.assertAlmostEqual(div.slacks([1.1e-9], clock, -30e-12)[0], 70e-12)

    def test_worst_in_both_orders(self):
        clock = np.array([0.0, 1e-9, 2e-9, 3e-9])
        data = [0.5e-9, 1.95e-9, 2.5e-9]
        for order in (data, data[::-1]):
            self.assertAlmostEqual(min(div.slacks(order, clock, 0.0)), 50e-12)

    def test_flip_point(self):
        skews = [-20e-12, -10e-12, 0.0, 10e-12, 20e-12]
        self.assertAlmostEqual(div.flip_point(skews, [False, False, True, True, True]), -5e-12)
        self.assertAlmostEqual(div.flip_point(skews, [False, False, False, False, True]), 15e-12)

    def test_flip_point_garbled(self):
        skews = [-20e-12, -10e-12, 0.0, 10e-12]
        for captured in ([True, False, True, True], [False, False, False, False],
                         [True, True, True, True], [False, True]):
            with self.assertRaises(ValueError):
                div.flip_point(skews, captured)


if __name__ == "__main__":
    unittest.main()
