# ==============================================================================
# test_device_noise.py    tests of the device noise readers and fits
# ==============================================================================

import math
import os

import numpy as np
import pytest

from model import device_noise
from model.device_noise import DeviceNoise

CASES     = os.path.join(os.path.dirname(__file__), "cases")
FREQUENCY = np.logspace(3, 9, 25)


# ------------------------------------------------------------------------------
# Flicker fit and gamma
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("k, af", [(3e-16, 1.0), (1e-15, 0.85), (2e-17, 1.15)])
def test_flicker_fit_recovers_k_and_af(k, af):
    found = device_noise.fit_flicker(FREQUENCY, k / FREQUENCY ** af)
    assert found == pytest.approx((k, af), rel=1e-9)


def test_flicker_fit_rejects_negative_and_missing_points():
    with pytest.raises(device_noise.DeviceNoiseError):
        device_noise.fit_flicker(FREQUENCY, -1e-16 / FREQUENCY)
    with pytest.raises(device_noise.DeviceNoiseError):
        device_noise.fit_flicker(FREQUENCY[-5:], 1e-16 / FREQUENCY[-5:])
    assert device_noise.fit_flicker(FREQUENCY, np.zeros(25)) == (0.0, 1.0)


def test_gamma_against_gm():
    kelvin = 300.15
    thermal = 4 * device_noise.BOLTZMANN * kelvin * np.array([0.8 * 2e-3, 1.3 * 1e-3])
    found = device_noise.gamma(thermal, [2e-3, 1e-3], 27.0)
    assert found == pytest.approx([0.8, 1.3])
    assert math.isnan(device_noise.gamma([1e-24], [1e-9], 27.0)[0])


# ------------------------------------------------------------------------------
# Noise-modulating function
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("peak", [3, 11])
def test_alpha_is_one_at_the_noisiest_point(peak):
    thermal = np.full(16, 1e-24)
    thermal[peak] = 4e-22
    thermal[(peak + 1) % 16] = 1e-22
    device = DeviceNoise("xmn1", "nfet", "p1", np.zeros(16), np.ones(16), np.ones(16), thermal,
                         thermal * 1e6, np.ones(16), 27.0)
    alpha = device.alpha_thermal()
    assert device.peak == peak
    assert alpha[peak] == 1.0
    assert alpha[(peak + 1) % 16] == pytest.approx(0.5)
    assert device.alpha_flicker(1e5) == pytest.approx(alpha)


# ------------------------------------------------------------------------------
# Netlist and files
# ------------------------------------------------------------------------------

def test_ring_devices_lists_only_the_ring_mosfets():
    devices = device_noise.ring_devices(os.path.join(CASES, "noise_ring_cell.spice"))
    assert devices == [("xmn1", "sky130_fd_pr__nfet_01v8_lvt", "p1"),
                       ("xmp1", "sky130_fd_pr__pfet_01v8_lvt", "p1")]


@pytest.mark.parametrize("name", ["noise_no_such_cell.spice", "isf_waves_good.txt"])
def test_ring_devices_rejects_missing_cell(name):
    with pytest.raises(device_noise.DeviceNoiseError):
        device_noise.ring_devices(os.path.join(CASES, name))


@pytest.mark.parametrize("name", ["noise_spectrum_garbled.txt", "noise_no_such_file.txt", "isf_waves_good.txt"])
def test_read_noise_rejects_garbled_and_missing_files(name):
    with pytest.raises(device_noise.DeviceNoiseError):
        device_noise.read_noise(os.path.join(CASES, name))


def test_gamma_saturated_is_taken_at_the_largest_gm():
    gm = np.array([1e-3, 4e-3, 2e-3] + [1e-9] * 13)
    gamma_values = np.array([3.0, 1.2, 2.0] + [np.nan] * 13)
    thermal = np.array([5e-23, 4e-23, 6e-23] + [1e-26] * 13)
    device = DeviceNoise("xmn1", "nfet", "p1", np.zeros(16), gm, gamma_values, thermal,
                         thermal, np.ones(16), 27.0)
    assert device.gamma_saturated == 1.2
    assert device.gamma_peak == 2.0
