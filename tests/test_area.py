import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import area  # noqa: E402


def kit_cell(model):
    return {"sky130_fd_sc_hd__buf_1": (1.38, 2.72)}[model]


def netlist(directory, body, top_extra=""):
    with open(os.path.join(directory, "leaf.spice"), "w") as handle:
        handle.write(".subckt leaf a b vdd vss\n" + body + ".ends leaf\n")
    with open(os.path.join(directory, "top.spice"), "w") as handle:
        handle.write(".subckt top a b vdd vss\nX1 a b vdd vss leaf\nX2 b a vdd vss leaf\n"
                     "Cload a vss 50f\n" + top_extra + ".ends top\n")
    return area.read_cells(directory)


class Footprints(unittest.TestCase):
    def test_mos_finger(self):
        kind, units, footprint = area.device_area("sky130_fd_pr__nfet_01v8", {"w": 4.0, "l": 0.15, "m": 2.0})
        self.assertEqual((kind, units), ("mos", 2))
        self.assertAlmostEqual(footprint, 2 * (0.15 + 0.58) * (4.0 + 0.88))

    def test_fingers_split_the_width(self):
        one = area.device_area("sky130_fd_pr__pfet_01v8_lvt", {"w": 8.0, "l": 0.5})[2]
        four = area.device_area("sky130_fd_pr__pfet_01v8_lvt", {"w": 8.0, "l": 0.5, "nf": 4.0})[2]
        self.assertAlmostEqual(four, 4 * (0.5 + 0.58) * (2.0 + 0.88))
        self.assertGreater(four, one)

    def test_mim_and_resistor(self):
        self.assertAlmostEqual(area.device_area("sky130_fd_pr__cap_mim_m3_1", {"w": 10.0, "l": 5.0})[2],
                               (10.0 + 1.86) * (5.0 + 0.40))
        self.assertAlmostEqual(area.device_area("sky130_fd_pr__res_xhigh_po_0p35", {"l": 7.0})[2],
                               1.5 * (7.0 + 4.16))

    def test_unknown_model_fails(self):
        with self.assertRaises(area.AreaError):
            area.device_area("sky130_fd_pr__nfet_g5v0d10v5", {"w": 1.0, "l": 0.5})

    def test_missing_width_fails(self):
        with self.assertRaises(area.AreaError):
            area.device_area("sky130_fd_pr__nfet_01v8", {"l": 0.15})

    def test_fractional_units_fail(self):
        with self.assertRaises(area.AreaError):
            area.device_area("sky130_fd_pr__nfet_01v8", {"w": 1.0, "l": 0.15, "m": 1.5})


class Hierarchy(unittest.TestCase):
    def test_instances_and_factors(self):
        with tempfile.TemporaryDirectory() as directory:
            cells = netlist(directory, "XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ note\n"
                                       "XC1 a vss sky130_fd_pr__cap_mim_m3_1 w=5\n+ l=5\n"
                                       "Cw_a a vss 2f\n",
                            top_extra="Xbuf a vss vss vdd vdd b sky130_fd_sc_hd__buf_1\n")
            found = area.blocks(cells, top="top", lef_size=kit_cell)
        leaf = found["leaf"]
        self.assertEqual((leaf["instances"], leaf["devices"]), (2, 2))
        mos = (0.15 + 0.58) * (1 + 0.88)
        mim = (5 + 1.86) * (5 + 0.40)
        self.assertAlmostEqual(leaf["estimate"], mos * area.DEVICE_FACTOR + mim * area.MIM_FACTOR)
        self.assertAlmostEqual(found["buf (buf_1)"]["device"], 1.38 * 2.72)

    def test_ideal_resistor_in_a_leaf_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            cells = netlist(directory, "R1 a b 1k\n")
            with self.assertRaisesRegex(area.AreaError, r"leaf\.spice:2"):
                area.blocks(cells, top="top", lef_size=kit_cell)

    def test_ideal_capacitor_not_a_wire_load_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            cells = netlist(directory, "C1 a b 1p\n")
            with self.assertRaises(area.AreaError):
                area.blocks(cells, top="top", lef_size=kit_cell)

    def test_unknown_model_names_its_line(self):
        with tempfile.TemporaryDirectory() as directory:
            cells = netlist(directory, "XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                                       "XQ1 a b vss sky130_fd_pr__npn_05v5_W1p00L1p00\n")
            with self.assertRaisesRegex(area.AreaError, r"leaf\.spice:3"):
                area.blocks(cells, top="top", lef_size=kit_cell)

    def test_m_on_a_subcircuit_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            cells = netlist(directory, "XM1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
                            top_extra="X3 a b vdd vss leaf m=2\n")
            with self.assertRaises(area.AreaError):
                area.blocks(cells, top="top", lef_size=kit_cell)


class Coil(unittest.TestCase):
    def test_outline_meets_both_targets(self):
        width, outer = area.coil_outline(1.0e-9, 1.8)
        self.assertAlmostEqual(area.wheeler(outer, width), 1.0e-9, delta=1e-12)
        self.assertAlmostEqual(area.winding_resistance(outer, width), 1.8, delta=1e-3)

    def test_coil_cell_needs_one_inductor(self):
        with self.assertRaises(area.AreaError):
            area.coil_area([(1, "R1 p n 2")])


class Project(unittest.TestCase):
    def test_calibration_reproduces_the_prescaler(self):
        found = area.blocks(area.read_cells())
        estimate = found["prescaler23"]["estimate"]
        self.assertAlmostEqual(estimate / area.DRAWN["prescaler23"], 1.0, delta=0.02)
        self.assertGreater(found["div2"]["estimate"], area.DRAWN["div2"])

    def test_script_prints_the_total(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "area.py")],
                                capture_output=True, text=True, check=False)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("analog_area_estimate_um2 = ", result.stdout)

    def test_script_fails_on_a_line_it_cannot_size(self):
        with tempfile.TemporaryDirectory() as directory:
            cells = os.path.join(directory, "cells")
            shutil.copytree(os.path.join(ROOT, "cells"), cells)
            with open(os.path.join(cells, "bbpd.spice")) as handle:
                text = handle.read()
            with open(os.path.join(cells, "bbpd.spice"), "w") as handle:
                handle.write(text.replace(".ends bbpd", "Rx early vssa 10k\n.ends bbpd"))
            result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "area.py"), cells],
                                    capture_output=True, text=True, check=False)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("bbpd.spice", result.stderr)
