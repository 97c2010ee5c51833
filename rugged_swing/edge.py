# Clock buffer edge figures
# Standard library only, because signoff runs this as the bench's post script with the system python3.
import argparse
import math
import pathlib
import sys

WAVE = "edge_wave.txt"
COLUMNS = ("time", "v(a)", "v(x)", "v(vpwr)")
FIGURES = ("delay_skew_pct", "transition_ratio")
DETAILS = ("t_plh_ns", "t_phl_ns", "rise_transition_ns", "fall_transition_ns")

# Liberty thresholds, as shares of VDD
DELAY_POINT = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# an edge has settled when its node lies this close to its rail
RAIL_SHARE = 0.02


class EdgeError(Exception):
    pass


def read_wave(path):
    """Columns of the bench's wrdata file by name, checked against the vectors that the deck writes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise EdgeError(f"{path}: no such waveform file (the deck wrote none)")
    lines = path.read_text().splitlines()
    if not lines:
        raise EdgeError(f"{path}: empty waveform file")

    # check the header that wr_vecnames writes
    names = [name.lower() for name in lines[0].split()]
    if tuple(names) != COLUMNS:
        raise EdgeError(f"{path}:1: expected columns {' '.join(COLUMNS)}, found {lines[0].strip()!r}")

    # read the rows
    columns = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise EdgeError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise EdgeError(f"{path}:{number}: expected {len(COLUMNS)} finite columns, found {line.strip()!r}")
        for name, value in zip(COLUMNS, values):
            columns[name].append(value)

    # check time and supply
    time = columns["time"]
    if len(time) < 4:
        raise EdgeError(f"{path}: {len(time)} points are no transient")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise EdgeError(f"{path}: time does not rise from row to row")
    supply = columns["v(vpwr)"]
    vdd = supply[0]
    if not vdd > 0 or any(abs(value - vdd) > 1e-9 for value in supply):
        raise EdgeError(f"{path}: the supply is not one positive value")
    return time, columns["v(a)"], columns["v(x)"], vdd


def cubic_crossing(time, values, level, index):
    """The crossing between samples index and index + 1 on the cubic through the four samples around it, or None
    where there are not four or the cubic does not cross exactly once between the two.

    This is characterize.cubic_crossing without numpy. A straight line between samples misplaces a crossing
    by a few percent of an edge where the steps are coarse, and the cubic by about a third of that.
    """
    if index < 1 or index + 2 >= len(time):
        return None
    origin, scale = time[index - 1], time[index + 2] - time[index - 1]
    if not scale > 0:
        return None
    places = [(at - origin) / scale for at in time[index - 1:index + 3]]
    shifted = [value - level for value in values[index - 1:index + 3]]

    # Newton's divided differences, then the power form a + b u + c u^2 + d u^3
    table = list(shifted)
    for order in range(1, 4):
        for k in range(3, order - 1, -1):
            table[k] = (table[k] - table[k - 1]) / (places[k] - places[k - order])
    u0, u1, u2 = places[:3]
    d = table[3]
    c = table[2] - table[3] * (u0 + u1 + u2)
    b = table[1] - table[2] * (u0 + u1) + table[3] * (u0 * u1 + u0 * u2 + u1 * u2)
    a = table[0] - table[1] * u0 + table[2] * u0 * u1 - table[3] * u0 * u1 * u2

    def cubic(u):
        return a + u * (b + u * (c + u * d))

    # split the step where the cubic turns, and count its crossings
    low, high = places[1], places[2]
    turns = []
    if d != 0:
        discriminant = 4 * c * c - 12 * b * d
        if discriminant >= 0:
            root = math.sqrt(discriminant)
            turns = [(-2 * c - root) / (6 * d), (-2 * c + root) / (6 * d)]
    elif c != 0:
        turns = [-b / (2 * c)]
    bounds = [low] + sorted(turn for turn in turns if low < turn < high) + [high]
    brackets = [(left, right) for left, right in zip(bounds, bounds[1:])
                if (cubic(left) > 0) != (cubic(right) > 0)]
    if len(brackets) != 1:
        return None

    # bisect to a part in 1e12 of the span
    left, right = brackets[0]
    left_positive = cubic(left) > 0
    while right - left > 1e-12:
        middle = (left + right) / 2
        if (cubic(middle) > 0) == left_positive:
            left = middle
        else:
            right = middle
    return origin + (left + right) / 2 * scale


def crossings(time, values, level):
    """Every crossing of level as (time, rising), each refined on the cubic where it can be."""
    found = []
    last = None
    for index, value in enumerate(values):
        if value == level:
            continue
        if last is not None and (values[last] > level) != (value > level):
            rising = value > level
            if index == last + 1:
                share = (level - values[last]) / (value - values[last])
                at = time[last] + share * (time[index] - time[last])
                refined = cubic_crossing(time, values, level, last)
                found.append((at if refined is None else refined, rising))
            else:
                found.append((time[last + 1], rising))
        last = index
    return found


def one_crossing(time, values, level, rising, start, end, what):
    """The single crossing of level in the given direction between start and end; any other crossing there fails."""
    direction = "rising" if rising else "falling"
    inside = [(at, up) for at, up in crossings(time, values, level) if start <= at <= end]
    if not inside:
        raise EdgeError(f"{what} never crosses {level:.4f} V {direction} between {start:.6g} s and {end:.6g} s")
    if len(inside) > 1 or inside[0][1] != rising:
        described = ", ".join(f"{'up' if up else 'down'} at {at:.6g} s" for at, up in inside)
        raise EdgeError(f"{what} crosses {level:.4f} V more than once, or the wrong way, between "
                        f"{start:.6g} s and {end:.6g} s: {described}")
    return inside[0][0]


def value_at(time, values, at):
    """values at time at, by linear interpolation."""
    if at <= time[0]:
        return values[0]
    for index in range(1, len(time)):
        if time[index] >= at:
            share = (at - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def check_rail(level, rail, vdd, what):
    if abs(level - rail) > RAIL_SHARE * vdd:
        raise EdgeError(f"{what} is at {level:.4f} V, not within {RAIL_SHARE:.0%} of VDD of the rail at {rail:g} V")


def leaves_rail(time, values, rail, vdd, before):
    """The last time before the given one at which values lay on rail."""
    last = None
    for at, value in zip(time, values):
        if at >= before:
            break
        if abs(value - rail) <= RAIL_SHARE * vdd:
            last = at
    if last is None:
        raise EdgeError(f"the input never reaches the rail at {rail:g} V before {before:.6g} s")
    return last


def edges(time, a, x, vdd):
    """Delays and output transitions (s) of the rising and the falling edge of the clock buffer."""
    start, end = time[0], time[-1]
    half, low, high = DELAY_POINT * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd

    # find the input's rising and then falling edge, and split the run between them
    found = crossings(time, a, half)
    if not found:
        raise EdgeError(f"the input never crosses {half:.4f} V")
    if [rising for _, rising in found] != [True, False]:
        described = ", ".join(f"{'up' if rising else 'down'} at {at:.6g} s" for at, rising in found)
        raise EdgeError(f"the input must cross {half:.4f} V once rising and then once falling, not {described}")
    (input_rise, _), (input_fall, _) = found

    # split the run where the input leaves VPWR for its falling edge
    turn = leaves_rail(time, a, vdd, vdd, input_fall)
    if turn <= input_rise:
        raise EdgeError("the input never settles high between its edges")

    # read each output edge within its own part of the run
    result = {}
    parts = (("rise", input_rise, True, start, turn), ("fall", input_fall, False, turn, end))
    for name, at, rising, begin, stop in parts:
        what = f"the output after the {name} input edge"
        output_at = one_crossing(time, x, half, rising, begin, stop, what)
        first = one_crossing(time, x, low if rising else high, rising, begin, stop, what)
        second = one_crossing(time, x, high if rising else low, rising, begin, stop, what)
        if not first < output_at < second:
            raise EdgeError(f"the output's {name} edge passes its thresholds out of order")
        result[name] = {"delay": output_at - at, "transition": second - first}

    # every node must sit on its rail before each edge and at the end
    check_rail(a[0], 0.0, vdd, "the input at the start")
    check_rail(x[0], 0.0, vdd, "the output at the start")
    check_rail(value_at(time, x, turn), vdd, vdd, f"the output at {turn:.6g} s, before the falling edge")
    check_rail(a[-1], 0.0, vdd, "the input at the end")
    check_rail(x[-1], 0.0, vdd, "the output at the end")
    return result


def figures(time, a, x, vdd):
    """The bench's figures from the clock buffer's input a and output x, at supply vdd."""
    found = edges(time, a, x, vdd)
    plh, phl = found["rise"]["delay"], found["fall"]["delay"]
    rise, fall = found["rise"]["transition"], found["fall"]["transition"]
    if not (plh > 0 and phl > 0):
        raise EdgeError(f"a delay is not positive: t_PLH {plh:.6g} s, t_PHL {phl:.6g} s")
    return {
        "delay_skew_pct": 100 * abs(plh - phl) / ((plh + phl) / 2),
        "transition_ratio": max(rise, fall) / min(rise, fall),
        "t_plh_ns": plh * 1e9,
        "t_phl_ns": phl * 1e9,
        "rise_transition_ns": rise * 1e9,
        "fall_transition_ns": fall * 1e9,
    }


def read_figures(folder):
    """The figures from the waveform file that the bench deck writes in folder."""
    path = pathlib.Path(folder) / WAVE
    time, a, x, vdd = read_wave(path)
    try:
        return figures(time, a, x, vdd)
    except EdgeError as error:
        raise EdgeError(f"{path}: {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rugged_swing.edge",
                                     description="Print the edge figures of one clock buffer bench run.")
    parser.add_argument("folder", help="the run's folder, holding the waveform file")
    args = parser.parse_args(argv)
    try:
        found = read_figures(args.folder)
    except EdgeError as error:
        print(f"error: edge: {error}", file=sys.stderr)
        return 1
    for name in FIGURES + DETAILS:
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
