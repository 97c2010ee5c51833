# Kit cell characterisation at the harvester corners
import argparse
import itertools
import os
import pathlib
import sys
import time

from . import characterize, kit, sequential, spice, survey, units
from .characterize import CharError


# Every kit table starts at 5 x 5 and takes points where the bend rule asks, because a 7 x 7 start costs twice
# the midpoints to prove a straight table.
KIT_POINTS = 5


def job(cell, corner, limit, unit_load, folder, gmin, log):
    if isinstance(cell, kit.Physical):
        return kit.characterize_physical(cell, corner, folder, gmin, log)
    if isinstance(cell, sequential.Flop):
        return sequential.characterize_flop(cell, corner, limit, unit_load, folder, gmin, log, KIT_POINTS)
    return characterize.characterize(cell, corner, limit, unit_load, folder, gmin, log, characterize.KIT_BENDS,
                                     KIT_POINTS)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.kit_char",
                                     description="Kit cells characterised at the harvester corners")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: the whole list)")
    parser.add_argument("--list", default=str(kit.CELL_LIST), help="the kit cell list")
    parser.add_argument("--out", default="build/kit_char")
    parser.add_argument("--survey", default="build/survey/kit_drivers.json")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--corner", action="append", choices=[c.name for c in spice.CORNERS])
    parser.add_argument("--gmin", type=float, default=1e-16)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)

    out = pathlib.Path(arguments.out)
    corners = [spice.corner(name) for name in arguments.corner or [c.name for c in spice.CORNERS]]
    try:
        listed = kit.listed_cells(arguments.list)
        unknown = [name for name in arguments.cells if name not in listed]
        if unknown:
            raise CharError(f"{', '.join(unknown)} not on the list {arguments.list}")
        cells = kit.kit_cells(arguments.cells or listed, arguments.extracted)
        drivers = {corner.name: survey.slowest_transition(arguments.survey, corner.name) for corner in corners}
        loads = characterize.unit_loads(corners, out / "run", arguments.gmin)
    except (CharError, survey.SurveyError, spice.SpiceError, units.BenchError) as error:
        print(f"kit_char: {error}", file=sys.stderr)
        return 1
    kinds = {"combinational": 0, "sequential": 0, "physical": 0}
    for cell in cells:
        kinds[kind_of(cell)] += 1
    print(f"kit_char: {len(cells)} cells ({', '.join(f'{count} {kind}' for kind, count in kinds.items())})"
          f" at {len(corners)} corners on {arguments.jobs} jobs", flush=True)

    def log(text, error=False):
        print(f"kit_char: {text}", file=sys.stderr if error else sys.stdout, flush=True)

    # start the longest jobs first, so that the last ones to finish are short: flops, then gates by arc count
    order = sorted(itertools.product(cells, corners), key=lambda pair: expected_cost(pair[0]), reverse=True)
    started = time.time()
    done, failed = characterize.run_jobs(order, lambda cell, corner: job(
        cell, corner, drivers[corner.name], loads[corner.name], out / "run" / corner.name / cell.name,
        arguments.gmin, log), out, arguments.jobs, log)
    summary(done, time.time() - started)
    return 1 if failed else 0


def expected_cost(cell):
    if isinstance(cell, sequential.Flop):
        return 1000
    if isinstance(cell, kit.Physical):
        return 0
    return len(characterize.arcs_of(cell.function, cell.inputs))


def kind_of(cell):
    if isinstance(cell, kit.Physical):
        return "physical"
    if isinstance(cell, sequential.Flop):
        return "sequential"
    return "combinational"


def summary(results, wall):
    """CPU time of each cell at each corner, and in all."""
    print(f"\n{'cell':32s} {'corner':15s} {'table':>6s} {'CPU-s':>8s}")
    for result in sorted(results, key=lambda result: (result["cell"], result["corner"]["name"])):
        size = f"{len(result['index_transition_s'])}x{len(result['index_load_f'])}" if "index_transition_s" in result else "-"
        print(f"{result['cell']:32s} {result['corner']['name']:15s} {size:>6s} {result['cpu_s']:8.1f}")
    total = sum(result["cpu_s"] for result in results)
    print(f"kit_char: {len(results)} jobs, {total:.1f} CPU-s of ngspice in all, {wall:.0f} s elapsed", flush=True)


if __name__ == "__main__":
    sys.exit(main())
