import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import logic_bench  # noqa: E402


def case(name):
    with open(os.path.join(ROOT, "tests", "cases", name)) as f:
        return f.read()


class Figures(unittest.TestCase):
    def test_reads_both_figures(self):
        found = logic_bench.figures(case("logic_bench_output.txt"), ["failures", "slow_ref_errors"])
        self.assertEqual(found, {"failures": 3, "slow_ref_errors": 1})

    def test_last_line_wins_in_either_order(self):
        for first, last in ((0, 7), (7, 0)):
            text = f"failures = {first}\nsome line\nfailures = {last}\n"
            self.assertEqual(logic_bench.figures(text, ["failures"])["failures"], last)

    def test_case_lines_are_not_figures(self):
        text = "  fail x: 2 of 300 reads off 256\nfailures = 2\n"
        self.assertEqual(logic_bench.figures(text, ["failures"]), {"failures": 2})

    def test_cut_output_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.figures(case("logic_bench_cut.txt"), ["failures"])

    def test_garbled_figures_fail(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.figures(case("logic_bench_garbled.txt"), ["failures"])
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.figures(case("logic_bench_garbled.txt"), ["slow_ref_errors"])


    def test_sweep_lines_are_not_figures(self):
        found = logic_bench.figures(case("logic_bench_sweep.txt"), ["failures", "slow_ref_errors"])
        self.assertEqual(found, {"failures": 2, "slow_ref_errors": 2})


class FractionBits(unittest.TestCase):
    def test_reads_the_width(self):
        for width in (11, 9):
            text = f"module m;\n  localparam int F = {width};\nendmodule\n"
            self.assertEqual(logic_bench.fraction_bits(text), width)

    def test_design_file_gives_one_width(self):
        with open(os.path.join(ROOT, "rtl", "korclk_logic.sv")) as f:
            self.assertGreater(logic_bench.fraction_bits(f.read()), 0)

    def test_missing_garbled_or_repeated_width_fails(self):
        for text in ("module m;\nendmodule\n", "  localparam int F = eleven;\n",
                     "  localparam int F = 11;\n  localparam int F = 10;\n"):
            with self.assertRaises(logic_bench.BenchError):
                logic_bench.fraction_bits(text)


if __name__ == "__main__":
    unittest.main()
