# Clock buffer edge figures on planted waveforms
import math
import pathlib
import subprocess

import pytest

from rugged_swing import characterize, edge, edge_bench, schmitt_study, spice
from rugged_swing.edge import EdgeError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "edge"
DECK = ROOT / "benches" / "edge_clkbuf_8.sp"
ROWS = schmitt_study.load_rows(schmitt_study.LIMITS, "rulv_clkbuf_8", "edge_clkbuf_8", edge.FIGURES)

VDD = 0.4
US = 1e-6
STEP = 0.09 * US  # off the edges' round numbers, so that crossings fall between samples
END = 120 * US
INPUT_RISE = 10 * US
INPUT_FALL = 100 * US
INPUT_RAMP = 2 * US

# the hand case of tests/cases/edge/planted: t_PLH 5 us, t_PHL 4 us, output ramps of 4 us and 2 us
HAND = {"plh": 5 * US, "phl": 4 * US, "rise": 0.6 * 4 * US, "fall": 0.6 * 2 * US}


def ramps(points, times):
    """A piecewise-straight node through points [(time, volts), ...], sampled at times."""
    values = []
    for at in times:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= at <= t1:
                values.append(v0 + (v1 - v0) * (at - t0) / (t1 - t0))
                break
    return values


def planted(plh=HAND["plh"], phl=HAND["phl"], rise=HAND["rise"], fall=HAND["fall"], high=VDD, end_level=0.0):
    """time, a, x of one rising and one falling edge with the given delays and 20%-80% transitions."""
    times = [index * STEP for index in range(int(END / STEP) + 1)]
    a = ramps([(0, 0), (INPUT_RISE, 0), (INPUT_RISE + INPUT_RAMP, VDD), (INPUT_FALL, VDD),
               (INPUT_FALL + INPUT_RAMP, 0), (END, 0)], times)

    # straight output ramps centred on each input's 50% point plus the delay
    rise_ramp, fall_ramp = rise / 0.6, fall / 0.6
    rise_middle = INPUT_RISE + INPUT_RAMP / 2 + plh
    fall_middle = INPUT_FALL + INPUT_RAMP / 2 + phl
    x = ramps([(0, 0), (rise_middle - rise_ramp / 2, 0), (rise_middle + rise_ramp / 2, VDD),
               (fall_middle - fall_ramp / 2, VDD), (fall_middle + fall_ramp / 2, 0), (END, 0)], times)

    # settle the output short of its rails where asked, after each edge
    x = [value * high / VDD if rise_middle < at < fall_middle else value for at, value in zip(times, x)]
    x = [end_level if at > fall_middle + fall_ramp else value for at, value in zip(times, x)]
    return times, a, x


def write_wave(folder, times, a, x, vdd=VDD, header="time v(a) v(x) v(vpwr)"):
    """A waveform file as ngspice's wrdata writes it with wr_singlescale, wr_vecnames and numdgt=15."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows = [" " + " ".join(f"{value:.15e}" for value in row) for row in zip(times, a, x, [vdd] * len(times))]
    (folder / edge.WAVE).write_text(" " + header + "\n" + "\n".join(rows) + "\n")
    return folder


# Figures of the hand case


def test_hand_case_file_is_the_planted_one():
    print("checking tests/cases/edge/planted against its generator")
    times, a, x, vdd = edge.read_wave(CASES / "planted" / edge.WAVE)
    expected = planted()
    assert vdd == VDD
    assert times == pytest.approx(expected[0], abs=1e-15)
    assert x == pytest.approx(expected[2], abs=1e-12)


def test_hand_case_figures():
    print("reading t_PLH 5 us, t_PHL 4 us, rise 2.4 us and fall 1.2 us from the hand case")
    found = edge.read_figures(CASES / "planted")

    # a swapped edge gives 4 and 5, a factor of 2 in the transitions 1.2 and 2.4 or 4.8 and 2.4
    assert found["t_plh_ns"] == pytest.approx(5000, abs=1e-6)
    assert found["t_phl_ns"] == pytest.approx(4000, abs=1e-6)
    assert found["rise_transition_ns"] == pytest.approx(2400, abs=1e-6)
    assert found["fall_transition_ns"] == pytest.approx(1200, abs=1e-6)
    assert found["delay_skew_pct"] == pytest.approx(100 * 1 / 4.5, rel=1e-9)
    assert found["transition_ratio"] == pytest.approx(2.0, rel=1e-9)


def test_swapped_delays_keep_their_names():
    print("planting t_PLH 4 us and t_PHL 5 us")
    found = edge.figures(*planted(plh=4 * US, phl=5 * US), VDD)
    assert found["t_plh_ns"] == pytest.approx(4000, abs=1e-6)
    assert found["t_phl_ns"] == pytest.approx(5000, abs=1e-6)
    assert found["delay_skew_pct"] == pytest.approx(100 * 1 / 4.5, rel=1e-9)


@pytest.mark.parametrize("rise, fall", [(2.4 * US, 1.2 * US), (1.2 * US, 2.4 * US)])
def test_transition_ratio_is_slower_over_faster_in_both_orders(rise, fall):
    print(f"planting rise {rise / US:.1f} us and fall {fall / US:.1f} us")
    found = edge.figures(*planted(rise=rise, fall=fall), VDD)
    assert found["transition_ratio"] == pytest.approx(2.0, rel=1e-9)
    assert found["rise_transition_ns"] == pytest.approx(rise * 1e9, rel=1e-9)
    assert found["fall_transition_ns"] == pytest.approx(fall * 1e9, rel=1e-9)


def test_post_script_prints_every_figure(capsys):
    print("running the post script on the hand case")
    assert edge.main([str(CASES / "planted")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert list(printed) == list(edge.FIGURES + edge.DETAILS)
    assert float(printed["delay_skew_pct"]) == pytest.approx(22.2222, rel=1e-5)
    assert float(printed["t_plh_ns"]) == pytest.approx(5000)


def test_post_script_needs_only_the_standard_library():
    print("importing the post script as signoff's python3 does")
    check = "import sys; import rugged_swing.edge; print(sorted({'numpy', 'scipy'} & set(sys.modules)))"
    result = subprocess.run(["python3", "-c", check], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "[]"
    result = subprocess.run(["python3", "-m", "rugged_swing.edge", str(CASES / "planted")], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "transition_ratio = 2" in result.stdout


# Limits


SKEWS = [(5.52 * US, 9.886), (5.53 * US, 10.066)]
RATIOS = [(2.99, False), (3.01, True)]


@pytest.mark.parametrize("phl, skew", SKEWS)
def test_skew_just_inside_and_past_its_row(phl, skew):
    print(f"planting t_PLH 5 us and t_PHL {phl / US:.2f} us")
    found = edge.figures(*planted(phl=phl), VDD)
    assert found["delay_skew_pct"] == pytest.approx(skew, abs=1e-3)
    missed = schmitt_study.misses({"harvester-slow": found}, ROWS, ("harvester-slow",))
    assert [miss["figure"] for miss in missed] == (["delay_skew_pct"] if skew > 10 else [])


@pytest.mark.parametrize("ratio, past", RATIOS)
def test_transition_ratio_just_inside_and_past_its_row(ratio, past):
    print(f"planting a transition ratio of {ratio}")
    found = edge.figures(*planted(phl=HAND["plh"], rise=ratio * US, fall=1 * US), VDD)
    assert found["transition_ratio"] == pytest.approx(ratio, rel=1e-9)
    missed = schmitt_study.misses({"harvester-typ": found}, ROWS, ("harvester-typ",))
    assert [miss["figure"] for miss in missed] == (["transition_ratio"] if past else [])


@pytest.mark.parametrize("share, fails", [(0.019, False), (0.021, True)])
def test_output_short_of_vpwr_just_inside_and_past(share, fails):
    print(f"settling the output {share:.1%} of VDD below VPWR")
    waves = planted(high=VDD * (1 - share))
    if fails:
        with pytest.raises(EdgeError, match="before the falling edge.*not within 2%"):
            edge.figures(*waves, VDD)
    else:
        edge.figures(*waves, VDD)


@pytest.mark.parametrize("share, fails", [(0.019, False), (0.021, True)])
def test_output_short_of_vgnd_at_the_end(share, fails):
    print(f"settling the output {share:.1%} of VDD above VGND at the end")
    waves = planted(end_level=VDD * share)
    if fails:
        with pytest.raises(EdgeError, match="output at the end.*not within 2%"):
            edge.figures(*waves, VDD)
    else:
        edge.figures(*waves, VDD)


def test_output_that_never_crosses_fails():
    print("holding the output at VGND")
    times, a, _ = planted()
    with pytest.raises(EdgeError, match="never crosses 0.2000 V rising"):
        edge.figures(times, a, [0.0] * len(times), VDD)


def test_output_that_never_falls_fails():
    print("leaving the output at VPWR after the falling input")
    times, a, x = planted()
    high = [VDD if at > INPUT_RISE + 8 * US else value for at, value in zip(times, x)]
    with pytest.raises(EdgeError, match="never crosses 0.2000 V falling"):
        edge.figures(times, a, high, VDD)


def test_input_that_never_crosses_fails():
    print("holding the input at VGND")
    times, _, x = planted()
    with pytest.raises(EdgeError, match="input never crosses"):
        edge.figures(times, [0.0] * len(times), x, VDD)


def test_input_falling_first_fails():
    print("swapping the input's edges")
    times, a, x = planted()
    with pytest.raises(EdgeError, match="once rising and then once falling"):
        edge.figures(times, [VDD - value for value in a], x, VDD)


def test_output_glitch_fails():
    print("planting a second rising crossing of the output")
    times, a, x = planted()
    glitched = [0.1 if 60 * US < at < 61 * US else value for at, value in zip(times, x)]
    with pytest.raises(EdgeError, match="more than once, or the wrong way"):
        edge.figures(times, a, glitched, VDD)


# Interpolation


def test_cubic_crossing_agrees_with_the_characteriser():
    print("crossing a coarsely sampled tanh edge on the cubic")
    times = [index * 0.3 for index in range(40)]
    values = [VDD / 2 * (1 + math.tanh((at - 6.1) / 1.3)) for at in times]
    for level in (0.2 * VDD, 0.5 * VDD, 0.8 * VDD):
        truth = 6.1 + 1.3 * math.atanh(2 * level / VDD - 1)
        index = max(i for i in range(len(times) - 1) if values[i] < level)
        ours = edge.cubic_crossing(times, values, level, index)
        theirs = characterize.cubic_crossing(times, values, level, index)
        linear = times[index] + (level - values[index]) * 0.3 / (values[index + 1] - values[index])
        assert ours == pytest.approx(theirs, abs=1e-9)
        assert abs(ours - truth) < abs(linear - truth) / 3


def test_cubic_crossing_declines_a_turning_cubic():
    print("offering a step in which the cubic crosses three times")

    # the cubic 0.5 + 10 (t - 1.2) (t - 1.5) (t - 1.8) through t = 0, 1, 2 and 3
    values = [-31.9, -0.3, 1.3, 32.9]
    assert characterize.cubic_crossing([0.0, 1.0, 2.0, 3.0], values, 0.5, 1) is None
    assert edge.cubic_crossing([0, 1, 2, 3], values, 0.5, 1) is None

    # the first step has no sample before it
    assert edge.cubic_crossing([0, 1, 2, 3], [0.0, 1.0, 2.0, 3.0], 0.5, 0) is None


# Waveform files


def test_missing_file_fails(tmp_path, capsys):
    print("reading a folder with no waveform")
    with pytest.raises(EdgeError, match="no such waveform file"):
        edge.read_figures(tmp_path)
    assert edge.main([str(tmp_path)]) == 1
    assert "error: edge:" in capsys.readouterr().err


def test_garbled_line_fails(capsys):
    print("reading tests/cases/edge/garbled")
    with pytest.raises(EdgeError, match=r"garbled/edge_wave.txt:5: not a row of numbers"):
        edge.read_figures(CASES / "garbled")
    assert edge.main([str(CASES / "garbled")]) == 1
    assert "not a row of numbers" in capsys.readouterr().err


def test_wrong_columns_fail():
    print("reading tests/cases/edge/wrong_columns")
    with pytest.raises(EdgeError, match="expected columns time v\\(a\\) v\\(x\\) v\\(vpwr\\)"):
        edge.read_figures(CASES / "wrong_columns")


@pytest.mark.parametrize("cut", [3, 5])
def test_short_row_fails(tmp_path, cut):
    print(f"cutting the tenth row to {cut} columns")
    folder = write_wave(tmp_path, *planted())
    lines = (folder / edge.WAVE).read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:cut] + ["0"] * max(0, cut - 4))
    (folder / edge.WAVE).write_text("\n".join(lines) + "\n")
    with pytest.raises(EdgeError, match=":11: expected 4 finite columns"):
        edge.read_figures(folder)


def test_moving_supply_and_backward_time_fail(tmp_path):
    print("planting a supply step and then a time step backwards")
    times, a, x = planted()
    folder = write_wave(tmp_path / "supply", times, a, x)
    text = (folder / edge.WAVE).read_text().replace(f"{VDD:.15e}", f"{VDD * 1.01:.15e}", 3)
    (folder / edge.WAVE).write_text(text)
    with pytest.raises(EdgeError, match="supply is not one positive value"):
        edge.read_figures(folder)

    backwards = times[:50] + [times[48]] + times[51:]
    with pytest.raises(EdgeError, match="time does not rise"):
        edge.read_figures(write_wave(tmp_path / "time", backwards, a, x))


# Bench deck and runner


def test_deck_loads_32_inverters_each_with_its_own_output():
    print("reading the loads of benches/edge_clkbuf_8.sp")
    lines = DECK.read_text().splitlines()
    loads = [line.split() for line in lines if line.lower().startswith("xload")]
    assert len(loads) == 32
    assert all(words[1:6] == ["x", "0", "0", "vpwr", "vpwr"] and words[7] == "rulv_inv_1" for words in loads)
    assert len({words[6] for words in loads}) == 32
    assert "xdrive in 0 0 vpwr vpwr a rulv_buf_2" in lines
    assert "xdut a 0 0 vpwr vpwr x rulv_clkbuf_8" in lines

    # signoff's header sets neither, so the deck must
    assert ".option chgtol=1e-18 trtol=1" in lines
    assert "set num_threads=1" in lines
    assert f"wrdata {edge.WAVE} v(a) v(x) v(vpwr)" in lines


def test_compose_sets_the_corner_supply_after_the_deck_default():
    print("composing the deck at harvester-slow")
    text = edge_bench.compose([".subckt one A\n.ends", ".subckt two A\n.ends"], spice.corner("harvester-slow"), DECK)
    lines = text.splitlines()
    assert lines[0].endswith("at harvester-slow")
    assert lines.index(".param vdd=0.5") < lines.index(".param vdd=0.4")
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert lines.index(".subckt two A") < lines.index("xdut a 0 0 vpwr vpwr x rulv_clkbuf_8")


def test_missing_netlist_and_empty_deck_fail(tmp_path):
    print("composing with a missing netlist and an empty deck")
    with pytest.raises(edge_bench.BenchError, match="no such netlist"):
        edge_bench.measure([tmp_path / "none.spice"], DECK, spice.corner("harvester-typ"), tmp_path)
    empty = tmp_path / "empty.sp"
    empty.write_text("")
    with pytest.raises(edge_bench.BenchError, match="empty deck"):
        edge_bench.compose([], spice.corner("harvester-typ"), empty)

