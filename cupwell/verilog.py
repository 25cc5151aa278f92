"""Verilog model writer."""

import argparse
import sys
from pathlib import Path

from cupwell import liberty

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / liberty.file_name("typ_1p20V_25C")
OUT = ROOT / "build" / "verilog"

# Table entry that the specify block takes
SLEW = 0.1
LOAD = 0.01


def nearest(index, value):
    return min(range(len(index)), key=lambda k: (abs(index[k] - value), k))


def entry(group, first, second):
    """Return a table's value at the entry nearest two index values."""
    index_1 = liberty.numbers(group.attribute("index_1")[0])
    index_2 = liberty.numbers(group.attribute("index_2")[0])
    return liberty.table_values(group)[nearest(index_1, first)][nearest(index_2, second)]


def timing_group(pin, timing_type):
    groups = [group for group in pin.find("timing")
              if dict(group.attributes).get("timing_type") == timing_type]
    if len(groups) != 1:
        raise liberty.LibertyError(f"{len(groups)} {timing_type} groups on pin "
                                   f"{pin.arguments[0]}, not one")
    return groups[0]


def model(library_path, cell):
    """Return the Verilog model of a cell with the typical Liberty's figures."""
    group = liberty.cell_group(liberty.read(library_path), cell)
    output = group.one("pin", "Q")
    data = group.one("pin", "D")

    # Take both CK-to-Q arcs
    paths = []
    for edge, timing_type in (("posedge", "rising_edge"), ("negedge", "falling_edge")):
        arc = timing_group(output, timing_type)
        rise = entry(arc.one("cell_rise"), SLEW, LOAD)
        fall = entry(arc.one("cell_fall"), SLEW, LOAD)
        paths.append(f"    ({edge} CK => (Q +: D)) = ({rise:.3f}, {fall:.3f});")

    # Take setup and hold of both D senses at both CK edges
    checks = []
    for edge, suffix in (("posedge", "rising"), ("negedge", "falling")):
        setup = timing_group(data, f"setup_{suffix}")
        hold = timing_group(data, f"hold_{suffix}")
        for sense, constraint in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
            setup_value = entry(setup.one(constraint), SLEW, SLEW)
            hold_value = entry(hold.one(constraint), SLEW, SLEW)
            checks.append(f"    $setuphold({edge} CK, {sense} D, {setup_value:.3f}, "
                          f"{hold_value:.3f});")

    relative = library_path.relative_to(ROOT) if library_path.is_relative_to(ROOT) else library_path
    lines = [f"// {cell} behavioural model",
             f"// Written by python3 -m cupwell.verilog from {relative}, do not edit.",
             f"// Delays at a {SLEW} ns CK slew and {LOAD} pF, setup and hold at the entry",
             f"// nearest a {SLEW} ns slew of D and CK.",
             "",
             "`timescale 1ns / 1ps",
             "",
             f"module {cell} (CK, D, Q);",
             "  input CK;",
             "  input D;",
             "  output reg Q;",
             "",
             "  // Take D at each edge of CK",
             "  always @(posedge CK or negedge CK) Q <= D;",
             "",
             "  specify"]
    lines += paths + checks
    lines += ["  endspecify", "endmodule"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupwell.verilog")
    parser.add_argument("liberty", nargs="?", default=str(TYPICAL),
                        help="Liberty to take the figures from, the committed typical one by "
                             "default")
    parser.add_argument("--cell", required=True, help="cell of the Liberty to model")
    parser.add_argument("--out", default=str(OUT))
    options = parser.parse_args(arguments)

    source = Path(options.liberty)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{options.cell}.v"
    path.write_text(model(source, options.cell))
    print(f"verilog: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
          f"from {source.name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except liberty.LibertyError as error:
        print(f"verilog: {error}", file=sys.stderr)
        sys.exit(1)
