import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import bench_times  # noqa: E402


def write(root, rel, text):
    path = os.path.join(root, rel)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


class BenchTimes(unittest.TestCase):
    def test_sums_and_longest(self):
        with tempfile.TemporaryDirectory() as root:
            write(root, "spec/vco/tt/bench_time.txt", "wall_s 60.0\ncpu_s 120.0\n")
            write(root, "spec/vco/ss_hot/bench_time.txt", "wall_s 180.0\ncpu_s 30.0\n")
            write(root, "spec/div/tt/bench_time.txt", "wall_s 10.0\ncpu_s 10.0\n")
            table = bench_times.collect(root)
        self.assertEqual(table["vco"], (2, 240.0, 180.0, 150.0))
        self.assertEqual(table["div"], (1, 10.0, 10.0, 10.0))

    def test_longest_either_order(self):
        for walls in ((5.0, 50.0), (50.0, 5.0)):
            with tempfile.TemporaryDirectory() as root:
                for k, w in enumerate(walls):
                    write(root, f"spec/spe/tt_{k}/bench_time.txt", f"wall_s {w}\ncpu_s 1.0\n")
                self.assertEqual(bench_times.collect(root)["spe"][2], 50.0)

    def test_budget_marks(self):
        self.assertEqual(bench_times.over("loop", 66 * 60), "  over")
        self.assertEqual(bench_times.over("loop", 64 * 60), "")
        self.assertEqual(bench_times.over("flow", 15 * 60), "")
        self.assertEqual(bench_times.over("extra", 1.0), "  over")
        self.assertEqual(bench_times.budget_text("extra"), "none")

    def test_garbled_fails(self):
        with tempfile.TemporaryDirectory() as root:
            write(root, "spec/vco/tt/bench_time.txt", "wall_s sixty\n")
            with self.assertRaises(ValueError):
                bench_times.collect(root)

    def test_missing_cpu_fails(self):
        with tempfile.TemporaryDirectory() as root:
            write(root, "spec/vco/tt/bench_time.txt", "wall_s 60.0\n")
            with self.assertRaises(ValueError):
                bench_times.collect(root)


if __name__ == "__main__":
    unittest.main()
