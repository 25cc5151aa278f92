"""Tub junctions of a cell."""

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NBULAY = (32, 0)
NWELL = (31, 0)


class IsolationError(RuntimeError):
    pass


@dataclass
class Tub:
    """Drawn isolated p-well and nBuLay of one cell, um2 and um."""
    pwell_area: float
    pwell_perimeter: float
    nbulay_area: float
    nbulay_perimeter: float


def measure(gds_path, cell=None):
    """Return the isolated p-well (nBuLay less NWell) and the nBuLay of a cell's GDS."""
    import klayout.db as db

    path = Path(gds_path)
    if not path.is_file():
        raise IsolationError(f"no GDS {path}")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise IsolationError(f"{path} has no cell {cell}")

    def region(layer):
        index = layout.find_layer(*layer)
        found = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        found.merge()
        return found

    nbulay = region(NBULAY)
    if nbulay.is_empty():
        raise IsolationError(f"{path} has no nBuLay, so its cell has no tub")
    pwell = nbulay - region(NWELL)
    dbu = layout.dbu
    return Tub(pwell.area() * dbu ** 2, pwell.perimeter() * dbu,
               nbulay.area() * dbu ** 2, nbulay.perimeter() * dbu)


def fixture_lines(tub, vpw="VPW", vnw="VNW", substrate="0", suffix=""):
    """Return the kit's isolbox diodes of a tub: p-well to NWell and nBuLay to substrate."""
    return [
        f"xtubpw{suffix} {vpw} {vnw} dpwdnw aw={tub.pwell_area:.6g}p pw={tub.pwell_perimeter:.6g}u "
        f"aws={tub.pwell_area:.6g} pws={tub.pwell_perimeter:.6g}",
        f"xtubnbl{suffix} {vnw} {substrate} ddnwpsub ab={tub.nbulay_area:.6g}p "
        f"pb={tub.nbulay_perimeter:.6g}u abus={tub.nbulay_area:.6g} "
        f"pbs={tub.nbulay_perimeter:.6g} xds=0",
    ]


def cell_tub(cell):
    return measure(ROOT / "build" / "gds" / f"{cell}.gds", cell)


def main(arguments):
    if len(arguments) != 1:
        raise IsolationError("give one cell, as python3 -m cupwell.isolation CELL")
    for line in fixture_lines(cell_tub(arguments[0])):
        print(line)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except IsolationError as error:
        print(f"isolation: {error}", file=sys.stderr)
        sys.exit(1)
