# Schmitt model beside the extracted rulv_stinv_1
import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import pathlib
import sys

import numpy as np

from . import hysteresis, hysteresis_bench, schmitt_model, spice
from .schmitt_model import ModelError

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "rulv_stinv_1.spice"
BENCH = ROOT / "benches" / "hysteresis_stinv_1.sp"
CELL = "rulv_stinv_1"
CORNER_NAMES = ("harvester-typ", "harvester-slow")
SUPPLIES = tuple(round(0.10 + 0.05 * index, 2) for index in range(11))  # 0.10 V to 0.60 V
DEPARTURE = 0.20

# the onset sweep steps VDD/ONSET_POINTS, and its search stops once the bracket is this narrow
ONSET_POINTS = 4000
ONSET_BRACKET = (0.05, 0.30)
ONSET_RESOLUTION = 1e-3
# the two legs of a bistable sweep hold outputs this share of VDD apart at one input
BISTABLE = 0.01

# The step response runs over one decade of time after another until Y has passed 90% of VDD, each in
# this many steps, so the rise spans at least about 200 of them. A 10 ps edge moved the 10% to 90% time
# at harvester-typ and 0.5 V by 0.08% against a 100 ps one.
EDGE = 1e-11
STEP_POINTS = 4000
STEP_STOPS = tuple(10.0 ** power for power in range(-8, 2))
STEP_FILE = "step.txt"


class ReportError(Exception):
    pass


def cell_lines(netlist, cell=CELL):
    """The words of each line inside the cell's subcircuit."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise ReportError(f"{netlist}: no such netlist")
    inside = False
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            yield words


def output_areas(netlist, cell=CELL):
    """The diffusion area of MN1 and of MP1 at Y, in m^2, summed over the extracted fingers."""
    areas = {"n": 0.0, "p": 0.0}
    for words in cell_lines(netlist, cell):
        if not words[0].upper().startswith("X") or len(words) < 6:
            continue
        drain, gate, source, _, model = words[1:6]
        side = "n" if "nfet" in model else "p" if "pfet" in model else None
        if side is None or gate.upper() != "A":
            continue
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        for node, key in ((drain, "ad"), (source, "as")):
            if node.upper() == "Y":
                if key not in values:
                    raise ReportError(f"{netlist}: {words[0]} has no {key}")
                areas[side] += float(values[key]) * 1e-12
    if not areas["n"] or not areas["p"]:
        raise ReportError(f"{netlist}: no diffusion of MN1 or MP1 at Y in {cell}")
    return areas["n"], areas["p"]


def wiring_capacitance(netlist, cell=CELL, node="Y"):
    """The sum of the extracted capacitors of the cell on node, in F."""
    total, count = 0.0, 0
    for words in cell_lines(netlist, cell):
        if words[0].upper().startswith("C") and node in words[1:3]:
            try:
                total += float(words[3])
            except (IndexError, ValueError):
                raise ReportError(f"{netlist}: unreadable capacitor line {' '.join(words)!r}") from None
            count += 1
    if not count:
        raise ReportError(f"{netlist}: no extracted capacitor on {node} in {cell}")
    return total


# Simulation of the extracted cell

def at_supply(corner, vdd):
    return dataclasses.replace(corner, vdd=vdd)


def simulate_thresholds(netlist, corner, folder):
    """(V_TH+, V_TH-) in volts from the hysteresis bench at the corner's supply."""
    found = hysteresis_bench.measure(netlist, BENCH, corner, folder)
    return found["vth_plus_pct"] * corner.vdd / 100, found["vth_minus_pct"] * corner.vdd / 100


def onset_deck(netlist, corner, points=ONSET_POINTS, cell=CELL):
    """A DC sweep from VGND to VPWR and back in steps of VDD/points."""
    vdd = corner.vdd
    lines = [f"Onset sweep of {cell} at {corner.name} conditions, {vdd:g} V"]
    lines += spice.corner_header(corner.process, corner.temp)
    lines.append(f'.include "{pathlib.Path(netlist).resolve()}"')
    lines += [
        f"vpwr vpwr 0 {vdd:g}",
        "vsg sg 0 0",
        "bg ag 0 v = v(vpwr) - abs(v(sg) - v(vpwr))",
        f"xg ag 0 0 vpwr vpwr yg {cell}",
        # follow one branch, as the hysteresis bench does
        ".option itl2=1000 reltol=1e-4",
        ".control",
        f"dc vsg 0 {2 * vdd:.10g} {vdd / points:.10g}",
        f"wrdata {hysteresis.FROM_VGND} v(ag) v(yg) v(vpwr)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bistable(inputs, outputs, vdd):
    """True where the rising and falling legs of one sweep hold different outputs at one input."""
    up, down = hysteresis.legs(inputs, outputs)
    if len(up[0]) != len(down[0]):
        raise ReportError(f"the legs hold {len(up[0])} and {len(down[0])} points")
    step = abs(up[0][1] - up[0][0])
    widest = 0.0
    for value, output, other, other_output in zip(up[0], up[1], reversed(down[0]), reversed(down[1])):
        if abs(value - other) > step / 2:
            raise ReportError(f"the legs sample different inputs, {value:.6f} V and {other:.6f} V")
        widest = max(widest, abs(output - other_output))
    return widest > BISTABLE * vdd


def simulate_bistable(netlist, corner, folder, points=ONSET_POINTS):
    folder = pathlib.Path(folder)
    (folder / hysteresis.FROM_VGND).unlink(missing_ok=True)
    spice.run(onset_deck(netlist, corner, points), folder, "onset")
    inputs, outputs, vdd = hysteresis.read_sweep(folder / hysteresis.FROM_VGND)
    return bistable(inputs, outputs, vdd)


def simulate_onset(netlist, corner, folder, bracket=ONSET_BRACKET, resolution=ONSET_RESOLUTION):
    """(low, high): the cell is not bistable at low and is at high, high - low within resolution."""
    low, high = bracket
    folder = pathlib.Path(folder)
    if simulate_bistable(netlist, at_supply(corner, low), folder / f"{low * 1e3:.2f}mV"):
        raise ReportError(f"{corner.name}: rulv_stinv_1 is already bistable at {low:g} V")
    if not simulate_bistable(netlist, at_supply(corner, high), folder / f"{high * 1e3:.2f}mV"):
        raise ReportError(f"{corner.name}: rulv_stinv_1 is not bistable at {high:g} V")
    while high - low > resolution:
        middle = (low + high) / 2
        if simulate_bistable(netlist, at_supply(corner, middle), folder / f"{middle * 1e3:.2f}mV"):
            high = middle
        else:
            low = middle
    return low, high


def step_deck(netlist, corner, stop, points=STEP_POINTS, cell=CELL):
    """A step of A from VPWR to VGND, with Y written at steps of at most stop/points."""
    vdd = corner.vdd
    lines = [f"Step response of {cell} at {corner.name} conditions, {vdd:g} V"]
    lines += spice.corner_header(corner.process, corner.temp)
    lines.append(f'.include "{pathlib.Path(netlist).resolve()}"')
    lines += [
        f"vpwr vpwr 0 {vdd:g}",
        f"vin a 0 pwl(0 {vdd:g} {EDGE:g} {vdd:g} {2 * EDGE:g} 0)",
        f"xdut a 0 0 vpwr vpwr y {cell}",
        ".control",
        # give a print step well above the step cap, because a first step of a fiftieth of a print step
        # of stop/points failed to converge at every edge tried
        f"tran {stop / 100:.6g} {stop:.6g} 0 {stop / points:.6g}",
        f"wrdata {STEP_FILE} v(y)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_step(path):
    """(times, outputs) of a step run's wrdata file."""
    rows = spice.read_columns(path, 2, ReportError, "step file")
    if len(rows) < 3:
        raise ReportError(f"{path}: {len(rows)} points are no transient")
    return [time for time, _ in rows], [output for _, output in rows]


def rise_time(times, outputs, vdd):
    """(t10, t90): where the output first passes 10% and 90% of VDD, or None where it has not reached 90%."""
    if outputs[0] >= 0.1 * vdd:
        raise ReportError(f"the output starts at {outputs[0]:.4f} V, not below 10% of VDD")
    found = []
    for share in (0.1, 0.9):
        level = share * vdd
        for index in range(1, len(times)):
            if outputs[index - 1] < level <= outputs[index]:
                part = (level - outputs[index - 1]) / (outputs[index] - outputs[index - 1])
                found.append(times[index - 1] + part * (times[index] - times[index - 1]))
                break
        else:
            return None
    return tuple(found)


def simulate_time_constant(netlist, corner, folder):
    """tau of (22) from the 10% to 90% rise of Y, (t90 - t10) / ln 9, in the first decade of time that holds it."""
    folder = pathlib.Path(folder)
    for stop in STEP_STOPS:
        (folder / STEP_FILE).unlink(missing_ok=True)
        spice.run(step_deck(netlist, corner, stop), folder, "step")
        times, outputs = read_step(folder / STEP_FILE)
        found = rise_time(times, outputs, corner.vdd)
        if found:
            return (found[1] - found[0]) / math.log(9)
    raise ReportError(f"{corner.name} at {corner.vdd:g} V: Y does not reach 90% of VDD within {STEP_STOPS[-1]:g} s")


# Model

def model_rows(core, supplies):
    """The model's figures at each supply: closed forms (19) to (21), the numeric folds and (23)."""
    slope = schmitt_model.mean_slope(core)
    rows = {}
    for vdd in supplies:
        closed_plus, closed_minus = schmitt_model.closed_thresholds(slope, core.temp, vdd, core.fingers)
        closed = closed_plus > closed_minus
        folds = schmitt_model.thresholds(core, vdd)
        row = {
            "closed_plus": closed_plus if closed else None,
            "closed_minus": closed_minus if closed else None,
            "closed_width": closed_plus - closed_minus if closed else None,
            "numeric_plus": folds[0] if folds else None,
            "numeric_minus": folds[1] if folds else None,
            "numeric_width": folds[0] - folds[1] if folds else None,
            "model_tau": schmitt_model.time_constant(core, vdd),
        }
        rows[vdd] = row
    return rows


# Report

def departure(model, simulated):
    if model is None or simulated is None or simulated == 0:
        return None
    return (model - simulated) / simulated


def formatted(value, scale, digits=3):
    if value is None:
        return "--"
    return f"{value * scale:.{digits}g}"


def time_text(seconds):
    for unit, scale in (("s", 1), ("ms", 1e3), ("us", 1e6), ("ns", 1e9)):
        if seconds * scale >= 1:
            return f"{seconds * scale:.3g} {unit}"
    return f"{seconds * 1e12:.3g} ps"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def flag(model, simulated):
    share = departure(model, simulated)
    if share is None:
        return ""
    return f" ({share * 100:+.0f}%)" if abs(share) > DEPARTURE else ""


FIGURES = (
    ("V_TH+", "plus", 1e3, "mV"),
    ("V_TH-", "minus", 1e3, "mV"),
    ("V_L", "width", 1e3, "mV"),
)


def closed_form(key):
    return "(20)" if key == "width" else "(21)"


def write_table(path, parameters, results, command):
    lines = [f".. Generated by {command}", ".. from the extracted rulv_stinv_1 and the model; do not edit.", ""]

    # parameters at every corner
    lines += ["Extracted parameters", "--------------------", ""]
    header = ["corner", "flavour", "n", "n over the first tenth", "n over the last tenth", "I_SQ (A)",
              "unit current (A)", "overlap (fF/um)", "junction (fF/um^2)", "oxide (fF/um^2)"]
    rows = []
    for name, record in parameters.items():
        for side in ("n", "p"):
            device = record[side]
            raw = record["record"][schmitt_model.FLAVOURS[side]]
            rows.append([name, schmitt_model.FLAVOURS[side], f"{device.slope:.3f}",
                         formatted(raw.get("slope_low"), 1, 3), formatted(raw.get("slope_high"), 1, 3),
                         f"{device.specific_current:.3e}", f"{device.unit_current:.3e}",
                         f"{device.overlap * 1e9:.3f}", f"{device.junction * 1e3:.3f}", f"{device.oxide * 1e3:.3f}"])
    lines += list_table(header, rows) + [""]

    # onset
    lines += ["Onset of hysteresis", "-------------------", ""]
    header = ["corner", "V_DDH by (19)", "numeric, (3) to (5)", "simulation"]
    rows = []
    for name, result in results.items():
        low, high = result["sim_onset"]
        rows.append([name, f"{result['closed_onset'] * 1e3:.1f} mV" + flag(result["closed_onset"], (low + high) / 2),
                     f"{result['numeric_onset'] * 1e3:.1f} mV" + flag(result["numeric_onset"], (low + high) / 2),
                     f"{low * 1e3:.1f} mV to {high * 1e3:.1f} mV"])
    lines += list_table(header, rows) + [""]

    # thresholds and width against VDD
    for title, key, scale, unit in FIGURES:
        heading = f"{title} against VDD"
        lines += [heading, "-" * len(heading), ""]
        header = ["VDD (V)"]
        for name in results:
            header += [f"{name} {closed_form(key)} ({unit})", f"{name} numeric ({unit})", f"{name} simulation ({unit})"]
        rows = []
        for vdd in SUPPLIES:
            row = [f"{vdd:.2f}"]
            for result in results.values():
                model, simulated = result["model"][vdd], result["simulated"][vdd]
                row += [formatted(model[f"closed_{key}"], scale) + flag(model[f"closed_{key}"], simulated[key]),
                        formatted(model[f"numeric_{key}"], scale) + flag(model[f"numeric_{key}"], simulated[key]),
                        formatted(simulated[key], scale)]
            rows.append(row)
        lines += list_table(header, rows) + [""]

    # time constant
    lines += ["Time constant against VDD", "-------------------------", ""]
    header = ["VDD (V)"]
    for name in results:
        header += [f"{name} (23)", f"{name} (23) with the wiring", f"{name} simulation",
                   f"{name} C_O (13) (fF)", f"{name} R_O (24) (Mohm)"]
    rows = []
    for vdd in SUPPLIES:
        row = [f"{vdd:.2f}"]
        for result in results.values():
            model, simulated = result["model"][vdd], result["simulated"][vdd]
            row += [time_text(model["model_tau"]) + flag(model["model_tau"], simulated["tau"]),
                    time_text(model["wired_tau"]) + flag(model["wired_tau"], simulated["tau"]),
                    time_text(simulated["tau"]), f"{model['output_capacitance'] * 1e15:.3g}",
                    f"{model['output_resistance'] * 1e-6:.3g}"]
        rows.append(row)
    lines += list_table(header, rows) + [""]
    wiring = {f"{result['wiring'] * 1e15:.3f}" for result in results.values()}
    lines += [f"The wiring is the sum of the extracted capacitors on Y, {' and '.join(sorted(wiring))} fF."]
    path.write_text("\n".join(lines) + "\n")


def plot(folder, results):
    """One PNG per figure under folder."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder.mkdir(parents=True, exist_ok=True)
    styles = {"harvester-typ": "tab:blue", "harvester-slow": "tab:red"}
    written = []
    for title, key, scale, unit in FIGURES + (("tau", "tau", 1e6, "us"),):
        figure, axes = pyplot.subplots(figsize=(6, 4))
        for name, result in results.items():
            colour = styles.get(name, "black")
            supplies = list(SUPPLIES)
            simulated = [result["simulated"][vdd][key] for vdd in supplies]
            axes.plot(supplies, [np.nan if value is None else value * scale for value in simulated], "o-",
                      color=colour, label=f"{name} simulation")
            if key == "tau":
                axes.plot(supplies, [result["model"][vdd]["model_tau"] * scale for vdd in supplies], "--",
                          color=colour, label=f"{name} (23)")
                axes.plot(supplies, [result["model"][vdd]["wired_tau"] * scale for vdd in supplies], ":",
                          color=colour, label=f"{name} (23) with the wiring")
                axes.set_yscale("log")
            else:
                for kind, style in (("closed", ":"), ("numeric", "--")):
                    values = [result["model"][vdd][f"{kind}_{key}"] for vdd in supplies]
                    axes.plot(supplies, [np.nan if value is None else value * scale for value in values], style,
                              color=colour, label=f"{name} {closed_form(key) if kind == 'closed' else 'numeric'}")
        axes.set_xlabel("VDD (V)")
        axes.set_ylabel(f"{title} ({unit})")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
        path = folder / f"{key}.png"
        figure.tight_layout()
        figure.savefig(path, dpi=100)
        pyplot.close(figure)
        written.append(path)

    # the onset, one point per corner and kind
    figure, axes = pyplot.subplots(figsize=(6, 3))
    for position, (name, result) in enumerate(results.items()):
        low, high = result["sim_onset"]
        axes.errorbar([(low + high) / 2 * 1e3], [position], xerr=[(high - low) / 2 * 1e3], fmt="o",
                      color="black", label="simulation" if position == 0 else None)
        axes.plot([result["closed_onset"] * 1e3], [position], "s", color="tab:green",
                  label="(19)" if position == 0 else None)
        axes.plot([result["numeric_onset"] * 1e3], [position], "^", color="tab:orange",
                  label="numeric" if position == 0 else None)
    axes.set_yticks(range(len(results)), list(results))
    axes.set_xlabel("V_DDH (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    path = folder / "onset.png"
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    written.append(path)
    return written


def submit_corner(name, netlist, folder, pool):
    """The simulations of one corner, handed to the pool."""
    corner = spice.corner(name)
    return {
        "thresholds": {vdd: pool.submit(simulate_thresholds, netlist, at_supply(corner, vdd),
                                        folder / name / "bench" / f"{vdd:.2f}V") for vdd in SUPPLIES},
        "taus": {vdd: pool.submit(simulate_time_constant, netlist, at_supply(corner, vdd),
                                  folder / name / "step" / f"{vdd:.2f}V") for vdd in SUPPLIES},
        "onset": pool.submit(simulate_onset, netlist, corner, folder / name / "onset"),
    }


def finish_corner(name, parameters, netlist, runs):
    """The model of one corner beside its simulations, once they are done."""
    area_n, area_p = output_areas(netlist)
    wiring = wiring_capacitance(netlist)
    core = schmitt_model.core_at(parameters, name, area_n, area_p)
    model = model_rows(core, SUPPLIES)
    for vdd in SUPPLIES:
        capacitance = schmitt_model.output_capacitance(core, vdd)
        resistance = schmitt_model.output_resistance(core, vdd)
        model[vdd].update(output_capacitance=capacitance, output_resistance=resistance,
                          wired_tau=resistance * (capacitance + wiring))
    result = {
        "closed_onset": schmitt_model.closed_onset(schmitt_model.mean_slope(core), core.temp, core.fingers),
        "numeric_onset": schmitt_model.onset(core),
        "wiring": wiring,
        "model": model,
        "simulated": {},
    }
    result["sim_onset"] = runs["onset"].result()
    for vdd in SUPPLIES:
        plus, minus = runs["thresholds"][vdd].result()

        # below the onset that the finer sweep found, both legs switch at one input and there is no window
        window = vdd >= result["sim_onset"][1]
        result["simulated"][vdd] = {
            "plus": plus if window else None,
            "minus": minus if window else None,
            "width": plus - minus if window else None,
            "switch": None if window else (plus + minus) / 2,
            "tau": runs["taus"][vdd].result(),
        }
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.schmitt_report",
                                     description="Set the Schmitt model beside the extracted rulv_stinv_1.")
    parser.add_argument("--params", default="build/model/parameters.json")
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--out", default="build/model", help="folder for the runs and the plots")
    parser.add_argument("--table", default="doc/schmitt_model_table.rst")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    try:
        parameters = schmitt_model.read_parameters(args.params)
        results = {}
        netlist = pathlib.Path(args.netlist)
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = {}
            for name in CORNER_NAMES:
                print(f"schmitt report: {2 * len(SUPPLIES)} runs of {CELL} at {name} conditions, "
                      f"and its onset search, on {args.jobs} workers", flush=True)
                runs[name] = submit_corner(name, netlist, out, pool)
            for name in CORNER_NAMES:
                results[name] = finish_corner(name, parameters, netlist, runs[name])
                low, high = results[name]["sim_onset"]
                print(f"schmitt report: {name}: V_DDH {results[name]['closed_onset'] * 1e3:.1f} mV by (19), "
                      f"{results[name]['numeric_onset'] * 1e3:.1f} mV numeric, "
                      f"{low * 1e3:.1f} mV to {high * 1e3:.1f} mV simulated", flush=True)
    except (spice.SpiceError, ModelError, ReportError, hysteresis.HysteresisError,
            hysteresis_bench.BenchError) as error:
        print(f"schmitt report: {error}", file=sys.stderr)
        return 1
    command = "python -m rugged_swing.schmitt_report" + "".join(
        f" --{name} {value}" for name, value in (("params", args.params), ("table", args.table)))
    write_table(pathlib.Path(args.table), parameters, results, command)
    (out / "results.json").write_text(json.dumps({name: {**result, "model": {f"{v:.2f}": row for v, row in
                                                                         result["model"].items()},
                                                       "simulated": {f"{v:.2f}": row for v, row in
                                                                     result["simulated"].items()}}
                                                  for name, result in results.items()}, indent=1) + "\n")
    print(f"schmitt report: wrote {args.table}", flush=True)
    for path in plot(out / "plots", results):
        print(f"schmitt report: plotted {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
