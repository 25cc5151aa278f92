"""cup_inv_1 layout."""

from pathlib import Path

from cupwell.channel import ChannelCell, Column, contact, gate
from cupwell.netlist import read_subcircuit

NAME = "cup_inv_1"
SCHEMATIC = Path(__file__).with_name(f"{NAME}.cdl")

# Columns, left to right, as NMOS and PMOS items
COLUMNS = [
    Column(contact("VSS"), contact("VDD")),
    Column(gate("MN"), gate("MP")),
    Column(contact("Y"), contact("Y")),
]

# Channel track of each net, counted from the NMOS side
TRACKS = {"A": 1, "Y": 3}

PINS = {"A": "INPUT", "Y": "OUTPUT"}


def build(template=None):
    ports, devices = read_subcircuit(SCHEMATIC, NAME)
    cell = ChannelCell(NAME, ports, devices, COLUMNS, TRACKS, PINS, template)

    # Keep the PMOS pSD 0.155 um inside each side edge (pSD.b between abutted cells)
    return cell.build(margin=0.485)
