# Clock buffer device study tests
import pathlib
import re
import shutil
import subprocess
import tomllib

import pytest

from rugged_swing import clkbuf_study, edge, edge_bench, spice
from rugged_swing.clkbuf_study import Candidate, StudyError
from rugged_swing.schmitt_study import Row

ROOT = pathlib.Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
ROWS = clkbuf_study.load_rows(clkbuf_study.LIMITS, clkbuf_study.CELL, clkbuf_study.BENCH_NAME, edge.FIGURES)
CORNERS = clkbuf_study.CORNER_NAMES
GOOD = {"delay_skew_pct": 4.0, "transition_ratio": 2.0, "t_plh_ns": 100.0, "t_phl_ns": 104.0,
        "rise_transition_ns": 80.0, "fall_transition_ns": 40.0}

# the study's and the bench's |t_PLH - t_PHL| must agree within this share of the bench's mean delay
GAP_AGREEMENT = 0.20


def planted(slow_delay, drawable=True, changes=None):
    """A candidate with good figures at every corner and the given mean delay at harvester-slow."""
    corners = {corner: dict(GOOD) for corner in CORNERS}
    corners["harvester-slow"].update(t_plh_ns=slow_delay - 2.0, t_phl_ns=slow_delay + 2.0)
    for corner, figures in (changes or {}).items():
        corners[corner].update(figures)
    return {"corners": corners, "drawable": drawable}


def both_orders(candidates):
    forward = dict(candidates)
    backward = dict(reversed(list(candidates.items())))
    assert list(forward) != list(backward)
    return forward, backward


# Rows and candidates


def test_rows_are_the_locked_ones():
    print("reading the locked rows of rulv_clkbuf_8")
    assert sorted(ROWS, key=lambda row: row.figure) == [
        Row("delay_skew_pct", "max", 10.0),
        Row("transition_ratio", "max", 3.0),
    ]


def test_rows_must_cover_both_figures(tmp_path):
    print("reading a limits file that lacks the transition row")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "skew"\nfigure = "edge_clkbuf_8.delay_skew_pct"\n'
                      'cell = "rulv_clkbuf_8"\nmax = 10\n')
    with pytest.raises(StudyError, match="expected one row"):
        clkbuf_study.load_rows(limits, clkbuf_study.CELL, clkbuf_study.BENCH_NAME, edge.FIGURES)


def test_grid_keeps_eight_output_fingers_and_distinct_names():
    print(f"checking the {len(clkbuf_study.CANDIDATES)} candidates")
    names = [candidate.name for candidate in clkbuf_study.CANDIDATES]
    assert len(names) == len(set(names))
    assert {candidate.output_n for candidate in clkbuf_study.CANDIDATES} == {8}
    assert {candidate.pair for candidate in clkbuf_study.CANDIDATES} == {"logic", "tracking"}
    assert {candidate.first_n for candidate in clkbuf_study.CANDIDATES} == set(clkbuf_study.FIRST_N)
    assert all(candidate.first_p >= 1 and candidate.output_p >= 1 for candidate in clkbuf_study.CANDIDATES)
    assert clkbuf_study.candidate_named(clkbuf_study.CHOSEN) in clkbuf_study.CANDIDATES

    # ratios of the balanced tracking pair and of the logic pair's geometric mean are on the grid
    assert Candidate("tracking", 1, 6, 48) in clkbuf_study.CANDIDATES
    assert Candidate("logic", 2, 2, 8) in clkbuf_study.CANDIDATES


def test_whole_fingers_round_half_up():
    print("rounding P fingers")
    assert [clkbuf_study.whole_fingers(ratio, 1) for ratio in (0.5, 0.625, 1.5)] == [1, 1, 2]
    assert [clkbuf_study.whole_fingers(ratio, 3) for ratio in (0.5, 0.875)] == [2, 3]
    assert clkbuf_study.whole_fingers(0.2, 2) == 1


def test_cell_lines_follow_the_fingers():
    print("writing the schematic of tracking-3:5-8:12")
    lines = clkbuf_study.cell_lines(Candidate("tracking", 3, 5, 12))
    assert lines[1] == ".subckt rulv_clkbuf_8 A VGND VNB VPB VPWR X"
    devices = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
    assert devices["XN0"][1:5] == ["n1", "A", "VGND", "VNB"] and devices["XN0"][-1] == "m=3"
    assert devices["XP0"][1:5] == ["n1", "A", "VPWR", "VPB"] and devices["XP0"][-1] == "m=5"
    assert devices["XN1"][1:5] == ["X", "n1", "VGND", "VNB"] and devices["XN1"][-1] == "m=8"
    assert devices["XP1"][1:5] == ["X", "n1", "VPWR", "VPB"] and devices["XP1"][-1] == "m=12"
    assert all(words[5] == "sky130_fd_pr__nfet_01v8" for name, words in devices.items() if name.startswith("XN"))
    assert all(words[5] == "sky130_fd_pr__pfet_01v8_hvt" for name, words in devices.items() if name.startswith("XP"))
    assert all("w=0.42" in words and "l=0.15" in words for words in devices.values())


# Drawable filter


@pytest.mark.parametrize("candidate, fits", [
    (Candidate("logic", 6, 5, 9), True),
    (Candidate("logic", 6, 6, 9), False),
    (Candidate("logic", 7, 1, 4), False),
    (Candidate("logic", 6, 1, 13), True),
    (Candidate("logic", 1, 1, 14), False),
], ids=["14-14", "14-15", "15-5", "14-14-wide", "9-15"])
def test_drawable_just_inside_and_outside(candidate, fits):
    print(f"{candidate.name}: {candidate.n_fingers} N and {candidate.p_fingers} P fingers")
    assert clkbuf_study.drawable(candidate) is fits


def test_pick_passes_over_a_faster_candidate_that_cannot_be_drawn():
    print("picking between a faster undrawable candidate and a slower drawable one")
    candidates = {"wide": planted(3000.0, drawable=False), "narrow": planted(3500.0)}
    for order in both_orders(candidates):
        chosen = clkbuf_study.pick(order, ROWS)
        assert chosen["name"] == "narrow"
        assert chosen["admissible"] == ["narrow", "wide"]
        assert chosen["admissible_drawable"] == ["narrow"]


# Admissibility


BOUNDARIES = [
    ("delay_skew_pct", 10.00, 10.01),
    ("transition_ratio", 3.00, 3.01),
]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("figure, held, missed", BOUNDARIES, ids=[case[0] for case in BOUNDARIES])
def test_one_row_missed_at_one_corner_is_not_admissible(figure, held, missed, corner):
    print(f"{figure} of {held} and {missed} at {corner}")
    inside = planted(3000.0, changes={corner: {figure: held - 0.01}})
    at_limit = planted(3000.0, changes={corner: {figure: held}})
    past = planted(3000.0, changes={corner: {figure: missed}})
    assert clkbuf_study.misses(inside["corners"], ROWS) == []
    assert clkbuf_study.misses(at_limit["corners"], ROWS) == []
    found = clkbuf_study.misses(past["corners"], ROWS)
    assert [(miss["corner"], miss["figure"]) for miss in found] == [(corner, figure)]
    assert found[0]["margin"] == pytest.approx(-0.01)

    # the faster candidate misses, so the slower one is picked
    candidates = {"fast": past, "slow": planted(3500.0)}
    for order in both_orders(candidates):
        assert clkbuf_study.pick(order, ROWS)["name"] == "slow"


# Pick


@pytest.mark.parametrize("first, second", [(3400.0, 3600.0), (3600.0, 3400.0)])
def test_unequal_delays_pick_the_least_in_both_orders(first, second):
    print(f"picking between mean delays of {first:g} ns and {second:g} ns")
    candidates = {"one": planted(first), "two": planted(second)}
    expected = "one" if first < second else "two"
    for order in both_orders(candidates):
        chosen = clkbuf_study.pick(order, ROWS)
        assert chosen["name"] == expected
        assert chosen["mean_delay_ns"] == pytest.approx(min(first, second))


def test_delay_is_read_at_harvester_slow_only():
    print("making the slower candidate at harvester-slow the faster one elsewhere")
    quick_elsewhere = planted(3600.0, changes={corner: {"t_plh_ns": 1.0, "t_phl_ns": 1.0}
                                               for corner in ("harvester-typ", "harvester-fast")})
    for order in both_orders({"quick_elsewhere": quick_elsewhere, "quick_slow": planted(3400.0)}):
        assert clkbuf_study.pick(order, ROWS)["name"] == "quick_slow"


def test_equal_delays_fall_to_the_name_in_both_orders():
    print("picking between equal mean delays")
    for order in both_orders({"b": planted(3500.0), "a": planted(3500.0)}):
        assert clkbuf_study.pick(order, ROWS)["name"] == "a"


def test_nobody_admissible_and_drawable_fails():
    print("picking among a skewed candidate and an undrawable one")
    candidates = {"skewed": planted(3000.0, changes={"harvester-typ": {"delay_skew_pct": 12.0}}),
                  "wide": planted(3000.0, drawable=False)}
    with pytest.raises(StudyError, match="no candidate is both admissible and drawable \\(1 admissible\\)"):
        clkbuf_study.pick(candidates, ROWS)


@pytest.mark.parametrize("change", [
    {"harvester-fast": {"transition_ratio": None}},
    {"harvester-slow": {"t_plh_ns": float("nan")}},
    {"harvester-slow": {"t_phl_ns": -5.0}},
], ids=["missing ratio", "nan delay", "negative delay"])
def test_missing_or_bad_figure_fails_the_pick(change):
    print(f"picking with {change}")
    candidates = {"bad": planted(3500.0, changes=change), "good": planted(3600.0)}
    with pytest.raises(StudyError):
        clkbuf_study.pick(candidates, ROWS)


def test_missing_corner_fails_the_pick():
    print("picking without figures at harvester-fast")
    entry = planted(3500.0)
    del entry["corners"]["harvester-fast"]
    with pytest.raises(StudyError, match="no figures at harvester-fast"):
        clkbuf_study.pick({"short": entry, "good": planted(3600.0)}, ROWS)


# Study on planted runs


def planted_run(candidate, corner, out, supports):
    # the more first-stage fingers, the quicker; logic-1 misses the skew row at harvester-typ
    delay = 4000.0 / candidate.first_n
    skew = 12.0 if candidate.first_n == 1 and corner.name == "harvester-typ" else 3.0
    return dict(GOOD, delay_skew_pct=skew, t_plh_ns=delay - 1, t_phl_ns=delay + 1), 0.5


def test_study_gathers_runs_and_picks(monkeypatch, tmp_path):
    print("running the study on planted runs of three candidates")
    monkeypatch.setattr(clkbuf_study, "run_candidate", planted_run)
    monkeypatch.setattr(clkbuf_study, "support_texts", lambda folder: ["driver", "load"])
    candidates = (Candidate("logic", 1, 1, 8), Candidate("logic", 2, 2, 7), Candidate("logic", 6, 9, 8))
    report = clkbuf_study.study(tmp_path, 2, candidates=candidates, rows=ROWS)
    plant_layout_stage(monkeypatch, {"logic-2:2-8:7": 2800.0})
    report["layout"] = clkbuf_study.layout_study(tmp_path, 2, candidates=candidates[1:2], rows=ROWS,
                                                 extracted=tmp_path / "library")
    assert report["runs"] == 9
    assert report["ngspice_cpu_seconds"] == pytest.approx(4.5)
    assert report["pick"]["name"] == "logic-2:2-8:7"
    assert report["pick"]["admissible"] == ["logic-2:2-8:7", "logic-6:9-8:8"]
    assert report["candidates"]["logic-6:9-8:8"]["drawable"] is False
    assert report["candidates"]["logic-1:1-8:8"]["misses"][0]["corner"] == "harvester-typ"
    assert report["pick"]["margins"]["harvester-slow"]["transition_ratio"] == pytest.approx(1.0)

    # the generated table names every candidate and the pick
    report.update(command="python -m rugged_swing.clkbuf_study", commit="abc1234", date="today")
    table = "\n".join(clkbuf_study.table_lines(report))
    assert table.startswith(".. Generated by python -m rugged_swing.clkbuf_study")
    assert "abc1234" in table
    assert re.search(r"``logic-2:2-8:7``.*schematic pick", table)
    assert re.search(r"``logic-1:1-8:8``.*misses skew at typ", table)
    assert re.search(r"``logic-6:9-8:8`` .* no .*admissible", table)

    # and the drawn variant, 40 % slower once extracted
    assert re.search(r"``logic-2:2-8:7`` +2.50 / 1.50 .*\+40.0 % +chosen", table)
    assert "Post-layout pick" in table


def test_study_stops_on_a_failed_run(monkeypatch, tmp_path):
    print("running the study on planted runs, one of which fails")

    def failing_run(candidate, corner, out, supports):
        if candidate.first_n == 2 and corner.name == "harvester-slow":
            raise StudyError("the output at the end is at 0.0300 V")
        return planted_run(candidate, corner, out, supports)

    monkeypatch.setattr(clkbuf_study, "run_candidate", failing_run)
    monkeypatch.setattr(clkbuf_study, "support_texts", lambda folder: ["driver", "load"])
    candidates = (Candidate("logic", 1, 1, 8), Candidate("logic", 2, 2, 7))
    with pytest.raises(StudyError, match="logic-2:2-8:7 at harvester-slow: the output at the end"):
        clkbuf_study.study(tmp_path, 2, candidates=candidates, rows=ROWS)


def test_missing_extracted_cells_fail_clearly(tmp_path):
    print("reading the driver and load from an empty folder")
    with pytest.raises(StudyError, match="rulv_buf_2.spice is missing: run make extract first"):
        clkbuf_study.support_texts(tmp_path)


@pytest.mark.parametrize("written, message", [
    (None, "no such waveform file"),
    (" time v(a) v(x) v(vpwr)\n 0 0 0 0.5\n 1e-9 0 0.0 0.5\n 2e-9 0 garbled 0.5\n 3e-9 0 0 0.5\n",
     "not a row of numbers"),
], ids=["missing", "garbled"])
def test_missing_or_garbled_bench_output_fails(monkeypatch, tmp_path, written, message):
    print(f"running a candidate whose bench writes {'nothing' if written is None else 'a garbled file'}")

    def fake_run(text, folder, name):
        if written is not None:
            (pathlib.Path(folder) / edge.WAVE).write_text(written)
        return "", 0.1

    monkeypatch.setattr(spice, "run_timed", fake_run)
    candidate = clkbuf_study.candidate_named(clkbuf_study.CHOSEN)
    with pytest.raises(StudyError, match=message):
        clkbuf_study.run_candidate(candidate, spice.corner("harvester-typ"), tmp_path, ["driver", "load"])


def test_wrong_supply_fails(monkeypatch, tmp_path):
    print("running a candidate whose bench ran at 0.5 V for harvester-slow")
    planted_wave = ROOT / "tests" / "cases" / "edge" / "planted" / edge.WAVE

    def fake_run(text, folder, name):
        (pathlib.Path(folder) / edge.WAVE).write_text(planted_wave.read_text().replace("4.000000000000000e-01",
                                                                                       "5.000000000000000e-01"))
        return "", 0.1

    monkeypatch.setattr(spice, "run_timed", fake_run)
    candidate = clkbuf_study.candidate_named(clkbuf_study.CHOSEN)
    with pytest.raises(StudyError, match="ran at 0.5 V, not at 0.4 V"):
        clkbuf_study.run_candidate(candidate, spice.corner("harvester-slow"), tmp_path, ["driver", "load"])


# Post-layout stage


EXTRACTED_TEXT = """* rulv_clkbuf_8, extracted by Magic
.subckt rulv_clkbuf_8 A VGND VNB VPB VPWR X
X0 X mid VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.0714 pd=0.76 as=0.0588 ps=0.7 w=0.42 l=0.15
Cw0 A mid 0.5e-15
Cw1 VNB mid 1.5e-15
Cw2 VGND X 1e-15
Cw3 X mid 0.5e-15
.ends rulv_clkbuf_8
"""


def plant_layout_stage(monkeypatch, delays, changes=None, extract=None):
    """Stand-ins for the drawing, the extraction and the bench, with the given mean delays at harvester-slow."""

    def draw(candidate, folder):
        path = pathlib.Path(folder) / f"{clkbuf_study.CELL}.gds"
        path.write_bytes(b"planted")
        return path

    def extracted(candidate, out):
        path = clkbuf_study.extracted_path(out, candidate)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(EXTRACTED_TEXT)
        return path, 0.1

    def run(candidate, corner, out, supports):
        figures = dict(GOOD)
        if corner.name == "harvester-slow":
            delay = delays[candidate.name]
            figures.update(t_plh_ns=delay - 2.0, t_phl_ns=delay + 2.0)
        figures.update((changes or {}).get(candidate.name, {}).get(corner.name, {}))
        return figures, 0.5

    monkeypatch.setattr(clkbuf_study, "draw_layout", draw)
    monkeypatch.setattr(clkbuf_study, "extract_layout", extract or extracted)
    monkeypatch.setattr(clkbuf_study, "run_layout", run)
    monkeypatch.setattr(clkbuf_study, "support_texts", lambda folder: ["driver", "load"])


def test_layout_candidates_are_the_ones_the_generator_draws():
    from rugged_swing.layout.cells import draw_clkbuf_8

    names = [candidate.name for candidate in clkbuf_study.LAYOUT_CANDIDATES]
    print(f"drawn variants: {', '.join(names)}")
    assert names == ["logic-2:2-8:7", "logic-2:2-8:8", "logic-3:3-8:7", "logic-3:3-8:8", "logic-4:4-8:7",
                     "logic-4:4-8:8"]

    # the generator turns down every other logic candidate with equal first-stage fingers before it draws
    others = [candidate for candidate in clkbuf_study.CANDIDATES if candidate.pair == "logic"
              and candidate.first_n == candidate.first_p and candidate not in clkbuf_study.LAYOUT_CANDIDATES]
    print(f"checking that draw_clkbuf_8 refuses {len(others)} other candidates")
    assert others
    for candidate in others:
        with pytest.raises(ValueError):
            draw_clkbuf_8(first_fingers=candidate.first_n, output_p=candidate.output_p)


def test_cell_schematic_has_exactly_the_chosen_fingers():
    chosen = clkbuf_study.candidate_named(clkbuf_study.CHOSEN)
    path = ROOT / "cells" / clkbuf_study.CELL / f"{clkbuf_study.CELL}.spice"
    print(f"comparing {path.relative_to(ROOT)} with {chosen.name}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    devices = {line.split()[0]: line.split() for line in lines if line.upper().startswith("X")}
    assert sorted(devices) == ["XN0", "XN1", "XP0", "XP1"]
    fingers = {name: [word for word in words if word.startswith("m=")] for name, words in devices.items()}
    assert fingers == {"XN0": [f"m={chosen.first_n}"], "XP0": [f"m={chosen.first_p}"],
                       "XN1": [f"m={chosen.output_n}"], "XP1": [f"m={chosen.output_p}"]}
    assert clkbuf_study.drawn_by_generator(chosen)

    # the variant's schematic in the study is the cell's own, apart from the title
    assert lines == clkbuf_study.cell_lines(chosen, inner=clkbuf_study.INNER_NET)[1:]


def test_config_writer_keys_and_paths():
    candidate = clkbuf_study.candidate_named("logic-2:2-8:7")
    folder = ROOT / "build" / "study" / "clkbuf" / "layout" / candidate.name
    library = tomllib.loads((ROOT / "signoff" / "rulv.toml").read_text())
    print(f"writing the configuration of {candidate.name}")
    config = tomllib.loads("\n".join(clkbuf_study.config_lines(candidate, folder, clkbuf_study.spice_settings())))
    assert sorted(config) == ["cell", "include", "library", "name", "spice"]
    assert config["include"] == "signoff/rulv.limits.toml"
    assert re.fullmatch(r"\w[\w.+-]*", config["name"])

    # the variant's files, from the project's root; no extracted key, which signoff would read as an input
    where = "build/study/clkbuf/layout/logic-2:2-8:7"
    assert config["library"] == {"cells": ["rulv_clkbuf_8"], "layout": f"{where}/{{cell}}.gds",
                                 "schematic": f"{where}/{{cell}}.spice"}
    assert config["cell"] == [{"name": "rulv_clkbuf_8", "joined": ["VGND"]}]
    assert config["spice"] == library["spice"]
    assert [cell["joined"] for cell in library["cell"] if cell["name"] == "rulv_clkbuf_8"] == [["VGND"]]


def test_config_outside_the_project_takes_absolute_paths(tmp_path):
    candidate = clkbuf_study.candidate_named("logic-4:4-8:8")
    print(f"writing the configuration of {candidate.name} into {tmp_path}")
    config = tomllib.loads("\n".join(clkbuf_study.config_lines(candidate, tmp_path, {"options": "gmin=1e-16"})))
    assert config["library"]["layout"] == f"{tmp_path.resolve().as_posix()}/{{cell}}.gds"
    assert config["spice"] == {"options": "gmin=1e-16"}


def test_signoff_reads_the_written_config(tmp_path):
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH, and the post-layout stage extracts with it")
    candidate = clkbuf_study.candidate_named("logic-3:3-8:8")
    path = tmp_path / "signoff.toml"
    path.write_text("\n".join(clkbuf_study.config_lines(candidate, tmp_path, clkbuf_study.spice_settings())))
    print(f"signoff validate {path}")
    result = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0


def test_extraction_goes_to_the_variant_folder(monkeypatch, tmp_path):
    candidate = clkbuf_study.candidate_named("logic-3:3-8:7")
    folder = clkbuf_study.layout_folder(tmp_path, candidate)
    folder.mkdir(parents=True)
    seen = {}

    def fake_run(command, cwd, **keywords):
        seen.update(command=command, cwd=cwd)
        target = pathlib.Path(command[command.index("--to") + 1]) / "rulv_clkbuf_8.spice"
        target.parent.mkdir(parents=True)
        target.write_text(EXTRACTED_TEXT)
        return subprocess.CompletedProcess(command, 0, f"wrote {target}\n", "")

    print(f"extracting {candidate.name} with a planted signoff")
    monkeypatch.setattr(subprocess, "run", fake_run)
    path, _ = clkbuf_study.extract_layout(candidate, tmp_path)
    assert path == folder / "extracted" / "rulv_clkbuf_8.spice"
    command = seen["command"]
    assert command[:4] == ["signoff", "extract", f"{folder.as_posix()}/signoff.toml", "rulv_clkbuf_8"]
    assert command[command.index("--to") + 1] == f"{folder.as_posix()}/extracted"
    assert command[command.index("--out") + 1] == f"{folder.as_posix()}/signoff"
    assert not any("build/extracted" in word for word in command)
    assert seen["cwd"] == clkbuf_study.ROOT
    assert "wrote" in (folder / "extract.log").read_text()


@pytest.mark.parametrize("status, written, message", [
    (1, False, "signoff extract exited with 1: FAIL  rulv_clkbuf_8: the layout does not match the schematic"),
    (0, False, "rulv_clkbuf_8.spice is missing: the extraction of logic-3:3-8:7 wrote no netlist"),
    (0, True, "was not written by signoff extract"),
], ids=["signoff fails", "no netlist", "foreign netlist"])
def test_failed_extraction_fails_clearly(monkeypatch, tmp_path, status, written, message):
    candidate = clkbuf_study.candidate_named("logic-3:3-8:7")
    clkbuf_study.layout_folder(tmp_path, candidate).mkdir(parents=True)

    def fake_run(command, cwd, **keywords):
        if written:
            target = pathlib.Path(command[command.index("--to") + 1]) / "rulv_clkbuf_8.spice"
            target.parent.mkdir(parents=True)
            target.write_text("* rulv_clkbuf_8 schematic\n")
        return subprocess.CompletedProcess(command, status, "FAIL  rulv_clkbuf_8: the layout does not match the"
                                           " schematic: XP1 is pfet_01v8 W=3.36\n", "")

    print(f"extracting with a planted signoff that exits with {status}")
    monkeypatch.setattr(subprocess, "run", fake_run)
    with pytest.raises(StudyError, match=re.escape(message)):
        clkbuf_study.extract_layout(candidate, tmp_path)


def test_missing_extracted_netlist_fails_the_bench(tmp_path):
    candidate = clkbuf_study.candidate_named("logic-2:2-8:8")
    print(f"running the bench on {candidate.name} with no extracted netlist")
    with pytest.raises(StudyError, match="rulv_clkbuf_8.spice is missing: the extraction of logic-2:2-8:8"):
        clkbuf_study.run_layout(candidate, spice.corner("harvester-typ"), tmp_path, ["driver", "load"])


def test_wiring_is_summed_for_each_net():
    print("summing planted capacitors")
    wiring = clkbuf_study.wiring_ff(EXTRACTED_TEXT)
    assert wiring == pytest.approx({"A": 0.5, "mid": 2.5, "X": 1.5})


@pytest.mark.parametrize("first, second", [(3400.0, 3600.0), (3600.0, 3400.0)])
def test_layout_pick_takes_the_least_delay_in_both_orders(first, second):
    print(f"picking between extracted mean delays of {first:g} ns and {second:g} ns")
    variants = {"one": planted(first)["corners"], "two": planted(second)["corners"]}
    for order in both_orders(variants):
        chosen = clkbuf_study.layout_pick(order, ROWS)
        assert chosen["name"] == ("one" if first < second else "two")
        assert chosen["mean_delay_ns"] == pytest.approx(min(first, second))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("figure, held, missed", BOUNDARIES, ids=[case[0] for case in BOUNDARIES])
def test_variant_just_past_a_row_after_layout_is_dropped(monkeypatch, tmp_path, figure, held, missed, corner):
    print(f"logic-2:2-8:7 is faster but has {figure} {missed} at {corner} once extracted")
    plant_layout_stage(monkeypatch, {"logic-2:2-8:7": 3000.0, "logic-3:3-8:8": 3500.0},
                       changes={"logic-2:2-8:7": {corner: {figure: missed}}})
    candidates = (clkbuf_study.candidate_named("logic-2:2-8:7"), clkbuf_study.candidate_named("logic-3:3-8:8"))
    layout = clkbuf_study.layout_study(tmp_path, 2, candidates=candidates, rows=ROWS, extracted=tmp_path / "library")
    assert layout["pick"]["name"] == "logic-3:3-8:8"
    assert layout["pick"]["admissible"] == ["logic-3:3-8:8"]
    found = layout["variants"]["logic-2:2-8:7"]["misses"]
    assert [(miss["corner"], miss["figure"], miss["value"]) for miss in found] == [(corner, figure, missed)]

    # just at the row, it is kept and picked
    plant_layout_stage(monkeypatch, {"logic-2:2-8:7": 3000.0, "logic-3:3-8:8": 3500.0},
                       changes={"logic-2:2-8:7": {corner: {figure: held}}})
    layout = clkbuf_study.layout_study(tmp_path, 2, candidates=candidates, rows=ROWS, extracted=tmp_path / "library")
    assert layout["pick"]["name"] == "logic-2:2-8:7"


def test_layout_study_writes_each_variant_in_its_folder(monkeypatch, tmp_path):
    print("running the post-layout stage on planted extractions and runs")
    plant_layout_stage(monkeypatch, {"logic-3:3-8:7": 3300.0, "logic-3:3-8:8": 3200.0})
    candidates = (clkbuf_study.candidate_named("logic-3:3-8:7"), clkbuf_study.candidate_named("logic-3:3-8:8"))
    layout = clkbuf_study.layout_study(tmp_path, 2, candidates=candidates, rows=ROWS, extracted=tmp_path / "library")
    assert layout["runs"] == 6
    assert layout["ngspice_cpu_seconds"] == pytest.approx(3.0)
    assert layout["pick"]["name"] == "logic-3:3-8:8"
    for candidate in candidates:
        folder = tmp_path / "layout" / candidate.name
        assert sorted(path.name for path in folder.iterdir()) == ["extracted", "rulv_clkbuf_8.gds",
                                                                 "rulv_clkbuf_8.spice", "signoff.toml"]
        schematic = (folder / "rulv_clkbuf_8.spice").read_text().splitlines()
        assert schematic == clkbuf_study.cell_lines(candidate, inner="mid")
        assert layout["variants"][candidate.name]["wiring_ff"]["mid"] == pytest.approx(2.5)


def test_layout_study_stops_on_a_failed_extraction(monkeypatch, tmp_path):
    print("running the post-layout stage with an extraction that fails")

    def failing(candidate, out):
        raise StudyError(f"{candidate.name}: signoff extract exited with 1: FAIL  rulv_clkbuf_8: no labels")

    plant_layout_stage(monkeypatch, {}, extract=failing)
    with pytest.raises(StudyError, match="logic-2:2-8:8: signoff extract exited with 1"):
        clkbuf_study.layout_study(tmp_path, 2, candidates=(clkbuf_study.candidate_named("logic-2:2-8:8"),),
                                  rows=ROWS, extracted=tmp_path / "library")


def test_layout_study_stops_on_a_failed_bench(monkeypatch, tmp_path):
    print("running the post-layout stage with a bench run that fails")
    plant_layout_stage(monkeypatch, {"logic-2:2-8:8": 3000.0})

    def failing(candidate, corner, out, supports):
        raise spice.SpiceError("ngspice exited with 1: timestep too small")

    monkeypatch.setattr(clkbuf_study, "run_layout", failing)
    with pytest.raises(StudyError, match="extracted logic-2:2-8:8 at harvester-.*: ngspice exited with 1"):
        clkbuf_study.layout_study(tmp_path, 2, candidates=(clkbuf_study.candidate_named("logic-2:2-8:8"),),
                                  rows=ROWS, extracted=tmp_path / "library")


def test_layout_study_leaves_the_library_netlist_alone(monkeypatch, tmp_path):
    library = tmp_path / "library"
    library.mkdir()
    (library / "rulv_clkbuf_8.spice").write_text(EXTRACTED_TEXT)
    print(f"running the post-layout stage with an extraction that writes {library / 'rulv_clkbuf_8.spice'}")

    def overwriting(candidate, out):
        (library / "rulv_clkbuf_8.spice").write_text(EXTRACTED_TEXT + "* again\n")
        path = clkbuf_study.extracted_path(out, candidate)
        path.parent.mkdir(parents=True)
        path.write_text(EXTRACTED_TEXT)
        return path, 0.1

    plant_layout_stage(monkeypatch, {"logic-2:2-8:8": 3000.0}, extract=overwriting)
    with pytest.raises(StudyError, match="rulv_clkbuf_8.spice changed while the variants were extracted"):
        clkbuf_study.layout_study(tmp_path / "out", 2, candidates=(clkbuf_study.candidate_named("logic-2:2-8:8"),),
                                  rows=ROWS, extracted=library)


def test_nobody_meeting_the_rows_after_layout_fails(monkeypatch, tmp_path):
    print("running the post-layout stage where every variant misses the skew row at harvester-slow")
    plant_layout_stage(monkeypatch, {"logic-2:2-8:7": 3000.0},
                       changes={"logic-2:2-8:7": {"harvester-slow": {"delay_skew_pct": 15.4}}})
    with pytest.raises(StudyError, match="no drawn variant meets both rows at every corner once extracted"):
        clkbuf_study.layout_study(tmp_path, 2, candidates=(clkbuf_study.candidate_named("logic-2:2-8:7"),),
                                  rows=ROWS, extracted=tmp_path / "library")


def test_drawing_refuses_a_variant_the_generator_cannot_draw(tmp_path):
    print("drawing logic-3:2-8:8, whose first stage has fewer P than N fingers")
    with pytest.raises(StudyError, match="draw_clkbuf_8 draws logic candidates with first-stage P equal to N"):
        clkbuf_study.draw_layout(Candidate("logic", 3, 2, 8), tmp_path)


# Runs of the chosen candidate


def ngspice_meas(corner):
    """Lines that make ngspice measure the bench's delays and transitions itself, by linear interpolation."""
    half, low, high = 0.5 * corner.vdd, 0.2 * corner.vdd, 0.8 * corner.vdd
    return [
        f"meas tran meas_plh trig v(a) val={half:g} rise=1 targ v(x) val={half:g} rise=1",
        f"meas tran meas_phl trig v(a) val={half:g} fall=1 targ v(x) val={half:g} fall=1",
        f"meas tran meas_rise trig v(x) val={low:g} rise=1 targ v(x) val={high:g} rise=1",
        f"meas tran meas_fall trig v(x) val={high:g} fall=1 targ v(x) val={low:g} fall=1",
    ]


@pytest.mark.sim
def test_post_script_agrees_with_ngspice_meas(tmp_path):
    corner = spice.corner("harvester-slow")
    print(f"running {clkbuf_study.CHOSEN} at {corner.name} with ngspice's own measurements")
    text = edge_bench.compose(clkbuf_study.support_texts() + ["\n".join(clkbuf_study.cell_lines(
        clkbuf_study.candidate_named(clkbuf_study.CHOSEN)))], corner, clkbuf_study.BENCH)
    lines = text.splitlines()
    index = lines.index(f"wrdata {edge.WAVE} v(a) v(x) v(vpwr)")
    output = spice.run("\n".join(lines[:index] + ngspice_meas(corner) + lines[index:]) + "\n", tmp_path, "bench")
    measured = spice.parse_values(output, ["meas_plh", "meas_phl", "meas_rise", "meas_fall"])
    found = edge.read_figures(tmp_path)
    print(f"post script {found}, ngspice {measured}")
    for ours, theirs in (("t_plh_ns", "meas_plh"), ("t_phl_ns", "meas_phl"), ("rise_transition_ns", "meas_rise"),
                         ("fall_transition_ns", "meas_fall")):
        assert found[ours] == pytest.approx(measured[theirs] * 1e9, rel=0.01)


def gap_disagreement(study, bench):
    """How far the study's |t_PLH - t_PHL| lies from the bench's, as a share of the bench's mean delay."""
    study_gap = abs(study["t_plh_ns"] - study["t_phl_ns"])
    bench_gap = abs(bench["t_plh_ns"] - bench["t_phl_ns"])
    return abs(study_gap - bench_gap) / ((bench["t_plh_ns"] + bench["t_phl_ns"]) / 2)


def test_gap_disagreement_catches_a_doubled_or_swapped_gap():
    print("comparing planted gaps of t_PLH and t_PHL")
    bench = {"t_plh_ns": 3600.0, "t_phl_ns": 3400.0}
    assert gap_disagreement(dict(bench), bench) == 0
    assert gap_disagreement({"t_plh_ns": 3400.0, "t_phl_ns": 3600.0}, bench) == 0
    assert gap_disagreement({"t_plh_ns": 3600.0, "t_phl_ns": 2700.0}, bench) == pytest.approx(700 / 3500)
    assert gap_disagreement({"t_plh_ns": 3600.0, "t_phl_ns": 2650.0}, bench) > GAP_AGREEMENT


@pytest.mark.sim
def test_study_skew_against_the_signoff_bench(tmp_path):
    extracted = EXTRACTED / "rulv_clkbuf_8.spice"
    if not extracted.is_file():
        pytest.fail(f"{extracted} is missing: make extract writes it once rulv_clkbuf_8 is drawn, and this test then"
                    f" compares the extracted cell with the study's pick {clkbuf_study.CHOSEN}")
    corner = spice.corner("harvester-slow")
    candidate = clkbuf_study.candidate_named(clkbuf_study.CHOSEN)

    # the study's schematic, then the extracted cell through the bench as signoff runs it
    print(f"running the study's {candidate.name} at {corner.name}", flush=True)
    study, _ = clkbuf_study.run_candidate(candidate, corner, tmp_path / "study", clkbuf_study.support_texts())
    print(f"running the bench on {extracted} at {corner.name}", flush=True)
    netlists = [EXTRACTED / f"{clkbuf_study.DRIVER}.spice", EXTRACTED / f"{clkbuf_study.LOAD}.spice", extracted]
    bench = edge_bench.measure(netlists, clkbuf_study.BENCH, corner, tmp_path / "bench")

    share = gap_disagreement(study, bench)
    print(f"study t_PLH {study['t_plh_ns']:.1f} ns, t_PHL {study['t_phl_ns']:.1f} ns; bench t_PLH"
          f" {bench['t_plh_ns']:.1f} ns, t_PHL {bench['t_phl_ns']:.1f} ns; gaps differ by {share:.1%} of the mean")
    assert share <= GAP_AGREEMENT
