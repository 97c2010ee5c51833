# Characterisation CPU benchmark
import argparse
import json
import math
import numbers
import pathlib
import sys

from . import spice

STAGES = (("rulv cells", "build/char"), ("kit cells", "build/kit_char"))


class BenchError(Exception):
    pass


def records(folder):
    """CPU seconds of every cell at every corner in a characterisation folder, as {(cell, corner): seconds}."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise BenchError(f"{folder} is missing: run the characterisation first")
    found = {}
    for corner in spice.CORNERS:
        for path in sorted((folder / corner.name).glob("*.json")):
            try:
                record = json.loads(path.read_text())
            except (UnicodeDecodeError, json.JSONDecodeError) as error:
                raise BenchError(f"{path} is not valid JSON: {error}") from error
            seconds = record.get("cpu_s") if isinstance(record, dict) else None
            if isinstance(seconds, bool) or not isinstance(seconds, numbers.Real) or not math.isfinite(seconds) \
                    or seconds < 0:
                raise BenchError(f"{path}: cpu_s {seconds!r} is not a CPU time")
            if record.get("cell") != path.stem:
                raise BenchError(f"{path}: the record is of cell {record.get('cell')!r}")
            found[path.stem, corner.name] = float(seconds)
    if not found:
        raise BenchError(f"{folder} holds no characterisation record")
    return found


def table(stage, found):
    """Lines of a table of CPU seconds, a row per cell and a column per corner, with the totals."""
    cells = sorted({cell for cell, _ in found}, key=lambda cell: -sum(
        seconds for (name, _), seconds in found.items() if name == cell))
    names = [corner.name for corner in spice.CORNERS]
    lines = [f"{stage}: CPU-s of ngspice by cell and corner",
             f"{'cell':34s}" + "".join(f"{name:>16s}" for name in names) + f"{'all':>10s}"]
    for cell in cells:
        row = [found.get((cell, name)) for name in names]
        text = "".join(f"{'-':>16s}" if value is None else f"{value:16.1f}" for value in row)
        lines.append(f"{cell:34s}{text}{sum(value or 0 for value in row):10.1f}")
    totals = [sum(seconds for (_, corner), seconds in found.items() if corner == name) for name in names]
    lines.append(f"{'all':34s}" + "".join(f"{value:16.1f}" for value in totals) + f"{sum(totals):10.1f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.bench_char",
                                     description="CPU seconds of the last characterisation, from its records")
    parser.add_argument("--char", default=STAGES[0][1], help="rulv cells' folder (default build/char)")
    parser.add_argument("--kit-char", default=STAGES[1][1], help="kit cells' folder (default build/kit_char)")
    arguments = parser.parse_args(argv)
    try:
        stages = [(STAGES[0][0], records(arguments.char)), (STAGES[1][0], records(arguments.kit_char))]
    except BenchError as error:
        print(f"bench_char: {error}", file=sys.stderr)
        return 1
    for stage, found in stages:
        print("\n".join(table(stage, found)) + "\n")
    for stage, found in stages:
        print(f"bench_char: {stage}: {len(found)} jobs, {sum(found.values()):.1f} CPU-s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
