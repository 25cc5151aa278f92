"""Routed block checks."""

import tempfile
import unittest
from pathlib import Path

from cupwell import block

CASES = Path(__file__).with_name("cases")
DEF = CASES / "block_small.def.txt"
NETLIST = CASES / "block_small.v"


class BlockCheckTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)
        for name in ("block.odb", "block.gds"):
            (self.path / name).write_text("stand-in\n")

    def tearDown(self):
        self.folder.cleanup()

    def variant(self, old, new, name="variant.def"):
        text = DEF.read_text()
        self.assertIn(old, text)
        path = self.path / name
        path.write_text(text.replace(old, new))
        return path

    def faults(self, def_path, netlist=NETLIST):
        faults, _ = block.check(def_path, netlist, self.path / "block.odb",
                                self.path / "block.gds")
        return faults

    def test_closed_row_passes(self):
        print("block: one row from tap to tap")
        faults, found = block.check(DEF, NETLIST, self.path / "block.odb", self.path / "block.gds")
        self.assertEqual(faults, [])
        self.assertEqual(found["logic_cells"], 1)
        self.assertAlmostEqual(found["utilisation"], 8.64 / (29 * 0.48))

    def test_unrouted_net_fails(self):
        print("block: a net with no wiring")
        path = self.variant("    - D ( PIN D ) ( bit0 D ) + USE SIGNAL\n"
                            "      + ROUTED Metal3 ( 11000 7980 ) ( 12000 * ) ;",
                            "    - D ( PIN D ) ( bit0 D ) + USE SIGNAL ;")
        faults = self.faults(path)
        self.assertIn("net D is not routed", faults)
        self.assertIn("2 routed nets, 3 in the netlist", faults)

    def test_gap_of_one_site_fails(self):
        print("block: a row with a one-site gap")
        path = self.variant("    - FILLER_0_0 cup_fill_1 + SOURCE DIST + PLACED ( 15840 5880 ) N ;\n",
                            "")
        path.write_text(path.read_text().replace("COMPONENTS 4 ;", "COMPONENTS 3 ;"))
        self.assertIn("ROW_0 has a gap of 0.48 um before RIGHT", self.faults(path))

    def test_tap_inside_the_row_fails(self):
        print("block: cup_tap between the row ends")
        path = self.variant("FILLER_0_0 cup_fill_1 + SOURCE DIST + PLACED ( 15840 5880 ) N",
                            "INNER cup_tap + SOURCE DIST + PLACED ( 15840 5880 ) N")
        faults = self.faults(path)
        self.assertIn("ROW_0 has cup_tap INNER between its ends", faults)

    def test_row_without_its_right_tap_fails(self):
        print("block: a row without its right tap")
        path = self.variant("RIGHT cup_tap + SOURCE DIST + FIXED ( 16320 5880 ) FN",
                            "RIGHT cup_fill_1 + SOURCE DIST + FIXED ( 16320 5880 ) N")
        self.assertIn("ROW_0 does not end with cup_tap", self.faults(path))

    def test_cell_count_differing_from_the_netlist_fails(self):
        print("block: two flip-flops in the netlist, one placed")
        netlist = self.path / "two.v"
        netlist.write_text(NETLIST.read_text().replace(
            "  cup_detff13_1 bit0 (.CK(CK), .D(D), .Q(Q));",
            "  cup_detff13_1 bit0 (.CK(CK), .D(D), .Q(Q));\n"
            "  cup_detff13_1 bit1 (.CK(CK), .D(D), .Q(Q));"))
        self.assertIn("1 cup_detff13_1 placed, 2 in the netlist", self.faults(DEF, netlist))

    def test_missing_database_or_gds_fails(self):
        print("block: missing database and GDS")
        for name in ("block.odb", "block.gds"):
            (self.path / name).unlink()
            with self.assertRaises(block.BlockError):
                self.faults(DEF)
            (self.path / name).write_text("stand-in\n")

    def test_garbled_inputs_fail(self):
        print("block: garbled DEF and netlist")
        with self.assertRaisesRegex(block.BlockError, "declares 5 entries"):
            self.faults(self.variant("COMPONENTS 4 ;", "COMPONENTS 5 ;"))
        with self.assertRaisesRegex(block.BlockError, "no complete NETS"):
            self.faults(self.variant("END NETS", ""))
        with self.assertRaises(block.BlockError):
            self.faults(self.path / "missing.def")
        empty = self.path / "empty.v"
        empty.write_text("// no module here\n")
        with self.assertRaisesRegex(block.BlockError, "no module shift32"):
            self.faults(DEF, empty)


if __name__ == "__main__":
    unittest.main()
