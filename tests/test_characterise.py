"""Characteriser tests."""

import tempfile
import unittest
from pathlib import Path

from cupwell import characterise, isolation, spice
from cupwell.netlist import NetlistError

TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
CELL = "cup_detff13_1"
TUB = isolation.Tub(18.5, 20.9, 54.8, 29.8)
STEP_NS = 0.005


def ramp_points(points, time, start, end, slew):
    """Add a straight ramp whose 20 to 80% time is slew, centred on time."""
    half = characterise.ramp(slew) / 2
    points.append((time - half, start))
    points.append((time + half, end))


def sample(points, times):
    """Sample a piecewise-linear waveform given by corner points."""
    values = []
    k = 0
    for t in times:
        while k + 1 < len(points) and points[k + 1][0] <= t:
            k += 1
        if k + 1 == len(points) or t <= points[0][0]:
            values.append(points[k][1] if t >= points[0][0] else points[0][1])
            continue
        (t0, v0), (t1, v1) = points[k], points[k + 1]
        values.append(v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return values


def synthetic_delay_vectors(corner, delays, slews):
    """Return the runs of the delay deck for ideal cells with a given delay and slew per arc."""
    vdd = corner.vdd
    spacing = characterise.spacing_of(corner)
    times = characterise.edge_times(spacing)
    stop = times[-1] + (1 - characterise.DATA_LEAD) * spacing
    grid = [k * STEP_NS for k in range(int(stop / STEP_NS) + 1)]
    runs = []
    for slew, _ in characterise.delay_points():
        clock = [(0.0, 0.0)]
        output = [(0.0, 0.0)]
        level = 0
        for time, (kind, taken, _) in zip(times, characterise.EDGES):
            ramp_points(clock, time, 0.0 if kind == "rise" else vdd,
                        vdd if kind == "rise" else 0.0, slew)
            if taken != level:
                arc = "rising_edge" if kind == "rise" else "falling_edge"
                direction = "rise" if taken else "fall"
                ramp_points(output, time + delays[(arc, direction)], level * vdd, taken * vdd,
                            slews[(arc, direction)])
                level = taken
        clock.append((stop, clock[-1][1]))
        output.append((stop, output[-1][1]))
        vectors = {"time": [t * 1e-9 for t in grid], "v(ck)": sample(clock, grid),
                   "v(q)": sample(output, grid)}
        for source in ("vdd", "vnw", "vck", "vd"):
            vectors[f"i({source})"] = [0.0] * len(grid)
        runs.append(vectors)
    return runs


class PushOut(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("characterise: push-out and search rules")

    def test_delay_at_the_push_out_passes(self):
        self.assertTrue(characterise.passes(0.22, 1.2, 0.2, 1, 1.2))

    def test_delay_just_past_the_push_out_fails(self):
        self.assertFalse(characterise.passes(0.2201, 1.2, 0.2, 1, 1.2))

    def test_wrong_value_fails(self):
        self.assertFalse(characterise.passes(0.2, 0.0, 0.2, 1, 1.2))

    def test_half_supply_counts_as_wrong_high(self):
        self.assertFalse(characterise.passes(0.2, 0.6, 0.2, 1, 1.2))
        self.assertTrue(characterise.passes(0.2, 0.6, 0.2, 0, 1.2))

    def test_missing_delay_fails(self):
        self.assertFalse(characterise.passes(None, 1.2, 0.2, 1, 1.2))

    def test_boundary_is_least_pass_above_highest_fail(self):
        verdicts = {30: True, 20: True, 10: False, 5: True, 0: False}
        self.assertEqual(characterise.boundary(verdicts, TYPICAL, "t", 0), (10, 20))

    def test_boundary_ignores_the_order_of_entry(self):
        verdicts = {0: False, 10: False, 20: True, 30: True}
        self.assertEqual(characterise.boundary(verdicts, TYPICAL, "t", 0), (10, 20))

    def test_failing_long_end_is_refused(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "too short"):
            characterise.boundary({30: False, 20: True}, TYPICAL, "t", 0)

    def test_no_failing_offset_is_refused(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "every offset passes"):
            characterise.boundary({30: True, 20: True}, TYPICAL, "t", 0)

    def test_no_verdict_is_refused(self):
        with self.assertRaises(characterise.CharacteriseError):
            characterise.boundary({}, TYPICAL, "t", 0)

    def test_offsets_lie_on_the_coarse_grid(self):
        for name in characterise.TIMING:
            corner = spice.Corner(name, "tt", 1.2, 25.0)
            low, high = characterise.offset_range(corner)
            self.assertEqual(low, -high)
            self.assertGreater(high, 0)
            self.assertEqual(high % characterise.SEARCH_STEPS[0], 0)

    def test_edge_leaves_room_for_both_ramps(self):
        for signed_offset in (-50, 0, 50):
            test = characterise.edge_time(signed_offset, 1.2, 0.02)
            data = test + signed_offset * characterise.GRID
            self.assertGreaterEqual(data - characterise.ramp(1.2) / 2, 0.0)
            self.assertGreaterEqual(test - characterise.ramp(0.02) / 2, 0.0)

    def test_unknown_corner_is_refused(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "not a Liberty corner"):
            characterise.timing_of(spice.Corner("nokit_corner", "tt", 1.2, 25.0))


class Share(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("characterise: counted share of a corner")

    def counter(self, seconds):
        counter = characterise.Counter()
        counter.cell_iterations = round(seconds / characterise.SECONDS_PER_CELL_ITERATION)
        return counter

    def test_share_at_the_limit_passes(self):
        self.assertFalse(characterise.over_share(self.counter(60.0)))

    def test_share_just_past_the_limit_fails(self):
        self.assertTrue(characterise.over_share(self.counter(60.01)))

    def test_runs_add_up(self):
        counter = characterise.Counter()
        runs = [spice.Run(None, "", "a", cells=25, iterations=1000, seconds=2.0),
                spice.Run(None, "", "b", cells=4, iterations=500, seconds=1.0)]
        counter.add(runs)
        self.assertEqual((counter.runs, counter.cell_iterations), (2, 27000))
        self.assertAlmostEqual(counter.seconds, 3.0)


class ReferenceDelays(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("characterise: references of the constraint tables")

    def setUp(self):
        self.result = characterise.Result(TYPICAL)
        code = {"rising_edge": 1, "falling_edge": 2}
        for arc in ("rising_edge", "falling_edge"):
            for direction, sense in (("rise", 1), ("fall", 2)):
                self.result.tables[(arc, "cell", direction)] = [
                    [code[arc] * 1000 + sense * 100 + s * 10 + c for c in range(5)]
                    for s in range(5)]

    def test_setup_of_rising_d_at_rising_ck_takes_the_rising_output(self):
        delays = characterise.reference_delays(self.result, ("setup", "rise", "rise"))
        column = characterise.LOADS.index(characterise.CONSTRAINT_LOAD)
        rows = [characterise.SLEWS.index(s) for s in characterise.CONSTRAINT_SLEWS]
        self.assertEqual(delays[:3], [1100 + r * 10 + column for r in rows])

    def test_hold_of_rising_d_at_falling_ck_takes_the_falling_output(self):
        delays = characterise.reference_delays(self.result, ("hold", "rise", "fall"))
        self.assertTrue(all(2200 <= delay < 2300 for delay in delays))

    def test_expected_levels(self):
        self.assertEqual(characterise.expected_level(("setup", "rise", "rise")), 1)
        self.assertEqual(characterise.expected_level(("setup", "fall", "fall")), 0)
        self.assertEqual(characterise.expected_level(("hold", "rise", "fall")), 0)
        self.assertEqual(characterise.expected_level(("hold", "fall", "rise")), 1)


class DelayDeck(unittest.TestCase):
    """Ideal cells whose four arcs have different delays must land in the right tables."""

    delays = {("rising_edge", "rise"): 0.10, ("rising_edge", "fall"): 0.15,
              ("falling_edge", "rise"): 0.30, ("falling_edge", "fall"): 0.45}
    slews = {("rising_edge", "rise"): 0.05, ("rising_edge", "fall"): 0.07,
             ("falling_edge", "rise"): 0.09, ("falling_edge", "fall"): 0.11}

    @classmethod
    def setUpClass(cls):
        print("characterise: delay deck on ideal cells")
        cls.vectors = synthetic_delay_vectors(TYPICAL, cls.delays, cls.slews)

    def test_each_arc_lands_in_its_table(self):
        result = characterise.Result(TYPICAL)
        characterise.read_delay_deck(self.vectors, TYPICAL, 0.0, result)
        for (arc, direction), delay in self.delays.items():
            table = result.tables[(arc, "cell", direction)]
            for row in table:
                for value in row:
                    self.assertAlmostEqual(value, delay, delta=0.002, msg=(arc, direction))
            slew = self.slews[(arc, direction)]
            for row in result.tables[(arc, "transition", direction)]:
                for value in row:
                    self.assertAlmostEqual(value, slew, delta=0.002, msg=(arc, direction))

    def test_missing_vector_fails(self):
        runs = [dict(vectors) for vectors in self.vectors]
        del runs[7]["v(q)"]
        with self.assertRaisesRegex(characterise.CharacteriseError, "run 7: no vector v\\(q\\)"):
            characterise.read_delay_deck(runs, TYPICAL, 0.0, characterise.Result(TYPICAL))

    def test_missing_run_fails(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "24 runs, not 25"):
            characterise.read_delay_deck(self.vectors[:24], TYPICAL, 0.0,
                                         characterise.Result(TYPICAL))

    def test_output_that_never_moves_fails(self):
        runs = [dict(vectors) for vectors in self.vectors]
        runs[3]["v(q)"] = [0.0] * len(runs[3]["time"])
        with self.assertRaisesRegex(characterise.CharacteriseError, "did not happen"):
            characterise.read_delay_deck(runs, TYPICAL, 0.0, characterise.Result(TYPICAL))

    def test_deck_clock_follows_the_edge_list(self):
        deck = characterise.delay_deck(TYPICAL, "cell.spice", CELL)
        line = next(text for text in deck.splitlines() if text.startswith("vck "))
        values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()[1::2]]
        levels = [values[0]] + values[2::2]
        expected = [0.0] + [1.2 if kind == "rise" else 0.0 for kind, _, _ in characterise.EDGES]
        self.assertEqual(levels, expected)
        self.assertIn(".ic v(x1.n3)=0", deck)
        self.assertEqual(deck.count("\ntran "), len(characterise.delay_points()))
        self.assertRegex(deck, r"\ntran \S+ \S+ 0 0\.01n")


class Leakage(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("characterise: leakage of each supply")

    def vectors(self, stored_levels, vdd_current=-1e-9, vnw_current=2e-11):
        spacing = characterise.spacing_of(TYPICAL)
        time = [k * spacing * 1e-9 for k in range(5)]
        vectors = {"time": time}
        for index, level in enumerate(stored_levels):
            vectors[f"v(q{index})"] = [level * 1.2] * 5
            vectors[f"i(vdd{index})"] = [vdd_current * (index + 1)] * 5
            vectors[f"i(vss{index})"] = [-vdd_current * (index + 1)] * 5
            vectors[f"i(vpw{index})"] = [1e-12] * 5
            vectors[f"i(vnw{index})"] = [vnw_current] * 5
        return vectors

    def point(self, stored_levels, vdd_current=-1e-9):
        vectors = self.vectors(stored_levels, vdd_current)
        return {name: values[-1:] for name, values in vectors.items() if name != "time"}

    def test_power_is_voltage_times_current_of_each_supply(self):
        result = characterise.Result(TYPICAL)
        levels = [state[1] for state in characterise.STATES]
        mean = characterise.read_leakage(self.vectors(levels, vdd_current=-5e-9),
                                         self.point(levels), TYPICAL, result)
        first = characterise.STATES[0]
        self.assertAlmostEqual(result.leakage[(first, "VDD")], 1200.0)
        self.assertAlmostEqual(result.leakage[(first, "VNW")], -24.0)
        self.assertEqual(result.leakage[(first, "VSS")], 0.0)
        self.assertEqual(result.leakage[(first, "VPW")], 0.0)
        self.assertAlmostEqual(mean * 1e12, 1200.0 * 2.5 - 24.0)
        self.assertEqual(set(result.leakage_source.values()), {"operating point"})

    def test_state_lost_by_operating_point_takes_the_window(self):
        result = characterise.Result(TYPICAL)
        levels = [state[1] for state in characterise.STATES]
        lost = list(levels)
        lost[2] = 1 - lost[2]
        characterise.read_leakage(self.vectors(levels, vdd_current=-5e-9), self.point(lost),
                                  TYPICAL, result)
        third = characterise.STATES[2]
        self.assertAlmostEqual(result.leakage[(third, "VDD")], 5 * 1.2 * 3 * 1000.0)
        self.assertEqual(result.leakage_source[third], "end of the window")
        self.assertEqual(result.leakage_source[characterise.STATES[1]], "operating point")

    def test_operating_point_that_ramped_the_supplies_is_not_taken(self):
        result = characterise.Result(TYPICAL)
        levels = [state[1] for state in characterise.STATES]
        log = "Warning: source stepping failed\nNote: Transient op started\n"
        self.assertTrue(characterise.operating_point_failed(log))
        self.assertFalse(characterise.operating_point_failed("Warning: True gmin stepping failed"))
        characterise.read_leakage(self.vectors(levels), self.point(levels), TYPICAL, result,
                                  converged=False)
        self.assertEqual(set(result.leakage_source.values()), {"end of the window"})

    def test_state_read_back_wrong_fails(self):
        levels = [state[1] for state in characterise.STATES]
        wrong = [1 - level for level in levels]
        with self.assertRaisesRegex(characterise.CharacteriseError, "read back"):
            characterise.read_leakage(self.vectors(wrong), self.point(levels), TYPICAL,
                                      characterise.Result(TYPICAL))

    def test_missing_supply_current_fails(self):
        levels = [state[1] for state in characterise.STATES]
        point = self.point(levels)
        del point["i(vnw2)"]
        with self.assertRaises(characterise.CharacteriseError):
            characterise.read_leakage(self.vectors(levels), point, TYPICAL,
                                      characterise.Result(TYPICAL))

    def test_operating_point_starts_each_state_from_its_own_nodes(self):
        window = {"time": [0.0, 1.0], "v(q0)": [0.0, 0.0], "v(x0.n1)": [1.2, 1.1],
                  "v(q1)": [1.2, 1.2], "v(x1.n1)": [0.0, 0.2], "i(vdd0)": [0.0, 0.0]}
        first = characterise.instance_levels(window, 0)
        self.assertEqual(first, {"q0": 0.0, "x0.n1": 1.1})
        levels = [first, characterise.instance_levels(window, 1), {"q2": 0.0}, {"q3": 1.2}]
        deck = characterise.leakage_op_deck(TYPICAL, "cell.spice", CELL, levels, TUB)
        self.assertIn(".nodeset v(x1.n1)=0.2", deck)
        self.assertIn(".nodeset v(q3)=1.2", deck)
        self.assertIn("\n.op\n", deck)
        with self.assertRaises(characterise.CharacteriseError):
            characterise.instance_levels(window, 2)

    def test_window_is_long_with_an_explicit_step(self):
        deck = characterise.leakage_deck(TYPICAL, "cell.spice", CELL, TUB)
        self.assertRegex(deck, r"\n\.tran \S+ 1e\+06n 0 10000n")
        self.assertIn("method=gear", deck)
        self.assertIn("xtubpw2 vpw2 vnw2 dpwdnw aw=18.5p", deck)
        self.assertIn("xtubnbl3 vnw3 0 ddnwpsub ab=54.8p", deck)


class Readings(unittest.TestCase):
    """The leakage reader that the characteriser and the standby bench share."""

    @classmethod
    def setUpClass(cls):
        print("characterise: source currents of each instance, named by pin")

    def runs(self, window_q, point_q):
        """Return a window and an operating point of instances with given Q levels, whose window
        draws 2 pA at its end and whose operating point draws 1 pA, from VDD and CK."""
        window = {"time": [0.0, 0.5, 0.9, 1.0]}
        point = {}
        for index, (late, settled) in enumerate(zip(window_q, point_q)):
            window[f"v(q{index})"] = [0.0, late, late, late]
            point[f"v(q{index})"] = [settled]
            for source in ("vdd", "vck"):
                window[f"i({source}{index})"] = [-9e-12, -9e-12, -2e-12, -2e-12]
                point[f"i({source}{index})"] = [-1e-12]
        return window, point

    def read(self, window, point, converged=True, stored=(0, 1)):
        return characterise.read_instances(window, point, converged, list(stored),
                                           {"VDD": "vdd", "CK": "vck"}, 1.2, "test")

    def test_operating_point_where_it_keeps_the_state(self):
        first, second = self.read(*self.runs([0.0, 1.2], [0.0, 1.2]))
        self.assertEqual((first.source, second.source), ("operating point", "operating point"))
        self.assertEqual(first.currents, {"VDD": -1e-12, "CK": -1e-12})

    def test_window_where_the_operating_point_loses_the_state(self):
        first, second = self.read(*self.runs([0.0, 1.2], [0.0, 0.0]))
        self.assertEqual((first.source, second.source), ("operating point", "end of the window"))
        self.assertAlmostEqual(second.currents["CK"], -2e-12)
        self.assertAlmostEqual(second.currents["VDD"], -2e-12)
        self.assertEqual((second.window_q, second.point_q), (1.2, 0.0))

    def test_point_a_millivolt_either_side_of_half_supply(self):
        readings = self.read(*self.runs([0.0, 1.2], [0.601, 0.601]))
        self.assertEqual([reading.source for reading in readings],
                         ["end of the window", "operating point"])
        readings = self.read(*self.runs([0.0, 1.2], [0.599, 0.599]))
        self.assertEqual([reading.source for reading in readings],
                         ["operating point", "end of the window"])

    def test_ramped_operating_point_is_not_taken(self):
        readings = self.read(*self.runs([0.0, 1.2], [0.0, 1.2]), converged=False)
        self.assertEqual({reading.source for reading in readings}, {"end of the window"})

    def test_missing_pin_current_fails_in_either_run(self):
        for run, source in ((0, "end of the window"), (1, "operating point")):
            with self.subTest(source=source):
                vectors = self.runs([0.0, 1.2], [0.0, 1.2 * run])
                del vectors[run]["i(vck1)"]
                with self.assertRaisesRegex(characterise.CharacteriseError, r"i\(vck1\)"):
                    self.read(*vectors)

    def test_missing_output_or_short_window_fails(self):
        window, point = self.runs([0.0, 1.2], [0.0, 1.2])
        del point["v(q1)"]
        with self.assertRaisesRegex(characterise.CharacteriseError, r"v\(q1\)"):
            self.read(window, point)
        window, point = self.runs([0.0, 1.2], [0.0, 1.2])
        window["time"] = [1.0]
        with self.assertRaisesRegex(characterise.CharacteriseError, "1 points"):
            self.read(window, point)


class Cell(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("characterise: the cell named by --cell")

    def test_decks_instantiate_the_named_cell(self):
        for cell in (CELL, "cup_other_1"):
            with self.subTest(cell=cell):
                deck = characterise.delay_deck(TYPICAL, "cell.spice", cell)
                self.assertIn(f"\nx1 ck d q vdd vnw vpw vss {cell}\n", deck)
                deck = characterise.leakage_deck(TYPICAL, "cell.spice", cell, TUB)
                self.assertIn(f"\nx3 ck3 d3 q3 vdd3 vnw3 vpw3 vss3 {cell}\n", deck)
                deck = characterise.constraint_deck(TYPICAL, "cell.spice", cell,
                                                    characterise.TABLES[0], [(0, 5)])
                self.assertIn(f"\nx1 ck d q vdd vnw vpw vss {cell}\n", deck)

    def test_unknown_or_missing_cell_fails(self):
        netlist = spice.extracted(CELL)
        with tempfile.TemporaryDirectory() as out:
            with self.assertRaisesRegex(NetlistError, "no subcircuit nokit"):
                characterise.main(["typ_1p20V_25C", "--cell", "nokit", "--netlist", str(netlist),
                                   "--out", out])
            with self.assertRaisesRegex(characterise.CharacteriseError, "nokit.spice"):
                characterise.main(["typ_1p20V_25C", "--cell", "nokit", "--out", out])
            with self.assertRaises(SystemExit) as stop:
                characterise.main(["typ_1p20V_25C", "--out", out])
            self.assertNotEqual(stop.exception.code, 0)
            self.assertEqual(list(Path(out).iterdir()), [])


class Waveforms(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("characterise: stimulus waveforms")

    def test_steps_centre_each_ramp_on_its_time(self):
        text = characterise.steps(0, [(1.0, 1), (2.0, 1), (3.0, 0)], 0.06, 1.2)
        self.assertEqual(text, "pwl(0n 0 0.95n 0 1.05n 1.2 2.95n 1.2 3.05n 0)")

    def test_ramp_is_the_full_time_of_a_20_to_80_slew(self):
        self.assertAlmostEqual(characterise.ramp(0.12), 0.2)


if __name__ == "__main__":
    unittest.main()
