"""Standby bench tests."""

import contextlib
import dataclasses
import io
import math
import os
import re
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from cupwell import characterise, isolation, liberty, spice, standby
from cupwell.netlist import NetlistError

CASES = Path(__file__).with_name("cases")
CELL = "cup_detff13_1"
NETLIST = spice.extracted(CELL)
PAIR = CASES / "standby_pair.spice"
LEAKAGE = CASES / "standby_leakage.lib"
ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lib" / "cupwell_typ_1p20V_25C.lib"
TYPICAL = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)

# Tub of cup_detff13_1 as drawn, um2 and um
TUB = isolation.Tub(19.6128, 21.82, 58.0608, 30.72)

# Sums of the Liberty case, pW
CASE_TOTALS = {(0, 0): 101.75, (0, 1): 202.875, (1, 0): 305.0, (1, 1): 407.25}
CASE_VDD = {(0, 0): 100.0, (0, 1): 200.0, (1, 0): 300.0, (1, 1): 400.0}

# Sources of every instance of both cells
SOURCE_NAMES = ["vdd", "vss", "vpw", "vnw", "vck", "vd", "vrb"]

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def state(total=100.0, clock=0, stored=0, data=0, cell="cup", bias="zero", nodes=None,
          pins=0.0):
    """Return a state whose VDD delivers a given total at 1.2 V, less the pins' share, which
    the D source delivers at 1.2 V or else the clock's."""
    volts = standby.source_volts(cell, bias, 1.2, clock, data)
    currents = {pin: 0.0 for pin in standby.SOURCES[cell]}
    currents.update({"VPW": 0.0, "VNW": 0.0, "VDD": -(total - pins) / 1.2e12})
    if pins:
        pin = "D" if data else standby.PINS[cell][0]
        if volts[pin] != 1.2:
            raise AssertionError(f"no pin of {cell} at 1.2 V with CK={clock} and D={data}")
        currents[pin] = -pins / 1.2e12
    return standby.State(cell, bias, clock, stored, data, volts, currents, "operating point",
                         stored, False, nodes or {})


def states_of(cell, bias, totals, nodes=None):
    return [state(total, clock, stored, data, cell, bias, nodes)
            for total, (clock, stored, data) in zip(totals, standby.CONDITIONS)]


def synthetic_run(q_window, q_point, drop=None, currents=None):
    """Return window and operating-point vectors of eight conditions with given Q levels, where
    every source draws 1 nA, then 0.2 nA at the end of the window and 0.1 nA at the operating
    point, unless its operating-point current is given."""
    window = {"time": [0.0, 5e-4, 1e-3]}
    point = {}
    for index in range(len(standby.CONDITIONS)):
        window[f"v(q{index})"] = [0.0, q_window[index], q_window[index]]
        point[f"v(q{index})"] = [q_point[index]]
        for source in SOURCE_NAMES:
            name = f"i({source}{index})"
            window[name] = [-1e-9, -2e-10, -2e-10]
            point[name] = [(currents or {}).get(name, -1e-10)]
    if drop:
        del point[drop]
    return window, point


def stored_levels(vdd=1.2):
    return [stored * vdd for _, stored, _ in standby.CONDITIONS]


def variant(text, keep=lambda line: True, extra=""):
    lines = [line for line in text.splitlines() if keep(line)]
    cell = next(k for k, line in enumerate(lines) if line.strip().startswith("cell ("))
    return "\n".join(lines[:cell + 1] + ([extra] if extra else []) + lines[cell + 1:]) + "\n"


def model_cards(path, names):
    """Return the numeric parameters of some .model cards of a kit file."""
    lines = [line for line in path.read_text().splitlines() if not line.startswith("*")]
    text = re.sub(r"\n\+", " ", "\n".join(lines))
    cards = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".model" and words[1] in names:
            values = {}
            for key, value in re.findall(r"(\w+)=([-+\d.eE]+)(?=\s|$)", line):
                values[key.lower()] = float(value)
            cards[words[1]] = values
    return cards


def band_gap(kelvin):
    return 1.16 - 7.02e-4 * kelvin ** 2 / (kelvin + 1108)


def saturation(current, emission, exponent, kelvin, nominal):
    """Return a saturation current at a temperature, as a diode of tlev 2 scales it."""
    thermal = BOLTZMANN * kelvin / CHARGE
    nominal_thermal = BOLTZMANN * nominal / CHARGE
    return current * math.exp(band_gap(nominal) / (emission * nominal_thermal)
                              - band_gap(kelvin) / (emission * thermal)
                              + exponent / emission * math.log(kelvin / nominal))


class Netlist(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("standby: netlist reader")

    def test_pair_reads_ports_and_devices(self):
        cell = standby.read_cell(PAIR, "standby_pair")
        self.assertEqual(cell.ports, ["A", "Y", "VDD", "VNW", "VPW", "VSS"])
        self.assertEqual([(d.name, d.drain, d.gate, d.source, d.body) for d in cell.devices],
                         [("X1", "Y", "A", "VDD", "VNW"), ("X2", "Y", "A", "VSS", "VPW")])

    def test_missing_netlist_fails(self):
        with self.assertRaisesRegex(NetlistError, "is missing"):
            standby.read_cell(CASES / "nokit.spice", "standby_pair")

    def test_garbled_subcircuits_fail(self):
        for name, message in (("standby_short", "not 'X d g s b model"),
                              ("standby_resistor", "not a MOS"), ("standby_open", "no .ends"),
                              ("standby_absent", "no subcircuit")):
            with self.subTest(name=name), self.assertRaisesRegex(NetlistError, message):
                standby.read_cell(PAIR, name)

    def test_subcircuit_without_devices_fails(self):
        with self.assertRaisesRegex(standby.StandbyError, "no MOS devices"):
            standby.read_cell(CASES / "hold_stand_ins.sp", "hold_leaky")

    def test_extracted_cell_has_its_devices(self):
        cell = standby.read_cell(NETLIST, CELL)
        self.assertEqual(cell.ports, ["CK", "D", "Q", "VDD", "VNW", "VPW", "VSS"])

        # Expect MI3N and MI3P in two fingers each, so 17 lines for 15 devices
        self.assertEqual(len(cell.devices), 17)
        self.assertEqual({device.body for device in cell.devices}, {"VNW", "VPW"})

    def test_kit_cell_has_its_devices_and_text(self):
        cell = standby.kit_cell()
        self.assertEqual(cell.ports, ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])
        self.assertEqual(len(cell.devices), 32)
        self.assertTrue(cell.text.startswith(".subckt sg13g2_dfrbpq_1 "))
        self.assertTrue(cell.text.endswith(".ends"))


class Decks(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("standby: decks of both cells")
        cls.cell = standby.read_cell(NETLIST, CELL)
        cls.kit = standby.kit_cell()

    def test_window_has_an_explicit_step_and_a_tub_for_each_instance(self):
        deck = standby.window_deck("cup", self.cell, "reverse", TYPICAL, "* models", TUB)
        self.assertRegex(deck, r"\n\.tran 0\.005n 1e\+06n 0 10000n\n")
        self.assertIn("method=gear", deck)
        self.assertEqual(len(re.findall(r"(?m)^xtubpw\d vpw\d vnw\d dpwdnw ", deck)), 8)
        self.assertEqual(len(re.findall(r"(?m)^xtubnbl\d vnw\d 0 ddnwpsub ", deck)), 8)
        self.assertIn("\nvpw3 vpw3 0 -0.28\n", deck)
        self.assertIn("\nvnw3 vnw3 0 1.6\n", deck)
        self.assertIn("\nx3 ck3 d3 q3 vdd3 vnw3 vpw3 vss3 cup_detff13_1\n", deck)

    def test_zero_bias_puts_vnw_on_vdd(self):
        deck = standby.window_deck("cup", self.cell, "zero", TYPICAL, "* models", TUB)
        self.assertIn("\nvpw0 vpw0 0 0\n", deck)
        self.assertIn("\nvnw0 vnw0 0 {vdd}\n", deck)

    def test_kit_cell_has_reset_high_and_no_tub(self):
        deck = standby.window_deck("kit", self.kit, "zero", TYPICAL, "* models", TUB)
        self.assertIn("\nx5 q5 ck5 d5 rb5 vdd5 vss5 sg13g2_dfrbpq_1\n", deck)
        self.assertIn("\nvrb5 rb5 0 {vdd}\n", deck)
        self.assertNotIn("xtub", deck)
        self.assertIn(".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS", deck)

    def test_edges_write_the_state_before_d_moves(self):
        self.assertEqual(standby.clock_wave(1, 1.2), characterise.steps(0, [(10.0, 1)], 0.1, 1.2))
        self.assertEqual(standby.clock_wave(0, 1.2),
                         characterise.steps(0, [(10.0, 1), (20.0, 0)], 0.1, 1.2))
        self.assertEqual(standby.data_wave(1, 0, 1, 1.2),
                         characterise.steps(0, [(20.0, 1)], 0.1, 1.2))
        self.assertEqual(standby.data_wave(0, 1, 0, 1.2),
                         characterise.steps(1, [(30.0, 0)], 0.1, 1.2))
        self.assertEqual(standby.data_wave(0, 1, 1, 1.2), "pwl(0n 1.2)")

    def test_operating_point_starts_from_the_window(self):
        levels = [{f"x{index}.n1": 0.1 * index, f"q{index}": 1.2} for index in range(8)]
        deck = standby.point_deck("cup", self.cell, "zero", TYPICAL, "* models", TUB, levels)
        self.assertIn(".nodeset v(x7.n1)=0.7", deck)
        self.assertIn("\nvck2 ck2 0 1.2\n", deck)
        self.assertIn("\nvd4 d4 0 1.2\n", deck)
        self.assertIn("\n.op\n", deck)

    def test_pin_voltages_are_the_parked_sources(self):
        levels = [{f"q{index}": 0.0} for index in range(8)]
        for kind, cell in (("cup", self.cell), ("kit", self.kit)):
            deck = standby.point_deck(kind, cell, "zero", TYPICAL, "* models", TUB, levels)
            for index, (clock, _, data) in enumerate(standby.CONDITIONS):
                volts = standby.source_volts(kind, "zero", 1.2, clock, data)
                with self.subTest(kind=kind, index=index):
                    self.assertIn(f"\nvck{index} ck{index} 0 {clock * 1.2:g}\n", deck)
                    self.assertIn(f"\nvd{index} d{index} 0 {data * 1.2:g}\n", deck)
                    self.assertEqual(volts[standby.PINS[kind][0]], clock * 1.2)
                    self.assertEqual(volts["D"], data * 1.2)
        self.assertEqual(standby.source_volts("kit", "zero", 1.2, 0, 0)["RESET_B"], 1.2)
        self.assertIn("\nvrb0 rb0 0 {vdd}\n", deck)


class Reading(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("standby: reading states back")

    def test_operating_point_is_taken_where_it_keeps_the_state(self):
        window, point = synthetic_run(stored_levels(), stored_levels())
        states = standby.read_states("cup", "zero", TYPICAL, window, point, "")
        self.assertEqual({s.source for s in states}, {"operating point"})
        self.assertEqual(sum(s.lost for s in states), 0)

        # VDD and VNW at 1.2 V deliver 120 pW each, and D at 1.2 V from the second condition on
        self.assertAlmostEqual(states[0].total(), 1.2 * 100 + 1.2 * 100)
        self.assertAlmostEqual(states[1].total(), 1.2 * 100 + 1.2 * 100 + 1.2 * 100)
        self.assertAlmostEqual(states[1].pin_total(), 1.2 * 100)

    def test_window_is_taken_where_the_operating_point_loses_the_state(self):
        flipped = [1.2 - level for level in stored_levels()]
        window, point = synthetic_run(stored_levels(), flipped)
        states = standby.read_states("cup", "zero", TYPICAL, window, point, "")
        self.assertEqual({s.source for s in states}, {"end of the window"})
        self.assertEqual(sum(s.lost for s in states), 0)
        self.assertAlmostEqual(states[0].currents["VDD"], -2e-10)
        self.assertAlmostEqual(states[2].currents["CK"], -2e-10)

    def test_ramped_operating_point_is_not_taken(self):
        window, point = synthetic_run(stored_levels(), stored_levels())
        states = standby.read_states("cup", "zero", TYPICAL, window, point,
                                     "Note: Transient op started")
        self.assertEqual({s.source for s in states}, {"end of the window"})

    def test_state_read_back_wrong_fails(self):
        levels = stored_levels()
        levels[1] = 0.6
        window, point = synthetic_run(levels, stored_levels())
        states = standby.read_states("cup", "zero", TYPICAL, window, point, "")
        self.assertEqual([s.label() for s in states if s.lost], ["cup_zero_ck0_q1_d1"])
        with self.assertRaisesRegex(standby.StandbyError, "1 states read back wrong"):
            standby.lost_states(states)

    def test_a_millivolt_past_half_supply_reads_high(self):
        levels = stored_levels()
        levels[1] = 0.601
        window, point = synthetic_run(levels, levels)
        states = standby.read_states("cup", "zero", TYPICAL, window, point, "")
        self.assertFalse(any(s.lost for s in states))

    def test_missing_current_vector_fails(self):
        window, point = synthetic_run(stored_levels(), stored_levels(), drop="i(vpw3)")
        with self.assertRaisesRegex(standby.StandbyError, r"i\(vpw3\)"):
            standby.read_states("cup", "zero", TYPICAL, window, point, "")

    def test_missing_pin_current_vector_fails(self):
        for kind, name in (("cup", "i(vck5)"), ("cup", "i(vd0)"), ("kit", "i(vrb2)"),
                           ("kit", "i(vck7)")):
            with self.subTest(kind=kind, name=name):
                window, point = synthetic_run(stored_levels(), stored_levels(), drop=name)
                with self.assertRaisesRegex(standby.StandbyError, re.escape(name)):
                    standby.read_states(kind, "zero", TYPICAL, window, point, "")

    def test_missing_output_fails(self):
        window, point = synthetic_run(stored_levels(), stored_levels(), drop="v(q6)")
        with self.assertRaisesRegex(standby.StandbyError, r"v\(q6\)"):
            standby.read_states("cup", "zero", TYPICAL, window, point, "")

    def test_kit_cell_reads_vdd_vss_and_its_pins(self):
        window, point = synthetic_run(stored_levels(), stored_levels(), drop="i(vnw0)")
        states = standby.read_states("kit", "zero", TYPICAL, window, point, "")
        self.assertEqual(states[0].currents["VNW"], 0.0)

        # VDD and RESET_B at 1.2 V deliver 120 pW each, CK and D at 0 V nothing
        self.assertAlmostEqual(states[0].total(), 1.2 * 100 + 1.2 * 100)
        self.assertAlmostEqual(states[0].pin_total(), 1.2 * 100)

    def test_sum_at_one_point_by_hand(self):
        print("standby: the total of cup_reverse_ck1_q0_d1 at its operating point, by hand")
        index = standby.CONDITIONS.index((1, 0, 1))
        given = {"vdd": -150e-12, "vss": 140e-12, "vpw": 3e-12, "vnw": -20e-12, "vck": -57e-12,
                 "vd": 4e-12}
        currents = {f"i({source}{index})": value for source, value in given.items()}
        window, point = synthetic_run(stored_levels(), stored_levels(), currents=currents)
        chosen = standby.read_states("cup", "reverse", TYPICAL, window, point, "")[index]
        self.assertEqual(chosen.label(), "cup_reverse_ck1_q0_d1")

        # Each source delivers -V times I: VDD at 1.2 V, VSS at 0 V, VPW at -0.28 V, VNW at
        # 1.6 V, CK and D at 1.2 V
        supplies = 1.2 * 150 + 0.0 * -140 + 0.28 * 3 + 1.6 * 20
        pins = 1.2 * 57 - 1.2 * 4
        self.assertAlmostEqual(supplies, 212.84)
        self.assertAlmostEqual(pins, 63.6)
        self.assertAlmostEqual(chosen.supply_total(), supplies, 9)
        self.assertAlmostEqual(chosen.pin_total(), pins, 9)
        self.assertAlmostEqual(chosen.total(), 276.44, 9)
        printed = dict(line.split(" = ") for line in standby.state_lines(chosen))
        self.assertEqual(printed["cup_reverse_ck1_q0_d1_total_pw"], "276.44")
        self.assertEqual(printed["cup_reverse_ck1_q0_d1_pins_pw"], "63.6")
        self.assertEqual(printed["cup_reverse_ck1_q0_d1_ck_pa"], "57")
        self.assertEqual(printed["cup_reverse_ck1_q0_d1_d_pa"], "-4")
        self.assertEqual(printed["cup_reverse_ck1_q0_d1_vpw_pa"], "-3")

    def test_state_without_a_pin_current_fails(self):
        broken = state(100.0, clock=1)
        del broken.currents["CK"]
        for measure in (broken.total, broken.pin_total, lambda: standby.state_lines(broken)):
            with self.assertRaisesRegex(standby.StandbyError, "no current of CK"):
                measure()
        self.assertAlmostEqual(broken.supply_total(), 100.0)
        unknown = state(100.0, cell="kit")
        del unknown.volts["RESET_B"]
        with self.assertRaisesRegex(standby.StandbyError, "no voltage of RESET_B"):
            unknown.total()

    def test_same_reading_as_the_characteriser(self):
        print("standby: the D-stored states against the characteriser's leakage of the same runs")
        levels = stored_levels()
        point_levels = list(levels)
        point_levels[2] = 1.2 - point_levels[2]
        window, point = synthetic_run(levels, point_levels)
        for index in range(len(standby.CONDITIONS)):
            point[f"i(vnw{index})"] = [-3e-11 * (index + 1)]
        states = standby.read_states("cup", "zero", TYPICAL, window, point, "")
        result = characterise.Result(TYPICAL)
        characterise.read_leakage(window, point, TYPICAL, result)
        for index, key in enumerate(characterise.STATES):
            with self.subTest(state=key):
                self.assertEqual(states[index].source, result.leakage_source[key])
                self.assertAlmostEqual(states[index].supply_total(),
                                       sum(result.leakage[(key, supply)]
                                           for supply in standby.SUPPLIES), 9)


class Picks(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("standby: largest state, worst ratio and largest bias")
        cls.cell = standby.read_cell(PAIR, "standby_pair")
        cls.nodes = {"pin:vdd": 1.2, "pin:vss": 0.0, "pin:vnw": 1.2, "pin:vpw": 0.0, "a": 0.0,
                     "y": 1.2}

    def run_states(self, zero, reverse, kit):
        return (states_of("cup", "zero", zero, self.nodes)
                + states_of("cup", "reverse", reverse, self.nodes)
                + states_of("kit", "zero", kit))

    def test_largest_state_in_both_orders(self):
        small, large = state(100.0, clock=0), state(200.0, clock=1)
        self.assertIs(standby.largest([small, large]), large)
        self.assertIs(standby.largest([large, small]), large)
        with self.assertRaises(standby.StandbyError):
            standby.largest([])

    def test_largest_state_counts_the_pins(self):
        print("standby: 150 pW of supplies against 100 pW of supplies and 60 pW of pins")
        supplies, pinned = state(150.0, clock=0), state(160.0, clock=1, pins=60.0)
        self.assertAlmostEqual(pinned.supply_total(), 100.0)
        self.assertAlmostEqual(pinned.pin_total(), 60.0)
        self.assertIs(standby.largest([supplies, pinned]), pinned)
        self.assertIs(standby.largest([pinned, supplies]), pinned)

    def test_worst_ratio_in_both_orders(self):
        self.assertEqual(standby.worst({(0, 0, 0): 0.5, (1, 1, 1): 0.9}), ((1, 1, 1), 0.9))
        self.assertEqual(standby.worst({(1, 1, 1): 0.9, (0, 0, 0): 0.5}), ((1, 1, 1), 0.9))

    def test_reverse_ratio_pairs_each_condition(self):
        zero = states_of("cup", "zero", [100.0] * 8)
        reverse = states_of("cup", "reverse", [50.0] * 7 + [99.9])
        ratios = standby.reverse_ratios(zero, list(reversed(reverse)))
        self.assertAlmostEqual(ratios[standby.CONDITIONS[7]], 0.999)
        self.assertAlmostEqual(ratios[standby.CONDITIONS[0]], 0.5)

    def test_reverse_ratio_with_a_missing_condition_fails(self):
        zero = states_of("cup", "zero", [100.0] * 8)
        reverse = states_of("cup", "reverse", [50.0] * 8)[:7]
        with self.assertRaisesRegex(standby.StandbyError, "different conditions"):
            standby.reverse_ratios(zero, reverse)

    def test_largest_bias_in_both_device_orders(self):
        nodes = {"pin:vdd": 1.2, "pin:vss": 0.0, "pin:vnw": 1.6, "pin:vpw": -0.28, "a": 1.2,
                 "y": 0.0}
        for devices in (self.cell.devices, list(reversed(self.cell.devices))):
            found = standby.stresses(dataclasses.replace(self.cell, devices=devices),
                                     state(nodes=nodes))
            self.assertAlmostEqual(found["vgb"][0], 1.48)
            self.assertEqual(found["vgb"][1], "X2")
            self.assertAlmostEqual(found["vdb"][0], 1.6)
            self.assertEqual(found["vdb"][1], "X1")
            self.assertAlmostEqual(found["vsb"][0], 0.4)
            self.assertEqual(found["vsb"][1], "X1")

    def test_missing_node_voltage_fails(self):
        with self.assertRaisesRegex(standby.StandbyError, "no voltage of node"):
            standby.stresses(self.cell, state(nodes={"pin:vdd": 1.2}))

    def test_largest_of_each_cell_in_either_half_and_both_orders(self):
        print("standby: the largest total of each cell with D at the stored and at the other "
              "level, in both orders")

        # The first four conditions hold D at the stored level, the last four at the other
        low = [100.0, 120.0, 140.0, 160.0, 180.0, 200.0, 220.0, 150.0]
        cases = {"cup stored, kit other": (low[:3] + [300.0] + low[4:], [400.0] * 7 + [500.0],
                                           300.0, 500.0),
                 "cup other, kit stored": (low[:5] + [310.0] + low[6:],
                                           [400.0, 520.0] + [400.0] * 6, 310.0, 520.0)}
        for name, (zero, kit, cup_max, kit_max) in cases.items():
            reverse = [total / 2 for total in zero]
            for order in (1, -1):
                with self.subTest(case=name, order=order):
                    states = self.run_states(zero, reverse, kit)[::order]
                    figures = dict(standby.summary(self.cell, states))
                    self.assertAlmostEqual(figures["cup_zero_max_pw"], cup_max)
                    self.assertAlmostEqual(figures["kit_zero_max_pw"], kit_max)
                    self.assertAlmostEqual(figures["cup_to_kit_ratio"], cup_max / kit_max)
                    self.assertAlmostEqual(figures["cup_reverse_max_pw"], cup_max / 2)

    def test_reverse_ratio_takes_d_at_the_stored_level(self):
        print("standby: the reverse-bias ratio of 0.9 with D stored beside 0.99 with D other")
        zero = [100.0, 120.0, 140.0, 160.0, 180.0, 200.0, 220.0, 300.0]
        reverse = [total / 2 for total in zero]
        reverse[3] = 0.9 * zero[3]
        reverse[6] = 0.99 * zero[6]
        for order in (1, -1):
            states = self.run_states(zero, reverse, [400.0] * 8)[::order]
            figures = dict(standby.summary(self.cell, states))
            self.assertAlmostEqual(figures["reverse_to_zero_worst"], 0.9)
            self.assertAlmostEqual(figures["reverse_to_zero_every_worst"], 0.99)
            self.assertAlmostEqual(figures["vgb_max_v"], 1.2)

    def test_reverse_ratio_over_every_condition_just_past_one(self):
        print("standby: the reverse-bias ratio over every condition, 1.001 with D other against "
              "0.5 elsewhere, in both orders")
        zero = [100.0, 120.0, 140.0, 160.0, 180.0, 200.0, 220.0, 300.0]
        for index in (1, 6):
            reverse = [total / 2 for total in zero]
            reverse[index] = 1.001 * zero[index]
            for order in (1, -1):
                with self.subTest(condition=index, order=order):
                    states = self.run_states(zero, reverse, [400.0] * 8)[::order]
                    figures = dict(standby.summary(self.cell, states))
                    self.assertAlmostEqual(figures["reverse_to_zero_every_worst"], 1.001)
                    stored = 1.001 if index < 4 else 0.5
                    self.assertAlmostEqual(figures["reverse_to_zero_worst"], stored)

    def test_lost_states_of_each_half(self):
        print("standby: a state lost with D at the stored level fails, one with D at the other "
              "level is counted")
        states = self.run_states([100.0] * 8, [50.0] * 8, [200.0] * 8)
        figures = dict(standby.summary(self.cell, states))
        self.assertEqual((figures["states_lost"], figures["other_states_lost"]), (0, 0))
        for index in (5, 16 + 6):
            states[index].lost = True
        figures = dict(standby.summary(self.cell, states))
        self.assertEqual((figures["states_lost"], figures["other_states_lost"]), (0, 2))
        standby.lost_states(standby.with_data(states, True))
        states[8 + 1].lost = True
        figures = dict(standby.summary(self.cell, states))
        self.assertEqual((figures["states_lost"], figures["other_states_lost"]), (1, 2))
        with self.assertRaisesRegex(standby.StandbyError, "cup_reverse_ck0_q1_d1"):
            standby.lost_states(standby.with_data(states, True))

    def test_summary_needs_every_run(self):
        states = states_of("cup", "zero", [100.0] * 8) + states_of("kit", "zero", [200.0] * 8)
        with self.assertRaisesRegex(standby.StandbyError, "reverse bias has 0 states"):
            standby.summary(self.cell, states)

    def test_kit_that_draws_nothing_fails(self):
        states = self.run_states([100.0] * 8, [50.0] * 8, [0.0] * 8)
        with self.assertRaisesRegex(standby.StandbyError, "sg13g2_dfrbpq_1 draws 0 pW"):
            standby.summary(self.cell, states)


class Liberty(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("standby: Liberty leakage against the bench")
        cls.text = LEAKAGE.read_text()

    def written(self, folder, text):
        path = Path(folder) / "case.lib"
        path.write_text(text)
        return path

    def test_state_leakage_is_the_sum_of_its_four_pins(self):
        self.assertEqual(standby.liberty_totals(LEAKAGE, CELL), CASE_TOTALS)

    def test_vdd_alone_fails_even_where_its_value_agrees(self):
        keep = lambda line: "related_pg_pin" not in line or '"VDD"' in line
        with tempfile.TemporaryDirectory() as folder:
            path = self.written(folder, variant(self.text, keep))
            with self.assertRaisesRegex(liberty.LibertyError, "has the groups"):
                standby.cross_check(standby.liberty_totals(path, CELL), CASE_VDD)

    def test_total_group_beside_the_pins_fails(self):
        extra = '    leakage_power () { when : "!CK&!D&!Q"; value : 101.75; }'
        with tempfile.TemporaryDirectory() as folder:
            path = self.written(folder, variant(self.text, extra=extra))
            with self.assertRaisesRegex(liberty.LibertyError, "without related_pg_pin"):
                standby.liberty_totals(path, CELL)

    def test_second_group_of_a_pin_fails(self):
        extra = '    leakage_power () { related_pg_pin : "VNW"; when : "CK&D&Q"; value : 4; }'
        with tempfile.TemporaryDirectory() as folder:
            path = self.written(folder, variant(self.text, extra=extra))
            with self.assertRaisesRegex(liberty.LibertyError, "second or unknown VNW"):
                standby.liberty_totals(path, CELL)

    def test_missing_liberty_fails(self):
        with self.assertRaises(liberty.LibertyError):
            standby.liberty_totals(CASES / "nokit.lib", CELL)

    def test_tolerance_both_ways(self):
        for sign in (1, -1):
            inside = {key: value * (1 + sign * 0.0099) for key, value in CASE_TOTALS.items()}
            outside = dict(CASE_TOTALS)
            outside[(1, 0)] *= 1 + sign * 0.0101
            with self.subTest(sign=sign):
                self.assertEqual(standby.cross_check(inside, CASE_TOTALS), [])
                misses = standby.cross_check(outside, CASE_TOTALS)
                self.assertEqual([miss[0] for miss in misses], [(1, 0)])

    def test_bench_without_a_state_fails(self):
        bench = dict(CASE_TOTALS)
        del bench[(1, 1)]
        with self.assertRaisesRegex(standby.StandbyError, "different states"):
            standby.cross_check(CASE_TOTALS, bench)

    def test_other_cell_fails(self):
        with self.assertRaisesRegex(liberty.LibertyError, "named nokit"):
            standby.liberty_totals(LEAKAGE, "nokit")

    def test_bench_leaves_out_the_pins(self):
        print("standby: the Liberty's states against the bench's supplies, the pins left out")
        states = [state(CASE_TOTALS[(clock, stored)] + 69.0 * clock, clock, stored, data,
                        pins=69.0 * clock)
                  for clock, stored, data in standby.CONDITIONS if data == stored]
        states += [state(900.0, clock, stored, data)
                   for clock, stored, data in standby.CONDITIONS if data != stored]
        bench = standby.bench_totals(states)
        for key, total in CASE_TOTALS.items():
            self.assertAlmostEqual(bench[key], total)
        self.assertEqual(standby.cross_check(standby.liberty_totals(LEAKAGE, CELL), bench), [])


class TubDiodes(unittest.TestCase):
    def test_vnw_current_of_the_diodes_alone(self):
        corner = spice.corners()["leak_1p32V_125C"]
        print(f"standby: isolbox diodes alone at {corner.name}, against the kit's parameters")
        lines = ["* isolbox diodes alone", spice.header(corner),
                 f".option {standby.POINT_OPTIONS}", "vnw vnw 0 {vdd}", "vpw vpw 0 0"]
        lines += isolation.fixture_lines(TUB, vpw="vpw", vnw="vnw")
        lines += [".op", ".end"]
        with tempfile.TemporaryDirectory() as folder:
            run = spice.run_one(spice.Run(Path(folder), "\n".join(lines) + "\n", "diodes",
                                          analysis="op"))
        delivered = -run.vectors["i(vnw)"][-1]

        # Sum the junctions of the kit's dpwdnw and ddnwpsub at the corner
        models = spice.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
        cards = model_cards(models / "diodes.lib", {"dsub_mod", "dsubedge0_mod", "dinner_mod",
                                                   "dinneredge_mod", "dinrevl_mod",
                                                   "dinrevlside_mod"})
        kelvin, nominal, volts = corner.temp + 273.15, 27 + 273.15, corner.vdd
        thermal = BOLTZMANN * kelvin / CHARGE

        def reverse(name, area, perimeter):
            card = cards[name]
            bottom = saturation(card["is"] * area, card["n"], card["xti"], kelvin, nominal)
            side = saturation(card.get("jsw", 0.0) * perimeter, 1.0, card["xti"], kelvin, nominal)
            return bottom + side

        def leak(name, area):
            card = cards[name]
            return saturation(card["is"] * area, card["n"], card["xti"], kelvin, nominal) * (
                math.exp(volts / (card["n"] * thermal)) - 1)

        hand = (reverse("dsub_mod", TUB.nbulay_area, 0.0)
                + reverse("dsubedge0_mod", TUB.nbulay_perimeter, TUB.nbulay_perimeter)
                + reverse("dinner_mod", TUB.pwell_area, 0.0)
                + reverse("dinneredge_mod", TUB.pwell_perimeter, TUB.pwell_perimeter)
                + leak("dinrevl_mod", TUB.pwell_area)
                + leak("dinrevlside_mod", TUB.pwell_perimeter)
                + 10 * 1e-15 * volts)
        print(f"standby: VNW delivers {delivered * 1e12:.4g} pA, by hand {hand * 1e12:.4g} pA")
        self.assertGreater(hand, 1e-10)
        self.assertLess(abs(delivered - hand) / hand, 0.02)


class Command(unittest.TestCase):
    """The command on made-up states, in place of the runs."""

    @classmethod
    def setUpClass(cls):
        print("standby: the command's figures, its exit and its cell")
        cls.nodes = {"pin:vdd": 1.2, "pin:vss": 0.0, "pin:vnw": 1.2, "pin:vpw": 0.0,
                     "pin:ck": 0.0, "pin:d": 0.0, "pin:q": 0.0}
        for name in ("n1", "n2", "n3", "n4", "n5", "ckb"):
            cls.nodes[name] = 0.6

    def states(self):
        kit = [400.0, 500.0, 450.0, 420.0, 410.0, 430.0, 440.0, 460.0]
        zero = [state(total, clock, stored, data, "cup", "zero", self.nodes,
                      pins=20.0 if clock else 0.0)
                for total, (clock, stored, data) in zip([100.0, 120.0, 140.0, 160.0, 180.0,
                                                         200.0, 300.0, 220.0],
                                                        standby.CONDITIONS)]
        return (zero + states_of("cup", "reverse", [50.0] * 8, self.nodes)
                + states_of("kit", "zero", kit))

    # Wall time of each cell's runs, which the bench prints so that the kit cell is counted apart
    seconds = {"cup_detff13_1": 2.5, "sg13g2_dfrbpq_1": 1.5}

    def run_main(self, states, *arguments):
        output = io.StringIO()
        with mock.patch.object(standby, "measure", lambda setup, jobs: (states, self.seconds)), \
                contextlib.redirect_stdout(output), \
                mock.patch.dict(os.environ, {"SIGNOFF_CORNER": ""}):
            try:
                code = standby.main(["typ_1p20V_25C", "--cell", CELL, *arguments])
            except standby.StandbyError as error:
                return output.getvalue(), error
        return output.getvalue(), code

    def figures(self, text):
        return {name: float(value) for name, value in
                (line.split(" = ") for line in text.splitlines() if " = " in line)}

    def test_one_run_prints_every_figure(self):
        text, code = self.run_main(self.states())
        self.assertEqual(code, 0)
        figures = self.figures(text)
        self.assertEqual(figures["cup_zero_max_pw"], 300.0)
        self.assertEqual(figures["kit_zero_max_pw"], 500.0)
        self.assertEqual(figures["cup_to_kit_ratio"], 0.6)
        self.assertEqual(figures["cup_zero_ck1_q0_d1_pins_pw"], 20.0)
        self.assertEqual((figures["states_lost"], figures["other_states_lost"]), (0, 0))
        self.assertIn("largest total of cup_detff13_1 at zero bias 300 pW in cup_zero_ck1_q0_d1, "
                      "20 pW of it from the pin sources", text)
        self.assertIn("largest total of sg13g2_dfrbpq_1 at zero bias 500 pW in "
                      "kit_zero_ck0_q1_d1", text)
        self.assertIn("the runs of cup_detff13_1 took 2.5 s", text)
        self.assertIn("the runs of sg13g2_dfrbpq_1 took 1.5 s", text)

    def test_state_lost_with_d_stored_fails_after_the_figures(self):
        states = self.states()
        states[2].lost = True
        text, error = self.run_main(states)
        self.assertIsInstance(error, standby.StandbyError)
        self.assertIn("cup_zero_ck1_q0_d0", str(error))
        figures = self.figures(text)
        self.assertEqual((figures["states_lost"], figures["other_states_lost"]), (1, 0))
        self.assertIn("cup_to_kit_ratio", figures)

    def test_state_lost_with_d_other_is_counted(self):
        states = self.states()
        states[4].lost = True
        text, code = self.run_main(states)
        self.assertEqual(code, 0)
        figures = self.figures(text)
        self.assertEqual((figures["states_lost"], figures["other_states_lost"]), (0, 1))
        self.assertIn("1 states with D at the other level read back wrong: cup_zero_ck0_q0_d1",
                      text)

    def test_unknown_or_missing_cell_fails(self):
        with self.assertRaisesRegex(NetlistError, "no subcircuit nokit"):
            standby.main(["typ_1p20V_25C", "--cell", "nokit", "--netlist", str(NETLIST)])
        with self.assertRaisesRegex(NetlistError, "nokit.spice is missing"):
            standby.main(["typ_1p20V_25C", "--cell", "nokit"])
        with self.assertRaises(SystemExit) as stop, contextlib.redirect_stderr(io.StringIO()):
            standby.main(["typ_1p20V_25C"])
        self.assertNotEqual(stop.exception.code, 0)

    def test_signoff_netlist_without_the_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = Path(folder) / "header.spice"
            header.write_text("* empty header\n")
            environment = {"SIGNOFF_CORNER": "typ_1p20V_25C", "SIGNOFF_PROCESS": "tt",
                           "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
                           "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(PAIR),
                           "SIGNOFF_DIR": folder}
            with mock.patch.dict(os.environ, environment):
                with self.assertRaisesRegex(NetlistError, "no subcircuit cup_detff13_1"):
                    standby.main(["--cell", CELL])


class Bench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print("standby: cup_detff13_1 at both biases, typ_1p20V_25C")
        cls.folder = tempfile.TemporaryDirectory()
        setup = standby.standalone("typ_1p20V_25C", NETLIST, CELL)
        setup = dataclasses.replace(setup, folder=Path(cls.folder.name))
        cls.states, cls.seconds = standby.measure(setup, 2,
                                                  runs=(("cup", "zero"), ("cup", "reverse")))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_run_time_is_counted_by_cell(self):
        print(f"standby: runs took {self.seconds}")
        self.assertEqual(list(self.seconds), [CELL])
        self.assertGreater(self.seconds[CELL], 0.0)

    def test_power_is_the_sum_over_the_supplies_and_pins(self):
        chosen = next(s for s in self.states if s.label() == "cup_reverse_ck1_q0_d0")
        printed = dict(line.split(" = ") for line in standby.state_lines(chosen))
        currents = {pin: float(printed[f"{chosen.label()}_{pin.lower()}_pa"])
                    for pin in standby.SOURCES["cup"]}

        # CK parked high at 1.2 V and D low at 0 V, with VPW at -0.28 V and VNW at 1.6 V
        hand = 1.2 * currents["VDD"] + 0.0 * currents["VSS"] - 0.28 * currents["VPW"] \
            + 1.6 * currents["VNW"] + 1.2 * currents["CK"] + 0.0 * currents["D"]
        total = float(printed[f"{chosen.label()}_total_pw"])
        pins = float(printed[f"{chosen.label()}_pins_pw"])
        print(f"standby: {chosen.label()} prints {total:.6g} pW with {pins:.6g} pW from the pins, "
              f"by hand {hand:.6g} pW")
        self.assertNotEqual(currents["VPW"], 0.0)
        self.assertGreater(currents["CK"], 1.0)
        self.assertAlmostEqual(total, hand, delta=abs(hand) * 1e-5)
        self.assertAlmostEqual(pins, 1.2 * currents["CK"], delta=abs(pins) * 1e-5)
        self.assertAlmostEqual(total - pins, chosen.supply_total(), delta=abs(hand) * 1e-5)

    def test_committed_liberty_agrees_with_the_bench(self):
        library = standby.liberty_totals(COMMITTED, CELL)
        bench = standby.bench_totals(self.states)
        for found in standby.comparisons(library, bench):
            print(f"standby: CK={found[0][0]} Q={found[0][1]}: Liberty {found[1]:.5g} pW, "
                  f"bench {found[2]:.5g} pW, {found[3] * 100:+.3f}%")
        self.assertEqual(standby.cross_check(library, bench), [])


class SecondCellBench(unittest.TestCase):
    """signoff's arcs check compares two or three states of a cell's leakage at a corner, so
    every state of cup_detff17_1, which keeps them all, is compared here at each Liberty
    corner."""

    cell = "cup_detff17_1"
    corners = list(characterise.TIMING)

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.states = {}
        for corner in cls.corners:
            print(f"standby: {cls.cell} at zero bias, {corner}")
            setup = standby.standalone(corner, spice.extracted(cls.cell), cls.cell)
            setup = dataclasses.replace(setup, folder=Path(cls.folder.name) / corner)
            cls.states[corner], _ = standby.measure(setup, 2, runs=(("cup", "zero"),))

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_every_state_is_kept(self):
        for corner in self.corners:
            lost = [state.label() for state in self.states[corner] if state.lost]
            print(f"standby: {self.cell} at {corner}, states lost {lost}")
            self.assertEqual(lost, [], corner)

    def test_committed_liberty_agrees_with_the_bench_in_every_state(self):
        for corner in self.corners:
            with self.subTest(corner=corner):
                library = standby.liberty_totals(ROOT / "lib" / liberty.file_name(corner),
                                                 self.cell)
                bench = standby.bench_totals(self.states[corner])
                found = standby.comparisons(library, bench)
                for state, value, total, share in found:
                    print(f"standby: {self.cell} at {corner}, CK={state[0]} Q={state[1]}: "
                          f"Liberty {value:.5g} pW, bench {total:.5g} pW, {share * 100:+.3f}%")
                self.assertEqual(sorted(state for state, *_ in found),
                                 sorted(characterise.STATES))
                self.assertEqual(standby.cross_check(library, bench), [])

if __name__ == "__main__":
    unittest.main()
