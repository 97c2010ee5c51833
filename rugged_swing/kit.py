# Kit cells of the block's list
import dataclasses
import os
import pathlib
import re
import tomllib

from liberty.boolean_functions import parse_boolean_function
from liberty.parser import parse_liberty

from . import characterize, sequential, spice
from .characterize import CharError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL_LIST = ROOT / "signoff" / "hd_harvester.cells.toml"
KIT = pathlib.Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
LEF = KIT / "lef" / "sky130_fd_sc_hd.lef"

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
PG_TYPES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
COMMENT = re.compile(r"/\*.*?\*/", re.DOTALL)
CELL_HEADER = re.compile(r'^[ \t]*cell[ \t]*\([ \t]*"?([\w]+)"?[ \t]*\)[ \t]*\{', re.MULTILINE)
BRACE = re.compile(r"[{}]")
MACRO = re.compile(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", re.MULTILINE | re.DOTALL)
SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.MULTILINE)


@dataclasses.dataclass(frozen=True)
class Physical:
    name: str
    netlist: pathlib.Path
    ports: tuple
    outputs: dict  # tie output -> "0" or "1"
    area_um2: float


def listed_cells(path=CELL_LIST):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CharError(f"{path} is missing")
    try:
        names = tomllib.loads(path.read_text())["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise CharError(f"{path} has no readable [library] cells list: {error}") from error
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise CharError(f"{path}: [library] cells is not a list of cell names")
    if len(set(names)) != len(names):
        raise CharError(f"{path}: [library] cells names a cell twice")
    return list(names)


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharError("PDK_ROOT is not set, so the kit cannot be found")
    path = pathlib.Path(root) / relative
    if not path.is_file():
        raise CharError(f"the kit's file {path} is missing")
    return path


def cut_cell_groups(text, names):
    """The listed cell groups of a Liberty text in a library of their own, since parsing all 12 MB takes 12 s."""
    # blank the comments, keeping every offset, so that no brace in a comment counts
    text = COMMENT.sub(lambda match: re.sub(r"[^\n]", " ", match.group()), text)
    headers = list(CELL_HEADER.finditer(text))
    starts = {match.group(1): match.start() for match in headers if match.group(1) in names}
    groups = []
    for name in names:
        if name not in starts:
            continue
        depth = 0
        for brace in BRACE.finditer(text, starts[name]):
            depth += 1 if brace.group() == "{" else -1
            if depth == 0:
                end = brace.end()
                break
        else:
            raise CharError(f"the kit's Liberty group of {name} is not closed")

        # a cell header inside the group means that the group was left open
        inner = [match.group(1) for match in headers if starts[name] < match.start() < end]
        if inner:
            raise CharError(f"the kit's Liberty group of {name} is not closed before cell {inner[0]}")
        groups.append(text[starts[name]:end])
    return 'library ("cut") {\n' + "\n".join(groups) + "\n}\n"


def plain(value):
    return str(getattr(value, "value", value))


def liberty_groups(names, path=None):
    """The kit's Liberty group of each listed cell that has one."""
    path = pathlib.Path(path) if path else kit_file(LIBERTY)
    library = parse_liberty(cut_cell_groups(path.read_text(), names))
    return {plain(group.args[0]): group for group in library.get_groups("cell")}


def lef_areas(names, path=None):
    """Area of each listed cell from the SIZE of its kit LEF macro."""
    path = pathlib.Path(path) if path else kit_file(LEF)
    if not path.is_file():
        raise CharError(f"the kit's LEF {path} is missing")
    areas = {}
    for match in MACRO.finditer(path.read_text()):
        if match.group(1) in names:
            size = SIZE.search(match.group(2))
            if not size:
                raise CharError(f"{path}: macro {match.group(1)} has no SIZE")
            try:
                areas[match.group(1)] = round(float(size.group(1)) * float(size.group(2)), 6)
            except ValueError as error:
                raise CharError(f"{path}: macro {match.group(1)} has a garbled SIZE: {error}") from error
    missing = [name for name in names if name not in areas]
    if missing:
        raise CharError(f"{path} has no macro of {', '.join(missing)}")
    return areas


def netlist_of(name, extracted):
    netlist = pathlib.Path(extracted) / f"{name}.spice"
    if not netlist.is_file():
        raise CharError(f"{netlist} is missing (run make kit-extract first)")
    return netlist, characterize.read_ports(netlist, name)


def describe(name, group, area, extracted):
    """A combinational cell, a flop or a physical cell, from the kit's Liberty group (None for a cell without)."""
    netlist, ports = netlist_of(name, extracted)
    signals = [port for port in ports if port not in SUPPLIES]
    if group is None:
        if signals:
            raise CharError(f"{name} has signal ports {', '.join(signals)} but no group in the kit's Liberty")
        return Physical(name, netlist, ports, {}, area)

    pins = {plain(pin.args[0]): pin for pin in group.get_groups("pin")}
    for pin, body in pins.items():
        if body.get("direction") is None or plain(body["direction"]) not in ("input", "output"):
            raise CharError(f"{name}: pin {pin} of the kit's Liberty is neither an input nor an output")
    if set(signals) != set(pins):
        raise CharError(f"{netlist}: ports {' '.join(sorted(signals))} differ from the kit's pins {' '.join(sorted(pins))}")
    inputs = tuple(pin for pin in signals if plain(pins[pin]["direction"]) == "input")
    outputs = [pin for pin in signals if plain(pins[pin]["direction"]) == "output"]
    functions = {pin: plain(pins[pin]["function"]) if pins[pin].get("function") is not None else None for pin in outputs}

    # a flop by its ff group
    states = group.get_groups("ff")
    if states:
        return flop_of(name, netlist, ports, states[0], inputs, outputs, functions, area)

    # tie cells have constant outputs and no inputs
    if not inputs:
        if any(function not in ("0", "1") for function in functions.values()):
            raise CharError(f"{name} has no inputs but outputs of function {functions}")
        return Physical(name, netlist, ports, functions, area)

    if len(outputs) != 1 or functions[outputs[0]] is None:
        raise CharError(f"{name}: the characteriser takes one output with a function, the kit gives {functions}")
    return characterize.Cell(name, netlist, ports, inputs, outputs[0], functions[outputs[0]], area)


def flop_of(name, netlist, ports, state, inputs, outputs, functions, area):
    variables = tuple(plain(argument) for argument in state.args)
    clock, data = plain(state["clocked_on"]), plain(state["next_state"])
    kinds = [kind for kind in ("clear", "preset") if state.get(kind) is not None]
    if len(kinds) != 1:
        raise CharError(f"{name}: the flop characteriser takes one clear or one preset, the kit gives {kinds or 'none'}")
    kind = kinds[0]
    expression = parse_boolean_function(plain(state[kind]))
    if len(expression.free_symbols) != 1 or str(expression).strip() != f"~{next(iter(expression.free_symbols))}":
        raise CharError(f"{name}: {kind} {plain(state[kind])} is not an active-low pin")
    control = str(next(iter(expression.free_symbols)))
    if set(inputs) != {clock, data, control} or len(outputs) != 1:
        raise CharError(f"{name}: pins {inputs} and {outputs} are not a clock, data, {kind} and one output")
    if functions[outputs[0]] != variables[0]:
        raise CharError(f"{name}: output {outputs[0]} is {functions[outputs[0]]}, not {variables[0]}")
    return sequential.Flop(name, netlist, ports, clock, data, control, kind, outputs[0], variables, area)


def kit_cells(names, extracted="build/extracted", liberty=None, lef=None):
    groups = liberty_groups(names, liberty)
    areas = lef_areas(names, lef)
    return [describe(name, groups.get(name), areas[name], extracted) for name in names]


# Physical cells


def physical_deck(cell, corner, gmin):
    lines = [f"Leakage of {cell.name} at {corner.name}"]
    lines += spice.corner_header(corner.process, corner.temp, gmin=gmin)
    lines.append(f".include {pathlib.Path(cell.netlist).resolve()}")
    lines.append(f"vdd vdd 0 {corner.vdd:g}")
    nodes = ["vdd" if port in ("VPWR", "VPB") else "0" if port in ("VGND", "VNB") else f"out_{port}"
             for port in cell.ports]
    lines.append(f"xdut {' '.join(nodes)} {cell.name}")
    lines += [".control", "set num_threads=1", "op", "let supply = -i(vdd)", "print supply"]
    lines += [f"print v(out_{port})" for port in cell.outputs]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def characterize_physical(cell, corner, folder, gmin=1e-16, log=print):
    """Area, supply pins, tie functions and the supply current at the operating point."""
    if not any(port in ("VPWR", "VGND") for port in cell.ports):
        raise CharError(f"{cell.name} has no VPWR or VGND port")
    output, seconds = spice.run_timed(physical_deck(cell, corner, gmin), folder, "leakage")
    names = ["supply"] + [f"v(out_{port.lower()})" for port in cell.outputs]
    values = spice.parse_values(output, names)

    # a tie output must sit at its rail
    for port, function in cell.outputs.items():
        volts = values[f"v(out_{port.lower()})"]
        if abs(volts - corner.vdd * int(function)) > 0.1 * corner.vdd:
            raise CharError(f"{cell.name} at {corner.name}: tie output {port} is at {volts:.4g} V, not at {function}")
    current = values["supply"]
    log(f"{cell.name} at {corner.name}: supply current {current:.4g} A")
    return {
        "cell": cell.name,
        "kind": "physical",
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "area_um2": cell.area_um2,
        "pg_pins": {port: PG_TYPES[port] for port in cell.ports if port in PG_TYPES},
        "pins": {port: {"direction": "output", "function": function} for port, function in cell.outputs.items()},
        "arcs": [],
        "leakage": [],
        "cell_leakage_power_w": current * corner.vdd,
        "cpu_s": seconds,
    }
