"""Draw the column amplifier and the comparator into build/layout/CELL.gds."""
import argparse
import os
import sys
from pathlib import Path

import importlib

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

BLOCKS = ["colamp", "comparator"]


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", help=" ".join(BLOCKS))
    args = parser.parse_args()
    out = Path(os.environ.get("KUMSEL_BUILD", "build")) / "layout"
    unknown = [name for name in args.blocks if name not in BLOCKS]
    if unknown:
        parser.error(f"no block {' '.join(unknown)}")
    for name in args.blocks or BLOCKS:
        cell = importlib.import_module(f"layout.{name}").draw()
        if cell.name != name:
            raise SystemExit(f"draw_core: {name} drew a cell named {cell.name}")
        write(cell, out / f"{name}.gds")
        print(f"draw_core: wrote {out / name}.gds")


if __name__ == "__main__":
    main()
