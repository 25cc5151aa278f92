"""Template reader tests."""

import unittest

from cupwell import template


class TemplateTest(unittest.TestCase):
    def setUp(self):
        self.text = template.TEMPLATE_FILE.read_text()

    def test_reads_the_committed_template(self):
        loaded = template.load()
        self.assertAlmostEqual(loaded.height, 5.88)
        self.assertEqual(loaded.site_name, "CupSite")
        self.assertEqual(loaded.band("nmos"), (1.47, 2.30))

    def test_missing_value_fails(self):
        text = self.text.replace("nmos = [1.47, 2.30]\n", "")
        with self.assertRaisesRegex(template.TemplateError, "band.nmos"):
            template.parse(text)

    def test_garbled_value_fails(self):
        text = self.text.replace("track_pitch = 0.42", "track_pitch = \"0.42um\"")
        with self.assertRaisesRegex(template.TemplateError, "row.track_pitch"):
            template.parse(text)

    def test_single_number_band_fails(self):
        text = self.text.replace("pmos = [3.00, 4.47]", "pmos = [3.00]")
        with self.assertRaisesRegex(template.TemplateError, "band.pmos"):
            template.parse(text)

    def test_backwards_band_fails(self):
        text = self.text.replace("pmos = [3.00, 4.47]", "pmos = [4.47, 3.00]")
        with self.assertRaisesRegex(template.TemplateError, "backwards"):
            template.parse(text)

    def test_unreadable_text_fails(self):
        with self.assertRaisesRegex(template.TemplateError, "unreadable"):
            template.parse(self.text.replace("[band]", "[band"))

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(template.TemplateError, "missing"):
            template.load("tests/cases/no_such_template.toml")

    def test_rail_off_the_edge_fails(self):
        text = self.text.replace("vdd_rail = [5.66, 6.10]", "vdd_rail = [5.61, 6.10]")
        with self.assertRaisesRegex(template.TemplateError, "vdd_rail"):
            template.parse(text)


if __name__ == "__main__":
    unittest.main()
