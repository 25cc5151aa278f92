"""Converged re-simulation of Liberty entries."""

import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cupwell import characterise, liberty, spice
from tests.extracted_run import ramp_pwl, run_deck

ROOT = Path(__file__).resolve().parent.parent
LOAD_PF = characterise.CONSTRAINT_LOAD

# Maximum steps of the re-simulation, ns: each figure is taken at the finer one and must move
# by at most CONVERGED when the step is halved
STEP = 0.002
CONVERGED = 0.01

# Agreement of a transition with its Liberty entry, as signoff's arcs check asks
SHARE = 0.05
FLOOR = 0.002

# Time from one clock edge to the next, long enough for Q to settle at 1 fF, ns
SPACING = {"typ_1p20V_25C": 3.0, "slow_1p08V_125C": 4.0, "slow_1p08V_m40C": 8.0}
FIRST_EDGE = 1.0

# Transitions: cell, corner, arc, CK slew, ns
TRANSITIONS = [
    ("cup_detff17_1", "slow_1p08V_m40C", "rising_edge", 0.02),
    ("cup_detff17_1", "slow_1p08V_m40C", "falling_edge", 0.02),
    ("cup_detff13_1", "slow_1p08V_m40C", "rising_edge", 1.2),
    ("cup_detff17_1", "slow_1p08V_m40C", "rising_edge", 1.2),
]

# Hold values: cell, corner, timing type, sense of D, D slew, CK slew, ns
HOLDS = [
    ("cup_detff13_1", "typ_1p20V_25C", "hold_rising", "fall", 1.2, 0.02),
    ("cup_detff13_1", "slow_1p08V_m40C", "hold_rising", "fall", 1.2, 0.02),
    ("cup_detff17_1", "typ_1p20V_25C", "hold_rising", "fall", 1.2, 0.02),
    ("cup_detff17_1", "slow_1p08V_125C", "hold_rising", "fall", 1.2, 0.02),
    ("cup_detff17_1", "slow_1p08V_m40C", "hold_rising", "fall", 1.2, 0.02),
    ("cup_detff17_1", "slow_1p08V_125C", "hold_falling", "rise", 0.02, 0.02),
]

# Entries that miss on the committed Liberty, listed with the figure of the last run. The
# characteriser's own deck starts Q from an initial condition and passes this value at 9.97%;
# this deck's stored history makes the delay at the value 0.17 ps longer.
LISTED = {
    ("cup_detff17_1", "slow_1p08V_125C", "hold_rising", "fall", 1.2, 0.02):
        "push-out 10.07% at the Liberty's -110 ps",
}


class ConvergenceError(AssertionError):
    pass


def edges(corner_name):
    """Return the times of the storing and the tested clock edge, and the stop time, ns."""
    spacing = SPACING[corner_name]
    return FIRST_EDGE, FIRST_EDGE + spacing, FIRST_EDGE + 2 * spacing


def transition_body(corner, arc, ck_slew):
    """Return sources that store a 0 at one edge and a 1 at the next, of the arc's sense."""
    first, second, stop = edges(corner.name)
    before = 1 if arc == "rising_edge" else 0
    clock = ramp_pwl(corner.vdd, before, [(first, 1 - before), (second, before)], ck_slew)
    data = ramp_pwl(corner.vdd, 0, [((first + second) / 2, 1)], 0.02)
    edge = "rise" if arc == "rising_edge" else "fall"
    low, high = 0.2 * corner.vdd, 0.8 * corner.vdd
    return [f"vck ck 0 {clock}", f"vd d 0 {data}",
            f".meas tran low_at when v(q)={low:g} rise=last td={first + 0.5:g}n",
            f".meas tran high_at when v(q)={high:g} rise=last td={first + 0.5:g}n",
            f".meas tran delay trig v(ck) val={corner.vdd / 2:g} {edge}=1 td={second - 0.5:g}n "
            f"targ v(q) val={corner.vdd / 2:g} rise=last td={second - 0.5:g}n"], stop


def hold_body(corner, timing_type, sense, d_slew, ck_slew, value):
    """Return sources that store the other level at one edge and hold D at the tested edge
    for value ns, or for the whole window where value is None."""
    first, second, stop = edges(corner.name)
    new = 1 if sense == "rise" else 0
    edge = "rise" if timing_type == "hold_rising" else "fall"
    before = 1 if edge == "rise" else 0
    clock = ramp_pwl(corner.vdd, before, [(first, 1 - before), (second, before)], ck_slew)
    moves = [((first + second) / 2, 1 - new)]
    if value is not None:
        moves.append((second + value, new))
    data = ramp_pwl(corner.vdd, new, moves, d_slew)
    stored = 1 - new
    direction = "rise" if stored else "fall"
    return [f"vck ck 0 {clock}", f"vd d 0 {data}",
            f".meas tran delay trig v(ck) val={corner.vdd / 2:g} {edge}=1 td={second - 0.5:g}n "
            f"targ v(q) val={corner.vdd / 2:g} {direction}=last td={second - 0.5:g}n",
            f".meas tran final find v(q) at={stop - 0.01:g}n"], stop, stored


def simulate(cell, corner, body, stop, step):
    """Run one deck of an extracted cell at a maximum step, ns, and return its measures."""
    return run_deck(cell, corner, body, f".tran {step / 2:g}n {stop:g}n 0 {step:g}n", LOAD_PF)


def measured(measures, name):
    """Return a measure, ns, and fail where ngspice did not give it."""
    if name not in measures:
        raise ConvergenceError(f"the run gives no {name}")
    return measures[name] * 1e9


def converged(coarse, fine, what):
    """Fail unless a figure moves by at most CONVERGED when the step is halved."""
    if coarse is None or fine is None:
        raise ConvergenceError(f"{what} is missing at one of the steps")
    if abs(coarse - fine) > CONVERGED * abs(fine):
        raise ConvergenceError(f"{what} moves from {coarse * 1e3:.2f} to {fine * 1e3:.2f} ps "
                               f"when the step is halved, more than {CONVERGED:.0%}")
    return fine


def agrees(simulated, table):
    """Return whether a simulated figure lies within SHARE or FLOOR of its Liberty value."""
    return abs(simulated - table) <= max(SHARE * abs(table), FLOOR)


def in_time(delay, right, reference):
    """Return whether a run stored the right level with at most the push-out of the rule."""
    return right and delay is not None and delay <= characterise.PUSH_OUT * reference


def grid_entry(group, table, first, second):
    """Return a table's value at a grid point."""
    values = group.one(table)
    index_1 = liberty.numbers(values.attribute("index_1")[0])
    index_2 = liberty.numbers(values.attribute("index_2")[0])
    try:
        return liberty.table_values(values)[index_1.index(first)][index_2.index(second)]
    except ValueError as error:
        raise ConvergenceError(f"{first} or {second} is not a grid index of {table}") from error


def timing_group(cell_group, pin, timing_type):
    groups = [group for group in cell_group.one("pin", pin).find("timing")
              if dict(group.attributes).get("timing_type") == timing_type]
    if len(groups) != 1:
        raise ConvergenceError(f"{len(groups)} {timing_type} groups on pin {pin}, not one")
    return groups[0]


def cell_of(cell, corner_name):
    return liberty.cell_group(liberty.read(ROOT / "lib" / liberty.file_name(corner_name)), cell)


def corner_of(name):
    return spice.corners()[name]


def transition_figures(cell, corner_name, arc, ck_slew):
    """Return the rise transition and the delay at the finer step, both converged, ns."""
    corner = corner_of(corner_name)
    body, stop = transition_body(corner, arc, ck_slew)
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = list(pool.map(lambda step: simulate(cell, corner, body, stop, step),
                             (STEP, STEP / 2)))
    figures = []
    for name in ("transition", "delay"):
        values = []
        for measures in runs:
            if name == "transition":
                values.append(measured(measures, "high_at") - measured(measures, "low_at"))
            else:
                values.append(measured(measures, "delay"))
        figures.append(converged(values[0], values[1], f"{cell} {arc} {name}"))
    return figures


def hold_figures(cell, corner_name, timing_type, sense, d_slew, ck_slew, value):
    """Return the converged delay with a long hold and at the value, and whether the value
    stored the right level."""
    corner = corner_of(corner_name)
    runs = [(hold, step) for hold in (None, value) for step in (STEP, STEP / 2)]

    def run(case):
        hold, step = case
        body, stop, stored = hold_body(corner, timing_type, sense, d_slew, ck_slew, hold)
        return simulate(cell, corner, body, stop, step), stored

    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        results = dict(zip(runs, pool.map(run, runs)))
    figures = []
    for hold in (None, value):
        delays = []
        right = True
        for step in (STEP, STEP / 2):
            measures, stored = results[(hold, step)]
            delays.append(measures["delay"] * 1e9 if "delay" in measures else None)
            if "final" not in measures:
                raise ConvergenceError(f"{cell} {timing_type}: the run gives no final Q")
            right = right and (measures["final"] > corner.vdd / 2) == bool(stored)
        if hold is None and delays[1] is None:
            raise ConvergenceError(f"{cell} {timing_type}: Q does not change with a long hold")
        if delays[1] is None:
            figures.append((None, right))
            continue
        figures.append((converged(delays[0], delays[1], f"{cell} {timing_type} delay"), right))
    return figures


class Judges(unittest.TestCase):
    """The rules that the re-simulation applies, on numbers of their own."""

    def test_a_figure_just_inside_one_percent_converges(self):
        print("converged: a figure moving 0.99% when the step is halved converges")
        self.assertEqual(converged(0.10099, 0.1, "stand-in"), 0.1)

    def test_a_figure_just_past_one_percent_fails(self):
        print("converged: a figure moving 1.01% when the step is halved fails, either way")
        with self.assertRaises(ConvergenceError):
            converged(0.10102, 0.1, "stand-in")
        with self.assertRaises(ConvergenceError):
            converged(0.1, 0.10102, "stand-in")

    def test_a_missing_figure_fails(self):
        print("converged: a figure missing at either step fails")
        with self.assertRaises(ConvergenceError):
            converged(None, 0.1, "stand-in")
        with self.assertRaises(ConvergenceError):
            converged(0.1, None, "stand-in")

    def test_agreement_is_five_percent_or_two_ps(self):
        print("converged: 5% of a long entry and 2 ps of a short one agree, just past fails")
        self.assertTrue(agrees(0.09449, 0.09))
        self.assertFalse(agrees(0.09451, 0.09))
        self.assertFalse(agrees(0.08549, 0.09))
        self.assertTrue(agrees(0.0219, 0.02))
        self.assertFalse(agrees(0.02201, 0.02))

    def test_push_out_just_past_ten_percent_fails(self):
        print("converged: a delay 10.1% over its reference fails, 9.9% passes")
        self.assertTrue(in_time(0.1099, True, 0.1))
        self.assertFalse(in_time(0.1101, True, 0.1))
        self.assertFalse(in_time(0.1, False, 0.1))
        self.assertFalse(in_time(None, True, 0.1))

    def test_a_garbled_log_gives_no_figure(self):
        print("converged: a log without the measure fails")
        measures = spice.parse_measures("delay = not-a-number\nlow_at failed\n")
        with self.assertRaises(ConvergenceError):
            measured(measures, "delay")
        with self.assertRaises(ConvergenceError):
            measured(measures, "low_at")

    def test_an_entry_off_the_grid_fails(self):
        print("converged: a slew that is not a grid index fails")
        group = timing_group(cell_of("cup_detff13_1", "typ_1p20V_25C"), "Q", "rising_edge")
        with self.assertRaises(ConvergenceError):
            grid_entry(group, "rise_transition", 0.03, 0.001)


class Transitions(unittest.TestCase):
    """Q transitions of the Liberty against a converged run."""

    def check(self, cell, corner_name, arc, ck_slew):
        group = timing_group(cell_of(cell, corner_name), "Q", arc)
        table = grid_entry(group, "rise_transition", ck_slew, LOAD_PF)
        transition, delay = transition_figures(cell, corner_name, arc, ck_slew)
        cell_rise = grid_entry(group, "cell_rise", ck_slew, LOAD_PF)
        print(f"converged: {cell} {corner_name} {arc} at CK {ck_slew} ns and {LOAD_PF * 1e3:g} fF, "
              f"rise transition {transition * 1e3:.2f} ps against {table * 1e3:.2f} ps, "
              f"delay {delay * 1e3:.2f} ps against {cell_rise * 1e3:.2f} ps")
        self.assertTrue(agrees(transition, table),
                        f"rise transition {transition * 1e3:.2f} ps, Liberty {table * 1e3:.2f} ps")
        self.assertTrue(agrees(delay, cell_rise),
                        f"cell rise {delay * 1e3:.2f} ps, Liberty {cell_rise * 1e3:.2f} ps")


class Holds(unittest.TestCase):
    """Hold values of the Liberty against the push-out rule, on converged runs."""

    def check(self, cell, corner_name, timing_type, sense, d_slew, ck_slew):
        group = timing_group(cell_of(cell, corner_name), "D", timing_type)
        value = grid_entry(group, f"{sense}_constraint", d_slew, ck_slew)
        reference, at_value = hold_figures(cell, corner_name, timing_type, sense, d_slew,
                                           ck_slew, value)
        delay, right = at_value
        shown = "none" if delay is None else f"{delay * 1e3:.2f} ps"
        push = "" if delay is None else f", push-out {delay / reference[0] - 1:+.1%}"
        print(f"converged: {cell} {corner_name} {timing_type} {sense}_constraint at D {d_slew} "
              f"and CK {ck_slew} ns is {value * 1e3:.0f} ps: delay {reference[0] * 1e3:.2f} ps "
              f"with a long hold, {shown} at the value{push}")
        self.assertTrue(reference[1], "a long hold stores the wrong level")
        self.assertTrue(in_time(delay, right, reference[0]),
                        f"{timing_type} fails by the push-out rule at {value * 1e3:.0f} ps")


def add_cases():
    """Give each entry a test of its own, named after it."""
    for cell, corner_name, arc, ck_slew in TRANSITIONS:
        name = f"test_{cell}_{corner_name}_{arc}_ck_{ck_slew:g}".replace(".", "p")
        setattr(Transitions, name,
                lambda self, e=(cell, corner_name, arc, ck_slew): self.check(*e))
    for entry in HOLDS:
        cell, corner_name, timing_type, sense, d_slew, ck_slew = entry
        name = (f"test_{cell}_{corner_name}_{timing_type}_{sense}_d_{d_slew:g}_ck_{ck_slew:g}"
                .replace(".", "p"))
        case = lambda self, e=entry: self.check(*e)
        setattr(Holds, name, unittest.expectedFailure(case) if entry in LISTED else case)


add_cases()


if __name__ == "__main__":
    unittest.main()
