# Hysteresis thresholds from a triangle ramp
import argparse
import pathlib
import sys

from . import spice

CELL = "rulv_stinv_1"

# Each ramp takes 4 s. Near a threshold the feedback pair's loop gain is barely above one, so Y leaves
# its branch slowly while the input runs on past the threshold. At harvester-slow, 1 ms ramps read the
# width 13% of VDD too wide, and that error shrank only with about the square root of the ramp time.
# Ramps of 8 s moved the width by 0.24% of itself and either threshold by under 0.1%.
RAMP = 4.0

# Cap the time step at a fixed share of one ramp, so a step spans at most 0.02% of VDD.
STEPS = 5000

# Hold A at VGND after the triangle for this share of a ramp, because a measure at the very last
# time point can fall outside the run.
HOLD = 0.05

# Y must sit within this share of VDD of its rail at the start, the top and the end of the triangle.
SETTLED = 0.1

MEASURES = ("vth_plus", "vth_plus_last", "vth_minus", "vth_minus_last", "y_start", "y_top", "y_end")


class TriangleError(Exception):
    pass


def deck(netlist, corner, ramp=RAMP, steps=STEPS, cell=CELL):
    """One ngspice deck that ramps A from VGND to VPWR and back, and measures where Y crosses VDD/2."""
    vdd = corner.vdd
    half = vdd / 2
    top, end = ramp, 2 * ramp
    stop = end + HOLD * ramp
    lines = [f"Triangle ramp of {cell} at {corner.name} ({corner.process}, {vdd:g} V, {corner.temp:g} C)"]
    lines += spice.corner_header(corner.process, corner.temp)
    lines.append(f'.include "{pathlib.Path(netlist).resolve()}"')

    # add the supply, the triangle and the cell
    lines += [
        f"vpwr vpwr 0 {vdd:g}",
        f"vin a 0 pwl(0 0 {top:g} {vdd:g} {end:g} 0)",
        f"xdut a 0 0 vpwr vpwr y {cell}",
    ]

    # run the triangle once and read both edges, each in its own window
    lines += [
        ".control",
        "set num_threads=1",
        f"tran {ramp / steps:g} {stop:g} 0 {ramp / steps:g}",
        f"meas tran vth_plus find v(a) when v(y)={half:g} cross=1 from=0 to={top:g}",
        f"meas tran vth_plus_last find v(a) when v(y)={half:g} cross=last from=0 to={top:g}",
        f"meas tran vth_minus find v(a) when v(y)={half:g} cross=1 from={top:g} to={end:g}",
        f"meas tran vth_minus_last find v(a) when v(y)={half:g} cross=last from={top:g} to={end:g}",
        "meas tran y_start find v(y) at=0",
        f"meas tran y_top find v(y) at={top:g}",
        f"meas tran y_end find v(y) at={end + HOLD * ramp / 2:g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def figures(values, vdd):
    """V_TH+, V_TH- and the width, in volts and in percent of VDD, checked for one clean edge on each ramp."""
    for name, level in (("y_start", vdd), ("y_top", 0.0), ("y_end", vdd)):
        if abs(values[name] - level) > SETTLED * vdd:
            raise TriangleError(f"Y is at {values[name]:.4f} V at {name[2:]}, not at the {level:g} V rail")

    # compare the first and the last crossing, which differ when Y crosses more than once
    for name, edge in (("vth_plus", "rising"), ("vth_minus", "falling")):
        if abs(values[name] - values[f"{name}_last"]) > 1e-9:
            raise TriangleError(f"Y crosses VDD/2 more than once on the {edge} ramp "
                                f"(first at {values[name]:.4f} V, last at {values[f'{name}_last']:.4f} V)")

    plus, minus = values["vth_plus"], values["vth_minus"]
    return {
        "vth_plus": plus,
        "vth_minus": minus,
        "vdd": vdd,
        "width_pct": 100 * (plus - minus) / vdd,
        "vth_minus_pct": 100 * minus / vdd,
        "vth_plus_pct": 100 * plus / vdd,
    }


def measure(netlist, corner, folder, ramp=RAMP, steps=STEPS, cell=CELL):
    """Run the triangle on a netlist at one corner, in one ngspice process."""
    if not pathlib.Path(netlist).is_file():
        raise TriangleError(f"{netlist}: no such netlist")
    try:
        output = spice.run(deck(netlist, corner, ramp, steps, cell), folder, "triangle")
        values = spice.parse_values(output, MEASURES)
    except spice.SpiceError as error:
        raise TriangleError(str(error)) from error
    return figures(values, corner.vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.triangle",
                                     description="Hysteresis thresholds of a Schmitt inverter from a triangle ramp")
    parser.add_argument("netlist", help="schematic or extracted netlist of the cell")
    parser.add_argument("--corner", default="harvester-typ", help="harvester-typ, harvester-slow or harvester-fast")
    parser.add_argument("--cell", default=CELL, help="subcircuit name in the netlist")
    parser.add_argument("--ramp", type=float, default=RAMP, help="seconds per ramp")
    parser.add_argument("--out", default="build/triangle", help="folder for the deck and its log")
    args = parser.parse_args(argv)

    try:
        corner = spice.corner(args.corner)
        folder = pathlib.Path(args.out) / corner.name
        print(f"triangle: {args.cell} at {corner.name}, {args.ramp:g} s per ramp, in {folder}", flush=True)
        found = measure(args.netlist, corner, folder, args.ramp, cell=args.cell)
    except (spice.SpiceError, TriangleError) as error:
        print(f"triangle: {error}", file=sys.stderr)
        return 1

    print(f"triangle: done at {corner.name} ({corner.vdd:g} V)", flush=True)
    print(f"vth_plus_pct = {found['vth_plus_pct']:.4f}")
    print(f"vth_minus_pct = {found['vth_minus_pct']:.4f}")
    print(f"width_pct = {found['width_pct']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
