# ==============================================================================
# test_isf.py    tests of the ISF extraction and its known answers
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


def test_c0_keeps_its_sign():
    # Gamma = 0.15 + cos(x), so that c0 / 2 is 0.15
    assert isf.coefficients(0.15 + np.cos(X))[0] == pytest.approx(0.3, abs=1e-12)
    assert isf.coefficients(-0.15 + np.cos(X))[0] == pytest.approx(-0.3, abs=1e-12)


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


def _gamma_known(x):
    return 0.2 + 1.3 * np.cos(x - 0.9) + 0.4 * np.cos(2 * x + 0.5)


# edge classes of a three-stage ring, as fractions of a period after the rising p1 edge
CLASSES = {("p1", "rise"): 0, ("p3", "fall"): 1 / 6, ("p2", "rise"): 2 / 6,
           ("p1", "fall"): 3 / 6, ("p3", "rise"): 4 / 6, ("p2", "fall"): 5 / 6}


def _kicked_ring(gamma, kick_fraction=1e-3, f0=1e9, instants=50, spacing=2, origin=10.3e-9):
    """Edges of a ring whose phase jumps by Gamma(x) * kick_fraction at each kick."""
    period = 1 / f0
    kick_times = origin + period * (spacing * np.arange(instants) + np.arange(instants) / instants)
    cycles = int((kick_times[-1] - origin) / period) + 18
    jumps = []
    phase = 0.0
    for at in kick_times:
        x = 2 * math.pi * f0 * at + phase
        phase += gamma(np.mod(x, 2 * math.pi)) * kick_fraction
        jumps.append(phase)
    jumps = np.array(jumps)
    reference, kicked = {}, {}
    for key, fraction in CLASSES.items():
        times = (np.arange(4, cycles + 4) + fraction) * period
        reached = np.searchsorted(kick_times, times) - 1
        advance = np.where(reached >= 0, jumps[np.maximum(reached, 0)], 0.0) / (2 * math.pi * f0)
        reference[key] = times
        kicked[key] = times - advance
    return reference, kicked, kick_times


def test_known_kicks_give_a_known_gamma():
    reference, kicked, kick_times = _kicked_ring(_gamma_known)
    uniform, landed, gamma = isf.node_gamma(reference, kicked, kick_times)
    assert gamma == pytest.approx(_gamma_known(landed), abs=2e-4)
    assert uniform == pytest.approx(_gamma_known(X), abs=1e-2)
    c0, c1, _ = isf.coefficients(uniform)
    assert c0 == pytest.approx(0.4, abs=5e-3)
    assert c1 == pytest.approx(1.3, abs=5e-3)


def test_gamma_phase_starts_at_the_rising_p1_edge():
    # with rise and fall of p1 exchanged, x = 0 moves by half a period
    reference, kicked, kick_times = _kicked_ring(_gamma_known)
    swap = {("p1", "rise"): ("p1", "fall"), ("p1", "fall"): ("p1", "rise")}
    reference = {swap.get(key, key): value for key, value in reference.items()}
    kicked = {swap.get(key, key): value for key, value in kicked.items()}
    uniform, _, _ = isf.node_gamma(reference, kicked, kick_times)
    assert uniform == pytest.approx(_gamma_known(X + math.pi), abs=1e-2)


def test_node_gamma_needs_both_runs_whole():
    reference, kicked, kick_times = _kicked_ring(_gamma_known)
    with pytest.raises(isf.IsfError):
        isf.node_gamma({key: value for key, value in reference.items() if key != ("p1", "rise")},
                       kicked, kick_times)
    with pytest.raises(isf.IsfError):
        isf.node_gamma(reference, {key: value[:20] for key, value in kicked.items()}, kick_times)
    with pytest.raises(isf.IsfError):
        isf.node_gamma(reference, kicked, kick_times - 20e-9)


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
# Sidebands
# ------------------------------------------------------------------------------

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


def _injected_phase(gamma, current, qmax, f0, offset, stop, steps=100):
    """Phase of an oscillator with dphi/dt = Gamma(phase) * i(t) / qmax, by fourth-order Runge-Kutta.

    i(t) is one sine of current at f0 + offset for each offset given.
    """
    dt = 1 / (f0 * steps)
    time = np.arange(0, stop, dt)
    omega = 2 * math.pi * f0
    injected = [2 * math.pi * (f0 + each) for each in np.atleast_1d(offset)]

    def rate(t, phase):
        drive = sum(math.cos(each * t) for each in injected)
        return gamma(np.mod(omega * t + phase, 2 * math.pi)) * current * drive / qmax

    phase = np.zeros_like(time)
    for k in range(time.size - 1):
        t, p = time[k], phase[k]
        k1 = rate(t, p)
        k2 = rate(t + dt / 2, p + dt / 2 * k1)
        k3 = rate(t + dt / 2, p + dt / 2 * k2)
        k4 = rate(t + dt, p + dt * k3)
        phase[k + 1] = p + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return time, phase


@pytest.mark.parametrize("offset", [20e6, 50e6])
def test_injected_sine_gives_the_predicted_sideband(offset):
    # Gamma = c0/2 + c1 cos(x + 0.6) + 0.3 cos(2x), c1 = 1.5, with 1 uA into 400 fC
    f0, current, qmax = 1e9, 1e-6, 400e-15

    def gamma(x):
        return 0.15 + 1.5 * np.cos(x + 0.6) + 0.3 * np.cos(2 * x)

    time, phase = _injected_phase(gamma, current, qmax, f0, offset, 4.5 / offset)
    lower, upper, _ = isf.sidebands(time, _carrier(time, f0, phase), offset, f0=f0)
    expected = 20 * math.log10(isf.predicted_sideband(1.5, current, qmax, offset))
    assert 20 * math.log10(lower) == pytest.approx(expected, abs=0.1)
    assert 20 * math.log10(upper) == pytest.approx(expected, abs=0.1)


def test_two_sines_in_one_run_give_both_predicted_sidebands():
    f0, current, qmax, offsets = 1e9, 1e-6, 400e-15, (20e6, 50e6)

    def gamma(x):
        return 0.15 + 1.5 * np.cos(x + 0.6) + 0.3 * np.cos(2 * x)

    time, phase = _injected_phase(gamma, current, qmax, f0, offsets, 4.5 / offsets[0])
    wave = _carrier(time, f0, phase)
    for offset in offsets:
        lower, upper, _ = isf.sidebands(time, wave, offset, f0=f0)
        expected = 20 * math.log10(isf.predicted_sideband(1.5, current, qmax, offset))
        assert 20 * math.log10(lower) == pytest.approx(expected, abs=0.1)
        assert 20 * math.log10(upper) == pytest.approx(expected, abs=0.1)


@pytest.mark.parametrize("offsets", [(20e6, 50e6), (50e6, 20e6)])
def test_injection_run_carries_one_source_an_offset(monkeypatch, tmp_path, offsets):
    f0, vreg = 0.98e9, 1.0
    beta = {20e6: 0.02, 50e6: 0.006}
    seen = {}

    def transient(site, name, body, stop, start, tmax, reltol):
        seen.update(name=name, body=body, stop=stop, start=start)
        time = np.arange(start, stop, 1 / (f0 * 100))
        phase = sum(value * np.sin(2 * math.pi * offset * time) for offset, value in beta.items())
        return {"time": time, "v(p1)": _carrier(time, f0, phase), "v(p2)": 0 * time, "v(p3)": 0 * time}

    monkeypatch.setattr(isf, "_transient", transient)
    site = _site(tmp_path, isf.SCHEMATIC)
    found = isf.injection_sidebands(site, 0, vreg, 8, offsets, 1e-6, periods=4, f0=f0)

    # one run, a source at f0 + offset for each offset, four periods of the lower one
    assert seen["name"] == "isf_sideband_c8_p1_" + "_".join(f"{offset / 1e6:g}" for offset in offsets) + "mhz"
    for index, offset in enumerate(offsets):
        assert f"Iinj{index}  0  p1  SIN(0 1.000000e-06 {f0 + offset:.9e}" in seen["body"]
    assert seen["stop"] - seen["start"] == pytest.approx(4.5 / 20e6)

    assert sorted(found) == sorted(offsets)
    for offset, (lower, upper, carrier, actual) in found.items():
        expected = jv(1, beta[offset]) / jv(0, beta[offset])
        assert carrier == pytest.approx(f0, rel=1e-5)
        assert actual == pytest.approx(offset, rel=1e-3)
        assert lower == pytest.approx(expected, rel=0.02)
        assert upper == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("offsets", [(), (20e6, 20e6), (20e6, -50e6)])
def test_injection_needs_distinct_positive_offsets(tmp_path, offsets):
    with pytest.raises(isf.IsfError):
        isf.injection_sidebands(_site(tmp_path, isf.SCHEMATIC), 0, 1.0, 8, offsets, 1e-6, f0=1e9)


# ------------------------------------------------------------------------------
# DC shift and gate offset
# ------------------------------------------------------------------------------

def _frequency_under(rate, f0=1e9, points=20000):
    """Exact frequency of dphi/dt = 2 pi f0 + rate(phase), from the time one cycle takes."""
    x = 2 * math.pi * (np.arange(points) + 0.5) / points
    return 1 / np.mean(2 * math.pi / (2 * math.pi * f0 + rate(x)))


@pytest.mark.parametrize("c0", [0.5, -0.25])
def test_dc_shift_gives_c0(c0):
    current, qmax = 10e-6, 370e-15

    def gamma(x):
        return c0 / 2 + 1.4 * np.cos(x - 0.3) + 0.3 * np.cos(2 * x)

    f_plus = _frequency_under(lambda x: gamma(x) * current / qmax)
    f_minus = _frequency_under(lambda x: -gamma(x) * current / qmax)
    assert isf.c0_from_shift(f_plus, f_minus, current, qmax) == pytest.approx(c0, rel=1e-3)
    assert isf.predicted_dc_shift(c0, current, qmax) == pytest.approx(f_plus - f_minus, rel=1e-3)


def test_c0_from_shift_rejects_bad_input():
    with pytest.raises(isf.IsfError):
        isf.c0_from_shift(1e9, 1e9, 0.0, 150e-15)
    with pytest.raises(isf.IsfError):
        isf.c0_from_shift(float("nan"), 1e9, 2e-6, 150e-15)
    with pytest.raises(isf.IsfError):
        isf.c0_from_shift("1e9", 1e9, 2e-6, 150e-15)


def _gm_pulse(x):
    # an NMOS conducting for about a third of the cycle, 4 mS at its peak
    return 4e-3 * np.clip(np.cos(x - 2.0), 0, None) ** 2


@pytest.mark.parametrize("sign", [1, -1])
def test_gate_offset_gives_the_shift_of_gamma_times_gm(sign):
    offset, qmax = 5e-3, 420e-15

    def gamma(x):
        return sign * (0.1 + 1.5 * np.cos(x - 2.3))

    # The offset adds gm * offset to the drain current, which leaves the node.
    f_plus = _frequency_under(lambda x: -gamma(x) * _gm_pulse(x) * offset / qmax)
    f_minus = _frequency_under(lambda x: gamma(x) * _gm_pulse(x) * offset / qmax)
    bias = 2 * math.pi * np.arange(16) / 16
    gamma_gm = isf.effective_gm(gamma(X), bias, _gm_pulse(bias))
    assert isf.predicted_gate_shift(gamma_gm, offset, qmax) == pytest.approx(f_plus - f_minus, rel=0.03)


def test_effective_gm_rejects_bad_input():
    bias = 2 * math.pi * np.arange(16) / 16
    with pytest.raises(isf.IsfError):
        isf.effective_gm(np.cos(X), bias[:10], _gm_pulse(bias))
    with pytest.raises(isf.IsfError):
        isf.effective_gm(np.cos(X), bias, np.where(bias > 3, np.nan, 1e-3))


def _site(tmp_path, netlist):
    return dict(dir=tmp_path, vdd=1.8, corner="tt", temp=27.0, netlist=str(netlist), header="header.spice")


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
    site = _site(tmp_path, isf.SCHEMATIC)
    assert isf.dc_shift_c0(site, 0, vreg, 8) == pytest.approx(c0, rel=1e-4)


def _ring_wave(f, stop, start, vreg=1.0):
    time = np.arange(start, stop + 1e-15, 1 / (f * 200))
    values = {f"v({node})": vreg * (0.5 + 0.5 * np.sin(2 * math.pi * f * time - 2 * math.pi * k / 3))
              for k, node in enumerate(isf.NODES)}
    return {"time": time, **values}


def test_later_half_takes_the_rising_p1_edges_after_half_the_run():
    f0, late = isf.later_half(_ring_wave(1.25e9, 10e-9, 0.0), 1.0, "run")
    assert f0 == pytest.approx(1.25e9, rel=1e-6)
    assert late[0] == pytest.approx(5.6e-9, abs=1e-13) and late.size == 6
    with pytest.raises(isf.IsfError):
        isf.later_half(_ring_wave(0.25e9, 10e-9, 0.0), 1.0, "slow")


def test_extract_from_a_given_run_skips_the_pre_run_and_the_ac_run(monkeypatch, tmp_path):
    runs = []

    def transient(site, name, body, stop, start, tmax, reltol):
        runs.append((name, body))
        return _ring_wave(1e9, stop, start)

    def refuse(*args, **kwargs):
        raise AssertionError("the run given must stand in for this one")

    monkeypatch.setattr(isf, "_transient", transient)
    monkeypatch.setattr(isf, "prerun", refuse)
    monkeypatch.setattr(isf, "node_capacitance", refuse)
    monkeypatch.setattr(isf, "mirrored_loads", lambda *args, **kwargs: [])
    capacitance = {"p1": 12e-15, "p2": 11e-15, "p3": 10e-15}
    result = isf.extract(_site(tmp_path, isf.SCHEMATIC), 0, 1.0, 8, instants=8, warmup=5,
                         pre=_ring_wave(1e9, 10e-9, 0.0), capacitance=capacitance)

    assert [name for name, _ in runs] == ["isf_c8_ref", "isf_c8_p1", "isf_c8_p2", "isf_c8_p3"]
    assert result.capacitance == capacitance and result.f0 == pytest.approx(1e9, rel=1e-6)
    # first kick at the fifth rising p1 edge, 2e-3 * 12 fF * 1 V over a 2 ps base
    points = runs[1][1].split("PWL(")[1].split()
    assert float(points[4]) == pytest.approx(5e-9, abs=1e-13)
    assert float(points[5]) == pytest.approx(2e-3 * 12e-15 / 2e-12, rel=1e-6)


@pytest.mark.parametrize("capacitance", [{"p1": 12e-15, "p2": 11e-15},
                                         {"p1": 12e-15, "p2": 11e-15, "p3": 0.0},
                                         {"p1": 12e-15, "p2": 11e-15, "p3": float("nan")}])
def test_extract_with_a_capacitance_missing_fails(monkeypatch, tmp_path, capacitance):
    monkeypatch.setattr(isf, "_transient", lambda site, name, body, stop, start, tmax, reltol:
                        _ring_wave(1e9, stop, start))
    monkeypatch.setattr(isf, "mirrored_loads", lambda *args, **kwargs: [])
    with pytest.raises(isf.IsfError):
        isf.extract(_site(tmp_path, isf.SCHEMATIC), 0, 1.0, 8, instants=8, pre=_ring_wave(1e9, 10e-9, 0.0),
                    capacitance=capacitance)


def test_gate_offset_runs_put_the_source_in_the_gate(monkeypatch, tmp_path):
    seen = {}

    def transient(site, name, body, stop, start, tmax, reltol):
        seen[name] = body
        time = np.arange(0, stop, 1e-11)
        shift = 1e6 if name.endswith("plus") else -1e6
        return {"time": time, **{f"v({node})": 0.5 + 0.5 * np.sin(2 * math.pi * (1e9 + shift) * time - k)
                                  for k, node in enumerate(isf.NODES)}}

    # the extracted case pairs with its own schematic case, not with cells/ring.spice
    mirrored = isf.mirrored_loads
    monkeypatch.setattr(isf, "mirrored_loads",
                        lambda netlist, **kwargs: mirrored(netlist, schematic=SCHEMATIC_CASE, **kwargs))
    monkeypatch.setattr(isf, "_transient", transient)
    site = _site(tmp_path, os.path.join(CASES, "isf_ring_extracted.spice"))
    f_plus, f_minus = isf.gate_offset_shift(site, 0, 1.0, 8, 1e9, "x6", 5e-3, periods=20)
    assert f_plus - f_minus == pytest.approx(2e6, rel=1e-6)
    plus = seen["isf_gate_c8_x6_plus"]
    assert "Voffset  gate  p3  dc 5.000000e-03" in plus
    assert "X6 p1 gate_offset vss vss" in plus
    assert "p1 p2 p3 0 gate  ring_offset" in plus
    assert "Voffset  gate  p3  dc -5.000000e-03" in seen["isf_gate_c8_x6_minus"]


# ------------------------------------------------------------------------------
# Devices and gm
# ------------------------------------------------------------------------------

def test_stage_device_takes_the_inverter_not_a_dummy_or_finger():
    extracted = os.path.join(CASES, "isf_ring_extracted.spice")
    assert isf.stage_device(extracted, "p1") == ("x6", "sky130_fd_pr__nfet_01v8_lvt")
    assert isf.stage_device(extracted, "p2") == ("x12", "sky130_fd_pr__nfet_01v8_lvt")
    assert isf.stage_device(extracted, "p1", "pfet") == ("x7", "sky130_fd_pr__pfet_01v8_lvt")
    assert isf.stage_device(isf.SCHEMATIC, "p3") == ("xmn3", "sky130_fd_pr__nfet_01v8_lvt")


def test_offset_cell_brings_out_one_gate():
    cell = isf.offset_cell(os.path.join(CASES, "isf_ring_extracted.spice"), "x6")
    lines = cell.splitlines()
    assert lines[0].split()[1] == "ring_offset" and lines[0].split()[-1] == "gate_offset"
    assert lines[-1] == ".ends ring_offset"
    assert [line for line in lines if "gate_offset" in line] == [lines[0], "X6 p1 gate_offset vss vss "
                                                               "sky130_fd_pr__nfet_01v8_lvt w=12 l=0.2 nf=4"]
    with pytest.raises(isf.IsfError):
        isf.offset_cell(os.path.join(CASES, "isf_ring_extracted.spice"), "x99")
    with pytest.raises(isf.IsfError):
        isf.offset_cell(os.path.join(CASES, "isf_waves_good.txt"), "x6")


def _gm_output(values):
    return "\n".join(f"@m.xring.x6.msky130_fd_pr__nfet_01v8_lvt[gm] = {value:.6e}" for value in values)


@pytest.mark.parametrize("values, good", [(np.linspace(0, 4e-3, 16), True), (np.linspace(0, 4e-3, 15), False),
                                          (np.linspace(-1e-3, 4e-3, 16), False), (np.zeros(16), False)])
def test_device_gm_reads_one_value_a_bias_point(monkeypatch, tmp_path, values, good):
    monkeypatch.setattr(isf.spice, "run", lambda *args, **kwargs: _gm_output(values))
    site = _site(tmp_path, os.path.join(CASES, "isf_ring_extracted.spice"))
    bias = np.column_stack([2 * math.pi * np.arange(16) / 16] + [np.full(16, 0.5)] * 3)
    monkeypatch.setattr(isf, "mirrored_loads", lambda *args, **kwargs: [])
    if good:
        assert isf.device_gm(site, 0, 1.0, 8, bias, "x6", "sky130_fd_pr__nfet_01v8_lvt") == pytest.approx(values)
    else:
        with pytest.raises(isf.IsfError):
            isf.device_gm(site, 0, 1.0, 8, bias, "x6", "sky130_fd_pr__nfet_01v8_lvt")


# ------------------------------------------------------------------------------
# p1 loads
# ------------------------------------------------------------------------------

SCHEMATIC_CASE = os.path.join(CASES, "isf_ring_schematic.spice")


def _loads(name, **kwargs):
    lines = isf.mirrored_loads(os.path.join(CASES, name), schematic=SCHEMATIC_CASE, **kwargs)
    return {line.split()[0]: line.split("$")[0].split()[1:] for line in lines}


def test_mirrored_loads_find_the_dummies_behind_coupling():
    # the copy stage's output couples to p1 and p3, which hid it from a walk by connectivity
    loads = _loads("isf_ring_extracted.spice")
    devices = sorted(name for name in loads if name.startswith("X"))
    assert devices == sorted(f"X{k}_p1" for k in range(24, 33))
    assert loads["X29_p1"][:4] == ["a_310_20#_p1", "p1", "0", "0"]
    assert loads["X25_p1"][:4] == ["vreg", "p1", "a_310_20#_p1", "vreg"]
    assert loads["X28_p1"][:3] == ["vreg", "a_300_20#_p1", "0"]


def test_mirrored_loads_carry_the_parasitics_round_the_ring():
    loads = _loads("isf_ring_extracted.spice")
    capacitors = {name: nodes for name, nodes in loads.items() if name.startswith("C")}
    assert sorted(capacitors) == [f"C{k}_p1" for k in range(1, 7)]
    assert capacitors["C1_p1"] == ["a_310_20#_p1", "p3", "0.37f"]
    assert capacitors["C2_p1"] == ["p2", "a_310_20#_p1", "0.56f"]
    assert capacitors["C3_p1"] == ["a_310_20#_p1", "p1", "1.34f"]
    assert capacitors["C5_p1"] == ["a_310_20#_p1", "0", "0.02f"]
    assert capacitors["C6_p1"] == ["a_310_20#_p1", "vreg", "1.41f"]


def test_mirrored_loads_from_p3():
    loads = _loads("isf_ring_extracted.spice", source="p3")
    assert sorted(name for name in loads if name.startswith("X")) == sorted(f"X{k}_p1" for k in
                                                                            (4, 5, 33, 34, 35, 36, 37, 38, 39))
    assert loads["C7_p1"] == ["a_410_20#_p1", "p3", "0.8f"]


def test_mirrored_loads_of_the_schematic_are_its_own_dummies():
    lines = isf.mirrored_loads(SCHEMATIC_CASE, schematic=SCHEMATIC_CASE)
    names = [line.split()[0] for line in lines]
    assert names == [f"{name}_p1" for name in ("XCr2", "XMr2", "XRr2", "XMdn2", "XMdp2", "XRc2", "XCc2",
                                                "XRd2", "XCd2")]
    assert lines[3].split()[1:5] == ["copy2_p1", "p1", "0", "0"]


@pytest.mark.parametrize("name", ["isf_ring_extracted_short.spice", "isf_ring_extracted_twice.spice",
                                  "isf_no_such_cell.spice", "isf_waves_good.txt"])
def test_mirrored_loads_need_each_dummy_once(name):
    with pytest.raises(isf.IsfError):
        _loads(name)


# ------------------------------------------------------------------------------
# vreg search
# ------------------------------------------------------------------------------

def _fake_ring(monkeypatch, frequency_of):
    from model import c0_sweep

    def prerun(site, band, vreg, code, name, periods):
        return None, frequency_of(vreg), None

    monkeypatch.setattr(c0_sweep.isf, "prerun", prerun)
    return c0_sweep


def test_vreg_for_finds_the_target_inside_the_window(monkeypatch):
    c0_sweep = _fake_ring(monkeypatch, lambda vreg: 1e9 * math.exp(3.0 * (vreg - 1.1)))
    vreg, f0 = c0_sweep.vreg_for({}, 0, 8, target=1e9, window=(0.9, 1.4))
    assert abs(vreg - 1.1) < 2e-3
    assert abs(f0 / 1e9 - 1) < 2e-3


def test_vreg_for_refuses_a_target_beyond_the_window(monkeypatch):
    c0_sweep = _fake_ring(monkeypatch, lambda vreg: 0.8e9 * math.exp(0.3 * (vreg - 0.9)))
    with pytest.raises(isf.IsfError, match="does not reach"):
        c0_sweep.vreg_for({}, 0, 0, target=1e9, window=(0.9, 1.35))
