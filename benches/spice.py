# ==============================================================================
# spice.py    run ngspice decks for the command benches
# ==============================================================================

import os
import pathlib
import re
import subprocess
import sys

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


def finished_at(text, stop):
    """True when the only faults are ngspice's step failures at a final time point itself.

    ngspice 45 can accept the point at tstop and then try one more step of about
    1e-23 s, which it reports as a timestep too small at time = tstop. The
    waveform is whole by then, so that message and the batch-mode lines that
    follow it are not a failure. Any other fault still is. stop is the
    transient's end time, or the end times of a deck's transients, and each
    failure must fall on the end time of a transient of its own.
    """
    follow_on = ("Timestep too small", "simulation(s) aborted", "Error: incomplete or empty netlist")
    faults = ERRORS.findall(text)
    ends = [float(end) for end in re.findall(rf"Timestep too small; time = ({NUMBER}),", text)]
    stops = [] if stop is None else [stop] if isinstance(stop, (int, float)) else list(stop)
    for end in ends:
        match = next((index for index, value in enumerate(stops) if abs(end - value) <= 1e-9 * value), None)
        if match is None:
            return False
        del stops[match]
    return bool(ends) and all(any(part in fault for part in follow_on) for fault in faults)


def run(corner, name, body, stop=None):
    """Write NAME.sp with the corner's models and cells, run it, and return its log text.

    stop is the transient's end time, or the end times of its transients, given
    where finished_at may excuse a last-step failure.
    """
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
    if finished_at(text, stop):
        print(f"note: {deck.name}: ngspice failed a step at the final time of a transient, after its last point",
              file=sys.stderr)
    elif done.returncode != 0 or faults:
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
