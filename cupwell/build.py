"""Library build."""

import importlib.util
import sys
from pathlib import Path

from cupwell.layout import LayoutError, site_lef
from cupwell.netlist import NetlistError

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["cup_tap", "cup_inv_1", "cup_tie", "cup_detff13_1", "cup_detff17_1", "cup_fill_1"]


def generator(cell_name):
    path = ROOT / "cells" / cell_name / "generate.py"
    spec = importlib.util.spec_from_file_location(f"generate_{cell_name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(arguments):
    out_dir = ROOT / "build"
    names = arguments or CELLS

    # Write the site
    (out_dir / "lef").mkdir(parents=True, exist_ok=True)
    (out_dir / "lef" / "CupSite.lef").write_text(site_lef())
    print("build: wrote build/lef/CupSite.lef")

    # Draw each cell in Magic
    for name in names:
        print(f"build: drawing {name}", flush=True)
        cell = generator(name).build()
        gds = cell.write(out_dir)
        print(f"build: {name} is {cell.width:.2f} um by {cell.height:.2f} um, {gds.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (LayoutError, NetlistError) as error:
        print(f"build: {error}", file=sys.stderr)
        sys.exit(1)
