# Wake-up counter cell lists
import argparse
import json
import os
import pathlib
import re
import sys

from . import kit
from .characterize import CharError

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = ROOT / "signoff" / "hd_harvester.cells.toml"
LIBRARY = ROOT / "signoff" / "rulv.toml"
KIT_LEFS = (
    pathlib.Path("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"),
    pathlib.Path("sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_ef_sc_hd.lef"),
)

# Characterised beside the block's cells for the study, but never used by synthesis or repair.
STUDY_REFERENCES = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_8")

# the plan's budget for all bench runs together, which gate simulation and mutants repeat
BENCH_BUDGET_S = 5.0

# input ports and the only pin that each may reach: the sensor's Schmitt input and the hvt inverter on
# each bit of limit, so that the flow puts no buffer ahead of either
SENSE_PORT = "sense"
SENSE_LOAD = ("rulv_stinv_1", "A")
LIMIT_BITS = 8
PORT_LOADS = {SENSE_PORT: SENSE_LOAD, **{f"limit[{bit}]": ("rulv_invhvt_1", "A") for bit in range(LIMIT_BITS)}}

MACRO = re.compile(r"^MACRO\s+(\S+)\s*$", re.MULTILINE)
DECLARATION = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1"}
NET = r"\\\S+|[A-Za-z_][\w$]*(?:\[\d+\])?"
INSTANCE = re.compile(r"^([A-Za-z_][\w$]*)\s+(" + NET + r")\s*\((.*)\)$", re.DOTALL)
CONNECTION = re.compile(r"\s*\.([A-Za-z_]\w*)\s*\(\s*(" + NET + r")?\s*\)\s*")
ASSIGN = re.compile(r"^assign\s+(" + NET + r")\s*=\s*(" + NET + r"|\d+'[bh][0-9a-fA-FxXzZ]+)$")


class BlockError(Exception):
    pass


def read_cell_list(path):
    """The [library] cells list of a TOML file, read as the kit cell list is."""
    try:
        return kit.listed_cells(path)
    except CharError as error:
        raise BlockError(str(error)) from error


def block_kit_cells(path=KIT_CELLS):
    """The kit cells that the block may hold: the listed ones without the study's references."""
    names = read_cell_list(path)
    missing = [name for name in STUDY_REFERENCES if name not in names]
    if missing:
        raise BlockError(f"{path} lacks the study's references {', '.join(missing)}")
    return [name for name in names if name not in STUDY_REFERENCES]


def library_cells(path=LIBRARY):
    return read_cell_list(path)


def kit_macros(pdk_root=None):
    """Every macro of the kit's LEF views, in file order."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise BlockError("PDK_ROOT is not set, so the kit's LEF cannot be read")
    names = []
    for relative in KIT_LEFS:
        path = pathlib.Path(root) / relative
        if not path.is_file():
            raise BlockError(f"the kit's LEF {path} is missing")
        found = MACRO.findall(path.read_text())
        if not found:
            raise BlockError(f"the kit's LEF {path} holds no MACRO")
        names.extend(found)
    return names


def dont_use(macros, usable):
    """Every kit macro outside the usable list, sorted; each usable cell must be a kit macro."""
    unknown = sorted(set(usable) - set(macros))
    if unknown:
        raise BlockError(f"not in the kit's LEF: {', '.join(unknown)}")
    return sorted(set(macros) - set(usable))


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def connections(text, where):
    """{pin: net} of one instance's named connections; an open pin maps to None."""
    pins = {}
    for part in text.split(","):
        match = CONNECTION.fullmatch(part)
        if not match:
            raise BlockError(f"{where}: unparsed connection: {part.strip()[:80]}")
        pins[match.group(1)] = match.group(2).strip() if match.group(2) else None
    return pins


def read_netlist(path):
    """Instances (cell, instance, {pin: net}) and assignments (target, source) of a flat Verilog netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BlockError(f"netlist {path} is missing")
    try:
        text = strip_comments(path.read_text())
    except UnicodeDecodeError as error:
        raise BlockError(f"{path}: not a text netlist ({error})") from error
    modules = re.findall(r"\bmodule\s+([A-Za-z_][\w$]*)\s*(?:\([^;]*\))?\s*;(.*?)\bendmodule\b", text, re.DOTALL)
    if len(modules) != 1:
        raise BlockError(f"{path}: expected one flat module, found {len(modules)}")
    _, body = modules[0]
    instances, assignments = [], []
    for statement in body.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        if statement.split(None, 1)[0] in DECLARATION:
            continue
        assignment = ASSIGN.match(statement)
        if assignment:
            assignments.append((assignment.group(1), assignment.group(2)))
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise BlockError(f"{path}: unparsed statement: {statement[:80]}")
        cell, name, pins = match.groups()
        instances.append((cell, name, connections(pins, f"{path} {name}") if pins.strip() else {}))
    if not instances:
        raise BlockError(f"{path}: the module holds no instance")
    return instances, assignments


def netlist_instances(path):
    """(cell, instance) of every instance in a flat structural Verilog netlist."""
    return [(cell, name) for cell, name, _ in read_netlist(path)[0]]


def check_netlist(path, kit_cells, rulv_cells, port_loads=None):
    """Cell counts by type. Fails on a cell off the block's list, on a library cell that the netlist lacks,
    and on any load of a listed input port but its own rulv cell's input (PORT_LOADS by default)."""
    instances, assignments = read_netlist(path)
    allowed = set(kit_cells) | set(rulv_cells)
    counts = {}
    for cell, _, _ in instances:
        counts[cell] = counts.get(cell, 0) + 1
    others = sorted(cell for cell in counts if cell not in allowed)
    if others:
        raise BlockError(f"{path}: cells outside the block's list: {', '.join(others)}")
    absent = [cell for cell in rulv_cells if cell not in counts]
    if absent:
        raise BlockError(f"{path}: library cells with no instance: {', '.join(absent)}")

    # each listed port meets its own cell's input and nothing else
    for port, (cell, pin) in (PORT_LOADS if port_loads is None else port_loads).items():
        loads = [(kind, f"{name}/{place}") for kind, name, pins in instances for place, net in pins.items()
                 if net == port]
        loads += [("assign", target) for target, source in assignments if source == port]
        wanted = [load for load in loads if load[0] == cell and load[1].endswith(f"/{pin}")]
        if len(loads) != 1 or len(wanted) != 1:
            found = ", ".join(f"{place} ({kind})" for kind, place in loads) or "nothing"
            raise BlockError(f"{path}: {port} must reach only the input {pin} of one {cell}, "
                             f"and reaches {found}")
    return counts


def bench_time(report_path, budget_s=BENCH_BUDGET_S):
    """(runs, seconds, line) of the bench in a signoff report, with signoff's figure rtl_simulation_s."""
    path = pathlib.Path(report_path)
    if not path.is_file():
        raise BlockError(f"signoff report {path} is missing")
    try:
        report = json.loads(path.read_text())
        bench = report["checks"]["bench"]
        runs = [item["name"] for item in bench["items"] if item["name"].startswith("run/")]
        seconds = float(report["figures"]["rtl_simulation_s"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise BlockError(f"{path} holds no bench runs or no rtl_simulation_s: {error!r}") from error
    if not runs:
        raise BlockError(f"{path}: the bench check lists no run")
    if bench.get("status") != "pass":
        raise BlockError(f"{path}: the bench check did not pass ({bench.get('status')})")
    verdict = "within" if seconds <= budget_s else "over"
    line = (f"bench: {len(runs)} runs, rtl_simulation_s {seconds:.3f} s, {verdict} the budget of {budget_s:g} s "
            "for all runs together")
    return len(runs), seconds, line


def main(argv=None):
    parser = argparse.ArgumentParser(description="the wake-up counter's cell lists")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("dont-use", help="write the flow's dont-use list")
    write.add_argument("--out", required=True)
    write.add_argument("--kit-cells", default=str(KIT_CELLS))
    check = commands.add_parser("check", help="check a netlist's cells against the block's list")
    check.add_argument("netlist")
    check.add_argument("--kit-cells", default=str(KIT_CELLS))
    check.add_argument("--library", default=str(LIBRARY))
    timed = commands.add_parser("bench-time", help="print the bench's runs and time from a signoff report")
    timed.add_argument("report")
    args = parser.parse_args(argv)

    try:
        if args.command == "dont-use":
            names = dont_use(kit_macros(), block_kit_cells(args.kit_cells))
            out = pathlib.Path(args.out)
            out.parent.mkdir(parents=True, exist_ok=True)
            out.write_text("\n".join(names) + "\n")
            print(f"dont-use: {len(names)} kit cells written to {out}")
        elif args.command == "bench-time":
            print(bench_time(args.report)[2])
        else:
            counts = check_netlist(args.netlist, block_kit_cells(args.kit_cells), library_cells(args.library))
            for cell, count in sorted(counts.items()):
                print(f"  {count:4d} {cell}")
            ports = ", ".join(f"{port} only {cell}/{pin}" for port, (cell, pin) in PORT_LOADS.items())
            print(f"netlist {args.netlist}: {sum(counts.values())} instances, all of the block's list, every "
                  f"library cell placed, and each listed port reaching its own cell alone: {ports}")
    except BlockError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
