"""Second simulation of the typical Liberty."""

import unittest
from pathlib import Path

from cupwell import characterise, liberty, spice
from tests import extracted_run
from tests.extracted_run import run_deck

ROOT = Path(__file__).resolve().parent.parent
CELL = "cup_detff13_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
TYPICAL = ROOT / "lib" / "cupwell_typ_1p20V_25C.lib"
RECORD = ROOT / "lib" / "cupwell_typ_1p20V_25C_search.toml"
VDD = 1.2

# Clock edges of the arc deck, ns: edge, D taken, arc measured
ARC_EDGES = [(2, "rise", 0, None), (6, "fall", 1, ("falling_edge", "rise")),
             (10, "rise", 0, ("rising_edge", "fall")), (14, "fall", 0, None),
             (18, "rise", 1, ("rising_edge", "rise")), (22, "fall", 0, ("falling_edge", "fall"))]

# Constraints checked at their value and below the least searched one: table, D sense, CK edge,
# D slew, CK slew
CONSTRAINTS = [("setup_rising", "rise", "rise", 0.02, 0.02),
               ("setup_falling", "fall", "fall", 0.25, 0.25),
               ("hold_rising", "rise", "rise", 0.25, 0.02),
               ("hold_falling", "rise", "fall", 0.02, 0.02)]


def ramp_pwl(start_level, moves, slew_ns):
    """Return a PWL source text whose 50% points are at the given times, ns."""
    return extracted_run.ramp_pwl(VDD, start_level, moves, slew_ns, digits=4)


def simulate(body, stop_ns, load_pf=0.01):
    """Run one deck of the extracted cell at the typical corner and return its measures."""
    corner = spice.Corner("typ_1p20V_25C", "tt", VDD, 25.0)
    return run_deck(CELL, corner, body, f".tran 1p {stop_ns}n 0 5p", load_pf)


def lookup(pin, timing_type, table):
    """Return a table's two indices and its rows."""
    group = next(g for g in pin.find("timing") if dict(g.attributes)["timing_type"] == timing_type)
    values = group.one(table)
    return (liberty.numbers(values.attribute("index_1")[0]),
            liberty.numbers(values.attribute("index_2")[0]), liberty.table_values(values))


def table_value(pin, timing_type, table, first, second):
    index_1, index_2, rows = lookup(pin, timing_type, table)
    return rows[index_1.index(first)][index_2.index(second)]


def in_time(result, limit):
    """Return whether a run stored the right level with its delay within a limit."""
    delay, right = result
    return right and delay is not None and delay <= limit


def interpolated(pin, timing_type, table, first, second):
    """Return a table's value by bilinear interpolation between its grid points."""
    index_1, index_2, rows = lookup(pin, timing_type, table)

    # Find the grid interval around each index value
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= first)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= second)
    u = (first - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (second - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * rows[i][j] + (1 - u) * v * rows[i][j + 1]
            + u * (1 - v) * rows[i + 1][j] + u * v * rows[i + 1][j + 1])


class SecondSimulation(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("second simulation: reading the typical Liberty and the extracted netlist")
        if not NETLIST.is_file():
            raise AssertionError(f"no extracted netlist {NETLIST}; run make first")
        cls.cell = liberty.cell_group(liberty.read(TYPICAL), CELL)

    def test_arcs_carry_their_edge_and_sense(self):
        print("second simulation: CK-to-Q at both edges, 0.1 ns and 10 fF")
        clock = ramp_pwl(0, [(t, 1 if kind == "rise" else 0) for t, kind, _, _ in ARC_EDGES], 0.1)
        data = ramp_pwl(0, [(t - 2, taken) for t, _, taken, _ in ARC_EDGES], 0.1)
        body = [f"vck ck 0 {clock}", f"vd d 0 {data}"]
        for t, kind, _, arc in ARC_EDGES:
            if arc:
                name = f"{arc[0]}_{arc[1]}"
                body.append(f".meas tran {name} trig v(ck) val=0.6 {kind}=1 td={t - 1}n "
                            f"targ v(q) val=0.6 {arc[1]}=1 td={t - 1}n")
        measures = simulate(body, 25)
        output = self.cell.one("pin", "Q")
        for t, kind, _, arc in ARC_EDGES:
            if not arc:
                continue
            name = f"{arc[0]}_{arc[1]}"
            self.assertIn(name, measures, f"{name} was not measured")
            table = table_value(output, arc[0], f"cell_{arc[1]}", 0.1, 0.01)
            print(f"second simulation: {name} {measures[name] * 1e12:.1f} ps, "
                  f"Liberty {table * 1e3:.1f} ps")
            self.assertAlmostEqual(measures[name] * 1e9, table, delta=0.05 * table)

    def test_setup_rising_holds_at_its_value_and_fails_tighter(self):
        self.check_constraint(*CONSTRAINTS[0])

    def test_setup_falling_holds_at_its_value_and_fails_tighter(self):
        self.check_constraint(*CONSTRAINTS[1])

    def test_hold_rising_holds_at_its_value_and_fails_tighter(self):
        self.check_constraint(*CONSTRAINTS[2])

    def test_hold_falling_holds_at_its_value_and_fails_tighter(self):
        self.check_constraint(*CONSTRAINTS[3])

    def test_setup_falling_passes_between_grid_points(self):
        self.check_between("setup_falling", "fall", "fall", 0.135, 0.135)

    def test_hold_falling_passes_between_grid_points(self):
        self.check_between("hold_falling", "rise", "fall", 0.135, 0.725)

    def check_between(self, timing_type, sense, edge, d_slew, ck_slew):
        """Run a constraint at the value that linear interpolation of its table gives."""
        data_pin = self.cell.one("pin", "D")
        value = interpolated(data_pin, timing_type, f"{sense}_constraint", d_slew, ck_slew)
        print(f"second simulation: {timing_type} {sense}_constraint interpolated at D "
              f"{d_slew} ns and CK {ck_slew} ns is {value:.4f} ns")
        reference = self.run_constraint(timing_type, sense, edge, d_slew, ck_slew, None)
        at_value = self.run_constraint(timing_type, sense, edge, d_slew, ck_slew, value)
        print(f"second simulation: delay {reference[0] * 1e3:.0f} ps long, "
              f"{'none' if at_value[0] is None else f'{at_value[0] * 1e3:.0f} ps'} at the value")
        self.assertTrue(reference[1], f"{timing_type} with a long margin stores wrong")
        self.assertTrue(in_time(at_value, 1.1 * reference[0]),
                        f"{timing_type} fails at its interpolated value")

    def check_constraint(self, timing_type, sense, edge, d_slew, ck_slew):
        data_pin = self.cell.one("pin", "D")
        value = table_value(data_pin, timing_type, f"{sense}_constraint", d_slew, ck_slew)
        print(f"second simulation: {timing_type} {sense}_constraint at D {d_slew} ns and "
              f"CK {ck_slew} ns is {value:.3f} ns")
        reference = self.run_constraint(timing_type, sense, edge, d_slew, ck_slew, None)
        self.assertTrue(reference[1], f"{timing_type} with a long margin stores wrong")
        at_value = self.run_constraint(timing_type, sense, edge, d_slew, ck_slew, value)

        # Cut the least searched value by half, or by 30 ps where that is more, because a
        # value raised for its midpoints can pass well below itself
        kind, edge_name = timing_type.split("_")
        table = (kind, sense, "rise" if edge_name == "rising" else "fall")
        least = characterise.read_record(RECORD, CELL)[table][
            characterise.constraint_points().index((d_slew, ck_slew))]
        tighter = least - max(least / 2, 0.03)
        at_tighter = self.run_constraint(timing_type, sense, edge, d_slew, ck_slew, tighter)
        limit = 1.1 * reference[0]
        print(f"second simulation: delay {reference[0] * 1e3:.0f} ps long, "
              f"{'none' if at_value[0] is None else f'{at_value[0] * 1e3:.0f} ps'} at the value, "
              f"{'none' if at_tighter[0] is None else f'{at_tighter[0] * 1e3:.0f} ps'} at "
              f"{tighter:.3f} ns")
        self.assertTrue(in_time(at_value, limit), f"{timing_type} fails at its value")
        self.assertFalse(in_time(at_tighter, limit),
                         f"{timing_type} still passes at {tighter:.3f} ns")

    def run_constraint(self, timing_type, sense, edge, d_slew, ck_slew, value):
        """Return the CK-to-Q delay, ns, and whether the right level was stored."""
        new = 1 if sense == "rise" else 0
        before = 1 if edge == "rise" else 0
        first, second = 3.0, 6.0

        # Store the other level at the first edge, then test at the second
        clock = ramp_pwl(before, [(first, 1 - before), (second, before)], ck_slew)
        if timing_type.startswith("setup"):
            stored = new
            move = second - (1.5 if value is None else value)
            data = ramp_pwl(1 - new, [(move, new)], d_slew)
        else:
            stored = 1 - new
            moves = [(4.5, 1 - new)]
            if value is not None:
                moves.append((second + value, new))
            data = ramp_pwl(new, moves, d_slew)
        direction = "rise" if stored else "fall"
        body = [f"vck ck 0 {clock}", f"vd d 0 {data}",
                f".meas tran delay trig v(ck) val=0.6 {edge}=1 td=5n "
                f"targ v(q) val=0.6 {direction}=last td=5n",
                ".meas tran final find v(q) at=9n"]
        measures = simulate(body, 9.5, characterise.CONSTRAINT_LOAD)
        self.assertIn("final", measures)
        delay = measures.get("delay")
        right = (measures["final"] > VDD / 2) == bool(stored)
        return (None if delay is None else delay * 1e9), right


if __name__ == "__main__":
    unittest.main()
