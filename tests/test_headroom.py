"""Tests of the saturation margin reader."""

import subprocess
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import headroom  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class HeadroomTest(unittest.TestCase):

    def setUp(self):
        self.table = (CASES / "headroom_table.log").read_text()

    def test_known_margins(self):
        # core: 400 mV and 50 mV, trim: 750 mV and 80 mV, comparator: 320, 250, 280 mV
        result = headroom.margins(headroom.devices(self.table))
        self.assertAlmostEqual(result["core"][0], 50.0, places=6)
        self.assertTrue(result["core"][1].startswith("m.xdut.x1.x2.xm3"))
        self.assertAlmostEqual(result["trim"][0], 80.0, places=6)
        self.assertAlmostEqual(result["comparator"][0], 250.0, places=6)

    def test_switch_and_off_device_left_out(self):
        # xm4 of the trim mirror is a switch (1.15 V overdrive) at -80 mV,
        # and x1.x3.xm2 carries no current; neither may set the figure.
        result = headroom.margins(headroom.devices(self.table))
        self.assertFalse(result["trim"][1].startswith("m.xdut.x2.xm4"))
        self.assertFalse(result["core"][1].startswith("m.xdut.x1.x3.xm2"))

    def test_named_switch_left_out(self):
        # x4.xmsw1 is the comparator's enable switch in triode at -70 mV
        result = headroom.margins(headroom.devices(self.table))
        self.assertAlmostEqual(result["comparator"][0], 250.0, places=6)
        self.assertFalse(".xmsw" in result["comparator"][1])

    def test_extracted_switch_left_out(self):
        # an extracted comparator names its enable switch x7, and only its
        # pfet_01v8 model marks it; a stack device of the same numbers counts
        table = """     device m.xdut.x4.x7.msky130_ m.xdut.x4.x8.msky130_
      model x4.x7:pshort_model. x4.x8:plowvt_model.
        vds                  0.05                  0.40
      vdsat                  0.12                  0.10
        vgs                  0.80                  0.70
        vth                  0.50                  0.50
         id                 1e-06                 1e-06
"""
        result = headroom.margins(headroom.devices(self.table + table))
        self.assertAlmostEqual(result["comparator"][0], 250.0, places=6)
        swapped = table.replace("x4.x7:pshort", "x4.x7:plowvt")
        result = headroom.margins(headroom.devices(self.table + swapped))
        self.assertAlmostEqual(result["comparator"][0], -70.0, places=6)

    def test_order_of_devices(self):
        # the same devices listed in the other order give the same worst
        lines = self.table.splitlines()
        groups = [lines[i:i + 7] for i in range(1, len(lines), 7)]
        flipped = "\n".join([lines[0]] + [line for group in reversed(groups) for line in group])
        self.assertEqual(headroom.margins(headroom.devices(flipped)), headroom.margins(headroom.devices(self.table)))

    def test_garbled_row_fails(self):
        with self.assertRaises(ValueError):
            headroom.devices((CASES / "headroom_garbled.log").read_text())

    def test_missing_field_fails(self):
        text = "\n".join(line for line in self.table.splitlines() if not line.strip().startswith("vth"))
        with self.assertRaises(ValueError):
            headroom.devices(text)

    def test_repeated_name_fails(self):
        # a device table printed twice stands for two devices cut to one name
        with self.assertRaises(ValueError):
            headroom.devices(self.table + "\n" + self.table)

    def test_empty_log_fails(self):
        with self.assertRaises(ValueError):
            headroom.devices("ngspice printed nothing useful\n")

    def test_missing_log_fails(self):
        done = subprocess.run([sys.executable, str(Path(headroom.__file__)), str(CASES / "no_such.log")],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("error:", done.stdout)


if __name__ == "__main__":
    unittest.main()
