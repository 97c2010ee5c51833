# Schmitt device study tests
import math

import numpy as np
import pytest

from rugged_swing import schmitt_study, spice
from rugged_swing import units as units_bench
from rugged_swing.schmitt_study import Candidate, Row, StudyError

ROWS = schmitt_study.load_rows()
CORNERS = schmitt_study.CORNER_NAMES
GOOD = {"width_pct": 20.0, "swapped_width_pct": 20.0, "vth_minus_pct": 45.0, "vth_plus_pct": 68.0}
VDD = 0.5


def planted(energy, area, changes=None):
    """A candidate with good figures at every corner, changed where changes says (corner -> figures)."""
    corners = {corner: dict(GOOD) for corner in CORNERS}
    for corner, figures in (changes or {}).items():
        corners[corner].update(figures)
    return {"corners": corners, "energy": energy, "area": area}


def both_orders(candidates):
    forward = dict(candidates)
    backward = dict(reversed(list(candidates.items())))
    assert list(forward) != list(backward)
    return forward, backward


# Rows


def test_rows_are_the_locked_ones():
    print("reading the locked rows of rulv_stinv_1")
    assert sorted(ROWS, key=lambda row: row.figure) == [
        Row("swapped_width_pct", "min", 16.0),
        Row("vth_minus_pct", "min", 20.0),
        Row("vth_plus_pct", "max", 80.0),
        Row("width_pct", "min", 16.0),
    ]


def test_rows_must_cover_every_figure(tmp_path):
    print("reading a limits file that lacks the vth_plus row")
    limits = tmp_path / "limits.toml"
    limits.write_text(
        "".join(
            f'[[spec]]\nname = "{figure}"\nfigure = "hysteresis_stinv_1.{figure}"\ncell = "rulv_stinv_1"\nmin = 16\n\n'
            for figure in ("width_pct", "swapped_width_pct", "vth_minus_pct")
        )
    )
    with pytest.raises(StudyError, match="expected one row"):
        schmitt_study.load_rows(limits)


# Candidates and decks


def test_gate_area_sums_all_fingers():
    print("summing the gate area of 28 fingers")
    candidate = Candidate(0.25, "pfet_01v8_lvt", 0.75)
    assert candidate.gate_area == pytest.approx(14 * 0.42 * 0.25 + 14 * 0.42 * 0.75)
    assert len(schmitt_study.CANDIDATES) == 25
    assert len({candidate.name for candidate in schmitt_study.CANDIDATES}) == 25


def test_cut_core_leaves_mn2_source_on_its_own_net():
    print("cutting MN2's source from X")
    candidate = Candidate(0.15, "pfet_01v8", 0.15)
    whole = schmitt_study.core_lines(candidate)
    cut = schmitt_study.core_lines(candidate, cut=True)
    changed = [(a, b) for a, b in zip(whole, cut) if a != b and not a.startswith("*")]
    assert len(changed) == 1
    assert changed[0][0].split()[:4] == ["XN2", "VPWR", "Y", "X"]
    assert changed[0][1].split()[:4] == ["XN2", "VPWR", "Y", "XCUT"]


def test_bench_supply_follows_the_deck_own(tmp_path):
    print("setting the corner's supply after the deck's own")
    lines = schmitt_study.bench_lines(spice.corner("harvester-slow"))
    index = lines.index(".param vdd=0.5")
    assert lines[index + 1] == ".param vdd=0.4"

    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param vdd=0.45\n.end\n")
    with pytest.raises(StudyError, match="param vdd=0.5"):
        schmitt_study.bench_lines(spice.corner("harvester-slow"), deck)


# Admissibility


BOUNDARIES = [
    ("width_pct", 16.00, 15.99),
    ("swapped_width_pct", 16.00, 15.99),
    ("vth_minus_pct", 20.00, 19.99),
    ("vth_plus_pct", 80.00, 80.01),
]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("figure, held, missed", BOUNDARIES, ids=[case[0] for case in BOUNDARIES])
def test_one_row_missed_at_one_corner_is_not_admissible(figure, held, missed, corner):
    print(f"{figure} of {held} and {missed} at {corner}")
    assert schmitt_study.misses(planted(1.0, 1.0, {corner: {figure: held}})["corners"], ROWS) == []
    found = schmitt_study.misses(planted(1.0, 1.0, {corner: {figure: missed}})["corners"], ROWS)
    assert [(miss["corner"], miss["figure"]) for miss in found] == [(corner, figure)]
    assert found[0]["margin"] == pytest.approx(-0.01)

    # the cheaper candidate misses, so the dearer one is picked
    candidates = {"cheap": planted(1.0, 1.0, {corner: {figure: missed}}), "dear": planted(2.0, 2.0)}
    for order in both_orders(candidates):
        assert schmitt_study.pick(order, ROWS)["name"] == "dear"


# Pick


def test_unequal_energies_pick_least_in_both_orders():
    print("picking the least energy, larger area notwithstanding")
    candidates = {"lean": planted(1.5, 3.0), "small": planted(2.0, 1.0)}
    for order in both_orders(candidates):
        chosen = schmitt_study.pick(order, ROWS)
        assert chosen["name"] == "lean"
        assert chosen["corners"] == list(CORNERS)
        assert chosen["fast_misses"] is None


def test_equal_energies_fall_to_smaller_area_in_both_orders():
    print("picking the smaller area at equal energy")
    candidates = {"large": planted(1.5, 3.0), "small": planted(1.5, 2.0)}
    for order in both_orders(candidates):
        assert schmitt_study.pick(order, ROWS)["name"] == "small"


@pytest.mark.parametrize(
    "change",
    [
        lambda entry: entry["corners"].pop("harvester-slow"),
        lambda entry: entry["corners"]["harvester-typ"].pop("vth_plus_pct"),
        lambda entry: entry["corners"]["harvester-fast"].update(width_pct=math.nan),
        lambda entry: entry["corners"]["harvester-fast"].update(width_pct="17.2"),
        lambda entry: entry.pop("energy"),
        lambda entry: entry.update(area=0.0),
    ],
    ids=["missing corner", "missing figure", "nan figure", "text figure", "missing energy", "zero area"],
)
def test_missing_input_fails_the_pick(change):
    print("picking with one input missing or garbled")
    broken = planted(5.0, 5.0)
    change(broken)
    candidates = {"good": planted(1.0, 1.0), "broken": broken}
    for order in both_orders(candidates):
        with pytest.raises(StudyError):
            schmitt_study.pick(order, ROWS)


def test_no_candidate_admissible_at_fast_picks_by_other_corners():
    print("falling back to typ and slow when fast admits nobody")
    candidates = {
        "lean": planted(1.0, 2.0, {"harvester-fast": {"width_pct": 12.0, "swapped_width_pct": 12.5}}),
        "narrow": planted(0.5, 1.0, {"harvester-slow": {"width_pct": 15.0}, "harvester-fast": {"width_pct": 14.0}}),
        "high": planted(2.0, 1.0, {"harvester-fast": {"vth_plus_pct": 81.5}}),
    }
    for order in both_orders(candidates):
        chosen = schmitt_study.pick(order, ROWS)
        assert chosen["name"] == "lean"
        assert chosen["corners"] == ["harvester-typ", "harvester-slow"]
        assert chosen["admissible"] == ["high", "lean"]
        shortfalls = {
            name: {miss["figure"]: -miss["margin"] for miss in missed} for name, missed in chosen["fast_misses"].items()
        }
        assert shortfalls == {
            "lean": {"width_pct": pytest.approx(4.0), "swapped_width_pct": pytest.approx(3.5)},
            "narrow": {"width_pct": pytest.approx(2.0)},
            "high": {"vth_plus_pct": pytest.approx(1.5)},
        }


def test_no_fallback_while_fast_admits_someone():
    print("refusing a pick when fast admits one candidate and no one holds everywhere")
    candidates = {
        "lean": planted(1.0, 1.0, {"harvester-fast": {"width_pct": 12.0}}),
        "slow_miss": planted(2.0, 1.0, {"harvester-slow": {"width_pct": 12.0}}),
    }
    for order in both_orders(candidates):
        with pytest.raises(StudyError, match="some meet them at harvester-fast"):
            schmitt_study.pick(order, ROWS)


# Study without ngspice


def planted_run(candidate, corner, variant, out):
    if variant == "energy":
        return {"energy_fj": 1.0 + candidate.n_length, "input_capacitance_ff": 7.0}, 0.5
    width = 9.0 if variant == "cut" else 20.0
    found = dict(GOOD, width_pct=width, swapped_width_pct=width)
    found["vth_plus_mv"] = found["vth_plus_pct"] * corner.vdd * 10
    found["vth_minus_mv"] = found["vth_minus_pct"] * corner.vdd * 10
    return found, 0.5


def test_study_gathers_runs_and_picks(monkeypatch, tmp_path):
    print("running the study on planted runs of two candidates")
    monkeypatch.setattr(schmitt_study, "run_job", planted_run)
    candidates = schmitt_study.CANDIDATES[5:6] + schmitt_study.CANDIDATES[:1]
    report = schmitt_study.study(tmp_path, 2, candidates=candidates, rows=ROWS)
    assert report["runs"] == 14
    assert report["ngspice_cpu_seconds"] == pytest.approx(7.0)
    assert report["pick"]["name"] == "n0.15-p0.15"
    assert report["pick"]["cut_width_pct"] == {corner: 9.0 for corner in CORNERS}
    assert report["pick"]["margins"]["harvester-fast"]["width_pct"] == pytest.approx(4.0)
    assert all(entry["admissible"] for entry in report["candidates"].values())


def test_study_stops_on_a_failed_run(monkeypatch, tmp_path):
    print("running the study on planted runs, one of which fails")

    def failing_run(candidate, corner, variant, out):
        if candidate.name == "n0.20-p0.15" and corner.name == "harvester-slow" and variant == "cut":
            raise schmitt_study.hysteresis.HysteresisError("a leg of the sweep is not monotonic")
        return planted_run(candidate, corner, variant, out)

    monkeypatch.setattr(schmitt_study, "run_job", failing_run)
    candidates = schmitt_study.CANDIDATES[:1] + schmitt_study.CANDIDATES[5:6]
    with pytest.raises(StudyError, match="n0.20-p0.15 at harvester-slow \\(cut\\): a leg"):
        schmitt_study.study(tmp_path, 2, candidates=candidates, rows=ROWS)


# Energy bench measurement


def planted_wave(first_charge=0.1e-15, second_charge=3.0e-15, input_charge=3.5e-15, late_y=0.0):
    """Supply and input currents of two edges on steady leakage of 10 pA (input low) and 20 pA (input high)."""
    time = np.linspace(0, schmitt_study.END, 210001)
    first = schmitt_study.FIRST_EDGE
    second = first + schmitt_study.SLOT
    ramp = schmitt_study.RAMP
    high = (time >= first + ramp) & (time < second + ramp)

    # shape each pulse as half a sine over the ramp, so that it starts and ends at zero
    def pulse(start, total):
        inside = (time > start) & (time < start + ramp)
        return inside * total * math.pi / (2 * ramp) * np.sin(math.pi * (time - start) / ramp)

    supply = np.where(high, 20e-12, 10e-12) + pulse(first, first_charge) + pulse(second, second_charge)
    feed = pulse(first, input_charge) - pulse(second, input_charge)
    y = np.where(high, 0.0, VDD)
    y[time > schmitt_study.END - 10e-6] += late_y
    columns = {
        "time": time,
        "v(y)": y,
        "v(xcell.x)": np.where(high, 0.0, 0.38),
        "v(xcell.z)": np.where(high, 0.13, VDD),
        "v(load0)": np.where(high, VDD, 0.0),
        "i(vpwr)": -supply,
        "i(vin)": -feed,
    }
    states = {
        "low": {"supply": 10e-12, "y": VDD, "x": 0.38, "z": VDD, "load": 0.0},
        "high": {"supply": 20e-12, "y": 0.0, "x": 0.0, "z": 0.13, "load": VDD},
    }
    return columns, states


def test_edge_figures_cancel_leakage_in_the_mean():
    print("measuring planted edges of 0.1 fC and 3.0 fC on 10 pA and 20 pA of leakage")
    columns, states = planted_wave()
    energy, capacitance = schmitt_study.edge_figures(columns, states, VDD)
    assert energy == pytest.approx(VDD * (0.1e-15 + 3.0e-15) / 2, rel=5e-3, abs=0)
    assert capacitance == pytest.approx(3.5e-15 / VDD, rel=5e-3, abs=0)


def test_edge_figures_fail_on_a_node_that_has_not_settled():
    print("measuring planted edges whose output is still 2 mV off at the end")
    columns, states = planted_wave(late_y=2e-3)
    with pytest.raises(StudyError, match="after the falling edge: y lies 2.00 mV"):
        schmitt_study.edge_figures(columns, states, VDD)


def test_read_wave_rejects_wrong_columns(tmp_path):
    print("reading a transient with a missing column")
    wave = tmp_path / "wave.txt"
    wave.write_text("time v(a) v(y)\n0 0 0.5\n1e-9 0 0.5\n2e-9 0 0.5\n")
    with pytest.raises(StudyError, match="expected columns"):
        schmitt_study.read_wave(wave)


# Simulation


CHOSEN = Candidate(0.15, "pfet_01v8", 0.15)


@pytest.mark.sim
def test_chosen_core_thresholds_at_harvester_typ(tmp_path):
    print("running the bench on the all-0.15 um core at harvester-typ")
    found, _ = schmitt_study.run_hysteresis(CHOSEN, spice.corner("harvester-typ"), False, tmp_path)
    print(f"V_TH+ {found['vth_plus_mv']:.1f} mV, V_TH- {found['vth_minus_mv']:.1f} mV")
    assert found["vth_plus_mv"] == pytest.approx(336, abs=5)
    assert found["vth_minus_mv"] == pytest.approx(235, abs=5)
    assert found["swapped_width_pct"] == pytest.approx(found["width_pct"], abs=0.5)


@pytest.mark.sim
def test_cut_core_loses_width_at_harvester_typ(tmp_path):
    print("running the bench on the whole and the cut core at harvester-typ")
    corner = spice.corner("harvester-typ")
    whole, _ = schmitt_study.run_hysteresis(CHOSEN, corner, False, tmp_path)
    cut, _ = schmitt_study.run_hysteresis(CHOSEN, corner, True, tmp_path)
    print(f"width {whole['width_pct']:.2f} % whole, {cut['width_pct']:.2f} % cut")
    assert whole["width_pct"] >= 16
    assert cut["width_pct"] < 16
    assert cut["width_pct"] < whole["width_pct"] - 5


@pytest.mark.sim
def test_input_capacitance_agrees_with_the_unit_gates(tmp_path):
    # A drives 10 nfet_01v8_lvt and 10 pfet_01v8 unit gates (MN0, MN1, MP0, MP1); the unit bench's
    # gate capacitance per finger times that count must give the study's figure within 20%,
    # close enough to catch a factor of 2 or the charge of one edge only
    corner = spice.corner("harvester-typ")
    units = units_bench.measure(corner, ["nfet_01v8_lvt", "pfet_01v8"], tmp_path / "units")
    hand = 10 * (units["nfet_01v8_lvt"]["gate_capacitance"] + units["pfet_01v8"]["gate_capacitance"]) * 1e15
    found, _ = schmitt_study.run_energy(CHOSEN, corner, tmp_path / "study")
    print(f"input capacitance {found['input_capacitance_ff']:.3f} fF from the study, {hand:.3f} fF from 20 unit gates")
    assert found["input_capacitance_ff"] == pytest.approx(hand, rel=0.2)
