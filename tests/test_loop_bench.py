# ==============================================================================
# test_loop_bench.py    figures of the loop benches
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import loop, loop_full, loop_umaring        # noqa: E402
from model import measure                                  # noqa: E402

VDD    = 1.8
PERIOD = 16e-9
DT     = 20e-12


def square(time, edges, high):
    """Rising edges at the given times, each high for the given time, 40 ps ramps."""
    wave = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / 40e-12 + 0.5, 0, 1)
        fall = np.clip((time - edge - high) / 40e-12 + 0.5, 0, 1)
        wave += rise - fall
    return VDD * wave


def waveforms(offset, tau=1e-6, current=-2e-3, stop=8e-6, late=None):
    """ref with a 0.5 ns step at 4 us, fb offset from it and following the step with time constant tau."""
    time = np.arange(0, stop, DT)
    plain = np.arange(PERIOD, stop - PERIOD, PERIOD)
    ref_edges = plain + np.where(plain > loop_full.STEP_TIME, loop_full.STEP, 0)
    since = np.clip(plain - plain[plain > loop_full.STEP_TIME][0], 0, None)
    follow = np.where(plain > loop_full.STEP_TIME, loop_full.STEP * (1 - np.exp(-since / tau)), 0)
    fb_edges = plain + offset + follow
    if late is not None:
        fb_edges = fb_edges + np.where(plain < late[0], late[1], 0)
    ref = square(time, ref_edges, PERIOD / 2)
    fb = square(time, fb_edges, 0.3 * PERIOD)
    return time, ref, fb, np.full_like(time, current)


@pytest.mark.parametrize("offset", [100e-12, -100e-12])
def test_lock_error_power_and_step(offset):
    time, ref, fb, current = waveforms(offset)
    found = loop_full.figures(time, ref, fb, current, VDD)
    assert found["lock_error_ps"] == pytest.approx(100, abs=1)
    assert found["power_mw"] == pytest.approx(3.6, rel=1e-3)
    assert found["initial_error_ps"] == pytest.approx(offset * 1e12, abs=1)
    # remaining error exp(-t/tau), sampled once a reference cycle
    assert found["step_t50_ns"] == pytest.approx(1e3 * math.log(2), rel=0.02)
    assert found["step_t10_ns"] == pytest.approx(1e3 * math.log(10), rel=0.02)


def test_slower_step_gives_longer_times():
    fast = loop_full.figures(*waveforms(0, tau=0.5e-6), VDD)
    slow = loop_full.figures(*waveforms(0, tau=1.0e-6), VDD)
    assert slow["step_t50_ns"] == pytest.approx(2 * fast["step_t50_ns"], rel=0.05)


def test_lock_time_after_late_edges():
    found = loop_full.figures(*waveforms(20e-12, late=(1.5e-6, 400e-12)), VDD)
    assert found["lock_time_us"] == pytest.approx(1.5, abs=PERIOD * 1e6 * 1.01)


def test_flat_feedback_fails():
    time, ref, fb, current = waveforms(0)
    with pytest.raises(measure.MeasureError):
        loop_full.figures(time, ref, np.zeros_like(fb), current, VDD)


def test_lock_voltage_inverts_the_curve():
    from benches import blocks
    levels = [0.95, 1.075, 1.20]
    frequencies = [600e6 * math.exp(2.5 * (level - 0.95)) for level in levels]
    assert blocks.lock_voltage(levels, frequencies, 1e9) == pytest.approx(0.95 + math.log(1e9 / 600e6) / 2.5, abs=1e-6)
    with pytest.raises(Exception):
        blocks.lock_voltage(levels, frequencies, 5e9)


def test_frequency_counts_whole_periods():
    from benches import blocks
    time = np.arange(0, 45e-9, 5e-12)
    for hertz in (300e6, 1.6e9):
        wave = VDD * (np.sin(2 * np.pi * hertz * time) > 0)
        assert blocks.frequency(time, wave, VDD / 2, 10e-9) == pytest.approx(hertz, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        blocks.frequency(time, VDD * (np.sin(2 * np.pi * 100e6 * time) > 0), VDD / 2, 10e-9)


def test_settled_frequency_skips_the_start():
    from benches import blocks
    time = np.arange(0, 100e-9, 2e-12)

    # 300 MHz from 25 ns, a third slower before it
    hertz = np.where(time < 25e-9, 200e6, 300e6)
    phase = np.cumsum(hertz) * 2e-12
    wave = VDD * (np.sin(2 * np.pi * phase) > 0)
    assert blocks.settled_frequency(time, wave, VDD / 2, 10e-9) == pytest.approx(300e6, rel=2e-3)
    assert blocks.frequency(time, wave, VDD / 2, 10e-9) < 290e6

    # steady at 300 MHz, the same as every edge after start
    steady = VDD * (np.sin(2 * np.pi * 300e6 * time) > 0)
    assert blocks.settled_frequency(time, steady, VDD / 2, 10e-9) == pytest.approx(300e6, rel=2e-3)

    # still settling at the end, 100 to 300 MHz, so few periods lie within 1 %
    drifting = VDD * (np.sin(2 * np.pi * (100e6 * time + 1e15 * time ** 2)) > 0)
    with pytest.raises(measure.MeasureError):
        blocks.settled_frequency(time, drifting, VDD / 2, 10e-9)
    with pytest.raises(measure.MeasureError):
        blocks.settled_frequency(time, np.zeros_like(time), VDD / 2, 10e-9)


def test_last_step_failure_only_at_the_end():
    from benches import spice
    case = pathlib.Path(__file__).parent / "cases/loop_final_step.log"
    text = case.read_text()
    assert spice.finished_at(text, 4.1e-6)
    assert not spice.finished_at(text, 4.0e-6)
    assert not spice.finished_at(text, None)
    assert not spice.finished_at(text + "Error: singular matrix\n", 4.1e-6)
    early = text.replace("time = 4.1e-06", "time = 2.3e-06")
    assert not spice.finished_at(early, 4.1e-6)


# ------------------------------------------------------------------------------
# Transistor run started in lock
# ------------------------------------------------------------------------------

def test_reference_wave_centres_each_ramp():
    points = loop_umaring.reference_wave([10e-9, 26e-9, 90e-9], 50e-9, VDD).split()
    pairs = np.array(points, dtype=float).reshape(-1, 2)
    rising = pairs[1::4]
    assert rising.shape == (2, 2)
    assert rising[:, 0] + loop_umaring.REF_RAMP / 2 == pytest.approx([10e-9, 26e-9])
    assert np.all(rising[:, 1] == 0) and np.all(pairs[2::4, 1] == VDD)


def test_reference_wave_marks_leave_the_wave_unchanged():
    marks = (0.2e-9, 0.5e-9, 1.0e-9)
    plain = np.array(loop_umaring.reference_wave([10e-9, 26e-9], 50e-9, VDD).split(), dtype=float).reshape(-1, 2)
    marked = np.array(loop_umaring.reference_wave([10e-9, 26e-9], 50e-9, VDD, marks=marks).split(),
                      dtype=float).reshape(-1, 2)
    assert len(marked) == len(plain) + 2 * len(marks)
    # each mark sits on the high level, counted from the start of its rising ramp
    for edge in (10e-9, 26e-9):
        start = edge - loop_umaring.REF_RAMP / 2
        for mark in marks:
            row = marked[np.isclose(marked[:, 0], start + mark, rtol=0, atol=1e-13)]
            assert row.shape == (1, 2) and row[0, 1] == VDD
    time = np.linspace(0, 50e-9, 20001)
    assert np.interp(time, *marked.T) == pytest.approx(np.interp(time, *plain.T), abs=1e-9)
    assert np.all(np.diff(marked[:, 0]) > 0)


@pytest.mark.parametrize("marks", [(0.05e-9,), (9e-9,), (0.5e-9, 0.3e-9), (0.4e-9, 0.4e-9), (-1e-9,)])
def test_reference_wave_refuses_marks_off_the_high_level(marks):
    with pytest.raises(ValueError):
        loop_umaring.reference_wave([10e-9], 50e-9, VDD, marks=marks)


def locked_waves(cycles=18, step_cycle=4, tau=60e-9, sign=-1, skip=None, current=-3e-3, offset=0.0):
    """ref stepping 0.5 ns late at step_cycle, fb following it offset late, 16 clock edges an fb period."""
    time = np.arange(0, (cycles + 0.5) * PERIOD, 5e-12)
    plain = PERIOD * (np.arange(cycles) + 0.25)
    ref_edges = plain + np.where(np.arange(cycles) >= step_cycle, loop.STEP, 0)
    since = np.clip(plain - plain[step_cycle], 0, None)
    follow = np.where(np.arange(cycles) >= step_cycle, loop.STEP * (1 - np.exp(-since / tau)), 0)
    fb_edges = plain + follow + offset
    clock_edges = np.concatenate([fb + np.arange(16) * PERIOD / 16 for fb in fb_edges])
    if skip is not None:
        clock_edges = np.delete(clock_edges, skip)
    vctrl = 1.0 + sign * 0.01 * np.exp(-np.clip(time - plain[step_cycle], 0, None) / tau) \
        * (time > plain[step_cycle])
    return {"time": time, "v(ref)": square(time, ref_edges, PERIOD / 2),
            "v(fb)": square(time, fb_edges, 0.3 * PERIOD),
            "v(clk_out)": square(time, clock_edges, 0.3 * PERIOD / 16),
            "v(vctrl)": vctrl, "i(vdd)": np.full_like(time, current)}


def test_transistor_figures_of_a_right_loop():
    found = loop.transistor_figures(locked_waves(), VDD, 18)
    assert found["count_errors"] == 0
    assert found["correction_sign"] == 1
    assert found["fb_periods"] == 17
    assert found["power_mw"] == pytest.approx(5.4, rel=1e-3)
    assert abs(found["initial_error_ps"]) < 1
    # remaining share exp(-t/tau) from the first stepped edge, sampled each cycle
    assert found["step_times"][0] == pytest.approx(60e-9 * math.log(2), rel=0.03)
    assert found["step_times"][1] == pytest.approx(60e-9 * math.log(10), rel=0.03)


@pytest.mark.parametrize("offset", [35e-12, -35e-12])
def test_transistor_mean_error_before_the_step(offset):
    found = loop.transistor_figures(locked_waves(offset=offset), VDD, 18)
    assert found["mean_error_ps"] == pytest.approx(offset * 1e12, abs=0.5)
    assert found["initial_error_ps"] == pytest.approx(offset * 1e12, abs=0.5)
    # the offset is taken out as the baseline, so the step times stay
    assert found["step_times"][0] == pytest.approx(60e-9 * math.log(2), rel=0.03)


def test_transistor_figures_see_a_miscount_and_a_wrong_sign():
    assert loop.transistor_figures(locked_waves(skip=100), VDD, 18)["count_errors"] == 1
    assert loop.transistor_figures(locked_waves(sign=1), VDD, 18)["correction_sign"] == 0


def test_transistor_figures_fail_on_missing_edges():
    waves = locked_waves()
    with pytest.raises(measure.MeasureError):
        loop.transistor_figures(waves, VDD, 19)
    waves["v(fb)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        loop.transistor_figures(waves, VDD, 18)


def cut(waves, until):
    kept = waves["time"] <= until
    return {name: values[kept] for name, values in waves.items()}


def first_settled(waves, least=loop.STEP_CYCLE + 2):
    """Fewest ref edges whose run holds the fall to 10 %, and the cut time of that run."""
    for cycles in range(least, 30):
        until = PERIOD * (cycles - 0.25)
        if loop.step_seen(cut(waves, until), VDD, cycles):
            return cycles, until
    raise AssertionError("the step never settles")


def test_step_seen_from_the_first_cycle_below_ten_percent():
    waves = locked_waves(cycles=24)
    cycles, until = first_settled(waves)
    # remaining share exp(-t/tau), so the first sample below 10 % is 60 ns * ln 10 after the step
    assert cycles == loop.STEP_CYCLE + math.ceil(60e-9 * math.log(10) / PERIOD) + 1
    assert not loop.step_seen(cut(waves, until - PERIOD), VDD, cycles - 1)
    assert loop.step_seen(waves, VDD, 24)


def test_step_times_of_the_shortest_run_are_those_of_the_whole():
    waves = locked_waves(cycles=24)
    cycles, until = first_settled(waves)
    whole = loop.transistor_figures(waves, VDD, 24)
    short = loop.transistor_figures(cut(waves, until), VDD, cycles)
    assert short["step_times"] == whole["step_times"]
    assert short["fb_periods"] == cycles - 1 and short["count_errors"] == 0
    assert short["power_mw"] == pytest.approx(whole["power_mw"], rel=1e-4)


class FakeHeldRun:
    """HeldRun stand-in that serves locked_waves cut where the bench reads them."""

    waves = None
    reads = []

    def __init__(self, site, body, stop):
        self.stop = stop

    def advance(self, moment):
        assert moment <= self.stop * (1 + 1e-12)

    def data(self, until):
        FakeHeldRun.reads.append(until)
        return cut(self.waves, until)

    def close(self):
        pass


@pytest.mark.parametrize("tau", [60e-9, 100e-9])
def test_transistor_run_ends_at_the_first_settled_cycle(monkeypatch, tmp_path, tau):
    FakeHeldRun.waves = locked_waves(cycles=loop.STEP_CYCLE + loop.AFTER_MAX, tau=tau)
    FakeHeldRun.reads = []
    monkeypatch.setattr(loop, "HeldRun", FakeHeldRun)
    monkeypatch.setattr(loop, "closed_loop_deck", lambda *args, **kwargs: "")
    start = loop.Start(1.0, 0.25 * PERIOD, 60e-12, 0.0, 2.0)
    found = loop.transistor_run({"vdd": VDD, "dir": tmp_path}, None, start)

    cycles, _ = first_settled(FakeHeldRun.waves, loop.STEP_CYCLE + loop.AFTER_MIN)
    assert found["fb_periods"] == cycles - 1
    assert len(FakeHeldRun.reads) == cycles - loop.STEP_CYCLE - loop.AFTER_MIN + 1
    assert found["step_times"][1] == pytest.approx(tau * math.log(10), rel=0.03)
    assert (tmp_path / "transistor.npz").exists()


def test_transistor_run_that_never_settles_fails(monkeypatch, tmp_path):
    FakeHeldRun.waves = locked_waves(cycles=loop.STEP_CYCLE + loop.AFTER_MAX, tau=2e-6)
    FakeHeldRun.reads = []
    monkeypatch.setattr(loop, "HeldRun", FakeHeldRun)
    monkeypatch.setattr(loop, "closed_loop_deck", lambda *args, **kwargs: "")
    with pytest.raises(measure.MeasureError):
        loop.transistor_run({"vdd": VDD, "dir": tmp_path}, None, loop.Start(1.0, 0.25 * PERIOD, 60e-12, 0.0, 2.0))
    assert len(FakeHeldRun.reads) == loop.AFTER_MAX - loop.AFTER_MIN + 1


def fake_codes(vlock=1.0, kvco=2.5e9):
    points = {(1, level): value for level, value in enumerate((0.8e9, 1.0e9, 1.2e9))}
    return loop_umaring.Codes([0.95, 1.075, 1.2], 0.6e-6, 0.6e-6, points, 1, False, 500, 16,
                              vlock, kvco)


def short_probe(ring, fb):
    """open_loop stand-in that gives no frequency from a probe stopped early."""
    def open_loop(site, codes, vstart, name, stop=loop.PROBE_STOP):
        frequency, first_fb = ring(vstart), fb(vstart)
        return (frequency if stop >= loop.PROBE_STOP else None), first_fb
    return open_loop


def test_start_in_lock_steps_to_the_target(monkeypatch):
    calls = []

    def open_loop(site, codes, vstart, name, stop=loop.PROBE_STOP):
        calls.append(vstart)
        return 1e9 * math.exp(2.2 * (vstart - 1.004)), 20e-9

    monkeypatch.setattr(loop, "open_loop", open_loop)
    monkeypatch.setattr(loop, "ref_delay", lambda site: 60e-12)
    start = loop.start_in_lock({}, fake_codes())
    assert abs(start.error) <= loop.REFINE
    assert start.vctrl == pytest.approx(1.004, abs=1e-4)
    assert start.kappa == pytest.approx(2.2, rel=1e-6)
    assert calls[0] == 1.0 and len(calls) <= loop.PROBES
    assert (start.first_fb, start.delay) == (20e-9, 60e-12)


def test_start_within_refine_probes_for_the_slope_and_takes_the_secant(monkeypatch):
    calls = []

    def open_loop(site, codes, vstart, name, stop=loop.PROBE_STOP):
        calls.append(vstart)
        return 1e9 * math.exp(1.5 * (vstart - 1.0)) * (1 + 2e-5), 20e-9 + len(calls) * 1e-9

    monkeypatch.setattr(loop, "open_loop", open_loop)
    monkeypatch.setattr(loop, "ref_delay", lambda site: 60e-12)
    start = loop.start_in_lock({}, fake_codes())
    lock = 1.0 - math.log(1 + 2e-5) / 1.5
    assert calls[:2] == [1.0, pytest.approx(1.0 - loop.SLOPE_STEP)] and len(calls) == 3
    assert start.vctrl == calls[2] == pytest.approx(lock, abs=1e-9)
    assert start.first_fb == 23e-9 and start.secant and start.error == 0.0
    assert start.kappa == pytest.approx(1.5, rel=1e-6)


@pytest.mark.parametrize("curve_gain", [1.1, 0.9])
def test_start_on_the_secant_is_timed_by_a_short_probe(monkeypatch, curve_gain):
    # the curve's Kvco is 10 % off, so the second probe lands 490 ppm low or 600 ppm high
    calls = []
    kappa = 1.8
    lock = 1.003

    def ring(vstart):
        return 1e9 * math.exp(kappa * (vstart - lock))

    def fb(vstart):
        return 15e-9 - 27e-9 * (vstart - 1.0)

    probe = short_probe(ring, fb)

    def open_loop(site, codes, vstart, name, stop=loop.PROBE_STOP):
        calls.append((vstart, stop))
        return probe(site, codes, vstart, name, stop)

    monkeypatch.setattr(loop, "open_loop", open_loop)
    monkeypatch.setattr(loop, "ref_delay", lambda site: 60e-12)
    start = loop.start_in_lock({}, fake_codes(vlock=1.0, kvco=curve_gain * kappa * 1e9))

    second = ring(calls[1][0]) / 1e9 - 1
    assert loop.REFINE < abs(second) < loop.SECANT_REACH and (second < 0) == (curve_gain > 1)
    assert len(calls) == 3
    assert [stop for _, stop in calls[:2]] == [loop.PROBE_STOP] * 2
    assert calls[2][1] == pytest.approx(max(fb(v) for v, _ in calls[:2]) + loop.FIRST_MARGIN)
    assert start.vctrl == calls[2][0] == pytest.approx(lock, abs=1e-9)
    assert start.first_fb == pytest.approx(fb(lock), abs=1e-15)
    assert start.error == 0.0 and start.secant
    assert start.kappa == pytest.approx(kappa, rel=1e-6)


def test_start_beyond_the_secant_reach_takes_a_whole_probe(monkeypatch):
    # Kvco of the curve at half the ring's, so the second probe is still far off
    stops = []

    def open_loop(site, codes, vstart, name, stop=loop.PROBE_STOP):
        stops.append(stop)
        return 1e9 * math.exp(2.0 * (vstart - 1.01)), 20e-9

    monkeypatch.setattr(loop, "open_loop", open_loop)
    monkeypatch.setattr(loop, "ref_delay", lambda site: 60e-12)
    start = loop.start_in_lock({}, fake_codes(kvco=1.0e9))
    assert stops[:3] == [loop.PROBE_STOP] * 3
    assert start.vctrl == pytest.approx(1.01, abs=2e-6)


@pytest.mark.parametrize("frequency", [lambda v: 1.01e9, lambda v: 1e9 * math.exp(-2 * (v - 1.0))])
def test_start_in_lock_fails_when_the_ring_does_not_tune(monkeypatch, frequency):
    monkeypatch.setattr(loop, "ref_delay", lambda site: 60e-12)
    monkeypatch.setattr(loop, "open_loop",
                        lambda site, codes, vstart, name, stop=loop.PROBE_STOP: (frequency(vstart), 20e-9))
    with pytest.raises(measure.MeasureError):
        loop.start_in_lock({}, fake_codes())


# ------------------------------------------------------------------------------
# Codes of the chosen band
# ------------------------------------------------------------------------------

def test_band_codes_from_the_chosen_band_alone():
    from model import rules
    levels = [0.95, 1.075, 1.20]
    curve = [700e6 * math.exp(2.0 * (level - 0.95)) for level in levels]
    points = {(2, level): value for level, value in enumerate(curve)}
    points[(0, 0)] = 2e9
    choice = rules.BandChoice(2, (1, 2, 3), False)
    codes = loop_umaring.band_codes(levels, 1e-6, 1.1e-6, points, choice, batches=3)

    counts = [rules.count(value, 16) for value in curve]
    assert codes.delta == counts[2] - counts[0]
    assert codes.icp == rules.icp_from_gain(codes.delta)
    assert codes.curve == curve and codes.batches == 3 and (codes.band, codes.cal_fail) == (2, False)
    # log frequency is linear in vctrl here, so the lock point and Kvco are exact
    assert codes.vlock == pytest.approx(0.95 + math.log(1e9 / 700e6) / 2.0, abs=1e-9)
    assert codes.kvco == pytest.approx(2.0 * 1e9, rel=1e-6)


def test_band_codes_without_the_chosen_band_fail():
    from benches.band_choice import BandError
    from model import rules
    points = {(2, 0): 0.7e9, (2, 2): 1.3e9, (1, 1): 1.1e9}
    with pytest.raises(BandError):
        loop_umaring.band_codes([0.95, 1.075, 1.2], 1e-6, 1e-6, points, rules.BandChoice(2, (2,), False))


def test_band_codes_fail_where_the_band_misses_the_target():
    from benches import spice
    from model import rules
    points = {(5, level): value for level, value in enumerate((300e6, 350e6, 400e6))}
    with pytest.raises(spice.SimulationError):
        loop_umaring.band_codes([0.95, 1.075, 1.2], 1e-6, 1e-6, points, rules.BandChoice(5, (), True))


# ------------------------------------------------------------------------------
# Tuning table for the plot, from a model run's folder
# ------------------------------------------------------------------------------

TUNING_LEVELS = (0.9177, 1.1578, 1.3978)


def tuning_folder(folder, table, log_lines=None, deck_lines=None):
    """Run folder with the printed levels, the tuning deck's supply and one waveform a point."""
    from benches import blocks
    lines = [f"vpreset_l{level} = {value:.4f}" for level, value in enumerate(TUNING_LEVELS)]
    (folder / "command.log").write_text("\n".join(log_lines if log_lines is not None else
                                                  ["iu_up_ua = 1.1588"] + lines) + "\n")
    (folder / "tuning.sp").write_text("\n".join(deck_lines if deck_lines is not None else
                                                ["* tuning", f"Vdd       vdd      0  {VDD}",
                                                 "Vctrl     vctrl    0  1.1578"]) + "\n")
    time = np.arange(0, 45e-9, 5e-12)
    for (band, level), hertz in np.ndenumerate(table):
        wave = VDD * (np.sin(2 * np.pi * hertz * time) > 0)
        np.savetxt(folder / blocks.point_file(band, level), np.column_stack([time, wave]),
                   header="time v(clk_out)", comments="")


def ladder_table():
    return np.array([[700e6, 1.2e9, 1.65e9]]) / 1.12 ** np.arange(8)[:, None]


def test_tuning_table_reads_levels_and_frequencies(tmp_path):
    from benches import loop_plot
    table = ladder_table()
    tuning_folder(tmp_path, table)
    levels, found = loop_plot.tuning_table(tmp_path)
    assert levels == pytest.approx(TUNING_LEVELS, abs=1e-9)
    assert found.shape == (8, 3)
    assert found == pytest.approx(table, rel=2e-3)
    # band 0 fastest at every level, level 2 fastest in every band
    assert np.all(np.diff(found, axis=0) < 0) and np.all(np.diff(found, axis=1) > 0)


@pytest.mark.parametrize("garble", ["no_level", "level_twice", "no_supply", "two_supplies", "no_point",
                                    "flat_point", "no_log", "no_deck", "split_supplies_differ"])
def test_tuning_table_fails_on_a_garbled_run(tmp_path, garble):
    from benches import blocks, loop_plot
    levels = [f"vpreset_l{level} = {value:.4f}" for level, value in enumerate(TUNING_LEVELS)]
    log_lines, deck_lines = None, None
    if garble == "no_level":
        log_lines = levels[:2]
    elif garble == "level_twice":
        log_lines = levels + [levels[1]]
    elif garble == "no_supply":
        deck_lines = ["* tuning", "Vctrl     vctrl    0  1.1578"]
    elif garble == "two_supplies":
        deck_lines = [f"Vdd       vdd      0  {VDD}", "Vdd       vdd      0  1.71"]
    tuning_folder(tmp_path, ladder_table(), log_lines, deck_lines)
    if garble == "no_point":
        (tmp_path / blocks.point_file(5, 2)).unlink()
    elif garble == "flat_point":
        time = np.arange(0, 45e-9, 5e-12)
        np.savetxt(tmp_path / blocks.point_file(3, 0), np.column_stack([time, np.zeros_like(time)]),
                   header="time v(clk_out)", comments="")
    elif garble == "no_log":
        (tmp_path / "command.log").unlink()
    elif garble == "no_deck":
        (tmp_path / "tuning.sp").unlink()
    elif garble == "split_supplies_differ":
        (tmp_path / "tuning_band0_1.sp").write_text("Vdd       vdd      0  1.71\n")
    with pytest.raises(measure.MeasureError):
        loop_plot.tuning_table(tmp_path)


def test_tuning_table_reads_split_decks_of_one_supply(tmp_path):
    from benches import loop_plot
    tuning_folder(tmp_path, ladder_table())
    (tmp_path / "tuning.sp").rename(tmp_path / "tuning_1.sp")
    (tmp_path / "tuning_band0_1.sp").write_text(f"Vdd       vdd      0  {VDD}\n")
    levels, found = loop_plot.tuning_table(tmp_path)
    assert found.shape == ladder_table().shape


def test_plot_draws_the_tuning_curves_alone(tmp_path):
    from benches import loop_plot
    run = tmp_path / "tt"
    run.mkdir()
    tuning_folder(run, ladder_table())
    loop_plot.main(["--tuning", str(run), str(tmp_path / "tuning.png")])
    assert (tmp_path / "tuning.png").stat().st_size > 1000
    with pytest.raises(SystemExit):
        loop_plot.main([])
    with pytest.raises(measure.MeasureError):
        loop_plot.main(["--lock", str(run), str(tmp_path / "lock.png")])
