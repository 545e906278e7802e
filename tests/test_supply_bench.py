# ==============================================================================
# test_supply_bench.py    band search and supply-step measurement
# ==============================================================================

import math
import pathlib
import random

import numpy as np
import pytest

from benches import band_choice, blocks, supply
from benches.band_choice import BandError
from benches.supply import BenchError
from model import corner, rules
from model.measure import MeasureError

CASES  = pathlib.Path(__file__).resolve().parent / "cases"
FREF   = rules.FREF
LEVELS = (0.95, 1.075, 1.20)


def tt_table():
    return np.loadtxt(CASES / "supply_tuning_tt.txt") * 1e6


def controller(table, n):
    return rules.choose_band_from_counts(band_choice.table_counts(table, n, FREF), n)


def searched(table):
    asked = []

    def measure_points(points):
        asked.append(list(points))
        return {point: table[point] for point in points}

    choices, known = band_choice.search(measure_points, supply.RATIOS)
    return choices, known, asked


def ladder(top, band_step, low_step, high_step):
    return np.array([[top / band_step ** band / low_step, top / band_step ** band,
                      top / band_step ** band * high_step] for band in range(corner.BANDS)])


# ------------------------------------------------------------------------------
# Band search against the rules
# ------------------------------------------------------------------------------

def test_search_on_the_tt_table_matches_the_rules():
    table = tt_table()
    choices, known, asked = searched(table)
    for n in supply.RATIOS:
        assert (choices[n].band, choices[n].cal_fail) == (controller(table, n).band, False)

    # band 7's level-2 count at N = 8 falls one short, so band 6 is chosen
    assert [choices[n].band for n in supply.RATIOS] == [6, 4, 0]
    assert len(known) < 24
    assert all(known[point] == table[point] for point in known)
    assert sum(len(batch) for batch in asked) == len(known)


def ff_cold_table():
    return np.loadtxt(CASES / "supply_tuning_ff_cold.txt") * 1e6


def test_search_measures_band0_at_every_level_first():
    _, known, asked = searched(tt_table())
    assert asked[0] == [(0, 0), (0, 1), (0, 2)]
    assert sum(len(batch) for batch in asked) == len(known)


@pytest.mark.parametrize("ratios, bands, count", [((16,), [4], 11), (supply.RATIOS, [7, 7, 4], 15)])
def test_search_on_the_ff_cold_table(ratios, bands, count):
    # the ladder from band 0 at every level leaves bands 6 and 7 unmeasured at N = 16
    table = ff_cold_table()
    asked = []

    def measure_points(points):
        asked.append(list(points))
        return {point: table[point] for point in points}

    choices, known = band_choice.search(measure_points, ratios)
    assert [choices[n].band for n in ratios] == bands
    assert len(known) == count
    assert all(controller(table, n).band == choices[n].band for n in ratios)


@pytest.mark.parametrize("count, band", [(980, 4), (981, 5)])
def test_search_keeps_the_rules_tie_between_bands_4_and_5(count, band):
    # band 4 counts 1068 at level 1, 44 above 1024, and band 5 counts 980 (a tie,
    # the lower band taken) or 981
    table = ff_cold_table()
    table[5, 1] = rules.frequency_from_count(count, 16) + 20e3
    assert band_choice.table_counts(table, 16, FREF)[4][1] == 1068
    assert band_choice.table_counts(table, 16, FREF)[5][1] == count
    choices, _, _ = searched(table)
    assert choices[16].band == controller(table, 16).band == band


def test_search_measures_the_chosen_band_whole():
    table = tt_table()
    choices, known, _ = searched(table)
    for n in supply.RATIOS:
        assert all((choices[n].band, level) in known for level in range(3))


def test_search_matches_the_rules_on_many_ladders():
    generator = random.Random(7)
    for _ in range(400):
        table = ladder(generator.uniform(0.7e9, 1.4e9), generator.uniform(1.06, 1.20),
                       generator.uniform(1.15, 1.45), generator.uniform(1.10, 1.40))
        choices, _, _ = searched(table)
        for n in supply.RATIOS:
            expected = controller(table, n)
            assert (choices[n].band, choices[n].cal_fail) == (expected.band, expected.cal_fail)


def test_no_band_accepted_measures_every_band():
    # every band too fast at level 0 for N = 8
    table = tt_table() * 1.3
    choices, known, _ = searched(table)
    assert choices[8].cal_fail and controller(table, 8).cal_fail
    assert choices[8].band == controller(table, 8).band == 7
    assert len(known) == 24


def test_a_band_out_of_order_falls_back_to_the_whole_table():
    table = tt_table()
    table[[5, 6]] = table[[6, 5]]
    choices, known, _ = searched(table)
    assert len(known) == 24
    for n in supply.RATIOS:
        expected = controller(table, n)
        assert (choices[n].band, choices[n].cal_fail) == (expected.band, expected.cal_fail)


def test_a_point_left_unmeasured_fails():
    with pytest.raises(BandError):
        band_choice.search(lambda points: {point: 5e8 for point in list(points)[1:]}, supply.RATIOS)


@pytest.mark.parametrize("start", range(0, 9))
def test_walk_finds_the_first_passing_index_from_any_start(start):
    assert band_choice.walk(lambda index: index >= 5, start, 0, 8) == 5
    assert band_choice.walk(lambda index: False, start, 0, 8) == 8
    assert band_choice.walk(lambda index: True, start, 0, 8) == 0


# ------------------------------------------------------------------------------
# Tuning points in the tuning table's runs
# ------------------------------------------------------------------------------

def fake_tuning(monkeypatch, tmp_path, frequency_of, omit=()):
    """A stand-in for spice.run that writes each point's clk_out at frequency_of(band, level).

    Returns the site and, for each deck, its (band, level, stop, step) runs.
    Points in omit get no record.
    """
    decks = []

    def run(site, name, body, stop=None):
        lines = body.splitlines()
        runs = []
        for index, line in enumerate(lines):
            if not line.startswith("wrdata "):
                continue
            band, level = (int(part[1:]) for part in line.split()[1][len("tuning_"):-len(".dat")].split("_"))
            _, _, stop_time, _, step = lines[index - 1].split()
            runs.append((band, level, float(stop_time), float(step)))
            if (band, level) in omit:
                continue
            time = np.arange(0, float(stop_time) + 1e-15, float(step))
            wave = 0.9 + 0.9 * np.sin(2 * math.pi * frequency_of(band, level) * time)
            np.savetxt(tmp_path / blocks.point_file(band, level), np.column_stack([time, wave]),
                       header="time v(clk_out)", comments="")
        decks.append(runs)
        return ""

    monkeypatch.setattr(blocks.spice, "run", run)
    return {"vdd": 1.8, "dir": tmp_path}, decks


def table_frequency(band, level):
    return (0.62e9, 1.1e9, 1.5e9)[level] / 1.13 ** band


def rounded(runs):
    return [(band, level, round(stop, 15), float(f"{step:.12g}")) for band, level, stop, step in runs]


def test_tuner_measures_band0_first_and_sizes_the_rest_from_it(monkeypatch, tmp_path):
    site, decks = fake_tuning(monkeypatch, tmp_path, table_frequency)
    tuner = band_choice.Tuner(site, LEVELS)
    found = tuner({(2, 1): 1e9, (3, 2): 2e9})

    # band 0 at levels 1 and 2 from the wide guess, 1.2 and 1.6 GHz
    assert decks[0] == rounded([blocks.point_run(0, 1, 1.2e9 / 1.45, 1.2e9 * 1.45),
                                blocks.point_run(0, 2, 1.6e9 / 1.45, 1.6e9 * 1.45)])

    # band 2 at level 1 planned at 1.1 GHz / 1.12^2, so 13 periods at 0.8 of 877 MHz
    band0 = found[(0, 1)]
    assert band0 == pytest.approx(1.1e9, rel=1e-3)
    assert decks[1][0] == rounded([blocks.point_run(2, 1, 0.8 * band0 / 1.12 ** 2, band0 / 1.12 ** 2)])[0]
    assert decks[1][0][2] == pytest.approx(10e-9 + 13 / (0.8 * band0 / 1.12 ** 2), abs=0.1e-9)
    assert len(decks) == 2 and len(decks[1]) == 2
    assert set(found) == {(0, 1), (0, 2), (2, 1), (3, 2)}
    for point, value in found.items():
        assert value == pytest.approx(table_frequency(*point), rel=1e-3)


def test_tuner_makes_the_tuning_tables_own_runs(monkeypatch, tmp_path):
    site, decks = fake_tuning(monkeypatch, tmp_path, table_frequency)
    blocks.tuning(site, LEVELS)
    table = {run[:2]: run for deck in decks for run in deck}

    decks.clear()
    points = {(1, 0): 1, (4, 2): 1, (6, 1): 1}
    band_choice.Tuner(site, LEVELS)(points)
    runs = [run for deck in decks for run in deck]
    assert {run[:2] for run in runs} == set(points) | {(0, 0), (0, 1), (0, 2)}
    assert all(run == table[run[:2]] for run in runs)


def test_tuner_measures_band0_at_a_new_level_in_either_order(monkeypatch, tmp_path):
    for first, second in (((3, 1), (5, 0)), ((5, 0), (3, 1))):
        site, decks = fake_tuning(monkeypatch, tmp_path, table_frequency)
        tuner = band_choice.Tuner(site, LEVELS)
        tuner({first: 1})
        found = tuner({second: 1})
        assert [[run[:2] for run in deck] for deck in decks] == [
            [(0, first[1])], [first], [(0, second[1])], [second]]
        assert set(found) == {(0, 0), (0, 1), second}
        assert tuner.batches == 4


def test_tuner_runs_a_short_point_again(monkeypatch, tmp_path):
    # band 2 at level 1 runs at 0.4 of its estimate, too slow for its record
    def frequency_of(band, level):
        return table_frequency(band, level) * (0.4 if (band, level) == (2, 1) else 1)

    site, decks = fake_tuning(monkeypatch, tmp_path, frequency_of)
    found = band_choice.Tuner(site, LEVELS)({(2, 1): 1})
    assert [run[:3] for run in decks[-1]] == [(2, 1, blocks.STOP)]
    assert found[(2, 1)] == pytest.approx(frequency_of(2, 1), rel=1e-3)


def test_tuner_without_a_record_fails(monkeypatch, tmp_path):
    site, _ = fake_tuning(monkeypatch, tmp_path, table_frequency, omit={(2, 1)})
    with pytest.raises(MeasureError):
        band_choice.Tuner(site, LEVELS)({(2, 1): 1})


def test_search_on_the_tuner_matches_the_rules(monkeypatch, tmp_path):
    site, decks = fake_tuning(monkeypatch, tmp_path, table_frequency)
    choices, known = band_choice.search(band_choice.Tuner(site, LEVELS), supply.RATIOS)
    table = np.array([[table_frequency(band, level) for level in range(3)] for band in range(8)])
    for n in supply.RATIOS:
        assert (choices[n].band, choices[n].cal_fail) == (controller(table, n).band, False)
    assert len(known) < 24


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def test_operating_point_is_the_lock_point():
    curve = [1e9 * math.exp(2.5 * (level - LEVELS[1])) for level in LEVELS]
    vctrl, planned, held = band_choice.operating_point(LEVELS, curve, 875e6, 1.8)
    assert vctrl == pytest.approx(1.075 + math.log(0.875) / 2.5, abs=1e-9)
    assert planned == pytest.approx(875e6, rel=1e-9)
    assert not held


@pytest.mark.parametrize("target, vctrl", [(1.5e9, 1.8 - 0.37), (0.3e9, 0.90)])
def test_a_band_out_of_reach_is_held_at_the_window_end(target, vctrl):
    curve = [600e6, 650e6, 700e6]
    found, planned, held = band_choice.operating_point(LEVELS, curve, target, 1.8)
    assert held
    assert found == pytest.approx(vctrl)
    assert 500e6 < planned < 800e6


# ------------------------------------------------------------------------------
# Supply step deck
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vdd, step", [(1.8, 0.09), (1.71, 0.09), (1.89, -0.09)])
def test_step_goes_toward_the_middle_of_the_range(vdd, step):
    assert supply.step_size(vdd) == pytest.approx(step)


@pytest.mark.parametrize("planned", [500e6, 625e6, 1e9])
def test_windows_hold_a_hundred_periods(planned):
    ramp, after, stop = supply.step_times(planned)
    slow = planned / supply.SLACK
    assert supply.START + supply.CYCLES / slow < ramp
    assert after - ramp == pytest.approx(supply.RAMP + supply.AFTER)
    assert stop - after >= supply.CYCLES / slow * (1 - 1e-12)


def test_step_deck_sets_the_band_and_the_step(monkeypatch):
    monkeypatch.setattr(supply.spice, "kit_cell", lambda name: f"* {name}")
    site = {"vdd": 1.89, "dir": pathlib.Path(".")}
    text = supply.step_deck(site, "supply_n8", 6, 1.1234, 500e6)

    # band 6 is bits 0, 1, 1 and each source is the complement
    assert "Vband0_b  band0_b  0  1.89" in text
    assert "Vband1_b  band1_b  0  0" in text
    assert "Vband2_b  band2_b  0  0" in text
    assert "Vctrl    vctrl    0        1.12340" in text
    assert "1.8000)" in text.split("Vdd", 1)[1].splitlines()[0]
    assert "tran 10p" in text and " 4e-11\n" in text
    assert "wrdata supply_n8.dat v(clk_out) v(vreg)" in text


def test_tuning_deck_runs_the_points_in_order():
    site = {"vdd": 1.8}
    text = blocks.tuning_deck(site, LEVELS, [(3, 0, 30e-9), (6, 2, 20e-9)])
    lines = text.splitlines()
    first = lines.index("wrdata tuning_b3_l0.dat v(clk_out)")
    second = lines.index("wrdata tuning_b6_l2.dat v(clk_out)")
    assert lines[first - 2] == "alter vctrl dc=0.95"
    assert lines[second - 2] == "alter vctrl dc=1.2"
    assert lines[second - 5:second - 2] == ["alter vband0 dc=0.0", "alter vband1 dc=1.8",
                                            "alter vband2 dc=1.8"]
    assert lines[first - 1] == "tran 5p 3e-08 0 1e-11"
    assert lines[second - 1] == "tran 5p 2e-08 0 1e-11"


# ------------------------------------------------------------------------------
# Shift measurement
# ------------------------------------------------------------------------------

def clock(time, before, after, switch, swing=1.8, edge=50e-12):
    """Trapezoid clock whose frequency steps from before to after at switch, phase continuous."""
    cycles = np.where(time < switch, before * time, before * switch + after * (time - switch))
    phase = np.mod(cycles, 1.0)
    period = np.where(time < switch, 1 / before, 1 / after)
    rising = np.clip(phase * period / edge, 0, 1)
    falling = np.clip(1 - (phase - 0.5) * period / edge, 0, 1)
    return swing * np.where(phase < 0.5, rising, falling)


TIME = np.arange(0, 260e-9, 5e-12)
AFTER = 143e-9


@pytest.mark.parametrize("before, after", [(1e9, 1.004e9), (1.004e9, 1e9), (500e6, 497e6)])
def test_shift_of_a_stepped_clock(before, after):
    ramp, start, stop = supply.step_times(before)
    time = np.arange(0, stop, 5e-12)
    vreg = np.where(time < ramp + supply.RAMP, 1.100, 1.102)
    wave = clock(time, before, after, ramp + supply.RAMP / 2)
    found_before, found_after, change, vreg_change = supply.shift(time, wave, vreg, 0.9, start)
    assert found_before == pytest.approx(before, rel=1e-5)
    assert found_after == pytest.approx(after, rel=1e-5)
    assert change == pytest.approx(100 * (after - before) / before, abs=2e-4)
    assert vreg_change == pytest.approx(2e-3, rel=1e-6)


def test_shift_is_read_after_the_step_only():
    wave = clock(TIME, 1e9, 1.02e9, 135e-9)
    _, after, change, _ = supply.shift(TIME, wave, np.full(TIME.size, 1.1), 0.9, AFTER)
    assert after == pytest.approx(1.02e9, rel=1e-5)
    assert change == pytest.approx(2.0, abs=2e-3)


def test_too_few_periods_fail():
    wave = clock(TIME, 1e9, 1e9, 120e-9)
    with pytest.raises(BenchError):
        supply.shift(TIME[TIME < 200e-9], wave[TIME < 200e-9], np.full(TIME.size, 1.1)[TIME < 200e-9],
                     0.9, AFTER)


def test_windows_that_overlap_fail():
    wave = clock(TIME, 1e9, 1e9, 120e-9)
    with pytest.raises(BenchError):
        supply.shift(TIME, wave, np.full(TIME.size, 1.1), 0.9, 60e-9)


def test_a_flat_clock_fails():
    with pytest.raises(BenchError):
        supply.shift(TIME, np.full(TIME.size, 0.4), np.full(TIME.size, 1.1), 0.9, AFTER)


# ------------------------------------------------------------------------------
# Worst ratio
# ------------------------------------------------------------------------------

def results(changes):
    return {n: {"change": change} for n, change in changes.items()}


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert supply.worst(results({8: -0.534, 10: 0.2, 16: 0.1})) == 8
    assert supply.worst(results({8: 0.1, 10: 0.2, 16: -0.534})) == 16
    assert supply.worst(results({8: 0.3, 10: -0.6, 16: 0.5})) == 10


def test_worst_ties_go_to_the_earlier_ratio():
    assert supply.worst(results({8: 0.25, 10: -0.25, 16: 0.1})) == 8


@pytest.mark.parametrize("changes", [{}, {8: 0.1, 10: float("nan")}])
def test_worst_needs_finite_shifts(changes):
    with pytest.raises(BenchError):
        supply.worst(results(changes))


# ------------------------------------------------------------------------------
# Step run output
# ------------------------------------------------------------------------------

def test_missing_step_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        supply.read_step(tmp_path / "supply_n8.dat")


def test_step_file_without_vreg_fails():
    with pytest.raises(BenchError):
        supply.read_step(CASES / "supply_step_no_vreg.dat")


@pytest.mark.parametrize("name", ["supply_step_garbled.dat", "supply_step_ragged.dat"])
def test_garbled_step_file_fails(name):
    with pytest.raises(MeasureError):
        supply.read_step(CASES / name)
