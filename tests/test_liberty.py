"""Liberty reader and writer tests."""

import itertools
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from cupwell import gates, liberty, spice
from cupwell.characterise import TABLES, Result
from cupwell.liberty import LibertyError
from cupwell.spice import Corner

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).with_name("cases")
PROBE = CASES / "liberty_probe.lib"
CELL = "cup_detff13_1"
OTHER = "cup_detff17_1"
CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
WIDTH = 5.76
HEIGHT = 3.78
ARCS = [(arc, quantity, direction) for arc in ("rising_edge", "falling_edge")
        for quantity in ("cell", "transition") for direction in ("rise", "fall")]

# State sums of leakage, pW, unequal in both orders and with mean and median apart
LEAKAGE_SUMS = [10.0, 20.0, 30.0, 100.0]


def exact(value):
    """Return a value as the nearest float to its few decimals, as the writer prints it."""
    return round(value, 6)


def made_up_result(leakage_sums=LEAKAGE_SUMS, constraint_slews=None):
    """Return a result whose every table entry is distinct from every other."""
    result = Result(CORNER)
    if constraint_slews is not None:
        result.constraint_slews = list(constraint_slews)
    slews, loads = len(result.slews), len(result.loads)

    # Delay tables: table number, then slew and load digits
    for number, key in enumerate(ARCS, start=1):
        result.tables[key] = [[exact(number + s / 10 + l / 100) for l in range(loads)]
                              for s in range(slews)]

    # Setup positive and hold negative, table number, then point
    for number, key in enumerate(TABLES, start=1):
        sign = 1 if key[0] == "setup" else -1
        result.constraints[key] = [exact(sign * (number + (point + 1) / 100))
                                   for point in range(9)]

    # Leakage, per supply, distinct across states
    count = len(result.supplies)
    for state, total in zip(result.states, leakage_sums):
        for j, supply in enumerate(result.supplies):
            result.leakage[(state, supply)] = exact(total / count + (j - (count - 1) / 2) / 100)

    # Power and capacitance
    for k, direction in enumerate(("rise", "fall")):
        result.output_power[direction] = [[exact(20 + 10 * k + s + l / 10) for l in range(loads)]
                                          for s in range(slews)]
        result.clock_power[direction] = [exact(40 + 10 * k + s / 10) for s in range(slews)]
        result.data_power[direction] = exact(0.5 + k / 10)
        result.capacitance[("CK", direction)] = exact(0.002 + k / 1000)
        result.capacitance[("D", direction)] = exact(0.0013 + k / 1000)
    return result


def made_up_gate_result(cell="cup_inv_1", leakage_sums=(10.0, 30.0), capacitance=(0.003, 0.004)):
    """Return a result of a combinational or tie cell whose every table entry is distinct."""
    result = gates.Result(CORNER, gates.GATES[cell])
    result.states = gates.states_of(result.gate)
    count = len(result.supplies)
    for state, total in zip(result.states, leakage_sums):
        for j, supply in enumerate(result.supplies):
            result.leakage[(state, supply)] = exact(total / count + (j - (count - 1) / 2) / 100)
    if result.gate.arc:
        slews, loads = len(result.slews), len(result.loads)
        for number, key in enumerate(GATE_TABLES, start=1):
            result.tables[key] = [[exact(number / 10 + s / 100 + l / 1000) for l in range(loads)]
                                  for s in range(slews)]
        for k, direction in enumerate(("rise", "fall")):
            result.output_power[direction] = [[exact(0.002 * (k + 1) + s / 1e4 + l / 1e5)
                                               for l in range(loads)] for s in range(slews)]
        pin = result.gate.arc[0]
        result.capacitance[(pin, "rise")], result.capacitance[(pin, "fall")] = capacitance
    return result


GATE_TABLES = [(quantity, direction) for direction in ("rise", "fall")
               for quantity in ("cell", "transition")]


def write_lef(folder, cell=CELL, size=f"SIZE {WIDTH} BY {HEIGHT} ;"):
    Path(folder, f"{cell}.lef").write_text(f"MACRO {cell}\n  CLASS CORE ;\n  {size}\nEND {cell}\n")


def written(result, folder, cell=CELL, existing=None):
    """Write the Liberty of a flip-flop's or a gate's result, with the cell size from a LEF in a
    folder."""
    original = liberty.cell_size
    with mock.patch.object(liberty, "cell_size", lambda name: original(name, folder)):
        if isinstance(result, gates.Result):
            text = liberty.merged(liberty.header_lines(result), cell,
                                  liberty.gate_lines(result, cell), existing)
        else:
            text = liberty.library(result, cell, existing)
    path = Path(folder) / liberty.file_name(result.corner.name)
    path.write_text(text)
    return text, path


def timing(pin, timing_type):
    groups = [group for group in pin.find("timing")
              if dict(group.attributes).get("timing_type") == timing_type]
    if len(groups) != 1:
        raise AssertionError(f"{len(groups)} {timing_type} groups")
    return groups[0]


class ReaderTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("liberty: reading the probe library", flush=True)
        cls.library = liberty.read(PROBE)

    def test_top_group(self):
        self.assertEqual(self.library.kind, "library")
        self.assertEqual(self.library.arguments, ["probe"])

    def test_simple_and_complex_attributes(self):
        self.assertEqual(self.library.attribute("delay_model"), "table_lookup")
        self.assertEqual(self.library.attribute("time_unit"), "1ns")
        self.assertEqual(self.library.attribute("capacitive_load_unit"), ["1", "pf"])

    def test_quoted_string_keeps_braces(self):
        self.assertEqual(self.library.attribute("comment"), "braces { } and ; inside quotes")

    def test_comments_are_skipped(self):
        timing_types = [dict(group.attributes).get("timing_type")
                        for group in self.library.one("cell", "probe_ff").one("pin", "D").groups]
        self.assertEqual(timing_types, ["setup_rising", "hold_falling"])

    def test_continuation(self):
        cell = self.library.one("cell", "probe_ff")
        self.assertEqual(cell.attribute("area"), "21.773")
        hold = timing(cell.one("pin", "D"), "hold_falling")
        self.assertEqual(liberty.table_values(hold.one("fall_constraint")),
                         [[-0.11, -0.12, -0.13], [-0.21, -0.22, -0.23], [-0.31, -0.32, -0.33]])

    def test_find_and_one(self):
        names = [group.arguments[0] for group in self.library.find("cell")]
        self.assertEqual(names, ["probe_ff", "short_table", "no_hold", "two_setups"])
        self.assertEqual(self.library.find("cell", "no_hold")[0].arguments, ["no_hold"])
        self.assertEqual(self.library.find("cell", "no_such_cell"), [])
        self.assertEqual(self.library.one("lu_table_template").arguments, ["constraint_3x3"])
        with self.assertRaisesRegex(LibertyError, "has 4 cell groups"):
            self.library.one("cell")
        with self.assertRaisesRegex(LibertyError, "has 0 cell groups named no_such_cell"):
            self.library.one("cell", "no_such_cell")

    def test_attribute_not_one_fails(self):
        with self.assertRaisesRegex(LibertyError, "0 'no_such' attributes"):
            self.library.attribute("no_such")
        group = liberty.parse("library (twice) { area : 1; area : 2; }")
        with self.assertRaisesRegex(LibertyError, "2 'area' attributes"):
            group.attribute("area")

    def test_table_values(self):
        setup = timing(self.library.one("cell", "probe_ff").one("pin", "D"), "setup_rising")
        self.assertEqual(liberty.table_values(setup.one("rise_constraint")),
                         [[0.11, 0.12, 0.13], [0.21, 0.22, 0.23], [0.31, 0.32, 0.33]])
        scalar = liberty.parse('table (one) { values : "1.5, -2"; }')
        self.assertEqual(liberty.table_values(scalar), [[1.5, -2.0]])

    def test_numbers(self):
        self.assertEqual(liberty.numbers("1, 2.5 ,-3e-2  4"), [1.0, 2.5, -0.03, 4.0])
        self.assertEqual(liberty.numbers(""), [])
        for text in ("1, x", "1; 2", "0.1.2"):
            with self.subTest(text=text):
                with self.assertRaisesRegex(LibertyError, "not a list of numbers"):
                    liberty.numbers(text)

    def test_read_constraints(self):
        tables = [("hold", "fall", "fall"), ("setup", "rise", "rise")]
        constraints = liberty.read_constraints(PROBE, "probe_ff", tables)
        self.assertEqual(list(constraints), tables)
        self.assertEqual(constraints[("setup", "rise", "rise")],
                         [0.11, 0.12, 0.13, 0.21, 0.22, 0.23, 0.31, 0.32, 0.33])
        self.assertEqual(constraints[("hold", "fall", "fall")],
                         [-0.11, -0.12, -0.13, -0.21, -0.22, -0.23, -0.31, -0.32, -0.33])


class ReaderErrorTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("liberty: reader errors", flush=True)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(LibertyError, "no Liberty file"):
            liberty.read(CASES / "no_such.lib")
        with self.assertRaisesRegex(LibertyError, "no Liberty file"):
            liberty.read_constraints(CASES / "no_such.lib", "probe_ff", TABLES)

    def test_unbalanced_brace_fails(self):
        with self.assertRaises(LibertyError):
            liberty.read(CASES / "unbalanced.lib")

    def test_cut_text_fails(self):
        text = PROBE.read_text()
        for cut in ("library (probe", "library (probe) { time_unit : \"1ns\";",
                    text[:text.rindex("}")]):
            with self.subTest(end=cut[-20:]):
                with self.assertRaises(LibertyError):
                    liberty.parse(cut)

    def test_extra_brace_and_missing_semicolon_fail(self):
        with self.assertRaisesRegex(LibertyError, "text after the library group"):
            liberty.parse(PROBE.read_text() + "}\n")
        with self.assertRaisesRegex(LibertyError, "expected ';'"):
            liberty.parse("library (probe) { time_unit : 1ns }")

    def test_table_one_value_short_fails(self):
        with self.assertRaisesRegex(LibertyError, "has 8 values, not 9"):
            liberty.read_constraints(PROBE, "short_table", [("setup", "rise", "rise")])

    def test_missing_timing_type_fails(self):
        with self.assertRaisesRegex(LibertyError, "0 hold_rising groups"):
            liberty.read_constraints(PROBE, "no_hold",
                                     [("setup", "rise", "rise"), ("hold", "rise", "rise")])
        with self.assertRaisesRegex(LibertyError, "2 setup_rising groups"):
            liberty.read_constraints(PROBE, "two_setups", [("setup", "rise", "rise")])

    def test_missing_constraint_table_fails(self):
        with self.assertRaisesRegex(LibertyError, "0 fall_constraint groups"):
            liberty.read_constraints(PROBE, "probe_ff", [("setup", "fall", "rise")])

    def test_missing_cell_fails(self):
        with self.assertRaisesRegex(LibertyError, "0 cell groups named no_such_cell"):
            liberty.read_constraints(PROBE, "no_such_cell", TABLES)


class CellSizeTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("liberty: cell size from LEF", flush=True)

    def test_size(self):
        with tempfile.TemporaryDirectory() as folder:
            write_lef(folder)
            self.assertEqual(liberty.cell_size(CELL, folder), (WIDTH, HEIGHT))

    def test_missing_lef_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(LibertyError, "no LEF"):
                liberty.cell_size(CELL, folder)

    def test_lef_without_size_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for size in ("ORIGIN 0 0 ;", f"SIZE {WIDTH} ;", f"SIZE {WIDTH} BY ;"):
                with self.subTest(size=size):
                    write_lef(folder, size=size)
                    with self.assertRaisesRegex(LibertyError, "has no SIZE"):
                        liberty.cell_size(CELL, folder)


class NumberTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("liberty: number format", flush=True)

    def test_number(self):
        cases = [(1.0, "1"), (0.0, "0"), (-0.0, "0"), (0.123456, "0.12346"), (-2.5, "-2.5"),
                 (12345678.0, "1.2346e+07"), (1.5e-7, "1.5e-07"), (160.06, "160.06")]
        for value, text in cases:
            with self.subTest(value=value):
                self.assertEqual(liberty.number(value), text)


class WriterTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("liberty: writing a made-up result", flush=True)
        cls.folder = tempfile.TemporaryDirectory()
        write_lef(cls.folder.name)
        cls.result = made_up_result()
        cls.text, cls.path = written(cls.result, cls.folder.name)
        cls.library = liberty.parse(cls.text)
        cls.cell = cls.library.one("cell", CELL)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_parses_back(self):
        self.assertEqual(self.library.arguments, ["cupwell_typ_1p20V_25C"])
        self.assertEqual(liberty.read(self.path), self.library)
        self.assertEqual(self.library.attribute("default_operating_conditions"), CORNER.name)
        self.assertEqual(float(self.library.attribute("nom_voltage")), CORNER.vdd)

    def test_area_from_lef(self):
        self.assertAlmostEqual(float(self.cell.attribute("area")), WIDTH * HEIGHT, places=3)

    def test_constraints_round_trip(self):
        constraints = liberty.read_constraints(self.path, CELL, TABLES)
        self.assertEqual(list(constraints), TABLES)
        for table in TABLES:
            with self.subTest(table=table):
                self.assertEqual(constraints[table], self.result.constraints[table])

    def test_constraint_rows_are_d_slew(self):
        template = self.library.one("lu_table_template", "constraint_3x3")
        self.assertEqual(template.attribute("variable_1"), "constrained_pin_transition")
        self.assertEqual(template.attribute("variable_2"), "related_pin_transition")
        pin = self.cell.one("pin", "D")
        for (kind, sense, edge), values in self.result.constraints.items():
            with self.subTest(table=(kind, sense, edge)):
                group = timing(pin, liberty.TIMING_TYPES[(kind, edge)])
                self.assertEqual(group.attribute("related_pin"), "CK")
                rows = liberty.table_values(group.one(f"{sense}_constraint"))
                self.assertEqual(rows, [values[0:3], values[3:6], values[6:9]])

    def test_delay_tables(self):
        pin = self.cell.one("pin", "Q")
        for arc, quantity, direction in ARCS:
            kind = f"cell_{direction}" if quantity == "cell" else f"{direction}_transition"
            with self.subTest(arc=arc, kind=kind):
                table = timing(pin, arc).one(kind)
                self.assertEqual(liberty.table_values(table),
                                 self.result.tables[(arc, quantity, direction)])
                self.assertEqual(liberty.numbers(table.attribute("index_1")[0]),
                                 self.result.slews)
                self.assertEqual(liberty.numbers(table.attribute("index_2")[0]),
                                 self.result.loads)

    def test_leakage_groups(self):
        groups = self.cell.find("leakage_power")
        self.assertEqual(len(groups), len(self.result.states) * len(self.result.supplies))
        found = {}
        for group in groups:
            attributes = dict(group.attributes)
            self.assertIn("related_pg_pin", attributes)
            key = (attributes["when"], attributes["related_pg_pin"])
            self.assertNotIn(key, found)
            found[key] = float(attributes["value"])
        whens = {(0, 0): "!CK&!D&!Q", (0, 1): "!CK&D&Q", (1, 0): "CK&!D&!Q", (1, 1): "CK&D&Q"}
        for state in self.result.states:
            for supply in self.result.supplies:
                with self.subTest(state=state, supply=supply):
                    self.assertAlmostEqual(found[(whens[state], supply)],
                                           self.result.leakage[(state, supply)], places=6)

    def test_cell_leakage_is_mean_of_state_sums(self):
        expected = sum(LEAKAGE_SUMS) / len(LEAKAGE_SUMS)
        for sums in (LEAKAGE_SUMS, LEAKAGE_SUMS[::-1], [30.0, 100.0, 10.0, 20.0]):
            with self.subTest(sums=sums):
                with tempfile.TemporaryDirectory() as folder:
                    write_lef(folder)
                    text, _ = written(made_up_result(sums), folder)
                cell = liberty.parse(text).one("cell", CELL)
                self.assertAlmostEqual(float(cell.attribute("cell_leakage_power")), expected,
                                       places=6)

    def test_dont_use(self):
        self.assertEqual(self.cell.attribute("dont_use"), "true")

    def test_ff_takes_both_edges(self):
        ff = self.cell.one("ff")
        self.assertEqual(ff.arguments, ["IQ", "IQN"])
        self.assertEqual(ff.attribute("clocked_on"), "CK")
        self.assertEqual(ff.attribute("clocked_on_also"), "!CK")
        self.assertEqual(ff.attribute("next_state"), "D")
        self.assertEqual(self.cell.one("pin", "Q").attribute("function"), "IQ")

    def test_pin_capacitance(self):
        for pin in ("CK", "D"):
            with self.subTest(pin=pin):
                group = self.cell.one("pin", pin)
                rise = self.result.capacitance[(pin, "rise")]
                fall = self.result.capacitance[(pin, "fall")]
                self.assertAlmostEqual(float(group.attribute("rise_capacitance")), rise)
                self.assertAlmostEqual(float(group.attribute("fall_capacitance")), fall)
                self.assertAlmostEqual(float(group.attribute("capacitance")), (rise + fall) / 2)

    def test_missing_lef_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(LibertyError, "no LEF"):
                written(self.result, folder)


class CellsTest(unittest.TestCase):
    """One corner's file holding two cells, each written on its own."""

    @classmethod
    def setUpClass(cls):
        print("liberty: a corner's file of several cells", flush=True)
        cls.folder = tempfile.TemporaryDirectory()
        for cell in (CELL, OTHER):
            write_lef(cls.folder.name, cell)
        cls.first = made_up_result()
        cls.second = made_up_result([40.0, 50.0, 60.0, 200.0])
        cls.second.constraints = {table: [exact(value + 10) for value in values]
                                  for table, values in cls.second.constraints.items()}
        cls.results = {CELL: cls.first, OTHER: cls.second}

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def write(self, order, existing=None):
        text = existing
        for cell in order:
            text, path = written(self.results[cell], self.folder.name, cell, text)
        return text, path

    def leakage(self, text):
        return {group.arguments[0]: float(group.attribute("cell_leakage_power"))
                for group in liberty.parse(text).find("cell")}

    def test_existing_cell_is_kept_in_name_order(self):
        for order in ((CELL, OTHER), (OTHER, CELL)):
            with self.subTest(order=order):
                text, path = self.write(order)
                self.assertEqual([group.arguments[0] for group in liberty.parse(text).find("cell")],
                                 [CELL, OTHER])
                self.assertEqual(self.leakage(text), {CELL: 40.0, OTHER: 87.5})
                for cell, result in self.results.items():
                    self.assertEqual(liberty.read_constraints(path, cell, TABLES),
                                     result.constraints)

    def test_either_order_gives_the_same_text(self):
        self.assertEqual(self.write((CELL, OTHER))[0], self.write((OTHER, CELL))[0])

    def test_writing_a_cell_again_replaces_its_group(self):
        alone, _ = self.write((CELL,))
        again, _ = written(self.second, self.folder.name, CELL, alone)
        self.assertEqual(again, written(self.second, self.folder.name, CELL)[0])
        self.assertEqual(self.leakage(again), {CELL: 87.5})
        both, _ = self.write((CELL, OTHER))
        again, _ = written(self.second, self.folder.name, CELL, both)
        self.assertEqual(again.count(f"  cell ({CELL}) {{"), 1)
        self.assertEqual(self.leakage(again), {CELL: 87.5, OTHER: 87.5})

    def test_cell_blocks_are_whole_groups(self):
        text, _ = self.write((CELL, OTHER))
        blocks = liberty.cell_blocks(text)
        self.assertEqual(list(blocks), [CELL, OTHER])
        for cell, lines in blocks.items():
            with self.subTest(cell=cell):
                self.assertEqual(lines[0], f"  cell ({cell}) {{")
                self.assertEqual(lines[-1], "  }")
                self.assertEqual(lines.count("  }"), 1)
        header = text[:text.index(f"  cell ({CELL})")] + "}\n"
        self.assertEqual(liberty.cell_blocks(header), {})

    def test_cut_text_fails(self):
        text, _ = self.write((CELL, OTHER))
        lines = text.rstrip("\n").split("\n")
        last_end = len(lines) - 2
        self.assertEqual(lines[last_end], "  }")
        cases = {"inside a cell group": (text[:text.rindex("pin (D)")], "does not end"),
                 "without the closing brace": (text.rstrip("\n")[:-1], "does not end"),
                 "without the last cell's end": ("\n".join(lines[:last_end] + lines[last_end + 1:]),
                                                 f"cell {OTHER} has no end")}
        for name, (cut, message) in cases.items():
            with self.subTest(case=name):
                with self.assertRaisesRegex(LibertyError, message):
                    liberty.cell_blocks(cut)
                with self.assertRaisesRegex(LibertyError, message):
                    written(self.first, self.folder.name, CELL, cut)

    def test_first_cell_without_its_end_fails(self):
        text, _ = self.write((CELL, OTHER))
        lines = text.split("\n")
        start = lines.index(f"  cell ({CELL}) {{")
        end = lines.index("  }", start)
        cut = "\n".join(lines[:end] + lines[end + 1:])
        with self.assertRaises(LibertyError):
            liberty.cell_blocks(cut)


def pin_timing(pin, related):
    groups = [group for group in pin.find("timing") if group.attribute("related_pin") == related]
    if len(groups) != 1:
        raise AssertionError(f"{len(groups)} timing groups from {related}")
    return groups[0]


class GateWriterTest(unittest.TestCase):
    """Groups of a combinational and a tie cell, written and read back."""

    @classmethod
    def setUpClass(cls):
        print("liberty: writing made-up groups of cup_inv_1 and cup_tie", flush=True)
        cls.folder = tempfile.TemporaryDirectory()
        for cell in ("cup_inv_1", "cup_tie"):
            write_lef(cls.folder.name, cell)
        cls.inverter = made_up_gate_result("cup_inv_1")
        cls.tie = made_up_gate_result("cup_tie", leakage_sums=(25.0,))
        text, _ = written(cls.inverter, cls.folder.name, "cup_inv_1")
        cls.text, cls.path = written(cls.tie, cls.folder.name, "cup_tie", text)
        cls.library = liberty.read(cls.path)
        cls.cell = cls.library.one("cell", "cup_inv_1")
        cls.tie_cell = cls.library.one("cell", "cup_tie")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_area_and_no_dont_use(self):
        for group in (self.cell, self.tie_cell):
            with self.subTest(cell=group.arguments[0]):
                self.assertAlmostEqual(float(group.attribute("area")), WIDTH * HEIGHT, places=3)
                self.assertNotIn("dont_use", dict(group.attributes))

    def test_supply_pins_are_the_flip_flops(self):
        with tempfile.TemporaryDirectory() as folder:
            write_lef(folder)
            flip_flop = liberty.parse(written(made_up_result(), folder)[0]).one("cell", CELL)
        for group in (self.cell, self.tie_cell):
            with self.subTest(cell=group.arguments[0]):
                self.assertEqual(group.find("pg_pin"), flip_flop.find("pg_pin"))

    def test_inverter_pins(self):
        self.assertEqual([pin.arguments[0] for pin in self.cell.find("pin")], ["A", "Y"])
        pin = self.cell.one("pin", "A")
        self.assertEqual(pin.attribute("direction"), "input")
        self.assertAlmostEqual(float(pin.attribute("rise_capacitance")), 0.003)
        self.assertAlmostEqual(float(pin.attribute("fall_capacitance")), 0.004)
        self.assertAlmostEqual(float(pin.attribute("capacitance")), 0.0035)
        output = self.cell.one("pin", "Y")
        self.assertEqual(output.attribute("direction"), "output")
        self.assertEqual(output.attribute("function"), "!A")
        self.assertEqual(float(output.attribute("max_capacitance")), self.inverter.loads[-1])

    def test_capacitance_is_the_mean_in_either_order(self):
        for pair in ((0.003, 0.004), (0.004, 0.003)):
            with self.subTest(pair=pair):
                with tempfile.TemporaryDirectory() as folder:
                    write_lef(folder, "cup_inv_1")
                    text, _ = written(made_up_gate_result(capacitance=pair), folder, "cup_inv_1")
                pin = liberty.parse(text).one("cell", "cup_inv_1").one("pin", "A")
                self.assertAlmostEqual(float(pin.attribute("capacitance")), 0.0035)
                self.assertAlmostEqual(float(pin.attribute("rise_capacitance")), pair[0])

    def test_arc_tables_read_back(self):
        arc = pin_timing(self.cell.one("pin", "Y"), "A")
        self.assertEqual(arc.attribute("timing_sense"), "negative_unate")
        self.assertEqual(arc.attribute("timing_type"), "combinational")
        for quantity, direction in GATE_TABLES:
            kind = f"cell_{direction}" if quantity == "cell" else f"{direction}_transition"
            with self.subTest(kind=kind):
                table = arc.one(kind)
                self.assertEqual(table.arguments, ["delay_5x5"])
                self.assertEqual(liberty.table_values(table),
                                 self.inverter.tables[(quantity, direction)])
                self.assertEqual(liberty.numbers(table.attribute("index_1")[0]),
                                 self.inverter.slews)
                self.assertEqual(liberty.numbers(table.attribute("index_2")[0]),
                                 self.inverter.loads)

    def test_output_energy_reads_back(self):
        power = self.cell.one("pin", "Y").one("internal_power")
        self.assertEqual(power.attribute("related_pin"), "A")
        for direction in ("rise", "fall"):
            with self.subTest(direction=direction):
                table = power.one(f"{direction}_power")
                self.assertEqual(table.arguments, ["energy_5x5"])
                self.assertEqual(liberty.table_values(table),
                                 self.inverter.output_power[direction])

    def test_inverter_leakage_per_state_and_supply(self):
        found = {}
        for group in self.cell.find("leakage_power"):
            attributes = dict(group.attributes)
            key = (attributes["when"], attributes["related_pg_pin"])
            self.assertNotIn(key, found)
            found[key] = float(attributes["value"])
        self.assertEqual(len(found), 8)
        for state, when in (((0,), "!A"), ((1,), "A")):
            for supply in self.inverter.supplies:
                with self.subTest(when=when, supply=supply):
                    self.assertAlmostEqual(found[(when, supply)],
                                           self.inverter.leakage[(state, supply)], places=6)

    def test_cell_leakage_is_the_mean_in_either_order(self):
        for sums in ((10.0, 30.0), (30.0, 10.0)):
            with self.subTest(sums=sums):
                with tempfile.TemporaryDirectory() as folder:
                    write_lef(folder, "cup_inv_1")
                    text, _ = written(made_up_gate_result(leakage_sums=sums), folder, "cup_inv_1")
                cell = liberty.parse(text).one("cell", "cup_inv_1")
                self.assertAlmostEqual(float(cell.attribute("cell_leakage_power")), 20.0, places=6)

    def test_tie_pins_and_leakage(self):
        pins = {pin.arguments[0]: pin for pin in self.tie_cell.find("pin")}
        self.assertEqual(list(pins), ["HI", "LO"])
        for name, function in (("HI", "1"), ("LO", "0")):
            with self.subTest(pin=name):
                self.assertEqual(pins[name].attribute("direction"), "output")
                self.assertEqual(pins[name].attribute("function"), function)
                self.assertEqual(pins[name].find("timing"), [])
        groups = self.tie_cell.find("leakage_power")
        self.assertEqual([dict(group.attributes)["related_pg_pin"] for group in groups],
                         self.tie.supplies)
        for group in groups:
            self.assertNotIn("when", dict(group.attributes))
        self.assertAlmostEqual(float(self.tie_cell.attribute("cell_leakage_power")), 25.0,
                               places=6)

    def test_result_without_leakage_fails(self):
        result = made_up_gate_result()
        result.states = []
        with tempfile.TemporaryDirectory() as folder:
            write_lef(folder, "cup_inv_1")
            with self.assertRaisesRegex(LibertyError, "no leakage state"):
                written(result, folder, "cup_inv_1")


class MergeTest(unittest.TestCase):
    """Flip-flops and gates merged into one corner's file in any order."""

    CELLS = [CELL, OTHER, "cup_inv_1", "cup_tie"]

    @classmethod
    def setUpClass(cls):
        print("liberty: flip-flops and gates merged in each order", flush=True)
        cls.folder = tempfile.TemporaryDirectory()
        for cell in cls.CELLS:
            write_lef(cls.folder.name, cell)
        cls.results = {CELL: made_up_result(), OTHER: made_up_result([40.0, 50.0, 60.0, 200.0]),
                       "cup_inv_1": made_up_gate_result(), "cup_tie": made_up_gate_result(
                           "cup_tie", leakage_sums=(25.0,))}

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def write(self, order, existing=None):
        text = existing
        for cell in order:
            text, _ = written(self.results[cell], self.folder.name, cell, text)
        return text

    def test_every_order_gives_the_same_text(self):
        first = self.write(self.CELLS)
        for order in itertools.permutations(self.CELLS):
            with self.subTest(order=order):
                self.assertEqual(self.write(order), first)
        self.assertEqual([group.arguments[0] for group in liberty.parse(first).find("cell")],
                         sorted(self.CELLS))

    def test_gate_and_flip_flop_headers_are_equal(self):
        self.assertEqual(liberty.header_lines(self.results["cup_inv_1"]),
                         liberty.header_lines(self.results[CELL]))

    def test_writing_a_gate_keeps_the_flip_flop_groups(self):
        flip_flops = self.write((CELL, OTHER))
        both = self.write(("cup_inv_1",), flip_flops)
        blocks = liberty.cell_blocks(both)
        for cell, lines in liberty.cell_blocks(flip_flops).items():
            with self.subTest(cell=cell):
                self.assertEqual(blocks[cell], lines)
        self.assertEqual(self.write(("cup_inv_1",), both), both)

    def test_garbled_existing_text_fails(self):
        text = self.write(self.CELLS)
        cases = {"no Liberty at all": ("garbage\n}\n", "does not read"),
                 "a garbled attribute": (text.replace("    area : ", "    area :: ", 1),
                                         "does not read"),
                 "a cell group that this writer did not write": (
                     text.replace("  cell (cup_tie) {", "    cell (nokit) {\n    }\n"
                                  "  cell (cup_tie) {", 1), "has the cells"),
                 "a pin group that is not a library": (
                     "pin (A) {\n  cell (cup_tie) {\n  }\n}\n", "not a library")}
        for name, (garbled, message) in cases.items():
            with self.subTest(case=name):
                with self.assertRaisesRegex(LibertyError, message):
                    written(self.results["cup_inv_1"], self.folder.name, "cup_inv_1", garbled)

    def test_existing_text_cut_inside_a_gate_group_fails(self):
        text = self.write(self.CELLS)
        cut = text[:text.index("    pin (LO)")]
        for cell in (CELL, "cup_inv_1"):
            with self.subTest(writer=cell):
                with self.assertRaisesRegex(LibertyError, "does not end"):
                    written(self.results[cell], self.folder.name, cell, cut)


# Read-back of committed groups

def gate_result(library, corner, cell):
    """Return the result of a combinational or tie cell that its group in a library gives."""
    result = gates.Result(corner, gates.GATES[cell])
    result.states = gates.states_of(result.gate)
    group = library.one("cell", cell)
    whens = {liberty.condition(result.gate.inputs, state): state for state in result.states}
    for leakage in group.find("leakage_power"):
        attributes = dict(leakage.attributes)
        result.leakage[(whens[attributes.get("when", "")], attributes["related_pg_pin"])] = float(
            attributes["value"])
    if result.gate.arc:
        related, output, _ = result.gate.arc
        arc = pin_timing(group.one("pin", output), related)
        for quantity, direction in GATE_TABLES:
            kind = f"cell_{direction}" if quantity == "cell" else f"{direction}_transition"
            result.tables[(quantity, direction)] = liberty.table_values(arc.one(kind))
        power = group.one("pin", output).one("internal_power")
        for direction in ("rise", "fall"):
            result.output_power[direction] = liberty.table_values(power.one(f"{direction}_power"))
            result.capacitance[(related, direction)] = float(
                group.one("pin", related).attribute(f"{direction}_capacitance"))
    return result


def flip_flop_result(library, corner, cell):
    """Return the result of a flip-flop that its group in a library gives."""
    result = Result(corner)
    group = library.one("cell", cell)
    whens = {liberty.when(state): state for state in result.states}
    for leakage in group.find("leakage_power"):
        attributes = dict(leakage.attributes)
        result.leakage[(whens[attributes["when"]], attributes["related_pg_pin"])] = float(
            attributes["value"])
    output = group.one("pin", "Q")
    for arc in ("rising_edge", "falling_edge"):
        for direction in ("rise", "fall"):
            result.tables[(arc, "cell", direction)] = liberty.table_values(
                timing(output, arc).one(f"cell_{direction}"))
            result.tables[(arc, "transition", direction)] = liberty.table_values(
                timing(output, arc).one(f"{direction}_transition"))
    for direction in ("rise", "fall"):
        result.output_power[direction] = liberty.table_values(
            output.one("internal_power").one(f"{direction}_power"))
        result.clock_power[direction] = liberty.table_values(
            group.one("pin", "CK").one("internal_power").one(f"{direction}_power"))[0]
        result.data_power[direction] = liberty.table_values(
            group.one("pin", "D").one("internal_power").one(f"{direction}_power"))[0][0]
        for pin in ("CK", "D"):
            result.capacitance[(pin, direction)] = float(
                group.one("pin", pin).attribute(f"{direction}_capacitance"))
    for kind, sense, edge in TABLES:
        rows = liberty.table_values(timing(group.one("pin", "D"), liberty.TIMING_TYPES[
            (kind, edge)]).one(f"{sense}_constraint"))
        result.constraints[(kind, sense, edge)] = [value for values in rows for value in values]
    return result


# Lines whose figure the writer derives from others, so that a read-back may round it apart
DERIVED = ("    cell_leakage_power : ", "      capacitance : ")


def differing_lines(text, again):
    """Return the lines of two texts that differ, less derived figures within one unit of
    their last printed digit."""
    lines, others = text.split("\n"), again.split("\n")
    if len(lines) != len(others):
        return [f"{len(lines)} lines against {len(others)}"]
    found = []
    for line, other in zip(lines, others):
        if line == other:
            continue
        prefix = next((start for start in DERIVED if line.startswith(start)
                       and other.startswith(start)), None)
        if prefix is None:
            found.append(f"{line!r} against {other!r}")
            continue
        value = float(line[len(prefix):].rstrip(";"))
        if abs(float(other[len(prefix):].rstrip(";")) - value) > 1.01e-4 * abs(value):
            found.append(f"{line!r} against {other!r}")
    return found


class CommittedTest(unittest.TestCase):
    """Each group of the committed Liberty, read back and written again."""

    @classmethod
    def setUpClass(cls):
        print("liberty: committed groups read back and written again", flush=True)
        cls.corners = spice.corners()
        cls.files = sorted((ROOT / "lib").glob("cupwell_*C.lib"))

    def rewritten(self, path, cell):
        text = path.read_text()
        library = liberty.parse(text)
        corner = self.corners[library.arguments[0][len("cupwell_"):]]
        original = liberty.cell_size
        with mock.patch.object(liberty, "cell_size", lambda name: original(name, ROOT / "lef")):
            if cell in gates.GATES:
                result = gate_result(library, corner, cell)
                return text, liberty.merged(liberty.header_lines(result), cell,
                                            liberty.gate_lines(result, cell), text)
            return text, liberty.library(flip_flop_result(library, corner, cell), cell, text)

    def test_every_corner_is_committed(self):
        self.assertEqual([path.name for path in self.files],
                         sorted(liberty.file_name(name) for name in gates.TIMING))

    def test_each_group_is_written_again_unchanged(self):
        for path in self.files:
            cells = list(liberty.cell_blocks(path.read_text()))
            self.assertIn(CELL, cells)
            self.assertIn(OTHER, cells)
            for cell in cells:
                with self.subTest(file=path.name, cell=cell):
                    text, again = self.rewritten(path, cell)
                    self.assertEqual(differing_lines(text, again), [])

    def test_a_changed_figure_is_seen(self):
        path = self.files[0]
        text, again = self.rewritten(path, CELL)
        index = again.index("      value : ")
        changed = again[:index] + "      value : 1" + again[index + len("      value : "):]
        self.assertEqual(len(differing_lines(text, changed)), 1)
        line = next(line for line in again.split("\n") if line.startswith(DERIVED[0]))
        value = float(line[len(DERIVED[0]):].rstrip(";"))
        for factor, count in ((1.00009, 0), (1.0002, 1)):
            with self.subTest(factor=factor):
                moved = again.replace(line, f"{DERIVED[0]}{liberty.number(value * factor)};")
                self.assertEqual(len(differing_lines(text, moved)), count)


if __name__ == "__main__":
    unittest.main()
