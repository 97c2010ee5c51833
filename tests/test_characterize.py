# Characteriser tests
import pathlib

import numpy as np
import pytest

from rugged_swing import characterize, kit, spice
from rugged_swing.characterize import EDGES, Arc, CharError, MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD = 0.5


def ramp_wave(times, levels):
    """A piecewise-linear waveform sampled finely between its corners."""
    time = np.linspace(times[0], times[-1], 20001)
    return time, np.interp(time, times, levels)


def planted_edges(fall_at=10.0, rise_at=30.0, fall_time=2.0, rise_time=4.0):
    """Input rises at 5 and falls at 25; an inverting output falls at fall_at and rises at rise_at."""
    time, source = ramp_wave([0, 5, 6, 25, 26, 40], [0, 0, VDD, VDD, 0, 0])
    _, output = ramp_wave(
        [0, fall_at - fall_time / 2, fall_at + fall_time / 2, rise_at - rise_time / 2, rise_at + rise_time / 2, 40],
        [VDD, VDD, 0, 0, VDD, VDD],
    )
    supply = np.where((time > 28) & (time < 32), -1.0, 0.0)
    feed = np.zeros_like(time)
    return {"time": time, "v(in_a)": source, "v(out)": output, "i(vdd)": supply, "i(vin_a)": feed}


# Crossings and edges


def test_crossing_inside_window():
    print("finding a crossing inside its window")
    time, values = ramp_wave([0, 1, 2, 3], [0, 0, 1, 1])
    assert characterize.crossing(time, values, 0.5, "rise", 0, 3) == pytest.approx(1.5, abs=1e-3)


def test_crossing_just_past_window_fails():
    print("a crossing just past the window's end")
    time, values = ramp_wave([0, 1, 2, 3], [0, 0, 1, 1])
    with pytest.raises(MeasureError, match="no rise"):
        characterize.crossing(time, values, 0.5, "rise", 0, 1.499)
    assert characterize.crossing(time, values, 0.5, "rise", 0, 1.501) == pytest.approx(1.5, abs=1e-3)


def test_crossing_before_window_is_not_taken():
    print("a crossing before the window's start")
    time, values = ramp_wave([0, 1, 2, 3], [0, 0, 1, 1])
    with pytest.raises(MeasureError):
        characterize.crossing(time, values, 0.5, "rise", 1.501, 3)


def test_rise_and_fall_are_not_swapped():
    print("measuring a slow rise and a fast fall of one output")
    waves = planted_edges(fall_time=2.0, rise_time=4.0)
    fall = characterize.measure_edge(waves, "A", "rise", "fall", VDD, 4, 24)
    rise = characterize.measure_edge(waves, "A", "fall", "rise", VDD, 24, 40)
    assert fall["transition"] == pytest.approx(0.6 * 2.0, rel=1e-2)
    assert rise["transition"] == pytest.approx(0.6 * 4.0, rel=1e-2)
    assert fall["delay"] == pytest.approx(10.0 - 5.5, abs=1e-2)
    assert rise["delay"] == pytest.approx(30.0 - 25.5, abs=1e-2)

    # the supply's charge falls in the rising edge's window only
    assert rise["supply_charge"] == pytest.approx(4.0, rel=1e-2)
    assert fall["supply_charge"] == pytest.approx(0.0, abs=1e-9)


def test_edge_of_the_wrong_sense_fails():
    print("asking a falling output for a rise in its window")
    waves = planted_edges()
    with pytest.raises(MeasureError, match="no rise"):
        characterize.measure_edge(waves, "A", "rise", "rise", VDD, 4, 24)


@pytest.mark.parametrize("end, fails", [(29.0, True), (31.9, True), (31.94, False), (32.2, False)])
def test_output_must_settle_in_window(end, fails):
    print(f"a window ending at {end} s on a rise that ends at 32 s (2% short at 31.92 s)")
    waves = planted_edges(rise_at=30.0, rise_time=4.0)
    if fails:
        with pytest.raises(MeasureError):
            characterize.measure_edge(waves, "A", "fall", "rise", VDD, 24, end)
    else:
        characterize.measure_edge(waves, "A", "fall", "rise", VDD, 24, end)


def test_missing_waveform_fails():
    print("an edge without its supply current")
    waves = planted_edges()
    del waves["i(vdd)"]
    with pytest.raises(MeasureError, match="missing"):
        characterize.measure_edge(waves, "A", "rise", "fall", VDD, 4, 24)


def test_integral_outside_run_fails():
    time, values = ramp_wave([0, 1], [1, 1])
    assert characterize.integral(time, values, 0.25, 0.75) == pytest.approx(0.5)
    with pytest.raises(MeasureError, match="outside"):
        characterize.integral(time, values, 0.5, 1.1)


# Raw files


def write_raw(path, names, table, flags="real"):
    header = [
        "Title: planted", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
        f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_raw_file_reads_back(tmp_path):
    print("reading a planted binary raw file")
    path = tmp_path / "p.raw"
    write_raw(path, ["time", "v(out)"], [[0, 0.1], [1, 0.2], [2, 0.3]])
    waves = characterize.read_raw(path)
    assert list(waves["v(out)"]) == [0.1, 0.2, 0.3]


def test_raw_file_missing_or_garbled_fails(tmp_path):
    print("reading a missing, a text and a truncated raw file")
    with pytest.raises(MeasureError, match="missing"):
        characterize.read_raw(tmp_path / "none.raw")
    (tmp_path / "text.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(MeasureError, match="binary"):
        characterize.read_raw(tmp_path / "text.raw")
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(out)"], [[0, 0.1], [1, 0.2], [2, 0.3]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError, match="numbers"):
        characterize.read_raw(path)
    write_raw(path, ["time", "v(out)"], [[0, 0.1]], flags="complex")
    with pytest.raises(MeasureError, match="real"):
        characterize.read_raw(path)


# Functions and arcs


def test_inverter_and_buffer_arcs():
    print("arcs of an inverter and a buffer")
    assert characterize.arcs_of("!A", ("A",)) == [Arc("A", (), "negative_unate")]
    assert characterize.arcs_of("A", ("A",)) == [Arc("A", (), "positive_unate")]


def test_two_input_arcs():
    print("arcs of a NAND and an XOR")
    nand = characterize.arcs_of("!(A&B)", ("A", "B"))
    assert nand == [Arc("A", (("B", 1),), "negative_unate"), Arc("B", (("A", 1),), "negative_unate")]
    xor = characterize.arcs_of("(A^B)", ("A", "B"))
    assert {(arc.pin, arc.side, arc.sense) for arc in xor} == {
        ("A", (("B", 0),), "positive_unate"), ("A", (("B", 1),), "negative_unate"),
        ("B", (("A", 0),), "positive_unate"), ("B", (("A", 1),), "negative_unate"),
    }
    assert Arc("A", (("B", 1),), "negative_unate").when == "B"
    assert Arc("A", (("B", 0),), "positive_unate").when == "!B"


def test_grouping_keeps_whens_only_where_the_sense_differs():
    print("grouping arcs of an XOR and an AOI")
    xor = list(characterize.grouped(characterize.arcs_of("(A^B)", ("A", "B"))))
    assert sorted((pin, when) for pin, _, when, _ in xor) == [("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]
    aoi = list(characterize.grouped(characterize.arcs_of("!((A1&A2)|B1)", ("A1", "A2", "B1"))))
    assert [(pin, when, len(group)) for pin, _, when, group in aoi] == [("A1", "", 1), ("A2", "", 1), ("B1", "", 3)]


@pytest.mark.parametrize("function", ["!C", "!(A&", "A+"])
def test_bad_function_fails(function):
    with pytest.raises(CharError):
        characterize.arcs_of(function, ("A",))


def test_constant_function_has_no_arc():
    with pytest.raises(CharError, match="no arc"):
        characterize.arcs_of("A|!A", ("A",))


# Ports and area


def test_ports_read_with_continuation(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* planted\n.subckt cell A VGND\n+ VNB VPB VPWR Y\nX0 Y A VGND VNB n w=1 l=1\n.ends\n")
    assert characterize.read_ports(path, "cell") == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")


def test_missing_or_wrong_netlist_fails(tmp_path):
    print("a missing netlist and one without the cell")
    with pytest.raises(CharError, match="missing"):
        characterize.read_ports(tmp_path / "none.spice", "cell")
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(CharError, match="no .subckt cell"):
        characterize.read_ports(path, "cell")


def test_ports_must_match_the_function(tmp_path):
    cell = characterize.Cell("cell", tmp_path, ("A", "VGND", "VNB", "VPB", "VPWR", "Z"), ("A",), "Y", "!A", 1.0)
    with pytest.raises(CharError, match="differ"):
        characterize.check_ports(cell)


def test_lef_area(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell\n  SIZE 1.380 BY 2.720 ;\nEND cell\n")
    assert characterize.lef_area(path) == pytest.approx(3.7536)
    path.write_text("MACRO cell\nEND cell\n")
    with pytest.raises(CharError, match="SIZE"):
        characterize.lef_area(path)


# Sizing, axes and bends


def sizing_values(labels, delays, transitions, heavy_transitions, leak=(1e-13, 2e-12), limited=None):
    values = {f"leak_{index}": current for index, current in enumerate(leak)}
    limited = limited or [(5e-8, 2e-7)] * len(labels)
    for label, delay, transition, heavy, (limit_unit, limit_heavy) in zip(labels, delays, transitions,
                                                                        heavy_transitions, limited):
        for number in (1, 2):
            values[f"s_{label}_d{number}"] = delay
            values[f"s_{label}_t{number}"] = transition
            values[f"s_{label}_hd{number}"] = delay * 10
            values[f"s_{label}_ht{number}"] = heavy
            values[f"s_{label}_ld{number}"] = delay * 2
            values[f"s_{label}_lt{number}"] = limit_unit
            values[f"s_{label}_lhd{number}"] = delay * 20
            values[f"s_{label}_lht{number}"] = limit_heavy
    return values


def nand_arcs():
    return characterize.arcs_of("!(A&B)", ("A", "B"))


def sized(delays, heavy, limited=None, limit=1e-6):
    arcs = nand_arcs()
    states = characterize.input_states(("A", "B"))
    values = sizing_values([arc.label for arc in arcs], delays, [1e-8, 1e-8], heavy, leak=(1, 2, 3, 4),
                           limited=limited)
    cell = characterize.Cell("nand", None, (), ("A", "B"), "Y", "!(A&B)", 1)
    return characterize.size(cell, arcs, values, states, 1e-15, limit)


def test_intrinsic_delay_is_greatest_in_both_orders():
    print("intrinsic delay from two arcs, in both orders")
    assert sized([1e-8, 3e-8], [1e-7, 1e-7]).intrinsic == pytest.approx(3e-8)
    assert sized([3e-8, 1e-8], [1e-7, 1e-7]).intrinsic == pytest.approx(3e-8)


def test_load_end_is_least_in_both_orders():
    print("load-axis end from a weak and a strong arc driven at the limit, in both orders")
    # the weak arc's transition grows three times as fast, so it reaches the limit first
    forward = sized([2e-8, 2e-8], [1e-7, 1e-7], limited=[(5e-8, 6.5e-7), (5e-8, 2.5e-7)]).load_end
    backward = sized([2e-8, 2e-8], [1e-7, 1e-7], limited=[(5e-8, 2.5e-7), (5e-8, 6.5e-7)]).load_end
    slope = (6.5e-7 - 5e-8) / 29e-15
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(1e-15 + (1e-6 - 5e-8) / slope, rel=1e-9, abs=0)


def test_sizing_rejects_bad_figures():
    print("sizing with a negative leakage and with a transition that does not grow")
    arcs = characterize.arcs_of("!A", ("A",))
    states = characterize.input_states(("A",))
    cell = characterize.Cell("cell", None, (), ("A",), "Y", "!A", 1)
    values = sizing_values(["A"], [2e-8], [1e-8], [1e-7], leak=(-1e-13, 2e-12))
    with pytest.raises(CharError, match="not positive"):
        characterize.size(cell, arcs, values, states, 1e-15, 1e-6)
    values = sizing_values(["A"], [2e-8], [1e-8], [1e-8])
    with pytest.raises(CharError, match="do not grow"):
        characterize.size(cell, arcs, values, states, 1e-15, 1e-6)
    values = sizing_values(["A"], [2e-8], [1e-8], [1e-7], limited=[(5e-8, -5e-8)])
    with pytest.raises(CharError, match="not positive"):
        characterize.size(cell, arcs, values, states, 1e-15, 1e-6)


def test_load_end_needs_room():
    print("a cell whose transition, driven at the limit, is past the limit at two unit gates")
    arcs = characterize.arcs_of("!A", ("A",))
    states = characterize.input_states(("A",))
    values = sizing_values(["A"], [1e-9], [5e-8], [1e-7], limited=[(9e-7, 4e-6)])
    with pytest.raises(CharError, match="two unit gates"):
        characterize.size(characterize.Cell("cell", None, (), ("A",), "Y", "!A", 1), arcs, values, states, 1e-15,
                          1e-6)


@pytest.mark.parametrize("transition, fails", [(0.999e-6, False), (1.001e-6, True)])
def test_limit_load_at_one_unit_gate(transition, fails):
    print(f"an edge of {transition:g} s at one unit gate, driven at a limit of 1e-06 s")
    if fails:
        with pytest.raises(CharError, match="already past"):
            characterize.limit_load(1e-15, 30e-15, transition, 2e-6, 1e-6, "edge", 1e8)
    else:
        assert characterize.limit_load(1e-15, 30e-15, transition, 2e-6, 1e-6, "edge", 1e8) > 1e-15


@pytest.mark.parametrize("heavy", [2.21e-4, 2.15e-4])
def test_limit_load_where_the_heavy_edge_is_no_slower(heavy):
    print(f"edges of 2.21e-04 s at one unit gate and {heavy:g} s at 30, driven at a limit of 8.4e-04 s")
    found = characterize.limit_load(1e-15, 30e-15, 2.21e-4, heavy, 8.4e-4, "edge", 1e10)
    assert found == pytest.approx(30e-15 + (8.4e-4 - heavy) / 1e10, rel=1e-9, abs=0)
    with pytest.raises(CharError, match="do not grow"):
        characterize.limit_load(1e-15, 30e-15, 2.21e-4, heavy, 8.4e-4, "edge", 0.0)


@pytest.mark.parametrize("scale, limit", [(1e-7, 2e-6), (3e-6, 2e-6)])
def test_input_axis_ends_at_the_limit(scale, limit):
    print(f"input axis of a cell with a time scale of {scale:g} s and a limit of {limit:g} s")
    axis = characterize.input_axis(scale, limit)
    assert axis[0] == pytest.approx(scale / 2)
    assert axis[-1] == limit
    assert len(axis) == characterize.POINTS
    ratios = np.diff(np.log(axis))
    assert ratios == pytest.approx(np.full(len(ratios), ratios[0]))


@pytest.mark.parametrize("scale, fails", [(1.999e-6, False), (2.001e-6, True)])
def test_input_axis_starts_below_the_limit(scale, fails):
    print(f"input axis starting at half of {scale:g} s against a limit of 1e-06 s")
    if fails:
        with pytest.raises(CharError, match="past the transition limit"):
            characterize.input_axis(scale, 1e-6)
    else:
        assert characterize.input_axis(scale, 1e-6)[0] < 1e-6


@pytest.mark.parametrize("limit", [None, float("nan"), -1e-6, 0.0, "1e-6"])
def test_input_axis_rejects_bad_limit(limit):
    with pytest.raises(CharError, match="transition limit"):
        characterize.input_axis(1e-7, limit)


# max_capacitance

LOADS = [1e-15, 2e-15, 4e-15, 8e-15]


def test_max_capacitance_is_where_a_row_reaches_the_limit():
    print("a transition table that reaches the limit halfway between its third and fourth loads")
    table = [[1e-7, 2e-7, 4e-7, 8e-7], [2e-7, 3e-7, 5e-7, 9e-7]]
    # the second row reaches 7e-7 at 4e-15 + (7e-7 - 5e-7) / (4e-7) * 4e-15
    assert characterize.max_capacitance(LOADS, [table], 7e-7) == pytest.approx(6e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("end", [0.999e-6, 1.001e-6])
def test_max_capacitance_just_inside_and_past_the_axis_end(end):
    print(f"a row that ends at {end:g} s against a limit of 1e-06 s")
    table = [[1e-7, 2e-7, 6e-7, end]]
    found = characterize.max_capacitance(LOADS, [table], 1e-6)
    if end > 1e-6:
        assert found < 8e-15
        assert found == pytest.approx(4e-15 + (1e-6 - 6e-7) / (end - 6e-7) * 4e-15, rel=1e-9, abs=0)
    else:
        assert found == 8e-15


def test_max_capacitance_is_least_in_both_orders():
    print("a weak and a strong table, in both orders")
    weak = [[1e-7, 4e-7, 8e-7, 16e-7]]
    strong = [[1e-7, 2e-7, 4e-7, 8e-7]]
    forward = characterize.max_capacitance(LOADS, [weak, strong], 6e-7)
    backward = characterize.max_capacitance(LOADS, [strong, weak], 6e-7)
    assert forward == backward == pytest.approx(2e-15 + (6e-7 - 4e-7) / 4e-7 * 2e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("loads, tables, limit, message", [
    (LOADS, [[[1e-7, 2e-7, 4e-7]]], 1e-6, "does not fit"),
    (LOADS, [[[1e-7, float("nan"), 4e-7, 8e-7]]], 1e-6, "does not fit"),
    (LOADS, [], 1e-6, "no transition table"),
    ([1e-15, 1e-15, 2e-15, 3e-15], [[[1e-7, 2e-7, 4e-7, 8e-7]]], 1e-6, "not rising"),
    (LOADS, [[[1e-7, 2e-7, 4e-7, 8e-7]]], None, "transition limit"),
    (LOADS, [[[2e-6, 3e-6, 4e-6, 8e-6]]], 1e-6, "lightest load"),
])
def test_max_capacitance_rejects_bad_input(loads, tables, limit, message):
    with pytest.raises(CharError, match=message):
        characterize.max_capacitance(loads, tables, limit)


def test_survey_file_missing_or_garbled_stops_the_axis(tmp_path):
    print("characterisation with a missing and a garbled survey")
    arguments = ["rulv_inv_1", "--out", str(tmp_path / "char"), "--extracted", str(ROOT / "tests" / "cases" / "characterize"),
                 "--lef", str(ROOT / "tests" / "cases" / "characterize")]
    assert characterize.main(arguments + ["--survey", str(tmp_path / "none.json")]) == 1
    (tmp_path / "garbled.json").write_text('{"corners": {"harvester-typ": ')
    assert characterize.main(arguments + ["--survey", str(tmp_path / "garbled.json")]) == 1


def test_fine_axis_puts_midpoints_between():
    assert characterize.fine([1, 4, 16]) == pytest.approx([1, 2, 4, 8, 16])


def test_bend_past_five_percent_adds_a_point():
    print("midpoints 5.5% and 4.5% of the interval's largest delay off the straight line")
    axis = [1.0, 2.0, 3.0, 4.0, 5.0]
    straight = np.array([[1.0, 1.0], [2.0, 2.0], [3.0, 3.0], [4.0, 4.0], [5.0, 5.0]])
    bent = straight.copy()
    bent[1, 1] = 2.0 + 0.055 * 3.0
    bent[3, 0] = 4.0 - 0.045 * 5.0
    assert characterize.bends(axis, [straight], 1) == []
    assert characterize.bends(axis, [bent], 1) == [1]
    assert characterize.bends(axis, [bent.T], 2) == [1]
    bent[3, 0] = 4.0 - 0.055 * 5.0
    assert characterize.bends(axis, [bent], 1) == [1, 3]


def test_delay_through_zero_is_judged_against_the_interval():
    print("a delay that crosses zero at a midpoint, 4.5% and 5.5% of the interval's largest delay off the line")
    axis = [1.0, 2.0, 3.0]
    table = np.array([[-1.0], [0.045], [1.0]])
    assert characterize.bends(axis, [table], 1) == []
    table[1, 0] = -0.055
    assert characterize.bends(axis, [table], 1) == [1]


def test_slowest_side_state_in_both_orders():
    print("picking the slower side state at each point, in both orders")
    arcs = characterize.arcs_of("!((A1&A2)|B1)", ("A1", "A2", "B1"))
    b1 = [arc for arc in arcs if arc.pin == "B1"]
    slow = {name: np.full((2, 2), 2.0) for name in
            ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")}
    fast = {name: np.full((2, 2), 1.0) for name in slow}
    mixed = {name: np.array([[3.0, 1.0], [1.0, 1.0]]) for name in slow}
    for order in ((slow, fast, mixed), (mixed, fast, slow)):
        results = {arc.label: tables for arc, tables in zip(b1, order)}
        picked = characterize.pick_slowest(b1, results)["B1"]
        assert picked["cell_rise"].tolist() == [[3.0, 2.0], [2.0, 2.0]]
        assert picked["rise_transition"].tolist() == [[3.0, 2.0], [2.0, 2.0]]


def test_garbled_sizing_output_fails(monkeypatch, tmp_path):
    print("a sizing run whose output lacks a figure, and one with a garbled figure")
    cell = characterize.Cell("rulv_inv_1", ROOT / "tests" / "cases" / "characterize" / "rulv_inv_1.spice",
                             ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), "Y", "!A", 3.7536)
    good = sizing_values(["A"], [2e-8], [1e-8], [1e-7])
    corner = spice.corner("harvester-typ")
    for broken in ("drop", "garble"):
        values = dict(good)
        lines = []
        for name, value in values.items():
            if broken == "drop" and name == "s_A_t2":
                continue
            lines.append(f"{name} = {'1.2.3e-9' if broken == 'garble' and name == 's_A_t2' else value}")
        monkeypatch.setattr(spice, "run_timed", lambda *arguments, text="\n".join(lines): (text + "\n", 0.1))
        with pytest.raises(spice.SpiceError, match="s_A_t2"):
            characterize.characterize(cell, corner, 1e-6, 1e-15, tmp_path, log=lambda text: None)


# Table runs with planted figures


def knee(width):
    """A delay that doubles around an input transition of 5 us, over about width decades."""
    def delay(slew, load):
        return 1e-7 * (2 + np.tanh((np.log10(slew) + 5.3) / width)) + 1e6 * load
    return delay


def planted_run(monkeypatch, tmp_path, delay):
    """Run the characteriser on rulv_inv_1 with planted sizing figures and a delay function for every point."""
    sizing = sizing_values(["A"], [2e-8], [1e-8], [1e-7])
    text = "\n".join(f"{name} = {value:.6e}" for name, value in sizing.items()) + "\n"
    monkeypatch.setattr(spice, "run_timed", lambda deck, folder, name: (text if name == "sizing" else "", 0.1))
    runs = []

    def point(folder, arc, index, slew, load, sizing, vdd):
        runs.append((slew, load))
        figures = {name: delay(slew, load) for name in characterize.TABLES}
        return figures, {"rise": 1e-16, "fall": 1e-16}

    monkeypatch.setattr(characterize, "measure_point", point)
    cell = characterize.Cell("rulv_inv_1", ROOT / "tests" / "cases" / "characterize" / "rulv_inv_1.spice",
                             ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), "Y", "!A", 3.7536)
    lines = []

    def log(text):
        print(text)
        lines.append(text)

    result = characterize.characterize(cell, spice.corner("harvester-typ"), 1e-3, 1e-15, tmp_path, log=log)
    return result, runs, sum("table run" in line for line in lines)


def worst_bend(result, delay):
    """Largest miss of straight interpolation at the midpoint of any interval of the written axes, in percent
    of the interval's largest delay."""
    worst = 0.0
    slews, loads = result["index_transition_s"], result["index_load_f"]
    for low, high in zip(slews, slews[1:]):
        middle = np.sqrt(low * high)
        share = (middle - low) / (high - low)
        for load in loads:
            values = [delay(low, load), delay(middle, load), delay(high, load)]
            guess = values[0] + share * (values[2] - values[0])
            worst = max(worst, abs(guess - values[1]) / max(abs(value) for value in values) * 100)
    return worst


def test_straight_delay_keeps_seven_points(monkeypatch, tmp_path):
    print("a delay linear in input transition and load")
    result, runs, passes = planted_run(monkeypatch, tmp_path, lambda slew, load: 1e-7 + 0.5 * slew + 1e6 * load)
    assert len(result["index_transition_s"]) == len(result["index_load_f"]) == characterize.POINTS
    assert len(runs) == 13 * 13 and passes == 1


def test_bent_delay_gains_points_until_within_five_percent(monkeypatch, tmp_path):
    print("a delay with a knee that needs midpoints of midpoints: points are added until every interval is within 5%")
    delay = knee(0.2)
    result, runs, passes = planted_run(monkeypatch, tmp_path, delay)
    print(f"{len(result['index_transition_s'])} input points after {len(runs)} simulated points in {passes} runs,"
          f" worst midpoint miss {worst_bend(result, delay):.2f}%")
    assert passes >= 3
    assert len(result["index_transition_s"]) > characterize.POINTS
    assert worst_bend(result, delay) <= characterize.BEND_PCT
    assert len(runs) == len(set(runs))


def test_delay_that_keeps_bending_fails(monkeypatch, tmp_path):
    print("a delay that steps by a factor of 2, which no number of points resolves")
    with pytest.raises(CharError, match="still bends"):
        planted_run(monkeypatch, tmp_path, lambda slew, load: 1e-7 * (1 + (slew > 3.3e-6)) + 1e6 * load)


# Simulation


@pytest.mark.sim
def test_leakage_moves_less_than_one_percent_with_gmin(tmp_path):
    print("leakage of rulv_inv_1 at harvester-slow with gmin 1e-16 S and 1e-17 S")
    cell = characterize.rulv_cell("rulv_inv_1", ROOT / "build" / "extracted", ROOT / "build" / "lef")
    corner = spice.corner("harvester-slow")
    states = characterize.input_states(cell.inputs)
    found = []
    for gmin in (1e-16, 1e-17):
        deck = characterize.sizing_deck(cell, corner, [], states, 1e-15, 1e-6, gmin)
        values = spice.parse_values(spice.run(deck, tmp_path / f"{gmin:g}", "leakage"), ["leak_0", "leak_1"])
        found.append(values)
    for name in ("leak_0", "leak_1"):
        change = abs(found[1][name] - found[0][name]) / found[0][name]
        print(f"{name}: {found[0][name]:.5g} A and {found[1][name]:.5g} A, {100 * change:.3f}%")
        assert change < 0.01


@pytest.mark.sim
@pytest.mark.parametrize("corner_name, slew, load", [
    ("harvester-typ", 3.979e-6, 4.05e-15),
    ("harvester-slow", 1.599e-4, 5.688e-15),
])
def test_table_step_agrees_with_a_finer_run(tmp_path, corner_name, slew, load):
    print(f"a slow-input point of rulv_buf_2 at {corner_name}, at the table's step and 100 times finer")
    cell = characterize.rulv_cell("rulv_buf_2", ROOT / "build" / "extracted", ROOT / "build" / "lef")
    corner = spice.corner(corner_name)
    arcs = characterize.arcs_of(cell.function, cell.inputs)
    states = characterize.input_states(cell.inputs)

    # size as the characteriser does, so that the windows are the table's own
    unit_load, limit = 6e-16, {"harvester-typ": 9.94e-6, "harvester-slow": 8.437e-4}[corner_name]
    deck = characterize.sizing_deck(cell, corner, arcs, states, unit_load, limit)
    names = ["leak_0", "leak_1"] + characterize.sizing_names(arcs[0])
    values = spice.parse_values(spice.run(deck, tmp_path / "sizing", "sizing"), names)
    sizing = characterize.size(cell, arcs, values, states, unit_load, limit)

    found = {}
    for name, samples in (("table", characterize.SAMPLES_PER_SLOT), ("fine", 100 * characterize.SAMPLES_PER_SLOT)):
        characterize.SAMPLES_PER_SLOT, saved = samples, characterize.SAMPLES_PER_SLOT
        try:
            deck = characterize.table_deck(cell, corner, arcs, [(slew, load)], sizing)
            spice.run(deck, tmp_path / name, "tables")
            found[name], _ = characterize.measure_point(tmp_path / name, arcs[0], 0, slew, load, sizing, corner.vdd)
        finally:
            characterize.SAMPLES_PER_SLOT = saved
    for table in characterize.TABLES:
        coarse, fine = found["table"][table], found["fine"][table]
        print(f"{table}: {coarse:.5g} at the table's step, {fine:.5g} at a hundredth of it")
        assert coarse == pytest.approx(fine, rel=0.01, abs=0)


# Between points, as a Liberty reader interpolates


def planted_fine_table(deviation, row, column):
    """A plane on a 2 x 2 grid with its midpoints, one of them moved so that the plane misses it by the given
    share of its new value (up for a positive share, down for a negative one)."""
    slews, loads = characterize.fine([1.0, 3.0], True), characterize.fine([1.0, 5.0], True)
    table = np.array([[10.0 + 2 * slew + loads_value for loads_value in loads] for slew in slews])
    table[row, column] /= 1 - deviation if deviation >= 0 else 1 + abs(deviation)
    return slews, loads, table


@pytest.mark.parametrize("deviation, expected", [
    (0.0, ([], [])), (0.039, ([], [])), (-0.039, ([], [])), (0.041, ([1], [1])), (-0.041, ([1], [1])),
])
def test_between_points_judged_against_the_midpoint(deviation, expected):
    print(f"the cross midpoint moved by {deviation:+.1%} against a limit of 4%")
    slews, loads, table = planted_fine_table(deviation, 1, 1)
    assert characterize.misses(slews, loads, [table], 4.0) == expected


@pytest.mark.parametrize("row, column, expected", [(1, 0, ([1], [])), (0, 1, ([], [1])), (2, 1, ([], [1]))])
def test_between_points_adds_only_the_axis_between(row, column, expected):
    print(f"a miss of 10% at fine point ({row}, {column})")
    slews, loads, table = planted_fine_table(0.10, row, column)
    assert characterize.misses(slews, loads, [table], 4.0) == expected


def test_between_points_takes_the_worst_table_in_either_order():
    print("two tables, one bent at the cross midpoint, in both orders")
    slews, loads, bent = planted_fine_table(0.10, 1, 1)
    _, _, straight = planted_fine_table(0.0, 1, 1)
    assert characterize.misses(slews, loads, [straight, bent], 4.0) == ([1], [1])
    assert characterize.misses(slews, loads, [bent, straight], 4.0) == ([1], [1])


@pytest.mark.parametrize("first, moved", [
    (91.005, True), (90.995, True), (91.011, False), (90.989, False), (91.5, False),
    (0.003, False), (0.499, False), (0.995, True),
])
def test_step_kept_off_the_first_breakpoint(first, moved):
    print(f"a first breakpoint at {first} steps of 1")
    step = characterize.clear_step(1.0, first)
    if moved:
        assert step != 1.0
        share = first / step % 1
        assert 0.4 < share < 0.6
    else:
        assert step == 1.0


@pytest.mark.parametrize("step, first", [(0.0, 1.0), (-1.0, 1.0), (float("nan"), 1.0), (1.0, 0.0),
                                         (1.0, float("inf"))])
def test_step_from_garbled_figures_fails(step, first):
    with pytest.raises(CharError, match="no largest step"):
        characterize.clear_step(step, first)


# Runs again after a step too small


def planted_runs(monkeypatch, tmp_path, outcomes):
    """spice.run_timed that writes each outcome's log and fails where the outcome names a failure."""
    calls = []

    def run_timed(deck, folder, name):
        calls.append(deck)
        text = outcomes[len(calls) - 1]
        (pathlib.Path(folder) / f"{name}.log").write_text(text)
        if text:
            raise spice.SpiceError(f"{name}: ngspice reported a failure: tran simulation(s) aborted")
        return "", 1.5

    monkeypatch.setattr(spice, "run_timed", run_timed)
    return calls


@pytest.mark.parametrize("failures, factors", [(0, [1.0]), (1, [1.0, 0.9]), (2, [1.0, 0.9, 0.8])])
def test_step_too_small_runs_again_with_shorter_steps(monkeypatch, tmp_path, failures, factors):
    print(f"{failures} runs that stop with a step too small, then one that passes")
    outcomes = ["Timestep too small; trouble with node"] * failures + [""]
    calls = planted_runs(monkeypatch, tmp_path, outcomes)
    seconds = characterize.run_with_retries(lambda shorter: shorter, tmp_path, "tables_1", log=print)
    assert calls == factors
    assert seconds == 1.5


def test_step_too_small_three_times_fails(monkeypatch, tmp_path):
    print("every run stops with a step too small")
    planted_runs(monkeypatch, tmp_path, ["Timestep too small"] * 3)
    with pytest.raises(spice.SpiceError, match="aborted"):
        characterize.run_with_retries(lambda shorter: shorter, tmp_path, "tables_1", log=print)


def test_other_failures_are_not_run_again(monkeypatch, tmp_path):
    print("a run that fails for another reason")
    calls = planted_runs(monkeypatch, tmp_path, ["Error: singular matrix", ""])
    with pytest.raises(spice.SpiceError):
        characterize.run_with_retries(lambda shorter: shorter, tmp_path, "tables_1", log=print)
    assert calls == [1.0]


# Each edge from its own settled state, and the step of the sizing runs

KIT_EXTRACTED = ROOT / "build" / "extracted"


def kit_sizing(name, corner, unit_load, limit, folder):
    """A kit cell sized as the characteriser sizes it, with its arcs."""
    cell, = kit.kit_cells([name], KIT_EXTRACTED)
    arcs = characterize.arcs_of(cell.function, cell.inputs)
    states = characterize.input_states(cell.inputs)
    deck = characterize.sizing_deck(cell, corner, arcs, states, unit_load, limit)
    names = [f"leak_{index}" for index in range(len(states))]
    names += [name for arc in arcs for name in characterize.sizing_names(arc)]
    values = spice.parse_values(spice.run(deck, folder, "sizing"), names)
    return cell, arcs, characterize.size(cell, arcs, values, states, unit_load, limit)


@pytest.mark.sim
def test_point_does_not_depend_on_the_slot(tmp_path, monkeypatch):
    print("a21oi_1 A1 at harvester-fast, 178.4 ns and 0.77 fF, with the slot after each ramp as set and ten times"
          " longer at the same step")
    corner = spice.corner("harvester-fast")
    cell, arcs, sizing = kit_sizing("sky130_fd_sc_hd__a21oi_1", corner, 0.770486e-15, 52.9e-9, tmp_path / "sizing")
    arc, = [arc for arc in arcs if arc.pin == "A1"]
    slew, load = 178.422e-9, 0.770486e-15

    # an internal node of the pull-up stack drifts for microseconds, so a run that carried one edge's history into
    # the next read the rising output 6% slow
    found = {}
    for factor in (1, 10):
        monkeypatch.setattr(characterize, "SETTLE_FACTOR", 12 * factor)
        monkeypatch.setattr(characterize, "SAMPLES_PER_SLOT", 400 * factor)
        deck = characterize.table_deck(cell, corner, [arc], [(slew, load)], sizing)
        spice.run(deck, tmp_path / f"x{factor}", "tables")
        found[factor], _ = characterize.measure_point(tmp_path / f"x{factor}", arc, 0, slew, load, sizing, corner.vdd)
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        print(f"{name}: {found[1][name] * 1e9:.4f} ns, {found[10][name] * 1e9:.4f} ns with the longer slot")
        assert found[1][name] == pytest.approx(found[10][name], rel=0.005, abs=0)


def test_each_transient_moves_the_pin_once_from_where_it_settled():
    print("the table deck's transients: one input edge each, starting at the level it leaves")
    cell = characterize.Cell("cell", ROOT / "tests" / "cases" / "characterize" / "rulv_inv_1.spice",
                             ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), "Y", "!A", 1.0)
    arc, = characterize.arcs_of(cell.function, cell.inputs)
    sizing = characterize.Sizing(1e-15, 1e-8, 1e-13, {}, {arc.label: {edge: (1e-8, 1e-8, 0.0, 1e6) for edge in EDGES}})
    deck = characterize.table_deck(cell, spice.corner("harvester-typ"), [arc], [(1e-8, 1e-15)], sizing)
    pulses = [line.split("=")[1].split() for line in deck.splitlines() if line.startswith("alter @vin_A[pulse]")]
    trans = [line for line in deck.splitlines() if line.startswith("tran ")]
    starts = [(float(pulse[1]), float(pulse[2])) for pulse in pulses if float(pulse[1]) != float(pulse[2])]
    assert len(trans) == 2
    assert starts == [(0.0, 0.5), (0.5, 0.0)]


@pytest.mark.sim
def test_sizing_step_agrees_with_a_tenth_of_it(tmp_path, monkeypatch):
    print("sizing of xor2_1 at harvester-slow at its step and at a tenth of it")
    corner = spice.corner("harvester-slow")
    found = {}
    for share in (1.0, 0.1):
        monkeypatch.setattr(characterize, "PRELIMINARY_STEP_SHARE", share)
        _, _, found[share] = kit_sizing("sky130_fd_sc_hd__xor2_1", corner, 5.653e-16, 843.7e-6,
                                        tmp_path / f"{share:g}")
    coarse, fine = found[1.0], found[0.1]
    print(f"intrinsic delay {coarse.intrinsic:.5g} s, {fine.intrinsic:.5g} s at a tenth of the step")
    assert coarse.intrinsic == pytest.approx(fine.intrinsic, rel=0.01, abs=0)
    for label, edges in coarse.model.items():
        for edge, (delay, transition, _, _) in edges.items():
            print(f"{label} {edge}: delay {delay:.5g} s against {fine.model[label][edge][0]:.5g} s")
            assert abs(delay) == pytest.approx(abs(fine.model[label][edge][0]), rel=0.01)


@pytest.mark.sim
def test_xor2_point_agrees_with_a_tenth_of_the_step(tmp_path, monkeypatch):
    print("xor2_1 A (B=0) at harvester-slow, 308 us and 2.95 fF, at the table's step and a tenth of it")
    corner = spice.corner("harvester-slow")
    cell, arcs, sizing = kit_sizing("sky130_fd_sc_hd__xor2_1", corner, 5.653e-16, 843.7e-6, tmp_path / "sizing")
    arc, = [arc for arc in arcs if arc.label == "A_B0"]
    slew, load = 3.08e-4, 2.95e-15
    found = {}
    for samples in (400, 4000):
        monkeypatch.setattr(characterize, "SAMPLES_PER_SLOT", samples)
        deck = characterize.table_deck(cell, corner, [arc], [(slew, load)], sizing)
        spice.run(deck, tmp_path / f"s{samples}", "tables")
        found[samples], _ = characterize.measure_point(tmp_path / f"s{samples}", arc, 0, slew, load, sizing,
                                                       corner.vdd)
    for name in characterize.TABLES:
        print(f"{name}: {found[400][name]:.5g} at the table's step, {found[4000][name]:.5g} at a tenth of it")
    for name in characterize.TABLES:
        assert found[400][name] == pytest.approx(found[4000][name], rel=0.01, abs=0)


def window_energies(tmp_path, monkeypatch, cell, corner, arc, sizing, point):
    """The figures of one point with the slot after each ramp as set and twice as long, at the same step."""
    found = {}
    for factor in (1, 2):
        monkeypatch.setattr(characterize, "SETTLE_FACTOR", 12 * factor)
        monkeypatch.setattr(characterize, "SAMPLES_PER_SLOT", 400 * factor)
        deck = characterize.table_deck(cell, corner, [arc], [point], sizing)
        spice.run(deck, tmp_path / f"x{factor}", "tables")
        found[factor], _ = characterize.measure_point(tmp_path / f"x{factor}", arc, 0, *point, sizing, corner.vdd)
    for name in ("rise_energy", "fall_energy"):
        print(f"{name}: {found[1][name]:.5g} J, {found[2][name]:.5g} J with the slot twice as long")
    return found


@pytest.mark.sim
def test_energy_does_not_depend_on_the_window(tmp_path, monkeypatch):
    print("rulv_buf_2 at harvester-typ, 1.39 us and 4.9 fF, energies over the slot as set and twice as long")
    corner = spice.corner("harvester-typ")
    cell = characterize.rulv_cell("rulv_buf_2", ROOT / "build" / "extracted", ROOT / "build" / "lef")
    arcs = characterize.arcs_of(cell.function, cell.inputs)
    states = characterize.input_states(cell.inputs)
    deck = characterize.sizing_deck(cell, corner, arcs, states, 6e-16, 9.94e-6)
    names = ["leak_0", "leak_1"] + characterize.sizing_names(arcs[0])
    values = spice.parse_values(spice.run(deck, tmp_path / "sizing", "sizing"), names)
    sizing = characterize.size(cell, arcs, values, states, 6e-16, 9.94e-6)

    # the mean of the two states' leakage over the window moved the energy by more than its own size when the
    # window doubled
    found = window_energies(tmp_path, monkeypatch, cell, corner, arcs[0], sizing, (1.39e-6, 4.9e-15))
    for name in ("rise_energy", "fall_energy"):
        assert found[1][name] == pytest.approx(found[2][name], rel=0.01, abs=0)


@pytest.mark.sim
@pytest.mark.xfail(strict=True, reason="listed miss (signoff/pending miss:energy_window_slow): at harvester-slow an"
                                       " internal node of xor2_1 still draws current at the end of the window")
def test_slow_energy_does_not_depend_on_the_window(tmp_path, monkeypatch):
    print("xor2_1 A (B=1) at harvester-slow, 112 us and 0.57 fF, energies over the slot as set and twice as long")
    corner = spice.corner("harvester-slow")
    cell, arcs, sizing = kit_sizing("sky130_fd_sc_hd__xor2_1", corner, 5.653e-16, 843.7e-6, tmp_path / "sizing")
    arc, = [arc for arc in arcs if arc.label == "A_B1"]
    found = window_energies(tmp_path, monkeypatch, cell, corner, arc, sizing, (1.12e-4, 5.653e-16))
    for name in ("rise_energy", "fall_energy"):
        assert found[1][name] == pytest.approx(found[2][name], rel=0.01, abs=0)


def test_crossing_on_a_curve_between_coarse_samples():
    print("an exponential edge sampled every 0.3 time constants, crossing 20% and 80%")
    time = np.arange(-0.9, 6.0, 0.3)
    values = 1.0 - np.exp(-time)
    for level in (0.2, 0.8, 0.5):
        exact = -np.log(1.0 - level)
        found = characterize.crossing(time, values, level, "rise", -0.9, 6.0)
        straight = np.interp(level, values, time)
        print(f"  {level:.0%}: {found:.5f} on the cubic, {straight:.5f} on a straight line, {exact:.5f} exactly")
        assert abs(found - exact) < abs(straight - exact) / 5


@pytest.mark.parametrize("samples", [2, 3])
def test_crossing_falls_back_to_a_straight_line_at_the_ends(samples):
    print(f"a rise through 0.5 with {samples} samples")
    time = np.linspace(0.0, 1.0, samples)
    values = np.linspace(0.0, 1.0, samples) ** 2
    found = characterize.crossing(time, values, 0.5, "rise", 0.0, 1.0)
    index = np.nonzero(values >= 0.5)[0][0]
    t0, t1, v0, v1 = time[index - 1], time[index], values[index - 1], values[index]
    assert found == pytest.approx(t0 + (0.5 - v0) * (t1 - t0) / (v1 - v0), rel=1e-12, abs=0)


# Runs again of the transients that stopped

def stopped_case(tmp_path, ends):
    """One arc of two points; each transient's waveform ends where ends says (None: no file)."""
    arc = characterize.Arc("A", (), "negative_unate")
    sizing = characterize.Sizing(1e-15, 1e-8, 1e-13, {}, {arc.label: {edge: (1e-8, 1e-8, 0.0, 1e6) for edge in EDGES}})
    points = [(1e-8, 1e-15), (2e-8, 2e-15)]
    for index, (slew, load) in enumerate(points):
        for edge in EDGES:
            stop = characterize.windows(sizing, arc, slew, load, edge)[3]
            share = ends.get((index, edge), 1.0)
            if share is None:
                continue
            time = np.linspace(0.0, stop * share, 5)
            write_raw(tmp_path / f"p_A_{index}_{edge}.raw", ["time", "v(out)"], np.column_stack([time, time]))
    return arc, sizing, points


@pytest.mark.parametrize("ends, stopped", [
    ({}, set()),
    ({(1, "fall"): 1 - 2e-6}, {("A", 1, "fall")}),
    ({(1, "fall"): 1 - 0.5e-6}, set()),
    ({(0, "rise"): 0.01, (1, "rise"): None}, {("A", 0, "rise"), ("A", 1, "rise")}),
])
def test_stopped_transients_are_those_that_end_early(tmp_path, ends, stopped):
    print(f"waveforms ending at {ends}")
    arc, sizing, points = stopped_case(tmp_path, ends)
    assert characterize.stopped_transients(tmp_path, [arc], points, sizing) == stopped


def test_a_garbled_waveform_counts_as_stopped(tmp_path):
    print("a waveform file that is not a raw file")
    arc, sizing, points = stopped_case(tmp_path, {})
    (tmp_path / "p_A_0_fall.raw").write_text("not a raw file\n")
    assert characterize.stopped_transients(tmp_path, [arc], points, sizing) == {("A", 0, "fall")}
    assert characterize.stopped_transients(tmp_path, [arc], points, sizing, among={("A", 1, "rise")}) == set()


def table_runs(monkeypatch, tmp_path, outcomes, stopped_sets):
    """Planted table runs: each outcome is a log text (empty for a pass), and stopped_of answers in turn."""
    calls = planted_runs(monkeypatch, tmp_path, outcomes)
    asked = []

    def stopped_of(among):
        asked.append(among)
        return stopped_sets[len(asked) - 1]

    return calls, asked, stopped_of


def test_only_the_stopped_transients_run_again(monkeypatch, tmp_path):
    print("one transient stops, and runs again alone at 90% of its step")
    stopped = {("A", 3, "fall")}
    calls, asked, stopped_of = table_runs(monkeypatch, tmp_path, ["Timestep too small", ""], [stopped, set()])
    seconds = characterize.run_tables(lambda shorter, only: (shorter, only), stopped_of, tmp_path, "tables_1")
    assert calls == [(1.0, None), (0.9, stopped)]
    assert asked == [None, stopped]
    assert seconds == 1.5


def test_a_transient_that_stops_at_every_step_fails(monkeypatch, tmp_path):
    print("the same transient stops at 100%, 90% and 80% of its step")
    stopped = {("A", 3, "fall")}
    _, _, stopped_of = table_runs(monkeypatch, tmp_path, ["Timestep too small"] * 3, [stopped] * 3)
    with pytest.raises(spice.SpiceError, match="aborted"):
        characterize.run_tables(lambda shorter, only: (shorter, only), stopped_of, tmp_path, "tables_1")


def test_a_run_again_that_leaves_a_short_waveform_fails(monkeypatch, tmp_path):
    print("the run again passes, but its waveform still ends early")
    stopped = {("A", 3, "fall")}
    _, _, stopped_of = table_runs(monkeypatch, tmp_path, ["Timestep too small", ""], [stopped, stopped])
    with pytest.raises(CharError, match="still end before"):
        characterize.run_tables(lambda shorter, only: (shorter, only), stopped_of, tmp_path, "tables_1")


def test_a_stop_with_no_short_waveform_fails(monkeypatch, tmp_path):
    print("ngspice names a step too small, but every waveform reaches its stop time")
    _, _, stopped_of = table_runs(monkeypatch, tmp_path, ["Timestep too small"], [set()])
    with pytest.raises(CharError, match="no waveform ends early"):
        characterize.run_tables(lambda shorter, only: (shorter, only), stopped_of, tmp_path, "tables_1")


def test_other_table_failures_are_not_run_again(monkeypatch, tmp_path):
    print("a table run that fails for another reason")
    calls, _, stopped_of = table_runs(monkeypatch, tmp_path, ["Error: singular matrix", ""], [set()])
    with pytest.raises(spice.SpiceError):
        characterize.run_tables(lambda shorter, only: (shorter, only), stopped_of, tmp_path, "tables_1")
    assert calls == [(1.0, None)]


def test_a_table_deck_with_only_holds_those_transients():
    print("a table deck limited to one transient")
    cell = characterize.Cell("rulv_inv_1", pathlib.Path("rulv_inv_1.spice"), ("A", "VGND", "VNB", "VPB", "VPWR", "Y"),
                             ("A",), "Y", "!A", 3.7536)
    arc = characterize.Arc("A", (), "negative_unate")
    sizing = characterize.Sizing(1e-15, 1e-8, 1e-13, {}, {arc.label: {edge: (1e-8, 1e-8, 0.0, 1e6) for edge in EDGES}})
    points = [(1e-8, 1e-15), (2e-8, 2e-15)]
    deck = characterize.table_deck(cell, spice.corner("harvester-typ"), [arc], points, sizing, only={("A", 1, "fall")})
    assert deck.count("\ntran ") == 1
    assert "write p_A_1_fall.raw" in deck and "p_A_0_" not in deck and "p_A_1_rise" not in deck
