# Bench decks composed for the project's own runs
import pathlib

from . import spice


class BenchError(Exception):
    pass


def compose(netlist_texts, corner, deck_path):
    """The bench deck with the corner's models, the given cells and the corner's supply."""
    lines = pathlib.Path(deck_path).read_text().splitlines()
    if not lines:
        raise BenchError(f"{deck_path}: empty deck")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join([f"{lines[0]} at {corner.name}", *spice.corner_header(corner.process, corner.temp),
                      *netlist_texts, *body, f".param vdd={corner.vdd:g}", ".end", ""])


def netlist_text(netlist):
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no such netlist")
    return netlist.read_text()
