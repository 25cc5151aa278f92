"""Characteriser tests."""

import tempfile
import unittest
from pathlib import Path
from unittest import mock

from cupwell import characterise, isolation, spice
from cupwell.netlist import NetlistError

TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
CELL = "cup_detff13_1"
TUB = isolation.Tub(18.5, 20.9, 54.8, 29.8)
STEP_NS = 0.005
Q_SLEW = 0.05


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


def synthetic_constraint_vectors(corner, table, check, delay, wrong_end=False):
    """Return the run of one check for an ideal cell whose Q moves a delay after the CK edge,
    or never when delay is None, and moves back before the end when wrong_end is set."""
    kind, _, edge = table
    vdd = corner.vdd
    timing = characterise.timing_of(corner)
    sign = -1 if kind == "setup" else 1
    test = characterise.edge_time(check.value * sign, check.d_slew, check.ck_slew)
    stop = test + timing.settle
    grid = [k * STEP_NS for k in range(int(stop / STEP_NS) + 2)]

    # Clock edge of the table
    start = 0.0 if edge == "rise" else vdd
    clock = [(0.0, start)]
    ramp_points(clock, test, start, vdd - start, check.ck_slew)
    clock.append((grid[-1], vdd - start))

    # Q from the other level to the stored one
    new = characterise.expected_level(table) * vdd
    old = vdd - new
    output = [(0.0, old)]
    if delay is not None:
        ramp_points(output, test + delay, old, new, Q_SLEW)
        if wrong_end:
            ramp_points(output, test + timing.settle / 2, new, old, Q_SLEW)
    output.append((grid[-1], output[-1][1]))
    return {"time": [t * 1e-9 for t in grid], "v(ck)": sample(clock, grid),
            "v(q)": sample(output, grid)}


def synthetic_constraint_run(corner, table, checks, delays, wrong_end=False):
    """Return a run of a constraint deck whose checks give the delays."""
    outputs = [synthetic_constraint_vectors(corner, table, check, delay, wrong_end)
               for check, delay in zip(checks, delays)]
    return spice.Run(None, "", "synthetic", output_vectors=outputs)


def searched_values():
    """Return least searched values, distinct per table and point, hold below setup."""
    return {table: [round((number + 1) / 10 + point / 100, 2) * (1 if table[0] == "setup" else -1)
                    for point in range(9)]
            for number, table in enumerate(characterise.TABLES)}


def bilinear(values, d_slew, ck_slew):
    """Return a 3x3 table's value at a point by bilinear interpolation of its grid."""
    slews = characterise.CONSTRAINT_SLEWS

    def cell(slew):
        low = max(k for k in range(len(slews) - 1) if slews[k] <= slew)
        return low, (slew - slews[low]) / (slews[low + 1] - slews[low])

    row, across = cell(d_slew)
    column, down = cell(ck_slew)
    size = len(slews)
    corner = [[values[(row + r) * size + column + c] for c in (0, 1)] for r in (0, 1)]
    top = corner[0][0] * (1 - down) + corner[0][1] * down
    bottom = corner[1][0] * (1 - down) + corner[1][1] * down
    return top * (1 - across) + bottom * across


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
        for signed_value in (-0.5, 0.0, 0.5):
            test = characterise.edge_time(signed_value, 1.2, 0.02)
            data = test + signed_value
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
    """Long setups of ideal cells whose delay differs by table and CK slew."""

    @classmethod
    def setUpClass(cls):
        print("characterise: references of the constraint tables")
        reach = characterise.offset_range(TYPICAL)[1] * characterise.GRID
        cls.fine = characterise.between(characterise.CONSTRAINT_SLEWS)
        cls.plans = {table: [characterise.Check(characterise.CONSTRAINT_SLEWS[0], ck_slew, reach,
                                                True, "reference") for ck_slew in cls.fine]
                     for table in characterise.reference_tables()}
        cls.given = {table: [0.1 + number * 0.05 + k * 0.01 for k in range(len(cls.fine))]
                     for number, table in enumerate(cls.plans)}
        cls.runs = [synthetic_constraint_run(TYPICAL, table, checks, cls.given[table])
                    for table, checks in cls.plans.items()]
        cls.delays = characterise.read_references(TYPICAL, cls.plans, cls.runs)

    def test_references_are_the_long_setups(self):
        self.assertEqual([table[0] for table in self.plans], ["setup"] * 4)
        self.assertEqual(len(self.delays), 4 * len(self.fine))
        for table, given in self.given.items():
            for ck_slew, delay in zip(self.fine, given):
                with self.subTest(table=table, ck_slew=ck_slew):
                    self.assertAlmostEqual(characterise.reference_of(self.delays, table, ck_slew),
                                           delay, delta=0.001)

    def test_hold_takes_the_setup_of_the_other_sense_at_its_edge(self):
        self.assertEqual(characterise.reference_key(("hold", "rise", "rise"), 0.25),
                         ("rise", 0, 0.25))
        self.assertEqual(characterise.reference_key(("setup", "fall", "rise"), 0.25),
                         ("rise", 0, 0.25))
        other = {"rise": "fall", "fall": "rise"}
        for kind, sense, edge in characterise.TABLES:
            if kind != "hold":
                continue
            setup = ("setup", other[sense], edge)
            for ck_slew, delay in zip(self.fine, self.given[setup]):
                with self.subTest(sense=sense, edge=edge, ck_slew=ck_slew):
                    found = characterise.reference_of(self.delays, ("hold", sense, edge), ck_slew)
                    self.assertAlmostEqual(found, delay, delta=0.001)
                    self.assertNotAlmostEqual(
                        found, characterise.reference_of(self.delays, ("setup", sense, edge),
                                                         ck_slew), delta=0.01)

    def test_missing_reference_fails(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "no reference delay"):
            characterise.reference_of({}, ("hold", "rise", "rise"), 0.25)
        with self.assertRaisesRegex(characterise.CharacteriseError, "at 0.5 ns CK slew"):
            characterise.reference_of(self.delays, ("setup", "rise", "rise"), 0.5)

    def test_long_setup_that_stores_the_wrong_value_fails(self):
        table = ("setup", "fall", "fall")
        checks = self.plans[table]
        for wrong_end, delays in ((True, self.given[table]), (False, [None] * len(checks))):
            with self.subTest(wrong_end=wrong_end):
                runs = list(self.runs)
                runs[list(self.plans).index(table)] = synthetic_constraint_run(
                    TYPICAL, table, checks, delays, wrong_end)
                with self.assertRaisesRegex(characterise.CharacteriseError,
                                            "setup_fall_fall: a long setup at 0.02 ns CK slew "
                                            "stores the wrong value"):
                    characterise.read_references(TYPICAL, self.plans, runs)

    def test_expected_levels(self):
        self.assertEqual(characterise.expected_level(("setup", "rise", "rise")), 1)
        self.assertEqual(characterise.expected_level(("setup", "fall", "fall")), 0)
        self.assertEqual(characterise.expected_level(("hold", "rise", "fall")), 0)
        self.assertEqual(characterise.expected_level(("hold", "fall", "rise")), 1)


class Midpoints(unittest.TestCase):
    # Unequal grid values, rows by D slew
    values = [0.10, 0.13, 0.30, 0.21, 0.47, 0.52, 0.60, 0.71, 0.95]

    @classmethod
    def setUpClass(cls):
        print("characterise: midpoints of the constraint grid")

    def test_between_inserts_interval_midpoints(self):
        self.assertEqual(characterise.between([0.02, 0.25, 1.2]), [0.02, 0.135, 0.25, 0.725, 1.2])
        self.assertEqual(characterise.between([0.1]), [0.1])

    def test_sixteen_midpoints_of_two_or_four_points(self):
        found = characterise.midpoints()
        grid = characterise.CONSTRAINT_SLEWS
        self.assertEqual(len(found), 16)
        for d_slew, ck_slew, neighbours in found:
            with self.subTest(d_slew=d_slew, ck_slew=ck_slew):
                centre = d_slew not in grid and ck_slew not in grid
                self.assertEqual(len(neighbours), 4 if centre else 2)
        self.assertEqual(sum(len(neighbours) == 4 for _, _, neighbours in found), 4)

    def test_neighbours_are_the_points_around(self):
        found = {(d_slew, ck_slew): neighbours for d_slew, ck_slew, neighbours in
                 characterise.midpoints()}
        self.assertEqual(found[(0.02, 0.135)], [0, 1])
        self.assertEqual(found[(0.135, 0.02)], [0, 3])
        self.assertEqual(found[(0.135, 0.135)], [0, 1, 3, 4])
        self.assertEqual(found[(0.725, 1.2)], [5, 8])
        self.assertEqual(found[(1.2, 0.725)], [7, 8])
        self.assertEqual(found[(0.725, 0.725)], [4, 5, 7, 8])

    def test_interpolation_is_bilinear(self):
        self.assertAlmostEqual(characterise.interpolated(self.values, [0, 1]), 0.115)
        self.assertAlmostEqual(bilinear(self.values, 0.02, 0.135), 0.115)
        self.assertAlmostEqual(characterise.interpolated(self.values, [4, 5, 7, 8]), 0.6625)
        self.assertAlmostEqual(bilinear(self.values, 0.725, 0.725), 0.6625)
        for d_slew, ck_slew, neighbours in characterise.midpoints():
            with self.subTest(d_slew=d_slew, ck_slew=ck_slew):
                self.assertAlmostEqual(characterise.interpolated(self.values, neighbours),
                                       bilinear(self.values, d_slew, ck_slew))

    def test_no_neighbours_fails(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "no grid points"):
            characterise.interpolated(self.values, [])

    def test_midpoint_checks_pass_at_the_interpolated_value(self):
        committed = searched_values()
        plans = characterise.midpoint_checks(committed)
        self.assertEqual(list(plans), characterise.TABLES)
        for table, checks in plans.items():
            self.assertEqual(len(checks), 16)
            for check, (d_slew, ck_slew, neighbours) in zip(checks, characterise.midpoints()):
                with self.subTest(table=table, d_slew=d_slew, ck_slew=ck_slew):
                    self.assertEqual((check.d_slew, check.ck_slew, check.must_pass, check.role),
                                     (d_slew, ck_slew, True, "midpoint"))
                    self.assertAlmostEqual(check.value,
                                           bilinear(committed[table], d_slew, ck_slew))
                    self.assertEqual(characterise.neighbours_of(check), neighbours)


class Judge(unittest.TestCase):
    """Midpoint checks of ideal cells against a 0.3 ns reference."""

    reference = 0.3

    @classmethod
    def setUpClass(cls):
        print("characterise: judging constraint runs against their reference")

    def judged(self, table, factors, wrong_end=False, ck_slew=None):
        checks = characterise.midpoint_checks(searched_values())[table][:len(factors)]
        delays = [None if factor is None else factor * self.reference for factor in factors]
        run = synthetic_constraint_run(TYPICAL, table, checks, delays, wrong_end)
        references = {characterise.reference_key(table, check.ck_slew if ck_slew is None
                                                 else ck_slew): self.reference
                      for check in checks}
        return characterise.judge(run, TYPICAL, table, checks, references)

    def test_push_out_just_inside_passes_and_just_past_fails(self):
        for table in (("setup", "rise", "rise"), ("hold", "fall", "fall"),
                      ("hold", "rise", "fall")):
            with self.subTest(table=table):
                self.assertEqual(self.judged(table, [1.099]), [True])
                self.assertEqual(self.judged(table, [1.101]), [False])

    def test_wrong_end_level_fails(self):
        self.assertEqual(self.judged(("setup", "fall", "rise"), [1.0]), [True])
        self.assertEqual(self.judged(("setup", "fall", "rise"), [1.0], wrong_end=True), [False])

    def test_output_that_never_moves_fails(self):
        self.assertEqual(self.judged(("hold", "fall", "rise"), [None]), [False])

    def test_each_check_of_a_deck_is_judged_on_its_own(self):
        self.assertEqual(self.judged(("setup", "rise", "fall"), [0.8, 1.101, 1.05, None]),
                         [True, False, True, False])

    def test_missing_reference_fails(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "no reference delay"):
            self.judged(("setup", "rise", "rise"), [1.0], ck_slew=0.5)

    def test_missing_run_fails(self):
        table = ("setup", "rise", "rise")
        checks = characterise.midpoint_checks(searched_values())[table][:2]
        run = synthetic_constraint_run(TYPICAL, table, checks[:1], [self.reference])
        with self.assertRaisesRegex(characterise.CharacteriseError, "1 runs, not 2"):
            characterise.measure(run, TYPICAL, table, checks)


class Confirmation(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("characterise: checks that confirm the searched and committed values")

    def test_least_checks_pass_at_the_value_and_fail_a_step_tighter(self):
        searched = searched_values()
        plans = characterise.least_checks(searched)
        self.assertEqual(list(plans), characterise.TABLES)
        for table, checks in plans.items():
            self.assertEqual(len(checks), 18)
            for point, (d_slew, ck_slew) in enumerate(characterise.constraint_points()):
                with self.subTest(table=table, point=point):
                    passing, failing = checks[2 * point:2 * point + 2]
                    value = searched[table][point]
                    self.assertEqual(passing, characterise.Check(d_slew, ck_slew, value, True,
                                                                 "searched", point))
                    self.assertEqual((failing.d_slew, failing.ck_slew, failing.must_pass,
                                      failing.role, failing.point),
                                     (d_slew, ck_slew, False, "tighter", point))
                    self.assertAlmostEqual(failing.value, value - characterise.GRID)

    def test_committed_below_the_searched_value_fails(self):
        searched = searched_values()
        committed = {table: list(values) for table, values in searched.items()}
        committed[("hold", "rise", "fall")][4] -= characterise.GRID
        with self.assertRaisesRegex(characterise.CharacteriseError,
                                    "hold_rise_fall point 4: the committed value -0.75 ns is "
                                    "below the least searched -0.74 ns"):
            characterise.committed_checks(committed, searched)

    def test_committed_above_the_searched_value_gives_one_check(self):
        searched = searched_values()
        committed = {table: list(values) for table, values in searched.items()}
        committed[("setup", "fall", "rise")][7] += 2 * characterise.GRID
        plans = characterise.committed_checks(committed, searched)
        d_slew, ck_slew = characterise.constraint_points()[7]
        for table, checks in plans.items():
            with self.subTest(table=table):
                expected = ([characterise.Check(d_slew, ck_slew,
                                                committed[("setup", "fall", "rise")][7], True,
                                                "committed", 7)]
                            if table == ("setup", "fall", "rise") else [])
                self.assertEqual(checks, expected)

    def test_committed_equal_to_the_searched_value_gives_none(self):
        searched = searched_values()
        for noise in (0.0, 1e-9, -1e-9):
            with self.subTest(noise=noise):
                committed = {table: [value + noise for value in values]
                             for table, values in searched.items()}
                plans = characterise.committed_checks(committed, searched)
                self.assertEqual(plans, {table: [] for table in characterise.TABLES})


class RaiseValues(unittest.TestCase):
    """Raise rounds on stand-in decks: a midpoint passes from a set value of its own."""

    @classmethod
    def setUpClass(cls):
        print("characterise: raising the grid values around failing midpoints")

    def raised(self, least, always=(), failing_rounds=0, islands=()):
        """Run raise_values where each midpoint of one table passes from a least value, those
        of always never pass, every midpoint fails in the first failing_rounds checks, and a
        grid point fails at each (point, value) of islands."""
        table = characterise.TABLES[0]
        rounds = []

        def fails(check):
            if check.role == "committed":
                return any(point == check.point and abs(value - check.value) < 1e-9
                           for point, value in islands)
            return ((check.d_slew, check.ck_slew) in always
                    or check.value < least.get((check.d_slew, check.ck_slew), -1.0) - 1e-9)

        def verify(corner, netlist, cell, delays, plans, jobs, counter, label):
            rounds.append(label)
            early = len(rounds) <= failing_rounds
            return [(name, check) for name, checks in plans.items() for check in checks
                    if name == table and ((early and check.role == "midpoint") or fails(check))]

        def search(corner, netlist, cell, delays, jobs, counter, points, label):
            return {name: [least.get(point, 0.0) for point in points[name]] for name in points}

        searched = {name: [0.1] * 9 for name in characterise.TABLES}
        with mock.patch.object(characterise, "verify", verify), \
                mock.patch.object(characterise, "search", search), \
                mock.patch("builtins.print"):
            committed = characterise.raise_values(TYPICAL, None, CELL, {}, searched, 1,
                                                  characterise.Counter())
        return committed[table], committed, rounds

    def test_edge_midpoint_raises_both_neighbours_by_the_steps_short(self):
        values, committed, rounds = self.raised({(0.02, 0.135): 0.125})
        self.assertEqual([round(v, 3) for v in values], [0.13, 0.13] + [0.1] * 7)
        self.assertEqual(rounds, ["midpoints1", "midpoints2"])
        self.assertTrue(all(committed[name] == [0.1] * 9 for name in characterise.TABLES[1:]))

    def test_shared_neighbour_takes_the_larger_raise_in_either_order(self):
        for order in ((0.125, 0.155), (0.155, 0.125)):
            with self.subTest(order=order):
                values, _, _ = self.raised({(0.02, 0.135): order[0], (0.135, 0.135): order[1]})
                larger = {0.125: 3, 0.155: 6}
                first, centre = larger[order[0]], larger[order[1]]
                self.assertAlmostEqual(values[0], 0.1 + max(first, centre) * characterise.GRID)
                self.assertAlmostEqual(values[1], 0.1 + max(first, centre) * characterise.GRID)
                self.assertAlmostEqual(values[3], 0.1 + centre * characterise.GRID)
                self.assertAlmostEqual(values[4], 0.1 + centre * characterise.GRID)

    def test_midpoint_in_a_last_interval_raises_only_the_outer_value(self):
        print("characterise: midpoints next to the slow edge of the table")
        values, _, _ = self.raised({(0.02, 0.725): 0.125})
        self.assertEqual([round(v, 3) for v in values], [0.1, 0.1, 0.16] + [0.1] * 6)
        values, _, _ = self.raised({(0.725, 0.725): 0.125})
        self.assertEqual([round(v, 3) for v in values], [0.1] * 8 + [0.22])
        values, _, _ = self.raised({(0.135, 0.725): 0.125})
        self.assertEqual([round(v, 3) for v in values],
                         [0.1, 0.1, 0.16, 0.1, 0.1, 0.16, 0.1, 0.1, 0.1])

    def test_raised_points_share_the_shortfall(self):
        print("characterise: the steps of each raised point")
        for d_slew, ck_slew, points in (
                (0.02, 0.135, {0: 3, 1: 3}), (0.02, 0.725, {2: 6}), (0.725, 0.02, {6: 6}),
                (0.135, 0.135, {0: 3, 1: 3, 3: 3, 4: 3}), (0.135, 0.725, {2: 6, 5: 6}),
                (0.725, 0.725, {8: 12})):
            with self.subTest(d_slew=d_slew, ck_slew=ck_slew):
                check = characterise.Check(d_slew, ck_slew, 0.0, True, "midpoint")
                self.assertEqual(characterise.raised_points(check, 3), points)

    def test_raised_value_that_fails_is_raised_one_step_more(self):
        print("characterise: a raised grid value that fails once above its least")
        values, _, rounds = self.raised({(0.02, 0.135): 0.125}, islands=[(1, 0.13)])
        self.assertEqual([round(v, 3) for v in values], [0.13, 0.14] + [0.1] * 7)
        self.assertEqual(rounds, ["midpoints1", "midpoints2", "midpoints3"])
        with self.assertRaisesRegex(characterise.CharacteriseError, "raised value still fails"):
            self.raised({(0.02, 0.135): 0.125},
                        islands=[(1, round(0.13 + k * characterise.GRID, 2)) for k in range(20)])

    def test_midpoint_a_little_short_still_raises_one_step(self):
        values, _, _ = self.raised({(0.02, 0.135): 0.1001})
        self.assertAlmostEqual(values[0], 0.11)

    def test_last_raise_is_checked(self):
        least = {(0.02, 0.135): 0.1}
        _, _, rounds = self.raised(least, failing_rounds=characterise.RAISE_ROUNDS)
        self.assertEqual(len(rounds), characterise.RAISE_ROUNDS + 1)
        with self.assertRaisesRegex(characterise.CharacteriseError, "still fails"):
            self.raised(least, failing_rounds=characterise.RAISE_ROUNDS + 1)

    def test_midpoint_that_never_passes_fails(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "still fails"):
            self.raised({(0.02, 0.135): 0.125}, always={(0.02, 0.135)})


class SearchRecord(unittest.TestCase):
    corner = "typ_1p20V_25C"
    other = "cup_detff17_1"

    @classmethod
    def setUpClass(cls):
        print("characterise: search record of a corner")

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / characterise.record_name(self.corner)
        self.searched = searched_values()
        self.raised = {table: [round(value + 0.05, 2) for value in values]
                       for table, values in self.searched.items()}

    def tearDown(self):
        self.folder.cleanup()

    def garbled(self, text):
        self.path.write_text(text)
        with self.assertRaises(characterise.CharacteriseError) as caught:
            characterise.read_records(self.path)
        return str(caught.exception)

    def test_name(self):
        self.assertEqual(characterise.record_name(self.corner),
                         "cupwell_typ_1p20V_25C_search.toml")

    def test_round_trip(self):
        characterise.write_record(self.path, self.corner, CELL, self.searched)
        self.assertEqual(characterise.read_record(self.path, CELL), self.searched)
        self.assertEqual(list(characterise.read_records(self.path)), [CELL])
        self.assertIn("setup_rise_rise = [0.1, 0.11, 0.12", self.path.read_text())

    def test_two_cells_in_either_order_give_the_same_text(self):
        texts = []
        for order in ((CELL, self.other), (self.other, CELL)):
            self.path.unlink(missing_ok=True)
            for cell in order:
                characterise.write_record(self.path, self.corner, cell,
                                          self.searched if cell == CELL else self.raised)
            texts.append(self.path.read_text())
        self.assertEqual(texts[0], texts[1])
        self.assertLess(texts[0].index(f"[{CELL}]"), texts[0].index(f"[{self.other}]"))
        cells = characterise.read_records(self.path)
        self.assertEqual(cells, {CELL: self.searched, self.other: self.raised})

    def test_writing_a_cell_again_replaces_it(self):
        characterise.write_record(self.path, self.corner, CELL, self.searched)
        characterise.write_record(self.path, self.corner, self.other, self.searched)
        characterise.write_record(self.path, self.corner, CELL, self.raised)
        self.assertEqual(self.path.read_text().count(f"[{CELL}]"), 1)
        self.assertEqual(characterise.read_records(self.path),
                         {CELL: self.raised, self.other: self.searched})

    def test_new_record_holds_only_its_cell(self):
        characterise.write_record(self.path, self.corner, CELL, self.raised)
        self.assertEqual(characterise.read_records(self.path), {CELL: self.raised})

    def test_missing_file_or_cell_fails(self):
        with self.assertRaisesRegex(characterise.CharacteriseError, "no search record"):
            characterise.read_records(self.path)
        with self.assertRaisesRegex(characterise.CharacteriseError, "no search record"):
            characterise.read_record(self.path, CELL)
        characterise.write_record(self.path, self.corner, CELL, self.searched)
        with self.assertRaisesRegex(characterise.CharacteriseError,
                                    "no least searched values of nokit"):
            characterise.read_record(self.path, "nokit")

    def test_garbled_record_fails(self):
        text = characterise.record_text(self.corner, {CELL: self.searched})
        lines = text.splitlines(keepends=True)
        table = next(k for k, line in enumerate(lines) if line.startswith("hold_fall_fall"))
        short = lines[table].replace(", -0.88]", "]")
        cases = {"unreadable": (text.replace("]\n", "\n", 1), "Expected ']'"),
                 "cell not a table": ("nokit = 1\n", "nokit is not a table of constraints"),
                 "missing table": ("".join(lines[:table] + lines[table + 1:]), "has tables"),
                 "extra table": (text + "extra_rise_rise = [0, 0, 0, 0, 0, 0, 0, 0, 0]\n",
                                 "has tables"),
                 "short table": ("".join(lines[:table] + [short] + lines[table + 1:]),
                                 "hold_fall_fall is not a list of 9 numbers"),
                 "long table": (text.replace(", -0.88]", ", -0.88, -0.89]"),
                                "hold_fall_fall is not a list of 9 numbers"),
                 "not a number": (text.replace("-0.88]", '"-0.88"]'),
                                  "hold_fall_fall is not a list of 9 numbers"),
                 "not a list": ("".join(lines[:table] + ["hold_fall_fall = -0.8\n"]
                                        + lines[table + 1:]),
                                "hold_fall_fall is not a list of 9 numbers")}
        for name, (garbled, message) in cases.items():
            with self.subTest(case=name):
                self.assertNotEqual(garbled, text)
                self.assertIn(message, self.garbled(garbled))

    def test_booleans_and_nan_fail(self):
        text = characterise.record_text(self.corner, {CELL: self.searched})
        for garbled in (text.replace("-0.88]", "true]"), text.replace("-0.88]", "nan]")):
            with self.subTest(end=garbled[-30:]):
                self.garbled(garbled)

    def test_writing_a_short_table_fails(self):
        short = {table: values[:8] for table, values in self.searched.items()}
        with self.assertRaises(characterise.CharacteriseError):
            characterise.write_record(self.path, self.corner, CELL, short)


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
        self.assertRegex(deck, r"\ntran \S+ \S+ 0 0\.04n")
        self.assertIn("\n.option trtol=0.0025\n.control\n", deck)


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
                                                    characterise.TABLES[0],
                                                    [characterise.Check(0.02, 0.02, 0.05, True,
                                                                        "search", 0)])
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
