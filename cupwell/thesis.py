"""Thesis bench."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cupwell import isolation, spice, standby, stimulus, waveform
from cupwell.characterise import pwl
from cupwell.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "thesis"
DRIVER = "cup_inv_1"
KIT_CELL = standby.KIT_CELL
KIT_DRIVER = "sg13g2_inv_1"
PATTERNS = stimulus.THESIS_PATTERNS
COMPARED = "11001100"

# Clock of the DETFF, ns, and the full ramp of every source
PERIOD = 2.0
BIT = PERIOD / 2
RAMP = 0.1
FIRST_EDGE = 1.0

# Load Q alone with the thesis's 25 fF, because its bench figure, which may load the drivers
# too, is missing from the text copy
LOAD = "25f"

# Patterns of warm-up, then of the average
WARM_UP = 1
AVERAGED = 1
POWER_OUTPUT = "power.raw"

# D-to-Q grid, ns before the measured edge of the sources: a coarse pass over the window, then
# every fine step within one coarse step of the coarse least
ARRIVAL_FIRST = 0.0
COARSE_STEP = 0.08
COARSE_COUNT = 11
FINE_STEP = 0.02
MEASURED_EDGE = FIRST_EDGE + BIT

# Maximum steps, ns
POWER_STEP = 0.01
DELAY_STEP = 0.01

# Parts' sums against the total of the shared supplies
BALANCE = 0.01

PARTS = ["data", "clock", "flop"]
SUPPLIES = {"cup": ["VDD", "VNW", "VPW", "VSS"], "kit": ["VDD", "VSS"]}
CASES = {"cup": [("rise", "rise"), ("rise", "fall"), ("fall", "rise"), ("fall", "fall")],
         "kit": [("rise", "rise"), ("rise", "fall")]}


class ThesisError(RuntimeError):
    pass


# Cells and setup

@dataclass
class Setup:
    corner: spice.Corner
    header: str
    includes: list
    cells: dict
    tubs: dict
    folder: Path


def read_cells(paths):
    """Return the subcircuits of the bench, each from its own netlist."""
    cells = {}
    for name, path in paths.items():
        try:
            cells[name] = standby.read_cell(path, name)
        except (NetlistError, standby.StandbyError) as error:
            raise ThesisError(str(error)) from error
    return cells


def from_signoff(flop):
    """Return the setup that signoff gives through its environment, or None outside it."""
    try:
        given = spice.from_signoff()
    except spice.SpiceError as error:
        raise ThesisError(str(error)) from error
    if given is None:
        return None
    names = [flop, DRIVER, KIT_CELL, KIT_DRIVER]
    return Setup(given.corner, f".include {given.header}", [given.netlist],
                 read_cells({name: given.netlist for name in names}), tubs(flop), given.folder)


def standalone(corner_name, flop):
    known = spice.corners()
    if corner_name not in known:
        raise ThesisError(f"{corner_name} is not a corner of {spice.LIMITS.name}")
    corner = known[corner_name]
    paths = {name: spice.extracted(name) for name in (flop, DRIVER, KIT_CELL, KIT_DRIVER)}
    missing = [str(path) for path in paths.values() if not path.is_file()]
    if missing:
        raise ThesisError(f"no extracted netlist {', '.join(missing)}; run signoff extract "
                          f"signoff/cupwell.toml {' '.join(paths)}")
    return Setup(corner, spice.header(corner), list(dict.fromkeys(paths.values())),
                 read_cells(paths), tubs(flop), RUNS / flop / corner_name)


def tubs(flop):
    try:
        return {name: isolation.cell_tub(name) for name in (flop, DRIVER)}
    except isolation.IsolationError as error:
        raise ThesisError(str(error)) from error


def kind_cells(setup, kind):
    """Return the flip-flop and the driver of one kind, cupwell's or the kit's."""
    flop = next(name for name in setup.cells if name not in (DRIVER, KIT_CELL, KIT_DRIVER))
    names = (flop, DRIVER) if kind == "cup" else (KIT_CELL, KIT_DRIVER)
    return [setup.cells[name] for name in names]


# Deck lines

def supply_volts(supply, vdd):
    return vdd if supply in ("VDD", "VNW") else 0.0


def subcircuit_line(name, cell, nets):
    """Return an instance with each port on the net of its pin."""
    try:
        pins = [nets[port.upper()] for port in cell.ports]
    except KeyError as error:
        raise ThesisError(f"{cell.name} has a port {error} that the bench does not drive") \
            from error
    return f"{name} {' '.join(pins)} {cell.name}"


def supply_lines(kind, suffix):
    """Return the shared supply sources of one instance, with a zero-volt source for each part."""
    lines = []
    for supply in SUPPLIES[kind]:
        net = supply.lower()
        level = "{vdd}" if supply in ("VDD", "VNW") else "0"
        lines.append(f"v{net}{suffix} {net}{suffix} 0 {level}")
        lines += [f"v{net}_{part}{suffix} {net}{suffix} {net}_{part}{suffix} 0" for part in PARTS]
    return lines


def part_nets(kind, part, suffix):
    return {supply: f"{supply.lower()}_{part}{suffix}" for supply in SUPPLIES[kind]}


def flip_flop_lines(setup, kind, suffix, clock_input=None):
    """Return a flip-flop and its two drivers, each on its own supply sources, with 25 fF on Q."""
    flop, driver = kind_cells(setup, kind)
    lines = supply_lines(kind, suffix)
    clock_input = clock_input or f"ack{suffix}"
    for part, pins in (("data", {"A": f"ad{suffix}", "Y": f"d{suffix}"}),
                       ("clock", {"A": clock_input, "Y": f"ck{suffix}"})):
        nets = part_nets(kind, part, suffix) | pins
        lines.append(subcircuit_line(f"x{part}{suffix}", driver, nets))
        if kind == "cup":
            lines += isolation.fixture_lines(setup.tubs[driver.name], vpw=nets["VPW"],
                                             vnw=nets["VNW"], suffix=f"_{part}{suffix}")
    nets = part_nets(kind, "flop", suffix)
    if kind == "cup":
        nets |= {"CK": f"ck{suffix}", "D": f"d{suffix}", "Q": f"q{suffix}"}
    else:
        nets |= {"CLK": f"ck{suffix}", "D": f"d{suffix}", "Q": f"q{suffix}",
                 "RESET_B": nets["VDD"]}
    lines.append(subcircuit_line(f"xflop{suffix}", flop, nets))
    if kind == "cup":
        lines += isolation.fixture_lines(setup.tubs[flop.name], vpw=nets["VPW"], vnw=nets["VNW"],
                                         suffix=f"_flop{suffix}")
    lines.append(f"cq{suffix} q{suffix} 0 {LOAD}")
    return lines


def deck_head(setup, title):
    lines = [f"* {title}", setup.header]
    lines += [f".include {path}" for path in setup.includes]
    return lines + [".option acct"]


def control_lines():
    return [".control", "set filetype=binary"]


# Sources

def clock_period(kind):
    """Return the clock period, ns: the kit's flip-flop takes the same bits at its rising edges."""
    return PERIOD if kind == "cup" else BIT


def clock_source(kind, vdd):
    """Return the clock driver's input, which falls first, so that CK rises at the first edge."""
    period = clock_period(kind)
    return (f"pulse({vdd:g} 0 {FIRST_EDGE - RAMP / 2:g}n {RAMP:g}n {RAMP:g}n "
            f"{period / 2 - RAMP:g}n {period:g}n)")


def edge_time(edge):
    return FIRST_EDGE + edge * BIT


def data_source(bits, vdd):
    """Return the data driver's input, the complement of each bit, moving half way between the
    edges that take two bits."""
    points = [(0.0, (1 - bits[0]) * vdd)]
    for edge in range(1, len(bits)):
        if bits[edge] != bits[edge - 1]:
            middle = edge_time(edge) - BIT / 2
            points += [(middle - RAMP / 2, (1 - bits[edge - 1]) * vdd),
                       (middle + RAMP / 2, (1 - bits[edge]) * vdd)]
    return pwl(points)


# Power deck

def counted_edges(pattern):
    return len(pattern) * (WARM_UP + AVERAGED)


def power_window(pattern):
    """Return the averaged patterns, ns, from a data move to the one a whole pattern later."""
    start = edge_time(len(pattern) * WARM_UP) - BIT / 2
    return start, start + len(pattern) * AVERAGED * BIT


def power_stop(pattern):
    """Return the end of a run, just past the edge at which the last counted edge is read."""
    return edge_time(counted_edges(pattern)) + 3 * RAMP


def power_deck(setup, kind, patterns):
    """Return one deck with an instance for each pattern."""
    flop = kind_cells(setup, kind)[0]
    lines = deck_head(setup, f"{flop.name} thesis power at {setup.corner.name}")
    saves = []
    for index, pattern in enumerate(patterns):
        bits = [int(bit) for bit in pattern] * (WARM_UP + AVERAGED + 1)
        lines.append(f"* pattern {pattern}")
        lines += flip_flop_lines(setup, kind, index)
        lines += [f"vack{index} ack{index} 0 {clock_source(kind, setup.corner.vdd)}",
                  f"vad{index} ad{index} 0 {data_source(bits, setup.corner.vdd)}"]
        saves += [f"v(ck{index})", f"v(q{index})"]
        for supply in SUPPLIES[kind]:
            net = supply.lower()
            saves.append(f"i(v{net}{index})")
            saves += [f"i(v{net}_{part}{index})" for part in PARTS]
    stop = max(power_stop(pattern) for pattern in patterns)
    lines += control_lines()
    lines += [f"tran {POWER_STEP / 2:g}n {stop:.6g}n 0 {POWER_STEP:g}n",
              f"write {POWER_OUTPUT} {' '.join(saves)}", "rusage traniter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Power:
    """Mean power of each part and of the shared supplies over the averaged patterns, uW, and the
    edges after which Q is wrong."""
    pattern: str
    parts: dict
    total: float
    wrong: list = field(default_factory=list)

    def balance(self):
        """Return the parts' sum less the total, as a share of the total."""
        if self.total <= 0:
            raise ThesisError(f"pattern {self.pattern} draws {self.total:.4g} uW in all")
        return (sum(self.parts.values()) - self.total) / self.total


def vector_of(vectors, name, where):
    try:
        return waveform.vector(vectors, name)
    except waveform.WaveformError as error:
        raise ThesisError(f"{where}: {error}") from error


def mean_power(time, vectors, kind, name, start, end, vdd, where):
    """Return the power through the sources of one part or of the shared supplies, uW, from the
    mean current of each supply. A zero-volt source of a part carries the current that the part
    draws, and a shared source the total's negative."""
    power = 0.0
    for supply in SUPPLIES[kind]:
        current = vector_of(vectors, f"i(v{supply.lower()}{name})", where)
        try:
            power += supply_volts(supply, vdd) * waveform.average(time, current, start, end)
        except waveform.WaveformError as error:
            raise ThesisError(f"{where}: {error}") from error
    return power * 1e6


def edge_crossings(time, clock, edges, directions, vdd, where):
    """Return the 50% crossing of CK at the pin for each source edge, in the direction of that
    edge. An edge that is missing, as in a cut run, fails."""
    found = []
    for edge in range(edges):
        direction = directions[edge % len(directions)]
        after = edge_time(edge) - BIT / 2
        moment = waveform.crossing(time, clock, vdd / 2, direction, after)
        if moment is None or moment > edge_time(edge) + BIT / 2:
            raise ThesisError(f"{where}: CK has no {direction} at edge {edge}")
        found.append(moment)
    return found


def wrong_edges(time, clock, output, bits, directions, vdd, where):
    """Return the edges after which Q is not the bit that the edge takes, read as the next edge
    of CK at the pin crosses half the supply."""
    edges = len(bits)
    crossings = edge_crossings(time, clock, edges + 1, directions, vdd, where)
    wrong = []
    for edge, bit in enumerate(bits):
        try:
            level = waveform.value_at(time, output, crossings[edge + 1])
        except waveform.WaveformError as error:
            raise ThesisError(f"{where}: Q after edge {edge}: {error}") from error
        if (level > vdd / 2) != bool(bit):
            wrong.append(edge)
    return wrong


def directions_of(kind):
    return ["rise", "fall"] if kind == "cup" else ["rise"]


def read_power(vectors, kind, patterns, vdd, label):
    """Return the power and the wrong edges of each pattern of a power run."""
    time = [moment * 1e9 for moment in vector_of(vectors, "time", label)]
    found = []
    for index, pattern in enumerate(patterns):
        where = f"{label}, pattern {pattern}"
        start, end = power_window(pattern)
        parts = {part: mean_power(time, vectors, kind, f"_{part}{index}", start, end, vdd, where)
                 for part in PARTS}
        total = -mean_power(time, vectors, kind, str(index), start, end, vdd, where)
        bits = [int(bit) for bit in pattern] * (WARM_UP + AVERAGED)
        wrong = wrong_edges(time, vector_of(vectors, f"v(ck{index})", where),
                            vector_of(vectors, f"v(q{index})", where), bits, directions_of(kind),
                            vdd, where)
        found.append(Power(pattern, parts, total, wrong))
    return found


def balanced(powers, tolerance=BALANCE):
    """Fail where the parts of a pattern do not add up to the total of the shared supplies."""
    for power in powers:
        share = power.balance()
        if abs(share) > tolerance:
            raise ThesisError(f"pattern {power.pattern}: the parts add up to "
                              f"{sum(power.parts.values()):.5g} uW against a total of "
                              f"{power.total:.5g} uW ({share * 100:+.2f}%)")
    return powers


# D-to-Q deck

def coarse_arrivals():
    """Return the times from the move of D to the measured edge, at the sources, ns."""
    return [round(ARRIVAL_FIRST + k * COARSE_STEP, 6) for k in range(COARSE_COUNT)]


def fine_arrivals(centre):
    """Return the fine steps within one coarse step either side of a coarse arrival."""
    side = round(COARSE_STEP / FINE_STEP) - 1
    return [round(centre + k * FINE_STEP, 6) for k in range(-side, side + 1) if k]


def delay_clock(kind, edge, vdd):
    """Return a clock driver's input with one edge before the measured one, which sets Q to the
    level that D leaves. The kit's flip-flop gets a whole period of its clock before."""
    half = RAMP / 2
    if kind == "cup":
        first, second = (0, vdd) if edge == "rise" else (vdd, 0)
        return pwl([(0.0, first), (FIRST_EDGE - half, first), (FIRST_EDGE + half, second),
                    (MEASURED_EDGE - half, second), (MEASURED_EDGE + half, first)])
    middle = (FIRST_EDGE + MEASURED_EDGE) / 2
    return pwl([(0.0, vdd), (FIRST_EDGE - half, vdd), (FIRST_EDGE + half, 0),
                (middle - half, 0), (middle + half, vdd), (MEASURED_EDGE - half, vdd),
                (MEASURED_EDGE + half, 0)])


def delay_data(sense, index, vdd):
    """Return a data driver's input, whose output moves in one sense at the arrival that each
    transient of the loop sets."""
    old, new = (0, 1) if sense == "rise" else (1, 0)
    half = RAMP / 2
    return (f"pwl(0 {(1 - old) * vdd:g} {{{MEASURED_EDGE - half:g}n-arrival{index}}} "
            f"{(1 - old) * vdd:g} {{{MEASURED_EDGE + half:g}n-arrival{index}}} {(1 - new) * vdd:g})")


def delay_output(stage, step):
    return f"{stage}{step}.raw"


def delay_stop():
    """Return the end of a delay run, past the read of Q one bit after the measured edge."""
    return MEASURED_EDGE + BIT + 2 * RAMP


def delay_deck(setup, kind, stage, transients):
    """Return one deck with an instance for each case, whose transient runs once for each set of
    arrivals, one for each case. Where the arrivals are equal, every instance moves D at the
    same time, so that their steps coincide."""
    flop = kind_cells(setup, kind)[0]
    vdd = setup.corner.vdd
    cases = CASES[kind]
    lines = deck_head(setup, f"{flop.name} thesis D-to-Q delay, {stage} pass, at "
                             f"{setup.corner.name}")
    lines += [f".param arrival{index}={transients[0][case]:g}n"
              for index, case in enumerate(cases)]
    lines += [f"vack_{edge} ack_{edge} 0 {delay_clock(kind, edge, vdd)}"
              for edge in dict.fromkeys(edge for edge, _ in cases)]
    saves = []
    for index, (edge, sense) in enumerate(cases):
        lines.append(f"* {edge} edge, D {sense}")
        lines += flip_flop_lines(setup, kind, index, f"ack_{edge}")
        lines.append(f"vad{index} ad{index} 0 {delay_data(sense, index, vdd)}")
        saves += [f"v(ck{index})", f"v(d{index})", f"v(q{index})"]
    lines += control_lines()
    for step, arrivals in enumerate(transients):
        lines += [f"alterparam arrival{index}={arrivals[case]:g}n"
                  for index, case in enumerate(cases)]
        lines += ["reset", f"tran {DELAY_STEP / 2:g}n {delay_stop():.6g}n 0 {DELAY_STEP:g}n",
                  f"write {delay_output(stage, step)} {' '.join(saves)}", "rusage traniter",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_run(setup, kind, stage, transients):
    name = kind_cells(setup, kind)[0].name
    return spice.Run(setup.folder / f"{kind}_delay_{stage}",
                     delay_deck(setup, kind, stage, transients),
                     f"{setup.corner.name}, {name} D-to-Q, {stage} pass", cells=len(CASES[kind]),
                     outputs=[delay_output(stage, step) for step in range(len(transients))])


def coarse_transients(kind):
    return [{case: arrival for case in CASES[kind]} for arrival in coarse_arrivals()]


def fine_transients(kind, coarse):
    """Return the fine arrivals of each case around its coarse least, one transient a step."""
    steps = {case: fine_arrivals(coarse[case].arrival) for case in CASES[kind]}
    count = len(next(iter(steps.values())))
    return [{case: steps[case][step] for case in CASES[kind]} for step in range(count)]


@dataclass
class Arrival:
    """One arrival of D: its time before the edge, ns, and the D-to-Q delay at the pins, ns, or
    None where the edge stores the wrong value."""
    arrival: float
    delay: float


def measure_delay(time, clock, data, output, edge, sense, vdd, where):
    """Return the D-to-Q delay of one instance, ns, or None when Q does not hold the new level of
    D one bit after the measured edge."""
    level = vdd / 2
    moved = waveform.crossing(time, data, level, sense)
    taken = waveform.crossing(time, clock, level, edge, FIRST_EDGE + BIT / 2)
    if moved is None or taken is None:
        raise ThesisError(f"{where}: {'D' if moved is None else 'CK'} does not cross half the "
                          "supply")
    try:
        before = waveform.value_at(time, output, taken)
        after = waveform.value_at(time, output, taken + BIT)
    except waveform.WaveformError as error:
        raise ThesisError(f"{where}: {error}") from error
    new = sense == "rise"
    if (before > level) == new:
        raise ThesisError(f"{where}: Q is already at the new level of D at the measured edge, "
                          "so either it took D early or the edge before did not set the old "
                          "level")
    if (after > level) != new:
        return None
    changed = waveform.crossing(time, output, level, sense, taken)
    if changed is None or changed > taken + BIT:
        raise ThesisError(f"{where}: Q holds the new level without crossing half the supply")
    return changed - moved


def read_delays(outputs, kind, transients, vdd, label):
    """Return the arrivals of each case of a delay run, from the vectors of each transient of
    its loop."""
    if len(outputs) != len(transients):
        raise ThesisError(f"{label}: {len(outputs)} transients, not {len(transients)}")
    found = {case: [] for case in CASES[kind]}
    for arrivals, vectors in zip(transients, outputs):
        time = [moment * 1e9 for moment in vector_of(vectors, "time", label)]
        for index, case in enumerate(CASES[kind]):
            arrival = arrivals[case]
            where = f"{label}, {case[0]} edge, D {case[1]} {arrival * 1000:g} ps before it"
            delay = measure_delay(time, vector_of(vectors, f"v(ck{index})", where),
                                  vector_of(vectors, f"v(d{index})", where),
                                  vector_of(vectors, f"v(q{index})", where), *case, vdd, where)
            found[case].append(Arrival(arrival, delay))
    return found


def merged(coarse, fine):
    """Return the arrivals of both passes of each case, in grid order."""
    return {case: sorted(coarse[case] + fine.get(case, []), key=lambda point: point.arrival)
            for case in coarse}


def least(points, where):
    """Return the arrival with the least delay, which must lie inside the searched window."""
    if not points:
        raise ThesisError(f"{where}: no arrivals")
    for point in points:
        if point.delay is not None and not math.isfinite(point.delay):
            raise ThesisError(f"{where}: delay {point.delay} at {point.arrival * 1000:g} ps")
    counted = [k for k, point in enumerate(points) if point.delay is not None]
    if not counted:
        raise ThesisError(f"{where}: no arrival stores the new level")
    best = min(counted, key=lambda k: points[k].delay)
    if best in (0, len(points) - 1):
        raise ThesisError(f"{where}: the least delay lies at the end of the searched window, "
                          f"{points[best].arrival * 1000:g} ps before the edge, so it is undecided")
    return points[best]


def least_delays(delays, label):
    """Return the least arrival of each case."""
    return {case: least(points, f"{label}, {case[0]} edge, D {case[1]}")
            for case, points in delays.items()}


def largest(leasts):
    """Return the case with the largest least delay."""
    if not leasts:
        raise ThesisError("no delays to compare")
    case = max(leasts, key=lambda key: leasts[key].delay)
    return case, leasts[case]


# Figures

def figures(prefix, powers, leasts):
    """Return the figures of one flip-flop, as (name, value) pairs, delays in ps and power in uW."""
    lines = [(f"{prefix}errors", sum(len(power.wrong) for power in powers)),
             (f"{prefix}edges", sum(counted_edges(power.pattern) for power in powers))]
    for (edge, sense), point in leasts.items():
        lines.append((f"{prefix}dq_{edge}_{sense}_ps", point.delay * 1000))
    _, worst = largest(leasts)
    lines.append((f"{prefix}dq_ps", worst.delay * 1000))
    for power in powers:
        for part in PARTS:
            name = "internal" if part == "flop" else part
            lines.append((f"{prefix}{name}_uw_{power.pattern}", power.parts[part]))
        lines.append((f"{prefix}total_uw_{power.pattern}", power.total))
    compared = compared_power(powers)
    lines.append((f"{prefix}pdp_fj", compared.total * worst.delay))
    return lines


def compared_power(powers):
    found = [power for power in powers if power.pattern == COMPARED]
    if len(found) != 1:
        raise ThesisError(f"{len(found)} runs of pattern {COMPARED}, not one")
    return found[0]


def ratio(powers, kit_powers):
    kit = compared_power(kit_powers).total
    if kit <= 0:
        raise ThesisError(f"{KIT_CELL} draws {kit:.4g} uW at {COMPARED}")
    return compared_power(powers).total / kit


# Driver

def measure(setup, jobs, patterns=PATTERNS):
    """Run the power decks and the coarse delay decks of both kinds side by side, then the fine
    delay decks, and return the powers, arrivals and least delays of each kind, with the runs."""
    kinds = ("cup", "kit")
    first = {}
    for kind in kinds:
        name = kind_cells(setup, kind)[0].name
        first[(kind, "power")] = spice.Run(setup.folder / f"{kind}_power",
                                           power_deck(setup, kind, patterns),
                                           f"{setup.corner.name}, {name} power",
                                           cells=len(patterns), outputs=[POWER_OUTPUT])
        first[(kind, "coarse")] = delay_run(setup, kind, "coarse", coarse_transients(kind))
    spice.run_all(list(first.values()), jobs, "thesis")
    vdd = setup.corner.vdd
    coarse = {}
    for kind in kinds:
        run = first[(kind, "coarse")]
        coarse[kind] = read_delays(run.output_vectors, kind, coarse_transients(kind), vdd,
                                   run.label)

    # Refine around each coarse least, which must itself lie inside the window
    second = {}
    for kind in kinds:
        leasts = least_delays(coarse[kind], first[(kind, "coarse")].label)
        transients = fine_transients(kind, leasts)
        second[kind] = (delay_run(setup, kind, "fine", transients), transients)
    spice.run_all([run for run, _ in second.values()], jobs, "thesis")

    results = {}
    for kind in kinds:
        power = first[(kind, "power")]
        powers = balanced(read_power(power.output_vectors[0], kind, patterns, vdd, power.label))
        run, transients = second[kind]
        fine = read_delays(run.output_vectors, kind, transients, vdd, run.label)
        delays = merged(coarse[kind], fine)
        results[kind] = (powers, delays, least_delays(delays, f"{setup.corner.name}, "
                                                              f"{kind_cells(setup, kind)[0].name}"
                                                              " D-to-Q"))
    return results, list(first.values()) + [run for run, _ in second.values()]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupwell.thesis")
    parser.add_argument("--cell", required=True, help=f"DETFF to run beside {KIT_CELL}")
    parser.add_argument("--corner", default="typ_1p20V_25C", help="corner outside signoff")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(arguments)

    setup = from_signoff(options.cell) or standalone(options.corner, options.cell)
    print(f"thesis: {options.cell} and {KIT_CELL} at {setup.corner.name}", flush=True)
    results, runs = measure(setup, options.jobs)

    # Report where each least delay lies and which edges are wrong
    for kind, prefix in (("cup", ""), ("kit", "kit_")):
        powers, _, leasts = results[kind]
        for (edge, sense), point in leasts.items():
            print(f"thesis: {prefix}least D-to-Q at the {edge} edge, D {sense}, with D "
                  f"{point.arrival * 1000:g} ps before the edge at the sources", flush=True)
        for power in powers:
            if power.wrong:
                print(f"thesis: {prefix}Q wrong at pattern {power.pattern} after edges "
                      f"{', '.join(map(str, power.wrong))}", flush=True)
            print(f"thesis: {prefix}pattern {power.pattern} parts within "
                  f"{power.balance() * 100:+.3f}% of the total", flush=True)
    for run in runs:
        print(f"thesis: {run.label} took {run.seconds:.1f} s in {run.iterations} iterations",
              flush=True)
    print(f"thesis: {sum(run.seconds for run in runs):.1f} core-seconds in all", flush=True)

    # Print the figures
    for kind, prefix in (("cup", ""), ("kit", "kit_")):
        powers, _, leasts = results[kind]
        for name, value in figures(prefix, powers, leasts):
            print(f"{name} = {value:.6g}")
    print(f"power_ratio = {ratio(results['cup'][0], results['kit'][0]):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ThesisError, spice.SpiceError, waveform.WaveformError, isolation.IsolationError,
            NetlistError) as error:
        print(f"thesis: {error}", file=sys.stderr)
        sys.exit(1)
