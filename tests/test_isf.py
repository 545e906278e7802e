# ==============================================================================
# test_isf.py    tests of the ISF coefficients, edges and known answers
# ==============================================================================

import math
import os

import numpy as np
import pytest
from scipy.special import jv

from model import isf

CASES = os.path.join(os.path.dirname(__file__), "cases")
X     = 2 * math.pi * np.arange(50) / 50


def _series(c0, c1, c2=0.0, theta=0.7):
    return c0 / 2 + c1 * np.cos(X + theta) + c2 * np.cos(2 * X - 0.3)


# ------------------------------------------------------------------------------
# Coefficients
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("c0, c1, c2", [(0.4, 1.4, 0.3), (-0.25, 0.9, 0.5), (0.02, 1.1, 0.0)])
def test_coefficients_of_a_fourier_series(c0, c1, c2):
    found = isf.coefficients(_series(c0, c1, c2))
    rms = math.sqrt(c0 ** 2 / 4 + c1 ** 2 / 2 + c2 ** 2 / 2)
    assert found == pytest.approx((c0, c1, rms), abs=1e-12)


def test_c0_is_twice_the_mean_and_keeps_its_sign():
    positive = isf.coefficients(_series(0.3, 1.0))[0]
    negative = isf.coefficients(_series(-0.3, 1.0))[0]
    assert positive == pytest.approx(0.3) and negative == pytest.approx(-0.3)
    assert positive == pytest.approx(2 * np.mean(_series(0.3, 1.0)))


def test_c1_does_not_depend_on_its_phase():
    assert isf.coefficients(_series(0.1, 1.2, theta=0.0))[1] == pytest.approx(
        isf.coefficients(_series(0.1, 1.2, theta=2.5))[1])


def test_coefficients_reject_short_or_bad_input():
    with pytest.raises(isf.IsfError):
        isf.coefficients([0.1, 0.2, 0.3])
    with pytest.raises(isf.IsfError):
        isf.coefficients(np.where(X > 3, np.nan, 1.0))


def test_resample_recovers_a_series_from_drifted_phases():
    landed = X * (1 - 0.01) + 0.02
    values = 0.2 + np.cos(landed)
    found = isf.resample(landed, values)
    assert np.max(abs(found - (0.2 + np.cos(X)))) < 5e-3
    with pytest.raises(isf.IsfError):
        isf.resample(np.zeros(10), np.ones(10))


def test_gamma_sign_and_scale():
    # an edge 80 fs early at 1 GHz after a 0.1 % kick
    assert isf.gamma_from_shift(80e-15, 1e9) == pytest.approx(2 * math.pi * 80e-6 / 1e-3)
    assert isf.gamma_from_shift(-80e-15, 1e9) < 0


# ------------------------------------------------------------------------------
# Edges and kicks
# ------------------------------------------------------------------------------

def test_edges_are_cubic_accurate_and_keep_direction():
    time = np.arange(0, 5e-9, 1e-9 / 200)
    wave = 0.5 + 0.5 * np.sin(2 * math.pi * 1e9 * time + 0.3)
    rise = isf.edges(time, wave, 0.5, "rise")
    fall = isf.edges(time, wave, 0.5, "fall")
    exact_rise = (np.arange(1, 6) - 0.3 / (2 * math.pi)) * 1e-9
    exact_fall = exact_rise - 0.5e-9
    assert np.max(abs(rise - exact_rise[exact_rise < 5e-9])) < 1e-17
    assert np.max(abs(fall - exact_fall[exact_fall > 0])) < 1e-17
    with pytest.raises(isf.IsfError):
        isf.edges(time, wave, 0.5, "up")


def _edge_set(period, cycles, shifts, kick_times):
    reference = {}
    kicked = {}
    for k, (node, direction) in enumerate((n, d) for n in isf.NODES for d in ("rise", "fall")):
        times = (np.arange(cycles) + k / 6 + 0.05) * period
        advance = np.zeros_like(times)
        for shift, at in zip(shifts, kick_times):
            advance[times > at + 0.3 * period] += shift
        reference[(node, direction)] = times
        kicked[(node, direction)] = times - advance
    return reference, kicked


@pytest.mark.parametrize("shifts", [[30e-15, -10e-15, 50e-15, 5e-15], [5e-15, 50e-15, -10e-15, 30e-15]])
def test_kick_advances_returns_each_shift_in_order(shifts):
    period = 1e-9
    kick_times = np.array([3.2, 5.4, 7.6, 9.8]) * period
    reference, kicked = _edge_set(period, 14, shifts, kick_times)
    advance, before = isf.kick_advances(reference, kicked, kick_times, period)
    assert advance == pytest.approx(shifts, abs=1e-20)
    assert before == pytest.approx(np.cumsum([0] + shifts[:-1]), abs=1e-20)


def test_kick_advances_rejects_close_kicks_and_short_runs():
    period = 1e-9
    reference, kicked = _edge_set(period, 14, [1e-15, 1e-15], [3.2e-9, 5.4e-9])
    with pytest.raises(isf.IsfError):
        isf.kick_advances(reference, kicked, [3.2e-9, 4.0e-9], period)
    short = {key: value[:8] for key, value in kicked.items()}
    with pytest.raises(isf.IsfError):
        isf.kick_advances(reference, short, [3.2e-9, 5.4e-9], period)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

NAMES = ("time", "v(p1)", "v(p2)", "v(p3)")


def test_read_waves_good_file():
    waves = isf.read_waves(os.path.join(CASES, "isf_waves_good.txt"), NAMES)
    assert waves["time"].size == 41
    assert isf.frequency(isf.edges(waves["time"], waves["v(p1)"], 0.5, "rise")) == pytest.approx(1e9, rel=1e-3)


@pytest.mark.parametrize("name", ["isf_waves_garbled.txt", "isf_waves_ragged.txt", "isf_waves_header.txt",
                                  "isf_no_such_file.txt"])
def test_read_waves_rejects_bad_files(name):
    with pytest.raises(isf.IsfError):
        isf.read_waves(os.path.join(CASES, name), NAMES)


# ------------------------------------------------------------------------------
# DC shift and sidebands
# ------------------------------------------------------------------------------

def test_c0_from_dc_shift():
    c0, current, qmax = 0.37, 2e-6, 150e-15
    delta = c0 * current / (2 * qmax) / (2 * math.pi)
    assert isf.c0_from_shift(1e9 + delta, 1e9 - delta, current, qmax) == pytest.approx(c0)
    assert isf.c0_from_shift(1e9 - delta, 1e9 + delta, current, qmax) == pytest.approx(-c0)
    with pytest.raises(isf.IsfError):
        isf.c0_from_shift(1e9, 1e9, 0.0, qmax)
    with pytest.raises(isf.IsfError):
        isf.c0_from_shift(float("nan"), 1e9, current, qmax)


def _carrier(time, f0, phase):
    return 0.5 + 0.5 * np.tanh(4 * np.sin(2 * math.pi * f0 * time + phase))


@pytest.mark.parametrize("beta, offset", [(0.02, 20e6), (0.08, 50e6)])
def test_sidebands_of_phase_modulation(beta, offset):
    f0 = 0.97e9
    time = np.arange(0, 400e-9, 1 / (f0 * 100))
    wave = _carrier(time, f0, beta * np.sin(2 * math.pi * offset * time))
    lower, upper, found = isf.sidebands(time, wave, offset)
    expected = jv(1, beta) / jv(0, beta)
    assert found == pytest.approx(f0, rel=1e-5)
    assert lower == pytest.approx(expected, rel=0.01)
    assert upper == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("low, high", [(1e-3, 4e-3), (4e-3, 1e-3)])
def test_sidebands_keep_lower_and_upper_apart(low, high):
    f0, offset = 1e9, 25e6
    time = np.arange(0, 300e-9, 1 / (f0 * 64))
    wave = (np.cos(2 * math.pi * f0 * time) + low * np.cos(2 * math.pi * (f0 - offset) * time)
            + high * np.cos(2 * math.pi * (f0 + offset) * time))
    lower, upper, _ = isf.sidebands(time, wave, offset, f0=f0)
    assert lower == pytest.approx(low, rel=1e-3)
    assert upper == pytest.approx(high, rel=1e-3)


def test_sidebands_need_enough_offset_periods():
    time = np.arange(0, 100e-9, 1e-11)
    with pytest.raises(isf.IsfError):
        isf.sidebands(time, np.sin(2 * math.pi * 1e9 * time), 20e6, f0=1e9)


def test_predicted_sideband():
    assert isf.predicted_sideband(1.4, 1e-6, 150e-15, 20e6) == pytest.approx(
        1.4e-6 / (4 * 150e-15 * 2 * math.pi * 20e6))


@pytest.mark.parametrize("c0", [0.37, -0.21])
def test_dc_shift_c0_takes_positive_current_into_the_node(monkeypatch, tmp_path, c0):
    qmax_node, vreg = 150e-15, 1.0

    def wave(f, stop, start):
        time = np.arange(start, stop, 1 / (f * 200))
        values = {f"v({node})": 0.5 + 0.5 * np.sin(2 * math.pi * f * time - k) for k, node in enumerate(isf.NODES)}
        return {"time": time, **values}

    def transient(site, name, body, stop, start, tmax, reltol):
        # SPICE current sources flow from the first node through the source into the second
        current = float(body.split("Idc  0  p1  ")[1].split()[0])
        return wave(1e9 + c0 * current / (2 * qmax_node) / (2 * math.pi), stop, start)

    monkeypatch.setattr(isf, "prerun", lambda *args, **kwargs: (wave(1e9, 20e-9, 0.0), 1e9, None))
    monkeypatch.setattr(isf, "node_capacitance", lambda *args, **kwargs: dict.fromkeys(isf.NODES, qmax_node / vreg))
    monkeypatch.setattr(isf, "_transient", transient)
    site = dict(dir=tmp_path, vdd=1.8, corner="tt", temp=27.0,
                netlist=os.path.join(CASES, "isf_ring_dummies.spice"))
    assert isf.dc_shift_c0(site, 0, vreg, 8) == pytest.approx(c0, rel=1e-4)


# ------------------------------------------------------------------------------
# p1 loads
# ------------------------------------------------------------------------------

def test_mirrored_loads_copy_only_the_dummies_of_p2():
    lines = isf.mirrored_loads(os.path.join(CASES, "isf_ring_dummies.spice"))
    names = [line.split()[0] for line in lines]
    assert names == ["XCr2_p1", "XRr2_p1", "XMdn2_p1", "XRc2_p1", "XCc2_p1", "Cw_copy2_p1"]
    assert lines[2].split()[1:5] == ["copy2_p1", "p1", "0", "0"]
    assert lines[1].split()[1:4] == ["restore2_p1", "vreg", "0"]


@pytest.mark.parametrize("name", ["isf_no_such_cell.spice", "isf_waves_good.txt"])
def test_mirrored_loads_need_a_ring(name):
    with pytest.raises(isf.IsfError):
        isf.mirrored_loads(os.path.join(CASES, name))
