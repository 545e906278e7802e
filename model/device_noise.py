# ==============================================================================
# device_noise.py    ring device noise at frozen bias points
# ==============================================================================

import os
import re
from dataclasses import dataclass

import numpy as np

from benches import spice
from model import isf

BOLTZMANN      = 1.380649e-23    # J/K
SWEEP          = (1e3, 1e9, 4)   # Hz, .noise from, to, points a decade
FLICKER_FIT    = (1e3, 1e6)      # Hz, fit of K / f^af
GM_FLOOR       = 1e-6            # S, no gamma below this gm
SHARE_FLOOR    = 1e-6            # of the node's noisiest device, below it a device is dropped


class DeviceNoiseError(ValueError):
    pass


@dataclass
class DeviceNoise:
    name: str                    # instance in the ring, for example xmn1
    model: str
    node: str                    # ring node its drain noise reaches
    phases: np.ndarray           # rad, bias points, x = 0 at the rising p1 crossing of vreg / 2
    gm: np.ndarray               # S
    gamma: np.ndarray            # S_white / (4 k T gm), NaN where gm < GM_FLOOR
    thermal: np.ndarray          # A^2/Hz, white drain current noise
    flicker_k: np.ndarray        # A^2, flicker PSD = flicker_k / f^flicker_af
    flicker_af: np.ndarray
    temp: float                  # degrees C

    @property
    def peak(self):
        """Bias point of the largest white noise."""
        return int(np.argmax(self.thermal))

    @property
    def gamma_peak(self):
        return float(self.gamma[self.peak])

    @property
    def gamma_saturated(self):
        """gamma at the bias point of largest gm, where the device is saturated."""
        return float(self.gamma[int(np.argmax(self.gm))])

    def flicker(self, frequency):
        """Flicker PSD (A^2/Hz) at every bias point, one row a frequency."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        return self.flicker_k[None, :] / frequency[:, None] ** self.flicker_af[None, :]

    def alpha_thermal(self):
        return np.sqrt(self.thermal / np.max(self.thermal))

    @property
    def alpha(self):
        """Noise-modulating function of the white noise at the bias points."""
        return self.alpha_thermal()

    def alpha_flicker(self, frequency=1e5):
        level = self.flicker(frequency)[0]
        if np.max(level) <= 0:
            return np.zeros_like(level)
        return np.sqrt(level / np.max(level))


# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------

def fit_flicker(frequency, psd, band=FLICKER_FIT):
    """K and af of psd = K / f^af by a least-squares line in log-log over band."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.ndim != 1:
        raise DeviceNoiseError("frequency and psd must be one-dimensional and of one length")
    if not np.all(np.isfinite(psd)) or not np.all(np.isfinite(frequency)):
        raise DeviceNoiseError("flicker spectrum holds NaN or infinite values")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise DeviceNoiseError(f"fewer than three points between {band[0]:g} and {band[1]:g} Hz")
    if np.any(psd[inside] < 0):
        raise DeviceNoiseError("negative flicker noise")
    if np.all(psd[inside] == 0):
        return 0.0, 1.0
    if np.any(psd[inside] == 0):
        raise DeviceNoiseError("flicker noise vanishes at part of the fit band")
    slope, intercept = np.polyfit(np.log10(frequency[inside]), np.log10(psd[inside]), 1)
    return float(10 ** intercept), float(-slope)


def gamma(thermal, gm, temp):
    """Input-referred thermal noise against gm, S_white / (4 k T gm)."""
    thermal = np.asarray(thermal, dtype=float)
    gm = np.asarray(gm, dtype=float)
    kelvin = temp + 273.15
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(gm >= GM_FLOOR, thermal / (4 * BOLTZMANN * kelvin * gm), np.nan)


# ------------------------------------------------------------------------------
# Ring devices
# ------------------------------------------------------------------------------

def ring_devices(netlist):
    """(instance, model, drain) of every MOSFET in the ring subcircuit of a netlist."""
    if not os.path.isfile(netlist):
        raise DeviceNoiseError(f"{netlist}: no such file")
    with open(netlist) as handle:
        text = handle.read()
    found = re.search(r"(?ims)^\.subckt\s+ring\s.*?^\.ends", text)
    if not found:
        raise DeviceNoiseError(f"{netlist}: no ring subcircuit")
    devices = []
    for line in found[0].splitlines():
        fields = line.split("$")[0].split()
        if len(fields) >= 6 and fields[0][0] in "xX" and "fet" in fields[5].lower():
            devices.append((fields[0].lower(), fields[5].lower(), fields[1].lower()))
    if not devices:
        raise DeviceNoiseError(f"{netlist}: the ring holds no MOSFET")
    return devices


def _vector(instance, model):
    return f"m.xring.{instance}.m{model}"


def read_noise(path):
    """Columns of one .noise wrdata file by vector name, frequency first, every value checked."""
    if not os.path.isfile(path):
        raise DeviceNoiseError(f"{path}: no such file (did the simulation run?)")
    with open(path) as handle:
        names = handle.readline().split()
    if not names or names[0].lower() != "frequency":
        raise DeviceNoiseError(f"{path}: no header starting with frequency")
    try:
        waves = isf.read_waves(path, names)
    except isf.IsfError as error:
        raise DeviceNoiseError(str(error)) from None
    if np.any(waves["frequency"] <= 0):
        raise DeviceNoiseError(f"{path}: frequency not positive")
    return {name.lower(): values for name, values in waves.items()}


def _listed(site, label, body, row):
    """Names of the noise vectors that ngspice gives this ring, from one short .noise."""
    levels = "\n".join(f"alter Vhold_{node} dc = {level:.6f}" for node, level in zip(isf.NODES, row[1:]))
    deck = f"""{body}
.options sparse
.control
set num_threads=1
{levels}
alter @Vhold_p1[acmag] = 1
noise v(sense_p1) Vhold_p1 dec 1 1e6 1e7 1
setplot previous
display
.endc"""
    text = spice.run(site, f"{label}_list", deck)
    names = set(re.findall(r"(?m)^\s*(onoise\.\S+?)\s*:", text))
    if not names:
        raise DeviceNoiseError(f"{label}_list: ngspice listed no device noise")
    return {name.lower() for name in names}


def measure(site, band, vreg, code, bias=None, f0=None, points=isf.BIAS_POINTS, name="noise",
            sweep=SWEEP):
    """Drain current noise of every ring MOSFET at frozen bias points of one cycle.

    p1, p2 and p3 are held at their transient voltages by sources, and the
    current in each holding source is read through a 1 V/A CCVS, since
    .noise needs a voltage output. A device's noise is taken at the node
    where it is largest. bias and f0 can come from isf.extract.
    """
    label = f"{name}_c{code}"
    if bias is None or f0 is None:
        waves, f0, _ = isf.prerun(site, band, vreg, code, f"{label}_pre", isf.WARMUP + 4)
        bias = isf.bias_points(waves, f0, vreg / 2, points)
    bias = np.asarray(bias, dtype=float)
    if bias.ndim != 2 or bias.shape[1] != 1 + len(isf.NODES) or bias.shape[0] < 8:
        raise DeviceNoiseError(f"bias must hold at least 8 rows of (x, v(p1), v(p2), v(p3)), got {bias.shape}")

    devices = ring_devices(site["netlist"])
    low, high, per_decade = sweep
    body = isf.frozen_body(band, vreg, code, site["vdd"], site["netlist"]) + "\n" + "\n".join(
        f"Hsense_{node}  sense_{node}  0  Vhold_{node}  1" for node in isf.NODES)
    listed = _listed(site, label, body, bias[0])
    columns = sorted(name for name in listed if name.endswith((".id", ".1overf")))
    lines = []
    for row, (_, *levels) in enumerate(bias):
        lines += [f"alter Vhold_{node} dc = {level:.6f}" for node, level in zip(isf.NODES, levels)]
        lines.append("op")
        lines += [f"print @{_vector(instance, model)}[gm]" for instance, model, _ in devices]
        for node in isf.NODES:
            lines += [f"alter @Vhold_{other}[acmag] = {int(other == node)}" for other in isf.NODES]
            lines.append(f"noise v(sense_{node}) Vhold_{node} dec {per_decade} {low:g} {high:g} 1")
            lines.append("setplot previous")
            lines.append(f"wrdata {label}_{row}_{node}.txt " + " ".join(columns))
            lines.append("destroy all")
    # KLU has no noise analysis, so the sparse solver is set here.
    deck = f"""{body}
.options sparse
.control
set num_threads=1
set sqrnoise
set wr_vecnames
set wr_singlescale
set numdgt=10
{chr(10).join(lines)}
.endc"""
    text = spice.run(site, label, deck)

    gm_found = re.findall(rf"(?im)^\s*@m\.xring\.(\S+?)\.m\S+\[gm\]\s*=\s*({spice.NUMBER})", text)
    if len(gm_found) != len(devices) * len(bias):
        raise DeviceNoiseError(f"{label}: {len(gm_found)} gm values printed, "
                               f"{len(devices) * len(bias)} expected")
    gm = np.array([float(value) for _, value in gm_found]).reshape(len(bias), len(devices))

    count = len(bias)
    thermal = np.zeros((len(isf.NODES), count, len(devices)))
    flicker_k = np.zeros_like(thermal)
    flicker_af = np.ones_like(thermal)
    for row in range(count):
        for column, node in enumerate(isf.NODES):
            waves = read_noise(site["dir"] / f"{label}_{row}_{node}.txt")
            frequency = waves["frequency"]
            top = int(np.argmin(abs(np.log(frequency / f0))))
            listed = 0
            for index, (instance, model, _) in enumerate(devices):
                # a device that ngspice gives no noise vectors counts as silent
                white = waves.get(f"onoise.{_vector(instance, model)}.id")
                flick = waves.get(f"onoise.{_vector(instance, model)}.1overf")
                if white is None or flick is None:
                    continue
                listed += 1
                if np.any(white < 0) or np.any(flick < 0):
                    raise DeviceNoiseError(f"{label}: {instance} has negative noise at bias point {row}")
                thermal[column, row, index] = white[top]
                flicker_k[column, row, index], flicker_af[column, row, index] = fit_flicker(frequency, flick)
            if listed < len(devices) // 2:
                raise DeviceNoiseError(f"{label}: noise of only {listed} of {len(devices)} devices listed")

    results = []
    peak = thermal.max(axis=(1, 2))
    for index, (instance, model, _) in enumerate(devices):
        column = int(np.argmax(thermal[:, :, index].sum(axis=1)))
        if thermal[column, :, index].max() < SHARE_FLOOR * peak[column]:
            continue
        results.append(DeviceNoise(instance, model, isf.NODES[column], bias[:, 0].copy(), gm[:, index],
                                   gamma(thermal[column, :, index], gm[:, index], site["temp"]),
                                   thermal[column, :, index], flicker_k[column, :, index],
                                   flicker_af[column, :, index], site["temp"]))
    if not results:
        raise DeviceNoiseError(f"{label}: no device noise found")
    return results
