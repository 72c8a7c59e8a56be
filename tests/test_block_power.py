import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import block_power  # noqa: E402


class Results(unittest.TestCase):
    def test_reads_every_result(self):
        text = "Circuit: osc\nresult f_tank 3.19991E+09\nresult i_core -0.00472036\nngspice-45 done\n"
        found = block_power.results(text, ["f_tank", "i_core"], "osc_32")
        self.assertEqual(found, {"f_tank": 3.19991e9, "i_core": -0.00472036})

    def test_failed_measure_is_an_error(self):
        # ngspice ends with status 0 after a failed measure, and echo prints an empty value
        text = "Error: measure  i_core  avg(TRIG) : bad syntax\nresult f_tank 3.2e9\nresult i_core \n"
        with self.assertRaisesRegex(block_power.BlockError, "unparsed"):
            block_power.results(text, ["f_tank", "i_core"], "osc_32")

    def test_extra_word_is_an_error(self):
        with self.assertRaisesRegex(block_power.BlockError, "unparsed"):
            block_power.results("result i_cp -5e-4 A\n", ["i_cp"], "phase_32")

    def test_missing_result_is_an_error(self):
        with self.assertRaisesRegex(block_power.BlockError, "i_pfd"):
            block_power.results("result i_cp -5e-4\n", ["i_cp", "i_pfd"], "phase_32")


class Supplies(unittest.TestCase):
    def test_vco_instances_get_their_own_supply(self):
        lines, added = block_power.split_supplies("vco", "vdda")
        self.assertEqual(added, ["vdda_core", "vdda_band", "vdda_fine", "vdda_buf"])
        header = next(ln for ln in lines if ln.startswith(".subckt vco "))
        self.assertNotIn(" vdda ", header + " ")
        self.assertTrue(header.endswith("vssa " + " ".join(added)))
        self.assertFalse(any(" vdda " in ln + " " for ln in lines if ln.startswith("X")))

    def test_divider_stages(self):
        _, added = block_power.split_supplies("divider", "vddd")
        self.assertEqual(added, ["vddd_pre", "vddd_d1", "vddd_d2", "vddd_d3", "vddd_d4", "vddd_mc",
                                 "vddd_rt"])

    def test_rows_cover_the_decks(self):
        keys = [row[:2] for row in block_power.ROWS]
        self.assertEqual(len(keys), len(set(keys)))
        self.assertEqual({deck for deck, _ in keys}, {"osc", "phase"})


class Corners(unittest.TestCase):
    def test_ss_hot_from_the_limits(self):
        corner = block_power.corner_settings("ss_hot")
        self.assertEqual(corner, dict(process="ss", vdd=1.71, temp=125.0, res="high", cap="high"))

    def test_tt_has_typical_passives(self):
        corner = block_power.corner_settings("tt")
        self.assertEqual((corner["res"], corner["cap"]), ("typical", "typical"))

    def test_unknown_corner(self):
        with self.assertRaises(block_power.BlockError):
            block_power.corner_settings("sf")


if __name__ == "__main__":
    unittest.main()
