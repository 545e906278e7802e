# ==============================================================================
# test_divider_bench.py    count, delay and runt figures of the divider bench
# ==============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import divider                       # noqa: E402
from model.measure import MeasureError            # noqa: E402

CASES  = pathlib.Path(__file__).resolve().parent / "cases"
VDD    = 1.8
PERIOD = 1e-9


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


def chain(release=12.3, changes=((1124, 4), (1672, 8)), first=8, stop=1740,
          clock_delay=0.1e-9, half_delay=0.1e-9, fb_delay=0.3e-9,
          drop=None, glitch=None, late_start=0):
    """Waveforms of an ideal chain with the bench's timeline, in input periods."""
    grid = np.arange(0, stop * PERIOD, PERIOD / 20)
    cycles = np.arange(stop)
    table = {"time": grid}
    table["v(p1)"] = waveform(grid, [(k * PERIOD, 1.25) for k in cycles]
                              + [((k + 0.5) * PERIOD, 0.0) for k in cycles], 0.0)
    clock = cycles * PERIOD + clock_delay
    table["v(clk_out)"] = waveform(grid, [(t, VDD) for t in clock] + [(t + PERIOD / 2, 0.0) for t in clock], 0.0)

    toggles = clock[clock > release * PERIOD] + half_delay
    half_rises = toggles[0::2]
    table["v(half)"] = waveform(grid, [(t, VDD) for t in half_rises] + [(t, 0.0) for t in toggles[1::2]], 0.0)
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
        index += modulus(half_rises[index + 1])
    if drop is not None:
        del rises[drop]
        del falls[drop + 1]
    events = [(t, VDD) for t in rises] + [(t, 0.0) for t in falls]
    if glitch is not None:
        events += [(glitch * PERIOD, VDD), ((glitch + 1) * PERIOD, 0.0)]
    table["v(fb)"] = waveform(grid, events, VDD)
    return table


def write(path, table):
    names = list(divider.COLUMNS)
    np.savetxt(path, np.column_stack([table[name] for name in names]), header=" ".join(names), comments="")


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_exact_chain_has_no_errors():
    errors, delay, runts, reset_error = divider.run_figures(chain(), VDD)
    assert (errors, runts, reset_error) == (0, 0, 0)
    assert delay == pytest.approx(0.4e-9, abs=2e-12)


def test_dropped_fb_pulse_counts_edge_and_lost_cycles():
    # one M = 8 pulse missing: 63 edges, and one 32-cycle gap (16 lost)
    errors, _, runts, _ = divider.run_figures(chain(drop=10), VDD)
    assert errors == 1 + 16
    assert runts == 1


def test_glitch_after_change_is_two_runts():
    # a one-cycle pulse 5 periods into a 16-period cycle splits it in two
    table = chain()
    rises = divider.edges(table["time"], table["v(fb)"])
    late = rises[rises > 1700 * PERIOD][0] / PERIOD
    errors, _, runts, _ = divider.run_figures(chain(glitch=late + 5), VDD)
    assert (errors, runts) == (0, 2)


def test_first_edge_one_clock_late():
    _, _, _, reset_error = divider.run_figures(chain(late_start=1), VDD)
    assert reset_error == 1


def test_change_mid_cycle_is_a_runt():
    # a reload that takes the new M one cycle early shortens a cycle to 12 periods
    table = chain()
    rises = divider.edges(table["time"], table["v(fb)"])
    assert divider.runts(rises, rises + 4 * PERIOD, PERIOD) == 0
    early = np.where(rises > 1100 * PERIOD, rises - 4 * PERIOD, rises)
    assert divider.runts(early, early + 4 * PERIOD, PERIOD) == 1


def test_clock_to_fb_is_worst_of_both_runs(tmp_path):
    for order in ((0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)):
        for name, delay in zip(divider.RUNS, order):
            write(tmp_path / name, chain(fb_delay=delay))
        values = divider.figures(tmp_path, VDD)
        assert values["clk_to_fb_ps"] == pytest.approx(700.0, abs=2.0)
        assert values["count_errors"] == 0


def test_errors_add_over_runs(tmp_path):
    write(tmp_path / divider.RUNS[0], chain(drop=10))
    write(tmp_path / divider.RUNS[1], chain(drop=80))
    # the second drop is an M = 4 pulse: one edge and 8 cycles
    assert divider.figures(tmp_path, VDD)["count_errors"] == 17 + 9


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        divider.figures(tmp_path, VDD)


def test_garbled_file_fails(tmp_path):
    (tmp_path / divider.RUNS[0]).write_text((CASES / "divider_garbled.txt").read_text())
    with pytest.raises(MeasureError, match="not numeric"):
        divider.figures(tmp_path, VDD)


def test_missing_column_fails():
    table = chain()
    del table["v(fb)"]
    with pytest.raises(MeasureError, match="v\\(fb\\) is missing"):
        divider.run_figures(table, VDD)


def test_stuck_fb_fails():
    table = chain()
    table["v(fb)"] = np.full_like(table["time"], VDD)
    with pytest.raises(MeasureError, match="fb never rises"):
        divider.run_figures(table, VDD)


def test_run_without_second_modulus_fails():
    with pytest.raises(MeasureError, match="no stretch at M = \\[4\\]"):
        divider.run_figures(chain(changes=()), VDD)
