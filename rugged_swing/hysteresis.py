# Hysteresis thresholds from DC sweeps
# Standard library only, because signoff runs this as the bench's post script with the system python3.
import argparse
import math
import pathlib
import sys

FROM_VGND = "sweep_from_vgnd.txt"
FROM_VPWR = "sweep_from_vpwr.txt"
FIGURES = ("width_pct", "swapped_width_pct", "vth_minus_pct", "vth_plus_pct")

# a sweep must reach each rail within this much of VDD
RAIL_TOLERANCE = 1e-3
# legs that run the same way must cross VDD/2 within this share of VDD of each other
LEG_AGREEMENT = 2e-3
# on a stable branch an inverting output never moves with its input by more than this share of VDD,
# summed over any stretch of the leg, so that a finer sweep cannot hide a slow climb in small steps
AGAINST_TOLERANCE = 0.01
# an output that passes this share of VDD in one input step has jumped between branches
JUMP = 0.5
# each leg's output must start and end within this share of VDD of its rails
SWING_TOLERANCE = 0.1


class HysteresisError(Exception):
    pass


def read_sweep(path):
    """(inputs, outputs, vdd) from ngspice wrdata of v(in) v(out) v(vpwr)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise HysteresisError(f"{path}: no such sweep file")
    inputs, outputs, supplies = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise HysteresisError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != 6 or not all(math.isfinite(value) for value in values):
            raise HysteresisError(f"{path}:{number}: expected six finite columns, found {line.strip()!r}")
        inputs.append(values[1])
        outputs.append(values[3])
        supplies.append(values[5])
    if len(inputs) < 3:
        raise HysteresisError(f"{path}: {len(inputs)} points are no sweep")
    vdd = supplies[0]
    if vdd <= 0 or any(abs(value - vdd) > 1e-9 for value in supplies):
        raise HysteresisError(f"{path}: the supply is not one positive value")
    return inputs, outputs, vdd


def legs(inputs, outputs):
    """Split a there-and-back sweep at its turning point into two monotonic legs."""
    if len(inputs) != len(outputs) or len(inputs) < 3:
        raise HysteresisError("a sweep needs equal numbers of inputs and outputs, three or more")
    rising = inputs[1] > inputs[0]
    turn = max(range(len(inputs)), key=lambda index: inputs[index] if rising else -inputs[index])
    first = (inputs[:turn + 1], outputs[:turn + 1])
    second = (inputs[turn:], outputs[turn:])
    for leg in (first, second):
        steps = [b - a for a, b in zip(leg[0], leg[0][1:])]
        if len(steps) < 1 or not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
            raise HysteresisError("a leg of the sweep is not monotonic")
    return first, second


def crossing(leg, level, vdd):
    """The input at which the output of one monotonic leg crosses level, by linear interpolation."""
    inputs, outputs = leg
    rising = inputs[-1] > inputs[0]
    direction = "rising" if rising else "falling"

    # check that the leg stays on a stable, inverting branch, measuring each climb from its lowest point
    sense = 1 if rising else -1
    lowest = sense * outputs[0]
    for index, output in enumerate(outputs):
        lowest = min(lowest, sense * output)
        if sense * output - lowest > AGAINST_TOLERANCE * vdd:
            raise HysteresisError(f"the output moves with the input near {inputs[index]:.4f} V, off a stable branch")

    # find the changes of side, stepping over samples that sit exactly on the level
    found, downward, last = [], [], None
    for index, output in enumerate(outputs):
        if output == level:
            continue
        if last is not None and (outputs[last] > level) != (output > level):
            if index == last + 1:
                share = (outputs[last] - level) / (outputs[last] - output)
                found.append(inputs[last] + share * (inputs[index] - inputs[last]))
            else:
                found.append(inputs[last + 1])
            downward.append(outputs[last] > level)
        last = index

    if not found:
        raise HysteresisError(f"the output never crosses {level:.4f} V on the {direction} leg "
                              f"from {inputs[0]:.4f} V to {inputs[-1]:.4f} V")
    if len(found) > 1:
        raise HysteresisError(f"the output crosses {level:.4f} V {len(found)} times on the {direction} leg")
    if downward[0] != rising:
        raise HysteresisError(f"the output crosses {level:.4f} V the same way as the input on the {direction} leg")

    # check that the output starts and ends at the rails that an inverter gives this leg
    start, end = (vdd, 0.0) if rising else (0.0, vdd)
    for value, rail, where in ((outputs[0], start, "starts"), (outputs[-1], end, "ends")):
        if abs(value - rail) > SWING_TOLERANCE * vdd:
            raise HysteresisError(f"the output {where} the {direction} leg at {value:.4f} V, "
                                  f"not within {SWING_TOLERANCE:.0%} of VDD of {rail:g} V")
    return found[0], rising


def thresholds(sweeps, vdd):
    """V_TH+ and V_TH- from monotonic legs given in any order, told apart by the input's direction."""
    plus, minus = [], []
    for leg in sweeps:
        value, rising = crossing(leg, vdd / 2, vdd)
        (plus if rising else minus).append(value)
    if not plus or not minus:
        raise HysteresisError("the thresholds need a rising and a falling leg")
    for found, name in ((plus, "V_TH+"), (minus, "V_TH-")):
        if max(found) - min(found) > LEG_AGREEMENT * vdd:
            raise HysteresisError(f"the legs disagree on {name}: {', '.join(f'{value:.4f}' for value in found)} V, "
                                  f"so a sweep has lost its branch")
    return sum(plus) / len(plus), sum(minus) / len(minus)


def jump(leg, at):
    """The output's change over the input step that holds the input at."""
    inputs, outputs = leg
    for index in range(len(inputs) - 1):
        low, high = sorted((inputs[index], inputs[index + 1]))
        if low <= at <= high:
            return abs(outputs[index + 1] - outputs[index])
    raise HysteresisError(f"no step of the leg holds {at:.4f} V")


def check_branches(up, down, vdd):
    """Fail a rising and a falling leg that jump between branches at the same input.

    A bistable core jumps at V_TH+ on the way up and at V_TH- on the way down. Both jumps within one
    step mean that one leg left its branch where the other did, which would read as no width at all,
    or that the window is narrower than the step, which the sweep cannot resolve either.
    """
    plus, _ = crossing(up, vdd / 2, vdd)
    minus, _ = crossing(down, vdd / 2, vdd)
    step = max(abs(b - a) for leg in (up, down) for a, b in zip(leg[0], leg[0][1:]))
    if abs(plus - minus) <= step and min(jump(up, plus), jump(down, minus)) > JUMP * vdd:
        raise HysteresisError(f"the output jumps between its rails at {plus:.4f} V on the rising leg and at "
                              f"{minus:.4f} V on the falling leg, within one {step * 1e3:.3g} mV step, "
                              f"so a sweep has lost its branch or the window is narrower than the step")


def _check_rails(sweep, vdd, start, name):
    inputs = sweep[0]
    far = vdd - start
    if abs(inputs[0] - start) > RAIL_TOLERANCE * vdd or abs(inputs[-1] - start) > RAIL_TOLERANCE * vdd:
        raise HysteresisError(f"the sweep {name} does not start and end at {start:g} V")
    reach = max(inputs) if far > start else min(inputs)
    if abs(reach - far) > RAIL_TOLERANCE * vdd:
        raise HysteresisError(f"the sweep {name} turns at {reach:.4f} V, short of the rail at {far:g} V")


def figures(from_vgnd, from_vpwr, vdd):
    """The bench's figures from two there-and-back sweeps, each (inputs, outputs)."""
    g_first, g_second = legs(*from_vgnd)
    p_first, p_second = legs(*from_vpwr)
    _check_rails(from_vgnd, vdd, 0.0, "from VGND")
    _check_rails(from_vpwr, vdd, vdd, "from VPWR")
    vth_plus, vth_minus = thresholds([g_first, g_second], vdd)

    # hold all four legs to one V_TH+ and one V_TH-, though only the first from VPWR is a figure
    thresholds([g_first, g_second, p_first, p_second], vdd)
    check_branches(g_first, g_second, vdd)
    check_branches(p_second, p_first, vdd)

    first_from_vgnd, _ = crossing(g_first, vdd / 2, vdd)
    first_from_vpwr, _ = crossing(p_first, vdd / 2, vdd)
    return {
        "width_pct": 100 * (vth_plus - vth_minus) / vdd,
        "swapped_width_pct": 100 * (first_from_vgnd - first_from_vpwr) / vdd,
        "vth_minus_pct": 100 * vth_minus / vdd,
        "vth_plus_pct": 100 * vth_plus / vdd,
    }


def read_figures(folder):
    """The figures from the two sweep files that the bench deck writes in folder."""
    folder = pathlib.Path(folder)
    g_in, g_out, g_vdd = read_sweep(folder / FROM_VGND)
    p_in, p_out, p_vdd = read_sweep(folder / FROM_VPWR)
    if abs(g_vdd - p_vdd) > 1e-9:
        raise HysteresisError(f"the two sweeps ran at {g_vdd} V and {p_vdd} V")
    return figures((g_in, g_out), (p_in, p_out), g_vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rugged_swing.hysteresis",
                                     description="Print the hysteresis figures of one bench run.")
    parser.add_argument("folder", help="the run's folder, holding the sweep files")
    args = parser.parse_args(argv)
    try:
        found = read_figures(args.folder)
    except HysteresisError as error:
        print(f"error: hysteresis: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {found[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
