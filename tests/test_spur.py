# ==============================================================================
# test_spur.py    tests of the spur bench's DFT, formula and gain search
# ==============================================================================

import math
import pathlib

import numpy as np
import pytest

from benches import blocks, spur

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FREF = 62.5e6


def _wave(time, amplitude, phase=0.4):
    """vctrl with a known fref term, its harmonics, an offset and a slow drift."""
    omega = 2 * math.pi * FREF
    return (1.1 + 3e3 * time
            + amplitude * np.cos(omega * time + phase)
            + 4 * amplitude * np.cos(2 * omega * time + 1.0)
            + 2 * amplitude * np.sin(3 * omega * time))


# ------------------------------------------------------------------------------
# Amplitude at fref
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [10e-6, 20e-6])
def test_fref_amplitude_of_known_sine(amplitude):
    time = np.linspace(0, 12 / FREF, 12 * 300 + 1)
    assert spur.fref_amplitude(time, _wave(time, amplitude)) == pytest.approx(amplitude, rel=0.01)


def test_fref_amplitude_on_uneven_time_steps():
    steps = np.random.default_rng(7).uniform(5e-12, 40e-12, 20000)
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time < 10 / FREF]
    assert spur.fref_amplitude(time, _wave(time, 15e-6)) == pytest.approx(15e-6, rel=0.02)


def test_harmonics_alone_give_nothing():
    time = np.linspace(0, 10 / FREF, 10 * 300 + 1)
    waveform = _wave(time, 10e-6) - 10e-6 * np.cos(2 * math.pi * FREF * time + 0.4)
    assert spur.fref_amplitude(time, waveform) < 0.01 * 10e-6


def test_window_is_the_last_cycles():
    time = np.linspace(0, 16 / FREF, 16 * 300 + 1)
    early = _wave(time, 50e-6)
    late = _wave(time, 5e-6)
    waveform = np.where(time < 8 / FREF, early, late)
    assert spur.fref_amplitude(time, waveform, cycles=8) == pytest.approx(5e-6, rel=0.02)
    first = time <= 8 / FREF
    assert spur.fref_amplitude(time[first], early[first], cycles=8) == pytest.approx(50e-6, rel=0.01)


def test_short_or_bad_waveform_fails():
    time = np.linspace(0, 5 / FREF, 1001)
    with pytest.raises(spur.SpurError, match="fewer than 8"):
        spur.fref_amplitude(time, _wave(time, 1e-5))
    with pytest.raises(spur.SpurError, match="increasing"):
        spur.fref_amplitude(time[::-1], _wave(time, 1e-5))
    waveform = _wave(time, 1e-5)
    waveform[10] = np.nan
    with pytest.raises(spur.SpurError, match="NaN"):
        spur.fref_amplitude(time, waveform, cycles=2)


# ------------------------------------------------------------------------------
# Spur formula and pump code
# ------------------------------------------------------------------------------

def test_spur_formula():
    assert spur.spur_dbc(2.5e9, 1e-4) == pytest.approx(20 * math.log10(2.5e9 * 1e-4 / 125e6))
    assert spur.spur_dbc(2.5e9, 1e-4) == pytest.approx(-53.98, abs=0.01)
    assert spur.spur_dbc(2.5e9, 2e-4) - spur.spur_dbc(2.5e9, 1e-4) == pytest.approx(6.02, abs=0.01)
    assert spur.spur_dbc(5e9, 1e-4) - spur.spur_dbc(2.5e9, 1e-4) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("kvco, ripple", [(0, 1e-5), (2.5e9, 0), (-1e9, 1e-5), (2.5e9, -1e-5)])
def test_spur_formula_rejects_nonpositive(kvco, ripple):
    with pytest.raises(spur.SpurError):
        spur.spur_dbc(kvco, ripple)


def test_pump_code_follows_gain_rule():
    # delta_count = Kvco * span * 1024 / (16 * 62.5 MHz)
    assert spur.pump_code(2.5e9, 0.25) == round(7978 / 640)
    assert spur.pump_code(1.5e9, 0.25) == round(7978 / 384)
    assert spur.pump_code(2.5e9, 0.44) == round(7978 / 1126)
    assert spur.pump_code(2.5e9, 0.22) == round(7978 / 563)


# ------------------------------------------------------------------------------
# Band and gain search on a synthetic ring
# ------------------------------------------------------------------------------

MIDDLE = sum(blocks.control_window(1.8)) / 2


def _synthetic_ring(monkeypatch, centres):
    def frequency(band, vctrl):
        return centres[band] * (1 + 2.5 * (vctrl - MIDDLE))

    def scan(corner, vctrl):
        found = {}
        for band in range(len(centres)):
            found[band] = frequency(band, vctrl)
            if found[band] < 1e9:
                break
        return found

    monkeypatch.setattr(spur, "band_scan", scan)
    monkeypatch.setattr(spur, "ring_frequencies",
                        lambda corner, name, points, cycles, slowest: [frequency(*point) for point in points])


@pytest.mark.parametrize("centres, band", [
    ([1.45e9, 1.30e9, 1.16e9, 1.04e9, 0.93e9, 0.83e9, 0.74e9, 0.66e9], 3),
    ([1.45e9, 1.30e9, 1.16e9, 1.07e9, 0.97e9, 0.83e9, 0.74e9, 0.66e9], 4),
    ([0.98e9, 0.88e9, 0.78e9, 0.70e9, 0.62e9, 0.55e9, 0.49e9, 0.44e9], 0),
])
def test_gain_search_picks_band_nearest_target(monkeypatch, centres, band):
    _synthetic_ring(monkeypatch, centres)
    chosen, kvco, locked = spur.oscillator_gain({"vdd": 1.8})
    assert chosen == band
    assert kvco == pytest.approx(2.5 * centres[band])
    assert centres[band] * (1 + 2.5 * (locked - MIDDLE)) == pytest.approx(1e9)


def test_gain_search_fails_on_a_band_that_does_not_tune(monkeypatch):
    monkeypatch.setattr(spur, "band_scan", lambda corner, vctrl: {0: 1.2e9, 1: 0.9e9})
    monkeypatch.setattr(spur, "ring_frequencies", lambda corner, name, points, cycles, slowest: [1e9] * len(points))
    with pytest.raises(spur.SpurError, match="does not tune"):
        spur.oscillator_gain({"vdd": 1.8})


# ------------------------------------------------------------------------------
# Simulator output
# ------------------------------------------------------------------------------

def test_read_columns_of_a_good_file():
    time, vctrl = spur.read_columns(CASES / "spur_vctrl_good.txt", ["time", "v(vctrl)"])
    assert time.size == vctrl.size == 9 * 64 + 1
    assert spur.fref_amplitude(time, vctrl) == pytest.approx(20e-6, rel=0.01)


@pytest.mark.parametrize("name, message", [
    ("spur_vctrl_missing.txt", "no such file"),
    ("spur_vctrl_garbled.txt", "not a number"),
    ("spur_vctrl_header_only.txt", "fewer than two rows"),
    ("spur_vctrl_no_vctrl.txt", "no column v\\(vctrl\\)"),
])
def test_read_columns_fails_clearly(name, message):
    with pytest.raises(spur.SpurError, match=message):
        spur.read_columns(CASES / name, ["time", "v(vctrl)"])
