# Liberty writer
import argparse
import json
import math
import pathlib
import re
import sys

from liberty.types import Attribute, EscapedString, Group

from .spice import PROCESSES

# Write the kit's own units, each with the factor from the characteriser's SI value. OpenROAD reads the platform's
# wire capacitance per micron in the units of the first Liberty file it loads, so with femtofarads here it took
# every wire as 1,000 times too light.
TIME_UNIT = ("1ns", 1e9)
CAPACITANCE_UNIT = ("pf", 1e12)
LEAKAGE_UNIT = ("1nW", 1e9)
# Readers take internal power tables as capacitive_load_unit x voltage_unit^2, so energies go in pJ.
ENERGY_SCALE = 1e12
# SI factor of each prefix, and the symbol of each unit attribute that the readers convert
UNIT_PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
UNIT_SYMBOLS = {"time_unit": "s", "capacitive_load_unit": "f", "leakage_power_unit": "W"}

MIN_POINTS = 5  # the fast corner's gates may take 5 x 5 tables
# constraint and input power tables are characterised on a few slews only
MIN_SHORT_POINTS = 2
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = (("rise_power", "rise_energy_j"), ("fall_power", "fall_energy_j"))
EDGES = (
    ("rise", ("cell_rise", "rise_transition", "rise_energy_j")),
    ("fall", ("cell_fall", "fall_transition", "fall_energy_j")),
)
CONSTRAINTS = ("rise_constraint", "fall_constraint")
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
SEQUENTIAL_TYPES = ("rising_edge", "falling_edge", "clear", "preset")
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
KINDS = ("combinational", "physical", "sequential")
FF_KEYS = ("next_state", "clocked_on", "clear", "preset")
CONSTANTS = ("0", "1")
PG_TYPES = ("primary_power", "primary_ground", "nwell", "pwell")
SUPPLY_NAMES = ("VPWR", "VGND", "VPB", "VNB")
RAILS = ("VPWR", "VGND")
GROUNDED = ("VGND", "VNB")
WHEN_TEXT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[!&|*^() ]")
PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class LibertyError(Exception):
    pass


def unit_value(name, value):
    """SI value of a library unit attribute as liberty-parser reads it, "1ns" or [1, "pf"] for capacitive_load_unit."""
    # join the multiplier and name of capacitive_load_unit, whose name is lower case by the standard
    if name == "capacitive_load_unit":
        if not isinstance(value, list) or len(value) != 2:
            raise LibertyError(f"capacitive_load_unit {value!r} is not a multiplier and a unit, as in (1, pf)")
        shown = f"{getattr(value[0], 'value', value[0])}{getattr(value[1], 'value', value[1])}".lower()
    else:
        shown = str(getattr(value, "value", value))

    symbol = UNIT_SYMBOLS[name]
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([A-Za-z]*)\s*", shown)
    if not match or not match[2].endswith(symbol) or match[2][:-len(symbol)] not in UNIT_PREFIXES:
        raise LibertyError(f"{name} {shown!r} is not a unit that can be read")
    if float(match[1]) <= 0:
        raise LibertyError(f"{name} {shown!r} has no positive multiplier")
    return float(match[1]) * UNIT_PREFIXES[match[2][:-len(symbol)]]


def number(value):
    # add 0.0 so that a negative zero prints as 0
    return "%.6g" % (value + 0.0)


def row(values, scale):
    return EscapedString(", ".join(number(value * scale) for value in values))


def library_name(prefix, corner):
    temp = corner["temp"]
    if temp != round(temp):
        raise LibertyError(f"corner {corner['name']}: temperature {temp} C is not a whole degree")
    # pad to three characters with the sign, as in 025C and n40C
    sign = "n" if temp < 0 else ""
    degrees = f"{sign}{abs(round(temp)):0{3 - len(sign)}d}"
    volts = f"{corner['vdd']:.2f}".replace(".", "v")
    return f"{prefix}__{corner['process']}_{degrees}C_{volts}"


def kind_of(record):
    return record.get("kind", "combinational")


def field(record, key, where):
    if not isinstance(record, dict) or key not in record:
        raise LibertyError(f"{where}: no field {key!r}")
    return record[key]


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LibertyError(f"{where}: {value!r} is not a number")
    if not math.isfinite(value):
        raise LibertyError(f"{where}: {value} is not finite")
    return float(value)


def index(record, key, where, points=MIN_POINTS):
    values = field(record, key, where)
    if not isinstance(values, list) or len(values) < points:
        raise LibertyError(f"{where}: {key} must be a list of at least {points} values")
    values = [finite(value, f"{where}: {key}[{i}]") for i, value in enumerate(values)]
    for i in range(1, len(values)):
        if values[i] <= values[i - 1]:
            raise LibertyError(f"{where}: {key} does not rise at entry {i} ({values[i - 1]:g} then {values[i]:g})")
    return values


def table(record, key, rows, columns, where, axes="transition x load"):
    values = field(record, key, where)
    shape = f"{rows} rows of {columns} ({axes})"
    if not isinstance(values, list) or len(values) != rows:
        raise LibertyError(f"{where}: {key} has the wrong shape, expected {shape}")
    for i, line in enumerate(values):
        if not isinstance(line, list) or len(line) != columns:
            raise LibertyError(f"{where}: {key} row {i} has the wrong shape, expected {shape}")
        for j, value in enumerate(line):
            finite(value, f"{where}: {key}[{i}][{j}]")
    return values


def vector(record, key, length, where):
    values = field(record, key, where)
    if not isinstance(values, list) or len(values) != length:
        raise LibertyError(f"{where}: {key} has the wrong shape, expected {length} values")
    for i, value in enumerate(values):
        finite(value, f"{where}: {key}[{i}]")
    return values


def check_when(when, inputs, where, label="when", names="inputs"):
    if not isinstance(when, str):
        raise LibertyError(f"{where}: {label} {when!r} is not a string")
    if "".join(WHEN_TEXT.findall(when)) != when:
        raise LibertyError(f"{where}: {label} {when!r} is not a Liberty expression")
    unknown = sorted(set(PIN_NAME.findall(when)) - set(inputs))
    if unknown:
        raise LibertyError(f"{where}: {label} {when!r} names {', '.join(unknown)}, which are not {names}")
    return when


def sdf_condition(when, where):
    # write the SDF condition only for a product of pin states, the form every state-dependent arc takes
    terms = [term for term in re.split(r"[&* ]+", when) if term]
    parts = []
    for term in terms:
        match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", term)
        if not match:
            raise LibertyError(f"{where}: when {when!r} is not a product of pin states, so it has no sdf_cond")
        parts.append(f"{match[2]} == 1'b{0 if match[1] else 1}")
    return " && ".join(parts)


def directed(pins, direction):
    return [name for name, pin in pins.items() if pin["direction"] == direction]


def check_pins(record, where):
    pins = field(record, "pins", where)
    if not isinstance(pins, dict) or not pins:
        raise LibertyError(f"{where}: pins must name at least one pin")
    sequential = kind_of(record) == "sequential"
    for name, pin in pins.items():
        place = f"{where}: pin {name}"
        if not PIN_NAME.fullmatch(name):
            raise LibertyError(f"{place}: not a valid pin name")
        direction = field(pin, "direction", place)
        if direction == "input":
            for key in ("capacitance_f", "max_transition_s"):
                finite(field(pin, key, place), f"{place}: {key}")
            for key in ("rise_capacitance_f", "fall_capacitance_f"):
                if key in pin:
                    finite(pin[key], f"{place}: {key}")
            if sequential and not isinstance(pin.get("clock", False), bool):
                raise LibertyError(f"{place}: clock {pin['clock']!r} is neither true nor false")
        elif direction == "output":
            if not isinstance(field(pin, "function", place), str):
                raise LibertyError(f"{place}: function must be a string")
            finite(field(pin, "max_capacitance_f", place), f"{place}: max_capacitance_f")
        else:
            raise LibertyError(f"{place}: direction {direction!r} is neither input nor output")

    if not directed(pins, "output"):
        raise LibertyError(f"{where}: no output pin")
    return pins


def check_functions(pins, variables, names, where):
    for name in directed(pins, "output"):
        function = pins[name]["function"]
        unknown = sorted(set(PIN_NAME.findall(function)) - set(variables))
        if unknown:
            raise LibertyError(f"{where}: pin {name}: function {function!r} names {', '.join(unknown)}, which are not {names}")


def check_ff(record, pins, where):
    ff = field(record, "ff", where)
    place = f"{where}: ff"
    variables = field(ff, "variables", place)
    if (not isinstance(variables, list) or len(variables) != 2
            or not all(isinstance(name, str) and PIN_NAME.fullmatch(name) for name in variables)
            or variables[0] == variables[1]):
        raise LibertyError(f"{place}: variables must be two different names, as in IQ, IQ_N")
    clash = sorted(set(variables) & set(pins))
    if clash:
        raise LibertyError(f"{place}: variable {', '.join(clash)} is also a pin name")
    unknown = sorted(set(ff) - {"variables", *FF_KEYS})
    if unknown:
        raise LibertyError(f"{place}: unknown field {', '.join(unknown)}")

    # Refuse a flop with both clear and preset, because it needs clear_preset_var1/2, which the record does not hold.
    if "clear" in ff and "preset" in ff:
        raise LibertyError(f"{place}: both clear and preset are given")

    # check each expression against the inputs, letting next_state also name the state
    inputs = directed(pins, "input")
    for key in FF_KEYS:
        if key in ("next_state", "clocked_on") or key in ff:
            if key == "next_state":
                names, label = inputs + variables, "inputs or ff variables"
            else:
                names, label = inputs, "inputs"
            if not check_when(field(ff, key, place), names, place, label=key, names=label):
                raise LibertyError(f"{place}: {key} is empty")

    # check that the clock pins are exactly the pins named in clocked_on
    clocks = {name for name in inputs if pins[name].get("clock", False)}
    clocked = set(PIN_NAME.findall(ff["clocked_on"]))
    if clocks != clocked:
        raise LibertyError(
            f"{where}: clock pins {', '.join(sorted(clocks)) or 'none'} differ from clocked_on {ff['clocked_on']!r}"
        )
    return ff


def check_edges(arc, rows, columns, where):
    present = []
    for edge, keys in EDGES:
        given = [key for key in keys if key in arc]
        missing = [key for key in keys if key not in arc]
        if given and missing:
            raise LibertyError(f"{where}: has {', '.join(given)} but no {', '.join(missing)}")
        if given:
            present.append(edge)
            for key in keys:
                table(arc, key, rows, columns, where)
    if not present:
        raise LibertyError(f"{where}: no rise or fall tables")
    return present


def check_arcs(record, pins, rows, columns, where):
    arcs = field(record, "arcs", where)
    if not isinstance(arcs, list) or not arcs:
        raise LibertyError(f"{where}: arcs must hold at least one arc")
    sequential = kind_of(record) == "sequential"
    inputs = directed(pins, "input")
    seen = set()
    for position, arc in enumerate(arcs):
        place = f"{where}: arc {position}"
        pin = field(arc, "pin", place)
        related = field(arc, "related_pin", place)
        when = check_when(field(arc, "when", place), inputs, place)
        timing_type = field(arc, "timing_type", place) if sequential else "combinational"
        label = f"{timing_type} arc" if sequential else "arc"
        place = f"{where}: {label} {related}->{pin}" + (f" when {when}" if when else "")
        if sequential:
            if timing_type not in SEQUENTIAL_TYPES:
                raise LibertyError(f"{place}: timing_type {timing_type!r} is not one of {', '.join(SEQUENTIAL_TYPES)}")
        if pin not in directed(pins, "output"):
            raise LibertyError(f"{place}: {pin} is not an output pin")
        if related not in inputs:
            raise LibertyError(f"{place}: {related} is not an input pin")
        if sequential:
            clock = pins[related].get("clock", False)
            if timing_type in ("rising_edge", "falling_edge") and not clock:
                raise LibertyError(f"{place}: {related} is not a clock pin")
            if timing_type in ("clear", "preset") and timing_type not in record["ff"]:
                raise LibertyError(f"{place}: the ff has no {timing_type}")
        if (pin, related, when, timing_type) in seen:
            raise LibertyError(f"{place}: given twice")
        seen.add((pin, related, when, timing_type))
        if field(arc, "timing_sense", place) not in TIMING_SENSES:
            raise LibertyError(f"{place}: timing_sense {arc['timing_sense']!r} is not one of {', '.join(TIMING_SENSES)}")
        if when:
            sdf_condition(when, place)
        if sequential:
            check_edges(arc, rows, columns, place)
        else:
            for key in TABLES + tuple(source for _, source in ENERGIES):
                table(arc, key, rows, columns, place)
    return arcs


def check_constraints(record, pins, where):
    constraints = field(record, "constraints", where)
    if not isinstance(constraints, list):
        raise LibertyError(f"{where}: constraints must be a list")
    inputs = directed(pins, "input")
    seen = set()
    for position, constraint in enumerate(constraints):
        place = f"{where}: constraint {position}"
        pin = field(constraint, "pin", place)
        related = field(constraint, "related_pin", place)
        timing_type = field(constraint, "timing_type", place)
        place = f"{where}: {timing_type} constraint {related}->{pin}"
        if timing_type not in CONSTRAINT_TYPES:
            raise LibertyError(f"{place}: timing_type {timing_type!r} is not one of {', '.join(CONSTRAINT_TYPES)}")
        for name in (pin, related):
            if name not in inputs:
                raise LibertyError(f"{place}: {name} is not an input pin")
        pulse = timing_type == "min_pulse_width"
        if pulse and related != pin:
            raise LibertyError(f"{place}: a pulse width is related to its own pin")
        if not pulse and not pins[related].get("clock", False):
            raise LibertyError(f"{place}: {related} is not a clock pin")
        if (pin, related, timing_type) in seen:
            raise LibertyError(f"{place}: given twice")
        seen.add((pin, related, timing_type))

        # check the tables, 1-D for a pulse width and related x constrained otherwise
        present = [key for key in CONSTRAINTS if key in constraint]
        if not present:
            raise LibertyError(f"{place}: neither rise_constraint nor fall_constraint is given")
        related_index = index(constraint, "index_related_s", place, MIN_SHORT_POINTS)
        if pulse:
            for key in present:
                vector(constraint, key, len(related_index), place)
            continue
        constrained_index = index(constraint, "index_constrained_s", place, MIN_SHORT_POINTS)
        for key in present:
            table(constraint, key, len(related_index), len(constrained_index), place, "related x constrained transition")
    return constraints


def check_input_power(record, pins, where):
    input_power = field(record, "input_power", where)
    if not isinstance(input_power, dict):
        raise LibertyError(f"{where}: input_power must map input pins to tables")
    for name, power in input_power.items():
        place = f"{where}: input_power {name}"
        if pins.get(name, {}).get("direction") != "input":
            raise LibertyError(f"{place}: {name} is not an input pin")
        transitions = index(power, "index_transition_s", place, MIN_SHORT_POINTS)
        for _, source in ENERGIES:
            vector(power, source, len(transitions), place)
    return input_power


def check_physical(record, where):
    pins = field(record, "pins", where)
    if not isinstance(pins, dict):
        raise LibertyError(f"{where}: pins must map names to pins")
    for name, pin in pins.items():
        place = f"{where}: pin {name}"
        if not PIN_NAME.fullmatch(name):
            raise LibertyError(f"{place}: not a valid pin name")
        if field(pin, "direction", place) != "output":
            raise LibertyError(f"{place}: a physical cell has only tie outputs, not {pin['direction']!r} pins")
        if field(pin, "function", place) not in CONSTANTS:
            raise LibertyError(f"{place}: function {pin['function']!r} is neither \"0\" nor \"1\"")
        if "max_capacitance_f" in pin:
            raise LibertyError(f"{place}: a tie output of a physical cell carries no max_capacitance_f")
    if field(record, "arcs", where) != []:
        raise LibertyError(f"{where}: a physical cell has no arcs, so arcs must be empty")
    return pins


def check_supplies(record, where):
    pg_pins = field(record, "pg_pins", where)
    if kind_of(record) == "physical":
        # tap and tie cells may leave out the bias pins, never the rails
        if not isinstance(pg_pins, dict) or not set(RAILS) <= set(pg_pins) <= set(SUPPLY_NAMES):
            raise LibertyError(f"{where}: pg_pins must hold {' and '.join(RAILS)}, out of {', '.join(SUPPLY_NAMES)}")
    elif not isinstance(pg_pins, dict) or sorted(pg_pins) != sorted(SUPPLY_NAMES):
        raise LibertyError(f"{where}: pg_pins must be exactly {', '.join(SUPPLY_NAMES)}")
    for pin, kind in pg_pins.items():
        if kind not in PG_TYPES:
            raise LibertyError(f"{where}: pg_pin {pin} has type {kind!r}, not one of {', '.join(PG_TYPES)}")
    return pg_pins


def check_cell(record, name, corner_name, where):
    if not isinstance(record, dict):
        raise LibertyError(f"{where}: not a JSON object")
    if field(record, "cell", where) != name:
        raise LibertyError(f"{where}: holds cell {record['cell']!r}, expected {name}")
    kind = kind_of(record)
    if kind not in KINDS:
        raise LibertyError(f"{where}: kind {kind!r} is not one of {', '.join(KINDS)}")

    # check the corner against its folder
    corner = field(record, "corner", where)
    if field(corner, "name", f"{where}: corner") != corner_name:
        raise LibertyError(f"{where}: corner {corner['name']!r} does not match its folder {corner_name}")
    if field(corner, "process", f"{where}: corner") not in PROCESSES:
        raise LibertyError(f"{where}: corner process {corner['process']!r} is not a kit process")
    for key in ("vdd", "temp"):
        finite(field(corner, key, f"{where}: corner"), f"{where}: corner {key}")

    finite(field(record, "area_um2", where), f"{where}: area_um2")
    finite(field(record, "cell_leakage_power_w", where), f"{where}: cell_leakage_power_w")
    check_supplies(record, where)

    # check the pins, arcs and tables of each kind
    if kind == "physical":
        pins = check_physical(record, where)
    else:
        pins = check_pins(record, where)

        # check that the outputs follow the inputs, or the state of a flop
        if kind == "sequential":
            check_functions(pins, check_ff(record, pins, where)["variables"], "ff variables", where)
        else:
            check_functions(pins, directed(pins, "input"), "inputs", where)
        transitions = index(record, "index_transition_s", where)
        loads = index(record, "index_load_f", where)
        check_arcs(record, pins, len(transitions), len(loads), where)
        if kind == "sequential":
            check_constraints(record, pins, where)
            check_input_power(record, pins, where)

    # check the leakage states, which for a flop may also name its outputs
    leakage = field(record, "leakage", where)
    if not isinstance(leakage, list):
        raise LibertyError(f"{where}: leakage must be a list of states")
    if kind == "sequential":
        names, label = list(pins), "pins"
    else:
        names, label = directed(pins, "input"), "inputs"
    for position, state in enumerate(leakage):
        place = f"{where}: leakage state {position}"
        if not check_when(field(state, "when", place), names, place, names=label):
            raise LibertyError(f"{place}: when is empty, but the unconditional figure is cell_leakage_power_w")
        finite(field(state, "power_w", place), f"{place}: power_w")
    return record


def read_cell(folder, name):
    path = pathlib.Path(folder) / f"{name}.json"
    if not path.is_file():
        raise LibertyError(f"{path}: no such file")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: not valid JSON ({error})") from error
    return check_cell(record, name, path.parent.name, str(path))


def read_corners(char, names):
    char = pathlib.Path(char)
    if not char.is_dir():
        raise LibertyError(f"{char}: no such folder")
    folders = sorted(f for f in char.iterdir() if f.is_dir() and any((f / f"{n}.json").exists() for n in names))
    if not folders:
        raise LibertyError(f"{char}: no corner folder holds any of {', '.join(names)}")
    corners = {}
    for folder in folders:
        print(f"liberty: reading {len(names)} cell(s) from {folder}", flush=True)
        records = [read_cell(folder, name) for name in sorted(names)]

        # check that the cells of a corner give the same conditions
        conditions = records[0]["corner"]
        for record in records[1:]:
            if record["corner"] != conditions:
                raise LibertyError(
                    f"{folder}: {record['cell']} gives corner {record['corner']}, "
                    f"but {records[0]['cell']} gives {conditions}"
                )
        corners[folder.name] = records
    return corners


def simple(name, value):
    return Attribute(name, value)


def quoted(name, value):
    return Attribute(name, EscapedString(value))


def axis(name, values, scale):
    return Attribute(name, [row(values, scale)])


def size(record):
    return f"{len(record['index_transition_s'])}x{len(record['index_load_f'])}"


def delay_axes(record):
    return [(record["index_transition_s"], TIME_UNIT[1]), (record["index_load_f"], CAPACITANCE_UNIT[1])]


def constraint_size(constraint):
    if constraint["timing_type"] == "min_pulse_width":
        return f"pulse_template_{len(constraint['index_related_s'])}"
    return f"constraint_template_{len(constraint['index_related_s'])}x{len(constraint['index_constrained_s'])}"


def constraint_axes(constraint):
    axes = [(constraint["index_related_s"], TIME_UNIT[1])]
    if constraint["timing_type"] != "min_pulse_width":
        axes.append((constraint["index_constrained_s"], TIME_UNIT[1]))
    return axes


def input_power_size(power):
    return f"input_power_template_{len(power['index_transition_s'])}"


def lookup(name, template, axes, values, scale):
    attributes = [axis(f"index_{i}", points, unit) for i, (points, unit) in enumerate(axes, 1)]
    if len(axes) == 1:
        attributes.append(Attribute("values", [row(values, scale)]))
    else:
        attributes.append(Attribute("values", [row(line, scale) for line in values]))
    return Group(name, [template], attributes=attributes)


def template(group_name, name, variables, axes):
    attributes = [simple(f"variable_{i}", variable) for i, variable in enumerate(variables, 1)]
    attributes += [axis(f"index_{i}", points, unit) for i, (points, unit) in enumerate(axes, 1)]
    return Group(group_name, [name], attributes=attributes)


def constraint_order(constraint):
    return (constraint["pin"], constraint["related_pin"], constraint["timing_type"])


def templates(records):
    # name one template per table size, indexed like the first cell of that size
    groups = {}
    for record in records:
        if kind_of(record) == "physical":
            continue
        key = size(record)
        if f"delay_template_{key}" in groups:
            continue
        for kind, transition in (("delay", "input_net_transition"), ("power", "input_transition_time")):
            group_name = "lu_table_template" if kind == "delay" else "power_lut_template"
            groups[f"{kind}_template_{key}"] = template(
                group_name, f"{kind}_template_{key}", [transition, "total_output_net_capacitance"], delay_axes(record)
            )

    # add the constraint, pulse width and input power sizes of the flops
    for record in records:
        if kind_of(record) != "sequential":
            continue
        for constraint in sorted(record["constraints"], key=constraint_order):
            name = constraint_size(constraint)
            if name not in groups:
                variables = ["related_pin_transition", "constrained_pin_transition"][:len(constraint_axes(constraint))]
                groups[name] = template("lu_table_template", name, variables, constraint_axes(constraint))
        for pin in sorted(record["input_power"]):
            power = record["input_power"][pin]
            name = input_power_size(power)
            if name not in groups:
                axes = [(power["index_transition_s"], TIME_UNIT[1])]
                groups[name] = template("power_lut_template", name, ["input_transition_time"], axes)
    return [groups[name] for name in sorted(groups)]


def arc_order(arc):
    return (arc["related_pin"], arc["when"], arc.get("timing_type", "combinational"))


def timing_group(record, arc):
    sequential = kind_of(record) == "sequential"
    attributes = [
        quoted("related_pin", arc["related_pin"]),
        simple("timing_sense", arc["timing_sense"]),
        simple("timing_type", arc["timing_type"] if sequential else "combinational"),
    ]
    if arc["when"]:
        attributes += [quoted("when", arc["when"]), quoted("sdf_cond", sdf_condition(arc["when"], record["cell"]))]
    template_name = f"delay_template_{size(record)}"
    axes = delay_axes(record)
    tables = [lookup(name, template_name, axes, arc[name], TIME_UNIT[1]) for name in TABLES if name in arc]
    return Group("timing", [], attributes=attributes, groups=tables)


def power_group(record, arc):
    attributes = [quoted("related_pin", arc["related_pin"])]
    if arc["when"]:
        attributes.append(quoted("when", arc["when"]))
    template_name = f"power_template_{size(record)}"
    axes = delay_axes(record)
    tables = [
        lookup(name, template_name, axes, arc[source], ENERGY_SCALE) for name, source in ENERGIES if source in arc
    ]
    return Group("internal_power", [], attributes=attributes, groups=tables)


def constraint_group(record, constraint):
    attributes = [quoted("related_pin", constraint["related_pin"])]
    if constraint["timing_type"] == "min_pulse_width":
        # name the first output as the pin watched for the pulse, as the kit does with Q
        outputs = sorted(directed(record["pins"], "output"))
        attributes.append(quoted("related_output_pin", outputs[0]))
    attributes.append(simple("timing_type", constraint["timing_type"]))
    template_name = constraint_size(constraint)
    axes = constraint_axes(constraint)
    tables = [
        lookup(name, template_name, axes, constraint[name], TIME_UNIT[1]) for name in CONSTRAINTS if name in constraint
    ]
    return Group("timing", [], attributes=attributes, groups=tables)


def input_power_group(power):
    template_name = input_power_size(power)
    axes = [(power["index_transition_s"], TIME_UNIT[1])]
    tables = [lookup(name, template_name, axes, power[source], ENERGY_SCALE) for name, source in ENERGIES]
    return Group("internal_power", [], groups=tables)


def pin_group(record, name, capacitances):
    pin = record["pins"][name]
    kind = kind_of(record)
    attributes = [
        simple("direction", pin["direction"]),
        quoted("related_power_pin", "VPWR"),
        quoted("related_ground_pin", "VGND"),
    ]
    groups = []
    scale = CAPACITANCE_UNIT[1]
    if kind == "physical":
        attributes.append(quoted("function", pin["function"]))
    elif pin["direction"] == "input":
        if kind == "sequential":
            attributes.append(quoted("clock", "true" if pin.get("clock", False) else "false"))
        attributes.append(simple("capacitance", number(pin["capacitance_f"] * scale)))
        for key in ("rise_capacitance", "fall_capacitance"):
            if f"{key}_f" in pin:
                attributes.append(simple(key, number(pin[f"{key}_f"] * scale)))
        attributes.append(simple("max_transition", number(pin["max_transition_s"] * TIME_UNIT[1])))
        if kind == "sequential":
            constraints = [constraint for constraint in record["constraints"] if constraint["pin"] == name]
            groups += [constraint_group(record, constraint) for constraint in sorted(constraints, key=constraint_order)]
            if name in record["input_power"]:
                groups.append(input_power_group(record["input_power"][name]))
    else:
        attributes += [
            quoted("function", pin["function"]),
            simple("max_capacitance", number(capacitances[record["cell"], name] * scale)),
        ]
        arcs = sorted((arc for arc in record["arcs"] if arc["pin"] == name), key=arc_order)
        groups += [timing_group(record, arc) for arc in arcs]
        groups += [power_group(record, arc) for arc in arcs]
    return Group("pin", [name], attributes=attributes, groups=groups)


def pg_pin_group(name, kind, pg_pins):
    attributes = [simple("pg_type", kind), quoted("voltage_name", name)]
    if kind in ("nwell", "pwell"):
        attributes.append(quoted("physical_connection", "device_layer"))
    else:
        well = "nwell" if kind == "primary_power" else "pwell"
        bias = [pin for pin, other in sorted(pg_pins.items()) if other == well]
        if bias:
            attributes.append(quoted("related_bias_pin", bias[0]))
    return Group("pg_pin", [name], attributes=attributes)


def ff_group(ff):
    attributes = [quoted(key, ff[key]) for key in FF_KEYS if key in ff]
    return Group("ff", [EscapedString(variable) for variable in ff["variables"]], attributes=attributes)


def cell_group(record, capacitances):
    leakage_scale = LEAKAGE_UNIT[1]
    attributes = [
        simple("area", number(record["area_um2"])),
        simple("cell_leakage_power", number(record["cell_leakage_power_w"] * leakage_scale)),
    ]
    groups = [
        Group("leakage_power", [], attributes=[
            quoted("when", state["when"]),
            simple("value", number(state["power_w"] * leakage_scale)),
        ])
        for state in sorted(record["leakage"], key=lambda state: state["when"])
    ]
    if kind_of(record) == "sequential":
        groups.append(ff_group(record["ff"]))
    pg_pins = record["pg_pins"]
    groups += [pg_pin_group(name, pg_pins[name], pg_pins) for name in sorted(pg_pins)]

    # list the inputs ahead of the outputs
    pins = sorted(record["pins"], key=lambda name: (record["pins"][name]["direction"] != "input", name))
    groups += [pin_group(record, name, capacitances) for name in pins]
    return Group("cell", [record["cell"]], attributes=attributes, groups=groups)


def library(name, records, capacitances, source="build/char"):
    records = sorted(records, key=lambda record: record["cell"])
    corner = records[0]["corner"]
    vdd = number(corner["vdd"])
    temp = number(corner["temp"])

    attributes = [
        quoted("comment", f"Generated by python -m rugged_swing.liberty from {source}; do not edit."),
        simple("delay_model", "table_lookup"),
        quoted("time_unit", TIME_UNIT[0]),
        quoted("voltage_unit", "1V"),
        quoted("current_unit", "1mA"),
        Attribute("capacitive_load_unit", ["1", CAPACITANCE_UNIT[0]]),
        quoted("leakage_power_unit", LEAKAGE_UNIT[0]),
        quoted("pulling_resistance_unit", "1kohm"),
    ]
    for edge in ("rise", "fall"):
        attributes += [
            simple(f"input_threshold_pct_{edge}", "50"),
            simple(f"output_threshold_pct_{edge}", "50"),
            simple(f"slew_lower_threshold_pct_{edge}", "20"),
            simple(f"slew_upper_threshold_pct_{edge}", "80"),
        ]
    attributes += [
        simple("slew_derate_from_library", "1"),
        simple("nom_process", "1"),
        simple("nom_voltage", vdd),
        simple("nom_temperature", temp),
    ]

    # take the largest slew that every cell's delay tables cover as the default limit
    timed = [record for record in records if kind_of(record) != "physical"]
    if timed:
        max_transition = min(record["index_transition_s"][-1] for record in timed)
        attributes.append(simple("default_max_transition", number(max_transition * TIME_UNIT[1])))
    attributes.append(quoted("default_operating_conditions", corner["name"]))
    attributes += [
        Attribute("voltage_map", [supply, "0" if supply in GROUNDED else vdd]) for supply in SUPPLY_NAMES
    ]

    conditions = Group("operating_conditions", [EscapedString(corner["name"])], attributes=[
        simple("process", "1"),
        simple("voltage", vdd),
        simple("temperature", temp),
    ])
    groups = [conditions] + templates(records) + [cell_group(record, capacitances) for record in records]
    return Group("library", [name], attributes=attributes, groups=groups)


def least_capacitances(corners):
    """The least max_capacitance_f of every output pin over the corners, by cell and pin name."""
    cells = {
        corner_name: {field(record, "cell", corner_name): record for record in records}
        for corner_name, records in corners.items()
    }
    names = sorted(set().union(*cells.values()))
    least = {}
    for name in names:
        missing = [corner_name for corner_name, records in cells.items() if name not in records]
        if missing:
            raise LibertyError(f"{name}: missing at corner {', '.join(missing)}, so its max_capacitance has no least")
        records = {corner_name: records[name] for corner_name, records in cells.items()}
        kinds = sorted({kind_of(record) for record in records.values()})
        if len(kinds) > 1:
            raise LibertyError(f"{name}: of kinds {', '.join(kinds)} at different corners")
        if kinds == ["physical"]:
            continue

        # take each output pin's value at every corner
        outputs = {
            corner_name: sorted(pin for pin, data in field(record, "pins", f"{corner_name}: {name}").items()
                                if field(data, "direction", f"{corner_name}: {name} pin {pin}") == "output")
            for corner_name, record in records.items()
        }
        pins = sorted(set().union(*outputs.values()))
        for pin in pins:
            values = []
            for corner_name, record in records.items():
                where = f"{corner_name}: {name} pin {pin}"
                if pin not in outputs[corner_name]:
                    raise LibertyError(f"{where}: not an output pin at this corner")
                value = finite(field(record["pins"][pin], "max_capacitance_f", where), f"{where}: max_capacitance_f")
                if value <= 0:
                    raise LibertyError(f"{where}: max_capacitance_f {value:g} is not a positive load")
                values.append(value)
            least[name, pin] = min(values)
    return least


def write(corners, prefix, out, source="build/char"):
    out = pathlib.Path(out)
    names = {corner_name: library_name(prefix, records[0]["corner"]) for corner_name, records in corners.items()}

    # Give every corner's file the least max_capacitance of the corners. With each corner's own value a 38 fF net
    # on o21ai_0 passed at the slow corner, where the flow repairs, and failed at the typical one.
    capacitances = least_capacitances(corners)
    print(f"liberty: max_capacitance of {len(capacitances)} output(s) is the least over {len(corners)} corner(s)",
          flush=True)

    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for corner_name, records in corners.items():
        name = names[corner_name]
        path = out / f"{name}.lib"
        path.write_text(str(library(name, records, capacitances, source)) + "\n")
        print(f"liberty: {corner_name} -> {path} ({len(records)} cell(s))", flush=True)
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--prefix", default="rulv")
    args = parser.parse_args(argv)
    try:
        corners = read_corners(args.char, args.cells)
        write(corners, args.prefix, args.out, args.char)
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
