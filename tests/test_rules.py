# ==============================================================================
# test_rules.py    tests of the controller's band and icp rules
# ==============================================================================

import math

import pytest

from model import rules

FREF = 62.5e6


def _band(centre, span=1.40):
    """Levels 0, 1 and 2 of a band whose level-1 frequency is centre."""
    return (centre / math.sqrt(span), centre, centre * math.sqrt(span))


# ------------------------------------------------------------------------------
# Counts and gain constant
# ------------------------------------------------------------------------------

def test_gain_constant_from_formula():
    k = 2 * math.pi * 1.55e6 * 1024 * 0.25 / (8e3 * 0.625e-6 * 62.5e6)
    assert round(k) == rules.K_ICP == 7978
    assert rules.gain_constant() == pytest.approx(k)


def test_count_is_floor_of_fb_edges():
    assert rules.count(1.0e9, 16) == 1024
    assert rules.count(0.9999e9, 16) == 1023
    assert rules.count(1.0e9, 8) == 2048
    assert rules.frequency_from_count(1024, 16) == pytest.approx(1.0e9)
    assert rules.modulus(14) == 7


@pytest.mark.parametrize("n", [7, 9, 18, 0, 12.0, True, None])
def test_bad_ratio_fails(n):
    with pytest.raises(rules.RuleError):
        rules.count(1e9, n)


# ------------------------------------------------------------------------------
# Band choice
# ------------------------------------------------------------------------------

def test_band_nearest_level_one_among_accepted():
    # both bands cover 875 and 1000 MHz, band 1 sits nearer 875 MHz at level 1
    bands = [_band(1000e6, 1.8), _band(900e6, 1.8), _band(600e6)]
    choice = rules.choose_band(bands, 14)
    assert choice == rules.BandChoice(1, (0, 1), False)

    bands = [_band(900e6, 1.8), _band(1000e6, 1.8), _band(600e6)]
    assert rules.choose_band(bands, 14) == rules.BandChoice(0, (0, 1), False)


def test_band_needs_next_ratio_too():
    # 750 MHz fits the first band, 875 MHz does not
    bands = [(640e6, 760e6, 860e6), (700e6, 820e6, 960e6)]
    choice = rules.choose_band(bands, 12)
    assert choice.accepted == (1,)
    assert choice.band == 1 and not choice.cal_fail


def test_top_ratio_checks_itself_alone():
    bands = [(900e6, 1000e6, 1030e6)]
    assert rules.choose_band(bands, 16) == rules.BandChoice(0, (0,), False)


@pytest.mark.parametrize("spare, accepted", [(0.99, ()), (1.03, (0,))])
def test_two_percent_to_spare(spare, accepted):
    bands = [(500e6 / 1.02 / spare, 560e6, 625e6 / 0.98 * spare)]
    assert rules.choose_band(bands, 8).accepted == accepted


def test_no_band_sets_cal_fail_and_keeps_nearest():
    slow = [_band(700e6), _band(800e6), _band(600e6)]
    assert rules.choose_band(slow, 16) == rules.BandChoice(1, (), True)

    slow = [_band(800e6), _band(700e6), _band(600e6)]
    assert rules.choose_band(slow, 16) == rules.BandChoice(0, (), True)

    fast = [_band(1600e6), _band(1400e6), _band(1500e6)]
    assert rules.choose_band(fast, 8) == rules.BandChoice(1, (), True)


def test_cal_fail_prefers_range_holding_target():
    # band 0 holds 1 GHz but fails the margin, band 1 ends just short of it
    bands = [(960e6, 990e6, 1005e6), (850e6, 950e6, 999e6)]
    assert rules.choose_band(bands, 16) == rules.BandChoice(0, (), True)


def test_band_from_counts_matches_frequencies():
    frequencies = [_band(1000e6), _band(880e6), _band(780e6)]
    counts = [tuple(rules.count(f, 16) for f in band) for band in frequencies]
    assert rules.choose_band_from_counts(counts, 16) == rules.choose_band(frequencies, 16)
    assert rules.choose_band_from_counts(counts, 16).band == 0


@pytest.mark.parametrize("bands", [
    [],
    [(1.0e9, 0.9e9, 1.2e9)],
    [(1.2e9, 1.1e9, 0.9e9)],
    [(0.8e9, float("nan"), 1.2e9)],
    [(0.8e9, 1.2e9)],
    [(-0.8e9, 1.0e9, 1.2e9)],
    [("fast", 1.0e9, 1.2e9)],
])
def test_garbled_bands_fail(bands):
    with pytest.raises(rules.RuleError):
        rules.choose_band(bands, 16)


def test_garbled_counts_fail():
    with pytest.raises(rules.RuleError):
        rules.choose_band_from_counts([(900, 1000.5, 1100)], 16)
    with pytest.raises(rules.RuleError):
        rules.choose_band_from_counts([(900, 1100)], 16)


# ------------------------------------------------------------------------------
# Pump code
# ------------------------------------------------------------------------------

def test_icp_known_answers():
    assert rules.icp_from_gain(300) == 27          # 26.59
    assert rules.icp_from_gain(570) == 14          # 13.996
    assert rules.icp_from_gain(2, k=15) == 8       # 7.5 rounds up
    assert rules.icp_from_gain(4, k=10) == 3       # 2.5 rounds up


def test_icp_clamped_both_ends():
    assert rules.icp_from_gain(200) == 31
    assert rules.icp_from_gain(20000) == 1


@pytest.mark.parametrize("delta", [0, -300, 300.5, None, True])
def test_icp_bad_gain_fails(delta):
    with pytest.raises(rules.RuleError):
        rules.icp_from_gain(delta)


def test_icp_ratio_step():
    assert rules.icp_for_ratio_step(20, 12, 14) == 23     # 23.33
    assert rules.icp_for_ratio_step(20, 14, 12) == 17     # 17.14
    assert rules.icp_for_ratio_step(31, 16, 8) == 16      # 15.5 rounds up
    assert rules.icp_for_ratio_step(20, 8, 16) == 31      # 40 clamped
    assert rules.icp_for_ratio_step(1, 16, 8) == 1        # 0.5 rounds up
    with pytest.raises(rules.RuleError):
        rules.icp_for_ratio_step(0, 12, 14)
    with pytest.raises(rules.RuleError):
        rules.icp_for_ratio_step(20, 12, 13)


# ------------------------------------------------------------------------------
# Band held on a ratio write
# ------------------------------------------------------------------------------

def _stored(low, high, n):
    return rules.count(low, n), rules.count(high, n)


def test_ratio_walk_leaves_band_at_window_edge():
    # counts from CHECK at N = 8 of a band spanning 480 to 800 MHz
    stored = _stored(480e6, 800e6, 8)
    assert stored == (983, 1638)
    walk = [rules.hold_band_on_ratio_step(stored, 8, n) for n in (10, 12, 14)]
    assert walk == [rules.HOLD, rules.HOLD, rules.SEARCH]


def test_ratio_step_inside_window_holds():
    stored = _stored(690e6, 980e6, 12)
    assert rules.hold_band_on_ratio_step(stored, 12, 14) == rules.HOLD


@pytest.mark.parametrize("high, decision", [(875e6 / 0.97, rules.HOLD),
                                            (875e6 / 0.99, rules.SEARCH)])
def test_ratio_step_needs_two_percent_at_top(high, decision):
    assert rules.hold_band_on_ratio_step(_stored(700e6, high, 12), 12, 14) == decision


def test_ratio_step_up_and_down_differ():
    # 750 MHz lies under the bottom margin of this band, 875 MHz well inside
    stored = _stored(745e6, 1000e6, 12)
    assert rules.hold_band_on_ratio_step(stored, 12, 14) == rules.HOLD
    stored = _stored(745e6, 1000e6, 14)
    assert rules.hold_band_on_ratio_step(stored, 14, 12) == rules.SEARCH

    # and here 1 GHz lies over the top margin, 750 MHz inside
    stored = _stored(600e6, 880e6, 14)
    assert rules.hold_band_on_ratio_step(stored, 14, 12) == rules.HOLD
    assert rules.hold_band_on_ratio_step(stored, 14, 16) == rules.SEARCH


@pytest.mark.parametrize("stored", [(1638, 983), (1000, 1000), (0, 1200), (-5, 1200),
                                    (983.5, 1638), (983,), (983, 1200, 1638), None, "9831638",
                                    (True, 1638)])
def test_ratio_step_garbled_counts_fail(stored):
    with pytest.raises(rules.RuleError):
        rules.hold_band_on_ratio_step(stored, 12, 14)


@pytest.mark.parametrize("n_old, n_new", [(12, 13), (6, 8), (12.0, 14), (12, None)])
def test_ratio_step_bad_ratio_fails(n_old, n_new):
    with pytest.raises(rules.RuleError):
        rules.hold_band_on_ratio_step((983, 1638), n_old, n_new)


# ------------------------------------------------------------------------------
# Count limits for the controller
# ------------------------------------------------------------------------------

def test_acceptance_limits_known_answers():
    assert rules.acceptance_limits(16) == (1003, 1045)      # 1024 / 1.02, 1024 / 0.98
    assert rules.acceptance_limits(8) == (1003, 1307)       # 1024 * 10 / (8 * 0.98) = 1306.1


@pytest.mark.parametrize("n", rules.RATIOS)
def test_acceptance_limits_match_band_choice(n):
    low_limit, high_limit = rules.acceptance_limits(n)
    for low in (low_limit - 1, low_limit, low_limit + 1):
        for high in (high_limit - 1, high_limit, high_limit + 1):
            accepted = not rules.choose_band_from_counts([(low, 1024, high)], n).cal_fail
            assert accepted == (low <= low_limit and high >= high_limit), (n, low, high)


def test_hold_limits_known_answers():
    assert rules.hold_limits(12, 14) == (1171, 1220)
    assert rules.hold_limits(14, 12) == (860, 896)
    assert rules.hold_limits(16, 16) == rules.acceptance_limits(16)


@pytest.mark.parametrize("n_old", rules.RATIOS)
@pytest.mark.parametrize("n_new", rules.RATIOS)
def test_hold_limits_match_hold_rule(n_old, n_new):
    low_limit, high_limit = rules.hold_limits(n_old, n_new)
    for low in (low_limit - 1, low_limit, low_limit + 1):
        for high in (high_limit - 1, high_limit, high_limit + 1):
            decision = rules.hold_band_on_ratio_step((low, high), n_old, n_new)
            expected = rules.HOLD if low <= low_limit and high >= high_limit else rules.SEARCH
            assert decision == expected, (n_old, n_new, low, high)


@pytest.mark.parametrize("n_old, n_new", [(12, 13), (7, 8), (None, 8)])
def test_limits_bad_ratio_fails(n_old, n_new):
    with pytest.raises(rules.RuleError):
        rules.hold_limits(n_old, n_new)
    with pytest.raises(rules.RuleError):
        rules.acceptance_limits(n_new if n_old == 12 else n_old)


# ------------------------------------------------------------------------------
# State order
# ------------------------------------------------------------------------------

def test_check_runs_again_after_trim():
    order = rules.state_order()
    trim = order.index("TRIM")
    assert "CHECK" in order[trim + 1:]
    assert order.index("CHECK") < trim
    assert order[-1] == "LOCKED"


def test_fallback_has_no_trim_and_one_check():
    order = rules.state_order(fallback=True)
    assert "TRIM" not in order
    assert order.count("CHECK") == 1


def test_counts_current_only_at_the_code_that_stays():
    order = rules.state_order()
    trim = order.index("TRIM")
    codes = [8] * (trim + 1) + [11] * (len(order) - trim - 1)
    assert rules.counts_are_current(order, codes)
    single = ("BAND", "CHECK", "TRIM", "LOCKED")
    assert not rules.counts_are_current(single, (8, 8, 11, 11))
    assert rules.counts_are_current(single, (8, 8, 8, 8))


@pytest.mark.parametrize("codes", [(8, 8), (), None])
def test_counts_current_needs_a_code_per_state(codes):
    with pytest.raises((rules.RuleError, TypeError)):
        rules.counts_are_current(rules.state_order(), codes)


def test_fallback_flag_must_be_boolean():
    with pytest.raises(rules.RuleError):
        rules.state_order(fallback="no")
