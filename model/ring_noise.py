# ==============================================================================
# ring_noise.py    free-running ring phase noise from ISF and devices
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np

FORMS    = ("c0_rms", "effective")
SOURCES  = ("thermal", "flicker")
NOTE     = ("estimate from simulated sensitivities (ISF) and device noise (.noise at frozen "
            "bias points), not a noise simulation of the running ring")


class RingNoiseError(ValueError):
    pass


@dataclass
class Spectra:
    offsets: np.ndarray                          # Hz
    by_source: dict                              # form -> source -> L(f) in dBc/Hz
    total: dict                                  # form -> L(f) in dBc/Hz
    by_device: dict = field(default_factory=dict)  # form -> device -> L(f) in dBc/Hz
    corner_hz: dict = field(default_factory=dict)  # form -> 1/f^3 corner, Hz
    flicker_by_device: dict = field(default_factory=dict)  # form -> device -> flicker L(f) in dBc/Hz
    effective_dc: dict = field(default_factory=dict)       # device -> 2 mean(Gamma alpha_flicker)
    note: str = NOTE


# ------------------------------------------------------------------------------
# Closed forms
# ------------------------------------------------------------------------------

def white_term(psd, gamma_rms, qmax, offsets):
    """L(f) as a power ratio from a white current PSD (A^2/Hz) into one node.

    L = Gamma_rms^2 * S / (2 * qmax^2 * domega^2), both sidebands of every
    harmonic of the ISF counted.
    """
    omega = 2 * math.pi * np.asarray(offsets, dtype=float)
    return gamma_rms ** 2 * psd / (2 * qmax ** 2 * omega ** 2)


def flicker_term(psd, c0, qmax, offsets):
    """L(f) as a power ratio from a flicker current PSD taken at the offsets (A^2/Hz).

    L = c0^2 * S(f) / (8 * qmax^2 * domega^2), from the DC term of the ISF alone.
    """
    omega = 2 * math.pi * np.asarray(offsets, dtype=float)
    return c0 ** 2 * np.asarray(psd, dtype=float) / (8 * qmax ** 2 * omega ** 2)


def corner(c0, gamma_rms, flicker_corner):
    """1/f^3 corner (Hz) for a source whose own flicker corner is flicker_corner (Hz).

    From equating the two terms above, f = f_1/f * c0^2 / (4 * Gamma_rms^2).
    """
    return flicker_corner * c0 ** 2 / (4 * gamma_rms ** 2)


def periodic(phases, values, count):
    """Values at bias-point phases, interpolated onto count uniform phases."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    order = np.argsort(phases)
    grid = 2 * math.pi * np.arange(count) / count
    return np.interp(grid, phases[order], np.asarray(values, dtype=float)[order], period=2 * math.pi)


def _dbc(power):
    power = np.asarray(power, dtype=float)
    if np.any(~np.isfinite(power)) or np.any(power <= 0):
        raise RingNoiseError("phase noise must be finite and positive")
    return 10 * np.log10(power)


# ------------------------------------------------------------------------------
# Free-running spectrum
# ------------------------------------------------------------------------------

def free_running(isf_result, devices, offsets):
    """Single-sideband L(f) (dBc/Hz) by form and source, summed over devices as powers.

    Form c0_rms uses each node's c0 and Gamma_rms with each device at its
    noisiest bias point all cycle. Form effective uses each device's own
    Gamma(x) * alpha(x), the rms for its white noise and the DC term for its
    flicker noise, since a device is noisy only while it conducts.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or np.any(~np.isfinite(offsets)) or np.any(offsets <= 0):
        raise RingNoiseError("offsets must be finite and positive")
    if not devices:
        raise RingNoiseError("no devices")

    power = {form: {source: np.zeros_like(offsets) for source in SOURCES} for form in FORMS}
    by_device = {form: {} for form in FORMS}
    flicker_by_device = {form: {} for form in FORMS}
    effective_dc = {}
    for device in devices:
        if device.node not in isf_result.nodes:
            raise RingNoiseError(f"{device.name} drives {device.node}, which has no ISF")
        node = isf_result.nodes[device.node]
        count = node.gamma.size
        white = float(np.max(device.thermal))
        flicker = np.max(device.flicker(offsets), axis=1)

        # stationary, at the noisiest bias point
        stationary = {"thermal": white_term(white, node.gamma_rms, node.qmax, offsets),
                      "flicker": flicker_term(flicker, node.c0, node.qmax, offsets)}

        # cyclostationary, through the device's own effective ISF
        alpha_white = periodic(device.phases, device.alpha_thermal(), count)
        alpha_flicker = periodic(device.phases, device.alpha_flicker(), count)
        rms_effective = float(np.sqrt(np.mean((node.gamma * alpha_white) ** 2)))
        c0_effective = 2 * float(np.mean(node.gamma * alpha_flicker))
        effective_dc[device.name] = c0_effective
        effective = {"thermal": white_term(white, rms_effective, node.qmax, offsets),
                     "flicker": flicker_term(flicker, c0_effective, node.qmax, offsets)}

        for form, terms in (("c0_rms", stationary), ("effective", effective)):
            for source in SOURCES:
                power[form][source] = power[form][source] + terms[source]
            by_device[form][device.name] = _dbc(np.maximum(terms["thermal"] + terms["flicker"], 1e-300))
            flicker_by_device[form][device.name] = _dbc(np.maximum(terms["flicker"], 1e-300))

    by_source = {form: {source: _dbc(np.maximum(power[form][source], 1e-300)) for source in SOURCES}
                 for form in FORMS}
    total = {form: _dbc(power[form]["thermal"] + power[form]["flicker"]) for form in FORMS}
    corners = {form: _crossing(offsets, power[form]["thermal"], power[form]["flicker"]) for form in FORMS}
    return Spectra(offsets, by_source, total, by_device, corners, flicker_by_device=flicker_by_device,
                   effective_dc=effective_dc)


def flicker_shares(spectra, form, offset):
    """Each device's flicker term at one offset as a share of the form's total there."""
    offsets = np.asarray(spectra.offsets, dtype=float)
    if form not in spectra.total:
        raise RingNoiseError(f"no spectrum of the form {form!r}")
    if not offsets.min() <= offset <= offsets.max():
        raise RingNoiseError(f"{offset:g} Hz lies outside the spectrum")

    def at(spectrum):
        order = np.argsort(offsets)
        return float(np.interp(math.log(offset), np.log(offsets[order]), np.asarray(spectrum)[order]))

    total = 10 ** (at(spectra.total[form]) / 10)
    return {name: 10 ** (at(spectrum) / 10) / total
            for name, spectrum in spectra.flicker_by_device[form].items()}


def _crossing(offsets, white, flicker):
    """Offset where the flicker term first falls below the white one, NaN without a crossing."""
    order = np.argsort(offsets)
    offsets, white, flicker = offsets[order], white[order], flicker[order]
    falls = np.flatnonzero((flicker[:-1] > white[:-1]) & (flicker[1:] <= white[1:]))
    if falls.size == 0:
        return math.nan
    index = int(falls[0])
    ratio = np.log(flicker[index:index + 2] / white[index:index + 2])
    x = np.log(offsets[index:index + 2])
    return float(np.exp(x[0] - ratio[0] * (x[1] - x[0]) / (ratio[1] - ratio[0])))
