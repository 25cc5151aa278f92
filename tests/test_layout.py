"""Layout guard tests."""

import unittest

from cupwell import layout
from cupwell.layout import Cell, LayoutError, Strip

STEP = 0.005


def cell(sites=12):
    return Cell("guard_probe", sites, ["VDD", "VNW", "VPW", "VSS"])


class BandGuardTest(unittest.TestCase):
    def check_band(self, layer, band):
        probe = cell()
        low, high = probe.template.band(band)
        x1, x2 = 1.0, 1.5

        # Accept a shape exactly at each band edge
        probe.add(layer, (x1, low, x2, low + 0.2))
        probe.add(layer, (x1, high - 0.2, x2, high))

        # Refuse a shape one grid step past each band edge
        with self.assertRaisesRegex(LayoutError, "band"):
            probe.add(layer, (x1, low - STEP, x2, low + 0.2))
        with self.assertRaisesRegex(LayoutError, "band"):
            probe.add(layer, (x1, high - 0.2, x2, high + STEP))

    def test_nmos_band(self):
        self.check_band("ndiff", "nmos")

    def test_pmos_band(self):
        self.check_band("pdiff", "pmos")

    def test_poly_band(self):
        self.check_band("poly", "poly")

    def test_metal1_band(self):
        self.check_band("m1", "metal1")

    def test_metal2_band(self):
        self.check_band("m2", "metal2")

    def test_edge_inset(self):
        for layer in ("ndiff", "pdiff", "poly", "m1"):
            probe = cell()
            y1, y2 = probe.template.band({"ndiff": "nmos", "pdiff": "pmos"}.get(layer, "pmos"))
            inset = probe.template.edge_inset
            right = probe.width - inset
            probe.add(layer, (inset, y1, inset + 0.3, y2))
            probe.add(layer, (right - 0.3, y1, right, y2))
            with self.assertRaisesRegex(LayoutError, "edge"):
                probe.add(layer, (inset - STEP, y1, inset + 0.3, y2))
            with self.assertRaisesRegex(LayoutError, "edge"):
                probe.add(layer, (right - 0.3, y1, right + STEP, y2))

    def test_unguarded_layer_is_refused(self):
        with self.assertRaisesRegex(LayoutError, "not a guarded"):
            cell().add("nwell", (1.0, 3.0, 2.0, 4.0))

    def test_inverted_box_is_refused(self):
        with self.assertRaisesRegex(LayoutError, "inverted"):
            cell().add("m1", (2.0, 3.0, 1.0, 4.0))


class StripReachTest(unittest.TestCase):
    def strip_with_contact(self, left, width=13.0):
        strip = Strip("pwell", 0.0, width)
        strip.contacts.append((left, left + layout.CONTACT))
        return strip

    def test_reach_at_the_limit_is_accepted(self):
        probe = cell(sites=26)
        for name in ("pwell", "nwell"):
            probe.strips[name] = self.strip_with_contact(6.0, width=12.16)
        probe.check_strip_reach()

    def test_reach_past_the_limit_is_refused(self):
        probe = cell(sites=26)
        probe.strips["pwell"] = self.strip_with_contact(6.005, width=12.165)
        probe.strips["nwell"] = self.strip_with_contact(6.0, width=12.16)
        with self.assertRaisesRegex(LayoutError, "6.005 um"):
            probe.check_strip_reach()

    def test_farthest_end_is_found_either_side(self):
        self.assertAlmostEqual(layout.strip_reach(self.strip_with_contact(5.0, width=8.0)), 5.0)
        self.assertAlmostEqual(layout.strip_reach(self.strip_with_contact(1.0, width=8.0)), 6.84)

    def test_gap_between_contacts_counts_half(self):
        strip = Strip("nwell", 0.0, 20.0)
        strip.contacts += [(0.5, 0.66), (13.66, 13.82), (19.5, 19.66)]
        self.assertAlmostEqual(layout.strip_reach(strip), 6.5)
        strip.contacts.reverse()
        self.assertAlmostEqual(layout.strip_reach(strip), 6.5)

    def test_strip_without_contact_is_refused(self):
        probe = cell()
        probe.strips["pwell"] = Strip("pwell", 0.0, probe.width)
        probe.strips["nwell"] = self.strip_with_contact(2.0, width=probe.width)
        with self.assertRaisesRegex(LayoutError, "pwell strip point"):
            probe.check_strip_reach()

    def test_missing_strip_is_refused(self):
        with self.assertRaisesRegex(LayoutError, "missing"):
            cell().check_strip_reach()


class PinTest(unittest.TestCase):
    def test_pin_on_a_grid_line_is_accepted(self):
        probe = cell()
        probe.pin("A", (0.64, 2.0, 0.80, 2.6), "INPUT")

    def test_pin_between_grid_lines_is_refused(self):
        with self.assertRaisesRegex(LayoutError, "grid line"):
            cell().pin("A", (0.86, 2.0, 1.02, 2.6), "INPUT")

    def test_pin_out_of_its_band_is_refused(self):
        probe = cell()
        low, high = probe.template.band("pins")
        with self.assertRaisesRegex(LayoutError, "pin band"):
            probe.pin("A", (0.64, low - STEP, 0.80, 2.0), "INPUT")
        with self.assertRaisesRegex(LayoutError, "pin band"):
            probe.pin("A", (0.64, 3.0, 0.80, high + STEP), "INPUT")


if __name__ == "__main__":
    unittest.main()
