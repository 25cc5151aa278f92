"""ngspice runner."""

import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from cupwell import waveform

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cupwell.limits.toml"
OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
ITERATIONS = re.compile(r"^\s*Transient iterations\s*=\s*(\d+)", re.M)
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")
TIMESTEP = re.compile(r"imestep too small; time = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")

# ngspice ends a run whose transient stopped on a too small time step with this line and exit
# code 1, because it counts that run as no simulation
ABORT_EPILOGUE = "Error: incomplete or empty netlist"


class SpiceError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Run:
    """One ngspice deck in a folder of its own. A run that allows the time-step stop takes a
    transient that ngspice gives up on a too small time step as ended there, at reached, s."""
    folder: Path
    deck: str
    label: str
    cells: int = 1
    analysis: str = "tran"
    outputs: list = field(default_factory=list)
    allow_timestep: bool = False
    reached: float = None
    seconds: float = 0.0
    iterations: int = 0
    measures: dict = field(default_factory=dict)
    vectors: dict = field(default_factory=dict)
    output_vectors: list = field(default_factory=list)
    log: str = ""


@dataclass
class Given:
    """What signoff gives a command bench: its corner, model header, netlist and run folder."""
    corner: Corner
    header: Path
    netlist: Path
    folder: Path


def from_signoff(environment=None):
    """Return what signoff gives a command bench through its environment, or None outside it."""
    environment = os.environ if environment is None else environment
    name = environment.get("SIGNOFF_CORNER")
    if not name:
        return None
    try:
        corner = Corner(name, environment["SIGNOFF_PROCESS"], float(environment["SIGNOFF_VDD"]),
                        float(environment["SIGNOFF_TEMP"]))
        given = Given(corner, Path(environment["SIGNOFF_HEADER"]),
                      Path(environment["SIGNOFF_NETLIST"]), Path(environment["SIGNOFF_DIR"]))
    except (KeyError, ValueError) as error:
        raise SpiceError(f"signoff gave no usable {error}") from error
    if not given.header.is_file():
        raise SpiceError(f"no header {given.header}")
    return given


def extracted(cell):
    """Return the netlist of a cell that signoff extract writes."""
    return ROOT / "build" / "extracted" / f"{cell}.spice"


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    if not Path(root, "ihp-sg13g2").is_dir():
        raise SpiceError(f"the ihp-sg13g2 kit is not under {root}")
    return Path(root)


def corners(path=LIMITS):
    """Read the corners of the specification."""
    if not Path(path).is_file():
        raise SpiceError(f"no corner file {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    found = {}
    for entry in data.get("corner", []):
        found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                      float(entry["temp"]))
    return found


def header(corner):
    """Return the model and corner lines of a deck."""
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    process = corner.process
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerDIO.lib dio_{process if process in ('tt', 'ss', 'ff') else 'tt'}",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


def spiceinit():
    """Return the .spiceinit that loads the kit's compiled device models."""
    folder = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = []
    for name in OSDI:
        path = folder / f"{name}.osdi"
        if not path.is_file():
            raise SpiceError(f"missing device model {path}")
        lines.append(f"osdi '{path}'")

    # This ngspice build runs two OpenMP threads whatever OMP_NUM_THREADS says, so that parallel
    # runs oversubscribe the cores, unless the run itself asks for one
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def parse_measures(text):
    """Return the name = value lines of an ngspice log."""
    measures = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match:
            measures[match.group(1).lower()] = float(match.group(2))
    return measures


def iterations(log, label, expected=1):
    """Return the transient iterations that ngspice counted over every analysis of a run."""
    found = ITERATIONS.findall(log)
    if len(found) != expected:
        raise SpiceError(f"{label}: the log gives {len(found)} transient iteration counts, "
                         f"not {expected}")
    return sum(int(count) for count in found)


def check_log(log, label, returncode, allow_timestep=False):
    """Fail on any ngspice error or a non-zero exit, and return the time at which a transient
    that may stop on a too small time step stopped, or None."""
    reached = None
    errors = []
    for line in log.splitlines():
        stripped = line.strip()
        failed_measure = stripped.startswith("Error: measure") or stripped.endswith("failed!")
        match = TIMESTEP.search(stripped)
        if match and allow_timestep and reached is None:
            reached = float(match.group(1))
        elif ("rror" in stripped and not failed_measure) or "imestep too small" in stripped:
            errors.append(stripped)

    # Accept the epilogue and exit code that follow an aborted transient in batch mode
    if reached is not None:
        errors = [line for line in errors if not line.startswith(ABORT_EPILOGUE)]
    if errors:
        raise SpiceError(f"{label}: ngspice says '{errors[0]}'")
    if returncode != 0 and not (reached is not None and returncode == 1):
        raise SpiceError(f"{label}: ngspice exited with {returncode}")
    return reached


def run_one(run):
    """Run one deck in its folder and read its measures."""
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / ".spiceinit").write_text(spiceinit())
    (run.folder / "run.sp").write_text(run.deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="passive")
    start = time.monotonic()
    for output in run.outputs or ["run.raw"]:
        (run.folder / output).unlink(missing_ok=True)
    command = ["ngspice", "-b", "run.sp"] if run.outputs else ["ngspice", "-b", "-r", "run.raw",
                                                               "run.sp"]
    result = subprocess.run(command, cwd=run.folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    run.seconds = time.monotonic() - start
    run.log = result.stdout
    (run.folder / "run.log").write_text(run.log)
    try:
        run.reached = check_log(run.log, run.label, result.returncode, run.allow_timestep)
    except SpiceError as error:
        raise SpiceError(f"{error}, see {run.folder / 'run.log'}") from error
    if run.analysis == "tran":
        run.iterations = iterations(run.log, run.label, max(1, len(run.outputs)))
    run.measures = parse_measures(run.log)
    if run.outputs:
        run.output_vectors = [waveform.read_raw(run.folder / output) for output in run.outputs]
    else:
        run.vectors = waveform.read_raw(run.folder / "run.raw")
    return run


def run_all(runs, jobs, title):
    """Run decks side by side, one thread each, and report each as it ends."""
    total = len(runs)
    done = 0
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run_one, run) for run in runs]
        for future in futures:
            run = future.result()
            done += 1
            print(f"{title}: run {done} of {total}, {run.label}, {run.seconds:.1f} s", flush=True)
    return runs


def default_jobs():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()


if __name__ == "__main__":
    sys.exit("cupwell.spice is a library")
