import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pump  # noqa: E402
import spe  # noqa: E402

sys.path.insert(0, os.path.join(ROOT, "tests"))
from test_pump import VDD, synthetic  # noqa: E402


class StaticPhaseError(unittest.TestCase):
    def test_far_edge_plus_pump(self):
        self.assertAlmostEqual(spe.static_phase_error(-1.0, 0.5, 2.0), 3.0)

    def test_both_orders_of_the_far_edge(self):
        self.assertAlmostEqual(spe.static_phase_error(-4.0, 1.0, 0.0), 4.0)
        self.assertAlmostEqual(spe.static_phase_error(-1.0, 4.0, 0.0), 4.0)

    def test_sign_of_the_pump_does_not_cancel(self):
        self.assertAlmostEqual(spe.static_phase_error(2.0, 3.0, -3.0), 6.0)
        self.assertAlmostEqual(spe.static_phase_error(-3.0, -2.0, 3.0), 6.0)

    def test_empty_bracket_fails(self):
        with self.assertRaises(pump.BenchError):
            spe.static_phase_error(1.0, 1.0, 0.0)
        with self.assertRaises(pump.BenchError):
            spe.static_phase_error(2.0, 1.0, 0.0)


class Staircase(unittest.TestCase):
    def test_spans_both_signs_to_100_ps(self):
        order = pump.staircase(spe.STEPS_PS)
        self.assertEqual((min(order), max(order)), (-100.0, 100.0))
        self.assertEqual(order[-1], 0.0)

    def test_cycles_after_the_short_warm_up(self):
        skews = [100.0, -100.0, 0.5, 0.0]
        charges = [30.0, -80.0, -1.5, -2.0]
        decisions = [0, 1, 0, 1]
        data = synthetic(skews, charges, decisions, warm=spe.WARM_CYCLES)
        found = pump.cycles(data, VDD, skews, warm=spe.WARM_CYCLES)
        self.assertTrue(np.allclose(found[0], skews, atol=0.01))
        self.assertTrue(np.allclose(found[1], charges, atol=0.2))
        self.assertEqual(found[2], decisions)
        with self.assertRaises(pump.BenchError):
            pump.cycles(data, VDD, skews, warm=spe.WARM_CYCLES + 2)


if __name__ == "__main__":
    unittest.main()
