"""Netlist reader tests."""

import unittest
from pathlib import Path

from cupwell import spice
from cupwell.netlist import NetlistError, flip_flop, read_subcircuit, subcircuit_text

CASES = Path(__file__).with_name("cases")
FORMS = CASES / "netlist_forms.spice"
PORTS = ["CK", "D", "Q", "VDD", "VNW", "VPW", "VSS"]


class SpiceForm(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("netlist: SPICE subcircuits, extracted and as the kit writes them")

    def test_devices_with_other_elements_passed_over(self):
        ports, devices = read_subcircuit(FORMS, "forms_extracted", form="spice")
        self.assertEqual(ports, PORTS)
        self.assertEqual(list(devices), ["X0", "X1", "M2"])
        self.assertEqual((devices["X0"].model, devices["X0"].width, devices["X0"].length),
                         ("sg13_lv_pmos", 0.15, 0.13))
        self.assertEqual((devices["X1"].width, devices["X1"].length), (0.3, 0.13))
        self.assertEqual((devices["M2"].gate, devices["M2"].width, devices["M2"].length),
                         ("CK", 0.42, 0.13))

    def test_kit_multiplier_of_one_passes_and_two_fails(self):
        _, devices = read_subcircuit(FORMS, "forms_kit", form="spice")
        self.assertEqual(list(devices), ["XN0"])
        with self.assertRaisesRegex(NetlistError, "m= is not used"):
            read_subcircuit(FORMS, "forms_multiplied", form="spice")

    def test_garbled_subcircuits_fail(self):
        for name, message in (("forms_unsized", "not 'X d g s b model w= l='"),
                              ("forms_open", "forms_open has no .ends"),
                              ("nokit", "no subcircuit nokit")):
            with self.subTest(name=name), self.assertRaisesRegex(NetlistError, message):
                read_subcircuit(FORMS, name, form="spice")
        with self.assertRaisesRegex(NetlistError, "is missing"):
            read_subcircuit(CASES / "nokit.spice", "forms_kit", form="spice")
        with self.assertRaisesRegex(NetlistError, "no netlist form nokit"):
            read_subcircuit(FORMS, "forms_kit", form="nokit")

    def test_cdl_form_refuses_the_spice_lines(self):
        with self.assertRaisesRegex(NetlistError, "unexpected line in forms_extracted"):
            read_subcircuit(FORMS, "forms_extracted")

    def test_text_ends_at_the_end_of_the_subcircuit(self):
        text = subcircuit_text(FORMS, "forms_kit")
        self.assertEqual(text.splitlines()[0], ".subckt forms_kit CK D Q VDD VNW VPW VSS")
        self.assertEqual(text.splitlines()[-1], ".ends")
        self.assertEqual(len(text.splitlines()), 3)

    def test_extracted_and_kit_cells(self):
        print("netlist: cup_detff13_1 as extracted and sg13g2_dfrbpq_1 as the kit writes it")
        devices = flip_flop(spice.extracted("cup_detff13_1"), "cup_detff13_1")

        # Expect MI3N and MI3P in two fingers each, so 17 lines for 15 devices
        self.assertEqual(len(devices), 17)
        self.assertEqual({device.model for device in devices.values()},
                         {"sg13_lv_nmos", "sg13_lv_pmos"})
        kit = (spice.pdk_root() / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
               / "sg13g2_stdcell.spice")
        ports, devices = read_subcircuit(kit, "sg13g2_dfrbpq_1", form="spice")
        self.assertEqual(ports, ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])
        self.assertEqual(len(devices), 32)


class FlipFlop(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("netlist: a flip-flop's ports against the benches' instance lines")

    def test_ports_in_the_benches_order_pass(self):
        self.assertEqual(list(flip_flop(FORMS, "forms_extracted")), ["X0", "X1", "M2"])
        self.assertEqual(flip_flop(CASES / "hold_stand_ins.sp", "hold_leaky"), {})

    def test_swapped_ports_fail(self):
        with self.assertRaisesRegex(NetlistError, "has the ports D CK Q"):
            flip_flop(FORMS, "forms_swapped")

    def test_missing_cell_fails(self):
        with self.assertRaisesRegex(NetlistError, "no subcircuit nokit"):
            flip_flop(spice.extracted("cup_detff13_1"), "nokit")


if __name__ == "__main__":
    unittest.main()
