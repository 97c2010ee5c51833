# Flip-flop characteriser
import dataclasses
import itertools
import math
import pathlib

import numpy as np

from . import spice
from .characterize import (
    EDGES, KIT_BENDS, HEAVY_UNITS, PASSES, PRELIMINARY, RAMP_PER_SLEW, SETTLE_FACTOR, SETTLED_SHARE,
    DELAY_POINT, BEND_PCT, CharError, MeasureError, clear_step, crossing, exact, fine, input_axis, integral,
    kept, limit_load, load_axis, max_capacitance, read_raw, run_with_retries, settled_edge, POINTS,
)

# the pass rule of every constraint search
PUSH_OUT = 0.10  # a clock-to-Q more than 10% above its settled value fails
STANDING_SHARE = 0.10  # an output that must stand may move by 10% of VDD
RESOLUTION = 0.10  # a search ends within 10% of the point's time scale
RAMP_SCALE = 0.4  # the time scale is the least clock-to-Q or this share of the slower ramp, if longer
JUDGE_FACTOR = 5  # a constraint trial runs this many delays plus transitions past its last event
MAX_ROUNDS = 24  # bisection rounds at most, whatever the resolution
NEAR_SHARE = 1 / 3  # the first bracket's share of the search range, on each side of zero

SAMPLES_PER_TRIAL = 800
SAMPLES_PER_JUDGED_TRIAL = 200  # a pass or a fail needs the delay to about 1%, not a table's accuracy
# Judge constraint trials at ngspice's own trtol. A verdict needs the delay to a few tenths of a percent, and the
# tables' trtol of 1 doubled a trial's points; setup trials of dfrtp_1 at harvester-slow moved by 0.2% at most.
JUDGED_OPTIONS = ("trtol=7",)
LEAKAGE_HOLD = 40  # settling times that each leakage state is held
LEAKAGE_AGREEMENT = 0.05  # the last tenth and the last fifth of a hold must agree this closely

NODES = {"clock": "clk", "data": "d", "control": "ctl", "output": "out"}


@dataclasses.dataclass(frozen=True)
class Flop:
    name: str
    netlist: pathlib.Path
    ports: tuple
    clock: str
    data: str
    control: str
    kind: str  # "clear" or "preset"
    output: str
    variables: tuple
    area_um2: float

    @property
    def reset_level(self):
        """The output level that the asserted control forces."""
        return 0 if self.kind == "clear" else 1

    def role(self, port):
        for role in ("clock", "data", "control", "output"):
            if getattr(self, role) == port:
                return role
        return None


# Stimulus


@dataclasses.dataclass(frozen=True)
class Trial:
    name: str
    sources: dict  # role -> PWL points [(time, volts), ...]
    load: float
    stop: float
    step: float


def pwl(start, events, vdd):
    """Points of a source that starts at a level and moves at each (50% time, level, transition) event."""
    level = start
    points = [(0.0, vdd * level)]
    for at, new, slew in sorted(events):
        ramp = slew * RAMP_PER_SLEW
        begin, end = at - ramp / 2, at + ramp / 2
        if begin < points[-1][0]:
            raise CharError(f"input event at {at:.4g} s starts before the one before it has ended")
        points += [(begin, vdd * level), (end, vdd * new)]
        level = new
    return points


def source_text(points):
    return " ".join(f"{time:.9e} {volts:.6g}" for time, volts in points)


# Deck and waveforms


def circuit(flop, corner, title, gmin):
    lines = [title]
    lines += spice.corner_header(corner.process, corner.temp, gmin=gmin)
    lines.append(f".include {pathlib.Path(flop.netlist).resolve()}")
    lines.append(f"vdd vdd 0 {corner.vdd:g}")
    nodes = []
    for port in flop.ports:
        role = flop.role(port)
        if role:
            nodes.append(NODES[role])
        elif port in ("VPWR", "VPB"):
            nodes.append("vdd")
        elif port in ("VGND", "VNB"):
            nodes.append("0")
        else:
            raise CharError(f"{flop.name}: port {port} is neither a supply nor a pin of the flop")
    for role in ("clock", "data", "control"):
        lines.append(f"v{NODES[role]} {NODES[role]} 0 pwl(0 0 1 0)")
    lines.append(f"xdut {' '.join(nodes)} {flop.name}")
    lines.append("cload out 0 1e-15")
    return lines


def trial_deck(flop, corner, trials, title, gmin, options=()):
    lines = circuit(flop, corner, title, gmin) + [f".option {option}" for option in options]
    lines += [".control", "set num_threads=1", "set filetype=binary"]
    saved = " ".join(f"v({NODES[role]}) i(v{NODES[role]})" for role in ("clock", "data", "control"))
    for trial in trials:
        lines += [f"alter @v{NODES[role]}[pwl] = [ {source_text(points)} ]" for role, points in trial.sources.items()]
        lines += [
            f"alter cload = {trial.load:.6e}",
            f"tran {trial.step:.6e} {trial.stop:.6e} 0 {trial.step:.6e}",
            f"write {trial.name}.raw v(out) i(vdd) {saved}",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_trials(flop, corner, trials, folder, tag, gmin, options=()):
    """Waveforms of each trial, by name, and the CPU seconds of the run."""
    if len({trial.name for trial in trials}) != len(trials):
        raise CharError(f"{tag}: two trials share a name")
    def deck_of(shorter):
        steps = [dataclasses.replace(trial, step=exact(trial.step * shorter)) for trial in trials]
        return trial_deck(flop, corner, steps, f"{tag} of {flop.name} at {corner.name}", gmin, options)

    seconds = run_with_retries(deck_of, folder, tag, log=lambda text: print(f"kit_char: {flop.name}: {text}"))
    waves = {}
    for trial in trials:
        path = pathlib.Path(folder) / f"{trial.name}.raw"
        waves[trial.name] = read_raw(path)
        path.unlink()
    return waves, seconds


def trial(name, vdd, load, events, starts, settle, samples=SAMPLES_PER_TRIAL):
    """A trial from events by role: (50% time, level, transition); it stops one settling time after the last."""
    last = max(at + slew * RAMP_PER_SLEW / 2 for role in events for at, _, slew in events[role])
    stop = exact(last + settle)
    sources = {role: pwl(starts[role], events.get(role, []), vdd) for role in ("clock", "data", "control")}
    return Trial(name, sources, load, stop, clear_step(exact(stop / samples), first_corner(sources)))


def first_corner(sources):
    return min(time for points in sources.values() for time, _ in points if time > 0)


# Measurements


def wave(waves, role):
    key = "v(out)" if role == "output" else f"v({NODES[role]})"
    if key not in waves:
        raise MeasureError(f"waveform {key} is missing")
    return waves[key]


def edge_figures(waves, vdd, role, input_edge, out_edge, start, end, load, leakage):
    """Delay, transition and internal energy of an output edge caused by one input edge, with the supply current
    of the states before and after it (leakage) taken out up to and from the output's 50% crossing."""
    time = waves["time"]
    input_at = crossing(time, wave(waves, role), DELAY_POINT * vdd, input_edge, start, end)
    output_at, transition = settled_edge(time, wave(waves, "output"), vdd, out_edge, start, end)
    if "i(vdd)" not in waves:
        raise MeasureError("waveform i(vdd) is missing")
    before, after = leakage
    energy = -vdd * integral(time, waves["i(vdd)"], start, end) - vdd * (before * (output_at - start)
                                                                       + after * (end - output_at))
    if out_edge == "rise":
        energy -= load * vdd ** 2
    return output_at - input_at, transition, energy


def last_output_crossing(waves, vdd, after, end):
    """The last time within the window at which the output crosses half VDD, or None."""
    time, output = waves["time"], wave(waves, "output")
    inside = (time >= after) & (time <= end)
    values = output[inside] - DELAY_POINT * vdd
    times = time[inside]

    # a sample exactly at half VDD counts as above it, as in the delay measurement
    above = values >= 0
    changes = np.nonzero(above[:-1] != above[1:])[0]
    if not len(changes):
        return None
    index = changes[-1]
    v0, v1 = values[index], values[index + 1]
    return float(times[index] + (times[index + 1] - times[index]) * v0 / (v0 - v1))


def switched(waves, vdd, target, reference, start, end):
    """Time from the reference input's 50% crossing to the output's last crossing towards its target, or None
    when the output does not end within the standing share of the target's rail."""
    time, output = waves["time"], wave(waves, "output")
    final = float(np.interp(end, time, output))
    if abs(final - vdd * target) > STANDING_SHARE * vdd:
        return None
    at = last_output_crossing(waves, vdd, start, end)
    if at is None:
        return None
    return at - reference


def stood(waves, vdd, level, start, end):
    """The greatest excursion of the output from its level within the window, as a share of VDD."""
    time, output = waves["time"], wave(waves, "output")
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError(f"no samples between {start:.4g} s and {end:.4g} s")
    return float(np.max(np.abs(output[inside] - vdd * level))) / vdd


def passes_switch(delay, settled):
    """The pass rule for an output that must switch: it ends at its target, no more than 10% late."""
    if settled is None or not (settled > 0):
        raise CharError(f"settled clock-to-Q {settled!r} is not a positive time")
    return delay is not None and delay <= (1 + PUSH_OUT) * settled


def passes_stand(excursion):
    return excursion <= STANDING_SHARE


# Search


class SearchError(CharError):
    pass


@dataclasses.dataclass
class Bracket:
    """A monotonic search: the constraint passes at or above the limit and fails below it.

    The first round tries low and high, a near bracket inside the reach. Where the limit lies outside it, the next
    round tries the reach's end on that side, and bisection goes on from there.
    """
    low: float
    high: float
    resolution: float
    floor: bool = False  # the range's start is a limit in itself: a pulse is never shorter than its edges
    reach_low: float = None
    reach_high: float = None
    passed: float = None
    failed: float = None
    rounds: int = 0

    def __post_init__(self):
        self.reach_low = self.low if self.reach_low is None else self.reach_low
        self.reach_high = self.high if self.reach_high is None else self.reach_high
        if not self.reach_low <= self.low < self.high <= self.reach_high:
            raise SearchError(f"bracket {self.low:.4g} s to {self.high:.4g} s does not lie within its reach"
                              f" {self.reach_low:.4g} s to {self.reach_high:.4g} s")

    def next_offsets(self):
        if self.passed is None and self.failed is None:
            return [self.high, self.low]
        if self.passed is None:
            return [self.reach_high]
        if self.failed is None:
            return [self.reach_low]
        if self.done:
            return []
        return [(self.passed + self.failed) / 2]

    @property
    def done(self):
        return self.passed is not None and self.failed is not None and self.passed - self.failed <= self.resolution

    def take(self, results):
        """Record the outcome of the offsets that next_offsets gave."""
        self.rounds += 1
        if self.rounds > MAX_ROUNDS:
            raise SearchError(f"no limit within {MAX_ROUNDS} rounds")
        if self.passed is None and self.failed is None:
            (_, high_passed), (_, low_passed) = results
            if not high_passed:
                if self.high >= self.reach_high:
                    raise SearchError(f"fails even at the search range's end {self.high:.4g} s")
                self.failed = self.high
                return
            if low_passed and self.floor and self.low <= self.reach_low:
                self.passed = self.failed = self.low
                return
            if low_passed:
                if self.low <= self.reach_low:
                    raise SearchError(f"passes already at the search range's start {self.low:.4g} s")
                self.passed = self.low
                return
            self.passed, self.failed = self.high, self.low
            return
        (offset, ok), = results
        if self.passed is None:
            if not ok:
                raise SearchError(f"fails even at the search range's end {offset:.4g} s")
            self.passed = offset
        elif self.failed is None:
            if ok and self.floor:
                self.passed = self.failed = offset
            elif ok:
                raise SearchError(f"passes already at the search range's start {offset:.4g} s")
            else:
                self.failed = offset
        elif ok:
            self.passed = offset
        else:
            self.failed = offset


def search(brackets, evaluate):
    """Bisect every bracket in rounds, each round one call of evaluate([(index, offset), ...]) -> [bool]."""
    while True:
        asked = [(index, offset) for index, bracket in enumerate(brackets) for offset in bracket.next_offsets()]
        if not asked:
            return [bracket.passed for bracket in brackets]
        outcomes = evaluate(asked)
        if len(outcomes) != len(asked):
            raise SearchError(f"{len(asked)} trials asked, {len(outcomes)} outcomes given")
        for index, bracket in enumerate(brackets):
            mine = [(offset, bool(ok)) for (which, offset), ok in zip(asked, outcomes) if which == index]
            if mine:
                try:
                    bracket.take(mine)
                except SearchError as error:
                    raise SearchError(f"search {index}: {error}") from error


# Sizing


@dataclasses.dataclass
class Sizing:
    unit_load: float
    intrinsic: float
    least_delay: float
    least_transition: float
    load_end: float
    model: dict  # arc name -> output edge -> (delay, transition, delay slope, transition slope)
    side: list  # side states of the asynchronous arc to tabulate, each {"clock": level, "data": level}


def predict(sizing, arc, load):
    """Delay and transition of every output edge of an arc at a load."""
    extra = load - sizing.unit_load
    return {edge: (abs(delay + delay_slope * extra), transition + slope * extra)
            for edge, (delay, transition, delay_slope, slope) in sizing.model[arc].items()}


def settle_of(sizing, load):
    worst = max(delay + transition for arc in sizing.model for delay, transition in predict(sizing, arc, load).values())
    return exact(SETTLE_FACTOR * worst)


def async_edge(flop):
    """Edge of the control input that asserts it, and the output edge that follows."""
    return ("fall", "fall") if flop.kind == "clear" else ("fall", "rise")


def clock_trial(flop, vdd, name, slew, load, quick, settle):
    """Control released, then two clock rises of the given transition: the first makes the output leave its
    reset level, the second brings it back."""
    away = 1 - flop.reset_level
    ramp, quick_ramp = slew * RAMP_PER_SLEW, quick * RAMP_PER_SLEW
    release = quick_ramp
    first = release + quick_ramp + settle / 4 + ramp / 2
    period = 2 * (ramp + settle)
    second = first + period
    events = {
        "control": [(release, 1, quick)],
        "clock": [(first, 1, slew), (first + period / 2, 0, slew), (second, 1, slew)],
        "data": [(first + 3 * period / 4, flop.reset_level, quick)],
    }
    made = trial(name, vdd, load, events, {"clock": 0, "data": away, "control": 0}, ramp / 2 + settle)
    windows = [(first - ramp / 2, first - ramp / 2 + ramp + settle), (second - ramp / 2, made.stop)]
    return made, windows


def async_trial(flop, vdd, name, slew, load, quick, settle, side):
    """Output captured away from its reset level, the side inputs set, then the control asserted."""
    away = 1 - flop.reset_level
    ramp, quick_ramp = slew * RAMP_PER_SLEW, quick * RAMP_PER_SLEW
    release = quick_ramp
    capture = release + quick_ramp + settle / 4
    events = {"control": [(release, 1, quick)], "clock": [(capture, 1, quick)], "data": []}
    at = capture + settle / 2
    if side["clock"] == 0:
        events["clock"].append((at, 0, quick))
    if side["data"] != away:
        events["data"].append((at + quick_ramp + settle / 8, side["data"], quick))
    assert_at = at + quick_ramp + settle / 4 + ramp / 2
    events["control"].append((assert_at, 0, slew))
    made = trial(name, vdd, load, events, {"clock": 0, "data": away, "control": 0}, ramp / 2 + settle)
    return made, (assert_at - ramp / 2, made.stop)


SIDE_STATES = [{"clock": clock, "data": data} for clock, data in itertools.product((0, 1), (0, 1))]


def side_name(side):
    return f"clk{side['clock']}_d{side['data']}"


def sizing_trials(flop, vdd, slew, settles, loads, quick):
    trials, where = [], {}
    for tag, load in loads.items():
        made, windows = clock_trial(flop, vdd, f"clock_{tag}", slew, load, quick, settles[tag])
        trials.append(made)
        where[made.name] = windows
        for side in SIDE_STATES:
            made, window = async_trial(flop, vdd, f"async_{side_name(side)}_{tag}", slew, load, quick, settles[tag], side)
            trials.append(made)
            where[made.name] = window
    return trials, where


def read_clock(flop, waves, windows, vdd, load, leakage=((0.0, 0.0), (0.0, 0.0))):
    """Rise and fall of the output at the two captures, as {edge: (delay, transition, energy)}."""
    away = 1 - flop.reset_level
    edges = ("rise", "fall") if away else ("fall", "rise")
    found = {}
    for window, edge, current in zip(windows, edges, leakage):
        found[edge] = edge_figures(waves, vdd, "clock", "rise", edge, *window, load, current)
    return found


def read_async(flop, waves, window, vdd, load, leakage=(0.0, 0.0)):
    input_edge, edge = async_edge(flop)
    return edge_figures(waves, vdd, "control", input_edge, edge, *window, load, leakage)


SIDE_SHARE = 0.02  # a side state this close to the slowest everywhere is not tabulated as well


def slowest_side(delays):
    """The side state whose asynchronous delay is greatest at the first probe, and any other that is slower than
    it by more than 2% at another probe."""
    for name, found in delays.items():
        for tag, delay in found.items():
            if not (isinstance(delay, (int, float)) and math.isfinite(delay)):
                raise CharError(f"asynchronous delay {delay!r} of side state {name} at the {tag} load is not a time")
    tags = list(delays[side_name(SIDE_STATES[0])])
    first = max(SIDE_STATES, key=lambda side: delays[side_name(side)][tags[0]])
    picked = [first]
    for tag in tags[1:]:
        worst = max(SIDE_STATES, key=lambda side: delays[side_name(side)][tag])
        if worst not in picked and delays[side_name(worst)][tag] > (1 + SIDE_SHARE) * delays[side_name(first)][tag]:
            picked.append(worst)
    return picked


def size(flop, corner, unit_load, limit, folder, gmin, log):
    """Two runs: one at the corner's preliminary scale, one with a ramp a tenth of the shorter delay and with
    the corner's transition limit."""
    vdd = corner.vdd
    ramp, slot = PRELIMINARY[corner.name]
    quick = ramp / RAMP_PER_SLEW
    trials, where = sizing_trials(flop, vdd, quick, {"unit": slot}, {"unit": unit_load}, quick)
    waves, seconds = run_trials(flop, corner, trials, folder, "sizing_1", gmin)
    clock = read_clock(flop, waves["clock_unit"], where["clock_unit"], vdd, unit_load)
    least = min(figures[0] for figures in clock.values())
    scale = max(figures[0] + figures[1] for figures in clock.values())
    for side in SIDE_STATES:
        name = f"async_{side_name(side)}_unit"
        delay, transition, _ = read_async(flop, waves[name], where[name], vdd, unit_load)
        least, scale = min(least, delay), max(scale, delay + transition)
    if least <= 0:
        raise CharError(f"{flop.name} at {corner.name}: a clock-to-Q or asynchronous delay of {least:g} s is not positive")

    # run again at one unit and at a heavy load, with a quicker ramp and room for the heavy edges
    quick = least / 10 / RAMP_PER_SLEW
    loads = {"unit": unit_load, "heavy": HEAVY_UNITS * unit_load}
    settles = {"unit": exact(20 * scale), "heavy": exact(20 * HEAVY_UNITS * scale)}
    trials, where = sizing_trials(flop, vdd, quick, settles, loads, quick)
    limit_loads = {f"limit_{tag}": load for tag, load in loads.items()}
    limit_settles = {f"limit_{tag}": exact(settle + limit * RAMP_PER_SLEW) for tag, settle in settles.items()}
    more_trials, more_where = sizing_trials(flop, vdd, limit, limit_settles, limit_loads, quick)
    trials += more_trials
    where.update(more_where)
    waves, more = run_trials(flop, corner, trials, folder, "sizing_2", gmin)
    seconds += more

    model, figures = {}, {}
    clock = {tag: read_clock(flop, waves[f"clock_{tag}"], where[f"clock_{tag}"], vdd, load) for tag, load in loads.items()}
    heavy = loads["heavy"] - loads["unit"]
    model["clock"] = {}
    for edge in EDGES:
        (delay, transition, _), (heavy_delay, heavy_transition, _) = clock["unit"][edge], clock["heavy"][edge]
        if heavy_transition <= transition or transition <= 0:
            raise CharError(f"{flop.name} at {corner.name}: clock-to-Q {edge} transition does not grow with the load")
        model["clock"][edge] = (delay, transition, (heavy_delay - delay) / heavy, (heavy_transition - transition) / heavy)
    _, edge = async_edge(flop)
    lines = {}
    for side in SIDE_STATES:
        found = {}
        for tag, load in loads.items():
            name = f"async_{side_name(side)}_{tag}"
            found[tag] = read_async(flop, waves[name], where[name], vdd, load)
        (delay, transition, _), (heavy_delay, heavy_transition, _) = found["unit"], found["heavy"]
        if heavy_transition <= transition or transition <= 0:
            raise CharError(f"{flop.name} at {corner.name}: asynchronous {edge} transition in side state"
                            f" {side_name(side)} does not grow with the load")
        lines[side_name(side)] = (delay, transition, (heavy_delay - delay) / heavy, (heavy_transition - transition) / heavy)

    # the axes follow the same rule as the combinational cells, with the side state slowest at one unit
    first = max(SIDE_STATES, key=lambda side: lines[side_name(side)][0])
    model["async"] = {edge: lines[side_name(first)]}
    intrinsic = max(sum(model["clock"][edge][0] for edge in EDGES) / 2, model["async"][edge][0])

    # the load axis ends where the first output edge, driven at the limit, reaches the limit
    ends = []
    limited = {tag: read_clock(flop, waves[f"clock_{tag}"], where[f"clock_{tag}"], vdd, load)
               for tag, load in limit_loads.items()}
    for output_edge in EDGES:
        ends.append(limit_load(unit_load, loads["heavy"], limited["limit_unit"][output_edge][1],
                               limited["limit_heavy"][output_edge][1], limit,
                               f"{flop.name} at {corner.name}, clock-to-Q {output_edge}",
                               model["clock"][output_edge][3]))
    for side in SIDE_STATES:
        found = [read_async(flop, waves[f"async_{side_name(side)}_{tag}"], where[f"async_{side_name(side)}_{tag}"],
                            vdd, load)[1] for tag, load in limit_loads.items()]
        ends.append(limit_load(unit_load, loads["heavy"], *found, limit,
                               f"{flop.name} at {corner.name}, asynchronous {edge} in side state {side_name(side)}",
                               lines[side_name(side)][3]))
    load_end = min(ends)
    if load_end < 2 * unit_load:
        raise CharError(f"{flop.name} at {corner.name}: load axis ends at {load_end:g} F, below two unit gates")

    # a flop's clock-to-Q dwarfs the edges that drive it, so its input axis starts from its own quickest edge
    least = min(model["clock"][edge][0] for edge in EDGES)
    least_transition = min(transition for arc in model.values() for _, transition, _, _ in arc.values())
    log(f"{flop.name} at {corner.name}: clock-to-Q {model['clock']['rise'][0]:.4g} s rise, "
        f"{model['clock']['fall'][0]:.4g} s fall")
    sides = [first]
    return Sizing(unit_load, intrinsic, least, least_transition, load_end, model, sides), seconds


# Delay tables


def probe_sides(flop, corner, sizing, slews, loads, folder, gmin, log):
    """The side states of the asynchronous arc to tabulate, from every state at the four corners of the grid.

    The order of the states changes with the pin's transition as well as the load, so the quick ramps of the
    sizing run do not settle it.
    """
    vdd, quick = corner.vdd, slews[0]
    corners = [(slews[0], loads[0]), (slews[0], loads[-1]), (slews[-1], loads[0]), (slews[-1], loads[-1])]
    trials, where = [], {}
    for side, (number, (slew, load)) in itertools.product(SIDE_STATES, enumerate(corners)):
        made, window = async_trial(flop, vdd, f"probe_{side_name(side)}_{number}", slew, load, quick,
                                   settle_of(sizing, load), side)
        trials.append(made)
        where[made.name] = window
    waves, seconds = run_trials(flop, corner, trials, folder, "probe", gmin)
    delays = {}
    for side in SIDE_STATES:
        delays[side_name(side)] = {}
        for number, (slew, load) in enumerate(corners):
            name = f"probe_{side_name(side)}_{number}"
            delays[side_name(side)][number] = read_async(flop, waves[name], where[name], vdd, load)[0]
    sides = slowest_side(delays)
    log(f"{flop.name} at {corner.name}: asynchronous side states tabulated: {', '.join(map(side_name, sides))}")
    return sides, seconds


def point_trials(flop, vdd, sizing, table, points, quick, prefix):
    trials, where = [], {}
    for index, (slew, load) in enumerate(points):
        settle = settle_of(sizing, load)
        if table == "clock":
            made, windows = clock_trial(flop, vdd, f"{prefix}_{index}", slew, load, quick, settle)
            trials.append(made)
            where[made.name] = windows
        else:
            for number, side in enumerate(sizing.side):
                made, window = async_trial(flop, vdd, f"{prefix}_{index}_{number}", slew, load, quick, settle, side)
                trials.append(made)
                where[made.name] = window
    return trials, where


def delay_table(flop, corner, sizing, table, slews, loads, leakage, measured, folder, gmin, log):
    """Tables of one arc on the fine grid, with points added where a delay bends, as for combinational cells."""
    vdd, quick = corner.vdd, slews[0]
    seconds = 0.0
    for number in range(1, PASSES + 1):
        fine_slews, fine_loads = fine(slews, KIT_BENDS.arithmetic), fine(loads, KIT_BENDS.arithmetic)
        needed = [point for point in itertools.product(fine_slews, fine_loads) if point not in measured]
        if needed:
            log(f"{flop.name} at {corner.name}: {table} table run {number}, {len(needed)} points")
            prefix = f"{table}{len(measured)}"
            trials, where = point_trials(flop, vdd, sizing, table, needed, quick, prefix)
            waves, more = run_trials(flop, corner, trials, folder, prefix, gmin)
            seconds += more
            for index, (slew, load) in enumerate(needed):
                try:
                    measured[slew, load] = read_point(flop, sizing, table, waves, where, f"{prefix}_{index}",
                                                      vdd, load, leakage)
                except MeasureError as error:
                    raise MeasureError(f"{table} table, input transition {slew:.4g} s, load {load:.4g} F: {error}") \
                        from error
        grids = grid(measured, fine_slews, fine_loads)
        delays = [grids[name] for name in KIT_BENDS.tables() if name in grids]
        bent_rows, bent_columns = KIT_BENDS.bent(fine_slews, fine_loads, delays)
        if not bent_rows and not bent_columns:
            break
        log(f"{flop.name} at {corner.name}: {len(bent_rows)} input and {len(bent_columns)} load points added at bends")
        slews, loads = kept(fine_slews, bent_rows), kept(fine_loads, bent_columns)
    else:
        raise CharError(f"{flop.name} at {corner.name}: the {table} delay still bends by more than {BEND_PCT:g}%"
                        f" after {PASSES} table runs")
    log(f"{flop.name} at {corner.name}: {table} table {len(slews)}x{len(loads)}, {seconds:.1f} CPU-s")
    return slews, loads, grid(measured, slews, loads), seconds


def read_point(flop, sizing, table, waves, where, name, vdd, load, leakage):
    if table == "clock":
        figures = read_clock(flop, waves[name], where[name], vdd, load, leakage["clock"])
    else:
        # Keep the greatest delay and the greatest transition of the side states tried. The transition of the
        # slowest state alone jumps where another state becomes the slowest, and no added point mends a jump.
        found = [read_async(flop, waves[f"{name}_{number}"], where[f"{name}_{number}"], vdd, load,
                            leakage["async"][number]) for number in range(len(sizing.side))]
        _, edge = async_edge(flop)
        slowest = max(found, key=lambda figures: figures[0])
        figures = {edge: (slowest[0], max(figures[1] for figures in found), slowest[2])}
    result = {}
    for edge, (delay, transition, energy) in figures.items():
        result[f"cell_{edge}"] = delay
        result[f"{edge}_transition"] = transition
        result[f"{edge}_energy"] = energy
    return result


def grid(measured, slews, loads):
    names = measured[slews[0], loads[0]].keys()
    return {name: np.array([[measured[slew, load][name] for load in loads] for slew in slews]) for name in names}


# Constraint tables


KINDS = {
    # constrained role, its edge, the timing type, whether the output switches
    "setup_rise": ("data", "rise", "setup_rising"),
    "setup_fall": ("data", "fall", "setup_rising"),
    "hold_rise": ("data", "rise", "hold_rising"),
    "hold_fall": ("data", "fall", "hold_rising"),
    "recovery": ("control", "rise", "recovery_rising"),
    "removal": ("control", "rise", "removal_rising"),
    "clock_high": ("clock", "rise", "min_pulse_width"),
    "clock_low": ("clock", "fall", "min_pulse_width"),
    "control_low": ("control", "fall", "min_pulse_width"),
}


PULSES = ("clock_high", "clock_low", "control_low")


def constraint_trial(flop, vdd, kind, name, offset, clock_slew, pin_slew, quick, settle, load):
    """One trial of a constraint at an offset, with the time from which it is judged and how.

    Returns (trial, judge) where judge is ("switch", target, reference time, window) or ("stand", level, window).
    """
    reset, away = flop.reset_level, 1 - flop.reset_level
    quick_ramp = quick * RAMP_PER_SLEW
    clock_ramp, pin_ramp = clock_slew * RAMP_PER_SLEW, pin_slew * RAMP_PER_SLEW
    release = quick_ramp
    start = release + quick_ramp + settle / 4
    events = {"control": [(release, 1, quick)], "clock": [], "data": []}
    starts = {"clock": 0, "data": away, "control": 0}

    if kind in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        new = 1 if kind.endswith("rise") else 0
        # setup moves the data to what the clock should take; hold moves it away from what was taken
        taken = new if kind.startswith("setup") else 1 - new
        before = 1 - taken
        starts["data"] = before
        events["clock"] += [(start, 1, quick), (start + settle / 2, 0, quick)]
        edge = start + settle / 2 + quick_ramp + settle / 4 + abs(offset) + pin_ramp + clock_ramp
        if kind.startswith("setup"):
            if taken != before:
                events["data"].append((edge - offset, taken, pin_slew))
        else:
            events["data"].append((start + settle / 2 + quick_ramp + settle / 8, taken, quick))
            events["data"].append((edge + offset, new, pin_slew))
        events["clock"].append((edge, 1, clock_slew))
        made = trial(name, vdd, load, events, starts, clock_ramp / 2 + settle, SAMPLES_PER_JUDGED_TRIAL)
        return made, ("switch", taken, edge, (edge - clock_ramp / 2, made.stop))

    if kind in ("recovery", "removal"):
        starts["data"] = away
        events["control"] = []
        edge = start + abs(offset) + pin_ramp + clock_ramp
        events["clock"].append((edge, 1, clock_slew))
        if kind == "recovery":
            events["control"].append((edge - offset, 1, pin_slew))
            made = trial(name, vdd, load, events, starts, clock_ramp / 2 + settle, SAMPLES_PER_JUDGED_TRIAL)
            return made, ("switch", away, edge, (edge - clock_ramp / 2, made.stop))
        events["control"].append((edge + offset, 1, pin_slew))
        made = trial(name, vdd, load, events, starts, clock_ramp / 2 + settle, SAMPLES_PER_JUDGED_TRIAL)
        return made, ("stand", reset, (edge - clock_ramp / 2, made.stop))

    if kind == "clock_high":
        starts["data"] = reset
        events["data"].append((start, away, quick))
        edge = start + quick_ramp + settle / 4 + clock_ramp / 2
        events["clock"] += [(edge, 1, clock_slew), (edge + offset, 0, clock_slew)]
        made = trial(name, vdd, load, events, starts, clock_ramp / 2 + settle, SAMPLES_PER_JUDGED_TRIAL)
        return made, ("switch", away, edge, (edge - clock_ramp / 2, made.stop))

    if kind == "clock_low":
        starts["data"] = reset
        events["clock"].append((start, 1, quick))
        events["data"].append((start + quick_ramp + settle / 4, away, quick))
        fall = start + quick_ramp + settle / 2 + clock_ramp / 2
        edge = fall + offset
        events["clock"] += [(fall, 0, clock_slew), (edge, 1, clock_slew)]
        made = trial(name, vdd, load, events, starts, clock_ramp / 2 + settle, SAMPLES_PER_JUDGED_TRIAL)
        return made, ("switch", away, edge, (edge - clock_ramp / 2, made.stop))

    if kind == "control_low":
        starts["data"] = away
        events["clock"].append((start, 1, quick))
        fall = start + quick_ramp + settle / 4 + clock_ramp / 2
        events["control"] += [(fall, 0, clock_slew), (fall + offset, 1, clock_slew)]
        made = trial(name, vdd, load, events, starts, clock_ramp / 2 + settle, SAMPLES_PER_JUDGED_TRIAL)
        return made, ("switch", reset, fall, (fall - clock_ramp / 2, made.stop))

    raise CharError(f"unknown constraint {kind!r}")


def judge(waves, vdd, verdict, settled):
    """Whether a constraint trial passes, by the rule of its kind; with the switching delay where there is one."""
    if verdict[0] == "switch":
        _, target, reference, (start, end) = verdict
        delay = switched(waves, vdd, target, reference, start, end)
        if settled is None:
            return delay is not None, delay
        return passes_switch(delay, settled), delay
    _, level, (start, end) = verdict
    return passes_stand(stood(waves, vdd, level, start, end)), None


def search_range(kind, clock_slew, pin_slew, delay):
    """Offsets from the constraint's most to its least demanding end that the search starts with."""
    ramps = (clock_slew + pin_slew) * RAMP_PER_SLEW
    if kind in PULSES:
        # a pulse is never shorter than its own edges
        return 1.001 * clock_slew * RAMP_PER_SLEW, 4 * delay + 2 * clock_slew * RAMP_PER_SLEW
    reach = 3 * delay + ramps
    return -reach, reach


def near_range(kind, low, high):
    """The first bracket of a search: a third of the reach around zero, or from a pulse's floor."""
    if kind in PULSES:
        return low, low + NEAR_SHARE * (high - low)
    return NEAR_SHARE * low, NEAR_SHARE * high


def constraint_table(flop, corner, sizing, kind, clock_slews, pin_slews, folder, gmin, log):
    """One constraint over its grid of (clock, constrained pin) transitions, by bisection in rounds."""
    vdd, load = corner.vdd, sizing.unit_load
    quick = clock_slews[0]
    pulse = kind in PULSES
    points = [(clock, pin) for clock in clock_slews for pin in ([None] if pulse else pin_slews)]
    edges = [figures for arc in sizing.model for figures in predict(sizing, arc, load).values()]
    delay = max(figures[0] for figures in edges)
    settle = exact(JUDGE_FACTOR * max(figures[0] + figures[1] for figures in edges))
    brackets, settled = [], []
    for clock, pin in points:
        low, high = search_range(kind, clock, pin or clock, delay)
        ramp = max(clock, pin or clock) * RAMP_PER_SLEW
        resolution = RESOLUTION * max(sizing.least_delay, RAMP_SCALE * ramp)
        brackets.append(Bracket(*near_range(kind, low, high), resolution, floor=pulse, reach_low=low,
                                reach_high=high))
        settled.append(None)
    seconds, rounds = 0.0, itertools.count(1)

    def trial_at(name, index, offset):
        clock, pin = points[index]
        return constraint_trial(flop, vdd, kind, name, offset, clock, pin or clock, quick, settle + max(offset, 0),
                                load)

    def evaluate(asked):
        nonlocal seconds
        number = next(rounds)
        trials, verdicts = [], []
        for position, (index, offset) in enumerate(asked):
            made, verdict = trial_at(f"{kind}{number}_{position}", index, offset)
            trials.append(made)
            verdicts.append(verdict)

        # the first round also runs each point at the reach's end, whose settled delay the rest are held to
        references = {}
        if number == 1:
            for index, bracket in enumerate(brackets):
                made, verdict = trial_at(f"{kind}{number}_reference{index}", index, bracket.reach_high)
                if verdict[0] == "switch":
                    references[index] = (made, verdict)
                    trials.append(made)
        waves, more = run_trials(flop, corner, trials, folder, f"{kind}_{number}", gmin, JUDGED_OPTIONS)
        seconds += more
        for index, (made, verdict) in references.items():
            try:
                ok, found = judge(waves[made.name], vdd, verdict, None)
            except MeasureError as error:
                raise MeasureError(f"{kind} at the reach's end: {error}") from error
            if not ok:
                raise SearchError(f"search {index}: fails even at the search range's end"
                                  f" {brackets[index].reach_high:.4g} s")
            settled[index] = found
        outcomes = []
        for (index, offset), made, verdict in zip(asked, trials, verdicts):
            try:
                outcomes.append(judge(waves[made.name], vdd, verdict, settled[index])[0])
            except MeasureError as error:
                raise MeasureError(f"{kind} at offset {offset:.4g} s: {error}") from error
        return outcomes

    try:
        found = search(brackets, evaluate)
    except SearchError as error:
        raise CharError(f"{flop.name} at {corner.name}: {kind}: {error}") from error
    log(f"{flop.name} at {corner.name}: {kind} found in {max(bracket.rounds for bracket in brackets)} rounds,"
        f" {seconds:.1f} CPU-s")
    if pulse:
        return [found[index] for index in range(len(clock_slews))], seconds
    columns = len(pin_slews)
    return [found[row * columns:(row + 1) * columns] for row in range(len(clock_slews))], seconds


# Leakage, pin capacitance and clock energy


def leakage_states(flop):
    """A walk of input settings that reaches every state, each with the output level that the flop holds."""
    reset, away = flop.reset_level, 1 - flop.reset_level
    settings = [(0, 0, reset), (0, 0, away), (0, 1, away), (0, 1, reset), (1, 1, reset), (1, 0, reset),
                (1, 0, away), (1, 1, away), (1, 1, reset), (1, 0, reset), (1, 0, away), (1, 0, reset),
                (1, 1, reset), (1, 1, away)]
    walk, output, clock = [], reset, 0
    for control, new_clock, data in settings:
        # take the data on a clock rise, and the reset level while the control is asserted
        if not control:
            output = reset
        elif new_clock and not clock:
            output = data
        clock = new_clock
        walk.append({"control": control, "clock": clock, "data": data, "output": output})
    unique = []
    for state in walk:
        if state not in unique:
            unique.append(state)
    return walk, unique


def leakage_trial(flop, vdd, walk, hold, quick):
    quick_ramp = quick * RAMP_PER_SLEW
    events = {role: [] for role in ("clock", "data", "control")}
    starts = {role: walk[0][role] for role in events}
    windows, at = [], 0.0
    previous = walk[0]
    for index, state in enumerate(walk):
        if index:
            # move the data first and the clock last, so that a clock rise takes the new data
            offset = at
            for role in ("control", "data", "clock"):
                if state[role] != previous[role]:
                    offset += 2 * quick_ramp
                    events[role].append((offset, state[role], quick))
            at = offset
        windows.append((at + quick_ramp, at + quick_ramp + hold))
        at += quick_ramp + hold
        previous = state
    return trial("leakage", vdd, 0.0, events, starts, 0.0), windows


def when_of(flop, state):
    names = {"clock": flop.clock, "data": flop.data, "control": flop.control, "output": flop.output}
    return "&".join(names[role] if state[role] else f"!{names[role]}" for role in ("clock", "data", "control", "output"))


def leakage(flop, corner, sizing, folder, gmin):
    """Supply current in every reachable state, from the end of a long hold in each."""
    vdd = corner.vdd
    walk, unique = leakage_states(flop)
    hold = LEAKAGE_HOLD * settle_of(sizing, sizing.unit_load)
    made, windows = leakage_trial(flop, vdd, walk, hold, sizing.least_delay / 10 / RAMP_PER_SLEW)
    made = dataclasses.replace(made, load=sizing.unit_load, stop=exact(windows[-1][1] * 1.0001),
                               step=clear_step(exact(hold / 200), first_corner(made.sources)))
    # integrate by Gear, because trapezoidal integration leaves the supply current of a long hold ringing
    waves, seconds = run_trials(flop, corner, [made], folder, "leakage", gmin, ["method=gear"])
    waves = waves["leakage"]
    time, supply, output = waves["time"], waves["i(vdd)"], wave(waves, "output")
    currents = {}
    for state, (start, end) in zip(walk, windows):
        level = float(np.interp(end, time, output))
        if abs(level - vdd * state["output"]) > SETTLED_SHARE * vdd:
            raise CharError(f"{flop.name} at {corner.name}: output at {level:.4g} V in state {when_of(flop, state)}")
        late = -integral(time, supply, end - hold / 10, end) / (hold / 10)
        later = -integral(time, supply, end - hold / 5, end) / (hold / 5)
        if late <= 0 or abs(late - later) > LEAKAGE_AGREEMENT * late:
            raise CharError(f"{flop.name} at {corner.name}: supply current {late:.4g} A in state {when_of(flop, state)}"
                            f" is not positive or not settled ({later:.4g} A over twice the time)")
        currents[when_of(flop, state)] = late
    return currents, seconds


def pin_trial(flop, vdd, slew, load, settle):
    """Each input moves once each way while the output stands: data, clock with data equal to the output, control."""
    reset = flop.reset_level
    ramp = slew * RAMP_PER_SLEW
    gap = ramp + settle
    times = [(index + 1) * gap for index in range(7)]
    events = {
        "control": [(times[0], 1, slew), (times[5], 0, slew), (times[6], 1, slew)],
        "data": [(times[1], 1 - reset, slew), (times[2], reset, slew)],
        "clock": [(times[3], 1, slew), (times[4], 0, slew)],
    }
    made = trial("pins", vdd, load, events, {"clock": 0, "data": reset, "control": 0}, settle)
    ends = [time - ramp / 2 for time in times[2:]] + [made.stop]
    moves = [("data", 1 - reset), ("data", reset), ("clock", 1), ("clock", 0), ("control", 0), ("control", 1)]
    windows = {move: (times[index + 1] - ramp / 2, ends[index]) for index, move in enumerate(moves)}
    return made, windows


def pins_and_clock_energy(flop, corner, sizing, slews, currents, folder, gmin):
    """Pin capacitances at the quickest transition, and the clock's own energy at every transition."""
    vdd, load = corner.vdd, sizing.unit_load
    trials, windows = [], []
    for index, slew in enumerate(slews):
        made, where = pin_trial(flop, vdd, slew, load, settle_of(sizing, load))
        trials.append(dataclasses.replace(made, name=f"pins_{index}"))
        windows.append(where)
    waves, seconds = run_trials(flop, corner, trials, folder, "pins", gmin)
    names = {"clock": flop.clock, "data": flop.data, "control": flop.control}
    reset = flop.reset_level
    held = {"clock": {"control": 1, "data": reset, "output": reset}}
    capacitance, energy = {}, {"rise": [], "fall": []}
    for index, slew in enumerate(slews):
        found = waves[f"pins_{index}"]
        time = found["time"]
        excursion = stood(found, vdd, reset, windows[index][("data", 1 - reset)][0], trials[index].stop)
        if excursion > STANDING_SHARE:
            raise CharError(f"{flop.name} at {corner.name}: the output moved by {excursion:.0%} of VDD in the pin run")
        for (role, level), (start, end) in windows[index].items():
            charge = -integral(time, found[f"i(v{NODES[role]})"], start, end)
            if index == 0:
                capacitance.setdefault(names[role], {})["rise" if level else "fall"] = abs(charge) / vdd
            if role == "clock":
                # the state changes where the clock crosses 50%, since the output stands
                before = currents[when_of(flop, {**held["clock"], "clock": 1 - level})]
                after = currents[when_of(flop, {**held["clock"], "clock": level})]
                middle = crossing(time, found[f"v({NODES[role]})"], DELAY_POINT * vdd, "rise" if level else "fall",
                                  start, end)
                drawn = -vdd * integral(time, found["i(vdd)"], start, end) - vdd * (before * (middle - start)
                                                                                     + after * (end - middle))
                energy["rise" if level else "fall"].append(drawn)
    return capacitance, energy, seconds


# Whole flop


def constraint_points(slews):
    """The first, middle and last points of the first input axis, before any bend adds a point."""
    if len(slews) < 3 or len(slews) % 2 == 0:
        raise CharError(f"an input axis of {len(slews)} points has no middle point for the constraint tables")
    return [slews[0], slews[len(slews) // 2], slews[-1]]


def characterize_flop(flop, corner, limit, unit_load, folder, gmin=1e-16, log=print, points=POINTS):
    """Sizing, leakage, delay tables, constraints, pin capacitance and clock energy at one corner, within the
    corner's transition limit."""
    folder = pathlib.Path(folder)
    vdd = corner.vdd
    log(f"{flop.name} at {corner.name}: sizing")
    sizing, seconds = size(flop, corner, unit_load, limit, folder, gmin, log)
    slews = input_axis(sizing.least_transition, limit, points)
    loads = load_axis(unit_load, sizing.load_end, points)
    constraint_slews = constraint_points(slews)
    log(f"{flop.name} at {corner.name}: intrinsic delay {sizing.intrinsic:.4g} s, input axis {slews[0]:.4g} s"
        f" to {slews[-1]:.4g} s, load axis {loads[0]:.4g} F to {loads[-1]:.4g} F")

    sides, more = probe_sides(flop, corner, sizing, slews, loads, folder, gmin, log)
    sizing = dataclasses.replace(sizing, side=sides)
    seconds += more
    currents, more = leakage(flop, corner, sizing, folder, gmin)
    seconds += more
    reset, away = flop.reset_level, 1 - flop.reset_level

    # leakage of the states before and after each measured edge
    def state(clock, data, output, control=1):
        return currents[when_of(flop, {"clock": clock, "data": data, "control": control, "output": output})]

    first = (state(0, away, reset), state(1, away, away))
    second = (state(0, reset, away), state(1, reset, reset))
    asserted = [(state(side["clock"], side["data"], away), state(side["clock"], side["data"], reset, 0))
                for side in sizing.side]
    leak = {"clock": (first, second), "async": asserted}

    # a bend that one table finds gives both tables the point
    tables, measured = {}, {"clock": {}, "async": {}}
    for _ in range(PASSES):
        changed = False
        for table in ("clock", "async"):
            table_slews, table_loads, found, more = delay_table(flop, corner, sizing, table, slews, loads, leak,
                                                                measured[table], folder, gmin, log)
            seconds += more
            tables[table] = found
            if (table_slews, table_loads) != (slews, loads):
                slews, loads, changed = table_slews, table_loads, True
        if not changed:
            break
    else:
        raise CharError(f"{flop.name} at {corner.name}: the two delay tables keep asking for different axes")
    return assemble(flop, corner, sizing, slews, loads, constraint_slews, tables, currents, folder, gmin, log, seconds,
                    limit)


def assemble(flop, corner, sizing, slews, loads, constraint_slews, tables, currents, folder, gmin, log, seconds,
             limit):
    vdd = corner.vdd
    constraints = {}
    for kind in KINDS:
        found, more = constraint_table(flop, corner, sizing, kind, constraint_slews, constraint_slews, folder, gmin, log)
        seconds += more
        constraints[kind] = found
    capacitance, energy, more = pins_and_clock_energy(flop, corner, sizing, slews, currents, folder, gmin)
    seconds += more

    _, async_out = async_edge(flop)
    clock = tables["clock"]
    arcs = [
        {"pin": flop.output, "related_pin": flop.clock, "timing_type": "rising_edge", "timing_sense": "non_unate",
         "when": "",
         **{name: clock[name].tolist() for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")},
         "rise_energy_j": clock["rise_energy"].tolist(), "fall_energy_j": clock["fall_energy"].tolist()},
        {"pin": flop.output, "related_pin": flop.control, "timing_type": flop.kind,
         "timing_sense": "positive_unate" if flop.kind == "clear" else "negative_unate", "when": "",
         f"cell_{async_out}": tables["async"][f"cell_{async_out}"].tolist(),
         f"{async_out}_transition": tables["async"][f"{async_out}_transition"].tolist(),
         f"{async_out}_energy_j": tables["async"][f"{async_out}_energy"].tolist()},
    ]
    grid3 = {"index_related_s": constraint_slews, "index_constrained_s": constraint_slews}
    constraint_groups = [
        {"pin": flop.data, "related_pin": flop.clock, "timing_type": "setup_rising", **grid3,
         "rise_constraint": constraints["setup_rise"], "fall_constraint": constraints["setup_fall"]},
        {"pin": flop.data, "related_pin": flop.clock, "timing_type": "hold_rising", **grid3,
         "rise_constraint": constraints["hold_rise"], "fall_constraint": constraints["hold_fall"]},
        {"pin": flop.control, "related_pin": flop.clock, "timing_type": "recovery_rising", **grid3,
         "rise_constraint": constraints["recovery"]},
        {"pin": flop.control, "related_pin": flop.clock, "timing_type": "removal_rising", **grid3,
         "rise_constraint": constraints["removal"]},
        {"pin": flop.clock, "related_pin": flop.clock, "timing_type": "min_pulse_width",
         "index_related_s": constraint_slews, "rise_constraint": constraints["clock_high"],
         "fall_constraint": constraints["clock_low"]},
        {"pin": flop.control, "related_pin": flop.control, "timing_type": "min_pulse_width",
         "index_related_s": constraint_slews, "fall_constraint": constraints["control_low"]},
    ]

    pins = {}
    for name in (flop.clock, flop.data, flop.control):
        rise, fall = capacitance[name]["rise"], capacitance[name]["fall"]
        pins[name] = {"direction": "input", "capacitance_f": (rise + fall) / 2, "rise_capacitance_f": rise,
                      "fall_capacitance_f": fall, "max_transition_s": slews[-1]}
    pins[flop.clock]["clock"] = True
    transitions = [clock[f"{edge}_transition"] for edge in EDGES] + [tables["async"][f"{async_out}_transition"]]
    pins[flop.output] = {"direction": "output", "function": flop.variables[0],
                         "max_capacitance_f": max_capacitance(loads, transitions, limit)}

    leakage_list = [{"when": when, "power_w": current * vdd} for when, current in currents.items()]
    return {
        "cell": flop.name,
        "kind": "sequential",
        "corner": {"name": corner.name, "process": corner.process, "vdd": vdd, "temp": corner.temp},
        "area_um2": flop.area_um2,
        "pg_pins": {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"},
        "ff": {"variables": list(flop.variables), "next_state": flop.data, "clocked_on": flop.clock,
               flop.kind: f"!{flop.control}"},
        "pins": pins,
        "index_transition_s": list(slews),
        "index_load_f": list(loads),
        "arcs": arcs,
        "constraints": constraint_groups,
        "input_power": {flop.clock: {"index_transition_s": list(slews), "rise_energy_j": energy["rise"],
                                     "fall_energy_j": energy["fall"]}},
        "leakage": leakage_list,
        "cell_leakage_power_w": sum(entry["power_w"] for entry in leakage_list) / len(leakage_list),
        "intrinsic_delay_s": sizing.intrinsic,
        "unit_load_f": sizing.unit_load,
        "slowest_driver_s": slews[-1],
        "async_side_states": [side_name(side) for side in sizing.side],
        "cpu_s": seconds,
    }
