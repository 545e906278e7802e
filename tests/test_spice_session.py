# ==============================================================================
# test_spice_session.py    held ngspice runs and exact alter values
# ==============================================================================

import pathlib
import re
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                         # noqa: E402
from benches.spice import SimulationError         # noqa: E402

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

RC = """V1 a 0 pulse(0 1 0 10p 10p 0.3n 0.7n)
R1 a b 1k
C1 b 0 0.2p
R2 b c 2k
C2 c 0 0.1p
.control
set wr_singlescale
set wr_vecnames
{commands}
.endc"""
TRAN  = "tran 1p 5n 0 20p"
WRITE = "wrdata waves.dat v(b) v(c)"


@pytest.fixture
def corner(tmp_path):
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    return {"dir": tmp_path, "corner": "tt", "header": str(tmp_path / "header.spice"),
            "netlist": str(tmp_path / "cells.spice")}


# ------------------------------------------------------------------------------
# Alter values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, written", [("1.13205", "113205e-5"), ("0.95000", "95000e-5"), ("1.8", "18e-1"),
                                           ("0", "0"), ("1.62", "162e-2"), ("12", "12")])
def test_literal_is_the_integer_form(text, written):
    assert spice.literal(text) == written


@pytest.mark.parametrize("text", ["", ".", "-1.2", "1e-3", "1.2.3", "1.2V", "abc"])
def test_literal_of_a_garbled_number_fails(text):
    with pytest.raises(SimulationError):
        spice.literal(text)


@needs_ngspice
def test_alter_sets_the_netlist_value(corner):
    values = ["1.00108", "1.13205", "1.16500", "1.49999", "0.60059", "1.8", "1.62", "1.98", "0"]
    body = [f"V{index} n{index} 0 {value}\nR{index} n{index} 0 1k" for index, value in enumerate(values)]
    body.append("Vcontrol ncontrol 0 1\nRcontrol ncontrol 0 1k")
    checks = []
    for name, value in [(str(index), spice.literal(value)) for index, value in enumerate(values)] + [("control", "2")]:
        checks += [f"let before = @v{name}[dc]", f"alter v{name} dc={value}",
                   f"if @v{name}[dc] ne before", f"echo moved {name}", "end"]
    session = spice.Session(corner, "values", "\n".join(body) + "\n.control\n.endc")
    try:
        text = session.send("op", *checks)
    finally:
        session.close()
    assert re.findall(r"(?m)^moved (\w+)", text) == ["control"]


# ------------------------------------------------------------------------------
# Held runs
# ------------------------------------------------------------------------------

@needs_ngspice
def test_held_run_matches_a_run_straight_through(corner):
    spice.run(corner, "straight", RC.format(commands=f"{TRAN}\n{WRITE}"), stop=5e-9)
    straight = (corner["dir"] / "waves.dat").read_text()
    (corner["dir"] / "waves.dat").unlink()

    session = spice.Session(corner, "held", RC.format(commands=""))
    try:
        session.send("stop after 100", TRAN, "delete all")
        first = session.value("time[length(time)-1]")
        session.send("step 37")
        second = session.value("time[length(time)-1]")
        session.send(WRITE)
        part = (corner["dir"] / "waves.dat").read_text()
        session.send("resume", stop=5e-9)
        session.send(WRITE)
        held = (corner["dir"] / "waves.dat").read_text()
    finally:
        session.close()

    assert 0 < first < second < 5e-9
    assert len(part.splitlines()) == 100 + 37 + 1
    assert straight.startswith(part)
    assert held == straight


@needs_ngspice
def test_rerun_after_alter_matches_a_fresh_deck(corner):
    spice.run(corner, "fresh", RC.replace("R2 b c 2k", "R2 b c 3k").format(commands=f"{TRAN}\n{WRITE}"))
    fresh = (corner["dir"] / "waves.dat").read_text()
    session = spice.Session(corner, "again", RC.format(commands=""))
    try:
        session.send(TRAN, "alter r2 3k", TRAN, WRITE)
        again = (corner["dir"] / "waves.dat").read_text()
    finally:
        session.close()
    assert again == fresh


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

@needs_ngspice
@pytest.mark.parametrize("command", ["alter vnone dc=1", "wrdata waves.dat v(nosuch)", "frobnicate"])
def test_a_failed_command_raises(corner, command):
    session = spice.Session(corner, "failing", RC.format(commands=""))
    try:
        with pytest.raises(SimulationError):
            session.send(command)
        with pytest.raises(SimulationError):
            session.value("nosuchvector")
    finally:
        session.close()
    assert session.process.returncode is not None
    assert command in (corner["dir"] / "failing.log").read_text()


@needs_ngspice
def test_a_broken_deck_fails_and_quits(corner):
    with pytest.raises(SimulationError):
        spice.Session(corner, "broken", "X1 a b nosuchcell\n.control\n.endc")


@needs_ngspice
def test_ngspice_gone_raises(corner):
    session = spice.Session(corner, "gone", RC.format(commands=""))
    session.close()
    with pytest.raises(SimulationError):
        session.send(TRAN)
