import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bias_start  # noqa: E402


def started(**changes):
    found = {}
    for case, start in (("a", 0.0), ("b", bias_start.EN_STEP)):
        for kind, current in (("v", 100e-6), ("c", 50e-6)):
            found[f"ib{kind}{case}"] = current
            found[f"ib{kind}{case}_earlier"] = current
            found[f"t{kind}{case}"] = start + 0.1e-6
    found.update(changes)
    return found


class Judge(unittest.TestCase):
    def test_times_from_each_start(self):
        figures = bias_start.judge("tt", started(tca=0.15e-6))
        self.assertAlmostEqual(figures["a"], 0.15e-6)
        self.assertAlmostEqual(figures["b"], 0.1e-6)

    def test_dead_bias_fails(self):
        with self.assertRaises(bias_start.StartError):
            bias_start.judge("tt", started(ibva=1e-9, ibva_earlier=1e-9))

    def test_drift_fails(self):
        with self.assertRaises(bias_start.StartError):
            bias_start.judge("tt", started(ibcb_earlier=49e-6))

    def test_late_start_fails(self):
        with self.assertRaises(bias_start.StartError):
            bias_start.judge("tt", started(tva=bias_start.EARLIER[0] + 1e-9))

    def test_ramp_and_step_must_agree(self):
        with self.assertRaises(bias_start.StartError):
            bias_start.judge("tt", started(ibvb=95e-6, ibvb_earlier=95e-6))


if __name__ == "__main__":
    unittest.main()
