# Kit driver survey
import json
import pathlib
import sys

import pytest
from liberty.boolean_functions import parse_boolean_function

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import kit_drivers  # noqa: E402

from rugged_swing import spice, survey  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "kit_drivers"
TYP = spice.corner("harvester-typ")

INVERTER = kit_drivers.KitCell(
    "sky130_fd_sc_hd__inv_1",
    CASES / "unused.spice",
    ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
    "Y",
    arcs=(kit_drivers.Arc("A", {}, inverting=True),),
)
NAND = kit_drivers.KitCell(
    "sky130_fd_sc_hd__nand2_1",
    CASES / "unused.spice",
    ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"),
    "Y",
    arcs=(kit_drivers.Arc("A", {"B": 1}, inverting=True), kit_drivers.Arc("B", {"A": 1}, inverting=True)),
)
FLOP = kit_drivers.KitCell(
    "sky130_fd_sc_hd__dfrtp_1",
    CASES / "unused.spice",
    ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"),
    "Q",
    flop=kit_drivers.Flop("CLK", "D", "RESET_B", 1),
)


def arc_figures(index, rise, fall):
    figures = {}
    for prefix in ("pre_", ""):
        name = f"{prefix}a{index}_"
        figures.update({
            f"{name}rise_delay": 1.5e-6, f"{name}fall_delay": 1.6e-6,
            f"{name}rise_transition": rise, f"{name}fall_transition": fall,
            f"{name}start_level": 0.5, f"{name}mid_level": 0.0, f"{name}end_level": 0.5,
        })
    figures[f"a{index}_input_rise"] = rise
    figures[f"a{index}_input_fall"] = fall
    return figures


FLOP_GOOD = {
    "pre_rise_delay": 1.2e-5, "pre_fall_delay": 1.1e-5, "pre_rise_transition": 2e-6, "pre_fall_transition": 5e-7,
    "pre_before_rise_level": 0.0, "pre_before_fall_level": 0.5, "pre_end_level": 0.0,
    "rise_delay": 1.2e-5, "fall_delay": 1.1e-5, "rise_transition": 2e-6, "fall_transition": 5e-7,
    "before_rise_level": 0.0, "before_fall_level": 0.5, "end_level": 0.0,
    "clock_rise": 2e-6, "data_rise": 2e-6, "data_fall": 5e-7,
}


def planted(monkeypatch, values, drop=None, garble=None):
    """Make the bench read the given figures instead of running ngspice."""
    lines = []
    for name, value in values.items():
        if name == drop:
            continue
        lines.append(f"{name} = {'1.2.3e-9' if name == garble else f'{value:.6e}'}")
    monkeypatch.setattr(spice, "run_timed", lambda *arguments: ("\n".join(lines) + "\n", 0.5))


def measure(cell):
    return kit_drivers.measure(cell, TYP, "unused", 1e-16)


def test_missing_figure_fails(monkeypatch):
    print("dropping a0_rise_transition from the planted output")
    planted(monkeypatch, arc_figures(0, 2.1e-6, 4.1e-7), drop="a0_rise_transition")
    with pytest.raises(spice.SpiceError, match="a0_rise_transition"):
        measure(INVERTER)


def test_garbled_figure_fails(monkeypatch):
    print("garbling a0_fall_transition in the planted output")
    planted(monkeypatch, arc_figures(0, 2.1e-6, 4.1e-7), garble="a0_fall_transition")
    with pytest.raises(spice.SpiceError, match="a0_fall_transition"):
        measure(INVERTER)


def test_non_positive_transition_fails(monkeypatch):
    print("planting a negative fall transition")
    planted(monkeypatch, dict(arc_figures(0, 2.1e-6, 4.1e-7), a0_fall_transition=-1e-9))
    with pytest.raises(kit_drivers.BenchError, match="a0_fall_transition"):
        measure(INVERTER)


# VDD is 0.5 V at harvester-typ, so every settled level must lie within 50 mV of its rail
@pytest.mark.parametrize("cell, level, value, fails", [
    (INVERTER, "a0_mid_level", 0.0499, False),
    (INVERTER, "a0_mid_level", 0.0501, True),
    (INVERTER, "pre_a0_start_level", 0.4501, False),
    (INVERTER, "pre_a0_start_level", 0.4499, True),
    (INVERTER, "a0_end_level", 0.4499, True),
    (FLOP, "before_fall_level", 0.4501, False),
    (FLOP, "before_fall_level", 0.4499, True),
    (FLOP, "pre_end_level", 0.0499, False),
    (FLOP, "pre_end_level", 0.0501, True),
])
def test_settled_levels_at_ten_percent_of_the_rails(monkeypatch, cell, level, value, fails):
    print(f"{kit_drivers.short(cell.name)}: {level} = {value} V")
    good = FLOP_GOOD if cell.flop else arc_figures(0, 2.1e-6, 4.1e-7)
    planted(monkeypatch, dict(good, **{level: value}))
    if fails:
        with pytest.raises(kit_drivers.BenchError, match="not within 10% of the"):
            measure(cell)
    else:
        measure(cell)


def test_input_ramp_must_follow_the_first_run(monkeypatch):
    print("planting an input rise ramp of 0.1 us against a first-run rise of 2.1 us")
    planted(monkeypatch, dict(arc_figures(0, 2.1e-6, 4.1e-7), a0_input_rise=1e-7))
    with pytest.raises(kit_drivers.BenchError, match="input rise ramp"):
        measure(INVERTER)


@pytest.mark.parametrize("a_rise, b_rise, pin", [(3e-6, 2e-6, "A"), (2e-6, 3e-6, "B")])
def test_slowest_arc_of_a_cell(monkeypatch, a_rise, b_rise, pin):
    planted(monkeypatch, {**arc_figures(0, a_rise, 4e-7), **arc_figures(1, b_rise, 5e-7)})
    entry, arcs = measure(NAND)
    print(f"A rise {a_rise:g} s, B rise {b_rise:g} s: slowest {entry['pin']} {entry['edge']}")
    assert (entry["pin"], entry["edge"], entry["transition_s"]) == (pin, "rise", max(a_rise, b_rise))
    assert entry["side"] == ({"B": 1} if pin == "A" else {"A": 1})
    assert len(arcs) == 2


@pytest.mark.parametrize("rise, fall, edge", [(2e-6, 1e-6, "rise"), (1e-6, 2e-6, "fall")])
def test_slowest_edge_of_a_flop(monkeypatch, rise, fall, edge):
    values = dict(FLOP_GOOD, rise_transition=rise, fall_transition=fall)
    planted(monkeypatch, values)
    entry, _ = measure(FLOP)
    print(f"Q rise {rise:g} s, fall {fall:g} s: slowest {entry['edge']}")
    assert (entry["edge"], entry["transition_s"], entry["pin"]) == (edge, max(rise, fall), "CLK")
    assert entry["side"] == {"D": 1 if edge == "rise" else 0, "RESET_B": 1}


@pytest.mark.parametrize("order", [("inv_1", "xor2_1"), ("xor2_1", "inv_1")])
def test_slowest_cell_of_a_corner(order):
    figures = {"inv_1": 2.1e-6, "xor2_1": 9.9e-6}
    cells = {
        f"sky130_fd_sc_hd__{name}": {"transition_s": figures[name], "pin": "A", "side": {}, "edge": "rise"}
        for name in order
    }
    slowest = kit_drivers.slowest_cell(cells)
    print(f"cells in order {order}: slowest {slowest['cell']}")
    assert slowest["cell"] == "sky130_fd_sc_hd__xor2_1"
    assert slowest["transition_s"] == 9.9e-6


@pytest.mark.parametrize("function, inputs, expected", [
    ("(!A) | (!B)", ("A", "B"), [("A", {"B": 1}, True), ("B", {"A": 1}, True)]),
    ("(A&!B) | (!A&B)", ("A", "B"), [
        ("A", {"B": 0}, False), ("A", {"B": 1}, True), ("B", {"A": 0}, False), ("B", {"A": 1}, True),
    ]),
    ("(!A1&!B1) | (!A2&!B1)", ("A1", "A2", "B1"), [
        ("A1", {"A2": 1, "B1": 0}, True),
        ("A2", {"A1": 1, "B1": 0}, True),
        ("B1", {"A1": 0, "A2": 0}, True),
        ("B1", {"A1": 0, "A2": 1}, True),
        ("B1", {"A1": 1, "A2": 0}, True),
    ]),
])
def test_side_states(function, inputs, expected):
    parsed = parse_boolean_function(function)
    arcs = [
        (arc.pin, arc.side, arc.inverting)
        for pin in inputs
        for arc in kit_drivers.sensitizing_states(parsed, pin, inputs)
    ]
    print(f"{function}: {len(arcs)} arcs")
    assert arcs == expected


def test_loads_take_the_output_on_the_switching_pin():
    lines = kit_drivers.arc_circuit(NAND, 1, NAND.arcs[1])
    print("\n".join(lines))
    assert lines[1] == "xdut1 vpwr in1 0 0 vpwr vpwr out1 sky130_fd_sc_hd__nand2_1"
    assert lines[2] == "xload1_0 vpwr out1 0 0 vpwr vpwr free1_0 sky130_fd_sc_hd__nand2_1"
    assert len(lines) == 2 + kit_drivers.FANOUT


def test_netlist_without_subckt_line_fails(tmp_path):
    print("reading a missing netlist and one without its .subckt line")
    with pytest.raises(kit_drivers.BenchError, match="missing"):
        kit_drivers.netlist_ports("sky130_fd_sc_hd__inv_1", tmp_path)
    with pytest.raises(kit_drivers.BenchError, match="no .subckt line"):
        kit_drivers.netlist_ports("sky130_fd_sc_hd__inv_1", CASES / "no_subckt")


def test_cell_outside_the_list_is_refused(tmp_path):
    print("asking for nokit__inv_1")
    with pytest.raises(SystemExit):
        kit_drivers.main(["--cell", "nokit__inv_1", "--out", str(tmp_path)])


def test_flops_from_the_kit_liberty():
    cells = kit_drivers.kit_cells(["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfstp_1"])
    for cell in cells:
        print(f"{cell.name}: {cell.flop}")
    assert [cell.flop for cell in cells] == [
        kit_drivers.Flop("CLK", "D", "RESET_B", 1),
        kit_drivers.Flop("CLK", "D", "SET_B", 1),
    ]


def test_slowest_transition_of_a_good_file():
    value = survey.slowest_transition(CASES / "kit_drivers.json", "harvester-slow")
    print(f"harvester-slow: {value:g} s")
    assert value == 8.437e-4


def test_slowest_transition_of_a_missing_or_garbled_file(tmp_path):
    print("reading a missing and a garbled survey")
    with pytest.raises(survey.SurveyError, match="missing"):
        survey.slowest_transition(tmp_path / "kit_drivers.json", "harvester-typ")
    with pytest.raises(survey.SurveyError, match="not valid JSON"):
        survey.slowest_transition(CASES / "garbled.json", "harvester-typ")


def test_slowest_transition_of_a_missing_corner():
    print("asking for harvester-fast in a survey of two corners")
    with pytest.raises(survey.SurveyError, match="no corner 'harvester-fast'"):
        survey.slowest_transition(CASES / "kit_drivers.json", "harvester-fast")


@pytest.mark.parametrize("value, message", [
    (0.0, "not a positive time"),
    (-2e-6, "not a positive time"),
    (float("nan"), "not a positive time"),
    (float("inf"), "not a positive time"),
    ("2e-6", "not a number"),
    (True, "not a number"),
    (None, "not a number"),
])
def test_slowest_transition_rejects_a_bad_value(tmp_path, value, message):
    report = json.loads((CASES / "kit_drivers.json").read_text())
    report["corners"]["harvester-typ"]["slowest"]["transition_s"] = value
    path = tmp_path / "kit_drivers.json"
    path.write_text(json.dumps(report))
    print(f"transition_s = {value!r}")
    with pytest.raises(survey.SurveyError, match=message):
        survey.slowest_transition(path, "harvester-typ")


def test_slowest_transition_without_a_value(tmp_path):
    report = json.loads((CASES / "kit_drivers.json").read_text())
    del report["corners"]["harvester-typ"]["slowest"]["transition_s"]
    path = tmp_path / "kit_drivers.json"
    path.write_text(json.dumps(report))
    print("reading a survey without transition_s")
    with pytest.raises(survey.SurveyError, match="no slowest transition_s"):
        survey.slowest_transition(path, "harvester-typ")


def chain_deck(cell, corner, transition):
    # Five stages, each loaded by the next and three dummies (the last by four dummies), so that
    # the fourth stage sees the edge that a long chain of the cell settles to.
    vdd = corner.vdd
    stages, dummies = 5, kit_drivers.FANOUT - 1
    lines = [f"Chain of {stages} {cell.name} at {corner.name}"]
    lines += spice.corner_header(corner.process, corner.temp)
    lines += [f".include {cell.netlist}", f"vpwr vpwr 0 {vdd:g}", f"vin n0 0 pwl(0 0 1e-9 0 101e-9 {vdd:g})"]
    for stage in range(1, stages + 1):
        lines.append(f"x{stage} n{stage - 1} 0 0 vpwr vpwr n{stage} {cell.name}")
        for dummy in range(dummies if stage < stages else dummies + 1):
            lines.append(f"xd{stage}_{dummy} n{stage} 0 0 vpwr vpwr free{stage}_{dummy} {cell.name}")
    step, stop = transition / 50, 40 * transition
    low, high = kit_drivers.SLEW_LOW * vdd, kit_drivers.SLEW_HIGH * vdd
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {step:g} {stop:g} 0 {step:g}",
        f"meas tran stage4_rise trig v(n4) val={low:g} rise=1 targ v(n4) val={high:g} rise=1",
        f"meas tran stage4_level find v(n4) at={stop:g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@pytest.mark.sim
def test_inverter_rise_at_slow_matches_a_chain(tmp_path):
    cell = kit_drivers.kit_cells(["sky130_fd_sc_hd__inv_1"])[0]
    corner = spice.corner("harvester-slow")
    print("running the survey of inv_1 at harvester-slow")
    _, arcs = kit_drivers.measure(cell, corner, tmp_path, 1e-16)
    surveyed = arcs[0]["rise"]

    print("running the five-stage chain")
    output = spice.run(chain_deck(cell, corner, surveyed), tmp_path, "chain")
    values = spice.parse_values(output, ("stage4_rise", "stage4_level"))
    print(f"inv_1 rise at harvester-slow: survey {surveyed * 1e6:.2f} us, chain {values['stage4_rise'] * 1e6:.2f} us")
    assert values["stage4_level"] > 0.9 * corner.vdd
    assert values["stage4_rise"] == pytest.approx(surveyed, rel=0.1)
