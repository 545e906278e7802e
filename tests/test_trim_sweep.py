# ==============================================================================
# test_trim_sweep.py    c0 estimate and null placement of the trim sweep
# ==============================================================================

import math

import pytest

from benches import trim_sweep
from benches.trim_sweep import SweepError


# ------------------------------------------------------------------------------
# Null placement
# ------------------------------------------------------------------------------

def test_null_is_interpolated_between_codes():
    assert trim_sweep.null([0, 1, 2, 3], [0.3, 0.1, -0.1, -0.3]) == pytest.approx(1.5)
    assert trim_sweep.null([4, 5], [0.2, -0.6]) == pytest.approx(4.25)


def test_null_of_a_falling_and_a_rising_curve():
    assert trim_sweep.null([0, 1, 2], [-1.0, -0.5, 1.5]) == pytest.approx(1.25)
    assert trim_sweep.null([0, 1, 2], [1.0, 0.5, -1.5]) == pytest.approx(1.25)


def test_no_sign_change_gives_no_null():
    assert trim_sweep.null([0, 1, 2], [0.3, 0.2, 0.1]) is None
    assert trim_sweep.null([], []) is None


# ------------------------------------------------------------------------------
# c0 from the frequency shift
# ------------------------------------------------------------------------------

def test_c0_from_a_known_shift():
    current, swing = 4e-6, 1.0
    c0 = 0.2
    qmax = trim_sweep.NODE_CAP * swing
    shift = 2 * c0 * current / (2 * qmax) / (2 * math.pi)     # Hz, +I against -I
    assert trim_sweep.c0_estimate(1e9 + shift / 2, 1e9 - shift / 2, current, swing) == pytest.approx(c0)


def test_c0_sign_follows_the_dominant_edge():
    assert trim_sweep.c0_estimate(1.001e9, 1.0e9, 4e-6, 1.0) > 0
    assert trim_sweep.c0_estimate(1.0e9, 1.001e9, 4e-6, 1.0) < 0


@pytest.mark.parametrize("current, swing", [(0, 1.0), (4e-6, 0), (-4e-6, 1.0)])
def test_c0_needs_positive_current_and_swing(current, swing):
    with pytest.raises(SweepError):
        trim_sweep.c0_estimate(1e9, 1e9, current, swing)


def test_unknown_corner_fails():
    with pytest.raises(SweepError):
        trim_sweep.corner_row("nocorner")
