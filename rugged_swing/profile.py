# Characterisation profile
import argparse
import collections
import json
import pathlib
import re
import statistics
import sys

import numpy as np

from . import characterize, kit, kit_char, sequential, spice, survey
from .characterize import CharError

IDLE_SHARE = 0.01  # a timepoint is idle when every saved voltage lies this close to a rail and holds still
LOAD_RUNS = 3  # runs of a deck that only loads the models, for the model-loading time
BEND_LINE = re.compile(r"(\d+) input and (\d+) load points added at bends")
ROUNDS_LINE = re.compile(r"(\w+) found in (\d+) rounds")


class ProfileError(Exception):
    pass


def idle_points(waves, vdd):
    """Timepoints at which no saved voltage is switching: each is within 1% of VDD of a rail and no sample
    around it moves by more than that."""
    voltages = [values for name, values in waves.items() if name.startswith("v(")]
    if not voltages:
        raise ProfileError("a waveform file holds no voltage")
    idle = np.ones(len(waves["time"]), dtype=bool)
    for values in voltages:
        at_rail = (np.abs(values) <= IDLE_SHARE * vdd) | (np.abs(values - vdd) <= IDLE_SHARE * vdd)
        still = np.ones_like(at_rail)
        moved = np.abs(np.diff(values)) > IDLE_SHARE * vdd
        still[1:] &= ~moved
        still[:-1] &= ~moved
        idle &= at_rail & still
    return int(idle.sum())


def kind_of_run(name):
    """The kind of an ngspice run from its deck name: sizing, table, probe, leakage, pins or a constraint."""
    if name.startswith("sizing"):
        return "sizing"

    # test the constraints first, because clock_high_3 starts as a clock table run does
    for kind in sequential.KINDS:
        if name.startswith(kind + "_"):
            return "constraints"
    if name.startswith("tables") or name.startswith("clock") or name.startswith("async"):
        return "delay tables"
    return name.rstrip("_0123456789")


def model_loading(corner, folder, gmin):
    """CPU seconds of one ngspice process that loads the corner's models, solves one point and stops."""
    lines = [f"Model loading at {corner.name}"] + spice.corner_header(corner.process, corner.temp, gmin=gmin)
    lines += ["vdd vdd 0 0.5", "rload vdd 0 1e6", ".control", "set num_threads=1", "op", ".endc", ".end"]
    seconds = [spice.run_timed("\n".join(lines) + "\n", folder, "models")[1] for _ in range(LOAD_RUNS)]
    return statistics.median(seconds)


def profile_job(cell_name, corner_name, folder, extracted="build/extracted", lef="build/lef",
                survey_path="build/survey/kit_drivers.json", gmin=1e-16):
    """Run one cell at one corner as its characteriser does and record every ngspice run and waveform."""
    corner = spice.corner(corner_name)
    folder = pathlib.Path(folder)
    runs, waveforms, messages = [], [], []

    # wrap the ngspice runner and the waveform reader for the length of this job
    original_run, original_read = spice.run_timed, characterize.read_raw

    def timed(deck_text, run_folder, name):
        output, seconds = original_run(deck_text, run_folder, name)
        transients = deck_text.count("\ntran ")
        runs.append({"name": name, "kind": kind_of_run(name), "cpu_s": seconds, "transients": transients})
        return output, seconds

    def read(path):
        waves = original_read(path)
        waveforms.append({"run": runs[-1]["name"] if runs else "", "points": len(waves["time"]),
                          "idle": idle_points(waves, corner.vdd)})
        return waves

    def log(text, error=False):
        messages.append(text)
        print(f"profile: {text}", flush=True)

    spice.run_timed, characterize.read_raw, sequential.read_raw = timed, read, read
    try:
        loading = model_loading(corner, folder / "models", gmin)
        driver = survey.slowest_transition(survey_path, corner.name)
        unit_load = characterize.unit_loads([corner], folder, gmin)[corner.name]
        runs.clear()
        if cell_name.startswith("sky130_fd_sc_hd__"):
            cell = kit.kit_cells([cell_name], extracted)[0]
            result = kit_char.job(cell, corner, driver, unit_load, folder / "job", gmin, log)
        else:
            cell = characterize.rulv_cell(cell_name, extracted, lef)
            result = characterize.characterize(cell, corner, driver, unit_load, folder / "job", gmin, log)
    finally:
        spice.run_timed, characterize.read_raw, sequential.read_raw = original_run, original_read, original_read
    return summarise(cell_name, corner_name, result, runs, waveforms, messages, loading)


def summarise(cell_name, corner_name, result, runs, waveforms, messages, loading):
    kinds = collections.OrderedDict()
    for run in runs:
        entry = kinds.setdefault(run["kind"], {"runs": 0, "cpu_s": 0.0, "transients": 0, "points": 0, "idle": 0})
        entry["runs"] += 1
        entry["cpu_s"] += run["cpu_s"]
        entry["transients"] += run["transients"]
    kind_of = {run["name"]: run["kind"] for run in runs}
    for wave in waveforms:
        entry = kinds[kind_of[wave["run"]]]
        entry["points"] += wave["points"]
        entry["idle"] += wave["idle"]
    bends = [tuple(map(int, match.groups())) for match in map(BEND_LINE.search, messages) if match]
    rounds = {match.group(1): int(match.group(2)) for match in map(ROUNDS_LINE.search, messages) if match}
    total = sum(run["cpu_s"] for run in runs)
    return {
        "cell": cell_name,
        "corner": corner_name,
        "cpu_s": total,
        "processes": len(runs),
        "model_loading_cpu_s": loading * len(runs),
        "transients": sum(run["transients"] for run in runs),
        "timepoints": sum(wave["points"] for wave in waveforms),
        "idle_timepoints": sum(wave["idle"] for wave in waveforms),
        "kinds": kinds,
        "bend_points": [sum(pair) for pair in bends],
        "search_rounds": rounds,
        "table": [len(result["index_transition_s"]), len(result["index_load_f"])],
    }


def report(profile):
    """Print the profile of one job as a table."""
    print(f"\n{profile['cell']} at {profile['corner']}: {profile['cpu_s']:.1f} CPU-s in {profile['processes']}"
          f" ngspice runs, about {profile['model_loading_cpu_s']:.1f} CPU-s of it loading models")
    print(f"{'run kind':16s} {'runs':>5s} {'CPU-s':>8s} {'CPU-s/run':>10s} {'transients':>11s}"
          f" {'points/tran':>12s} {'idle':>6s}")
    for kind, entry in profile["kinds"].items():
        per_run = entry["cpu_s"] / entry["runs"]
        per_tran = entry["points"] / entry["transients"] if entry["transients"] else 0
        idle = entry["idle"] / entry["points"] if entry["points"] else 0
        print(f"{kind:16s} {entry['runs']:5d} {entry['cpu_s']:8.1f} {per_run:10.2f} {entry['transients']:11d}"
              f" {per_tran:12.0f} {idle:6.0%}")
    print(f"points added at bends, by table run: {profile['bend_points'] or 'none'}")
    if profile["search_rounds"]:
        print("constraint search rounds: " + ", ".join(f"{kind} {count}" for kind, count in
                                                        profile["search_rounds"].items()))
    print(f"final table {profile['table'][0]} x {profile['table'][1]}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rugged_swing.profile",
                                     description="CPU profile of one cell at one corner of the characterisation")
    parser.add_argument("jobs", nargs="+", help="CELL:CORNER pairs")
    parser.add_argument("--out", default="build/profile")
    parser.add_argument("--gmin", type=float, default=1e-16)
    arguments = parser.parse_args(argv)
    out = pathlib.Path(arguments.out)
    profiles = []
    for job in arguments.jobs:
        cell, _, corner = job.partition(":")
        try:
            profiles.append(profile_job(cell, corner, out / corner / cell, gmin=arguments.gmin))
        except (CharError, ProfileError, spice.SpiceError, survey.SurveyError) as error:
            print(f"profile: {job}: {error}", file=sys.stderr)
            return 1
        report(profiles[-1])
    out.mkdir(parents=True, exist_ok=True)
    (out / "profile.json").write_text(json.dumps(profiles, indent=1) + "\n")
    print(f"profile: wrote {out / 'profile.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
