"""Write bench measurement tests."""

import tempfile
import unittest
from pathlib import Path

from tests import stand_ins
from tests.stand_ins import PERIOD

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "write.sp"
STAND_INS = Path(__file__).with_name("cases") / "write_stand_ins.sp"
SETTLING = 4


def bench_bits():
    return stand_ins.bench_bits(BENCH)


def run_bench(cell):
    """Run the write bench on a stand-in cell and return its printed figures."""
    figures, output = stand_ins.run_bench(BENCH, STAND_INS, cell)
    if "errors" not in figures or "delay" not in figures:
        raise ValueError(f"the bench printed no figures for {cell}: {output[-500:]}")
    return int(float(figures["errors"])), float(figures["delay"])


class WriteBenchTest(unittest.TestCase):
    def test_stuck_low_output_misses_every_one(self):
        print("write bench: stand-in stuck_low", flush=True)
        errors, delay = run_bench("stuck_low")
        counted = bench_bits()[SETTLING:]
        self.assertEqual(errors, sum(counted))
        self.assertAlmostEqual(delay, PERIOD / 2, delta=1e-12)

    def test_levels_just_past_half_supply(self):
        print("write bench: stand-ins 1 mV either side of half the supply", flush=True)
        counted = bench_bits()[SETTLING:]
        self.assertEqual(run_bench("below_half")[0], sum(counted))
        self.assertEqual(run_bench("above_half")[0], len(counted) - sum(counted))

    def test_transparent_output_reads_the_next_bit(self):
        # D changes half way between edges, so a read just ahead of the next edge finds the
        # next bit; a bench that read at the wrong edge would count other errors
        print("write bench: stand-in transparent", flush=True)
        errors, _ = run_bench("transparent")
        bits = bench_bits()
        expected = sum(bits[edge] != bits[edge + 1] for edge in range(SETTLING, len(bits) - 1))
        self.assertEqual(errors, expected)

    def test_bits_agree_with_the_data_source(self):
        # Rebuild the data waveform from its breakpoints and compare it with the bit list
        bits = bench_bits()
        self.assertEqual(stand_ins.source_bits(BENCH, len(bits)), bits)

    def test_unknown_cell_fails(self):
        with self.assertRaisesRegex(ValueError, "no figures"):
            run_bench("nokit_cell")


class DeckTest(unittest.TestCase):
    def test_decks_of_both_flip_flops_differ_only_in_the_cell(self):
        for first, second in (("write.sp", "write_detff17.sp"), ("chain.sp", "chain_detff17.sp")):
            print(f"bench decks: {second} against {first}", flush=True)
            with self.subTest(deck=second):
                first_text = stand_ins.deck_text(ROOT / "benches" / first)
                second_text = stand_ins.deck_text(ROOT / "benches" / second)
                self.assertIn("cup_detff13_1", first_text)
                self.assertNotIn("cup_detff13_1", second_text)
                self.assertEqual(first_text.replace("cup_detff13_1", "cup_detff17_1"),
                                 second_text)

    def test_missing_include_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "write.sp"
            path.write_text("write test\n.include nokit.inc\n.end\n")
            with self.assertRaises(FileNotFoundError):
                stand_ins.deck_text(path)


if __name__ == "__main__":
    unittest.main()
