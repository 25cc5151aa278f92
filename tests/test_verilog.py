"""Verilog model writer tests."""

import re
import tempfile
import unittest
from pathlib import Path

from cupwell import verilog
from cupwell.liberty import LibertyError
from tests.test_liberty import CELL, made_up_result, write_lef, written

# Entries nearest 0.1 ns and 0.01 pF: slew 0.1 of the delay grid, load 0.01 and slew 0.12
CONSTRAINT_SLEWS = [0.02, 0.12, 0.5]
SLEW_INDEX = 1
LOAD_INDEX = 2
CONSTRAINT_INDEX = 1
CONSTRAINT_POINT = 3 * CONSTRAINT_INDEX + CONSTRAINT_INDEX

PATH = re.compile(r"^\s*\((posedge|negedge) CK => \(Q \+: D\)\) = \(([-\d.]+), ([-\d.]+)\);$")
CHECK = re.compile(r"^\s*\$setuphold\((posedge|negedge) CK, (posedge|negedge) D, "
                   r"([-\d.]+), ([-\d.]+)\);$")
TIMING_TYPES = ["rising_edge", "falling_edge", "setup_rising", "setup_falling",
                "hold_rising", "hold_falling"]


def without_timing(text, timing_type):
    """Return a Liberty text less the timing group of a type."""
    lines = text.splitlines()
    at = lines.index(f"        timing_type : {timing_type};")
    start = max(k for k in range(at) if lines[k] == "      timing () {")
    end = next(k for k in range(at, len(lines)) if lines[k] == "      }")
    return "\n".join(lines[:start] + lines[end + 1:]) + "\n"


class ModelTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("verilog: writing a model from a made-up Liberty", flush=True)
        cls.folder = tempfile.TemporaryDirectory()
        write_lef(cls.folder.name)
        cls.result = made_up_result(constraint_slews=CONSTRAINT_SLEWS)
        cls.text, cls.path = written(cls.result, cls.folder.name)
        cls.model = verilog.model(cls.path, CELL)
        cls.paths = {}
        cls.checks = {}
        for line in cls.model.splitlines():
            match = PATH.match(line)
            if match:
                cls.paths[match.group(1)] = match.group(2, 3)
            match = CHECK.match(line)
            if match:
                cls.checks[match.group(1, 2)] = match.group(3, 4)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_grid_entries_are_the_expected(self):
        self.assertEqual(verilog.nearest(self.result.slews, verilog.SLEW), SLEW_INDEX)
        self.assertEqual(verilog.nearest(self.result.loads, verilog.LOAD), LOAD_INDEX)
        self.assertEqual(verilog.nearest(CONSTRAINT_SLEWS, verilog.SLEW), CONSTRAINT_INDEX)

    def test_says_generated(self):
        head = "\n".join(self.model.splitlines()[:2])
        self.assertIn("Written by python3 -m cupwell.verilog", head)
        self.assertIn("do not edit", head)
        self.assertIn(self.path.name, head)

    def test_path_delays(self):
        self.assertEqual(set(self.paths), {"posedge", "negedge"})
        for edge, arc in (("posedge", "rising_edge"), ("negedge", "falling_edge")):
            with self.subTest(edge=edge):
                expected = tuple(
                    f"{self.result.tables[(arc, 'cell', direction)][SLEW_INDEX][LOAD_INDEX]:.3f}"
                    for direction in ("rise", "fall"))
                self.assertEqual(self.paths[edge], expected)

    def test_setup_and_hold(self):
        self.assertEqual(len(self.checks), 4)
        for edge, clock in (("posedge", "rise"), ("negedge", "fall")):
            for data, sense in (("posedge", "rise"), ("negedge", "fall")):
                with self.subTest(clock=edge, data=data):
                    expected = tuple(
                        f"{self.result.constraints[(kind, sense, clock)][CONSTRAINT_POINT]:.3f}"
                        for kind in ("setup", "hold"))
                    self.assertEqual(self.checks[(edge, data)], expected)

    def test_entries_are_distinct(self):
        values = [value for pair in list(self.paths.values()) + list(self.checks.values())
                  for value in pair]
        self.assertEqual(len(values), 12)
        self.assertEqual(len(set(values)), 12)

    def test_missing_timing_group_fails(self):
        for timing_type in TIMING_TYPES:
            with self.subTest(timing_type=timing_type):
                text = without_timing(self.text, timing_type)
                self.assertNotIn(f"timing_type : {timing_type};", text)
                path = Path(self.folder.name) / f"no_{timing_type}.lib"
                path.write_text(text)
                with self.assertRaisesRegex(LibertyError, f"0 {timing_type} groups"):
                    verilog.model(path, CELL)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(LibertyError, "no Liberty file"):
            verilog.model(Path(self.folder.name) / "no_such.lib", CELL)

    def test_module_and_file_take_the_cell(self):
        print("verilog: the model and its file are named after --cell", flush=True)
        self.assertIn(f"module {CELL} (CK, D, Q);", self.model)
        with tempfile.TemporaryDirectory() as out:
            self.assertEqual(verilog.main([str(self.path), "--cell", CELL, "--out", out]), 0)
            self.assertEqual((Path(out) / f"{CELL}.v").read_text(), self.model)

    def test_unknown_or_missing_cell_fails(self):
        print("verilog: a cell that the Liberty lacks, and no --cell", flush=True)
        with tempfile.TemporaryDirectory() as out:
            with self.assertRaisesRegex(LibertyError, "0 cell groups named nokit"):
                verilog.main([str(self.path), "--cell", "nokit", "--out", out])
            self.assertFalse((Path(out) / "nokit.v").exists())
            with self.assertRaises(SystemExit) as stop:
                verilog.main([str(self.path), "--out", out])
            self.assertNotEqual(stop.exception.code, 0)


class NearestTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("verilog: nearest entry", flush=True)

    def test_nearest(self):
        self.assertEqual(verilog.nearest([0.02, 0.1, 0.25], 0.1), 1)
        self.assertEqual(verilog.nearest([0.02, 0.1, 0.25], 0.0), 0)
        self.assertEqual(verilog.nearest([0.02, 0.1, 0.25], 5.0), 2)
        self.assertEqual(verilog.nearest([0.5], 5.0), 0)

    def test_tie_takes_the_lower_index(self):
        self.assertEqual(verilog.nearest([1.0, 3.0], 2.0), 0)
        self.assertEqual(verilog.nearest([3.0, 1.0], 2.0), 0)
        self.assertEqual(verilog.nearest([0.5, 1.0, 3.0, 4.0], 2.0), 1)
        self.assertEqual(verilog.nearest([4.0, 3.0, 1.0, 0.5], 2.0), 1)

    def test_just_past_a_tie(self):
        self.assertEqual(verilog.nearest([1.0, 3.0], 2.0 + 2 ** -20), 1)
        self.assertEqual(verilog.nearest([3.0, 1.0], 2.0 - 2 ** -20), 1)


if __name__ == "__main__":
    unittest.main()
