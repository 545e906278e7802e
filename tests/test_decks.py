# ==============================================================================
# test_decks.py    project decks run by the command benches
# ==============================================================================

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import decks, spice                  # noqa: E402


def fake_cell(cell):
    return f".subckt {cell} A Y\n.ends {cell}"


# ------------------------------------------------------------------------------
# Deck bodies
# ------------------------------------------------------------------------------

def test_body_drops_title_and_end_and_adds_kit_cells(monkeypatch, tmp_path):
    monkeypatch.setattr(decks.spice, "kit_cell", fake_cell)
    deck = tmp_path / "bench.sp"
    deck.write_text("* a bench\nVdd vdd 0 1.8\n.control\nop\n.endc\n\n.end\n\n")
    body = decks.body(deck, ["inv_a", "inv_b"])
    assert body.splitlines() == [".subckt inv_a A Y", ".ends inv_a", ".subckt inv_b A Y", ".ends inv_b",
                                 "Vdd vdd 0 1.8", ".control", "op", ".endc"]


def test_deck_without_title_fails(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Vdd vdd 0 1.8\n.end\n")
    with pytest.raises(spice.SimulationError, match="no title line"):
        decks.body(deck)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no such deck"):
        decks.body(tmp_path / "absent.sp")


# ------------------------------------------------------------------------------
# Echoed figures
# ------------------------------------------------------------------------------

def test_figures_are_the_echoed_lines_in_order():
    text = ("bw                  =  7.72812e+07\n"
            "pm_deg_b0_low = 65.2228\n"
            "rail 1.8 V: levels 0.9 1.1 1.3 V\n"
            "bw_mhz = 77.2812\n"
            "psrr_db = -1.5e+01\n")
    assert decks.figures(text) == [("pm_deg_b0_low", "65.2228"), ("bw_mhz", "77.2812"), ("psrr_db", "-1.5e+01")]


@pytest.mark.parametrize("text", ["", "bw_mhz = \n", "bw_mhz = fast\n", "error: no such vector bw\n"])
def test_no_figure_fails(text):
    with pytest.raises(spice.SimulationError, match="no figure"):
        decks.figures(text)
