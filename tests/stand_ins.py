"""Bench runs on stand-in cells."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

VDD = 1.2
PERIOD = 2e-9


def deck_text(bench):
    """Return a bench with the files that it includes from its own folder written in."""
    path = Path(bench)

    def included(match):
        return deck_text(path.parent / match.group(1)).rstrip("\n")

    return re.sub(r"^\.include (\S+)$", included, path.read_text(), flags=re.M)


def bench_bits(bench):
    match = re.search(r"^compose bits values ([01 ]+)$", deck_text(bench), re.M)
    if match is None:
        raise ValueError(f"{bench} has no list of bits")
    return [int(bit) for bit in match.group(1).split()]


def source_bits(bench, count):
    """Rebuild the bit taken at each edge from the breakpoints of the data source."""
    text = deck_text(bench)
    start = text.index("vd d 0 pwl(")
    source = text[start:text.index(")", start)]
    first = re.match(r"vd d 0 pwl\(0 (\{vdd\}|0)", source).group(1)
    bits = [1 if first == "{vdd}" else 0] * count
    for quarter, level in re.findall(r"\{(\d+)\*period/4\+50p\} (\{vdd\}|0)", source):
        for edge in range((int(quarter) - 1) // 2, count):
            bits[edge] = 1 if level == "{vdd}" else 0
    return bits


def run_bench(bench, stand_ins, cell):
    """Run a bench on a stand-in cell and return the figures that it printed."""
    deck = re.sub(r"\bcup_detff1[37]_1\b", cell, deck_text(bench))
    title, body = deck.split("\n", 1)
    deck = "\n".join([title, f".param vdd={VDD} period={PERIOD}", f".include {stand_ins}", body])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / Path(bench).name
        path.write_text(deck)
        result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                                timeout=300, env={**os.environ, "OMP_NUM_THREADS": "1",
                                                  "OMP_WAIT_POLICY": "passive"})
    return dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)), result.stdout
