"""Hold bench tests."""

import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from cupwell import hold, isolation, spice, waveform
from cupwell.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
STAND_INS = ROOT / "tests" / "cases" / "hold_stand_ins.sp"
CELL = "cup_detff13_1"
TUB = isolation.Tub(19.6128, 21.82, 58.0608, 30.72)
VDD = 1.2
ZERO = {case.name: case for case in hold.cases(vdd=VDD) if case.bias == "zero"}
STANDBY = {case.name: case for case in hold.cases(vdd=VDD) if case.bias == "standby"}

# Storage node of the stand-ins, 1 Gohm onto 1 pF
TAU = 1e-3

# End of a standby run that ngspice gave up, as ngspice 45 prints it in batch mode
STOPPED_LOG = """
Initial Transient Solution
--------------------------
q                                  9.01206e-06

doAnalyses: TRAN:  Timestep too small; time = 0.000538408, timestep = 1.25e-15: trouble with node "x1.x"


tran simulation(s) aborted
Error: incomplete or empty netlist
       or no ".plot", ".print", or ".fourier" lines in batch mode;
no simulations run!

No. of Data Rows : 63
binary raw file "standby.raw"
Transient iterations = 5100
"""


def typical():
    return spice.corners()["typ_1p20V_25C"]


def stand_in_setup(cell, folder):
    header = Path(folder) / "header.spice"
    header.write_text(spice.header(typical()) + "\n")
    return hold.Setup("typ_1p20V_25C", VDD, header, STAND_INS, TUB, Path(folder), cell=cell)


def offset(case):
    timing = hold.timing_of(case)
    return (timing.end - timing.park) * 1e-9


def write_vectors(case, late=None, early=None, end=None):
    """Return a write run whose Q holds the other level, then the stored one, in ns."""
    timing = hold.timing_of(case)
    end = timing.end if end is None else end
    early = (1 - case.stored) * VDD if early is None else early
    late = case.stored * VDD if late is None else late
    times = [0.0, timing.early_read, timing.park, timing.late_read, timing.move, end]
    levels = [early, early, late, late, late, late]
    return {"time": [t * 1e-9 for t in times], "v(q)": levels}


def standby_vectors(times, levels):
    return {"time": list(times), "v(q)": list(levels)}


def outcome(retention, lost=True, bias="zero", stored=0):
    case = hold.Case(bias, 0.0, VDD, stored, 1)
    return hold.Outcome(case, lost, retention if lost else hold.STANDBY)


class Limits(unittest.TestCase):
    def test_read_of_q_beside_half_the_supply(self):
        print("hold: Q read 1 mV either side of VDD/2, and at VDD/2")
        self.assertTrue(hold.right_side(VDD / 2 - 1e-3, 0, VDD))
        self.assertFalse(hold.right_side(VDD / 2 + 1e-3, 0, VDD))
        self.assertFalse(hold.right_side(VDD / 2, 0, VDD))
        self.assertTrue(hold.right_side(VDD / 2 + 1e-3, 1, VDD))
        self.assertFalse(hold.right_side(VDD / 2 - 1e-3, 1, VDD))
        self.assertFalse(hold.right_side(VDD / 2, 1, VDD))

    def test_end_of_standby_beside_half_the_supply(self):
        print("hold: a stored 0 ending 1 mV below and above VDD/2")
        case = ZERO["zero_ckhigh_q0"]
        written = write_vectors(case)
        kept = standby_vectors([0.0, 0.5, 1.0], [0.0, 0.3, VDD / 2 - 1e-3])
        self.assertEqual(hold.judge(case, VDD, written, kept), (False, hold.STANDBY))
        lost, retention = hold.judge(case, VDD, written,
                                     standby_vectors([0.0, 0.5, 1.0], [0.0, 0.3, VDD / 2 + 1e-3]))
        self.assertTrue(lost)
        self.assertAlmostEqual(retention, offset(case) + 1.0 - 1e-3 / (0.3 + 1e-3) * 0.5, 9)

    def test_stored_one_falling_below_half_the_supply(self):
        print("hold: a stored 1 that falls through VDD/2 at 0.25 s")
        case = ZERO["zero_cklow_q1"]
        lost, retention = hold.judge(case, VDD, write_vectors(case),
                                     standby_vectors([0.0, 0.5, 1.0], [VDD, 0.0, 0.0]))
        self.assertTrue(lost)
        self.assertAlmostEqual(retention, offset(case) + 0.25, 12)

    def test_standby_run_ending_short(self):
        print("hold: a standby run that ends 2 ppm short of 1 s fails, 0.1 ppm short passes")
        case = ZERO["zero_ckhigh_q1"]
        written = write_vectors(case)
        with self.assertRaisesRegex(hold.HoldError, "short of"):
            hold.judge(case, VDD, written, standby_vectors([0.0, 1 - 2e-6], [VDD, VDD]))
        self.assertEqual(hold.judge(case, VDD, written,
                                    standby_vectors([0.0, 1 - 1e-7], [VDD, VDD])),
                         (False, hold.STANDBY))

    def test_loss_right_after_d_moves(self):
        print("hold: a loss within the write run, 1 ns after D moves, is timed from the last edge")
        case = ZERO["zero_ckhigh_q0"]
        timing = hold.timing_of(case)
        times = [0.0, timing.early_read, timing.park, timing.late_read, timing.move,
                 timing.move + 2, timing.end]
        written = {"time": [t * 1e-9 for t in times], "v(q)": [VDD, VDD, 0, 0, 0, VDD, VDD]}
        lost, retention = hold.judge(case, VDD, written, standby_vectors([0.0, 1.0], [VDD, VDD]))
        self.assertTrue(lost)
        self.assertAlmostEqual(retention, (timing.move + 1 - timing.park) * 1e-9, 15)

    def test_write_check_beside_half_the_supply(self):
        print("hold: Q after the last edge 1 mV either side of VDD/2")
        case = ZERO["zero_ckhigh_q1"]
        hold.check_write(case, VDD, write_vectors(case, late=VDD / 2 + 1e-3), "write")
        with self.assertRaisesRegex(hold.NotWritten, "never written"):
            hold.check_write(case, VDD, write_vectors(case, late=VDD / 2 - 1e-3), "write")
        with self.assertRaisesRegex(hold.HoldError, "before the writing edges"):
            hold.check_write(case, VDD, write_vectors(case, early=VDD / 2 + 1e-3), "write")

    def test_write_run_ending_short(self):
        print("hold: a write run that ends before its last read fails")
        case = ZERO["zero_cklow_q0"]
        end = hold.timing_of(case).end
        with self.assertRaisesRegex(hold.HoldError, "short of"):
            hold.check_write(case, VDD, write_vectors(case, end=end * (1 - 2e-6)), "write")

    def test_operating_point_beside_half_the_supply(self):
        print("hold: operating point of Q 1 mV either side of VDD/2")
        case = ZERO["zero_cklow_q0"]
        self.assertEqual(hold.op_verdict(case, VDD, {"v(q)": [VDD / 2 - 1e-3]}, "", "op"),
                         (True, True))
        self.assertEqual(hold.op_verdict(case, VDD, {"v(q)": [VDD / 2 + 1e-3]}, "", "op"),
                         (False, True))
        self.assertEqual(hold.op_verdict(case, VDD, {"v(q)": [0.0]},
                                         "Transient op started", "op"), (True, False))


class Least(unittest.TestCase):
    def test_first_lost_state_in_both_orders(self):
        print("hold: the least retention of 3e-4 s and 1e-4 s, in both orders")
        early, late, kept = outcome(1e-4), outcome(3e-4), outcome(0, lost=False)
        self.assertIs(hold.least_retention([late, early, kept]), early)
        self.assertIs(hold.least_retention([kept, early, late]), early)
        self.assertIsNone(hold.least_retention([kept]))

    def test_figures_with_nothing_lost(self):
        print("hold: figures of eight kept states")
        values = hold.figures([hold.Outcome(case, False, hold.STANDBY, op_kept=True)
                               for case in hold.cases(vdd=VDD)])
        self.assertEqual(values["states_lost"], 0)
        self.assertEqual(values["least_retention_s"], 1.0)
        self.assertEqual(values["least_rate_zero_hz"], 0.5)
        self.assertEqual(values["op_states_lost"], 0)

    def test_state_never_written_counts_as_lost(self):
        print("hold: a stored 0 and a stored 1 never written, beside kept states, in both orders")
        kept = [hold.Outcome(case, False, hold.STANDBY, op_kept=True)
                for case in hold.cases(vdd=VDD)]
        unwritten = [hold.Outcome(outcome.case, True, 0.0, op_kept=False, written=False)
                     for outcome in kept if outcome.case.bias == "zero"
                     and outcome.case.clock == 0]
        names = {outcome.case.name for outcome in unwritten}
        rest = [outcome for outcome in kept if outcome.case.name not in names]
        for order in (unwritten + rest, list(reversed(unwritten + rest))):
            values = hold.figures(order)
            self.assertEqual(values["states_lost"], 2)
            self.assertEqual(values["states_not_written"], 2)
            self.assertEqual(values["op_states_lost"], 2)
            self.assertEqual(values["least_retention_s"], 0.0)

            # The CK-high stored 0 at zero bias still gives the rate
            self.assertEqual(values["least_rate_zero_hz"], 0.5)

        # With no stored 0 written at a bias, its rate is left out
        both = [hold.Outcome(outcome.case, True, 0.0, op_kept=False, written=False)
                for outcome in kept if outcome.case.bias == "zero"]
        values = hold.figures(both + [outcome for outcome in kept
                                      if outcome.case.bias != "zero"])
        self.assertNotIn("least_rate_zero_hz", values)
        self.assertEqual(values["least_rate_standby_hz"], 0.5)
        with self.assertRaisesRegex(hold.HoldError, "no stored 0 written"):
            hold.least_rate(both, "zero")

    def test_least_rate_in_both_orders(self):
        print("hold: the least rate keeps the shorter stored 0 of each bias")
        zero = [outcome(2e-4), outcome(5e-4)]
        standby = [outcome(1e-3, bias="standby"), outcome(4e-3, bias="standby")]
        ones = [outcome(1e-5, stored=1), outcome(1e-5, bias="standby", stored=1)]
        for order in (zero + standby + ones, list(reversed(zero + standby + ones))):
            self.assertAlmostEqual(hold.least_rate(order, "zero"), 1 / (2 * 2e-4))
            self.assertAlmostEqual(hold.least_rate(order, "standby"), 1 / (2 * 1e-3))
        with self.assertRaisesRegex(hold.HoldError, "no stored 0 written"):
            hold.least_rate(ones, "zero")

    def test_worst_corner_in_both_orders(self):
        print("hold: the worst corner of 4e-4 s, 3e-5 s and none lost, in both orders")
        results = {"typ_1p20V_25C": [outcome(4e-4)],
                   "slow_1p08V_125C": [outcome(3e-5), outcome(0, lost=False)],
                   "leak_1p32V_125C": [outcome(0, lost=False)]}
        for names in (list(results), list(reversed(results))):
            worst = hold.worst_corner({name: results[name] for name in names})
            self.assertEqual(worst, ("slow_1p08V_125C", 3e-5))
        with self.assertRaises(hold.HoldError):
            hold.worst_corner({})


class Logs(unittest.TestCase):
    def test_too_small_step_is_a_lost_state(self):
        print("hold: a too small time step in a standby log is the time reached")
        self.assertEqual(spice.check_log(STOPPED_LOG, "standby", 1, allow_timestep=True),
                         0.000538408)
        case = ZERO["zero_ckhigh_q0"]
        lost, retention = hold.judge(case, VDD, write_vectors(case),
                                     standby_vectors([0.0, 2e-4, 5.38e-4], [0.0, 0.2, 0.4]),
                                     reached=0.000538408)
        self.assertTrue(lost)
        self.assertAlmostEqual(retention, offset(case) + 0.000538408, 12)

    def test_too_small_step_elsewhere_fails(self):
        print("hold: a too small time step in a run that does not allow it fails")
        with self.assertRaisesRegex(spice.SpiceError, "Timestep too small"):
            spice.check_log(STOPPED_LOG, "write", 1)
        with self.assertRaisesRegex(spice.SpiceError, "Timestep too small"):
            spice.check_log(STOPPED_LOG, "write", 0)

    def test_garbled_logs_fail(self):
        print("hold: other errors, exit codes, a second stop and a missing count fail")
        with self.assertRaisesRegex(spice.SpiceError, "unknown subckt"):
            spice.check_log(STOPPED_LOG + "Error: unknown subckt: x1\n", "standby", 1, True)
        with self.assertRaisesRegex(spice.SpiceError, "exited with 2"):
            spice.check_log(STOPPED_LOG, "standby", 2, True)
        with self.assertRaisesRegex(spice.SpiceError, "exited with 1"):
            spice.check_log("Transient iterations = 10\n", "standby", 1, True)
        twice = STOPPED_LOG.replace("tran simulation", "Timestep too small; time = 1e-3\ntran "
                                    "simulation")
        with self.assertRaisesRegex(spice.SpiceError, "Timestep too small"):
            spice.check_log(twice, "standby", 1, True)
        with self.assertRaisesRegex(spice.SpiceError, "0 transient iteration counts"):
            spice.iterations(STOPPED_LOG.replace("Transient iterations = 5100", ""), "standby")
        with self.assertRaisesRegex(hold.HoldError, "no vector v\\(q\\)"):
            hold.judge(ZERO["zero_ckhigh_q0"], VDD, write_vectors(ZERO["zero_ckhigh_q0"]),
                       {"time": [0.0, 1.0]})
        with self.assertRaisesRegex(hold.HoldError, "no operating point"):
            hold.op_verdict(ZERO["zero_ckhigh_q0"], VDD, {"v(q)": []}, "", "op")

    def test_clean_log_with_a_failed_measure_passes(self):
        print("hold: a clean log, and a measure that fails without voiding the run")
        self.assertIsNone(spice.check_log("Transient iterations = 10\n", "write", 0))
        self.assertIsNone(spice.check_log("Error: measure  tdelay  :  failed!\n", "write", 0))


class Refinement(unittest.TestCase):
    """run_case on made-up runs, where the 1 ms run loses a 0 at 0.4 ms."""

    def fake(self, refined_loss):
        case = ZERO["zero_ckhigh_q0"]

        def run_one(run):
            run.seconds, run.iterations = 0.1, 10
            if "write" in run.label:
                run.output_vectors = [write_vectors(case)]
                return run
            if run.analysis == "op":
                run.vectors, run.iterations = {"v(q)": [VDD]}, 0
                return run
            self.assertTrue(run.allow_timestep)
            stop, max_step = [float(value) for value in
                              re.search(r"^tran \S+ (\S+) 0 (\S+)$", run.deck, re.M).groups()]
            loss = 4e-4 if max_step == hold.STANDBY_STEP else refined_loss
            if loss is None or loss > stop:
                run.output_vectors = [standby_vectors([0.0, stop], [0.0, 0.0])]
            else:
                run.output_vectors = [standby_vectors(
                    [0.0, loss * (1 - 1e-9), loss * (1 + 1e-9), stop], [0.0, 0.0, VDD, VDD])]
            return run

        with tempfile.TemporaryDirectory() as folder:
            setup = hold.Setup("typ_1p20V_25C", VDD, Path(folder), Path(folder), TUB,
                               Path(folder), CELL)
            with mock.patch.object(spice, "run_one", run_one), \
                    mock.patch.object(hold, "cell_levels", lambda vectors: {"q": 0.0}):
                return hold.run_case(setup, case)

    def test_loss_timed_again_in_a_longer_window(self):
        print("hold: a loss at 0.4 ms with 1 ms steps, kept to 4 ms and 40 ms with finer steps, "
              "and lost at 0.05 s in a 0.4 s window")
        result = self.fake(0.05)
        self.assertTrue(result.lost)
        self.assertAlmostEqual(result.retention, offset(result.case) + 0.05, 9)
        self.assertAlmostEqual(result.first_retention, offset(result.case) + 4e-4, 9)
        self.assertEqual(result.runs, 6)

    def test_loss_that_finer_steps_never_see_fails(self):
        print("hold: a loss at 0.4 ms with 1 ms steps that finer steps keep for 1 s fails")
        with self.assertRaisesRegex(hold.HoldError, "keeps it for 1 s"):
            self.fake(None)


class StandIns(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_leaky_cell_loses_a_zero_at_its_time_constant(self):
        print("hold: leaky stand-in, a stored 0 crosses VDD/2 after 1 ms times ln 2")
        setup = stand_in_setup("hold_leaky", self.folder.name)
        outcomes = hold.run_corner(setup, 2, list(ZERO.values()))
        for result in outcomes:
            if result.case.stored:
                self.assertFalse(result.lost, result.case.name)
                self.assertTrue(result.op_kept, result.case.name)
            else:
                self.assertTrue(result.lost, result.case.name)
                self.assertFalse(result.op_kept, result.case.name)
                self.assertAlmostEqual(result.retention / (TAU * math.log(2)), 1, delta=0.01)
        self.assertEqual(sum(result.lost for result in outcomes), 2)

    def test_keeper_cell_keeps_both_levels(self):
        print("hold: keeper stand-in keeps both levels at standby bias")
        setup = stand_in_setup("hold_keeper", self.folder.name)
        chosen = [STANDBY["standby_ckhigh_q0"], STANDBY["standby_cklow_q1"]]
        for result in hold.run_corner(setup, 2, chosen):
            self.assertFalse(result.lost, result.case.name)
            self.assertEqual(result.retention, hold.STANDBY)
            self.assertTrue(result.op_kept, result.case.name)

    def test_too_small_step_in_ngspice_is_a_lost_state(self):
        print("hold: brittle stand-in stops ngspice 1 ms times ln(1.2 / 0.7) into standby")
        setup = stand_in_setup("hold_brittle", self.folder.name)
        [result] = hold.run_corner(setup, 1, [ZERO["zero_ckhigh_q0"]])
        hand = TAU * math.log(VDD / 0.7)
        self.assertTrue(result.lost)
        self.assertAlmostEqual(result.reached / hand, 1, delta=0.01)
        self.assertAlmostEqual(result.retention, offset(result.case) + result.reached, 12)

    def command(self, *arguments, environment=None):
        """Run the bench's command outside signoff, or with the given signoff variables."""
        clean = {name: value for name, value in os.environ.items()
                 if not name.startswith("SIGNOFF_")}
        return subprocess.run([sys.executable, "-m", "cupwell.hold", *arguments], cwd=ROOT,
                              env=dict(clean, **(environment or {})), capture_output=True,
                              text=True, timeout=60)

    def test_missing_netlist_fails(self):
        print("hold: a missing netlist fails, in the module and on the command line")
        setup = stand_in_setup("hold_leaky", self.folder.name)
        setup.netlist = Path(self.folder.name) / "missing.spice"
        with self.assertRaisesRegex(hold.HoldError, "no netlist"):
            hold.run_corner(setup, 1, [ZERO["zero_ckhigh_q0"]])
        result = self.command("--cell", "hold_leaky", "--netlist", str(setup.netlist),
                              "typ_1p20V_25C")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no netlist", result.stderr)

    def test_cell_missing_from_the_netlist_fails(self):
        print("hold: cell nokit, which the netlist lacks, in the module, on the command line "
              "and under signoff, and a command with no cell")
        setup = stand_in_setup("nokit", self.folder.name)
        with self.assertRaisesRegex(NetlistError, "no subcircuit nokit"):
            hold.run_corner(setup, 1, [ZERO["zero_ckhigh_q0"]])
        result = self.command("--cell", "nokit", "--netlist", str(STAND_INS), "--out",
                              self.folder.name, "typ_1p20V_25C")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no subcircuit nokit", result.stderr)
        signoff = {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_HEADER": str(setup.header), "SIGNOFF_NETLIST": str(STAND_INS),
                   "SIGNOFF_DIR": self.folder.name}
        result = self.command("--cell", "nokit", environment=signoff)
        self.assertEqual(result.returncode, 1)
        self.assertIn("no subcircuit nokit", result.stderr)
        result = self.command("typ_1p20V_25C")
        self.assertEqual(result.returncode, 2)
        self.assertIn("--cell", result.stderr)

    def test_garbled_deck_fails(self):
        print("hold: a deck that ngspice cannot read fails")
        setup = stand_in_setup("hold_unknown_model", self.folder.name)
        with self.assertRaisesRegex(spice.SpiceError, "write"):
            hold.run_corner(setup, 1, [ZERO["zero_ckhigh_q0"]])


class SecondSimulation(unittest.TestCase):
    def test_retention_of_the_extracted_cell(self):
        print("hold: typ_1p20V_25C, zero bias, CK parked low, stored 0, against one transient "
              "with a 0.5 us maximum step")
        netlist = spice.extracted(CELL)
        if not netlist.is_file():
            raise AssertionError(f"no extracted netlist {netlist}; run make first")
        case = ZERO["zero_cklow_q0"]
        with tempfile.TemporaryDirectory() as folder:
            setup = stand_in_setup(CELL, folder)
            setup.netlist = netlist
            result = hold.run_case(setup, case)
            second = self.one_transient(Path(folder) / "second", setup.header)
        print(f"hold: bench {result.retention:.4g} s ({result.first_retention:.4g} s with the "
              f"1 ms step), second simulation {second:.4g} s")
        self.assertTrue(result.lost)
        self.assertAlmostEqual(result.retention / second, 1, delta=0.05)

    def one_transient(self, folder, header):
        """Write a 0 at four edges, park CK low and raise D, all in one 1 ms transient."""
        lines = ["* cup_detff13_1 second hold simulation", f".include {header}",
                 f".include {spice.extracted(CELL)}", "vdd vdd 0 {vdd}", "vss vss 0 0",
                 "vpw vpw 0 0",
                 "vnw vnw 0 {vdd}",
                 "vck ck 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} "
                 "19.95n {vdd} 20.05n 0)",
                 "vd d 0 pwl(0 {vdd} 7.45n {vdd} 7.55n 0 22.45n 0 22.55n {vdd})",
                 f"x1 ck d q vdd vnw vpw vss {CELL}"]
        lines += isolation.fixture_lines(TUB, "vpw", "vnw")
        lines += [".option abstol=1e-15 reltol=1e-5 method=gear",
                  ".control", "set filetype=binary", "tran 10p 1m 0 0.5u", "write second.raw",
                  "rusage traniter", ".endc", ".end"]
        run = spice.run_one(spice.Run(folder, "\n".join(lines) + "\n", "second simulation",
                                      outputs=["second.raw"]))
        vectors = run.output_vectors[0]
        time, q = waveform.vector(vectors, "time"), waveform.vector(vectors, "v(q)")
        crossing = waveform.crossing(time, q, VDD / 2, "rise", 23e-9)
        if crossing is None:
            raise AssertionError("the second simulation keeps the stored 0 for 1 ms")
        return crossing - 20e-9


if __name__ == "__main__":
    unittest.main()
