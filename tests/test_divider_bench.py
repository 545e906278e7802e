# ==============================================================================
# test_divider_bench.py    count, delay and runt figures of the divider bench
# ==============================================================================

import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import decks, divider                # noqa: E402
from model.measure import MeasureError            # noqa: E402

CASES  = pathlib.Path(__file__).resolve().parent / "cases"
VDD    = 1.8
PERIOD = 1e-9
PREFIX = "top_"


# ------------------------------------------------------------------------------
# Synthetic divider chain
# ------------------------------------------------------------------------------

def waveform(grid, events, start, ramp=PERIOD / 10):
    """A level that starts at start and ramps to each (time, level) event."""
    times, levels, level = [0.0], [start], start
    for time, new in sorted(events):
        times += [time - ramp / 2, time + ramp / 2]
        levels += [level, new]
        level = new
    times.append(grid[-1] + PERIOD)
    levels.append(level)
    return np.interp(grid, times, levels)


def chain(release=12.3, changes=((52.3, 4), (72.3, 8)), first=8, stop=96,
          clock_delay=0.1e-9, half_delay=0.1e-9, fb_delay=0.3e-9,
          drop=None, glitch=None, late_start=0, halt=None, lag=0.0, prefix=PREFIX):
    """Waveforms of an ideal chain with the bench's timeline, in input periods.

    lag delays the moment at which each reload samples M, in input periods.
    halt stops fb after that many rises.
    """
    grid = np.arange(0, stop * PERIOD, PERIOD / 20)
    cycles = np.arange(stop)
    table = {"time": grid}
    table[f"v({prefix}p1)"] = waveform(grid, [(k * PERIOD, 1.25) for k in cycles]
                                       + [((k + 0.5) * PERIOD, 0.0) for k in cycles], 0.0)
    clock = cycles * PERIOD + clock_delay
    table[f"v({prefix}clk)"] = waveform(grid, [(t, VDD) for t in clock]
                                        + [(t + PERIOD / 2, 0.0) for t in clock], 0.0)

    toggles = clock[clock > release * PERIOD] + half_delay
    half_rises = toggles[0::2]
    table[f"v({prefix}half)"] = waveform(grid, [(t, VDD) for t in half_rises]
                                         + [(t, 0.0) for t in toggles[1::2]], 0.0)
    table["v(reset)"] = waveform(grid, [(release * PERIOD, 0.0)], VDD)

    def modulus(time):
        m = first
        for moment, new in changes:
            if time >= moment * PERIOD:
                m = new
        return m

    for bit in range(4):
        events = [(moment * PERIOD, VDD * ((m % 16) >> bit & 1)) for moment, m in changes]
        table[f"v(ndiv{bit})"] = waveform(grid, events, VDD * ((first % 16) >> bit & 1))

    # fb rises on the M-th counter clock and falls two clocks later; each reload samples M
    rises, falls = [], [half_rises[2] + fb_delay]
    index = first - 1 + late_start
    while index + 2 < half_rises.size:
        rises.append(half_rises[index] + fb_delay)
        falls.append(half_rises[index + 2] + fb_delay)
        index += modulus(half_rises[index + 1] + lag * PERIOD)
    if halt is not None:
        rises, falls = rises[:halt], falls[:halt + 1]
    if drop is not None:
        del rises[drop]
        del falls[drop + 1]
    events = [(t, VDD) for t in rises] + [(t, 0.0) for t in falls]
    if glitch is not None:
        events += [(glitch * PERIOD, VDD), ((glitch + 1) * PERIOD, 0.0)]
    table[f"v({prefix}fb)"] = waveform(grid, events, VDD)
    return table


def fb_rises(table, prefix=PREFIX):
    return divider.edges(table["time"], table[f"v({prefix}fb)"]) / PERIOD


def write(path, table):
    names = list(table)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")


def write_runs(folder, **first):
    """Both run files, the first with the given faults and the second clean."""
    for (name, prefix), options in zip(divider.RUNS.items(), (first, {})):
        write(folder / name, chain(prefix=prefix, **options))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_chain_follows_the_timeline():
    rises = fb_rises(chain())
    assert np.round(np.diff(rises)).tolist() == [16, 16, 8, 8, 16]


def test_exact_chain_has_no_errors():
    errors, delay, runts, reset_error = divider.run_figures(chain(), VDD, PREFIX)
    assert (errors, runts, reset_error) == (0, 0, 0)
    assert delay == pytest.approx(0.4e-9, abs=2e-12)


@pytest.mark.parametrize("drop, lost, runt", [(1, 16, 1), (3, 8, 0)])
def test_dropped_fb_pulse_counts_the_cycles_lost(drop, lost, runt):
    # An M = 8 pulse missing leaves a 32-cycle period and an M = 4 pulse a
    # 16-cycle one, which is a whole modulus and so no runt.
    errors, _, runts, _ = divider.run_figures(chain(drop=drop), VDD, PREFIX)
    assert errors == lost
    assert runts == runt


def test_glitch_splits_a_period():
    # a one-cycle pulse 5 periods into a 16-period cycle gives 5 and 11 cycles
    late = fb_rises(chain())[-2]
    errors, _, runts, _ = divider.run_figures(chain(glitch=late + 5), VDD, PREFIX)
    assert (errors, runts) == (11 + 5, 2)


def test_fb_that_stops_is_counted():
    # fb stops after its fourth rise at 67.5 periods, which leaves 28 input
    # cycles after it against the 8 that M = 4 allows
    errors, _, _, _ = divider.run_figures(chain(halt=4), VDD, PREFIX)
    assert errors == 28 - 8


def test_modulus_taken_late_is_a_miscount():
    # A reload that samples M 8 periods late takes M = 4 one cycle early, at
    # 43.5 periods. That period and the next, which starts before the change,
    # each lose 8 cycles, and the period from 67.5 gains 8.
    errors, _, runts, _ = divider.run_figures(chain(lag=8), VDD, PREFIX)
    assert errors == 8 + 8 + 8
    assert runts == 0


def test_first_edge_one_clock_late():
    _, _, _, reset_error = divider.run_figures(chain(late_start=1), VDD, PREFIX)
    assert reset_error == 1


def test_short_high_time_is_a_runt():
    rises = np.array([10.0, 26.0, 42.0]) * PERIOD
    inputs = np.arange(60) * PERIOD
    assert divider.runts(inputs, rises, rises + 4 * PERIOD) == 0
    assert divider.runts(inputs, rises, rises + 2 * PERIOD) == 2
    assert divider.runts(inputs, rises, rises + 14 * PERIOD) == 2


def test_clock_to_fb_is_worst_of_both_runs(tmp_path):
    for order in ((0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)):
        for (name, prefix), delay in zip(divider.RUNS.items(), order):
            write(tmp_path / name, chain(fb_delay=delay, prefix=prefix))
        values = divider.figures(tmp_path, VDD)
        assert values["clk_to_fb_ps"] == pytest.approx(700.0, abs=2.0)
        assert values["count_errors"] == 0


def test_errors_add_over_runs(tmp_path):
    for (name, prefix), drop in zip(divider.RUNS.items(), (1, 3)):
        write(tmp_path / name, chain(drop=drop, prefix=prefix))
    assert divider.figures(tmp_path, VDD)["count_errors"] == 16 + 8


def test_each_run_is_read_by_its_own_nets(tmp_path):
    write_runs(tmp_path, drop=1)
    assert divider.figures(tmp_path, VDD)["count_errors"] == 16


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        divider.figures(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    write_runs(tmp_path)
    name = next(iter(divider.RUNS))
    (tmp_path / name).write_text((CASES / "divider_garbled.txt").read_text())
    with pytest.raises(MeasureError, match="not numeric"):
        divider.figures(tmp_path, VDD)


def test_missing_column_fails():
    table = chain()
    del table[f"v({PREFIX}fb)"]
    with pytest.raises(MeasureError, match=r"v\(top_fb\) is missing"):
        divider.run_figures(table, VDD, PREFIX)


def test_wrong_prefix_fails():
    with pytest.raises(MeasureError, match=r"v\(bottom_p1\) is missing"):
        divider.run_figures(chain(), VDD, "bottom_")


def test_stuck_fb_fails():
    table = chain()
    table[f"v({PREFIX}fb)"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasureError, match="fb never rises"):
        divider.run_figures(table, VDD, PREFIX)


def test_run_without_second_modulus_fails():
    with pytest.raises(MeasureError, match=r"no stretch at M = \[4\]"):
        divider.run_figures(chain(changes=()), VDD, PREFIX)


def test_run_without_change_back_fails():
    with pytest.raises(MeasureError, match="no change back"):
        divider.run_figures(chain(changes=((52.3, 4),)), VDD, PREFIX)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["bottom", "top"])
def test_each_deck_writes_the_columns_its_run_is_read_by(monkeypatch, name):
    monkeypatch.setattr(decks.spice, "kit_cell", lambda cell: f".subckt {cell} A VGND VNB VPB VPWR Y\n.ends")
    body = decks.body(divider.BENCHES / f"divider_{name}.sp", divider.KIT)
    written = re.search(rf"(?m)^wrdata divider_{name}\.txt (.*)$", body)
    assert written, f"the {name} deck writes no divider_{name}.txt"
    assert written[1].split() == list(divider.columns(f"{name}_")[1:])


def test_each_chain_runs_alone():
    bottom = (divider.BENCHES / "divider_bottom.sp").read_text()
    top = (divider.BENCHES / "divider_top.sp").read_text()
    assert not re.search(r"(?m)^X(ring|regulator|bias|top_)", bottom)
    assert not re.search(r"(?m)^(Vslow|Xbottom_)", top)
