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
UNKNOWN = re.compile(r"(?im)^.*no such command.*$")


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


def write_deck(corner, name, body):
    """NAME.sp in the corner's folder, with the corner's models and cells included."""
    deck = corner["dir"] / f"{name}.sp"
    deck.write_text("\n".join([f"* {name} at {corner['corner']}",
                               f'.include "{corner["header"]}"',
                               f'.include "{corner["netlist"]}"',
                               body, ".end", ""]))
    return deck


def run(corner, name, body, stop=None):
    """Write NAME.sp with the corner's models and cells, run it, and return its log text.

    stop is the transient's end time, or the end times of its transients, given
    where finished_at may excuse a last-step failure.
    """
    folder = corner["dir"]
    deck = write_deck(corner, name, body)
    log = folder / f"{name}.log"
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


# ------------------------------------------------------------------------------
# Interactive runs
# ------------------------------------------------------------------------------

def literal(text):
    """A deck number written so that alter sets exactly the value the netlist parser gives it.

    The netlist parser reads 1.13205 as 113205 times 10^-5, while alter's own
    parser reads some such values (1.00108, for one) a unit in the last place
    away. Both read the integer form 113205e-5 alike.
    """
    found = re.fullmatch(r"(\d*)\.?(\d*)", text)
    if not found or not any(found.groups()):
        raise SimulationError(f"{text!r} is not a plain decimal number")
    whole, fraction = found.groups()
    digits = (whole + fraction).lstrip("0") or "0"
    return f"{digits}e-{len(fraction)}" if fraction else digits


class Session:
    """ngspice held open on one deck and fed commands through a pipe.

    A transient stopped by 'stop after' or 'step' and then resumed gives the
    same points as one run straight through, so a bench can look at a run
    part way and go on only if it needs more. Each batch of commands ends in
    an echoed marker, and its reply is what ngspice printed before it.
    """

    def __init__(self, corner, name, body):
        self.deck = write_deck(corner, name, body)
        self.log = corner["dir"] / f"{name}.log"
        self.replies = []
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=corner["dir"],
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        # a pager would wait for a key that never comes
        try:
            self.send("set nomoremode")
        except SimulationError:
            self.close()
            raise

    def send(self, *commands, stop=None):
        """Run commands and return what ngspice printed; an error in it raises SimulationError.

        stop is given as for run() where the commands finish a transient.
        """
        marker = f"reply{len(self.replies) + 1}done"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in (*commands, f"echo {marker}")).encode())
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise SimulationError(f"{self.deck}: ngspice has ended") from None

        pattern = re.compile(rb"(?m)^" + marker.encode() + rb"\r?$")
        reply = b""
        while not pattern.search(reply):
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.replies.append(reply.decode(errors="replace"))
                self.write_log()
                raise SimulationError(f"{self.deck}: ngspice ended before it finished {' / '.join(commands)}")
            reply += chunk
        text = reply.decode(errors="replace")
        self.replies.append(text)
        self.write_log()

        faults = UNKNOWN.findall(text)
        if faults:
            raise SimulationError(f"{self.deck}: {faults[0]}")
        faults = ERRORS.findall(text)
        if faults and finished_at(text, stop):
            print(f"note: {self.deck.name}: ngspice failed a step at the final time of a transient, "
                  f"after its last point", file=sys.stderr)
        elif faults:
            raise SimulationError(f"{self.deck}: {faults[0]}")
        return text

    def value(self, expression):
        """A number that ngspice prints for an expression."""
        text = self.send(f"print {expression}")
        found = re.search(rf"(?m)^\s*{re.escape(expression)}\s*=\s*({NUMBER})\s*$", text)
        if not found:
            raise SimulationError(f"{self.deck}: ngspice printed no value of {expression}")
        return float(found[1])

    def close(self):
        """Quit ngspice, or kill it if it does not quit."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
            except (BrokenPipeError, ValueError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        if not self.process.stdout.closed:
            self.replies.append(self.process.stdout.read().decode(errors="replace"))
            self.process.stdout.close()
        self.write_log()

    def write_log(self):
        self.log.write_text("".join(self.replies))
