"""Runs of an extracted cell."""

import os
import subprocess
import tempfile
from pathlib import Path

from cupwell import characterise, spice


def ramp_pwl(vdd, start_level, moves, slew, digits=5):
    """Return a PWL source whose straight ramps cross 50% at the given times, ns."""
    half = characterise.ramp(slew) / 2
    points = [f"0 {start_level * vdd:g}"]
    level = start_level
    for time, new in moves:
        if new != level:
            points.append(f"{time - half:.{digits}f}n {level * vdd:g}")
            points.append(f"{time + half:.{digits}f}n {new * vdd:g}")
            level = new
    return "pwl(" + " ".join(points) + ")"


def run_deck(cell, corner, body, tran, load_pf):
    """Run one deck of an extracted cell with its supplies and Q load, and return its
    measures."""
    netlist = spice.extracted(cell)
    if not netlist.is_file():
        raise AssertionError(f"no extracted netlist {netlist}; run make first")
    deck = "\n".join([f"* {cell} on its extracted netlist", spice.header(corner),
                      f".include {netlist}", "vdd vdd 0 {vdd}", "vnw vnw 0 {vdd}",
                      "vss vss 0 0", "vpw vpw 0 0",
                      f"x1 ck d q vdd vnw vpw vss {cell}", f"cload q 0 {load_pf:g}p"] + body +
                     [tran, ".end"]) + "\n"
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(spice.spiceinit())
        Path(folder, "run.sp").write_text(deck)
        environment = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise AssertionError(f"ngspice failed:\n{result.stdout[-2000:]}")
    return spice.parse_measures(result.stdout)
