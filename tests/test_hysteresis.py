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
    found = hysteresis.figures(*pair(minus_from_vpwr=0.245), VDD)
    print(f"planted pair: {found}")
    assert found["width_pct"] == pytest.approx(20.0, abs=1e-9)
    assert found["swapped_width_pct"] == pytest.approx(18.0, abs=1e-9)
    assert found["vth_minus_pct"] == pytest.approx(47.0, abs=1e-9)
    assert found["vth_plus_pct"] == pytest.approx(67.0, abs=1e-9)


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


@pytest.mark.parametrize("apart, fails", [(0.0009, False), (0.0011, True)])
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
    # rise through VDD/2 in steps that each stay within the tolerance
    inputs = ramp(0.0, VDD)
    outputs = [0.2 + 0.004 * index for index in range(len(inputs))]
    print("output creeps up through VDD/2 on a rising leg")
    with pytest.raises(HysteresisError, match="same way as the input"):
        hysteresis.crossing((inputs, outputs), HALF, VDD)


def test_two_crossings_on_one_leg_fail():
    inputs = ramp(0.0, VDD)
    outputs = [VDD] * 20 + [0.24] + [min(0.26, 0.24 + 0.003 * step) for step in range(1, len(inputs) - 20)]
    print("output dips below VDD/2 and creeps back above")
    with pytest.raises(HysteresisError, match="2 times"):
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
