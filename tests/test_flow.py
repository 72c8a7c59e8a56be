import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import flow  # noqa: E402

REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories><category><name>'m3.6'</name></category><category><name>'li.3'</name></category></categories>
 <cells><cell><name>korclk_logic</name></cell></cells>
 <items>
  <item><category>'m3.6'</category><cell>korclk_logic</cell></item>
  <item><category>'m3.6'</category><cell>korclk_logic</cell></item>
  <item><category>'li.3'</category><cell>korclk_logic</cell></item>
 </items>
</report-database>
"""


class Slacks(unittest.TestCase):
    def test_reads_both(self):
        found = flow.slacks("[INFO ODB-0227] x\nsetup_slack_ns 0.25\nhold_slack_ns -0.031\n")
        self.assertEqual(found, {"setup_slack_ns": 0.25, "hold_slack_ns": -0.031})

    def test_missing_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.slacks("setup_slack_ns 0.25\n")

    def test_untimed_fails(self):
        for value in ("INF", "1e+30", "nan", "-"):
            with self.assertRaises(flow.FlowError):
                flow.slacks(f"setup_slack_ns {value}\nhold_slack_ns 0.1\n")

    def test_error_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.slacks("[ERROR STA-0341] incomplete command\nsetup_slack_ns 1\nhold_slack_ns 1\n")


class DrcCounts(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as root:
            path = os.path.join(root, "drc.lyrdb")
            with open(path, "w") as f:
                f.write(text)
            return flow.drc_counts(path)

    def test_counts_by_rule(self):
        self.assertEqual(self.read(REPORT), {"m3.6": 2, "li.3": 1})

    def test_clean(self):
        clean = REPORT[:REPORT.index(" <items>")] + " <items>\n </items>\n</report-database>\n"
        self.assertEqual(self.read(clean), {})

    def test_unreadable_fails(self):
        for text in ("", "<report-database>", "<other/>"):
            with self.assertRaises(flow.FlowError):
                self.read(text)

    def test_missing_file_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.drc_counts("/nonexistent/drc.lyrdb")


POWER_JSON = """{
  "Sequential": {"internal": 2.0e-03, "switching": 4.0e-05, "leakage": 1.0e-08, "total": 2.04001e-03},
  "Combinational": {"internal": 1.0e-04, "switching": 1.0e-04, "leakage": 1.0e-08, "total": 2.0001e-04},
  "Clock": {"internal": 1.0e-03, "switching": 1.0e-03, "leakage": 0.0, "total": 2.0e-03},
  "Macro": {"internal": 0.0, "switching": 0.0, "leakage": 0.0, "total": 0.0},
  "Pad": {"internal": 0.0, "switching": 0.0, "leakage": 0.0, "total": 0.0},
  "Total": {"internal": 3.1e-03, "switching": 1.14e-03, "leakage": 2.0e-08, "total": 4.24002e-03}
}
"""


class ActivityWindow(unittest.TestCase):
    def test_reads(self):
        text = "VCD info: dumpfile x opened\nactivity lock_us 39.24 window_us 20.0\n"
        self.assertEqual(flow.activity_window(text), {"lock_us": 39.24, "window_us": 20.0})

    def test_missing_or_bad_fails(self):
        for text in ("", "FATAL: activity_tb: no lock\n", "activity lock_us 39.2 window_us 0\n",
                     "activity lock_us 1 window_us 2\nactivity lock_us 1 window_us 2\n"):
            with self.assertRaises(flow.FlowError):
                flow.activity_window(text)


class PowerLog(unittest.TestCase):
    def test_reads(self):
        self.assertEqual(flow.power_log("[INFO ODB-0227] x\nAnnotated 15795 pin activities.\n"), 15795)

    def test_failures(self):
        for text in ("Annotated 0 pin activities.\n", "",
                     "[ERROR STA-0820] No clocks have been defined.\nAnnotated 5 pin activities.\n",
                     "[WARNING STA-1452] clock clk_div vcd period 10.000 differs from SDC clock period "
                     "8.500\nAnnotated 5 pin activities.\n",
                     "[WARNING STA-1453] clock pclk pin pclk has no vcd transitions.\n"
                     "Annotated 5 pin activities.\n"):
            with self.assertRaises(flow.FlowError):
                flow.power_log(text)


class Annotation(unittest.TestCase):
    def test_diodes_alone_may_be_missed(self):
        text = "vcd         15795\nunannotated     2\nUnannotated pins:\n ANTENNA_1/DIODE\n ANTENNA_2/DIODE\n"
        self.assertEqual(flow.annotation(text), 15795)
        self.assertEqual(flow.annotation("vcd 12\nunannotated 0\n"), 12)

    def test_failures(self):
        for text in ("unannotated 0\n", "vcd 0\n",
                     "vcd 10\nunannotated 1\nUnannotated pins:\n _123_/A\n",
                     "vcd 10\nunannotated 2\nUnannotated pins:\n ANTENNA_1/DIODE\n"):
            with self.assertRaises(flow.FlowError):
                flow.annotation(text)


class PowerTable(unittest.TestCase):
    def test_reads(self):
        table = flow.power_table(POWER_JSON)
        self.assertAlmostEqual(table["Total"]["total"], 4.24002e-03)
        self.assertAlmostEqual(table["Clock"]["switching"], 1.0e-03)

    def test_unreadable_fails(self):
        broken = (
            "", "{", "[]", POWER_JSON.replace('"Clock"', '"Clocks"'),
            POWER_JSON.replace('"leakage": 2.0e-08', '"leakage": NaN'),
            POWER_JSON.replace('"leakage": 2.0e-08', '"leakage": "-"'),
            POWER_JSON.replace('"internal": 1.0e-04', '"internal": -1.0e-04'),
            POWER_JSON.replace('"total": 4.24002e-03', '"total": 5.0e-03'),
        )
        for text in broken:
            with self.assertRaises(flow.FlowError):
                flow.power_table(text)

    def test_zero_fails(self):
        zero = "{" + ", ".join(f'"{group}": {{"internal": 0, "switching": 0, "leakage": 0, "total": 0}}'
                               for group in flow.POWER_GROUPS + ("Total",)) + "}"
        with self.assertRaises(flow.FlowError):
            flow.power_table(zero)


class FlowVariables(unittest.TestCase):
    def test_reads_and_requires(self):
        text = "RESULTS_DIR: /a/b\nSDC_FILE: /c.sdc\nmake: nothing\n"
        self.assertEqual(flow.flow_variables(text, ("RESULTS_DIR", "SDC_FILE")),
                         {"RESULTS_DIR": "/a/b", "SDC_FILE": "/c.sdc"})
        with self.assertRaises(flow.FlowError):
            flow.flow_variables("RESULTS_DIR: \n", ("RESULTS_DIR",))


if __name__ == "__main__":
    unittest.main()
