"""Verilog model writer."""

import argparse
import re
import sys
from pathlib import Path

from cupwell import liberty
from cupwell.netlist import NetlistError, read_subcircuit

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "lib" / liberty.file_name("typ_1p20V_25C")
OUT = ROOT / "build" / "verilog"
SCHEMATIC = str(ROOT / "cells" / "{cell}" / "{cell}.cdl")
SUPPLIES = ["VDD", "VNW", "VPW", "VSS"]

# Liberty function words and their Verilog forms
FUNCTION_TOKEN = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[!&|^()01]")
OPERATORS = {"!": "~", "&": " & ", "|": " | ", "^": " ^ ", "(": "(", ")": ")",
             "1": "1'b1", "0": "1'b0"}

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


def model(library_path, cell, schematic=None):
    """Return the Verilog model of a cell with the typical Liberty's figures: a flip-flop's
    where its group has an ff group, else a combinational or tie cell's, whose ports take the
    order of its schematic."""
    group = liberty.cell_group(liberty.read(library_path), cell)
    relative = library_path.relative_to(ROOT) if library_path.is_relative_to(ROOT) else library_path
    head = [f"// {cell} behavioural model",
            f"// Written by python3 -m cupwell.verilog from {relative}, do not edit."]
    if group.find("ff"):
        return flip_flop_model(group, cell, head)
    return gate_model(group, cell, head, schematic or SCHEMATIC.format(cell=cell))


def flip_flop_model(group, cell, head):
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

    lines = head + [f"// Delays at a {SLEW} ns CK slew and {LOAD} pF, setup and hold at the entry",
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


def signal_ports(schematic, cell):
    """Return the ports of a cell's schematic less the supplies, in order."""
    try:
        ports, _ = read_subcircuit(schematic, cell)
    except NetlistError as error:
        raise liberty.LibertyError(f"schematic of {cell}: {error}") from error
    return [port for port in ports if port.upper() not in SUPPLIES]


def expression(function, inputs, where):
    """Return a Liberty function as a Verilog expression of the inputs."""
    words = FUNCTION_TOKEN.findall(function)
    if "".join(words) != function.replace(" ", "") or not words:
        raise liberty.LibertyError(f"{where}: function '{function}' is not one this writer reads")
    parts = []
    for word in words:
        if word in OPERATORS:
            parts.append(OPERATORS[word])
        elif word in inputs:
            parts.append(word)
        else:
            raise liberty.LibertyError(f"{where}: function '{function}' names {word}, not an "
                                       f"input of the cell")
    return "".join(parts)


def gate_model(group, cell, head, schematic):
    ports = signal_ports(schematic, cell)
    pins = {pin.arguments[0]: pin for pin in group.find("pin")}
    if sorted(pins) != sorted(ports):
        raise liberty.LibertyError(f"{cell} has the Liberty pins {', '.join(pins)}, but the "
                                   f"schematic's signal ports {', '.join(ports)}")
    directions = {port: pins[port].attribute("direction") for port in ports}
    for port, direction in directions.items():
        if direction not in ("input", "output"):
            raise liberty.LibertyError(f"{cell} pin {port} has the direction {direction}")
    inputs = [port for port in ports if directions[port] == "input"]
    outputs = [port for port in ports if directions[port] == "output"]

    # Drive each output by its function, and time each arc to it
    assigns = []
    paths = []
    related_pins = []
    for port in outputs:
        where = f"{cell} pin {port}"
        function = expression(pins[port].attribute("function"), inputs, where)
        assigns.append(f"  assign {port} = {function};")
        for arc in pins[port].find("timing"):
            related = arc.attribute("related_pin")
            if related not in inputs:
                raise liberty.LibertyError(f"{where}: an arc from {related}, not an input")
            rise = entry(arc.one("cell_rise"), SLEW, LOAD)
            fall = entry(arc.one("cell_fall"), SLEW, LOAD)
            paths.append(f"    ({related} => {port}) = ({rise:.3f}, {fall:.3f});")
            if related not in related_pins:
                related_pins.append(related)

    lines = list(head)
    if paths:
        lines.append(f"// Delays at a {SLEW} ns {' and '.join(related_pins)} slew and {LOAD} pF.")
    lines += ["", "`timescale 1ns / 1ps", "", f"module {cell} ({', '.join(ports)});"]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    lines += [""] + assigns
    if paths:
        lines += ["", "  specify"] + paths + ["  endspecify"]
    lines.append("endmodule")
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
