"""Second simulation of the tie cell's leakage."""

import tempfile
import unittest
from pathlib import Path

from cupwell import isolation, liberty, spice, waveform

ROOT = Path(__file__).resolve().parent.parent
CELL = "cup_tie"
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]
SUPPLIES = ["VDD", "VSS", "VPW", "VNW"]

# Supplies ramp up in 1 us, and the currents are averaged over the last tenth of 10 ms
RAMP_US = 1.0
STOP_MS = 10.0
TOLERANCE = 0.05


def liberty_leakage(path, cell):
    """Return a cell's leakage by supply pin from a Liberty file, pW."""
    group = liberty.cell_group(liberty.read(path), cell)
    found = {}
    for leakage in group.find("leakage_power"):
        pin = leakage.attribute("related_pg_pin")
        if pin in found:
            raise AssertionError(f"{path}: {cell} has two leakage groups of {pin}")
        found[pin] = float(leakage.attribute("value"))
    if sorted(found) != sorted(SUPPLIES):
        raise AssertionError(f"{path}: {cell} gives leakage of {sorted(found)}, not {SUPPLIES}")
    return found


def transient_leakage(corner, folder):
    """Power the tie up from 0 V and return each supply's power at the end, pW."""
    volts = {"VDD": corner.vdd, "VNW": corner.vdd, "VPW": 0.0, "VSS": 0.0}
    lines = [f"* {CELL} leakage by transient at {corner.name}", spice.header(corner),
             f".include {spice.extracted(CELL)}"]
    for supply, level in volts.items():
        lines.append(f"v{supply.lower()} {supply.lower()} 0 pwl(0 0 {RAMP_US:g}u {level:g})")
    lines.append(f"x1 hi lo vdd vnw vpw vss {CELL}")
    lines += isolation.fixture_lines(isolation.cell_tub(CELL), vpw="vpw", vnw="vnw")
    lines += [".option acct", ".option abstol=1e-15 reltol=1e-5 gmin=1e-15 method=gear",
              f".tran 1u {STOP_MS:g}m 0 100u", ".end"]
    run = spice.run_one(spice.Run(folder, "\n".join(lines) + "\n", f"{CELL} at {corner.name}"))
    time = waveform.vector(run.vectors, "time")
    end = time[-1]
    if end < STOP_MS * 1e-3 * 0.999:
        raise AssertionError(f"{corner.name}: the transient ended at {end:g} s")
    powers = {}
    for supply, level in volts.items():
        current = waveform.average(time, waveform.vector(run.vectors, f"i(v{supply.lower()})"),
                                   end * 0.9, end)
        powers[supply] = -level * current * 1e12
    return powers


def compare(liberty_values, transient_values, tolerance=TOLERANCE):
    """Return the supplies whose Liberty leakage differs from the transient's by more than the
    tolerance, as a share of the transient's total."""
    total = sum(transient_values.values())
    if not total > 0:
        raise AssertionError(f"the transient's total leakage is {total:g} pW")
    return [supply for supply in SUPPLIES
            if abs(liberty_values[supply] - transient_values[supply]) > tolerance * total]


class TieLeakageTest(unittest.TestCase):
    """cup_tie has no arc, so signoff's arcs check simulates none of its figures."""

    def test_liberty_equals_a_transient_from_power_up(self):
        if not spice.extracted(CELL).is_file():
            self.fail(f"no extracted netlist of {CELL}; run make first")
        corners = spice.corners()
        for name in CORNERS:
            with tempfile.TemporaryDirectory() as folder:
                print(f"tie leakage: {name}, 10 ms from power-up", flush=True)
                measured = transient_leakage(corners[name], Path(folder))
            table = liberty_leakage(ROOT / "lib" / liberty.file_name(name), CELL)
            print(f"tie leakage: {name}, Liberty {sum(table.values()):.2f} pW, transient "
                  f"{sum(measured.values()):.2f} pW", flush=True)
            self.assertEqual(compare(table, measured), [])

    def test_twice_the_leakage_fails(self):
        measured = {"VDD": 30.0, "VSS": 0.0, "VPW": 0.0, "VNW": 1.0}
        doubled = {supply: 2 * value for supply, value in measured.items()}
        self.assertEqual(compare(doubled, measured), ["VDD"])
        self.assertEqual(compare(measured, doubled), ["VDD"])

    def test_just_past_the_tolerance_fails(self):
        measured = {"VDD": 90.0, "VSS": 0.0, "VPW": 0.0, "VNW": 10.0}
        self.assertEqual(compare(dict(measured, VDD=94.9), measured), [])
        self.assertEqual(compare(dict(measured, VDD=95.1), measured), ["VDD"])
        self.assertEqual(compare(dict(measured, VNW=4.9), measured), ["VNW"])

    def test_swapped_supplies_fail(self):
        measured = {"VDD": 90.0, "VSS": 0.0, "VPW": 0.0, "VNW": 10.0}
        swapped = {"VDD": 10.0, "VSS": 0.0, "VPW": 0.0, "VNW": 90.0}
        self.assertEqual(compare(swapped, measured), ["VDD", "VNW"])

    def test_no_leakage_fails(self):
        with self.assertRaisesRegex(AssertionError, "total leakage"):
            compare({supply: 0.0 for supply in SUPPLIES}, {supply: 0.0 for supply in SUPPLIES})

    def test_missing_and_garbled_liberty_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(liberty.LibertyError):
                liberty_leakage(Path(folder) / "nokit.lib", CELL)
            path = Path(folder) / "cut.lib"
            path.write_text("library (cut) {\n  cell (cup_tie) {\n    leakage_power () {\n")
            with self.assertRaises(liberty.LibertyError):
                liberty_leakage(path, CELL)
            path.write_text('library (one) {\n  cell (cup_tie) {\n    leakage_power () {\n'
                            '      related_pg_pin : "VDD";\n      value : 3;\n    }\n  }\n}\n')
            with self.assertRaisesRegex(AssertionError, "gives leakage of"):
                liberty_leakage(path, CELL)


if __name__ == "__main__":
    unittest.main()
