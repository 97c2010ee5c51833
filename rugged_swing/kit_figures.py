# Cell figures at the harvester corners
import argparse
import pathlib
import sys
import tomllib
from dataclasses import dataclass

from . import liberty_tables
from .liberty_tables import TRANSITION_TABLES, Arc, bilinear, plain, position

# corner name, Liberty file suffix and heading, in the order of the document
CORNERS = (
    ("harvester-typ", "tt_025C_0v50", "Typical corner (tt, 25 C, 0.50 V)"),
    ("harvester-slow", "ss_025C_0v40", "Slow corner (ss, 25 C, 0.40 V)"),
    ("harvester-fast", "ff_100C_0v55", "Fast corner (ff, 100 C, 0.55 V)"),
)
KIT_PREFIX = "hd_harvester"
RULV_PREFIX = "rulv"
DATA_PIN = "D"
FANOUT = 4
TOLERANCE = 1e-3
MAX_ITERATIONS = 50
DELAY_TABLES = ("cell_rise", "cell_fall")
MICRO = 1e-6
PICO = 1e-12
FEMTO = 1e-15


class FiguresError(Exception):
    pass


@dataclass
class Figures:
    cell: str
    delay: float
    transition: float
    arc: Arc
    leakage: float


@dataclass
class FlopFigures:
    cell: str
    clock_to_q: float
    setup: float
    hold: float
    leakage: float
    arc: Arc


def read_library(path):
    return liberty_tables.read_library(path, FiguresError, "kit_figures", leakage=True)


def array(group, key, where):
    return liberty_tables.array(group, key, where, FiguresError)


def bracket(points, x, name, where, shown):
    # extrapolate below the first point as OpenSTA does, but never past the last
    if x > points[-1]:
        raise FiguresError(f"{where}: {name} {shown(x)} is past the table's last point {shown(points[-1])}")
    return position(points, x)


def interpolate(table, transition, load):
    row = bracket(table.transitions, transition, "transition", table.where, lambda x: f"{x * 1e9:.6g} ns")
    column = bracket(table.loads, load, "load", table.where, lambda x: f"{x / FEMTO:.6g} fF")
    return bilinear(table, row, column)


def mean(arc, names, transition, load):
    return sum(interpolate(arc.tables[name], transition, load) for name in names) / len(names)


def fixed_point(arc, load):
    """Input transition of a chain of the arc, where the output transition (mean of rise and fall) equals it."""
    transition = arc.tables[TRANSITION_TABLES[0]].transitions[0]
    for _ in range(MAX_ITERATIONS):
        following = mean(arc, TRANSITION_TABLES, transition, load)
        if following <= 0:
            raise FiguresError(f"{arc.cell} arc {arc.label}: output transition {following:.3g} s is not positive")
        if abs(following - transition) < TOLERANCE * transition:
            return following
        transition = following
    raise FiguresError(f"{arc.cell} arc {arc.label}: the chain transition does not settle in {MAX_ITERATIONS} steps")


def read_arcs(library, cell, name, timing_type):
    arcs = []
    for pin in cell.get_groups("pin"):
        for group in pin.get_groups("timing"):
            if plain(group.get("timing_type", "combinational")) != timing_type:
                continue
            arc = Arc(name, plain(pin.args[0]), plain(group.get("related_pin", "")), plain(group.get("when", "")), {})
            where = f"{name} arc {arc.label}"
            for table in DELAY_TABLES + TRANSITION_TABLES:
                found = group.get_groups(table)
                if not found:
                    raise FiguresError(f"{where}: no {table} table")
                arc.tables[table] = liberty_tables.read_table(library, found[0], f"{where} {table}")
            arcs.append(arc)
    return arcs


def pin_capacitance(library, cell, name, pin):
    found = [group for group in cell.get_groups("pin") if plain(group.args[0]) == pin]
    if not found:
        raise FiguresError(f"{name}: no pin {pin}")
    if "capacitance" not in found[0]:
        raise FiguresError(f"{name}: pin {pin} has no capacitance")
    return liberty_tables.number(found[0], "capacitance", f"{name}: pin {pin}", FiguresError) * library.capacitance


def cell_leakage(library, cell, name):
    if "cell_leakage_power" not in cell:
        raise FiguresError(f"{library.path}: {name} has no cell_leakage_power")
    return liberty_tables.number(cell, "cell_leakage_power", name, FiguresError) * library.leakage


def kind_of(cell):
    if cell.get_groups("ff"):
        return "flop"
    timing = [group for pin in cell.get_groups("pin") for group in pin.get_groups("timing")]
    if not timing:
        return "physical"
    if any(plain(group.get("timing_type", "combinational")) == "combinational" for group in timing):
        return "combinational"
    raise FiguresError(f"{plain(cell.args[0])}: timing arcs without an ff group or a combinational arc")


def slowest(arcs):
    # keep the first of equal arcs, so that the file's order decides a tie
    best = None
    for arc, transition, delay in arcs:
        if best is None or delay > best[2]:
            best = (arc, transition, delay)
    return best


def combinational_figures(library, name):
    cell = library.cell(name)
    arcs = read_arcs(library, cell, name, "combinational")
    if not arcs:
        raise FiguresError(f"{library.path}: {name} has no combinational arc")

    # settle a chain on each arc at four of its own input loads
    measured = []
    for arc in arcs:
        load = FANOUT * pin_capacitance(library, cell, name, arc.related)
        transition = fixed_point(arc, load)
        measured.append((arc, transition, mean(arc, DELAY_TABLES, transition, load)))
    arc, transition, delay = slowest(measured)
    return Figures(name, delay, transition, arc, cell_leakage(library, cell, name))


def first_constraint(cell, name, timing_type):
    groups = [
        group for pin in cell.get_groups("pin") if plain(pin.args[0]) == DATA_PIN
        for group in pin.get_groups("timing") if plain(group.get("timing_type", "")) == timing_type
    ]
    if not groups:
        raise FiguresError(f"{name}: pin {DATA_PIN} has no {timing_type} group")
    values = []
    for group in groups:
        for table in ("rise_constraint", "fall_constraint"):
            for found in group.get_groups(table):
                entries = array(found, "values", f"{name} {timing_type} {table}")
                if entries.size == 0:
                    raise FiguresError(f"{name} {timing_type} {table}: no values")
                values.append(float(entries.reshape(-1)[0]))
    if not values:
        raise FiguresError(f"{name}: {timing_type} has neither rise_constraint nor fall_constraint")
    return max(values)


def flop_figures(library, name):
    cell = library.cell(name)
    arcs = read_arcs(library, cell, name, "rising_edge")
    if not arcs:
        raise FiguresError(f"{library.path}: {name} has no rising_edge arc")
    load = FANOUT * pin_capacitance(library, cell, name, DATA_PIN)

    # clock at the quickest transition of the tables, where the constraints are read too
    clock_transition = min(arc.tables["cell_rise"].transitions[0] for arc in arcs)
    arc, _, clock_to_q = slowest(
        [(arc, clock_transition, mean(arc, DELAY_TABLES, clock_transition, load)) for arc in arcs]
    )

    # take the constraints at the first point of both axes, which needs no interpolation
    scale = library.time
    setup = first_constraint(cell, name, "setup_rising") * scale
    hold = first_constraint(cell, name, "hold_rising") * scale
    return FlopFigures(name, clock_to_q, setup, hold, cell_leakage(library, cell, name), arc)


def cell_lists(kit_toml, rulv_toml):
    lists = []
    for path in (kit_toml, rulv_toml):
        path = pathlib.Path(path)
        if not path.is_file():
            raise FiguresError(f"{path}: no such file")
        try:
            cells = tomllib.loads(path.read_text())["library"]["cells"]
        except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
            raise FiguresError(f"{path}: no [library] cells list ({error})") from error
        lists.append(list(cells))
    return lists


def corner_figures(lib, suffix, kit_cells, rulv_cells):
    kit = read_library(pathlib.Path(lib) / f"{KIT_PREFIX}__{suffix}.lib")
    rulv = read_library(pathlib.Path(lib) / f"{RULV_PREFIX}__{suffix}.lib")
    # sort the kit cells by kind in the list's order, then add the project's cells
    rows, flops = [], []
    for library, names in ((kit, kit_cells), (rulv, rulv_cells)):
        for name in names:
            kind = kind_of(library.cell(name))
            where = f"kit_figures: {library.name} {name}"
            if kind == "combinational":
                figures = combinational_figures(library, name)
                rows.append(figures)
                print(f"{where}: {engineering(figures.delay)} us through {figures.arc.label}", flush=True)
            elif kind == "flop":
                figures = flop_figures(library, name)
                flops.append(figures)
                print(f"{where}: clock to Q {engineering(figures.clock_to_q)} us", flush=True)
    return rows, flops


def engineering(value, scale=MICRO):
    """Three significant digits in fixed point."""
    value = float(f"{value / scale:.3g}")
    if value == 0:
        return "0"
    digits = max(2 - int(f"{abs(value):e}".split("e")[1]), 0)
    return f"{value:.{digits}f}"


def arc_name(arc):
    return f"{arc.related} (when {arc.when})" if arc.when else arc.related


def table(headings, rows):
    widths = [max(len(line[i]) for line in [headings] + rows) for i in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(headings, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in rows]
    return lines + [rule]


def render(corners, command):
    lines = [
        f".. Generated by {command}",
        ".. from the harvester Liberty files; do not edit.",
        "",
        "Cell figures at the harvester corners",
        "=====================================",
        "",
        "These figures are read from the Liberty tables of the kit cells (hd_harvester)",
        "and of the rulv cells. Every time is in microseconds (us) to three significant",
        "digits, and leakage is cell_leakage_power in pW.",
        "",
        "The FO4-like delay is taken in a chain of the cell, in which each arc drives",
        "four times the capacitance of its own input pin. The input transition is the",
        "transition at which the output transition (the mean of rise_transition and",
        "fall_transition) equals it, found by iteration to 0.1 %. The delay is the mean",
        "of cell_rise and cell_fall there, and the table gives the slowest arc and its input.",
        "",
        "A flop's clock to Q is the mean of cell_rise and cell_fall of its rising_edge arc",
        "at a load of four times its D pin capacitance and at the first clock transition",
        "of its table. Setup and hold are the greater of rise_constraint and",
        "fall_constraint at the first point of both axes, that is, at the quickest clock",
        "and data transitions.",
    ]
    for heading, (rows, flops) in corners:
        lines += ["", heading, "-" * len(heading), ""]
        lines += table(
            ["Cell", "Slowest input", "FO4-like delay (us)", "FO4 transition (us)", "Leakage (pW)"],
            [[row.cell, arc_name(row.arc), engineering(row.delay), engineering(row.transition),
              engineering(row.leakage, PICO)] for row in rows],
        )
        if flops:
            transition = min(flop.arc.tables["cell_rise"].transitions[0] for flop in flops)
            lines += ["", f"Flops, clocked with a transition of {engineering(transition)} us:", ""]
            lines += table(
                ["Flop", "Clock to Q (us)", "Setup (us)", "Hold (us)", "Leakage (pW)"],
                [[flop.cell, engineering(flop.clock_to_q), engineering(flop.setup), engineering(flop.hold),
                  engineering(flop.leakage, PICO)] for flop in flops],
            )
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.kit_figures")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--out", default="doc/kit_cells_table.rst")
    parser.add_argument("--kit-cells", default="signoff/hd_harvester.cells.toml")
    parser.add_argument("--rulv-cells", default="signoff/rulv.toml")
    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    command = " ".join(["python -m rugged_swing.kit_figures", *argv])
    try:
        kit_cells, rulv_cells = cell_lists(args.kit_cells, args.rulv_cells)
        corners = []
        for _, suffix, heading in CORNERS:
            corners.append((heading, corner_figures(args.lib, suffix, kit_cells, rulv_cells)))
    except FiguresError as error:
        print(f"kit_figures: {error}", file=sys.stderr)
        return 1

    # write only once every corner is read, so that a failure leaves the old table
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(render(corners, command))
    print(f"kit_figures: wrote {out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
