# ==============================================================================
# test_behavioural.py    tests of the behavioural loop driver
# ==============================================================================

import os

import numpy as np
import pytest

from model import loop, rules
from model import run_behavioural as behavioural

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ------------------------------------------------------------------------------
# Codes and reference
# ------------------------------------------------------------------------------

def test_default_curve_codes():
    curve = behavioural.Curve()
    assert curve.frequency(1.075, 0) == pytest.approx(1e9)
    assert curve.lock_voltage(500e6, 6) == pytest.approx(1.075 + np.log(0.5 * 1.12 ** 6) / 2.5)

    choice, code = behavioural.controller_codes(curve, 16)
    assert (choice.band, choice.cal_fail, code) == (0, False, 12)
    choice, code = behavioural.controller_codes(curve, 8)
    assert (choice.band, choice.cal_fail, code) == (6, False, 12)
    with pytest.raises(rules.RuleError):
        behavioural.controller_codes(curve, 8, band=8)


@pytest.mark.parametrize("step", [0.5e-9, -0.5e-9])
def test_reference_steps_once(step):
    settings = behavioural.Settings(step=step, lock_time=0.4e-6, after_time=0.2e-6)
    lines = behavioural.reference_events(settings).split("\n")
    rising = np.array([float(line.split()[0]) for line in lines if line.endswith("1s")])
    gaps = np.diff(rising)

    k = settings.step_cycle
    assert k == 25
    assert np.allclose(np.delete(gaps, k - 1), 16e-9)
    assert gaps[k - 1] == pytest.approx(16e-9 + step)
    assert rising[k - 1] < settings.step_time < rising[k]


def test_deck_carries_settings(tmp_path):
    settings = behavioural.Settings(n=12, icp=7.5e-6, header=os.path.join(CASES, "model_broken_header.spice"))
    deck = open(behavioural.write_deck(settings, str(tmp_path))).read()
    assert ".param modulus     = 6" in deck
    assert ".param icp         = 7.500000e-06" in deck
    assert f".param band        = {behavioural.controller_codes(settings.curve, 12)[0].band}" in deck
    assert "model_broken_header.spice" in deck and ".lib" not in deck
    assert os.path.isfile(tmp_path / "ref.txt")


def test_missing_header_fails(tmp_path):
    settings = behavioural.Settings(header=str(tmp_path / "absent.spice"))
    with pytest.raises(behavioural.RunError):
        behavioural.write_deck(settings, str(tmp_path))


# ------------------------------------------------------------------------------
# Failures and a short run
# ------------------------------------------------------------------------------

def test_ngspice_failure_exits_non_zero(tmp_path, capsys):
    status = behavioural.main([str(tmp_path), "--lock-time", "0.4e-6", "--after-time", "0.4e-6",
                               "--header", os.path.join(CASES, "model_broken_header.spice")])
    assert status == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_short_run_locks_and_follows_equations(tmp_path):
    settings = behavioural.Settings(n=16, icp=8e-6, vstart=1.075, lock_time=3e-6,
                                    after_time=0.5e-6, steps=100)
    result = behavioural.run(settings, str(tmp_path))
    assert result.lock_error < 30e-12

    equations = behavioural.equation_loop(settings, (loop.R * 1.06, loop.C1, loop.C2))
    for measured, expected in zip(result.step_times, loop.step_times(equations)):
        assert measured == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("options", [{"step": 5e-9}, {"step": 0.0}, {"lock_time": 0.1e-6}])
def test_bad_settings_fail(tmp_path, options):
    with pytest.raises(behavioural.RunError):
        behavioural.write_deck(behavioural.Settings(**options), str(tmp_path))


def test_probe_deck_holds_ref_low(tmp_path):
    settings = behavioural.Settings(ref_start=7e-9)
    deck = open(behavioural.write_deck(settings, str(tmp_path), stop=90e-9)).read()
    assert "tran 1n 9.000000e-08 0" in deck
    assert open(tmp_path / "ref.txt").read() == "0.0 0s\n"

    behavioural.write_deck(settings, str(tmp_path))
    rising = [float(line.split()[0]) for line in open(tmp_path / "ref.txt") if line.strip().endswith("1s")]
    assert rising[0] == pytest.approx(7e-9)
    assert settings.step_time == pytest.approx(7e-9 + (settings.step_cycle - 0.5) / 62.5e6 + 0.25e-9)
