# ==============================================================================
# test_noise_gain_sweep.py    tests of the trim noise gain sweep
# ==============================================================================

import math
import os

import numpy as np
import pytest

from model import isf, noise_gain_sweep
from model.device_noise import DeviceNoise
from model.noise_gain_sweep import SweepError

CASES  = os.path.join(os.path.dirname(__file__), "cases")
X      = 2 * math.pi * np.arange(50) / 50
BIAS   = 2 * math.pi * np.arange(16) / 16


def _text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def _node(gamma):
    c0, c1, rms = isf.coefficients(gamma)
    return isf.NodeIsf("p1", c0, c1, rms, np.asarray(gamma, dtype=float), 1e-13, 1e-13, X, gamma)


def _device(alpha):
    flicker = 1e-16 * np.asarray(alpha, dtype=float) ** 2
    return DeviceNoise("xmn1", "nfet", "p1", BIAS, np.full(16, 1e-3), np.full(16, 0.8),
                       np.full(16, 1e-22), flicker, np.ones(16), 27.0)


# ------------------------------------------------------------------------------
# Ring netlists
# ------------------------------------------------------------------------------

def test_stage_devices_leave_out_switches_and_dummies():
    found = noise_gain_sweep.stage_devices(_text("noise_gain_ring.spice"))
    assert sorted(found) == ["xmf1_0", "xmn1", "xmn2", "xmn3", "xmp1", "xmp2", "xmp3"]
    assert found["xmn2"] == dict(kind="nmos", drain="p2", gate="p1", source="vss")
    assert found["xmf1_0"]["kind"] == "pmos"


def test_longer_nmos_scales_only_the_stage_nmos():
    text = _text("noise_gain_ring.spice")
    longer = noise_gain_sweep.longer_nmos(text, 1.5)
    lines = {line.split()[0]: line for line in longer.splitlines() if line.startswith("XM")}
    for name in ("XMn1", "XMn2", "XMn3"):
        assert "W=18 " in lines[name] and "L=0.3 " in lines[name]
        assert "ad=5.22 " in lines[name] and "pd=38.32 " in lines[name]
    for line in text.splitlines():
        if line.startswith(("XMp", "XMf", "XMs", "XMb", "XMdn")):
            assert line in longer
    assert noise_gain_sweep.longer_nmos(text, 1.0).splitlines() != []


@pytest.mark.parametrize("name", ["noise_gain_ring_short.spice", "noise_gain_ring_no_length.spice",
                                  "isf_waves_good.txt"])
def test_longer_nmos_rejects_garbled_rings(name):
    with pytest.raises(SweepError):
        noise_gain_sweep.longer_nmos(_text(name), 2.0)


def test_longer_nmos_rejects_a_factor_of_zero():
    with pytest.raises(SweepError):
        noise_gain_sweep.longer_nmos(_text("noise_gain_ring.spice"), 0.0)


# ------------------------------------------------------------------------------
# Effective DC term
# ------------------------------------------------------------------------------

def test_effective_dc_with_a_flat_alpha_is_the_node_c0():
    node = _node(0.2 + 1.1 * np.cos(X))
    assert noise_gain_sweep.effective_dc(node, _device(np.ones(16))) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_effective_dc_of_a_device_on_half_the_cycle(sign):
    # Gamma = cos(x) has no DC term, and alpha = (1 + sign cos(x)) / 2 gives 2 * sign / 4.
    node = _node(np.cos(X))
    found = noise_gain_sweep.effective_dc(node, _device((1 + sign * np.cos(BIAS)) / 2))
    assert found == pytest.approx(0.5 * sign, abs=0.02)


def test_effective_dc_rejects_a_garbled_isf():
    node = _node(np.cos(X))
    node.gamma = np.full(50, np.nan)
    with pytest.raises(SweepError):
        noise_gain_sweep.effective_dc(node, _device(np.ones(16)))


# ------------------------------------------------------------------------------
# Null and least codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_null_step_refines_to_the_code_of_least_c0(sign):
    c0 = {0: 0.3, 4: 0.1, 8: -0.1, 15: -0.4}
    c0 = {code: sign * value for code, value in c0.items()}
    assert noise_gain_sweep.null_step(c0) == (None, pytest.approx(6.0), 6)
    c0[6] = sign * -0.02
    assert noise_gain_sweep.null_step(c0) == (None, pytest.approx(4 + 2 * 0.1 / 0.12), 5)
    c0[5] = sign * 0.03
    assert noise_gain_sweep.null_step(c0) == (6, pytest.approx(5.6), None)


@pytest.mark.parametrize("low, high, code", [(0.02, -0.03, 5), (0.03, -0.02, 6)])
def test_null_step_picks_the_smaller_magnitude_in_both_orders(low, high, code):
    assert noise_gain_sweep.null_step({5: low, 6: high})[0] == code


def test_null_step_without_a_sign_change_takes_the_nearer_end():
    code, crossing, wanted = noise_gain_sweep.null_step({0: -0.5, 8: -0.3, 15: -0.1})
    assert (code, wanted) == (15, None) and math.isnan(crossing)


@pytest.mark.parametrize("c0", [{}, {0: 0.1, 8: math.nan}, {0: 0.1, 8: True}, {0: 0.1, "8": -0.1}])
def test_null_step_rejects_garbled_values(c0):
    with pytest.raises(SweepError):
        noise_gain_sweep.null_step(c0)


@pytest.mark.parametrize("pn, code, wanted", [({0: -70.0, 2: -72.0, 4: -71.0}, 2, [1, 3]),
                                              ({0: -72.0, 2: -70.0, 4: -71.0}, 0, [1]),
                                              ({14: -71.0, 15: -73.0}, 15, [])])
def test_least_step_finds_the_least_and_its_neighbours(pn, code, wanted):
    assert noise_gain_sweep.least_step(pn) == (code, wanted)


def test_least_step_leaves_out_codes_short_of_the_target():
    assert noise_gain_sweep.least_step({2: -72.0, 4: -71.0}, skip={1: "short"}) == (2, [3])


def test_least_step_rejects_a_missing_value():
    with pytest.raises(SweepError):
        noise_gain_sweep.least_step({0: -70.0, 2: None})


def test_gain_takes_the_worse_form_at_each_code_for_the_row():
    found = noise_gain_sweep.gain({"c0_rms": -70.0, "effective": -73.0}, {"c0_rms": -80.0, "effective": -72.0})
    assert found == pytest.approx({"c0_rms": 10.0, "effective": -1.0, "row": 2.0})


@pytest.mark.parametrize("f0", [1.006e9, 0.994e9, math.nan])
def test_on_target_rejects_a_ring_off_1_ghz(f0):
    with pytest.raises(SweepError):
        noise_gain_sweep.on_target(f0, "case")
    noise_gain_sweep.on_target(1.004e9, "case")
