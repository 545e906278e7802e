# ==============================================================================
# test_model_bench.py    tests of the corner model and relock measurement
# ==============================================================================

import math
import os

import numpy as np
import pytest

from model import corner, loop, measure, relock, rules

CASES  = os.path.join(os.path.dirname(__file__), "cases")
LEVELS = (0.95, 1.075, 1.20)
FREF   = 62.5e6


def _curves(f0=1e9, kappa=2.5, step=1.12):
    return np.array([[f0 * math.exp(kappa * (v - LEVELS[1])) / step ** band for v in LEVELS]
                     for band in range(corner.BANDS)])


def _parts(**changes):
    values = dict(levels=LEVELS, curves=_curves(), i_unit=0.625e-6, r=8e3, c1=85e-12,
                  c2=2.1e-12, f_reg=50e6)
    values.update(changes)
    return corner.Parts(**values)


def _case(n, bw, pm, kind=corner.ACCEPTED):
    return corner.Case(n, kind, 0, False, 12, 1.0, 2e9, 1.5e6, pm, bw)


# ------------------------------------------------------------------------------
# Lock point and cases
# ------------------------------------------------------------------------------

def test_lock_point_on_exponential_curve():
    frequencies = [1e9 * math.exp(2.5 * (v - 1.075)) for v in LEVELS]
    vlock, kvco = corner.lock_point(LEVELS, frequencies, 875e6)
    assert vlock == pytest.approx(1.075 + math.log(0.875) / 2.5, abs=1e-9)
    assert kvco == pytest.approx(2.5 * 875e6, rel=1e-6)


def test_lock_point_follows_curvature():
    # log frequency is 0.8 v^2 + 1.5 v + 20, so Kvco = f (1.6 v + 1.5)
    frequencies = [math.exp(0.8 * v * v + 1.5 * v + 20) for v in LEVELS]
    target = math.exp(0.8 * 1.1 ** 2 + 1.5 * 1.1 + 20)
    vlock, kvco = corner.lock_point(LEVELS, frequencies, target)
    assert vlock == pytest.approx(1.1, abs=1e-9)
    assert kvco == pytest.approx(target * (1.6 * 1.1 + 1.5), rel=1e-6)


def test_lock_point_out_of_reach_fails():
    with pytest.raises(corner.CornerError):
        corner.lock_point(LEVELS, [500e6, 550e6, 600e6], 1.5e9)


def test_cases_use_controller_codes():
    parts = _parts()
    found = corner.cases(parts)
    assert [(case.n, case.kind) for case in found] == [
        (8, "accepted"), (10, "accepted"), (10, "held"), (12, "accepted"), (12, "held"),
        (14, "accepted"), (14, "held"), (16, "accepted"), (16, "held")]

    accepted = {case.n: case for case in found if case.kind == corner.ACCEPTED}
    held = {case.n: case for case in found if case.kind == corner.HELD}
    for n in rules.RATIOS:
        choice = rules.choose_band_from_counts(corner.counts(parts, n), n)
        assert accepted[n].band == choice.band
        assert accepted[n].icp == corner.gain_code(parts, choice.band, n)
    for n in (10, 12, 14, 16):
        assert held[n].band == accepted[n - 2].band
        assert held[n].icp == rules.icp_for_ratio_step(accepted[n - 2].icp, n - 2, n)

    # N = 16, band 0 sits exactly on the nominal curve
    case = accepted[16]
    assert (case.band, case.icp) == (0, 12)
    assert case.vlock == pytest.approx(1.075, abs=1e-9)
    assert case.kvco == pytest.approx(2.5e9, rel=1e-6)
    equations = loop.Loop(icp=12 * 0.625e-6, kvco=2.5e9, n=16)
    assert case.bw == pytest.approx(loop.loop_bandwidth(equations), rel=1e-9)
    assert case.pm == pytest.approx(loop.crossover(equations)[1], rel=1e-9)


def test_held_band_raises_the_gain():
    found = corner.cases(_parts())
    for n in (10, 12, 14, 16):
        accepted, held = [case for case in found if case.n == n]
        assert held.vlock > accepted.vlock


def test_band_kept_after_cal_fail_is_held_only_by_the_rule():
    # the slowest band misses 500 MHz, so N = 8 keeps band 7 with cal_fail
    parts = _parts(curves=_curves(f0=1.6e9))
    found = corner.cases(parts)
    first = found[0]
    assert (first.n, first.band, first.cal_fail) == (8, 7, True)
    stored = tuple(corner.counts(parts, 8)[7][level] for level in (0, 2))
    decision = rules.hold_band_on_ratio_step(stored, 8, 10)
    held = [case for case in found if case.n == 10 and case.kind == corner.HELD]
    assert decision == rules.HOLD and held and held[0].band == 7 and held[0].cal_fail

    parts = _parts(curves=_curves(f0=1.9e9))
    found = corner.cases(parts)
    assert found[0].cal_fail and found[0].band == 7
    stored = tuple(corner.counts(parts, 8)[7][level] for level in (0, 2))
    assert rules.hold_band_on_ratio_step(stored, 8, 10) == rules.SEARCH
    assert not [case for case in found if case.n == 10 and case.kind == corner.HELD]


@pytest.mark.parametrize("changes", [
    {"levels": (0.95, 1.20, 1.075)},
    {"levels": (0.95, 1.075)},
    {"curves": _curves()[:7]},
    {"curves": np.where(_curves() > 1.2e9, np.nan, _curves())},
    {"curves": -_curves()},
    {"i_unit": 0.0},
    {"r": float("inf")},
    {"f_reg": "50 MHz"},
    {"c1": True},
])
def test_garbled_parts_fail(changes):
    with pytest.raises(corner.CornerError):
        _parts(**changes)


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

def test_worst_picks_each_extreme_in_both_orders():
    low = _case(8, 1.6e6, 66.0)
    high = _case(10, 3.2e6, 61.0, corner.HELD)
    middle = _case(16, 2.4e6, 64.0)
    for order in ([low, middle, high], [high, middle, low]):
        worst = corner.worst(order)
        assert worst["bw_min"] is low
        assert worst["bw_max"] is high
        assert worst["pm_min"] is high

    # the least margin need not sit with the widest loop
    narrow = _case(12, 1.55e6, 55.0)
    for order in ([narrow, high], [high, narrow]):
        worst = corner.worst(order)
        assert worst["pm_min"] is narrow and worst["bw_min"] is narrow
        assert worst["bw_max"] is high


@pytest.mark.parametrize("found", [[], [None], [_case(8, float("nan"), 60.0)], ["bw"]])
def test_worst_of_garbled_cases_fails(found):
    with pytest.raises(corner.CornerError):
        corner.worst(found)


# ------------------------------------------------------------------------------
# Regulator pole
# ------------------------------------------------------------------------------

def test_regulator_pole_known_answers():
    frequency = np.logspace(5, 9, 161)
    single = 1 / (1 + 1j * frequency / 60e6)
    pole, corner_frequency = corner.regulator_pole(frequency, single)
    assert pole == pytest.approx(60e6, rel=1e-3)
    assert corner_frequency == pytest.approx(60e6, rel=0.02)

    # two poles at 60 and 300 MHz lag like one near 50 MHz
    double = single / (1 + 1j * frequency / 300e6)
    pole, _ = corner.regulator_pole(frequency, double)
    assert pole == pytest.approx(1 / (1 / 60e6 + 1 / 300e6), rel=0.01)


@pytest.mark.parametrize("response", [
    lambda f: 1 + 1j * f / 60e6,              # a zero, phase lead
    lambda f: np.ones_like(f, dtype=complex),  # never falls 3 dB
    lambda f: np.full(f.shape, np.nan),
])
def test_regulator_pole_garbled_fails(response):
    frequency = np.logspace(5, 9, 161)
    with pytest.raises(corner.CornerError):
        corner.regulator_pole(frequency, response(frequency))


def test_regulator_pole_probe_outside_sweep_fails():
    frequency = np.logspace(7, 9, 81)
    with pytest.raises(corner.CornerError):
        corner.regulator_pole(frequency, 1 / (1 + 1j * frequency / 60e6))


# ------------------------------------------------------------------------------
# Relock time
# ------------------------------------------------------------------------------

WRITE   = 2e-6
TAU     = 1e-6
WINDOW  = 1 / FREF


def _record(start, settle_to, excess, tau=TAU, stop=12e-6, spacing=1e-9):
    """Frequency that jumps at WRITE and settles exponentially."""
    times = np.arange(0, stop, spacing)
    after = times >= WRITE
    frequency = np.full(times.shape, start)
    frequency[after] = settle_to * (1 + excess * np.exp(-(times[after] - WRITE) / tau))
    return times, frequency


def _expected(excess, tau=TAU):
    # window mean of an exponential is exp(-t/tau) tau (exp(W/tau) - 1) / W
    gain = tau * (math.exp(WINDOW / tau) - 1) / WINDOW
    return tau * math.log(abs(excess) * gain / relock.TOLERANCE)


@pytest.mark.parametrize("excess", [0.1, -0.1])
def test_relock_known_answer_from_either_side(excess):
    times, frequency = _record(750e6, 875e6, excess)
    times, average = relock.window_average(times, frequency, WINDOW)
    found = relock.settle_time(times, average, 875e6, WRITE)
    assert found == pytest.approx(_expected(excess), rel=2e-3)
    assert found == pytest.approx(4.613e-6, rel=2e-3)


def test_relock_scales_with_time_constant():
    times, frequency = _record(750e6, 875e6, 0.1, tau=TAU / 2)
    times, average = relock.window_average(times, frequency, WINDOW)
    found = relock.settle_time(times, average, 875e6, WRITE)
    assert found == pytest.approx(_expected(0.1, TAU / 2), rel=2e-3)


def test_relock_to_wrong_target_fails():
    # settles to 12 fref, so 14 fref is never reached
    times, frequency = _record(875e6, 750e6, 0.1)
    times, average = relock.window_average(times, frequency, WINDOW)
    with pytest.raises(measure.MeasureError):
        relock.settle_time(times, average, 875e6, WRITE)


def test_relock_needs_the_step():
    times = np.arange(0, 12e-6, 1e-9)
    frequency = np.full(times.shape, 875e6)
    with pytest.raises(measure.MeasureError):
        relock.settle_time(times, frequency, 875e6, WRITE)


def test_relock_needs_record_after_settling():
    times, frequency = _record(750e6, 875e6, 0.1, stop=7e-6)
    times, average = relock.window_average(times, frequency, WINDOW)
    with pytest.raises(measure.MeasureError):
        relock.settle_time(times, average, 875e6, WRITE)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1e-6, 1e-6, 2e-6], [1.0, 1.0, 1.0, 1.0]),
    ([0.0, 1e-6, 2e-6], [1.0, float("nan"), 1.0]),
    ([0.0, 1e-6, 2e-6], [1.0, 1.0]),
    ([0.0, 1e-6, 2e-6], ["fast", 1.0, 1.0]),
])
def test_garbled_record_fails(times, values):
    with pytest.raises(measure.MeasureError):
        relock.window_average(times, values, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        relock.settle_time(times, values, 1.0, 0.0)


def test_window_average_known_answer():
    times = np.linspace(0, 1e-6, 1001)
    times_out, average = relock.window_average(times, 5e8 + 1e14 * times, 0.1e-6)
    assert times_out[0] == pytest.approx(0.1e-6)
    assert np.allclose(average, 5e8 + 1e14 * (times_out - 0.05e-6), rtol=1e-9)
    with pytest.raises(measure.MeasureError):
        relock.window_average(times, times, 2e-6)


def test_regulator_output_lags_a_ramp():
    times = np.linspace(0, 200e-9, 2001)
    f_reg = 50e6
    tau = 1 / (2 * math.pi * f_reg)
    vreg = relock.regulator_output(times, 1.0 + 1e6 * times, f_reg)
    # after the start transient a one-pole filter trails a ramp by tau
    late = times > 20 * tau
    assert np.allclose(vreg[late], 1.0 + 1e6 * (times[late] - tau), atol=1e-9)


# ------------------------------------------------------------------------------
# Oscillator fit, counter and simulator files
# ------------------------------------------------------------------------------

def test_fit_passes_through_both_lock_points():
    frequencies = [math.exp(0.8 * v * v + 1.5 * v + 17.98) for v in LEVELS]
    f0, v0, kappa = relock.fit_curve(LEVELS, frequencies, 12, 14)
    v14, _ = corner.lock_point(LEVELS, frequencies, 14 * FREF)
    assert (f0, v0) == (pytest.approx(750e6), pytest.approx(corner.lock_point(LEVELS, frequencies, 750e6)[0]))
    assert f0 * math.exp(kappa * (v14 - v0)) == pytest.approx(875e6, rel=1e-9)


def _counter_period(m_old, m_new, write):
    table = {}
    for line in relock.counter_states(m_old, m_new).splitlines()[1:]:
        state, level, bit, _, following = line.split()
        table[(int(state), int(bit))] = (level, int(following))
    state, levels = 0, []
    for steps in range(1, 17):
        levels.append(table[(state, write)][0])
        state = table[(state, write)][1]
        if state == 0:
            return steps, levels
    raise AssertionError("the counter never wraps")


def test_counter_changes_modulus_with_the_write():
    assert _counter_period(6, 7, 0) == (6, ["1s"] * 3 + ["0s"] * 3)
    assert _counter_period(6, 7, 1) == (7, ["1s"] * 3 + ["0s"] * 4)
    assert _counter_period(7, 6, 0)[0] == 7
    assert _counter_period(7, 6, 1)[0] == 6


def test_relock_record_files_read(tmp_path):
    step = relock.Step(f0=750e6, v0=1.0, kappa=2.5, icp_old=8e-6, icp_new=9e-6)
    with pytest.raises(measure.MeasureError):
        relock.measure_run(step, str(tmp_path))
    with pytest.raises(measure.MeasureError):
        relock.measure_run(step, os.path.join(CASES, "modelbench_garbled"))


def test_relock_deck_carries_step(tmp_path):
    step = relock.Step(f0=750e6, v0=1.0, kappa=2.5, icp_old=8.125e-6, icp_new=9.375e-6,
                       header=os.path.join(CASES, "model_broken_header.spice"))
    deck = open(relock.write_deck(step, str(tmp_path))).read()
    assert ".param icp_old = 8.125000e-06" in deck and ".param icp_new = 9.375000e-06" in deck
    assert ".lib" not in deck
    # 200 steps a ref cycle, the ring's edges placed by d_osc between them
    assert " 0 8.000000e-11 uic" in deck
    assert "Aedges    rate  d_clk  ring_edges" in open(os.path.join(relock.MODEL, "relock.sp")).read()
    write = open(tmp_path / "write.txt").read().split()
    assert float(write[2]) == pytest.approx(step.write_time)
    # the write falls midway between ref rising edges
    assert (step.write_time - relock.REF_START) * FREF % 1 == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# Relock set-up of the bench
# ------------------------------------------------------------------------------

def test_relock_step_from_band_accepted_at_twelve():
    from benches import model_loop as bench

    parts = _parts()
    band, icp_old, icp_new, step = bench.relock_step(parts, None)
    choice = rules.choose_band_from_counts(corner.counts(parts, 12), 12)
    assert band == choice.band == 3
    assert icp_old == corner.gain_code(parts, band, 12)
    assert icp_new == rules.icp_for_ratio_step(icp_old, 12, 14)
    assert step.icp_new == pytest.approx(icp_new * 0.625e-6)
    assert (step.f0, step.kappa) == (pytest.approx(750e6), pytest.approx(2.5))
    assert step.v0 == pytest.approx(1.075 + math.log(0.75 * 1.12 ** 3) / 2.5)


def test_relock_step_without_accepted_band_fails():
    from benches import model_loop as bench

    with pytest.raises(bench.NotReached):
        bench.relock_step(_parts(curves=_curves(f0=3e9)), None)


def test_group_without_band_leaves_others_and_exit(capsys):
    from benches import model_loop as bench

    def unreached():
        raise bench.NotReached("no band is accepted at N = 12")

    def measured():
        print("bw_max_mhz = 2.4000")

    assert bench.run_groups((("relock", unreached), ("loop", measured))) == 0
    out = capsys.readouterr().out
    assert "note: relock figures not measured: no band is accepted at N = 12" in out
    assert "bw_max_mhz = 2.4000" in out


def test_group_error_makes_exit_non_zero(capsys):
    from benches import model_loop as bench

    def broken():
        raise measure.MeasureError("no edge")

    def unreached():
        raise bench.NotReached("no band")

    assert bench.run_groups((("loop", broken), ("relock", unreached))) == 1
    assert bench.run_groups((("relock", unreached), ("loop", broken))) == 1
    assert "error: loop: no edge" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Ratios without a band
# ------------------------------------------------------------------------------

def test_unaccepted_ratios_counted_and_left_out_of_worst():
    # band 7 at f0 = 1.9 GHz stays above 625 MHz, so N = 8 and 10 have no band
    parts = _parts(curves=_curves(f0=1.9e9))
    assert corner.unaccepted(parts) == [8, 10]
    found = corner.cases(parts)
    worst = corner.worst(found)
    assert all(not case.cal_fail for case in worst.values())
    assert corner.unaccepted(_parts()) == []


def test_ratio_out_of_reach_is_dropped_not_raised():
    parts = _parts(curves=_curves(f0=3.0e9))
    found = corner.cases(parts)
    assert 8 in corner.unaccepted(parts)
    assert not [case for case in found if case.n == 8]


def test_worst_without_any_accepted_band_fails():
    failed = corner.Case(8, corner.ACCEPTED, 7, True, 12, 1.0, 2e9, 1.5e6, 60.0, 2e6)
    with pytest.raises(corner.CornerError):
        corner.worst([failed])


# ------------------------------------------------------------------------------
# Lock-in of the ring-loaded regulator
# ------------------------------------------------------------------------------

def _wobble(phase, ripple=0.02, seed=3):
    # uneven time steps, DC, the probe sine and ripple at the ring frequency
    steps = np.random.default_rng(seed).uniform(2e-12, 12e-12, 90000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    ring = 1.013e9
    wave = (1.0 + 5e-3 * np.cos(2 * math.pi * 2e6 * time - phase)
            + ripple * np.sin(2 * math.pi * ring * time) ** 3)
    edges = np.arange(1, int(time[-1] * ring)) / ring
    return time, wave, edges


@pytest.mark.parametrize("phase", [0.02, -0.3, 1.2])
def test_lock_in_known_sine(phase):
    time, wave, edges = _wobble(phase)
    answer = corner.lock_in(*corner.cycle_means(time, wave, edges), 2e6, 100e-9)
    assert abs(answer) == pytest.approx(5e-3, rel=1e-4)
    assert np.angle(answer) == pytest.approx(-phase, abs=1e-4)


def test_cycle_means_known_answer():
    time = np.linspace(0, 10, 1001)
    middles, means = corner.cycle_means(time, 2 * time + np.sin(2 * math.pi * time), [1.0, 2.5, 4.0])
    assert np.allclose(middles, [1.75, 3.25])
    expected = [2 * 1.75 - (math.cos(2 * math.pi * 2.5) - math.cos(2 * math.pi * 1.0)) / (2 * math.pi * 1.5),
                2 * 3.25 - (math.cos(2 * math.pi * 4.0) - math.cos(2 * math.pi * 2.5)) / (2 * math.pi * 1.5)]
    assert np.allclose(means, expected, atol=1e-4)


def test_lock_in_record_too_short_fails():
    time, wave, edges = _wobble(0.1)
    with pytest.raises(corner.CornerError):
        corner.lock_in(time, wave, 2e6, 300e-9)
    with pytest.raises(corner.CornerError):
        corner.lock_in(time[::-1], wave, 2e6, 100e-9)
    with pytest.raises(corner.CornerError):
        corner.cycle_means(time, wave, edges[::-1])


def test_pole_from_lag():
    for pole in (40e6, 120e6):
        response = 1 / (1 + 1j * 2e6 / pole)
        assert corner.pole_from_lag(response, 2e6) == pytest.approx(pole, rel=1e-9)
    with pytest.raises(corner.CornerError):
        corner.pole_from_lag(1 + 0.01j, 2e6)


# ------------------------------------------------------------------------------
# Trim code at the null of c0
# ------------------------------------------------------------------------------

def _counted(c0):
    calls = []

    def at(code):
        calls.append(code)
        return c0(code)
    return at, calls


@pytest.mark.parametrize("sign", [1, -1])
def test_null_code_either_slope(sign):
    at, calls = _counted(lambda code: sign * 0.02 * (code - 6.3))
    code, crossed, seen = corner.null_code(at)
    assert (code, crossed) == (6, True)
    assert len(calls) == len(set(calls)) <= 6
    at, _ = _counted(lambda code: sign * 0.02 * (code - 6.7))
    assert corner.null_code(at)[0] == 7


def test_null_code_takes_lower_on_tie():
    at, _ = _counted(lambda code: code - 6.5)
    assert corner.null_code(at)[0] == 6


@pytest.mark.parametrize("sign", [1, -1])
def test_null_code_without_sign_change(sign):
    # c0 of one sign over the whole range: the end of least |c0|, in both orders
    at, _ = _counted(lambda code: sign * (0.1 + 0.01 * code))
    assert corner.null_code(at)[:2] == (0, False)
    at, _ = _counted(lambda code: sign * (0.3 - 0.01 * code))
    assert corner.null_code(at)[:2] == (15, False)


def test_null_code_garbled_value_fails():
    with pytest.raises(corner.CornerError):
        corner.null_code(lambda code: float("nan"))
    with pytest.raises(corner.CornerError):
        corner.null_code(lambda code: "0.1")


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("null", [4.6, 9.2, 12.4])
def test_null_code_on_pull_up_scale(sign, null):
    # c0 straight in the reciprocal of the pull-up width finds the null in four calls
    base = 22 / 5
    at, calls = _counted(lambda code: sign * (1 / (code + base) - 1 / (null + base)))
    code, crossed, _ = corner.null_code(at, base_units=base)
    assert (code, crossed) == (round(null), True)
    assert len(calls) == len(set(calls)) <= 4


@pytest.mark.parametrize("sign", [1, -1])
def test_null_code_on_pull_up_scale_survives_another_shape(sign):
    # a step far from the assumed shape still ends at the crossing within the bisection's count
    at, calls = _counted(lambda code: sign * (0.5 if code < 13 else -0.01))
    code, crossed, _ = corner.null_code(at, base_units=22 / 5)
    assert (code, crossed) == (13, True)
    assert len(calls) <= 8
    with pytest.raises(corner.CornerError):
        corner.null_code(at, base_units=0.0)


# ------------------------------------------------------------------------------
# Detector load in the tuning curves
# ------------------------------------------------------------------------------

def test_tuning_deck_loads_p1_with_the_idle_detector():
    from benches import blocks

    text = blocks.tuning_deck({"vdd": 1.8}, LEVELS, [(0, 1, 30e-9)])
    lines = [line.split() for line in text.splitlines()]
    detector = [line for line in lines if line and line[0].lower() == "xdetector"]
    assert detector == [["Xdetector", "p1", "vreg", "idle", "idle", "idle", "duty_out", "vbp",
                         "vdd", "0", "duty_detector"]]
    assert ["Vidle", "idle", "0", "0"] in lines


@pytest.mark.parametrize("trim, high", [(8, {"trim3"}), (4, {"trim2"}), (11, {"trim0", "trim1", "trim3"})])
def test_tuning_deck_drives_the_trim_code(trim, high):
    from benches import blocks

    text = blocks.tuning_deck({"vdd": 1.8}, LEVELS, [(0, 2, 30e-9)], trim=trim)
    lines = [line.split() for line in text.splitlines()]
    driven = {line[1]: float(line[3]) for line in lines if line and line[0].startswith("Vtrim")}
    assert driven == {f"trim{bit}": 1.8 if f"trim{bit}" in high else 0.0 for bit in range(4)}


# ------------------------------------------------------------------------------
# Tuning table from sized runs
# ------------------------------------------------------------------------------

def _fake_tuning(monkeypatch, tmp_path, frequency_of, settle=0.0):
    """A stand-in for spice.run that writes each tuning point's clk_out at frequency_of(band, level).

    The ring runs at twice its frequency until settle, so that its first edges after SETTLE are not settled.
    """
    from benches import blocks, spice

    decks = []

    def run(site, name, body, stop=None):
        decks.append(name)
        lines = body.splitlines()
        for index, line in enumerate(lines):
            if not line.startswith("wrdata "):
                continue
            band, level = (int(part[1:]) for part in line.split()[1][len("tuning_"):-len(".dat")].split("_"))
            _, _, stop_time, _, step = lines[index - 1].split()
            time = np.arange(0, float(stop_time) + 1e-15, float(step))
            frequency = frequency_of(band, level)
            phase = np.where(time < settle, 2 * frequency * time, frequency * (time + settle))
            wave = 0.9 + 0.9 * np.sin(2 * math.pi * phase)
            np.savetxt(tmp_path / blocks.point_file(band, level), np.column_stack([time, wave]),
                       header="time v(clk_out)", comments="")
        return ""

    monkeypatch.setattr(spice, "run", run)
    return {"vdd": 1.8, "dir": tmp_path}, decks


def test_point_run_known_answer():
    from benches import blocks

    # 10 ns of settling and 13 periods at 800 MHz, on the next 0.1 ns, in steps of at most 1/60 ns
    band, level, stop, step = blocks.point_run(2, 1, 0.8e9, 1e9)
    assert (band, level) == (2, 1)
    assert stop == pytest.approx(26.3e-9)
    assert step == pytest.approx(26.3e-9 / 1578)
    assert blocks.point_run(7, 0, 150e6, 200e6)[2] == blocks.STOP


@pytest.mark.parametrize("slowest, fastest", [(1e9, 0.8e9), (0.0, 1e9), (float("nan"), 1e9)])
def test_point_run_without_a_range_fails(slowest, fastest):
    from benches import blocks

    with pytest.raises(measure.MeasureError):
        blocks.point_run(0, 0, slowest, fastest)


def test_tuning_deck_carries_each_step():
    from benches import blocks

    run = blocks.point_run(0, 2, 1.1e9, 2.3e9)
    text = blocks.tuning_deck({"vdd": 1.8}, LEVELS, [run, (3, 1, 29.7e-9)])
    # 21.9 ns in 3023 equal steps, so the last one ends on the stop time
    assert run[2] / run[3] == pytest.approx(3023, abs=1e-9)
    assert "tran 5p 2.19e-08 0 7.24445914654e-12" in text
    assert "tran 5p 2.97e-08 0 1e-11" in text


def test_measure_runs_sends_short_and_coarse_points_again(monkeypatch, tmp_path):
    from benches import blocks

    table = {(0, 0): 700e6, (1, 0): 300e6, (2, 0): 1.5e9}
    site, _ = _fake_tuning(monkeypatch, tmp_path, lambda band, level: table[(band, level)])
    runs = [blocks.point_run(0, 0, 600e6, 700e6),      # as planned
            blocks.point_run(1, 0, 600e6, 700e6),      # half as fast, too few edges
            blocks.point_run(2, 0, 600e6, 700e6)]      # twice as fast, too few steps a period
    found, again = blocks.measure_runs(site, "tuning_1", LEVELS, runs)
    assert list(found) == [(0, 0)]
    assert found[(0, 0)] == pytest.approx(700e6, rel=1e-3)
    assert again == [(1, 0, blocks.STOP, runs[1][3]),
                     (2, 0, runs[2][2], pytest.approx(1 / (blocks.STEPS * 1.5e9), rel=1e-3))]


def test_measure_runs_fails_when_the_long_run_is_short(monkeypatch, tmp_path):
    from benches import blocks

    site, _ = _fake_tuning(monkeypatch, tmp_path, lambda band, level: 60e6)
    with pytest.raises(measure.MeasureError):
        blocks.measure_runs(site, "tuning_1", LEVELS, [(0, 0, blocks.LONG_STOP, 20e-12)])


def test_tuning_table_known_answer(monkeypatch, tmp_path):
    from benches import blocks

    # band steps of 1.15 rather than the estimate's 1.12, and a slow level 0
    def frequency_of(band, level):
        return (0.55e9, 1.3e9, 2.1e9)[level] / 1.15 ** band

    site, decks = _fake_tuning(monkeypatch, tmp_path, frequency_of, settle=14e-9)
    curves = blocks.tuning(site, LEVELS)
    expected = np.array([[frequency_of(band, level) for level in range(3)] for band in range(8)])
    assert curves.shape == (8, 3)
    assert np.allclose(curves, expected, rtol=2e-3)
    assert decks[0] == "tuning_band0_1" and "tuning_1" in decks
    assert len(decks) <= 4


def test_tuning_header_keeps_clk_out_and_the_corner(tmp_path):
    from benches import model_loop as bench

    site = {"vdd": 1.8, "dir": tmp_path, "header": "/kit/header.spice", "corner": "tt"}
    changed = bench.tuning_site(site)
    lines = open(changed["header"]).read().splitlines()
    assert lines == ['.include "/kit/header.spice"', ".option noopiter", ".save v(clk_out)"]
    assert {**changed, "header": site["header"]} == site


def test_last_step_failures_of_a_deck_with_several_runs():
    from benches import spice

    case = open(os.path.join(CASES, "loop_final_step.log")).read()
    second = case.replace("time = 4.1e-06", "time = 2.72e-08")
    assert spice.finished_at(case + second, [2.72e-8, 4.1e-6, 3e-8])
    assert spice.finished_at(case, [2.72e-8, 4.1e-6])
    # each failure needs a run of its own ending there, and nothing else may fail
    assert not spice.finished_at(case + case, [4.1e-6, 2.72e-8])
    assert not spice.finished_at(case + second, [4.1e-6])
    assert not spice.finished_at(case + "Error: singular matrix\n", [4.1e-6])
    assert not spice.finished_at(case, [])
    assert not spice.finished_at("", [4.1e-6])


def test_tuning_without_a_record_fails(monkeypatch, tmp_path):
    from benches import blocks, spice

    monkeypatch.setattr(spice, "run", lambda site, name, body, stop=None: "")
    with pytest.raises(measure.MeasureError):
        blocks.tuning({"vdd": 1.8, "dir": tmp_path}, LEVELS)


# ------------------------------------------------------------------------------
# Null search from the reset code
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("null", [3.6, 11.3])
def test_null_code_from_the_reset_code(null):
    base = 22 / 5

    # a falling c0 needs only the end on its own side of code 8
    at, calls = _counted(lambda code: 1 / (code + base) - 1 / (null + base))
    assert corner.null_code(at, base_units=base, first=8)[:2] == (round(null), True)
    assert calls[0] == 8 and (0 in calls) != (15 in calls)

    # a rising one costs the other end as well and still finds the null
    at, calls = _counted(lambda code: 1 / (null + base) - 1 / (code + base))
    assert corner.null_code(at, base_units=base, first=8)[:2] == (round(null), True)
    assert 0 in calls and 15 in calls


@pytest.mark.parametrize("sign", [1, -1])
def test_null_code_from_the_reset_code_without_crossing(sign):
    at, calls = _counted(lambda code: sign * (0.05 + 0.01 * (code - 8) ** 2))
    assert corner.null_code(at, base_units=22 / 5, first=8)[:2] == (8, False)
    assert sorted(calls) == [0, 8, 15]
    with pytest.raises(corner.CornerError):
        corner.null_code(at, first=15)
