# Cell figures at the harvester corners
import json
import pathlib
import re
import shutil

import numpy as np
import pytest
from liberty.parser import parse_liberty
from scipy.interpolate import RegularGridInterpolator

from rugged_swing import kit_figures, liberty

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases" / "liberty"
TYPICAL = ROOT / "lib" / "rulv__tt_025C_0v50.lib"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
INVERTER = "sky130_fd_sc_hd__inv_1"
KIT_CELLS = [FLOP, INVERTER, "sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"]
TRANSITIONS = (10.0, 100.0, 1000.0)
LOADS = (1.0, 4.0, 16.0)
NS = 1e-9
FF = 1e-15


def row(values):
    return '"' + ", ".join(f"{value:.10g}" for value in values) + '"'


def lookup(name, values, transitions=TRANSITIONS, loads=LOADS):
    # values is a function of transition (ns) and load (fF), sampled on the grid
    lines = ", \\\n".join(row([values(t, c) for c in loads]) for t in transitions)
    return f"""
        {name} (delay_template_3x3) {{
          index_1 ({row(transitions)});
          index_2 ({row(loads)});
          values ({lines});
        }}"""


def arc(related, tables, when=None):
    condition = f'when : "{when}";' if when else ""
    body = "".join(lookup(name, values) for name, values in tables.items())
    return f"""
      timing () {{
        related_pin : "{related}";
        timing_type : combinational;
        {condition}{body}
      }}"""


def cell(name, inputs, arcs, output="Y", leakage="1.5", capacitance="1"):
    pins = "".join(f"""
    pin ({pin}) {{
      direction : input;
      {f"capacitance : {capacitance};" if capacitance else ""}
    }}""" for pin in inputs)
    return f"""
  cell ({name}) {{
    cell_leakage_power : {leakage};{pins}
    pin ({output}) {{
      direction : output;{"".join(arcs)}
    }}
  }}"""


def library_text(cells):
    # planted in fF and pW, units other than the written files' own, so that a reader must convert
    return f"""library (planted) {{
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  leakage_power_unit : "1pW";
  lu_table_template (delay_template_3x3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ({row(TRANSITIONS)});
    index_2 ({row(LOADS)});
  }}{"".join(cells)}
}}
"""


def tables(rise, fall, rise_transition, fall_transition):
    return {
        "cell_rise": rise, "cell_fall": fall,
        "rise_transition": rise_transition, "fall_transition": fall_transition,
    }


def linear(offset, slope, per_load):
    return lambda t, c: offset + slope * t + per_load * c


def in_picofarads(text):
    # restate the loads and pin capacitances of a planted library in pF and its leakage in nW
    def scaled(match):
        return match[1] + ", ".join(f"{float(value) / 1000:.10g}" for value in match[2].split(",")) + match[3]

    text = re.sub(r'(index_2 \(")([^"]*)("\))', scaled, text)
    text = re.sub(r"(capacitance : )([^;]*)(;)", scaled, text)
    text = re.sub(r"(cell_leakage_power : )([^;]*)(;)", scaled, text)
    return text.replace("capacitive_load_unit (1, ff);", "capacitive_load_unit (1, pf);").replace('"1pW"', '"1nW"')


def planted(tmp_path, cells, name="planted.lib", units="ff"):
    path = tmp_path / name
    text = library_text(cells)
    path.write_text(in_picofarads(text) if units == "pf" else text)
    return kit_figures.read_library(path)


GRID = [[1, 2, 4], [3, 5, 9], [7, 11, 19]]


def grid(t, c):
    return GRID[TRANSITIONS.index(t)][LOADS.index(c)]


@pytest.fixture
def grid_table(tmp_path):
    print("planting a 3x3 table")
    library = planted(tmp_path, [cell("planted_inv", ["A"], [arc("A", tables(grid, grid, grid, grid))])])
    arcs = kit_figures.read_arcs(library, library.cell("planted_inv"), "planted_inv", "combinational")
    return arcs[0].tables["cell_rise"]


def test_interpolation_at_a_grid_point(grid_table):
    print("reading the planted table at (100 ns, 4 fF)")
    assert kit_figures.interpolate(grid_table, 100 * NS, 4 * FF) == pytest.approx(5 * NS, rel=1e-9, abs=0)
    assert kit_figures.interpolate(grid_table, 1000 * NS, 16 * FF) == pytest.approx(19 * NS, rel=1e-9, abs=0)


def test_interpolation_between_points(grid_table):
    print("reading the planted table halfway and a quarter of the way between points")
    # halfway on both axes gives the mean of the four corners
    assert kit_figures.interpolate(grid_table, 55 * NS, 2.5 * FF) == pytest.approx((1 + 2 + 3 + 5) / 4 * NS, rel=1e-9, abs=0)
    assert kit_figures.interpolate(grid_table, 550 * NS, 10 * FF) == pytest.approx((5 + 9 + 11 + 19) / 4 * NS, rel=1e-9, abs=0)

    # a quarter along transition and three quarters along load
    expected = 0.75 * 0.25 * 5 + 0.25 * 0.25 * 11 + 0.75 * 0.75 * 9 + 0.25 * 0.75 * 19
    assert kit_figures.interpolate(grid_table, 325 * NS, 13 * FF) == pytest.approx(expected * NS, rel=1e-9, abs=0)


@pytest.mark.parametrize("transition, load", [(1000.01, 4.0), (100.0, 16.01)])
def test_interpolation_past_the_last_point_fails(grid_table, transition, load):
    print(f"reading the planted table at ({transition} ns, {load} fF)")
    message = "planted_inv arc A->Y cell_rise: .* past the table's last point"
    with pytest.raises(kit_figures.FiguresError, match=message):
        kit_figures.interpolate(grid_table, transition * NS, load * FF)


@pytest.mark.parametrize("units", ["ff", "pf"])
def test_chain_settles_on_a_linear_table(tmp_path, units):
    # At four loads of 1 fF the output transition is 20 + 0.4 t + 5 * 4 ns, so t = 40 / 0.6 = 66.67 ns,
    # and the delay there is 4 + 0.15 t + 2 * 4 = 22 ns, whichever unit the library states them in.
    print(f"settling a chain on planted linear tables, with loads in {units}")
    linear_tables = tables(linear(5, 0.2, 2), linear(3, 0.1, 2), linear(30, 0.5, 5), linear(10, 0.3, 5))
    library = planted(tmp_path, [cell("planted_inv", ["A"], [arc("A", linear_tables)])], units=units)
    figures = kit_figures.combinational_figures(library, "planted_inv")
    print(f"transition {figures.transition / NS:.4f} ns, delay {figures.delay / NS:.4f} ns")
    assert figures.transition == pytest.approx(40 / 0.6 * NS, rel=1e-3)
    assert figures.delay == pytest.approx(22 * NS, rel=1e-3)
    assert figures.leakage == pytest.approx(1.5e-12, rel=1e-9, abs=0)


def test_chain_that_never_settles_fails(tmp_path):
    print("planting transitions that swing between 10 ns and 1000 ns")
    swing = linear(1010, -1, 0)
    library = planted(tmp_path, [cell("planted_inv", ["A"], [arc("A", tables(swing, swing, swing, swing))])])
    with pytest.raises(kit_figures.FiguresError, match="planted_inv arc A->Y: .* does not settle in 50 steps"):
        kit_figures.combinational_figures(library, "planted_inv")


@pytest.mark.parametrize("slow_first", [True, False])
def test_slowest_arc_is_reported(tmp_path, slow_first):
    print(f"planting a slow arc from B {'ahead of' if slow_first else 'after'} a quick one from A")
    transition = linear(10, 0.2, 5)
    quick = arc("A", tables(linear(5, 0.1, 1), linear(5, 0.1, 1), transition, transition))
    slow = arc("B", tables(linear(9, 0.1, 1), linear(7, 0.1, 1), transition, transition), when="!A")
    arcs = [slow, quick] if slow_first else [quick, slow]
    library = planted(tmp_path, [cell("planted_nor2", ["A", "B"], arcs)])
    figures = kit_figures.combinational_figures(library, "planted_nor2")
    print(f"slowest: {figures.arc.label}, {figures.delay / NS:.3f} ns")
    assert (figures.arc.related, figures.arc.when) == ("B", "!A")
    assert kit_figures.arc_name(figures.arc) == "B (when !A)"

    # both arcs settle on the same transition, so the slow arc is 3 ns slower on the mean
    alone = planted(tmp_path, [cell("planted_inv", ["A"], [quick])], "quick.lib")
    assert figures.delay == pytest.approx(kit_figures.combinational_figures(alone, "planted_inv").delay + 3 * NS)


def test_rulv_inv_1_at_typical_matches_a_hand_calculation():
    # Four loads of A's 1.12238 fF make 4.490 fF, between index_2 points 3.64933 and 8.81055 fF.
    # The chain settles between index_1 points 30.5447 and 97.1464 ns, where the table values are:
    transitions, loads = (30.5447, 97.1464), (3.64933, 8.81055)
    values = {
        "rise_transition": [[85.9059, 185.039], [85.9044, 185.038]],
        "fall_transition": [[39.0452, 84.0547], [39.2335, 84.0546]],
        "cell_rise": [[86.7926, 160.014], [126.058, 199.224]],
        "cell_fall": [[50.6245, 82.3531], [96.4279, 128.154]],
    }
    print(f"checking that {TYPICAL.name} still holds the table values of the hand calculation")
    library = parse_liberty(TYPICAL.read_text())
    group = library.get_group("cell", "rulv_inv_1")
    farads = liberty.unit_value("capacitive_load_unit", library["capacitive_load_unit"])
    assert float(group.get_group("pin", "A")["capacitance"]) * farads == pytest.approx(1.12238 * FF, rel=1e-9, abs=0)
    timing = group.get_group("pin", "Y").get_group("timing")
    for name, expected in values.items():
        table = timing.get_group(name).get_array("values")
        assert table[1:3, 2:4].tolist() == expected, f"{TYPICAL} has changed; redo the hand calculation"

    # linear in load at each transition, then the output transition is a + b t, settling at t = a / (1 - b)
    load = 4 * 1.12238
    v = (load - loads[0]) / (loads[1] - loads[0])

    def at_load(name, i):
        return (1 - v) * values[name][i][0] + v * values[name][i][1]

    ends = [(at_load("rise_transition", i) + at_load("fall_transition", i)) / 2 for i in (0, 1)]
    b = (ends[1] - ends[0]) / (transitions[1] - transitions[0])
    a = ends[0] - b * transitions[0]
    settled = a / (1 - b)
    u = (settled - transitions[0]) / (transitions[1] - transitions[0])
    assert 0 <= u <= 1
    delay = sum((1 - u) * at_load(name, 0) + u * at_load(name, 1) for name in ("cell_rise", "cell_fall")) / 2
    print(f"by hand: transition {settled:.3f} ns, delay {delay:.3f} ns")

    figures = kit_figures.combinational_figures(kit_figures.read_library(TYPICAL), "rulv_inv_1")
    print(f"read: transition {figures.transition / NS:.3f} ns, delay {figures.delay / NS:.3f} ns")
    assert figures.transition == pytest.approx(settled * NS, rel=1e-3)
    assert figures.delay == pytest.approx(delay * NS, rel=1e-3)


@pytest.fixture
def kit_folder(tmp_path):
    # plant the kit's inverter as a copy of the planted rulv_inv_1 record under the kit's name
    print("writing a typical kit library of the planted flop, inverter, tie and tap")
    shutil.copytree(CASES / "harvester-typ", tmp_path / "char" / "harvester-typ")
    record = json.loads((CASES / "harvester-typ" / "rulv_inv_1.json").read_text())
    record["cell"] = INVERTER
    (tmp_path / "char" / "harvester-typ" / f"{INVERTER}.json").write_text(json.dumps(record))
    arguments = ["--char", str(tmp_path / "char"), "--out", str(tmp_path / "lib"), "--prefix", "hd_harvester"]
    assert liberty.main(arguments + KIT_CELLS) == 0
    return tmp_path / "lib"


def test_flop_figures(kit_folder):
    library = kit_figures.read_library(kit_folder / "hd_harvester__tt_025C_0v50.lib")
    record = json.loads((CASES / "harvester-typ" / f"{FLOP}.json").read_text())
    clock = record["index_transition_s"][0]
    figures = kit_figures.flop_figures(library, FLOP)
    print(f"clock {clock / NS:.2f} ns: clock to Q {figures.clock_to_q / NS:.2f} ns, "
          f"setup {figures.setup / NS:.2f} ns, hold {figures.hold / NS:.2f} ns")

    # check clock to Q against SciPy's linear grid interpolation of the record
    edge = next(arc for arc in record["arcs"] if arc["timing_type"] == "rising_edge")
    axes = (record["index_transition_s"], record["index_load_f"])
    point = (clock, 4 * record["pins"]["D"]["capacitance_f"])
    expected = np.mean([RegularGridInterpolator(axes, edge[name])([point])[0] for name in ("cell_rise", "cell_fall")])
    assert figures.clock_to_q == pytest.approx(expected, rel=1e-5)

    # setup and hold come from the first entry, the greater of rise and fall
    constraints = {constraint["timing_type"]: constraint for constraint in record["constraints"]}
    for name, value in (("setup_rising", figures.setup), ("hold_rising", figures.hold)):
        constraint = constraints[name]
        assert value == pytest.approx(max(constraint["rise_constraint"][0][0], constraint["fall_constraint"][0][0]))
    assert figures.hold < 0
    assert figures.leakage == pytest.approx(record["cell_leakage_power_w"], rel=1e-9, abs=0)


def corner_folder(kit_folder, out):
    # give every corner the typical kit library and the committed rulv libraries
    out.mkdir()
    for _, suffix, _ in kit_figures.CORNERS:
        shutil.copy(kit_folder / "hd_harvester__tt_025C_0v50.lib", out / f"hd_harvester__{suffix}.lib")
        shutil.copy(ROOT / "lib" / f"rulv__{suffix}.lib", out / f"rulv__{suffix}.lib")
    return out


def write_cells(path, cells):
    path.write_text("[library]\ncells = [" + ", ".join(f'"{name}"' for name in cells) + "]\n")
    return path


def run(lib, out, cells, capsys):
    arguments = ["--lib", str(lib), "--out", str(out), "--kit-cells", str(cells),
                 "--rulv-cells", str(ROOT / "signoff" / "rulv.toml")]
    code = kit_figures.main(arguments)
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return code, captured


def test_tables_are_written(kit_folder, tmp_path, capsys):
    print("writing the tables from the planted kit library at every corner")
    lib = corner_folder(kit_folder, tmp_path / "corners")
    out = tmp_path / "doc" / "kit_cells_table.rst"
    code, captured = run(lib, out, write_cells(tmp_path / "cells.toml", KIT_CELLS), capsys)
    assert code == 0
    assert "reading" in captured.out

    text = out.read_text()
    first = text.splitlines()[:2]
    assert first[0].startswith(".. Generated by python -m rugged_swing.kit_figures --lib") and "do not edit" in first[1]
    typical = text.split("Typical corner")[1].split("Slow corner")[0]
    positions = [typical.index(f"\n{name} ") for name in (INVERTER, "rulv_inv_1", "rulv_buf_2", "rulv_stinv_1")]
    assert positions == sorted(positions)
    assert "conb_1" not in text and "tapvpwrvgnd_1" not in text
    assert f"\n{FLOP} " in typical.split("Flops")[1]

    # the committed typical inverter settles at 74.3 ns and takes 105 ns
    line = next(line for line in typical.splitlines() if line.startswith("rulv_inv_1 "))
    assert line.split()[1:4] == ["A", "0.105", "0.0743"]


def restate(pattern, replacement):
    def apply(path):
        text = path.read_text()
        changed = re.sub(pattern, replacement, text, count=1)
        assert changed != text
        path.write_text(changed)
    return apply


LOAD_UNIT = r"capacitive_load_unit \([^)]*\);"
LEAKAGE_UNIT = r'leakage_power_unit : "[^"]*";'
LIBRARY_FAULTS = {
    "missing file": (lambda path: path.unlink(), "no such Liberty file"),
    "garbled file": (lambda path: path.write_text(path.read_text()[:2000]), "not a readable Liberty file"),
    "unknown load unit": (restate(LOAD_UNIT, "capacitive_load_unit (1, xf);"),
                          "capacitive_load_unit '1xf' is not a unit that can be read"),
    "missing load unit": (restate(LOAD_UNIT, ""), "no capacitive_load_unit"),
    "energy as leakage unit": (restate(LEAKAGE_UNIT, 'leakage_power_unit : "1pJ";'),
                               "leakage_power_unit '1pJ' is not a unit that can be read"),
    "garbled time unit": (restate(r'time_unit : "[^"]*";', 'time_unit : "1 ns s";'),
                          "time_unit '1 ns s' is not a unit that can be read"),
}


@pytest.mark.parametrize("fault", LIBRARY_FAULTS)
def test_bad_library_fails(kit_folder, tmp_path, capsys, fault):
    print(f"planting a {fault}")
    lib = corner_folder(kit_folder, tmp_path / "corners")
    damage, message = LIBRARY_FAULTS[fault]
    damage(lib / "rulv__ss_025C_0v40.lib")
    out = tmp_path / "table.rst"
    code, captured = run(lib, out, write_cells(tmp_path / "cells.toml", KIT_CELLS), capsys)
    assert code == 1 and "rulv__ss_025C_0v40.lib: " + message in captured.err
    assert not out.exists()


def test_missing_kit_cell_fails(kit_folder, tmp_path, capsys):
    print("asking for a kit cell that the library lacks")
    lib = corner_folder(kit_folder, tmp_path / "corners")
    cells = write_cells(tmp_path / "cells.toml", KIT_CELLS + ["sky130_fd_sc_hd__fill_1"])
    code, captured = run(lib, tmp_path / "table.rst", cells, capsys)
    assert code == 1 and "no cell sky130_fd_sc_hd__fill_1" in captured.err


def drop_capacitance(text):
    return text.replace("capacitance : 1;", "")


def drop_fall_transition(text):
    return text.replace("fall_transition (delay_template_3x3)", "fall_power (delay_template_3x3)")


def shorten_values(text):
    return re.sub(r'values \(("[^"]*")[^;]*\);', r"values (\1);", text, count=1)


CELL_FAULTS = {
    "missing pin capacitance": (drop_capacitance, "planted_inv: pin A has no capacitance"),
    "missing table": (drop_fall_transition, "planted_inv arc A->Y: no fall_transition table"),
    "short table": (shorten_values, "planted_inv arc A->Y cell_rise: values are 1x3, the axes 3x3"),
}


@pytest.mark.parametrize("fault", CELL_FAULTS)
def test_bad_cell_fails(tmp_path, fault):
    print(f"planting a {fault}")
    plain = linear(1, 1, 1)
    text = library_text([cell("planted_inv", ["A"], [arc("A", tables(plain, plain, plain, plain))])])
    change, message = CELL_FAULTS[fault]
    changed = change(text)
    assert changed != text
    (tmp_path / "planted.lib").write_text(changed)
    library = kit_figures.read_library(tmp_path / "planted.lib")
    with pytest.raises(kit_figures.FiguresError, match=message):
        kit_figures.combinational_figures(library, "planted_inv")
