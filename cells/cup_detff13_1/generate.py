"""cup_detff13_1 layout."""

from pathlib import Path

from cupwell.channel import ChannelCell, Column, contact, gate
from cupwell.netlist import read_subcircuit

NAME = "cup_detff13_1"
SCHEMATIC = Path(__file__).with_name(f"{NAME}.cdl")

# Columns, left to right, as NMOS and PMOS items
COLUMNS = [
    Column(contact("VSS"), contact("VDD")),
    Column(gate("MI3N"), gate("MI3P")),
    Column(contact("Q"), contact("Q")),
    Column(gate("MI3N"), gate("MI3P")),
    Column(contact("VSS"), contact("VDD")),
    Column(gate("MI1N"), gate("MI1P")),
    Column(contact("N2"), contact("N2")),
    Column(gate("MN2"), None),
    Column(contact("N5"), contact("N5")),
    Column(None, gate("MP3")),
    Column(contact("N1"), contact("VDD")),
    Column(gate("MN1"), gate("MP1")),
    Column(contact("D"), contact("N1")),
    Column(gate("MN3"), None),
    Column(contact("N3"), contact("N3")),
    Column(None, gate("MP2")),
    Column(contact("N5"), contact("VDD")),
    Column(gate("MN4"), None),
    Column(contact("N4"), contact("N4")),
    Column(gate("MI2N"), gate("MI2P")),
    Column(contact("VSS"), contact("VDD")),
    Column(gate("MICN"), gate("MICP")),
    Column(contact("CKB"), contact("CKB")),
]

# Channel track of each net, counted from the NMOS side
TRACKS = {"CK": 0, "CKB": 1, "Q": 1, "N5": 2, "N2": 3, "N3": 3, "N1": 4, "N4": 4}

PINS = {"CK": "INPUT", "D": "INPUT", "Q": "OUTPUT"}


def build(template=None):
    ports, devices = read_subcircuit(SCHEMATIC, NAME)
    cell = ChannelCell(NAME, ports, devices, COLUMNS, TRACKS, PINS, template)

    # Keep the PMOS pSD 0.155 um inside each side edge (pSD.b between abutted cells)
    return cell.build(margin=0.485)
