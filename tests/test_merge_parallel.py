"""Tests of the parallel finger merge and the DC netlist."""

import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "benches"))

import merge_parallel  # noqa: E402
import seeded  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class MergeTest(unittest.TestCase):

    def setUp(self):
        self.merged = merge_parallel.merge((CASES / "merge_fingers.spice").read_text())

    def devices(self):
        return [line for line in self.merged.splitlines() if line.startswith("X")]

    def test_parallel_fingers_become_one(self):
        # X0 to X2 share their nets (X1 with source and drain swapped)
        fingers = [line for line in self.devices() if "w=0.5" in line and " g " in line]
        self.assertEqual(len(fingers), 1)
        self.assertIn("m=3 mult=3", fingers[0])

    def test_other_size_or_gate_kept_apart(self):
        self.assertEqual(sum("w=1 " in line for line in self.devices()), 1)
        alone = [line for line in self.devices() if " h " in line]
        self.assertEqual(len(alone), 1)
        self.assertNotIn("m=", alone[0])

    def test_capacitors_kept(self):
        self.assertEqual(len(re.findall(r"(?m)^C", self.merged)), 2)
        self.assertEqual(sum("cap_mim" in line for line in self.devices()), 1)

    def test_dc_netlist_drops_only_capacitors(self):
        with tempfile.TemporaryDirectory() as folder:
            target = Path(folder) / "dc.spice"
            seeded.without_capacitors(CASES / "merge_fingers.spice", target)
            text = target.read_text()
        self.assertNotRegex(text, r"(?m)^C")
        self.assertEqual(len(re.findall(r"(?m)^X", text)), 6)


if __name__ == "__main__":
    unittest.main()
