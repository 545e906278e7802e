# ==============================================================================
# test_loop_equations.py    tests of loop gain, bandwidth and step response
# ==============================================================================

import math

import numpy as np
import pytest
from scipy import optimize

from model import loop

FN = 1e6


def _second_order(zeta, fn=FN):
    wn = 2 * math.pi * fn

    def transfer(f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        return (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)
    return transfer


def _w3db(zeta, fn=FN):
    a = 1 + 2 * zeta ** 2
    return fn * math.sqrt(a + math.sqrt(a ** 2 + 1))


def _ideal_loop(zeta, fn=FN, **options):
    """Loop with C2 negligible, no delay and no regulator: pure second order."""
    c1, n = 85e-12, 16
    wn = 2 * math.pi * fn
    gain = wn ** 2 * n * c1                  # Icp*Kvco
    r = 2 * zeta / (wn * c1)
    parameters = dict(r=r, c1=c1, c2=1e-20, icp=8e-6, kvco=gain / 8e-6, n=n,
                      f_reg=None, delay=0.0)
    parameters.update(options)
    return loop.Loop(**parameters)


# ------------------------------------------------------------------------------
# Bandwidth
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.5])
def test_bandwidth_of_second_order(zeta):
    assert loop.bandwidth(_second_order(zeta)) == pytest.approx(_w3db(zeta), rel=1e-6)


def test_bandwidth_tells_damping_apart():
    low, high = loop.bandwidth(_second_order(0.5)), loop.bandwidth(_second_order(1.5))
    assert high / low == pytest.approx(_w3db(1.5) / _w3db(0.5), rel=1e-6)
    assert high > 1.5 * low


@pytest.mark.parametrize("zeta", [0.5, 1.5])
def test_loop_reduces_to_second_order(zeta):
    assert loop.loop_bandwidth(_ideal_loop(zeta)) == pytest.approx(_w3db(zeta), rel=1e-4)


def test_bandwidth_without_fall_fails():
    with pytest.raises(loop.LoopError):
        loop.bandwidth(lambda f: np.ones_like(np.asarray(f, dtype=float)))


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("zeta", [0.5, 1.0])
def test_phase_margin_of_second_order(zeta):
    ratio = math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))
    fc, margin = loop.crossover(_ideal_loop(zeta))
    assert fc == pytest.approx(FN * ratio, rel=1e-6)
    assert margin == pytest.approx(math.degrees(math.atan(2 * zeta * ratio)), abs=0.01)


def test_delay_costs_its_phase():
    fc, free = loop.crossover(_ideal_loop(0.7))
    _, delayed = loop.crossover(_ideal_loop(0.7, delay=8e-9))
    assert free - delayed == pytest.approx(360 * fc * 8e-9, abs=0.01)


def test_nominal_loop():
    fc, margin = loop.crossover(loop.Loop())
    assert fc == pytest.approx(1.55e6, rel=0.02)
    assert margin == pytest.approx(66, abs=1)
    assert loop.loop_bandwidth(loop.Loop()) == pytest.approx(2.4e6, rel=0.03)
    assert 1.5e6 < loop.loop_bandwidth(loop.Loop().scaled(0.68)) < 1.6e6
    assert 3.8e6 < loop.loop_bandwidth(loop.Loop().scaled(1.48)) < 4.0e6


# ------------------------------------------------------------------------------
# Phase-step response
# ------------------------------------------------------------------------------

def test_step_of_critically_damped_loop():
    # sampled fast enough, the error of a zeta = 1 loop decays as (1 - wn t) exp(-wn t)
    wn = 2 * math.pi * FN
    ideal = _ideal_loop(1.0, c2=1e-16, fref=20e9)
    elapsed, remaining = loop.step_remaining(ideal, cycles=60000)
    assert np.allclose(remaining, (1 - wn * elapsed) * np.exp(-wn * elapsed), atol=2e-3)

    half = optimize.brentq(lambda t: (1 - wn * t) * math.exp(-wn * t) - 0.5, 0, 1 / wn)
    tenth = optimize.brentq(lambda t: (1 - wn * t) * math.exp(-wn * t) - 0.1, 0, 1 / wn)
    times = loop.step_times(ideal, cycles=60000)
    assert times[0] == pytest.approx(half, rel=2e-3)
    assert times[1] == pytest.approx(tenth, rel=2e-3)


def test_nominal_step_times():
    # first cycle carries the proportional kick of the sampled pump
    elapsed, remaining = loop.step_remaining(loop.Loop(), cycles=8)
    assert remaining[0] == 1.0
    assert 0.85 < remaining[1] < 0.95
    half, tenth = loop.step_times(loop.Loop())
    assert 60e-9 < half < 90e-9 and 120e-9 < tenth < 180e-9


def test_step_slows_with_lower_gain():
    fast = loop.step_times(loop.Loop())
    slow = loop.step_times(loop.Loop().scaled(0.5))
    assert slow[0] > 1.5 * fast[0] and slow[1] > 1.5 * fast[1]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("options", [
    {"r": -8e3}, {"n": 0}, {"c1": float("nan")}, {"icp": float("inf")},
    {"kvco": 0.0}, {"c2": None}, {"f_reg": -1.0}, {"f_reg": "50M"}, {"delay": -1e-9},
    {"fref": "62.5M"}, {"n": True},
])
def test_bad_input_fails(options):
    with pytest.raises(loop.LoopError):
        loop.Loop(**options)


def test_bad_step_input_fails():
    with pytest.raises(loop.LoopError):
        loop.step_remaining(loop.Loop(), cycles=1)
    with pytest.raises(loop.LoopError):
        loop.step_remaining(loop.Loop(), cycles=100.0)


def test_unstable_sampled_loop_fails():
    # a gain far beyond fref/pi makes the sampled loop oscillate
    with pytest.raises(loop.LoopError):
        loop.step_remaining(loop.Loop().scaled(400))
