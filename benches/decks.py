# ==============================================================================
# decks.py    project decks run by the command benches
# ==============================================================================

import pathlib
import re

from benches import spice

BENCHES = pathlib.Path(__file__).resolve().parent
FIGURE  = re.compile(rf"(?m)^([a-z][a-z0-9_]*) = ({spice.NUMBER})$")


def body(path, kit=()):
    """Netlist and control lines of a deck, with the kit cells that it uses.

    The title line and the closing .end are dropped, because spice.run
    writes its own around the corner's header and netlist.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path}: no such deck")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise spice.SimulationError(f"{path.name} has no title line")
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return "\n".join([spice.kit_cell(cell) for cell in kit] + lines[1:])


def figures(text):
    """Each 'name = number' line that a deck echoed, in order; none is an error."""
    found = FIGURE.findall(text)
    if not found:
        raise spice.SimulationError("the deck printed no figure")
    return found
