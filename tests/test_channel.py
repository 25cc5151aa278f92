"""Channel placer and CDL reader tests."""

import unittest
from pathlib import Path

from cupwell.channel import ChannelCell, Column, contact, gate
from cupwell.layout import LayoutError
from cupwell.netlist import NetlistError, read_subcircuit

CASES = Path(__file__).with_name("cases")
PORTS = ["A", "Y", "VDD", "VNW", "VPW", "VSS"]


def devices():
    return read_subcircuit(CASES / "probe_inverter.cdl", "probe_inverter")[1]


def pair(nmos="MN", pmos="MP"):
    """Return the columns of one gate column between supply and output contacts."""
    return [Column(contact("VSS"), contact("VDD")),
            Column(nmos and gate(nmos), pmos and gate(pmos)),
            Column(contact("Y"), contact("Y"))]


def inverter(columns=None, tracks=None, extra=()):
    """Return a probe cell of the given columns, with the schematic devices that they name."""
    columns = columns or pair()
    named = {item[1] for column in columns for item in (column.nmos, column.pmos) if item
             and item[0] == "gate"}
    used = {name: device for name, device in devices().items() if name in named or name in extra}
    return ChannelCell("probe_inverter", PORTS, used, columns,
                       tracks or {"A": 1, "Y": 2}, {"A": "INPUT", "Y": "OUTPUT"})


class NetlistTest(unittest.TestCase):
    def test_reads_sizes_in_microns(self):
        ports, found = read_subcircuit(CASES / "probe_inverter.cdl", "probe_inverter")
        self.assertEqual(ports, PORTS)
        self.assertEqual((found["MK"].width, found["MK"].length), (0.15, 0.35))
        self.assertEqual(found["MP"].gate, "A")

    def test_garbled_size_fails(self):
        with self.assertRaisesRegex(NetlistError, "not readable"):
            read_subcircuit(CASES / "garbled.cdl", "garbled")

    def test_multiplier_fails(self):
        with self.assertRaisesRegex(NetlistError, "m= is not used"):
            read_subcircuit(CASES / "garbled.cdl", "multiplied")

    def test_short_device_line_fails(self):
        with self.assertRaisesRegex(NetlistError, "device line"):
            read_subcircuit(CASES / "garbled.cdl", "short_line")

    def test_missing_subcircuit_and_file_fail(self):
        with self.assertRaisesRegex(NetlistError, "no subcircuit"):
            read_subcircuit(CASES / "garbled.cdl", "nokit_cell")
        with self.assertRaisesRegex(NetlistError, "missing"):
            read_subcircuit(CASES / "no_such.cdl", "garbled")


class ChannelTest(unittest.TestCase):
    def test_inverter_builds_in_whole_sites(self):
        # Its columns fit in 4 sites, but a PMOS needs the 2.28 um that Magic extracts as one
        cell = inverter().build(margin=0.485)
        self.assertEqual(cell.sites, 5)
        self.assertIn("A", [port.name for port in cell.ports])

    def test_cell_without_pmos_keeps_its_sites(self):
        columns = [Column(contact("VSS")), Column(gate("MN")), Column(contact("Y"))]
        cell = inverter(columns).build(margin=0.485)
        self.assertEqual(cell.sites, 4)

    def test_short_track_wire_reaches_least_area(self):
        # The input's wire is one poly contact pad long, under the 0.09 um2 of M1.d
        cell = inverter().build(margin=0.485)
        wires = {box for layer, box in cell.shapes if layer == "m1" and abs(box[1] - 2.68) < 1e-6}
        self.assertEqual(len(wires), 1)
        left, bottom, right, top = wires.pop()
        self.assertGreaterEqual((right - left) * (top - bottom), 0.09 - 1e-9)
        self.assertLess((right - left) * (top - bottom), 0.09 + 0.005)

    def test_contact_beside_the_nmos_row_fails(self):
        # A gate contact on the lowest track sits too near a 0.83 um NMOS (Cnt.e)
        with self.assertRaisesRegex(LayoutError, "outside"):
            inverter(pair("MW"), {"A": 0, "Y": 2}).build(margin=0.485)

    def test_stacked_gates_need_two_tracks(self):
        with self.assertRaisesRegex(LayoutError, "two tracks below"):
            inverter(pair("MN", "MK"), {"A": 1, "B": 2, "Y": 3}).build(margin=0.485)
        inverter(pair("MN", "MK"), {"A": 1, "B": 3, "Y": 4}).build(margin=0.485)

    def test_nets_too_close_on_a_track_fail(self):
        with self.assertRaisesRegex(LayoutError, "apart on track"):
            inverter(tracks={"A": 2, "Y": 2}).build(margin=0.485)

    def test_two_gate_columns_in_a_row_fail(self):
        columns = [Column(contact("VSS"), contact("VDD")), Column(gate("MN"), gate("MP")),
                   Column(gate("MW"), None), Column(contact("Y"), contact("Y"))]
        with self.assertRaisesRegex(LayoutError, "both gate columns"):
            inverter(columns).build(margin=0.485)

    def test_device_in_two_columns_is_folded(self):
        columns = pair("MW", "MP") + [Column(gate("MW"), gate("MP")),
                                      Column(contact("VSS"), contact("VDD"))]
        placed = inverter(columns, {"A": 2, "Y": 3})
        placed.build(margin=0.485)
        self.assertEqual(placed.finger_width("MW"), 0.415)
        self.assertEqual(placed.finger_width("MP"), 0.40)

    def test_device_without_a_column_fails(self):
        with self.assertRaisesRegex(LayoutError, "no gate column"):
            inverter(pair("MN", "MP"), extra=["MK"])

    def test_gates_of_one_net_keep_their_own_lengths(self):
        print("channel: one gate net at 0.20 um NMOS and 0.13 um PMOS length, and at one length")
        for nmos, lengths in (("ML", [0.13, 0.20]), ("MN", [0.13])):
            with self.subTest(nmos=nmos):
                placed = inverter(pair(nmos, "MP"))
                cell = placed.build(margin=0.485)
                x = placed.x[1]
                gates = [box for layer, box in cell.shapes
                         if layer == "poly" and box[0] < x < box[2] and box[2] - box[0] < 0.25]
                self.assertEqual(sorted({round(box[2] - box[0], 3) for box in gates}), lengths)

                # Each gate reaches the pad on the A track
                pad = [box for layer, box in cell.shapes if layer == "pc" and box[0] < x < box[2]]
                self.assertEqual(len({box for box in pad}), 1)
                for box in gates:
                    self.assertTrue(box[1] <= pad[0][1] and box[3] >= pad[0][3])

    def test_long_gate_widens_its_columns(self):
        placed = inverter(pair(None, "MK"), {"B": 1, "Y": 2})
        placed.place(0.485)

        # A narrow 0.35 um gate needs 0.22 + 0.175 um to each contact column
        self.assertAlmostEqual(placed.x[1] - placed.x[0], 0.395)


if __name__ == "__main__":
    unittest.main()
