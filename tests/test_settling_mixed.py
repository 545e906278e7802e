# ==============================================================================
# test_settling_mixed.py    lock figures of the mixed settling run
# ==============================================================================

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import loop_umaring                          # noqa: E402
from benches import settling_mixed as mixed              # noqa: E402
from benches.loop import Start                           # noqa: E402
from model import measure                                  # noqa: E402

PERIOD = 16e-9
CYCLES = 64


def edges(errors, start=20e-9):
    ref = start + PERIOD * np.arange(len(errors))
    return ref, ref + np.asarray(errors, dtype=float)


# ------------------------------------------------------------------------------
# Known offsets
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [40e-12, -40e-12])
def test_offset_gives_its_signed_mean_and_lock_error(offset):
    ripple = 5e-12 * (-1) ** np.arange(CYCLES)
    found = mixed.lock_figures(*edges(offset + ripple))
    assert found["mean_error"] == pytest.approx(offset, abs=1e-15)
    assert found["lock_error"] == pytest.approx(abs(offset) + 5e-12, abs=1e-15)
    assert found["lock_cycles"] == 0 and found["lock_time"] == 0


@pytest.mark.parametrize("pair", [(60e-12, -90e-12), (-90e-12, 60e-12)])
def test_lock_error_takes_the_worst_of_either_order(pair):
    errors = np.full(CYCLES, 10e-12)
    errors[-5], errors[-9] = pair
    found = mixed.lock_figures(*edges(errors))
    assert found["lock_error"] == pytest.approx(90e-12, abs=1e-15)
    assert found["mean_error"] == pytest.approx((14 * 10e-12 - 30e-12) / 16, abs=1e-15)


def test_only_the_last_sixteen_cycles_count():
    errors = np.full(CYCLES, 20e-12)
    errors[-17] = 140e-12
    found = mixed.lock_figures(*edges(errors))
    assert found["lock_error"] == pytest.approx(20e-12, abs=1e-15)
    assert found["mean_error"] == pytest.approx(20e-12, abs=1e-15)


@pytest.mark.parametrize("slope", [0.25e-12, -0.25e-12])
def test_drift_of_a_settling_tail(slope):
    errors = 60e-12 + slope * np.arange(CYCLES)
    found = mixed.lock_figures(*edges(errors))
    # two windows of sixteen cycles apart
    assert found["drift"] == pytest.approx(16 * slope, abs=1e-16)
    assert found["mean_error"] == pytest.approx(60e-12 + slope * (CYCLES - 8.5), abs=1e-16)


def test_lock_time_after_a_late_start():
    errors = np.where(np.arange(CYCLES) < 30, 400e-12, -25e-12)
    found = mixed.lock_figures(*edges(errors))
    assert found["lock_cycles"] == 30
    assert found["lock_time"] == pytest.approx(30 * PERIOD, rel=1e-9)
    assert found["mean_error"] == pytest.approx(-25e-12, abs=1e-15)


def test_unsettled_run_still_gives_its_lock_error():
    errors = np.where(np.arange(CYCLES) % 7 == 0, 200e-12, 0.0)
    found = mixed.lock_figures(*edges(errors))
    assert found["lock_time"] is None and found["lock_cycles"] is None
    assert found["lock_error"] == pytest.approx(200e-12, abs=1e-15)


# ------------------------------------------------------------------------------
# Garbled or missing edges
# ------------------------------------------------------------------------------

def test_missing_fb_edge_near_the_end_fails():
    ref, fb = edges(np.full(CYCLES, 30e-12))
    with pytest.raises(measure.MeasureError):
        mixed.lock_figures(ref, np.delete(fb, CYCLES - 6))


def test_run_ending_before_the_last_fb_edge_fails():
    ref, fb = edges(np.full(CYCLES, 30e-12))
    with pytest.raises(measure.MeasureError):
        mixed.lock_figures(ref, fb[:-1])


def test_doubled_fb_edge_fails():
    ref, fb = edges(np.full(CYCLES, 30e-12))
    with pytest.raises(measure.MeasureError):
        mixed.lock_figures(ref, np.sort(np.append(fb, fb[-4] + 0.4 * PERIOD)))


@pytest.mark.parametrize("garble", ["nan", "short", "empty", "backwards"])
def test_garbled_edges_fail(garble):
    ref, fb = edges(np.full(CYCLES, 30e-12))
    if garble == "nan":
        fb[10] = math.nan
    elif garble == "short":
        ref, fb = ref[:12], fb[:12]
    elif garble == "empty":
        fb = np.array([])
    else:
        fb = fb[::-1]
    with pytest.raises(measure.MeasureError):
        mixed.lock_figures(ref, fb)


# ------------------------------------------------------------------------------
# Oscillator fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error", [-300e-6, 250e-6])
def test_oscillator_meets_the_target_where_the_probes_put_it(error):
    start = Start(vctrl=1.2, first_fb=20e-9, delay=60e-12, error=error, kappa=1.7)
    oscillator = mixed.fitted_oscillator(start, 70e6)
    # the probe ran at 1.2 V, (1 + error) times the target
    assert math.exp(1.7 * (1.2 - oscillator.vlock)) == pytest.approx(1 + error, rel=1e-12)
    assert (oscillator.vlock < 1.2) == (error > 0)


@pytest.mark.parametrize("kappa, error, pole", [(0.0, 0.0, 70e6), (-1.0, 0.0, 70e6),
                                                (1.7, 0.05, 70e6), (1.7, 0.0, 0.0)])
def test_oscillator_without_a_lock_point_fails(kappa, error, pole):
    with pytest.raises(mixed.MixedError):
        mixed.fitted_oscillator(Start(1.2, 20e-9, 60e-12, error, kappa), pole)


# ------------------------------------------------------------------------------
# State carried between the two parts
# ------------------------------------------------------------------------------

CASES = pathlib.Path(__file__).parent / "cases"


def last_row(phase=176.7551234567):
    return {"v(vctrl)": np.array([1.1, 1.2028712345]), "v(xfilter.zero)": np.array([1.1, 1.2038912345]),
            "v(tune)": np.array([1.1, 1.2027512345]), "v(phase)": np.array([170.0, phase])}


def test_carried_state_takes_full_digits_and_wraps_the_phase():
    lines = mixed.carried_state(CASES / "settling_state_good.ic", last_row()).splitlines()
    values = {line[len(".ic v("):line.index(")")]: float(line.split("=")[1]) for line in lines}
    assert len(values) == len(lines) == 31
    assert values["vctrl"] == pytest.approx(1.2028712345, abs=1e-11)
    assert values["phase"] == pytest.approx(0.7551234567, abs=1e-9)
    assert values["vbn"] == pytest.approx(0.72398)


@pytest.mark.parametrize("case", ["settling_state_no_phase.ic", "settling_state_missing.ic"])
def test_carried_state_without_its_nodes_fails(case):
    with pytest.raises(mixed.MixedError):
        mixed.carried_state(CASES / case, last_row())


# ------------------------------------------------------------------------------
# Parts of the run
# ------------------------------------------------------------------------------

def part_waves(ref_edges, stop, offset):
    """ref and fb square waves, fb offset late of every ref edge, 5 ps steps."""
    time = np.arange(0, stop, 5e-12)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    for edge in ref_edges:
        ref += np.clip((time - edge) / 40e-12 + 0.5, 0, 1) - np.clip((time - edge - PERIOD / 2) / 40e-12 + 0.5, 0, 1)
        fb += (np.clip((time - edge - offset) / 40e-12 + 0.5, 0, 1)
               - np.clip((time - edge - offset - PERIOD / 2) / 40e-12 + 0.5, 0, 1))
    return {"time": time, "v(ref)": 1.8 * ref, "v(fb)": 1.8 * fb,
            "v(vctrl)": np.full_like(time, 1.1), "cpu": 1.0}


def test_run_takes_the_tight_tolerance_only_where_it_counts(monkeypatch, tmp_path):
    calls = []

    def simulate(site, codes, oscillator, ref_edges, stop, tmax, name, initial, chgtol=None, state=None,
                 marks=()):
        calls.append({"name": name, "tmax": tmax, "chgtol": chgtol, "edges": len(ref_edges), "state": state,
                      "marks": marks})
        if not ref_edges:
            waves = part_waves([], stop, 0)
            waves["v(fb)"] = 1.8 * np.clip((waves["time"] - 15e-9) / 40e-12 + 0.5, 0, 1)
            return waves
        # the first part ends 30 ps late, the second settles to 50 ps late
        return part_waves(ref_edges, stop, 30e-12 if state else 50e-12)

    monkeypatch.setattr(mixed, "simulate", simulate)
    monkeypatch.setattr(mixed, "carried_state", lambda path, data: ".ic v(phase)=0.5")
    oscillator = mixed.Oscillator(1.1, 1.8, 70e6)
    result = mixed.run({"vdd": 1.8, "dir": tmp_path, "temp": 27.0}, None, oscillator, 60e-12, acquire=40, settle=40)

    probe, first, second = calls
    assert (probe["tmax"], probe["chgtol"]) == (mixed.TMAX, mixed.CHGTOL)
    assert (first["tmax"], first["chgtol"], first["edges"]) == (mixed.ACQUIRE_TMAX, None, 40)
    assert first["state"] is not None
    assert (second["tmax"], second["chgtol"], second["edges"]) == (mixed.TMAX, mixed.CHGTOL, 40)
    # ref starts FB_LATE and the drive delay ahead of the probe's first fb edge
    assert result.ref_edges[0] == pytest.approx(15e-9 - mixed.FB_LATE - 60e-12, abs=1e-13)
    assert result.errors[0] == pytest.approx(30e-12, abs=1e-13)
    assert result.mean_error == pytest.approx(50e-12, abs=1e-13)
    assert result.ref_edges.size == 80 and result.cpu_seconds == 3.0
    assert probe["marks"] == first["marks"] == second["marks"] == ()


@pytest.mark.parametrize("temp, marked", [(-40.0, True), (-1.0, True), (0.0, False), (27.0, False), (125.0, False)])
def test_only_a_cold_first_part_marks_its_ref_edges(monkeypatch, tmp_path, temp, marked):
    calls = []

    def simulate(site, codes, oscillator, ref_edges, stop, tmax, name, initial, chgtol=None, state=None,
                 marks=()):
        calls.append(marks)
        if not ref_edges:
            waves = part_waves([], stop, 0)
            waves["v(fb)"] = 1.8 * np.clip((waves["time"] - 15e-9) / 40e-12 + 0.5, 0, 1)
            return waves
        return part_waves(ref_edges, stop, 40e-12)

    monkeypatch.setattr(mixed, "simulate", simulate)
    monkeypatch.setattr(mixed, "carried_state", lambda path, data: ".ic v(phase)=0.5")
    mixed.run({"vdd": 1.8, "dir": tmp_path, "temp": temp}, None, mixed.Oscillator(1.1, 1.8, 70e6), 60e-12,
              acquire=40, settle=40)
    probe, first, second = calls
    assert probe == second == ()
    assert first == (mixed.MARKS if marked else ())


def test_marks_cover_the_pfd_reset_every_100_ps():
    assert np.diff(mixed.MARKS) == pytest.approx(100e-12, abs=1e-15)
    assert mixed.MARKS[0] == pytest.approx(200e-12) and mixed.MARKS[-1] == pytest.approx(1e-9)
    # the wave accepts them
    loop_umaring.reference_wave([10e-9], 30e-9, 1.8, marks=mixed.MARKS)


def test_settling_run_keeps_its_length():
    assert mixed.LOCK_CYCLES == 480 and mixed.SETTLE_CYCLES >= 3 * mixed.WINDOW
    assert mixed.CHGTOL == 1e-18 and mixed.TMAX == 200e-12
