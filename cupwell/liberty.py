"""Liberty writer and reader."""

import re
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "build" / "lef"
TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)

TIMING_TYPES = {("setup", "rise"): "setup_rising", ("setup", "fall"): "setup_falling",
                ("hold", "rise"): "hold_rising", ("hold", "fall"): "hold_falling"}


class LibertyError(ValueError):
    pass


def file_name(corner_name):
    return f"cupwell_{corner_name}.lib"


# Reader

@dataclass
class Group:
    kind: str
    arguments: list
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def attribute(self, name):
        values = [value for key, value in self.attributes if key == name]
        if len(values) != 1:
            raise LibertyError(f"{self.kind}({', '.join(self.arguments)}) has {len(values)} "
                               f"'{name}' attributes, not one")
        return values[0]

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.arguments[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise LibertyError(f"{self.kind}({', '.join(self.arguments)}) has {len(found)} "
                               f"{kind} groups{' named ' + name if name else ''}, not one")
        return found[0]


def tokens(text):
    position = 0
    result = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"unreadable Liberty text at character {position}")
        token = match.group(0)
        position = match.end()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        result.append(token)
    return result


def unquote(token):
    return token[1:-1] if token.startswith('"') and token.endswith('"') else token


def parse(text):
    """Return the top group of a Liberty text."""
    items = tokens(text)
    group, position = parse_statement(items, 0)
    if not isinstance(group, Group):
        raise LibertyError("the Liberty text does not start with a group")
    if position != len(items):
        raise LibertyError(f"text after the library group at token {position}")
    return group


def parse_statement(items, position):
    def take(expected=None):
        nonlocal position
        if position >= len(items):
            raise LibertyError("the Liberty text ends inside a statement")
        token = items[position]
        if expected is not None and token != expected:
            raise LibertyError(f"expected '{expected}', found '{token}'")
        position += 1
        return token

    def peek():
        if position >= len(items):
            raise LibertyError("the Liberty text ends inside a statement")
        return items[position]

    name = take()
    if items[position:position + 1] == [":"]:
        take(":")
        value = unquote(take())
        take(";")
        return (name, value), position
    take("(")
    arguments = []
    while peek() != ")":
        token = take()
        if token != ",":
            arguments.append(unquote(token))
    take(")")
    if position < len(items) and items[position] == "{":
        take("{")
        group = Group(name, arguments)
        while peek() != "}":
            statement, position = parse_statement(items, position)
            if isinstance(statement, Group):
                group.groups.append(statement)
            else:
                group.attributes.append(statement)
        take("}")
        return group, position
    if position < len(items) and items[position] == ";":
        take(";")
    return (name, arguments), position


def numbers(text):
    try:
        return [float(value) for value in text.replace(",", " ").split()]
    except ValueError as error:
        raise LibertyError(f"not a list of numbers: '{text}'") from error


def table_values(group):
    """Return a table's values as rows of numbers."""
    values = group.attribute("values")
    if isinstance(values, str):
        values = [values]
    return [numbers(row) for row in values]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"no Liberty file {path}")
    return parse(path.read_text())


def cell_group(library, cell):
    return library.one("cell", cell)


def read_constraints(path, cell, tables):
    """Return the setup and hold values of a cell's D pin, in point order, ns."""
    pin = cell_group(read(path), cell).one("pin", "D")
    constraints = {}
    for kind, sense, edge in tables:
        timing_type = TIMING_TYPES[(kind, edge)]
        groups = [group for group in pin.find("timing")
                  if dict(group.attributes).get("timing_type") == timing_type]
        if len(groups) != 1:
            raise LibertyError(f"{path}: {len(groups)} {timing_type} groups on pin D, not one")
        rows = table_values(groups[0].one(f"{sense}_constraint"))
        values = [value for row in rows for value in row]
        if len(values) != 9:
            raise LibertyError(f"{path}: {timing_type} {sense}_constraint has {len(values)} "
                               "values, not 9")
        constraints[(kind, sense, edge)] = values
    return constraints


def cell_size(cell, folder=LEF):
    """Return the width and height of a cell from its LEF."""
    path = Path(folder) / f"{cell}.lef"
    if not path.is_file():
        raise LibertyError(f"no LEF {path}")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.M)
    if not match:
        raise LibertyError(f"{path} has no SIZE")
    return float(match.group(1)), float(match.group(2))


# Writer

def number(value):
    text = f"{value:.5g}"
    return "0" if text in ("-0", "0") else text


def row(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table(kind, template, index_1, index_2, rows, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 ({row(index_1)});"]
    if index_2 is not None:
        lines.append(f"{pad}  index_2 ({row(index_2)});")
        body = ", \\\n".join(f"{pad}    {row(values)}" for values in rows)
        lines.append(f"{pad}  values ( \\\n{body} \\\n{pad}  );")
    else:
        lines.append(f"{pad}  values ({row(rows)});")
    lines.append(f"{pad}}}")
    return lines


def when(state):
    clock, stored = state
    sign = {0: "!", 1: ""}
    return f"{sign[clock]}CK&{sign[stored]}D&{sign[stored]}Q"


CELL_START = re.compile(r"^  cell \((\S+)\) \{$")


def cell_blocks(text):
    """Return the cell groups of a Liberty text that this writer wrote, by cell name."""
    lines = text.rstrip("\n").split("\n")
    if lines[-1] != "}":
        raise LibertyError("the Liberty text does not end with its library group")
    blocks = {}
    index = 0
    while index < len(lines):
        match = CELL_START.match(lines[index])
        if not match:
            index += 1
            continue
        end = next((k for k in range(index + 1, len(lines))
                    if lines[k] == "  }" or CELL_START.match(lines[k])), None)
        if end is None or lines[end] != "  }":
            raise LibertyError(f"cell {match.group(1)} has no end")
        blocks[match.group(1)] = lines[index:end + 1]
        index = end + 1
    return blocks


def merged(header, cell, group, existing=None):
    """Return the Liberty text of one corner from its header lines and a cell's group lines,
    keeping the other cells of an existing text of the same corner, in the order of their
    names."""
    blocks = existing_blocks(existing) if existing else {}
    blocks[cell] = group
    lines = list(header)
    for name in sorted(blocks):
        lines += blocks[name]
    return "\n".join(lines + ["}"]) + "\n"


def existing_blocks(text):
    """Return the cell groups of an existing text, and fail unless it reads as a Liberty
    library whose cells are exactly those groups."""
    blocks = cell_blocks(text)
    try:
        top = parse(text)
    except LibertyError as error:
        raise LibertyError(f"the existing Liberty text does not read: {error}") from error
    if top.kind != "library":
        raise LibertyError(f"the existing Liberty text is a {top.kind} group, not a library")
    names = [group.arguments[0] if group.arguments else "" for group in top.find("cell")]
    if sorted(names) != sorted(blocks):
        raise LibertyError(f"the existing Liberty text has the cells {', '.join(names)}, but "
                           f"this writer's groups {', '.join(blocks)}")
    return blocks


def library(result, cell, existing=None):
    """Return the Liberty text of one corner with a flip-flop's group, keeping the other cells
    of an existing text of the same corner."""
    return merged(header_lines(result), cell, cell_lines(result, cell), existing)


def header_lines(result):
    """Return the library group's lines up to its cells."""
    corner = result.corner
    name = file_name(corner.name)[:-4]
    vdd = corner.vdd
    process = {"tt": 1, "ss": 1, "ff": 1}.get(corner.process, 1)
    lines = [f"/* {name}", " * Written by python3 -m cupwell.characterise from the netlist of",
             " * signoff extract, do not edit */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             "  capacitive_load_unit (1, pf);",
             "  input_threshold_pct_rise : 50;",
             "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_derate_from_library : 1;",
             f"  nom_process : {process};",
             f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {vdd:g};",
             f"  voltage_map (VDD, {vdd:g});",
             "  voltage_map (VSS, 0);",
             "  voltage_map (VPW, 0);",
             f"  voltage_map (VNW, {vdd:g});",
             f"  operating_conditions ({corner.name}) {{",
             f"    process : {process};",
             f"    temperature : {corner.temp:g};",
             f"    voltage : {vdd:g};",
             "  }",
             f"  default_operating_conditions : {corner.name};",
             "  lu_table_template (delay_5x5) {",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f"    index_1 ({row(result.slews)});",
             f"    index_2 ({row(result.loads)});",
             "  }",
             "  lu_table_template (constraint_3x3) {",
             "    variable_1 : constrained_pin_transition;",
             "    variable_2 : related_pin_transition;",
             f"    index_1 ({row(result.constraint_slews)});",
             f"    index_2 ({row(result.constraint_slews)});",
             "  }",
             "  power_lut_template (energy_5x5) {",
             "    variable_1 : input_transition_time;",
             "    variable_2 : total_output_net_capacitance;",
             f"    index_1 ({row(result.slews)});",
             f"    index_2 ({row(result.loads)});",
             "  }",
             "  power_lut_template (energy_5) {",
             "    variable_1 : input_transition_time;",
             f"    index_1 ({row(result.slews)});",
             "  }"]
    return lines


def cell_lines(result, cell):
    """Return the lines of one cell group."""
    width, height = cell_size(cell)
    lines = [f"  cell ({cell}) {{",
              f"    area : {number(width * height)};",
              "    dont_use : true;",
              f"    cell_leakage_power : {number(mean_leakage(result))};"]
    lines += pg_pin_lines()
    lines += leakage_lines(result, when)
    lines += ['    ff (IQ, IQN) {', '      clocked_on : "CK";', '      clocked_on_also : "!CK";',
              '      next_state : "D";', "    }"]

    # Clock pin
    lines += ["    pin (CK) {", "      direction : input;", "      clock : true;",
              '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";']
    lines += capacitance_lines(result, "CK")
    lines += ["      internal_power () {"]
    lines += table("rise_power", "energy_5", result.slews, None, result.clock_power["rise"], 8)
    lines += table("fall_power", "energy_5", result.slews, None, result.clock_power["fall"], 8)
    lines += ["      }", "    }"]

    # Data pin
    lines += ["    pin (D) {", "      direction : input;",
              '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";']
    lines += capacitance_lines(result, "D")
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            lines += ["      timing () {", '        related_pin : "CK";',
                      f"        timing_type : {TIMING_TYPES[(kind, edge)]};"]
            for sense in ("rise", "fall"):
                values = result.constraints[(kind, sense, edge)]
                rows = [values[r * 3:(r + 1) * 3] for r in range(3)]
                lines += table(f"{sense}_constraint", "constraint_3x3", result.constraint_slews,
                               result.constraint_slews, rows, 8)
            lines += ["      }"]
    lines += ["      internal_power () {",
              f'        rise_power (scalar) {{ values ("{number(result.data_power["rise"])}"); }}',
              f'        fall_power (scalar) {{ values ("{number(result.data_power["fall"])}"); }}',
              "      }", "    }"]

    # Output pin
    lines += ["    pin (Q) {", "      direction : output;", '      function : "IQ";',
              f"      max_capacitance : {number(result.loads[-1])};",
              '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";']
    for arc in ("rising_edge", "falling_edge"):
        lines += ["      timing () {", '        related_pin : "CK";',
                  "        timing_sense : non_unate;", f"        timing_type : {arc};"]
        lines += delay_table_lines(result, lambda quantity, direction:
                                   result.tables[(arc, quantity, direction)])
        lines += ["      }"]
    lines += output_power_lines(result, "CK")
    lines += ["    }", "  }"]
    return lines


def delay_table_lines(result, values):
    """Return the delay and slew tables of one arc, given the values of each quantity and
    direction."""
    lines = []
    for quantity, direction in (("cell", "rise"), ("transition", "rise"),
                                ("cell", "fall"), ("transition", "fall")):
        kind = f"cell_{direction}" if quantity == "cell" else f"{direction}_transition"
        lines += table(kind, "delay_5x5", result.slews, result.loads, values(quantity, direction),
                       8)
    return lines


def output_power_lines(result, related):
    """Return the output energy of a result against the pin that moves the output."""
    lines = ["      internal_power () {", f'        related_pin : "{related}";']
    for direction in ("rise", "fall"):
        lines += table(f"{direction}_power", "energy_5x5", result.slews, result.loads,
                       result.output_power[direction], 8)
    return lines + ["      }"]


def pg_pin_lines():
    """Return the supply pins of a cell, the wells with their well types."""
    return ["    pg_pin (VDD) {", '      voltage_name : "VDD";', "      pg_type : primary_power;",
            "    }",
            "    pg_pin (VSS) {", '      voltage_name : "VSS";', "      pg_type : primary_ground;",
            "    }",
            "    pg_pin (VNW) {", '      voltage_name : "VNW";', "      pg_type : nwell;",
            "      physical_connection : device_layer;", "    }",
            "    pg_pin (VPW) {", '      voltage_name : "VPW";', "      pg_type : pwell;",
            "      physical_connection : device_layer;", "    }"]


def leakage_lines(result, condition):
    """Return one leakage group for each state and supply pin, each with the condition of its
    state where condition gives one."""
    lines = []
    for state in result.states:
        for supply in result.supplies:
            lines += ["    leakage_power () {", f'      related_pg_pin : "{supply}";']
            if condition(state):
                lines.append(f'      when : "{condition(state)}";')
            lines += [f"      value : {number(result.leakage[(state, supply)])};", "    }"]
    return lines


def mean_leakage(result):
    """Return the mean over the states of each state's sum over the supplies."""
    totals = [sum(result.leakage[(state, supply)] for supply in result.supplies)
              for state in result.states]
    if not totals:
        raise LibertyError("no leakage state to write")
    return sum(totals) / len(totals)


def capacitance_lines(result, pin):
    rise = result.capacitance[(pin, "rise")]
    fall = result.capacitance[(pin, "fall")]
    return [f"      capacitance : {number((rise + fall) / 2)};",
            f"      rise_capacitance : {number(rise)};",
            f"      fall_capacitance : {number(fall)};"]


def condition(inputs, state):
    """Return the when of a state of a combinational cell, or an empty text where it has no
    input."""
    return "&".join(("" if level else "!") + pin for pin, level in zip(inputs, state))


def gate_lines(result, cell):
    """Return the lines of a combinational or tie cell's group."""
    gate = result.gate
    width, height = cell_size(cell)
    lines = [f"  cell ({cell}) {{",
             f"    area : {number(width * height)};",
             f"    cell_leakage_power : {number(mean_leakage(result))};"]
    lines += pg_pin_lines()
    lines += leakage_lines(result, lambda state: condition(gate.inputs, state))
    for pin in gate.ports:

        # Input pin
        if pin not in gate.functions:
            lines += [f"    pin ({pin}) {{", "      direction : input;",
                      '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";']
            lines += capacitance_lines(result, pin)
            lines += ["    }"]
            continue

        # Output pin, with its arc where it has one
        lines += [f"    pin ({pin}) {{", "      direction : output;",
                  f'      function : "{gate.functions[pin]}";']
        arc = gate.arc if gate.arc and gate.arc[1] == pin else None
        if arc:
            lines.append(f"      max_capacitance : {number(result.loads[-1])};")
        lines += ['      related_power_pin : "VDD";', '      related_ground_pin : "VSS";']
        if arc:
            related, _, sense = arc
            lines += ["      timing () {", f'        related_pin : "{related}";',
                      f"        timing_sense : {sense};", "        timing_type : combinational;"]
            lines += delay_table_lines(result, lambda quantity, direction:
                                       result.tables[(quantity, direction)])
            lines += ["      }"] + output_power_lines(result, related)
        lines += ["    }"]
    lines += ["  }"]
    return lines
