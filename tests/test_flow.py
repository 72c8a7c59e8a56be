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


class FlowVariables(unittest.TestCase):
    def test_reads_and_requires(self):
        text = "RESULTS_DIR: /a/b\nSDC_FILE: /c.sdc\nmake: nothing\n"
        self.assertEqual(flow.flow_variables(text, ("RESULTS_DIR", "SDC_FILE")),
                         {"RESULTS_DIR": "/a/b", "SDC_FILE": "/c.sdc"})
        with self.assertRaises(flow.FlowError):
            flow.flow_variables("RESULTS_DIR: \n", ("RESULTS_DIR",))


if __name__ == "__main__":
    unittest.main()
