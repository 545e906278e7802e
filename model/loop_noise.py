# ==============================================================================
# loop_noise.py    phase noise and jitter of the locked loop
# ==============================================================================

import math
import os

import numpy as np

from model import loop as equations

BOLTZMANN          = 1.380649e-23       # J/K
F_OUT              = 1e9                # Hz, N = 16
BAND               = (10e3, 31.25e6)    # Hz, jitter integration
REFERENCE_FLOOR    = -150.0             # dBc/Hz at fref, crystal oscillator
DIVIDER_FLOOR      = -150.0             # dBc/Hz at fref, PFD and divider, assumed
POINTS_PER_DECADE  = 40
FORMS              = ("c0_rms", "effective")


class NoiseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Offsets and units
# ------------------------------------------------------------------------------

def offsets(band=BAND, points_per_decade=POINTS_PER_DECADE, extra=(100e3,)):
    """Log grid over the band, with the spot offsets placed exactly."""
    low, high = band
    count = max(2, int(math.ceil(points_per_decade * math.log10(high / low))) + 1)
    grid = np.concatenate([np.logspace(math.log10(low), math.log10(high), count), extra])
    return np.unique(grid)


def dbc(phase_psd):
    """Single-sideband L(f) in dBc/Hz from the one-sided phase spectrum S_phi in rad^2/Hz.

    L(f) is half of S_phi(f), and the jitter integral doubles it back.
    """
    phase_psd = np.asarray(phase_psd, dtype=float)
    if np.any(~np.isfinite(phase_psd)) or np.any(phase_psd <= 0):
        raise NoiseError("phase spectrum must be finite and positive")
    return 10 * np.log10(phase_psd / 2)


def power_sum(spectra):
    """Sources added as powers, each in dBc/Hz on the same offsets."""
    spectra = [np.asarray(spectrum, dtype=float) for spectrum in spectra]
    if not spectra:
        raise NoiseError("no spectra to add")
    if any(spectrum.shape != spectra[0].shape for spectrum in spectra):
        raise NoiseError("spectra lie on different offsets")
    return 10 * np.log10(sum(10 ** (spectrum / 10) for spectrum in spectra))


# ------------------------------------------------------------------------------
# Transfers to the output phase
# ------------------------------------------------------------------------------

def _s(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if np.any(~np.isfinite(frequency)) or np.any(frequency <= 0):
        raise NoiseError("offsets must be finite and positive")
    return 2j * math.pi * frequency


def regulator_response(loop, frequency):
    s = _s(frequency)
    if loop.f_reg is None:
        return np.ones_like(s)
    return 1 / (1 + s / (2 * math.pi * loop.f_reg))


def ring_transfer(loop, frequency):
    """Free-running ring phase to output phase, 1/(1 + L)."""
    return 1 / (1 + equations.open_loop(loop, frequency))


def reference_transfer(loop, frequency):
    """Reference phase to output phase, N L/(1 + L)."""
    gain = equations.open_loop(loop, frequency)
    return loop.n * gain / (1 + gain)


def vreg_transfer(loop, frequency):
    """Output phase (rad) per volt of noise on vreg."""
    return 2 * math.pi * loop.kvco / _s(frequency) * ring_transfer(loop, frequency)


def vctrl_transfer(loop, frequency):
    """Output phase (rad) per volt of noise on vctrl."""
    return regulator_response(loop, frequency) * vreg_transfer(loop, frequency)


def pump_transfer(loop, frequency):
    """Output phase (rad) per ampere of noise current into vctrl."""
    return equations.filter_impedance(loop, _s(frequency)) * vctrl_transfer(loop, frequency)


def resistor_transfer(loop, frequency):
    """vctrl per volt of noise in series with the filter resistor.

    C2 and the R-C1 branch form a divider, since the pump is a current source.
    """
    total = loop.c1 + loop.c2
    pole = loop.r * loop.c1 * loop.c2 / total
    return (loop.c1 / total) / (1 + _s(frequency) * pole)


# ------------------------------------------------------------------------------
# Sources at the output
# ------------------------------------------------------------------------------

def through(transfer, density):
    """L(f) of a source density (unit/sqrt(Hz)) through a transfer (rad/unit)."""
    density = np.asarray(density, dtype=float)
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("noise density must be finite and not negative")
    return dbc(np.abs(transfer) ** 2 * np.maximum(density, 1e-300) ** 2)


def ring_at_output(loop, frequency, ring_dbc):
    return np.asarray(ring_dbc, dtype=float) + 20 * np.log10(np.abs(ring_transfer(loop, frequency)))


def floor_at_output(loop, frequency, floor_dbc):
    """A flat input-referred floor (dBc/Hz at fref) at the output."""
    return floor_dbc + 20 * np.log10(np.abs(reference_transfer(loop, frequency)))


def resistor_at_output(loop, frequency, temperature_c):
    """Thermal noise 4kTR of the filter resistor. It carries no DC current in lock."""
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise NoiseError(f"temperature {temperature_c} C is below absolute zero")
    density = math.sqrt(4 * BOLTZMANN * kelvin * loop.r)
    return through(resistor_transfer(loop, frequency) * vctrl_transfer(loop, frequency),
                   np.full(np.shape(frequency), density))


def pump_at_output(loop, frequency, current_density, pulse):
    """Pump noise current (A/sqrt(Hz), both sides on) reaching vctrl for pulse/Tref of each cycle.

    pulse is the PFD's measured up and dn width with ref and fb aligned.
    """
    if isinstance(pulse, bool) or not isinstance(pulse, (int, float, np.floating)) or not math.isfinite(pulse):
        raise NoiseError(f"PFD pulse is not a finite number: {pulse!r}")
    duty = pulse * loop.fref
    if not 0 < duty <= 1:
        raise NoiseError(f"pump conducts {duty:g} of the reference period")
    return through(pump_transfer(loop, frequency), np.asarray(current_density) * math.sqrt(duty))


# ------------------------------------------------------------------------------
# Integrated jitter
# ------------------------------------------------------------------------------

def _power_law_area(f1, f2, y1, y2):
    """Exact area under y = y1 (f/f1)^a between f1 and f2, a set by y2."""
    ratio = f2 / f1
    slope = np.log(y2 / y1) / np.log(ratio)
    flat = np.abs(slope + 1) < 1e-9
    power = np.where(flat, 0.0, slope + 1)
    ordinary = y1 * f1 * (ratio ** power - 1) / np.where(flat, 1.0, power)
    return np.where(flat, y1 * f1 * np.log(ratio), ordinary)


def integrated_phase(frequency, spectrum_dbc, band=BAND):
    """Integral of S_phi = 2 10^(L/10) over the band, in rad^2.

    L(f) is taken straight in dB between its points against log f, which
    makes each interval a power law, so the area of each is exact.
    """
    frequency = np.asarray(frequency, dtype=float)
    spectrum = np.asarray(spectrum_dbc, dtype=float)
    if frequency.ndim != 1 or frequency.shape != spectrum.shape or frequency.size < 2:
        raise NoiseError("offsets and spectrum must be matching records of two points or more")
    if np.any(~np.isfinite(frequency)) or np.any(~np.isfinite(spectrum)):
        raise NoiseError("offsets or spectrum hold NaN or infinite values")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("offsets must be positive and rising")
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"band {band} is not a rising pair of positive frequencies")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseError(f"spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not the band {low:g} to {high:g} Hz")

    logs = np.log(frequency)
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate([[low], frequency[inside], [high]])
    levels = np.interp(np.log(points), logs, spectrum)
    psd = 2 * 10 ** (levels / 10)
    return float(np.sum(_power_law_area(points[:-1], points[1:], psd[:-1], psd[1:])))


def jitter(frequency, spectrum_dbc, f0=F_OUT, band=BAND):
    """rms jitter in seconds, sqrt(2 int 10^(L/10) df)/(2 pi f0)."""
    return math.sqrt(integrated_phase(frequency, spectrum_dbc, band)) / (2 * math.pi * f0)


def worst_form(values):
    """The form with the largest value. Ties go to the first in FORMS."""
    missing = [form for form in FORMS if form not in values]
    if missing:
        raise NoiseError(f"no value for the form {', '.join(missing)}")
    for form in FORMS:
        if not math.isfinite(values[form]) or values[form] < 0:
            raise NoiseError(f"{form} has no finite value: {values[form]!r}")
    return max(FORMS, key=lambda form: (values[form], -FORMS.index(form)))


def spot(frequency, spectrum_dbc, offset):
    """L(f) at one offset, straight in dB against log f between points."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= offset <= frequency[-1]:
        raise NoiseError(f"{offset:g} Hz lies outside the spectrum")
    return float(np.interp(math.log(offset), np.log(frequency), np.asarray(spectrum_dbc, dtype=float)))


# ------------------------------------------------------------------------------
# Budget at one trim code
# ------------------------------------------------------------------------------

def budget(loop, frequency, ring_by_form, others):
    """Spectra at the output and jitter by source, for both ring forms.

    ring_by_form maps each form to the free-running ring L(f), others maps
    every other source to its output L(f). The ring row and the total take
    the worse form.
    """
    spectra = dict(others)
    ring = {form: ring_at_output(loop, frequency, ring_by_form[form]) for form in FORMS
            if form in ring_by_form}
    totals = {form: power_sum([ring[form]] + list(others.values())) for form in ring}
    total_jitter = {form: jitter(frequency, totals[form]) for form in totals}
    form = worst_form(total_jitter)
    spectra["ring"] = ring[form]
    return {
        "form": form,
        "spectra": spectra,
        "total": totals[form],
        "jitter": total_jitter[form],
        "jitter_by_form": total_jitter,
        "jitter_by_source": {name: jitter(frequency, spectrum) for name, spectrum in spectra.items()},
    }


# ------------------------------------------------------------------------------
# ngspice .noise output
# ------------------------------------------------------------------------------

def read_noise(path):
    """Frequency and each instance's output noise density from a wrdata of noise1.

    The file holds every vector of the plot (wrdata all). Each noise
    generator's own vector is summed in power under the top instance of its
    path, and the groups must add up to onoise_spectrum.
    """
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file (did the noise analysis run?)")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if "onoise_spectrum" not in names or "frequency" not in names:
        raise NoiseError(f"{path}: no frequency or onoise_spectrum column")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise NoiseError(f"{path}: line {number} has {len(fields)} columns, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}: line {number} is not numeric") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] < 0):
        raise NoiseError(f"{path}: NaN, infinite or negative values")
    frequency = table[:, names.index("frequency")]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequency is not positive and rising")
    total = table[:, names.index("onoise_spectrum")]

    generators = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    leaves = [name for name in generators
              if not any(other != name and other.startswith((name + ".", name + "_"))
                         for other in generators)]
    groups = {}
    for name in leaves:
        parts = name.split(".")
        instance = parts[2] if parts[0] == "onoise" and len(parts) > 2 else parts[min(1, len(parts) - 1)]
        column = table[:, names.index(name)]
        groups[instance] = groups.get(instance, 0) + column ** 2
    if not groups:
        raise NoiseError(f"{path}: no noise generators (was the summary count given to noise?)")
    added = np.sqrt(sum(groups.values()))
    if np.any(np.abs(added - total) > 0.01 * total + 1e-30):
        raise NoiseError(f"{path}: the generators do not add up to onoise_spectrum")
    return frequency, {name: np.sqrt(value) for name, value in groups.items()}, total


def on_offsets(frequency, density, offsets_wanted):
    """A noise density moved onto other offsets, straight in log-log between points."""
    frequency = np.asarray(frequency, dtype=float)
    offsets_wanted = np.asarray(offsets_wanted, dtype=float)
    if offsets_wanted[0] < frequency[0] * (1 - 1e-9) or offsets_wanted[-1] > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"noise run covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {offsets_wanted[0]:g} to {offsets_wanted[-1]:g} Hz")
    levels = np.log(np.maximum(np.asarray(density, dtype=float), 1e-300))
    return np.exp(np.interp(np.log(offsets_wanted), np.log(frequency), levels))
