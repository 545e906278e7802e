# ==============================================================================
# test_behavioural_measure.py    tests of edge and phase-error measurement
# ==============================================================================

import math
import os

import numpy as np
import pytest

from model import measure

CASES = os.path.join(os.path.dirname(__file__), "cases")
TREF  = 16e-9


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_sine_crossings_rise_and_fall():
    frequency = 1e9
    time = np.linspace(0, 10e-9, 20001)
    values = np.sin(2 * math.pi * frequency * time)

    rising = measure.crossings(time, values, 0.5, "rise")
    falling = measure.crossings(time, values, 0.5, "fall")

    assert rising.size == 10 and falling.size == 10
    assert rising[0] == pytest.approx(1e-9 / 12, abs=1e-13)
    assert falling[0] == pytest.approx(5e-9 / 12, abs=1e-13)
    assert measure.period(rising) == pytest.approx(1e-9, rel=1e-6)


def test_crossing_interpolated_between_coarse_samples():
    time = [0.0, 1e-9, 2e-9]
    values = [0.0, 0.0, 1.8]
    assert measure.crossings(time, values, 0.9)[0] == pytest.approx(1.5e-9)
    assert measure.crossings(time, values, 0.45)[0] == pytest.approx(1.25e-9)


def test_crossings_reject_garbled_waveforms():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.period([0, 1e-9, 1e-9])
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def test_wrdata_columns_by_name():
    table = measure.read_wrdata(os.path.join(CASES, "model_wrdata_good.txt"))
    assert list(table) == ["time", "v(ref)", "v(fb)"]
    assert table["v(ref)"][1] == pytest.approx(1.8)
    assert table["v(fb)"][1] == pytest.approx(0.0)


@pytest.mark.parametrize("name", ["model_wrdata_ragged.txt", "model_wrdata_noheader.txt",
                                  "model_wrdata_nan.txt", "model_wrdata_words.txt",
                                  "model_wrdata_absent.txt"])
def test_wrdata_garbled_or_missing_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, name))


# ------------------------------------------------------------------------------
# Phase error and lock error
# ------------------------------------------------------------------------------

def test_error_sign_follows_fb():
    ref = np.arange(40) * TREF
    times, late = measure.phase_error(ref, ref + 0.2e-9)
    _, early = measure.phase_error(ref, ref - 0.3e-9)
    assert times.size == 40
    assert np.allclose(late, 0.2e-9)
    assert np.allclose(early, -0.3e-9)


def test_missing_fb_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.phase_error(np.arange(10) * TREF, [])


@pytest.mark.parametrize("worst", [0.3e-9, -0.3e-9])
def test_lock_error_takes_largest_magnitude_in_window(worst):
    ref = np.arange(40) * TREF
    offsets = np.full(40, 0.05e-9)
    offsets[10] = 0.9e-9                      # outside the last 16 cycles
    offsets[30] = -0.2e-9 if worst > 0 else 0.2e-9
    offsets[34] = worst
    assert measure.lock_error(ref, ref + offsets) == pytest.approx(0.3e-9)

    # the window ends before the step when asked
    assert measure.lock_error(ref, ref + offsets, before=26 * TREF) == pytest.approx(0.9e-9)


def test_lock_error_needs_sixteen_cycles():
    ref = np.arange(10) * TREF
    with pytest.raises(measure.MeasureError):
        measure.lock_error(ref, ref)


# ------------------------------------------------------------------------------
# Phase-step response
# ------------------------------------------------------------------------------

def _stepped_loop(step, tau, offset=0.04e-9):
    cycles = np.arange(400)
    ref = cycles * TREF
    stepped = cycles >= 100
    ref = ref + np.where(stepped, step, 0.0)
    elapsed = np.where(stepped, (cycles - 100) * TREF, 0.0)
    fb = cycles * TREF + offset + np.where(stepped, step * (1 - np.exp(-elapsed / tau)), 0.0)
    return ref, fb


@pytest.mark.parametrize("step", [0.5e-9, -0.5e-9])
def test_settling_times_of_exponential(step):
    tau = 0.4e-6
    ref, fb = _stepped_loop(step, tau)
    times, errors = measure.phase_error(ref, fb)
    elapsed, remaining = measure.remaining_error(times, errors, 99.5 * TREF, step)

    assert remaining[0] == pytest.approx(1.0)
    half, tenth = measure.settling_times(elapsed, remaining)
    assert half == pytest.approx(tau * math.log(2), rel=0.01)
    assert tenth == pytest.approx(tau * math.log(10), rel=0.01)


def test_swapped_step_sign_fails():
    ref, fb = _stepped_loop(0.5e-9, 0.4e-6)
    times, errors = measure.phase_error(ref, fb)
    elapsed, remaining = measure.remaining_error(times, errors, 99.5 * TREF, -0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_times(elapsed, remaining)


def test_unsettled_step_fails():
    ref, fb = _stepped_loop(0.5e-9, 100e-6)
    times, errors = measure.phase_error(ref, fb)
    elapsed, remaining = measure.remaining_error(times, errors, 99.5 * TREF, 0.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.settling_times(elapsed, remaining)


def test_repeated_time_point_gives_step_crossing():
    time = [0.0, 1e-9, 1e-9, 2e-9]
    values = [0.0, 0.0, 1.8, 1.8]
    assert measure.crossings(time, values, 0.9)[0] == pytest.approx(1e-9)


# ------------------------------------------------------------------------------
# Digital events
# ------------------------------------------------------------------------------

def test_eprint_rising_edges():
    edges = measure.read_eprint(os.path.join(CASES, "model_eprint_good.txt"), ["d_ref", "d_fb"])
    assert np.allclose(edges["d_ref"], [2e-9, 18e-9])
    # U to 1 is no edge, and a resistive 1 counts as high
    assert np.allclose(edges["d_fb"], [21.37e-9])


@pytest.mark.parametrize("name", ["model_eprint_short.txt", "model_eprint_backwards.txt",
                                  "model_eprint_empty.txt",
                                  "model_eprint_nodes.txt", "model_wrdata_good.txt",
                                  "model_eprint_absent.txt"])
def test_eprint_garbled_or_missing_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_eprint(os.path.join(CASES, name), ["d_ref", "d_fb"])


# ------------------------------------------------------------------------------
# Lock time, count, correction sign and step agreement
# ------------------------------------------------------------------------------

def test_lock_time_picks_last_edge_outside():
    times = np.arange(10) * TREF
    early_large = np.array([300, 20, 20, -200, 20, 20, 20, 20, 20, 20]) * 1e-12
    late_large = np.array([20, 20, 20, 200, 20, 20, -300, 20, 20, 20]) * 1e-12
    assert measure.lock_time(times, early_large) == pytest.approx(4 * TREF)
    assert measure.lock_time(times, late_large) == pytest.approx(7 * TREF)
    assert measure.lock_time(times, np.full(10, 20e-12)) == 0.0
    with pytest.raises(measure.MeasureError):
        measure.lock_time(times, np.append(early_large[:-1], 500e-12))
    with pytest.raises(measure.MeasureError):
        measure.lock_time(times, early_large[:-1])


def clock_and_fb(ratio_per_period, period=1e-9):
    """Clock edges every period, and an fb edge after each listed number of them."""
    counts = np.asarray(ratio_per_period)
    total = int(counts.sum()) + 8
    clock = 0.3e-9 + period * np.arange(total)
    fb = 0.5e-9 + period * np.concatenate([[0], np.cumsum(counts)]) + 2 * period
    return clock, fb


def test_count_errors_of_a_right_divider():
    clock, fb = clock_and_fb([16] * 12)
    assert measure.count_errors(clock, fb, 16) == 0
    assert measure.count_errors(clock, fb, 8) == 12


@pytest.mark.parametrize("counts, wrong", [([16] * 5 + [15] + [16] * 6, 1),
                                           ([17] + [16] * 10 + [18], 2)])
def test_count_errors_finds_each_wrong_period(counts, wrong):
    clock, fb = clock_and_fb(counts)
    assert measure.count_errors(clock, fb, 16) == wrong


def test_count_errors_needs_ten_periods_and_clean_input():
    clock, fb = clock_and_fb([16] * 9)
    with pytest.raises(measure.MeasureError):
        measure.count_errors(clock, fb, 16)
    clock, fb = clock_and_fb([16] * 12)
    with pytest.raises(measure.MeasureError):
        measure.count_errors(clock[::-1], fb, 16)
    with pytest.raises(measure.MeasureError):
        measure.count_errors(clock, np.append(fb, np.nan), 16)
    with pytest.raises(measure.MeasureError):
        measure.count_errors(clock, fb, 0)
    with pytest.raises(measure.MeasureError):
        measure.count_errors([], fb, 16)


def step_response(step, sign, decay=60e-9):
    """vctrl that dips by sign times 10 mV after a step at 100 ns, and the remaining share."""
    time = np.arange(0, 400e-9, 0.1e-9)
    since = np.clip(time - 100e-9, 0, None)
    vctrl = 1.0 + sign * 0.01 * (time >= 100e-9) * (since / decay) * np.exp(1 - since / decay)
    elapsed = np.arange(0, 300e-9, TREF)
    remaining = np.exp(-elapsed / decay)
    return time, vctrl, remaining


@pytest.mark.parametrize("step", [0.5e-9, -0.5e-9])
def test_correction_sign_follows_the_step(step):
    right = -1 if step > 0 else 1
    time, vctrl, remaining = step_response(step, right)
    assert measure.correction_sign(time, vctrl, 100e-9, 140e-9, remaining, step, TREF) == 1
    time, vctrl, remaining = step_response(step, -right)
    assert measure.correction_sign(time, vctrl, 100e-9, 140e-9, remaining, step, TREF) == 0


def test_correction_sign_needs_a_shrinking_error():
    time, vctrl, remaining = step_response(0.5e-9, -1)
    growing = remaining[::-1]
    assert measure.correction_sign(time, vctrl, 100e-9, 140e-9, growing, 0.5e-9, TREF) == 0


def test_correction_sign_rejects_garbled_input():
    time, vctrl, remaining = step_response(0.5e-9, -1)
    with pytest.raises(measure.MeasureError):
        measure.correction_sign(time, vctrl[:-1], 100e-9, 140e-9, remaining, 0.5e-9, TREF)
    with pytest.raises(measure.MeasureError):
        measure.correction_sign(time, vctrl, 100e-9, 140e-9, remaining, 0.0, TREF)
    with pytest.raises(measure.MeasureError):
        measure.correction_sign(time, vctrl, 100e-9, 90e-9, remaining, 0.5e-9, TREF)
    with pytest.raises(measure.MeasureError):
        measure.correction_sign(time, vctrl, 500e-9, 540e-9, remaining, 0.5e-9, TREF)
    with pytest.raises(measure.MeasureError):
        measure.correction_sign(time, np.where(time > 2e-7, np.nan, vctrl), 100e-9, 140e-9,
                                remaining, 0.5e-9, TREF)


@pytest.mark.parametrize("first, second", [((70e-9, 155e-9), (80e-9, 150e-9)),
                                           ((80e-9, 150e-9), (70e-9, 155e-9))])
def test_step_error_is_the_larger_relative_difference(first, second):
    expected = 100 * max(abs(m - t) / t for t, m in zip(first, second))
    assert measure.step_error_pct(first, second) == pytest.approx(expected)
    assert measure.step_error_pct((100e-9, 200e-9), (150e-9, 200e-9)) == pytest.approx(50)
    assert measure.step_error_pct((100e-9, 200e-9), (100e-9, 100e-9)) == pytest.approx(50)


def test_step_error_sees_a_loop_gain_of_one_point_three():
    from model import loop
    nominal = loop.Loop()
    assert measure.step_error_pct(loop.step_times(nominal),
                                  loop.step_times(nominal.scaled(1.3))) > 20


def test_step_error_rejects_garbled_times():
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct((70e-9, 155e-9), (70e-9,))
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct((70e-9, 0.0), (70e-9, 155e-9))
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct((70e-9, float("nan")), (70e-9, 155e-9))
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct((), ())
