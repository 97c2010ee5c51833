# Hysteresis bench run by the project
import pathlib

from . import bench_deck, hysteresis, spice
from .bench_deck import BenchError


def compose(netlist_text, corner, deck_path):
    """The bench deck with the corner's models, the cell and the corner's supply."""
    return bench_deck.compose([netlist_text], corner, deck_path)


def measure(netlist, deck_path, corner, folder):
    """The bench's figures at one corner, from a run in a folder of its own."""
    text = bench_deck.netlist_text(netlist)
    run_folder = pathlib.Path(folder) / corner.name
    run_folder.mkdir(parents=True, exist_ok=True)

    # clear old sweeps, so that a run that writes none fails
    for name in (hysteresis.FROM_VGND, hysteresis.FROM_VPWR):
        (run_folder / name).unlink(missing_ok=True)
    spice.run(compose(text, corner, deck_path), run_folder, "bench")
    return hysteresis.read_figures(run_folder)
