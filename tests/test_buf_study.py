# Buffer input stage study tests
import math
import pathlib
import re
import subprocess
import tomllib

import pytest

from rugged_swing import buf_study, edge, spice
from rugged_swing.schmitt_study import StudyError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "buf_study"
LIBERTY = {"harvester-typ": ROOT / "build" / "lib" / "rulv__tt_025C_0v50.lib",
           "harvester-fast": ROOT / "build" / "lib" / "rulv__ff_100C_0v55.lib"}

# the FO4 bench and the Liberty must agree within this share on each edge
LIBERTY_AGREEMENT = 0.10

VDD = 0.4
STEP = 1e-9
STOP = 40e-6
RAIL = edge.RAIL_SHARE * VDD


def variant(first, slow_delay, sites=11):
    corners = {name: {"fo4_delay_ns": 100.0} for name in buf_study.CORNER_NAMES}
    corners["harvester-slow"] = {"fo4_delay_ns": slow_delay}
    return {"first": first, "sites": sites, "corners": corners}


def ramp(at, start, end, begin, finish):
    """A line from start to end between times begin and finish, flat outside them."""
    if at <= begin:
        return start
    if at >= finish:
        return end
    return start + (end - start) * (at - begin) / (finish - begin)


def planted(input_edges=(1e-6, 21e-6), output_edges=(4e-6, 23e-6), input_ramp=1e-6, output_ramp=2e-6,
            fall_ramp=None, end_level=0.0, high_level=VDD):
    """Sampled input and output of a buffer, each edge a straight ramp; the output falls to end_level."""
    count = int(round(STOP / STEP)) + 1
    points = [index * STEP for index in range(count)]
    rise_in, fall_in = input_edges
    rise_out, fall_out = output_edges
    fall_ramp = output_ramp if fall_ramp is None else fall_ramp
    a = [ramp(at, 0, VDD, rise_in, rise_in + input_ramp) - ramp(at, 0, VDD, fall_in, fall_in + input_ramp)
         for at in points]
    x = [ramp(at, 0, high_level, rise_out, rise_out + output_ramp)
         - ramp(at, 0, high_level - end_level, fall_out, fall_out + fall_ramp) for at in points]
    return points, a, x


# Pick


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)], ids=["first faster", "second faster"])
def test_pick_takes_the_least_delay_in_both_orders(first, second):
    variants = [variant(1, first), variant(2, second)]
    for order in (variants, variants[::-1]):
        print(f"picking among slow delays {[entry['corners']['harvester-slow']['fo4_delay_ns'] for entry in order]}")
        expected = 1 if first < second else 2
        assert buf_study.pick(order)["first"] == expected


def test_pick_reads_harvester_slow_only():
    variants = [variant(1, 3.0), variant(2, 2.0)]
    variants[1]["corners"]["harvester-typ"]["fo4_delay_ns"] = 900.0
    print("picking with the slow winner slower at harvester-typ")
    assert buf_study.pick(variants)["first"] == 2


def test_equal_delays_go_to_fewer_fingers_in_both_orders():
    variants = [variant(3, 2.0, sites=12), variant(2, 2.0)]
    for order in (variants, variants[::-1]):
        print(f"picking between equal delays in order {[entry['first'] for entry in order]}")
        assert buf_study.pick(order)["first"] == 2


@pytest.mark.parametrize("sites, fits", [(12, True), (13, False)], ids=["12 sites", "13 sites"])
def test_pick_passes_over_a_faster_variant_only_when_too_wide(sites, fits):
    variants = [variant(2, 3.0), variant(4, 2.0, sites=sites)]
    for order in (variants, variants[::-1]):
        print(f"picking with the faster variant {sites} sites wide")
        assert buf_study.pick(order)["first"] == (4 if fits else 2)


def test_nobody_fitting_fails():
    print("picking among variants that are all too wide")
    with pytest.raises(StudyError, match="no variant fits in 12 sites"):
        buf_study.pick([variant(4, 2.0, sites=13)])


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry["corners"].pop("harvester-slow"), "no figures at harvester-slow"),
    (lambda entry: entry["corners"]["harvester-slow"].pop("fo4_delay_ns"), "is None"),
    (lambda entry: entry["corners"]["harvester-slow"].update(fo4_delay_ns=0.0), "is 0.0"),
    (lambda entry: entry["corners"]["harvester-slow"].update(fo4_delay_ns=math.nan), "is nan"),
    (lambda entry: entry["corners"]["harvester-slow"].update(fo4_delay_ns="3.1"), "is '3.1'"),
    (lambda entry: entry.update(sites=None), "sites must be a whole number"),
    (lambda entry: entry.update(first=2), "first_2 is given twice"),
], ids=["no corner", "no delay", "zero", "nan", "text", "no sites", "twice"])
def test_missing_or_bad_figure_fails_the_pick(change, message):
    variants = [variant(1, 3.0), variant(2, 2.0)]
    change(variants[0])
    print(f"picking with a bad first entry: {variants[0]}")
    with pytest.raises(StudyError, match=re.escape(message)):
        buf_study.pick(variants)


def test_no_variants_fail_the_pick():
    print("picking among no variants")
    with pytest.raises(StudyError, match="no variants"):
        buf_study.pick([])


# Measurement on planted waveforms


def test_planted_edges_give_their_delays_and_transitions():
    points, a, x = planted()
    print("measuring planted straight ramps")
    found = buf_study.measure(points, a, x, VDD)

    # the 50% points of each ramp are half a ramp in
    assert found["t_plh_ns"] == pytest.approx(3500.0, rel=1e-6)
    assert found["t_phl_ns"] == pytest.approx(2500.0, rel=1e-6)
    assert found["fo4_delay_ns"] == pytest.approx(3000.0, rel=1e-6)
    assert found["rise_transition_ns"] == pytest.approx(1200.0, rel=1e-6)
    assert found["fall_transition_ns"] == pytest.approx(1200.0, rel=1e-6)
    assert found["input_rise_ns"] == pytest.approx(600.0, rel=1e-6)
    assert found["input_fall_ns"] == pytest.approx(600.0, rel=1e-6)


@pytest.mark.parametrize("offset, inside", [(10e-9, True), (-10e-9, False)], ids=["just after", "just before"])
def test_output_crossing_must_follow_the_input_crossing(offset, inside):
    # the output's 50% point lies just after or just before the input's, with an output ramp as steep
    input_half = 1e-6 + 0.5e-6
    points, a, x = planted(output_edges=(input_half + offset - 0.5e-6, 23e-6), output_ramp=1e-6)
    print(f"measuring an output that crosses {offset * 1e9:+.0f} ns from its input")
    if inside:
        assert buf_study.measure(points, a, x, VDD)["t_plh_ns"] == pytest.approx(offset * 1e9, rel=1e-3)
    else:
        with pytest.raises(StudyError, match="delay is not positive"):
            buf_study.measure(points, a, x, VDD)


@pytest.mark.parametrize("crossing, inside", [(20.97e-6, True), (21.07e-6, False)],
                         ids=["just inside", "just outside"])
def test_output_edge_must_cross_within_its_slot(crossing, inside):
    # the rise's slot ends where the input leaves VPWR for its fall, 21.02 us; the output rises in 20 ns
    points, a, x = planted(output_edges=(crossing - 10e-9, 23e-6), output_ramp=20e-9, fall_ramp=2e-6)
    print(f"measuring an output rise that crosses VDD / 2 at {crossing * 1e6:.2f} us")
    if inside:
        assert buf_study.measure(points, a, x, VDD)["t_plh_ns"] == pytest.approx((crossing - 1.5e-6) * 1e9, rel=1e-6)
    else:
        with pytest.raises(StudyError, match="never crosses"):
            buf_study.measure(points, a, x, VDD)


@pytest.mark.parametrize("share, settled", [(0.019, True), (0.021, False)], ids=["1.9% of VDD", "2.1% of VDD"])
def test_output_must_settle_by_the_end(share, settled):
    points, a, x = planted(end_level=share * VDD)
    print(f"measuring an output that ends {share:.1%} of VDD above VGND")
    if settled:
        buf_study.measure(points, a, x, VDD)
    else:
        with pytest.raises(StudyError, match="the output at the end"):
            buf_study.measure(points, a, x, VDD)


@pytest.mark.parametrize("share, settled", [(0.019, True), (0.021, False)], ids=["1.9% of VDD", "2.1% of VDD"])
def test_output_must_settle_high_before_the_falling_edge(share, settled):
    points, a, x = planted(high_level=(1 - share) * VDD)
    print(f"measuring an output that stops {share:.1%} of VDD below VPWR")
    if settled:
        buf_study.measure(points, a, x, VDD)
    else:
        with pytest.raises(StudyError, match="before the falling edge"):
            buf_study.measure(points, a, x, VDD)


def test_output_still_moving_at_the_end_fails():
    # the output falls over 30 us, so it is still near VDD / 2 when the run stops
    points, a, x = planted(fall_ramp=30e-6)
    print("measuring an output that never settles")
    with pytest.raises(StudyError):
        buf_study.measure(points, a, x, VDD)


def write_wave(folder, points, a, x, vdd=VDD):
    lines = [" ".join(edge.COLUMNS)] + [f"{at:.15e} {va:.15e} {vx:.15e} {vdd:.15e}" for at, va, vx in zip(points, a, x)]
    (folder / buf_study.WAVE).write_text("\n".join(lines) + "\n")


def test_wave_file_is_read_at_its_corner(tmp_path):
    points, a, x = planted()
    write_wave(tmp_path, points[::20], a[::20], x[::20])
    print(f"reading a planted wave file in {tmp_path}")
    found = buf_study.read_figures(tmp_path, spice.corner("harvester-slow"))
    assert found["fo4_delay_ns"] == pytest.approx(3000.0, rel=1e-3)
    assert found["points"] == len(points[::20])
    with pytest.raises(StudyError, match="ran at 0.4 V, not at 0.5 V"):
        buf_study.read_figures(tmp_path, spice.corner("harvester-typ"))


@pytest.mark.parametrize("case, message", [
    (None, "no such waveform file"),
    ("garbled_wave.txt", "expected 4 finite columns"),
    ("wrong_columns.txt", "expected columns time v(a) v(x) v(vpwr)"),
], ids=["missing", "garbled", "wrong columns"])
def test_missing_or_garbled_wave_fails(tmp_path, case, message):
    if case:
        (tmp_path / buf_study.WAVE).write_text((CASES / case).read_text())
    print(f"reading {case or 'no'} wave file")
    with pytest.raises(StudyError, match=re.escape(message)):
        buf_study.read_figures(tmp_path, spice.corner("harvester-typ"))


# Netlists and views


def test_planted_netlist_counts_fingers_with_multipliers():
    print("reading a planted extracted netlist with two input fingers")
    assert buf_study.netlist_text(CASES / "first_2.spice", 2).startswith(buf_study.EXTRACT_HEADER)
    with pytest.raises(StudyError, match="4 fingers on A and 16 others, not 6 and 16"):
        buf_study.netlist_text(CASES / "first_2.spice", 3)


@pytest.mark.parametrize("case, message", [
    ("absent.spice", "is missing"),
    ("garbled_ports.spice", "expected one .subckt rulv_buf_8 A VGND VNB VPB VPWR X"),
    ("garbled_multiplier.spice", "unreadable multiplier 'eight'"),
], ids=["missing", "ports", "multiplier"])
def test_missing_or_garbled_netlist_fails(case, message):
    print(f"reading {case}")
    with pytest.raises(StudyError, match=re.escape(message)):
        buf_study.netlist_text(CASES / case, 2)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("* rulv_buf_8, extracted by Magic", "* rulv_buf_8 schematic"), "not written by signoff"),
    (lambda text: text.replace(".ends rulv_buf_8", ""), "has no .ends"),
    (lambda text: re.sub(r"^X5 .*$", "X5 X n1 VPWR", text, flags=re.MULTILINE), "not a device line"),
], ids=["foreign", "no ends", "short device"])
def test_changed_netlist_fails(tmp_path, change, message):
    path = tmp_path / "rulv_buf_8.spice"
    path.write_text(change((CASES / "first_2.spice").read_text()))
    print(f"reading a changed netlist, expecting {message!r}")
    with pytest.raises(StudyError, match=re.escape(message)):
        buf_study.netlist_text(path, 2)


def test_schematic_takes_the_fingers_on_the_input_stage_only():
    print("writing the schematic of two input fingers")
    lines = buf_study.schematic_lines(2)
    devices = {line.split()[0]: line.split()[-1] for line in lines if line[:1] == "X"}
    assert devices == {"XN0": "m=2", "XP0": "m=2", "XN1": "m=8", "XP1": "m=8"}
    assert lines[0].startswith("* rulv_buf_8")
    assert ".subckt rulv_buf_8 A VGND VNB VPB VPWR X" in lines


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("XP0", "XP9"), "XP0 0 times"),
    (lambda text: text + "XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1\n", "XN0 2 times"),
    (lambda text: text.replace("l=0.15 m=3", "l=0.15"), "does not end with its multiplier"),
], ids=["no XP0", "two XN0", "no multiplier"])
def test_schematic_source_must_have_each_input_line_once(tmp_path, change, message):
    source = tmp_path / "rulv_buf_8.spice"
    source.write_text(change(buf_study.SCHEMATIC.read_text()))
    print(f"writing a schematic from a changed source, expecting {message!r}")
    with pytest.raises(StudyError, match=re.escape(message)):
        buf_study.schematic_lines(2, source)


def test_config_has_one_single_height_cell(tmp_path):
    print("writing the configuration of two input fingers")
    folder = ROOT / "build" / "study" / "buf_8" / "first_2"
    config = tomllib.loads("\n".join(buf_study.config_lines(2, folder, {"options": "gmin=1e-16"})))
    assert config["include"] == "signoff/rulv.limits.toml"
    assert config["library"] == {"cells": ["rulv_buf_8"], "layout": "build/study/buf_8/first_2/{cell}.gds",
                                 "schematic": "build/study/buf_8/first_2/{cell}.spice"}
    assert "cell" not in config
    assert config["spice"] == {"options": "gmin=1e-16"}


def test_extraction_goes_to_the_variant_folder(monkeypatch, tmp_path):
    folder = buf_study.variant_folder(tmp_path, 2)
    folder.mkdir(parents=True)
    seen = {}

    def fake_run(command, cwd, **keywords):
        seen.update(command=command, cwd=cwd)
        target = pathlib.Path(command[command.index("--to") + 1]) / "rulv_buf_8.spice"
        target.parent.mkdir(parents=True)
        target.write_text((CASES / "first_2.spice").read_text())
        return subprocess.CompletedProcess(command, 0, f"wrote {target}\n", "")

    print("extracting first_2 with a planted signoff")
    monkeypatch.setattr(subprocess, "run", fake_run)
    path, _ = buf_study.extract_layout(2, tmp_path)
    assert path == folder / "extracted" / "rulv_buf_8.spice"
    command = seen["command"]
    assert command[:4] == ["signoff", "extract", f"{folder.as_posix()}/signoff.toml", "rulv_buf_8"]
    assert command[command.index("--to") + 1] == f"{folder.as_posix()}/extracted"
    assert command[command.index("--out") + 1] == f"{folder.as_posix()}/signoff"
    assert command[-2:] == ["-j", "1"]
    assert seen["cwd"] == buf_study.ROOT


@pytest.mark.parametrize("status, case, message", [
    (1, None, "signoff extract exited with 1: FAIL  rulv_buf_8: the layout does not match the schematic"),
    (0, None, "is missing: no extracted netlist"),
    (0, "first_2.spice", "4 fingers on A and 16 others, not 2 and 16"),
], ids=["signoff fails", "no netlist", "other fingers"])
def test_failed_extraction_fails_clearly(monkeypatch, tmp_path, status, case, message):
    buf_study.variant_folder(tmp_path, 1).mkdir(parents=True)

    def fake_run(command, cwd, **keywords):
        if case:
            target = pathlib.Path(command[command.index("--to") + 1]) / "rulv_buf_8.spice"
            target.parent.mkdir(parents=True)
            target.write_text((CASES / case).read_text())
        return subprocess.CompletedProcess(command, status, "FAIL  rulv_buf_8: the layout does not match the"
                                           " schematic\n", "")

    print(f"extracting first_1 with a planted signoff that exits with {status}")
    monkeypatch.setattr(subprocess, "run", fake_run)
    with pytest.raises(StudyError, match=re.escape(message)):
        buf_study.extract_layout(1, tmp_path)


def test_drawing_refuses_four_input_fingers(tmp_path):
    print("drawing four input fingers, which need 13 sites")
    with pytest.raises(StudyError, match="first_4: rulv_buf_8: no layout for 4 input fingers"):
        buf_study.draw_layout(4, tmp_path)


# Bench deck and timing


def test_timing_follows_each_corner():
    print("checking the bench timing of every corner")
    for name in buf_study.CORNER_NAMES:
        times = buf_study.timing(name)
        assert times["stop"] == pytest.approx(times["lead"] + 2 * times["slot"])
        assert times["slot"] == pytest.approx(buf_study.SLOT_SCALES * buf_study.SCALES[name])
        assert times["step"] < times["ramp"] < times["slot"]
    assert buf_study.timing("harvester-slow")["slot"] > 20 * buf_study.timing("harvester-typ")["slot"]
    with pytest.raises(StudyError, match="no time scale"):
        buf_study.timing("harvester-cold")


def test_deck_loads_the_device_under_test_with_four_copies():
    text = buf_study.deck_text((CASES / "first_2.spice").read_text(), spice.corner("harvester-typ"), "FO4 bench")
    print("composing the FO4 deck at harvester-typ")
    instances = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert len(instances) == 9
    assert all(words[2:6] == ["0", "0", "vpwr", "vpwr"] and words[-1] == "rulv_buf_8" for words in instances)
    assert sum(words[1] == "a" for words in instances) == 4
    assert sum(words[1] == "x" for words in instances) == 4
    assert [words[6] for words in instances if words[0] == "xdut"] == ["x"]
    assert "vpwr vpwr 0 0.5" in text
    assert "set num_threads=1" in text
    assert ".option gmin=1e-16 abstol=1e-18" in text
    assert text.splitlines()[0] == "FO4 bench at harvester-typ"


# Generated table


def test_table_says_it_is_generated():
    report = {"command": "python -m rugged_swing.buf_study --out o", "commit": "abc1234", "date": "d",
              "corners": {name: {} for name in buf_study.CORNER_NAMES}, "kit_sites": 12, "runs": 3, "jobs": 3,
              "ngspice_cpu_seconds": 4.0, "extract_cpu_seconds": 2.0, "total_wall_seconds": 9.0,
              "pick": {"first": 3}, "variants": []}
    figures = dict.fromkeys(buf_study.FIGURES, 100.0)
    for first, sites in ((2, 11), (3, 12)):
        report["variants"].append({"first": first, "sites": sites, "area_um2": sites * 0.46 * 2.72,
                                   "corners": {name: figures for name in buf_study.CORNER_NAMES}})
    lines = buf_study.table_lines(report)
    print("\n".join(lines[:3]))
    assert lines[0] == ".. Generated by python -m rugged_swing.buf_study --out o"
    assert "do not edit" in lines[1]
    assert any(line.startswith("3 ") and line.rstrip().endswith("picked") for line in lines)
    assert any(line.startswith("2 ") and line.rstrip().endswith("slower") for line in lines)


# Second calculation against the Liberty


def disagreement(measured, liberty):
    """The larger share by which t_PLH and t_PHL differ from cell_rise and cell_fall."""
    return max(abs(measured["t_plh_ns"] * 1e-9 / liberty["cell_rise"] - 1),
               abs(measured["t_phl_ns"] * 1e-9 / liberty["cell_fall"] - 1))


def test_disagreement_catches_a_doubled_or_swapped_edge():
    print("comparing planted delays with planted Liberty delays")
    liberty = {"cell_rise": 103e-9, "cell_fall": 128e-9}
    assert disagreement({"t_plh_ns": 111.0, "t_phl_ns": 131.0}, liberty) < LIBERTY_AGREEMENT
    assert disagreement({"t_plh_ns": 131.0, "t_phl_ns": 111.0}, liberty) > LIBERTY_AGREEMENT
    assert disagreement({"t_plh_ns": 222.0, "t_phl_ns": 262.0}, liberty) > LIBERTY_AGREEMENT

    # one edge off by 12% fails whichever edge it is
    assert disagreement({"t_plh_ns": 115.36, "t_phl_ns": 128.0}, liberty) == pytest.approx(0.12)
    assert disagreement({"t_plh_ns": 103.0, "t_phl_ns": 143.36}, liberty) == pytest.approx(0.12)


@pytest.mark.parametrize("content, message", [(None, "no such Liberty file"), ("library (x) {", "not a readable")],
                         ids=["missing", "garbled"])
def test_missing_or_garbled_liberty_fails(tmp_path, content, message):
    path = tmp_path / "rulv__tt_025C_0v50.lib"
    if content:
        path.write_text(content)
    print(f"reading {'a garbled' if content else 'no'} Liberty file")
    with pytest.raises(StudyError, match=message):
        buf_study.liberty_delays(path, 40e-9, 30e-9)


# At harvester-fast the bench's rising delay runs 11.9% past the Liberty's, because the real driver's edge has
# a slow tail near VDD that the tables' straight ramp leaves out; that case is a listed miss in signoff/pending.
@pytest.mark.sim
@pytest.mark.parametrize("corner_name", [
    "harvester-typ",
    pytest.param("harvester-fast", marks=pytest.mark.xfail(strict=True, reason="listed miss:buf_8_fo4_liberty_fast")),
])
def test_fo4_bench_against_the_liberty(tmp_path, corner_name):
    corner = spice.corner(corner_name)
    liberty_path = LIBERTY[corner_name]
    print(f"reading {buf_study.LIBRARY_NETLIST}", flush=True)
    netlist = buf_study.netlist_text(buf_study.LIBRARY_NETLIST, 3)
    if not liberty_path.is_file():
        pytest.fail(f"{liberty_path} is missing: make lib writes it")

    # run the bench, then read the Liberty at the input transitions that the bench gave the device under test
    print(f"running the FO4 bench on the extracted rulv_buf_8 at {corner.name}", flush=True)
    measured, seconds = buf_study.run_fo4(netlist, corner, tmp_path)
    liberty = buf_study.liberty_delays(liberty_path, measured["input_rise_ns"] * 1e-9,
                                       measured["input_fall_ns"] * 1e-9)
    share = disagreement(measured, liberty)
    print(f"bench t_PLH {measured['t_plh_ns']:.2f} ns, t_PHL {measured['t_phl_ns']:.2f} ns at input transitions"
          f" {measured['input_rise_ns']:.2f} / {measured['input_fall_ns']:.2f} ns ({seconds:.1f} CPU-s); Liberty"
          f" cell_rise {liberty['cell_rise'] * 1e9:.2f} ns, cell_fall {liberty['cell_fall'] * 1e9:.2f} ns at"
          f" {liberty['load'] * 1e15:.2f} fF; largest difference {share:.1%}")
    assert share <= LIBERTY_AGREEMENT
