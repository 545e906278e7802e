# ==============================================================================
# test_loop_bench.py    figures of the transistor loop bench
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import loop                                   # noqa: E402
from model import measure                                  # noqa: E402

VDD    = 1.8
PERIOD = 16e-9
DT     = 20e-12


def square(time, edges, high):
    """Rising edges at the given times, each high for the given time, 40 ps ramps."""
    wave = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / 40e-12 + 0.5, 0, 1)
        fall = np.clip((time - edge - high) / 40e-12 + 0.5, 0, 1)
        wave += rise - fall
    return VDD * wave


def waveforms(offset, tau=1e-6, current=-2e-3, stop=8e-6, late=None):
    """ref with a 0.5 ns step at 4 us, fb offset from it and following the step with time constant tau."""
    time = np.arange(0, stop, DT)
    plain = np.arange(PERIOD, stop - PERIOD, PERIOD)
    ref_edges = plain + np.where(plain > loop.STEP_TIME, loop.STEP, 0)
    since = np.clip(plain - plain[plain > loop.STEP_TIME][0], 0, None)
    follow = np.where(plain > loop.STEP_TIME, loop.STEP * (1 - np.exp(-since / tau)), 0)
    fb_edges = plain + offset + follow
    if late is not None:
        fb_edges = fb_edges + np.where(plain < late[0], late[1], 0)
    ref = square(time, ref_edges, PERIOD / 2)
    fb = square(time, fb_edges, 0.3 * PERIOD)
    return time, ref, fb, np.full_like(time, current)


@pytest.mark.parametrize("offset", [100e-12, -100e-12])
def test_lock_error_power_and_step(offset):
    time, ref, fb, current = waveforms(offset)
    found = loop.figures(time, ref, fb, current, VDD)
    assert found["lock_error_ps"] == pytest.approx(100, abs=1)
    assert found["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert found["initial_error_ps"] == pytest.approx(offset * 1e12, abs=1)
    # remaining error exp(-t/tau), sampled once a reference cycle
    assert found["step_t50_ns"] == pytest.approx(1e3 * math.log(2), rel=0.02)
    assert found["step_t10_ns"] == pytest.approx(1e3 * math.log(10), rel=0.02)


def test_slower_step_gives_longer_times():
    fast = loop.figures(*waveforms(0, tau=0.5e-6), VDD)
    slow = loop.figures(*waveforms(0, tau=1.0e-6), VDD)
    assert slow["step_t50_ns"] == pytest.approx(2 * fast["step_t50_ns"], rel=0.05)


def test_lock_time_after_late_edges():
    found = loop.figures(*waveforms(20e-12, late=(1.5e-6, 400e-12)), VDD)
    assert found["lock_time_us"] == pytest.approx(1.5, abs=PERIOD * 1e6 * 1.01)


def test_lock_time_picks_last_edge_outside():
    times = np.arange(10) * PERIOD
    early_large = np.array([300, 20, 20, -200, 20, 20, 20, 20, 20, 20]) * 1e-12
    late_large = np.array([20, 20, 20, 200, 20, 20, -300, 20, 20, 20]) * 1e-12
    assert loop.lock_time(times, early_large) == pytest.approx(4 * PERIOD)
    assert loop.lock_time(times, late_large) == pytest.approx(7 * PERIOD)
    with pytest.raises(measure.MeasureError):
        loop.lock_time(times, np.append(early_large[:-1], 500e-12))


def test_flat_feedback_fails():
    time, ref, fb, current = waveforms(0)
    with pytest.raises(measure.MeasureError):
        loop.figures(time, ref, np.zeros_like(fb), current, VDD)


def test_lock_voltage_inverts_the_curve():
    levels = [0.95, 1.075, 1.20]
    frequencies = [600e6 * math.exp(2.5 * (level - 0.95)) for level in levels]
    assert loop.lock_voltage(levels, frequencies, 1e9) == pytest.approx(0.95 + math.log(1e9 / 600e6) / 2.5, abs=1e-6)
    with pytest.raises(Exception):
        loop.lock_voltage(levels, frequencies, 5e9)


def test_frequency_counts_whole_periods():
    from benches import blocks
    time = np.arange(0, 45e-9, 5e-12)
    for hertz in (300e6, 1.6e9):
        wave = VDD * (np.sin(2 * np.pi * hertz * time) > 0)
        assert blocks.frequency(time, wave, VDD / 2, 10e-9) == pytest.approx(hertz, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        blocks.frequency(time, VDD * (np.sin(2 * np.pi * 100e6 * time) > 0), VDD / 2, 10e-9)


def test_last_step_failure_only_at_the_end():
    from benches import spice
    case = pathlib.Path(__file__).parent / "cases/loop_final_step.log"
    text = case.read_text()
    assert spice.finished_at(text, 4.1e-6)
    assert not spice.finished_at(text, 4.0e-6)
    assert not spice.finished_at(text, None)
    assert not spice.finished_at(text + "Error: singular matrix\n", 4.1e-6)
    early = text.replace("time = 4.1e-06", "time = 2.3e-06")
    assert not spice.finished_at(early, 4.1e-6)
