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

def test_white_and_flicker_by_hand():
    # Gamma = 0.2 + 1.2 cos x, so Gamma_rms^2 = 0.2^2 + 1.2^2 / 2 = 0.76 and c0 = 0.4.
    # At 1 MHz: white 0.76 * 1e-22 / (2 * (150 fC)^2 * (2 pi 1 MHz)^2) = -103.69 dBc/Hz,
    # flicker 0.16 * 2e-22 / (8 * (150 fC)^2 * (2 pi 1 MHz)^2) = -113.46 dBc/Hz.
    result = _result(0.4, 1.2)
    spectra = ring_noise.free_running(result, [_device()], OFFSETS)
    at = int(np.argmin(abs(OFFSETS - 1e6)))
    assert OFFSETS[at] == pytest.approx(1e6)
    by_source = spectra.by_source["c0_rms"]
    assert by_source["thermal"][at] == pytest.approx(-103.69, abs=0.01)
    assert by_source["flicker"][at] == pytest.approx(-113.46, abs=0.01)
    assert spectra.total["c0_rms"][at] == pytest.approx(-103.25, abs=0.01)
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


def test_effective_dc_term_by_hand():
    # Gamma = sin x, device on for the first half cycle only: 2 mean(Gamma alpha) = 2/pi.
    node = isf.NodeIsf("p1", 0.0, 1.0, math.sqrt(0.5), np.sin(X), QMAX, QMAX, X, np.sin(X))
    result = isf.IsfResult({"p1": node}, 1e9, 0, 1.0, 8, "tt", 27.0, {}, np.zeros((16, 4)), 0.0)
    phases = 2 * math.pi * np.arange(64) / 64
    on = np.where(phases < math.pi, 1.0, 1e-6)
    device = DeviceNoise("xmn1", "nfet", "p1", phases, np.full(64, 1e-3), np.full(64, 0.8),
                         WHITE * on ** 2, CORNER * WHITE * on ** 2, np.ones(64), 27.0)
    spectra = ring_noise.free_running(result, [device], OFFSETS)
    assert spectra.effective_dc["xmn1"] == pytest.approx(2 / math.pi, rel=0.02)

    # on for the second half the term turns negative
    device.thermal = WHITE * on[::-1] ** 2
    device.flicker_k = CORNER * WHITE * on[::-1] ** 2
    spectra = ring_noise.free_running(result, [device], OFFSETS)
    assert spectra.effective_dc["xmn1"] == pytest.approx(-2 / math.pi, rel=0.02)


@pytest.mark.parametrize("order", [(1.0, 9.0), (9.0, 1.0)])
def test_flicker_shares_in_either_order(order):
    # two devices alike but for their flicker corner, one nine times the other's
    result = _result(0.4, 1.2)
    devices = [_device(flicker_corner=order[0] * CORNER, name="xmn1"),
               _device(flicker_corner=order[1] * CORNER, name="xmp1")]
    spectra = ring_noise.free_running(result, devices, OFFSETS)
    shares = ring_noise.flicker_shares(spectra, "c0_rms", 1e6)

    # at 1 MHz one device's flicker is 10 dB under its white term (-113.46 against -103.69)
    unit = 10 ** (-113.46 / 10)
    white = 2 * 10 ** (-103.69 / 10)
    total = white + unit * sum(order)
    assert shares["xmn1"] == pytest.approx(order[0] * unit / total, rel=0.005)
    assert shares["xmp1"] == pytest.approx(order[1] * unit / total, rel=0.005)
    louder = "xmp1" if order[1] > order[0] else "xmn1"
    assert max(shares, key=shares.get) == louder
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.flicker_shares(spectra, "c0_rms", 1e9)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.flicker_shares(spectra, "stationary", 1e6)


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
