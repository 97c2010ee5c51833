# Liberty lookup tables
import bisect
import pathlib
from dataclasses import dataclass

from liberty.parser import parse_liberty

from .liberty import LibertyError, unit_value

AXES = ("input_net_transition", "total_output_net_capacitance")
TRANSITION_TABLES = ("rise_transition", "fall_transition")


@dataclass
class Table:
    """One lookup table in seconds and farads, and where it was read, for messages."""
    transitions: list
    loads: list
    values: list
    where: str = ""


@dataclass
class Arc:
    cell: str
    pin: str
    related: str
    when: str
    tables: dict

    @property
    def label(self):
        text = f"{self.related}->{self.pin}"
        return f"{text} when {self.when}" if self.when else text


@dataclass
class Library:
    name: str
    path: pathlib.Path
    group: object
    # seconds, farads and watts per unit of the library (watts only where leakage is read)
    time: float
    capacitance: float
    leakage: float
    templates: dict
    # the exception that the reader of this library raises
    error: type

    def cell(self, name):
        found = [cell for cell in self.group.get_groups("cell") if plain(cell.args[0]) == name]
        if not found:
            raise self.error(f"{self.path}: no cell {name}")
        if len(found) > 1:
            raise self.error(f"{self.path}: cell {name} is given {len(found)} times")
        return found[0]


def plain(value):
    return str(getattr(value, "value", value))


def number(group, key, where, error):
    if key not in group:
        raise error(f"{where}: no {key}")
    try:
        return float(plain(group[key]))
    except (TypeError, ValueError) as caught:
        raise error(f"{where}: {key} {group[key]!r} is not a number") from caught


def array(group, key, where, error):
    if key not in group:
        raise error(f"{where}: no {key}")
    try:
        return group.get_array(key)
    except Exception as caught:  # liberty-parser and NumPy raise several types on a malformed array
        verb = "are" if key == "values" else "is"
        raise error(f"{where}: {key} {verb} not a table of numbers ({caught})") from caught


def axis(group, key, template, where, error):
    source = group if key in group else template
    if source is None or key not in source:
        raise error(f"{where}: no {key}")
    points = [float(value) for value in array(source, key, where, error).reshape(-1)]
    if len(points) < 2:
        raise error(f"{where}: {key} has {len(points)} point(s), too few to interpolate")
    for i in range(1, len(points)):
        if points[i] <= points[i - 1]:
            raise error(f"{where}: {key} does not rise at entry {i}")
    return points


def read_table(library, group, where):
    error = library.error
    template = library.templates.get(plain(group.args[0])) if group.args else None

    # refuse a template whose axes are swapped or of another kind
    if template is not None and "variable_1" in template:
        variables = tuple(plain(template.get(f"variable_{i}", "")) for i in (1, 2))
        if variables != AXES:
            raise error(f"{where}: indexed by {' x '.join(variables)}, not {' x '.join(AXES)}")

    # take each axis from the table, or else from its template
    transitions = axis(group, "index_1", template, where, error)
    loads = axis(group, "index_2", template, where, error)
    values = array(group, "values", where, error)
    if values.shape != (len(transitions), len(loads)):
        raise error(f"{where}: values are {'x'.join(map(str, values.shape))}, "
                    f"the axes {len(transitions)}x{len(loads)}")
    return Table(
        [point * library.time for point in transitions],
        [point * library.capacitance for point in loads],
        [[float(value) * library.time for value in line] for line in values],
        where,
    )


def read_library(path, error, program, leakage=False):
    """A named library with its units and templates; leakage asks for leakage_power_unit too."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise error(f"{path}: no such Liberty file")
    print(f"{program}: reading {path}", flush=True)
    try:
        group = parse_liberty(path.read_text())
    except Exception as caught:  # liberty-parser raises its own types, not derived from one base
        raise error(f"{path}: not a readable Liberty file ({caught})") from caught
    if group.group_name != "library" or not group.args:
        raise error(f"{path}: top group is {group.group_name}, not a named library")

    # read the units, taking Liberty's default of 1ns when the time unit is left out
    keys = ("capacitive_load_unit", "leakage_power_unit") if leakage else ("capacitive_load_unit",)
    for key in keys:
        if key not in group:
            raise error(f"{path}: no {key}")
    try:
        time = unit_value("time_unit", group.get("time_unit", "1ns"))
        capacitance = unit_value("capacitive_load_unit", group["capacitive_load_unit"])
        watts = unit_value("leakage_power_unit", group["leakage_power_unit"]) if leakage else None
    except LibertyError as caught:
        raise error(f"{path}: {caught}") from caught

    # gather the templates, refusing a name given twice
    templates = {}
    for template in group.get_groups("lu_table_template"):
        if not template.args:
            continue
        name = plain(template.args[0])
        if name in templates:
            raise error(f"{path}: lu_table_template {name} is given twice")
        templates[name] = template
    return Library(plain(group.args[0]), path, group, time, capacitance, watts, templates, error)


def position(points, x):
    """The interval of x on the axis and its fraction along it, extrapolating past either end."""
    i = min(max(bisect.bisect_right(points, x) - 1, 0), len(points) - 2)
    return i, (x - points[i]) / (points[i + 1] - points[i])


def bilinear(table, row, column):
    """The table's value at the (index, fraction) positions along the transition and load axes."""
    (i, u), (j, v) = row, column
    values = table.values
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
