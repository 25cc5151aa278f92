"""Thesis bench tests."""

import dataclasses
import math
import os
import subprocess
import tempfile
import unittest
from pathlib import Path

from cupwell import liberty, spice, standby, thesis

ROOT = Path(__file__).resolve().parent.parent
CELL = "cup_detff13_1"
CORNER = "typ_1p20V_25C"
COMMITTED = ROOT / "lib" / "cupwell_typ_1p20V_25C.lib"
VDD = 1.2

# Clock power against the hand calculation, as a share of the calculation
CLOCK_TOLERANCE = 0.25

# Small-signal frequency of the driver's output capacitance, Hz
AC_FREQUENCY = 1e8

# Step of the stand-in waveforms, ns
SAMPLE = 0.005


def point(arrival, delay):
    return thesis.Arrival(arrival, delay)


def grid(delays):
    """Return stand-in arrivals 20 ps apart from 0 ps, a delay or None for each."""
    return [point(round(0.02 * k, 6), delay) for k, delay in enumerate(delays)]


def sampled(breaks, end):
    """Return a waveform through the given (time, value) corners, sampled on a fixed step."""
    times = [round(k * SAMPLE, 6) for k in range(int(round(end / SAMPLE)) + 1)]
    values = []
    for moment in times:
        for (t0, v0), (t1, v1) in zip(breaks, breaks[1:]):
            if t0 <= moment <= t1:
                values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0))
                break
        else:
            values.append(breaks[-1][1])
    return times, values


def steps_of(levels, moments, end, ramp=0.06):
    """Return the corners of a signal that starts at levels[0] and takes levels[k] at
    moments[k - 1], each move a straight ramp."""
    breaks = [(0.0, levels[0] * VDD)]
    for moment, (old, new) in zip(moments, zip(levels, levels[1:])):
        breaks += [(moment - ramp / 2, old * VDD), (moment + ramp / 2, new * VDD)]
    breaks.append((end, levels[-1] * VDD))
    return breaks


def clock_and_output(bits, directions, wrong=(), end=None):
    """Return a stand-in CK at the pin, 30 ps after each source edge, and a Q that takes each
    bit 400 ps after its edge, or the other level at the wrong edges."""
    edges = len(bits) + 1
    end = end or thesis.edge_time(edges) + 0.3
    clock_levels = [0]
    for edge in range(edges):
        rising = directions[edge % len(directions)] == "rise"
        if len(directions) == 1:
            clock_levels += [1, 0]
        else:
            clock_levels.append(1 if rising else 0)
    if len(directions) == 1:
        moments = [moment for edge in range(edges)
                   for moment in (thesis.edge_time(edge) + 0.03,
                                  thesis.edge_time(edge) + 0.03 + thesis.BIT / 2)]
    else:
        moments = [thesis.edge_time(edge) + 0.03 for edge in range(edges)]
    time, clock = sampled(steps_of(clock_levels, moments, end), end)
    taken = [1 - bit if edge in wrong else bit for edge, bit in enumerate(bits)]
    _, output = sampled(steps_of([1 - bits[0]] + taken,
                                 [thesis.edge_time(edge) + 0.4 for edge in range(len(bits))],
                                 end), end)
    return time, clock, output


def delay_waves(edge, sense, arrival, delay, end=None):
    """Return a stand-in delay transient: the prior edge sets Q to the old level, D moves at
    the arrival, and Q takes the new level a delay after D, or never when delay is None."""
    end = end or thesis.delay_stop()
    old, new = (0, 1) if sense == "rise" else (1, 0)
    first = 0 if edge == "rise" else 1
    clock_breaks = steps_of([1 - first, first, 1 - first],
                            [thesis.FIRST_EDGE + 0.03, thesis.MEASURED_EDGE + 0.03], end)
    moved = thesis.MEASURED_EDGE - arrival + 0.03
    data_breaks = steps_of([old, new], [moved], end)
    output_moves = [] if delay is None else [moved + delay]
    output_breaks = steps_of([old] + ([new] if delay is not None else []), output_moves, end)
    time, clock = sampled(clock_breaks, end)
    return time, clock, sampled(data_breaks, end)[1], sampled(output_breaks, end)[1]


class Search(unittest.TestCase):
    def test_least_just_inside_the_window(self):
        print("thesis: a least on the second and on the last but one arrival", flush=True)
        self.assertEqual(thesis.least(grid([0.7, 0.5, 0.6, 0.8]), "case").arrival, 0.02)
        self.assertEqual(thesis.least(grid([0.8, 0.7, 0.5, 0.6]), "case").arrival, 0.04)

    def test_least_at_either_end_fails(self):
        print("thesis: a least on the first or the last arrival is undecided", flush=True)
        for delays in ([0.5, 0.6, 0.7, 0.8], [0.8, 0.7, 0.6, 0.5]):
            with self.assertRaisesRegex(thesis.ThesisError, "end of the searched window"):
                thesis.least(grid(delays), "case")

    def test_least_beside_a_wrong_store_counts(self):
        print("thesis: a least beside arrivals that store the wrong value", flush=True)
        found = thesis.least(grid([None, None, 0.55, 0.6, 0.7]), "case")
        self.assertEqual((found.arrival, found.delay), (0.04, 0.55))

    def test_least_on_first_arrival_fails_beside_a_later_wrong_store(self):
        print("thesis: a least at the first arrival that stores, with no arrival before it",
              flush=True)
        with self.assertRaisesRegex(thesis.ThesisError, "end of the searched window"):
            thesis.least(grid([0.5, 0.6, None, 0.7]), "case")

    def test_least_in_both_orders(self):
        print("thesis: unequal delays 0.61 and 0.60 ns, in both orders", flush=True)
        self.assertEqual(thesis.least(grid([0.7, 0.61, 0.60, 0.8]), "case").arrival, 0.04)
        self.assertEqual(thesis.least(grid([0.7, 0.60, 0.61, 0.8]), "case").arrival, 0.02)

    def test_largest_of_four_in_both_orders(self):
        print("thesis: the largest of four least delays, in both orders", flush=True)
        cases = thesis.CASES["cup"]
        for values in ([0.5, 0.6, 0.8, 0.7], [0.8, 0.7, 0.5, 0.6]):
            leasts = {case: point(0.1, value) for case, value in zip(cases, values)}
            case, found = thesis.largest(leasts)
            self.assertEqual(found.delay, 0.8)
            self.assertEqual(case, cases[values.index(0.8)])

    def test_nothing_stored_fails(self):
        print("thesis: no arrival that stores the new level", flush=True)
        with self.assertRaisesRegex(thesis.ThesisError, "no arrival stores"):
            thesis.least(grid([None, None, None]), "case")
        with self.assertRaisesRegex(thesis.ThesisError, "no arrivals"):
            thesis.least([], "case")
        with self.assertRaisesRegex(thesis.ThesisError, "no delays"):
            thesis.largest({})

    def test_garbled_delay_fails(self):
        print("thesis: a delay that is not a number", flush=True)
        for garbled in (math.nan, math.inf):
            with self.assertRaisesRegex(thesis.ThesisError, "delay"):
                thesis.least(grid([0.7, garbled, 0.6, 0.8]), "case")

    def test_fine_pass_fills_the_steps_around_the_coarse_least(self):
        print("thesis: fine arrivals within one coarse step of a least at 240 ps", flush=True)
        coarse = {case: point(0.24, 0.6) for case in thesis.CASES["cup"]}
        transients = thesis.fine_transients("cup", coarse)
        found = sorted(transient[thesis.CASES["cup"][0]] for transient in transients)
        self.assertEqual(found, [0.18, 0.2, 0.22, 0.26, 0.28, 0.3])
        merged = thesis.merged({"case": grid([0.9, 0.8])}, {"case": [point(0.01, 0.85)]})
        self.assertEqual([item.arrival for item in merged["case"]], [0.0, 0.01, 0.02])


class DelayMeasure(unittest.TestCase):
    def test_delay_of_each_case(self):
        print("thesis: a 600 ps D-to-Q delay at both edges and both senses", flush=True)
        for edge, sense in thesis.CASES["cup"]:
            time, clock, data, output = delay_waves(edge, sense, 0.2, 0.6)
            delay = thesis.measure_delay(time, clock, data, output, edge, sense, VDD, "case")
            self.assertAlmostEqual(delay, 0.6, delta=1e-6)

    def test_wrong_store_does_not_count(self):
        print("thesis: Q that keeps the old level, and Q one bit late", flush=True)
        time, clock, data, output = delay_waves("rise", "rise", 0.2, None)
        self.assertIsNone(thesis.measure_delay(time, clock, data, output, "rise", "rise", VDD,
                                               "case"))
        time, clock, data, output = delay_waves("rise", "rise", 0.2, 0.2 + thesis.BIT + 0.01)
        self.assertIsNone(thesis.measure_delay(time, clock, data, output, "rise", "rise", VDD,
                                               "case"))

    def test_early_output_fails(self):
        print("thesis: Q that takes D before the measured edge", flush=True)
        time, clock, data, output = delay_waves("fall", "fall", 0.5, 0.2)
        with self.assertRaisesRegex(thesis.ThesisError, "already at the new level"):
            thesis.measure_delay(time, clock, data, output, "fall", "fall", VDD, "case")

    def test_missing_crossing_or_cut_run_fails(self):
        print("thesis: D that never moves, and a run cut before Q is read", flush=True)
        time, clock, data, output = delay_waves("rise", "rise", 0.2, 0.6)
        with self.assertRaisesRegex(thesis.ThesisError, "D does not cross"):
            thesis.measure_delay(time, clock, [0.0] * len(time), output, "rise", "rise", VDD,
                                 "case")
        end = thesis.MEASURED_EDGE + thesis.BIT - 0.05
        time, clock, data, output = delay_waves("rise", "rise", 0.2, 0.6, end)
        with self.assertRaisesRegex(thesis.ThesisError, "outside the run"):
            thesis.measure_delay(time, clock, data, output, "rise", "rise", VDD, "case")

    def test_missing_vector_or_transient_fails(self):
        print("thesis: a delay run without Q of one instance, and one transient short",
              flush=True)
        transients = thesis.coarse_transients("kit")[:2]
        outputs = []
        for _ in transients:
            vectors = {}
            for index, (edge, sense) in enumerate(thesis.CASES["kit"]):
                time, clock, data, output = delay_waves(edge, sense, 0.2, 0.6)
                vectors |= {f"v(ck{index})": clock, f"v(d{index})": data,
                            f"v(q{index})": output}
            vectors["time"] = [moment * 1e-9 for moment in time]
            outputs.append(vectors)
        found = thesis.read_delays(outputs, "kit", transients, VDD, "case")
        self.assertEqual(len(found[("rise", "fall")]), 2)
        with self.assertRaisesRegex(thesis.ThesisError, "1 transients, not 2"):
            thesis.read_delays(outputs[:1], "kit", transients, VDD, "case")
        del outputs[1]["v(q1)"]
        with self.assertRaisesRegex(thesis.ThesisError, "no vector v\\(q1\\)"):
            thesis.read_delays(outputs, "kit", transients, VDD, "case")


class WrongEdges(unittest.TestCase):
    BITS = [int(bit) for bit in "11001100"]

    def test_one_wrong_edge(self):
        print("thesis: Q wrong after edge 5 of 8, at both edges and at rising edges only",
              flush=True)
        for directions in (["rise", "fall"], ["rise"]):
            time, clock, output = clock_and_output(self.BITS, directions)
            self.assertEqual(thesis.wrong_edges(time, clock, output, self.BITS, directions, VDD,
                                                "case"), [])
            time, clock, output = clock_and_output(self.BITS, directions, wrong=(5,))
            self.assertEqual(thesis.wrong_edges(time, clock, output, self.BITS, directions, VDD,
                                                "case"), [5])

    def test_cut_waveform_fails(self):
        print("thesis: a run cut before the edge that reads the last bit", flush=True)
        end = thesis.edge_time(len(self.BITS)) - 0.1
        time, clock, output = clock_and_output(self.BITS, ["rise", "fall"], end=end)
        with self.assertRaisesRegex(thesis.ThesisError, "CK has no"):
            thesis.wrong_edges(time, clock, output, self.BITS, ["rise", "fall"], VDD, "case")

    def test_missing_edge_fails(self):
        print("thesis: a clock that stops after its first edge", flush=True)
        time, clock, output = clock_and_output(self.BITS, ["rise", "fall"])
        held = [VDD if moment > thesis.edge_time(1) - 0.3 else value
                for moment, value in zip(time, clock)]
        with self.assertRaisesRegex(thesis.ThesisError, "CK has no fall at edge 1"):
            thesis.wrong_edges(time, held, output, self.BITS, ["rise", "fall"], VDD, "case")


class Balance(unittest.TestCase):
    def test_parts_beside_the_total(self):
        print("thesis: parts 0.99% and 1.01% over and under the total", flush=True)
        for share, passes in ((0.0099, True), (0.0101, False), (-0.0099, True),
                              (-0.0101, False)):
            power = thesis.Power("11001100", {"data": 10.0, "clock": 20.0,
                                              "flop": 70.0 * (1 + share / 0.7)}, 100.0)
            if passes:
                thesis.balanced([power])
            else:
                with self.assertRaisesRegex(thesis.ThesisError, "add up"):
                    thesis.balanced([power])

    def test_no_total_fails(self):
        print("thesis: a pattern that draws nothing in all", flush=True)
        with self.assertRaisesRegex(thesis.ThesisError, "draws"):
            thesis.balanced([thesis.Power("00000000", {"data": 0.0, "clock": 0.0,
                                                       "flop": 0.0}, 0.0)])

    def test_unknown_port_and_cell_fail(self):
        print("thesis: a driver with a port that the bench does not drive, and cell nokit",
              flush=True)
        cell = standby.Cell("nokit", ["A", "Y", "VBB"], [])
        with self.assertRaisesRegex(thesis.ThesisError, "VBB"):
            thesis.subcircuit_line("x1", cell, {"A": "a", "Y": "y"})
        with self.assertRaisesRegex(thesis.ThesisError, "nokit"):
            thesis.standalone(CORNER, "nokit")


def driver_capacitance(folder):
    """Return the mean output capacitance of the lone extracted cup_inv_1 with A low and high, F,
    from the reactive current of an AC source on Y."""
    netlist = spice.extracted(thesis.DRIVER)
    corner = spice.corners()[CORNER]
    lines = [f"* {thesis.DRIVER} output capacitance", spice.header(corner),
             f".include {netlist}", "vvdd vdd 0 {vdd}", "vvnw vnw 0 {vdd}", "vvpw vpw 0 0",
             "vvss vss 0 0"]
    for index, (input_level, output_level) in enumerate(((0, "{vdd}"), ("{vdd}", 0))):
        lines += [f"va{index} a{index} 0 {input_level}",
                  f"vy{index} y{index} 0 dc {output_level} ac 1",
                  f"x{index} a{index} y{index} vdd vnw vpw vss {thesis.DRIVER}"]
    lines += [".control", f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}"]
    lines += [f"let cy{index} = -imag(i(vy{index}))/(2*pi*{AC_FREQUENCY:g})" for index in (0, 1)]
    lines += ["print cy0 cy1", ".endc", ".end"]
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / "ac.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    result = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    spice.check_log(result.stdout, "driver capacitance", result.returncode)
    measures = spice.parse_measures(result.stdout)
    if "cy0" not in measures or "cy1" not in measures:
        raise AssertionError(f"the AC run printed no capacitance: {result.stdout[-500:]}")
    return (measures["cy0"] + measures["cy1"]) / 2


def clock_capacitance():
    """Return the mean of the rise and fall capacitance of CK in the committed Liberty, F."""
    library = liberty.read(COMMITTED)
    unit = [value for key, value in library.attributes if key == "capacitive_load_unit"]
    if unit != [["1", "pf"]]:
        raise AssertionError(f"{COMMITTED} has the capacitance unit {unit}, not 1 pF")
    pin = liberty.cell_group(library, CELL).one("pin", "CK")
    return (float(pin.attribute("rise_capacitance"))
            + float(pin.attribute("fall_capacitance"))) / 2 * 1e-12


def within(measured, expected, tolerance=CLOCK_TOLERANCE):
    return abs(measured - expected) <= tolerance * expected


class Simulated(unittest.TestCase):
    """One short power run of cup_detff13_1 at 11001100, and one AC run of its driver."""

    @classmethod
    def setUpClass(cls):
        print(f"thesis: power run of {CELL} at {thesis.COMPARED}, {CORNER}", flush=True)
        for cell in (CELL, thesis.DRIVER, thesis.KIT_CELL, thesis.KIT_DRIVER):
            if not spice.extracted(cell).is_file():
                raise AssertionError(f"no extracted netlist of {cell}; run signoff extract "
                                     f"signoff/cupwell.toml {cell}")
        cls.folder = tempfile.TemporaryDirectory()
        folder = Path(cls.folder.name)
        setup = dataclasses.replace(thesis.standalone(CORNER, CELL), folder=folder)
        patterns = [thesis.COMPARED]
        run = spice.Run(folder / "power", thesis.power_deck(setup, "cup", patterns),
                        "power", outputs=[thesis.POWER_OUTPUT])
        spice.run_one(run)
        print(f"thesis: power run took {run.seconds:.1f} s", flush=True)
        cls.power = thesis.read_power(run.output_vectors[0], "cup", patterns, VDD, "power")[0]
        print("thesis: AC run of the lone driver", flush=True)
        cls.driver = driver_capacitance(folder)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_parts_add_up_to_the_total(self):
        parts = self.power.parts
        print(f"thesis: data {parts['data']:.4g}, clock {parts['clock']:.4g} and internal "
              f"{parts['flop']:.4g} uW against a total of {self.power.total:.4g} uW", flush=True)
        for part in thesis.PARTS:
            self.assertGreater(parts[part], 1.0)
        self.assertLessEqual(abs(self.power.balance()), thesis.BALANCE)
        self.assertEqual(self.power.wrong, [])

    def test_clock_power_against_hand_calculation(self):
        clock = clock_capacitance()
        expected = (clock + self.driver) * VDD ** 2 / (thesis.PERIOD * 1e-9) * 1e6
        measured = self.power.parts["clock"]
        print(f"thesis: CK {clock * 1e15:.3f} fF and driver {self.driver * 1e15:.3f} fF give "
              f"{expected:.4g} uW, the bench {measured:.4g} uW", flush=True)
        self.assertGreater(self.driver, 0.5e-15)
        self.assertTrue(within(measured, expected))

        # Refuse twice and half the power, and the data driver's power in its place
        self.assertFalse(within(2 * measured, expected))
        self.assertFalse(within(measured / 2, expected))
        self.assertFalse(within(self.power.parts["data"], expected))


if __name__ == "__main__":
    unittest.main()
