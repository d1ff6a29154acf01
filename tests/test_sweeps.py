"""Tests of the source sweep fit."""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import sweeps  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(sweeps.__file__)


class SweepsTest(unittest.TestCase):

    def setUp(self):
        self.sweep = sweeps.read_sweep(CASES / "sweeps_known.dat")

    def test_known_slopes(self):
        # I1: 3.2 uA at 27 C on the line, -8 nA/C, departures 0, 30, -40, -10, 20 nA
        # N x I2: 1.815 uA at 27 C, -9 nA/C, straight
        print("checking slopes of a known sweep")
        result = sweeps.analyse(self.sweep)
        self.assertAlmostEqual(result["i1"]["slope"], -8e-9, delta=1e-13)
        self.assertAlmostEqual(result["ni2"]["slope"], -9e-9, delta=1e-13)
        self.assertAlmostEqual(result["idiff"]["slope"], 1e-9, delta=1e-13)
        self.assertAlmostEqual(result["i1"]["nominal"], 3.16e-6, delta=1e-13)
        self.assertAlmostEqual(result["i1"]["slope_pct"], -8 / 3160 * 100, places=6)
        self.assertAlmostEqual(result["ni2"]["slope_pct"], -9 / 1815 * 100, places=6)
        self.assertAlmostEqual(result["idiff"]["slope_pct"], 1 / 1345 * 100, places=6)

    def test_known_change_and_bow(self):
        # I1 from -21 to 75 C: -768 nA on the line, +20 nA of departure
        print("checking change and bow of a known sweep")
        result = sweeps.analyse(self.sweep)
        self.assertAlmostEqual(result["i1"]["change_pct"], -748 / 3160 * 100, places=6)
        self.assertAlmostEqual(result["i1"]["bow"], -40e-9, delta=1e-13)
        self.assertAlmostEqual(result["i1"]["bow_pct"], -40 / 3160 * 100, places=6)
        self.assertAlmostEqual(result["ni2"]["bow_pct"], 0, places=6)
        self.assertAlmostEqual(result["idiff"]["bow_pct"], -40 / 1345 * 100, places=6)

    def test_bow_sign_follows_departure(self):
        # the same departures turned over give the opposite bow
        print("checking the sign of the bow")
        line = [3.2e-6 - 8e-9 * (temp - 27) for temp in self.sweep["temp"]]
        turned = [2 * straight - value for straight, value in zip(line, self.sweep["i1"])]
        found = sweeps.fit(self.sweep["temp"], turned)
        self.assertAlmostEqual(found["bow"], 40e-9, delta=1e-13)

    def test_worst_departure_in_both_orders(self):
        # +30 nA lies before -40 nA going up, after it going down
        print("checking the largest departure in both orders")
        temps, values = self.sweep["temp"], self.sweep["i1"]
        upward = sweeps.fit(temps, values)
        downward = sweeps.fit(temps[::-1], values[::-1])
        self.assertAlmostEqual(upward["bow"], -40e-9, delta=1e-13)
        self.assertAlmostEqual(downward["bow"], -40e-9, delta=1e-13)
        self.assertAlmostEqual(downward["change_pct"], upward["change_pct"], places=9)

    def test_largest_change_in_both_orders(self):
        # I1 lies 424 nA above its 27 C value at -21 C and 324 nA below it at 75 C
        print("checking the largest change from 27 C in both orders")
        temps, values = self.sweep["temp"], self.sweep["i1"]
        self.assertAlmostEqual(sweeps.fit(temps, values)["drift_pct"], 424 / 3160 * 100, places=6)
        self.assertAlmostEqual(sweeps.fit(temps[::-1], values[::-1])["drift_pct"], 424 / 3160 * 100, places=6)
        turned = [2 * 3.16e-6 - value for value in values]
        self.assertAlmostEqual(sweeps.fit(temps, turned)["drift_pct"], 424 / 3160 * 100, places=6)

    def test_interpolated_nominal(self):
        print("checking the value between two points")
        self.assertAlmostEqual(sweeps.at_temperature([20, 30], [1.0, 2.0], 27), 1.7, places=12)
        self.assertAlmostEqual(sweeps.at_temperature([30, 20], [2.0, 1.0], 27), 1.7, places=12)
        with self.assertRaises(ValueError):
            sweeps.at_temperature([30, 40], [1.0, 2.0], 27)

    def test_sum_against_output_fails(self):
        # a copy read twice shows as Id far from I1 - N x I2
        print("checking that a wrong sum is refused")
        doubled = dict(self.sweep, i1=[2 * value for value in self.sweep["i1"]])
        with self.assertRaises(ValueError):
            sweeps.analyse(doubled)

    def test_garbled_row_fails(self):
        print("checking a row cut short")
        with self.assertRaises(ValueError):
            sweeps.read_sweep(CASES / "sweeps_garbled.dat")

    def test_text_in_row_fails(self):
        print("checking a row of text")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sweeps.dat"
            lines = (CASES / "sweeps_known.dat").read_text().splitlines()
            path.write_text("\n".join(lines[:3] + [" 2.7e+01 ngspice stopped here x"] + lines[4:]) + "\n")
            with self.assertRaises(ValueError):
                sweeps.read_sweep(path)

    def test_missing_column_fails(self):
        print("checking a sweep without Id")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sweeps.dat"
            lines = [" ".join(line.split()[:3]) for line in (CASES / "sweeps_known.dat").read_text().splitlines()]
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaises(ValueError):
                sweeps.read_sweep(path)

    def test_empty_file_fails(self):
        print("checking an empty sweep")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sweeps.dat"
            path.write_text("")
            with self.assertRaises(ValueError):
                sweeps.read_sweep(path)

    def test_missing_file_fails(self):
        print("checking a run without a sweep")
        with tempfile.TemporaryDirectory() as folder:
            done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                                  env={"SIGNOFF_DIR": folder, "PATH": "/usr/bin:/bin"})
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("error:", done.stdout)
            done = subprocess.run([sys.executable, str(SCRIPT), folder, str(Path(folder) / "record"), "tt"],
                                  capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("error:", done.stdout)

    def test_post_prints_figures(self):
        print("checking the figures printed for one corner")
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "sweeps.dat").write_text((CASES / "sweeps_known.dat").read_text())
            done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                                  env={"SIGNOFF_DIR": folder, "PATH": "/usr/bin:/bin"})
            self.assertEqual(done.returncode, 0, done.stdout)
            self.assertIn("i1_slope_na_per_c = -8", done.stdout)
            self.assertIn("idiff_nominal_ua = 1.345", done.stdout)

    def test_table_of_corners(self):
        print("checking the table of two corners")
        with tempfile.TemporaryDirectory() as folder:
            for corner in ("ss_cold", "tt"):
                (Path(folder) / "runs" / corner).mkdir(parents=True)
                (Path(folder) / "runs" / corner / "sweeps.dat").write_text((CASES / "sweeps_known.dat").read_text())
            command = [sys.executable, str(SCRIPT), str(Path(folder) / "runs"), str(Path(folder) / "record")]
            done = subprocess.run(command + ["tt,ss_cold"], capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stdout)
            fits = (Path(folder) / "record" / "fits.csv").read_text().splitlines()
            self.assertEqual(len(fits), 7)
            self.assertEqual(fits[1].split(",")[:4], ["tt", "I1", "3.1600", "-8.000"])
            self.assertEqual(fits[4].split(",")[:2], ["ss_cold", "I1"])
            self.assertEqual(len((Path(folder) / "record" / "sweeps.csv").read_text().splitlines()), 11)

            # a corner without a run fails
            done = subprocess.run(command + ["tt,ff_hot"], capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("error:", done.stdout)


if __name__ == "__main__":
    unittest.main()
