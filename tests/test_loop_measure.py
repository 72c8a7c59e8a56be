import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import run  # noqa: E402

VDD = 1.8
BANK = os.path.join(ROOT, "cells", "fine_bank.spice")


def square(edges, t):
    """A 0/VDD clock with 20 ps ramps, rising at the given edges, high for 5 ns."""
    v = np.zeros_like(t)
    for e in edges:
        v = np.maximum(v, np.clip((t - e + 10e-12) / 20e-12, 0, 1) * np.clip((e + 5e-9 + 10e-12 - t) / 20e-12, 0, 1))
    return v * VDD


class Rising(unittest.TestCase):
    def test_ramp_crossing(self):
        t = np.array([0.0, 1e-9, 2e-9, 3e-9])
        v = np.array([0.0, 0.0, 1.8, 1.8])
        np.testing.assert_allclose(run.rising(t, v, 0.9), [1.5e-9], rtol=0, atol=1e-15)

    def test_falling_edge_is_not_rising(self):
        t = np.array([0.0, 1e-9, 2e-9, 3e-9])
        v = np.array([1.8, 1.8, 0.0, 0.0])
        self.assertEqual(len(run.rising(t, v, 0.9)), 0)

    def test_interpolates_off_grid(self):
        t = np.linspace(0, 10e-9, 1001)
        v = VDD / 2 * (1 + np.sin(2 * np.pi * 1e9 * (t - 0.3e-9)))
        got = run.rising(t, v, VDD / 2)
        np.testing.assert_allclose(got[:3], [0.3e-9, 1.3e-9, 2.3e-9], atol=0.2e-12)

    def test_garbled_waveform_fails(self):
        with self.assertRaises(run.RunError):
            run.rising([0, 1, 2], [0, float("nan"), 1.8], 0.9)
        with self.assertRaises(run.RunError):
            run.rising([0, 1, 2], [0, 1.8], 0.9)


def ramps(edges, t, rise):
    """A 0/VDD clock whose rising edges ramp linearly over `rise` (0 to 100 %), high for 5 ns."""
    v = np.zeros_like(t)
    for e in edges:
        v = np.maximum(v, np.clip((t - e) / rise, 0, 1) * np.clip((e + 5e-9 + 20e-12 - t) / 20e-12, 0, 1))
    return v * VDD


class DetectorEdges(unittest.TestCase):
    t = np.arange(0, 60e-9, 0.5e-12)
    edges = [5e-9 + 10e-9 * k for k in range(5)]

    def test_ten_to_ninety_of_a_ramp(self):
        got = run.rise_times(self.t, ramps(self.edges, self.t, 50e-12), VDD)
        self.assertEqual(len(got), 5)
        np.testing.assert_allclose(got, 40e-12, atol=0.2e-12)

    def test_only_edges_after_the_start(self):
        got = run.rise_times(self.t, ramps(self.edges, self.t, 50e-12), VDD, t_from=20e-9)
        self.assertEqual(len(got), 3)

    def test_mismatch_either_order(self):
        fast = run.rise_times(self.t, ramps(self.edges, self.t, 50e-12), VDD)
        slow = run.rise_times(self.t, ramps(self.edges, self.t, 75e-12), VDD)
        self.assertAlmostEqual(run.edge_mismatch_pct(fast, slow), 50.0, delta=0.5)
        self.assertAlmostEqual(run.edge_mismatch_pct(slow, fast), 50.0, delta=0.5)
        self.assertAlmostEqual(run.edge_mismatch_pct(fast, fast), 0.0, places=6)

    def test_too_few_edges_fail(self):
        flat = np.zeros_like(self.t)
        with self.assertRaises(run.RunError):
            run.edge_mismatch_pct(run.rise_times(self.t, flat, VDD),
                                  run.rise_times(self.t, ramps(self.edges, self.t, 50e-12), VDD))

    def test_garbled_wave_fails(self):
        v = ramps(self.edges, self.t, 50e-12)
        v[100] = np.nan
        with self.assertRaises(run.RunError):
            run.rise_times(self.t, v, VDD)


class DetectorGap(unittest.TestCase):
    ICP = 450e-6
    EDGES = 10e-9 + 10e-9 * np.arange(20)

    def current(self, up_ps, dn_ps, offset_a=0.0, ripple_a=0.0):
        """Up and down pulses at each edge (up first, 400 ps of reset overlap), plus a constant and a
        3.2 GHz ripple between them, on a 1 ps grid."""
        t = np.arange(0, 215e-9, 1e-12)
        i = np.full_like(t, offset_a) + ripple_a * np.sin(2 * np.pi * 3.2e9 * t)
        for e in self.EDGES + 0.5e-12:
            i += self.ICP * ((t >= e) & (t < e + (up_ps + 400) * 1e-12))
            i -= self.ICP * ((t >= e) & (t < e + (dn_ps + 400) * 1e-12))
        return t, i

    def test_pulse_charge_over_slope(self):
        t, i = self.current(12.0, 0.0)
        gap, mean = run.detector_gap(t, i, self.EDGES, self.ICP, 32)
        self.assertAlmostEqual(gap * 1e12, 12.0, delta=0.05)
        self.assertAlmostEqual(mean * 1e6, 0.54, delta=0.01)

    def test_sign_follows_the_net_pulse(self):
        t, i = self.current(0.0, 7.0)
        gap, _ = run.detector_gap(t, i, self.EDGES, self.ICP, 32)
        self.assertAlmostEqual(gap * 1e12, -7.0, delta=0.05)

    def test_current_between_pulses_is_left_out(self):
        t, i = self.current(3.0, 0.0, offset_a=-2.5e-6, ripple_a=20e-6)
        gap, mean = run.detector_gap(t, i, self.EDGES, self.ICP, 32)
        self.assertAlmostEqual(gap * 1e12, 3.0, delta=0.1)
        self.assertLess(mean, -2e-6)

    def test_missing_or_garbled_input_fails(self):
        t, i = self.current(3.0, 0.0)
        i[100] = float("nan")
        for args in ((t, i, self.EDGES, self.ICP), (t[:10], i[:10], self.EDGES, self.ICP),
                     (t, np.zeros(5), self.EDGES, self.ICP), (t, i * 0, self.EDGES[:1], self.ICP),
                     (t, i * 0, self.EDGES, 0.0)):
            with self.assertRaises(run.RunError):
                run.detector_gap(*args, 32)


class ForcedPoints(unittest.TestCase):
    def times(self, lines):
        text = " ".join(ln.lstrip("+") for ln in lines if ln.startswith(("Vgrid", "+")))
        words = text.replace("Vgrid grid 0 PWL(", "").replace(")", "").split()
        return np.array([float(x) for x in words[0::2]]), np.array([float(x) for x in words[1::2]])

    def test_ruler_around_edges_and_pulses(self):
        centres = [100e-9, 110e-9]
        t, v = self.times(run.forced_points(centres, 100e-12))
        self.assertTrue(np.all(np.diff(t) > 0))
        for c in centres:
            near = t[(t >= c - 100e-12 - 1e-15) & (t <= c + 100e-12 + 1e-15)]
            self.assertEqual(len(near), 41)
            self.assertLessEqual(np.diff(near).max(), 5e-12 + 1e-18)
            pulse = t[(t > c + 100e-12) & (t <= c + run.PULSE_END_S + 1e-15)]
            self.assertLessEqual(np.diff(pulse).max(), run.PULSE_STEP_S + 1e-18)
            self.assertGreater(len(pulse), (run.PULSE_END_S - 100e-12) / run.PULSE_STEP_S - 1)
            self.assertAlmostEqual(pulse[-1], c + run.PULSE_END_S, delta=1e-15)
        # the corners alternate, so each one is a breakpoint
        self.assertTrue(np.all(v[1:] != v[:-1]))

    def test_points_before_zero_are_dropped(self):
        t, _ = self.times(run.forced_points([50e-12], 100e-12))
        self.assertGreater(t[1], 0)

    def test_finer_ruler(self):
        t, _ = self.times(run.forced_points([100e-9], 100e-12, 2.5e-12, 5e-12))
        near = t[(t >= 100e-9 - 100e-12 - 1e-15) & (t <= 100e-9 + 100e-12 + 1e-15)]
        self.assertEqual(len(near), 81)
        pulse = t[t > 100e-9 + 100e-12]
        self.assertLessEqual(np.diff(pulse).max(), 5e-12 + 1e-18)
        self.assertAlmostEqual(pulse[-1], 100e-9 + run.PULSE_END_S, delta=1e-15)

    def test_every_refinement_is_finer(self):
        rulers = run.CONVERGE_RULERS
        self.assertIs(rulers[0], run.RULER)
        for a, b in zip(rulers, rulers[1:]):
            self.assertLessEqual(b["grid_s"], a["grid_s"])
            self.assertLess(b["pulse_s"], a["pulse_s"])
            self.assertLess(float(b["max_step"].rstrip("p")), float(a["max_step"].rstrip("p")))


class ConvergedCount(unittest.TestCase):
    def test_first_agreeing_pair(self):
        self.assertEqual(run.converged_count([12, 12]), 12)
        self.assertEqual(run.converged_count([13, 11, 11]), 11)
        self.assertEqual(run.converged_count([11, 13, 13]), 13)

    def test_moving_count_has_none(self):
        self.assertIsNone(run.converged_count([12, 11, 12]))
        self.assertIsNone(run.converged_count([12]))
        self.assertIsNone(run.converged_count([]))


class PhaseErrors(unittest.TestCase):
    def waves(self, lag_ps):
        t = np.arange(0, 60e-9, 2e-12)
        ref = [5e-9 + k * 10e-9 for k in range(5)]
        div = [x + lag_ps * 1e-12 for x in ref]
        return {"time": t, "refd": square(ref, t), "divd": square(div, t)}

    def test_late_divider_is_positive(self):
        times, errs, _ = run.phase_errors(self.waves(20.0), VDD, 4e-9)
        self.assertEqual(len(errs), 5)
        np.testing.assert_allclose(errs * 1e12, 20.0, atol=0.05)

    def test_early_divider_is_negative(self):
        _, errs, _ = run.phase_errors(self.waves(-35.0), VDD, 4e-9)
        np.testing.assert_allclose(errs * 1e12, -35.0, atol=0.05)

    def test_slip_fails(self):
        t = np.arange(0, 40e-9, 2e-12)
        w = {"time": t, "refd": square([5e-9, 15e-9, 25e-9], t), "divd": square([5e-9], t)}
        with self.assertRaises(run.RunError):
            run.phase_errors(w, VDD, 4e-9)


class Settle(unittest.TestCase):
    def test_known_cycles(self):
        errs = np.concatenate(([50.0, 30.0, 12.0, 7.0], np.full(60, 1.0)))
        cycles, settled = run.settle(errs)
        self.assertEqual(cycles, 4)
        self.assertAlmostEqual(settled, 1.0)

    def test_late_excursion_counts_in_either_direction(self):
        base = np.full(80, -2.0)
        for sign in (1.0, -1.0):
            errs = base.copy()
            errs[0] = 40.0 * sign
            errs[20] = -2.0 + 6.0 * sign
            self.assertEqual(run.settle(errs)[0], 21)

    def test_too_short_or_garbled_fails(self):
        with self.assertRaises(run.RunError):
            run.settle(np.ones(20))
        with self.assertRaises(run.RunError):
            run.settle(np.concatenate((np.ones(60), [np.nan])))


class LockFigures(unittest.TestCase):
    def inputs(self, settled=3.0, share=0.5, drift=0.05, period=10e-9):
        errs = np.concatenate(([50.0, 20.0], np.full(100, settled)))
        decisions = (np.arange(100) % 10 < share * 10).astype(int)
        codes = np.array([130.0, 130.0 + drift])
        return errs, codes, decisions, np.full(49, period)

    def test_locked(self):
        fig = run.lock_figures(*self.inputs())
        self.assertTrue(fig["locked"])
        self.assertAlmostEqual(fig["early_share_pct"], 50.0)
        self.assertAlmostEqual(fig["settled_error_ps"], 3.0)
        self.assertAlmostEqual(fig["code_drift_lsb"], 0.05)

    def test_each_condition_unlocks(self):
        for kwargs in (dict(drift=0.15), dict(share=0.9), dict(share=0.1), dict(settled=-31.0),
                       dict(settled=31.0), dict(period=10.01e-9)):
            with self.subTest(**kwargs):
                self.assertFalse(run.lock_figures(*self.inputs(**kwargs))["locked"])

    def test_drift_either_way(self):
        up = run.lock_figures(*self.inputs(drift=0.3))
        down = run.lock_figures(*self.inputs(drift=-0.3))
        self.assertAlmostEqual(up["code_drift_lsb"], 0.3)
        self.assertAlmostEqual(down["code_drift_lsb"], 0.3)

    def test_missing_input_fails(self):
        errs, codes, decisions, periods = self.inputs()
        with self.assertRaises(run.RunError):
            run.lock_figures(errs[:30], codes, decisions, periods)
        with self.assertRaises(run.RunError):
            run.lock_figures(errs, codes, decisions, periods[:3])


class SignFigures(unittest.TestCase):
    def figure(self, text, name):
        for line in text.splitlines():
            if line.startswith(name + " = "):
                return float(line.split("=")[1])
        self.fail(f"{name} not printed")

    def test_gap_closing(self):
        text = run.sign_figures({"up": 108.0, "down": 92.0},
                                {"up": np.full(10, 101.0), "down": np.full(10, 99.0)})
        self.assertAlmostEqual(self.figure(text, "sign_gap_closed_pct"), 87.5)

    def test_inverted_sense_is_negative(self):
        text = run.sign_figures({"down": 92.0, "up": 108.0},
                                {"down": np.full(10, 85.0), "up": np.full(10, 115.0)})
        self.assertAlmostEqual(self.figure(text, "sign_gap_closed_pct"), -87.5)

    def test_swapped_runs_fail(self):
        with self.assertRaises(run.RunError):
            run.sign_figures({"up": 92.0, "down": 108.0}, {"up": np.ones(10), "down": np.ones(10)})
        with self.assertRaises(run.RunError):
            run.sign_figures({"up": 108.0}, {"up": np.ones(10)})
        with self.assertRaises(run.RunError):
            run.sign_figures({"up": 108.0, "down": 92.0}, {"up": np.ones(2), "down": np.ones(10)})


class TenCycle(unittest.TestCase):
    def test_counts(self):
        ck = np.arange(0, 30e-9, 10e-9 / 32) + 1e-12
        self.assertEqual(run.vco_counts(ck, [0.0, 10e-9, 20e-9]), [32, 32])

    def test_faults(self):
        good = run.ten_figures(33, [33] * 9, {"late": 1e-15, "early": -1e-15}, {"late": 0.004, "early": -0.004})
        self.assertEqual(good, (0, 0))
        swapped = run.ten_figures(32, [32] * 8 + [33], {"late": -1e-15, "early": 1e-15},
                                  {"late": 0.004, "early": 0.0})
        self.assertEqual(swapped, (1, 3))
        with self.assertRaises(run.RunError):
            run.ten_figures(32, [32] * 3, {"late": 1.0, "early": -1.0}, {"late": 1.0, "early": -1.0})

    def test_cycle_means(self):
        t = np.linspace(0, 20e-9, 2001)
        v = np.where(t < 10e-9, 0.9, 1.1) + 0.035 * np.sin(2 * np.pi * 3.2e9 * t)
        np.testing.assert_allclose(run.cycle_means(t, v, [0.0, 10e-9, 20e-9]), [0.9, 1.1], atol=2e-3)

    def test_ripple_ignores_pump_pulses(self):
        t = np.linspace(0, 30e-9, 30001)
        v = 0.9 + 0.035 * np.sin(2 * np.pi * 3.2e9 * t)
        v = v + np.where((t % 10e-9) < 0.5e-9, 0.2, 0.0)
        self.assertAlmostEqual(run.ripple(t, v, [0.0, 10e-9]), 0.070, delta=0.002)
        self.assertAlmostEqual(run.ripple(t, 0.9 + 0.5 * (v - 0.9), [0.0, 10e-9]), 0.035, delta=0.002)

    def test_ripple_without_cycles_fails(self):
        t = np.linspace(0, 1e-9, 100)
        with self.assertRaises(run.RunError):
            run.ripple(t, np.zeros_like(t), [0.5e-9])

    def test_decisions(self):
        t = np.array([0.0, 1e-9, 3e-9, 11e-9, 13e-9, 20e-9])
        early = np.array([0.0, 0.0, 1.8, 1.8, 0.0, 0.0])
        self.assertEqual(list(run.early_decisions(t, early, [0.0, 10e-9], VDD)), [1, 0])


class Preset(unittest.TestCase):
    def test_taken(self):
        run.check_preset({"code": np.array([118.826171875, 118.834])}, 118.8262)

    def test_missed_either_way(self):
        for first in (128.0, 118.81):
            with self.subTest(first=first):
                with self.assertRaises(run.RunError):
                    run.check_preset({"code": np.array([first])}, 118.8262)
        with self.assertRaises(run.RunError):
            run.check_preset({"code": np.array([])}, 118.8262)


class FineBankReduction(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp()

    def reduce(self, path, lo, hi):
        e = {"netlist": path, "dir": self.dir}
        groups = run.reduce_fine_bank(e, lo, hi, "reduced.spice")
        return groups, open(e["netlist_run"]).read()

    def test_merge_counts_and_bits(self):
        groups, text = self.reduce(BANK, 100, 132)
        self.assertEqual(groups, {("outp", 1): 50, ("outn", 1): 50, ("outp", 0): 61, ("outn", 0): 61})
        self.assertIn("XMu_outp_1 t0d outp t0d vssa", text)
        self.assertIn("XMna_outn_0 t133b t133 vssa", text)
        self.assertEqual(text.count(" m=61"), 10)
        self.assertEqual(text.count("\nXMu1"), 33)
        self.assertIn("XMud dithd outn dithd", text)

    def bank_without(self, prefix):
        lines = [ln for ln in open(BANK).read().splitlines() if not ln.startswith(prefix)]
        path = os.path.join(self.dir, "bank.spice")
        with open(path, "w") as f:
            f.write("\n".join(lines) + "\n")
        return path

    def test_unit_without_driver_fails(self):
        with self.assertRaises(run.RunError):
            self.reduce(self.bank_without("XMnb7 "), 100, 132)

    def test_missing_bank_fails(self):
        with self.assertRaises(run.RunError):
            self.reduce(self.bank_without(".subckt fine_bank"), 100, 132)

    def test_window_check(self):
        e = {"window": (120, 140)}
        run.check_window(e, np.array([120.0, 141.9]))
        for codes in ([119.9, 130.0], [130.0, 142.0]):
            with self.assertRaises(run.RunError):
                run.check_window(e, np.array(codes))


def subckt_ports(path, name):
    words, inside = [], False
    for ln in open(path).read().splitlines():
        if ln.startswith(f".subckt {name} "):
            words, inside = ln.split()[2:], True
        elif inside and ln.startswith("+"):
            words += ln[1:].split()
        elif inside:
            return words
    return words


def instances(path, names):
    found = {}
    for ln in open(path).read().splitlines():
        words = ln.split(";")[0].split()
        if words and words[0] in names:
            found[words[0]] = words
    return found


class FittedVco(unittest.TestCase):
    def test_kvp_against_vctl(self):
        # 50 mV set either side of vmid, vmid pulled 12 mV toward vctl each time
        f = lambda v: 3.2e9 + 100e6 * (v - 0.9)
        runs = [(f(0.862), 250e-12, 0.862), (f(0.938), 251e-12, 0.938)]
        kvp, f_vmid = run.vctl_fit(runs, 0.9)
        self.assertAlmostEqual(kvp / 1e6, 100.0, places=6)
        self.assertAlmostEqual(f_vmid / 1e9, 3.2, places=9)
        kvp, f_vmid = run.vctl_fit(runs, 0.91)
        self.assertAlmostEqual(f_vmid / 1e6, 3201.0, places=6)

    def test_vctl_not_rising_fails(self):
        with self.assertRaises(run.RunError):
            run.vctl_fit([(3.19e9, 0.0, 0.9), (3.21e9, 0.0, 0.9)], 0.9)


class FittedDeck(unittest.TestCase):
    FITTED = os.path.join(ROOT, "model", "fitted_analog.spice")
    ANALOG = os.path.join(ROOT, "cells", "korclk_analog.spice")

    def test_ports(self):
        ports = subckt_ports(self.ANALOG, "korclk_analog")
        self.assertEqual(len(ports), len(run.PORTS))
        self.assertEqual(subckt_ports(self.FITTED, "korclk_analog"), ports)

    def test_transistor_blocks_as_in_the_top(self):
        names = ("Xbias", "Xrefbuf", "Xdref", "Xddiv", "Xpfd", "Xcp", "Xlf", "Xbb")
        top = instances(self.ANALOG, names)
        self.assertEqual(set(top), set(names))
        fitted = instances(self.FITTED, names)
        # the fitted deck reads the pump's current through an ammeter between out and vctl
        self.assertEqual(fitted["Xcp"][7], "cp_out")
        fitted["Xcp"][7] = "vctl"
        self.assertEqual(fitted, top)
        self.assertIn("Vcp_out cp_out vctl 0", open(self.FITTED).read())

    def test_deck_includes_kit_and_cells(self):
        e = dict(header="/h.spice", netlist="/n.spice", netlist_run="/reduced.spice", vdd=1.8, ndiv=33,
                 bv_f0=3.17e9, behav=dict(bv_kvp=1e8, bv_lsb=2.4e5, bv_vmid0=0.9, bv_tdiv=2.5e-10))
        text = "\n".join(run.deck_head("fitted", e, "t"))
        self.assertIn(".include /h.spice\n.include /n.spice\n", text)
        self.assertIn("model/fitted_analog.spice", text)
        self.assertIn("bv_vmid0=9.000000e-01", text)
        self.assertNotIn("bv_icp", text)


class OperatingPointFallback(unittest.TestCase):
    """run_spice reruns a KLU deck without KLU when ngspice fell back to its transient operating
    point, and fails when the sparse solver needs it too. A stand-in ngspice on PATH writes the log."""

    def run_with(self, fails_with, klu=True, analysis="tran 1p 1n", finishes=False):
        with tempfile.TemporaryDirectory() as folder:
            fake = os.path.join(folder, "ngspice")
            with open(fake, "w") as f:
                f.write("#!/bin/sh\n"
                        "deck=\"$2\"\n"
                        "echo run >> " + os.path.join(folder, "calls") + "\n"
                        f"if grep -q '{fails_with}' \"$deck\"; then echo 'Note: Transient op started';"
                        + (" echo 'Note: Transient op finished successfully';" if finishes else "") + " fi\n"
                        "echo 'ngspice done'\n")
            os.chmod(fake, 0o755)
            path = os.environ["PATH"]
            os.environ["PATH"] = folder + os.pathsep + path
            try:
                lines = ["* deck", ".options method=trap" + (" klu" if klu else ""), "R1 a 0 1k", ".control",
                         analysis, ".endc"]
                text = run.run_spice(lines, "deck", {"dir": folder})
                calls = open(os.path.join(folder, "calls")).read().count("run")
                deck = open(os.path.join(folder, "deck.sp")).read()
            finally:
                os.environ["PATH"] = path
        return text, calls, deck

    def test_klu_failure_reruns_sparse(self):
        text, calls, deck = self.run_with("method=trap klu")
        self.assertEqual(calls, 2)
        self.assertNotIn("klu", deck)
        self.assertNotIn("transient op", text.lower())

    def test_klu_success_runs_once(self):
        _, calls, deck = self.run_with("never in the deck")
        self.assertEqual(calls, 1)
        self.assertIn("klu", deck)

    def test_both_solvers_failing_is_an_error(self):
        with self.assertRaises(run.RunError):
            self.run_with("method=trap")

    def test_sparse_failure_reruns_klu(self):
        text, calls, deck = self.run_with("method=trap$", klu=False)
        self.assertEqual(calls, 2)
        self.assertIn("method=trap klu", deck)
        self.assertNotIn("transient op", text.lower())

    def test_noise_deck_accepts_a_finished_transient_op(self):
        text, calls, deck = self.run_with("method=trap$", klu=False, analysis="noise v(a) I1 dec 4 1e4 1e7",
                                          finishes=True)
        self.assertEqual(calls, 1)
        self.assertNotIn("klu", deck)

    def test_noise_deck_with_an_unfinished_transient_op_is_an_error(self):
        with self.assertRaises(run.RunError):
            self.run_with("method=trap$", klu=False, analysis="noise v(a) I1 dec 4 1e4 1e7")

    def test_oscillator_deck_reruns_even_when_the_transient_op_finished(self):
        _, calls, deck = self.run_with("method=trap$", klu=False, finishes=True)
        self.assertEqual(calls, 2)
        self.assertIn("klu", deck)


if __name__ == "__main__":
    unittest.main()
