import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pump  # noqa: E402
import spe  # noqa: E402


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


if __name__ == "__main__":
    unittest.main()
