# ==============================================================================
# test_dvfs.py    tests of the ratio-step run's fit and measurements
# ==============================================================================

import math

import numpy as np
import pytest

from model import cosim, dvfs, measure

LEVELS = (0.95, 1.075, 1.20)
FREF   = 62.5e6


def _curves(curvature=0.4):
    rows = []
    for band in range(8):
        rows.append([0.97e9 / 1.12 ** band * math.exp(2.2 * (v - LEVELS[1]) + curvature * (v - LEVELS[1]) ** 2)
                     for v in LEVELS])
    return np.array(rows)


def _track(changes):
    times, levels = zip(*changes)
    return np.array(times, dtype=float), np.array(levels, dtype=int)


def _bits(changes, width):
    """Tracks of a code's bits from (time, code) changes."""
    return [_track([(moment, (code >> bit) & 1) for moment, code in changes]) for bit in range(width)]


def _tracks(state, band, icp, locked, ratio_write):
    tracks = {"cosim_locked": _track(locked), "cosim_ratio_write": _track(ratio_write)}
    for prefix, changes, width in (("state", state, 3), ("band", band, 3), ("icp", icp, 5)):
        for bit, track in enumerate(_bits(changes, width)):
            tracks[f"cosim_{prefix}{bit}"] = track
    return tracks


# ------------------------------------------------------------------------------
# Oscillator fit
# ------------------------------------------------------------------------------

def test_fit_is_exact_at_the_levels():
    curves = _curves()
    tuning = dvfs.fit_tuning(LEVELS, curves)
    for band in range(8):
        for level, v in enumerate(LEVELS):
            assert tuning.frequency(v, band) == pytest.approx(curves[band, level], rel=1e-9)
    assert tuning.kappa[3] == pytest.approx(2.2, rel=1e-9)
    assert tuning.curve[3] == pytest.approx(0.4, rel=1e-9)


def test_fit_clamps_before_a_turning_point():
    # log f = 2.2 dv - 4 dv^2 turns at dv = 0.275, so the clamp sits below 1.35 V
    tuning = dvfs.fit_tuning(LEVELS, _curves(-4.0))
    assert tuning.v_high == pytest.approx(LEVELS[1] + 0.275 - 0.02, abs=1e-9)
    assert tuning.v_low == pytest.approx(LEVELS[0] - dvfs.REACH)
    assert tuning.frequency(2.0, 0) == pytest.approx(tuning.frequency(tuning.v_high, 0))


def test_fit_of_bad_tables_fails():
    with pytest.raises(dvfs.DvfsError):
        dvfs.fit_tuning(LEVELS, _curves()[:, ::-1])              # falling with vreg
    with pytest.raises(dvfs.DvfsError):
        dvfs.fit_tuning(LEVELS, _curves()[:, :2])
    with pytest.raises(dvfs.DvfsError):
        dvfs.fit_tuning(LEVELS, _curves(-40.0))                  # turns between the levels
    curves = _curves()
    curves[2, 1] = float("nan")
    with pytest.raises(dvfs.DvfsError):
        dvfs.fit_tuning(LEVELS, curves)


# ------------------------------------------------------------------------------
# Divider table
# ------------------------------------------------------------------------------

def test_counter_wraps_at_ndiv():
    rows = {}
    for line in dvfs.counter_states().splitlines()[1:]:
        fields = line.split()
        rows[(int(fields[0]), tuple(map(int, fields[2:6])))] = (fields[1], int(fields[7]))
    assert len(rows) == 8 * 16
    assert rows[(5, (0, 1, 1, 0))] == ("0s", 0)                  # M = 6 wraps after 5
    assert rows[(5, (0, 1, 1, 1))] == ("0s", 6)                  # M = 7 counts on
    assert rows[(3, (0, 1, 0, 0))] == ("0s", 0)                  # M = 4
    assert rows[(6, (0, 0, 0, 0))] == ("0s", 7)                  # outside 4 to 8, M = 8
    assert rows[(1, (1, 0, 0, 0))] == ("1s", 2)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def test_settle_on_a_ramp():
    # 750 to 875 MHz linearly over 2 us from the write at 10 us; within 0.1 % of
    # 875 MHz at 2 us * (1 - 0.875 / 125), plus half the 16 ns window
    times = np.arange(0, 20e-6, 1e-9)
    rate = np.interp(times, [0, 10e-6, 12e-6, 20e-6], [750e6, 750e6, 875e6, 875e6])
    found = dvfs.settle(times, rate, 875e6, 10e-6, 20e-6, FREF)
    assert found == pytest.approx(2e-6 * (1 - 0.875 / 125) + 8e-9, abs=2e-9)


def test_settle_downwards_and_cut_at_stop():
    times = np.arange(0, 30e-6, 1e-9)
    rate = np.interp(times, [0, 10e-6, 11e-6, 20e-6, 21e-6], [875e6, 875e6, 750e6, 750e6, 875e6])
    found = dvfs.settle(times, rate, 750e6, 10e-6, 20e-6, FREF)
    assert found == pytest.approx(1e-6 * (1 - 0.75 / 125) + 8e-9, abs=2e-9)
    with pytest.raises(measure.MeasureError):
        dvfs.settle(times, rate, 750e6, 10e-6, 25e-6, FREF)       # leaves again before the end


def test_settle_without_a_step_fails():
    times = np.arange(0, 20e-6, 1e-9)
    with pytest.raises(measure.MeasureError):
        dvfs.settle(times, np.full(times.size, 750e6), 750e6, 10e-6, 20e-6, FREF)


def test_first_after_and_band_held():
    assert dvfs.first_after([1.0, 2.0, 3.0], 2.0) == 3.0
    assert dvfs.first_after([1.0, 2.0], 2.5) is None
    tracks = _tracks([(0, 0)], [(0, 0), (1e-6, 3), (5e-6, 4)], [(0, 12)], [(0, 0)], [(0, 0)])
    assert dvfs.band_held(tracks, 2e-6, 4e-6) == 1
    assert dvfs.band_held(tracks, 2e-6, 6e-6) == 0


def test_steps_from_records():
    period = 1 / FREF
    bias = 100e-9
    state = [(0, 0), (bias, 1), (5e-6, 2), (20e-6, 3), (60e-6, 4), (80e-6, 6),
             (100e-6, 4), (118e-6, 6), (130e-6, 4), (147e-6, 6)]
    band = [(0, 0), (5e-6, 4), (10e-6, 2)]
    icp = [(0, 12), (80e-6, 14), (100.5e-6, 16), (130.5e-6, 14)]
    locked = [(0, 0), (80e-6, 1), (100.1e-6, 0), (118e-6, 1), (130.1e-6, 0), (147e-6, 1)]
    writes = [(0, 0), (50e-9, 1), (66e-9, 0), (100e-6, 1), (100.016e-6, 0), (130e-6, 1), (130.016e-6, 0)]
    tracks = _tracks(state, band, icp, locked, writes)
    times = np.arange(0, 150e-6, 1e-9)
    rate = np.interp(times, [0, 100e-6, 102e-6, 130e-6, 133e-6], [750e6, 750e6, 875e6, 875e6, 750e6])
    record = {"time": times, "v(rate)": rate * 1e-9}

    enable, first, found, _ = dvfs.steps(tracks, record, 40e-9, 150e-6, FREF)
    assert enable == pytest.approx(bias - 1.5 * period)
    assert first == pytest.approx(80e-6)
    up, down = found
    assert (up.name, up.ratio, down.ratio) == ("up", 14, 12)
    assert up.lock - up.write == pytest.approx(18e-6)
    assert down.lock - down.write == pytest.approx(17e-6)
    assert (up.before, up.after, down.before, down.after) == ((2, 14), (2, 16), (2, 16), (2, 14))
    assert up.held == 1 and down.held == 1
    assert up.settle == pytest.approx(2e-6 * (1 - 0.875 / 125) + 8e-9, abs=2e-9)
    assert down.settle == pytest.approx(3e-6 * (1 - 0.75 / 125) + 8e-9, abs=2e-9)


def test_steps_without_leaving_off_fails():
    tracks = _tracks([(0, 0)], [(0, 0)], [(0, 12)], [(0, 0)], [(0, 0)])
    record = {"time": np.arange(0, 1e-6, 1e-9), "v(rate)": np.full(1000, 0.75)}
    with pytest.raises(dvfs.DvfsError):
        dvfs.steps(tracks, record, 40e-9, 1e-6, FREF)


def test_edges_must_be_known(tmp_path):
    with pytest.raises(dvfs.DvfsError):
        dvfs.write_deck(tmp_path, None, 1.8, None, edges="sampled")


def test_code_of_unknown_band_fails():
    tracks = _tracks([(0, 0)], [(0, 0)], [(0, 12)], [(0, 0)], [(0, 0)])
    tracks["cosim_band1"] = _track([(0, -1)])
    with pytest.raises(cosim.CosimError):
        cosim.code_at(tracks, "cosim_band", 3, 1e-9)
