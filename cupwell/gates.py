"""Combinational and tie cell characteriser."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cupwell import characterise, isolation, liberty, spice, waveform
from cupwell.characterise import (CONSTRAINT_SLEWS, LOADS, SLEWS, SUPPLIES, CharacteriseError,
                                  Counter, grid_of, loop_step, mean, output_name, ramp, required)
from cupwell.netlist import NetlistError, read_subcircuit

ROOT = characterise.ROOT
BUILT = characterise.BUILT
RUNS = ROOT / "build" / "gates"

# A quarter of a core-minute for each cell and corner, counted as the flip-flops' are
CELL_SHARE = 15.0

# Greatest distance of an output from its rail, as a share of the supply: at the end of each
# window of the delay deck, and at a leakage operating point
SETTLED = 0.01
HELD = 0.1

# Supply ports after the signal ports, in the order of every cell's netlist
SUPPLY_PORTS = ["VDD", "VNW", "VPW", "VSS"]


@dataclass
class Gate:
    """Signal ports of a cell in its netlist's order, the function of each output, and the one
    arc of a cell with an input: input, output and timing sense."""
    ports: list
    functions: dict
    arc: tuple = None

    @property
    def inputs(self):
        return [port for port in self.ports if port not in self.functions]

    @property
    def netlist_ports(self):
        return self.ports + SUPPLY_PORTS


GATES = {"cup_inv_1": Gate(["A", "Y"], {"Y": "!A"}, ("A", "Y", "negative_unate")),
         "cup_tie": Gate(["HI", "LO"], {"HI": "1", "LO": "0"})}


@dataclass
class Timing:
    """Output transition of a corner's delay deck per load, ns/pF, an upper estimate from which
    each run takes its edge spacing and maximum step."""
    drive: float


# Liberty corners
TIMING = {"typ_1p20V_25C": Timing(5.0),
          "slow_1p08V_125C": Timing(7.0),
          "slow_1p08V_m40C": Timing(7.0)}

# Estimated output transition: intrinsic, ns, and share of the input ramp
INTRINSIC = 0.01
RAMP_SHARE = 0.1

# Time before an input edge's middle, ns, beyond half its ramp; time after it, in ramps and in
# estimated output transitions; and the maximum step, in estimated output transitions
LEAD = 0.05
SETTLE_RAMPS = 1.0
SETTLE_TRANSITIONS = 6.0
STEPS_PER_TRANSITION = 20

# Input edges of the delay deck, from the input low: input level after the edge, output sense
EDGES = [(1, "fall"), (0, "rise")]


@dataclass
class Result:
    """Figures of one cell at one corner, ready for the Liberty writer. A state is a tuple of
    input levels in the order of the gate's inputs."""
    corner: spice.Corner
    gate: Gate
    slews: list = field(default_factory=lambda: list(SLEWS))
    loads: list = field(default_factory=lambda: list(LOADS))
    constraint_slews: list = field(default_factory=lambda: list(CONSTRAINT_SLEWS))
    supplies: list = field(default_factory=lambda: list(SUPPLIES))
    states: list = field(default_factory=list)
    leakage: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    output_power: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)


def gate_of(cell):
    if cell not in GATES:
        raise CharacteriseError(f"{cell} is not a combinational or tie cell of this "
                                f"characteriser ({', '.join(GATES)})")
    return GATES[cell]


def states_of(gate):
    """Return every input vector, the first input the most significant."""
    count = len(gate.inputs)
    return [tuple((number >> (count - 1 - k)) & 1 for k in range(count))
            for number in range(2 ** count)]


def timing_of(corner):
    if corner.name not in TIMING:
        raise CharacteriseError(f"{corner.name} is not a Liberty corner")
    return TIMING[corner.name]


def checked_ports(netlist, cell, gate):
    """Return the netlist's ports of a cell, and fail unless they are the gate's and the supplies,
    in that order."""
    ports, _ = read_subcircuit(netlist, cell, form="spice")
    expected = gate.netlist_ports
    if [port.upper() for port in ports] != expected:
        raise NetlistError(f"{netlist}: {cell} has the ports {' '.join(ports)}, not "
                           f"{' '.join(expected)}")
    return expected


def instance_line(name, cell, ports, nets):
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


# Leakage deck

def supply_volts(vdd):
    return {"VDD": vdd, "VNW": vdd, "VPW": 0.0, "VSS": 0.0}


def leakage_deck(corner, netlist, cell, gate, tub):
    """Return an operating point of one instance for each state, each with its own sources
    and the tub's diodes."""
    vdd = corner.vdd
    ports = gate.netlist_ports
    volts = supply_volts(vdd)
    lines = [f"* {cell} leakage at {corner.name}", spice.header(corner), f".include {netlist}",
             ".option abstol=1e-15 vntol=1e-6 itl1=1000 gmin=1e-15"]
    for index, state in enumerate(states_of(gate)):
        nets = {port: f"{port.lower()}{index}" for port in ports}
        for supply in SUPPLIES:
            lines.append(f"v{nets[supply]} {nets[supply]} 0 {volts[supply]:g}")
        for pin, level in zip(gate.inputs, state):
            lines.append(f"v{nets[pin]} {nets[pin]} 0 {level * vdd:g}")
        lines.append(instance_line(f"x{index}", cell, ports, nets))
        lines += isolation.fixture_lines(tub, vpw=nets["VPW"], vnw=nets["VNW"], suffix=str(index))
    lines += [".op", ".end"]
    return "\n".join(lines) + "\n"


def expected_level(gate, output, state):
    """Return the level of an output in a state, from its function."""
    function = gate.functions[output]
    if function in ("0", "1"):
        return int(function)
    levels = dict(zip(gate.inputs, state))
    if function.startswith("!") and function[1:] in levels:
        return 1 - levels[function[1:]]
    if function in levels:
        return levels[function]
    raise CharacteriseError(f"function '{function}' of {output} is not one this characteriser "
                            "evaluates")


def point_value(vectors, name, where):
    try:
        values = waveform.vector(vectors, name)
    except waveform.WaveformError as error:
        raise CharacteriseError(f"{where}: {error}") from error
    if len(values) != 1:
        raise CharacteriseError(f"{where}: {name} has {len(values)} points, not one")
    return values[0]


def read_leakage(vectors, corner, gate, result):
    """Fill the per-supply leakage of each state in pW, and return the mean in W. Fail where an
    output is not at the level that its function gives."""
    vdd = corner.vdd
    volts = supply_volts(vdd)
    where = f"leakage at {corner.name}"
    result.states = states_of(gate)
    for index, state in enumerate(result.states):

        # Check each output against its function
        for output in gate.functions:
            level = point_value(vectors, f"v({output.lower()}{index})", where)
            expected = expected_level(gate, output, state)
            if abs(level - expected * vdd) > HELD * vdd:
                raise CharacteriseError(f"{where}: {output} is {level:.3f} V with the inputs "
                                        f"{describe_state(gate, state)}, not {expected * vdd:g} V")
        for supply in SUPPLIES:
            current = point_value(vectors, f"i(v{supply.lower()}{index})", where)
            result.leakage[(state, supply)] = -volts[supply] * current * 1e12
    return mean([sum(result.leakage[(state, supply)] for supply in SUPPLIES)
                 for state in result.states]) * 1e-12


def describe_state(gate, state):
    return " ".join(f"{pin}={level}" for pin, level in zip(gate.inputs, state)) or "none"


# Delay, slew, capacitance and energy deck

@dataclass
class Plan:
    """Times of one run of the delay deck, ns: the middle of each input edge, the window of
    each edge, the end of the run and its maximum step."""
    edges: list
    windows: list
    stop: float
    max_step: float


def plan(corner, slew, load):
    """Return the times of the run at one point, scaled to its input ramp and estimated output
    transition, so that a fast point runs on fine steps and a slow one runs long."""
    full = ramp(slew)
    transition = INTRINSIC + timing_of(corner).drive * load + RAMP_SHARE * full
    lead = full / 2 + LEAD
    settle = SETTLE_RAMPS * full + SETTLE_TRANSITIONS * transition
    edges = []
    windows = []
    start = 0.0
    for _ in EDGES:
        edges.append(start + lead)
        windows.append((start, start + lead + settle))
        start += lead + settle

    # Run a step past the last window, so that it lies inside the run
    step = transition / STEPS_PER_TRANSITION
    return Plan(edges, windows, start + step, step)


def delay_points():
    return [(slew, load) for slew in SLEWS for load in LOADS]


def delay_deck(corner, netlist, cell, gate):
    """Return a deck of one cell that runs once for each point of the delay tables."""
    vdd = corner.vdd
    pin, output, _ = gate.arc

    # Ramp the input at each edge, at times and by a slew that each run sets
    points = ["0 0"]
    level = 0
    for index, (new, _) in enumerate(EDGES):
        points.append(f"{{edge{index}-input_half}} {level * vdd:g} "
                      f"{{edge{index}+input_half}} {new * vdd:g}")
        level = new
    ports = gate.netlist_ports
    nets = {port: port.lower() for port in ports}
    edge_parameters = " ".join(f"edge{index}={index + 1}n" for index in range(len(EDGES)))
    lines = [f"* {cell} delays at {corner.name}", spice.header(corner), f".include {netlist}",
             f".param input_half=0.1n load=1f {edge_parameters}",
             "vss vss 0 0", "vpw vpw 0 0", "vdd vdd 0 {vdd}", "vnw vnw 0 {vdd}",
             f"v{nets[pin]} {nets[pin]} 0 pwl(" + " ".join(points) + ")",
             instance_line("x1", cell, ports, nets), f"cl {nets[output]} 0 {{load}}",
             ".control", "set filetype=binary"]
    for index, (slew, load) in enumerate(delay_points()):
        times = plan(corner, slew, load)
        parameters = [("input_half", f"{ramp(slew) / 2:.6g}n"), ("load", f"{load:g}p")]
        parameters += [(f"edge{k}", f"{edge:.6g}n") for k, edge in enumerate(times.edges)]
        lines += loop_step(parameters, times.max_step, times.stop, output_name(index),
                           f"v({nets[pin]}) v({nets[output]}) i(vdd) i(vnw) i(v{nets[pin]})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_run(folder, corner, netlist, cell, gate):
    count = len(delay_points())
    return spice.Run(folder, delay_deck(corner, netlist, cell, gate),
                     f"{corner.name}, delays, {count} runs",
                     outputs=[output_name(k) for k in range(count)])


class Waves(characterise.Waves):
    """Vectors of one run of the delay deck, with times in ns."""

    def delay(self, pin, output, edge, direction, after, vdd):
        """Return the 50% input to output delay in ns, or None when either does not cross."""
        start = self.crossing(f"v({pin})", vdd / 2, edge, after)
        end = self.crossing(f"v({output})", vdd / 2, direction, after)
        if start is None or end is None:
            return None
        return end - start

    def slew(self, output, direction, after, vdd):
        """Return the 20 to 80% time of an output in ns, or None."""
        first, second = (0.2, 0.8) if direction == "rise" else (0.8, 0.2)
        start = self.crossing(f"v({output})", first * vdd, direction, after)
        end = self.crossing(f"v({output})", second * vdd, direction, after)
        if start is None or end is None:
            return None
        return end - start


def read_delay_deck(cells, corner, gate, leakage_watts, result):
    """Fill a result's tables, energies and input capacitance from the runs of the delay
    deck."""
    vdd = corner.vdd
    pin, output, _ = gate.arc
    pin, output = pin.lower(), output.lower()
    points = delay_points()
    plans = [plan(corner, slew, load) for slew, load in points]
    if len(cells) != len(points):
        raise CharacteriseError(f"delays at {corner.name}: {len(cells)} runs, not {len(points)}")
    runs = [Waves(vectors, f"delays at {corner.name}, run {i} (slew {slew:g} ns, load "
                           f"{load:g} pF)")
            for i, (vectors, (slew, load)) in enumerate(zip(cells, points))]

    # Fail where an output has not settled by the end of its window
    for run, times in zip(runs, plans):
        for (new, direction), (start, end) in zip(EDGES, times.windows):
            level = run.value(f"v({output})", end)
            target = vdd if direction == "rise" else 0.0
            if abs(level - target) > SETTLED * vdd:
                raise CharacteriseError(f"{run.title}: {output.upper()} is {level:.3f} V at "
                                        f"{end:g} ns, not settled at {target:g} V")

    # Delay and slew tables, ns
    for k, (new, direction) in enumerate(EDGES):
        edge = "rise" if new else "fall"
        result.tables[("cell", direction)] = grid_of(
            lambda i: required(runs[i].delay(pin, output, edge, direction,
                                             plans[i].windows[k][0], vdd),
                               f"{runs[i].title}: {output.upper()} {direction} after {pin.upper()} "
                               f"{edge}"),
            len(SLEWS), len(LOADS))
        result.tables[("transition", direction)] = grid_of(
            lambda i: required(runs[i].slew(output, direction, plans[i].windows[k][0], vdd),
                               f"{runs[i].title}: {output.upper()} {direction} after {pin.upper()} "
                               f"{edge}"),
            len(SLEWS), len(LOADS))

    # Energy from VDD and VNW less leakage, less the charge on the load at a rising output, pJ
    for k, (_, direction) in enumerate(EDGES):

        def output_energy(i, k=k, direction=direction):
            start, end = plans[i].windows[k]
            load = points[i][1]
            charge = runs[i].charge("i(vdd)", start, end) + runs[i].charge("i(vnw)", start, end)
            drawn = (-charge * vdd - leakage_watts * (end - start) * 1e-9) * 1e12
            return drawn - (load * vdd * vdd if direction == "rise" else 0.0)

        result.output_power[direction] = grid_of(output_energy, len(SLEWS), len(LOADS))

    # Input charge over swing at the 0.1 ns slew and the smallest load, pF
    reference = SLEWS.index(0.1) * len(LOADS)
    for (new, _), window in zip(EDGES, plans[reference].windows):
        edge = "rise" if new else "fall"
        result.capacitance[(pin.upper(), edge)] = abs(
            runs[reference].charge(f"i(v{pin})", *window)) / vdd * 1e12


# Corner driver

def over_share(counter):
    return counter.core_seconds() > CELL_SHARE


def characterise_corner(corner, netlist, cell, gate, tub, jobs):
    counter = Counter()
    result = Result(corner, gate)
    folder = RUNS / cell / corner.name

    # Run the leakage operating point and the delay deck side by side
    runs = [spice.Run(folder / "leakage", leakage_deck(corner, netlist, cell, gate, tub),
                      f"{corner.name}, leakage", cells=len(states_of(gate)), analysis="op")]
    if gate.arc:
        runs.append(delay_run(folder / "delays", corner, netlist, cell, gate))
    spice.run_all(runs, jobs, "gates")
    counter.add(runs)
    leakage_watts = read_leakage(runs[0].vectors, corner, gate, result)
    if gate.arc:
        read_delay_deck(runs[1].output_vectors, corner, gate, leakage_watts, result)
    return result, counter


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupwell.gates")
    parser.add_argument("corners", nargs="*", help="Liberty corners, all by default")
    parser.add_argument("-j", "--jobs", type=int, default=spice.default_jobs())
    parser.add_argument("--cell", required=True, help="combinational or tie cell")
    parser.add_argument("--out", default=str(BUILT))
    options = parser.parse_args(arguments)

    # Find the cell in its netlist and its tub in its layout
    gate = gate_of(options.cell)
    netlist = spice.extracted(options.cell)
    if not netlist.is_file():
        raise CharacteriseError(f"no extracted netlist {netlist}; run signoff extract first")
    checked_ports(netlist, options.cell, gate)
    tub = isolation.cell_tub(options.cell)
    known = spice.corners()
    names = options.corners or list(TIMING)
    for name in names:
        if name not in known or name not in TIMING:
            raise CharacteriseError(f"{name} is not a Liberty corner")

    failed = False
    for name in names:
        print(f"gates: {options.cell} at {name}", flush=True)
        result, counter = characterise_corner(known[name], netlist, options.cell, gate, tub,
                                              options.jobs)

        # Write the cell into the corner's Liberty, keeping its other cells
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        path = out / liberty.file_name(name)
        existing = path.read_text() if path.is_file() else None
        path.write_text(liberty.merged(liberty.header_lines(result), options.cell,
                                       liberty.gate_lines(result, options.cell), existing))
        print(f"gates: wrote {characterise.shown(path)}")

        # Report the counted runs against the cell's share
        print(f"gates: {options.cell} at {name} took {counter.runs} ngspice runs, "
              f"{counter.cell_iterations} cell-iterations, counted as "
              f"{counter.core_seconds():.1f} core-seconds (share {CELL_SHARE:.0f}); "
              f"the runs took {counter.seconds:.1f} s of wall time in all", flush=True)
        if over_share(counter):
            print(f"gates: {options.cell} at {name} exceeds its share of {CELL_SHARE:.0f} "
                  f"core-seconds with {counter.core_seconds():.1f}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, spice.SpiceError, liberty.LibertyError, NetlistError,
            isolation.IsolationError, waveform.WaveformError) as error:
        print(f"gates: {error}", file=sys.stderr)
        sys.exit(1)
