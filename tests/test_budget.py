import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import budget  # noqa: E402
import loop_params  # noqa: E402

PLAN = loop_params.PLAN
# 10 kOhm split between R and vmid's source resistance, which carry the same current
PARAMS = dict(icp_a=PLAN["icp"], r_ohm=PLAN["r"] - 2.5e3, rmid_ohm=2.5e3, c2_f=PLAN["c2"], kvp_hz_per_v=PLAN["kvp"],
              f_lock_c64_hz=3.2e9 - 64 * PLAN["df_lsb"], f_lock_c192_hz=3.2e9 + 64 * PLAN["df_lsb"],
              div_delay_s=0.3e-9, pfd_reset_s=0.37e-9)
GRID = np.logspace(4, 9, 4000)


class Loop(unittest.TestCase):
    def test_matches_loop_equations(self):
        for k in (8, 3):
            ki = 2.0 ** -k
            tf = budget.loop_tf(PARAMS, 32, GRID, sigma_t=PLAN["sigma_t"], ki=ki, delays=False)
            known = loop_params.loop(32, PLAN["icp"], PLAN["r"], PLAN["c2"], PLAN["kvp"], PLAN["df_lsb"], ki,
                                     PLAN["sigma_t"], PLAN["f_ref"])
            self.assertAlmostEqual(budget.bandwidth(GRID, tf["closed"]) / 1e6, known["f3db_mhz"], delta=0.01 * known["f3db_mhz"])
            self.assertAlmostEqual(budget.peaking(tf["closed"]), known["peaking_db"], delta=0.02)

    def test_vmid_resistance_adds_to_r(self):
        tf = budget.loop_tf(dict(PARAMS, r_ohm=PLAN["r"]), 32, GRID, delays=False)
        known = loop_params.loop(32, PLAN["icp"], PLAN["r"] + 2.5e3, PLAN["c2"], PLAN["kvp"], PLAN["df_lsb"],
                                 2.0 ** -budget.KI_TRACK, PLAN["sigma_t"], PLAN["f_ref"])
        self.assertAlmostEqual(budget.bandwidth(GRID, tf["closed"]) / 1e6, known["f3db_mhz"], delta=0.01 * known["f3db_mhz"])
        with self.assertRaises(budget.BudgetError):
            budget.loop_tf({k: v for k, v in PARAMS.items() if k != "rmid_ohm"}, 32, GRID)

    def test_gain_moves_bandwidth(self):
        base = budget.bandwidth(GRID, budget.loop_tf(PARAMS, 32, GRID, delays=False)["closed"])
        double = budget.bandwidth(GRID, budget.loop_tf(dict(PARAMS, icp_a=2 * PARAMS["icp_a"]), 32, GRID, delays=False)["closed"])
        self.assertGreater(double / base, 1.6)

    def test_delays_add_peaking(self):
        plain = budget.peaking(budget.loop_tf(PARAMS, 32, GRID, delays=False)["closed"])
        delayed = budget.peaking(budget.loop_tf(PARAMS, 32, GRID, delays=True)["closed"])
        self.assertGreater(delayed, plain)

    def test_missing_parameter_fails(self):
        params = dict(PARAMS)
        del params["c2_f"]
        with self.assertRaises(budget.BudgetError):
            budget.loop_tf(params, 32, GRID)
        with self.assertRaises(budget.BudgetError):
            budget.loop_tf(PARAMS, 34, GRID)


class TrackingGear(unittest.TestCase):
    def test_reset_value_read_from_registers(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "regs.sv")
            with open(path, "w") as f:
                f.write("      ki_acq_p         <= 4'd2;\n      ki_trk_p         <= 4'd9;\n"
                        "        KI: {ki_trk_p, ki_acq_p} <= {clamp_ki(pwdata[7:4]), clamp_ki(pwdata[3:0])};\n")
            self.assertEqual(loop_params.tracking_ki_shift(path), 9)
            with open(path, "w") as f:
                f.write("      ki_trk_p <= ki_next;\n")
            with self.assertRaises(ValueError):
                loop_params.tracking_ki_shift(path)

    def test_budget_follows_registers(self):
        self.assertEqual(budget.KI_TRACK, loop_params.tracking_ki_shift())


class Integration(unittest.TestCase):
    def test_flat_spectrum(self):
        f = np.logspace(4, math.log10(5e7), 3000)
        rms = budget.integrate_rms(f, np.full_like(f, 1e-30))
        self.assertAlmostEqual(rms / math.sqrt(1e-30 * (5e7 - 1e4)), 1.0, places=6)

    def test_inverse_square_spectrum(self):
        f = np.logspace(3, 8, 20000)
        rms = budget.integrate_rms(f, 1e-20 / f ** 2)
        self.assertAlmostEqual(rms / math.sqrt(1e-20 * (1 / 1e4 - 1 / 5e7)), 1.0, places=3)

    def test_bad_spectra_fail(self):
        f = np.logspace(4, math.log10(5e7), 100)
        for psd in (-np.ones_like(f), np.full_like(f, np.nan), np.ones(50)):
            with self.assertRaises(budget.BudgetError):
                budget.integrate_rms(f, psd)
        with self.assertRaises(budget.BudgetError):
            budget.integrate_rms(np.logspace(5, 7, 100), np.ones(100))
        with self.assertRaises(budget.BudgetError):
            budget.integrate_rms(f[::-1], np.ones_like(f))

    def test_bandwidth_of_first_order(self):
        h = 1 / (1 + 1j * GRID / 3e6)
        # -3.000 dB, a hair below the corner's -3.01 dB
        self.assertAlmostEqual(budget.bandwidth(GRID, h) / (3e6 * math.sqrt(10 ** 0.3 - 1)), 1.0, places=4)
        with self.assertRaises(budget.BudgetError):
            budget.bandwidth(GRID, np.ones_like(GRID))

    def test_peaking(self):
        self.assertAlmostEqual(budget.peaking(np.array([1.0, 10 ** (1.2 / 20), 0.5])), 1.2, places=9)
        self.assertAlmostEqual(budget.peaking(np.array([10 ** (1.2 / 20), 1.0, 0.5])), 1.2, places=9)
        self.assertEqual(budget.peaking(np.array([0.9, 0.5])), 0.0)


class Sources(unittest.TestCase):
    def test_dsm_open_loop(self):
        # first-order modulator, 0.25 MHz unit at 50 MHz: LSB T / sqrt(12) of phase at the samples,
        # and two thirds of its power with the straight lines between them
        f = np.linspace(1.0, 100 / budget.T_LOGIC, 400000)
        rms = math.sqrt(np.trapezoid(budget.dsm_psd(f, 0.25e6, 3.2e9), f))
        self.assertAlmostEqual(rms * 1e12, 0.368, delta=0.004)

    def test_reference_floor(self):
        f = np.logspace(4, math.log10(5e7), 2000)
        rms = budget.integrate_rms(f, budget.reference_psd(f))
        expected = math.sqrt(2e-15 * (5e7 - 1e4)) / (2 * math.pi * 1e8)
        self.assertAlmostEqual(rms / expected, 1.0, places=6)
        self.assertAlmostEqual(budget.phase_noise_dbc(budget.reference_psd(np.array([1e6]))[0], 1e8), -150.0, places=6)

    def test_pump_duty_weighting(self):
        freq = np.logspace(4, math.log10(5e7), 16)
        r = PARAMS["r_ohm"] + PARAMS["rmid_ohm"]
        z2 = r ** 2 / (1 + (2 * math.pi * freq * r * PARAMS["c2_f"]) ** 2)
        white, flicker = 1e-24, 1e-18
        noise = dict(pump=dict(idle=dict(freq=freq, psd=np.full_like(freq, 1e-30)),
                               on=dict(freq=freq, psd=1e-30 + z2 * (white + flicker / freq))))
        f = freq[[0, 8]]
        duty = PARAMS["pfd_reset_s"] / 10e-9
        scale = (PARAMS["kvp_hz_per_v"] / 3.2e9) ** 2 / (2 * math.pi * f) ** 2
        volts = budget.vctl_psd(f, PARAMS, 32, noise) / scale
        expected = z2[[0, 8]] * (duty * white + duty ** 2 * (flicker / f - flicker / 5e7)) + 1e-30
        self.assertTrue(np.allclose(volts, expected, rtol=1e-6))

    def vco(self, h, low):
        freq = np.array([1e4, 1e5, 1e6, 1e7, 5e7])
        return budget.vco_psd(np.array([1e4, 1e6]), np.array(h),
                              dict(freq=freq, white=np.full(len(h), 4e-22), low=np.array([low(freq)] * len(h))))

    def test_vco_white(self):
        psd = self.vco([20.0, -20.0], lambda f: np.full_like(f, 1e-20))
        self.assertAlmostEqual(psd[1] / (400 * 4e-22 / (2 * math.pi * 1e6) ** 2), 1.0, places=9)

    def test_vco_flicker_needs_mean_isf(self):
        flicker = lambda f: 1e-20 + 1e-13 / f
        balanced = self.vco([20.0, -20.0], flicker)
        offset = self.vco([22.0, -18.0], flicker)
        white = 400 * 4e-22 / (2 * math.pi * 1e4) ** 2
        self.assertAlmostEqual(balanced[0] / white, 1.0, places=9)
        excess = 1e-13 / 1e4 - 1e-13 / 5e7
        expected = (404 * 4e-22 + 4.0 * excess) / (2 * math.pi * 1e4) ** 2
        self.assertAlmostEqual(offset[0] / expected, 1.0, places=6)

    def test_jitter_needs_noise_data(self):
        with self.assertRaises(budget.BudgetError):
            budget.jitter(dict(ndiv=32), PARAMS)


if __name__ == "__main__":
    unittest.main()
