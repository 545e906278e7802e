# ==============================================================================
# spice.py    run ngspice decks for the command benches
# ==============================================================================

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERRORS = re.compile(r"(?im)^(?:error|fatal)\b.*$|^.*(?:singular matrix|timestep too small|no such vector|"
                    r"could not find|unknown subckt|too few nodes|simulation\(s\) aborted).*$")


class SimulationError(RuntimeError):
    pass


def environment():
    """The corner that signoff gives a command bench."""
    names = ("HEADER", "NETLIST", "DIR", "VDD", "CORNER", "TEMP")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SimulationError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    corner = {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}
    corner["vdd"] = float(corner["vdd"])
    corner["temp"] = float(corner["temp"])
    corner["dir"] = pathlib.Path(corner["dir"])
    return corner


def kit_cell(name):
    """One standard cell's subcircuit, read from the PDK at run time."""
    library = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    found = re.search(rf"(?ims)^\.subckt {re.escape(name)}\s.*?^\.ends", library.read_text())
    if not found:
        raise SimulationError(f"{name} is not in {library}")
    return found[0]


def run(corner, name, body):
    """Write NAME.sp with the corner's models and cells, run it, and return its log text."""
    folder = corner["dir"]
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text("\n".join([f"* {name} at {corner['corner']}",
                               f'.include "{corner["header"]}"',
                               f'.include "{corner["netlist"]}"',
                               body, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    faults = ERRORS.findall(text)
    if done.returncode != 0 or faults:
        raise SimulationError(f"{deck}: " + (faults[0] if faults else f"ngspice exit code {done.returncode}"))
    return text


def values(text, names):
    """The last value printed as 'name = number' for each name; a missing one is an error."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*({NUMBER})\b", text)
        if not hits:
            raise SimulationError(f"ngspice printed no value of {name}")
        found[name] = float(hits[-1])
    return found
