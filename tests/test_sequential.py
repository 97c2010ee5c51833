# Flip-flop characteriser tests
import itertools
import math
import pathlib

import numpy as np
import pytest

from rugged_swing import sequential, spice
from rugged_swing.characterize import RAMP_PER_SLEW, CharError, MeasureError
from rugged_swing.sequential import MAX_ROUNDS, Bracket, Flop, SearchError

VDD = 0.5


def planted_flop(kind):
    control = "RESET_B" if kind == "clear" else "SET_B"
    ports = ("CLK", "D", control, "VGND", "VNB", "VPB", "VPWR", "Q")
    return Flop(f"planted_{kind}", pathlib.Path("unused.spice"), ports, "CLK", "D", control, kind, "Q", ("IQ", "IQ_N"),
                25.0)


CLEAR, PRESET = planted_flop("clear"), planted_flop("preset")
FLOPS = pytest.mark.parametrize("flop", [CLEAR, PRESET], ids=["clear", "preset"])


# Bisection


def threshold(limit, asked_log=None):
    """An evaluate that passes an offset at or above the limit."""
    def evaluate(asked):
        if asked_log is not None:
            asked_log.append(list(asked))
        return [offset >= limit for _, offset in asked]
    return evaluate


@pytest.mark.parametrize("limit", [0.3, -0.77, 0.999, -0.999, 1.0, 1 / 3])
def test_search_lands_within_resolution(limit):
    print(f"bisecting -1 to 1 at a resolution of 0.01 for a limit of {limit:g}")
    bracket = Bracket(-1.0, 1.0, 0.01)
    found, = sequential.search([bracket], threshold(limit))
    assert limit <= found <= limit + 0.01
    assert bracket.failed < limit
    assert not threshold(limit)([(0, found - 0.01)])[0]


@pytest.mark.parametrize("limit, fails", [(1.0 + 1e-9, True), (1.0 - 1e-9, False)])
def test_limit_past_the_range_end(limit, fails):
    print(f"a limit of 1 {limit - 1:+g} against a range ending at 1")
    bracket = Bracket(-1.0, 1.0, 0.01)
    if fails:
        with pytest.raises(SearchError, match="fails even at the search range's end"):
            sequential.search([bracket], threshold(limit))
    else:
        found, = sequential.search([bracket], threshold(limit))
        assert limit <= found <= 1.0


def test_never_passing_fails():
    print("an evaluate that never passes")
    with pytest.raises(SearchError, match="fails even"):
        sequential.search([Bracket(-1.0, 1.0, 0.01)], lambda asked: [False] * len(asked))


@pytest.mark.parametrize("floor", [False, True])
@pytest.mark.parametrize("limit", [-1.0, -math.inf, -1.0 + 1e-9])
def test_passing_at_the_range_start(limit, floor):
    print(f"a limit of {limit:g} against a range starting at -1, floor {floor}")
    bracket = Bracket(-1.0, 1.0, 0.01, floor=floor)
    if limit > -1.0:
        found, = sequential.search([bracket], threshold(limit))
        assert limit <= found <= limit + 0.01
    elif floor:
        assert sequential.search([bracket], threshold(limit)) == [-1.0]
        assert bracket.rounds == 1
    else:
        with pytest.raises(SearchError, match="passes already at the search range's start"):
            sequential.search([bracket], threshold(limit))


@pytest.mark.parametrize("rounds, fails", [(MAX_ROUNDS, False), (MAX_ROUNDS + 1, True)])
def test_round_limit(rounds, fails):
    print(f"a search over 0 to 1 that needs {rounds} rounds, with {MAX_ROUNDS} allowed")

    # the first round tries both ends and each later round halves the interval
    bracket = Bracket(0.0, 1.0, 2.0 ** -(rounds - 1))
    if fails:
        with pytest.raises(SearchError, match=f"no limit within {MAX_ROUNDS} rounds"):
            sequential.search([bracket], threshold(1 / 3))
    else:
        found, = sequential.search([bracket], threshold(1 / 3))
        assert bracket.rounds == rounds
        assert 1 / 3 <= found <= 1 / 3 + bracket.resolution


@pytest.mark.parametrize("change", [-1, 1])
def test_wrong_outcome_count_fails(change):
    print(f"an evaluate that gives {change:+d} outcomes")
    with pytest.raises(SearchError, match="trials asked"):
        sequential.search([Bracket(-1.0, 1.0, 0.01), Bracket(0.0, 2.0, 0.01)],
                          lambda asked: [True] * (len(asked) + change))


def test_brackets_search_together():
    print("three brackets with their own ranges, limits and resolutions, searched in rounds")
    brackets = [Bracket(-1.0, 1.0, 0.01), Bracket(0.0, 8.0, 0.5), Bracket(10.0, 20.0, 0.001)]
    limits = [0.42, 6.1, 10.003]
    rounds = []

    def evaluate(asked):
        rounds.append(asked)
        return [offset >= limits[index] for index, offset in asked]

    found = sequential.search(brackets, evaluate)
    for index, (value, limit, bracket) in enumerate(zip(found, limits, brackets)):
        print(f"  search {index}: {value:.6g} for a limit of {limit:g} in {bracket.rounds} rounds")
        assert limit <= value <= limit + bracket.resolution

    # check the rounds: both ends first, then at most one midpoint per bracket
    assert sorted(rounds[0]) == sorted([(0, 1.0), (0, -1.0), (1, 8.0), (1, 0.0), (2, 20.0), (2, 10.0)])
    for asked in rounds[1:]:
        indices = [index for index, _ in asked]
        assert len(indices) == len(set(indices))
    assert len(rounds) == max(bracket.rounds for bracket in brackets)
    assert brackets[1].rounds < brackets[0].rounds < brackets[2].rounds


@pytest.mark.parametrize("limit, rounds_saved", [(0.3, True), (-0.3, True), (0.34, False), (-0.34, False),
                                                 (0.9, False), (-0.9, False)])
def test_near_bracket_widens_to_the_reach(limit, rounds_saved):
    print(f"a limit of {limit:g} against a near bracket of -1/3 to 1/3 in a reach of -1 to 1")
    near = Bracket(-1 / 3, 1 / 3, 0.01, reach_low=-1.0, reach_high=1.0)
    plain = Bracket(-1.0, 1.0, 0.01)
    asked = []
    found, = sequential.search([near], threshold(limit, asked))
    assert limit <= found <= limit + 0.01
    sequential.search([plain], threshold(limit))
    print(f"  {near.rounds} rounds against {plain.rounds} from the reach")
    assert asked[0] == [(0, 1 / 3), (0, -1 / 3)]
    if not rounds_saved:
        assert asked[1] == [(0, 1.0 if limit > 0 else -1.0)]
    assert (near.rounds < plain.rounds) == rounds_saved


@pytest.mark.parametrize("limit, message", [(1.0 + 1e-9, "fails even at the search range's end 1"),
                                            (-1.0, "passes already at the search range's start -1")])
def test_near_bracket_past_the_reach_fails(limit, message):
    print(f"a limit of {limit:g} outside a reach of -1 to 1, from a near bracket")
    with pytest.raises(SearchError, match=message):
        sequential.search([Bracket(-1 / 3, 1 / 3, 0.01, reach_low=-1.0, reach_high=1.0)], threshold(limit))


@pytest.mark.parametrize("limit, found", [(0.0, 0.0), (0.5, None)])
def test_near_bracket_of_a_pulse_from_its_floor(limit, found):
    print(f"a pulse limit of {limit:g} against a floor of 0 and a near end of 1/3 in a reach to 1")
    bracket = Bracket(0.0, 1 / 3, 0.01, floor=True, reach_high=1.0)
    value, = sequential.search([bracket], threshold(limit))
    if found is None:
        assert limit <= value <= limit + 0.01
    else:
        assert value == found
        assert bracket.rounds == 1


@pytest.mark.parametrize("low, high", [(-2.0, 0.5), (-0.5, 2.0), (0.5, 0.5)])
def test_bracket_outside_its_reach_fails(low, high):
    with pytest.raises(SearchError, match="does not lie within its reach"):
        Bracket(low, high, 0.01, reach_low=-1.0, reach_high=1.0)


def test_one_failing_bracket_names_its_search():
    print("a group of brackets where the second never passes")
    with pytest.raises(SearchError, match="search 1: fails even"):
        sequential.search([Bracket(-1.0, 1.0, 0.01), Bracket(-1.0, 1.0, 0.01)],
                          lambda asked: [index == 0 and offset >= 0.2 for index, offset in asked])


# Pass rules


@pytest.mark.parametrize("delay, passes", [(1.0999e-9, True), (1.1001e-9, False), (0.5e-9, True), (None, False)])
def test_switch_rule(delay, passes):
    print(f"a switching delay of {delay} s against a settled 1e-09 s")
    assert sequential.passes_switch(delay, 1e-9) is passes


@pytest.mark.parametrize("settled", [0.0, -1e-9, None, math.nan])
def test_switch_rule_needs_a_settled_delay(settled):
    print(f"a settled delay of {settled}")
    with pytest.raises(CharError, match="not a positive time"):
        sequential.passes_switch(1e-9, settled)


@pytest.mark.parametrize("excursion, passes", [(0.0999, True), (0.1001, False), (0.0, True)])
def test_stand_rule(excursion, passes):
    print(f"an excursion of {excursion:.2%} of VDD")
    assert sequential.passes_stand(excursion) is passes


def planted(corners, end=10.0):
    """Output waveform through (time, share of VDD) corners, on a grid that no round time falls on."""
    times, shares = zip(*corners, (end, corners[-1][1]))
    time = np.linspace(0.0, end, 40000)
    return {"time": time, "v(out)": VDD * np.interp(time, times, shares)}


RISE = [(0.0, 0.0), (4.5, 0.0), (5.5, 1.0)]  # crosses half VDD at 5
FALL = [(0.0, 1.0), (4.5, 1.0), (5.5, 0.0)]


@pytest.mark.parametrize("corners, target", [(RISE, 1), (FALL, 0)], ids=["rise", "fall"])
def test_switched_delay(corners, target):
    print(f"a clean output {'rise' if target else 'fall'} at 5 s from a reference at 3 s")
    assert sequential.switched(planted(corners), VDD, target, 3.0, 2.0, 10.0) == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("final, reached", [(0.9005, True), (0.8995, False)])
def test_switched_must_end_near_the_target_rail(final, reached):
    print(f"an output that rises to {final:.2%} of VDD and stays")
    waves = planted([(0.0, 0.0), (4.5, 0.0), (5.5, final)])
    delay = sequential.switched(waves, VDD, 1, 3.0, 2.0, 10.0)
    if reached:
        assert delay == pytest.approx(4.5 + 0.5 / final - 3.0, abs=1e-3)
    else:
        assert delay is None

    # repeat on a fall, the same share short of ground
    waves = planted([(0.0, 1.0), (4.5, 1.0), (5.5, 1 - final)])
    assert (sequential.switched(waves, VDD, 0, 3.0, 2.0, 10.0) is not None) is reached


def test_switched_needs_a_crossing_in_its_window():
    print("an output that reached its target before the window")
    assert sequential.switched(planted(RISE), VDD, 1, 3.0, 6.0, 10.0) is None


def test_last_of_several_crossings():
    print("an output that rises at 3, falls at 5 and rises again at 8")
    waves = planted([(0.0, 0.0), (2.9, 0.0), (3.1, 1.0), (4.9, 1.0), (5.1, 0.0), (7.9, 0.0), (8.1, 1.0)])
    assert sequential.last_output_crossing(waves, VDD, 0.0, 10.0) == pytest.approx(8.0, abs=1e-3)
    assert sequential.last_output_crossing(waves, VDD, 0.0, 6.0) == pytest.approx(5.0, abs=1e-3)
    assert sequential.last_output_crossing(waves, VDD, 5.5, 7.5) is None
    assert sequential.switched(waves, VDD, 1, 2.0, 0.0, 10.0) == pytest.approx(6.0, abs=1e-3)


def test_crossing_on_a_sample():
    print("an output whose middle sample lies exactly at half VDD")
    waves = {"time": np.array([0.0, 1.0, 2.0]), "v(out)": np.array([0.0, VDD / 2, VDD])}
    assert sequential.last_output_crossing(waves, VDD, 0.0, 2.0) == pytest.approx(1.0)


@pytest.mark.parametrize("level", [0, 1])
def test_stood_sees_a_glitch_that_comes_back(level):
    print(f"a 30% glitch away from {level} and back")
    away = 0.3 if level == 0 else 0.7
    waves = planted([(0.0, level), (4.0, level), (4.1, away), (4.2, level)])
    assert sequential.stood(waves, VDD, level, 2.0, 10.0) == pytest.approx(0.3, abs=1e-3)
    assert sequential.stood(waves, VDD, level, 5.0, 10.0) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first, second", [(0.15, 0.3), (0.3, 0.15)])
def test_stood_takes_the_greater_excursion(first, second):
    print(f"glitches of {first:.0%} and then {second:.0%} of VDD")
    waves = planted([(0.0, 0.0), (3.0, 0.0), (3.1, first), (3.2, 0.0), (6.0, 0.0), (6.1, second), (6.2, 0.0)])
    assert sequential.stood(waves, VDD, 0, 0.0, 10.0) == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("height, passes", [(0.099, True), (0.101, False)])
def test_stood_against_the_standing_share(height, passes):
    print(f"a glitch of {height:.1%} of VDD")
    waves = planted([(0.0, 0.0), (4.0, 0.0), (4.5, height), (5.0, 0.0)])
    assert sequential.passes_stand(sequential.stood(waves, VDD, 0, 0.0, 10.0)) is passes


def test_missing_or_empty_output_fails():
    print("an output window without samples and waves without the output")
    with pytest.raises(MeasureError, match="no samples"):
        sequential.stood(planted(RISE), VDD, 0, 10.5, 11.0)
    for measure in (lambda waves: sequential.stood(waves, VDD, 0, 0.0, 10.0),
                    lambda waves: sequential.switched(waves, VDD, 1, 3.0, 2.0, 10.0),
                    lambda waves: sequential.last_output_crossing(waves, VDD, 0.0, 10.0)):
        with pytest.raises(MeasureError, match="missing"):
            measure({"time": np.linspace(0.0, 10.0, 11), "v(clk)": np.zeros(11)})


@pytest.mark.parametrize("share, passes", [(1.0 + 1e-3, True), (1.0 - 1e-3, False)])
def test_judge_switch(share, passes):
    print(f"judging a 2 s switch against a settled delay {share:g} x 2 s / 1.1")
    verdict = ("switch", 1, 3.0, (2.0, 10.0))
    ok, delay = sequential.judge(planted(RISE), VDD, verdict, None)
    assert ok and delay == pytest.approx(2.0, abs=1e-3)
    ok, delay = sequential.judge(planted(RISE), VDD, verdict, share * 2.0 / 1.1)
    assert ok is passes and delay == pytest.approx(2.0, abs=1e-3)

    # fail an output that never moves
    flat = planted([(0.0, 0.0)])
    assert sequential.judge(flat, VDD, verdict, None) == (False, None)
    assert sequential.judge(flat, VDD, verdict, 2.0) == (False, None)


def test_judge_stand():
    print("judging a flat output and one with a 30% glitch against a stand verdict")
    verdict = ("stand", 0, (0.0, 10.0))
    assert sequential.judge(planted([(0.0, 0.0)]), VDD, verdict, None) == (True, None)
    glitch = planted([(0.0, 0.0), (4.0, 0.0), (4.1, 0.3), (4.2, 0.0)])
    assert sequential.judge(glitch, VDD, verdict, 1.0) == (False, None)


# Sources


def moves(points):
    """(50% time, level, transition) of each move of a source, read back from its corners."""
    return [((begin + end) / 2, round(after / VDD), (end - begin) / RAMP_PER_SLEW)
            for (begin, _), (end, after) in zip(points[1::2], points[2::2])]


def assert_moves(points, expected):
    found = moves(points)
    assert len(found) == len(expected), found
    for (at, level, slew), (want_at, want_level, want_slew) in zip(found, expected):
        assert at == pytest.approx(want_at, rel=1e-12, abs=1e-22)
        assert level == want_level
        assert slew == pytest.approx(want_slew, rel=1e-12)


def test_pwl_corners():
    print("two events of a source starting low")
    expected = [(0.0, 0.0), (7.5, 0.0), (12.5, VDD), (15.0, VDD), (25.0, 0.0)]
    events = [(10.0, 1, 3.0), (20.0, 0, 6.0)]
    for order in (events, events[::-1]):
        corners = sequential.pwl(0, order, VDD)
        assert [value for corner in corners for value in corner] \
            == pytest.approx([value for corner in expected for value in corner])
    assert_moves(sequential.pwl(0, events, VDD), events)


@pytest.mark.parametrize("gap, fails", [(-1e-9, True), (1e-9, False)])
def test_pwl_overlap(gap, fails):
    print(f"a second event starting {gap:+g} s after the first ends")

    # the first ramp ends at 12.5 and the second is 5 long
    events = [(10.0, 1, 3.0), (15.0 + gap, 0, 3.0)]
    if fails:
        with pytest.raises(CharError, match="starts before"):
            sequential.pwl(0, events, VDD)
    else:
        assert len(sequential.pwl(0, events, VDD)) == 5


def test_pwl_before_time_zero_fails():
    print("an event whose ramp starts before time zero")
    with pytest.raises(CharError, match="starts before"):
        sequential.pwl(1, [(2.0, 0, 6.0)], VDD)


# Side states


def side_delays(unit, heavy):
    return {sequential.side_name(side): {"unit": a, "heavy": b}
            for side, a, b in zip(sequential.SIDE_STATES, unit, heavy)}


@pytest.mark.parametrize("slowest", [0, 3])
def test_slowest_side_state(slowest):
    name = sequential.side_name(sequential.SIDE_STATES[slowest])
    print(f"side state {name} slowest at both loads")
    unit, heavy = [1.0, 1.1, 1.2, 1.3], [2.0, 2.1, 2.2, 2.3]
    unit[slowest], heavy[slowest] = 1.5, 2.5
    assert sequential.slowest_side(side_delays(unit, heavy)) == [sequential.SIDE_STATES[slowest]]


@pytest.mark.parametrize("unit_worst, heavy_worst", [(0, 3), (3, 0), (1, 2)])
def test_slowest_side_where_the_loads_disagree(unit_worst, heavy_worst):
    print(f"side state {unit_worst} slowest at one unit, {heavy_worst} at the heavy load")
    unit, heavy = [1.0, 1.1, 1.2, 1.3], [2.0, 2.1, 2.2, 2.3]
    unit[unit_worst], heavy[heavy_worst] = 1.5, 2.5
    picked = sequential.slowest_side(side_delays(unit, heavy))
    assert picked == [sequential.SIDE_STATES[unit_worst], sequential.SIDE_STATES[heavy_worst]]


def test_slowest_side_with_a_missing_state_fails():
    print("side delays without the state clk1_d1")
    delays = side_delays([1.0, 1.1, 1.2, 1.3], [2.0, 2.1, 2.2, 2.3])
    del delays["clk1_d1"]
    with pytest.raises(KeyError):
        sequential.slowest_side(delays)


@pytest.mark.parametrize("place", [0, 2])
def test_slowest_side_with_a_garbled_delay_fails(place):
    print(f"a NaN delay at one unit for side state {place}")
    unit = [1.0, 1.1, 1.2, 1.3]
    unit[place] = math.nan
    with pytest.raises(CharError):
        sequential.slowest_side(side_delays(unit, [2.0, 2.1, 2.2, 2.3]))


# Leakage states


@FLOPS
def test_leakage_walk_reaches_every_state(flop):
    print(f"leakage walk of a {flop.kind} flop")
    walk, unique = sequential.leakage_states(flop)
    reset = flop.reset_level
    assert len(unique) == 12
    assert all(state in unique for state in walk)
    assert all(a != b for a, b in itertools.combinations(unique, 2))

    # check the asserted states
    asserted = [state for state in unique if not state["control"]]
    assert len(asserted) == 4
    assert all(state["output"] == reset for state in asserted)
    assert {(state["clock"], state["data"]) for state in asserted} == set(itertools.product((0, 1), repeat=2))

    # check the released states
    released = [state for state in unique if state["control"]]
    assert {(state["clock"], state["data"], state["output"]) for state in released} \
        == set(itertools.product((0, 1), repeat=3))


@FLOPS
def test_leakage_walk_follows_a_flop(flop):
    print(f"output of every leakage step of a {flop.kind} flop against an edge-triggered model")
    walk, _ = sequential.leakage_states(flop)
    assert walk[0]["control"] == 0 and walk[0]["output"] == flop.reset_level
    for before, after in zip(walk, walk[1:]):
        if not after["control"]:
            expected = flop.reset_level
        elif after["clock"] and not before["clock"]:
            expected = after["data"]
        else:
            expected = before["output"]
        assert after["output"] == expected, (before, after)


def test_when_strings():
    print("when strings of a clear and a preset flop")
    assert sequential.when_of(CLEAR, {"clock": 1, "data": 0, "control": 1, "output": 1}) == "CLK&!D&RESET_B&Q"
    assert sequential.when_of(PRESET, {"clock": 0, "data": 1, "control": 0, "output": 1}) == "!CLK&D&!SET_B&Q"
    _, unique = sequential.leakage_states(CLEAR)
    assert len({sequential.when_of(CLEAR, state) for state in unique}) == 12


# Constraint trials

QUICK, CLOCK_SLEW, PIN_SLEW = 1e-10, 2e-10, 3e-10
SETTLE, LOAD = 2e-8, 1e-15
CLOCK_RAMP = CLOCK_SLEW * RAMP_PER_SLEW


def constraint(flop, kind, offset):
    return sequential.constraint_trial(flop, VDD, kind, kind, offset, CLOCK_SLEW, PIN_SLEW, QUICK,
                                       SETTLE + max(offset, 0), LOAD)


def start_level(made, role):
    return round(made.sources[role][0][1] / VDD)


def check_stop(made):
    last = max(time for points in made.sources.values() for time, _ in points)
    assert made.stop >= last + SETTLE
    # the step is the judged share of the run, unless a first breakpoint all but meets a whole number of steps
    plain = sequential.exact(made.stop / sequential.SAMPLES_PER_JUDGED_TRIAL)
    assert made.step == sequential.clear_step(plain, sequential.first_corner(made.sources))
    assert made.step == pytest.approx(plain, rel=0.02)


def check_switch(made, verdict, target, reference):
    assert verdict[:3] == ("switch", target, pytest.approx(reference, rel=1e-12))
    assert verdict[3] == pytest.approx((reference - CLOCK_RAMP / 2, made.stop), rel=1e-12)


OFFSETS = pytest.mark.parametrize("offset", [4e-10, -4e-10])


@FLOPS
@OFFSETS
@pytest.mark.parametrize("kind", ["setup_rise", "setup_fall"])
def test_setup_trial(kind, offset, flop):
    new = 1 if kind == "setup_rise" else 0
    print(f"{kind} of a {flop.kind} flop at {offset:+g} s")
    made, verdict = constraint(flop, kind, offset)
    edge = verdict[2]

    # check a first capture of the opposite level, then the data move ahead of the edge
    assert start_level(made, "data") == 1 - new
    assert start_level(made, "clock") == 0 and start_level(made, "control") == 0
    release, = moves(made.sources["control"])
    rise, fall, last = moves(made.sources["clock"])
    assert release[1] == 1 and release[0] < rise[0]
    assert rise[1:] == (1, pytest.approx(QUICK)) and fall[1] == 0
    assert_moves(made.sources["data"], [(edge - offset, new, PIN_SLEW)])
    assert last[0] == pytest.approx(edge, rel=1e-12) and last[1:] == (1, pytest.approx(CLOCK_SLEW))
    data_begin = made.sources["data"][1][0]
    assert data_begin > fall[0] + fall[2] * RAMP_PER_SLEW / 2
    check_switch(made, verdict, new, edge)
    check_stop(made)


@FLOPS
@OFFSETS
@pytest.mark.parametrize("kind", ["hold_rise", "hold_fall"])
def test_hold_trial(kind, offset, flop):
    new = 1 if kind == "hold_rise" else 0
    print(f"{kind} of a {flop.kind} flop at {offset:+g} s")
    made, verdict = constraint(flop, kind, offset)
    edge = verdict[2]

    # check the capture of the opposite level and the data's return after the edge
    assert start_level(made, "data") == new
    rise, fall, last = moves(made.sources["clock"])
    away, back = moves(made.sources["data"])
    assert away[1] == 1 - new and fall[0] < away[0] < edge - PIN_SLEW * RAMP_PER_SLEW
    assert back[0] == pytest.approx(edge + offset, rel=1e-12, abs=0)
    assert back[1:] == (new, pytest.approx(PIN_SLEW))
    assert last[0] == pytest.approx(edge, rel=1e-12) and last[1:] == (1, pytest.approx(CLOCK_SLEW))
    check_switch(made, verdict, 1 - new, edge)
    check_stop(made)


@FLOPS
@OFFSETS
@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_recovery_and_removal_trials(kind, offset, flop):
    print(f"{kind} of a {flop.kind} flop at {offset:+g} s")
    made, verdict = constraint(flop, kind, offset)
    reset, away = flop.reset_level, 1 - flop.reset_level
    edge = verdict[2] if kind == "recovery" else moves(made.sources["clock"])[0][0]

    # check the control's release before (recovery) or after (removal) the edge
    assert start_level(made, "control") == 0 and start_level(made, "data") == away
    assert moves(made.sources["data"]) == []
    assert_moves(made.sources["clock"], [(edge, 1, CLOCK_SLEW)])
    released = edge - offset if kind == "recovery" else edge + offset
    assert_moves(made.sources["control"], [(released, 1, PIN_SLEW)])
    if kind == "recovery":
        check_switch(made, verdict, away, edge)
    else:
        assert verdict[:2] == ("stand", reset)
        assert verdict[2] == pytest.approx((edge - CLOCK_RAMP / 2, made.stop), rel=1e-12)
    check_stop(made)


@FLOPS
def test_clock_high_trial(flop):
    width = 8e-10
    print(f"clock_high of a {flop.kind} flop, {width:g} s wide")
    made, verdict = constraint(flop, "clock_high", width)
    edge = verdict[2]
    assert start_level(made, "data") == flop.reset_level
    (moved, level, _), = moves(made.sources["data"])
    assert level == 1 - flop.reset_level and moved < edge - CLOCK_RAMP
    assert_moves(made.sources["clock"], [(edge, 1, CLOCK_SLEW), (edge + width, 0, CLOCK_SLEW)])
    check_switch(made, verdict, 1 - flop.reset_level, edge)
    check_stop(made)


@FLOPS
def test_clock_low_trial(flop):
    width = 8e-10
    print(f"clock_low of a {flop.kind} flop, {width:g} s wide")
    made, verdict = constraint(flop, "clock_low", width)
    edge = verdict[2]
    first, fall, rise = moves(made.sources["clock"])
    (moved, level, _), = moves(made.sources["data"])
    assert start_level(made, "data") == flop.reset_level and level == 1 - flop.reset_level
    assert first[1] == 1 and first[0] < moved < fall[0]
    assert fall[1:] == (0, pytest.approx(CLOCK_SLEW)) and rise[1:] == (1, pytest.approx(CLOCK_SLEW))
    assert rise[0] - fall[0] == pytest.approx(width, rel=1e-9)
    assert rise[0] == pytest.approx(edge, rel=1e-12)
    check_switch(made, verdict, 1 - flop.reset_level, edge)
    check_stop(made)


@FLOPS
def test_control_low_trial(flop):
    width = 8e-10
    print(f"control_low of a {flop.kind} flop, {width:g} s wide")
    made, verdict = constraint(flop, "control_low", width)
    fall = verdict[2]
    release, low, high = moves(made.sources["control"])
    (rise, level, _), = moves(made.sources["clock"])
    assert start_level(made, "data") == 1 - flop.reset_level and moves(made.sources["data"]) == []
    assert release[1] == 1 and release[0] < rise < fall - CLOCK_RAMP and level == 1
    assert low[0] == pytest.approx(fall, rel=1e-12) and low[1:] == (0, pytest.approx(CLOCK_SLEW))
    assert high[0] == pytest.approx(fall + width, rel=1e-12) and high[1:] == (1, pytest.approx(CLOCK_SLEW))
    check_switch(made, verdict, flop.reset_level, fall)
    check_stop(made)


@pytest.mark.parametrize("share, fails", [(1 - 1e-3, True), (1 + 1e-3, False), (-0.5, True)])
@pytest.mark.parametrize("kind", sequential.PULSES)
def test_pulse_shorter_than_its_edges_fails(kind, share, fails):
    print(f"{kind} {share:g} times its own ramp wide")
    if fails:
        with pytest.raises(CharError, match="starts before"):
            constraint(CLEAR, kind, share * CLOCK_RAMP)
    else:
        constraint(CLEAR, kind, share * CLOCK_RAMP)


def test_unknown_constraint_fails():
    print("a constraint kind that does not exist")
    with pytest.raises(CharError, match="unknown constraint"):
        constraint(CLEAR, "setup_sideways", 1e-10)


# Constraint search on an ideal flop

LIMITS = {"setup": 3e-10, "hold": 2e-10, "recovery": 4e-10, "removal": 1.5e-10,
          "clock_high": 8e-10, "clock_low": 9e-10, "control_low": 7e-10}
DELAY, OUTPUT_RAMP = 1e-9, 2e-10


def ideal_changes(flop, made):
    """Output moves of a flop with sharp setup, hold, recovery, removal and pulse limits, as (time, level); a level of
    None is a glitch that comes back."""
    found = sorted((at, role, level) for role, points in made.sources.items() for at, level, _ in moves(points))

    def times(role, level):
        return [at for at, which, moved in found if which == role and moved == level]

    releases, falls = times("control", 1), times("clock", 0)
    data_moves = [at for at, role, _ in found if role == "data"]
    levels = {role: start_level(made, role) for role in made.sources}
    assert levels["control"] == 0
    output, changes = flop.reset_level, []
    for at, role, level in found:
        levels[role] = level

        # assert the control: the output resets unless the pulse is too short
        if role == "control" and level == 0:
            back = [time for time in releases if time > at]
            if (not back or back[0] - at >= LIMITS["control_low"]) and output != flop.reset_level:
                output = flop.reset_level
                changes.append((at, output))
        if role != "clock" or level != 1:
            continue

        # take a clock rise unless a limit is broken
        if not levels["control"]:
            if any(at <= time < at + LIMITS["removal"] for time in releases):
                changes.append((at, None))
            continue
        if at - max(time for time in releases if time < at) < LIMITS["recovery"]:
            changes.append((at, None))
            continue
        later, earlier = [time for time in falls if time > at], [time for time in falls if time < at]
        if later and later[0] - at < LIMITS["clock_high"] or earlier and at - earlier[-1] < LIMITS["clock_low"]:
            continue
        if any(at - LIMITS["setup"] < time < at + LIMITS["hold"] for time in data_moves):
            continue
        if levels["data"] != output:
            output = levels["data"]
            changes.append((at, output))
    return changes


def ideal_waves(flop, made):
    level = flop.reset_level
    corners = [(0.0, level)]
    for at, new in ideal_changes(flop, made):
        middle = at + DELAY
        corners.append((middle - OUTPUT_RAMP / 2, level))
        if new is None:
            corners += [(middle + OUTPUT_RAMP / 2, level + (0.6 if level == 0 else -0.6)),
                        (middle + 3 * OUTPUT_RAMP / 2, level)]
        else:
            corners.append((middle + OUTPUT_RAMP / 2, new))
            level = new
    corners.append((made.stop, level))
    time = np.linspace(0.0, made.stop, 20011)
    times, shares = zip(*corners)
    return {"time": time, "v(out)": VDD * np.interp(time, times, shares)}


@FLOPS
@pytest.mark.parametrize("kind", list(sequential.KINDS))
def test_search_finds_the_limit_of_an_ideal_flop(kind, flop):
    limit = LIMITS[kind if kind in sequential.PULSES else kind.split("_")[0]]
    print(f"{kind} of an ideal {flop.kind} flop with a limit of {limit:g} s")
    low, high = sequential.search_range(kind, CLOCK_SLEW, PIN_SLEW, DELAY)
    resolution = sequential.RESOLUTION * DELAY
    bracket = Bracket(*sequential.near_range(kind, low, high), resolution, floor=kind in sequential.PULSES,
                      reach_low=low, reach_high=high)

    def evaluate(asked):
        outcomes = []
        for _, offset in asked:
            made, verdict = constraint(flop, kind, offset)
            outcomes.append(sequential.judge(ideal_waves(flop, made), VDD, verdict, DELAY)[0])
        return outcomes

    found, = sequential.search([bracket], evaluate)
    print(f"  found {found:.4g} s in {bracket.rounds} rounds")
    assert limit <= found <= limit + resolution


# Side states of the asynchronous table


def falling_output(fall_at, transition):
    """The control falls at 1 s and the output falls through half VDD at fall_at with the given 20%-80% time."""
    time = np.linspace(0.0, 20.0, 40001)
    control = np.interp(time, [0.0, 0.9, 1.1, 20.0], [VDD, VDD, 0.0, 0.0])
    ramp = transition / 0.6
    output = np.interp(time, [0.0, fall_at - ramp / 2, fall_at + ramp / 2, 20.0], [VDD, VDD, 0.0, 0.0])
    return {"time": time, "v(ctl)": control, "v(out)": output, "i(vdd)": np.zeros_like(time)}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_async_point_keeps_greatest_delay_and_transition(order):
    print(f"two side states, the slower one with the quicker edge, tried in the order {order}")
    states = [falling_output(5.0, 1.0), falling_output(3.0, 2.0)]
    waves = {f"p_0_{number}": states[state] for number, state in enumerate(order)}
    where = {name: (0.5, 19.0) for name in waves}
    sizing = sequential.Sizing(1e-15, 1.0, 1.0, 0.5, 1e-12, {}, [{"clock": 0, "data": 0}, {"clock": 1, "data": 0}])
    figures = sequential.read_point(CLEAR, sizing, "async", waves, where, "p_0", VDD, 1e-15,
                                    {"async": [(0.0, 0.0), (0.0, 0.0)], "clock": ((0.0, 0.0), (0.0, 0.0))})
    assert figures["cell_fall"] == pytest.approx(4.0, abs=1e-3)
    assert figures["fall_transition"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("count", [5, 7])
def test_constraint_points_are_first_middle_and_last(count):
    print(f"constraint slews from an input axis of {count} points")
    slews = [float(index + 1) for index in range(count)]
    assert sequential.constraint_points(slews) == [1.0, float(count // 2 + 1), float(count)]


@pytest.mark.parametrize("count", [2, 4, 6])
def test_constraint_points_need_a_middle(count):
    with pytest.raises(CharError, match="no middle point"):
        sequential.constraint_points([float(index + 1) for index in range(count)])


@pytest.mark.parametrize("before, after", [(1e-14, 4e-14), (4e-14, 1e-14)])
def test_edge_energy_takes_each_state_leakage_on_its_side(before, after):
    print(f"a falling edge at 5 s with {before:g} A before it, {after:g} A after it and 1e-12 C at the edge")
    time = np.linspace(0.0, 20.0, 20001)
    output = np.interp(time, [0.0, 4.5, 5.5, 20.0], [VDD, VDD, 0.0, 0.0])
    control = np.interp(time, [0.0, 2.9, 3.1, 20.0], [VDD, VDD, 0.0, 0.0])
    current = np.where(time < 5.0, before, after) + np.where(np.abs(time - 5.0) < 0.25, 2e-12, 0.0)
    waves = {"time": time, "v(out)": output, "v(ctl)": control, "i(vdd)": -current}
    delay, transition, energy = sequential.edge_figures(waves, VDD, "control", "fall", "fall", 1.0, 19.0, 1e-15,
                                                        (before, after))
    assert delay == pytest.approx(2.0, abs=1e-3)
    assert energy == pytest.approx(VDD * 1e-12, rel=1e-2, abs=0)


# Steps of the flop's runs against a tenth of them

EXTRACTED = pathlib.Path(__file__).resolve().parent.parent / "build" / "extracted"


def sized_flop(tmp_path, corner, samples):
    from rugged_swing import characterize, kit
    flop, = kit.kit_cells(["sky130_fd_sc_hd__dfrtp_1"], EXTRACTED)
    unit_load = characterize.unit_loads([corner], tmp_path / "units")[corner.name]
    saved = sequential.trial.__defaults__
    sequential.trial.__defaults__ = (samples,)
    try:
        sizing, _ = sequential.size(flop, corner, unit_load, 52.9e-9, tmp_path / f"sizing{samples}", 1e-16, print)
    finally:
        sequential.trial.__defaults__ = saved
    return flop, sizing


@pytest.mark.sim
def test_flop_sizing_agrees_with_a_tenth_of_the_step(tmp_path):
    print("dfrtp_1 sized at harvester-fast at its step and at a tenth of it")
    corner = spice.corner("harvester-fast")
    _, coarse = sized_flop(tmp_path, corner, sequential.SAMPLES_PER_TRIAL)
    _, fine = sized_flop(tmp_path, corner, 10 * sequential.SAMPLES_PER_TRIAL)
    for name in ("intrinsic", "least_delay", "least_transition"):
        print(f"{name}: {getattr(coarse, name):.5g} s, {getattr(fine, name):.5g} s at a tenth of the step")
        assert getattr(coarse, name) == pytest.approx(getattr(fine, name), rel=0.01, abs=0)


@pytest.mark.sim
def test_flop_table_point_agrees_with_a_tenth_of_the_step(tmp_path):
    print("a clock and an asynchronous point of dfrtp_1 at harvester-fast, 22.5 ns and the heaviest load, at the"
          " table's step and at a tenth of it")
    corner = spice.corner("harvester-fast")
    flop, sizing = sized_flop(tmp_path, corner, sequential.SAMPLES_PER_TRIAL)
    sizing.side = [{"clock": 1, "data": 1}]
    load = 1.25 * sizing.load_end
    leak = {"clock": ((0.0, 0.0), (0.0, 0.0)), "async": [(0.0, 0.0)]}
    found = {}
    for samples in (sequential.SAMPLES_PER_TRIAL, 10 * sequential.SAMPLES_PER_TRIAL):
        saved = sequential.trial.__defaults__
        sequential.trial.__defaults__ = (samples,)
        try:
            for table in ("clock", "async"):
                trials, where = sequential.point_trials(flop, corner.vdd, sizing, table, [(22.5e-9, load)], 1.74e-9,
                                                        f"{table}{samples}")
                waves, _ = sequential.run_trials(flop, corner, trials, tmp_path / f"{table}{samples}",
                                                 f"{table}{samples}", 1e-16)
                found[table, samples] = sequential.read_point(flop, sizing, table, waves, where, f"{table}{samples}_0",
                                                              corner.vdd, load, leak)
        finally:
            sequential.trial.__defaults__ = saved
    for table in ("clock", "async"):
        coarse, fine = found[table, sequential.SAMPLES_PER_TRIAL], found[table, 10 * sequential.SAMPLES_PER_TRIAL]
        for name in coarse:
            print(f"{table} {name}: {coarse[name]:.5g}, {fine[name]:.5g} at a tenth of the step")
            if "energy" not in name:
                assert coarse[name] == pytest.approx(fine[name], rel=0.01, abs=0)


@pytest.mark.sim
def test_judged_trial_agrees_with_a_tenth_of_the_step(tmp_path):
    print("setup trials of dfrtp_1 at harvester-fast, judged as the search judges them and at the tables' tolerance"
          " with a tenth of the step")
    from rugged_swing import characterize
    corner = spice.corner("harvester-fast")
    flop, sizing = sized_flop(tmp_path, corner, sequential.SAMPLES_PER_TRIAL)
    slew, load = 1.74e-9, sizing.unit_load
    edges = [figures for arc in sizing.model for figures in sequential.predict(sizing, arc, load).values()]
    settle = characterize.exact(sequential.JUDGE_FACTOR * max(delay + transition for delay, transition in edges))
    low, high = sequential.search_range("setup_rise", slew, slew, max(delay for delay, _ in edges))
    found = {}
    for name, options, share in (("judged", sequential.JUDGED_OPTIONS, 1.0), ("fine", (), 0.1)):
        trials, verdicts = [], []
        for position, offset in enumerate((high, 0.3 * high, 0.1 * high)):
            made, verdict = sequential.constraint_trial(flop, corner.vdd, "setup_rise", f"t{position}", offset, slew,
                                                        slew, slew, settle + offset, load)
            trials.append(sequential.dataclasses.replace(made, step=characterize.exact(made.step * share)))
            verdicts.append(verdict)
        waves, _ = sequential.run_trials(flop, corner, trials, tmp_path / name, name, 1e-16, options)
        found[name] = [sequential.judge(waves[made.name], corner.vdd, verdict, None)[1]
                       for made, verdict in zip(trials, verdicts)]
    for judged, fine in zip(found["judged"], found["fine"]):
        print(f"  clock to Q {judged:.5g} s judged, {fine:.5g} s at the tables' tolerance and a tenth of the step")
        assert judged == pytest.approx(fine, rel=0.01, abs=0)
