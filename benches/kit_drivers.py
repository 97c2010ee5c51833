# Kit driver survey at FO4
import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import os
import pathlib
import resource
import sys
import time

import sympy
from liberty.boolean_functions import parse_boolean_function

from rugged_swing import kit, spice
from rugged_swing.kit import plain

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL_LIST = ROOT / "signoff" / "hd_harvester.cells.toml"
EXTRACTED = ROOT / "build" / "extracted"

FANOUT = 4

# Liberty thresholds, as fractions of VDD
DELAY_POINT = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SLEW_SPAN = SLEW_HIGH - SLEW_LOW

# The first run only sets the time scale. Its ramp is short against every output edge of the list,
# and its slot holds the slowest edge plus delay, the flops' clock-to-Q at harvester-slow (1.7 ms).
PRELIMINARY = {
    "harvester-typ": {"ramp": 10e-9, "slot": 50e-6},
    "harvester-slow": {"ramp": 100e-9, "slot": 5e-3},
    "harvester-fast": {"ramp": 1e-9, "slot": 1e-6},
}
PRELIMINARY_STEPS_PER_SLOT = 20

# settling time after each ramp, in output transitions plus delays
SETTLE_FACTOR = 2

# largest time step of the second run, in fastest output transitions of the first
STEP_FRACTION = 1

# settled levels must lie this close to their rail, as a fraction of VDD
SETTLE_MARGIN = 0.1

# measured input ramps must match the intended ones this closely
RAMP_TOLERANCE = 0.02

SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
RAILS = {0: "0", 1: "vpwr"}
EDGES = ("rise", "fall")
FLOP_FIGURES = (
    "rise_delay", "fall_delay", "rise_transition", "fall_transition",
    "before_rise_level", "before_fall_level", "end_level",
)


class BenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    side: dict
    inverting: bool


@dataclasses.dataclass(frozen=True)
class Flop:
    clock: str
    data: str
    asynchronous: str
    inactive: int


@dataclasses.dataclass(frozen=True)
class KitCell:
    name: str
    netlist: pathlib.Path
    ports: tuple
    output: str
    arcs: tuple = ()
    flop: Flop = None


def read_liberty(names, path=None):
    try:
        groups = kit.liberty_groups(names, path)
    except kit.CharError as error:
        raise BenchError(str(error)) from error
    missing = [name for name in names if name not in groups]
    if missing:
        raise BenchError(f"the kit's Liberty has no cell {', '.join(missing)}")
    return groups


def netlist_ports(name, folder=EXTRACTED):
    path = pathlib.Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise BenchError(f"{path} is missing (run signoff extract signoff/hd_harvester.toml)")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return path, tuple(words[2:])
    raise BenchError(f"{path} has no .subckt line for {name}")


def sensitizing_states(function, pin, inputs):
    symbols = {name: sympy.Symbol(name) for name in inputs}
    sides = [name for name in inputs if name != pin]
    arcs = []

    # keep every side state in which the pin alone switches the output
    for levels in itertools.product((0, 1), repeat=len(sides)):
        side = dict(zip(sides, levels))
        values = {symbols[name]: bool(level) for name, level in side.items()}
        low = bool(function.subs({**values, symbols[pin]: False}))
        high = bool(function.subs({**values, symbols[pin]: True}))
        if low != high:
            arcs.append(Arc(pin, side, inverting=low))
    return arcs


def inactive_level(expression, pin):
    for level in (0, 1):
        if not bool(expression.subs(sympy.Symbol(pin), bool(level))):
            return level
    raise BenchError(f"{expression} is asserted at both levels of {pin}")


def flop_of(name, state):
    asynchronous = state.get("clear") or state.get("preset")
    if asynchronous is None:
        raise BenchError(f"{name} has neither clear nor preset")
    expression = parse_boolean_function(plain(asynchronous))
    if len(expression.free_symbols) != 1:
        raise BenchError(f"{name}: clear or preset {expression} is not a single pin")
    pin = str(next(iter(expression.free_symbols)))
    return Flop(plain(state["clocked_on"]), plain(state["next_state"]), pin, inactive_level(expression, pin))


def describe(name, group, folder=EXTRACTED):
    netlist, ports = netlist_ports(name, folder)
    pins = {plain(pin.args[0]): pin for pin in group.get_groups("pin")}
    inputs = tuple(pin for pin, body in pins.items() if plain(body["direction"]) == "input")
    outputs = [pin for pin, body in pins.items() if plain(body["direction"]) == "output"]
    if len(outputs) != 1:
        raise BenchError(f"{name} has {len(outputs)} outputs in the kit's Liberty, the survey handles one")
    signals = set(ports) - set(SUPPLIES)
    if signals != set(pins):
        raise BenchError(f"{netlist} ports {sorted(signals)} differ from the Liberty pins {sorted(pins)}")

    # describe a flop by its ff group
    states = group.get_groups("ff")
    if states:
        return KitCell(name, netlist, ports, outputs[0], flop=flop_of(name, states[0]))

    # find every sensitizing side state of every input
    function = pins[outputs[0]].get_boolean_function("function")
    if function is None:
        raise BenchError(f"{name} output {outputs[0]} has no function")
    arcs = tuple(arc for pin in inputs for arc in sensitizing_states(function, pin, inputs))
    if not arcs:
        raise BenchError(f"no input of {name} switches its output")
    return KitCell(name, netlist, ports, outputs[0], arcs=arcs)


def kit_cells(names, folder=EXTRACTED, liberty=None):
    groups = read_liberty(names, liberty)
    return [describe(name, groups[name], folder) for name in names]


def instance(label, cell, nodes):
    missing = [port for port in cell.ports if port not in SUPPLIES and port not in nodes]
    if missing:
        raise BenchError(f"{label} of {cell.name} leaves {', '.join(missing)} unconnected")
    return f"{label} " + " ".join(SUPPLIES.get(port) or nodes[port] for port in cell.ports) + f" {cell.name}"


def header(cell, corner, gmin):
    lines = [
        f"Kit driver survey of {cell.name} at {corner.name}"
        f" ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C)"
    ]
    lines += spice.corner_header(corner.process, corner.temp, gmin=gmin)
    lines += [f".include {cell.netlist}", f"vpwr vpwr 0 {corner.vdd:g}"]
    return lines


def maximum(first, second):
    return f"(({first}) + ({second}) + abs(({first}) - ({second}))) / 2"


def minimum(first, second):
    return f"(({first}) + ({second}) - abs(({first}) - ({second}))) / 2"


def edge_after_rise(arc):
    return "fall" if arc.inverting else "rise"


def edge_after_fall(arc):
    return "rise" if arc.inverting else "fall"


def side_text(side):
    return "(" + " ".join(f"{pin}={level}" for pin, level in side.items()) + ")"


# combinational cells, one driver and four loads per arc, all arcs in one run


def arc_circuit(cell, index, arc):
    ties = {pin: RAILS[level] for pin, level in arc.side.items()}
    lines = [f"v{index} in{index} 0 0"]
    lines.append(instance(f"xdut{index}", cell, {**ties, arc.pin: f"in{index}", cell.output: f"out{index}"}))
    for load in range(FANOUT):
        nodes = {**ties, arc.pin: f"out{index}", cell.output: f"free{index}_{load}"}
        lines.append(instance(f"xload{index}_{load}", cell, nodes))
    return lines


def schedule(count, vdd):
    lines = []

    # lay out each input pulse from its ramps and settling slots
    for index in range(count):
        name = f"a{index}_"
        lines += [
            f"let {name}td = {name}ramp_rise",
            f"let {name}pw = {name}ramp_rise + {name}slot_rise",
            f"let {name}mid = {name}td + {name}ramp_rise + {name}pw",
            f"let {name}end = {name}mid + 2 * {name}ramp_fall + {name}slot_fall",
            f"set {name}td = $&{name}td",
            f"set {name}mid = $&{name}mid",
            f"set {name}end = $&{name}end",
        ]

    # stop just after the slowest arc and keep every pulse to one period
    lines.append("let stop = a0_end")
    for index in range(1, count):
        lines.append(f"let stop = {maximum('stop', f'a{index}_end')}")
    lines += ["let stop = 1.01 * stop", "let period = 2 * stop"]
    for index in range(count):
        name = f"a{index}_"
        lines.append(
            f"alter @v{index}[pulse] = [ 0 {vdd:g} $&{name}td $&{name}ramp_rise $&{name}ramp_fall"
            f" $&{name}pw $&period ]"
        )
    return lines


def arc_measurements(index, arc, vdd, prefix):
    half, low, high = DELAY_POINT * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    name, source, output = f"{prefix}a{index}_", f"v(in{index})", f"v(out{index})"
    first, second = edge_after_rise(arc), edge_after_fall(arc)
    return [
        f"meas tran {name}{first}_delay trig {source} val={half:g} rise=1 targ {output} val={half:g} {first}=1",
        f"meas tran {name}{second}_delay trig {source} val={half:g} fall=1 targ {output} val={half:g} {second}=1",
        f"meas tran {name}rise_transition trig {output} val={low:g} rise=1 targ {output} val={high:g} rise=1",
        f"meas tran {name}fall_transition trig {output} val={high:g} fall=1 targ {output} val={low:g} fall=1",
        f"meas tran {name}start_level find {output} at=$a{index}_td",
        f"meas tran {name}mid_level find {output} at=$a{index}_mid",
        f"meas tran {name}end_level find {output} at=$a{index}_end",
    ]


def combinational_deck(cell, corner, gmin):
    vdd = corner.vdd
    pre = PRELIMINARY[corner.name]
    count = len(cell.arcs)
    lines = header(cell, corner, gmin)
    for index, arc in enumerate(cell.arcs):
        lines += arc_circuit(cell, index, arc)
    lines += [".control", "set num_threads=1"]

    # run every arc with the short ramp to find the cell's own output transitions
    for index in range(count):
        lines += [
            f"let a{index}_ramp_rise = {pre['ramp'] / SLEW_SPAN:g}",
            f"let a{index}_ramp_fall = {pre['ramp'] / SLEW_SPAN:g}",
            f"let a{index}_slot_rise = {pre['slot']:g}",
            f"let a{index}_slot_fall = {pre['slot']:g}",
        ]
    lines += schedule(count, vdd)
    lines.append(f"tran {pre['ramp']:g} $&stop 0 {pre['slot'] / PRELIMINARY_STEPS_PER_SLOT:g}")
    for index, arc in enumerate(cell.arcs):
        lines += arc_measurements(index, arc, vdd, "pre_")

    # set each input ramp to the output transition of the same sense, as in a chain of the cell
    lines.append("let step = pre_a0_rise_transition")
    for index, arc in enumerate(cell.arcs):
        name = f"pre_a{index}_"
        first, second = edge_after_rise(arc), edge_after_fall(arc)
        lines += [
            f"let a{index}_ramp_rise = {name}rise_transition / {SLEW_SPAN:g}",
            f"let a{index}_ramp_fall = {name}fall_transition / {SLEW_SPAN:g}",
            f"let a{index}_slot_rise = {SETTLE_FACTOR} * ({name}{first}_transition + abs({name}{first}_delay))",
            f"let a{index}_slot_fall = {SETTLE_FACTOR} * ({name}{second}_transition + abs({name}{second}_delay))",
        ]
        for edge in EDGES:
            lines.append(f"let step = {minimum('step', f'{name}{edge}_transition')}")
    lines.append(f"let step = {STEP_FRACTION} * step")
    lines += schedule(count, vdd)
    lines.append("tran $&step $&stop 0 $&step")

    # measure at the cell's own ramps
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    for index, arc in enumerate(cell.arcs):
        source = f"v(in{index})"
        lines += arc_measurements(index, arc, vdd, "")
        lines += [
            f"meas tran a{index}_input_rise trig {source} val={low:g} rise=1 targ {source} val={high:g} rise=1",
            f"meas tran a{index}_input_fall trig {source} val={high:g} fall=1 targ {source} val={low:g} fall=1",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def arc_names(index, prefix):
    name = f"{prefix}a{index}_"
    return [f"{name}{edge}_{kind}" for edge in EDGES for kind in ("delay", "transition")] + [
        f"{name}{level}_level" for level in ("start", "mid", "end")
    ]


def check_level(cell, corner, label, value, rail):
    if abs(value - corner.vdd * rail) > SETTLE_MARGIN * corner.vdd:
        raise BenchError(
            f"{cell.name} at {corner.name}: {label} is {value:.4g} V, not within"
            f" {SETTLE_MARGIN:.0%} of the {'VDD' if rail else 'ground'} rail"
        )


def check_transitions(cell, corner, values):
    for name, value in values.items():
        if name.endswith("_transition") and value <= 0:
            raise BenchError(f"{cell.name} at {corner.name}: {name} is {value:g} s, not positive")


def check_ramp(cell, corner, label, measured, intended):
    if abs(measured - intended) > RAMP_TOLERANCE * intended:
        raise BenchError(
            f"{cell.name} at {corner.name}: {label} ramp is {measured:.4g} s, the deck asked for {intended:.4g} s"
        )


def measure_combinational(cell, corner, folder, gmin):
    output, seconds = spice.run_timed(combinational_deck(cell, corner, gmin), folder, f"{cell.name}_{corner.name}")
    names = []
    for index in range(len(cell.arcs)):
        names += arc_names(index, "pre_") + arc_names(index, "") + [f"a{index}_input_rise", f"a{index}_input_fall"]
    values = spice.parse_values(output, names)
    check_transitions(cell, corner, values)

    # reject an edge that did not settle before the next one
    arcs = []
    for index, arc in enumerate(cell.arcs):
        label = f"{arc.pin} {side_text(arc.side)}"
        start = 1 if arc.inverting else 0
        for prefix, run in (("pre_", "first run"), ("", "second run")):
            name = f"{prefix}a{index}_"
            for level, moment, rail in (
                ("start", "before the input rises", start),
                ("mid", "before the input falls", 1 - start),
                ("end", "at the end", start),
            ):
                check_level(cell, corner, f"{label} output {moment} ({run})", values[f"{name}{level}_level"], rail)
        for edge in EDGES:
            intended = values[f"pre_a{index}_{edge}_transition"]
            check_ramp(cell, corner, f"{label} input {edge}", values[f"a{index}_input_{edge}"], intended)
        arcs.append(
            {"pin": arc.pin, "side": dict(arc.side), **{edge: values[f"a{index}_{edge}_transition"] for edge in EDGES}}
        )
    return arcs, seconds


# flops, with Q loaded by four D inputs


def flop_deck(cell, corner, gmin):
    vdd = corner.vdd
    flop = cell.flop
    pre = PRELIMINARY[corner.name]
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    inactive = RAILS[flop.inactive]
    lines = header(cell, corner, gmin)

    # Hold the loads' CLK high, so that their masters are closed as in a chain of flops on one
    # clock, where Q moves just after the edge that every D input shares.
    lines += ["vclk clk 0 0", "vd d 0 0"]
    nodes = {flop.clock: "clk", flop.data: "d", flop.asynchronous: inactive, cell.output: "q"}
    lines.append(instance("xdut", cell, nodes))
    for load in range(FANOUT):
        nodes = {flop.clock: "vpwr", flop.data: "q", flop.asynchronous: inactive, cell.output: f"free{load}"}
        lines.append(instance(f"xload{load}", cell, nodes))
    lines += [".control", "set num_threads=1"]

    # run with short ramps to find the flop's own Q transitions
    ramp = pre["ramp"] / SLEW_SPAN
    lines += [f"let ramp_rise = {ramp:g}", f"let ramp_fall = {ramp:g}", f"let slot = {pre['slot']:g}"]
    lines += flop_schedule(vdd)
    lines.append(f"tran {pre['ramp']:g} $&stop 0 {pre['slot'] / PRELIMINARY_STEPS_PER_SLOT:g}")
    lines += flop_measurements(vdd, "pre_")

    # Give CLK and D the flop's own Q transition of the same sense, as if a flop of the list drove
    # them. Q is driven by the flop's output inverter, so the clock ramp moves its transition by
    # less than 0.3 %, and the slow ramp keeps the figure on the safe side.
    lines += [
        f"let ramp_rise = pre_rise_transition / {SLEW_SPAN:g}",
        f"let ramp_fall = pre_fall_transition / {SLEW_SPAN:g}",
        f"let slot = {SETTLE_FACTOR} * ({maximum('pre_rise_transition', 'pre_fall_transition')}"
        f" + {maximum('abs(pre_rise_delay)', 'abs(pre_fall_delay)')})",
        f"let step = {STEP_FRACTION} * {minimum('pre_rise_transition', 'pre_fall_transition')}",
    ]
    lines += flop_schedule(vdd)
    lines.append("tran $&step $&stop 0 $&step")
    lines += flop_measurements(vdd, "")
    lines += [
        f"meas tran clock_rise trig v(clk) val={low:g} rise=1 targ v(clk) val={high:g} rise=1",
        f"meas tran data_rise trig v(d) val={low:g} rise=1 targ v(d) val={high:g} rise=1",
        f"meas tran data_fall trig v(d) val={high:g} fall=1 targ v(d) val={low:g} fall=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def flop_schedule(vdd):
    # Clock three times: with D low to clear whatever state the operating point left, with D high
    # (Q rises) and with D low again (Q falls). D moves as each low phase of the clock begins.
    return [
        "let period = ramp_rise + slot + ramp_fall + " + maximum("ramp_rise", "ramp_fall") + " + slot",
        "let clock_td = ramp_rise",
        "let data_td = clock_td + ramp_rise + slot + ramp_fall",
        "let data_pw = period - ramp_rise",
        "let q_rise_from = clock_td + period",
        "let q_fall_from = clock_td + 2 * period",
        "let q_end = q_fall_from + ramp_rise + slot",
        "let stop = q_end + slot / 100",
        "let data_period = 10 * stop",
        "set q_rise_from = $&q_rise_from",
        "set q_fall_from = $&q_fall_from",
        "set q_end = $&q_end",
        f"alter @vclk[pulse] = [ 0 {vdd:g} $&clock_td $&ramp_rise $&ramp_fall $&slot $&period ]",
        f"alter @vd[pulse] = [ 0 {vdd:g} $&data_td $&ramp_rise $&ramp_fall $&data_pw $&data_period ]",
    ]


def flop_measurements(vdd, prefix):
    half, low, high = DELAY_POINT * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    rise, fall = "td=$q_rise_from", "td=$q_fall_from"
    return [
        f"meas tran {prefix}rise_delay trig v(clk) val={half:g} rise=2 targ v(q) val={half:g} rise=1 {rise}",
        f"meas tran {prefix}fall_delay trig v(clk) val={half:g} rise=3 targ v(q) val={half:g} fall=1 {fall}",
        f"meas tran {prefix}rise_transition trig v(q) val={low:g} rise=1 {rise} targ v(q) val={high:g} rise=1 {rise}",
        f"meas tran {prefix}fall_transition trig v(q) val={high:g} fall=1 {fall} targ v(q) val={low:g} fall=1 {fall}",
        f"meas tran {prefix}before_rise_level find v(q) at=$q_rise_from",
        f"meas tran {prefix}before_fall_level find v(q) at=$q_fall_from",
        f"meas tran {prefix}end_level find v(q) at=$q_end",
    ]


def measure_flop(cell, corner, folder, gmin):
    output, seconds = spice.run_timed(flop_deck(cell, corner, gmin), folder, f"{cell.name}_{corner.name}")
    names = [f"pre_{name}" for name in FLOP_FIGURES] + list(FLOP_FIGURES) + ["clock_rise", "data_rise", "data_fall"]
    values = spice.parse_values(output, names)
    check_transitions(cell, corner, values)

    # reject an edge of Q that did not settle before the next clock
    for prefix, run in (("pre_", "first run"), ("", "second run")):
        for level, moment, rail in (
            ("before_rise_level", "before the clock with D high", 0),
            ("before_fall_level", "before the clock with D low", 1),
            ("end_level", "at the end", 0),
        ):
            check_level(cell, corner, f"Q {moment} ({run})", values[f"{prefix}{level}"], rail)
    check_ramp(cell, corner, "CLK rise", values["clock_rise"], values["pre_rise_transition"])
    check_ramp(cell, corner, "D rise", values["data_rise"], values["pre_rise_transition"])
    check_ramp(cell, corner, "D fall", values["data_fall"], values["pre_fall_transition"])

    flop = cell.flop
    quiet = {flop.asynchronous: flop.inactive}
    arcs = [
        {"pin": flop.clock, "side": {flop.data: 1, **quiet}, "rise": values["rise_transition"]},
        {"pin": flop.clock, "side": {flop.data: 0, **quiet}, "fall": values["fall_transition"]},
    ]
    return arcs, seconds


def slowest_arc(arcs):
    best = None
    for arc in arcs:
        for edge in EDGES:
            if edge in arc and (best is None or arc[edge] > best["transition_s"]):
                best = {"transition_s": arc[edge], "pin": arc["pin"], "side": dict(arc["side"]), "edge": edge}
    if best is None:
        raise BenchError("no transition to pick the slowest from")
    return best


def slowest_cell(cells):
    best = None
    for name, entry in cells.items():
        if best is None or entry["transition_s"] > best["transition_s"]:
            best = {"transition_s": entry["transition_s"], "cell": name}
            best.update({key: entry[key] for key in ("pin", "side", "edge")})
    if best is None:
        raise BenchError("no cell to pick the slowest from")
    return best


def measure(cell, corner, folder, gmin):
    if cell.flop:
        arcs, seconds = measure_flop(cell, corner, folder, gmin)
    else:
        arcs, seconds = measure_combinational(cell, corner, folder, gmin)
    entry = slowest_arc(arcs)
    entry["cpu_s"] = round(seconds, 3)
    return entry, arcs


def short(name):
    return name.removeprefix("sky130_fd_sc_hd__")


def duration(seconds):
    for unit, scale in (("ms", 1e-3), ("us", 1e-6)):
        if seconds >= scale:
            return f"{seconds / scale:.4g} {unit}"
    return f"{seconds / 1e-9:.4g} ns"


def print_table(report):
    print()
    print(f"{'corner':15s} {'cell':10s} {'pin':4s} {'side':20s} {'edge':5s} {'transition':>10s} {'cpu':>6s}")
    for corner_name, entry in report["corners"].items():
        for name, cell in entry["cells"].items():
            print(
                f"{corner_name:15s} {short(name):10s} {cell['pin']:4s} {side_text(cell['side']):20s} {cell['edge']:5s}"
                f" {duration(cell['transition_s']):>10s} {cell['cpu_s']:5.1f} s"
            )
        slowest = entry["slowest"]
        print(
            f"{corner_name:15s} slowest {short(slowest['cell'])} {slowest['pin']} {side_text(slowest['side'])}"
            f" {slowest['edge']} {duration(slowest['transition_s'])}"
        )
    print()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/kit_drivers.py", description="Kit driver survey at FO4")
    parser.add_argument("--out", default="build/survey", help="output folder (default build/survey)")
    parser.add_argument("--gmin", type=float, default=1e-16, help="ngspice gmin in S (default 1e-16)")
    parser.add_argument("--cell", action="append", help="cell of the block's list to run (default all)")
    parser.add_argument(
        "--corner", action="append", choices=[c.name for c in spice.CORNERS], help="corner to run (default all)"
    )
    arguments = parser.parse_args(argv)

    # drive nothing from the tie, tap, fill and decap cells, which have no input
    try:
        names = [cell.name for cell in kit.kit_cells(kit.listed_cells(CELL_LIST), EXTRACTED)
                 if not isinstance(cell, kit.Physical)]
    except kit.CharError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    unknown = [name for name in arguments.cell or [] if name not in names]
    if unknown:
        parser.error(f"not in {CELL_LIST.relative_to(ROOT)}: {', '.join(unknown)}")
    names = [name for name in names if not arguments.cell or name in arguments.cell]
    corners = [spice.corner(name) for name in arguments.corner or [c.name for c in spice.CORNERS]]
    out = pathlib.Path(arguments.out)

    # read pins and functions from the kit's Liberty and ports from the extracted netlists
    start = time.perf_counter()
    try:
        cells = kit_cells(names)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"read {len(cells)} cells from the kit's Liberty in {time.perf_counter() - start:.2f} s")
    for cell in cells:
        arcs = f"Q on {cell.flop.clock}" if cell.flop else ", ".join(f"{a.pin} {side_text(a.side)}" for a in cell.arcs)
        print(f"  {short(cell.name)}: {arcs}")

    # run one single-threaded ngspice per cell and corner
    results = {corner.name: {} for corner in corners}
    jobs_total = len(cells) * len(corners)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.perf_counter()
    failed = False
    print(f"running {jobs_total} ngspice processes (gmin {arguments.gmin:g} S)", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(jobs_total, os.cpu_count() or 1)) as pool:
        jobs = {}
        for corner in corners:
            for cell in cells:
                jobs[pool.submit(measure, cell, corner, out / corner.name, arguments.gmin)] = (cell, corner)
        for job in concurrent.futures.as_completed(jobs):
            cell, corner = jobs[job]
            try:
                entry, arcs = job.result()
            except (spice.SpiceError, BenchError) as error:
                print(f"error: {error}", file=sys.stderr)
                failed = True
                continue
            results[corner.name][cell.name] = entry
            figures = ", ".join(
                f"{arc['pin']} {side_text(arc['side'])} {edge} {duration(arc[edge])}"
                for arc in arcs
                for edge in EDGES
                if edge in arc
            )
            print(f"done {short(cell.name)} at {corner.name} in {entry['cpu_s']:.1f} s: {figures}", flush=True)
    if failed:
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    # keep the cell list's order and pick the slowest cell of each corner
    report = {
        "thresholds": {"delay": DELAY_POINT, "transition": [SLEW_LOW, SLEW_HIGH]},
        "fanout": FANOUT,
        "corners": {},
    }
    for corner in corners:
        by_cell = {cell.name: results[corner.name][cell.name] for cell in cells}
        report["corners"][corner.name] = {
            "process": corner.process,
            "vdd": corner.vdd,
            "temp": corner.temp,
            "slowest": slowest_cell(by_cell),
            "cells": by_cell,
        }
    print_table(report)
    print(f"ngspice used {cpu:.1f} CPU-s in all, in {time.perf_counter() - wall:.1f} s of wall time")

    out.mkdir(parents=True, exist_ok=True)
    path = out / "kit_drivers.json"
    path.write_text(json.dumps(report, indent=2) + "\n")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
