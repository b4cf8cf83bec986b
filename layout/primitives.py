#!/usr/bin/env python3
"""Write the primitive test cells, one GDS each, to build/gds."""

import argparse
import importlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from jointcells import gds, pcell  # noqa: E402
from jointcells.pdk import KIT_NAME, KitError, load_kit  # noqa: E402

FAMILIES = ["guard_ring", "npn_pair", "mirror_array", "resistor_array", "capacitor_array"]


def test_cells():
    """Every test cell by name, as a function that draws it into a layout."""
    cells = {}
    for family in FAMILIES:
        module = importlib.import_module(f"testcells.{family}")
        for name, draw in module.CELLS.items():
            if name in cells:
                raise SystemExit(f"test cell {name} is defined twice")
            cells[name] = draw
    return cells


def build(name, draw, out_dir):
    layout = pcell.new_layout()
    block = draw(layout, name)
    if block.cell.name != name:
        raise SystemExit(f"test cell {name} came out as {block.cell.name}")
    return gds.write(layout, block.cell, Path(out_dir) / f"{name}.gds")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--kit", default=KIT_NAME)
    parser.add_argument("--list", action="store_true", help="print the test cell names and stop")
    parser.add_argument("cells", nargs="*", help="only these test cells")
    args = parser.parse_args(argv)
    try:
        load_kit(args.kit)
    except KitError as error:
        raise SystemExit(f"primitives: {error}")
    cells = test_cells()
    if args.list:
        print("\n".join(cells))
        return 0
    unknown = [name for name in args.cells if name not in cells]
    if unknown:
        raise SystemExit(f"unknown test cells: {', '.join(unknown)}")
    for name in args.cells or cells:
        print(build(name, cells[name], args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
