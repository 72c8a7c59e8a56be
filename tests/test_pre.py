import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pre  # noqa: E402


def square(t, edges, width):
    """1 V pulses of `width` seconds from each edge."""
    out = np.zeros_like(t)
    for e in edges:
        out[(t >= e) & (t < e + width)] = 1.0
    return out


class Staircase(unittest.TestCase):
    def test_steps_of_one_output_period(self):
        points = pre.staircase(33)
        t = np.array([p[0] for p in points])
        phase = np.array([p[1] for p in points])
        cycles = np.diff(phase) / (2 * np.pi)
        self.assertTrue(np.allclose(cycles, 33.0))
        freqs = cycles / np.diff(t)
        self.assertAlmostEqual(freqs[0], pre.F_START, delta=1.0)
        steps = np.diff(freqs)
        self.assertTrue(np.all(steps <= pre.F_STEP + 1.0))
        self.assertAlmostEqual(freqs[-1], pre.F_START + pre.STEPS * pre.F_STEP, delta=1.0)


class Span(unittest.TestCase):
    def test_top_of_the_first_run(self):
        self.assertEqual(pre.top_of_span([2.8e9, 2.81e9, 2.82e9, 2.83e9], [True, True, False, True]), 2.81e9)

    def test_zero_when_the_first_period_miscounts(self):
        self.assertEqual(pre.top_of_span([2.8e9, 2.81e9], [False, True]), 0.0)

    def test_one_verdict_a_period(self):
        with self.assertRaises(ValueError):
            pre.top_of_span([2.8e9, 2.81e9], [True])


class Judge(unittest.TestCase):
    def test_counts_and_frequencies(self):
        f = 3.3e9
        t = np.linspace(0.0, 12 * 33 / f, 200000)
        phase = 2 * np.pi * f * t
        counts = [33, 33, 32, 33, 33, 33, 33, 33, 33, 33]
        edges = 50e-12 + np.concatenate([[0.0], np.cumsum(counts)]) / f
        out = square(t, edges, 5e-9) * 1.8
        freqs, good = pre.judge(t, phase, out, 1.8, 33, 0.0)
        self.assertEqual(list(good), [c == 33 for c in counts])
        self.assertTrue(np.allclose(freqs[good], f, rtol=1e-3))


class Wake(unittest.TestCase):
    def test_margin_to_the_sampling_edge(self):
        f = 3.2e9
        period = 1 / f
        t = np.linspace(0.0, 10e-9, 100001)
        phase = 2 * np.pi * f * t
        ck = square(t, np.arange(0.0, 10e-9, period), period / 2)
        # mc falls at 2.0 ns, vh reaches 90 % at 2.1 ns, q is high from 2.05 ns
        mc = np.where(t < 2.0e-9, 1.0, 0.0)
        vh = np.clip((t - 2.0e-9) / 0.1e-9, 0.0, 1.0) * 0.95 + 0.05 * (t < 2.0e-9)
        q = np.where(t > 2.05e-9, 1.0, 0.0)
        margin = pre.wake_margin(t, phase, ck, mc, q, vh, 1.0)
        sample = np.ceil(2.05e-9 / period + 1e-9) * period
        woke = 2.0e-9 + 0.9 / 0.95 * 0.1e-9
        self.assertAlmostEqual(margin, sample - woke, delta=1e-12)

    def test_no_fall_is_an_error(self):
        t = np.linspace(0.0, 1e-9, 101)
        with self.assertRaises(RuntimeError):
            pre.wake_margin(t, 2 * np.pi * 3e9 * t, t * 0, t * 0 + 1, t * 0, t * 0, 1.0)


class Modes(unittest.TestCase):
    def test_currents_from_the_log(self):
        log = "\n".join(f"{pre.mode_name(m, f)}          =  -1.5e-04 from=  2e-08 to=  4e-08"
                        for m, _, f in pre.MODES)
        currents = pre.mode_currents(log)
        self.assertEqual(sorted(currents), sorted(pre.mode_name(m, f) for m, _, f in pre.MODES))
        self.assertTrue(all(abs(v - 1.5e-4) < 1e-12 for v in currents.values()))

    def test_a_missing_measure_is_an_error(self):
        with self.assertRaises(RuntimeError):
            pre.mode_currents("i_div2_3g2 = -1e-4\n")


class Ratios(unittest.TestCase):
    def tearDown(self):
        os.environ.pop("KORCLK_PRE_RATIOS", None)

    def test_default_and_both(self):
        os.environ.pop("KORCLK_PRE_RATIOS", None)
        self.assertEqual(pre.ratios(), [33])
        os.environ["KORCLK_PRE_RATIOS"] = "33,32"
        self.assertEqual(pre.ratios(), [33, 32])

    def test_refused(self):
        for text in ("32", "33,31", "33,x", ""):
            os.environ["KORCLK_PRE_RATIOS"] = text
            with self.assertRaises(RuntimeError):
                pre.ratios()


if __name__ == "__main__":
    unittest.main()
