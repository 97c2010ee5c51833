# Clock buffer device study
import argparse
import concurrent.futures
import dataclasses
import datetime
import json
import math
import os
import pathlib
import shlex
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib

from . import edge, edge_bench, spice
from .schmitt_study import LIMITS, StudyError, load_rows, margins, misses, positive

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "edge_clkbuf_8.sp"
EXTRACTED = ROOT / "build" / "extracted"
CELL = "rulv_clkbuf_8"
BENCH_NAME = "edge_clkbuf_8"
DRIVER = "rulv_buf_2"
LOAD = "rulv_inv_1"

PAIRS = {
    "logic": ("nfet_01v8_lvt", "pfet_01v8"),
    "tracking": ("nfet_01v8", "pfet_01v8_hvt"),
}
UNIT_WIDTH = 0.42
UNIT_LENGTH = 0.15
OUTPUT_N = 8

# P/N finger ratios of each stage, and N fingers of the first stage (stage ratios 8 to 1.33)
RATIOS = {
    "logic": (0.5, 0.625, 0.75, 0.875, 1.0, 1.25, 1.5),
    "tracking": (1.0, 1.5, 2.0, 3.0, 6.0),
}
FIRST_N = (1, 2, 3, 4, 6)

# a double-height cell of 8 sites holds two bodies of 7 gate columns a side
DRAWABLE_FINGERS = 14

CORNER_NAMES = tuple(corner.name for corner in spice.CORNERS)
DELAY_CORNER = "harvester-slow"

# the post-layout pick recorded in doc/clkbuf_devices.rst, with which the tests compare the drawn cell
CHOSEN = "logic-3:3-8:8"

# fingers that rugged_swing.layout.cells.draw_clkbuf_8 can draw, with first-stage P equal to N
LAYOUT_PAIR = "logic"
LAYOUT_FIRST = (2, 3, 4)
LAYOUT_OUTPUT_P = (7, 8)

LIBRARY_CONFIG = ROOT / "signoff" / "rulv.toml"
LIMITS_INCLUDE = "signoff/rulv.limits.toml"
JOINED = ("VGND",)
INNER_NET = "mid"
WIRED_NETS = ("A", INNER_NET, "X")
EXTRACT_SECONDS = 600


@dataclasses.dataclass(frozen=True)
class Candidate:
    pair: str
    first_n: int
    first_p: int
    output_p: int

    @property
    def output_n(self):
        return OUTPUT_N

    @property
    def n_flavour(self):
        return PAIRS[self.pair][0]

    @property
    def p_flavour(self):
        return PAIRS[self.pair][1]

    @property
    def name(self):
        return f"{self.pair}-{self.first_n}:{self.first_p}-{self.output_n}:{self.output_p}"

    @property
    def stage_ratio(self):
        return self.output_n / self.first_n

    @property
    def first_ratio(self):
        return self.first_p / self.first_n

    @property
    def output_ratio(self):
        return self.output_p / self.output_n

    @property
    def n_fingers(self):
        return self.first_n + self.output_n

    @property
    def p_fingers(self):
        return self.first_p + self.output_p


def drawable(candidate, limit=DRAWABLE_FINGERS):
    return candidate.n_fingers <= limit and candidate.p_fingers <= limit


def whole_fingers(ratio, n_fingers):
    # round half up, and keep at least one finger
    return max(1, math.floor(ratio * n_fingers + 0.5))


def grid(pairs=PAIRS, ratios=RATIOS, first_ns=FIRST_N):
    """Every pair with each stage's P/N ratio and each first stage, once per distinct set of fingers."""
    found = {}
    for pair in pairs:
        for first_n in first_ns:
            for first_ratio in ratios[pair]:
                for output_ratio in ratios[pair]:
                    candidate = Candidate(pair, first_n, whole_fingers(first_ratio, first_n),
                                          whole_fingers(output_ratio, OUTPUT_N))
                    found.setdefault(candidate.name, candidate)
    return tuple(found.values())


CANDIDATES = grid()


def candidate_named(name, candidates=CANDIDATES):
    for candidate in candidates:
        if candidate.name == name:
            return candidate
    raise StudyError(f"no candidate named {name!r}")


def cell_lines(candidate, inner="n1"):
    """The candidate as a schematic rulv_clkbuf_8, one device line per stage and side."""
    n_model = f"sky130_fd_pr__{candidate.n_flavour} w={UNIT_WIDTH:g} l={UNIT_LENGTH:g}"
    p_model = f"sky130_fd_pr__{candidate.p_flavour} w={UNIT_WIDTH:g} l={UNIT_LENGTH:g}"
    return [
        f"* {CELL} candidate {candidate.name}",
        f".subckt {CELL} A VGND VNB VPB VPWR X",
        f"XN0 {inner} A VGND VNB {n_model} m={candidate.first_n}",
        f"XP0 {inner} A VPWR VPB {p_model} m={candidate.first_p}",
        f"XN1 X {inner} VGND VNB {n_model} m={candidate.output_n}",
        f"XP1 X {inner} VPWR VPB {p_model} m={candidate.output_p}",
        f".ends {CELL}",
    ]


def support_texts(folder=EXTRACTED):
    """The extracted driver and load cells that the bench instantiates beside the candidate."""
    texts = []
    for name in (DRIVER, LOAD):
        path = pathlib.Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise StudyError(f"{path} is missing: run make extract first")
        texts.append(path.read_text())
    return texts


def run_candidate(candidate, corner, out, supports):
    """The bench's figures of one candidate at one corner, with the ngspice CPU seconds."""
    folder = pathlib.Path(out) / candidate.name / corner.name
    return bench_figures(supports + ["\n".join(cell_lines(candidate))], corner, folder)


def bench_figures(texts, corner, folder):
    """Run the bench on the given cells at one corner in folder, and return its figures with the CPU seconds."""
    seconds = edge_bench.run_texts(texts, BENCH, corner, folder)

    # check the supply that ran, then read the figures as the bench's post script does
    try:
        vdd = edge.read_wave(folder / edge.WAVE)[3]
        if abs(vdd - corner.vdd) > 1e-9:
            raise StudyError(f"{folder}: the bench ran at {vdd:g} V, not at {corner.vdd:g} V")
        return edge.read_figures(folder), seconds
    except edge.EdgeError as error:
        raise StudyError(str(error)) from error


def mean_delay(figures):
    return (figures["t_plh_ns"] + figures["t_phl_ns"]) / 2


def pick(candidates, rows, corners=CORNER_NAMES, delay_corner=DELAY_CORNER,
         nobody="no candidate is both admissible and drawable"):
    """The least mean delay at the delay corner among candidates that are admissible and drawable.

    candidates maps a name to {"corners": {corner: figures}, "drawable": bool}.
    """
    if not candidates:
        raise StudyError("no candidates to pick from")
    if delay_corner not in corners:
        raise StudyError(f"the delay corner {delay_corner} is not among the corners judged")

    # check every candidate, so that a missing figure fails whatever the pick
    delays = {}
    for name, entry in candidates.items():
        corner_figures = entry.get("corners", {})
        misses(corner_figures, rows, corners)
        figures = corner_figures[delay_corner]
        for figure in ("t_plh_ns", "t_phl_ns"):
            positive(figures.get(figure), f"{figure} at {delay_corner}", name)
        if not isinstance(entry.get("drawable"), bool):
            raise StudyError(f"{name}: drawable must be true or false, got {entry.get('drawable')!r}")
        delays[name] = mean_delay(figures)

    # admit, then keep the drawable ones
    admissible = sorted(name for name, entry in candidates.items() if not misses(entry["corners"], rows, corners))
    kept = [name for name in admissible if candidates[name]["drawable"]]
    if not kept:
        raise StudyError(f"{nobody} ({len(admissible)} admissible)")

    # a tie in delay falls to the name, so that input order never matters
    chosen = min(kept, key=lambda name: (delays[name], name))
    return {"name": chosen, "mean_delay_ns": delays[chosen], "admissible": admissible, "admissible_drawable": kept}


def run_line(candidate, corner, result):
    return (
        f"{candidate.name:18s} {corner.name:15s} {result['t_plh_ns']:11.4g} {result['t_phl_ns']:11.4g}"
        f" {result['rise_transition_ns']:11.4g} {result['fall_transition_ns']:11.4g}"
        f" {result['delay_skew_pct']:7.2f} {result['transition_ratio']:6.2f}"
    )


def verdict(entry):
    if entry["admissible"]:
        return "admissible" + ("" if entry["drawable"] else ", not drawable")
    return "misses " + ", ".join(
        f"{miss['figure']} at {miss['corner']} ({miss['value']:.2f})" for miss in entry["misses"]
    )


def summary_lines(report):
    lines = [
        f"{'candidate':18s} {'N':>3s} {'P':>3s} {'draw':>4s}  {'skew % typ/slow/fast':>20s}"
        f"  {'tr. ratio typ/slow/fast':>23s}  {'slow delay ns':>13s}  verdict"
    ]
    for name, entry in report["candidates"].items():
        skews = "/".join(f"{entry['corners'][corner]['delay_skew_pct']:.1f}" for corner in CORNER_NAMES)
        ratios = "/".join(f"{entry['corners'][corner]['transition_ratio']:.2f}" for corner in CORNER_NAMES)
        lines.append(
            f"{name:18s} {entry['n_fingers']:3d} {entry['p_fingers']:3d} {'yes' if entry['drawable'] else 'no':>4s}"
            f"  {skews:>20s}  {ratios:>23s}  {entry['mean_delay_slow_ns']:13.1f}  {verdict(entry)}"
        )
    return lines


def run_parallel(work, run, jobs, results, cpu, stage=""):
    """Run every (candidate, corner) of work on jobs threads into results and cpu; the first failure stops the rest."""
    print(
        f"{'':10s}{'candidate':18s} {'corner':15s} {'t_PLH ns':>11s} {'t_PHL ns':>11s} {'rise ns':>11s}"
        f" {'fall ns':>11s} {'skew %':>7s} {'ratio':>6s}",
        flush=True,
    )
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {pool.submit(run, candidate, corner): (candidate, corner) for candidate, corner in work}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            candidate, corner = futures[future]
            try:
                result, seconds = future.result()
            except (spice.SpiceError, edge_bench.BenchError, StudyError) as error:
                raise StudyError(f"{stage}{candidate.name} at {corner.name}: {error}") from error
            results[candidate.name][corner.name] = result
            cpu[corner.name].append(seconds)
            print(f"[{done:4d}/{len(work)}] " + run_line(candidate, corner, result), flush=True)
    finally:
        # let the running ngspice processes finish, and start no more
        pool.shutdown(wait=True, cancel_futures=True)


def study(out, jobs, candidates=CANDIDATES, corners=spice.CORNERS, rows=None, extracted=EXTRACTED):
    """Run every candidate at every corner, pick one and return the report; a failed run stops the rest."""
    rows = load_rows(LIMITS, CELL, BENCH_NAME, edge.FIGURES) if rows is None else rows
    supports = support_texts(extracted)
    out = pathlib.Path(out)
    work = [(candidate, corner) for candidate in candidates for corner in corners]
    results = {candidate.name: {} for candidate in candidates}
    cpu = {corner.name: [] for corner in corners}
    started = time.monotonic()

    print(f"running {len(work)} runs of {len(candidates)} candidates on {jobs} jobs into {out}", flush=True)
    run_parallel(work, lambda candidate, corner: run_candidate(candidate, corner, out, supports), jobs, results, cpu)

    # judge and pick
    corner_names = tuple(corner.name for corner in corners)
    chosen = pick(
        {candidate.name: {"corners": results[candidate.name], "drawable": drawable(candidate)}
         for candidate in candidates},
        rows,
        corner_names,
    )
    report_candidates = {}
    for candidate in candidates:
        figures = results[candidate.name]
        missed = misses(figures, rows, corner_names)
        report_candidates[candidate.name] = {
            "pair": candidate.pair,
            "n_flavour": candidate.n_flavour,
            "p_flavour": candidate.p_flavour,
            "first_n": candidate.first_n,
            "first_p": candidate.first_p,
            "output_n": candidate.output_n,
            "output_p": candidate.output_p,
            "stage_ratio": candidate.stage_ratio,
            "first_pn_ratio": candidate.first_ratio,
            "output_pn_ratio": candidate.output_ratio,
            "n_fingers": candidate.n_fingers,
            "p_fingers": candidate.p_fingers,
            "drawable": drawable(candidate),
            "corners": figures,
            "mean_delay_slow_ns": mean_delay(figures[DELAY_CORNER]),
            "admissible": not missed,
            "misses": missed,
        }
    chosen["margins"] = margins(results[chosen["name"]], rows, corner_names)

    return {
        "cell": CELL,
        "bench": str(BENCH.relative_to(ROOT)),
        "rows": [dataclasses.asdict(row) for row in rows],
        "corners": {corner.name: dataclasses.asdict(corner) for corner in corners},
        "drawable_fingers": DRAWABLE_FINGERS,
        "runs": len(work),
        "jobs": jobs,
        "ngspice_cpu_seconds": sum(sum(seconds) for seconds in cpu.values()),
        "cpu_seconds_per_run": {name: {"mean": sum(seconds) / len(seconds), "max": max(seconds)}
                                for name, seconds in cpu.items() if seconds},
        "wall_seconds": time.monotonic() - started,
        "candidates": report_candidates,
        "pick": chosen,
    }


# Post-layout stage


def drawn_by_generator(candidate):
    return (candidate.pair == LAYOUT_PAIR and candidate.first_p == candidate.first_n
            and candidate.first_n in LAYOUT_FIRST and candidate.output_p in LAYOUT_OUTPUT_P)


LAYOUT_CANDIDATES = tuple(candidate for candidate in CANDIDATES if drawn_by_generator(candidate))


def layout_folder(out, candidate):
    return pathlib.Path(out) / "layout" / candidate.name


def extracted_path(out, candidate):
    return layout_folder(out, candidate) / "extracted" / f"{CELL}.spice"


def project_path(path):
    """A path as signoff reads it, from the project's root where it lies below it."""
    path = pathlib.Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else path.as_posix()


def toml_value(value):
    # a JSON string, number or list of them is also TOML
    return json.dumps(value)


def spice_settings(config=LIBRARY_CONFIG):
    """The library's [spice] table, which the variants' configurations repeat."""
    try:
        return tomllib.loads(pathlib.Path(config).read_text())["spice"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise StudyError(f"{config}: cannot read its [spice] table ({error!r})") from error


def config_lines(candidate, folder, spice_table):
    """A signoff configuration of the variant drawn in folder, as the only cell of its library.

    It has no extracted key, because signoff reads that file as the project's own extraction of the
    cell instead of writing it. signoff extract --to puts the netlist into the folder instead.
    """
    where = project_path(folder)
    return [
        f"# {CELL} {candidate.name} of the clock buffer study, extracted on its own",
        f"include = {toml_value(LIMITS_INCLUDE)}",
        f"name = {toml_value('clkbuf_study.' + candidate.name.replace(':', '-'))}",
        "",
        "[library]",
        f"cells = {toml_value([CELL])}",
        f"layout = {toml_value(where + '/{cell}.gds')}",
        f"schematic = {toml_value(where + '/{cell}.spice')}",
        "",
        "# double height on unithddbl: VGND on both outer rails, which the row joins",
        "[[cell]]",
        f"name = {toml_value(CELL)}",
        f"joined = {toml_value(list(JOINED))}",
        "",
        "[spice]",
        *(f"{key} = {toml_value(value)}" for key, value in spice_table.items()),
        "",
    ]


def draw_layout(candidate, folder):
    """Draw the variant with the cell's own generator and write it as GDS, as python -m rugged_swing.layout does."""
    if not drawn_by_generator(candidate):
        raise StudyError(f"{candidate.name}: draw_clkbuf_8 draws {LAYOUT_PAIR} candidates with first-stage P equal"
                         f" to N, of {LAYOUT_FIRST} fingers, and {LAYOUT_OUTPUT_P} output P fingers")

    # import the generator here, because it loads the technology
    import gdstk

    from .layout.cells import draw_clkbuf_8

    try:
        canvas = draw_clkbuf_8(first_fingers=candidate.first_n, output_p=candidate.output_p)
    except ValueError as error:
        raise StudyError(f"{candidate.name}: {error}") from error
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    path = pathlib.Path(folder) / f"{CELL}.gds"
    library.write_gds(str(path))
    return path


def prepare_variant(candidate, out, spice_table):
    """Draw the variant, and write its schematic and signoff configuration beside the layout."""
    folder = layout_folder(out, candidate)

    # start empty, so that no earlier extraction or run is read as this one's
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    draw_layout(candidate, folder)
    (folder / f"{CELL}.spice").write_text("\n".join(cell_lines(candidate, inner=INNER_NET)) + "\n")
    (folder / "signoff.toml").write_text("\n".join(config_lines(candidate, folder, spice_table)))
    return folder


def extract_command(candidate, out):
    folder = layout_folder(out, candidate)
    return ["signoff", "extract", project_path(folder / "signoff.toml"), CELL,
            "--to", project_path(folder / "extracted"), "--out", project_path(folder / "signoff"), "-j", "1"]


def extract_layout(candidate, out):
    """Extract the variant with signoff into its own folder, and return the netlist's path with the seconds taken."""
    folder = layout_folder(out, candidate)
    target = extracted_path(out, candidate)
    command = extract_command(candidate, out)
    started = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=EXTRACT_SECONDS)
    except FileNotFoundError as error:
        raise StudyError("signoff is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise StudyError(f"{candidate.name}: signoff extract ran past {EXTRACT_SECONDS} s") from error
    seconds = time.monotonic() - started

    # keep signoff's words beside the layout, and quote its last line on a failure
    output = result.stdout + result.stderr
    (folder / "extract.log").write_text(f"{shlex.join(command)}\n{output}")
    last = next((line.strip() for line in reversed(output.splitlines()) if line.strip()), "no output")
    if result.returncode != 0:
        raise StudyError(f"{candidate.name}: signoff extract exited with {result.returncode}: {last}")
    extracted_text(candidate, out)
    return target, seconds


def extracted_text(candidate, out):
    """The variant's extracted netlist, which must be one that signoff wrote."""
    path = extracted_path(out, candidate)
    if not path.is_file():
        raise StudyError(f"{path} is missing: the extraction of {candidate.name} wrote no netlist")
    text = path.read_text()
    if not text.startswith(f"* {CELL}, extracted by"):
        raise StudyError(f"{path} was not written by signoff extract")
    return text


def wiring_ff(text, nets=WIRED_NETS):
    """The extracted wiring capacitance on each of the given nets, to all others, in fF."""
    totals = {net: 0.0 for net in nets}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0][:1] in "Cc":
            continue
        try:
            farads = float(words[3])
        except ValueError as error:
            raise StudyError(f"unreadable capacitor line {line!r}") from error
        for net in {*words[1:3]} & {*nets}:
            totals[net] += farads * 1e15
    return totals


def fingerprint(path):
    """Size, time and contents of a file that the stage must leave alone, or None where there is none."""
    path = pathlib.Path(path)
    if not path.exists():
        return None
    status = path.stat()
    return status.st_size, status.st_mtime_ns, path.read_bytes()


def run_layout(candidate, corner, out, supports):
    """The bench's figures of one variant's extracted netlist at one corner, with the ngspice CPU seconds."""
    folder = layout_folder(out, candidate) / corner.name
    return bench_figures(supports + [extracted_text(candidate, out)], corner, folder)


def layout_pick(variants, rows, corners=CORNER_NAMES):
    """The least mean delay at harvester-slow among the drawn variants whose extracted layout meets every row.

    variants maps a name to {corner: figures} of the extracted layout.
    """
    return pick({name: {"corners": figures, "drawable": True} for name, figures in variants.items()}, rows, corners,
                nobody="no drawn variant meets both rows at every corner once extracted")


def extract_all(candidates, out, jobs):
    """Extract every variant on jobs threads; the first failure stops the rest."""
    seconds = {}
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {pool.submit(extract_layout, candidate, out): candidate for candidate in candidates}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            candidate = futures[future]
            path, taken = future.result()
            seconds[candidate.name] = taken
            print(f"[{done:4d}/{len(candidates)}] extracted {candidate.name} in {taken:.1f} s into"
                  f" {project_path(path)}", flush=True)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return seconds


def layout_study(out, jobs, candidates=LAYOUT_CANDIDATES, corners=spice.CORNERS, rows=None, extracted=EXTRACTED):
    """Draw, extract and run every variant that the generator draws, and pick among the extracted layouts."""
    rows = load_rows(LIMITS, CELL, BENCH_NAME, edge.FIGURES) if rows is None else rows
    if not candidates:
        raise StudyError("no drawn variants to run")
    supports = support_texts(extracted)
    spice_table = spice_settings()
    out = pathlib.Path(out)
    library_netlist = pathlib.Path(extracted) / f"{CELL}.spice"
    before = fingerprint(library_netlist)
    started = time.monotonic()

    # draw in this process, because the generator loads the technology once
    print(f"drawing {len(candidates)} variants of {CELL} into {out / 'layout'}", flush=True)
    for candidate in candidates:
        folder = prepare_variant(candidate, out, spice_table)
        print(f"  {candidate.name}: wrote {project_path(folder / (CELL + '.gds'))}, its schematic and"
              f" signoff.toml", flush=True)
    drawn = time.monotonic()

    # extract each variant into its own folder, never into the library's
    print(f"extracting {len(candidates)} variants with signoff on {jobs} jobs", flush=True)
    extract_seconds = extract_all(candidates, out, jobs)
    if fingerprint(library_netlist) != before:
        raise StudyError(f"{library_netlist} changed while the variants were extracted")
    extracted_at = time.monotonic()

    # run the bench on every extracted netlist at every corner
    work = [(candidate, corner) for candidate in candidates for corner in corners]
    results = {candidate.name: {} for candidate in candidates}
    cpu = {corner.name: [] for corner in corners}
    print(f"running {len(work)} runs of {len(candidates)} extracted variants on {jobs} jobs", flush=True)
    run_parallel(work, lambda candidate, corner: run_layout(candidate, corner, out, supports), jobs, results, cpu,
                 stage="extracted ")

    # judge and pick
    corner_names = tuple(corner.name for corner in corners)
    chosen = layout_pick(results, rows, corner_names)
    chosen["margins"] = margins(results[chosen["name"]], rows, corner_names)
    variants = {}
    for candidate in candidates:
        figures = results[candidate.name]
        missed = misses(figures, rows, corner_names)
        variants[candidate.name] = {
            "first_fingers": candidate.first_n,
            "output_p": candidate.output_p,
            "folder": project_path(layout_folder(out, candidate)),
            "extracted": project_path(extracted_path(out, candidate)),
            "wiring_ff": wiring_ff(extracted_text(candidate, out)),
            "extract_seconds": extract_seconds[candidate.name],
            "corners": figures,
            "mean_delay_slow_ns": mean_delay(figures[DELAY_CORNER]),
            "admissible": not missed,
            "misses": missed,
        }
    finished = time.monotonic()

    return {
        "variants": variants,
        "pick": chosen,
        "runs": len(work),
        "ngspice_cpu_seconds": sum(sum(seconds) for seconds in cpu.values()),
        "draw_seconds": drawn - started,
        "extract_wall_seconds": extracted_at - drawn,
        "wall_seconds": finished - started,
    }


def layout_summary_lines(report):
    layout = report["layout"]
    lines = [
        f"{'drawn variant':18s} {'mid fF':>6s} {'X fF':>5s}  {'skew % typ/slow/fast':>20s}"
        f"  {'tr. ratio typ/slow/fast':>23s}  {'slow delay ns':>13s}  {'vs sch.':>7s}  verdict"
    ]
    for name, entry in layout["variants"].items():
        skews = "/".join(f"{entry['corners'][corner]['delay_skew_pct']:.1f}" for corner in CORNER_NAMES)
        ratios = "/".join(f"{entry['corners'][corner]['transition_ratio']:.2f}" for corner in CORNER_NAMES)
        lines.append(
            f"{name:18s} {entry['wiring_ff'][INNER_NET]:6.2f} {entry['wiring_ff']['X']:5.2f}  {skews:>20s}"
            f"  {ratios:>23s}  {entry['mean_delay_slow_ns']:13.1f}  {slower_pct(report, name):+6.1f}%"
            f"  {verdict(dict(entry, drawable=True))}"
        )
    return lines


def slower_pct(report, name):
    """How much longer the extracted variant's mean delay at harvester-slow is than its schematic's, in %."""
    if name not in report["candidates"]:
        raise StudyError(f"{name} was drawn but not run as a schematic")
    schematic = report["candidates"][name]["mean_delay_slow_ns"]
    return 100 * (report["layout"]["variants"][name]["mean_delay_slow_ns"] / schematic - 1)


# Generated table for the documentation


def revision():
    """The checkout's commit, marked where the working tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git checkout)"
    return f"{commit} with uncommitted changes" if changed else commit


def rst_table(header, rows):
    """A simple reStructuredText table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *(line(cells) for cells in rows), rule]


ROW_WORDS = {"delay_skew_pct": "skew", "transition_ratio": "ratio"}


def nanoseconds(value):
    # four digits, without an exponent for the slow corner's microseconds
    return f"{value:.0f}" if value >= 1000 else f"{value:.4g}"


SHORT = {"harvester-typ": "typ", "harvester-slow": "slow", "harvester-fast": "fast"}


def table_verdict(entry, chosen, label):
    if entry["admissible"]:
        return label if chosen else "admissible"
    return "misses " + ", ".join(f"{ROW_WORDS[miss['figure']]} at {SHORT[miss['corner']]}" for miss in entry["misses"])


def corner_table(figures):
    header = ("corner", "t_PLH (ns)", "t_PHL (ns)", "rise (ns)", "fall (ns)", "skew (%)", "transition ratio")
    rows = [
        (corner, *(nanoseconds(figures[corner][figure]) for figure in edge.DETAILS),
         f"{figures[corner]['delay_skew_pct']:.2f}", f"{figures[corner]['transition_ratio']:.2f}")
        for corner in CORNER_NAMES
    ]
    return rst_table(header, rows)


def table_lines(report):
    """The generated part of doc/clkbuf_devices.rst: every schematic candidate, every drawn variant and both picks."""
    corner_list = " / ".join(SHORT.get(name, name) for name in CORNER_NAMES)
    layout = report["layout"]
    lines = [
        f".. Generated by {report['command']}",
        f".. at commit {report['commit']} on {report['date']}; do not edit.",
        "",
        "Schematic figures of every candidate",
        "------------------------------------",
        "",
        *textwrap.wrap(f"Each candidate is named PAIR-N1:P1-N2:P2 by its first and output stage fingers. Figures"
                       f" are given as {corner_list}, and delays are the mean of t_PLH and t_PHL in ns.", 100),
        "",
    ]
    header = ("candidate", "N", "P", "drawable", "skew (%)", "transition ratio", "mean delay (ns)", "verdict")
    rows = []
    for name, entry in report["candidates"].items():
        corners = entry["corners"]
        rows.append((
            f"``{name}``",
            entry["n_fingers"],
            entry["p_fingers"],
            "yes" if entry["drawable"] else "no",
            " / ".join(f"{corners[corner]['delay_skew_pct']:.1f}" for corner in CORNER_NAMES),
            " / ".join(f"{corners[corner]['transition_ratio']:.2f}" for corner in CORNER_NAMES),
            " / ".join(nanoseconds(mean_delay(corners[corner])) for corner in CORNER_NAMES),
            table_verdict(entry, name == report["pick"]["name"], "schematic pick"),
        ))
    lines += rst_table(header, rows)

    # the schematic pick's figures at every corner
    chosen = report["pick"]["name"]
    entry = report["candidates"][chosen]
    lines += ["", "Schematic pick", "--------------", ""]
    lines += textwrap.wrap(
        f"``{chosen}``: {entry['first_n']} {entry['n_flavour']} and {entry['first_p']} {entry['p_flavour']} fingers in"
        f" the first stage, {entry['output_n']} and {entry['output_p']} in the output stage (P/N"
        f" {entry['first_pn_ratio']:.2f} and {entry['output_pn_ratio']:.2f}, stage ratio {entry['stage_ratio']:.2f},"
        f" {entry['n_fingers']} N and {entry['p_fingers']} P fingers).", 100)
    lines.append("")
    lines += corner_table(entry["corners"])
    lines.append("")
    lines += textwrap.wrap(
        f"{len(report['pick']['admissible'])} candidates are admissible, {len(report['pick']['admissible_drawable'])}"
        f" of them drawable. The schematic stage took {report['runs']} ngspice runs on {report['jobs']} jobs, with"
        f" {report['ngspice_cpu_seconds']:.0f} s of ngspice CPU time in {report['wall_seconds']:.0f} s.", 100)

    # every drawn variant, extracted
    lines += ["", "Post-layout figures of every drawn variant", "------------------------------------------", ""]
    lines += textwrap.wrap(
        f"Figures of the extracted layouts are given as {corner_list}. The wiring is the extracted capacitance on the"
        f" inner net ({INNER_NET}) and on X, and the last delay column compares the mean delay at"
        f" {DELAY_CORNER} with that of the same candidate's schematic.", 100)
    lines.append("")
    header = ("variant", "wiring mid / X (fF)", "skew (%)", "transition ratio", "mean delay (ns)",
              "against schematic", "verdict")
    rows = []
    for name, entry in layout["variants"].items():
        corners = entry["corners"]
        rows.append((
            f"``{name}``",
            f"{entry['wiring_ff'][INNER_NET]:.2f} / {entry['wiring_ff']['X']:.2f}",
            " / ".join(f"{corners[corner]['delay_skew_pct']:.1f}" for corner in CORNER_NAMES),
            " / ".join(f"{corners[corner]['transition_ratio']:.2f}" for corner in CORNER_NAMES),
            " / ".join(nanoseconds(mean_delay(corners[corner])) for corner in CORNER_NAMES),
            f"{slower_pct(report, name):+.1f} %",
            table_verdict(entry, name == layout["pick"]["name"], "chosen"),
        ))
    lines += rst_table(header, rows)

    # the post-layout pick's figures at every corner
    chosen = layout["pick"]["name"]
    entry = layout["variants"][chosen]
    lines += ["", "Post-layout pick", "----------------", ""]
    lines += textwrap.wrap(
        f"``{chosen}``, extracted from the layout that draw_clkbuf_8(first_fingers={entry['first_fingers']},"
        f" output_p={entry['output_p']}) draws. Its mean delay at {DELAY_CORNER} is"
        f" {nanoseconds(entry['mean_delay_slow_ns'])} ns.", 100)
    lines.append("")
    lines += corner_table(entry["corners"])
    lines.append("")
    lines += textwrap.wrap(
        f"{len(layout['pick']['admissible'])} of {len(layout['variants'])} drawn variants meet both rows once"
        f" extracted. The post-layout stage took {layout['runs']} ngspice runs, with"
        f" {layout['ngspice_cpu_seconds']:.0f} s of ngspice CPU time, in {layout['wall_seconds']:.0f} s including"
        f" {layout['draw_seconds']:.0f} s of drawing and {layout['extract_wall_seconds']:.0f} s of extraction.", 100)
    lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.clkbuf_study",
                                     description="Clock buffer device study")
    parser.add_argument("--out", default="build/study/clkbuf", help="output folder (default build/study/clkbuf)")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at once (default: cores)")
    parser.add_argument("--table", help="also write the generated table for the documentation to this file")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")

    command = "python -m rugged_swing.clkbuf_study " + shlex.join(sys.argv[1:] if argv is None else argv)
    started = datetime.datetime.now(datetime.timezone.utc)
    clock = time.monotonic()
    commit = revision()
    try:
        report = study(arguments.out, arguments.jobs)
        print(f"schematic stage done, its pick {report['pick']['name']}; now the drawn variants", flush=True)
        report["layout"] = layout_study(arguments.out, arguments.jobs)
        for name in report["layout"]["variants"]:
            report["layout"]["variants"][name]["slower_than_schematic_pct"] = slower_pct(report, name)
    except (StudyError, spice.SpiceError, edge_bench.BenchError) as error:
        print(f"error: clock buffer study: {error}", file=sys.stderr)
        return 1
    report = {"command": command, "commit": commit, "date": started.isoformat(timespec="seconds"),
              "chosen": report["layout"]["pick"]["name"], "total_wall_seconds": time.monotonic() - clock, **report}

    # write the results and the summary of the schematic stage
    out = pathlib.Path(arguments.out)
    (out / "study.json").write_text(json.dumps(report, indent=2) + "\n")
    print()
    for line in summary_lines(report):
        print(line)
    chosen = report["pick"]
    print(f"schematic pick: {chosen['name']}, mean delay {chosen['mean_delay_ns']:.1f} ns at {DELAY_CORNER}"
          f" ({len(chosen['admissible_drawable'])} admissible and drawable of {len(chosen['admissible'])} admissible)")
    for corner, figures in report["candidates"][chosen["name"]]["corners"].items():
        print(f"  {corner:15s} " + ", ".join(f"{name} {figures[name]:.4g}" for name in edge.FIGURES + edge.DETAILS))
    for corner, values in report["cpu_seconds_per_run"].items():
        print(f"  ngspice CPU per run at {corner}: mean {values['mean']:.2f} s, max {values['max']:.2f} s")
    print(
        f"schematic stage: {report['runs']} runs, ngspice CPU {report['ngspice_cpu_seconds']:.1f} s,"
        f" wall {report['wall_seconds']:.1f} s on {report['jobs']} jobs"
    )

    # then the post-layout stage and the final pick
    layout = report["layout"]
    print()
    for line in layout_summary_lines(report):
        print(line)
    chosen = layout["pick"]
    print(f"post-layout pick: {chosen['name']}, mean delay {chosen['mean_delay_ns']:.1f} ns at {DELAY_CORNER}"
          f" ({len(chosen['admissible'])} of {len(layout['variants'])} drawn variants meet both rows)")
    for corner, figures in layout["variants"][chosen["name"]]["corners"].items():
        print(f"  {corner:15s} " + ", ".join(f"{name} {figures[name]:.4g}" for name in edge.FIGURES + edge.DETAILS))
    print(
        f"post-layout stage: {layout['runs']} runs, ngspice CPU {layout['ngspice_cpu_seconds']:.1f} s, drawing"
        f" {layout['draw_seconds']:.1f} s, extraction {layout['extract_wall_seconds']:.1f} s,"
        f" wall {layout['wall_seconds']:.1f} s"
    )
    print(f"whole study {report['total_wall_seconds']:.1f} s; wrote {out / 'study.json'}")
    if arguments.table:
        pathlib.Path(arguments.table).write_text("\n".join(table_lines(report)))
        print(f"wrote {arguments.table}")
    if report["chosen"] != CHOSEN:
        print(f"note: the post-layout pick differs from CHOSEN ({CHOSEN}), which the documentation and tests follow")
    return 0


if __name__ == "__main__":
    sys.exit(main())
