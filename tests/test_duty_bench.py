# ==============================================================================
# test_duty_bench.py    duty cycle and frequency from ring waveforms
# ==============================================================================

import pathlib

import numpy as np
import pytest

from benches import duty
from benches.duty import BenchError
from model.measure import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def trapezoid(time, fraction, period=1e-9, edge=100e-12, swing=1.0):
    """Trapezoid whose midpoint crossings are fraction of a period apart."""
    phase = np.mod(time, period)
    top = fraction * period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip(1 - (phase - top) / edge, 0, 1)
    return swing * np.where(phase < top, rising, falling)


TIME = np.arange(0, 40e-9, 10e-12)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fraction", [0.3, 0.5, 0.7])
def test_duty_of_a_trapezoid(fraction):
    assert duty.duty_cycle(TIME, trapezoid(TIME, fraction), 0.5) == pytest.approx(100 * fraction, abs=0.01)


def test_duty_follows_the_level():
    values = trapezoid(TIME, 0.5, edge=400e-12)
    assert duty.duty_cycle(TIME, values, 0.25) == pytest.approx(70.0, abs=0.01)
    assert duty.duty_cycle(TIME, values, 0.75) == pytest.approx(30.0, abs=0.01)


def test_duty_over_the_last_cycles_only():
    values = np.where(TIME < 20e-9, trapezoid(TIME, 0.3), trapezoid(TIME, 0.6))
    assert duty.duty_cycle(TIME, values, 0.5, cycles=15) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("fraction", [0.3, 0.7])
def test_balance_against_an_inverted_copy(fraction):
    values = trapezoid(TIME, fraction, swing=1.2)
    assert duty.balance(TIME, values, 1.2 - values, 1.2) == pytest.approx(100 * fraction, abs=0.05)


def test_balance_against_a_copy_of_another_duty():
    values = trapezoid(TIME, 0.5, swing=1.0)
    copy = trapezoid(TIME + 0.25e-9, 0.6, swing=1.0)
    assert duty.balance(TIME, values, copy, 1.0) == pytest.approx(100 * 0.5 / 1.1, abs=0.05)
    assert duty.balance(TIME, copy, values, 1.0) == pytest.approx(100 * 0.6 / 1.1, abs=0.05)


def test_balance_needs_matching_samples():
    values = trapezoid(TIME, 0.5)
    with pytest.raises(BenchError):
        duty.balance(TIME, values, values[:-1], 1.0)


@pytest.mark.parametrize("period", [1e-9, 2e-9])
def test_frequency_of_a_trapezoid(period):
    values = trapezoid(TIME, 0.4, period=period)
    assert duty.frequency(TIME, values, 0.5, 5e-9) == pytest.approx(1 / period, rel=1e-6)


def test_level_at_interpolates():
    assert duty.level_at(np.array([0.0, 1.0]), np.array([0.0, 1.8]), 0.25) == pytest.approx(0.45)


def test_each_code_settles_four_clocks_before_its_reads():
    period = 1 / duty.FCLK
    enable_at = duty.clock_edge(duty.ENABLE_EDGE) - period / 2
    low_at, high_at, stop = duty.read_times()
    edges = [duty.clock_edge(index) for index in range(100)]
    assert sum(enable_at < edge < low_at - period for edge in edges) == 4
    assert 2 * period < high_at - low_at <= 4 * period
    assert high_at < stop


# ------------------------------------------------------------------------------
# Bad waveforms
# ------------------------------------------------------------------------------

def test_too_few_cycles_fail():
    short = TIME < 8e-9
    with pytest.raises(BenchError):
        duty.duty_cycle(TIME[short], trapezoid(TIME[short], 0.5), 0.5)
    with pytest.raises(BenchError):
        duty.frequency(TIME, trapezoid(TIME, 0.5), 0.5, 35e-9)


def test_a_flat_waveform_fails():
    with pytest.raises(BenchError):
        duty.duty_cycle(TIME, np.full(TIME.size, 0.4), 0.5)
    with pytest.raises(BenchError):
        duty.balance(TIME, np.full(TIME.size, 0.4), np.full(TIME.size, 0.6), 1.0)


def test_a_glitch_between_edges_fails():
    values = trapezoid(TIME, 0.5)
    values[(TIME > 10.70e-9) & (TIME < 10.75e-9)] = 1.0
    with pytest.raises(BenchError):
        duty.duty_cycle(TIME, values, 0.5)


def test_nan_fails():
    values = trapezoid(TIME, 0.5)
    values[100] = np.nan
    with pytest.raises(MeasureError):
        duty.duty_cycle(TIME, values, 0.5)


def test_time_outside_the_run_fails():
    with pytest.raises(BenchError):
        duty.level_at(np.array([0.0, 1.0]), np.array([0.0, 1.8]), 1.5)


# ------------------------------------------------------------------------------
# Simulator output files
# ------------------------------------------------------------------------------

def test_recorded_waves_read_back():
    time, p1, vreg, out, copy = duty.read_waves(CASES / "trim_waves_good.dat")
    assert time.size == p1.size == vreg.size == out.size == copy.size == 481
    assert duty.duty_cycle(time, p1, float(np.mean(vreg)) / 2) == pytest.approx(40.0, abs=0.01)
    assert duty.balance(time, p1, copy, float(np.mean(vreg))) == pytest.approx(40.0, abs=0.05)


def test_waves_without_the_copy_fail():
    with pytest.raises(BenchError):
        duty.read_waves(CASES / "duty_waves_good.dat")


@pytest.mark.parametrize("name", ["duty_waves_missing.dat", "duty_waves_ragged.dat", "duty_waves_other.dat"])
def test_missing_or_garbled_waves_fail(name):
    with pytest.raises(BenchError):
        duty.read_waves(CASES / name)
