# ==============================================================================
# test_loop_noise.py    tests of loop noise transfers and jitter
# ==============================================================================

import math
import os

import numpy as np
import pytest

from model import loop, loop_noise, plot_noise

CASES = os.path.join(os.path.dirname(__file__), "cases")
FN    = 1e6
WIDE  = (1.0, 1e11)


def _ideal_loop(zeta, fn=FN):
    """C2 negligible, no delay and no regulator, so H is exactly second order."""
    c1, n = 85e-12, 16
    wn = 2 * math.pi * fn
    gain = wn ** 2 * n * c1
    return loop.Loop(r=2 * zeta / (wn * c1), c1=c1, c2=1e-20, icp=8e-6, kvco=gain / 8e-6,
                     n=n, f_reg=None, delay=0.0)


def _flat(grid, level):
    return np.full(grid.shape, float(level))


# ------------------------------------------------------------------------------
# Integrated jitter of analytic spectra
# ------------------------------------------------------------------------------

def test_flat_floor_jitter():
    grid = loop_noise.offsets()
    low, high = loop_noise.BAND
    expected = math.sqrt(2 * 10 ** (-120 / 10) * (high - low)) / (2 * math.pi * 1e9)
    assert loop_noise.jitter(grid, _flat(grid, -120)) == pytest.approx(expected, rel=1e-9)


def test_one_over_f_squared_jitter():
    grid = loop_noise.offsets()
    low, high = loop_noise.BAND
    spectrum = -90 - 20 * np.log10(grid / 1e6)
    area = 2 * 10 ** (-90 / 10) * 1e12 * (1 / low - 1 / high)
    expected = math.sqrt(area) / (2 * math.pi * 1e9)
    assert loop_noise.jitter(grid, spectrum) == pytest.approx(expected, rel=1e-9)


def test_jitter_scales_with_output_frequency():
    grid = loop_noise.offsets()
    at_1ghz = loop_noise.jitter(grid, _flat(grid, -110))
    assert loop_noise.jitter(grid, _flat(grid, -110), f0=500e6) == pytest.approx(2 * at_1ghz)


def test_band_edges_between_points():
    grid = np.array([1e3, 1e5, 1e8])
    band = (2e4, 3e6)
    expected = math.sqrt(2 * 1e-12 * (band[1] - band[0])) / (2 * math.pi * 1e9)
    assert loop_noise.jitter(grid, _flat(grid, -120), band=band) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.5])
def test_reference_floor_through_second_order_loop(zeta):
    # noise bandwidth of a type-II second-order loop, (wn/2)(zeta + 1/(4 zeta))
    equations = _ideal_loop(zeta)
    grid = loop_noise.offsets(band=WIDE, points_per_decade=400)
    spectrum = loop_noise.floor_at_output(equations, grid, -150)
    wn = 2 * math.pi * FN
    area = 2 * 1e-15 * 16 ** 2 * wn / 2 * (zeta + 1 / (4 * zeta))
    assert loop_noise.integrated_phase(grid, spectrum, band=WIDE) == pytest.approx(area, rel=2e-3)


@pytest.mark.parametrize("zeta", [0.5, 0.707, 1.5])
def test_ring_one_over_f_squared_through_second_order_loop(zeta):
    # c/f^2 through |1 - H|^2 integrates to c pi^2/(2 zeta wn)
    equations = _ideal_loop(zeta)
    grid = loop_noise.offsets(band=WIDE, points_per_decade=400)
    free = -80 - 20 * np.log10(grid / 1e6)
    spectrum = loop_noise.ring_at_output(equations, grid, free)
    c = 2 * 1e-8 * 1e12
    area = c * math.pi ** 2 / (2 * zeta * 2 * math.pi * FN)
    assert loop_noise.integrated_phase(grid, spectrum, band=WIDE) == pytest.approx(area, rel=2e-3)


def test_sources_add_as_powers():
    grid = loop_noise.offsets()
    total = loop_noise.power_sum([_flat(grid, -120), _flat(grid, -120)])
    assert np.allclose(total, -120 + 10 * math.log10(2))
    one = loop_noise.jitter(grid, _flat(grid, -120))
    assert loop_noise.jitter(grid, total) == pytest.approx(math.sqrt(2) * one)


def test_single_sideband_convention():
    assert loop_noise.dbc(np.array([2e-10])) == pytest.approx(-100.0)


# ------------------------------------------------------------------------------
# Transfers at their limits
# ------------------------------------------------------------------------------

def test_ring_passes_far_above_bandwidth():
    equations = loop.Loop()
    assert abs(loop_noise.ring_transfer(equations, 300e6)) == pytest.approx(1, abs=0.01)
    assert abs(loop_noise.ring_transfer(equations, 1e3)) < 1e-4


def test_reference_gains_n_inside_bandwidth():
    equations = loop.Loop()
    assert abs(loop_noise.reference_transfer(equations, 1e3)) == pytest.approx(16, rel=1e-3)
    assert abs(loop_noise.reference_transfer(equations, 300e6)) < 0.1


def test_pump_noise_refers_to_input_phase_inside_bandwidth():
    # a current i into the filter stands for a phase error 2 pi i/Icp at the PFD
    equations = loop.Loop()
    expected = 2 * math.pi * 16 / equations.icp
    assert abs(loop_noise.pump_transfer(equations, 1e3)) == pytest.approx(expected, rel=1e-3)


def test_vreg_noise_is_free_running_above_bandwidth():
    equations = loop.Loop()
    assert abs(loop_noise.vreg_transfer(equations, 300e6)) == pytest.approx(
        2.5e9 / 300e6, rel=0.01)


def test_resistor_divider_and_thermal_density():
    equations = loop.Loop()
    assert abs(loop_noise.resistor_transfer(equations, 1.0)) == pytest.approx(85 / 87.1, rel=1e-6)
    pole = 1 / (2 * math.pi * 8e3 * 85e-12 * 2.1e-12 / 87.1e-12)
    assert abs(loop_noise.resistor_transfer(equations, pole)) == pytest.approx(
        85 / 87.1 / math.sqrt(2), rel=1e-6)

    # far above the bandwidth the ring is modulated as if free-running
    f = 30e6
    s = 2j * math.pi * f
    vctrl = math.sqrt(4 * 1.380649e-23 * 300 * 8e3) * abs((85 / 87.1) / (1 + s / (2 * math.pi * pole)))
    vreg = vctrl / abs(1 + s / (2 * math.pi * 50e6))
    expected = 10 * math.log10((2.5e9 * vreg / f) ** 2 / 2)
    got = loop_noise.resistor_at_output(equations, np.array([f]), 300 - 273.15)[0]
    assert got == pytest.approx(expected, abs=0.2)


def test_pump_duty_scales_power():
    equations = loop.Loop()
    grid = loop_noise.offsets()
    density = np.full(grid.shape, 1e-12)
    full = loop_noise.pump_at_output(equations, grid, density, pulse=1 / 62.5e6)
    tenth = loop_noise.pump_at_output(equations, grid, density, pulse=0.1 / 62.5e6)
    assert np.allclose(full - tenth, 10.0)
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.pump_at_output(equations, grid, density, pulse=2 / 62.5e6)


def test_pump_noise_by_hand_at_the_measured_pulse():
    # 1 pA/sqrt(Hz) for 578 ps of 16 ns, inside the bandwidth 2 pi N / Icp rad an ampere:
    # (2 pi 16 / 8 uA)^2 * 1e-24 * 0.036125 / 2 gives -115.45 dBc/Hz at 1 kHz
    equations = loop.Loop()
    grid = np.array([1e3, 1e4])
    found = loop_noise.pump_at_output(equations, grid, np.full(2, 1e-12), 578e-12)
    assert found[0] == pytest.approx(-115.45, abs=0.02)


@pytest.mark.parametrize("pulse", [float("nan"), 0.0, -1e-9, "1 ns", True])
def test_pump_pulse_must_be_measured(pulse):
    equations = loop.Loop()
    grid = loop_noise.offsets()
    with pytest.raises(TypeError):
        loop_noise.pump_at_output(equations, grid, np.full(grid.shape, 1e-12))
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.pump_at_output(equations, grid, np.full(grid.shape, 1e-12), pulse)


# ------------------------------------------------------------------------------
# Worst form and budget
# ------------------------------------------------------------------------------

def test_worst_form_in_both_orders():
    assert loop_noise.worst_form({"c0_rms": 3.0, "effective": 5.0}) == "effective"
    assert loop_noise.worst_form({"c0_rms": 5.0, "effective": 3.0}) == "c0_rms"
    assert loop_noise.worst_form({"effective": 4.0, "c0_rms": 4.0}) == "c0_rms"


@pytest.mark.parametrize("values", [{"c0_rms": 3.0}, {"c0_rms": float("nan"), "effective": 1.0},
                                    {"c0_rms": 1.0, "effective": -2.0}])
def test_worst_form_garbled_fails(values):
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.worst_form(values)


@pytest.mark.parametrize("louder", loop_noise.FORMS)
def test_budget_takes_the_worse_ring_form(louder):
    equations = loop.Loop()
    grid = loop_noise.offsets()
    base = -85 - 20 * np.log10(grid / 1e6)
    ring = {form: base + (6 if form == louder else 0) for form in loop_noise.FORMS}
    others = {"reference": loop_noise.floor_at_output(equations, grid, -150)}
    budget = loop_noise.budget(equations, grid, ring, others)
    assert budget["form"] == louder
    quieter = [form for form in loop_noise.FORMS if form != louder][0]
    assert budget["jitter"] == budget["jitter_by_form"][louder] > budget["jitter_by_form"][quieter]
    parts = math.sqrt(sum(value ** 2 for value in budget["jitter_by_source"].values()))
    assert parts == pytest.approx(budget["jitter"], rel=1e-9)


def test_spot_reads_between_points():
    grid = np.array([1e4, 1e6])
    assert loop_noise.spot(grid, np.array([-60.0, -100.0]), 1e5) == pytest.approx(-80.0)
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.spot(grid, np.array([-60.0, -100.0]), 1e7)


# ------------------------------------------------------------------------------
# Garbled spectra
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency, spectrum", [
    (np.array([2e4, 1e5, 4e7]), np.array([-100.0, -100.0, -100.0])),       # misses 10 kHz
    (np.array([1e3, 1e5, 1e7]), np.array([-100.0, -100.0, -100.0])),       # misses 31.25 MHz
    (np.array([1e3, 1e5, 4e7]), np.array([-100.0, np.nan, -100.0])),
    (np.array([1e3, 1e5, 4e7]), np.array([-100.0, -100.0])),
    (np.array([4e7, 1e5, 1e3]), np.array([-100.0, -100.0, -100.0])),
])
def test_garbled_spectrum_fails(frequency, spectrum):
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.jitter(frequency, spectrum)


def test_power_sum_on_different_offsets_fails():
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.power_sum([np.zeros(3), np.zeros(4)])


# ------------------------------------------------------------------------------
# ngspice .noise output
# ------------------------------------------------------------------------------

def test_noise_groups_by_instance():
    frequency, groups, total = loop_noise.read_noise(os.path.join(CASES, "loopnoise_good.txt"))
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert sorted(groups) == ["xa", "xb"]
    assert np.allclose(groups["xa"], 5e-9) and np.allclose(groups["xb"], 12e-9)
    assert np.allclose(total, 13e-9)


@pytest.mark.parametrize("name", ["loopnoise_unbalanced.txt", "loopnoise_words.txt",
                                  "loopnoise_no_total.txt", "loopnoise_ragged.txt",
                                  "loopnoise_no_generators.txt", "loopnoise_missing.txt"])
def test_garbled_noise_output_fails(name):
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.read_noise(os.path.join(CASES, name))


def test_noise_density_moves_onto_offsets():
    frequency = np.array([1e3, 1e5])
    density = np.array([1e-6, 1e-8])
    assert loop_noise.on_offsets(frequency, density, np.array([1e4]))[0] == pytest.approx(1e-7)
    with pytest.raises(loop_noise.NoiseError):
        loop_noise.on_offsets(frequency, density, np.array([1e4, 1e6]))


# ------------------------------------------------------------------------------
# Plot input
# ------------------------------------------------------------------------------

def _run(corner, trim, fallback):
    grid = loop_noise.offsets()
    run = {"offsets": grid, "corner": np.array(corner)}
    for mode, value in (("trim", trim), ("fallback", fallback)):
        run[f"{mode}_jitter"] = np.array(value)
        run[f"{mode}_total"] = _flat(grid, -120)
        for name in plot_noise.SOURCES:
            run[f"{mode}_{name}"] = _flat(grid, -130)
    return run


def test_plot_takes_the_worst_run_in_both_orders():
    quiet = _run("tt", 6e-12, 8e-12)
    loud = _run("ss_hot", 7e-12, 11e-12)
    assert plot_noise.worst([quiet, loud]) is loud
    assert plot_noise.worst([loud, quiet]) is loud


def test_plot_input_round_trip_and_garbled(tmp_path):
    run = _run("ss_hot", 7e-12, 11e-12)
    np.savez(tmp_path / "phase_noise.npz", **run)
    assert str(plot_noise.load(str(tmp_path))["corner"]) == "ss_hot"

    del run["fallback_pump"]
    np.savez(tmp_path / "short.npz", **run)
    with pytest.raises(loop_noise.NoiseError):
        plot_noise.load(str(tmp_path / "short.npz"))
    (tmp_path / "text.npz").write_text("not an archive")
    with pytest.raises(loop_noise.NoiseError):
        plot_noise.load(str(tmp_path / "text.npz"))
    with pytest.raises(loop_noise.NoiseError):
        plot_noise.load(str(tmp_path / "missing"))
