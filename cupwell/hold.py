"""Standby hold bench."""

import argparse
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from cupwell import isolation, spice, waveform
from cupwell.netlist import NetlistError, flip_flop

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "hold"
STANDBY_CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C", "leak_1p32V_125C"]

# Well biases: name, VPW and VNW in V, where None stands for VDD
BIASES = [("zero", 0.0, None), ("standby", -0.28, 1.60)]

# Write run, ns: edge spacing, CK and D ramps, maximum step, and time kept after D moves
SPACING = 5.0
RAMP = 0.1
WRITE_STEP = 0.02
AFTER_MOVE = 5.0

# Standby run, s
STANDBY = 1.0
STANDBY_STEP = 1e-3
STANDBY_FIRST_STEP = 1e-9

# A 1 ms step lets a latch node near its trip point jump to the other state early, by up to a
# factor of 2 in retention, so each loss is timed again over ten times its first time with a
# maximum step of a 2000th of that window, and longer windows if it is not lost there
REFINE_REACH = 10
REFINE_POINTS = 2000

# Gear integration with small current and charge tolerances, because a node held by charge
# moves on femtoamperes and holds less than the default chgtol of 10 fC
WRITE_OPTIONS = "abstol=1e-15 reltol=1e-5 method=gear"
OPTIONS = WRITE_OPTIONS + " chgtol=1e-20"
OP_OPTIONS = "abstol=1e-15 vntol=1e-6 itl1=1000"

DEFAULT_JOBS = 2
OP_FALLBACKS = ["Transient op started", "source stepping failed"]


class HoldError(RuntimeError):
    pass


class NotWritten(HoldError):
    pass


@dataclass(frozen=True)
class Case:
    """One stored level with the clock parked at one level, at one well bias."""
    bias: str
    vpw: float
    vnw: float
    stored: int
    clock: int

    @property
    def name(self):
        return f"{self.bias}_ck{'high' if self.clock else 'low'}_q{self.stored}"


@dataclass
class Timing:
    """Times of the write run, ns: the read before the writing edges, the last edge, the read
    after it, the move of D to the other level and the end of the run."""
    early_read: float
    park: float
    late_read: float
    move: float
    end: float


@dataclass
class Outcome:
    """Result of one case: retention in s from the last edge, 1 when the state is kept, and
    the retention of the 1 ms run before it was timed again."""
    case: Case
    lost: bool
    retention: float
    reached: float = None
    first_retention: float = None
    op_kept: bool = None
    op_direct: bool = True
    written: bool = True
    iterations: int = 0
    runs: int = 0
    seconds: float = 0.0


def cases(biases=BIASES, vdd=1.2):
    return [Case(name, vpw, vdd if vnw is None else vnw, stored, clock)
            for name, vpw, vnw in biases for clock in (1, 0) for stored in (0, 1)]


# Write run

def timing_of(case):
    """Return the times of a case: the last edge is a rise for CK parked high, else a fall."""
    edges = 3 if case.clock else 4
    park = edges * SPACING
    return Timing(early_read=1.4 * SPACING, park=park, late_read=park + 0.4 * SPACING,
                  move=park + 0.5 * SPACING, end=park + 0.5 * SPACING + AFTER_MOVE)


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g}n {v:.6g}" for t, v in points) + ")"


def moves(start, changes, vdd):
    """Return a PWL source that starts at a level and ramps to each new level at a time, ns."""
    points = [(0.0, start * vdd)]
    level = start
    for moment, new in changes:
        points += [(moment - RAMP / 2, level * vdd), (moment + RAMP / 2, new * vdd)]
        level = new
    return pwl(points)


def write_sources(case, vdd):
    """Store the other level at the first rising edge, then the case's level at every later
    edge, park CK and move D to the other level."""
    timing = timing_of(case)
    edges = round(timing.park / SPACING)
    clock = moves(0, [(k * SPACING, k % 2) for k in range(1, edges + 1)], vdd)
    other = 1 - case.stored
    data = moves(other, [(1.5 * SPACING, case.stored), (timing.move, other)], vdd)
    return clock, data


def bench_lines(case, vdd, clock, data, tub, cell):
    """Return the supplies, sources, cell and tub diodes of one case."""
    return ["vdd vdd 0 {vdd}", "vss vss 0 0", f"vpw vpw 0 {case.vpw:g}",
            f"vnw vnw 0 {case.vnw:g}", f"vck ck 0 {clock}", f"vd d 0 {data}",
            f"x1 ck d q vdd vnw vpw vss {cell}"] + isolation.fixture_lines(tub, "vpw", "vnw")


def deck_top(title, header, netlist):
    return [f"* {title}", f".include {header}", f".include {netlist}"]


def transient_control(step, stop, max_step, output):
    return [".control", "set filetype=binary", f"tran {step:.9g} {stop:.9g} 0 {max_step:.9g}",
            f"write {output}", "rusage traniter", ".endc", ".end"]


def write_deck(case, vdd, header, netlist, tub, cell):
    clock, data = write_sources(case, vdd)
    timing = timing_of(case)
    return "\n".join(deck_top(f"{cell} hold, write {case.name}", header, netlist) +
                     bench_lines(case, vdd, clock, data, tub, cell) +
                     [f".option {WRITE_OPTIONS}"] +
                     transient_control(WRITE_STEP / 2 * 1e-9, timing.end * 1e-9,
                                       WRITE_STEP * 1e-9, "write.raw")) + "\n"


def cell_levels(vectors):
    """Return the voltage of every node of the cell and of Q at the last point of a run."""
    levels = {}
    for name, values in vectors.items():
        node = name[2:-1] if name.startswith("v(") else name
        if node == "q" or node.startswith("x1.") and "#" not in node:
            levels[node] = values[-1]
    if "q" not in levels:
        raise HoldError("the write run has no vector of Q")
    return levels


def level_lines(kind, levels):
    return [f".{kind} " + " ".join(f"v({node})={value:.9g}"
                                   for node, value in sorted(levels.items()))]


# Standby run and operating point

def standby_deck(case, vdd, header, netlist, tub, levels, cell, max_step=STANDBY_STEP,
                 stop=STANDBY):
    """Start from every node voltage at the end of the write run, with CK and D parked."""
    other = 1 - case.stored
    return "\n".join(deck_top(f"{cell} hold, standby {case.name}", header, netlist) +
                     bench_lines(case, vdd, f"{case.clock * vdd:g}", f"{other * vdd:g}", tub,
                                 cell) +
                     level_lines("ic", levels) + [f".option {OPTIONS}"] +
                     transient_control(min(STANDBY_FIRST_STEP, max_step), stop, max_step,
                                       "standby.raw")) + "\n"


def op_deck(case, vdd, header, netlist, tub, levels, cell):
    """Start an operating point from the voltages at the end of the write run."""
    other = 1 - case.stored
    return "\n".join(deck_top(f"{cell} hold, operating point {case.name}", header, netlist) +
                     bench_lines(case, vdd, f"{case.clock * vdd:g}", f"{other * vdd:g}", tub,
                                 cell) +
                     level_lines("nodeset", levels) + [f".option {OP_OPTIONS}", ".op",
                                                       ".end"]) + "\n"


# Verdicts

def right_side(level, stored, vdd):
    """Return whether a level of Q reads as the stored value; VDD/2 itself reads as lost."""
    return level > vdd / 2 if stored else level < vdd / 2


def vector_ns(vectors, name, label):
    try:
        values = waveform.vector(vectors, name)
        times = [t * 1e9 for t in waveform.vector(vectors, "time")]
    except waveform.WaveformError as error:
        raise HoldError(f"{label}: {error}") from error
    if len(times) < 2 or len(values) != len(times):
        raise HoldError(f"{label}: {name} has {len(values)} points over {len(times)} times")
    return times, values


def check_write(case, vdd, vectors, label):
    """Fail unless Q shows the other level before the writing edges and the stored one after
    the last edge."""
    timing = timing_of(case)
    times, q = vector_ns(vectors, "v(q)", label)
    if times[-1] < timing.end * (1 - 1e-6):
        raise HoldError(f"{label}: the write run ends at {times[-1]:g} ns, "
                        f"short of {timing.end:g} ns")
    early = waveform.value_at(times, q, timing.early_read)
    late = waveform.value_at(times, q, timing.late_read)
    if not right_side(early, 1 - case.stored, vdd):
        raise HoldError(f"{label}: Q is {early:.3f} V before the writing edges, "
                        f"not {1 - case.stored}")
    if not right_side(late, case.stored, vdd):
        raise NotWritten(f"{label}: Q is {late:.3f} V after the last edge, not {case.stored}, "
                         "so the state was never written")


def judge(case, vdd, write_vectors, standby_vectors, reached=None, label="", stop=STANDBY):
    """Return whether a case lost its state and its retention from the last edge, s, or the
    time covered when it is kept."""
    timing = timing_of(case)
    direction = "fall" if case.stored else "rise"
    offset = (timing.end - timing.park) * 1e-9

    # Find a loss while the write run still runs after D moves
    times, q = vector_ns(write_vectors, "v(q)", f"{label} write")
    early = waveform.crossing(times, q, vdd / 2, direction, timing.move)
    if early is not None:
        return True, (early - timing.park) * 1e-9

    # Read the standby run, which starts where the write run ends
    times, q = vector_ns(standby_vectors, "v(q)", f"{label} standby")
    seconds = [t * 1e-9 for t in times]
    crossing = waveform.crossing(seconds, q, vdd / 2, direction, 0.0)
    if reached is not None:
        return True, offset + (crossing if crossing is not None else reached)
    if seconds[-1] < stop * (1 - 1e-6):
        raise HoldError(f"{label}: the standby run ends at {seconds[-1]:g} s, short of "
                        f"{stop:g} s, with no time step failure in its log")
    if right_side(q[-1], case.stored, vdd):
        return False, stop
    if crossing is None:
        raise HoldError(f"{label}: Q ends at {q[-1]:.3f} V without crossing VDD/2")
    return True, offset + crossing


def op_verdict(case, vdd, vectors, log, label):
    """Return whether the operating point keeps the state, and whether it needed no fallback."""
    try:
        level = waveform.vector(vectors, "v(q)")[-1]
    except (waveform.WaveformError, IndexError) as error:
        raise HoldError(f"{label}: no operating point of Q ({error})") from error
    direct = not any(fallback in log for fallback in OP_FALLBACKS)
    return right_side(level, case.stored, vdd), direct


def least_retention(outcomes):
    """Return the outcome of the first lost state, or None when every state is kept."""
    lost = [outcome for outcome in outcomes if outcome.lost]
    return min(lost, key=lambda outcome: outcome.retention) if lost else None


def written_zeros(outcomes, bias):
    """Return the outcomes of a bias whose stored 0 the edges wrote."""
    return [outcome for outcome in outcomes if outcome.case.bias == bias
            and outcome.case.stored == 0 and outcome.written]


def least_rate(outcomes, bias):
    """Return the least clock rate, Hz, that rewrites a stored 0 at a bias in time.

    Each latch holds its level by charge for half a clock period, so that half period must not
    exceed the retention. With no loss in the window, the rate is a bound from the window.
    """
    zeros = written_zeros(outcomes, bias)
    if not zeros:
        raise HoldError(f"no stored 0 written at bias {bias}")
    return 1 / (2 * min(outcome.retention for outcome in zeros))


def worst_corner(results):
    """Return the corner whose least retention is the shortest, and that retention, s."""
    if not results:
        raise HoldError("no corner to compare")
    retentions = {}
    for corner, outcomes in results.items():
        first = least_retention(outcomes)
        retentions[corner] = first.retention if first else STANDBY
    worst = min(retentions, key=retentions.get)
    return worst, retentions[worst]


# Corner driver

@dataclass
class Setup:
    """What one corner's runs need: names, supply, model header, netlist, tub and folder."""
    corner: str
    vdd: float
    header: Path
    netlist: Path
    tub: isolation.Tub
    folder: Path
    cell: str
    max_step: float = STANDBY_STEP


def run_case(setup, case):
    """Write the state, run the standby window and the operating point of one case."""
    folder = setup.folder / case.name
    label = f"{setup.corner} {case.name}"

    # Write the state with clock edges and check that Q took it
    written = spice.run_one(spice.Run(folder / "write",
                                      write_deck(case, setup.vdd, setup.header, setup.netlist,
                                                 setup.tub, setup.cell),
                                      f"{label} write", outputs=["write.raw"]))
    write_vectors = written.output_vectors[0]

    # Count a state that the edges never wrote as lost at once, with no standby run
    try:
        check_write(case, setup.vdd, write_vectors, f"{label} write")
    except NotWritten as error:
        print(f"hold: {error}", flush=True)
        return Outcome(case, True, 0.0, op_kept=False, written=False, runs=1,
                       iterations=written.iterations, seconds=written.seconds)
    levels = cell_levels(write_vectors)
    outcome = Outcome(case, False, STANDBY, runs=1, iterations=written.iterations,
                      seconds=written.seconds)

    # Run the standby window, where a lost state may stop ngspice early
    standby = spice.run_one(spice.Run(folder / "standby",
                                      standby_deck(case, setup.vdd, setup.header, setup.netlist,
                                                   setup.tub, levels, setup.cell,
                                                   setup.max_step),
                                      f"{label} standby", outputs=["standby.raw"],
                                      allow_timestep=True))
    add_run(outcome, standby)
    outcome.lost, outcome.retention = judge(case, setup.vdd, write_vectors,
                                            standby.output_vectors[0], standby.reached, label)
    outcome.reached = standby.reached
    outcome.first_retention = outcome.retention

    # Time a loss in the standby run again with a finer step
    offset = (timing_of(case).end - timing_of(case).park) * 1e-9
    if outcome.lost and outcome.retention > offset:
        time_again(setup, case, levels, write_vectors, outcome, offset)

    # Start the operating point from the stored state
    point = spice.run_one(spice.Run(folder / "op",
                                    op_deck(case, setup.vdd, setup.header, setup.netlist,
                                            setup.tub, levels, setup.cell),
                                    f"{label} operating point", analysis="op"))
    add_run(outcome, point)
    outcome.op_kept, outcome.op_direct = op_verdict(case, setup.vdd, point.vectors, point.log,
                                                    f"{label} operating point")
    return outcome


def time_again(setup, case, levels, write_vectors, outcome, offset):
    """Run the standby again over ten times the time of the loss, and over longer windows
    until the state is lost, each with a 2000th of its window as its maximum step."""
    folder = setup.folder / case.name
    label = f"{setup.corner} {case.name}"
    stop = min(STANDBY, float(f"{REFINE_REACH * (outcome.retention - offset):.3g}"))
    attempt = 1
    while True:
        refined = spice.run_one(spice.Run(folder / f"refine{attempt}",
                                          standby_deck(case, setup.vdd, setup.header,
                                                       setup.netlist, setup.tub, levels,
                                                       setup.cell, stop / REFINE_POINTS, stop),
                                          f"{label} refine {attempt}", outputs=["standby.raw"],
                                          allow_timestep=True))
        add_run(outcome, refined)
        lost, retention = judge(case, setup.vdd, write_vectors, refined.output_vectors[0],
                                refined.reached, f"{label} refine {attempt}", stop)
        if lost:
            outcome.retention = retention
            outcome.reached = refined.reached
            return

        # Fail where no finer run confirms the loss of the 1 ms run
        if stop >= STANDBY:
            raise HoldError(f"{label}: the {setup.max_step:g} s step loses the state after "
                            f"{outcome.first_retention:.3g} s, but a "
                            f"{stop / REFINE_POINTS:.3g} s step keeps it for {stop:g} s")
        stop = min(STANDBY, REFINE_REACH * stop)
        attempt += 1


def add_run(outcome, run):
    outcome.runs += 1
    outcome.iterations += run.iterations
    outcome.seconds += run.seconds


def require(path, what):
    if not Path(path).is_file():
        raise HoldError(f"no {what} {path}")
    return Path(path)


def run_corner(setup, jobs=DEFAULT_JOBS, selected=None):
    """Run every case of a corner side by side, one thread for each ngspice run."""
    require(setup.netlist, "netlist")
    require(setup.header, "model header")
    flip_flop(setup.netlist, setup.cell)
    chosen = selected if selected is not None else cases(vdd=setup.vdd)
    outcomes = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run_case, setup, case) for case in chosen]
        for done, future in enumerate(futures, start=1):
            outcome = future.result()
            outcomes.append(outcome)
            print(f"hold: {setup.corner} case {done} of {len(chosen)}, {describe(outcome)}, "
                  f"{outcome.seconds:.1f} s", flush=True)
    return outcomes


def describe(outcome):
    case = outcome.case
    text = f"{case.name} (VPW {case.vpw:g} V, VNW {case.vnw:g} V)"
    if not outcome.written:
        return text + ", never written, counted as lost"
    if not outcome.lost:
        text += f", kept {STANDBY:g} s"
    else:
        text += f", lost after {outcome.retention:.4g} s"
        if outcome.first_retention != outcome.retention:
            text += f" ({outcome.first_retention:.4g} s with the {STANDBY_STEP:g} s step)"
        if outcome.reached is not None:
            text += (f", ngspice stopped on a too small time step at {outcome.reached:.4g} s "
                     "of standby")
    text += ", operating point " + ("keeps it" if outcome.op_kept else "loses it")
    if not outcome.op_direct:
        text += " after source stepping or a transient op"
    return text


def figures(outcomes):
    """Return the printed figures of one corner, by name."""
    first = least_retention(outcomes)
    values = {"states_lost": sum(outcome.lost for outcome in outcomes),
              "states_not_written": sum(not outcome.written for outcome in outcomes),
              "least_retention_s": first.retention if first else STANDBY,
              "op_states_lost": sum(not outcome.op_kept for outcome in outcomes)}

    # Give the least rate only where a stored 0 was written, since the rate follows from its
    # retention
    for bias, _, _ in BIASES:
        if written_zeros(outcomes, bias):
            values[f"least_rate_{bias}_hz"] = least_rate(outcomes, bias)
    for outcome in outcomes:
        values[f"retention_{outcome.case.name}_s"] = outcome.retention
    for outcome in outcomes:
        values[f"op_kept_{outcome.case.name}"] = int(outcome.op_kept)
    return values


def report(corner, outcomes, seconds):
    values = figures(outcomes)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for bias, _, _ in BIASES:
        if f"least_rate_{bias}_hz" not in values:
            print(f"hold: {corner} wrote no stored 0 at {bias} bias, so it has no least rate",
                  flush=True)
    iterations = sum(outcome.iterations for outcome in outcomes)
    runs = sum(outcome.runs for outcome in outcomes)
    print(f"hold: {corner} took {seconds:.1f} s of wall time for {runs} ngspice runs with "
          f"{iterations} transient iterations, "
          f"{sum(outcome.seconds for outcome in outcomes):.1f} s of ngspice time", flush=True)


def signoff_setup(cell):
    """Return the setup that signoff gives through its environment, less the tub."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise HoldError(f"signoff leaves {', '.join(missing)} unset")
    return Setup(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                 require(os.environ["SIGNOFF_HEADER"], "model header"),
                 require(os.environ["SIGNOFF_NETLIST"], "netlist"), None,
                 Path(os.environ["SIGNOFF_DIR"]), cell)


def own_setup(name, netlist, out, cell):
    """Return the setup of a corner of the specification, less the tub, with its header."""
    require(netlist, "netlist")
    known = spice.corners()
    if name not in known:
        raise HoldError(f"{name} is not a corner of the specification")
    corner = known[name]
    folder = Path(out) / cell / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(corner) + "\n")
    return Setup(name, corner.vdd, header, Path(netlist), None, folder, cell)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cupwell.hold")
    parser.add_argument("corners", nargs="*",
                        help="corners to run outside signoff, the standby corners by default")
    parser.add_argument("-j", "--jobs", type=int, default=DEFAULT_JOBS)
    parser.add_argument("--cell", required=True, help="flip-flop to hold")
    parser.add_argument("--netlist", help="netlist outside signoff, the extracted one by default")
    parser.add_argument("--out", default=str(RUNS))
    options = parser.parse_args(arguments)

    # Take the corner from signoff, or else from the command line
    if os.environ.get("SIGNOFF_CORNER") and not options.corners:
        setups = [signoff_setup(options.cell)]
    else:
        netlist = options.netlist or spice.extracted(options.cell)
        setups = [own_setup(name, netlist, options.out, options.cell)
                  for name in options.corners or STANDBY_CORNERS]

    # Find the cell in each netlist before measuring its tub
    for setup in setups:
        flip_flop(setup.netlist, setup.cell)
    tub = isolation.cell_tub(options.cell)

    results = {}
    for setup in setups:
        print(f"hold: {setup.cell} at {setup.corner}, {len(cases())} cases, {STANDBY:g} s of "
              f"standby with a {setup.max_step:g} s maximum step", flush=True)
        start = time.monotonic()
        setup.tub = tub
        results[setup.corner] = run_corner(setup, options.jobs)
        report(setup.corner, results[setup.corner], time.monotonic() - start)
    if len(results) > 1:
        worst, retention = worst_corner(results)
        print(f"hold: worst corner {worst}, least retention {retention:.3g} s", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (HoldError, spice.SpiceError, isolation.IsolationError, NetlistError,
            waveform.WaveformError) as error:
        print(f"hold: {error}", file=sys.stderr)
        sys.exit(1)
