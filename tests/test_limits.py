# Liberty limit coherence
import copy
import itertools
import pathlib
import re

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from rugged_swing import limits

ROOT = pathlib.Path(__file__).resolve().parent.parent
NS = 1e-9
FF = 1e-15
# time scale of each planted corner against the typical one
CORNERS = {"tt_025C_0v50": 1.0, "ss_025C_0v40": 10.0, "ff_100C_0v55": 0.5}
TYPICAL, SLOW, FAST = CORNERS
TRANSITIONS = (10.0, 100.0, 1000.0)
LOADS = (1.0, 10.0, 100.0)
# SI size of the units that the two planted files are written in
UNITS = {
    "rulv": ('"1ns"', "ff", 1e-9, 1e-15),
    "hd_harvester": ('"1ps"', "pf", 1e-12, 1e-12),
}
# Each output transition is offset + slope x input transition + per_load x load, in ns and fF at the typical
# corner. At each corner's limits every output stays within the least input limit, planted_buf's A at 500 ns:
# planted_inv at (1000 ns, 50 fF) rises in 470 ns, planted_nand2 at (1000 ns, 40 fF) in 465 ns and planted_buf at
# (500 ns, 80 fF) in 240 ns.
PLAN = {
    "planted_inv": {
        "file": "rulv", "inputs": {"A": 1000.0}, "output": "Y", "function": "!A", "max_capacitance": 50.0,
        "rise": (20.0, 0.2, 5.0), "fall": (10.0, 0.1, 4.0),
    },
    "planted_buf": {
        "file": "hd_harvester", "inputs": {"A": 500.0}, "output": "X", "function": "A", "max_capacitance": 80.0,
        "rise": (30.0, 0.1, 2.0), "fall": (20.0, 0.05, 1.5),
    },
    "planted_nand2": {
        "file": "hd_harvester", "inputs": {"A": 1000.0, "B": 1000.0}, "output": "Y", "function": "!(A&B)",
        "max_capacitance": 40.0,
        "rise": (15.0, 0.25, 5.0), "fall": (10.0, 0.1, 3.0),
    },
}


def row(values):
    return '"' + ", ".join(f"{value:.10g}" for value in values) + '"'


def cell_text(name, spec, scale, time, load):
    # write the typical figures scaled to the corner, in the file's own units
    def ns(value):
        return value * NS / time

    def ff(value):
        return value * FF / load

    transitions = [ns(point * scale) for point in TRANSITIONS]
    loads = [ff(point) for point in LOADS]
    tables = ""
    for edge in ("rise", "fall"):
        offset, slope, per_load = spec[edge]
        values = ", \\\n".join(
            row([ns(scale * (offset + per_load * c) + slope * t * scale) for c in LOADS]) for t in TRANSITIONS)
        tables += f"""
          {edge}_transition (delay_template_3x3) {{
            index_1 ({row(transitions)});
            index_2 ({row(loads)});
            values ({values});
          }}"""
    inputs = "".join(f"""
    pin ({pin}) {{
      direction : input;
      capacitance : {ff(2.0):.10g};
      max_transition : {ns(limit * scale):.10g};
    }}""" for pin, limit in spec["inputs"].items())
    arcs = "".join(f"""
        timing () {{
          related_pin : "{pin}";
          timing_sense : negative_unate;
          timing_type : combinational;{tables}
        }}""" for pin in spec["inputs"])
    return f"""
  cell ({name}) {{{inputs}
    pin ({spec["output"]}) {{
      direction : output;
      function : "{spec["function"]}";
      max_capacitance : {ff(spec["max_capacitance"]):.10g};{arcs}
    }}
  }}"""


def library_text(prefix, corner, plan):
    time_unit, load_unit, time, load = UNITS[prefix]
    cells = "".join(
        cell_text(name, spec, CORNERS[corner], time, load) for name, spec in plan.items() if spec["file"] == prefix)
    return f"""library ({prefix}__{corner}) {{
  delay_model : table_lookup;
  time_unit : {time_unit};
  capacitive_load_unit (1, {load_unit});
  lu_table_template (delay_template_3x3) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }}{cells}
}}
"""


def plant(folder, changes=None):
    """Write the planted set at every corner, with changes as corner -> cell -> key -> value."""
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for corner in CORNERS:
        plan = copy.deepcopy(PLAN)
        for name, values in (changes or {}).get(corner, {}).items():
            for key, value in values.items():
                if key in plan[name]["inputs"]:
                    plan[name]["inputs"][key] = value
                else:
                    plan[name][key] = value
        for prefix in UNITS:
            path = folder / f"{prefix}__{corner}.lib"
            path.write_text(library_text(prefix, corner, plan))
            paths.append(path)
    return limits.corner_sets(paths)


def every_corner(changes):
    return {corner: changes for corner in CORNERS}


def show(violations):
    for violation in violations:
        print(f"  {violation}")
    print(f"{len(violations)} violation(s)")
    return violations


def test_planted_set_is_coherent(tmp_path):
    print("checking the planted set, whose every driver stays within every input's limit")
    corners = plant(tmp_path)
    assert sorted(corners) == sorted(CORNERS) and all(len(paths) == 2 for paths in corners.values())
    assert show(limits.check(corners)) == []


def test_driver_past_another_cells_limit(tmp_path):
    # At 80 fF planted_inv rises in 620 ns at its own limit of 1000 ns, past planted_buf's 500 ns.
    print("raising planted_inv's max_capacitance to 80 fF at every corner")
    violations = show(limits.check(plant(tmp_path, every_corner({"planted_inv": {"max_capacitance": 80.0}}))))
    assert {(violation.corner, violation.cell, violation.kind) for violation in violations} == {
        (corner, "planted_inv", "transition") for corner in CORNERS}
    typical = [str(violation) for violation in violations if violation.corner == TYPICAL]
    assert any("rise_transition reaches 620 ns at 1000 ns and 80 fF" in text for text in typical), typical
    assert all("least input limit 500 ns of planted_buf A" in text for text in typical)


def test_per_corner_max_capacitance_fails_at_another_corner(tmp_path):
    # At the slow corner planted_buf takes 8000 ns (800 ns typical), so 80 fF on planted_inv is coherent there,
    # while the other corners keep 50 fF. At 80 fF the typical and fast corners break planted_buf's 500 ns.
    print("giving planted_inv 80 fF at the slow corner and 50 fF at the others")
    slow = {"planted_inv": {"max_capacitance": 80.0}, "planted_buf": {"A": 800.0}}
    corners = plant(tmp_path / "own", {SLOW: slow})
    for corner, paths in corners.items():
        print(f"checking {corner} alone")
        assert show(limits.check({corner: paths})) == []

    print("checking the three corners together")
    violations = show(limits.check(corners))
    assert {(violation.corner, violation.cell, violation.kind) for violation in violations} == {
        (TYPICAL, "planted_inv", "transition"), (FAST, "planted_inv", "transition")}
    assert all("another corner's max_capacitance against its own 50 fF" in str(violation) for violation in violations)

    print("giving every corner the least of the three, 50 fF")
    least = {SLOW: {"planted_inv": {"max_capacitance": 50.0}, "planted_buf": {"A": 800.0}}}
    assert show(limits.check(plant(tmp_path / "least", least))) == []


@pytest.mark.parametrize("capacitance, passes", [(55.9, True), (56.0, True), (56.1, False)],
                         ids=["just inside", "at the limit", "just past"])
def test_limit_edge(tmp_path, capacitance, passes):
    # planted_inv rises in 220 + 5 C ns at 1000 ns, which is planted_buf's 500 ns at C = 56 fF
    print(f"giving planted_inv {capacitance} fF, where it rises in {220 + 5 * capacitance:.1f} ns")
    violations = show(limits.check(plant(tmp_path, every_corner({"planted_inv": {"max_capacitance": capacitance}}))))
    if passes:
        assert violations == []
    else:
        assert {(violation.corner, violation.kind) for violation in violations} == {
            (corner, "transition") for corner in CORNERS}
        assert all(violation.arc == "A->Y" and "rise_transition" in violation.text for violation in violations)


@pytest.mark.parametrize("change, kind", [
    ({"planted_buf": {"max_capacitance": 120.0}}, "load axis"),
    ({"planted_nand2": {"B": 1200.0}}, "slew axis"),
], ids=["max_capacitance past the load axis", "max_transition past the input axis"])
def test_limit_past_the_axis_end(tmp_path, change, kind):
    print(f"planting {change}, past the tables' last point")
    violations = show(limits.check(plant(tmp_path, every_corner(change))))
    assert {violation.corner for violation in violations if violation.kind == kind} == set(CORNERS)


def worst_by_sampling(table, max_transition, max_capacitance, steps=61):
    transitions = sorted(set(np.linspace(table.transitions[0], max_transition, steps)) | {
        point for point in table.transitions if point <= max_transition})
    loads = sorted(set(np.linspace(table.loads[0], max_capacitance, steps)) | {
        point for point in table.loads if point <= max_capacitance})
    return max(limits.interpolate(table, t, c) for t, c in itertools.product(transitions, loads))


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_worst_point_matches_a_dense_search(seed):
    print(f"searching a random 4x5 table (seed {seed}) at the grid points and densely")
    generator = np.random.default_rng(seed)
    transitions = list(np.cumsum(generator.uniform(1, 10, 4)))
    loads = list(np.cumsum(generator.uniform(1, 10, 5)))
    values = generator.uniform(0, 100, (4, 5)).tolist()
    table = limits.Table(transitions, loads, values)

    # check the interpolation against SciPy's inside the table
    reference = RegularGridInterpolator((transitions, loads), np.array(values))
    inside = (transitions[1] * 0.7 + transitions[2] * 0.3, loads[3] * 0.4 + loads[4] * 0.6)
    assert limits.interpolate(table, *inside) == pytest.approx(reference([inside])[0], rel=1e-12)

    # limits between grid points, then at the far end of both axes
    for max_transition, max_capacitance in ((inside[0], inside[1]), (transitions[-1], loads[-1])):
        value, transition, load = limits.worst(table, max_transition, max_capacitance)
        sampled = worst_by_sampling(table, max_transition, max_capacitance)
        print(f"  up to ({max_transition:.3f}, {max_capacitance:.3f}): {value:.4f} at ({transition:.3f}, {load:.3f}),"
              f" dense search {sampled:.4f}")
        assert transition <= max_transition and load <= max_capacitance
        assert value == pytest.approx(limits.interpolate(table, transition, load))
        assert value >= sampled - 1e-9
        assert value == pytest.approx(sampled, rel=1e-9)


def test_extrapolation_past_the_end():
    print("extrapolating a plane past the last points of both axes")
    table = limits.Table([1.0, 2.0], [10.0, 20.0], [[1 + 0.1 * c + 2 for c in (10.0, 20.0)],
                                                    [1 + 0.1 * c + 4 for c in (10.0, 20.0)]])
    assert limits.interpolate(table, 3.0, 30.0) == pytest.approx(1 + 3 + 6)


def drop_line(pattern):
    def apply(path):
        text = path.read_text()
        changed = re.sub(pattern, "", text, count=1)
        assert changed != text
        path.write_text(changed)
    return apply


def replace(old, new):
    def apply(path):
        text = path.read_text()
        assert old in text
        path.write_text(text.replace(old, new, 1))
    return apply


def drop_cell(name):
    def apply(path):
        text = path.read_text()
        start = text.index(f"  cell ({name})")
        end = text.index("\n  }", text.index(f"    pin (Y)", start)) + len("\n  }")
        path.write_text(text[:start] + text[end:])
    return apply


FAULTS = {
    "missing max_transition": ("hd_harvester", drop_line(r"\n *max_transition : [^;]*;"),
                               "planted_buf pin A: no max_transition"),
    "garbled max_transition": ("hd_harvester", replace("max_transition : ", "max_transition : slow"),
                               "planted_buf pin A: max_transition 'slow"),
    "missing max_capacitance": ("rulv", drop_line(r"\n *max_capacitance : [^;]*;"),
                                "planted_inv pin Y: no max_capacitance"),
    "unreadable file": ("rulv", lambda path: path.write_text(path.read_text()[:900]), "not a readable Liberty file"),
    "missing file": ("rulv", lambda path: path.unlink(), "no such Liberty file"),
    "unknown load unit": ("hd_harvester", replace("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, xf);"),
                          "capacitive_load_unit '1xf' is not a unit that can be read"),
    "missing load unit": ("rulv", replace("capacitive_load_unit (1, ff);", ""), "no capacitive_load_unit"),
    "short table": ("rulv", replace('values ("', 'values ("1, 2", "'), "values are"),
    "cell missing at one corner": ("hd_harvester", drop_cell("planted_nand2"),
                                   "cell planted_nand2 is missing, but given at another corner"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_input_fails(tmp_path, fault):
    prefix, damage, message = FAULTS[fault]
    print(f"planting {fault} in {prefix}__{SLOW}.lib")
    corners = plant(tmp_path)
    damage(tmp_path / f"{prefix}__{SLOW}.lib")
    with pytest.raises(limits.LimitsError) as error:
        limits.check(corners)
    print(error.value)
    assert message in str(error.value)


def test_command_line(tmp_path, capsys):
    print("running python -m rugged_swing.limits on the planted set, then with planted_inv at 80 fF")
    plant(tmp_path / "coherent")
    assert limits.main([str(path) for path in sorted((tmp_path / "coherent").glob("*.lib"))]) == 0
    assert "0 violation(s)" in capsys.readouterr().out

    plant(tmp_path / "broken", every_corner({"planted_inv": {"max_capacitance": 80.0}}))
    assert limits.main([str(path) for path in sorted((tmp_path / "broken").glob("*.lib"))]) == 1
    assert "3 violation(s)" in capsys.readouterr().out

    (tmp_path / "nameless.lib").write_text("library (nameless) { }\n")
    assert limits.main([str(tmp_path / "nameless.lib")]) == 1
    assert "not named prefix__corner.lib" in capsys.readouterr().err


def test_committed_libraries_are_coherent():
    paths = sorted((ROOT / "lib").glob("rulv__*.lib")) + sorted((ROOT / "lib").glob("hd_harvester__*.lib"))
    print(f"checking {len(paths)} committed Liberty files")
    corners = limits.corner_sets(paths)
    assert sorted(corners) == sorted(CORNERS) and all(len(paths) == 2 for paths in corners.values())
    assert show(limits.check(corners)) == []
