# ==============================================================================
# test_ring_noise.py    tests of the free-running ring spectrum
# ==============================================================================

import math

import numpy as np
import pytest

from model import isf, ring_noise
from model.device_noise import DeviceNoise

X        = 2 * math.pi * np.arange(50) / 50
OFFSETS  = np.logspace(3, 8, 51)
QMAX     = 150e-15
WHITE    = 1e-22                 # A^2/Hz
CORNER   = 2e6                   # Hz, flicker corner of the made-up device


def _result(c0, c1):
    gamma = c0 / 2 + c1 * np.cos(X)
    c0_found, c1_found, rms = isf.coefficients(gamma)
    node = isf.NodeIsf("p1", c0_found, c1_found, rms, gamma, QMAX / 1.0, QMAX, X, gamma)
    return isf.IsfResult({"p1": node}, 1e9, 0, 1.0, 8, "tt", 27.0, {}, np.zeros((16, 4)), 0.0)


def _device(alpha=None, white=WHITE, flicker_corner=CORNER, name="xmn1"):
    phases = 2 * math.pi * np.arange(16) / 16
    shape = np.ones(16) if alpha is None else np.asarray(alpha, dtype=float)
    thermal = white * shape ** 2
    return DeviceNoise(name, "nfet", "p1", phases, np.full(16, 1e-3), np.full(16, 0.8), thermal,
                       flicker_corner * thermal, np.ones(16), 27.0)


def _slope(spectrum, low, high):
    pick = (OFFSETS >= low) & (OFFSETS <= high)
    return np.polyfit(np.log10(OFFSETS[pick]), spectrum[pick], 1)[0]


# ------------------------------------------------------------------------------
# Closed forms
# ------------------------------------------------------------------------------

def test_white_and_flicker_against_closed_forms():
    result = _result(0.4, 1.2)
    node = result.nodes["p1"]
    spectra = ring_noise.free_running(result, [_device()], OFFSETS)
    omega = 2 * math.pi * OFFSETS
    white = node.gamma_rms ** 2 * WHITE / (2 * QMAX ** 2 * omega ** 2)
    flicker = node.c0 ** 2 * WHITE * CORNER / OFFSETS / (8 * QMAX ** 2 * omega ** 2)
    by_source = spectra.by_source["c0_rms"]
    assert by_source["thermal"] == pytest.approx(10 * np.log10(white), abs=1e-9)
    assert by_source["flicker"] == pytest.approx(10 * np.log10(flicker), abs=1e-9)
    assert spectra.total["c0_rms"] == pytest.approx(10 * np.log10(white + flicker), abs=1e-9)
    assert "estimate" in spectra.note


def test_slopes_and_corner():
    result = _result(0.4, 1.2)
    node = result.nodes["p1"]
    spectra = ring_noise.free_running(result, [_device()], OFFSETS)
    total = spectra.total["c0_rms"]
    assert _slope(total, 1e3, 3e3) == pytest.approx(-30, abs=0.5)
    assert _slope(total, 3e7, 1e8) == pytest.approx(-20, abs=0.5)
    expected = CORNER * node.c0 ** 2 / (4 * node.gamma_rms ** 2)
    assert spectra.corner_hz["c0_rms"] == pytest.approx(expected, rel=1e-6)
    assert ring_noise.corner(node.c0, node.gamma_rms, CORNER) == pytest.approx(expected)


@pytest.mark.parametrize("c0", [0.4, -0.4])
def test_flicker_follows_c0_squared(c0):
    small = ring_noise.free_running(_result(c0 / 2, 1.2), [_device()], OFFSETS).by_source["c0_rms"]["flicker"]
    large = ring_noise.free_running(_result(c0, 1.2), [_device()], OFFSETS).by_source["c0_rms"]["flicker"]
    assert large - small == pytest.approx(np.full(OFFSETS.size, 20 * math.log10(2)), abs=1e-9)


# ------------------------------------------------------------------------------
# Effective ISF
# ------------------------------------------------------------------------------

def test_effective_equals_c0_rms_for_a_device_always_on():
    spectra = ring_noise.free_running(_result(0.3, 1.0), [_device()], OFFSETS)
    assert spectra.total["effective"] == pytest.approx(spectra.total["c0_rms"], abs=1e-9)


def test_effective_for_a_device_on_half_the_cycle():
    alpha = np.where(np.arange(16) < 8, 1.0, 0.0)
    result = _result(0.0, 1.0)
    spectra = ring_noise.free_running(result, [_device(alpha)], OFFSETS)
    gamma = result.nodes["p1"].gamma
    on = ring_noise.periodic(2 * math.pi * np.arange(16) / 16, alpha, 50)
    rms = math.sqrt(np.mean((gamma * on) ** 2))
    c0_eff = 2 * np.mean(gamma * on)
    omega = 2 * math.pi * OFFSETS
    assert spectra.by_source["effective"]["thermal"] == pytest.approx(
        10 * np.log10(rms ** 2 * WHITE / (2 * QMAX ** 2 * omega ** 2)), abs=1e-9)
    assert spectra.by_source["effective"]["flicker"] == pytest.approx(
        10 * np.log10(c0_eff ** 2 * WHITE * CORNER / OFFSETS / (8 * QMAX ** 2 * omega ** 2)), abs=1e-9)
    # c0 is zero, yet the device that conducts on the positive lobe upconverts its flicker noise
    assert spectra.by_source["c0_rms"]["flicker"].max() < -250
    assert spectra.by_source["effective"]["flicker"][0] > spectra.by_source["effective"]["thermal"][0]


@pytest.mark.parametrize("order", [(1e-22, 4e-22), (4e-22, 1e-22)])
def test_devices_add_as_powers_in_either_order(order):
    result = _result(0.3, 1.0)
    devices = [_device(white=order[0], name="xmn1"), _device(white=order[1], name="xmp1")]
    both = ring_noise.free_running(result, devices, OFFSETS).total["c0_rms"]
    single = ring_noise.free_running(result, [_device(white=5e-22)], OFFSETS).total["c0_rms"]
    assert both == pytest.approx(single, abs=1e-9)


def test_rejects_bad_offsets_and_unknown_nodes():
    result = _result(0.3, 1.0)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.free_running(result, [_device()], [0.0, 1e6])
    device = _device()
    device.node = "p4"
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.free_running(result, [device], OFFSETS)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.free_running(result, [], OFFSETS)
