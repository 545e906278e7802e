# ==============================================================================
# test_duty_bench.py    duty cycle and frequency from ring waveforms
# ==============================================================================

import pathlib

import numpy as np
import pytest

from benches import duty
from benches.duty import BenchError
from model.measure import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def trapezoid(time, fraction, period=1e-9, edge=100e-12, swing=1.0):
    """Trapezoid whose midpoint crossings are fraction of a period apart."""
    phase = np.mod(time, period)
    top = fraction * period
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip(1 - (phase - top) / edge, 0, 1)
    return swing * np.where(phase < top, rising, falling)


TIME = np.arange(0, 40e-9, 10e-12)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("fraction", [0.3, 0.5, 0.7])
def test_duty_of_a_trapezoid(fraction):
    assert duty.duty_cycle(TIME, trapezoid(TIME, fraction), 0.5) == pytest.approx(100 * fraction, abs=0.01)


def test_duty_follows_the_level():
    values = trapezoid(TIME, 0.5, edge=400e-12)
    assert duty.duty_cycle(TIME, values, 0.25) == pytest.approx(70.0, abs=0.01)
    assert duty.duty_cycle(TIME, values, 0.75) == pytest.approx(30.0, abs=0.01)


def test_duty_over_the_last_cycles_only():
    values = np.where(TIME < 20e-9, trapezoid(TIME, 0.3), trapezoid(TIME, 0.6))
    assert duty.duty_cycle(TIME, values, 0.5, cycles=15) == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("fraction", [0.3, 0.7])
def test_balance_against_an_inverted_copy(fraction):
    values = trapezoid(TIME, fraction, swing=1.2)
    assert duty.balance(TIME, values, 1.2 - values, 1.2) == pytest.approx(100 * fraction, abs=0.05)


def test_balance_against_a_copy_of_another_duty():
    values = trapezoid(TIME, 0.5, swing=1.0)
    copy = trapezoid(TIME + 0.25e-9, 0.6, swing=1.0)
    assert duty.balance(TIME, values, copy, 1.0) == pytest.approx(100 * 0.5 / 1.1, abs=0.05)
    assert duty.balance(TIME, copy, values, 1.0) == pytest.approx(100 * 0.6 / 1.1, abs=0.05)


def test_balance_needs_matching_samples():
    values = trapezoid(TIME, 0.5)
    with pytest.raises(BenchError):
        duty.balance(TIME, values, values[:-1], 1.0)


@pytest.mark.parametrize("period", [1e-9, 2e-9])
def test_frequency_of_a_trapezoid(period):
    values = trapezoid(TIME, 0.4, period=period)
    assert duty.frequency(TIME, values, 0.5, 5e-9) == pytest.approx(1 / period, rel=1e-6)


def test_level_at_interpolates():
    assert duty.level_at(np.array([0.0, 1.0]), np.array([0.0, 1.8]), 0.25) == pytest.approx(0.45)


def test_each_code_settles_four_clocks_before_its_reads():
    period = 1 / duty.FCLK
    enable_at = duty.clock_edge(duty.ENABLE_EDGE) - period / 2
    low_at, high_at, stop = duty.read_times()
    edges = [duty.clock_edge(index) for index in range(100)]
    assert sum(enable_at < edge < low_at - period for edge in edges) == 4
    assert 2 * period < high_at - low_at <= 4 * period
    assert high_at < stop


# ------------------------------------------------------------------------------
# Bad waveforms
# ------------------------------------------------------------------------------

def test_too_few_cycles_fail():
    short = TIME < 8e-9
    with pytest.raises(BenchError):
        duty.duty_cycle(TIME[short], trapezoid(TIME[short], 0.5), 0.5)
    with pytest.raises(BenchError):
        duty.frequency(TIME, trapezoid(TIME, 0.5), 0.5, 35e-9)


def test_a_flat_waveform_fails():
    with pytest.raises(BenchError):
        duty.duty_cycle(TIME, np.full(TIME.size, 0.4), 0.5)
    with pytest.raises(BenchError):
        duty.balance(TIME, np.full(TIME.size, 0.4), np.full(TIME.size, 0.6), 1.0)


def test_a_glitch_between_edges_fails():
    values = trapezoid(TIME, 0.5)
    values[(TIME > 10.70e-9) & (TIME < 10.75e-9)] = 1.0
    with pytest.raises(BenchError):
        duty.duty_cycle(TIME, values, 0.5)


def test_nan_fails():
    values = trapezoid(TIME, 0.5)
    values[100] = np.nan
    with pytest.raises(MeasureError):
        duty.duty_cycle(TIME, values, 0.5)


def test_time_outside_the_run_fails():
    with pytest.raises(BenchError):
        duty.level_at(np.array([0.0, 1.0]), np.array([0.0, 1.8]), 1.5)


# ------------------------------------------------------------------------------
# Simulator output files
# ------------------------------------------------------------------------------

def test_recorded_waves_read_back():
    time, p1, vreg, out, copy = duty.read_waves(CASES / "trim_waves_good.dat")
    assert time.size == p1.size == vreg.size == out.size == copy.size == 481
    assert duty.duty_cycle(time, p1, float(np.mean(vreg)) / 2) == pytest.approx(40.0, abs=0.01)
    assert duty.balance(time, p1, copy, float(np.mean(vreg))) == pytest.approx(40.0, abs=0.05)


def test_waves_without_the_copy_fail():
    with pytest.raises(BenchError):
        duty.read_waves(CASES / "duty_waves_good.dat")


@pytest.mark.parametrize("name", ["duty_waves_missing.dat", "duty_waves_ragged.dat", "duty_waves_other.dat"])
def test_missing_or_garbled_waves_fail(name):
    with pytest.raises(BenchError):
        duty.read_waves(CASES / name)


# ------------------------------------------------------------------------------
# Held runs on a stand-in simulator
# ------------------------------------------------------------------------------

GRID = 20e-12
VREG = 1.2


def write_columns(path, time, columns):
    rows = np.column_stack([time, *columns])
    path.write_text("time v(p1) v(vreg) v(duty_out) v(xdetector.copy)\n"
                    + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


class StandIn:
    """ngspice in place: points every GRID, released by stop after, step and resume.

    p1 runs at the frequency that rate() gives for the deck's sources, and
    duty_out is high inside the window high.
    """

    def __init__(self, corner, name, body, high=(0.0, 120e-9), fraction=0.4, rate=None, stall=False, pause=True):
        self.deck = corner["dir"] / f"{name}.sp"
        self.sources = {line.split()[1]: float(line.split()[3]) for line in body.splitlines()
                        if line.startswith(("Vctrl ", "Vband", "Vtrim"))}
        self.high, self.fraction, self.rate, self.stall, self.pause = high, fraction, rate, stall, pause
        self.sent, self.runs, self.points, self.total, self.limit = [], 0, 0, 0, None
        self.closed = False

    def send(self, *commands, stop=None):
        reply = ""
        for command in commands:
            self.sent.append(command)
            words = command.split()
            if words[:2] == ["stop", "after"] and self.pause:
                self.limit = int(words[2])
            elif words[0] == "alter":
                node = words[1] if words[1] == "vctrl" else words[1][1:]
                self.sources[node] = float(words[2].split("=")[1])
            elif words[0] == "tran":
                self.runs += 1
                self.total = int(round(float(words[2]) / GRID)) + 1
                self.points = min(self.limit or self.total, self.total)
                if self.points < self.total:
                    reply = "tran simulation interrupted"
            elif words[0] == "step" and not self.stall:
                self.points = min(self.points + int(words[1]), self.total)
            elif words[0] == "resume":
                self.points = self.total
            elif words[0] == "wrdata":
                self.write(self.deck.parent / words[1])
        return reply

    def value(self, expression):
        assert expression == "time[length(time)-1]"
        return (self.points - 1) * GRID

    def write(self, path):
        time = np.arange(self.points) * GRID
        period = 1 / (self.rate(self.sources) if self.rate else 1e9)
        p1 = trapezoid(time, self.fraction, period=period, swing=VREG)
        out = np.where((time > self.high[0]) & (time < self.high[1]), 1.8, 0.0)
        write_columns(path, time, [p1, np.full(time.size, VREG), out, VREG - p1])

    def close(self):
        self.closed = True


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    made = []

    def start(**options):
        def session(corner, name, body):
            made.append(StandIn(corner, name, body, **options))
            return made[-1]
        monkeypatch.setattr(duty.spice, "Session", session)
        return made

    monkeypatch.setattr(duty.spice, "kit_cell", lambda name: f".subckt {name} A VGND VNB VPB VPWR Y\n.ends")
    return start


CORNER = {"vdd": 1.8}


def held_run(tmp_path, code=5):
    return duty.CodeRun(dict(CORNER, dir=tmp_path), 1, 1.13379, code)


@pytest.mark.parametrize("high, decisions", [((0.0, 120e-9), (1, 0)), ((120e-9, 1.0), (0, 1))])
def test_held_run_decisions_in_both_orders(stand_in, tmp_path, high, decisions):
    made = stand_in(high=high)
    run = held_run(tmp_path)
    assert (run.decision(0), run.decision(1)) == decisions
    assert made[0].sources["trim0"] == 1.8 and made[0].sources["trim1"] == 0.0


def test_held_run_stops_after_the_swap_low_decision(stand_in, tmp_path):
    made = stand_in()
    run = held_run(tmp_path)
    low_at, high_at, stop = duty.read_times()
    assert run.decision(0) == 1
    assert low_at <= run.reached < low_at + GRID
    assert made[0].points * GRID < high_at < stop
    assert "resume" not in made[0].sent
    run.close()
    assert made[0].closed


def test_held_run_finishes_for_the_figures(stand_in, tmp_path):
    made = stand_in()
    run = held_run(tmp_path)
    run.decision(0)
    time, p1, vreg, copy = run.finish()
    assert time[-1] == pytest.approx(duty.read_times()[2])
    assert "resume" in made[0].sent
    assert duty.code_duty(time, p1, vreg) == pytest.approx(40.0, abs=0.01)
    assert duty.code_balance(time, p1, vreg, copy) == pytest.approx(40.0, abs=0.05)


def test_held_run_that_does_not_pause_fails(stand_in, tmp_path):
    made = stand_in(pause=False)
    with pytest.raises(BenchError):
        held_run(tmp_path)
    assert made[0].closed


def test_held_run_that_does_not_move_fails(stand_in, tmp_path):
    stand_in(stall=True)
    run = held_run(tmp_path)
    with pytest.raises(BenchError):
        run.decision(0)


def test_held_run_with_garbled_waves_fails(stand_in, tmp_path, monkeypatch):
    stand_in()
    run = held_run(tmp_path)
    monkeypatch.setattr(StandIn, "write", lambda self, path: path.write_text("time v(p1)\n0 0\n"))
    with pytest.raises(BenchError):
        run.decision(0)


def ring_rate(sources):
    """1.2 GHz falling 10 % a band, and 2.5 per volt about the middle of the window."""
    band = sum(int(sources[f"band{index}"] > 0.9) << index for index in range(3))
    low, high = duty.control_window(CORNER["vdd"])
    return 1.2e9 * (1 - 0.1 * band) * (1 + duty.GAIN * (sources["vctrl"] - round((low + high) / 2, 5)))


def test_tuning_walks_the_bands_in_one_held_run(stand_in, tmp_path):
    made = stand_in(rate=ring_rate)
    band, vctrl, found = duty.tune(dict(CORNER, dir=tmp_path))
    low, high = duty.control_window(CORNER["vdd"])
    middle = (low + high) / 2
    assert band == 2
    assert vctrl == pytest.approx(middle + (1 - 0.96) / (duty.GAIN * 0.96), abs=1e-5)
    assert found == pytest.approx(1e9, rel=1e-4)
    assert len(made) == 1 and made[0].runs == 3 and made[0].closed
    alters = [command for command in made[0].sent if command.startswith("alter")]
    assert alters[:2] == ["alter vband0 dc=0", "alter vband1 dc=18e-1"]
    assert alters[2].startswith("alter vctrl dc=") and alters[2].endswith("e-5")


def walk_from_band_0(table):
    seen = {}
    for band in range(8):
        seen[band] = table[band]
        if seen[band] <= duty.TARGET:
            break
    return min(seen, key=lambda key: abs(np.log(seen[key] / duty.TARGET)))


@pytest.mark.parametrize("top", [0.9e9, 1.02e9, 1.15e9, 1.3e9, 1.6e9, 2.4e9, 3.0e9])
@pytest.mark.parametrize("fall", [0.85, 0.9, 0.97])
def test_band_walk_from_the_start_band_agrees_with_a_walk_from_band_0(top, fall):
    table = [top * fall ** band for band in range(8)]
    measured = []

    def measure(band):
        measured.append(band)
        return table[band]

    band, seen = duty.choose_band(measure)
    assert band == walk_from_band_0(table)
    assert len(measured) == len(set(measured)) <= max(2, abs(band - duty.START_BAND) + 2)
    assert all(seen[key] == table[key] for key in measured)


def steep_rate(sources):
    """ring_rate at twice the gain, so the first secant step overshoots."""
    low, high = duty.control_window(CORNER["vdd"])
    return ring_rate(sources) * (1 + duty.GAIN * (sources["vctrl"] - round((low + high) / 2, 5)))


def test_a_close_trial_ends_the_tuning(stand_in, tmp_path):
    made = stand_in(rate=steep_rate)
    tried = []

    def trial(band, vctrl):
        tried.append((band, vctrl))
        return 1.002e9

    band, vctrl, found = duty.tune(dict(CORNER, dir=tmp_path), trial=trial)
    assert tried == [(band, vctrl)] and found == 1.002e9
    assert made[0].runs == 3 and made[0].closed


def test_a_distant_trial_leaves_the_tuning_run(stand_in, tmp_path):
    made = stand_in(rate=steep_rate)
    tried = []

    def trial(band, vctrl):
        tried.append(vctrl)
        return 1.004e9

    band, vctrl, found = duty.tune(dict(CORNER, dir=tmp_path), trial=trial)
    assert tried[0] == vctrl and made[0].runs == 4
    assert found == pytest.approx(1e9, rel=duty.FREQ_TOL)


def test_held_run_reads_the_frequency_before_its_decisions(stand_in, tmp_path):
    made = stand_in()
    run = duty.CodeRun(dict(CORNER, dir=tmp_path), 1, 1.13379, 8, pause=duty.FREQ_STOP)
    assert run.frequency() == pytest.approx(1e9, rel=1e-6)
    assert duty.FREQ_STOP <= run.reached < duty.FREQ_STOP + GRID
    assert run.decision(0) == 1
    assert made[0].runs == 1 and made[0].sent.count("stop after 1500") == 1


def test_a_point_already_run_is_not_run_again(stand_in, tmp_path):
    made = stand_in(rate=ring_rate)
    runs = duty.FrequencyRuns(dict(CORNER, dir=tmp_path))
    first = runs(1, 1.1)
    assert runs(1, 1.100001) == first
    assert runs(0, 1.1) == pytest.approx(first / 0.9, rel=1e-6)
    assert made[0].runs == 2
