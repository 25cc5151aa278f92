"""Double-edge flip-flop characteriser."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from cupwell import isolation, liberty, spice, waveform
from cupwell.netlist import NetlistError, flip_flop

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "lib"
BUILT = ROOT / "build" / "lib"
RUNS = ROOT / "build" / "characterise"

# Table grids, ns and pF
SLEWS = [0.02, 0.1, 0.25, 0.6, 1.2]
LOADS = [0.001, 0.004, 0.01, 0.025, 0.06]
CONSTRAINT_SLEWS = [0.02, 0.25, 1.2]
DATA_SLEW = 0.1

# Constraints are judged at the lightest load, where a push-out is reached soonest
CONSTRAINT_LOAD = LOADS[0]

SLEW_SHARE = 0.6


@dataclass
class Timing:
    """Times of a corner's decks, ns: edge spacing and maximum step of the delay deck, the
    widest constraint searched, the time that a constraint run lets Q settle, and its step."""
    spacing: float
    max_step: float
    reach: float
    settle: float
    constraint_max_step: float


# Liberty corners, with edges far enough apart for the slowest output to settle
TIMING = {"typ_1p20V_25C": Timing(6.0, 0.04, 1.28, 2.0, 0.08),
          "slow_1p08V_125C": Timing(10.0, 0.06, 1.92, 3.0, 0.12),
          "slow_1p08V_m40C": Timing(20.0, 0.12, 3.84, 8.0, 0.2)}

# Truncation error factor of the delay and constraint decks. ngspice's default of 7 keeps the
# steps through a fast Q edge as long as the maximum step, which moved its 20 and 80% crossings
# by several ps, so the truncation error sets the steps there.
TRUNCATION = 0.0025

# Constraint grid in steps of 10 ps, and the push-out that defines a constraint
GRID = 0.01
LEAD = 0.2
SEARCH_STEPS = [64, 16, 4, 1]
SETTLE_ROUNDS = 6
RAISE_ROUNDS = 6
PUSH_OUT = 1.10

# One core-minute for each corner, counted in cell-iterations of ngspice
CORNER_SHARE = 60.0

# Measured here at -j 1 over the three corners: 109.2 s for 851837 cell-iterations
SECONDS_PER_CELL_ITERATION = 128e-6

# Clock edges of the delay deck, from Q low with CK low: edge, D taken, figure given
EDGES = [("rise", 1, ("rising_edge", "rise")),
         ("fall", 0, ("falling_edge", "fall")),
         ("rise", 0, ("clock", "rise")),
         ("fall", 1, ("falling_edge", "rise")),
         ("rise", 0, ("rising_edge", "fall")),
         ("fall", 0, ("clock", "fall"))]

# Share of the edge spacing before an edge at which D moves and its window opens
DATA_LEAD = 0.4
WINDOW_LEAD = 0.2
SETTLED = 0.3

# Leakage states: CK level and stored level, with D at the stored level
STATES = [(0, 0), (0, 1), (1, 0), (1, 1)]

# Leakage window and its maximum step, ns, long enough for parked nodes to settle
LEAKAGE_WINDOW = 1e6
LEAKAGE_STEP = 1e4
LEAKAGE_AVERAGE = 0.1
SUPPLIES = ["VDD", "VSS", "VPW", "VNW"]

# Constraint tables: kind, sense of D, edge of CK
TABLES = [(kind, sense, edge) for kind in ("setup", "hold")
          for edge in ("rise", "fall") for sense in ("rise", "fall")]


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Counter:
    """Counted ngspice runs of one corner, and their cost."""
    runs: int = 0
    cell_iterations: int = 0
    seconds: float = 0.0

    def add(self, runs):
        self.runs += len(runs)
        self.cell_iterations += sum(run.cells * run.iterations for run in runs)
        self.seconds += sum(run.seconds for run in runs)

    def core_seconds(self):
        """Return the counted cost, the cell-iterations times their measured mean."""
        return self.cell_iterations * SECONDS_PER_CELL_ITERATION


@dataclass
class Result:
    """Figures of one corner, ready for the Liberty writer."""
    corner: spice.Corner
    slews: list = field(default_factory=lambda: list(SLEWS))
    loads: list = field(default_factory=lambda: list(LOADS))
    constraint_slews: list = field(default_factory=lambda: list(CONSTRAINT_SLEWS))
    states: list = field(default_factory=lambda: list(STATES))
    supplies: list = field(default_factory=lambda: list(SUPPLIES))
    tables: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    leakage_source: dict = field(default_factory=dict)
    output_power: dict = field(default_factory=dict)
    clock_power: dict = field(default_factory=dict)
    data_power: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)


# Waveforms

def ramp(slew):
    """Return the full time of a straight ramp whose 20 to 80% time is slew."""
    return slew / SLEW_SHARE


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in points) + ")"


def steps(start_level, changes, slew, vdd):
    """Return PWL points of a signal that starts at a level and moves at the given 50% times."""
    points = [(0.0, start_level * vdd)]
    level = start_level
    half = ramp(slew) / 2
    for time, new_level in changes:
        if new_level == level:
            continue
        points.append((time - half, level * vdd))
        points.append((time + half, new_level * vdd))
        level = new_level
    return pwl(points)


def instance(index, cell, clock, data, load, own_supplies=False):
    """Return the lines of one cell with its own clock, data and supply sources."""
    i = index
    lines = [f"vck{i} ck{i} 0 {clock}", f"vd{i} d{i} 0 {data}",
             f"vdd{i} vdd{i} 0 {{vdd}}", f"vnw{i} vnw{i} 0 {{vdd}}"]
    if own_supplies:
        lines += [f"vss{i} vss{i} 0 0", f"vpw{i} vpw{i} 0 0",
                  f"x{i} ck{i} d{i} q{i} vdd{i} vnw{i} vpw{i} vss{i} {cell}"]
    else:
        lines.append(f"x{i} ck{i} d{i} q{i} vdd{i} vnw{i} vpw vss {cell}")
    if load:
        lines.append(f"cl{i} q{i} 0 {load:g}p")
    return lines


def deck(title, corner, netlist, body, stop, max_step, options="", first_step=None):
    lines = [f"* {title}", spice.header(corner), f".include {netlist}",
             "vss vss 0 0", "vpw vpw 0 0", ".option acct"]
    if options:
        lines.append(f".option {options}")
    lines += body
    step = max_step / 2 if first_step is None else first_step
    lines.append(f".tran {step:g}n {stop:.6g}n 0 {max_step:g}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def timing_of(corner):
    if corner.name not in TIMING:
        raise CharacteriseError(f"{corner.name} is not a Liberty corner")
    return TIMING[corner.name]


def spacing_of(corner):
    return timing_of(corner).spacing


# Delay, slew, capacitance and energy deck

def edge_times(spacing):
    return [(WINDOW_LEAD + 0.05 + k) * spacing for k in range(len(EDGES))]


def delay_points():
    return [(slew, load) for slew in SLEWS for load in LOADS]


def one_cell(corner, netlist, cell, title, sources, load, initial):
    """Return the lines of a deck of one cell, up to its control block."""
    return [f"* {title}", spice.header(corner), f".include {netlist}",
            "vss vss 0 0", "vpw vpw 0 0", "vdd vdd 0 {vdd}", "vnw vnw 0 {vdd}"] + sources + [
            f"x1 ck d q vdd vnw vpw vss {cell}", f"cl q 0 {load}", f".ic {initial}",
            f".option trtol={TRUNCATION:g}", ".control", "set filetype=binary"]


def loop_step(parameters, max_step, stop, output, saves):
    """Return the control lines that run one transient of the loop on its own time steps."""
    lines = [f"alterparam {name}={value}" for name, value in parameters]
    return lines + ["reset", f"tran {max_step / 2:g}n {stop:.6g}n 0 {max_step:g}n",
                    f"write {output} {saves}", "rusage traniter", "destroy all"]


def delay_deck(corner, netlist, cell):
    """Return a deck of one cell that runs once for each point of the delay tables."""
    vdd = corner.vdd
    timing = timing_of(corner)
    spacing = timing.spacing
    times = edge_times(spacing)

    # Ramp CK at each edge by a slew that each run sets
    points = ["0 0"]
    level = 0
    for time, (kind, _, _) in zip(times, EDGES):
        new = 1 if kind == "rise" else 0
        points.append(f"{{{time:.6g}n-clock_half}} {level * vdd:g} "
                      f"{{{time:.6g}n+clock_half}} {new * vdd:g}")
        level = new
    data_changes = [(t - DATA_LEAD * spacing, taken) for t, (_, taken, _) in zip(times, EDGES)]
    sources = [".param clock_half=0.1n load=1f",
               "vck ck 0 pwl(" + " ".join(points) + ")",
               f"vd d 0 {steps(EDGES[0][1], data_changes, DATA_SLEW, vdd)}"]

    # Start with Q low, which the second latch gives with N3 low while CK is low
    lines = one_cell(corner, netlist, cell, f"{cell} delays at {corner.name}", sources, "{load}",
                     "v(x1.n3)=0")
    stop = times[-1] + (1 - DATA_LEAD) * spacing
    for index, (slew, load) in enumerate(delay_points()):
        lines += loop_step([("clock_half", f"{ramp(slew) / 2:.6g}n"), ("load", f"{load:g}p")],
                           timing.max_step, stop, output_name(index),
                           "v(ck) v(q) i(vdd) i(vnw) i(vck) i(vd)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_run(folder, corner, netlist, cell):
    count = len(delay_points())
    return spice.Run(folder, delay_deck(corner, netlist, cell),
                     f"{corner.name}, delays, {count} runs",
                     outputs=[output_name(k) for k in range(count)])


def windows(times, spacing):
    """Return the window of each edge and of the D move after it, in ns."""
    edge = []
    data = []
    for k, time in enumerate(times):
        start = time - WINDOW_LEAD * spacing
        end = time + (1 - DATA_LEAD) * spacing - SETTLED
        edge.append((start, end))
        following = times[k + 1] - WINDOW_LEAD * spacing if k + 1 < len(times) else None
        data.append((end, following))
    return edge, data


class Waves:
    """Vectors of one run, with times in ns."""

    def __init__(self, vectors, title):
        self.title = title
        self.vectors = vectors
        self.time = [t * 1e9 for t in waveform.vector(vectors, "time")]

    def get(self, name):
        try:
            return waveform.vector(self.vectors, name)
        except waveform.WaveformError as error:
            raise CharacteriseError(f"{self.title}: {error}") from error

    def crossing(self, name, level, direction, after, last=False):
        return waveform.crossing(self.time, self.get(name), level, direction, after, last)

    def delay(self, i, edge, direction, after, vdd, last=False):
        """Return the 50% CK to Q delay in ns, or None when either does not cross."""
        clock = self.crossing(f"v(ck{i})", vdd / 2, edge, after)
        output = self.crossing(f"v(q{i})", vdd / 2, direction, after, last)
        if clock is None or output is None:
            return None
        return output - clock

    def slew(self, i, direction, after, vdd):
        """Return the 20 to 80% time of Q in ns, or None."""
        first, second = (0.2, 0.8) if direction == "rise" else (0.8, 0.2)
        start = self.crossing(f"v(q{i})", first * vdd, direction, after)
        end = self.crossing(f"v(q{i})", second * vdd, direction, after)
        if start is None or end is None:
            return None
        return end - start

    def charge(self, name, start, end):
        """Return the charge of a source current over a window, C."""
        return waveform.integral(self.time, self.get(name), start, end) * 1e-9

    def value(self, name, moment):
        return waveform.value_at(self.time, self.get(name), moment)


def required(value, what):
    if value is None:
        raise CharacteriseError(f"{what} did not happen")
    return value


def grid_of(value, rows, columns):
    return [[value(r * columns + c) for c in range(columns)] for r in range(rows)]


def mean(values):
    if not values:
        raise CharacteriseError("mean of no values")
    return sum(values) / len(values)


def read_delay_deck(cells, corner, leakage_watts, result):
    """Fill a result's tables, energies and capacitances from the runs of the delay deck."""
    vdd = corner.vdd
    spacing = spacing_of(corner)
    edge_windows, data_windows = windows(edge_times(spacing), spacing)
    points = delay_points()
    if len(cells) != len(points):
        raise CharacteriseError(f"delays at {corner.name}: {len(cells)} runs, not {len(points)}")
    runs = [Waves(vectors, f"delays at {corner.name}, run {i}") for i, vectors in enumerate(cells)]

    # Delay and slew tables, ns
    for k, (kind, _, figure) in enumerate(EDGES):
        if figure and figure[0] != "clock":
            arc, direction = figure
            after = edge_windows[k][0]
            result.tables[(arc, "cell", direction)] = grid_of(
                lambda i: required(runs[i].delay("", kind, direction, after, vdd),
                                   f"{runs[i].title}: Q {direction} at edge {k}"),
                len(SLEWS), len(LOADS))
            result.tables[(arc, "transition", direction)] = grid_of(
                lambda i: required(runs[i].slew("", direction, after, vdd),
                                   f"{runs[i].title}: Q {direction} at edge {k}"),
                len(SLEWS), len(LOADS))

    # Energy from VDD and VNW less leakage, pJ
    def energy(i, window):
        start, end = window
        charge = runs[i].charge("i(vdd)", start, end) + runs[i].charge("i(vnw)", start, end)
        return (-charge * vdd - leakage_watts * (end - start) * 1e-9) * 1e12

    # Output energy, less the charge that VDD puts on the load at a rising output
    for direction in ("rise", "fall"):
        edges = [k for k, (_, _, figure) in enumerate(EDGES)
                 if figure and figure[0] != "clock" and figure[1] == direction]

        def output_energy(i, edges=edges, direction=direction):
            load = points[i][1]
            drawn = mean([energy(i, edge_windows[k]) for k in edges])
            return drawn - (load * vdd * vdd if direction == "rise" else 0.0)

        result.output_power[direction] = grid_of(output_energy, len(SLEWS), len(LOADS))

    # Clock energy with Q steady, at the smallest load
    for direction in ("rise", "fall"):
        k = next(k for k, (_, _, figure) in enumerate(EDGES) if figure == ("clock", direction))
        result.clock_power[direction] = [energy(s * len(LOADS), edge_windows[k])
                                         for s in range(len(SLEWS))]

    # Data energy and pin charges at the 0.1 ns clock slew and the smallest load
    reference = SLEWS.index(0.1) * len(LOADS)
    data_moves = {"rise": [], "fall": []}
    level = EDGES[0][1]
    for k in range(len(EDGES) - 1):
        taken = EDGES[k + 1][1]
        if taken != level:
            data_moves["rise" if taken else "fall"].append(k)
            level = taken
    for direction, moves in data_moves.items():
        result.data_power[direction] = mean([energy(reference, data_windows[k]) for k in moves])
        result.capacitance[("D", direction)] = mean(
            [abs(runs[reference].charge("i(vd)", *data_windows[k])) / vdd * 1e12
             for k in moves])
    for direction in ("rise", "fall"):
        edges = [k for k, (kind, _, _) in enumerate(EDGES) if kind == direction]
        result.capacitance[("CK", direction)] = mean(
            [abs(runs[reference].charge("i(vck)", *edge_windows[k])) / vdd * 1e12
             for k in edges])


# Leakage deck

def tub_diodes(tub, index):
    """Return the isolbox diodes of one instance's tub, which the extracted netlist lacks."""
    return isolation.fixture_lines(tub, vpw=f"vpw{index}", vnw=f"vnw{index}", suffix=str(index))


def leakage_deck(corner, netlist, cell, tub):
    """Write each state with clock edges, then park the clock for the whole window."""
    spacing = spacing_of(corner)
    body = []
    for index, (clock_level, stored) in enumerate(STATES):
        changes = [(spacing, 1)] + ([] if clock_level else [(2 * spacing, 0)])
        body += instance(index, cell, steps(0, changes, SLEWS[1], vdd=corner.vdd),
                         steps(stored, [], DATA_SLEW, corner.vdd), 0, own_supplies=True)
        body += tub_diodes(tub, index)

    # Gear integration, because trapezoidal steps ring on the slow currents of parked nodes
    return deck(f"{cell} leakage at {corner.name}", corner, netlist, body, LEAKAGE_WINDOW,
                LEAKAGE_STEP, options="abstol=1e-15 reltol=1e-5 gmin=1e-15 method=gear",
                first_step=timing_of(corner).max_step / 2)


def instance_levels(vectors, index, time_index=-1):
    """Return the node voltages of one instance at one time point of a run."""
    levels = {}
    for name, values in vectors.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node.startswith(f"x{index}.") or node == f"q{index}":
            levels[node] = values[time_index]
    if f"q{index}" not in levels:
        raise CharacteriseError(f"no output q{index} in the leakage window")
    return levels


def leakage_op_deck(corner, netlist, cell, levels, tub):
    """Start an operating point of each state from the voltages at the end of its window."""
    vdd = corner.vdd
    lines = [f"* {cell} leakage operating point at {corner.name}", spice.header(corner),
             f".include {netlist}", ".option abstol=1e-12 vntol=1e-6 itl1=1000 gmin=1e-15"]
    for index, (clock_level, stored) in enumerate(STATES):
        lines += instance(index, cell, f"{clock_level * vdd:g}", f"{stored * vdd:g}", 0,
                          own_supplies=True)
        lines += tub_diodes(tub, index)
        lines += [f".nodeset v({node})={value:.9g}" for node, value in sorted(levels[index].items())]
    lines += [".op", ".end"]
    return "\n".join(lines) + "\n"


def operating_point_failed(log):
    """Return whether ngspice gave up the operating point and ramped the supplies instead."""
    return "Transient op started" in log or "source stepping failed" in log


@dataclass
class Reading:
    """Source currents of one instance of a leakage run, A, where they were taken, and its Q at
    the end of the window and at the operating point, V."""
    currents: dict
    source: str
    window_q: float
    point_q: float


def vector_of(vectors, name, where):
    try:
        return waveform.vector(vectors, name)
    except waveform.WaveformError as error:
        raise CharacteriseError(f"{where}: {error}") from error


def last_value(vectors, name, where):
    values = vector_of(vectors, name, where)
    if not values:
        raise CharacteriseError(f"{where}: {name} has no points")
    return values[-1]


def read_instances(window, point, converged, stored_levels, sources, vdd, where):
    """Return a reading of each instance, given its stored level, of the sources named by pin.
    The currents come from the operating point where it keeps the stored level, else from the
    mean of the window's last tenth."""
    time = vector_of(window, "time", f"{where}, window")
    if len(time) < 2:
        raise CharacteriseError(f"{where}: the window has {len(time)} points")
    end = time[-1]
    start = end * (1 - LEAKAGE_AVERAGE)
    readings = []
    for index, stored in enumerate(stored_levels):
        window_q = last_value(window, f"v(q{index})", f"{where}, window")
        point_q = last_value(point, f"v(q{index})", f"{where}, operating point")
        names = {pin: f"i({source}{index})" for pin, source in sources.items()}
        if converged and (point_q > vdd / 2) == bool(stored):
            currents = {pin: last_value(point, name, f"{where}, operating point")
                        for pin, name in names.items()}
            readings.append(Reading(currents, "operating point", window_q, point_q))
            continue

        # Average the window's last tenth where the operating point loses the state
        currents = {pin: waveform.average(time, vector_of(window, name, f"{where}, window"),
                                          start, end)
                    for pin, name in names.items()}
        readings.append(Reading(currents, "end of the window", window_q, point_q))
    return readings


def read_leakage(window, operating_point, corner, result, converged=True):
    """Fill the per-supply leakage of each state in pW, and return the mean in W.

    Each state is written by clock edges. Its figure is the operating point started from the
    end of its window, or the window's last tenth where that operating point loses the state.
    """
    volts = {"VDD": corner.vdd, "VSS": 0.0, "VPW": 0.0, "VNW": corner.vdd}
    where = f"leakage at {corner.name}"
    readings = read_instances(window, operating_point, converged,
                              [stored for _, stored in STATES],
                              {supply: supply.lower() for supply in SUPPLIES}, corner.vdd, where)
    for index, (state, reading) in enumerate(zip(STATES, readings)):
        if (reading.window_q > corner.vdd / 2) != bool(state[1]):
            raise CharacteriseError(f"{where}: state {index} read back Q = "
                                    f"{reading.window_q:.3f} V at the end of the window, not "
                                    f"{state[1]}")
        result.leakage_source[state] = reading.source
        if reading.source != "operating point":
            reason = "lost by" if converged else "not found by"
            print(f"characterise: {corner.name} state CK={state[0]} Q={state[1]} is {reason} the "
                  "operating point, so its leakage is the end of its window", flush=True)
        for supply in SUPPLIES:
            result.leakage[(state, supply)] = -volts[supply] * reading.currents[supply] * 1e12
    return mean([sum(result.leakage[(state, supply)] for supply in SUPPLIES)
                 for state in STATES]) * 1e-12


# Constraint points

def constraint_points():
    """Return the grid points of a constraint table, D slew first, in table order."""
    return [(d_slew, ck_slew) for d_slew in CONSTRAINT_SLEWS for ck_slew in CONSTRAINT_SLEWS]


def between(slews):
    """Return the slews of a grid with the midpoint of each interval added, in order."""
    fine = [slews[0]]
    for low, high in zip(slews, slews[1:]):
        fine += [round((low + high) / 2, 6), high]
    return fine


def midpoints():
    """Return each midpoint of the table as (D slew, CK slew, grid points that it lies between).
    A midpoint takes the mean of those points, as linear interpolation gives there."""
    size = len(CONSTRAINT_SLEWS)
    fine = between(CONSTRAINT_SLEWS)
    result = []
    for row, d_slew in enumerate(fine):
        for column, ck_slew in enumerate(fine):

            # Skip the grid points themselves
            if row % 2 == 0 and column % 2 == 0:
                continue
            rows = sorted({row // 2, (row + 1) // 2})
            columns = sorted({column // 2, (column + 1) // 2})
            result.append((d_slew, ck_slew, [r * size + c for r in rows for c in columns]))
    return result


def interpolated(values, neighbours):
    """Return the value that linear interpolation gives halfway between grid points, ns."""
    if not neighbours:
        raise CharacteriseError("a midpoint with no grid points around it")
    return sum(values[point] for point in neighbours) / len(neighbours)


def expected_level(table):
    """Return the level that the test edge must store."""
    kind, sense, _ = table
    new = 1 if sense == "rise" else 0
    return new if kind == "setup" else 1 - new


# Constraint decks

@dataclass
class Check:
    """One constraint transient: where it runs, the time of D against the edge (ns, setup
    before and hold after), whether it must pass, and what it confirms."""
    d_slew: float
    ck_slew: float
    value: float
    must_pass: bool
    role: str
    point: int = None


def constraint_deck(corner, netlist, cell, table, checks):
    """Return a deck of one cell that runs once for each check."""
    kind, sense, edge = table
    vdd = corner.vdd
    timing = timing_of(corner)
    clock_start = 0 if edge == "rise" else 1
    new = 1 if sense == "rise" else 0
    sources = [".param clock_half=0.1n data_half=0.1n data_time=1n edge_time=2n",
               f"vck ck 0 pwl(0 {clock_start * vdd:g} {{edge_time-clock_half}} "
               f"{clock_start * vdd:g} {{edge_time+clock_half}} {(1 - clock_start) * vdd:g})",
               f"vd d 0 pwl(0 {(1 - new) * vdd:g} {{data_time-data_half}} {(1 - new) * vdd:g} "
               f"{{data_time+data_half}} {new * vdd:g})"]

    # Setup moves D to the new level before the edge, and hold moves it back after
    stored = 1 - new if kind == "setup" else new
    direction = -1 if kind == "setup" else 1

    # Start with Q at the other level, held by the latch that drives Q before the edge
    node = "n3" if clock_start == 0 else "n1"
    lines = one_cell(corner, netlist, cell, f"{cell} {kind} of D {sense} at CK {edge}, "
                     f"{corner.name}", sources, f"{CONSTRAINT_LOAD:g}p",
                     f"v(x1.{node})={stored * vdd:g}")

    # Run each check on its own time steps, so that no other check moves its result
    for index, check in enumerate(checks):
        signed = check.value * direction
        test = edge_time(signed, check.d_slew, check.ck_slew)
        lines += loop_step([("clock_half", f"{ramp(check.ck_slew) / 2:.6g}n"),
                            ("data_half", f"{ramp(check.d_slew) / 2:.6g}n"),
                            ("data_time", f"{test + signed:.6g}n"),
                            ("edge_time", f"{test:.6g}n")],
                           timing.constraint_max_step, test + timing.settle, output_name(index),
                           "v(ck) v(q)")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_time(signed_value, d_slew, ck_slew):
    """Return the time of the tested edge, ns, with room for both ramps before it."""
    return max(0.0, -signed_value) + (ramp(d_slew) + ramp(ck_slew)) / 2 + LEAD


def output_name(index):
    return f"candidate{index}.raw"


def constraint_run(folder, corner, netlist, cell, table, checks, label):
    return spice.Run(folder, constraint_deck(corner, netlist, cell, table, checks), label,
                     cells=1, outputs=[output_name(k) for k in range(len(checks))])


def measure(run, corner, table, checks):
    """Return the CK to Q delay (ns, or None) and the level stored by each check's run."""
    kind, _, edge = table
    timing = timing_of(corner)
    expected = expected_level(table)
    direction = "rise" if expected else "fall"
    sign = -1 if kind == "setup" else 1
    if len(run.output_vectors) != len(checks):
        raise CharacteriseError(f"{corner.name} {'_'.join(table)}: {len(run.output_vectors)} "
                                f"runs, not {len(checks)}")
    readings = []
    for index, check in enumerate(checks):
        test = edge_time(check.value * sign, check.d_slew, check.ck_slew)
        waves = Waves(run.output_vectors[index], f"{corner.name} {'_'.join(table)} run {index}")
        delay = waves.delay("", edge, direction, test - ramp(check.ck_slew), corner.vdd,
                            last=True)
        end = waves.value("v(q)", test + timing.settle - timing.constraint_max_step)
        readings.append((delay, end))
    return readings


def passes(delay, end, reference, expected, vdd):
    """Return whether a run stored the right value within the push-out of a reference."""
    if delay is None or (end > vdd / 2) != bool(expected):
        return False
    return delay <= PUSH_OUT * reference


def offset_range(corner):
    """Return the widest offsets searched, in grid steps, on the coarse grid."""
    coarse = SEARCH_STEPS[0]
    high = round(timing_of(corner).reach / GRID) // coarse * coarse
    return -high, high


# References

def reference_key(table, ck_slew):
    """Return what a table's reference depends on: CK edge, level stored and CK slew."""
    return table[2], expected_level(table), ck_slew


def reference_tables():
    """Return one table for each CK edge and level stored, whose long setup is the reference."""
    return [table for table in TABLES if table[0] == "setup"]


def references(corner, netlist, cell, jobs, counter):
    """Return the CK to Q delay with a long setup at each CK slew of the tables and between
    their grid points, ns, run in the constraint decks' own settings and at their load."""
    reach = offset_range(corner)[1] * GRID
    fine = between(CONSTRAINT_SLEWS)
    plans = {table: [Check(CONSTRAINT_SLEWS[0], ck_slew, reach, True, "reference")
                     for ck_slew in fine] for table in reference_tables()}
    runs = run_decks(corner, netlist, cell, plans, jobs, counter, "reference", "reference")
    return read_references(corner, plans, [runs[table] for table in plans])


def read_references(corner, plans, runs):
    delays = {}
    for (table, checks), run in zip(plans.items(), runs):
        for check, (delay, end) in zip(checks, measure(run, corner, table, checks)):
            if delay is None or (end > corner.vdd / 2) != bool(expected_level(table)):
                raise CharacteriseError(f"{corner.name} {'_'.join(table)}: a long setup at "
                                        f"{check.ck_slew:g} ns CK slew stores the wrong value")
            delays[reference_key(table, check.ck_slew)] = delay
    return delays


def reference_of(delays, table, ck_slew):
    key = reference_key(table, ck_slew)
    if key not in delays:
        raise CharacteriseError(f"no reference delay for {'_'.join(table)} at {ck_slew:g} ns "
                                "CK slew")
    return delays[key]


# Search

def verify(corner, netlist, cell, delays, plans, jobs, counter, label):
    """Run the checks of each table and return those whose verdict is not the one wanted."""
    verdicts = run_plans(corner, netlist, cell, delays, plans, jobs, counter, label, label)
    return [(table, check) for table, checks in plans.items()
            for check, verdict in zip(checks, verdicts[table]) if verdict != check.must_pass]


def judge(run, corner, table, checks, delays):
    """Return pass or fail of each check against the push-out of its reference."""
    expected = expected_level(table)
    return [passes(delay, end, reference_of(delays, table, check.ck_slew), expected, corner.vdd)
            for check, (delay, end) in zip(checks, measure(run, corner, table, checks))]


def search(corner, netlist, cell, delays, jobs, counter, points=None, label="search"):
    """Search the least passing value of each table at each of its points (the grid points by
    default), from the long end down, and return them in ns."""
    if points is None:
        points = {table: constraint_points() for table in TABLES}
    low, high = offset_range(corner)
    known = {table: [{} for _ in points[table]] for table in TABLES}
    bracket = {table: [(low, high) for _ in points[table]] for table in TABLES}
    for level, step in enumerate(SEARCH_STEPS):
        plans = {}
        for table in TABLES:
            checks = []
            for point, (d_slew, ck_slew) in enumerate(points[table]):
                bottom, top = bracket[table][point]
                offsets = range(top, bottom - 1, -step) if level == 0 else range(top - step,
                                                                                bottom, -step)
                checks += [Check(d_slew, ck_slew, offset * GRID, True, label, point)
                           for offset in offsets]
            plans[table] = checks
        verdicts = run_plans(corner, netlist, cell, delays, plans, jobs, counter,
                             f"{label}{level}", f"{label} {level + 1} of {len(SEARCH_STEPS)}")
        for table, checks in plans.items():
            for check, verdict in zip(checks, verdicts[table]):
                known[table][check.point][round(check.value / GRID)] = verdict
            for point in range(len(points[table])):
                bracket[table][point] = boundary(known[table][point], corner, table, point)
    return {table: [bracket[table][point][1] * GRID for point in range(len(points[table]))]
            for table in TABLES}


def run_decks(corner, netlist, cell, plans, jobs, counter, folder, label):
    """Run the checks of each table that has any in a deck of its own, and return the runs by
    table."""
    tables = [table for table, checks in plans.items() if checks]
    runs = [constraint_run(RUNS / cell / corner.name / f"{folder}_{'_'.join(table)}", corner,
                           netlist, cell, table, plans[table],
                           f"{corner.name}, {label}, {'_'.join(table)}, {len(plans[table])} runs")
            for table in tables]
    spice.run_all(runs, jobs, "characterise")
    counter.add(runs)
    return dict(zip(tables, runs))


def run_plans(corner, netlist, cell, delays, plans, jobs, counter, folder, label):
    """Run the checks of each table in a deck of its own and return each table's verdicts."""
    runs = run_decks(corner, netlist, cell, plans, jobs, counter, folder, label)
    return {table: judge(runs[table], corner, table, checks, delays) if checks else []
            for table, checks in plans.items()}


def boundary(verdicts, corner, table, point):
    """Return the highest failing and the least passing offset above it."""
    offsets = sorted(verdicts, reverse=True)
    if not offsets or not verdicts[offsets[0]]:
        raise CharacteriseError(f"{corner.name} {table} point {point}: the longest offset "
                                "fails, so the search range is too short")
    passing = offsets[0]
    for offset in offsets[1:]:
        if not verdicts[offset]:
            return offset, passing
        passing = offset
    raise CharacteriseError(f"{corner.name} {table} point {point}: every offset passes, "
                            "so the search range does not reach the failing side")


# Confirmation

def least_checks(searched):
    """Return the checks of the least searched values: a pass at each, a fail a step tighter."""
    plans = {}
    for table in TABLES:
        checks = []
        for point, (d_slew, ck_slew) in enumerate(constraint_points()):
            value = searched[table][point]
            checks += [Check(d_slew, ck_slew, value, True, "searched", point),
                       Check(d_slew, ck_slew, round(value / GRID - 1) * GRID, False, "tighter",
                             point)]
        plans[table] = checks
    return plans


def midpoint_checks(committed):
    """Return a pass at every midpoint, at the value that interpolation gives there."""
    return {table: [Check(d_slew, ck_slew, interpolated(committed[table], neighbours), True,
                          "midpoint") for d_slew, ck_slew, neighbours in midpoints()]
            for table in TABLES}


def committed_checks(committed, searched):
    """Return a pass at each committed value that was raised above the searched one."""
    plans = {}
    for table in TABLES:
        checks = []
        for point, (d_slew, ck_slew) in enumerate(constraint_points()):
            value = committed[table][point]
            if value < searched[table][point] - GRID / 2:
                raise CharacteriseError(f"{'_'.join(table)} point {point}: the committed value "
                                        f"{value:.2f} ns is below the least searched "
                                        f"{searched[table][point]:.2f} ns")
            if value > searched[table][point] + GRID / 2:
                checks.append(Check(d_slew, ck_slew, value, True, "committed", point))
        plans[table] = checks
    return plans


def joined(*plan_sets):
    return {table: [check for plans in plan_sets for check in plans[table]] for table in TABLES}


def confirm(corner, netlist, cell, delays, committed, searched, jobs, counter):
    """Confirm the least searched values, the raised ones and every midpoint."""
    plans = joined(least_checks(searched), committed_checks(committed, searched),
                   midpoint_checks(committed))
    return verify(corner, netlist, cell, delays, plans, jobs, counter, "confirm")


def describe(miss):
    table, check = miss
    where = f"{'_'.join(table)} at D {check.d_slew:g} ns and CK {check.ck_slew:g} ns"
    if check.must_pass:
        return f"{where}: the {check.role} value {check.value:.3f} ns fails"
    return f"{where}: still passes one step tighter than the searched value, at {check.value:.2f} ns"


def settle(corner, netlist, cell, delays, searched, jobs, counter):
    """Move searched values a step at a time until a pass and a fail a step tighter agree."""
    for round_number in range(SETTLE_ROUNDS + 1):
        misses = verify(corner, netlist, cell, delays, least_checks(searched), jobs, counter,
                        f"settle{round_number + 1}")
        if not misses:
            return searched
        if round_number == SETTLE_ROUNDS:
            break
        for table, check in misses:
            print(f"characterise: {describe((table, check))}, moved one step", flush=True)
            move = 1 if check.must_pass else -1
            searched[table][check.point] = round(searched[table][check.point] / GRID + move) * GRID
    raise CharacteriseError(f"{corner.name}: the confirmation decks still disagree after "
                            f"{SETTLE_ROUNDS} rounds")


def raise_values(corner, netlist, cell, delays, searched, jobs, counter):
    """Raise the grid values around each failing midpoint until every midpoint passes, and
    return them. A failing midpoint's own least value is searched, and the grid values that
    raised_points picks around it are raised by the steps that bring its interpolated value up
    to that. A raised grid value that fails is raised one step further."""
    committed = {table: list(values) for table, values in searched.items()}
    for round_number in range(RAISE_ROUNDS + 1):
        plans = joined(midpoint_checks(committed), committed_checks(committed, searched))
        misses = verify(corner, netlist, cell, delays, plans, jobs, counter,
                        f"midpoints{round_number + 1}")
        if not misses:
            return committed
        if round_number == RAISE_ROUNDS:
            break

        # Raise a raised grid value that fails one step further, since the cell's constraint
        # can fail again at a single value above its least
        steps = {}
        for table, check in misses:
            if check.role == "committed":
                print(f"characterise: {describe((table, check))}, raised one step", flush=True)
                steps[(table, check.point)] = 1
        misses = [(table, check) for table, check in misses if check.role == "midpoint"]

        points = {table: [(check.d_slew, check.ck_slew) for missed, check in misses
                          if missed == table] for table in TABLES}
        needed = (search(corner, netlist, cell, delays, jobs, counter, points,
                         f"midsearch{round_number + 1}_") if misses else {})
        for table in needed:
            for check, value in zip([c for missed, c in misses if missed == table],
                                    needed[table]):
                count = max(1, math.ceil((value - check.value) / GRID - 1e-6))
                raised = raised_points(check, count)
                print(f"characterise: {describe((table, check))} and passes from "
                      f"{value:.2f} ns, {len(raised)} grid values around it raised "
                      f"{max(raised.values())} steps", flush=True)
                for point, each in raised.items():
                    steps[(table, point)] = max(steps.get((table, point), 0), each)
        for (table, point), count in steps.items():
            committed[table][point] = round(committed[table][point] / GRID + count) * GRID
    raise CharacteriseError(f"{corner.name}: a midpoint or a raised value still fails after "
                            f"{RAISE_ROUNDS} rounds of raises")


def neighbours_of(check):
    return next(points for d_slew, ck_slew, points in midpoints()
                if (d_slew, ck_slew) == (check.d_slew, check.ck_slew))


def raised_points(check, count):
    """Return the grid points to raise for a midpoint short by count steps, each with its steps.

    Along each slew, a midpoint between the last two grid values raises only the last, since
    the inner value also sets the interval on its other side, where the cell's constraint can
    be far less. The points raised then share the midpoint's shortfall between them.
    """
    neighbours = neighbours_of(check)
    size = len(CONSTRAINT_SLEWS)
    last = size - 1

    # Keep only the outer value of a last interval
    chosen = []
    for axis in (lambda point: point // size, lambda point: point % size):
        indexes = sorted({axis(point) for point in neighbours})
        chosen.append([last] if indexes == [last - 1, last] else indexes)
    points = [row * size + column for row in chosen[0] for column in chosen[1]]
    each = math.ceil(count * len(neighbours) / len(points) - 1e-9)
    return {point: each for point in points}


# Search record

def record_name(corner_name):
    return f"cupwell_{corner_name}_search.toml"


def record_text(corner_name, cells):
    """Return the search record of a corner, the least searched values of each cell."""
    lines = [f"# Least searched setup and hold at {corner_name}, ns, in the Liberty's table order",
             "# Written by python3 -m cupwell.characterise --search, do not edit"]
    for cell in sorted(cells):
        lines += ["", f"[{cell}]"]
        for table in TABLES:
            values = ", ".join(liberty.number(value) for value in cells[cell][table])
            lines.append(f"{'_'.join(table)} = [{values}]")
    return "\n".join(lines) + "\n"


def read_records(path):
    """Return every cell's least searched values from a search record."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"no search record {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from error
    names = {"_".join(table): table for table in TABLES}
    cells = {}
    for cell, tables in data.items():
        if not isinstance(tables, dict):
            raise CharacteriseError(f"{path}: {cell} is not a table of constraints")
        cells[cell] = {names.get(name, name): values for name, values in tables.items()}
        checked(cells[cell], f"{path}: {cell}")
    return cells


def checked(searched, where):
    """Return a cell's values, or fail where a table is missing, extra, short or not numbers."""
    names = sorted("_".join(table) for table in TABLES)
    given = sorted("_".join(table) if isinstance(table, tuple) else str(table)
                   for table in searched)
    if given != names:
        raise CharacteriseError(f"{where} has tables {given}, not {names}")
    size = len(constraint_points())
    for table, values in searched.items():
        if (not isinstance(values, list) or len(values) != size
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                           and math.isfinite(value) for value in values)):
            raise CharacteriseError(f"{where} {'_'.join(table)} is not a list of {size} numbers")
        searched[table] = [float(value) for value in values]
    return searched


def read_record(path, cell):
    cells = read_records(path)
    if cell not in cells:
        raise CharacteriseError(f"{path}: no least searched values of {cell}; run make search")
    return cells[cell]


def write_record(path, corner_name, cell, searched):
    """Write a cell's least searched values into a corner's record, keeping the other cells
    of the record at path."""
    path = Path(path)
    cells = read_records(path) if path.is_file() else {}
    cells[cell] = checked({table: list(values) for table, values in searched.items()},
                          f"least searched values of {cell}")
    path.write_text(record_text(corner_name, cells))


# Corner driver

def over_share(counter):
    """Return whether a corner's counted cost exceeds its share."""
    return counter.core_seconds() > CORNER_SHARE


def characterise(corner, netlist, cell, jobs, search_again):
    counter = Counter()
    result = Result(corner)
    folder = RUNS / cell / corner.name

    # Run the leakage window and the delay deck side by side
    tub = isolation.cell_tub(cell)
    runs = [spice.Run(folder / "leakage", leakage_deck(corner, netlist, cell, tub),
                      f"{corner.name}, leakage window", cells=len(STATES)),
            delay_run(folder / "delays", corner, netlist, cell)]
    spice.run_all(runs, jobs, "characterise")
    counter.add(runs)

    # Start the leakage operating point from the end of each window
    levels = [instance_levels(runs[0].vectors, index) for index in range(len(STATES))]
    point = spice.Run(folder / "leakage_op", leakage_op_deck(corner, netlist, cell, levels, tub),
                      f"{corner.name}, leakage operating point", cells=len(STATES), analysis="op")
    spice.run_all([point], jobs, "characterise")
    counter.add([point])
    leakage_watts = read_leakage(runs[0].vectors, point.vectors, corner, result,
                                 not operating_point_failed(point.log))
    read_delay_deck(runs[1].output_vectors, corner, leakage_watts, result)

    # Search the least values again and raise those around failing midpoints, or take both
    # from the committed Liberty and search record
    delays = references(corner, netlist, cell, jobs, counter)
    if search_again:
        searched = settle(corner, netlist, cell, delays,
                          search(corner, netlist, cell, delays, jobs, counter), jobs, counter)
        committed = raise_values(corner, netlist, cell, delays, searched, jobs, counter)
    else:
        committed = liberty.read_constraints(COMMITTED / liberty.file_name(corner.name), cell,
                                             TABLES)
        searched = read_record(COMMITTED / record_name(corner.name), cell)
    misses = confirm(corner, netlist, cell, delays, committed, searched, jobs, counter)
    result.constraints = committed
    return result, searched, counter, misses


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupwell.characterise")
    parser.add_argument("corners", nargs="*", help="Liberty corners, all by default")
    parser.add_argument("-j", "--jobs", type=int, default=spice.default_jobs())
    parser.add_argument("--search", action="store_true",
                        help="search setup and hold again in place of the committed values")
    parser.add_argument("--cell", required=True, help="flip-flop to characterise")
    parser.add_argument("--netlist", help="netlist that holds the cell, the extracted one by "
                                          "default")
    parser.add_argument("--out", default=str(BUILT))
    options = parser.parse_args(arguments)

    # Find the cell in its netlist
    netlist = Path(options.netlist) if options.netlist else spice.extracted(options.cell)
    if not netlist.is_file():
        raise CharacteriseError(f"no extracted netlist {netlist}; run signoff extract first")
    flip_flop(netlist, options.cell)
    known = spice.corners()
    names = options.corners or list(TIMING)
    failed = False
    for name in names:
        if name not in known or name not in TIMING:
            raise CharacteriseError(f"{name} is not a Liberty corner")
        corner = known[name]
        print(f"characterise: {options.cell} at {name}", flush=True)
        result, searched, counter, misses = characterise(corner, netlist, options.cell,
                                                         options.jobs, options.search)

        # Write the cell into the corner's Liberty, even when a constraint misses, so that
        # it can be read
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        path = out / liberty.file_name(name)
        existing = path.read_text() if path.is_file() else None
        path.write_text(liberty.library(result, options.cell, existing))
        print(f"characterise: wrote {shown(path)}")
        if options.search:
            record = out / record_name(name)
            write_record(record, name, options.cell, searched)
            print(f"characterise: wrote {shown(record)}")

        # Report the counted runs against the corner's share
        share = "a search has no share" if options.search else f"share {CORNER_SHARE:.0f}"
        print(f"characterise: {options.cell} at {name} took {counter.runs} ngspice runs, "
              f"{counter.cell_iterations} cell-iterations, counted as "
              f"{counter.core_seconds():.1f} core-seconds ({share}); "
              f"the runs took {counter.seconds:.1f} s of wall time in all")
        if not options.search and over_share(counter):
            print(f"characterise: {options.cell} at {name} exceeds its share of "
                  f"{CORNER_SHARE:.0f} core-seconds with {counter.core_seconds():.1f}",
                  file=sys.stderr)
            failed = True
        for miss in misses:
            print(f"characterise: {name} constraint {describe(miss)}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, spice.SpiceError, liberty.LibertyError, NetlistError,
            isolation.IsolationError, waveform.WaveformError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
