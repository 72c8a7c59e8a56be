import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import crossing  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def growing(t0=10e-9, tau=1e-9, final=1.0, f=3.2e9, step=3e-12, stop=40e-9):
    t = np.arange(0.0, stop, step)
    return t, final / (1.0 + np.exp(-(t - t0) / tau)) * np.sin(2 * np.pi * f * t)


class Startup(unittest.TestCase):
    def test_known_growth(self):
        t, vd = growing()
        grown, swing = crossing.startup(t, vd, 0.0)
        self.assertAlmostEqual(grown / (10e-9 + 1e-9 * np.log(9)), 1.0, delta=0.04)
        self.assertAlmostEqual(swing, 1.0, delta=0.01)

    def test_slower_growth_reads_later(self):
        fast, _ = crossing.startup(*growing(tau=0.5e-9), 0.0)
        slow, _ = crossing.startup(*growing(tau=2e-9), 0.0)
        self.assertGreater(slow - fast, 2e-9)

    def test_decaying_tank_did_not_start(self):
        t = np.arange(0.0, 40e-9, 3e-12)
        vd = 0.5 * np.exp(-t / 5e-9) * np.sin(2 * np.pi * 3.2e9 * t)
        grown, swing = crossing.startup(t, vd, 0.0)
        self.assertIsNone(grown)
        self.assertLess(swing, 0.01)

    def test_still_growing_did_not_start(self):
        t, vd = growing(t0=38e-9, tau=2e-9)
        self.assertIsNone(crossing.startup(t, vd, 0.0)[0])

    def test_garbled(self):
        t, vd = growing()
        vd[500] = np.nan
        with self.assertRaises(ValueError):
            crossing.startup(t, vd, 0.0)


class Counts(unittest.TestCase):
    def test_known_counts(self):
        clock = np.arange(1, 200) * 0.3e-9
        divided = np.array([0.15e-9, 0.15e-9 + 32 * 0.3e-9, 0.15e-9 + 65 * 0.3e-9])
        self.assertEqual(crossing.period_counts(clock, divided), [32, 33])

    def test_too_few_edges(self):
        with self.assertRaises(ValueError):
            crossing.period_counts(np.arange(1, 50) * 0.3e-9, np.array([1e-9]))


class DutyError(unittest.TestCase):
    def test_worst_either_side_and_order(self):
        self.assertAlmostEqual(crossing.duty_error([49.0, 52.5, 50.2]), 2.5)
        self.assertAlmostEqual(crossing.duty_error([50.2, 47.0, 51.0]), 3.0)
        self.assertAlmostEqual(crossing.duty_error([47.0, 50.2, 51.0][::-1]), 3.0)

    def test_missing_or_garbled(self):
        with self.assertRaises(ValueError):
            crossing.duty_error([])
        with self.assertRaises(ValueError):
            crossing.duty_error([50.0, float("nan")])

    def test_waveform_file_cut_short(self):
        with self.assertRaises(RuntimeError):
            crossing.load(CASES, "vco_short", 2, 40e-9)


class BiasOperatingPoint(unittest.TestCase):
    PRINTED = ("v(xbias.vgn) = 8.4636455491e-01\n"
               "v(xbias.vgp) = 3.0839872502e-01\n"
               "v(xbias.vgr) = 5.9573440531e-01\n"
               "v(xbias.x) = 8.5360065324e-01\n"
               "v(xbias.oa) = 6.7840116594e-01\n")

    def test_every_node_read(self):
        nodes = crossing.parse_bias("Note: Dynamic gmin stepping completed\n" + self.PRINTED)
        self.assertEqual(set(nodes), set(crossing.BIAS_NODES))
        self.assertAlmostEqual(nodes["vgp"], 0.30839872502)
        self.assertAlmostEqual(nodes["x"], 0.85360065324)

    def test_missing_node_fails(self):
        cut = "\n".join(self.PRINTED.splitlines()[:3])
        with self.assertRaisesRegex(RuntimeError, "x, oa"):
            crossing.parse_bias(cut)

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            crossing.parse_bias(self.PRINTED.replace("8.5360065324e-01", "8.53x"))

    def test_deck_prints_what_is_parsed(self):
        text = crossing.bias_deck("h.spice", "n.spice")
        for node in crossing.BIAS_NODES:
            self.assertIn(f"v(xbias.{node})", text)
        self.assertIn("\nop\n", text)


if __name__ == "__main__":
    unittest.main()
