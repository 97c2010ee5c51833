# Hysteresis bench run by the project
import pathlib

from . import hysteresis, spice


class BenchError(Exception):
    pass


def compose(netlist_text, corner, deck_path):
    """The bench deck with the corner's models, the cell and the corner's supply."""
    lines = pathlib.Path(deck_path).read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck_path}: empty deck")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([f"{lines[0]} at {corner.name}", *spice.corner_header(corner.process, corner.temp),
                      netlist_text, *body, f".param vdd={corner.vdd:g}", ".end", ""])


def measure(netlist, deck_path, corner, folder):
    """The bench's figures at one corner, from a run in a folder of its own."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no such netlist")
    run_folder = pathlib.Path(folder) / corner.name
    run_folder.mkdir(parents=True, exist_ok=True)

    # clear old sweeps, so that a run that writes none fails
    for name in (hysteresis.FROM_VGND, hysteresis.FROM_VPWR):
        (run_folder / name).unlink(missing_ok=True)
    spice.run(compose(netlist.read_text(), corner, deck_path), run_folder, "bench")
    return hysteresis.read_figures(run_folder)
