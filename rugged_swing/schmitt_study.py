# Schmitt device study
import argparse
import concurrent.futures
import dataclasses
import datetime
import json
import math
import os
import pathlib
import shlex
import sys
import time
import tomllib

import numpy as np

from . import hysteresis, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "hysteresis_stinv_1.sp"
LOAD_CELL = ROOT / "cells" / "rulv_inv_1" / "rulv_inv_1.spice"
LIMITS = ROOT / "signoff" / "rulv.limits.toml"
CELL = "rulv_stinv_1"
BENCH_NAME = "hysteresis_stinv_1"

UNIT_WIDTH = 0.42
FINGERS = (8, 2, 4)  # M0, M1, M2 on each side
N_FLAVOUR = "nfet_01v8_lvt"
N_LENGTHS = (0.15, 0.20, 0.25, 0.35, 0.50)
P_CHOICES = (("pfet_01v8", 0.15),) + tuple(("pfet_01v8_lvt", length) for length in (0.35, 0.50, 0.75, 1.00))

CORNER_NAMES = tuple(corner.name for corner in spice.CORNERS)
ENERGY_CORNER = "harvester-typ"
FAST_CORNER = "harvester-fast"
VARIANTS = ("core", "cut")

# Energy bench timing. After a falling input, X reaches its level only through the weak current of MN2,
# which takes about 200 us at harvester-typ, so each edge gets a slot of 500 us.
RAMP = 100e-9
SLOT = 500e-6
QUIET = 50e-6  # the end of each slot, where the quiescent current is read
WINDOW = SLOT - QUIET
FIRST_EDGE = QUIET
END = FIRST_EDGE + 2 * SLOT
STEP = 1e-9
MAX_STEP = 20e-9
LOADS = 4

# a slot has settled when its nodes and supply current lie this close to the input state's operating point
SETTLED_VOLTS = 1e-3
SETTLED_SHARE = 0.01

PROBES = ("v(a)", "v(y)", "v(xcell.x)", "v(xcell.z)", "v(load0)", "i(vpwr)", "i(vin)")
NODES = {"y": "v(y)", "x": "v(xcell.x)", "z": "v(xcell.z)", "load": "v(load0)"}
WAVE = "wave.txt"


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    figure: str
    bound: str  # "min" or "max"
    limit: float

    def margin(self, value):
        return value - self.limit if self.bound == "min" else self.limit - value


@dataclasses.dataclass(frozen=True)
class Candidate:
    n_length: float
    p_flavour: str
    p_length: float

    @property
    def name(self):
        p_kind = "plvt" if self.p_flavour.endswith("_lvt") else "p"
        return f"n{self.n_length:.2f}-{p_kind}{self.p_length:.2f}"

    @property
    def gate_area(self):
        return sum(FINGERS) * UNIT_WIDTH * (self.n_length + self.p_length)


CANDIDATES = tuple(Candidate(n_length, p_flavour, p_length) for n_length in N_LENGTHS for p_flavour, p_length in P_CHOICES)


def load_rows(path=LIMITS, cell=CELL, bench=BENCH_NAME, figures=hysteresis.FIGURES):
    """The locked specification rows of a cell, one per figure of its bench."""
    path = pathlib.Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path}: cannot read the limits: {error}") from error

    rows = []
    for spec in limits.get("spec", []):
        if spec.get("cell") != cell:
            continue
        bench_name, _, figure = spec.get("figure", "").partition(".")
        bounds = [bound for bound in ("min", "max") if bound in spec]
        if bench_name != bench or figure not in figures or len(bounds) != 1:
            raise StudyError(f"{path}: row {spec.get('name')!r} is not a single bound on a {bench} figure")
        rows.append(Row(figure, bounds[0], float(spec[bounds[0]])))

    # expect exactly one row per figure
    found = sorted(row.figure for row in rows)
    if found != sorted(figures):
        raise StudyError(f"{path}: expected one row for each of {', '.join(figures)}, found {found}")
    return rows


def core_lines(candidate, cut=False):
    """The candidate's six-transistor core; cut leaves MN2's source on a net of its own."""
    n_model = f"sky130_fd_pr__{N_FLAVOUR} w={UNIT_WIDTH:g} l={candidate.n_length:g}"
    p_model = f"sky130_fd_pr__{candidate.p_flavour} w={UNIT_WIDTH:g} l={candidate.p_length:g}"
    m0, m1, m2 = FINGERS
    feedback = "XCUT" if cut else "X"
    return [
        f"* {CELL} candidate {candidate.name}{', MN2 source cut from X' if cut else ''}",
        f".subckt {CELL} A VGND VNB VPB VPWR Y",
        f"XN0 X A VGND VNB {n_model} m={m0}",
        f"XN1 Y A X VNB {n_model} m={m1}",
        f"XN2 VPWR Y {feedback} VNB {n_model} m={m2}",
        f"XP0 Z A VPWR VPB {p_model} m={m0}",
        f"XP1 Y A Z VPB {p_model} m={m1}",
        f"XP2 VGND Y Z VPB {p_model} m={m2}",
        f".ends {CELL}",
    ]


def bench_lines(corner, bench=BENCH):
    """The bench deck without its title, with the corner's supply set after the deck's own."""
    lines = pathlib.Path(bench).read_text().splitlines()[1:]
    out = []
    replaced = False
    for line in lines:
        out.append(line)
        if line.strip().lower().replace(" ", "") == ".paramvdd=0.5":
            out.append(f".param vdd={corner.vdd:g}")
            replaced = True
    if not replaced:
        raise StudyError(f"{bench}: no '.param vdd=0.5' line to follow with the corner's supply")
    return out


def hysteresis_deck(candidate, corner, cut=False):
    variant = "cut" if cut else "core"
    lines = [f"Hysteresis of {CELL} candidate {candidate.name} ({variant}) at {corner.name}"]
    lines += spice.corner_header(corner.process, corner.temp)
    lines += core_lines(candidate, cut)
    lines += bench_lines(corner)
    return "\n".join(lines) + "\n"


def prepare(folder, outputs):
    """Clear a run's folder of old results."""
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)


def run_hysteresis(candidate, corner, cut, out):
    folder = pathlib.Path(out) / candidate.name / corner.name / ("cut" if cut else "core")
    prepare(folder, (hysteresis.FROM_VGND, hysteresis.FROM_VPWR))
    _, seconds = spice.run_timed(hysteresis_deck(candidate, corner, cut), folder, "hysteresis")

    # read the figures as the bench's post script does, then check the supply that ran
    try:
        found = hysteresis.read_figures(folder)
        _, _, vdd = hysteresis.read_sweep(folder / hysteresis.FROM_VGND)
    except hysteresis.HysteresisError as error:
        raise StudyError(f"{folder}: {error}") from error
    if abs(vdd - corner.vdd) > 1e-9:
        raise StudyError(f"{folder}: the sweep ran at {vdd:g} V, not at {corner.vdd:g} V")

    result = dict(found)
    result["vth_plus_mv"] = found["vth_plus_pct"] * corner.vdd * 10
    result["vth_minus_mv"] = found["vth_minus_pct"] * corner.vdd * 10
    return result, seconds


def energy_deck(candidate, corner):
    vdd = corner.vdd
    second = FIRST_EDGE + SLOT
    ramp = f"pwl(0 0 {FIRST_EDGE:g} 0 {FIRST_EDGE + RAMP:g} {vdd:g} {second:g} {vdd:g} {second + RAMP:g} 0)"
    lines = [f"Energy and input charge of {CELL} candidate {candidate.name} at {corner.name}"]
    lines += spice.corner_header(corner.process, corner.temp)
    lines += core_lines(candidate)
    lines.append(f".include {LOAD_CELL}")

    # With trapezoidal integration the supply current wandered by up to 100 pA over a slot, against
    # a quiescent 13 pA to 21 pA, so the transient uses Gear integration.
    lines.append(".option method=gear")

    # supplies, input ramp and load
    lines += [
        f"vpwr vpwr 0 {vdd:g}",
        f"vload vload 0 {vdd:g}",
        f"vin a state {ramp}",
        "vstate state 0 0",
        "xcell a 0 0 vpwr vpwr y rulv_stinv_1",
    ]
    lines += [f"xload{index} y 0 0 vload vload load{index} rulv_inv_1" for index in range(LOADS)]

    # operating points of both input states, then the two edges
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for state, level in (("low", 0), ("high", vdd)):
        lines += [f"alter vstate dc = {level:g}", "op", f"let {state}_supply = -i(vpwr)"]
        lines += [f"let {state}_{node} = {probe}" for node, probe in NODES.items()]
        lines.append(f"print {state}_supply " + " ".join(f"{state}_{node}" for node in NODES))
    lines += [
        "alter vstate dc = 0",
        f"tran {STEP:g} {END:g} 0 {MAX_STEP:g}",
        f"wrdata {WAVE} " + " ".join(PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wave(path):
    """Columns of the transient by probe name, checked against the probes that the deck writes."""
    path = pathlib.Path(path)
    try:
        with open(path) as wave_file:
            names = wave_file.readline().split()
            table = np.loadtxt(wave_file, ndmin=2)
    except (OSError, ValueError) as error:
        raise StudyError(f"{path}: cannot read the transient: {error}") from error
    if [name.lower() for name in names[1:]] != list(PROBES) or table.shape[1] != len(names):
        raise StudyError(f"{path}: expected columns time {' '.join(PROBES)}, found {' '.join(names)}")
    if len(table) < 3 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise StudyError(f"{path}: the transient is not a rising series of finite points")
    columns = {"time": table[:, 0]}
    columns.update({probe: table[:, index + 1] for index, probe in enumerate(PROBES)})
    return columns


def charge(time, current, start, end):
    """The integral of current from start to end, with both ends interpolated."""
    # allow for the last time point landing a rounding step short of the end
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or end > time[-1] + slack or end <= start:
        raise StudyError(f"the window {start:g} s to {end:g} s lies outside the transient")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def check_settled(columns, start, end, state, label):
    """Fail unless every node stays at the state's operating point from start to end."""
    time = columns["time"]
    inside = (time >= start) & (time <= end)
    for node, probe in NODES.items():
        distance = float(np.max(np.abs(columns[probe][inside] - state[node])))
        if distance > SETTLED_VOLTS:
            raise StudyError(f"{label}: {node} lies {distance * 1e3:.2f} mV from its operating point")
    supply = -charge(time, columns["i(vpwr)"], start, end) / (end - start)
    if abs(supply - state["supply"]) > SETTLED_SHARE * abs(state["supply"]):
        raise StudyError(
            f"{label}: the supply draws {supply * 1e12:.3f} pA against {state['supply'] * 1e12:.3f} pA at its operating point"
        )
    return supply


def edge_figures(columns, states, vdd):
    """Energy per transition (J) and input capacitance (F), each the mean over the rising and the falling edge.

    Each edge is checked to have settled at the end of its slot, where the transient must sit on
    the operating point of the new input state (node voltages and supply current), so that the
    window holds the whole edge and the quiescent current read before the next edge is a true one.
    """
    time = columns["time"]
    energies, halves, capacitances = [], [], []
    edges = (("rising", FIRST_EDGE, "low", "high"), ("falling", FIRST_EDGE + SLOT, "high", "low"))
    for name, start, before, after in edges:
        quiescent = check_settled(columns, start - QUIET, start, states[before], f"before the {name} edge")
        check_settled(columns, start + WINDOW, start + SLOT, states[after], f"after the {name} edge")

        # supply charge less the quiescent current over the window, and the input's charge
        supply_charge = -charge(time, columns["i(vpwr)"], start, start + WINDOW)
        input_charge = -charge(time, columns["i(vin)"], start, start + WINDOW)
        energies.append(vdd * (supply_charge - quiescent * WINDOW))
        capacitances.append(abs(input_charge) / vdd)

        # repeat over half the window for the check below
        half_charge = -charge(time, columns["i(vpwr)"], start, start + WINDOW / 2)
        halves.append(vdd * (half_charge - quiescent * WINDOW / 2))

    # The two states leak differently, and each edge's figure carries that difference over its window.
    # With equal windows it cancels in the mean, which must then not depend on the window's length.
    energy = sum(energies) / 2
    capacitance = sum(capacitances) / 2
    if not energy > 0 or not capacitance > 0:
        raise StudyError(f"the edges gave energy {energy:g} J and input capacitance {capacitance:g} F")
    half = sum(halves) / 2
    if abs(half - energy) > SETTLED_SHARE * energy:
        raise StudyError(f"the energy is {energy * 1e15:.4f} fJ over the window and {half * 1e15:.4f} fJ over half of it")
    return energy, capacitance


def run_energy(candidate, corner, out):
    folder = pathlib.Path(out) / candidate.name / corner.name / "energy"
    prepare(folder, (WAVE,))
    output, seconds = spice.run_timed(energy_deck(candidate, corner), folder, "energy")

    # operating points of both input states
    states = {}
    for state in ("low", "high"):
        names = [f"{state}_supply"] + [f"{state}_{node}" for node in NODES]
        try:
            values = spice.parse_values(output, names)
        except spice.SpiceError as error:
            raise StudyError(f"{folder}: {error}") from error
        states[state] = {name.split("_", 1)[1]: value for name, value in values.items()}

    try:
        energy, capacitance = edge_figures(read_wave(folder / WAVE), states, corner.vdd)
    except StudyError as error:
        raise StudyError(f"{folder}: {error}") from error
    return {"energy_fj": energy * 1e15, "input_capacitance_ff": capacitance * 1e15}, seconds


def misses(corner_figures, rows, corners=CORNER_NAMES):
    """The rows that a candidate misses, as (corner, figure, value, limit, margin); fails on a missing figure."""
    found = []
    for corner in corners:
        if corner not in corner_figures:
            raise StudyError(f"no figures at {corner}")
        figures = corner_figures[corner]
        for row in rows:
            value = figures.get(row.figure)
            if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StudyError(f"no usable {row.figure} at {corner}: {value!r}")
            margin = row.margin(value)
            if margin < 0:
                found.append({"corner": corner, "figure": row.figure, "value": value, "limit": row.limit, "margin": margin})
    return found


def margins(corner_figures, rows, corners=CORNER_NAMES):
    return {corner: {row.figure: row.margin(corner_figures[corner][row.figure]) for row in rows} for corner in corners}


def positive(value, name, candidate):
    if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise StudyError(f"{candidate}: {name} must be a positive number, got {value!r}")
    if not math.isfinite(value):
        raise StudyError(f"{candidate}: {name} is not finite")
    return value


def pick(candidates, rows, corners=CORNER_NAMES, fast=FAST_CORNER):
    """The least energy among the admissible candidates, then the least area.

    candidates maps a name to {"corners": {corner: figures}, "energy": float, "area": float}.
    If no candidate meets every row at the fast corner, the pick judges the other corners alone
    and lists each candidate's misses at the fast corner.
    """
    if not candidates:
        raise StudyError("no candidates to pick from")

    # check every candidate, so that a missing figure fails whatever the pick
    for name, entry in candidates.items():
        positive(entry.get("energy"), "energy", name)
        positive(entry.get("area"), "area", name)
        misses(entry.get("corners", {}), rows, corners)

    def least(names):
        # a tie in energy and area falls to the name, so that input order never matters
        return min(names, key=lambda name: (candidates[name]["energy"], candidates[name]["area"], name))

    admissible = [name for name, entry in candidates.items() if not misses(entry["corners"], rows, corners)]
    if admissible:
        return {"name": least(admissible), "corners": list(corners), "admissible": sorted(admissible), "fast_misses": None}

    # fall back to the other corners only when the fast corner itself admits nobody
    if fast not in corners:
        raise StudyError("no candidate meets every row")
    if any(not misses(entry["corners"], rows, (fast,)) for entry in candidates.values()):
        raise StudyError(f"no candidate meets every row, though some meet them at {fast}")
    others = tuple(corner for corner in corners if corner != fast)
    admissible = [name for name, entry in candidates.items() if not misses(entry["corners"], rows, others)]
    if not admissible:
        raise StudyError(f"no candidate meets every row at {', '.join(others)} either")
    fast_misses = {name: misses(entry["corners"], rows, (fast,)) for name, entry in candidates.items()}
    return {"name": least(admissible), "corners": list(others), "admissible": sorted(admissible), "fast_misses": fast_misses}


def jobs_of(candidates, corners):
    for candidate in candidates:
        for corner in corners:
            for variant in VARIANTS:
                yield candidate, corner, variant
        yield candidate, spice.corner(ENERGY_CORNER), "energy"


def run_job(candidate, corner, variant, out):
    if variant == "energy":
        return run_energy(candidate, corner, out)
    return run_hysteresis(candidate, corner, variant == "cut", out)


def run_line(candidate, corner, variant, result):
    if variant == "energy":
        return (
            f"{candidate.name:15s} {corner.name:15s} {variant:7s}"
            f" E = {result['energy_fj']:.3f} fJ, C_in = {result['input_capacitance_ff']:.3f} fF"
        )
    return (
        f"{candidate.name:15s} {corner.name:15s} {variant:7s}"
        f" {result['vth_plus_mv']:8.1f} {result['vth_minus_mv']:8.1f}"
        f" {result['width_pct']:7.2f} {result['swapped_width_pct']:7.2f}"
        f" {result['vth_minus_pct']:7.2f} {result['vth_plus_pct']:7.2f}"
    )


def summary_lines(report):
    lines = [
        f"{'candidate':15s} {'area':>6s} {'energy':>7s} {'C_in':>6s}  {'width % typ/slow/fast':>21s}"
        f"  {'cut width % typ/slow/fast':>25s}  verdict"
    ]
    for name, entry in report["candidates"].items():
        widths = "/".join(f"{entry['corners'][corner]['core']['width_pct']:.2f}" for corner in CORNER_NAMES)
        cut = "/".join(f"{entry['corners'][corner]['cut']['width_pct']:.2f}" for corner in CORNER_NAMES)
        verdict = "admissible" if entry["admissible"] else "misses " + ", ".join(
            f"{miss['figure']} at {miss['corner']} ({miss['value']:.2f})" for miss in entry["misses"]
        )
        lines.append(
            f"{name:15s} {entry['gate_area_um2']:6.3f} {entry['energy_fj']:7.3f} {entry['input_capacitance_ff']:6.3f}"
            f"  {widths:>21s}  {cut:>25s}  {verdict}"
        )
    return lines


def study(out, jobs, candidates=CANDIDATES, corners=spice.CORNERS, rows=None):
    """Run every candidate, pick one and return the report; a failed run raises and stops the rest."""
    rows = load_rows() if rows is None else rows
    out = pathlib.Path(out)
    work = list(jobs_of(candidates, corners))
    results = {candidate.name: {"corners": {corner.name: {} for corner in corners}} for candidate in candidates}
    cpu_seconds = 0.0
    started = time.monotonic()

    print(f"running {len(work)} runs of {len(candidates)} candidates on {jobs} jobs into {out}", flush=True)
    print(
        f"{'candidate':15s} {'corner':15s} {'variant':7s} {'V_TH+ mV':>8s} {'V_TH- mV':>8s}"
        f" {'width':>7s} {'swapped':>7s} {'vth-':>7s} {'vth+':>7s}",
        flush=True,
    )
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {pool.submit(run_job, *item, out): item for item in work}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            candidate, corner, variant = futures[future]
            try:
                result, seconds = future.result()
            except (spice.SpiceError, StudyError, hysteresis.HysteresisError) as error:
                raise StudyError(f"{candidate.name} at {corner.name} ({variant}): {error}") from error
            cpu_seconds += seconds
            entry = results[candidate.name]
            if variant == "energy":
                entry.update(result)
            else:
                entry["corners"][corner.name][variant] = result
            print(f"[{done:3d}/{len(work)}] " + run_line(candidate, corner, variant, result), flush=True)
    finally:
        # let the running ngspice processes finish, and start no more
        pool.shutdown(wait=True, cancel_futures=True)

    # judge and pick
    corner_names = tuple(corner.name for corner in corners)
    chosen = pick(
        {
            candidate.name: {
                "corners": {corner: values["core"] for corner, values in results[candidate.name]["corners"].items()},
                "energy": results[candidate.name]["energy_fj"],
                "area": candidate.gate_area,
            }
            for candidate in candidates
        },
        rows,
        corner_names,
    )
    report_candidates = {}
    for candidate in candidates:
        entry = results[candidate.name]
        core = {corner: values["core"] for corner, values in entry["corners"].items()}
        missed = misses(core, rows, corner_names)
        report_candidates[candidate.name] = {
            "n_flavour": N_FLAVOUR,
            "n_length_um": candidate.n_length,
            "p_flavour": candidate.p_flavour,
            "p_length_um": candidate.p_length,
            "gate_area_um2": candidate.gate_area,
            "energy_fj": entry["energy_fj"],
            "input_capacitance_ff": entry["input_capacitance_ff"],
            "corners": entry["corners"],
            "admissible": not missed,
            "misses": missed,
        }
    chosen["margins"] = margins(
        {corner: values["core"] for corner, values in results[chosen["name"]]["corners"].items()}, rows, corner_names
    )
    chosen["cut_width_pct"] = {
        corner: values["cut"]["width_pct"] for corner, values in results[chosen["name"]]["corners"].items()
    }

    return {
        "cell": CELL,
        "rows": [dataclasses.asdict(row) for row in rows],
        "corners": {corner.name: dataclasses.asdict(corner) for corner in corners},
        "energy_bench": {
            "corner": ENERGY_CORNER,
            "ramp_s": RAMP,
            "slot_s": SLOT,
            "quiet_s": QUIET,
            "window_s": WINDOW,
            "load": f"{LOADS} x rulv_inv_1",
        },
        "runs": len(work),
        "jobs": jobs,
        "ngspice_cpu_seconds": cpu_seconds,
        "wall_seconds": time.monotonic() - started,
        "candidates": report_candidates,
        "pick": chosen,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.schmitt_study", description="Schmitt device study")
    parser.add_argument("--out", default="build/study/devices", help="output folder (default build/study/devices)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once (default: cores)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")

    command = "python -m rugged_swing.schmitt_study " + shlex.join(sys.argv[1:] if argv is None else argv)
    started = datetime.datetime.now(datetime.timezone.utc)
    try:
        report = study(arguments.out, arguments.jobs)
    except (StudyError, spice.SpiceError) as error:
        print(f"error: schmitt study: {error}", file=sys.stderr)
        return 1
    report = {"command": command, "date": started.isoformat(timespec="seconds"), **report}

    # write the results and the summary
    out = pathlib.Path(arguments.out)
    (out / "study.json").write_text(json.dumps(report, indent=2) + "\n")
    print()
    for line in summary_lines(report):
        print(line)
    chosen = report["pick"]
    print(f"pick: {chosen['name']} (judged at {', '.join(chosen['corners'])})")
    if chosen["fast_misses"] is not None:
        for name, missed in chosen["fast_misses"].items():
            print(f"  {name} at {FAST_CORNER}: " + ", ".join(f"{miss['figure']} by {-miss['margin']:.2f}" for miss in missed))
    print(
        f"{report['runs']} runs, ngspice CPU {report['ngspice_cpu_seconds']:.1f} s,"
        f" wall {report['wall_seconds']:.1f} s on {report['jobs']} jobs; wrote {out / 'study.json'}"
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
