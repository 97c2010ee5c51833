# Unit bench tests
import pytest

from rugged_swing import spice, units

# Oxide permittivity and the thin-oxide thickness of the 1.8 V devices
EPSILON_OX = 3.9 * 8.854e-12
TOX = 4.1e-9

PLAN_CURRENTS = {"harvester-typ": (47.3e-9, 19.8e-9), "harvester-slow": (0.54e-9, 1.26e-9)}


def corners_with_mean(mean):
    # split the mean into two unequal corners, 2 x above and 2 x below it
    return {"harvester-typ": (2 * mean, 1.0), "harvester-slow": (mean / 2, 1.0)}


def test_pn_ratio_of_plan_currents_is_one():
    assert units.pn_ratio(PLAN_CURRENTS) == 1


@pytest.mark.parametrize("mean, fingers", [(1.49, 1), (1.51, 2), (2.3, 2), (2.49, 2), (2.51, 3), (0.3, 1)])
def test_pn_ratio_rounds_to_whole_fingers(mean, fingers):
    assert units.balance(corners_with_mean(mean)) == pytest.approx(mean)
    assert units.pn_ratio(corners_with_mean(mean)) == fingers


def test_pn_ratio_ignores_corner_order():
    forward = {"harvester-typ": (47.3e-9, 10e-9), "harvester-slow": (0.54e-9, 0.3e-9)}
    backward = dict(reversed(list(forward.items())))
    assert list(backward) != list(forward)
    assert units.pn_ratio(forward) == units.pn_ratio(backward) == 3


@pytest.mark.parametrize(
    "currents",
    [
        {"harvester-typ": (47.3e-9, 19.8e-9)},
        {},
        {"harvester-typ": (47.3e-9, 19.8e-9), "harvester-slow": (0.0, 1.26e-9)},
        {"harvester-typ": (47.3e-9, -19.8e-9), "harvester-slow": (0.54e-9, 1.26e-9)},
        {"harvester-typ": (47.3e-9,), "harvester-slow": (0.54e-9, 1.26e-9)},
        {"harvester-typ": (47.3e-9, None), "harvester-slow": (0.54e-9, 1.26e-9)},
        {"harvester-typ": (47.3e-9, "19.8n"), "harvester-slow": (0.54e-9, 1.26e-9)},
    ],
    ids=["one corner", "no corner", "zero current", "negative current", "missing key", "missing current", "text"],
)
def test_pn_ratio_rejects_bad_input(currents):
    with pytest.raises(units.BenchError):
        units.pn_ratio(currents)


def test_worst_imbalance_picks_greatest_in_both_orders():
    # imbalance 2.0 at typ, 4.0 at slow
    forward = {"harvester-typ": (1.0, 2.0), "harvester-slow": (4.0, 1.0)}
    backward = dict(reversed(list(forward.items())))
    assert units.worst_imbalance(forward, 1) == pytest.approx(4.0)
    assert units.worst_imbalance(backward, 1) == pytest.approx(4.0)

    # swap which corner is the worse one
    swapped = {"harvester-typ": (1.0, 5.0), "harvester-slow": (3.0, 1.0)}
    assert units.worst_imbalance(swapped, 1) == pytest.approx(5.0)
    assert units.worst_imbalance(dict(reversed(list(swapped.items()))), 1) == pytest.approx(5.0)


def test_worst_imbalance_of_plan_currents():
    expected = max(47.3 / 19.8, 1.26 / 0.54)
    assert units.worst_imbalance(PLAN_CURRENTS, 1) == pytest.approx(expected)


def test_worst_imbalance_rejects_bad_ratio():
    with pytest.raises(units.BenchError):
        units.worst_imbalance(PLAN_CURRENTS, 0)


def test_parse_values_reads_a_good_line():
    text = "on_nfet_01v8 = 4.729e-08\nCHARGE_X            =  1.5e-16 from=  1.0e-08 to=  1.01e-06\n"
    values = spice.parse_values(text, ["on_nfet_01v8", "charge_x"])
    assert values == {"on_nfet_01v8": pytest.approx(4.729e-08, rel=1e-9, abs=0), "charge_x": pytest.approx(1.5e-16, rel=1e-9, abs=0)}


def test_parse_values_rejects_a_missing_name():
    with pytest.raises(spice.SpiceError, match="off_nfet_01v8"):
        spice.parse_values("on_nfet_01v8 = 4.729e-08\n", ["on_nfet_01v8", "off_nfet_01v8"])


@pytest.mark.parametrize("number", ["1.2.3e-9", "nan", "-"])
def test_parse_values_rejects_a_garbled_number(number):
    with pytest.raises(spice.SpiceError, match="on_nfet_01v8"):
        spice.parse_values(f"on_nfet_01v8 = {number}\n", ["on_nfet_01v8"])


def test_corner_header_lists_models_in_order():
    lines = spice.corner_header("ss", 25)
    assert lines[:5] == [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    includes = [line.split("/combined/", 1)[1] for line in lines if line.startswith(".include")]
    assert includes[0] == "continuous/parameters_fet_ss.spice"
    assert includes[-4:-2] == ["corners/ss.spice", "corners/ss/specialized_cells.spice"]
    assert lines[-3:] == [".temp 25", ".option gmin=1e-16 abstol=1e-18", ".option chgtol=1e-18 trtol=1"]


def test_corner_header_rejects_unknown_process():
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.corner_header("nokit", 25)


def test_corner_header_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.corner_header("tt", 25)


def test_corner_header_rejects_missing_model_file(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="parameters_fet_tt"):
        spice.corner_header("tt", 25)


def test_run_rejects_a_failed_deck(tmp_path):
    deck = "broken deck\nx1 a b c d no_such_subcircuit\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tmp_path, "broken")


@pytest.mark.sim
def test_off_current_holds_when_gmin_is_lowered(tmp_path):
    corner = spice.corner("harvester-slow")
    names = list(units.FLAVOURS)

    # run the whole slow corner at both gmin values
    coarse = units.measure(corner, names, tmp_path / "gmin_1e-16", gmin=1e-16)
    fine = units.measure(corner, names, tmp_path / "gmin_1e-17", gmin=1e-17)

    # compare each off-current
    for name in names:
        change = abs(fine[name]["off_current"] / coarse[name]["off_current"] - 1)
        print(f"{name}: off-current {coarse[name]['off_current']:.4g} A, moves {100 * change:.3f}%")
        assert change < 0.01, name


@pytest.mark.sim
def test_gate_capacitance_against_oxide_area(tmp_path):
    corner = spice.corner("harvester-typ")
    name = "nfet_01v8_lvt"
    flavour = units.FLAVOURS[name]
    measured = units.measure(corner, [name], tmp_path)[name]["gate_capacitance"]

    # In weak inversion the channel charge is small, so the simulated value is expected well below
    # the oxide area figure (about half of it).
    oxide = flavour.width * 1e-6 * flavour.length * 1e-6 * EPSILON_OX / TOX
    print(f"{name}: gate capacitance {measured:.4g} F, oxide area {oxide:.4g} F, ratio {measured / oxide:.2f}")
    assert 0.2 * oxide < measured < 2 * oxide


def planted_bench(monkeypatch, on_current):
    """Make the bench read planted figures for one flavour instead of running ngspice."""
    text = f"on_nfet_01v8 = {on_current:e}\noff_nfet_01v8 = 1.0e-14\ncap_nfet_01v8 = 3.6e-16\n"
    monkeypatch.setattr(spice, "run", lambda *arguments: text)
    return units.measure(spice.corner("harvester-typ"), ["nfet_01v8"], "unused")


def test_measure_accepts_a_current_just_above_zero(monkeypatch):
    assert planted_bench(monkeypatch, 1e-30)["nfet_01v8"]["on_current"] == pytest.approx(1e-30, rel=1e-9, abs=0)


@pytest.mark.parametrize("current", [0.0, -1e-30])
def test_measure_rejects_a_current_at_or_below_zero(monkeypatch, current):
    with pytest.raises(units.BenchError, match="on_current"):
        planted_bench(monkeypatch, current)


def test_measure_rejects_a_missing_figure(monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *arguments: "on_nfet_01v8 = 1e-9\n")
    with pytest.raises(spice.SpiceError, match="off_nfet_01v8"):
        units.measure(spice.corner("harvester-typ"), ["nfet_01v8"], "unused")
