"""Verilog model writer tests."""

import re
import tempfile
import unittest
from pathlib import Path

from cupwell import verilog
from cupwell.liberty import LibertyError
from tests.test_liberty import CELL, made_up_gate_result, made_up_result, write_lef, written

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).with_name("cases")
SCHEMATICS = {cell: ROOT / "cells" / cell / f"{cell}.cdl" for cell in ("cup_inv_1", "cup_tie")}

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


class GateModelTest(unittest.TestCase):
    """Models of the inverter and the tie cell from a made-up Liberty."""

    @classmethod
    def setUpClass(cls):
        print("verilog: models of cup_inv_1 and cup_tie from a made-up Liberty", flush=True)
        cls.folder = tempfile.TemporaryDirectory()
        for cell in SCHEMATICS:
            write_lef(cls.folder.name, cell)
        cls.inverter = made_up_gate_result("cup_inv_1")
        text, _ = written(cls.inverter, cls.folder.name, "cup_inv_1")
        cls.text, cls.path = written(made_up_gate_result("cup_tie", leakage_sums=(25.0,)),
                                     cls.folder.name, "cup_tie", text)
        cls.models = {cell: verilog.model(cls.path, cell, schematic)
                      for cell, schematic in SCHEMATICS.items()}

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def liberty_with(self, old, new, name):
        self.assertIn(old, self.text)
        path = Path(self.folder.name) / name
        path.write_text(self.text.replace(old, new))
        return path

    def test_says_generated(self):
        for cell, model in self.models.items():
            with self.subTest(cell=cell):
                head = model.splitlines()[:2]
                self.assertEqual(head[0], f"// {cell} behavioural model")
                self.assertIn("Written by python3 -m cupwell.verilog", head[1])
                self.assertIn(f"{self.path.name}, do not edit.", head[1])

    def test_inverter_model(self):
        model = self.models["cup_inv_1"]
        self.assertIn("module cup_inv_1 (A, Y);\n  input A;\n  output Y;\n", model)
        self.assertIn("\n  assign Y = ~A;\n", model)
        self.assertIn("// Delays at a 0.1 ns A slew and 0.01 pF.", model)

    def test_inverter_path_takes_the_flip_flops_entry(self):
        rise, fall = (self.inverter.tables[("cell", direction)][SLEW_INDEX][LOAD_INDEX]
                      for direction in ("rise", "fall"))
        self.assertNotEqual(f"{rise:.3f}", f"{fall:.3f}")
        specify = self.models["cup_inv_1"].split("  specify\n")[1].split("  endspecify")[0]
        self.assertEqual(specify, f"    (A => Y) = ({rise:.3f}, {fall:.3f});\n")

    def test_tie_model(self):
        model = self.models["cup_tie"]
        self.assertIn("module cup_tie (HI, LO);\n  output HI;\n  output LO;\n", model)
        self.assertIn("\n  assign HI = 1'b1;\n  assign LO = 1'b0;\nendmodule\n", model)
        self.assertNotIn("specify", model)
        self.assertNotIn("Delays", model)

    def test_ports_take_the_schematics_order(self):
        model = verilog.model(self.path, "cup_inv_1", CASES / "gates_inverter_swapped.cdl")
        self.assertIn("module cup_inv_1 (Y, A);\n  input A;\n  output Y;\n", model)

    def test_schematic_missing_or_unlike_the_liberty_fails(self):
        with self.assertRaisesRegex(LibertyError, "schematic of cup_inv_1: .*missing"):
            verilog.model(self.path, "cup_inv_1", CASES / "no_such.cdl")
        with self.assertRaisesRegex(LibertyError, "schematic's signal ports A, B, Y"):
            verilog.model(self.path, "cup_inv_1", CASES / "gates_inverter_extra_port.cdl")
        with self.assertRaisesRegex(LibertyError, "no subcircuit cup_tie"):
            verilog.model(self.path, "cup_tie", SCHEMATICS["cup_inv_1"])

    def test_function_of_no_input_or_garbled_fails(self):
        cases = {"names the output": ('function : "!A";', 'function : "!Y";', "names Y"),
                 "garbled": ('function : "!A";', "function : \"A'\";", "not one this writer"),
                 "empty": ('function : "1";', 'function : "";', "not one this writer")}
        for name, (old, new, message) in cases.items():
            with self.subTest(case=name):
                path = self.liberty_with(old, new, f"function_{name.replace(' ', '_')}.lib")
                cell = "cup_tie" if old.endswith('"1";') else "cup_inv_1"
                with self.assertRaisesRegex(LibertyError, message):
                    verilog.model(path, cell, SCHEMATICS[cell])

    def test_arc_from_no_input_or_without_a_table_fails(self):
        path = self.liberty_with('related_pin : "A";\n        timing_sense',
                                 'related_pin : "Y";\n        timing_sense', "arc_from_y.lib")
        with self.assertRaisesRegex(LibertyError, "an arc from Y, not an input"):
            verilog.model(path, "cup_inv_1", SCHEMATICS["cup_inv_1"])
        path = self.liberty_with("        cell_fall (delay_5x5)", "        cell_drop (delay_5x5)",
                                 "no_cell_fall.lib")
        with self.assertRaisesRegex(LibertyError, "0 cell_fall groups"):
            verilog.model(path, "cup_inv_1", SCHEMATICS["cup_inv_1"])

    def test_main_writes_each_cell(self):
        print("verilog: --cell cup_inv_1 and --cell cup_tie write their files", flush=True)
        with tempfile.TemporaryDirectory() as out:
            for cell, model in self.models.items():
                with self.subTest(cell=cell):
                    self.assertEqual(verilog.main([str(self.path), "--cell", cell, "--out", out]),
                                     0)
                    self.assertEqual((Path(out) / f"{cell}.v").read_text(), model)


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
