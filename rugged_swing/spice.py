# ngspice helpers
import dataclasses
import math
import os
import pathlib
import re
import subprocess

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

MODEL_FILES = (
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
    "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
)

# At harvester-slow an edge moves well under 1e-15 C, and with the default chgtol and trtol
# transitions came out 10% to 25% slow against a run with a hundred times finer steps.
CHGTOL = 1e-18
TRTOL = 1

FAILURE = re.compile(r"^\s*error\b|simulation interrupted|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)
NUMBER_LINE = r"^\s*{name}\s*=\s*(\S+)"


class SpiceError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = (
    Corner("harvester-typ", "tt", 0.50, 25.0),
    Corner("harvester-slow", "ss", 0.40, 25.0),
    Corner("harvester-fast", "ff", 0.55, 100.0),
)


def corner(name):
    for candidate in CORNERS:
        if candidate.name == name:
            return candidate
    raise SpiceError(f"unknown corner {name!r} (known: {', '.join(c.name for c in CORNERS)})")


def combined_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, so the SKY130 models cannot be found")
    return pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"


def corner_header(process, temp, gmin=1e-16, abstol=1e-18):
    if process not in PROCESSES:
        raise SpiceError(f"unknown process {process!r} (known: {', '.join(PROCESSES)})")
    folder = combined_folder()

    # include the model files directly, because loading them through .lib takes many times longer
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for pattern in MODEL_FILES:
        path = folder / pattern.format(process=process)
        if not path.is_file():
            raise SpiceError(f"model file {path} is missing")
        lines.append(f".include {path}")

    lines.append(f".temp {temp:g}")
    lines.append(f".option gmin={gmin:g} abstol={abstol:g}")

    # tighten the time step, because the default chgtol of 1e-14 C exceeds a whole edge's charge here
    lines.append(f".option chgtol={CHGTOL:g} trtol={TRTOL:g}")
    return lines


def run(deck_text, folder, name):
    return run_timed(deck_text, folder, name)[0]


def run_timed(deck_text, folder, name):
    """Run a deck and return ngspice's output with the CPU seconds that it used."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)

    # keep ngspice on one thread so that parallel corners share the cores fairly; it takes its
    # thread count from a start-up file, not from OMP_NUM_THREADS
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    out_path, error_path = folder / f"{name}.out", folder / f"{name}.err"
    with open(out_path, "w") as out_file, open(error_path, "w") as error_file:
        try:
            process = subprocess.Popen(
                ["ngspice", "-b", deck.name], cwd=folder, env=environment, stdout=out_file, stderr=error_file
            )
        except FileNotFoundError as error:
            raise SpiceError("ngspice is not on PATH") from error

        # reap the process here, because its rusage is its own CPU time
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    result = subprocess.CompletedProcess(process.args, process.returncode, out_path.read_text(), error_path.read_text())
    out_path.unlink()
    error_path.unlink()
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)

    # a failed run still carries its CPU time, for a caller that runs part of it again
    if result.returncode != 0:
        error = SpiceError(f"{deck}: ngspice exited with {result.returncode}: {first_failure(result)}")
        error.seconds = seconds
        raise error
    failure = FAILURE.search(result.stdout) or FAILURE.search(result.stderr)
    if failure:
        error = SpiceError(f"{deck}: ngspice reported a failure: {first_failure(result)}")
        error.seconds = seconds
        raise error
    if not result.stdout.strip():
        raise SpiceError(f"{deck}: ngspice printed nothing")
    return result.stdout, seconds


def first_failure(result):
    for text in (result.stderr, result.stdout):
        match = FAILURE.search(text)
        if match:
            start = text.rfind("\n", 0, match.start()) + 1
            end = text.find("\n", match.end())
            return text[start:end if end >= 0 else None].strip()
    return "no error line printed"


def parse_values(text, names):
    values = {}
    for name in names:
        match = re.search(NUMBER_LINE.format(name=re.escape(name)), text, re.IGNORECASE | re.MULTILINE)
        if not match:
            raise SpiceError(f"no value for {name} in the ngspice output")
        try:
            value = float(match.group(1))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SpiceError(f"value of {name} is not a number: {match.group(1)!r}")
        values[name] = value
    return values


def read_columns(path, count, error=SpiceError, what="data file"):
    """The rows of a wrdata file, each of count finite numbers, or error naming the first bad line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise error(f"{path}: no such {what}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise error(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: expected {count} finite columns, found {line.strip()!r}")
        rows.append(values)
    return rows
