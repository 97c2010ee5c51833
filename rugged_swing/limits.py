# Liberty limit coherence
import argparse
import pathlib
import sys
from dataclasses import dataclass

from . import liberty_tables
from .liberty_tables import TRANSITION_TABLES, Arc, Table, bilinear, plain, position

# Allow for the six significant digits that the files are written with.
TOLERANCE = 1e-5
NANOSECOND = 1e-9
FEMTOFARAD = 1e-15


class LimitsError(Exception):
    pass


@dataclass(frozen=True)
class Violation:
    corner: str
    cell: str
    arc: str
    kind: str  # "transition", "load axis" or "slew axis"
    text: str

    def __str__(self):
        return f"{self.corner}: {self.cell} {self.arc}: {self.text}"


@dataclass
class LibrarySet:
    """The limits and transition tables of one corner, in seconds and farads."""
    cells: dict  # cell -> path of its file
    inputs: dict  # (cell, pin) -> max_transition
    outputs: dict  # (cell, pin) -> max_capacitance
    arcs: list


def nanoseconds(seconds):
    return f"{seconds / NANOSECOND:.6g} ns"


def femtofarads(farads):
    return f"{farads / FEMTOFARAD:.6g} fF"


def limit(group, key, where):
    value = liberty_tables.number(group, key, where, LimitsError)
    if not value > 0:
        raise LimitsError(f"{where}: {key} {value:g} is not positive")
    return value


def read_library(path):
    library = liberty_tables.read_library(path, LimitsError, "limits")
    path = library.path
    found = LibrarySet({}, {}, {}, [])
    for cell in library.group.get_groups("cell"):
        name = plain(cell.args[0])
        if name in found.cells:
            raise LimitsError(f"{path}: cell {name} is given twice")
        found.cells[name] = path
        pins = {plain(pin.args[0]): pin for pin in cell.get_groups("pin")}
        for pin_name, pin in pins.items():
            where = f"{path}: {name} pin {pin_name}"
            direction = plain(pin.get("direction", ""))
            if direction == "input":
                found.inputs[name, pin_name] = limit(pin, "max_transition", where) * library.time
            elif direction != "output":
                raise LimitsError(f"{where}: direction {direction!r} is neither input nor output")

        # read the transition tables of every arc into an output
        for pin_name, pin in pins.items():
            timing = pin.get_groups("timing")
            if plain(pin.get("direction", "")) != "output" or not timing:
                continue
            where = f"{path}: {name} pin {pin_name}"
            found.outputs[name, pin_name] = limit(pin, "max_capacitance", where) * library.capacitance
            for group_of_arc in timing:
                related = plain(group_of_arc.get("related_pin", ""))
                arc = Arc(name, pin_name, related, plain(group_of_arc.get("when", "")), {})
                place = f"{path}: {name} arc {arc.label}"
                if (name, related) not in found.inputs:
                    raise LimitsError(f"{place}: related pin {related!r} is not an input of the cell")
                for table in TRANSITION_TABLES:
                    for table_group in group_of_arc.get_groups(table):
                        arc.tables[table] = liberty_tables.read_table(library, table_group, f"{place} {table}")
                if not arc.tables:
                    raise LimitsError(f"{place}: neither rise_transition nor fall_transition")
                found.arcs.append(arc)
    return found


def read_set(paths):
    """One corner's library set, read from its Liberty files."""
    if not paths:
        raise LimitsError("no Liberty file in the set")
    merged = LibrarySet({}, {}, {}, [])
    for path in paths:
        library = read_library(path)
        twice = sorted(set(library.cells) & set(merged.cells))
        if twice:
            raise LimitsError(f"{path}: cell {', '.join(twice)} is also in {merged.cells[twice[0]]}")
        merged.cells.update(library.cells)
        merged.inputs.update(library.inputs)
        merged.outputs.update(library.outputs)
        merged.arcs += library.arcs
    if not merged.inputs:
        raise LimitsError(f"{', '.join(map(str, paths))}: no input pin, so no transition limit")
    return merged


def interpolate(table, transition, load):
    # extrapolate past either end, as OpenSTA does
    return bilinear(table, position(table.transitions, transition), position(table.loads, load))


def worst(table, max_transition, max_capacitance):
    """The greatest output transition, with its input transition and load, up to both limits.

    Bilinear interpolation is linear along each axis within a grid cell, so the greatest value lies at a grid point,
    on the max_transition row or on the max_capacitance column. The tables' first points bound the search from
    below, because slews and loads under them only quicken the output.
    """
    transitions = [point for point in table.transitions if point < max_transition] + [max_transition]
    loads = [point for point in table.loads if point < max_capacitance] + [max_capacitance]
    return max((interpolate(table, transition, load), transition, load) for transition in transitions for load in loads)


def check(corners):
    """Every violation of the limits, given each corner's Liberty files as corner name -> paths."""
    if not corners:
        raise LimitsError("no corner to check")
    sets = {corner: read_set(paths) for corner, paths in corners.items()}

    # check that every corner holds the same cells and outputs
    names = sorted(set().union(*(found.cells for found in sets.values())))
    for corner, found in sets.items():
        missing = [name for name in names if name not in found.cells]
        if missing:
            raise LimitsError(f"{corner}: cell {', '.join(missing)} is missing, but given at another corner")
    outputs = sorted(set().union(*(found.outputs for found in sets.values())))
    for corner, found in sets.items():
        missing = [f"{cell} {pin}" for cell, pin in outputs if (cell, pin) not in found.outputs]
        if missing:
            raise LimitsError(f"{corner}: output {', '.join(missing)} has no arc here, but has at another corner")

    # Drive every output up to the greatest max_capacitance of any corner, since a load that the flow passes at
    # the corner where it repairs must hold at the others too.
    loads = {key: max(found.outputs[key] for found in sets.values()) for key in outputs}

    violations = []
    for corner, found in sets.items():
        least = min(found.inputs.values())
        holder = min(found.inputs, key=lambda key: (found.inputs[key], key))
        print(f"limits: {corner}: least input limit {nanoseconds(least)} on {holder[0]} {holder[1]}, "
              f"{len(found.arcs)} arc(s)", flush=True)
        for arc in found.arcs:
            max_transition = found.inputs[arc.cell, arc.related]
            load = loads[arc.cell, arc.pin]
            own = found.outputs[arc.cell, arc.pin]
            if load == own:
                limit = f"{femtofarads(load)}, its own max_capacitance"
            else:
                limit = f"{femtofarads(load)}, another corner's max_capacitance against its own {femtofarads(own)}"
            flagged = set()
            for name, table in arc.tables.items():
                # flag limits that lie past the table, where a tool extrapolates
                if max_transition > table.transitions[-1] * (1 + TOLERANCE) and "slew axis" not in flagged:
                    flagged.add("slew axis")
                    violations.append(Violation(corner, arc.cell, arc.label, "slew axis", (
                        f"max_transition {nanoseconds(max_transition)} of {arc.related} lies past the input axis "
                        f"end {nanoseconds(table.transitions[-1])}")))
                if load > table.loads[-1] * (1 + TOLERANCE) and "load axis" not in flagged:
                    flagged.add("load axis")
                    violations.append(Violation(corner, arc.cell, arc.label, "load axis", (
                        f"the load limit of {limit}, lies past the load axis end {femtofarads(table.loads[-1])}")))

                value, transition, capacitance = worst(table, max_transition, load)
                if value > least * (1 + TOLERANCE):
                    violations.append(Violation(corner, arc.cell, arc.label, "transition", (
                        f"{name} reaches {nanoseconds(value)} at {nanoseconds(transition)} and "
                        f"{femtofarads(capacitance)}, past the least input limit {nanoseconds(least)} of {holder[0]} "
                        f"{holder[1]}; the load limit is {limit}")))
    return violations


def corner_sets(paths):
    """Liberty files by corner, named by what follows the library prefix, as in tt_025C_0v50."""
    corners = {}
    for path in sorted(map(pathlib.Path, paths)):
        prefix, separator, corner = path.stem.partition("__")
        if not separator or not prefix or not corner:
            raise LimitsError(f"{path}: not named prefix__corner.lib")
        corners.setdefault(corner, []).append(path)
    return corners


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.limits")
    parser.add_argument("libraries", nargs="+", help="Liberty files, for example lib/*.lib; one set per corner")
    args = parser.parse_args(argv)
    try:
        violations = check(corner_sets(args.libraries))
    except LimitsError as error:
        print(f"limits: {error}", file=sys.stderr)
        return 1
    for violation in violations:
        print(f"limits: {violation}", flush=True)
    print(f"limits: {len(violations)} violation(s)", flush=True)
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
