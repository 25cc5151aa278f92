"""Write bench measurement tests."""

import os
import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "write.sp"
STAND_INS = Path(__file__).with_name("cases") / "write_stand_ins.sp"
SETTLING = 4
VDD = 1.2
PERIOD = 2e-9


def bench_bits():
    match = re.search(r"^compose bits values ([01 ]+)$", BENCH.read_text(), re.M)
    if match is None:
        raise ValueError(f"{BENCH} has no list of bits")
    return [int(bit) for bit in match.group(1).split()]


def run_bench(cell):
    """Run the write bench on a stand-in cell and return its printed figures."""
    deck = BENCH.read_text().replace("cup_detff13_1", cell)
    title, body = deck.split("\n", 1)
    deck = "\n".join([title, f".param vdd={VDD} period={PERIOD}",
                      f".include {STAND_INS}", body])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "write.sp"
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1"})
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    if "errors" not in figures or "delay" not in figures:
        raise ValueError(f"the bench printed no figures for {cell}: {result.stdout[-500:]}")
    return int(float(figures["errors"])), float(figures["delay"])


class WriteBenchTest(unittest.TestCase):
    def test_stuck_low_output_misses_every_one(self):
        print("write bench: stand-in stuck_low", flush=True)
        errors, delay = run_bench("stuck_low")
        counted = bench_bits()[SETTLING:]
        self.assertEqual(errors, sum(counted))
        self.assertAlmostEqual(delay, PERIOD / 2, delta=1e-12)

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
        text = BENCH.read_text()
        source = text[text.index("vd d 0 pwl("):text.index(")", text.index("vd d 0 pwl("))]
        levels = re.findall(r"\{(\d+)\*period/4\+50p\} (\{vdd\}|0)", source)
        bits = [0] * len(bench_bits())
        for quarter, level in levels:
            for edge in range((int(quarter) - 1) // 2, len(bits)):
                bits[edge] = 1 if level == "{vdd}" else 0
        self.assertEqual(bits, bench_bits())

    def test_unknown_cell_fails(self):
        with self.assertRaisesRegex(ValueError, "no figures"):
            run_bench("nokit_cell")


if __name__ == "__main__":
    unittest.main()
