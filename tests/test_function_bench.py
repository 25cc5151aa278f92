"""Function bench tests."""

import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from cupwell import function, spice, stimulus
from cupwell.netlist import NetlistError

CASES = Path(__file__).with_name("cases")
STAND_INS = CASES / "function_stand_ins.sp"
CORNER = "typ_1p20V_25C"
CELL = "cup_detff13_1"
MODEL = function.model_path(CELL)


def run_cell(cell, netlist=STAND_INS, model=MODEL):
    """Run the bench at the typical corner on a cell of a netlist, against the module of
    cup_detff13_1, and return its result."""
    with tempfile.TemporaryDirectory() as folder:
        setup = function.standalone_setup(CORNER, cell, folder, netlist, model, CELL)
        return function.run(setup)


class FunctionBenchTest(unittest.TestCase):
    def test_rising_edge_only_cell_misses_changed_falling_edges(self):
        print("function bench: stand-in rising_only", flush=True)
        bits = stimulus.chain_bits()
        changed = [edge for edge in range(1, len(bits), 2) if bits[edge] != bits[edge - 1]]
        result = run_cell("rising_only")
        self.assertEqual(result.edges, len(bits))
        self.assertEqual(result.mismatches, len(changed))
        self.assertEqual(result.differing, changed)

    def test_levels_just_past_half_supply(self):
        print("function bench: stand-ins 1 mV either side of half the supply", flush=True)
        bits = stimulus.chain_bits()
        self.assertEqual(run_cell("below_half").mismatches, sum(bits))
        self.assertEqual(run_cell("above_half").mismatches, len(bits) - sum(bits))

    def test_extracted_cell_matches_its_model_at_typ(self):
        print(f"function bench: extracted {CELL} at {CORNER}", flush=True)
        netlist = spice.extracted(CELL)
        if not netlist.is_file():
            raise AssertionError(f"no extracted netlist {netlist}; run make first")
        result = run_cell(CELL, netlist)
        print(f"function bench: {result.mismatches} of {result.edges} edges differ", flush=True)
        self.assertEqual(result.edges, len(stimulus.chain_bits()))
        self.assertEqual(result.mismatches, 0)

    def test_icarus_without_samples_fails(self):
        print("function bench: Icarus run that ends before its first sample", flush=True)
        with self.assertRaisesRegex(function.FunctionError, "Icarus wrote"):
            run_cell("rising_only", model=CASES / "function_early_finish.v")

    def test_missing_samples_file_fails(self):
        print("function bench: missing samples file", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(function.FunctionError, "no samples file"):
                function.read_samples(Path(folder) / function.SAMPLES, 96)

    def test_garbled_samples_fail(self):
        for name, message in (("garbled", "is not sample"), ("misnumbered", "is not sample"),
                              ("empty", "empty samples file")):
            print(f"function bench: {name} samples file", flush=True)
            with self.subTest(name=name):
                with self.assertRaisesRegex(function.FunctionError, message):
                    function.read_samples(CASES / f"function_samples_{name}.txt", 96)

    def test_sample_count_just_past_the_edge_count(self):
        print("function bench: samples one short of, equal to and one over the edges",
              flush=True)
        edges = len(stimulus.chain_bits())
        for name in ("short", "long"):
            with self.subTest(name=name):
                with self.assertRaisesRegex(function.FunctionError, f"not {edges}"):
                    function.read_samples(CASES / f"function_samples_{name}.txt", edges)
        values = function.read_samples(CASES / "function_samples_whole.txt", edges)
        self.assertEqual(values, [str(bit) for bit in stimulus.chain_bits()])

    def test_unequal_sample_lists_fail_in_both_orders(self):
        print("function bench: ngspice and Icarus lists of unequal length", flush=True)
        for spice_values, icarus_values in ((["0"] * 4, ["0"] * 3), (["0"] * 3, ["0"] * 4)):
            with self.subTest(spice=len(spice_values), icarus=len(icarus_values)):
                with self.assertRaisesRegex(function.FunctionError, "samples"):
                    function.compare(spice_values, icarus_values)

    def test_unknown_icarus_level_is_a_mismatch(self):
        print("function bench: Icarus x and z against ngspice levels", flush=True)
        self.assertEqual(function.compare(["0", "1", "1", "0"], ["x", "1", "z", "0"]), [0, 2])

    def test_icarus_failure_fails(self):
        print("function bench: model without the cell's module", flush=True)
        with self.assertRaisesRegex(function.FunctionError, "iverilog exited"):
            run_cell("rising_only", model=CASES / "function_no_module.v")

    def test_ngspice_failure_fails(self):
        print("function bench: stand-in whose switch has no model", flush=True)
        with self.assertRaisesRegex(spice.SpiceError, "ngspice says"):
            run_cell("unknown_model")

    def test_cell_missing_from_the_netlist_fails(self):
        print("function bench: cell nokit, which the netlist lacks", flush=True)
        with self.assertRaisesRegex(NetlistError, "no subcircuit nokit"):
            run_cell("nokit")

    def test_incomplete_signoff_variables_fail(self):
        print("function bench: signoff variables without a header", flush=True)
        environment = {"SIGNOFF_CORNER": CORNER, "SIGNOFF_NETLIST": str(STAND_INS),
                       "SIGNOFF_DIR": "/tmp", "SIGNOFF_VDD": "1.2", "SIGNOFF_PERIOD": "2e-9"}
        with self.assertRaisesRegex(function.FunctionError, "SIGNOFF_HEADER"):
            function.signoff_setup(environment, CELL)

    def test_signoff_setup_takes_the_cell(self):
        print("function bench: signoff variables with --cell", flush=True)
        environment = {"SIGNOFF_CORNER": CORNER, "SIGNOFF_NETLIST": str(STAND_INS),
                       "SIGNOFF_DIR": "/tmp", "SIGNOFF_VDD": "1.2", "SIGNOFF_PERIOD": "2e-9",
                       "SIGNOFF_HEADER": "/tmp/header.spice"}
        setup = function.signoff_setup(environment, "rising_only")
        self.assertEqual((setup.cell, setup.netlist), ("rising_only", STAND_INS))
        self.assertEqual(setup.model, function.ROOT / "cells" / "rising_only" / "rising_only.v")

    def test_command_without_corner_fails(self):
        print("function bench: command with no corner and no signoff", flush=True)
        clean = {name: value for name, value in os.environ.items()
                 if not name.startswith("SIGNOFF_")}
        with mock.patch.dict(os.environ, clean, clear=True):
            self.assertEqual(function.main(["--cell", CELL]), 1)

    def test_command_without_cell_fails(self):
        print("function bench: command with no --cell", flush=True)
        with self.assertRaises(SystemExit) as stop:
            function.main([CORNER])
        self.assertNotEqual(stop.exception.code, 0)

    def test_signoff_netlist_without_the_cell_fails(self):
        print("function bench: signoff gives a netlist that lacks --cell nokit", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* empty header\n")
            environment = {"SIGNOFF_CORNER": CORNER, "SIGNOFF_NETLIST": str(STAND_INS),
                           "SIGNOFF_DIR": folder, "SIGNOFF_VDD": "1.2",
                           "SIGNOFF_PERIOD": "2e-9", "SIGNOFF_HEADER": str(header)}
            with mock.patch.dict(os.environ, environment):
                self.assertEqual(function.main(["--cell", "nokit"]), 1)
            self.assertFalse((Path(folder) / "icarus").exists())


if __name__ == "__main__":
    unittest.main()
