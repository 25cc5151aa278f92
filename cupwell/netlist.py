"""CDL reader."""

import re
from dataclasses import dataclass
from pathlib import Path

UNITS = {"u": 1.0, "n": 1e-3, "": 1e6}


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


def read_subcircuit(path, cell):
    """Return the ports and MOS devices of one subcircuit of a CDL file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    ports, devices, inside = None, {}, False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("m"):
            fields = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(fields) != 5 or "w" not in parameters or "l" not in parameters:
                raise NetlistError(f"{path}:{number}: device line is not 'M d g s b model w= l='")
            if "m" in parameters:
                raise NetlistError(f"{path}:{number}: m= is not used in this library")
            devices[words[0]] = Device(words[0], *fields,
                                       width=_microns(parameters["w"], words[0]),
                                       length=_microns(parameters["l"], words[0]))
        elif inside:
            raise NetlistError(f"{path}:{number}: unexpected line in {cell}")
    if ports is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    return ports, devices
