import math
import os
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pump  # noqa: E402
import spur  # noqa: E402


class ToneAmplitude(unittest.TestCase):
    def ripple(self, amplitude, second=0.0, offset=0.9, step=0.1e-9):
        time = np.arange(0.0, 100e-9, step)
        signal = (offset + amplitude * np.sin(2 * np.pi * 100e6 * time + 0.7)
                  + second * np.cos(2 * np.pi * 200e6 * time))
        return time, signal

    def test_known_sinusoid(self):
        time, signal = self.ripple(3e-3, second=5e-3)
        found = spur.tone_amplitude(time, signal, 100e6, 20e-9, 5)
        self.assertAlmostEqual(found, 3e-3, delta=3e-5)

    def test_uneven_time_steps(self):
        time = np.sort(np.concatenate([np.linspace(0, 100e-9, 700), np.linspace(40e-9, 41e-9, 300)]))
        signal = 2e-3 * np.sin(2 * np.pi * 100e6 * time)
        self.assertAlmostEqual(spur.tone_amplitude(time, signal, 100e6, 10e-9, 8), 2e-3, delta=4e-5)

    def test_window_outside_the_data_fails(self):
        time, signal = self.ripple(1e-3)
        with self.assertRaises(pump.BenchError):
            spur.tone_amplitude(time, signal, 100e6, 60e-9, 5)

    def test_garbled_input_fails(self):
        time, signal = self.ripple(1e-3)
        signal[10] = float("nan")
        with self.assertRaises(pump.BenchError):
            spur.tone_amplitude(time, signal, 100e6, 0.0, 5)
        with self.assertRaises(pump.BenchError):
            spur.tone_amplitude(time[:-1], signal, 100e6, 0.0, 5)


class SpurFromRipple(unittest.TestCase):
    def test_known_value(self):
        # 100 MHz/V and 1 mV at 100 MHz: modulation index 1e-3, sidebands at 5e-4
        self.assertAlmostEqual(spur.spur_dbc(100e6, 1e-3, 100e6), 20 * math.log10(5e-4), places=9)
        self.assertAlmostEqual(spur.spur_dbc(100e6, 1e-3, 100e6), -66.02, places=2)

    def test_doubling_the_ripple_adds_6_db(self):
        self.assertAlmostEqual(spur.spur_dbc(100e6, 2e-3, 100e6) - spur.spur_dbc(100e6, 1e-3, 100e6),
                               20 * math.log10(2), places=9)

    def test_nonpositive_input_fails(self):
        for args in ((0.0, 1e-3, 100e6), (100e6, 0.0, 100e6), (-100e6, 1e-3, 100e6), (100e6, 1e-3, 0.0)):
            with self.assertRaises(pump.BenchError):
                spur.spur_dbc(*args)


class BandChoice(unittest.TestCase):
    @staticmethod
    def lc(band, inductance=1e-9, c_base=2.6e-12, c_band=0.04e-12):
        # a band code up removes capacitance, so the frequency rises
        return 1 / (2 * math.pi * math.sqrt(inductance * (c_base - band * c_band)))

    def measured(self, bands=(0, 4, 8, 12, 15)):
        return list(bands), [self.lc(b) for b in bands]

    def test_exact_band(self):
        bands, freqs = self.measured()
        self.assertEqual(spur.band_for(bands, freqs, target=self.lc(7)), 7)
        self.assertEqual(spur.band_for(bands, freqs, target=self.lc(12.4)), 12)
        self.assertEqual(spur.band_for(bands, freqs, target=self.lc(12.6)), 13)

    def test_uneven_bank_uses_the_nearest_points(self):
        # bands 0 to 8 step twice as far as bands 8 to 15: a straight line from 0 to 15 would miss
        bands = [0, 4, 8, 12, 15]
        freqs = [self.lc(2 * b if b <= 8 else 8 + b) for b in bands]
        self.assertEqual(spur.band_for(bands, freqs, target=self.lc(8)), 4)

    def test_target_outside_is_clipped(self):
        bands, freqs = self.measured()
        self.assertEqual(spur.band_for(bands, freqs, target=self.lc(0) * 0.9), 0)
        self.assertEqual(spur.band_for(bands, freqs, target=self.lc(15) * 1.1), 15)

    def test_falling_or_short_lists_fail(self):
        bands, freqs = self.measured()
        with self.assertRaises(pump.BenchError):
            spur.band_for(bands, freqs[::-1])
        with self.assertRaises(pump.BenchError):
            spur.band_for(bands[:1], freqs[:1])
        with self.assertRaises(pump.BenchError):
            spur.band_for(bands, freqs[:-1])


class GainFromSegments(unittest.TestCase):
    def test_known_gain(self):
        self.assertAlmostEqual(spur.kvp_from_segments(3.195e9, 3.205e9, 3.195e9, 0.05), 100e6, delta=1)

    def test_linear_drift_cancels(self):
        drift = 2e6
        gain = spur.kvp_from_segments(3.195e9, 3.205e9 + drift, 3.195e9 + 2 * drift, 0.05)
        self.assertAlmostEqual(gain, 100e6, delta=1)

    def test_falling_frequency_fails(self):
        with self.assertRaises(pump.BenchError):
            spur.kvp_from_segments(3.205e9, 3.195e9, 3.205e9, 0.05)


class Frequency(unittest.TestCase):
    def test_known_frequency(self):
        time = np.arange(0.0, 5e-9, 2e-12)
        signal = 0.6 * np.sin(2 * np.pi * 3.2e9 * time + 0.3)
        self.assertAlmostEqual(spur.frequency(time, signal, 1e-9, 4e-9) / 3.2e9, 1.0, delta=1e-4)

    def test_too_few_periods_fail(self):
        time = np.arange(0.0, 5e-9, 2e-12)
        signal = np.sin(2 * np.pi * 0.5e9 * time)
        with self.assertRaises(pump.BenchError):
            spur.frequency(time, signal, 1e-9, 4e-9)


if __name__ == "__main__":
    unittest.main()
