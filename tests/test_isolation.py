"""Tub junctions."""

import tempfile
import tomllib
import unittest
from pathlib import Path

import klayout.db as db

from cupwell import isolation

ROOT = Path(__file__).resolve().parent.parent


def drawn(path, nbulay, nwell):
    """Write a GDS with one nBuLay and one NWell box, um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tub")
    for layer, box in ((isolation.NBULAY, nbulay), (isolation.NWELL, nwell)):
        if box:
            index = layout.layer(*layer)
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


class TubTest(unittest.TestCase):
    def test_pwell_is_nbulay_less_nwell(self):
        print("isolation: a 10 x 6 um nBuLay with NWell over its upper half")
        with tempfile.TemporaryDirectory() as folder:
            path = drawn(Path(folder) / "tub.gds", (0, 0, 10, 6), (0, 3, 10, 6))
            tub = isolation.measure(path)
        self.assertAlmostEqual(tub.pwell_area, 30.0)
        self.assertAlmostEqual(tub.pwell_perimeter, 26.0)
        self.assertAlmostEqual(tub.nbulay_area, 60.0)
        self.assertAlmostEqual(tub.nbulay_perimeter, 32.0)

    def test_missing_gds_or_nbulay_fails(self):
        print("isolation: missing GDS and a GDS with no nBuLay")
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(isolation.IsolationError):
                isolation.measure(Path(folder) / "nokit.gds")
            path = drawn(Path(folder) / "bare.gds", None, (0, 3, 10, 6))
            with self.assertRaisesRegex(isolation.IsolationError, "no nBuLay"):
                isolation.measure(path)

    def test_diodes_take_the_tub_in_the_kit_units(self):
        print("isolation: diode lines of a tub")
        lines = isolation.fixture_lines(isolation.Tub(18.5, 20.9, 54.8, 29.8), vpw="vpw1",
                                        vnw="vnw1", suffix="1")
        self.assertEqual(lines[0], "xtubpw1 vpw1 vnw1 dpwdnw aw=18.5p pw=20.9u aws=18.5 pws=20.9")
        self.assertEqual(lines[1], "xtubnbl1 vnw1 0 ddnwpsub ab=54.8p pb=29.8u abus=54.8 "
                                   "pbs=29.8 xds=0")

    def test_unknown_or_missing_cell_fails(self):
        print("isolation: the tub of nokit, and of no cell")
        with self.assertRaisesRegex(isolation.IsolationError, "nokit.gds"):
            isolation.cell_tub("nokit")
        with self.assertRaisesRegex(isolation.IsolationError, "give one cell"):
            isolation.main([])

    def test_signoff_fixture_equals_the_drawn_tub(self):
        print("isolation: the fixture of cup_detff13_1 in signoff against its drawn tub")
        with open(ROOT / "signoff" / "cupwell.toml", "rb") as handle:
            cells = tomllib.load(handle)["cell"]
        fixture = next(cell["fixture"] for cell in cells if cell["name"] == "cup_detff13_1")
        lines = [line for line in fixture.splitlines() if line.strip()]
        self.assertEqual(lines, isolation.fixture_lines(isolation.cell_tub("cup_detff13_1")))


if __name__ == "__main__":
    unittest.main()
