# Write cell layouts as GDS
import argparse
import pathlib
import sys

import gdstk

from .cells import GENERATORS


def write(name, folder):
    canvas = GENERATORS[name]()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    path = pathlib.Path(folder) / f"{name}.gds"
    library.write_gds(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.layout")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--out", default="build/gds")
    args = parser.parse_args(argv)
    names = args.cells or sorted(GENERATORS)
    unknown = [name for name in names if name not in GENERATORS]
    if unknown:
        print(f"layout: no generator for {' '.join(unknown)}", file=sys.stderr)
        return 2
    pathlib.Path(args.out).mkdir(parents=True, exist_ok=True)
    for name in names:
        print(f"layout: {name} -> {write(name, args.out)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
