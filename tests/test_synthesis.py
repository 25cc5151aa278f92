"""Flip-flop mapping of a rising-edge counter."""

import json
import re
import shutil
import subprocess
import tempfile
import unittest
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "lib" / "cupwell_typ_1p20V_25C.lib"
COUNTER = Path(__file__).with_name("cases") / "counter.v"
TOP = "counter"
CELL = "cup_detff13_1"
CELLS = ["cup_detff13_1", "cup_detff17_1"]
BITS = 4
FLOPS = ("$_DFF", "$_SDFF", "$_ALDFF", "$_DLATCH")
DONT_USE = re.compile(r"^[ \t]*dont_use[ \t]*:[ \t]*true[ \t]*;[ \t]*\n", re.M)


class SynthesisError(Exception):
    pass


def cell_counts(text):
    """Count the cells of the counter in a Yosys JSON netlist by type."""
    try:
        cells = json.loads(text)["modules"][TOP]["cells"]
        return Counter(cell["type"] for cell in cells.values())
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SynthesisError(f"unreadable netlist: {type(error).__name__} {error}") from None


def unmapped_flops(counts):
    return sum(count for kind, count in counts.items() if kind.startswith(FLOPS))


def synthesise(liberty, tool="yosys"):
    """Synthesise the counter, map its flip-flops onto the Liberty and count its cells."""
    if shutil.which(tool) is None:
        raise SynthesisError(f"{tool} is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / f"{TOP}.json"

        # Map with -map-only, because a full dfflibmap stops with an error once dont_use leaves
        # it no flip-flop. The Liberty holds no logic cells and abc -liberty refuses it, so the
        # gates stay as Yosys's own cells.
        script = Path(folder) / f"{TOP}.ys"
        script.write_text("\n".join([
            f"read_liberty -lib {liberty}",
            f"read_verilog {COUNTER}",
            f"synth -top {TOP}",
            f"dfflibmap -map-only -liberty {liberty}",
            f"write_json {netlist}",
            ""]))
        result = subprocess.run([tool, "-s", str(script)], capture_output=True, text=True,
                                timeout=300)
        output = result.stdout + result.stderr

        # Yosys can print an error in the middle of a line
        complaints = [line for line in output.splitlines()
                      if "ERROR:" in line or line.startswith("Warning:")]
        if result.returncode != 0 or complaints:
            shown = complaints or output.splitlines()[-5:]
            raise SynthesisError(f"{tool} stopped with code {result.returncode} on "
                                 f"{Path(liberty).name}: " + " | ".join(shown))
        if not netlist.is_file():
            raise SynthesisError(f"{tool} wrote no netlist")
        return cell_counts(netlist.read_text())


def without_dont_use(text, cell=CELL):
    """Return the Liberty text with the one dont_use line of a cell's group removed."""
    start = text.find(f"\n  cell ({cell}) {{\n")
    end = text.find("\n  }\n", start + 1)
    if start < 0 or end < 0:
        raise SynthesisError(f"the Liberty has no whole group of {cell}")
    group = text[start:end]
    found = DONT_USE.findall(group)
    if len(found) != 1:
        raise SynthesisError(f"{cell} needs exactly one dont_use line, it has {len(found)}")
    return text[:start] + DONT_USE.sub("", group) + text[end:]


class CounterMappingTest(unittest.TestCase):
    def test_dont_use_keeps_the_counter_off_the_cell(self):
        self.assertTrue(LIBERTY.is_file(), f"no Liberty file {LIBERTY}")

        # Map against the Liberty as written
        print(f"synthesis: yosys maps {COUNTER.name} against {LIBERTY.name}", flush=True)
        counts = synthesise(LIBERTY)
        for cell in CELLS:
            print(f"synthesis: {counts[cell]} {cell}", flush=True)
            self.assertEqual(counts[cell], 0)
        print(f"synthesis: {unmapped_flops(counts)} flip-flops unmapped", flush=True)
        self.assertEqual(unmapped_flops(counts), BITS)

        # Map again with one cell's dont_use removed. Yosys reads only clocked_on and takes the
        # cell for a rising-edge flip-flop, which is the mapping that dont_use is there to stop.
        for cell in CELLS:
            with self.subTest(cell=cell), tempfile.TemporaryDirectory() as folder:
                usable = Path(folder) / LIBERTY.name
                usable.write_text(without_dont_use(LIBERTY.read_text(), cell))
                print(f"synthesis: yosys maps {COUNTER.name} against {LIBERTY.name} "
                      f"without the dont_use of {cell}", flush=True)
                counts = synthesise(usable)
                print(f"synthesis: {counts[cell]} {cell}, {unmapped_flops(counts)} flip-flops "
                      "unmapped", flush=True)
                self.assertEqual(counts[cell], BITS)
                self.assertEqual(unmapped_flops(counts), 0)


class SynthesisRunTest(unittest.TestCase):
    def test_missing_liberty_fails(self):
        print("synthesis: missing Liberty nokit.lib", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(SynthesisError, "ERROR"):
                synthesise(Path(folder) / "nokit.lib")

    def test_missing_tool_fails(self):
        print("synthesis: missing tool nokit_yosys", flush=True)
        with self.assertRaisesRegex(SynthesisError, "not on PATH"):
            synthesise(LIBERTY, tool="nokit_yosys")

    def test_garbled_or_empty_netlist_fails(self):
        print("synthesis: reader on garbled and empty netlists", flush=True)
        netlists = {
            "empty": "",
            "truncated": '{"modules": {"counter": {"cells": {"a": {"type": ',
            "no counter": json.dumps({"modules": {"nokit": {"cells": {}}}}),
            "no cell type": json.dumps({"modules": {TOP: {"cells": {"a": {}}}}}),
            "list of cells": json.dumps({"modules": {TOP: {"cells": [CELL]}}}),
        }
        for name, text in netlists.items():
            with self.subTest(netlist=name):
                with self.assertRaises(SynthesisError):
                    cell_counts(text)

    def test_netlist_reader_counts_by_type(self):
        print("synthesis: reader on a small netlist", flush=True)
        cells = {"a": {"type": CELL}, "b": {"type": "$_DFF_P_"}, "c": {"type": "$_XOR_"},
                 "d": {"type": CELL}}
        counts = cell_counts(json.dumps({"modules": {TOP: {"cells": cells}}}))
        self.assertEqual((counts[CELL], unmapped_flops(counts)), (2, 1))

    def test_dont_use_line_must_be_single(self):
        print("synthesis: dont_use removal on zero, one and two lines of a cell", flush=True)
        text = LIBERTY.read_text()
        for cell in CELLS:
            with self.subTest(cell=cell):
                stripped = without_dont_use(text, cell)
                self.assertEqual(stripped.count("dont_use"), text.count("dont_use") - 1)
                self.assertEqual(len(text.splitlines()) - len(stripped.splitlines()), 1)
                doubled = text.replace(f"  cell ({cell}) {{\n",
                                       f"  cell ({cell}) {{\n    dont_use : true;\n")
                for faulty in (stripped, doubled):
                    with self.assertRaisesRegex(SynthesisError, "exactly one dont_use"):
                        without_dont_use(faulty, cell)
        with self.assertRaisesRegex(SynthesisError, "no whole group of nokit"):
            without_dont_use(text, "nokit")


if __name__ == "__main__":
    unittest.main()
