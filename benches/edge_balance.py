# Inverter edge balance at FO4
import argparse
import collections
import concurrent.futures
import json
import os
import pathlib
import sys

from rugged_swing import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent

Cell = collections.namedtuple("Cell", "name description")

CELLS = {
    "rulv_inv_1": Cell("rulv_inv_1", "extracted rulv_inv_1, pfet_01v8 / nfet_01v8_lvt at 1:1"),
    "sky130_fd_sc_hd__inv_1": Cell("sky130_fd_sc_hd__inv_1", "kit inv_1 from the kit's SPICE"),
    "hvt_inv_6_1": Cell("hvt_inv_6_1", "schematic inverter, 6 pfet_01v8_hvt / 1 nfet_01v8 units"),
}

HVT_FINGERS = 6
FANOUT = 4

# Liberty thresholds, as fractions of VDD
DELAY_POINT = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# The first run only sets the time scale, so its ramp is short against every cell here and its
# slot is long enough for the kit's hvt pull-up at harvester-slow to settle.
PRELIMINARY = {
    "harvester-typ": {"ramp": 10e-9, "slot": 50e-6},
    "harvester-slow": {"ramp": 100e-9, "slot": 5e-3},
}

# settling time after each ramp, in output transitions plus delays
SETTLE_FACTOR = 20
POINTS_PER_EDGE = 100

RESULTS = ("rise_delay", "fall_delay", "rise_transition", "fall_transition", "input_rise", "input_fall")
PRELIMINARY_RESULTS = ("pre_rise_delay", "pre_fall_delay", "pre_rise_transition", "pre_fall_transition")
LEVELS = ("low_level", "high_level")


class BenchError(Exception):
    pass


def kit_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's SPICE cannot be found")
    path = pathlib.Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise BenchError(f"the kit's SPICE {path} is missing")
    return path


def cell_source(cell):
    if cell.name == "rulv_inv_1":
        path = ROOT / "build" / "extracted" / "rulv_inv_1.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing (run make extract first)")
        return [f".include {path}"]
    if cell.name == "sky130_fd_sc_hd__inv_1":
        return [f".include {kit_spice()}"]

    # write the hvt inverter as a schematic, one device per unit finger
    lines = [f".subckt {cell.name} A VGND VNB VPB VPWR Y"]
    lines.append("XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    lines += [f"XP{index} Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15" for index in range(HVT_FINGERS)]
    lines.append(".ends")
    return lines


def measurements(vdd, prefix=""):
    half, low, high = DELAY_POINT * vdd, SLEW_LOW * vdd, SLEW_HIGH * vdd
    return [
        f"meas tran {prefix}fall_delay trig v(a) val={half:g} rise=1 targ v(y) val={half:g} fall=1",
        f"meas tran {prefix}fall_transition trig v(y) val={high:g} fall=1 targ v(y) val={low:g} fall=1",
        f"meas tran {prefix}rise_delay trig v(a) val={half:g} fall=1 targ v(y) val={half:g} rise=1",
        f"meas tran {prefix}rise_transition trig v(y) val={low:g} rise=1 targ v(y) val={high:g} rise=1",
    ]


def deck(cell, corner, gmin):
    vdd = corner.vdd
    pre = PRELIMINARY[corner.name]
    ramp = pre["ramp"] / (SLEW_HIGH - SLEW_LOW)
    pre_stop = 2 * (ramp + pre["slot"])
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd

    lines = [f"Edge balance of {cell.name} at {corner.name} ({corner.process}, {vdd:.2f} V, {corner.temp:g} C)"]
    lines += spice.corner_header(corner.process, corner.temp, gmin=gmin)
    lines += cell_source(cell)

    # add the rails, the input ramp and the cell with four copies of itself as load
    lines += [
        f"vpwr vpwr 0 {vdd:g}",
        f"vin a 0 pulse(0 {vdd:g} {ramp:g} {ramp:g} {ramp:g} {pre['slot']:g} {2 * pre_stop:g})",
        f"xdut a 0 0 vpwr vpwr y {cell.name}",
    ]
    lines += [f"xload{index} y 0 0 vpwr vpwr free{index} {cell.name}" for index in range(FANOUT)]

    # run with the short ramp to find the cell's own output transitions
    lines += [".control", "set num_threads=1"]
    lines.append(f"tran {pre['ramp']:g} {pre_stop:g} 0 {pre['ramp']:g}")
    lines += measurements(vdd, "pre_")

    # set each input ramp to the output transition of the same sense, as in a chain of the cell
    lines += [
        f"let ramp_rise = pre_rise_transition / {SLEW_HIGH - SLEW_LOW:g}",
        f"let ramp_fall = pre_fall_transition / {SLEW_HIGH - SLEW_LOW:g}",
        f"let slot_fall = 2 * ramp_rise + {SETTLE_FACTOR} * (pre_fall_transition + abs(pre_fall_delay))",
        f"let slot_rise = 2 * ramp_fall + {SETTLE_FACTOR} * (pre_rise_transition + abs(pre_rise_delay))",
        "let fall_end = 2 * ramp_rise + slot_fall",
        "let stop = fall_end + ramp_fall + slot_rise",
        f"let step = min(pre_rise_transition, pre_fall_transition) / {POINTS_PER_EDGE}",
        "let period = 2 * stop",
        "set fall_end = $&fall_end",
        "set stop = $&stop",
        # read the settled high level a little before the end, which a rounded stop time can miss
        "let probe = stop - slot_rise / 100",
        "set probe = $&probe",
        f"alter @vin[pulse] = [ 0 {vdd:g} $&ramp_rise $&ramp_rise $&ramp_fall $&slot_fall $&period ]",
        "tran $&step $&stop 0 $&step",
    ]

    # measure at the cell's own ramp
    lines += measurements(vdd)
    lines += [
        f"meas tran input_rise trig v(a) val={low:g} rise=1 targ v(a) val={high:g} rise=1",
        f"meas tran input_fall trig v(a) val={high:g} fall=1 targ v(a) val={low:g} fall=1",
        "meas tran low_level find v(y) at=$fall_end",
        "meas tran high_level find v(y) at=$probe",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(cell, corner, folder, gmin):
    output = spice.run(deck(cell, corner, gmin), folder, f"{cell.name}_{corner.name}")
    values = spice.parse_values(output, PRELIMINARY_RESULTS + RESULTS + LEVELS)

    # reject an edge that did not settle or a transition that is not positive
    vdd = corner.vdd
    if values["low_level"] > 0.1 * vdd or values["high_level"] < 0.9 * vdd:
        raise BenchError(
            f"{cell.name} at {corner.name}: output settled at {values['low_level']:.3g} V and"
            f" {values['high_level']:.3g} V, not within 10% of the rails"
        )
    for name in PRELIMINARY_RESULTS + RESULTS:
        if not name.endswith("delay") and values[name] <= 0:
            raise BenchError(f"{cell.name} at {corner.name}: {name} is {values[name]:g} s")

    result = {name: values[name] for name in RESULTS}
    result["rise_fall_ratio"] = values["rise_transition"] / values["fall_transition"]
    result["preliminary"] = {name[4:]: values[name] for name in PRELIMINARY_RESULTS}
    return result


TABLE_COLUMNS = (
    ("input_rise", "in rise"),
    ("input_fall", "in fall"),
    ("rise_delay", "rise dly"),
    ("fall_delay", "fall dly"),
    ("rise_transition", "rise tr"),
    ("fall_transition", "fall tr"),
)


def print_table(results, corners):
    print()
    print(f"{'cell':24s} {'corner':15s}" + "".join(f" {title:>10s}" for _, title in TABLE_COLUMNS) + " rise/fall")
    print(f"{'':40s}" + " {:>10s}".format("(ns)") * len(TABLE_COLUMNS))
    for name, by_corner in results.items():
        for corner in corners:
            entry = by_corner[corner.name]
            figures = "".join(f" {entry[key] * 1e9:10.4g}" for key, _ in TABLE_COLUMNS)
            print(f"{name:24s} {corner.name:15s}{figures} {entry['rise_fall_ratio']:9.3f}")
    print()


def summary(results):
    figures = {}

    # kit pull-up edge against the rulv inverter at harvester-slow
    if "rulv_inv_1" in results and "sky130_fd_sc_hd__inv_1" in results:
        rulv = results["rulv_inv_1"].get("harvester-slow")
        kit = results["sky130_fd_sc_hd__inv_1"].get("harvester-slow")
        if rulv and kit:
            fo4_delay = (rulv["rise_delay"] + rulv["fall_delay"]) / 2
            figures["kit_rise_transition_over_rulv_fo4_delay"] = {
                "corner": "harvester-slow",
                "kit_rise_transition_s": kit["rise_transition"],
                "rulv_fo4_delay_s": fo4_delay,
                "ratio": kit["rise_transition"] / fo4_delay,
                "ratio_to_rulv_rise_transition": kit["rise_transition"] / rulv["rise_transition"],
            }

    # rise/fall transition ratio of each inverter at each corner
    figures["rise_fall_ratio"] = {
        name: {corner: entry["rise_fall_ratio"] for corner, entry in by_corner.items()}
        for name, by_corner in results.items()
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/edge_balance.py", description="Inverter edge balance at FO4")
    parser.add_argument("--out", default="build/edge_balance", help="output folder (default build/edge_balance)")
    parser.add_argument("--gmin", type=float, default=1e-16, help="ngspice gmin in S (default 1e-16)")
    parser.add_argument("--cell", action="append", choices=list(CELLS), help="cell to run (default all)")
    parser.add_argument(
        "--corner", action="append", choices=list(PRELIMINARY), help="corner to run (default both)"
    )
    arguments = parser.parse_args(argv)

    # run the two corners of the second review; the fast corner has no preliminary scale here
    cells = [CELLS[name] for name in arguments.cell or CELLS]
    corners = [spice.corner(name) for name in arguments.corner or list(PRELIMINARY)]
    out = pathlib.Path(arguments.out)
    jobs_total = len(cells) * len(corners)

    # run one single-threaded ngspice per cell and corner
    results = {cell.name: {} for cell in cells}
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(jobs_total, os.cpu_count() or 1)) as pool:
        jobs = {}
        for cell in cells:
            for corner in corners:
                print(f"running {cell.name} at {corner.name} (gmin {arguments.gmin:g} S)", flush=True)
                jobs[pool.submit(measure, cell, corner, out, arguments.gmin)] = (cell, corner)
        failed = False
        for job in concurrent.futures.as_completed(jobs):
            cell, corner = jobs[job]
            try:
                entry = job.result()
            except (spice.SpiceError, BenchError) as error:
                print(f"error: {error}", file=sys.stderr)
                failed = True
                continue
            results[cell.name][corner.name] = entry
            print(
                f"done {cell.name} at {corner.name}: rise/fall transition {entry['rise_fall_ratio']:.3f}",
                flush=True,
            )
        if failed:
            return 1

    # keep the command line's order of corners
    results = {name: {corner.name: entry[corner.name] for corner in corners} for name, entry in results.items()}
    print_table(results, corners)

    key_figures = summary(results)
    case = key_figures.get("kit_rise_transition_over_rulv_fo4_delay")
    if case:
        print(
            f"kit inv_1 rise transition at harvester-slow: {case['kit_rise_transition_s'] * 1e9:.4g} ns,"
            f" {case['ratio']:.1f} x the FO4 delay of rulv_inv_1 ({case['rulv_fo4_delay_s'] * 1e9:.4g} ns),"
            f" {case['ratio_to_rulv_rise_transition']:.1f} x its rise transition"
        )

    # write the table
    report = {
        "gmin": arguments.gmin,
        "abstol": 1e-18,
        "fanout": FANOUT,
        "thresholds": {"delay": DELAY_POINT, "transition": [SLEW_LOW, SLEW_HIGH]},
        "cells": {cell.name: cell.description for cell in cells},
        "corners": {
            corner.name: {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp} for corner in corners
        },
        "results": results,
        "summary": key_figures,
    }
    out.mkdir(parents=True, exist_ok=True)
    path = out / "edge_balance.json"
    path.write_text(json.dumps(report, indent=2) + "\n")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
