# Weak-inversion model of the six-transistor Schmitt core
import dataclasses
import json
import math
import pathlib

import numpy as np
from scipy import optimize

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19
FINGERS = (8, 2, 4)  # M0, M1, M2 on each side of rulv_stinv_1
FLAVOURS = {"n": "nfet_01v8_lvt", "p": "pfet_01v8"}
DEVICE_FIELDS = ("slope", "specific_current", "overlap", "junction", "oxide", "width", "length")

# V_O stays this share of VDD inside the rails, where V_I(V_O) runs off towards either rail
RAIL_MARGIN = 1e-4
TRANSFER_POINTS = 2001
ONSET_RANGE = (0.01, 1.0)


class ModelError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    """One unit finger of a flavour at one corner, in SI units."""
    slope: float             # n
    specific_current: float  # I_SQ, A
    overlap: float           # C'_ox LD, the gate-drain overlap per width, F/m
    junction: float          # C'_J, the drain-bulk junction per area at zero bias, F/m^2
    oxide: float             # C'_ox, F/m^2
    width: float             # m
    length: float            # m

    @property
    def unit_current(self):
        return self.specific_current * self.width / self.length


@dataclasses.dataclass(frozen=True)
class Core:
    """Both networks of the core at one temperature, with the drawn diffusion area at the output."""
    n: Device
    p: Device
    temp: float
    fingers: tuple = FINGERS
    output_area_n: float = 0.0  # MN1's diffusion at the output, m^2
    output_area_p: float = 0.0

    @property
    def thermal_voltage(self):
        return thermal_voltage(self.temp)

    def currents(self, side):
        device = self.n if side == "n" else self.p
        return tuple(count * device.unit_current for count in self.fingers)


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + 273.15)


def symmetric(slope, temp=25.0, fingers=FINGERS, current=1e-12):
    """A core with equal N and P networks, as equations (3) to (5) assume."""
    device = Device(slope, current, 0.0, 0.0, 0.0, 1.0, 1.0)
    return Core(device, device, temp, tuple(fingers))


# DC equations

def _inner_node(currents, slope, phit, vi, vo, vdd):
    """exp(-V_X / phi_t) of one network, with its gate, output and supply referred to its own bulk."""
    i0, i1, i2 = currents
    gate = math.exp(vi / (slope * phit))
    feedback = math.exp(vo / (slope * phit))
    return ((i0 + i1 * math.exp(-vo / phit)) * gate + i2 * feedback * math.exp(-vdd / phit)) / \
        ((i0 + i1) * gate + i2 * feedback)


def _branch_current(currents, slope, phit, vi, vo, vdd):
    """The current of M1 from the output into the inner node, by (1) with the KCL of (3) or (4)."""
    i0, i1, i2 = currents
    gate = math.exp(vi / (slope * phit))
    feedback = math.exp(vo / (slope * phit))

    # write exp(-V_X) - exp(-V_O) without the cancellation of two numbers near one
    difference = (i0 * gate * -math.expm1(-vo / phit)
                  + i2 * feedback * math.exp(-vo / phit) * math.expm1(-(vdd - vo) / phit))
    return i1 * gate * difference / ((i0 + i1) * gate + i2 * feedback)


def node_voltages(core, vdd, vi, vo):
    """V_X and V_Y of (3) and (4) at one input and output."""
    phit = core.thermal_voltage
    vx = -phit * math.log(_inner_node(core.currents("n"), core.n.slope, phit, vi, vo, vdd))
    vy = vdd + phit * math.log(_inner_node(core.currents("p"), core.p.slope, phit, vdd - vi, vdd - vo, vdd))
    return vx, vy


def output_current(core, vdd, vi, vo):
    """The current into the output, I_P1 - I_N1; zero on a DC solution, as (5) states."""
    phit = core.thermal_voltage
    pull_down = _branch_current(core.currents("n"), core.n.slope, phit, vi, vo, vdd)
    pull_up = _branch_current(core.currents("p"), core.p.slope, phit, vdd - vi, vdd - vo, vdd)
    return pull_up - pull_down


def _balance(core, vdd, vi, vo):
    # scale by the two currents, so that the root finders see a number between -1 and 1
    phit = core.thermal_voltage
    pull_down = _branch_current(core.currents("n"), core.n.slope, phit, vi, vo, vdd)
    pull_up = _branch_current(core.currents("p"), core.p.slope, phit, vdd - vi, vdd - vo, vdd)
    return (pull_up - pull_down) / (abs(pull_up) + abs(pull_down))


def input_at(core, vdd, vo):
    """The input at which the output sits at vo; the pull-down grows and the pull-up falls with it."""
    low, high = -vdd - 0.5, 2 * vdd + 0.5
    if _balance(core, vdd, low, vo) <= 0 or _balance(core, vdd, high, vo) >= 0:
        raise ModelError(f"no input between {low:g} V and {high:g} V holds the output at {vo:g} V")
    return optimize.brentq(lambda vi: _balance(core, vdd, vi, vo), low, high, xtol=1e-13, rtol=1e-13)


def transfer(core, vdd, points=TRANSFER_POINTS):
    """V_O and V_I along the whole DC curve, both stable branches and the unstable one between them."""
    if vdd <= 0:
        raise ModelError(f"VDD must be positive, not {vdd:g} V")
    outputs = np.linspace(RAIL_MARGIN * vdd, (1 - RAIL_MARGIN) * vdd, points)
    return outputs, np.array([input_at(core, vdd, vo) for vo in outputs])


def states(core, vdd, vi, points=TRANSFER_POINTS):
    """Every DC state (V_X, V_Y, V_O) at one input, from the lowest output up: one, or three in the window."""
    # a settled output sits within nanovolts of its rail, so the grid closes in on both rails
    near = vdd * np.logspace(-15, math.log10(RAIL_MARGIN), 23)
    outputs = np.concatenate([near, np.linspace(RAIL_MARGIN * vdd, (1 - RAIL_MARGIN) * vdd, points)[1:-1],
                              vdd - near[::-1]])
    balance = [_balance(core, vdd, vi, vo) for vo in outputs]
    found = []
    for index in range(len(outputs) - 1):
        if balance[index] == 0:
            found.append(outputs[index])
        elif balance[index] * balance[index + 1] < 0:
            found.append(optimize.brentq(lambda vo: _balance(core, vdd, vi, vo), outputs[index], outputs[index + 1],
                                         xtol=1e-13, rtol=1e-13))
    if not found:
        raise ModelError(f"no DC state at an input of {vi:g} V with VDD = {vdd:g} V")
    return [(*node_voltages(core, vdd, vi, vo), vo) for vo in found]


def _refine(core, vdd, outputs, index, sign):
    # find the extreme of sign * V_I(V_O) between the grid points beside index
    result = optimize.minimize_scalar(lambda vo: -sign * input_at(core, vdd, vo),
                                      bounds=(outputs[index - 1], outputs[index + 1]), method="bounded",
                                      options={"xatol": 1e-10 * vdd})
    return input_at(core, vdd, result.x)


def thresholds(core, vdd, points=TRANSFER_POINTS):
    """Numeric (V_TH+, V_TH-) from the fold points of the DC curve, or None where it does not fold.

    Along the output the input first falls to V_TH- at the end of the low branch, climbs the unstable branch
    to V_TH+, and falls again along the high branch.
    """
    outputs, inputs = transfer(core, vdd, points)
    steps = np.diff(inputs)
    peaks = [index for index in range(1, len(steps)) if steps[index - 1] > 0 >= steps[index]]
    troughs = [index for index in range(1, len(steps)) if steps[index - 1] < 0 <= steps[index]]
    if not peaks and not troughs:
        return None
    if len(peaks) != 1 or len(troughs) != 1 or troughs[0] > peaks[0]:
        raise ModelError(f"the DC curve at VDD = {vdd:g} V folds {len(peaks) + len(troughs)} times, not twice")
    return _refine(core, vdd, outputs, peaks[0], 1), _refine(core, vdd, outputs, troughs[0], -1)


def _slope(core, vdd, vo, step=1e-6):
    return (input_at(core, vdd, vo + step) - input_at(core, vdd, vo - step)) / (2 * step)


def fold_margin(core, vdd, points=201):
    """The steepest climb of V_I with V_O; positive once the curve folds and the core has hysteresis."""
    outputs = np.linspace(0.05 * vdd, 0.95 * vdd, points)
    slopes = [_slope(core, vdd, vo) for vo in outputs]
    best = int(np.argmax(slopes))
    low, high = outputs[max(best - 1, 0)], outputs[min(best + 1, points - 1)]
    result = optimize.minimize_scalar(lambda vo: -_slope(core, vdd, vo), bounds=(low, high), method="bounded",
                                      options={"xatol": 1e-9 * vdd})
    return max(slopes[best], -result.fun)


def onset(core, search=ONSET_RANGE):
    """The lowest VDD at which the numeric DC solution folds."""
    low, high = search
    if fold_margin(core, low) >= 0 or fold_margin(core, high) <= 0:
        raise ModelError(f"the DC curve does not start to fold between {low:g} V and {high:g} V")
    return optimize.brentq(lambda vdd: fold_margin(core, vdd), low, high, xtol=1e-6)


# Closed forms

def _ratios(fingers):
    i0, i1, i2 = fingers
    return i0 / i2, i1 / i0, i2 / i0, i1 / i2


def closed_onset(slope, temp, fingers=FINGERS):
    """V_DDH by (19)."""
    i0_i2, i1_i0, i2_i0, _ = _ratios(fingers)
    return 2 * thermal_voltage(temp) * math.log(slope * (1 + i0_i2) * (1 + i1_i0 + i2_i0) - i1_i0)


def inner_node_at_middle(vdd, temp, fingers=FINGERS):
    """V_X0, V_X by (3) at V_I = V_O = VDD/2."""
    i0, i1, i2 = fingers
    phit = thermal_voltage(temp)
    return phit * math.log((i0 + i1 + i2) / (i0 + i1 * math.exp(-vdd / (2 * phit)) + i2 * math.exp(-vdd / phit)))


def closed_width(slope, temp, vdd, fingers=FINGERS):
    """V_L by (20), with its exponent in units of phi_t; negative below V_DDH, where there is no window."""
    i0_i2, _, _, i1_i2 = _ratios(fingers)
    phit = thermal_voltage(temp)
    vx0 = inner_node_at_middle(vdd, temp, fingers)
    return (vdd - 2 * vx0) * -math.expm1((closed_onset(slope, temp, fingers) - vdd) / phit) / (2 + i0_i2 + i1_i2)


def closed_thresholds(slope, temp, vdd, fingers=FINGERS):
    """(V_TH+, V_TH-) by (21)."""
    width = closed_width(slope, temp, vdd, fingers)
    return vdd / 2 + width / 2, vdd / 2 - width / 2


def mean_slope(core):
    # the closed forms take one slope factor for both networks
    return (core.n.slope + core.p.slope) / 2


# Time constant

def transconductances(currents, slope, phit, vdd, vx):
    """g_m, g_ms and g_md of M0, M1 and M2 of one network at V_I = V_O = VDD/2, by (6) on (1)."""
    i0, i1, i2 = currents
    gate = math.exp(vdd / (2 * slope * phit))
    inner, output, supply = math.exp(-vx / phit), math.exp(-vdd / (2 * phit)), math.exp(-vdd / phit)
    drains = (i0 * gate * (1 - inner), i1 * gate * (inner - output), i2 * gate * (inner - supply))
    sources = (i0 * gate, i1 * gate * inner, i2 * gate * inner)
    far = (i0 * gate * inner, i1 * gate * output, i2 * gate * supply)
    return [{"gm": drain / (slope * phit), "gms": source / phit, "gmd": end / phit}
            for drain, source, end in zip(drains, sources, far)]


def gains(currents, slope, phit, vdd, vx):
    """A_io by (14) and A_ix by (15)."""
    m0, m1, m2 = transconductances(currents, slope, phit, vdd, vx)
    a_io = (m1["gm"] * (m2["gms"] + m0["gmd"]) + m1["gms"] * m0["gm"]) / \
        (m1["gmd"] * (m2["gms"] + m0["gmd"]) - m1["gms"] * m2["gm"])
    a_ix = (m1["gm"] - m0["gm"]) / (m1["gms"] + m0["gmd"] + m2["gms"] - m2["gm"])
    return a_io, a_ix


def _network_output_capacitance(core, side, vdd):
    device = core.n if side == "n" else core.p
    area = core.output_area_n if side == "n" else core.output_area_p
    _, count1, count2 = core.fingers
    phit = core.thermal_voltage
    vx = inner_node_at_middle(vdd, core.temp, core.fingers)
    a_io, a_ix = gains(core.currents(side), device.slope, phit, vdd, vx)

    # (9) to (11), with the overlap and the gate area of each device from its fingers
    overlap2 = device.overlap * count2 * device.width
    gate2 = (device.slope - 1) / device.slope * count2 * device.width * device.length * device.oxide
    c_o = overlap2 + gate2 + device.junction * area
    c_io = device.overlap * count1 * device.width
    c_xo = overlap2
    return c_o + c_io * (1 + 1 / abs(a_io)) + c_xo * (1 + abs(a_ix) / abs(a_io))


def output_capacitance(core, vdd):
    """C_O by (13), each network with its own devices; the two add at the output."""
    return _network_output_capacitance(core, "n", vdd) + _network_output_capacitance(core, "p", vdd)


def output_resistance(core, vdd, points=201):
    """R_O by (24) at V_I = 0, from the output current averaged over V_O from VGND to VDD."""
    outputs = np.linspace(0.0, vdd, points)
    currents = [output_current(core, vdd, 0.0, vo) for vo in outputs]
    mean = float(np.mean(currents))
    if mean <= 0:
        raise ModelError(f"the output current at V_I = 0 averages {mean:g} A at VDD = {vdd:g} V")
    return (vdd / 2) / mean


def time_constant(core, vdd):
    """tau by (23)."""
    return output_resistance(core, vdd) * output_capacitance(core, vdd)


# Parameter file

def device_from(record, where):
    missing = [name for name in DEVICE_FIELDS if name not in record]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    values = {}
    for name in DEVICE_FIELDS:
        value = record[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ModelError(f"{where}: {name} must be a positive number, not {value!r}")
        values[name] = float(value)
    if values["slope"] < 1:
        raise ModelError(f"{where}: a slope factor of {values['slope']:g} is below one")
    return Device(**values)


def read_parameters(path):
    """{corner name: {"temp", "vdd", "n", "p"}} from the parameter file that rugged_swing.schmitt_params writes."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a readable parameter file ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("corners"), dict) or not data["corners"]:
        raise ModelError(f"{path}: no corners")
    found = {}
    for name, record in data["corners"].items():
        where = f"{path}: {name}"
        if not isinstance(record, dict):
            raise ModelError(f"{where}: not a table")
        for field in ("temp", "vdd"):
            value = record.get(field)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{where}: {field} must be a number, not {value!r}")
        devices = {}
        for side, flavour in FLAVOURS.items():
            if not isinstance(record.get(flavour), dict):
                raise ModelError(f"{where}: no {flavour}")
            devices[side] = device_from(record[flavour], f"{where}: {flavour}")
        found[name] = {"temp": float(record["temp"]), "vdd": float(record["vdd"]), **devices, "record": record}
    return found


def core_at(parameters, corner, output_area_n=0.0, output_area_p=0.0, fingers=FINGERS):
    """The Core of one corner of a parameter file read by read_parameters."""
    if corner not in parameters:
        raise ModelError(f"the parameter file has no corner {corner!r}")
    record = parameters[corner]
    return Core(record["n"], record["p"], record["temp"], tuple(fingers), output_area_n, output_area_p)
