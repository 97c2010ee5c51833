# Clock buffer edge bench run by the project
import pathlib

from . import edge, spice
from .bench_deck import BenchError, compose, netlist_text


def run_texts(netlist_texts, deck_path, corner, folder):
    """Run the bench at one corner in a folder of its own and return the ngspice CPU seconds."""
    run_folder = pathlib.Path(folder)
    run_folder.mkdir(parents=True, exist_ok=True)

    # clear an old waveform, so that a run that writes none fails
    (run_folder / edge.WAVE).unlink(missing_ok=True)
    return spice.run_timed(compose(netlist_texts, corner, deck_path), run_folder, "bench")[1]


def measure_texts(netlist_texts, deck_path, corner, folder):
    """The bench's figures at one corner, read as the post script reads them, with the ngspice CPU seconds."""
    seconds = run_texts(netlist_texts, deck_path, corner, folder)
    return edge.read_figures(folder), seconds


def measure(netlists, deck_path, corner, folder):
    """The bench's figures at one corner on the given netlist files, run in folder/CORNER."""
    texts = [netlist_text(netlist) for netlist in netlists]
    return measure_texts(texts, deck_path, corner, pathlib.Path(folder) / corner.name)[0]
