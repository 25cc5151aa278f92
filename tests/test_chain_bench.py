"""Chain bench measurement tests."""

import contextlib
import io
import re
import shutil
import tempfile
import unittest
from pathlib import Path

from cupwell import stimulus
from tests import stand_ins

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "chain.sp"
DATA = ROOT / "benches" / "chain.inc"
STAND_INS = Path(__file__).with_name("cases") / "chain_stand_ins.sp"
SETTLING = 4
CELLS = 3


def bench_bits():
    return stand_ins.bench_bits(BENCH)


def run_bench(cell):
    """Run the chain bench on a stand-in cell and return its error count and Q delays."""
    figures, output = stand_ins.run_bench(BENCH, STAND_INS, cell)
    if any(name not in figures for name in ("errors", "delay", "earliest")):
        raise ValueError(f"the bench printed no figure for {cell}: {output[-500:]}")
    return int(float(figures["errors"])), float(figures["delay"]), float(figures["earliest"])


def run_count(cell):
    return run_bench(cell)[0]


def held_bits(bits):
    """Yield the edge of each counted read of each cell and the bit that the cell should hold."""
    for place in range(CELLS):
        for index in range(max(SETTLING - place, 0), len(bits)):
            yield index + place, bits[index]


def output_move(bits, edge, place):
    """Return 1 where the cell's Q rises at the edge, -1 where it falls and 0 otherwise."""
    index = edge - place
    if index < 1 or index >= len(bits):
        return 0
    return bits[index] - bits[index - 1]


class ChainBenchTest(unittest.TestCase):
    def test_stuck_low_output_misses_every_one(self):
        print("chain bench: stand-in stuck_low", flush=True)
        expected = sum(bit for _, bit in held_bits(stimulus.chain_bits()))
        errors, delay, earliest = run_bench("stuck_low")
        self.assertEqual(errors, expected)

        # No Q ever changes, so both delays keep their preset of half a period
        self.assertAlmostEqual(delay, stand_ins.PERIOD / 2, delta=1e-12)
        self.assertAlmostEqual(earliest, stand_ins.PERIOD / 2, delta=1e-12)

    def test_stuck_high_output_misses_every_zero(self):
        # The list opens with zeros, so this count also pins the number of settling edges
        print("chain bench: stand-in stuck_high", flush=True)
        expected = sum(1 - bit for _, bit in held_bits(stimulus.chain_bits()))
        self.assertEqual(run_count("stuck_high"), expected)

    def test_levels_just_past_half_supply(self):
        print("chain bench: stand-ins 1 mV either side of half the supply", flush=True)
        held = [bit for _, bit in held_bits(stimulus.chain_bits())]
        self.assertEqual(run_count("below_half"), sum(held))
        self.assertEqual(run_count("above_half"), len(held) - sum(held))

    def test_transparent_chain_reads_the_next_bit(self):
        # Every Q of a transparent chain shows D, and D moves half way between edges, so a
        # read just ahead of the next edge finds the next bit, or the last bit once D stops
        print("chain bench: stand-in transparent", flush=True)
        bits = stimulus.chain_bits()
        expected = sum(bit != bits[min(edge + 1, len(bits) - 1)]
                       for edge, bit in held_bits(bits))
        self.assertEqual(run_count("transparent"), expected)

    def test_correct_chain_has_no_errors(self):
        print("chain bench: stand-in correct", flush=True)
        errors, delay, earliest = run_bench("correct")
        self.assertEqual(errors, 0)

        # The stand-in's Q turns over in the middle 10% of each 100 ps clock ramp
        self.assertLess(abs(delay), 10e-12)
        self.assertLess(abs(earliest), 10e-12)

    def test_unknown_cell_fails(self):
        print("chain bench: unknown cell nokit_cell", flush=True)
        with self.assertRaisesRegex(ValueError, "no figure"):
            run_bench("nokit_cell")

    def test_deck_holds_the_generated_blocks(self):
        print("chain bench: deck against a fresh stimulus", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "chain.inc"
            shutil.copy(DATA, path)
            with contextlib.redirect_stdout(io.StringIO()):
                stimulus.write_chain_bench(path)
            self.assertEqual(path.read_text(), DATA.read_text())

    def test_bits_agree_with_the_data_source(self):
        print("chain bench: bit list against the data source", flush=True)
        count = int(re.search(r"^\.param edges=(\d+)$", stand_ins.deck_text(BENCH), re.M).group(1))
        self.assertEqual(count, len(bench_bits()))
        self.assertEqual(stand_ins.source_bits(BENCH, count), bench_bits())

    def test_bits_move_neighbours_apart_at_both_clock_edges(self):
        # At these edges the next cell must take the old level of a D that moves against its
        # own Q, which is where a cell that takes D late shows an error
        print("chain bench: opposite moves of neighbours", flush=True)
        bits = stimulus.chain_bits()
        for parity, clock in ((0, "rising"), (1, "falling")):
            for first, second in ((1, -1), (-1, 1)):
                with self.subTest(clock=clock, first=first):
                    found = [edge for edge in range(SETTLING + parity, len(bits) + CELLS, 2)
                             for place in range(CELLS - 1)
                             if output_move(bits, edge, place) == first
                             and output_move(bits, edge, place + 1) == second]
                    self.assertTrue(found)

    def test_replace_refuses_a_missing_or_repeated_block(self):
        print("chain bench: block markers", flush=True)
        block = "\n".join([stimulus.BEGIN, "vd d 0 0", stimulus.END])
        lines = [stimulus.BEGIN, stimulus.END]
        for text in ("vd d 0 0\n", f"{block}\n{block}\n"):
            with self.assertRaisesRegex(stimulus.StimulusError, "exactly one block"):
                stimulus.replace_between(text, stimulus.BEGIN, stimulus.END, lines)


if __name__ == "__main__":
    unittest.main()
