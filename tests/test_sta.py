"""Static timing of a flip-flop chain."""

import shutil
import tempfile
import unittest
from pathlib import Path

from cupwell import sta
from cupwell.sta import (EDGES, OPPOSITE, ReportError, StaError, read_paths, report_blocks,
                         worst_by_launch)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).with_name("cases")
NETLIST = CASES / "two_detff.v"
CONSTRAINTS = CASES / "two_detff.sdc"
TOP = "two_detff"
CLOCK = "CK"
CELLS = ["cup_detff13_1", "cup_detff17_1"]


def liberty(corner):
    return ROOT / "lib" / f"cupwell_{corner}.lib"


def run_sta(liberty_path, tool="sta", cell=CELLS[0]):
    """Time the chain of a cell against one Liberty file and return OpenSTA's report."""
    if shutil.which(tool) is None:
        raise StaError(f"{tool} is not on PATH")
    if not Path(liberty_path).is_file():
        raise StaError(f"no Liberty file {liberty_path}")
    with tempfile.TemporaryDirectory() as folder:

        # Put the cell in the chain's netlist
        netlist = Path(folder) / NETLIST.name
        netlist.write_text(NETLIST.read_text().replace(CELLS[0], cell))
        script = "\n".join([
            f"read_liberty {{{liberty_path}}}",
            f"read_verilog {{{netlist}}}",
            f"link_design {TOP}",
            f"read_sdc {{{CONSTRAINTS}}}",
            "report_checks -path_delay max -from [all_registers -clock_pins]"
            " -to [all_registers -data_pins] -group_path_count 8 -endpoint_path_count 8"
            " -digits 3",
            ""])
        return sta.run(script, tool=tool, name=f"{TOP} of {cell} on {Path(liberty_path).name}")


class ChainTimingTest(unittest.TestCase):
    def check_corner(self, corner):
        path = liberty(corner)
        self.assertTrue(path.is_file(), f"no Liberty file {path}")
        for cell in CELLS:
            with self.subTest(cell=cell):
                print(f"sta: {corner}: OpenSTA on {path.name} and {NETLIST.name} of {cell}",
                      flush=True)
                paths = read_paths(run_sta(path, cell=cell))
                print(f"sta: {corner}: {len(paths)} paths reported", flush=True)
                for timing in paths:
                    self.assertEqual((timing.start, timing.end, timing.clock),
                                     ("first", "second", CLOCK))

                # Check that the worst path of each launch edge is the half cycle to the other
                worst = worst_by_launch(paths)
                for edge in EDGES:
                    timing = worst[edge]
                    print(f"sta: {corner}: {cell} launched at {edge}, captured at "
                          f"{timing.capture}, slack {timing.slack:.3f} ns", flush=True)
                    self.assertEqual(timing.capture, OPPOSITE[edge])

    def test_typical_corner(self):
        self.check_corner("typ_1p20V_25C")

    def test_slow_hot_corner(self):
        self.check_corner("slow_1p08V_125C")

    def test_slow_cold_corner(self):
        self.check_corner("slow_1p08V_m40C")


class StaRunTest(unittest.TestCase):
    def test_missing_liberty_fails(self):
        print("sta: missing Liberty nokit.lib", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(StaError, "no Liberty file"):
                run_sta(Path(folder) / "nokit.lib")

    def test_missing_tool_fails(self):
        print("sta: missing tool nokit_sta", flush=True)
        with self.assertRaisesRegex(StaError, "not on PATH"):
            run_sta(liberty("typ_1p20V_25C"), tool="nokit_sta")

    def test_liberty_warning_or_error_fails(self):
        text = liberty("typ_1p20V_25C").read_text()
        faults = {
            "unknown timing type": text.replace("timing_type : falling_edge;",
                                                "timing_type : nokit_edge;"),
            "truncated file": text[:len(text) // 2],
        }
        with tempfile.TemporaryDirectory() as folder:
            for fault, faulty in faults.items():
                with self.subTest(fault=fault):
                    print(f"sta: Liberty with {fault}", flush=True)
                    path = Path(folder) / "nokit.lib"
                    path.write_text(faulty)
                    with self.assertRaisesRegex(StaError, r"(Warning|Error)"):
                        run_sta(path)


class ReportReaderTest(unittest.TestCase):
    def test_both_edges_pass(self):
        print("sta: reader on a report with both launch edges", flush=True)
        text = (CASES / "sta_both_edges.rpt").read_text()
        self.assertEqual(len(read_paths(text)), 8)

        # Read the paths in the report's order, least slack first, and reversed
        for order, blocks in (("report", report_blocks(text)),
                              ("reversed", report_blocks(text)[::-1])):
            with self.subTest(order=order):
                worst = worst_by_launch(read_paths("".join(blocks)))
                self.assertEqual((worst["rise"].capture, worst["rise"].slack), ("fall", 1.551))
                self.assertEqual((worst["fall"].capture, worst["fall"].slack), ("rise", 1.501))

    def test_one_launch_edge_fails(self):
        print("sta: reader on reports with one launch edge", flush=True)
        both = (CASES / "sta_both_edges.rpt").read_text()
        reports = {
            "fall": (CASES / "sta_rise_only.rpt").read_text(),
            "rise": "".join(block for block in report_blocks(both)
                            if block.startswith("Startpoint: first (falling")),
        }
        for missing, text in reports.items():
            with self.subTest(missing=missing):
                paths = read_paths(text)
                self.assertEqual({timing.launch for timing in paths}, {OPPOSITE[missing]})
                with self.assertRaisesRegex(ReportError, f"no path is launched at the {missing}"):
                    worst_by_launch(paths)

    def test_garbled_or_empty_report_fails(self):
        print("sta: reader on garbled and empty reports", flush=True)
        both = (CASES / "sta_both_edges.rpt").read_text()
        reports = {
            "truncated": (CASES / "sta_garbled.rpt").read_text(),
            "empty": "",
            "no paths": "No paths found.\n",
            "leading text": "Error: nokit\n" + both,
            "edges swapped": both.replace("(rise edge)", "(other edge)")
                                 .replace("(fall edge)", "(rise edge)")
                                 .replace("(other edge)", "(fall edge)"),
        }
        for name, text in reports.items():
            with self.subTest(report=name):
                with self.assertRaises(ReportError):
                    worst_by_launch(read_paths(text))


if __name__ == "__main__":
    unittest.main()
