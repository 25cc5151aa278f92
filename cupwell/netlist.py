"""Netlist reader."""

import re
from dataclasses import dataclass
from pathlib import Path

UNITS = {"u": 1.0, "n": 1e-3, "": 1e6}

# Device letters of each form: CDL schematics, and SPICE netlists as signoff extracts them or as
# the kit writes its cells
FORMS = {"cdl": "M", "spice": "MX"}

# Ports of a flip-flop, in the order of every bench's instance line
FLIP_FLOP_PORTS = ["CK", "D", "Q", "VDD", "VNW", "VPW", "VSS"]


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float


def _microns(text, name):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e-?[0-9]+)?)(u|n)?", text.strip().lower())
    if not match:
        raise NetlistError(f"{name}: size {text!r} is not readable")
    return round(float(match.group(1)) * UNITS[match.group(2) or ""], 6)


def joined_lines(text):
    """Return each line with its continuation lines, and the number of its first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def subcircuit_lines(path, cell):
    """Return the numbered lines of one subcircuit, from .subckt to .ends."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    found = []
    for number, line in joined_lines(path.read_text()):
        words = line.split()
        head = words[0].lower() if words else ""
        if not found and head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            found.append((number, line))
        elif found:
            found.append((number, line))
            if head == ".ends":
                return found
    if found:
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
    raise NetlistError(f"{path}: no subcircuit {cell}")


def subcircuit_text(path, cell):
    """Return the text of one subcircuit, from .subckt to .ends."""
    return "\n".join(line for _, line in subcircuit_lines(path, cell))


def read_device(words, where, form):
    """Return the device of one 'M d g s b model w= l=' or 'X d g s b model w= l=' line."""
    letter = words[0][0].upper()
    fields = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(fields) != 5 or "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"{where}: device line is not '{letter} d g s b model w= l='")

    # Refuse a multiplier in the project's schematics, and any but the kit's m=1 elsewhere
    if "m" in parameters and (form == "cdl" or parameters["m"] != "1"):
        raise NetlistError(f"{where}: m= is not used in this library")
    if letter == "X" and not re.search(r"mos", fields[4], re.I):
        raise NetlistError(f"{where}: {words[0]} is a {fields[4]}, not a MOS device")
    return Device(words[0], *fields, width=_microns(parameters["w"], words[0]),
                  length=_microns(parameters["l"], words[0]))


def read_subcircuit(path, cell, form="cdl"):
    """Return the ports and MOS devices of one subcircuit. A CDL schematic holds M lines only.
    A SPICE netlist holds them as X or M lines, beside capacitors and other elements that are
    passed over."""
    if form not in FORMS:
        raise NetlistError(f"no netlist form {form}")
    lines = subcircuit_lines(path, cell)
    ports = lines[0][1].split()[2:]
    devices = {}
    for number, line in lines[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].upper() in FORMS[form]:
            device = read_device(words, f"{path}:{number}", form)
            devices[device.name] = device
        elif form == "cdl":
            raise NetlistError(f"{path}:{number}: unexpected line in {cell}")
    return ports, devices


def flip_flop(path, cell):
    """Return the devices of a flip-flop in a SPICE netlist, and fail unless its ports are the
    benches' own, in their order."""
    ports, devices = read_subcircuit(path, cell, form="spice")
    if [port.upper() for port in ports] != FLIP_FLOP_PORTS:
        raise NetlistError(f"{path}: {cell} has the ports {' '.join(ports)}, not "
                           f"{' '.join(FLIP_FLOP_PORTS)}")
    return devices
