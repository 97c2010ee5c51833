# Hysteresis finder on planted sweeps
import pytest

from rugged_swing import hysteresis
from rugged_swing.hysteresis import HysteresisError

VDD = 0.5
STEP = 0.01
HALF = VDD / 2

# Planted thresholds fall midway between two samples, so interpolation gives them exactly.
PLUS, MINUS = 0.335, 0.235


def ramp(start, stop, step=STEP):
    count = round(abs(stop - start) / step)
    return [start + (stop - start) * index / count for index in range(count + 1)]


def there_and_back(start, far, step=STEP, back=None):
    return ramp(start, far, step) + ramp(far, start, back or step)[1:]


def schmitt(inputs, plus=PLUS, minus=MINUS):
    """Output of an ideal Schmitt inverter that starts on the branch its first input selects."""
    high = inputs[0] < plus
    outputs = []
    for value in inputs:
        if high and value > plus:
            high = False
        elif not high and value < minus:
            high = True
        outputs.append(VDD if high else 0.0)
    return outputs


def pair(minus_from_vpwr=MINUS):
    """Sweeps from VGND and from VPWR, each (inputs, outputs)."""
    from_vgnd = there_and_back(0.0, VDD)
    from_vpwr = there_and_back(VDD, 0.0)
    return (from_vgnd, schmitt(from_vgnd)), (from_vpwr, schmitt(from_vpwr, minus=minus_from_vpwr))


def up_leg():
    inputs = ramp(0.0, VDD)
    return inputs, schmitt(inputs)


def down_leg():
    inputs = ramp(VDD, 0.0)
    return inputs, schmitt(inputs)


def write_sweep(path, inputs, outputs, vdd=VDD, columns=6):
    """Rows as ngspice's wrdata writes v(in) v(out) v(vpwr), padded or cut to the given columns."""
    rows = [[x, x, x, y, x, vdd] + [0.0] * max(0, columns - 6) for x, y in zip(inputs, outputs)]
    path.write_text("".join(" " + "  ".join(f"{value:.8e}" for value in row[:columns]) + " \n" for row in rows))


def test_figures_of_a_planted_pair():
    # move V_TH- of the sweep from VPWR by 0.1% of VDD, inside the legs' agreement, through the
    # sample after its jump, so that it crosses VDD/2 at 0.2345 V
    from_vgnd, (inputs, outputs) = pair()
    index = next(index for index, value in enumerate(inputs) if abs(value - 0.23) < 1e-9)
    outputs = outputs[:index] + [HALF / 0.55] + outputs[index + 1:]
    found = hysteresis.figures(from_vgnd, (inputs, outputs), VDD)
    print(f"planted pair: {found}")
    assert found["width_pct"] == pytest.approx(20.0, abs=1e-9)
    assert found["swapped_width_pct"] == pytest.approx(20.1, abs=1e-9)
    assert found["vth_minus_pct"] == pytest.approx(47.0, abs=1e-9)
    assert found["vth_plus_pct"] == pytest.approx(67.0, abs=1e-9)


def test_sweeps_that_disagree_on_a_threshold_fail():
    print("the sweep from VPWR falls through VDD/2 2% of VDD above the sweep from VGND")
    with pytest.raises(HysteresisError, match="disagree on V_TH-.*lost its branch"):
        hysteresis.figures(*pair(minus_from_vpwr=0.245), VDD)


def test_read_figures_from_files(tmp_path, capsys):
    from_vgnd, from_vpwr = pair()
    write_sweep(tmp_path / hysteresis.FROM_VGND, *from_vgnd)
    write_sweep(tmp_path / hysteresis.FROM_VPWR, *from_vpwr)
    assert hysteresis.read_figures(tmp_path)["width_pct"] == pytest.approx(20.0, abs=1e-6)

    # print every figure once, as the bench's post script
    assert hysteresis.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.split("\n")
    print(f"post script printed {printed}")
    assert [line.split(" = ")[0] for line in printed if line] == list(hysteresis.FIGURES)


def test_crossing_one_step_past_the_end_fails():
    inputs = ramp(0.0, 0.33)
    print("leg ends one step before its crossing")
    with pytest.raises(HysteresisError, match="never crosses"):
        hysteresis.crossing((inputs, schmitt(inputs)), HALF, VDD)

    # keep the crossing in the leg's last step
    inputs = ramp(0.0, 0.34)
    assert hysteresis.crossing((inputs, schmitt(inputs)), HALF, VDD) == (pytest.approx(PLUS), True)


def test_crossing_interpolates_between_samples():
    inputs = ramp(0.0, VDD)
    outputs = [VDD if value < 0.335 else 0.1 if value < 0.345 else 0.0 for value in inputs]
    print("output falls from 0.5 V to 0.1 V between 0.33 V and 0.34 V")
    assert hysteresis.crossing((inputs, outputs), HALF, VDD)[0] == pytest.approx(0.33625, abs=1e-12)


def test_leg_order_does_not_change_the_thresholds():
    up, down = up_leg(), down_leg()
    print("thresholds from an up and a down leg, both orders")
    assert hysteresis.thresholds([up, down], VDD) == pytest.approx((PLUS, MINUS), abs=1e-12)
    assert hysteresis.thresholds([down, up], VDD) == pytest.approx((PLUS, MINUS), abs=1e-12)


@pytest.mark.parametrize("apart, fails", [(0.0019, False), (0.0021, True)])
def test_unequal_legs_in_both_orders(apart, fails):
    # shift one rising leg's inputs, which moves its crossing by as much
    shift = apart * VDD
    low = up_leg()
    high = ([value + shift for value in low[0]], low[1])
    print(f"two rising legs {apart} VDD apart")
    for legs in ([low, high, down_leg()], [high, low, down_leg()]):
        if fails:
            with pytest.raises(HysteresisError, match="disagree on V_TH\\+"):
                hysteresis.thresholds(legs, VDD)
        else:
            plus, minus = hysteresis.thresholds(legs, VDD)
            assert plus == pytest.approx(PLUS + shift / 2, abs=1e-12)
            assert minus == pytest.approx(MINUS, abs=1e-12)


@pytest.mark.parametrize("level", [VDD, 0.0])
def test_output_stuck_at_a_rail_fails(level):
    (g_in, g_out), (p_in, p_out) = pair()
    print(f"output stuck at {level} V")
    with pytest.raises(HysteresisError, match="never crosses"):
        hysteresis.figures((g_in, [level] * len(g_in)), (p_in, p_out), VDD)
    with pytest.raises(HysteresisError, match="never crosses"):
        hysteresis.figures((g_in, g_out), (p_in, [level] * len(p_in)), VDD)


def test_missing_file_fails(tmp_path):
    print("no sweep file")
    with pytest.raises(HysteresisError, match="no such sweep file"):
        hysteresis.read_sweep(tmp_path / hysteresis.FROM_VGND)
    assert hysteresis.main([str(tmp_path)]) == 1


def test_garbled_line_fails(tmp_path):
    path = tmp_path / hysteresis.FROM_VGND
    write_sweep(path, *pair()[0])
    lines = path.read_text().split("\n")
    lines[7] = lines[7].replace("e-01", "e-0l", 1)
    path.write_text("\n".join(lines))
    print("sweep with a garbled line")
    with pytest.raises(HysteresisError, match=":8: not a row of numbers"):
        hysteresis.read_sweep(path)


@pytest.mark.parametrize("columns", [4, 5, 7])
def test_wrong_column_count_fails(tmp_path, columns):
    path = tmp_path / hysteresis.FROM_VGND
    write_sweep(path, *pair()[0], columns=columns)
    print(f"sweep with {columns} columns")
    with pytest.raises(HysteresisError, match="expected six finite columns"):
        hysteresis.read_sweep(path)


@pytest.mark.parametrize("shortfall, fails", [(0.0009, False), (0.0011, True), (0.002, True)])
def test_turn_short_of_the_far_rail(shortfall, fails):
    """A shortfall of 0.002 VDD is one 1 mV step of the bench deck at 0.5 V."""
    from_vgnd, from_vpwr = pair()
    near_vpwr = there_and_back(0.0, VDD * (1 - shortfall), 0.001, back=0.002)
    near_vgnd = there_and_back(VDD, VDD * shortfall, 0.002, back=0.001)
    for sweeps in (((near_vpwr, schmitt(near_vpwr)), from_vpwr), (from_vgnd, (near_vgnd, schmitt(near_vgnd)))):
        print(f"turn {shortfall} VDD short of the far rail")
        if fails:
            with pytest.raises(HysteresisError, match="short of the rail"):
                hysteresis.figures(*sweeps, VDD)
        else:
            hysteresis.figures(*sweeps, VDD)


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
@pytest.mark.parametrize("rising", [True, False])
def test_output_moving_with_the_input(share, fails, rising):
    inputs = ramp(0.0, VDD) if rising else ramp(VDD, 0.0)
    base = schmitt(inputs)
    first = base[0]

    # hold the branch 10% of VDD inside its rail, and step it once with the input
    sign = 1 if rising else -1
    inside = first - sign * 0.1 * VDD
    outputs = [inside + (sign * share * VDD if index >= 5 else 0.0) if value == first else value
               for index, value in enumerate(base)]
    print(f"{'rising' if rising else 'falling'} leg, output moves with the input by {share} VDD")
    if fails:
        with pytest.raises(HysteresisError, match="moves with the input"):
            hysteresis.crossing((inputs, outputs), HALF, VDD)
    else:
        found, _ = hysteresis.crossing((inputs, outputs), HALF, VDD)
        assert abs(found - (PLUS if rising else MINUS)) < STEP / 2


def test_unstable_branch_fails():
    # follow the middle branch, rising with the input by 4% of VDD a step
    inputs = ramp(0.0, VDD)
    outputs = [VDD if value < 0.2 else min(VDD, (value - 0.2) * 2) for value in inputs]
    print("output rises with the input")
    with pytest.raises(HysteresisError, match="moves with the input"):
        hysteresis.crossing((inputs, outputs), HALF, VDD)


def test_slow_crossing_the_wrong_way_fails():
    # rise through VDD/2 by 0.5% of VDD in all, inside the climb that a stable branch may show
    inputs = ramp(0.0, VDD)
    outputs = [0.249 + 0.00005 * index for index in range(len(inputs))]
    print("output creeps up through VDD/2 on a rising leg")
    with pytest.raises(HysteresisError, match="same way as the input"):
        hysteresis.crossing((inputs, outputs), HALF, VDD)

    # climb 40% of VDD in steps of 0.8% each
    outputs = [0.2 + 0.004 * index for index in range(len(inputs))]
    print("output climbs from 0.2 V in steps of 4 mV")
    with pytest.raises(HysteresisError, match="moves with the input near 0.0200 V"):
        hysteresis.crossing((inputs, outputs), HALF, VDD)


def test_two_crossings_on_one_leg_fail():
    # dip 2 mV below VDD/2 and climb 4 mV back, 0.8% of VDD
    inputs = ramp(0.0, VDD)
    outputs = [VDD] * 20 + [0.248] + [min(0.252, 0.248 + 0.001 * step) for step in range(1, len(inputs) - 20)]
    print("output dips below VDD/2 and creeps back above")
    with pytest.raises(HysteresisError, match="2 times"):
        hysteresis.crossing((inputs, outputs), HALF, VDD)

    # climb back 20 mV, 4% of VDD
    outputs = [VDD] * 20 + [0.24] + [min(0.26, 0.24 + 0.003 * step) for step in range(1, len(inputs) - 20)]
    print("output dips 10 mV below VDD/2 and climbs 20 mV")
    with pytest.raises(HysteresisError, match="moves with the input"):
        hysteresis.crossing((inputs, outputs), HALF, VDD)


@pytest.mark.parametrize("rising", [True, False])
def test_sample_exactly_on_the_level(rising):
    # land one sample on VDD/2, so the crossing is that sample's input
    inputs = ramp(0.0, VDD) if rising else ramp(VDD, 0.0)
    outputs = schmitt(inputs)
    index = next(index for index, value in enumerate(outputs) if value != outputs[0])
    outputs[index] = HALF
    print(f"{'rising' if rising else 'falling'} leg with a sample on VDD/2")
    assert hysteresis.crossing((inputs, outputs), HALF, VDD) == (pytest.approx(inputs[index]), rising)


def test_from_vpwr_sweep_that_starts_at_vgnd_fails():
    from_vgnd, _ = pair()
    print("sweep from VPWR holds a sweep from VGND")
    with pytest.raises(HysteresisError, match="from VPWR does not start and end at 0.5 V"):
        hysteresis.figures(from_vgnd, from_vgnd, VDD)
    with pytest.raises(HysteresisError, match="from VGND does not start and end at 0 V"):
        hysteresis.figures(*reversed(pair()), VDD)


def test_unstable_return_from_vpwr_fails():
    from_vgnd, (inputs, outputs) = pair()
    outputs = list(outputs)
    turn = inputs.index(min(inputs))
    outputs[turn + 30:] = [0.0] * (len(outputs) - turn - 30)
    outputs[turn + 28:turn + 30] = [0.1, 0.3]
    print("return leg of the sweep from VPWR rises through VDD/2 with the input")
    with pytest.raises(HysteresisError, match="moves with the input"):
        hysteresis.figures(from_vgnd, (inputs, outputs), VDD)


def test_short_sweep_fails():
    print("two points are no sweep")
    with pytest.raises(HysteresisError, match="three or more"):
        hysteresis.figures(([0.0, VDD], [VDD, 0.0]), pair()[1], VDD)


@pytest.mark.parametrize("leg", [up_leg, down_leg])
def test_output_short_of_a_rail_fails_just_past_the_swing_limit(leg):
    inputs, outputs = leg()
    limit = hysteresis.SWING_TOLERANCE * VDD
    for index in (0, -1):
        print(f"{leg.__name__}: output {index} moved off its rail by just inside and just past {limit:.3f} V")
        # move the whole plateau at that end, so that no single step jumps
        rail = outputs[index]
        toward_middle = 1 if rail < HALF else -1
        order = range(len(outputs)) if index == 0 else range(len(outputs) - 1, -1, -1)
        plateau = []
        for i in order:
            if outputs[i] != rail:
                break
            plateau.append(i)
        inside, outside = list(outputs), list(outputs)
        for i in plateau:
            inside[i] += toward_middle * (limit - 1e-6)
            outside[i] += toward_middle * (limit + 1e-6)
        hysteresis.crossing((inputs, inside), HALF, VDD)
        with pytest.raises(HysteresisError, match="not within 10% of VDD"):
            hysteresis.crossing((inputs, outside), HALF, VDD)


@pytest.mark.parametrize("share, fails", [(0.0099, False), (0.0101, True)])
@pytest.mark.parametrize("step", [0.01, 0.001, 0.0001])
def test_climb_limit_does_not_depend_on_the_step(share, fails, step):
    # climb by share of VDD spread evenly over the first half of a falling leg's low branch
    inputs = ramp(VDD, 0.0, step)
    outputs = schmitt(inputs)
    low = [index for index, value in enumerate(outputs) if value == 0.0]
    climb = low[: len(low) // 2]
    for position, index in enumerate(climb):
        outputs[index] = 0.1 * VDD - share * VDD * position / (len(climb) - 1)
    for index in low[len(low) // 2:]:
        outputs[index] = 0.1 * VDD - share * VDD
    print(f"falling leg at {step * 1e3:g} mV steps, output falls with the input by {share} VDD in all")
    if fails:
        with pytest.raises(HysteresisError, match="moves with the input"):
            hysteresis.crossing((inputs, outputs), HALF, VDD)
    else:
        found, _ = hysteresis.crossing((inputs, outputs), HALF, VDD)
        assert abs(found - MINUS) < step


def lost_branch_pair(falling_from_vgnd=MINUS, falling_from_vpwr=MINUS):
    """Sweeps whose falling legs jump back at the given inputs, each (inputs, outputs)."""
    def output(value, rising, falling_at):
        if rising:
            return VDD if value < PLUS else 0.0
        return 0.0 if value > falling_at else VDD

    from_vgnd = there_and_back(0.0, VDD)
    from_vpwr = there_and_back(VDD, 0.0)
    turn = len(from_vgnd) // 2
    g_out = [output(value, index <= turn, falling_from_vgnd) for index, value in enumerate(from_vgnd)]
    p_out = [output(value, index > turn, falling_from_vpwr) for index, value in enumerate(from_vpwr)]
    return (from_vgnd, g_out), (from_vpwr, p_out)


def test_sweep_from_vgnd_that_lost_its_branch_fails():
    # the falling leg from VGND jumps back to the high branch where the rising one left it
    print("falling leg from VGND jumps at V_TH+")
    with pytest.raises(HysteresisError, match="lost its branch"):
        hysteresis.figures(*lost_branch_pair(falling_from_vgnd=0.335), VDD)


def test_both_sweeps_that_lost_their_branch_fail():
    print("both falling legs jump at V_TH+, so the four legs agree on one threshold")
    with pytest.raises(HysteresisError, match="within one 10 mV step, so a sweep has lost its branch"):
        hysteresis.figures(*lost_branch_pair(falling_from_vgnd=0.335, falling_from_vpwr=0.335), VDD)


def steep(inputs, centre, jump_share, flat=0.05):
    """A single-valued inverting output with one step of jump_share x VDD across centre."""
    high, low = HALF + jump_share * VDD / 2, HALF - jump_share * VDD / 2
    outputs = []
    for value in inputs:
        # hold each side flat near the step and fall gently towards the rails beyond, so that no other step is steep
        if value < centre:
            outputs.append(high + (VDD - high) * max(0.0, centre - flat - value) / (centre - flat))
        else:
            outputs.append(low - low * max(0.0, value - centre - flat) / (VDD - centre - flat))
    return outputs


@pytest.mark.parametrize("jump_share, fails", [(0.49, False), (0.51, True)])
def test_zero_width_with_a_jump_just_past_the_limit(jump_share, fails):
    # a steep but single-valued transfer, the same on every leg, so the width is zero
    from_vgnd = there_and_back(0.0, VDD)
    from_vpwr = there_and_back(VDD, 0.0)
    sweeps = [(inputs, steep(inputs, 0.285, jump_share)) for inputs in (from_vgnd, from_vpwr)]
    print(f"no width, one step of {jump_share} VDD at 0.285 V on every leg")
    if fails:
        with pytest.raises(HysteresisError, match="lost its branch"):
            hysteresis.figures(*sweeps, VDD)
    else:
        found = hysteresis.figures(*sweeps, VDD)
        assert found["width_pct"] == pytest.approx(0.0, abs=1e-9)


def test_leg_agreement_is_not_the_rail_tolerance(monkeypatch):
    # widen the rail tolerance fivefold; legs 0.21% of VDD apart still disagree
    monkeypatch.setattr(hysteresis, "RAIL_TOLERANCE", 0.005)
    shift = 0.0021 * VDD
    low = up_leg()
    high = ([value + shift for value in low[0]], low[1])
    print("rail tolerance 0.5% of VDD, rising legs 0.21% of VDD apart")
    with pytest.raises(HysteresisError, match="disagree on V_TH\\+"):
        hysteresis.thresholds([low, high, down_leg()], VDD)

    # narrow it tenfold; legs 0.19% apart still agree
    monkeypatch.setattr(hysteresis, "RAIL_TOLERANCE", 0.0001)
    shift = 0.0019 * VDD
    high = ([value + shift for value in low[0]], low[1])
    print("rail tolerance 0.01% of VDD, rising legs 0.19% of VDD apart")
    hysteresis.thresholds([low, high, down_leg()], VDD)
