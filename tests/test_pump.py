import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pump  # noqa: E402

VDD = 1.8


def pulse_with_ramps(time, start, edge=40e-12):
    rise = np.clip((time - start) / edge, 0.0, 1.0)
    fall = np.clip((time - start - pump.PERIOD / 2) / edge, 0.0, 1.0)
    return rise - fall


def synthetic(skews_ps, charges_fc, decisions, step=1e-12, warm=pump.WARM_CYCLES):
    """Waveforms of the bench's four columns with a known skew, charge and decision every cycle."""
    all_skews = [0.0] * warm + list(skews_ps)
    all_charges = [0.0] * warm + list(charges_fc)
    all_decisions = [0] * warm + list(decisions)
    stop = (len(all_skews) + 0.5) * pump.PERIOD
    time = np.arange(0.0, stop, step)
    ref = np.zeros_like(time)
    div = np.zeros_like(time)
    early = np.zeros_like(time)
    current = np.zeros_like(time)
    for cycle, (skew, charge, decision) in enumerate(zip(all_skews, all_charges, all_decisions)):
        start = (cycle + 0.5) * pump.PERIOD
        ref += VDD * pulse_with_ramps(time, start)
        div += VDD * pulse_with_ramps(time, start + skew * 1e-12)
        early[(time >= start + 0.3e-9) & (time < start + pump.PERIOD + 0.3e-9)] = VDD * decision
        pulse = (time >= start) & (time < start + 0.5e-9)
        current[pulse] = charge * 1e-15 / 0.5e-9
    return np.column_stack([time, ref, div, early, current])


def with_out(data, skews_ps, bumps_v, level=0.9, warm=pump.WARM_CYCLES):
    """data with an out column: level, plus a bump of bumps_v in the 1 ns after each cycle's edge."""
    time = data[:, 0]
    out = np.full_like(time, level)
    for cycle, (skew, bump) in enumerate(zip(skews_ps, bumps_v)):
        start = (cycle + warm + 0.5) * pump.PERIOD + min(skew, 0.0) * 1e-12
        out[(time >= start + 0.3e-9) & (time < start + 0.8e-9)] += bump
    return np.column_stack([data, out])


class Staircase(unittest.TestCase):
    def test_widest_pair_first_and_zero_last(self):
        order = pump.staircase([0, 1, 4, 2])
        self.assertEqual(order, [4.0, -4.0, -2.0, 2.0, 1.0, -1.0, 0.0])

    def test_every_step_once_each_sign(self):
        order = pump.staircase(pump.FINE_STEPS_PS)
        self.assertEqual(len(order), 2 * (len(pump.FINE_STEPS_PS) - 1) + 1)
        self.assertEqual(sorted(order), sorted({s * sign for s in pump.FINE_STEPS_PS for sign in (1, -1)}))


class Crossings(unittest.TestCase):
    def test_rising_and_falling_on_a_ramp(self):
        time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        signal = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
        self.assertTrue(np.allclose(pump.crossings(time, signal, 0.5), [0.5]))
        self.assertTrue(np.allclose(pump.crossings(time, signal, 0.5, rising=False), [3.5]))
        self.assertTrue(np.allclose(pump.crossings(time, signal, 1.5), [1.5]))

    def test_unequal_arrays_fail(self):
        with self.assertRaises(pump.BenchError):
            pump.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


class Bracket(unittest.TestCase):
    def test_clean_flip(self):
        skews = [3.0, -3.0, -1.0, 1.0, 0.0]
        decisions = [0, 1, 1, 0, 0]
        self.assertEqual(pump.bracket(skews, decisions), (-1.0, 0.0))

    def test_sign_of_early(self):
        # early = 1 means div came first, which is the negative side
        skews = [-2.0, 2.0, -1.0, 1.0]
        self.assertEqual(pump.bracket(skews, [1, 0, 1, 0]), (-1.0, 1.0))
        with self.assertRaises(pump.BenchError):
            pump.bracket(skews, [0, 1, 0, 1])

    def test_inconsistent_decisions_widen_the_bracket(self):
        skews = [-4.0, -2.0, -1.0, 0.0, 1.0, 2.0, 4.0]
        decisions = [1, 1, 0, 1, 0, 0, 0]
        self.assertEqual(pump.bracket(skews, decisions), (-2.0, 1.0))
        decisions = [1, 1, 1, None, 0, 0, 0]
        self.assertEqual(pump.bracket(skews, decisions), (-1.0, 1.0))

    def test_order_does_not_matter(self):
        skews = [-4.0, -2.0, -1.0, 0.0, 1.0, 2.0, 4.0]
        decisions = [1, 1, 1, 0, 0, 0, 0]
        self.assertEqual(pump.bracket(skews[::-1], decisions[::-1]), (-1.0, 0.0))

    def test_balance_outside_the_staircase_fails(self):
        with self.assertRaises(pump.BenchError):
            pump.bracket([-1.0, 0.0, 1.0], [1, 1, 1])
        with self.assertRaises(pump.BenchError):
            pump.bracket([-1.0, 0.0, 1.0], [0, 0, 0])

    def test_garbled_decisions_fail(self):
        with self.assertRaises(pump.BenchError):
            pump.bracket([-1.0, 1.0], [1, 0.5])
        with self.assertRaises(pump.BenchError):
            pump.bracket([-1.0, 1.0], [1])
        with self.assertRaises(pump.BenchError):
            pump.bracket([], [])


class ZeroSkew(unittest.TestCase):
    def test_line_with_known_zero(self):
        skews = np.array([-10.0, -5.0, 0.0, 5.0, 10.0])
        zero, slope = pump.zero_skew(skews, 0.45 * (skews - 2.5))
        self.assertAlmostEqual(zero, 2.5, places=9)
        self.assertAlmostEqual(slope, 0.45, places=9)

    def test_zero_outside_the_points_fails(self):
        skews = np.array([-4.0, -1.0, 2.0])
        with self.assertRaises(pump.BenchError):
            pump.zero_skew(skews, 0.5 * (skews + 12.0))
        with self.assertRaises(pump.BenchError):
            pump.zero_skew(skews, 0.5 * (skews - 12.0))

    def test_far_zero_between_wide_steps(self):
        skews = np.array([-100.0, -60.0, -35.0, -20.0, -1.0, 0.0, 1.0, 20.0, 35.0, 60.0, 100.0])
        for truth in (-48.0, 48.0, -80.0, 80.0):
            zero, slope = pump.zero_skew(skews, 0.55 * (skews - truth))
            self.assertAlmostEqual(zero, truth, places=9)
            self.assertAlmostEqual(slope, 0.55, places=9)

    def test_fit_is_local_to_the_zero(self):
        # a bent line: the points near +48 ps alone set the zero
        skews = np.array([-100.0, -60.0, -35.0, -20.0, 0.0, 20.0, 35.0, 60.0, 100.0])
        charges = 0.5 * (skews - 48.0)
        charges[skews < 0] += 0.01 * skews[skews < 0] ** 2
        zero, _ = pump.zero_skew(skews, charges)
        self.assertAlmostEqual(zero, 48.0, places=9)

    def test_input_order_does_not_matter(self):
        skews = np.array([60.0, -35.0, 100.0, 0.0, 35.0, -60.0])
        charges = 0.5 * (skews - 42.0)
        self.assertAlmostEqual(pump.zero_skew(skews, charges)[0], 42.0, places=9)
        self.assertAlmostEqual(pump.zero_skew(skews[::-1], charges[::-1])[0], 42.0, places=9)

    def test_points_beyond_the_span_are_left_out(self):
        skews = np.array([-40.0, -1.0, 0.0, 1.0, 40.0])
        charges = 0.5 * skews
        charges[0] = 100.0
        zero, _ = pump.zero_skew(skews, charges, span=20.0)
        self.assertAlmostEqual(zero, 0.0, places=9)

    def test_falling_charge_fails(self):
        with self.assertRaises(pump.BenchError):
            pump.zero_skew([-1.0, 1.0], [1.0, -1.0])

    def test_missing_or_garbled_input_fails(self):
        with self.assertRaises(pump.BenchError):
            pump.zero_skew([0.0, 0.0], [1.0, 2.0])
        with self.assertRaises(pump.BenchError):
            pump.zero_skew([-1.0, 1.0], [1.0, float("nan")])
        with self.assertRaises(pump.BenchError):
            pump.zero_skew([-1.0, 1.0, 2.0], [1.0, 2.0])
        with self.assertRaises(pump.BenchError):
            pump.zero_skew([], [])
        with self.assertRaises(pump.BenchError):
            pump.zero_skew([[-1.0, 1.0]], [[-1.0, 1.0]])


class Cycles(unittest.TestCase):
    def test_known_skew_charge_and_decision(self):
        skews = [-6.0, 6.0, 0.0]
        charges = [-3.0, 2.5, 0.25]
        decisions = [1, 0, 1]
        data = synthetic(skews, charges, decisions)
        found_skews, found_charges, found_decisions = pump.cycles(data, VDD, skews)
        self.assertTrue(np.allclose(found_skews, skews, atol=0.01))
        self.assertTrue(np.allclose(found_charges, charges, atol=0.01))
        self.assertEqual(found_decisions, decisions)

    def test_missing_edge_fails(self):
        skews = [-6.0, 6.0, 0.0]
        data = synthetic(skews, [0.0, 0.0, 0.0], [1, 0, 1])
        with self.assertRaises(pump.BenchError):
            pump.cycles(data, VDD, skews + [1.0])

    def test_garbled_file_fails(self):
        with self.assertRaises((pump.BenchError, ValueError)):
            pump.read_data(os.path.join(ROOT, "tests", "cases", "pump_garbled.txt"))
        with self.assertRaises(pump.BenchError):
            pump.read_data(os.path.join(ROOT, "tests", "cases", "no_such_file.txt"))


class Excursion(unittest.TestCase):
    def test_largest_swing_either_sign(self):
        skews = [-6.0, 6.0, 0.0]
        data = synthetic(skews, [0.0, 0.0, 0.0], [1, 0, 1])
        self.assertAlmostEqual(pump.excursion(with_out(data, skews, [0.012, -0.035, 0.020]), VDD, skews), 0.035,
                               places=6)
        self.assertAlmostEqual(pump.excursion(with_out(data, skews, [0.035, -0.012, 0.020]), VDD, skews), 0.035,
                               places=6)

    def test_cycles_beyond_the_span_are_left_out(self):
        skews = [-40.0, 6.0, 0.0]
        data = synthetic(skews, [0.0, 0.0, 0.0], [1, 0, 1])
        self.assertAlmostEqual(pump.excursion(with_out(data, skews, [0.080, 0.010, 0.020]), VDD, skews), 0.020,
                               places=6)

    def test_missing_out_or_edge_fails(self):
        skews = [-6.0, 6.0, 0.0]
        data = synthetic(skews, [0.0, 0.0, 0.0], [1, 0, 1])
        with self.assertRaises(pump.BenchError):
            pump.excursion(data, VDD, skews)
        with self.assertRaises(pump.BenchError):
            pump.excursion(with_out(data, skews, [0.0, 0.0, 0.0]), VDD, skews + [1.0])
        wide = [-40.0, 40.0, 30.0]
        data = synthetic(wide, [0.0, 0.0, 0.0], [1, 0, 0])
        with self.assertRaises(pump.BenchError):
            pump.excursion(with_out(data, wide, [0.01, 0.01, 0.01]), VDD, wide)


class ReadData(unittest.TestCase):
    def test_column_count_is_checked(self):
        skews = [-6.0, 6.0, 0.0]
        data = synthetic(skews, [0.0, 0.0, 0.0], [1, 0, 1], step=20e-12)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "pump_filter.txt")
            np.savetxt(path, data, header="time ref div early current", comments="")
            self.assertEqual(pump.read_data(path).shape[1], 5)
            with self.assertRaises(pump.BenchError):
                pump.read_data(path, 6)


class Deck(unittest.TestCase):
    def test_filter_load_puts_out_on_vctl(self):
        text = pump.deck("header.spice", "cells.spice", [0.0], "data.txt", 5, load="filter")
        self.assertIn("Vsense out vctl 0", text)
        self.assertNotIn("Vhold", text)
        self.assertIn("wrdata data.txt v(ref) v(div) v(early) i(vsense) v(out)", text)

    def test_held_load_holds_out(self):
        text = pump.deck("header.spice", "cells.spice", [0.0], "data.txt", 5)
        self.assertIn("Vhold out 0 {vdd/2}", text)
        self.assertNotIn("Vsense", text)

    def test_unknown_load_fails(self):
        with self.assertRaises(pump.BenchError):
            pump.deck("header.spice", "cells.spice", [0.0], "data.txt", 5, load="open")


if __name__ == "__main__":
    unittest.main()
