# Device parameters of the Schmitt model from ngspice
import argparse
import json
import math
import pathlib
import sys

import numpy as np

from . import spice
from .schmitt_model import FLAVOURS, thermal_voltage

WIDTH = 0.42   # um, the unit finger of rulv_stinv_1
LENGTH = 0.15  # um
GATE_STEP = 1e-3
FREQUENCY = 1e6
# the gate of the overlap run sits this far beyond its source, against the channel
CUT_OFF = 1.0
# the gate of the oxide run, in strong inversion
STRONG = 1.8
# two drain areas at the unit finger's perimeter, for the junction's slope
AREAS = (0.0588, 0.1176)  # um^2
PERIMETER = 0.7           # um
PARAMETERS = "parameters.json"
CORNER_NAMES = tuple(corner.name for corner in spice.CORNERS)


class ParameterError(Exception):
    pass


def sweep_name(flavour):
    return f"gate_{flavour}.txt"


def deck(corner):
    """One deck per corner: the gate sweep, then the capacitance runs, for both flavours."""
    vdd = corner.vdd
    lines = [f"Schmitt model devices at {corner.name} ({corner.process}, {vdd:g} V, {corner.temp:g} C)"]
    lines += spice.corner_header(corner.process, corner.temp)
    device = f"w={WIDTH:g} l={LENGTH:g}"
    n, p = FLAVOURS["n"], FLAVOURS["p"]

    # bias each flavour with its drain at VDD/2, its bulk and source on their rail, and its gate swept
    lines += [
        f"vbody body 0 {vdd:g}",
        f"vdn dn 0 {vdd / 2:g}",
        "vgn gn 0 0",
        f"xsweepn dn gn 0 0 sky130_fd_pr__{n} {device}",
        f"vdp dp 0 {vdd / 2:g}",
        f"vgp gp 0 {vdd:g}",
        f"xsweepp dp gp body body sky130_fd_pr__{p} {device}",
    ]

    # drive each gate in deep cut-off and in strong inversion, and read the drain and bulk currents
    for side, flavour, rail, sign in (("n", n, "0", 1), ("p", p, "body", -1)):
        base = 0.0 if side == "n" else vdd
        lines += [
            f"vcg{side} cg{side} 0 dc {base - sign * CUT_OFF:g} ac 1",
            f"vcd{side} cd{side} 0 {base + sign * vdd / 2:g}",
            f"vcb{side} cb{side} {rail} 0",
            f"xcut{side} cd{side} cg{side} {rail} cb{side} sky130_fd_pr__{flavour} {device}",
            f"vsg{side} sg{side} 0 dc {base + sign * STRONG:g} ac 1",
            f"vsd{side} sd{side} {rail} 0",
            f"vss{side} ss{side} {rail} 0",
            f"xstrong{side} sd{side} sg{side} ss{side} {rail} sky130_fd_pr__{flavour} {device}",
        ]

        # hold the junction devices in cut-off too, because at zero drain bias with the gate on its rail the
        # model's channel charge flips between source and drain and the bulk current moved by up to 40%
        lines.append(f"vjg{side} jg{side} 0 {base - sign * CUT_OFF:g}")
        for index, area in enumerate(AREAS):
            lines += [
                f"vjd{side}{index} jd{side}{index} {rail} dc 0 ac 1",
                f"vjb{side}{index} jb{side}{index} {rail} 0",
                f"xjunction{side}{index} jd{side}{index} jg{side} {rail} jb{side}{index} sky130_fd_pr__{flavour} "
                f"{device} ad={area:g} pd={PERIMETER:g}",
            ]

    omega = 2 * math.pi * FREQUENCY
    lines += [
        ".control",
        f"dc vgn 0 {vdd:g} {GATE_STEP:g}",
        f"wrdata {sweep_name(n)} -i(vdn)",
        f"dc vgp {vdd:g} 0 {-GATE_STEP:g}",
        f"wrdata {sweep_name(p)} i(vdp)",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
    ]
    # read each capacitance from the current that the driven node pushes into a held one
    for side in ("n", "p"):
        lines += [
            f"let overlap_{side} = imag(i(vcd{side})) / {omega:.10g}",
            f"let gate_{side} = -imag(i(vsg{side})) / {omega:.10g}",
            *(f"let junction_{side}{index} = imag(i(vjb{side}{index})) / {omega:.10g}"
              for index in range(len(AREAS))),
            f"print overlap_{side} gate_{side} " + " ".join(f"junction_{side}{index}" for index in range(len(AREAS))),
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_gate_sweep(path, vdd, flavour):
    """(V_GB, I_D) of one flavour's sweep, with V_GB measured from the bulk towards the channel."""
    rows = spice.read_columns(path, 2, ParameterError, "gate sweep")
    gates = [gate if flavour == FLAVOURS["n"] else vdd - gate for gate, _ in rows]
    currents = [current for _, current in rows]
    if len(gates) < 3:
        raise ParameterError(f"{path}: {len(gates)} points are no sweep")
    if min(currents) <= 0:
        raise ParameterError(f"{path}: the drain current is not positive across the sweep")
    order = np.argsort(gates)
    return np.array(gates)[order], np.array(currents)[order]


def fit_slope(gates, currents, temp, drain):
    """(n, I_SQ) from a least-squares line through ln I_D against V_GB, by (1) and (2)."""
    phit = thermal_voltage(temp)
    rise, intercept = np.polyfit(gates, np.log(currents), 1)
    if rise <= 0:
        raise ParameterError("the drain current does not grow with the gate")
    slope = 1 / (rise * phit)
    strength = math.exp(intercept) / -math.expm1(-drain / phit)
    return slope, strength / (WIDTH / LENGTH)


def two_point_slope(gates, currents, temp, drain, first, second):
    """(n, I_SQ) from the samples nearest two gate voltages, as a hand calculation would read them."""
    phit = thermal_voltage(temp)
    (g1, i1), (g2, i2) = [(gates[k], currents[k]) for k in (int(np.argmin(np.abs(gates - v))) for v in (first, second))]
    if g1 == g2:
        raise ParameterError("the two points are one sample")
    slope = (g2 - g1) / (phit * math.log(i2 / i1))
    strength = i1 * math.exp(-g1 / (slope * phit)) / -math.expm1(-drain / phit)
    return slope, strength / (WIDTH / LENGTH)


def extract(corner, folder):
    """The parameter record of one corner, from one ngspice run in folder."""
    folder = pathlib.Path(folder)
    for flavour in FLAVOURS.values():
        (folder / sweep_name(flavour)).unlink(missing_ok=True)
    output = spice.run(deck(corner), folder, "devices")
    record = {"process": corner.process, "temp": corner.temp, "vdd": corner.vdd, "drain": corner.vdd / 2}
    for side, flavour in FLAVOURS.items():
        gates, currents = read_gate_sweep(folder / sweep_name(flavour), corner.vdd, flavour)
        slope, specific = fit_slope(gates, currents, corner.temp, corner.vdd / 2)

        # keep the local slope factor over the first and the last tenth of the sweep, to show its bend
        ends = [two_point_slope(gates, currents, corner.temp, corner.vdd / 2, first * corner.vdd, last * corner.vdd)[0]
                for first, last in ((0.0, 0.1), (0.9, 1.0))]
        names = [f"overlap_{side}", f"gate_{side}"] + [f"junction_{side}{index}" for index in range(len(AREAS))]
        values = spice.parse_values(output, names)
        overlap = values[f"overlap_{side}"]
        junctions = [values[f"junction_{side}{index}"] for index in range(len(AREAS))]

        # take the two overlaps from the strong-inversion gate, leaving the oxide over the channel
        oxide = (values[f"gate_{side}"] - 2 * overlap) / (WIDTH * LENGTH * 1e-12)
        junction = (junctions[1] - junctions[0]) / ((AREAS[1] - AREAS[0]) * 1e-12)
        record[flavour] = {
            "slope": slope,
            "specific_current": specific,
            "unit_current": specific * WIDTH / LENGTH,
            "slope_low": ends[0],
            "slope_high": ends[1],
            "overlap": overlap / (WIDTH * 1e-6),
            "junction": junction,
            "oxide": oxide,
            "width": WIDTH * 1e-6,
            "length": LENGTH * 1e-6,
        }
        for name in ("overlap", "junction", "oxide"):
            if not record[flavour][name] > 0:
                raise ParameterError(f"{corner.name}: {flavour} gives a {name} term of {record[flavour][name]:g}")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.schmitt_params",
                                     description="Extract the Schmitt model's device parameters at each corner.")
    parser.add_argument("--out", default="build/model", help="folder for the runs and parameters.json")
    parser.add_argument("--corners", nargs="*", default=list(CORNER_NAMES))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    corners = {}
    try:
        for name in args.corners:
            corner = spice.corner(name)
            print(f"schmitt params: {FLAVOURS['n']} and {FLAVOURS['p']} at {name}", flush=True)
            corners[name] = extract(corner, out / name)
            for flavour in FLAVOURS.values():
                found = corners[name][flavour]
                print(f"  {flavour}: n = {found['slope']:.3f}, I_SQ = {found['specific_current']:.3e} A, "
                      f"overlap {found['overlap'] * 1e9:.3f} fF/um, junction {found['junction'] * 1e3:.3f} fF/um2, "
                      f"oxide {found['oxide'] * 1e3:.3f} fF/um2", flush=True)
    except (spice.SpiceError, ParameterError) as error:
        print(f"schmitt params: {error}", file=sys.stderr)
        return 1
    text = {"generator": "python -m rugged_swing.schmitt_params", "corners": corners}
    (out / PARAMETERS).write_text(json.dumps(text, indent=1) + "\n")
    print(f"schmitt params: wrote {out / PARAMETERS}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
