# Liberty writer
import argparse
import json
import math
import pathlib
import re
import sys

from liberty.types import Attribute, EscapedString, Group

from .spice import PROCESSES

# library units, each with the factor from the characteriser's SI value
TIME_UNIT = ("1ns", 1e9)
CAPACITANCE_UNIT = ("ff", 1e15)
LEAKAGE_UNIT = ("1pW", 1e12)
# Readers take internal power tables as capacitive_load_unit x voltage_unit^2, so energies go in fJ.
ENERGY_SCALE = 1e15

MIN_POINTS = 7
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGIES = (("rise_power", "rise_energy_j"), ("fall_power", "fall_energy_j"))
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
PG_TYPES = ("primary_power", "primary_ground", "nwell", "pwell")
SUPPLY_NAMES = ("VPWR", "VGND", "VPB", "VNB")
GROUNDED = ("VGND", "VNB")
WHEN_TEXT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*|[!&|*^() ]")
PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class LibertyError(Exception):
    pass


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


def index(record, key, where):
    values = field(record, key, where)
    if not isinstance(values, list) or len(values) < MIN_POINTS:
        raise LibertyError(f"{where}: {key} must be a list of at least {MIN_POINTS} values")
    values = [finite(value, f"{where}: {key}[{i}]") for i, value in enumerate(values)]
    for i in range(1, len(values)):
        if values[i] <= values[i - 1]:
            raise LibertyError(f"{where}: {key} does not rise at entry {i} ({values[i - 1]:g} then {values[i]:g})")
    return values


def table(record, key, rows, columns, where):
    values = field(record, key, where)
    shape = f"{rows} rows of {columns} (transition x load)"
    if not isinstance(values, list) or len(values) != rows:
        raise LibertyError(f"{where}: {key} has the wrong shape, expected {shape}")
    for i, line in enumerate(values):
        if not isinstance(line, list) or len(line) != columns:
            raise LibertyError(f"{where}: {key} row {i} has the wrong shape, expected {shape}")
        for j, value in enumerate(line):
            finite(value, f"{where}: {key}[{i}][{j}]")
    return values


def check_when(when, inputs, where):
    if not isinstance(when, str):
        raise LibertyError(f"{where}: when {when!r} is not a string")
    if "".join(WHEN_TEXT.findall(when)) != when:
        raise LibertyError(f"{where}: when {when!r} is not a Liberty expression")
    unknown = sorted(set(PIN_NAME.findall(when)) - set(inputs))
    if unknown:
        raise LibertyError(f"{where}: when {when!r} names {', '.join(unknown)}, which are not inputs")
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


def check_pins(record, where):
    pins = field(record, "pins", where)
    if not isinstance(pins, dict) or not pins:
        raise LibertyError(f"{where}: pins must name at least one pin")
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
        elif direction == "output":
            if not isinstance(field(pin, "function", place), str):
                raise LibertyError(f"{place}: function must be a string")
            finite(field(pin, "max_capacitance_f", place), f"{place}: max_capacitance_f")
        else:
            raise LibertyError(f"{place}: direction {direction!r} is neither input nor output")

    # check that the functions name only inputs
    inputs = {name for name, pin in pins.items() if pin["direction"] == "input"}
    outputs = [(name, pin["function"]) for name, pin in pins.items() if pin["direction"] == "output"]
    if not outputs:
        raise LibertyError(f"{where}: no output pin")
    for name, function in outputs:
        unknown = sorted(set(PIN_NAME.findall(function)) - inputs)
        if unknown:
            raise LibertyError(f"{where}: pin {name}: function {function!r} names {', '.join(unknown)}, which are not inputs")
    return pins


def check_arcs(record, pins, rows, columns, where):
    arcs = field(record, "arcs", where)
    if not isinstance(arcs, list) or not arcs:
        raise LibertyError(f"{where}: arcs must hold at least one arc")
    inputs = [name for name, pin in pins.items() if pin["direction"] == "input"]
    seen = set()
    for position, arc in enumerate(arcs):
        place = f"{where}: arc {position}"
        pin = field(arc, "pin", place)
        related = field(arc, "related_pin", place)
        when = check_when(field(arc, "when", place), inputs, place)
        place = f"{where}: arc {related}->{pin}" + (f" when {when}" if when else "")
        if pins.get(pin, {}).get("direction") != "output":
            raise LibertyError(f"{place}: {pin} is not an output pin")
        if related not in inputs:
            raise LibertyError(f"{place}: {related} is not an input pin")
        if (pin, related, when) in seen:
            raise LibertyError(f"{place}: given twice")
        seen.add((pin, related, when))
        if field(arc, "timing_sense", place) not in TIMING_SENSES:
            raise LibertyError(f"{place}: timing_sense {arc['timing_sense']!r} is not one of {', '.join(TIMING_SENSES)}")
        if when:
            sdf_condition(when, place)
        for key in TABLES + tuple(source for _, source in ENERGIES):
            table(arc, key, rows, columns, place)
    return arcs


def check_cell(record, name, corner_name, where):
    if not isinstance(record, dict):
        raise LibertyError(f"{where}: not a JSON object")
    if field(record, "cell", where) != name:
        raise LibertyError(f"{where}: holds cell {record['cell']!r}, expected {name}")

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

    # check the supply pins
    pg_pins = field(record, "pg_pins", where)
    if not isinstance(pg_pins, dict) or sorted(pg_pins) != sorted(SUPPLY_NAMES):
        raise LibertyError(f"{where}: pg_pins must be exactly {', '.join(SUPPLY_NAMES)}")
    for pin, kind in pg_pins.items():
        if kind not in PG_TYPES:
            raise LibertyError(f"{where}: pg_pin {pin} has type {kind!r}, not one of {', '.join(PG_TYPES)}")

    pins = check_pins(record, where)
    transitions = index(record, "index_transition_s", where)
    loads = index(record, "index_load_f", where)
    check_arcs(record, pins, len(transitions), len(loads), where)

    # check the leakage states
    leakage = field(record, "leakage", where)
    if not isinstance(leakage, list):
        raise LibertyError(f"{where}: leakage must be a list of states")
    inputs = [pin for pin, data in pins.items() if data["direction"] == "input"]
    for position, state in enumerate(leakage):
        place = f"{where}: leakage state {position}"
        if not check_when(field(state, "when", place), inputs, place):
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


def lookup(name, template, record, values, scale):
    return Group(name, [template], attributes=[
        axis("index_1", record["index_transition_s"], TIME_UNIT[1]),
        axis("index_2", record["index_load_f"], CAPACITANCE_UNIT[1]),
        Attribute("values", [row(line, scale) for line in values]),
    ])


def templates(records):
    # name one template per table size, indexed like the first cell of that size
    groups = {}
    for record in records:
        key = size(record)
        if f"delay_template_{key}" in groups:
            continue
        for kind, transition in (("delay", "input_net_transition"), ("power", "input_transition_time")):
            group_name = "lu_table_template" if kind == "delay" else "power_lut_template"
            groups[f"{kind}_template_{key}"] = Group(group_name, [f"{kind}_template_{key}"], attributes=[
                simple("variable_1", transition),
                simple("variable_2", "total_output_net_capacitance"),
                axis("index_1", record["index_transition_s"], TIME_UNIT[1]),
                axis("index_2", record["index_load_f"], CAPACITANCE_UNIT[1]),
            ])
    return [groups[name] for name in sorted(groups)]


def arc_order(arc):
    return (arc["related_pin"], arc["when"])


def timing_group(record, arc):
    attributes = [
        quoted("related_pin", arc["related_pin"]),
        simple("timing_sense", arc["timing_sense"]),
        simple("timing_type", "combinational"),
    ]
    if arc["when"]:
        attributes += [quoted("when", arc["when"]), quoted("sdf_cond", sdf_condition(arc["when"], record["cell"]))]
    template = f"delay_template_{size(record)}"
    tables = [lookup(name, template, record, arc[name], TIME_UNIT[1]) for name in TABLES]
    return Group("timing", [], attributes=attributes, groups=tables)


def power_group(record, arc):
    attributes = [quoted("related_pin", arc["related_pin"])]
    if arc["when"]:
        attributes.append(quoted("when", arc["when"]))
    template = f"power_template_{size(record)}"
    tables = [lookup(name, template, record, arc[source], ENERGY_SCALE) for name, source in ENERGIES]
    return Group("internal_power", [], attributes=attributes, groups=tables)


def pin_group(record, name):
    pin = record["pins"][name]
    attributes = [
        simple("direction", pin["direction"]),
        quoted("related_power_pin", "VPWR"),
        quoted("related_ground_pin", "VGND"),
    ]
    groups = []
    scale = CAPACITANCE_UNIT[1]
    if pin["direction"] == "input":
        attributes.append(simple("capacitance", number(pin["capacitance_f"] * scale)))
        for key in ("rise_capacitance", "fall_capacitance"):
            if f"{key}_f" in pin:
                attributes.append(simple(key, number(pin[f"{key}_f"] * scale)))
        attributes.append(simple("max_transition", number(pin["max_transition_s"] * TIME_UNIT[1])))
    else:
        attributes += [
            quoted("function", pin["function"]),
            simple("max_capacitance", number(pin["max_capacitance_f"] * scale)),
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


def cell_group(record):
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
    pg_pins = record["pg_pins"]
    groups += [pg_pin_group(name, pg_pins[name], pg_pins) for name in sorted(pg_pins)]

    # list the inputs ahead of the outputs
    pins = sorted(record["pins"], key=lambda name: (record["pins"][name]["direction"] != "input", name))
    groups += [pin_group(record, name) for name in pins]
    return Group("cell", [record["cell"]], attributes=attributes, groups=groups)


def library(name, records):
    records = sorted(records, key=lambda record: record["cell"])
    corner = records[0]["corner"]
    vdd = number(corner["vdd"])
    temp = number(corner["temp"])

    # take the largest slew that every cell's tables cover as the default limit
    max_transition = min(record["index_transition_s"][-1] for record in records)

    attributes = [
        quoted("comment", "Generated by python -m rugged_swing.liberty from build/char; do not edit."),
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
        simple("default_max_transition", number(max_transition * TIME_UNIT[1])),
        quoted("default_operating_conditions", corner["name"]),
    ]
    attributes += [
        Attribute("voltage_map", [supply, "0" if supply in GROUNDED else vdd]) for supply in SUPPLY_NAMES
    ]

    conditions = Group("operating_conditions", [EscapedString(corner["name"])], attributes=[
        simple("process", "1"),
        simple("voltage", vdd),
        simple("temperature", temp),
    ])
    groups = [conditions] + templates(records) + [cell_group(record) for record in records]
    return Group("library", [name], attributes=attributes, groups=groups)


def write(corners, prefix, out):
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    names = {corner_name: library_name(prefix, records[0]["corner"]) for corner_name, records in corners.items()}
    paths = []
    for corner_name, records in corners.items():
        name = names[corner_name]
        path = out / f"{name}.lib"
        path.write_text(str(library(name, records)) + "\n")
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
        write(corners, args.prefix, args.out)
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
