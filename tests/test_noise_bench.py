# ==============================================================================
# test_noise_bench.py    tests of the noise bench's searches and figures
# ==============================================================================

import math

import numpy as np
import pytest

from benches import duty
from benches import noise as bench
from model import corner, isf, loop_noise, measure, trim_search

BASE   = 22 / 5
WINDOW = (0.90, 1.43)
SITE   = {"vdd": 1.8}


# ------------------------------------------------------------------------------
# Each code at its own operating point
# ------------------------------------------------------------------------------

def _ring(frequency_of):
    """A stand-in for isf.prerun whose ring runs at frequency_of(vreg, code)."""
    calls = []

    def prerun(site, band, vreg, code, name, periods, reltol=None, steps=None):
        calls.append((code, vreg))
        return None, frequency_of(vreg, code), None
    return prerun, calls


def test_secant_step_known_answer():
    # 0.45 + 0.75 (1000/900)^(1/1.25) = 1.26596 V
    assert bench.secant_vreg(1.2, 900e6, 1.25) == pytest.approx(1.26596, abs=1e-5)
    assert bench.secant_vreg(1.2, 1.1e9, 1.25) < 1.2
    with pytest.raises(corner.CornerError):
        bench.secant_vreg(1.2, 900e6, -1.25)
    # (0.8 / 0.6)^1.5 = 1.5396
    assert bench.exponent_between((1.05, 1e9), (1.25, 1.5396e9)) == pytest.approx(1.5, abs=1e-4)
    assert bench.exponent_between((1.05, 1e9), (1.25, 0.9e9)) is None


def test_own_points_reach_the_target_for_every_code(monkeypatch):

    # stronger pull-up at higher codes, a curved law in vreg
    def frequency_of(vreg, code):
        return 1e9 * (1 + 0.3 * (1 / 4.4 - 1 / (code + 4.4)) * 4.4) * ((vreg - 0.45) / 0.75) ** 1.3

    prerun, calls = _ring(frequency_of)
    monkeypatch.setattr(isf, "prerun", prerun)
    points = bench.OwnPoints({"vdd": 1.8}, 2, 1.2)
    for code in (8, 0, 15, 5, 6):
        vreg, frequency = points(code)
        assert abs(frequency / 1e9 - 1) <= bench.SEARCH_TOLERANCE
        assert frequency_of(vreg, code) == pytest.approx(frequency)
    assert points.runs == len(calls) <= 16
    assert points(0) == points.found[0] and points.runs == len(calls)


def test_own_points_run_a_slow_ring_longer(monkeypatch):

    periods_seen = []

    def prerun(site, band, vreg, code, name, periods, reltol=None, steps=None):
        periods_seen.append(periods)
        frequency = 1e9 * ((vreg - 0.45) / 0.75) ** 1.25
        if frequency < 0.8e9 and periods == bench.SEARCH_PERIODS:
            raise isf.IsfError("too few rising p1 edges")
        return {"time": None}, frequency, None

    monkeypatch.setattr(isf, "prerun", prerun)
    points = bench.OwnPoints({"vdd": 1.8}, 0, 0.95)
    vreg, frequency = points(8)
    assert vreg == pytest.approx(1.2, abs=0.005)
    assert periods_seen[:2] == [bench.SEARCH_PERIODS, 3 * bench.SEARCH_PERIODS]
    assert points.runs == len(periods_seen)

    # a ring that does not start even in the longer run is an error
    def dead(site, band, vreg, code, name, periods, reltol=None, steps=None):
        raise isf.IsfError("the ring does not start")

    monkeypatch.setattr(isf, "prerun", dead)
    with pytest.raises(isf.IsfError):
        bench.OwnPoints({"vdd": 1.8}, 0, 1.2)(8)


def test_own_points_out_of_reach(monkeypatch):

    # 1 GHz needs 2.5 V, so the code stays at the top of the window and is marked short
    prerun, _ = _ring(lambda vreg, code: 1e9 * (vreg / 2.5) ** 1.3)
    monkeypatch.setattr(isf, "prerun", prerun)
    points = bench.OwnPoints({"vdd": 1.8}, 0, 1.2)
    vreg, frequency = points(8)
    assert vreg == 1.8 and points.short == {8}
    assert frequency == pytest.approx(1e9 * (1.8 / 2.5) ** 1.3)
    with pytest.raises(corner.CornerError):
        bench.on_target(frequency, "ring")


@pytest.mark.parametrize("frequency, inside", [(1.004e9, True), (0.996e9, True),
                                               (1.006e9, False), (0.994e9, False)])
def test_on_target_both_sides(frequency, inside):
    if inside:
        bench.on_target(frequency, "ring")
    else:
        with pytest.raises(corner.CornerError):
            bench.on_target(frequency, "ring")


# ------------------------------------------------------------------------------
# PFD pulse
# ------------------------------------------------------------------------------

def test_pulse_widths_known_answer():
    time = np.linspace(0, 20e-9, 20001)
    wave = np.where((time % 8e-9 >= 2e-9) & (time % 8e-9 < 2.55e-9), 1.8, 0.0)
    widths = bench.pulse_widths(time, wave, 0.9, 5e-9)
    assert widths == pytest.approx([0.55e-9, 0.55e-9], abs=2e-12)
    # a pulse still high at the end of the record is not counted
    cut = time < 18.3e-9
    assert bench.pulse_widths(time[cut], wave[cut], 0.9, 5e-9).size == 1
    with pytest.raises(measure.MeasureError):
        bench.pulse_widths(time, wave, 0.9, 19e-9)
    with pytest.raises(measure.MeasureError):
        bench.pulse_widths(time, wave[:-1], 0.9, 0.0)


def _pfd_run(tmp_path, monkeypatch, widths, stops):
    """A stand-in for spice.run that writes up and dn pulses of the given widths at each ref edge."""
    from benches import spice

    def run(site, name, body, stop=None):
        stops.append(stop)
        time = np.arange(0, stop + 1e-15, 1e-12)
        up, dn = np.zeros_like(time), np.zeros_like(time)
        for index, (width_up, width_dn) in enumerate(widths):
            edge = bench.PFD_DELAY + index * bench.PFD_PERIOD
            up[(time >= edge) & (time < edge + width_up)] = 1.8
            dn[(time >= edge) & (time < edge + width_dn)] = 1.8
        np.savetxt(tmp_path / "pfd_pulse.dat", np.column_stack([time, up, dn]),
                   header="time v(up) v(dn)", comments="")
        return ""

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt pfd ref fb up up_b dn dn_b vdd vss\n.ends\n")
    monkeypatch.setattr(spice, "run", run)
    return {"dir": tmp_path, "netlist": str(netlist), "vdd": 1.8}


def test_pfd_pulse_drops_the_first_pair(tmp_path, monkeypatch, capsys):
    # the first pulses run long while the bias settles
    stops = []
    site = _pfd_run(tmp_path, monkeypatch, [(527e-12, 637e-12), (524e-12, 634e-12)], stops)
    assert bench.pfd_pulse(site, 1.13, 9) == pytest.approx(579e-12, abs=2e-12)
    assert stops == [pytest.approx(18e-9)]
    out = capsys.readouterr().out
    assert "pfd_up_ps = 524" in out and "pfd_dn_ps = 634" in out


def test_pfd_pulse_without_a_second_pair_fails(tmp_path, monkeypatch):
    site = _pfd_run(tmp_path, monkeypatch, [(527e-12, 637e-12)], [])
    with pytest.raises(measure.MeasureError):
        bench.pfd_pulse(site, 1.13, 9)



# ------------------------------------------------------------------------------
# vctrl of each code with the loop locked
# ------------------------------------------------------------------------------

def _null_shift(code):
    # vctrl of 1 GHz rises as the pull-up weakens, straight in 1/(code + BASE)
    return 1.15 + 0.9 * (1 / (code + BASE) - 1 / (8 + BASE))


def _locked(vctrl_of=_null_shift):
    """A stand-in for locked_frequency, log f curved in vctrl about each code's own point."""
    calls = []

    def frequency(site, band, code, vctrl, name):
        calls.append((code, vctrl, name))
        offset = vctrl - vctrl_of(code)
        return float(1e9 * math.exp(2.2 * offset - 1.5 * offset ** 2))
    return frequency, calls


def test_pull_up_guess_known_answers():
    def line(code):
        return 1.0 - 2 / (code + BASE)

    def parabola(code):
        return 1.0 - 2 / (code + BASE) + 5 / (code + BASE) ** 2

    assert bench.pull_up_guess({}, 5) is None
    assert bench.pull_up_guess({8: 1.2}, 3) == 1.2
    assert bench.pull_up_guess({8: line(8), 5: line(5)}, 1) == pytest.approx(line(1), abs=1e-12)
    known = {code: parabola(code) for code in (8, 5, 12, 15)}
    # the three nearest codes to 6 are 5, 8 and 12
    assert bench.pull_up_guess(known, 6) == pytest.approx(parabola(6), abs=1e-12)


def test_log_slope_known_answer():
    assert bench.log_slope((1.0, 1e9), (1.1, 1e9 * math.exp(0.2))) == pytest.approx(2.0)
    assert bench.log_slope((1.1, 1e9 * math.exp(0.2)), (1.0, 1e9)) == pytest.approx(2.0)
    assert bench.log_slope((1.0, 1e9), (1.1, 0.9e9)) is None
    assert bench.log_slope((1.0, 1e9), (1.0, 1.1e9)) is None


def test_locked_codes_reach_the_target_at_every_code(monkeypatch):
    frequency, calls = _locked()
    monkeypatch.setattr(bench, "locked_frequency", frequency)
    codes = bench.LockedCodes(SITE, 1, 1.16, 2.0)
    for code in (8, 7, 5, 1, 3, 4, 2, 15, 0):
        vctrl, found, held = codes(code)
        assert not held
        assert abs(found / 1e9 - 1) <= bench.LOCK_TOLERANCE
        offset = vctrl - _null_shift(code)
        assert found == pytest.approx(1e9 * math.exp(2.2 * offset - 1.5 * offset ** 2))
        assert vctrl == pytest.approx(_null_shift(code), abs=2e-3)
    assert codes.runs == len(calls) <= 20

    # a code already found is not run again
    assert codes(5) == codes.found[5] and codes.runs == len(calls)
    assert len({name for _, _, name in calls}) == len(calls)


@pytest.mark.parametrize("needed, end", [(1.60, 1.43), (0.80, 0.90)])
def test_locked_codes_held_at_either_end_of_the_window(monkeypatch, needed, end):
    frequency, _ = _locked(lambda code: needed)
    monkeypatch.setattr(bench, "locked_frequency", frequency)
    codes = bench.LockedCodes(SITE, 0, 1.16, 2.0)
    assert codes.window == pytest.approx(WINDOW)
    vctrl, found, held = codes(3)
    assert held and vctrl == pytest.approx(end)
    assert (found < 1e9) == (needed > end)

    # a held code does not steer the guess of the next one
    frequency, calls = _locked()
    monkeypatch.setattr(bench, "locked_frequency", frequency)
    vctrl, _, held = codes(8)
    assert not held and calls[0][1] == pytest.approx(1.16)


@pytest.mark.parametrize("value", [float("nan"), -1e9, 0.0, "1e9", None, True])
def test_locked_codes_garbled_frequency_fails(monkeypatch, value):
    monkeypatch.setattr(bench, "locked_frequency", lambda site, band, code, vctrl, name: value)
    with pytest.raises(corner.CornerError):
        bench.LockedCodes(SITE, 0, 1.16, 2.0)(8)
    with pytest.raises(corner.CornerError):
        bench.LockedCodes(SITE, 0, 1.16, 2.0)(8, (1.16, value))


def test_locked_codes_from_a_measured_point(monkeypatch):
    frequency, calls = _locked()
    monkeypatch.setattr(bench, "locked_frequency", frequency)
    codes = bench.LockedCodes(SITE, 1, 1.16, 2.2)

    # a point on target costs no run, one 3 % slow costs the secant's runs
    on_target = frequency(SITE, 1, 8, _null_shift(8) + 1e-3, "read")
    assert codes(8, (_null_shift(8) + 1e-3, on_target)) == (_null_shift(8) + 1e-3, on_target, False)
    slow = _null_shift(7) - math.log(1.03) / 2.2
    vctrl, found, held = codes(7, (slow, frequency(SITE, 1, 7, slow, "read")))
    assert not held and abs(found / 1e9 - 1) <= bench.LOCK_TOLERANCE
    assert codes.runs == len(calls) - 2 and 1 <= codes.runs <= 2
    assert all(vctrl > slow for _, vctrl, _ in calls[2:])


def _own(code):
    return 1.4 - 2 / (code + BASE)


def test_locked_codes_guess_from_own_points():
    asked = []

    def own(code):
        asked.append(code)
        return _own(code)

    codes = bench.LockedCodes(SITE, 1, 1.16, 2.2, own=own)
    assert codes.guess(5) == pytest.approx(1.16) and asked == []
    codes.found[8] = (_own(8) + 0.012, 1e9, False)
    codes.found[2] = (1.43, 0.9e9, True)
    # the offset at code 8 carries over, the held code is left out
    for code in (1, 2, 5, 6):
        assert codes.guess(code) == pytest.approx(_own(code) + 0.012, abs=1e-12)
    assert set(asked) == {1, 2, 5, 6, 8}

    # each guess takes the offset of the nearest code found
    codes.found[4] = (_own(4) + 0.010, 1e9, False)
    assert codes.guess(3) == pytest.approx(_own(3) + 0.010, abs=1e-12)
    assert codes.guess(7) == pytest.approx(_own(7) + 0.012, abs=1e-12)
    # code 6 lies two from each, and the tie goes to the lower code
    assert codes.guess(6) == pytest.approx(_own(6) + 0.010, abs=1e-12)
    assert bench.LockedCodes(SITE, 1, 1.16, 2.2).guess(4) == pytest.approx(1.16)

    # clamped to the window
    assert bench.LockedCodes(SITE, 1, 1.6, 2.2).guess(8) == pytest.approx(WINDOW[1])
    assert bench.LockedCodes(SITE, 1, 0.5, 2.2).guess(8) == pytest.approx(WINDOW[0])


def test_locked_codes_give_up_after_their_runs(monkeypatch):
    # a ring that jumps 2 % either side of the target on every run never settles
    calls = []

    def frequency(site, band, code, vctrl, name):
        calls.append(vctrl)
        return 1e9 * (1.02 if len(calls) % 2 else 0.98)

    monkeypatch.setattr(bench, "locked_frequency", frequency)
    with pytest.raises(corner.CornerError):
        bench.LockedCodes(SITE, 0, 1.16, 2.0)(8)
    assert len(calls) == bench.LOCK_STEPS


# ------------------------------------------------------------------------------
# Detector readings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [1.008e9, 0.992e9])
def test_reading_near_the_target_passes(frequency):
    reading = bench.Reading(1.1612, frequency, False, (1, 0))
    text = bench.check_reading(5, reading, WINDOW)
    assert "1.1612 V" in text and f"{frequency / 1e6:.1f} MHz" in text and "decisions 1 0" in text
    assert "held" not in text


@pytest.mark.parametrize("frequency", [1.012e9, 0.988e9])
def test_reading_off_the_target_fails(frequency):
    with pytest.raises(corner.CornerError):
        bench.check_reading(5, bench.Reading(1.1612, frequency, False, (1, 0)), WINDOW)


@pytest.mark.parametrize("vctrl, end", [(1.43, "top"), (0.90, "bottom")])
def test_reading_held_names_its_end(vctrl, end):
    text = bench.check_reading(1, bench.Reading(vctrl, 0.95e9, True, (0, 1)), WINDOW)
    assert f"held at the {end} of the control window" in text


def _wave(frequency, stop=146e-9, vreg=1.1):
    time = np.arange(0, stop, 5e-12)
    p1 = 0.5 * vreg * (1 + np.sin(2 * math.pi * frequency * time))
    return time, p1, np.full(time.shape, vreg), vreg - p1


def _point(vctrl_of=_null_shift):
    # the lock point of code 8 on the band's curve, 10 mV high, and the ring-loaded
    # run's frequency there
    vctrl = vctrl_of(8) + 0.01
    return bench.OperatingPoint(2, 9, vctrl, 2.2e9, vctrl, 1e9 * math.exp(2.2 * 0.01 - 1.5e-4), None)


def _detector(monkeypatch, low_crossing, high_crossing, read_at=None, vctrl_of=_null_shift):
    """Stand-ins for the locked ring and the detector, with given crossings in each swap state."""
    frequency, _ = _locked(vctrl_of)
    monkeypatch.setattr(bench, "locked_frequency", frequency)
    reads = []

    def read_code(site, band, vctrl, code, waves):
        reads.append((band, code, vctrl))
        waves[code] = _wave(read_at or frequency(site, band, code, vctrl, "read"))
        above_low = low_crossing is not None and code >= low_crossing
        above_high = high_crossing is not None and code >= high_crossing
        return int(above_low), int(not above_high)

    monkeypatch.setattr(duty, "read_code", read_code)
    return reads


def _figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not line.startswith("note"):
            found[name] = float(value)
    return found


@pytest.mark.parametrize("crossings, code", [((5, 4), 5), ((4, 7), 6), ((9, 3), 6)])
def test_detector_search_reads_each_code_locked(monkeypatch, capsys, crossings, code):
    reads = _detector(monkeypatch, *crossings)
    result = bench.detector_search(SITE, _point())
    assert (result.code, result.trim_fail) == (code, False)
    assert result.crossings == crossings
    assert reads[0][1] == trim_search.RESET_CODE

    figures = _figures(capsys.readouterr().out)
    assert figures["trim_code"] == code and figures["trim_fail"] == 0
    assert (figures["crossing_swap_low"], figures["crossing_swap_high"]) == crossings
    assert figures["detector_runs"] == len(reads)
    read = {code for _, code, _ in reads}
    assert figures["codes_read"] == len(read)
    for number in read:
        final = [vctrl for band, other, vctrl in reads if other == number][-1]
        assert final == pytest.approx(_null_shift(number), abs=2.5e-3)
        assert figures[f"read_vctrl_code{number}_v"] == pytest.approx(final, abs=1e-4)
        assert figures[f"read_f_code{number}_mhz"] == pytest.approx(1000, abs=5)
    assert all(band == 2 for band, _, _ in reads)


def test_detector_search_guided_by_own_points_reads_each_code_once(monkeypatch, capsys):
    # the ring alone needs 7 mV less than vctrl at every code, the regulator's offset
    reads = _detector(monkeypatch, 6, 6)
    bench.detector_search(SITE, _point(), lambda code: _null_shift(code) - 7e-3)
    figures = _figures(capsys.readouterr().out)
    assert figures["lock_search_runs"] == 0
    assert figures["detector_runs"] == figures["codes_read"] == len(reads)


def test_detector_search_holds_a_code_at_the_window_top(monkeypatch, capsys):
    def needed(code):
        return _null_shift(code) if code >= 4 else 1.60

    reads = _detector(monkeypatch, 2, 2, vctrl_of=needed)
    result = bench.detector_search(SITE, _point(needed))
    assert result.code == 2
    out = capsys.readouterr().out
    for code in (1, 2, 3):
        assert [vctrl for _, other, vctrl in reads if other == code][-1] == pytest.approx(WINDOW[1])
        assert f"trim code {code:2d} read at vctrl 1.4300 V" in out
    assert out.count("held at the top of the control window") == 3
    assert "held" not in [line for line in out.splitlines() if "trim code  5 read" in line][0]


def test_detector_search_without_crossing_ends_in_trim_fail(monkeypatch, capsys):
    _detector(monkeypatch, 0, 4)
    result = bench.detector_search(SITE, _point())
    assert (result.code, result.trim_fail) == (trim_search.RESET_CODE, True)
    figures = _figures(capsys.readouterr().out)
    assert figures["trim_fail"] == 1 and "crossing_swap_low" not in figures


def test_detector_search_read_off_its_point_fails(monkeypatch):
    _detector(monkeypatch, 5, 4, read_at=0.97e9)
    with pytest.raises(corner.CornerError):
        bench.detector_search(SITE, _point())


# ------------------------------------------------------------------------------
# c0's null and the searched code's offset
# ------------------------------------------------------------------------------

def _c0(null, sign=1):
    return lambda code: sign * (1 / (code + BASE) - 1 / (null + BASE))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("null", [4.62, 8.2, 0.3, 14.9])
def test_fractional_null_known_answer(sign, null):
    c0 = _c0(null, sign)
    below, above = math.floor(null), math.floor(null) + 1
    values = {code: c0(code) for code in {0, 8, 15, below, above}}
    assert bench.fractional_null(values) == pytest.approx(null, abs=1e-9)


def test_fractional_null_close_to_a_straight_line_in_code():
    # c0 of 0.0284 at code 4 and -0.0188 at code 5 cross at 4.602 on a line in
    # code and at 4.5745 on the pull-up scale
    assert bench.fractional_null({4: 0.0284, 5: -0.0188, 8: -0.135}) == pytest.approx(4.5745, abs=1e-4)


def test_fractional_null_zero_and_missing_crossing():
    assert bench.fractional_null({3: 0.01, 4: 0.0, 8: -0.1}) == 4.0
    assert bench.fractional_null({0: 0.3, 8: 0.1, 15: 0.05}) is None
    # a sign change between codes two apart is no bracket
    assert bench.fractional_null({3: 0.02, 5: -0.01}) is None


@pytest.mark.parametrize("values", [
    {3: 0.02, 4: -0.01, 10: -0.02, 11: 0.01},
    {3: float("nan"), 4: -0.01},
    {3: "0.02", 4: -0.01},
    {3: True, 4: -0.01},
    {3.5: 0.02, 4: -0.01},
])
def test_fractional_null_garbled_fails(values):
    with pytest.raises(corner.CornerError):
        bench.fractional_null(values)


@pytest.mark.parametrize("codes", [[4, 5], [5, 4], list(range(16)), list(range(15, -1, -1))])
def test_nearest_code_either_order(codes):
    assert bench.nearest_code(4.4, codes) == 4
    assert bench.nearest_code(4.6, codes) == 5
    assert bench.nearest_code(4.5, codes) == 4


def test_nearest_code_garbled_fails():
    for null in (float("nan"), "4.6", None, True):
        with pytest.raises(corner.CornerError):
            bench.nearest_code(null)
    with pytest.raises(corner.CornerError):
        bench.nearest_code(4.6, [])
    assert bench.nearest_code(-0.4) == 0 and bench.nearest_code(15.8) == 15


@pytest.mark.parametrize("code, null, offset", [(5, 4.6, 0.4), (4, 4.6, 0.6), (8, 6.75, 1.25)])
def test_offset_figure_either_side(capsys, code, null, offset):
    result = trim_search.TrimResult(code, False, (code, code))
    assert bench.offset_figure(result, null) == pytest.approx(offset)
    assert _figures(capsys.readouterr().out)["trim_offset_codes"] == pytest.approx(offset, abs=1e-3)


def test_offset_figure_not_printed_on_trim_fail_or_without_null(capsys):
    failed = trim_search.TrimResult(8, True, (None, 5))
    assert bench.offset_figure(failed, 7.6) is None
    out = capsys.readouterr().out
    assert "trim_offset_codes =" not in out and "trim_fail" in out

    assert bench.offset_figure(trim_search.TrimResult(5, False, (5, 5)), None) is None
    out = capsys.readouterr().out
    assert "trim_offset_codes =" not in out and "no null" in out


@pytest.mark.parametrize("c0", [0.21, -0.07])
def test_dc_shift_c0_known_answer(monkeypatch, tmp_path, c0):
    from benches import spice

    cnode, vreg, f0 = 12e-15, 1.2, 1e9
    decks = []

    def run(site, name, body, stop=None):
        current = float(body.split("Idc       0  p1  ")[1].split()[0])
        tran = next(line for line in body.splitlines() if line.startswith("tran ")).split()
        decks.append((float(tran[2]), float(tran[3])))
        # delta omega = c0 I / (2 qmax) for current into p1
        frequency = f0 + c0 * current / (2 * cnode * vreg) / (2 * math.pi)
        time = np.arange(float(tran[3]), float(tran[2]) + 1e-15, 1e-12)
        waves = [vreg / 2 * (1 + np.sin(2 * math.pi * frequency * time - k)) for k in range(3)]
        np.savetxt(tmp_path / f"{name}.txt", np.column_stack([time] + waves),
                   header="time v(p1) v(p2) v(p3)", comments="")
        return ""

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(isf, "mirrored_loads", lambda netlist: [])
    site = {"dir": tmp_path, "vdd": 1.8, "netlist": "cells.spice"}
    assert bench.dc_shift_c0(site, 1, vreg, 6, cnode, f0) == pytest.approx(c0, rel=1e-4)
    # 10 periods of warm-up, then 15 recorded from the ninth
    assert decks == [(pytest.approx(25e-9), pytest.approx(9e-9))] * 2


def test_dc_shift_c0_without_a_record_fails(monkeypatch, tmp_path):
    from benches import spice

    monkeypatch.setattr(spice, "run", lambda site, name, body, stop=None: "")
    monkeypatch.setattr(isf, "mirrored_loads", lambda netlist: [])
    with pytest.raises(isf.IsfError):
        bench.dc_shift_c0({"dir": tmp_path, "vdd": 1.8, "netlist": "cells.spice"}, 1, 1.2, 6, 12e-15, 1e9)


def _counted(c0):
    calls = []

    def at(code):
        calls.append(code)
        return c0(code)
    return at, calls


@pytest.mark.parametrize("null", [3.4, 4.55, 9.8, 13.2])
def test_null_search_from_the_reset_code_alone(null):
    # a falling c0 on the prior slope needs the reset code and two more
    c0 = lambda code: 3.5 * (1 / (code + BASE) - 1 / (null + BASE))
    at, calls = _counted(c0)
    assert bench.null_search(at, [8]) == (min((math.floor(null), math.floor(null) + 1),
                                              key=lambda code: abs(c0(code))), True)
    assert calls[0] == 8 and len(set(calls)) <= 3
    assert bench.fractional_null({code: c0(code) for code in set(calls)}) == pytest.approx(null, abs=1e-9)


@pytest.mark.parametrize("start", [[8, 6], [6, 8]])
def test_null_search_from_two_codes_either_order(start):
    # c0 at tt: 4.57 by the line through codes 6 and 8, then 4.67 through 5 and 6
    values = {0: 0.417, 4: 0.0266, 5: -0.0185, 6: -0.067, 8: -0.1346}
    at, calls = _counted(values.__getitem__)
    assert bench.null_bracket(at, start)[0] == (4, 5)
    assert calls == start + [5, 4]
    assert bench.null_search(values.__getitem__, start) == (5, True)


def test_null_search_follows_a_rising_c0_against_the_prior_slope():
    # the prior slope leads to code 7, and the line through 7 and 8 to 11.3
    c0 = lambda code: 2.0 * (1 / (11.3 + BASE) - 1 / (code + BASE))
    at, calls = _counted(c0)
    assert bench.null_bracket(at, [8])[0] == (11, 12)
    assert calls == [8, 7, 11, 12]


@pytest.mark.parametrize("sign", [1, -1])
def test_null_search_without_a_sign_change(sign):
    c0 = lambda code: sign * (0.02 + 0.01 * (code - 8) ** 2 / 64)
    at, calls = _counted(c0)
    pair, seen = bench.null_bracket(at, [8])
    assert pair is None and set(seen) == set(calls)
    assert bench.null_search(c0, [8]) == (8, False)

    # a falling c0 that stays above zero ends at code 15
    at, calls = _counted(lambda code: 0.3 - 0.01 * code)
    assert bench.null_bracket(at, [8, 6])[0] is None and 15 in calls


def test_null_search_stops_at_a_zero():
    values = {8: -0.1, 6: -0.05, 5: 0.0, 4: 0.02}
    assert bench.null_bracket(values.__getitem__, [8, 6])[0] == (5, 6)
    assert bench.null_search(values.__getitem__, [8, 6]) == (5, True)


@pytest.mark.parametrize("value", [float("nan"), "0.1", None, True])
def test_null_search_garbled_value_fails(value):
    with pytest.raises(corner.CornerError):
        bench.null_search(lambda code: value if code == 5 else 0.1 * (4.4 - code), [8, 6])


@pytest.mark.parametrize("start", [[], [16], [-1], [8.0], [True]])
def test_null_search_bad_start_fails(start):
    with pytest.raises(corner.CornerError):
        bench.null_bracket(lambda code: 0.1, start)


def test_own_c0_measures_each_code_once(monkeypatch):
    calls = []

    class Points:
        waves = {3: "waves3", 8: "waves8"}

        def __call__(self, code):
            return 1.1 + 0.01 * code, 1e9

    def node_capacitance(site, band, vreg, code, bias, f0, name):
        assert bias == ("bias", {3: "waves3", 8: "waves8"}[code], 1e9, pytest.approx(vreg / 2))
        return {"p1": 10e-15 + code * 1e-15, "p2": 9e-15, "p3": 9e-15}

    def dc_shift(site, band, vreg, code, cnode, f0):
        calls.append((code, vreg, cnode))
        return 0.1 * (code - 5)

    monkeypatch.setattr(isf, "bias_points", lambda waves, f0, level: ("bias", waves, f0, level))
    monkeypatch.setattr(isf, "node_capacitance", node_capacitance)
    monkeypatch.setattr(bench, "dc_shift_c0", dc_shift)
    c0s = bench.OwnC0(SITE, 1, Points())
    assert c0s(8) == pytest.approx(0.3) and c0s(3) == pytest.approx(-0.2) and c0s(8) == pytest.approx(0.3)
    assert calls == [(8, pytest.approx(1.18), pytest.approx(18e-15)), (3, pytest.approx(1.13), pytest.approx(13e-15))]
    assert c0s.capacitance[3]["p1"] == pytest.approx(13e-15) and set(c0s.capacitance) == {3, 8}


# ------------------------------------------------------------------------------
# Jitter figures, trim on and fallback
# ------------------------------------------------------------------------------

def _result(c0_rms, effective, jitter):
    grid = loop_noise.offsets()
    ring = {"c0_rms": np.full(grid.shape, c0_rms), "effective": np.full(grid.shape, effective)}
    budget = {"jitter_by_form": {"c0_rms": jitter, "effective": 0.9 * jitter}, "jitter": jitter,
              "jitter_by_source": {source: jitter / (index + 2) for index, source in enumerate(bench.SOURCES)}}
    return ring, budget


@pytest.mark.parametrize("trim, fallback, gain", [((-102.0, -100.0), (-96.0, -99.0), 4.0),
                                                  ((-96.0, -99.0), (-102.0, -100.0), -4.0)])
def test_jitter_figures_trim_and_fallback(capsys, trim, fallback, gain):
    results = {"trim": _result(*trim, 7.4e-12), "fallback": _result(*fallback, 7.6e-12)}
    bench.jitter_figures(loop_noise.offsets(), results)
    figures = _figures(capsys.readouterr().out)
    assert figures["jitter_trim_ps"] == pytest.approx(7.4, abs=1e-3)
    assert figures["jitter_fallback_ps"] == pytest.approx(7.6, abs=1e-3)
    assert figures["jitter_trim_effective_ps"] == pytest.approx(6.66, abs=1e-3)
    assert figures["jitter_ring_ps"] == pytest.approx(3.7, abs=1e-3)
    assert figures["pn_gain_db"] == pytest.approx(gain, abs=1e-2)
    assert figures["pn_gain_c0rms_db"] == pytest.approx(fallback[0] - trim[0], abs=1e-2)
    assert figures["pn_gain_effective_db"] == pytest.approx(fallback[1] - trim[1], abs=1e-2)


def test_jitter_figures_on_trim_fail_print_no_trim_figure(capsys):
    bench.jitter_figures(loop_noise.offsets(), {"fallback": _result(-96.0, -99.0, 7.6e-12)})
    figures = _figures(capsys.readouterr().out)
    assert figures["jitter_fallback_ps"] == pytest.approx(7.6, abs=1e-3)
    assert figures["jitter_ring_ps"] == pytest.approx(3.8, abs=1e-3)
    assert not [name for name in figures if "trim" in name or name.startswith("pn_gain")]


@pytest.mark.parametrize("names", [("trim",), (), ("trim", "fallback", "other")])
def test_jitter_figures_without_fallback_or_with_unknown_mode_fail(names):
    with pytest.raises(loop_noise.NoiseError):
        bench.jitter_figures(loop_noise.offsets(), {name: _result(-96.0, -99.0, 7e-12) for name in names})


# ------------------------------------------------------------------------------
# Guesses carried to the target
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [1.01e9, 0.99e9])
def test_locked_guess_carries_a_found_code_to_the_target(frequency):
    codes = bench.LockedCodes(SITE, 1, 1.16, 2.2, own=_own)
    codes.found[8] = (1.12, frequency, False)
    expected = 1.12 + math.log(1e9 / frequency) / 2.2
    assert codes.guess(8) == pytest.approx(expected)
    assert codes.guess(6) == pytest.approx(expected + _own(6) - _own(8))
    assert (codes.guess(8) < 1.12) == (frequency > 1e9)


def test_own_points_carried_to_the_target(monkeypatch):
    prerun, calls = _ring(lambda vreg, code: 1e9 * ((vreg - 0.45) / (0.75 + 0.01 * (code - 8))) ** 1.3)
    monkeypatch.setattr(isf, "prerun", prerun)
    points = bench.OwnPoints(SITE, 0, 1.2)
    for code in (8, 4):
        vreg = points.at_target(code)
        frequency = points.found[code][1]
        assert vreg == pytest.approx(bench.secant_vreg(points.found[code][0], frequency, points.exponent))
        assert vreg == pytest.approx(0.45 + 0.75 + 0.01 * (code - 8), abs=5e-4)
    runs = len(calls)
    assert points.at_target(8) == pytest.approx(1.2, abs=5e-4) and len(calls) == runs


# ------------------------------------------------------------------------------
# The bench's figures with the simulations stood in
# ------------------------------------------------------------------------------

def _stand_in(monkeypatch, result, null=4.6):
    """Every simulation of noise_figures replaced, c0 straight in the pull-up width."""
    from types import SimpleNamespace

    from model import loop

    equations = loop.Loop(icp=9 * 1.16e-6, kvco=2e9, n=16, f_reg=97e6)
    monkeypatch.setattr(bench, "operating_point",
                        lambda site: bench.OperatingPoint(1, 9, 1.134, 2e9, 1.138, 1.0035e9, equations))
    monkeypatch.setattr(bench, "pfd_pulse", lambda site, vctrl, icp: 580e-12)
    grid = loop_noise.offsets()
    monkeypatch.setattr(bench, "loop_sources", lambda *args: {
        name: np.full(grid.shape, -140.0) for name in bench.SOURCES if name != "ring"})
    monkeypatch.setattr(bench, "detector_search", lambda site, point, own: result)

    def own_point(self, code):
        self.found[code] = (1.14 + 0.01 * (8 - code), 1e9)
        self.waves[code] = ("waves", code)
        return self.found[code]

    monkeypatch.setattr(bench.OwnPoints, "__call__", own_point)
    monkeypatch.setattr(isf, "bias_points", lambda waves, f0, level: None)
    monkeypatch.setattr(isf, "node_capacitance",
                        lambda site, band, vreg, code, bias, f0, name: {"p1": code * 1e-15 + 1e-15})
    monkeypatch.setattr(bench, "dc_shift_c0", lambda site, band, vreg, code, cnode, f0: _c0(null)(code))

    rings = []

    def ring_at_code(site, band, vreg, code, grid, pre, capacitance):
        assert pre == ("waves", code) and capacitance == {"p1": code * 1e-15 + 1e-15}
        rings.append(code)
        nodes = {node: SimpleNamespace(c0=-0.01 * code, c1=1.9, gamma_rms=1.4) for node in ("p1", "p2", "p3")}
        level = -80.0 - 0.1 * (8 - code)
        spectra = SimpleNamespace(total={form: np.full(grid.shape, level) for form in loop_noise.FORMS})
        return SimpleNamespace(f0=1e9, nodes=nodes), [], spectra

    monkeypatch.setattr(bench, "ring_at_code", ring_at_code)
    monkeypatch.setattr(bench, "device_table", lambda name, devices, spectra: None)
    return rings


def test_noise_figures_at_the_searched_code(monkeypatch, capsys, tmp_path):
    rings = _stand_in(monkeypatch, trim_search.TrimResult(6, False, (6, 6)))
    bench.noise_figures({"dir": tmp_path, "corner": "tt", "vdd": 1.8, "temp": 27.0})
    figures = _figures(capsys.readouterr().out)
    assert rings == [6, 8]
    # c0 from the reset and searched codes, then 5 and 4 on the line through them
    assert sorted(int(name[len("c0_dc_code"):]) for name in figures if name.startswith("c0_dc_code")) == [4, 5, 6, 8]
    assert figures["null_code"] == pytest.approx(4.6, abs=1e-3)
    assert figures["trim_offset_codes"] == pytest.approx(1.4, abs=1e-3)
    assert (figures["searched_code"], figures["nearest_code"], figures["reset_code"]) == (6, 5, 8)
    assert figures["c0_searched_p1"] == pytest.approx(_c0(4.6)(6), abs=1e-6)
    assert figures["c0_nearest_p1"] == pytest.approx(_c0(4.6)(5), abs=1e-6)
    # the ring at code 6 lies 0.2 dB below the one at reset
    assert figures["pn_gain_db"] == pytest.approx(0.2, abs=1e-2)
    assert figures["jitter_trim_ps"] > 0 and figures["jitter_fallback_ps"] > 0
    with np.load(tmp_path / "phase_noise.npz") as data:
        assert int(data["trim_code"]) == 6 and "trim_total" in data.files


def test_noise_figures_at_reset_run_the_ring_once(monkeypatch, capsys, tmp_path):
    rings = _stand_in(monkeypatch, trim_search.TrimResult(8, False, (8, 7)))
    bench.noise_figures({"dir": tmp_path, "corner": "ss_hot", "vdd": 1.71, "temp": 125.0})
    figures = _figures(capsys.readouterr().out)
    assert rings == [8]
    assert figures["pn_gain_db"] == 0 and figures["jitter_trim_ps"] == figures["jitter_fallback_ps"]


def test_noise_figures_on_trim_fail_print_no_trim_figure(monkeypatch, capsys, tmp_path):
    rings = _stand_in(monkeypatch, trim_search.TrimResult(8, True, (None, 5)))
    bench.noise_figures({"dir": tmp_path, "corner": "fs", "vdd": 1.8, "temp": 27.0})
    out = capsys.readouterr().out
    figures = _figures(out)
    assert rings == [8]
    assert figures["jitter_fallback_ps"] > 0 and figures["null_code"] == pytest.approx(4.6, abs=1e-3)
    assert not [name for name in figures if "trim" in name or "searched" in name or name.startswith("pn_gain")]
    assert "search ended in trim_fail" in out
    with np.load(tmp_path / "phase_noise.npz") as data:
        assert int(data["trim_fail"]) == 1 and "trim_total" not in data.files
