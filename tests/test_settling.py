# ==============================================================================
# test_settling.py    tests of the behavioural settling run
# ==============================================================================

import numpy as np
import pytest

from model import rules, settling


# ------------------------------------------------------------------------------
# Fit to the lock point
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kvco", [2.0e9, 3.0e9])
def test_fit_meets_the_lock_point_with_its_slope(kvco):
    settings = settling.fitted_settings(1.10, kvco, 0.6e-6, 15, 65e6, None)
    assert settings.curve.frequency(1.10, settings.band) == pytest.approx(16 * rules.FREF)
    assert settings.curve.frequency(1.101, settings.band) - settings.curve.frequency(1.099, settings.band) \
        == pytest.approx(2e-3 * kvco, rel=1e-4)
    assert settings.vstart == pytest.approx(1.10 + settling.PRESET_STEP)
    assert settings.icp == pytest.approx(9e-6)
    assert settings.f_reg == 65e6 and settings.band == 0
    assert settings.step_cycle == settling.LOCK_CYCLES


@pytest.mark.parametrize("vlock, kvco", [(1.1, 0.0), (1.1, -2e9), (0.0, 2e9)])
def test_fit_without_a_lock_point_fails(vlock, kvco):
    with pytest.raises(settling.SettlingError):
        settling.fitted_settings(vlock, kvco, 0.6e-6, 15, 65e6, None)


# ------------------------------------------------------------------------------
# A short run
# ------------------------------------------------------------------------------

def test_short_run_starts_late_locks_and_steps(tmp_path):
    settings = settling.fitted_settings(1.075, 2.5e9, 0.625e-6, 12, 50e6, None,
                                        lock_cycles=240, after_cycles=24)
    settings.steps = 100
    result = settling.run(settings, str(tmp_path))

    assert result.errors[0] == pytest.approx(settling.FB_LATE, abs=20e-12)
    assert result.times[0] == pytest.approx(settings.ref_start, abs=1e-12)
    assert result.lock_error < settling.LOCK_LIMIT
    assert 0 < result.lock_cycles < 240
    assert result.lock_time == pytest.approx(result.lock_cycles / rules.FREF, abs=1e-12)
    half, tenth = result.step_times
    assert 50e-9 < half < 100e-9 and 2 * half < tenth < 3 * half
    assert np.all(np.diff(result.ref_edges) > 0)
