"""Standby bench."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cupwell import characterise, isolation, liberty, spice, waveform
from cupwell.netlist import NetlistError, read_subcircuit, subcircuit_text

ROOT = Path(__file__).resolve().parent.parent
KIT_CELL = "sg13g2_dfrbpq_1"
KIT_NETLIST = Path("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
RUNS = ROOT / "build" / "standby"
SUPPLIES = ["VDD", "VSS", "VPW", "VNW"]

# Well bias, V: VPW, and VNW where it is not VDD
BIASES = {"zero": (0.0, None), "reverse": (-0.28, 1.60)}

# Cells and biases of a run; the kit cell has no wells of its own
RUN_BIASES = (("cup", "zero"), ("cup", "reverse"), ("kit", "zero"))

# Conditions as CK parked, stored level and D held, the Liberty's states first
CONDITIONS = ([(clock, stored, stored) for clock, stored in characterise.STATES]
              + [(clock, stored, 1 - stored) for clock, stored in characterise.STATES])

# Writing edges, ns
SPACING = 10.0
SLEW = 0.1

# Leakage window and operating point, as the characteriser runs them
WINDOW = characterise.LEAKAGE_WINDOW
MAX_STEP = characterise.LEAKAGE_STEP
FIRST_STEP = 0.005
WINDOW_OPTIONS = "abstol=1e-15 reltol=1e-5 gmin=1e-15 method=gear"
POINT_OPTIONS = "abstol=1e-12 vntol=1e-6 itl1=1000 gmin=1e-15"

# Liberty leakage against the bench, as a share of the bench's total
LIBERTY_TOLERANCE = 0.01

# Port nets of an instance, by pin
CUP_NETS = {"CK": "ck", "D": "d", "Q": "q", "VDD": "vdd", "VSS": "vss", "VPW": "vpw", "VNW": "vnw"}
KIT_NETS = {"CLK": "ck", "D": "d", "Q": "q", "RESET_B": "rb", "VDD": "vdd", "VSS": "vss"}

# Sources of an instance, by pin: its supplies, then the inputs that the bench drives
SOURCES = {"cup": {"VDD": "vdd", "VSS": "vss", "VPW": "vpw", "VNW": "vnw", "CK": "vck", "D": "vd"},
           "kit": {"VDD": "vdd", "VSS": "vss", "CLK": "vck", "D": "vd", "RESET_B": "vrb"}}
PINS = {kind: [pin for pin in sources if pin not in SUPPLIES] for kind, sources in SOURCES.items()}


class StandbyError(RuntimeError):
    pass


@dataclass
class Cell:
    """A subcircuit's ports and MOS devices, and its text where the deck holds it."""
    name: str
    ports: list
    devices: list
    include: str = ""
    text: str = ""


@dataclass
class State:
    """One condition of one cell at one bias, as measured, with the voltage and current of each
    source by pin. The kit cell's VPW and VNW have no source, and stand at 0 V and 0 A."""
    cell: str
    bias: str
    clock: int
    stored: int
    data: int
    volts: dict
    currents: dict
    source: str
    read: int
    lost: bool
    nodes: dict = field(default_factory=dict)

    def label(self):
        return f"{self.cell}_{self.bias}_ck{self.clock}_q{self.stored}_d{self.data}"

    def key(self):
        return (self.clock, self.stored, self.data)

    def current(self, pin):
        if pin not in self.currents:
            raise StandbyError(f"{self.label()} has no current of {pin}")
        return self.currents[pin]

    def power(self, pin):
        """Return the power that the source of a supply or an input delivers, pW."""
        if pin not in self.volts:
            raise StandbyError(f"{self.label()} has no voltage of {pin}")
        return -self.volts[pin] * self.current(pin) * 1e12

    def supply_total(self):
        return sum(self.power(supply) for supply in SUPPLIES)

    def pin_total(self):
        return sum(self.power(pin) for pin in PINS[self.cell])

    def total(self):
        return self.supply_total() + self.pin_total()


# Netlists

def read_cell(path, name):
    """Return the ports and MOS devices of a subcircuit of a SPICE netlist."""
    ports, devices = read_subcircuit(path, name, form="spice")
    if not devices:
        raise StandbyError(f"{path}: {name} has no MOS devices")
    return Cell(name, ports, list(devices.values()), include=str(path))


def kit_cell():
    """Return the kit's flip-flop, whose text goes into each deck."""
    path = spice.pdk_root() / KIT_NETLIST
    cell = read_cell(path, KIT_CELL)
    cell.include = ""
    cell.text = subcircuit_text(path, KIT_CELL)
    return cell


# Decks

def clock_wave(clock, vdd):
    """Return CK from low: a rising edge, then a falling one when CK is parked low."""
    changes = [(SPACING, 1)] + ([] if clock else [(2 * SPACING, 0)])
    return characterise.steps(0, changes, SLEW, vdd)


def data_wave(clock, stored, data, vdd):
    """Return D at the stored level through the edges, then at its held level."""
    last_edge = SPACING if clock else 2 * SPACING
    return characterise.steps(stored, [(last_edge + SPACING, data)], SLEW, vdd)


def well_volts(bias, vdd):
    vpw, vnw = BIASES[bias]
    return vpw, vdd if vnw is None else vnw


def supply_volts(cell, bias, vdd):
    if cell == "kit":
        return {"VDD": vdd, "VSS": 0.0, "VPW": 0.0, "VNW": 0.0}
    vpw, vnw = well_volts(bias, vdd)
    return {"VDD": vdd, "VSS": 0.0, "VPW": vpw, "VNW": vnw}


def source_volts(cell, bias, vdd, clock, data):
    """Return the voltage of each source of an instance, by pin, with CK and D parked."""
    nets = CUP_NETS if cell == "cup" else KIT_NETS
    levels = {"ck": clock * vdd, "d": data * vdd, "rb": vdd}
    volts = supply_volts(cell, bias, vdd)
    volts.update({pin: levels[nets[pin]] for pin in PINS[cell]})
    return volts


def instance_lines(kind, cell, index, clock, data, bias, vdd, tub):
    """Return one instance with its own sources, and the tub diodes of an isolated cell."""
    i = index
    lines = [f"vck{i} ck{i} 0 {clock}", f"vd{i} d{i} 0 {data}", f"vdd{i} vdd{i} 0 {{vdd}}",
             f"vss{i} vss{i} 0 0"]
    if kind == "cup":
        vpw, vnw = well_volts(bias, vdd)
        nets = CUP_NETS
        lines += [f"vpw{i} vpw{i} 0 {vpw:g}",
                  f"vnw{i} vnw{i} 0 " + ("{vdd}" if BIASES[bias][1] is None else f"{vnw:g}")]
    else:
        nets = KIT_NETS
        lines.append(f"vrb{i} rb{i} 0 {{vdd}}")
    try:
        pins = [f"{nets[port.upper()]}{i}" for port in cell.ports]
    except KeyError as error:
        raise StandbyError(f"{cell.name} has an unknown port {error}") from error
    lines.append(f"x{i} {' '.join(pins)} {cell.name}")
    if kind == "cup":
        lines += isolation.fixture_lines(tub, vpw=f"vpw{i}", vnw=f"vnw{i}", substrate="0",
                                         suffix=str(i))
    return lines


def deck_head(title, header, cell):
    lines = [f"* {title}", header]
    lines.append(f".include {cell.include}" if cell.include else cell.text)
    return lines


def window_deck(kind, cell, bias, corner, header, tub):
    """Write each condition with clock edges, then park CK for the whole window."""
    vdd = corner.vdd
    lines = deck_head(f"{cell.name} standby window, {bias} bias, {corner.name}", header, cell)
    lines += [".option acct", f".option {WINDOW_OPTIONS}"]
    for index, (clock, stored, data) in enumerate(CONDITIONS):
        lines += instance_lines(kind, cell, index, clock_wave(clock, vdd),
                                data_wave(clock, stored, data, vdd), bias, vdd, tub)

    # Gear steps, as the characteriser's window, because trapezoidal steps ring here
    lines += [f".tran {FIRST_STEP:g}n {WINDOW:.6g}n 0 {MAX_STEP:g}n", ".end"]
    return "\n".join(lines) + "\n"


def point_deck(kind, cell, bias, corner, header, tub, levels):
    """Start an operating point of each condition from the node voltages that end its window."""
    vdd = corner.vdd
    lines = deck_head(f"{cell.name} standby operating point, {bias} bias, {corner.name}", header,
                      cell)
    lines.append(f".option {POINT_OPTIONS}")
    for index, (clock, stored, data) in enumerate(CONDITIONS):
        lines += instance_lines(kind, cell, index, f"{clock * vdd:g}", f"{data * vdd:g}", bias,
                                vdd, tub)
        lines += [f".nodeset v({node})={value:.9g}"
                  for node, value in sorted(levels[index].items())]
    lines += [".op", ".end"]
    return "\n".join(lines) + "\n"


# Results

def node_voltages(vectors, time_index=-1):
    """Return every node voltage at one point, by lower-case node name."""
    nodes = {}
    for name, values in vectors.items():
        if name.startswith("v(") and name.endswith(")"):
            nodes[name[2:-1]] = values[time_index]
        elif not name.startswith("i(") and name != "time":
            nodes[name] = values[time_index]
    return nodes


def instance_levels(nodes, index):
    """Return the nodes of one instance that a .nodeset can name: its inner nodes and Q."""
    return {node: value for node, value in nodes.items()
            if node.startswith(f"x{index}.") or node == f"q{index}"}


def level(value, vdd):
    return 1 if value > vdd / 2 else 0


def read_states(kind, bias, corner, window, point, point_log):
    """Return the states of one cell and bias, with the currents of every source of each
    instance, read as the characteriser reads its leakage."""
    vdd = corner.vdd
    where = f"{kind} {bias} bias at {corner.name}"
    converged = not characterise.operating_point_failed(point_log)
    try:
        readings = characterise.read_instances(window, point, converged,
                                               [stored for _, stored, _ in CONDITIONS],
                                               SOURCES[kind], vdd, where)
    except characterise.CharacteriseError as error:
        raise StandbyError(str(error)) from error
    window_nodes = node_voltages(window)
    point_nodes = node_voltages(point)
    states = []
    for index, ((clock, stored, data), reading) in enumerate(zip(CONDITIONS, readings)):
        held = level(reading.window_q, vdd)
        if reading.source == "operating point":
            read, nodes = level(reading.point_q, vdd), point_nodes
        else:
            read, nodes = held, window_nodes

        # Stand the kit cell's missing well sources at 0 A
        currents = {supply: 0.0 for supply in SUPPLIES}
        currents.update(reading.currents)
        states.append(State(kind, bias, clock, stored, data,
                            source_volts(kind, bias, vdd, clock, data), currents, reading.source,
                            read, held != stored or read != stored,
                            instance_nodes(nodes, index)))
    return states


def instance_nodes(nodes, index):
    """Return the nodes of one instance, with its port nets under their pin names."""
    found = {}
    for node, value in nodes.items():
        if node.startswith(f"x{index}."):
            found[node[len(f"x{index}."):]] = value
        else:
            match = re.fullmatch(rf"([a-z]+){index}", node)
            if match:
                found[f"pin:{match.group(1)}"] = value
    return found


# Figures

def terminal(nodes, name, nets, where):
    net = nets.get(name.upper())
    key = f"pin:{net}" if net else name.lower()
    if key not in nodes:
        raise StandbyError(f"{where}: no voltage of node {name}")
    return nodes[key]


def stresses(cell, state, nets=CUP_NETS):
    """Return the largest |VGB|, |VDB| and |VSB| over a cell's devices, with the device of each."""
    where = state.label()
    found = {}
    for device in cell.devices:
        body = terminal(state.nodes, device.body, nets, where)
        for figure, pin in (("vgb", device.gate), ("vdb", device.drain), ("vsb", device.source)):
            value = abs(terminal(state.nodes, pin, nets, where) - body)
            if figure not in found or value > found[figure][0]:
                found[figure] = (value, device.name)
    return found


def largest(states):
    """Return the state with the largest total."""
    if not states:
        raise StandbyError("no states to compare")
    return max(states, key=lambda state: state.total())


def reverse_ratios(zero, reverse):
    """Return each condition's total at reverse bias over its total at zero bias."""
    zero_totals = {state.key(): state.total() for state in zero}
    reverse_totals = {state.key(): state.total() for state in reverse}
    if set(zero_totals) != set(reverse_totals) or not zero_totals:
        raise StandbyError("the two biases hold different conditions")
    ratios = {}
    for key, total in zero_totals.items():
        if total <= 0:
            raise StandbyError(f"condition {key} draws {total:.4g} pW at zero bias")
        ratios[key] = reverse_totals[key] / total
    return ratios


def worst(ratios):
    """Return the condition with the largest ratio, and the ratio."""
    if not ratios:
        raise StandbyError("no ratios to compare")
    key = max(ratios, key=ratios.get)
    return key, ratios[key]


def group(states, cell, bias):
    found = [state for state in states if (state.cell, state.bias) == (cell, bias)]
    if len(found) != len(CONDITIONS):
        raise StandbyError(f"{cell} at {bias} bias has {len(found)} states, not {len(CONDITIONS)}")
    return found


def largest_stresses(cell, states):
    """Return the largest |VGB|, |VDB| and |VSB| over every state, with device and state."""
    found = {}
    for state in states:
        for figure, (value, device) in stresses(cell, state).items():
            if figure not in found or value > found[figure][0]:
                found[figure] = (value, device, state.label())
    return found


def with_data(states, stored):
    """Return the states whose D is held at the stored level, or else at the other level."""
    return [state for state in states if (state.data == state.stored) == stored]


def summary(cell, states):
    """Return the figures of a run, as (name, value) pairs. Each cell's largest total is taken
    over all eight conditions, and the reverse-bias ratio over those with D at the stored level
    and over all eight."""
    cup_zero = group(states, "cup", "zero")
    cup_reverse = group(states, "cup", "reverse")
    cup_max = largest(cup_zero).total()
    kit_max = largest(group(states, "kit", "zero")).total()
    if kit_max <= 0:
        raise StandbyError(f"{KIT_CELL} draws {kit_max:.4g} pW")
    _, worst_ratio = worst(reverse_ratios(with_data(cup_zero, True),
                                          with_data(cup_reverse, True)))
    _, worst_every = worst(reverse_ratios(cup_zero, cup_reverse))
    stress = largest_stresses(cell, cup_zero + cup_reverse)
    figures = [("cup_zero_max_pw", cup_max),
               ("cup_reverse_max_pw", largest(cup_reverse).total()),
               ("kit_zero_max_pw", kit_max),
               ("cup_to_kit_ratio", cup_max / kit_max),
               ("reverse_to_zero_worst", worst_ratio),
               ("reverse_to_zero_every_worst", worst_every)]

    # Round the biases to 0.1 mV, below which sums of source values differ by float error
    figures += [(f"{figure}_max_v", round(stress[figure][0], 4))
                for figure in ("vgb", "vdb", "vsb")]
    figures.append(("states_lost", sum(state.lost for state in with_data(states, True))))
    figures.append(("other_states_lost", sum(state.lost for state in with_data(states, False))))
    figures.append(("states_from_window", sum(state.source != "operating point"
                                              for state in states)))
    return figures


def state_lines(state):
    """Return the current of each source of a state, pA delivered into the cell, then the pins'
    share of its total and its total, pW."""
    label = state.label()
    lines = [f"{label}_{pin.lower()}_pa = {-state.current(pin) * 1e12:.6g}"
             for pin in SOURCES[state.cell]]
    lines.append(f"{label}_pins_pw = {state.pin_total():.6g}")
    lines.append(f"{label}_total_pw = {state.total():.6g}")
    return lines


def lost_states(states):
    """Raise on any state that did not read back as stored."""
    lost = [state.label() for state in states if state.lost]
    if lost:
        raise StandbyError(f"{len(lost)} states read back wrong: {', '.join(lost)}")


# Liberty cross-check

def liberty_totals(path, cell):
    """Return each state's leakage, the sum of its four per-pin groups, pW."""
    pins = {}
    for leakage in liberty.cell_group(liberty.read(path), cell).find("leakage_power"):
        attributes = dict(leakage.attributes)
        if "related_pg_pin" not in attributes:
            raise liberty.LibertyError(f"{path}: a leakage_power group without related_pg_pin "
                                       "stands beside the per-pin groups")
        when = attributes.get("when")
        if when is None:
            raise liberty.LibertyError(f"{path}: a leakage_power group has no when")
        pin = attributes["related_pg_pin"]
        if pin not in SUPPLIES or pin in pins.setdefault(when, {}):
            raise liberty.LibertyError(f"{path}: when {when} has a second or unknown {pin} group")
        pins[when][pin] = float(leakage.attribute("value"))
    totals = {}
    for state in characterise.STATES:
        when = liberty.when(state)
        found = pins.pop(when, {})
        if sorted(found) != sorted(SUPPLIES):
            raise liberty.LibertyError(f"{path}: when {when} has the groups {sorted(found)}, "
                                       f"not {sorted(SUPPLIES)}")
        totals[state] = sum(found.values())
    if pins:
        raise liberty.LibertyError(f"{path}: leakage of states {sorted(pins)}, which the bench "
                                   "does not run")
    return totals


def bench_totals(states):
    """Return the zero-bias totals of the Liberty's states, D at the stored level, pW."""
    totals = {}
    for state in states:

        # Sum the four supplies only, as the Liberty's per-pg_pin groups do, because the current
        # of CK and D flows from the driving cell's supply
        if (state.cell, state.bias) == ("cup", "zero") and state.data == state.stored:
            totals[(state.clock, state.stored)] = state.supply_total()
    if sorted(totals) != sorted(characterise.STATES):
        raise StandbyError(f"the bench has the states {sorted(totals)}, not the Liberty's")
    return totals


def comparisons(library, bench):
    """Return each state's Liberty leakage and bench total, pW, and their difference as a share
    of the bench's total."""
    if sorted(library) != sorted(bench):
        raise StandbyError("the Liberty and the bench hold different states")
    found = []
    for state in characterise.STATES:
        if bench[state] <= 0:
            raise StandbyError(f"state {state} draws {bench[state]:.4g} pW on the bench")
        found.append((state, library[state], bench[state],
                      (library[state] - bench[state]) / bench[state]))
    return found


def cross_check(library, bench, tolerance=LIBERTY_TOLERANCE):
    """Return the comparisons whose difference exceeds the tolerance."""
    return [found for found in comparisons(library, bench) if abs(found[3]) > tolerance]


# Driver

@dataclass
class Setup:
    corner: spice.Corner
    header: str
    cell: Cell
    kit: Cell
    tub: isolation.Tub
    folder: Path


def from_signoff(cell):
    """Return the setup that signoff gives through its environment, or None outside it."""
    try:
        given = spice.from_signoff()
    except spice.SpiceError as error:
        raise StandbyError(str(error)) from error
    if given is None:
        return None
    return Setup(given.corner, f".include {given.header}", read_cell(given.netlist, cell),
                 kit_cell(), isolation.cell_tub(cell), given.folder)


def standalone(corner_name, netlist, cell):
    known = spice.corners()
    if corner_name not in known:
        raise StandbyError(f"{corner_name} is not a corner of {spice.LIMITS.name}")
    corner = known[corner_name]
    return Setup(corner, spice.header(corner), read_cell(netlist, cell), kit_cell(),
                 isolation.cell_tub(cell), RUNS / cell / corner_name)


def measure(setup, jobs, runs=RUN_BIASES):
    """Run the windows side by side, then the operating points, and return every state."""
    corner = setup.corner
    chosen = [(kind, bias, setup.cell if kind == "cup" else setup.kit) for kind, bias in runs]
    windows = [spice.Run(setup.folder / f"{kind}_{bias}_window",
                         window_deck(kind, cell, bias, corner, setup.header, setup.tub),
                         f"{corner.name}, {cell.name} window, {bias} bias", cells=len(CONDITIONS))
               for kind, bias, cell in chosen]
    spice.run_all(windows, jobs, "standby")
    points = []
    for (kind, bias, cell), window in zip(chosen, windows):
        nodes = node_voltages(window.vectors)
        levels = [instance_levels(nodes, index) for index in range(len(CONDITIONS))]
        points.append(spice.Run(setup.folder / f"{kind}_{bias}_point",
                                point_deck(kind, cell, bias, corner, setup.header, setup.tub,
                                           levels),
                                f"{corner.name}, {cell.name} operating point, {bias} bias",
                                cells=len(CONDITIONS), analysis="op"))
    spice.run_all(points, jobs, "standby")
    states = []
    for (kind, bias, _), window, point in zip(chosen, windows, points):
        states += read_states(kind, bias, corner, window.vectors, point.vectors, point.log)

    # Wall time of each cell's runs, one thread a run, so that the kit cell is counted apart
    seconds = {}
    for (_, _, cell), window, point in zip(chosen, windows, points):
        seconds[cell.name] = seconds.get(cell.name, 0.0) + window.seconds + point.seconds
    return states, seconds


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupwell.standby")
    parser.add_argument("corner", nargs="?", default="typ_1p20V_25C")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--cell", required=True, help=f"flip-flop to run beside {KIT_CELL}")
    parser.add_argument("--netlist", help="netlist outside signoff, the extracted one by default")
    parser.add_argument("--liberty", help="compare the leakage of this Liberty with the bench")
    options = parser.parse_args(arguments)

    netlist = options.netlist or spice.extracted(options.cell)
    setup = from_signoff(options.cell) or standalone(options.corner, netlist, options.cell)
    print(f"standby: {options.cell} and {KIT_CELL} at {setup.corner.name}", flush=True)
    states, seconds = measure(setup, options.jobs)

    # Report each state, then the figures
    for state in states:
        print(f"standby: {state.label()} from the {state.source}, Q read back {state.read}",
              flush=True)
    for state in states:
        for line in state_lines(state):
            print(line)
    for name, value in summary(setup.cell, states):
        print(f"{name} = {value:.6g}")

    # Name the condition that sets each cell's largest total
    for kind, name in (("cup", options.cell), ("kit", KIT_CELL)):
        chosen = largest(group(states, kind, "zero"))
        print(f"standby: largest total of {name} at zero bias {chosen.total():.4g} pW in "
              f"{chosen.label()}, {chosen.pin_total():.4g} pW of it from the pin sources",
              flush=True)
    cup = [state for state in states if state.cell == "cup"]
    for figure, (value, device, label) in largest_stresses(setup.cell, cup).items():
        print(f"standby: largest {figure.upper()} {value:.4f} V at {device} in {label}")
    for name, taken in seconds.items():
        print(f"standby: the runs of {name} took {taken:.1f} s", flush=True)

    # Compare the Liberty's leakage with the bench
    failed = False
    if options.liberty:
        library = liberty_totals(options.liberty, options.cell)
        for state, value, bench, share in comparisons(library, bench_totals(states)):
            print(f"standby: Liberty state CK={state[0]} Q={state[1]} gives {value:.5g} pW, "
                  f"the bench {bench:.5g} pW ({share * 100:+.3f}%)", flush=True)
        misses = cross_check(library, bench_totals(states))
        for state, *_ in misses:
            print(f"standby: Liberty state CK={state[0]} Q={state[1]} misses the bench by more "
                  f"than {LIBERTY_TOLERANCE * 100:g}%", file=sys.stderr)
        failed = bool(misses)
        if not misses:
            print(f"standby: the Liberty's leakage is within {LIBERTY_TOLERANCE * 100:g}% of the "
                  "bench in every state", flush=True)

    # Count a state lost with D at the other level, and fail on one lost with D at the stored
    # level, after every figure is out
    other = [state.label() for state in with_data(states, False) if state.lost]
    if other:
        print(f"standby: {len(other)} states with D at the other level read back wrong: "
              f"{', '.join(other)}", flush=True)
    lost_states(with_data(states, True))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StandbyError, spice.SpiceError, liberty.LibertyError, isolation.IsolationError,
            waveform.WaveformError, NetlistError) as error:
        print(f"standby: {error}", file=sys.stderr)
        sys.exit(1)
