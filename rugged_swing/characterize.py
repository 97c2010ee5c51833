# Cell characteriser
import argparse
import concurrent.futures
import dataclasses
import itertools
import json
import math
import os
import pathlib
import re
import sys

import numpy as np
import sympy
from liberty.boolean_functions import parse_boolean_function

from . import library, spice, survey, units

# Liberty thresholds, as shares of VDD
DELAY_POINT = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
RAMP_PER_SLEW = 1 / (SLEW_HIGH - SLEW_LOW)

POINTS = 7
START_SHARE = 0.5  # the input axis starts at this share of the intrinsic delay
HEAVY_UNITS = 30  # sizing load, in unit gates
# The load axis ends a quarter past the sizing's estimate of the load at which an output reaches the transition
# limit, so that the table, not the estimate, sets max_capacitance.
LOAD_MARGIN = 1.25
BEND_PCT = 5.0  # the arcs check's tolerance
BEND_S = 2e-12
PASSES = 6  # table runs, each checking the midpoints of the axes that the last one left

# a point's slot after its ramp, in predicted delays plus transitions
SETTLE_FACTOR = 12
SETTLED_SHARE = 0.02
SAMPLES_PER_SLOT = 400

# ramp and slot of the sizing's first run, which any listed cell settles within
PRELIMINARY = {
    "harvester-typ": (10e-9, 50e-6),
    "harvester-slow": (100e-9, 5e-3),
    "harvester-fast": (5e-9, 20e-6),
}

# the sizing runs' largest step, as a share of a table point's (a tenth of it is the test's reference)
PRELIMINARY_STEP_SHARE = 1.0

# unit gate of the load axis: one logic unit of each side
UNIT_GATE = ("nfet_01v8_lvt", "pfet_01v8")

EDGES = ("rise", "fall")


class CharError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    netlist: pathlib.Path
    ports: tuple
    inputs: tuple
    output: str
    function: str
    area_um2: float


@dataclasses.dataclass(frozen=True)
class Arc:
    pin: str
    side: tuple  # (name, level) pairs of the other inputs
    sense: str

    @property
    def when(self):
        return "&".join(name if level else f"!{name}" for name, level in self.side)

    @property
    def label(self):
        return "_".join([self.pin] + [f"{name}{level}" for name, level in self.side])

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"


# Netlist and function


def read_ports(netlist, name):
    path = pathlib.Path(netlist)
    if not path.is_file():
        raise CharError(f"{path} is missing (run make extract first)")
    text = path.read_text()

    # join continuation lines before looking for the subcircuit
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CharError(f"{path} has no .subckt {name}")
    ports = tuple(word for word in match.group(1).split() if "=" not in word)
    if not ports:
        raise CharError(f"{path}: .subckt {name} has no ports")
    return ports


def evaluate(expression, levels):
    value = expression.subs({sympy.Symbol(name): bool(level) for name, level in levels.items()})
    if value not in (sympy.true, sympy.false):
        raise CharError(f"function {expression} is not decided by {levels}")
    return int(value == sympy.true)


def parse_function(text, inputs):
    try:
        expression = parse_boolean_function(text)
    except Exception as error:
        raise CharError(f"cannot read the function {text!r}: {error}") from error
    unknown = sorted(str(symbol) for symbol in expression.free_symbols if str(symbol) not in inputs)
    if unknown:
        raise CharError(f"function {text!r} names {', '.join(unknown)}, which are not inputs")
    return expression


def arcs_of(function, inputs):
    expression = parse_function(function, inputs)
    found = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low = evaluate(expression, {**side, pin: 0})
            high = evaluate(expression, {**side, pin: 1})
            if low != high:
                sense = "positive_unate" if high else "negative_unate"
                found.append(Arc(pin, tuple(side.items()), sense))
    if not found:
        raise CharError(f"function {function!r} has no arc")
    return found


def input_states(inputs):
    return [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def when_of(state):
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def lef_area(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CharError(f"{path} is missing (run make lef first)")
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", path.read_text(), re.MULTILINE)
    if not match:
        raise CharError(f"{path} has no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def rulv_cell(name, extracted="build/extracted", lef="build/lef"):
    if name not in library.FUNCTIONS:
        raise CharError(f"no function known for cell {name}")
    entry = library.FUNCTIONS[name]
    netlist = pathlib.Path(extracted) / f"{name}.spice"
    ports = read_ports(netlist, name)
    area = lef_area(pathlib.Path(lef) / f"{name}.lef")
    return Cell(name, netlist, ports, entry.inputs, entry.output, entry.function, area)


def check_ports(cell):
    expected = set(cell.inputs) | {cell.output} | set(library.SUPPLY_PINS)
    if set(cell.ports) != expected:
        raise CharError(f"{cell.name}: netlist ports {' '.join(cell.ports)} differ from {' '.join(sorted(expected))}")


# Decks


def node(cell, port):
    if port in library.POWERED:
        return "vdd"
    if port in library.SUPPLY_PINS:
        return "0"
    if port == cell.output:
        return "out"
    return f"in_{port}"


def held(level, vdd):
    # a source that stays at one level; its pulse never starts within a run
    value = vdd if level else 0
    return f"[ {value:g} {value:g} 1e3 1 1 1 3e3 ]"


def circuit(cell, corner, title, gmin=1e-16):
    lines = [title]
    lines += spice.corner_header(corner.process, corner.temp, gmin=gmin)
    lines.append(f".include {pathlib.Path(cell.netlist).resolve()}")
    lines.append(f"vdd vdd 0 {corner.vdd:g}")
    lines += [f"vin_{pin} in_{pin} 0 pulse(0 0 1e3 1 1 1 3e3)" for pin in cell.inputs]
    lines.append(f"xdut {' '.join(node(cell, port) for port in cell.ports)} {cell.name}")
    lines.append("cload out 0 1e-15")
    return lines


def edge_meas(prefix, arc, vdd):
    half, low, high = DELAY_POINT * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    lines = []
    for number, edge in ((1, "rise"), (2, "fall")):
        out_edge = arc.output_edge(edge)
        pin = f"v(in_{arc.pin})"
        lines.append(f"meas tran {prefix}_d{number} trig {pin} val={half:g} {edge}=1 targ v(out) val={half:g} {out_edge}=1")
        first, second = (low, high) if out_edge == "rise" else (high, low)
        lines.append(
            f"meas tran {prefix}_t{number} trig v(out) val={first:g} {out_edge}=1 targ v(out) val={second:g} {out_edge}=1"
        )
    return lines


def sizing_names(arc):
    prefix = f"s_{arc.label}"
    kinds = ("d", "t", "hd", "ht", "ld", "lt", "lhd", "lht")
    return [f"{prefix}_{kind}{number}" for kind in kinds for number in (1, 2)]


def sizing_deck(cell, corner, arcs, states, unit_load, limit, gmin=1e-16):
    vdd = corner.vdd
    ramp, slot = PRELIMINARY[corner.name]
    limit_ramp = exact(limit * RAMP_PER_SLEW)
    lines = circuit(cell, corner, f"Sizing of {cell.name} at {corner.name}", gmin)
    lines += [".control", "set num_threads=1"]

    # read the supply current in every input state
    for index, state in enumerate(states):
        lines += [f"alter @vin_{pin}[pulse] = {held(level, vdd)}" for pin, level in state.items()]
        lines += ["op", f"let leak_{index} = -i(vdd)", f"print leak_{index}"]

    for arc in arcs:
        prefix = f"s_{arc.label}"
        lines.append(f"* arc {arc.label}")
        lines += [f"alter @vin_{pin}[pulse] = {held(level, vdd)}" for pin, level in arc.side]

        # find the time scale with the corner's short ramp; the largest step is a table slot's share, not the
        # ramp, because a step of the ramp took 100,000 points a run at harvester-slow, and the runs after it
        # take the same share of their own slots
        preliminary_step = exact((ramp + slot) / SAMPLES_PER_SLOT * PRELIMINARY_STEP_SHARE)
        lines += [
            f"alter cload = {unit_load:g}",
            f"alter @vin_{arc.pin}[pulse] = [ 0 {vdd:g} {ramp:g} {ramp:g} {ramp:g} {slot:g} {4 * slot:g} ]",
            f"tran {preliminary_step:g} {2 * (ramp + slot) + ramp:g} 0 {preliminary_step:g}",
        ]
        lines += edge_meas(f"p_{arc.label}", arc, vdd)

        # run again with a ramp a tenth of the shorter delay, at one unit gate and at a heavy load
        p = f"p_{arc.label}"
        lines += [
            f"let ramp = min(abs({p}_d1), abs({p}_d2)) / 10",
            f"let slot = 20 * (max(abs({p}_d1), abs({p}_d2)) + max({p}_t1, {p}_t2))",
        ]
        for tag, units_count in (("", 1), ("h", HEAVY_UNITS)):
            lines += [
                f"let s = slot * {units_count}",
                "let period = 4 * s",
                "let stop = 2 * (ramp + s) + ramp",
                f"let st = (ramp + s) / {SAMPLES_PER_SLOT} * {PRELIMINARY_STEP_SHARE:g}",
                # keep the figures as strings, because the next run starts a plot without these vectors
                f"set ramp_{tag}x = $&ramp",
                f"set s_{tag}x = $&s",
                f"set period_{tag}x = $&period",
                f"set stop_{tag}x = $&stop",
                f"set st_{tag}x = $&st",
            ]

        # drive the input at the corner's transition limit, at one unit gate and at the heavy load, for the load
        # at which the output reaches that limit; a sizing figure needs no finer step than a table point's
        for tag, units_count in (("l", 1), ("lh", HEAVY_UNITS)):
            lines += [
                f"let s = {limit_ramp:.6e} + slot * {units_count}",
                f"let period = 4 * ({limit_ramp:.6e} + s)",
                f"let stop = 2 * ({limit_ramp:.6e} + s) + {limit_ramp:.6e}",
                f"let st = ({limit_ramp:.6e} + s) / {SAMPLES_PER_SLOT} * {PRELIMINARY_STEP_SHARE:g}",
                f"set ramp_{tag}x = {limit_ramp:.6e}",
                f"set s_{tag}x = $&s",
                f"set period_{tag}x = $&period",
                f"set stop_{tag}x = $&stop",
                f"set st_{tag}x = $&st",
            ]
        for tag, units_count in (("", 1), ("h", HEAVY_UNITS), ("l", 1), ("lh", HEAVY_UNITS)):
            names = [f"{prefix}_{tag}{kind}{number}" for kind in ("d", "t") for number in (1, 2)]
            lines += [
                f"alter cload = {unit_load * units_count:g}",
                f"alter @vin_{arc.pin}[pulse] = [ 0 {vdd:g} $ramp_{tag}x $ramp_{tag}x $ramp_{tag}x"
                f" $s_{tag}x $period_{tag}x ]",
                f"tran $st_{tag}x $stop_{tag}x 0 $st_{tag}x",
            ]
            lines += [line.replace(f"meas tran {prefix}_", f"meas tran {prefix}_{tag}")
                      for line in edge_meas(prefix, arc, vdd)]
            lines.append("print " + " ".join(names))
        lines.append("destroy all")
        lines.append(f"alter @vin_{arc.pin}[pulse] = {held(0, vdd)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Sizing and axes


@dataclasses.dataclass
class Sizing:
    unit_load: float
    intrinsic: float
    load_end: float
    leakage: dict  # state tuple -> supply current
    model: dict  # arc label -> per-edge (delay, transition, delay slope, transition slope)


def limit_load(unit_load, heavy_load, transition, heavy_transition, limit, what, quick_slope):
    """The load at which an output transition, straight between two sizing loads, reaches the limit.

    Between a light and a heavy load the transition bends upwards, so the straight line through them reaches the
    limit beyond the true load when both lie below it and before it when the heavy one lies past it. Where the
    heavy load's edge is no slower, as when a slow input ramp sets a light output's edge, the line goes on from the
    heavy load at the slope of the quick-ramp runs (quick_slope). The table settles max_capacitance either way
    (max_capacitance below).
    """
    if transition >= limit:
        raise CharError(f"{what}: output transition {transition:g} s at one unit gate, driven at the limit, is"
                        f" already past the corner's transition limit of {limit:g} s")
    if not (transition > 0 and heavy_transition > 0):
        raise CharError(f"{what}: output transitions of {transition:g} s and {heavy_transition:g} s are not"
                        f" positive")
    if heavy_transition > transition:
        slope = (heavy_transition - transition) / (heavy_load - unit_load)
        return unit_load + (limit - transition) / slope
    if not quick_slope > 0:
        raise CharError(f"{what}: output transition {transition:g} s at one unit gate and {heavy_transition:g} s"
                        f" at {HEAVY_UNITS} do not grow with the load, at the limit nor with a quick ramp")
    return heavy_load + (limit - heavy_transition) / quick_slope


def size(cell, arcs, values, states, unit_load, limit):
    """Intrinsic delay, load-axis end and a linear edge model from the sizing run's figures."""
    leakage = {}
    for index, state in enumerate(states):
        current = values[f"leak_{index}"]
        if current <= 0:
            raise CharError(f"{cell.name}: supply current {current:g} A in state {when_of(state)} is not positive")
        leakage[tuple(state.items())] = current

    heavy = HEAVY_UNITS * unit_load
    model, delays, ends = {}, [], []
    for arc in arcs:
        prefix = f"s_{arc.label}"
        entry = {}
        for number, edge in ((1, "rise"), (2, "fall")):
            delay, transition = values[f"{prefix}_d{number}"], values[f"{prefix}_t{number}"]
            heavy_delay, heavy_transition = values[f"{prefix}_hd{number}"], values[f"{prefix}_ht{number}"]
            if transition <= 0 or heavy_transition <= transition:
                raise CharError(
                    f"{cell.name} arc {arc.label}: output transition {transition:g} s at one unit gate and"
                    f" {heavy_transition:g} s at {HEAVY_UNITS} do not grow with the load"
                )
            slope = (heavy_transition - transition) / (heavy - unit_load)
            delay_slope = (heavy_delay - delay) / (heavy - unit_load)
            entry[arc.output_edge(edge)] = (delay, transition, delay_slope, slope)

            # the load at which this edge, driven at the limit, reaches the limit
            ends.append(limit_load(unit_load, heavy, values[f"{prefix}_lt{number}"], values[f"{prefix}_lht{number}"],
                                   limit, f"{cell.name} arc {arc.label}, {arc.output_edge(edge)}", slope))
        model[arc.label] = entry
        delays.append(sum(abs(entry[edge][0]) for edge in EDGES) / 2)

    intrinsic = max(delays)
    load_end = min(ends)
    if load_end < 2 * unit_load:
        raise CharError(
            f"{cell.name}: the load at which the output transition reaches the limit of {limit:g} s"
            f" ({load_end:g} F) is less than two unit gates ({unit_load:g} F)"
        )
    return Sizing(unit_load, intrinsic, load_end, leakage, model)


def geometric(start, end, points):
    if not (start > 0 and end > start and points >= 2):
        raise CharError(f"no geometric axis from {start:g} to {end:g} in {points} points")
    return [start * (end / start) ** (index / (points - 1)) for index in range(points)]


def midpoints(axis, arithmetic=False):
    if arithmetic:
        return [(low + high) / 2 for low, high in zip(axis, axis[1:])]
    return [math.sqrt(low * high) for low, high in zip(axis, axis[1:])]


def input_axis(scale, limit, points=POINTS):
    """From half the cell's time scale to the corner's transition limit, the slowest FO4 edge of the survey."""
    if not (isinstance(scale, (int, float)) and math.isfinite(scale) and scale > 0):
        raise CharError(f"time scale {scale!r} is not a positive time")
    if not (isinstance(limit, (int, float)) and math.isfinite(limit) and limit > 0):
        raise CharError(f"transition limit {limit!r} is not a positive time")
    if START_SHARE * scale >= limit:
        raise CharError(f"the input axis would start at {START_SHARE * scale:g} s, past the transition limit of"
                        f" {limit:g} s")
    return geometric(START_SHARE * scale, limit, points)


def load_axis(unit_load, load_end, points=POINTS):
    return geometric(unit_load, LOAD_MARGIN * load_end, points)


def max_capacitance(loads, tables, limit):
    """The least load at which any row of any transition table, read straight between its points as a Liberty
    reader does, reaches the limit; the load axis's end where none does."""
    loads = np.asarray(loads, dtype=float)
    if loads.ndim != 1 or len(loads) < 2 or not np.all(np.isfinite(loads)) or np.any(np.diff(loads) <= 0):
        raise CharError(f"load axis {loads.tolist()} is not rising")
    if not (isinstance(limit, (int, float)) and math.isfinite(limit) and limit > 0):
        raise CharError(f"transition limit {limit!r} is not a positive time")
    if not tables:
        raise CharError("no transition table to read max_capacitance from")
    least = loads[-1]
    for table in tables:
        table = np.asarray(table, dtype=float)
        if table.ndim != 2 or table.shape[1] != len(loads) or not np.all(np.isfinite(table)):
            raise CharError(f"a transition table of shape {table.shape} does not fit {len(loads)} loads")
        if np.any(table[:, 0] > limit):
            raise CharError(f"an output transition of {table[:, 0].max():g} s at the lightest load is past the"
                            f" limit of {limit:g} s")
        for row in table:
            over = np.nonzero(row > limit)[0]
            if len(over):
                high = over[0]
                low = high - 1
                share = (limit - row[low]) / (row[high] - row[low])
                least = min(least, loads[low] + share * (loads[high] - loads[low]))
    return float(least)


def fine(axis, arithmetic=False):
    """The axis with its midpoints between, in order: geometric, or arithmetic where Liberty readers check."""
    merged = []
    for low, middle in zip(axis, midpoints(axis, arithmetic)):
        merged += [low, middle]
    return merged + [axis[-1]]


def bends(fine_axis, tables, axis):
    """Midpoints (odd indices of the fine axis) where straight interpolation misses a table by more than arcs allows.

    The 5% is taken of the largest delay on the interval, because a delay that passes through zero at slow
    inputs would otherwise call for points without end.
    """
    added = []
    for index in range(1, len(fine_axis), 2):
        low, middle, high = fine_axis[index - 1], fine_axis[index], fine_axis[index + 1]
        share = (middle - low) / (high - low)
        for table in tables:
            table = np.asarray(table)
            lines = table if axis == 1 else table.T
            below, actual, above = lines[index - 1], lines[index], lines[index + 1]
            guess = below + share * (above - below)
            miss = np.abs(guess - actual)
            scale = np.maximum(np.maximum(np.abs(below), np.abs(actual)), np.abs(above))
            limit = np.maximum(BEND_PCT / 100 * scale, BEND_S)
            if (miss > limit).any():
                added.append(index)
                break
    return added


def misses(fine_slews, fine_loads, tables, pct):
    """Midpoint rows and columns of the fine grid where the table read between its points, as a Liberty reader
    interpolates it, misses the simulated value by more than pct of that value."""
    rows, columns = set(), set()
    for table in tables:
        table = np.asarray(table)
        for row, column in itertools.product(range(len(fine_slews)), range(len(fine_loads))):
            if row % 2 == 0 and column % 2 == 0:
                continue

            # interpolate between the grid points around the midpoint, in each axis that it lies between
            low_row, high_row = (row - 1, row + 1) if row % 2 else (row, row)
            low_column, high_column = (column - 1, column + 1) if column % 2 else (column, column)
            u = (fine_slews[row] - fine_slews[low_row]) / (fine_slews[high_row] - fine_slews[low_row]) if row % 2 else 0
            v = ((fine_loads[column] - fine_loads[low_column]) / (fine_loads[high_column] - fine_loads[low_column])
                 if column % 2 else 0)
            guess = ((1 - u) * (1 - v) * table[low_row, low_column] + u * (1 - v) * table[high_row, low_column]
                     + (1 - u) * v * table[low_row, high_column] + u * v * table[high_row, high_column])
            actual = table[row, column]
            if abs(guess - actual) > max(pct / 100 * abs(actual), BEND_S):
                if row % 2:
                    rows.add(row)
                if column % 2:
                    columns.add(column)
    return sorted(rows), sorted(columns)


# Waveforms and measurements


class MeasureError(CharError):
    pass


def read_raw(path):
    """An ngspice binary raw file of one real analysis, as a name -> array mapping."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing: ngspice wrote no waveform")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not an ngspice binary raw file")
    header = data[:marker].decode("ascii", "replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
        points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))
        names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", header.split("\nVariables:")[1], re.MULTILINE)
    except (AttributeError, IndexError) as error:
        raise MeasureError(f"{path}: unreadable raw header") from error
    if "Flags: real" not in header or len(names) != count:
        raise MeasureError(f"{path}: expected {count} real variables, read {len(names)}")
    body = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if body.size != count * points:
        raise MeasureError(f"{path}: {body.size} numbers for {points} points of {count} variables")
    table = body.reshape(points, count)
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def crossing(time, values, level, edge, start, end):
    """First time within [start, end] at which values cross level in the edge's direction."""
    time, values = np.asarray(time), np.asarray(values)
    above = values >= level
    if edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"unknown edge {edge!r}")
    for index in hits:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        at = t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
        if at < start:
            continue
        if at > end:
            break
        refined = cubic_crossing(time, values, level, index)
        if refined is not None and start <= refined <= end:
            at = refined
        return float(at)
    raise MeasureError(f"no {edge} through {level:g} between {start:g} s and {end:g} s")


def cubic_crossing(time, values, level, index):
    """The crossing between samples index and index + 1 on the cubic through the four samples around it, or None
    where there are not four or the cubic does not cross exactly once between the two.

    In a side run over nine points of every arc of xor2_1 at harvester-slow, a straight line between the samples
    put a falling transition 2.5% off a run at a tenth of the step, and the cubic 1.0%.
    """
    if index < 1 or index + 2 >= len(time):
        return None
    times = np.asarray(time[index - 1:index + 3], dtype=float)
    shifted = np.asarray(values[index - 1:index + 3], dtype=float) - level
    scale = times[3] - times[0]
    if not scale > 0:
        return None
    places = (times - times[0]) / scale
    roots = np.roots(np.polyfit(places, shifted, 3))
    inside = [root.real for root in roots
              if abs(root.imag) < 1e-9 and places[1] - 1e-12 <= root.real <= places[2] + 1e-12]
    if len(inside) != 1:
        return None
    return float(times[0] + inside[0] * scale)


def integral(time, values, start, end):
    time, values = np.asarray(time), np.asarray(values)

    # forgive the last digit of a window that ends at the run's own end
    slack = 1e-6 * (time[-1] - time[0])
    if time[-1] < end <= time[-1] + slack:
        end = time[-1]
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"window {start:g} s to {end:g} s lies outside the run ({time[0]:g} s to {time[-1]:g} s)")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2)


def settled_edge(time, output, vdd, edge, start, end):
    """The 50% time and the 20%-80% transition of one output edge, which must end on its rail in the window."""
    half, low, high = DELAY_POINT * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    at = crossing(time, output, half, edge, start, end)
    first = crossing(time, output, low if edge == "rise" else high, edge, start, end)
    second = crossing(time, output, high if edge == "rise" else low, edge, first, end)

    # the output must have settled on its rail by the end of the window
    final = float(np.interp(end, time, output))
    target = vdd if edge == "rise" else 0.0
    if abs(final - target) > SETTLED_SHARE * vdd:
        raise MeasureError(
            f"output is at {final:.4g} V at the end of its window, not within {SETTLED_SHARE:.0%} of {target:g} V"
        )
    return at, second - first


def measure_edge(waves, pin, input_edge, output_edge, vdd, start, end):
    """Delay, output transition, supply and input charge of one edge within its window."""
    time = waves["time"]
    source = waves.get(f"v(in_{pin.lower()})")
    output = waves.get("v(out)")
    supply = waves.get("i(vdd)")
    feed = waves.get(f"i(vin_{pin.lower()})")
    if any(wave is None for wave in (source, output, supply, feed)):
        raise MeasureError(f"a waveform of pin {pin}, the output or a source is missing")
    input_at = crossing(time, source, DELAY_POINT * vdd, input_edge, start, end)
    output_at, transition = settled_edge(time, output, vdd, output_edge, start, end)
    return {
        "delay": output_at - input_at,
        "output_at": output_at,
        "transition": transition,
        "supply_charge": -integral(time, supply, start, end),
        "input_charge": -integral(time, feed, start, end),
    }


# Tables

RETRIES = (0.9, 0.8)  # largest steps of the runs again after "Timestep too small"


def run_with_retries(deck_of, folder, name, log=print):
    """Run a deck and, where a transient stopped with a step too small, run it again with shorter steps.

    ngspice now and then ends a step 0.07 ps to 0.2 ps short of a source's corner and stops there, and in the
    runs that showed it another step size avoided it. Other failures are not retried.
    """
    factors = (1.0,) + RETRIES
    for attempt, shorter in enumerate(factors):
        try:
            return spice.run_timed(deck_of(shorter), folder, name)[1]
        except spice.SpiceError:
            log_text = (pathlib.Path(folder) / f"{name}.log").read_text()
            if "Timestep too small" not in log_text or attempt == len(factors) - 1:
                raise
            log(f"{name}: a transient stopped with a step too small; running it again with steps of"
                f" {factors[attempt + 1]:.0%}")


def stopped_transients(folder, arcs, points, sizing, among=None):
    """The (arc label, point index, input edge) of each table transient whose waveform is missing or ends
    before its stop time, because ngspice aborted it."""
    stopped = set()
    for arc in arcs:
        for index, (slew, load) in enumerate(points):
            for input_edge in EDGES:
                key = (arc.label, index, input_edge)
                if among is not None and key not in among:
                    continue
                stop = exact(windows(sizing, arc, slew, load, input_edge)[3])
                try:
                    time = read_raw(pathlib.Path(folder) / f"{point_name(arc, index)}_{input_edge}.raw")["time"]
                except (MeasureError, KeyError):
                    stopped.add(key)
                    continue
                if time.size == 0 or time[-1] < stop * (1 - 1e-6):
                    stopped.add(key)
    return stopped


def run_tables(deck_of, stopped_of, folder, name, log=print):
    """Run a table deck, and run each transient that stopped with a step too small again on its own steps.

    At harvester-fast rulv_invhvt_1 aborted one of 338 transients a few tenths of a picosecond after the
    start, which went through at 0.7 to 0.95 and 1.05 to 1.2 times its step, not at 0.5. Running the deck again
    with every step shortened stopped two other transients, so only the stopped ones are run again.
    deck_of(shorter, only) writes the deck, and stopped_of(among) names the stopped transients.
    """
    folder = pathlib.Path(folder)
    try:
        return spice.run_timed(deck_of(1.0, None), folder, name)[1]
    except spice.SpiceError as error:
        if "Timestep too small" not in (folder / f"{name}.log").read_text():
            raise
        first = error
    stopped = stopped_of(None)
    if not stopped:
        raise CharError(f"{name}: ngspice stopped a transient with a step too small, but no waveform ends early") \
            from first
    seconds = getattr(first, "seconds", 0.0)
    where = f"{folder.parent.name}/{folder.name}/{name}"
    for attempt, shorter in enumerate(RETRIES, start=1):
        log(f"{where}: {len(stopped)} transients stopped with a step too small; running them again with steps"
            f" of {shorter:.0%}")
        again = f"{name}_again_{attempt}"
        try:
            seconds += spice.run_timed(deck_of(shorter, stopped), folder, again)[1]
        except spice.SpiceError as error:
            seconds += getattr(error, "seconds", 0.0)
            if "Timestep too small" not in (folder / f"{again}.log").read_text() or attempt == len(RETRIES):
                raise
            stopped = stopped_of(stopped)
            continue
        still = stopped_of(stopped)
        if still:
            raise CharError(f"{again}: {len(still)} transients still end before their stop time")
        return seconds
    raise CharError(f"{name}: no retry left")


def predict(sizing, arc, output_edge, load):
    delay, transition, delay_slope, slope = sizing.model[arc.label][output_edge]
    extra = load - sizing.unit_load
    return abs(delay + delay_slope * extra), transition + slope * extra


def windows(sizing, arc, slew, load, input_edge):
    """Ramp, slot after the ramp, the edge's start and the run's stop and step, for one input edge.

    The slot follows the output edge that this input edge makes, not the slower of the two, because xor2_1's
    falling output at harvester-slow is five times quicker than its rising one and a step of the slower
    edge's slot moved its transition by 1% against a tenth of the step.
    """
    ramp = slew * RAMP_PER_SLEW
    delay, transition = predict(sizing, arc, arc.output_edge(input_edge), load)
    settle = SETTLE_FACTOR * (delay + transition)
    # round as the deck writes them, so that the windows meet the run's own times
    ramp, settle = exact(ramp), exact(settle)
    start = ramp
    stop = exact(start + ramp + settle)
    step = clear_step(exact((ramp + settle) / SAMPLES_PER_SLOT), start)
    return ramp, settle, start, stop, step


def exact(value):
    return float(f"{value:.6e}")


BREAKPOINT_SHARE = 0.01


def clear_step(step, first):
    """The largest time step, moved off a first breakpoint that a whole number of steps would all but meet.

    In one run that stopped with "Timestep too small", the source's first corner lay 3e-6 of a largest step
    from 91 of them. Moving the step off such a corner avoids that case; runs that stop anyway are run again
    by run_with_retries.
    """
    if not (math.isfinite(step) and step > 0 and math.isfinite(first) and first > 0):
        raise CharError(f"no largest step from a step of {step!r} s and a first breakpoint at {first!r} s")

    # leave a corner within the first half step alone: moving the step to twice its time, as the rule below
    # would, took 100,000 points a run where a flop's first ramp was short
    if first < step / 2:
        return step
    share = first / step - math.floor(first / step)
    if min(share, 1 - share) >= BREAKPOINT_SHARE:
        return step
    return exact(first / (math.floor(first / step) + 0.5))


def point_name(arc, index):
    return f"p_{arc.label}_{index}"


def table_deck(cell, corner, arcs, points, sizing, gmin=1e-16, shorter=1.0, only=None):
    """One run of the given (input transition, load) points for every arc, each writing its waveforms.

    With only, a set of (arc label, point index, input edge), the run holds those transients alone.
    """
    vdd = corner.vdd
    lines = circuit(cell, corner, f"Tables of {cell.name} at {corner.name}", gmin)
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    for arc in arcs:
        lines.append(f"* arc {arc.label}")
        lines += [f"alter @vin_{pin}[pulse] = {held(level, vdd)}" for pin, level in arc.side]
        for index, (slew, load) in enumerate(points):
            # run each input edge on its own from the operating point, because a node left floating by the
            # other edge (a21oi_1's pull-up stack) drifts for microseconds and would carry that edge's history
            for input_edge, (first, second) in (("rise", (0, vdd)), ("fall", (vdd, 0))):
                if only is not None and (arc.label, index, input_edge) not in only:
                    continue
                ramp, settle, start, stop, step = windows(sizing, arc, slew, load, input_edge)
                step = exact(step * shorter)
                lines += [
                    f"alter cload = {load:.6e}",
                    f"alter @vin_{arc.pin}[pulse] = [ {first:g} {second:g} {start:.6e} {ramp:.6e} {ramp:.6e}"
                    f" {settle:.6e} {4 * stop:.6e} ]",
                    f"tran {step:.6e} {stop:.6e} 0 {step:.6e}",
                    f"write {point_name(arc, index)}_{input_edge}.raw v(in_{arc.pin}) v(out) i(vdd)"
                    f" i(vin_{arc.pin})",
                    "destroy all",
                ]
        lines.append(f"alter @vin_{arc.pin}[pulse] = {held(0, vdd)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_of(sizing, arc, pin_level):
    state = dict(arc.side)
    state[arc.pin] = pin_level
    for key, current in sizing.leakage.items():
        if dict(key) == state:
            return current
    raise CharError(f"no leakage figure for state {when_of(state)}")


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")


def measure_point(folder, arc, index, slew, load, sizing, vdd):
    """Figures of one point of one arc, and the input's charge on each edge, from its waveforms."""
    figures, input_charge = {}, {}
    for input_edge in EDGES:
        ramp, settle, start, stop, step = windows(sizing, arc, slew, load, input_edge)
        waves = read_raw(pathlib.Path(folder) / f"{point_name(arc, index)}_{input_edge}.raw")
        begin, end = start, stop
        output_edge = arc.output_edge(input_edge)
        try:
            found = measure_edge(waves, arc.pin, input_edge, output_edge, vdd, begin, end)
        except MeasureError as error:
            raise MeasureError(
                f"arc {arc.label}, input transition {slew:.4g} s, load {load:.4g} F, input {input_edge}: {error}"
            ) from error

        # take the load's C V^2 and the leakage out of the supply's energy, the state before the edge's until the
        # output's 50% crossing and the state after it from there: over a long window a mean of the two moved
        # the internal energy by more than its own size with the window
        before = leakage_of(sizing, arc, int(input_edge == "fall"))
        after = leakage_of(sizing, arc, int(input_edge == "rise"))
        middle = found["output_at"]
        energy = vdd * found["supply_charge"] - vdd * (before * (middle - begin) + after * (end - middle))
        if output_edge == "rise":
            energy -= load * vdd ** 2
        figures[f"cell_{output_edge}"] = found["delay"]
        figures[f"{output_edge}_transition"] = found["transition"]
        figures[f"{output_edge}_energy"] = energy
        input_charge[input_edge] = found["input_charge"]
    return figures, input_charge


def assemble(points, slews, loads):
    """Tables over the given axes, rows by input transition and columns by load, from measured points."""
    tables = {name: np.zeros((len(slews), len(loads))) for name in TABLES}
    for (row, slew), (column, load) in itertools.product(enumerate(slews), enumerate(loads)):
        figures, _ = points[slew, load]
        for name in TABLES:
            tables[name][row, column] = figures[name]
    return tables


def kept(fine_axis, bent):
    """The axis's own points, which sit at even places of the fine axis, with the bent midpoints."""
    return [fine_axis[index] for index in sorted(set(range(0, len(fine_axis), 2)) | set(bent))]


def pick_slowest(arcs, results):
    """For each pin, the arc whose delay is greatest at each table point, with its transition and energy."""
    merged = {}
    for arc in arcs:
        merged.setdefault(arc.pin, []).append(arc)
    picked = {}
    for pin, group in merged.items():
        first = results[group[0].label]
        tables = {name: np.array(table, dtype=float) for name, table in first.items()}
        for arc in group[1:]:
            other = results[arc.label]
            for edge in EDGES:
                slower = np.asarray(other[f"cell_{edge}"]) > tables[f"cell_{edge}"]
                for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_energy"):
                    tables[name] = np.where(slower, other[name], tables[name])
        picked[pin] = tables
    return picked


def grouped(arcs):
    """Arcs of one pin that share a sense merge into one unconditional arc; a pin of both senses keeps its whens."""
    groups = {}
    for arc in arcs:
        groups.setdefault(arc.pin, []).append(arc)
    for pin, group in groups.items():
        senses = {arc.sense for arc in group}
        if len(senses) == 1:
            yield pin, group[0].sense, "", group
        else:
            for arc in group:
                yield pin, arc.sense, arc.when, [arc]


@dataclasses.dataclass(frozen=True)
class BendRule:
    """What the bend test judges: delays alone or transitions too, at geometric or arithmetic midpoints, and
    along each axis against the interval's largest value or, with between_pct, against each midpoint's own."""
    transitions: bool = False
    arithmetic: bool = False
    between_pct: float = None

    def tables(self):
        names = [f"cell_{edge}" for edge in EDGES]
        return names + ([f"{edge}_transition" for edge in EDGES] if self.transitions else [])

    def bent(self, fine_slews, fine_loads, tables):
        if self.between_pct is None:
            return bends(fine_slews, tables, 1), bends(fine_loads, tables, 2)
        return misses(fine_slews, fine_loads, tables, self.between_pct)


# The kit cells' rule reads each table between its points as the arcs check does, with 1% to spare for the
# two simulations' own differences, because that check found kit slews bent by 5.7% and 7.3% at the arithmetic
# midpoints of both axes while the rulv cells' rule was met.
RULV_BENDS = BendRule()
KIT_BENDS = BendRule(transitions=True, arithmetic=True, between_pct=BEND_PCT - 1)


def characterize(cell, corner, limit, unit_load, folder, gmin=1e-16, log=print, rule=RULV_BENDS,
                 points=POINTS):
    """Sizing run, table runs and the cell's figures at one corner, within the corner's transition limit."""
    folder = pathlib.Path(folder)
    check_ports(cell)
    arcs = arcs_of(cell.function, cell.inputs)
    states = input_states(cell.inputs)
    vdd = corner.vdd

    # size the axes
    log(f"{cell.name} at {corner.name}: sizing {len(arcs)} arcs and {len(states)} leakage states")
    output, seconds = spice.run_timed(sizing_deck(cell, corner, arcs, states, unit_load, limit, gmin), folder,
                                      "sizing")
    names = [f"leak_{index}" for index in range(len(states))]
    names += [name for arc in arcs for name in sizing_names(arc)]
    sizing = size(cell, arcs, spice.parse_values(output, names), states, unit_load, limit)
    slews = input_axis(sizing.intrinsic, limit, points)
    loads = load_axis(unit_load, sizing.load_end, points)
    log(
        f"{cell.name} at {corner.name}: intrinsic delay {sizing.intrinsic:.4g} s, input axis {slews[0]:.4g} s"
        f" to {slews[-1]:.4g} s, load axis {loads[0]:.4g} F to {loads[-1]:.4g} F"
    )

    # simulate the axes and their midpoints, and add each midpoint where a delay bends, until none does
    measured = {arc.label: {} for arc in arcs}
    for number in range(1, PASSES + 1):
        fine_slews, fine_loads = fine(slews, rule.arithmetic), fine(loads, rule.arithmetic)
        needed = [point for point in itertools.product(fine_slews, fine_loads) if point not in measured[arcs[0].label]]
        log(f"{cell.name} at {corner.name}: table run {number}, {len(needed) * len(arcs)} points")
        table_seconds = run_tables(
            lambda shorter, only: table_deck(cell, corner, arcs, needed, sizing, gmin, shorter, only),
            lambda among: stopped_transients(folder, arcs, needed, sizing, among), folder, f"tables_{number}", log)
        seconds += table_seconds
        for arc in arcs:
            for index, (slew, load) in enumerate(needed):
                measured[arc.label][slew, load] = measure_point(folder, arc, index, slew, load, sizing, vdd)

        # drop the waveforms once read, since a kit cell leaves hundreds of them
        for path in folder.glob("p_*.raw"):
            path.unlink()

        grids = {arc.label: assemble(measured[arc.label], fine_slews, fine_loads) for arc in arcs}
        delay_tables = [grids[arc.label][name] for arc in arcs for name in rule.tables()]
        bent_rows, bent_columns = rule.bent(fine_slews, fine_loads, delay_tables)
        if not bent_rows and not bent_columns:
            break
        log(f"{cell.name} at {corner.name}: {len(bent_rows)} input and {len(bent_columns)} load points added at bends")
        slews, loads = kept(fine_slews, bent_rows), kept(fine_loads, bent_columns)
    else:
        raise CharError(
            f"{cell.name} at {corner.name}: a delay still bends by more than {BEND_PCT:g}% between points"
            f" after {PASSES} table runs"
        )
    tables_of = {arc.label: assemble(measured[arc.label], slews, loads) for arc in arcs}
    charges = {arc.label: measured[arc.label][slews[0], loads[0]][1] for arc in arcs}

    arcs_out = []
    for pin, sense, when, group in grouped(arcs):
        tables = pick_slowest(group, tables_of)[pin] if len(group) > 1 else tables_of[group[0].label]
        arcs_out.append({
            "pin": cell.output,
            "related_pin": pin,
            "when": when,
            "timing_sense": sense,
            **{name: np.asarray(tables[name]).tolist() for name in
               ("cell_rise", "cell_fall", "rise_transition", "fall_transition")},
            "rise_energy_j": np.asarray(tables["rise_energy"]).tolist(),
            "fall_energy_j": np.asarray(tables["fall_energy"]).tolist(),
        })

    # pin capacitance: the largest charge over swing of any arc of the pin, at the fastest and lightest point
    pins = {}
    for pin in cell.inputs:
        rise = max(abs(charges[arc.label]["rise"]) for arc in arcs if arc.pin == pin) / vdd
        fall = max(abs(charges[arc.label]["fall"]) for arc in arcs if arc.pin == pin) / vdd
        pins[pin] = {
            "direction": "input",
            "capacitance_f": (rise + fall) / 2,
            "rise_capacitance_f": rise,
            "fall_capacitance_f": fall,
            "max_transition_s": slews[-1],
        }
    transitions = [tables_of[arc.label][f"{edge}_transition"] for arc in arcs for edge in EDGES]
    pins[cell.output] = {"direction": "output", "function": cell.function,
                         "max_capacitance_f": max_capacitance(loads, transitions, limit)}

    leakage = [{"when": when_of(dict(state)), "power_w": current * vdd} for state, current in sizing.leakage.items()]
    return {
        "cell": cell.name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": vdd, "temp": corner.temp},
        "area_um2": cell.area_um2,
        "pg_pins": dict(library.PG_TYPES),
        "pins": pins,
        "index_transition_s": list(slews),
        "index_load_f": list(loads),
        "arcs": arcs_out,
        "leakage": leakage,
        "cell_leakage_power_w": sum(entry["power_w"] for entry in leakage) / len(leakage),
        "intrinsic_delay_s": sizing.intrinsic,
        "unit_load_f": unit_load,
        "slowest_driver_s": limit,
        "cpu_s": seconds,
    }


# Command line


def unit_loads(corners, folder, gmin=1e-16):
    """Gate capacitance of one logic unit of each side at each corner, from the unit bench."""
    found = {}
    for corner in corners:
        results = units.measure(corner, list(UNIT_GATE), pathlib.Path(folder) / "units", gmin)
        found[corner.name] = sum(results[name]["gate_capacitance"] for name in UNIT_GATE)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.characterize", description="Cell characterisation")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/char", help="output folder (default build/char)")
    parser.add_argument("--survey", default="build/survey/kit_drivers.json", help="kit driver survey")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--corner", action="append", choices=[c.name for c in spice.CORNERS])
    parser.add_argument("--gmin", type=float, default=1e-16)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    arguments = parser.parse_args(argv)

    out = pathlib.Path(arguments.out)
    corners = [spice.corner(name) for name in arguments.corner or [c.name for c in spice.CORNERS]]
    try:
        cells = [rulv_cell(name, arguments.extracted, arguments.lef) for name in arguments.cells]
        drivers = {corner.name: survey.slowest_transition(arguments.survey, corner.name) for corner in corners}
        loads = unit_loads(corners, out / "run", arguments.gmin)
    except (CharError, survey.SurveyError, spice.SpiceError, units.BenchError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        print(
            f"characterize: {corner.name}: slowest kit driver {drivers[corner.name]:.4g} s,"
            f" unit gate {loads[corner.name]:.4g} F",
            flush=True,
        )

    def log(text, error=False):
        print(f"characterize: {text}", file=sys.stderr if error else sys.stdout, flush=True)

    # run one single-threaded job per cell and corner
    pairs = list(itertools.product(cells, corners))
    done, failed = run_jobs(pairs, lambda cell, corner: characterize(
        cell, corner, drivers[corner.name], loads[corner.name], out / "run" / corner.name / cell.name,
        arguments.gmin, log), out, arguments.jobs, log)
    summary(done, cells, corners)
    return 1 if failed else 0


def run_jobs(pairs, work, out, jobs, log):
    """Run work(cell, corner) for each pair on a pool of threads, each job one ngspice process at a time, and
    write each result to out/CORNER/CELL.json. Returns the results and whether any job failed."""
    failed, done = False, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(work, cell, corner): (cell, corner) for cell, corner in pairs}
        for future in concurrent.futures.as_completed(futures):
            cell, corner = futures[future]
            try:
                result = future.result()
            except (CharError, spice.SpiceError) as error:
                log(f"{cell.name} at {corner.name}: {error}", error=True)
                failed = True
                continue
            path = pathlib.Path(out) / corner.name / f"{cell.name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(result, indent=1) + "\n")
            log(f"{cell.name} at {corner.name}: {result['cpu_s']:.1f} CPU-s, wrote {path}")
            done.append(result)
    return done, failed


def summary(results, cells, corners):
    """Print each job's axes and CPU time in the order of the command line."""
    order = {(cell.name, corner.name): index for index, (cell, corner) in
             enumerate(itertools.product(cells, corners))}
    results = sorted(results, key=lambda result: order[result["cell"], result["corner"]["name"]])
    print(f"\n{'cell':12s} {'corner':15s} {'intrinsic':>10s} {'input axis (s)':>21s} {'load axis (fF)':>17s}"
          f" {'table':>6s} {'CPU-s':>6s}")
    for result in results:
        slews, loads = result["index_transition_s"], result["index_load_f"]
        print(
            f"{result['cell']:12s} {result['corner']['name']:15s} {result['intrinsic_delay_s']:10.3g}"
            f" {slews[0]:10.3g} {slews[-1]:10.3g} {loads[0] * 1e15:8.3g} {loads[-1] * 1e15:8.3g}"
            f" {len(slews):>3d}x{len(loads):<2d} {result['cpu_s']:6.1f}"
        )
    total = sum(result["cpu_s"] for result in results)
    print(f"characterize: {len(results)} jobs, {total:.1f} CPU-s of ngspice in all", flush=True)


if __name__ == "__main__":
    sys.exit(main())
