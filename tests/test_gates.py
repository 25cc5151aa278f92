"""Combinational and tie cell characteriser tests."""

import io
import math
import re
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

from cupwell import characterise, gates, isolation, liberty, spice
from cupwell.characterise import CharacteriseError
from cupwell.netlist import NetlistError
from tests.test_characterise import ramp_points, sample
from tests.test_liberty import (CELL, made_up_gate_result, made_up_result, write_lef,
                                written)

CASES = Path(__file__).with_name("cases")
CELLS = CASES / "gates_cells.spice"
TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
INVERTER = gates.GATES["cup_inv_1"]
TIE = gates.GATES["cup_tie"]
TUB = isolation.Tub(5.4, 9.3, 16.1, 18.2)
STEP_NS = 0.005

# Charge of each stand-in current pulse, C: supplies at Y fall and Y rise, input at A rise
# and A fall, each unequal to its partner
SUPPLY_CHARGE = {"fall": 0.5e-15, "rise": 20e-15}
INPUT_CHARGE = {"rise": 3.6e-15, "fall": 4.8e-15}
PULSE_NS = 0.05


def on_grid(time):
    return round(time / STEP_NS) * STEP_NS


def pulse(points, start, charge):
    """Add a trapezoid current pulse of a charge on the grid from start, A."""
    start = on_grid(start)
    level = charge / (PULSE_NS * 1e-9)
    points += [(start, 0.0), (start + STEP_NS, level), (start + PULSE_NS, level),
               (start + STEP_NS + PULSE_NS, 0.0)]


def figure(index, base):
    """Return a distinct delay or slew of a point, ns."""
    return round(base + index / 1000, 6)


def stand_in_runs(corner, stuck_input=False, output_stays=False):
    """Return the runs of the delay deck of an ideal inverter whose delays and slews are
    distinct at each point, with current pulses of known charge."""
    vdd = corner.vdd
    runs = []
    for index, (slew, load) in enumerate(gates.delay_points()):
        plan = gates.plan(corner, slew, load)
        grid = [k * STEP_NS for k in range(int(plan.stop / STEP_NS) + 2)]
        source = [(0.0, 0.0)]
        output = [(0.0, vdd)]
        supply = [(0.0, 0.0)]
        drive = [(0.0, 0.0)]
        level = 0
        for time, (new, direction) in zip(plan.edges, gates.EDGES):
            if not stuck_input:
                ramp_points(source, time, level * vdd, new * vdd, slew)
            delay = figure(index, 0.03 if direction == "fall" else 0.04)
            transition = figure(index, 0.05 if direction == "fall" else 0.06)
            if not output_stays:
                ramp_points(output, time + delay, (1 - level) * vdd, level * vdd, transition)

            # Take charge from VDD, and give the input's charge from its source
            pulse(supply, time, -SUPPLY_CHARGE[direction])
            edge = "rise" if new else "fall"
            pulse(drive, time - PULSE_NS, INPUT_CHARGE[edge] * (1 if new else -1))
            level = new
        for points in (source, output, supply, drive):
            points.append((grid[-1], points[-1][1]))
        zero = [0.0] * len(grid)
        runs.append({"time": [t * 1e-9 for t in grid], "v(a)": sample(source, grid),
                     "v(y)": sample(output, grid), "i(vdd)": sample(supply, grid),
                     "i(vnw)": zero, "i(va)": sample(drive, grid)})
    return runs


def operating_point(corner, gate, levels, currents):
    """Return the vectors of a leakage operating point: output levels (V) and supply currents
    (A) of each instance, by state."""
    vectors = {}
    for index in range(len(gates.states_of(gate))):
        for output, level in levels[index].items():
            vectors[f"v({output.lower()}{index})"] = [level]
        for supply, current in currents[index].items():
            vectors[f"i(v{supply.lower()}{index})"] = [current]
    return vectors


def inverter_point(corner, vdd_currents=(-10e-12, -30e-12)):
    vdd = corner.vdd
    levels = [{"Y": vdd}, {"Y": 0.0}]
    currents = [{"VDD": current, "VNW": -1e-13, "VPW": 2e-12, "VSS": 5e-12}
                for current in vdd_currents]
    return operating_point(corner, INVERTER, levels, currents)


class DelayDeckTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("gates: delay deck read from stand-in runs of an ideal inverter", flush=True)
        cls.runs = stand_in_runs(TYPICAL)
        cls.result = gates.Result(TYPICAL, INVERTER)
        cls.leakage_watts = 50e-12
        gates.read_delay_deck(cls.runs, TYPICAL, INVERTER, cls.leakage_watts, cls.result)

    def read(self, runs):
        gates.read_delay_deck(runs, TYPICAL, INVERTER, 0.0, gates.Result(TYPICAL, INVERTER))

    def test_delays_and_slews_land_in_their_tables(self):
        loads = len(characterise.LOADS)
        for (quantity, direction), base in ((("cell", "fall"), 0.03), (("cell", "rise"), 0.04),
                                            (("transition", "fall"), 0.05),
                                            (("transition", "rise"), 0.06)):
            table = self.result.tables[(quantity, direction)]
            for index in range(len(gates.delay_points())):
                with self.subTest(table=(quantity, direction), point=index):
                    self.assertAlmostEqual(table[index // loads][index % loads],
                                           figure(index, base), places=6)

    def test_energy_less_leakage_and_the_loads_charge(self):
        vdd = TYPICAL.vdd
        loads = len(characterise.LOADS)
        for k, (_, direction) in enumerate(gates.EDGES):
            for index, (slew, load) in enumerate(gates.delay_points()):
                with self.subTest(direction=direction, point=index):
                    start, end = gates.plan(TYPICAL, slew, load).windows[k]
                    expected = (SUPPLY_CHARGE[direction] * vdd
                                - self.leakage_watts * (end - start) * 1e-9) * 1e12
                    if direction == "rise":
                        expected -= load * vdd * vdd
                    self.assertAlmostEqual(
                        self.result.output_power[direction][index // loads][index % loads],
                        expected, places=9)

    def test_the_energy_of_a_rising_output_is_not_that_of_a_falling_one(self):
        rise = self.result.output_power["rise"][0][0]
        fall = self.result.output_power["fall"][0][0]
        self.assertAlmostEqual(rise - fall, (SUPPLY_CHARGE["rise"] - SUPPLY_CHARGE["fall"])
                               * TYPICAL.vdd * 1e12 - 0.001 * TYPICAL.vdd ** 2, places=9)

    def test_input_capacitance_is_charge_over_swing_of_each_edge(self):
        for edge in ("rise", "fall"):
            with self.subTest(edge=edge):
                self.assertAlmostEqual(self.result.capacitance[("A", edge)],
                                       INPUT_CHARGE[edge] / TYPICAL.vdd * 1e12, places=9)

    def test_missing_vector_fails(self):
        # Take the input's charge from the run at 0.1 ns and the smallest load
        reference = characterise.SLEWS.index(0.1) * len(characterise.LOADS)
        for name, index in (("i(vnw)", 6), ("i(va)", reference), ("v(y)", 6)):
            with self.subTest(vector=name):
                runs = [dict(run) for run in self.runs]
                del runs[index][name]
                with self.assertRaisesRegex(CharacteriseError,
                                            f"run {index} .*" + re.escape(f"no vector {name}")):
                    self.read(runs)

    def test_missing_run_fails(self):
        with self.assertRaisesRegex(CharacteriseError, "24 runs, not 25"):
            self.read(self.runs[:-1])

    def test_output_that_never_moves_fails(self):
        with self.assertRaisesRegex(CharacteriseError, "Y is 1.200 V .* not settled at 0 V"):
            self.read(stand_in_runs(TYPICAL, output_stays=True))

    def test_input_that_never_moves_fails(self):
        with self.assertRaisesRegex(CharacteriseError, "Y fall after A rise did not happen"):
            self.read(stand_in_runs(TYPICAL, stuck_input=True))

    def test_output_short_of_its_rail_fails(self):
        runs = [dict(run) for run in self.runs]
        runs[3]["v(y)"] = [value * 0.98 + 0.012 for value in runs[3]["v(y)"]]
        with self.assertRaisesRegex(CharacteriseError, "run 3 .*not settled at 1.2 V"):
            self.read(runs)


class PlanTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("gates: times of each run of the delay deck", flush=True)

    def test_windows_follow_each_other_and_hold_their_edges(self):
        for corner_name in gates.TIMING:
            corner = spice.Corner(corner_name, "ss", 1.08, 125.0)
            for slew, load in gates.delay_points():
                with self.subTest(corner=corner_name, slew=slew, load=load):
                    plan = gates.plan(corner, slew, load)
                    self.assertEqual(plan.windows[0][0], 0.0)
                    for (start, end), (following, _) in zip(plan.windows, plan.windows[1:]):
                        self.assertAlmostEqual(end, following)
                    half = characterise.ramp(slew) / 2
                    for edge, (start, end) in zip(plan.edges, plan.windows):
                        self.assertGreaterEqual(edge - half, start + gates.LEAD - 1e-9)
                        self.assertGreater(end - edge, characterise.ramp(slew))
                    self.assertGreater(plan.stop, plan.windows[-1][1])

    def test_step_follows_the_estimated_transition(self):
        fast = gates.plan(TYPICAL, characterise.SLEWS[0], characterise.LOADS[0])
        slow = gates.plan(TYPICAL, characterise.SLEWS[-1], characterise.LOADS[-1])
        self.assertLess(fast.max_step, 0.002)
        self.assertGreater(slow.max_step, 10 * fast.max_step)
        self.assertLess(fast.stop, slow.stop / 10)

    def test_unknown_corner_is_refused(self):
        with self.assertRaisesRegex(CharacteriseError, "nokit_corner is not a Liberty corner"):
            gates.plan(spice.Corner("nokit_corner", "tt", 1.2, 25.0), 0.1, 0.01)


class DeckTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("gates: deck texts", flush=True)
        with mock.patch.object(spice, "pdk_root", lambda: Path("/opt/pdk")):
            cls.delays = gates.delay_deck(TYPICAL, CELLS, "cup_inv_1", INVERTER)
            cls.leakage = gates.leakage_deck(TYPICAL, CELLS, "cup_inv_1", INVERTER, TUB)
            cls.tie = gates.leakage_deck(TYPICAL, CELLS, "cup_tie", TIE, TUB)

    def test_one_deck_loops_over_the_table(self):
        lines = self.delays.splitlines()
        self.assertEqual(lines[0], "* cup_inv_1 delays at typ_1p20V_25C")
        self.assertIn("x1 a y vdd vnw vpw vss cup_inv_1", lines)
        self.assertIn("cl y 0 {load}", lines)
        self.assertEqual(sum(line.startswith("tran ") for line in lines), 25)
        self.assertEqual(sum(line == "rusage traniter" for line in lines), 25)
        for index, (slew, load) in enumerate(gates.delay_points()):
            with self.subTest(point=index):
                plan = gates.plan(TYPICAL, slew, load)
                self.assertIn(f"tran {plan.max_step / 2:g}n {plan.stop:.6g}n 0 "
                              f"{plan.max_step:g}n", lines)
                self.assertIn(f"write {characterise.output_name(index)} v(a) v(y) i(vdd) i(vnw) "
                              "i(va)", lines)

    def test_input_ramps_at_each_edge(self):
        source = next(line for line in self.delays.splitlines() if line.startswith("va a 0 "))
        self.assertEqual(source, "va a 0 pwl(0 0 {edge0-input_half} 0 {edge0+input_half} 1.2 "
                                 "{edge1-input_half} 1.2 {edge1+input_half} 0)")

    def test_leakage_deck_holds_each_state_with_its_tub(self):
        lines = self.leakage.splitlines()
        self.assertIn(".option abstol=1e-15 vntol=1e-6 itl1=1000 gmin=1e-15", lines)
        self.assertEqual(lines[-2:], [".op", ".end"])
        for index, level in ((0, "0"), (1, "1.2")):
            with self.subTest(state=index):
                self.assertIn(f"va{index} a{index} 0 {level}", lines)
                self.assertIn(f"x{index} a{index} y{index} vdd{index} vnw{index} vpw{index} "
                              f"vss{index} cup_inv_1", lines)
                for line in isolation.fixture_lines(TUB, vpw=f"vpw{index}", vnw=f"vnw{index}",
                                                    suffix=str(index)):
                    self.assertIn(line, lines)

    def test_tie_deck_has_one_state_and_no_input(self):
        lines = self.tie.splitlines()
        self.assertIn("x0 hi0 lo0 vdd0 vnw0 vpw0 vss0 cup_tie", lines)
        self.assertFalse(any(line.startswith("x1 ") for line in lines))
        self.assertEqual(sum(line.startswith("xtubpw") for line in lines), 1)


class LeakageTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("gates: leakage read from stand-in operating points", flush=True)

    def test_power_is_voltage_times_current_of_each_supply(self):
        result = gates.Result(TYPICAL, INVERTER)
        watts = gates.read_leakage(inverter_point(TYPICAL), TYPICAL, INVERTER, result)
        self.assertEqual(result.states, [(0,), (1,)])
        self.assertAlmostEqual(result.leakage[((0,), "VDD")], 12.0)
        self.assertAlmostEqual(result.leakage[((1,), "VDD")], 36.0)
        self.assertAlmostEqual(result.leakage[((1,), "VNW")], 0.12)
        self.assertEqual(result.leakage[((1,), "VSS")], 0.0)
        self.assertEqual(result.leakage[((1,), "VPW")], 0.0)
        self.assertAlmostEqual(watts, 24.12e-12)

    def test_mean_is_the_same_in_either_order(self):
        for currents in ((-10e-12, -30e-12), (-30e-12, -10e-12)):
            with self.subTest(currents=currents):
                result = gates.Result(TYPICAL, INVERTER)
                watts = gates.read_leakage(inverter_point(TYPICAL, currents), TYPICAL, INVERTER,
                                           result)
                self.assertAlmostEqual(watts, 24.12e-12)
                self.assertAlmostEqual(liberty.mean_leakage(result), 24.12)

    def test_output_at_the_wrong_level_fails(self):
        vectors = inverter_point(TYPICAL)
        for level, fails in ((0.0, True), (TYPICAL.vdd * 0.89, True), (TYPICAL.vdd * 0.91, False)):
            with self.subTest(level=level):
                vectors["v(y0)"] = [level]
                read = lambda: gates.read_leakage(vectors, TYPICAL, INVERTER,
                                                  gates.Result(TYPICAL, INVERTER))
                if fails:
                    with self.assertRaisesRegex(CharacteriseError, "Y is .* with the inputs A=0, "
                                                                   "not 1.2 V"):
                        read()
                else:
                    read()

    def test_missing_vector_fails(self):
        for name in ("i(vvnw1)", "v(y0)"):
            with self.subTest(vector=name):
                vectors = inverter_point(TYPICAL)
                del vectors[name]
                with self.assertRaisesRegex(CharacteriseError, re.escape(f"no vector {name}")):
                    gates.read_leakage(vectors, TYPICAL, INVERTER, gates.Result(TYPICAL, INVERTER))

    def test_tie_outputs_and_leakage(self):
        vdd = TYPICAL.vdd
        currents = [{"VDD": -20e-12, "VNW": -1e-12, "VPW": 0.0, "VSS": 0.0}]
        vectors = operating_point(TYPICAL, TIE, [{"HI": vdd, "LO": 0.0}], currents)
        result = gates.Result(TYPICAL, TIE)
        self.assertAlmostEqual(gates.read_leakage(vectors, TYPICAL, TIE, result), 25.2e-12)
        self.assertEqual(result.states, [()])
        vectors["v(lo0)"] = [vdd]
        with self.assertRaisesRegex(CharacteriseError, "LO is 1.200 V with the inputs none"):
            gates.read_leakage(vectors, TYPICAL, TIE, gates.Result(TYPICAL, TIE))


class FunctionTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("gates: states and output levels from functions", flush=True)

    def test_states(self):
        self.assertEqual(gates.states_of(INVERTER), [(0,), (1,)])
        self.assertEqual(gates.states_of(TIE), [()])
        self.assertEqual(gates.states_of(gates.Gate(["A", "B", "Y"], {"Y": "A"})),
                         [(0, 0), (0, 1), (1, 0), (1, 1)])

    def test_expected_levels(self):
        self.assertEqual(gates.expected_level(INVERTER, "Y", (0,)), 1)
        self.assertEqual(gates.expected_level(INVERTER, "Y", (1,)), 0)
        self.assertEqual(gates.expected_level(TIE, "HI", ()), 1)
        self.assertEqual(gates.expected_level(TIE, "LO", ()), 0)
        buffer = gates.Gate(["A", "X"], {"X": "A"})
        self.assertEqual(gates.expected_level(buffer, "X", (1,)), 1)

    def test_function_not_evaluated_fails(self):
        gate = gates.Gate(["A", "B", "Y"], {"Y": "A&B"})
        with self.assertRaisesRegex(CharacteriseError, "'A&B' of Y is not one"):
            gates.expected_level(gate, "Y", (1, 1))


class Share(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("gates: counted share of a cell and corner", flush=True)

    def counter(self, seconds):
        counter = characterise.Counter()
        counter.cell_iterations = math.floor(seconds / characterise.SECONDS_PER_CELL_ITERATION)
        return counter

    def test_share_at_the_limit_passes_and_just_past_fails(self):
        self.assertFalse(gates.over_share(self.counter(gates.CELL_SHARE)))
        self.assertTrue(gates.over_share(self.counter(gates.CELL_SHARE + 0.01)))


class MainTest(unittest.TestCase):
    """The command line, with the runs and the layout stood in for."""

    @classmethod
    def setUpClass(cls):
        print("gates: command line on stand-ins", flush=True)

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.out = Path(self.folder.name) / "lib"
        for cell in (CELL, "cup_inv_1", "cup_tie"):
            write_lef(self.folder.name, cell)
        original = liberty.cell_size
        self.patches = [
            mock.patch.object(liberty, "cell_size",
                              lambda name, folder=None: original(name, self.folder.name)),
            mock.patch.object(spice, "extracted", lambda cell: CELLS),
            mock.patch.object(isolation, "cell_tub", lambda cell: TUB),
            mock.patch.object(gates, "characterise_corner", self.stand_in_corner)]
        for patch in self.patches:
            patch.start()
        self.seconds = 4.0

    def tearDown(self):
        for patch in reversed(self.patches):
            patch.stop()
        self.folder.cleanup()

    def stand_in_corner(self, corner, netlist, cell, gate, tub, jobs):
        result = made_up_gate_result(cell, leakage_sums=(10.0, 30.0)[:len(gates.states_of(gate))])
        result.corner = corner
        counter = characterise.Counter(runs=2)
        counter.cell_iterations = round(self.seconds / characterise.SECONDS_PER_CELL_ITERATION)
        return result, counter

    def run_main(self, *arguments):
        output, errors = io.StringIO(), io.StringIO()
        with redirect_stdout(output), redirect_stderr(errors):
            code = gates.main(list(arguments) + ["--out", str(self.out)])
        return code, output.getvalue(), errors.getvalue()

    def test_writes_each_corner_and_prints_its_cost(self):
        code, output, _ = self.run_main("--cell", "cup_inv_1")
        self.assertEqual(code, 0)
        for name in gates.TIMING:
            with self.subTest(corner=name):
                self.assertIn(f"gates: cup_inv_1 at {name} took 2 ngspice runs, 31250 "
                              "cell-iterations, counted as 4.0 core-seconds (share 15)", output)
                cells = liberty.read(self.out / liberty.file_name(name)).find("cell")
                self.assertEqual([group.arguments[0] for group in cells], ["cup_inv_1"])

    def test_merges_with_the_flip_flops_in_either_order(self):
        corner = spice.corners()["typ_1p20V_25C"]
        flip_flop = made_up_result()
        flip_flop.corner = corner
        self.out.mkdir()
        path = self.out / liberty.file_name(corner.name)

        # Write the flip-flop first, then the gates
        path.write_text(written(flip_flop, self.folder.name, CELL)[0])
        for cell in ("cup_inv_1", "cup_tie"):
            self.assertEqual(self.run_main("--cell", cell, corner.name)[0], 0)
        gates_last = path.read_text()

        # Write the gates first, then the flip-flop
        path.unlink()
        for cell in ("cup_tie", "cup_inv_1"):
            self.run_main("--cell", cell, corner.name)
        flip_flop_last = written(flip_flop, self.folder.name, CELL, path.read_text())[0]
        self.assertEqual(gates_last, flip_flop_last)
        self.assertEqual(list(liberty.cell_blocks(gates_last)), [CELL, "cup_inv_1", "cup_tie"])

    def test_over_share_fails_after_writing(self):
        self.seconds = gates.CELL_SHARE + 0.1
        code, _, errors = self.run_main("--cell", "cup_inv_1", "typ_1p20V_25C")
        self.assertEqual(code, 1)
        self.assertIn("cup_inv_1 at typ_1p20V_25C exceeds its share of 15 core-seconds with "
                      "15.1", errors)
        self.assertTrue((self.out / liberty.file_name("typ_1p20V_25C")).is_file())

    def test_garbled_existing_file_fails(self):
        self.out.mkdir()
        path = self.out / liberty.file_name("typ_1p20V_25C")
        path.write_text("library (cupwell_typ_1p20V_25C) {\n  cell (cup_tie) {\n  }\n")
        with self.assertRaisesRegex(liberty.LibertyError, "does not end"):
            self.run_main("--cell", "cup_inv_1", "typ_1p20V_25C")

    def test_missing_netlist_fails(self):
        with mock.patch.object(spice, "extracted", lambda cell: CASES / "no_such.spice"):
            with self.assertRaisesRegex(CharacteriseError, "no extracted netlist .*no_such.spice; "
                                                           "run signoff extract first"):
                self.run_main("--cell", "cup_inv_1")

    def test_netlist_with_other_ports_fails(self):
        with mock.patch.object(gates, "GATES", {"cup_inv_1": gates.Gate(["Y", "A"],
                                                                        {"Y": "!A"})}):
            with self.assertRaisesRegex(NetlistError, "has the ports A Y VDD VNW VPW VSS, not "
                                                      "Y A VDD VNW VPW VSS"):
                self.run_main("--cell", "cup_inv_1")
        with mock.patch.object(spice, "extracted", lambda cell: CASES / "gates_garbled.spice"):
            with self.assertRaisesRegex(NetlistError, "no .ends"):
                self.run_main("--cell", "cup_inv_1")

    def test_unknown_cell_or_corner_fails(self):
        with self.assertRaisesRegex(CharacteriseError, "nokit_inv is not a combinational or tie "
                                                       "cell"):
            self.run_main("--cell", "nokit_inv")
        with self.assertRaisesRegex(CharacteriseError, "fast_1p32V_m40C is not a Liberty corner"):
            self.run_main("--cell", "cup_inv_1", "fast_1p32V_m40C")
        self.assertFalse(self.out.exists())


if __name__ == "__main__":
    unittest.main()
