"""cup_detff17_1 layout."""

from pathlib import Path

from cupwell.channel import ChannelCell, Column, contact, gate
from cupwell.netlist import read_subcircuit

NAME = "cup_detff17_1"
SCHEMATIC = Path(__file__).with_name(f"{NAME}.cdl")

# Columns, left to right, as NMOS and PMOS items
COLUMNS = [
    Column(contact("N5"), None),
    Column(gate("MN2"), None),
    Column(contact("N2"), contact("N2")),
    Column(gate("MI1N"), gate("MI1P")),
    Column(contact("VSS"), contact("VDD")),
    Column(gate("MG1"), gate("MP1")),
    Column(contact("K1"), contact("N1")),
    Column(gate("MK1"), None),
    Column(contact("N1"), None),
    Column(gate("MN1"), None),
    Column(contact("D"), None),
    Column(gate("MN3"), None),
    Column(contact("N3"), contact("N3")),
    Column(gate("MK2"), gate("MP2")),
    Column(contact("K2"), contact("VDD")),
    Column(gate("MG2"), gate("MI2P")),
    Column(contact("VSS"), contact("N4")),
    Column(gate("MI2N"), None),
    Column(contact("N4"), None),
    Column(gate("MN4"), None),
    Column(contact("N5"), contact("N5")),
    Column(None, gate("MP3")),
    Column(contact("VSS"), contact("VDD")),
    Column(gate("MI3N"), gate("MI3P")),
    Column(contact("Q"), contact("Q")),
    Column(gate("MI3N"), gate("MI3P")),
    Column(contact("VSS"), contact("VDD")),
    Column(gate("MICN"), gate("MICP")),
    Column(contact("CKB"), contact("CKB")),
]

# Channel track of each net, counted from the NMOS side, with Q on track 3 right of N3
TRACKS = {"CK": 0, "CKB": 1, "N5": 2, "N2": 3, "N3": 3, "Q": 3, "N1": 4, "N4": 4}

PINS = {"CK": "INPUT", "D": "INPUT", "Q": "OUTPUT"}


def build(template=None):
    ports, devices = read_subcircuit(SCHEMATIC, NAME)
    cell = ChannelCell(NAME, ports, devices, COLUMNS, TRACKS, PINS, template)

    # Keep the PMOS pSD 0.155 um inside each side edge (pSD.b between abutted cells)
    return cell.build(margin=0.485)
