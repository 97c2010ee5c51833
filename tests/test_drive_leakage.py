# Leakage of rulv_invhvt_1 by a plain operating-point deck
import pathlib

import pytest

from rugged_swing import drive_figures, spice
from rugged_swing.drive_figures import FiguresError

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = pathlib.Path(__file__).parent / "cases" / "leakage" / "invhvt_1_typ.sp"
NETLIST = ROOT / "build" / "extracted" / "rulv_invhvt_1.spice"
LIBERTY = ROOT / "build" / "lib" / "rulv__tt_025C_0v50.lib"
CELL = "rulv_invhvt_1"
CORNER = spice.corner("harvester-typ")
TOLERANCE = 0.10
MARKERS = ("@HEADER@", "@NETLIST@")

# the deck's name for each input state and the Liberty's when for it
STATES = (("low", "!A"), ("high", "A"))


def filled(template, header, netlist):
    """The plain deck with the corner header and the netlist's path in place of its markers."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist}: no such netlist")
    for marker in MARKERS:
        count = template.count(marker)
        if count != 1:
            raise ValueError(f"{marker} is in the deck {count} times, not once")
    return template.replace("@HEADER@", "\n".join(header)).replace("@NETLIST@", str(netlist.resolve()))


def mismatches(hand, stated, tolerance=TOLERANCE):
    """Each state whose hand figure is off its Liberty figure by more than tolerance, or nearer the other's."""
    if set(hand) != set(stated) or len(stated) != 2:
        raise ValueError(f"states {sorted(hand)} from the plain deck against {sorted(stated)} in the Liberty")
    problems = []
    for when, value in hand.items():
        error = abs(value - stated[when]) / stated[when]
        if error > tolerance:
            problems.append(f"when {when}: {value:.5g} W from the plain deck, {stated[when]:.5g} W stated, {error:.1%} apart")
        other, = [key for key in stated if key != when]
        if abs(value - stated[other]) < abs(value - stated[when]):
            problems.append(f"when {when}: {value:.5g} W from the plain deck is nearer the stated {other} ({stated[other]:.5g} W)")
    return problems


def within(hand, stated, tolerance=TOLERANCE):
    if not stated > 0:
        raise ValueError(f"stated leakage {stated:g} W is not positive")
    return abs(hand - stated) <= tolerance * stated


def test_hand_deck_matches_the_liberty(tmp_path):
    print(f"reading {CELL} from {LIBERTY}")
    library = drive_figures.read_library(LIBERTY)
    stated = drive_figures.state_leakage(library, CELL)
    stated_mean = drive_figures.drive_figures(library, CELL).leakage

    # run the plain deck at harvester-typ
    print(f"running {DECK.name} on {NETLIST}")
    header = spice.corner_header(CORNER.process, CORNER.temp, gmin=1e-16, abstol=1e-18)
    deck = filled(DECK.read_text(), header, NETLIST)
    assert ".option gmin=1e-16 abstol=1e-18" in deck.splitlines()
    output, seconds = spice.run_timed(deck, tmp_path, "invhvt_1_typ")
    names = [f"{kind}_{state}" for state, _ in STATES for kind in ("current", "output")]
    values = spice.parse_values(output, names)
    print(f"ngspice took {seconds:.2f} s")

    # check that the output sits on the rail that the input state gives
    assert values["output_low"] > 0.9 * CORNER.vdd
    assert values["output_high"] < 0.1 * CORNER.vdd

    hand = {when: CORNER.vdd * abs(values[f"current_{state}"]) for state, when in STATES}
    hand_mean = sum(hand.values()) / len(hand)
    for state, when in STATES:
        print(f"A {state} (when {when}): hand {hand[when] / 1e-12:.5g} pW, Liberty {stated[when] / 1e-12:.5g} pW")
    print(f"mean: hand {hand_mean / 1e-12:.5g} pW, Liberty cell_leakage_power {stated_mean / 1e-12:.5g} pW")
    assert within(hand_mean, stated_mean)
    assert mismatches(hand, stated) == []

    # swap the hand figures, to show that the two states lie far enough apart to tell
    assert mismatches({"!A": hand["A"], "A": hand["!A"]}, stated) != []


def test_missing_netlist_fails(tmp_path):
    print("filling the deck with a netlist that is not there")
    with pytest.raises(FileNotFoundError, match="no such netlist"):
        filled(DECK.read_text(), ["* header"], tmp_path / "rulv_invhvt_1.spice")


def test_missing_liberty_fails(tmp_path):
    print("reading a Liberty file that is not there")
    with pytest.raises(FiguresError, match="no such Liberty file"):
        drive_figures.read_library(tmp_path / "rulv__tt_025C_0v50.lib")


@pytest.mark.parametrize("template", ["@HEADER@\n.include x\n", "@HEADER@\n@HEADER@\n.include @NETLIST@\n"])
def test_deck_without_exactly_one_marker_fails(tmp_path, template):
    print(f"filling {template!r}")
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n")
    with pytest.raises(ValueError, match="not once"):
        filled(template, ["* header"], netlist)


def test_deck_holds_the_markers_once():
    print(f"checking the markers of {DECK.name}")
    text = DECK.read_text()
    assert [text.count(marker) for marker in MARKERS] == [1, 1]


@pytest.mark.parametrize("ratio, expected", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False),
                                             (2.0, False), (0.5, False), (1000.0, False), (0.001, False)])
def test_mean_just_past_the_tolerance(ratio, expected):
    print(f"hand figure at {ratio} times the stated one")
    assert within(ratio * 3e-15, 3e-15) is expected


def test_mean_of_a_bad_stated_leakage_fails():
    print("comparing against a stated leakage of zero")
    with pytest.raises(ValueError, match="not positive"):
        within(1e-15, 0.0)


@pytest.mark.parametrize("stated", [{"!A": 3.4e-15, "A": 3.3e-15}, {"!A": 3.3e-15, "A": 3.4e-15}])
def test_matching_states_pass(stated):
    print(f"hand figures equal to {stated}")
    assert mismatches(dict(stated), stated) == []


@pytest.mark.parametrize("stated", [{"!A": 3.4e-15, "A": 3.3e-15}, {"!A": 3.3e-15, "A": 3.4e-15}])
def test_swapped_states_fail(stated):
    print(f"hand figures swapped against {stated}")
    hand = {"!A": stated["A"], "A": stated["!A"]}
    problems = mismatches(hand, stated)
    print("\n".join(problems))
    assert len(problems) == 2 and all("nearer the stated" in problem for problem in problems)


@pytest.mark.parametrize("ratio", [1.1001, 0.8999])
def test_state_just_past_the_tolerance_fails(ratio):
    print(f"hand figure for A at {ratio} times the stated one")
    stated = {"!A": 1e-15, "A": 4e-15}
    problems = mismatches({"!A": 1e-15, "A": ratio * 4e-15}, stated)
    assert len(problems) == 1 and "when A:" in problems[0]


def test_missing_state_fails():
    print("comparing one state of the plain deck against two in the Liberty")
    with pytest.raises(ValueError, match="states"):
        mismatches({"!A": 1e-15}, {"!A": 1e-15, "A": 2e-15})
