# Buffer input stage study
import argparse
import concurrent.futures
import datetime
import json
import math
import pathlib
import re
import resource
import shlex
import shutil
import subprocess
import sys
import textwrap
import time

from . import edge, kit_figures, spice
from .clkbuf_study import (LIMITS_INCLUDE, fingerprint, nanoseconds, project_path, revision, rst_table,
                           spice_settings, toml_value)
from .schmitt_study import StudyError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELL = "rulv_buf_8"
SCHEMATIC = ROOT / "cells" / CELL / f"{CELL}.spice"
EXTRACTED = ROOT / "build" / "extracted"
LIBRARY_NETLIST = EXTRACTED / f"{CELL}.spice"
LIBRARY_LAYOUT = ROOT / "build" / "gds" / f"{CELL}.gds"
PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "X")
INPUT_LINES = ("XN0", "XP0")
OUTPUT_FINGERS = 8

# the kit's sky130_fd_sc_hd__buf_8 is 12 sites wide
KIT_SITES = 12

CORNER_NAMES = tuple(corner.name for corner in spice.CORNERS)
DELAY_CORNER = "harvester-slow"
SHORT = {"harvester-typ": "typ", "harvester-slow": "slow", "harvester-fast": "fast"}

# One copy shapes the edge and drives the device under test with three more copies, and four copies
# load its output.
FANOUT = 4
WAVE = "fo4_wave.txt"

# Time scale of each corner, about the drawn cell's FO4 delay in its Liberty (120 ns, 3.3 us and 3 ns).
# Each edge gets a slot of 20 scales, so a variant up to several times slower still settles. The largest
# step is a fiftieth of a scale, because a step four times finer moved no delay by more than 0.03%.
SCALES = {"harvester-typ": 150e-9, "harvester-slow": 4e-6, "harvester-fast": 4e-9}
LEAD_SCALES = 1
RAMP_SCALES = 0.5
SLOT_SCALES = 20
STEPS_PER_SCALE = 50

FIGURES = ("t_plh_ns", "t_phl_ns", "fo4_delay_ns", "rise_transition_ns", "fall_transition_ns",
           "input_rise_ns", "input_fall_ns")

EXTRACT_HEADER = f"* {CELL}, extracted by"


def generator_fingers():
    # import the generator here, because it loads the technology
    from .layout.cells import BUF_8_CHOSEN, BUF_8_FIRST

    return BUF_8_FIRST, BUF_8_CHOSEN


def variant_name(first):
    return f"first_{first}"


def fingers(first):
    return f"{first} input finger" + ("" if first == 1 else "s")


def variant_folder(out, first):
    return pathlib.Path(out) / variant_name(first)


def extracted_path(out, first):
    return variant_folder(out, first) / "extracted" / f"{CELL}.spice"


# Variant views


def schematic_lines(first, source=SCHEMATIC):
    """The cell's schematic with first fingers a side in the input stage."""
    source = pathlib.Path(source)
    if not source.is_file():
        raise StudyError(f"{source}: no such schematic")
    lines = source.read_text().splitlines()

    # swap the multiplier of each input stage line, which must be there exactly once
    found = {name: 0 for name in INPUT_LINES}
    changed = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].upper() in found:
            found[words[0].upper()] += 1
            if not re.fullmatch(r"m=\d+", words[-1], re.IGNORECASE):
                raise StudyError(f"{source}: {words[0]} does not end with its multiplier m=: {line.strip()!r}")
            line = " ".join(words[:-1] + [f"m={first}"])
        changed.append(line)
    missing = [name for name, count in found.items() if count != 1]
    if missing:
        raise StudyError(f"{source}: expected one line each of {', '.join(INPUT_LINES)}, found"
                         f" {', '.join(f'{name} {found[name]} times' for name in missing)}")
    return [f"* {CELL} of the input stage study, {fingers(first)} a side", *changed]


def config_lines(first, folder, spice_table):
    """A signoff configuration with the variant drawn in folder as its only cell."""
    where = project_path(folder)
    return [
        f"# {CELL} with {fingers(first)}, extracted on its own",
        f"include = {toml_value(LIMITS_INCLUDE)}",
        f"name = {toml_value('buf_study.' + variant_name(first))}",
        "",
        "[library]",
        f"cells = {toml_value([CELL])}",
        f"layout = {toml_value(where + '/{cell}.gds')}",
        f"schematic = {toml_value(where + '/{cell}.spice')}",
        "",
        "[spice]",
        *(f"{key} = {toml_value(value)}" for key, value in spice_table.items()),
        "",
    ]


def draw_layout(first, folder):
    """Draw the variant and write its GDS; returns the sites, width and height of the cell."""
    import gdstk

    from .layout.cells import draw_buf_8

    try:
        canvas = draw_buf_8(first=first)
    except ValueError as error:
        raise StudyError(f"{variant_name(first)}: {error}") from error
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    library.write_gds(str(pathlib.Path(folder) / f"{CELL}.gds"))
    return {"sites": canvas.sites, "width_um": canvas.width, "height_um": canvas.height,
            "area_um2": round(canvas.width * canvas.height, 6)}


def prepare_variant(first, out, spice_table):
    """Draw the variant, and write its schematic and configuration, into an emptied folder of its own."""
    folder = variant_folder(out, first)

    # start empty, so that no earlier extraction is read as this one's
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    size = draw_layout(first, folder)
    (folder / f"{CELL}.spice").write_text("\n".join(schematic_lines(first)) + "\n")
    (folder / "signoff.toml").write_text("\n".join(config_lines(first, folder, spice_table)))
    return size


# Extraction


def extract_command(folder, cell=CELL):
    folder = pathlib.Path(folder)
    return ["signoff", "extract", project_path(folder / "signoff.toml"), cell,
            "--to", project_path(folder / "extracted"), "--out", project_path(folder / "signoff"), "-j", "1"]


def extract_layout(first, out):
    """Extract the variant with signoff into its folder; returns the netlist's path and the wall seconds."""
    folder = variant_folder(out, first)
    command = extract_command(folder)
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise StudyError("signoff is not on PATH") from error
    seconds = time.monotonic() - started

    # keep signoff's output beside the layout, and quote its last line on a failure
    output = result.stdout + result.stderr
    (folder / "extract.log").write_text(f"{shlex.join(command)}\n{output}")
    last = next((line.strip() for line in reversed(output.splitlines()) if line.strip()), "no output")
    if result.returncode != 0:
        raise StudyError(f"{variant_name(first)}: signoff extract exited with {result.returncode}: {last}")
    path = extracted_path(out, first)
    netlist_text(path, first)
    return path, seconds


def netlist_text(path, first):
    """An extracted netlist of the cell, checked for its ports and for first fingers a side on A."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"{path} is missing: no extracted netlist of {CELL}")
    text = path.read_text()
    if not text.startswith(EXTRACT_HEADER):
        raise StudyError(f"{path} was not written by signoff extract")

    # check the subcircuit line and its end
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    if len(heads) != 1 or [word.upper() for word in heads[0][1:]] != [CELL.upper(), *PORTS]:
        raise StudyError(f"{path}: expected one .subckt {CELL} {' '.join(PORTS)}")
    if not re.search(rf"^\.ends\b", text, re.IGNORECASE | re.MULTILINE):
        raise StudyError(f"{path}: the subcircuit has no .ends")

    # count the fingers on A and on the inner node, with any multiplier
    on_input, others = 0, 0
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0][:1] not in "Xx":
            continue
        if len(words) < 6:
            raise StudyError(f"{path}:{number}: not a device line: {line.strip()!r}")
        multiplier = next((word.split("=", 1)[1] for word in words[6:] if word.lower().startswith("m=")), "1")
        try:
            count = int(float(multiplier))
        except ValueError as error:
            raise StudyError(f"{path}:{number}: unreadable multiplier {multiplier!r}") from error
        if words[2].upper() == "A":
            on_input += count
        else:
            others += count
    if on_input != 2 * first or others != 2 * OUTPUT_FINGERS:
        raise StudyError(f"{path}: {on_input} fingers on A and {others} others, not {2 * first} and"
                         f" {2 * OUTPUT_FINGERS} of a variant with {fingers(first)}")
    return text


def extract_all(firsts, out, jobs):
    """Extract every variant on jobs threads; the first failure stops the rest."""
    seconds = {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {pool.submit(extract_layout, first, out): first for first in firsts}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            first = futures[future]
            path, taken = future.result()
            seconds[first] = taken
            print(f"[{done}/{len(firsts)}] extracted {variant_name(first)} in {taken:.1f} s into"
                  f" {project_path(path)}", flush=True)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return seconds


# FO4 bench


def timing(corner_name):
    """Lead, input ramp, slot, stop and largest step (s) of the bench at one corner."""
    if corner_name not in SCALES:
        raise StudyError(f"no time scale for the corner {corner_name!r}")
    scale = SCALES[corner_name]
    lead, ramp, slot = LEAD_SCALES * scale, RAMP_SCALES * scale, SLOT_SCALES * scale
    return {"lead": lead, "ramp": ramp, "slot": slot, "stop": lead + 2 * slot, "step": scale / STEPS_PER_SCALE}


def deck_text(netlist, corner, title):
    """The FO4 deck at one corner around the given netlist of the cell."""
    times = timing(corner.name)
    lead, ramp, slot, vdd = times["lead"], times["ramp"], times["slot"], corner.vdd
    instance = "0 0 vpwr vpwr"
    lines = [
        f"{title} at {corner.name}",
        *spice.corner_header(corner.process, corner.temp),
        netlist.rstrip(),
        f"vpwr vpwr 0 {vdd:g}",
        f"vin in 0 pwl(0 0 {lead:.6e} 0 {lead + ramp:.6e} {vdd:g} {lead + slot:.6e} {vdd:g}"
        f" {lead + slot + ramp:.6e} 0)",
        f"xfirst in {instance} a {CELL}",
        f"xdut a {instance} x {CELL}",
        *(f"xside{index} a {instance} s{index} {CELL}" for index in range(FANOUT - 1)),
        *(f"xload{index} x {instance} y{index} {CELL}" for index in range(FANOUT)),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"tran {times['step']:.6e} {times['stop']:.6e} 0 {times['step']:.6e}",
        f"wrdata {WAVE} v(a) v(x) v(vpwr)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def measure(time_points, a, x, vdd):
    """FO4 figures (ns) of the device under test from its input a and output x.

    Each output edge must cross its thresholds once within its own slot, and the output must be back on its
    rail (within edge.RAIL_SHARE of VDD) before the next input edge and at the end.
    """
    try:
        found = edge.edges(time_points, a, x, vdd)

        # read the input transitions, split where the input leaves VPWR
        start, end = time_points[0], time_points[-1]
        low, high = edge.SLEW_LOW * vdd, edge.SLEW_HIGH * vdd
        falling_at = [at for at, rising in edge.crossings(time_points, a, edge.DELAY_POINT * vdd) if not rising][0]
        turn = edge.leaves_rail(time_points, a, vdd, vdd, falling_at)
        inputs = {}
        for name, rising, begin, stop in (("rise", True, start, turn), ("fall", False, turn, end)):
            what = f"the input's {name} edge"
            first = edge.one_crossing(time_points, a, low if rising else high, rising, begin, stop, what)
            second = edge.one_crossing(time_points, a, high if rising else low, rising, begin, stop, what)
            inputs[name] = second - first
    except edge.EdgeError as error:
        raise StudyError(str(error)) from error

    rise, fall = found["rise"], found["fall"]
    if not (rise["delay"] > 0 and fall["delay"] > 0):
        raise StudyError(f"a delay is not positive: t_PLH {rise['delay']:.6g} s, t_PHL {fall['delay']:.6g} s")
    return {
        "t_plh_ns": rise["delay"] * 1e9,
        "t_phl_ns": fall["delay"] * 1e9,
        "fo4_delay_ns": (rise["delay"] + fall["delay"]) / 2 * 1e9,
        "rise_transition_ns": rise["transition"] * 1e9,
        "fall_transition_ns": fall["transition"] * 1e9,
        "input_rise_ns": inputs["rise"] * 1e9,
        "input_fall_ns": inputs["fall"] * 1e9,
    }


def read_figures(folder, corner):
    """The figures of the wave file in folder, which must have run at the corner's VDD."""
    path = pathlib.Path(folder) / WAVE
    try:
        time_points, a, x, vdd = edge.read_wave(path)
    except edge.EdgeError as error:
        raise StudyError(str(error)) from error
    if abs(vdd - corner.vdd) > 1e-9:
        raise StudyError(f"{path}: the bench ran at {vdd:g} V, not at {corner.vdd:g} V")
    try:
        found = measure(time_points, a, x, vdd)
    except StudyError as error:
        raise StudyError(f"{path}: {error}") from error
    found["points"] = len(time_points)
    return found


def run_fo4(netlist, corner, folder, title=f"FO4 bench of {CELL}"):
    """Run the FO4 bench on the netlist's text at one corner in folder; returns the figures and CPU seconds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # clear an old wave, so that a run that writes none fails
    (folder / WAVE).unlink(missing_ok=True)
    _, seconds = spice.run_timed(deck_text(netlist, corner, title), folder, "fo4")
    return read_figures(folder, corner), seconds


# Pick


def pick(variants, corner=DELAY_CORNER, sites=KIT_SITES):
    """The input fingers of the least FO4 delay at the corner among variants that fit in the sites.

    variants is a list of {"first": k, "sites": n, "corners": {corner: figures}}. Equal delays go to the
    fewer input fingers, which load the driver less.
    """
    if not variants:
        raise StudyError("no variants to pick from")

    # check every variant, so that a missing figure fails whatever the pick
    delays = {}
    for entry in variants:
        first = entry.get("first")
        if not isinstance(first, int) or isinstance(first, bool) or first < 1:
            raise StudyError(f"input fingers must be a whole number of 1 or more, got {first!r}")
        if first in delays:
            raise StudyError(f"{variant_name(first)} is given twice")
        if not isinstance(entry.get("sites"), int) or entry["sites"] < 1:
            raise StudyError(f"{variant_name(first)}: sites must be a whole number, got {entry.get('sites')!r}")
        figures = entry.get("corners", {}).get(corner)
        if figures is None:
            raise StudyError(f"{variant_name(first)}: no figures at {corner}")
        delay = figures.get("fo4_delay_ns")
        if not isinstance(delay, (int, float)) or not math.isfinite(delay) or delay <= 0:
            raise StudyError(f"{variant_name(first)}: FO4 delay at {corner} is {delay!r}, not a positive number")
        delays[first] = delay

    # keep the variants that fit, and take the least delay
    fitting = [entry["first"] for entry in variants if entry["sites"] <= sites]
    if not fitting:
        raise StudyError(f"no variant fits in {sites} sites")
    chosen = min(fitting, key=lambda first: (delays[first], first))
    return {"first": chosen, "fo4_delay_ns": delays[chosen], "corner": corner, "fitting": sorted(fitting)}


# Study


def run_parallel(work, run, jobs, results, cpu):
    """Run every (first, corner) of work on jobs threads into results and cpu; the first failure stops the rest."""
    print(f"{'':9s}{'variant':9s} {'corner':15s} {'t_PLH ns':>10s} {'t_PHL ns':>10s} {'FO4 ns':>10s}"
          f" {'rise ns':>10s} {'fall ns':>10s} {'in rise':>10s} {'in fall':>10s} {'points':>7s}", flush=True)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {pool.submit(run, first, corner): (first, corner) for first, corner in work}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            first, corner = futures[future]
            try:
                found, seconds = future.result()
            except (spice.SpiceError, StudyError) as error:
                raise StudyError(f"{variant_name(first)} at {corner.name}: {error}") from error
            results[first][corner.name] = found
            cpu.append(seconds)
            print(f"[{done:2d}/{len(work)}] {variant_name(first):9s} {corner.name:15s}"
                  + "".join(f" {found[name]:10.4g}" for name in FIGURES) + f" {found['points']:7d}", flush=True)
    finally:
        # let the running ngspice processes finish, and start no more
        pool.shutdown(wait=True, cancel_futures=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def study(out, jobs, firsts=None, corners=spice.CORNERS):
    """Draw, extract and run every variant at every corner, and pick one."""
    drawable, chosen_first = generator_fingers()
    firsts = tuple(drawable if firsts is None else firsts)
    out = pathlib.Path(out)
    spice_table = spice_settings()
    before = (fingerprint(LIBRARY_NETLIST), fingerprint(LIBRARY_LAYOUT))
    started = time.monotonic()

    # draw in this process, because the generator loads the technology once
    print(f"drawing {len(firsts)} variants of {CELL} into {project_path(out)}", flush=True)
    sizes = {}
    for first in firsts:
        sizes[first] = prepare_variant(first, out, spice_table)
        size = sizes[first]
        print(f"  {variant_name(first)}: {size['sites']} sites, {size['area_um2']:.4f} um^2; wrote its GDS,"
              f" schematic and signoff.toml", flush=True)
    drawn = time.monotonic()

    # extract each variant into its own folder, never into the library's
    print(f"extracting {len(firsts)} variants with signoff on {jobs} jobs", flush=True)
    extract_cpu = children_cpu()
    extract_seconds = extract_all(firsts, out, jobs)
    extract_cpu = children_cpu() - extract_cpu
    if (fingerprint(LIBRARY_NETLIST), fingerprint(LIBRARY_LAYOUT)) != before:
        raise StudyError(f"{project_path(LIBRARY_NETLIST)} or {project_path(LIBRARY_LAYOUT)} changed while the"
                         f" variants were extracted")
    netlists = {first: netlist_text(extracted_path(out, first), first) for first in firsts}
    extracted = time.monotonic()

    # run the FO4 bench on every extracted netlist at every corner
    work = [(first, corner) for first in firsts for corner in corners]
    results = {first: {} for first in firsts}
    cpu = []
    print(f"running {len(work)} FO4 benches on {jobs} jobs", flush=True)
    run_parallel(work, lambda first, corner: run_fo4(
        netlists[first], corner, variant_folder(out, first) / corner.name,
        f"FO4 bench of {CELL} with {fingers(first)}"), jobs, results, cpu)

    # pick at harvester-slow
    variants = [{"first": first, **sizes[first], "extract_seconds": extract_seconds[first],
                 "extracted": project_path(extracted_path(out, first)),
                 "corners": {corner.name: results[first][corner.name] for corner in corners}}
                for first in firsts]
    chosen = pick(variants)
    finished = time.monotonic()
    return {
        "cell": CELL,
        "corners": {corner.name: {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                                  **timing(corner.name)} for corner in corners},
        "kit_sites": KIT_SITES,
        "variants": variants,
        "pick": chosen,
        "chosen_in_layout": chosen_first,
        "pick_is_chosen": chosen["first"] == chosen_first,
        "runs": len(work),
        "jobs": jobs,
        "ngspice_cpu_seconds": sum(cpu),
        "extract_cpu_seconds": extract_cpu,
        "draw_seconds": drawn - started,
        "extract_wall_seconds": extracted - drawn,
        "bench_wall_seconds": finished - extracted,
        "wall_seconds": finished - started,
    }


# Reports


def summary_lines(report):
    lines = [f"{'variant':9s} {'sites':>5s} {'area um^2':>9s}  "
             + "  ".join(f"{'FO4 ns ' + SHORT.get(name, name):>13s}" for name in report["corners"])
             + "  " + "  ".join(f"{'rise/fall ns ' + SHORT.get(name, name):>21s}" for name in report["corners"])]
    for entry in report["variants"]:
        corners = entry["corners"]
        mark = "  picked" if entry["first"] == report["pick"]["first"] else ""
        lines.append(
            f"{variant_name(entry['first']):9s} {entry['sites']:5d} {entry['area_um2']:9.4f}  "
            + "  ".join(f"{corners[name]['fo4_delay_ns']:13.4g}" for name in report["corners"]) + "  "
            + "  ".join(f"{transitions(corners[name]):>21s}" for name in report["corners"]) + mark)
    return lines


def transitions(figures):
    return f"{nanoseconds(figures['rise_transition_ns'])} / {nanoseconds(figures['fall_transition_ns'])}"


def table_lines(report):
    """The generated table of doc/buf_8_stages_table.rst."""
    names = list(report["corners"])
    chosen = report["pick"]["first"]
    lines = [
        f".. Generated by {report['command']}",
        f".. at commit {report['commit']} on {report['date']}; do not edit.",
        "",
    ]
    lines += textwrap.wrap(
        f"Every variant is drawn by draw_buf_8, extracted with signoff and run in the FO4 bench. FO4 delay is the"
        f" mean of t_PLH and t_PHL, and the output transitions run from 20% to 80% of VDD. The pick is the least"
        f" FO4 delay at {DELAY_CORNER} among the variants that fit in {report['kit_sites']} sites.", 100)
    lines.append("")
    header = ("input fingers", "sites", "area (um^2)",
              *(f"FO4 {SHORT.get(name, name)} (ns)" for name in names),
              *(f"rise / fall {SHORT.get(name, name)} (ns)" for name in names), "verdict")
    rows = []
    for entry in report["variants"]:
        corners = entry["corners"]
        verdict = "picked" if entry["first"] == chosen else (
            "slower" if entry["sites"] <= report["kit_sites"] else "too wide")
        rows.append((entry["first"], entry["sites"], f"{entry['area_um2']:.4f}",
                     *(nanoseconds(corners[name]["fo4_delay_ns"]) for name in names),
                     *(transitions(corners[name]) for name in names), verdict))
    lines += rst_table(header, rows)

    # list every edge of every run
    lines.append("")
    lines += textwrap.wrap("You can find each edge of every run in the following table, with the input transitions"
                           " that the first copy gives the device under test.", 100)
    lines.append("")
    header = ("input fingers", "corner", "t_PLH (ns)", "t_PHL (ns)", "FO4 (ns)", "rise (ns)", "fall (ns)",
              "input rise (ns)", "input fall (ns)")
    rows = []
    for entry in report["variants"]:
        for name in names:
            figures = entry["corners"][name]
            rows.append((entry["first"], name, *(nanoseconds(figures[figure]) for figure in FIGURES)))
    lines += rst_table(header, rows)
    lines.append("")
    lines += textwrap.wrap(
        f"The study took {report['runs']} ngspice runs with {report['ngspice_cpu_seconds']:.0f} s of ngspice CPU"
        f" time and {report['extract_cpu_seconds']:.0f} s of extraction CPU time, in {report['total_wall_seconds']:.0f}"
        f" s on {report['jobs']} jobs.", 100)
    lines.append("")
    return lines


# Second calculation against the Liberty


def liberty_delays(library_path, input_rise, input_fall, cell=CELL, fanout=FANOUT):
    """cell_rise and cell_fall (s) of the cell's arc at the given input transitions (s) and fanout copies of pin A."""
    try:
        library = kit_figures.read_library(library_path)
        group = library.cell(cell)
        load = fanout * kit_figures.pin_capacitance(library, group, cell, "A")
        arcs = kit_figures.read_arcs(library, group, cell, "combinational")
        if len(arcs) != 1:
            raise StudyError(f"{library_path}: {cell} has {len(arcs)} combinational arcs, not one")
        tables = arcs[0].tables
        return {"load": load,
                "cell_rise": kit_figures.interpolate(tables["cell_rise"], input_rise, load),
                "cell_fall": kit_figures.interpolate(tables["cell_fall"], input_fall, load)}
    except kit_figures.FiguresError as error:
        raise StudyError(str(error)) from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.buf_study",
                                     description=f"Input stage study of {CELL}")
    parser.add_argument("--out", default="build/study/buf_8", help="output folder (default build/study/buf_8)")
    parser.add_argument("--jobs", type=int, default=3, help="extractions and ngspice runs at once (default 3)")
    parser.add_argument("--table", help="also write the generated table for the documentation to this file")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")

    command = "python -m rugged_swing.buf_study " + shlex.join(sys.argv[1:] if argv is None else argv)
    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.monotonic()
    commit = revision()
    try:
        report = study(arguments.out, arguments.jobs)
    except (StudyError, spice.SpiceError) as error:
        print(f"error: buffer input stage study: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    report = {"command": command, "commit": commit, "date": started.isoformat(timespec="seconds"),
              "total_wall_seconds": time.monotonic() - clock,
              "total_cpu_seconds": own.ru_utime + own.ru_stime + children_cpu(), **report}

    # write the results, then print them
    out = pathlib.Path(arguments.out)
    path = out / "buf_study.json"
    path.write_text(json.dumps(report, indent=2) + "\n")
    print()
    for line in summary_lines(report):
        print(line)
    chosen = report["pick"]
    print(f"pick: {fingers(chosen['first'])}, FO4 delay {chosen['fo4_delay_ns']:.4g} ns at {DELAY_CORNER}")
    print(f"the pick {'equals' if report['pick_is_chosen'] else 'differs from'} BUF_8_CHOSEN"
          f" ({report['chosen_in_layout']})")
    print(f"drawing {report['draw_seconds']:.1f} s, extraction {report['extract_wall_seconds']:.1f} s wall"
          f" ({report['extract_cpu_seconds']:.1f} CPU-s), benches {report['bench_wall_seconds']:.1f} s wall"
          f" ({report['ngspice_cpu_seconds']:.1f} ngspice CPU-s)")
    print(f"whole study {report['total_wall_seconds']:.1f} s wall, {report['total_cpu_seconds']:.1f} CPU-s on"
          f" {report['jobs']} jobs; wrote {path}")
    if arguments.table:
        pathlib.Path(arguments.table).write_text("\n".join(table_lines(report)))
        print(f"wrote {arguments.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
