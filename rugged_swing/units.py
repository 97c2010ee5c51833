# Unit-finger current bench
import argparse
import collections.abc
import concurrent.futures
import json
import math
import numbers
import pathlib
import sys

from . import spice

Flavour = collections.namedtuple("Flavour", "kind width length")

FLAVOURS = {
    "nfet_01v8_lvt": Flavour("n", 0.42, 0.15),
    "nfet_01v8": Flavour("n", 0.42, 0.15),
    "pfet_01v8": Flavour("p", 0.42, 0.15),
    "pfet_01v8_hvt": Flavour("p", 0.42, 0.15),
    "pfet_01v8_lvt": Flavour("p", 0.42, 0.35),
}

# N and P flavour of each inverter family whose P/N ratio the bench derives
PAIRS = {
    "logic": ("nfet_01v8_lvt", "pfet_01v8"),
    "leakage reference": ("nfet_01v8", "pfet_01v8_hvt"),
}

# the P/N ratio balances the typical and the slow corner; the fast one is there for hold
RATIO_CORNERS = ("harvester-typ", "harvester-slow")

RAMP_START = 10e-9
RAMP_TIME = 1e-6
RAMP_STEP = 1e-9
SETTLE_TIME = 90e-9


class BenchError(Exception):
    pass


def device(role, name, drain, gate, source, body):
    flavour = FLAVOURS[name]
    return (
        f"x{role}_{name} {drain} {gate} {source} {body} sky130_fd_pr__{name}"
        f" w={flavour.width:g} l={flavour.length:g}"
    )


def deck(corner, names, gmin=1e-16, abstol=1e-18):
    vdd = corner.vdd
    ramp_end = RAMP_START + RAMP_TIME
    lines = [f"Unit fingers at {corner.name} ({corner.process}, {vdd:.2f} V, {corner.temp:g} C)"]
    lines += spice.corner_header(corner.process, corner.temp, gmin=gmin, abstol=abstol)

    # add the rails and the slow gate ramp
    lines += [
        f"vdd vdd 0 {vdd:g}",
        f"vramp ramp 0 pwl(0 0 {RAMP_START:g} 0 {ramp_end:g} {vdd:g} {ramp_end + SETTLE_TIME:g} {vdd:g})",
    ]

    # bias three copies of each flavour, each read through its own 0 V source
    for name in names:
        lines.append(f"* {name}")
        if FLAVOURS[name].kind == "n":
            lines += [
                f"von_{name} vdd don_{name} 0",
                device("on", name, f"don_{name}", "vdd", "0", "0"),
                f"voff_{name} vdd doff_{name} 0",
                device("off", name, f"doff_{name}", "0", "0", "0"),
                f"vcap_{name} ramp gcap_{name} 0",
                device("cap", name, "0", f"gcap_{name}", "0", "0"),
            ]
        else:
            lines += [
                f"von_{name} don_{name} 0 0",
                device("on", name, f"don_{name}", "0", "vdd", "vdd"),
                f"voff_{name} doff_{name} 0 0",
                device("off", name, f"doff_{name}", "vdd", "vdd", "vdd"),
                f"vcap_{name} ramp gcap_{name} 0",
                device("cap", name, "vdd", f"gcap_{name}", "vdd", "vdd"),
            ]

    # measure currents at the operating point, then gate charge over the ramp
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let on_{name} = i(von_{name})" for name in names]
    lines += [f"let off_{name} = i(voff_{name})" for name in names]
    lines.append("print " + " ".join(f"on_{name} off_{name}" for name in names))
    lines.append(f"tran {RAMP_STEP:g} {ramp_end + SETTLE_TIME:g} 0 {RAMP_STEP:g}")
    lines += [
        f"meas tran charge_{name} integ i(vcap_{name}) from={RAMP_START:g} to={ramp_end:g}" for name in names
    ]
    lines += [f"let cap_{name} = charge_{name} / {vdd:g}" for name in names]
    lines.append("print " + " ".join(f"cap_{name}" for name in names))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(corner, names, folder, gmin=1e-16, abstol=1e-18):
    unknown = [name for name in names if name not in FLAVOURS]
    if unknown:
        raise BenchError(f"unknown flavour {', '.join(unknown)} (known: {', '.join(FLAVOURS)})")
    output = spice.run(deck(corner, names, gmin, abstol), folder, f"units_{corner.name}")
    keys = [f"{quantity}_{name}" for name in names for quantity in ("on", "off", "cap")]
    values = spice.parse_values(output, keys)

    # reject a unit that conducts, leaks or loads in the wrong sense
    results = {}
    for name in names:
        entry = {
            "on_current": values[f"on_{name}"],
            "off_current": values[f"off_{name}"],
            "gate_capacitance": values[f"cap_{name}"],
        }
        for quantity, value in entry.items():
            if value <= 0:
                raise BenchError(f"{corner.name} {name}: {quantity} is {value:g}, expected a positive value")
        results[name] = entry
    return results


def unit_pair(corner, currents):
    if not isinstance(currents, collections.abc.Sequence) or len(currents) != 2:
        raise BenchError(f"{corner}: expected an (n_on, p_on) pair, got {currents!r}")
    for side, value in zip(("n_on", "p_on"), currents):
        if value is None:
            raise BenchError(f"{corner}: {side} is missing")
        if not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise BenchError(f"{corner}: {side} must be a positive current, got {value!r}")
    return currents


def checked_corners(corner_currents):
    if not isinstance(corner_currents, collections.abc.Mapping):
        raise BenchError("expected a mapping of corner to (n_on, p_on)")
    if len(corner_currents) < 2:
        raise BenchError(f"the P/N ratio needs at least two corners, got {len(corner_currents)}")
    return {corner: unit_pair(corner, currents) for corner, currents in corner_currents.items()}


def balance(corner_currents):
    pairs = checked_corners(corner_currents)
    logs = [math.log(n_on / p_on) for n_on, p_on in pairs.values()]
    return math.exp(sum(logs) / len(logs))


def pn_ratio(corner_currents):
    # round half up to whole fingers, never below one
    return max(1, math.floor(balance(corner_currents) + 0.5))


def worst_imbalance(corner_currents, ratio):
    pairs = checked_corners(corner_currents)
    if not isinstance(ratio, numbers.Real) or not math.isfinite(ratio) or ratio <= 0:
        raise BenchError(f"the P/N ratio must be positive, got {ratio!r}")
    worst = 0.0
    for n_on, p_on in pairs.values():
        pull = ratio * p_on / n_on
        worst = max(worst, pull, 1 / pull)
    return worst


def derived_ratios(results):
    ratios = {}
    results = {corner: flavours for corner, flavours in results.items() if corner in RATIO_CORNERS}
    if len(results) < 2:
        return ratios
    for family, (n_name, p_name) in PAIRS.items():
        if not all(n_name in flavours and p_name in flavours for flavours in results.values()):
            continue
        currents = {
            corner: (flavours[n_name]["on_current"], flavours[p_name]["on_current"])
            for corner, flavours in results.items()
        }
        ratio = pn_ratio(currents)
        ratios[family] = {
            "n": n_name,
            "p": p_name,
            "geometric_mean": balance(currents),
            "ratio": ratio,
            "worst_imbalance": worst_imbalance(currents, ratio),
        }
    return ratios


def print_table(corner, results):
    print(f"{corner.name} ({corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C)")
    print(f"  {'flavour':15s} {'W/L (um)':>10s} {'on (nA)':>11s} {'off (fA)':>11s} {'Cg (fF)':>9s}")
    for name, entry in results.items():
        flavour = FLAVOURS[name]
        print(
            f"  {name:15s} {flavour.width:>4.2f}/{flavour.length:<5.2f}"
            f" {entry['on_current'] * 1e9:11.4g} {entry['off_current'] * 1e15:11.4g}"
            f" {entry['gate_capacitance'] * 1e15:9.4g}"
        )
    sys.stdout.flush()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.units", description="Unit-finger currents")
    parser.add_argument("--out", default="build/units", help="output folder (default build/units)")
    parser.add_argument("--gmin", type=float, default=1e-16, help="ngspice gmin in S (default 1e-16)")
    parser.add_argument(
        "--corner", action="append", choices=[c.name for c in spice.CORNERS], help="corner to run (default all)"
    )
    parser.add_argument("--flavour", action="append", choices=list(FLAVOURS), help="flavour to run (default all)")
    arguments = parser.parse_args(argv)

    corners = [spice.corner(name) for name in arguments.corner or [c.name for c in spice.CORNERS]]
    names = arguments.flavour or list(FLAVOURS)
    out = pathlib.Path(arguments.out)

    # run one single-threaded ngspice per corner, side by side
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(corners)) as pool:
        jobs = {}
        for corner in corners:
            print(f"running {corner.name} with gmin {arguments.gmin:g} S ({len(names)} flavours)", flush=True)
            jobs[pool.submit(measure, corner, names, out, arguments.gmin)] = corner
        for job in concurrent.futures.as_completed(jobs):
            corner = jobs[job]
            try:
                results[corner.name] = job.result()
            except (spice.SpiceError, BenchError) as error:
                print(f"error: {error}", file=sys.stderr)
                return 1
            print_table(corner, results[corner.name])

    # derive the P/N ratios from the on-currents
    results = {corner.name: results[corner.name] for corner in corners}
    ratios = derived_ratios(results)
    for family, entry in ratios.items():
        print(
            f"{family} P/N ratio ({entry['p']} / {entry['n']}): geometric mean {entry['geometric_mean']:.3f},"
            f" {entry['ratio']} fingers, worst imbalance {entry['worst_imbalance']:.2f}"
        )

    # write the table
    report = {
        "gmin": arguments.gmin,
        "abstol": 1e-18,
        "corners": {
            corner.name: {
                "process": corner.process,
                "vdd": corner.vdd,
                "temp": corner.temp,
                "flavours": {
                    name: {
                        "width_um": FLAVOURS[name].width,
                        "length_um": FLAVOURS[name].length,
                        "on_current_a": entry["on_current"],
                        "off_current_a": entry["off_current"],
                        "gate_capacitance_f": entry["gate_capacitance"],
                    }
                    for name, entry in results[corner.name].items()
                },
            }
            for corner in corners
        },
        "pn_ratio": ratios,
    }
    path = out / "units.json"
    path.write_text(json.dumps(report, indent=2) + "\n")
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
