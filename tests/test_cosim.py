import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import cosim  # noqa: E402

F_BITS = 10


def deck(lines):
    # reference at 100 MHz, reset released at 50 ns, every decision early
    return ["* integral path in a folder whose name holds capitals", ".param vdd=1.8",
            "Vref clk_ref 0 PULSE(0 1.8 1.975n 50p 50p 4.95n 10n)",
            "Vrst rst_n 0 PWL(0 0 50n 0 50.05n 1.8)",
            "Vbb bb_early 0 1.8",
            *lines,
            ".control", "set num_threads=1", "set interp", "tran 100p 200n 0 20p", "quit", ".endc", ".end"]


class CapitalFolder(unittest.TestCase):
    """ngspice lowercases d_cosim's sim_args: the co-simulation must still find its image."""

    def run_in(self, parent):
        run_dir = os.path.join(parent, "CloneB", "loop")
        lines = cosim.integral_cosim(run_dir, preset_code=100.25, ki_shift=2, f_bits=F_BITS,
                                     clk_ref_node="clk_ref", early_node="bb_early", rstn_node="rst_n")
        path = os.path.join(run_dir, "deck.sp")
        with open(path, "w") as f:
            f.write("\n".join(deck(lines)) + "\n")
        done = subprocess.run(["ngspice", "-b", path], cwd=run_dir, capture_output=True, text=True)
        log = done.stdout + done.stderr
        self.assertEqual(done.returncode, 0, log[-2000:])
        self.assertNotIn("unable to open", log.lower(), log[-300:])
        return cosim.read_acc_trace(run_dir, F_BITS)

    def test_trace_from_capital_folder(self):
        with tempfile.TemporaryDirectory() as parent:
            trace = self.run_in(parent)
        # preset 100.25, then -2 x 2^-2 a logic cycle from the first update after the release
        self.assertAlmostEqual(trace["code"][0], 100.25, places=6)
        self.assertGreaterEqual(len(trace["code"]), 8)
        self.assertLess(trace["code"][-1], 100.25 - 2.0)
        steps = [b - a for a, b in zip(trace["code"], trace["code"][1:]) if b != a]
        self.assertTrue(steps and all(abs(s + 0.5) < 1e-9 for s in steps), steps)

    def test_image_named_relative_to_deck(self):
        with tempfile.TemporaryDirectory() as parent:
            run_dir = os.path.join(parent, "Upper", "run")
            lines = cosim.integral_cosim(run_dir, preset_code=10.0, ki_shift=2, f_bits=F_BITS,
                                         clk_ref_node="a", early_node="b", rstn_node="c")
            model = next(ln for ln in lines if ln.startswith(".model") and "d_cosim" in ln)
            self.assertIn('sim_args=["integral_cosim.vvp"]', model)
            with self.assertRaises(cosim.CosimError):
                cosim.integral_cosim(run_dir, preset_code=10.0, ki_shift=2, f_bits=F_BITS, clk_ref_node="a",
                                     early_node="b", rstn_node="c", deck_dir=parent)


if __name__ == "__main__":
    unittest.main()
