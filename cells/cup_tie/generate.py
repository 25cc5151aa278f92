"""cup_tie layout."""

from pathlib import Path

from cupwell.channel import ChannelCell, Column, contact, gate
from cupwell.netlist import read_subcircuit

NAME = "cup_tie"
SCHEMATIC = Path(__file__).with_name(f"{NAME}.cdl")

# Columns, left to right, as NMOS and PMOS items
COLUMNS = [
    Column(contact("N1"), contact("HI")),
    Column(gate("MND"), gate("MPHI")),
    Column(contact("VSS"), contact("VDD")),
    Column(gate("MNLO"), gate("MPD")),
    Column(contact("LO"), contact("N3")),
]

# Channel track of each net, counted from the NMOS side
TRACKS = {"N1": 0, "N3": 4}

PINS = {"HI": "OUTPUT", "LO": "OUTPUT"}


def build(template=None):
    ports, devices = read_subcircuit(SCHEMATIC, NAME)
    cell = ChannelCell(NAME, ports, devices, COLUMNS, TRACKS, PINS, template)

    # Keep the PMOS pSD 0.155 um inside each side edge (pSD.b between abutted cells)
    return cell.build(margin=0.485)
