"""Function bench."""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from cupwell import spice, stimulus, waveform
from cupwell.netlist import NetlistError, flip_flop

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "function"
LOAD = "10f"

# Read Q 60 ps before the middle of the next CK edge, just ahead of its 100 ps ramp
AHEAD = 60e-12

# Limit the transient step to a share of the period
STEPS_PER_PERIOD = 200

SAMPLES = "samples.txt"
SAMPLE = re.compile(r"^(\d+) ([01xz])$")
SIGNOFF = ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
           "SIGNOFF_PERIOD"]


class FunctionError(RuntimeError):
    pass


@dataclass
class Setup:
    """Deck inputs, supply, period and run folder of one corner, and the cell with its model and
    the model's module."""
    corner: str
    header: Path
    netlist: Path
    vdd: float
    period: float
    folder: Path
    cell: str
    model: Path
    module: str


@dataclass
class Result:
    mismatches: int
    edges: int
    differing: list = field(default_factory=list)


def model_path(cell):
    """Return the committed Verilog model of a cell."""
    return ROOT / "cells" / cell / f"{cell}.v"


def report(text):
    print(f"function: {text}", file=sys.stderr, flush=True)


def signoff_setup(environment, cell):
    """Return the setup of the corner that signoff runs, from its variables."""
    missing = [name for name in SIGNOFF if not environment.get(name)]
    if missing:
        raise FunctionError(f"signoff leaves {', '.join(missing)} unset")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        period = float(environment["SIGNOFF_PERIOD"])
    except ValueError as error:
        raise FunctionError(f"unreadable supply or period: {error}") from error
    return Setup(environment["SIGNOFF_CORNER"], Path(environment["SIGNOFF_HEADER"]),
                 Path(environment["SIGNOFF_NETLIST"]), vdd, period,
                 Path(environment["SIGNOFF_DIR"]), cell, model_path(cell), cell)


def corner_period(name, path=spice.LIMITS):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    for entry in data.get("corner", []):
        if entry["name"] == name:
            if "period" not in entry.get("params", {}):
                raise FunctionError(f"corner {name} has no period")
            return float(entry["params"]["period"])
    raise FunctionError(f"no corner {name} in {path}")


def standalone_setup(name, cell, folder=None, netlist=None, model=None, module=None):
    """Return the setup of a corner from the limits file, with the project's own header. The
    netlist is the cell's extracted one, and the model its committed one with a module of the
    cell's name, unless given."""
    corners = spice.corners()
    if name not in corners:
        raise FunctionError(f"no corner {name} in {spice.LIMITS}")
    corner = corners[name]
    period = corner_period(name)
    folder = Path(folder) if folder else RUNS / cell / name
    folder.mkdir(parents=True, exist_ok=True)

    # Add the period, which signoff's own header carries as a corner parameter
    header = folder / "header.spice"
    header.write_text(f"* {name}\n{spice.header(corner)}\n.param period={period:g}\n")
    return Setup(name, header, Path(netlist or spice.extracted(cell)), corner.vdd, period, folder,
                 cell, Path(model or model_path(cell)), module or cell)


def sample_times(edges, period):
    """Return the time at which Q is read after each edge, the first edge rising at a half period."""
    half = period / 2
    return [(edge + 2) * half - AHEAD for edge in range(edges)]


def spice_deck(setup, bits):
    half = setup.period / 2
    step = setup.period / STEPS_PER_PERIOD
    stop = (len(bits) + 2) * half
    lines = [f"{setup.cell} function test",
             f".include {setup.header}",
             f".include {setup.netlist}",
             "",
             "* feed the supplies",
             "vvdd vdd 0 {vdd}",
             "vvss vss 0 0",
             "vvpw vpw 0 0",
             "vvnw vnw 0 {vdd}",
             ".option acct",
             "",
             "* drive the clock",
             "vck ck 0 pulse(0 {vdd} {period/2-50p} 100p 100p {period/2-100p} {period})",
             "",
             "* drive one data bit per clock edge"]
    lines += stimulus.data_block(bits)
    lines += ["",
              "* load the flip-flop",
              f"xdut ck d q vdd vnw vpw vss {setup.cell}",
              f"cload q 0 {LOAD}",
              "",
              "* keep the pins only",
              ".save v(ck) v(d) v(q)",
              f".tran {step:g} {stop:g} 0 {step:g}",
              ".end"]
    return "\n".join(lines) + "\n"


def spice_samples(setup, bits):
    """Run the extracted cell in ngspice and return its Q level at each read, as 0 or 1."""
    for path in (setup.header, setup.netlist):
        if not path.is_file():
            raise FunctionError(f"no deck input {path}")
    run = spice.Run(setup.folder / "spice", spice_deck(setup, bits), f"{setup.corner}, ngspice")
    spice.run_one(run)
    report(f"ngspice ran {len(bits)} edges at {setup.corner} in {run.iterations} iterations, "
           f"{run.seconds:.1f} s")
    moments = waveform.vector(run.vectors, "time")
    output = waveform.vector(run.vectors, "v(q)")
    return ["1" if waveform.value_at(moments, output, moment) > setup.vdd / 2 else "0"
            for moment in sample_times(len(bits), setup.period)]


def testbench(module, bits, period):
    """Return an Icarus testbench that drives the stimulus of the ngspice deck."""
    edges = len(bits)
    pattern = "".join(str(bit) for bit in bits)
    return f"""// {module} function testbench
`timescale 1ns / 1ps

module function_testbench;
  localparam integer EDGES = {edges};
  localparam [0:EDGES-1] BITS = {edges}'b{pattern};
  localparam real HALF = {period / 2 * 1e9:.3f};
  localparam real AHEAD = {AHEAD * 1e9:.3f};

  reg CK = 1'b0;
  reg D = BITS[0];
  wire Q;
  integer edge_index;
  integer bit_index;
  integer sample;
  integer file;

  {module} dut (.CK(CK), .D(D), .Q(Q));

  // toggle the clock, rising first at a half period
  initial
    for (edge_index = 0; edge_index <= EDGES; edge_index = edge_index + 1)
      #(HALF) CK = ~CK;

  // move D half way between edges
  initial begin
    #(HALF / 2);
    for (bit_index = 1; bit_index < EDGES; bit_index = bit_index + 1)
      #(HALF) D = BITS[bit_index];
  end

  // write Q just ahead of the edge after each edge
  initial begin
    file = $fopen("{SAMPLES}", "w");
    #(2 * HALF - AHEAD);
    for (sample = 0; sample < EDGES; sample = sample + 1) begin
      $fdisplay(file, "%0d %b", sample, Q);
      #(HALF);
    end
    $fclose(file);
    $finish;
  end
endmodule
"""


def run_tool(command, folder, what):
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    (folder / f"{what}.log").write_text(result.stdout)
    if result.returncode != 0:
        raise FunctionError(f"{what} exited with {result.returncode}, see {folder / what}.log")
    return result.stdout


def icarus_samples(setup, bits):
    """Run the Verilog model in Icarus with its specify delays and return Q at each read."""
    if not setup.model.is_file():
        raise FunctionError(f"no Verilog model {setup.model}")
    folder = setup.folder / "icarus"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SAMPLES).unlink(missing_ok=True)
    (folder / "testbench.v").write_text(testbench(setup.module, bits, setup.period))
    start = time.monotonic()

    # Compile with the specify delays of the model. Icarus 13 ignores its $setuphold checks,
    # which the stimulus meets anyway, because D moves half way between edges.
    run_tool(["iverilog", "-g2012", "-gspecify", "-s", "function_testbench", "-o",
              "function.vvp", "testbench.v", str(setup.model)], folder, "iverilog")
    run_tool(["vvp", "-n", "function.vvp"], folder, "vvp")
    report(f"Icarus ran {len(bits)} edges in {time.monotonic() - start:.1f} s")
    return read_samples(folder / SAMPLES, len(bits))


def read_samples(path, edges):
    """Read the Q values that the testbench wrote, one numbered line for each edge."""
    path = Path(path)
    if not path.is_file():
        raise FunctionError(f"Icarus wrote no samples file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise FunctionError(f"Icarus wrote an empty samples file {path}")
    values = []
    for number, line in enumerate(lines):
        match = SAMPLE.match(line)
        if match is None or int(match.group(1)) != number:
            raise FunctionError(f"{path} line {number + 1} is not sample {number}: '{line}'")
        values.append(match.group(2))
    if len(values) != edges:
        raise FunctionError(f"{path} holds {len(values)} samples, not {edges}")
    return values


def compare(spice_values, icarus_values):
    """Return the edges at which the two simulators disagree."""
    if len(spice_values) != len(icarus_values):
        raise FunctionError(f"ngspice gives {len(spice_values)} samples and Icarus "
                            f"{len(icarus_values)}")
    return [edge for edge, (left, right) in enumerate(zip(spice_values, icarus_values))
            if left != right]


def run(setup, bits=None):
    """Run both simulators on the chain stimulus and count the edges where Q differs."""
    bits = stimulus.chain_bits() if bits is None else bits
    setup.folder.mkdir(parents=True, exist_ok=True)

    # Find the cell in the netlist before either simulator runs
    flip_flop(setup.netlist, setup.cell)
    icarus_values = icarus_samples(setup, bits)
    spice_values = spice_samples(setup, bits)
    differing = compare(spice_values, icarus_values)
    if differing:
        listed = ", ".join(f"{edge} ({'rising' if edge % 2 == 0 else 'falling'})"
                           for edge in differing)
        report(f"Q differs at edges {listed}")
    return Result(len(differing), len(bits), differing)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupwell.function",
                                     description="Compare the extracted cell with its Verilog "
                                                 "model at every CK edge.")
    parser.add_argument("corner", nargs="?", help="corner to run without signoff")
    parser.add_argument("--cell", required=True, help="flip-flop, the subcircuit of the netlist "
                                                      "and the module of its model")
    parser.add_argument("--netlist", help="netlist without signoff, the extracted one by default")
    parser.add_argument("--folder", help="run folder without signoff")
    arguments = parser.parse_args(argv)
    try:
        if os.environ.get("SIGNOFF_CORNER"):
            if arguments.corner and arguments.corner != os.environ["SIGNOFF_CORNER"]:
                raise FunctionError(f"signoff runs {os.environ['SIGNOFF_CORNER']}, "
                                    f"not {arguments.corner}")
            setup = signoff_setup(os.environ, arguments.cell)
        elif arguments.corner:
            setup = standalone_setup(arguments.corner, arguments.cell, arguments.folder,
                                     arguments.netlist)
        else:
            raise FunctionError("give a corner, or run under signoff")
        report(f"{setup.cell} at {setup.corner}, period {setup.period * 1e9:g} ns")
        result = run(setup)
    except (FunctionError, spice.SpiceError, waveform.WaveformError, NetlistError,
            OSError) as error:
        print(f"function: {error}", file=sys.stderr)
        return 1
    print(f"mismatches = {result.mismatches}")
    print(f"edges = {result.edges}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
