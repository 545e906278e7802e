#!/usr/bin/env python3
# ==============================================================================
# noise_gain_sweep.py    trim noise gain with each code at 1 GHz
# ==============================================================================

import argparse
import csv
import json
import math
import numbers
import pathlib
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice, trim_sweep                                      # noqa: E402
from model import c0_sweep, device_noise, isf, loop_noise, ring_noise     # noqa: E402

ROOT           = pathlib.Path(__file__).resolve().parent.parent
EXTRACTED      = ROOT / "build" / "layout" / "ring_extracted.spice"
SCHEMATIC      = ROOT / "cells" / "ring.spice"
TRIM_RESET     = 8
BAND           = 0
TARGET         = 1e9             # Hz, N = 16
TOLERANCE      = 5e-3            # of TARGET, every code's f0
SPOT           = 100e3           # Hz
VREG_WINDOW    = (0.90, 1.35)    # V, every ring stops below about 0.8 V, top at most vdd - SPEED_DROP
CODES_DRAWN    = (0, 2, 4, 6, 8, 10, 12, 14, 15)
CODES_LENGTH   = (0, 4, 8, 12, 15)
LENGTHS        = (1.0, 1.5, 2.0)
SPEED_CORNERS  = ("tt", "ss_hot")
SPEED_DROP     = 0.45            # V below vdd, the lowest level-2 preset
SPEED_PERIODS  = 24
RING_NODES     = frozenset(isf.NODES)
PARAMETER      = re.compile(rf"(?i)(?<=\s)(w|l|ad|as|pd|ps)=({spice.NUMBER})(?=\s|$)")


class SweepError(ValueError):
    pass


class Unreached(SweepError):
    """A code whose ring does not reach the target inside the vreg window."""


ERRORS = (SweepError, spice.SimulationError, isf.IsfError, device_noise.DeviceNoiseError,
          ring_noise.RingNoiseError, loop_noise.NoiseError, trim_sweep.SweepError, OSError)


# ------------------------------------------------------------------------------
# Ring netlists
# ------------------------------------------------------------------------------

def ring_lines(text):
    """Lines of the ring subcircuit, .subckt and .ends included."""
    found = re.search(r"(?ims)^\.subckt\s+ring\s.*?^\.ends[^\n]*", text)
    if not found:
        raise SweepError("no ring subcircuit")
    return found[0].splitlines()


def stage_devices(text):
    """Stage MOSFETs of the ring (drain and gate on p1, p2 or p3) by instance.

    Each entry gives kind (nmos or pmos), drain, gate and source. Band
    switches, trim switches and the dummy loads are left out.
    """
    found = {}
    for line in ring_lines(text)[1:-1]:
        fields = line.split("$")[0].split()
        if len(fields) < 6 or fields[0][0] not in "xX" or "fet" not in fields[5].lower():
            continue
        drain, gate, source = (node.lower() for node in fields[1:4])
        if drain in RING_NODES and gate in RING_NODES:
            kind = "nmos" if "nfet" in fields[5].lower() else "pmos"
            found[fields[0].lower()] = dict(kind=kind, drain=drain, gate=gate, source=source)
    if not found:
        raise SweepError("the ring holds no stage MOSFET")
    return found


def longer_nmos(text, factor):
    """Netlist text with the three stage NMOS at factor times L and W.

    Drain and source areas scale with W, and their perimeters grow by twice
    the added width.
    """
    if not factor > 0:
        raise SweepError(f"length factor must be positive, not {factor!r}")
    lines = ring_lines(text)
    names = {name for name, device in stage_devices(text).items()
             if device["kind"] == "nmos" and device["source"] in ("vss", "0")}
    if len(names) != len(isf.NODES):
        raise SweepError(f"{len(names)} stage NMOS found, {len(isf.NODES)} expected")

    changed = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].lower() not in names:
            changed.append(line)
            continue
        values = {key.lower(): float(value) for key, value in PARAMETER.findall(line)}
        missing = [key for key in ("w", "l") if key not in values]
        if missing:
            raise SweepError(f"{fields[0]} has no {' or '.join(missing)}")
        added = values["w"] * (factor - 1)
        scaled = {"w": values["w"] * factor, "l": values["l"] * factor}
        for key in ("ad", "as"):
            if key in values:
                scaled[key] = values[key] * factor
        for key in ("pd", "ps"):
            if key in values:
                scaled[key] = values[key] + 2 * added
        changed.append(PARAMETER.sub(lambda hit: f"{hit[1]}={scaled[hit[1].lower()]:.6g}", line))
    return text.replace("\n".join(lines), "\n".join(changed), 1)


# ------------------------------------------------------------------------------
# Effective DC terms and picks
# ------------------------------------------------------------------------------

def effective_dc(node, device, offset=SPOT):
    """Twice the mean of Gamma(x) times the device's flicker alpha(x), its own c0."""
    gamma = np.asarray(node.gamma, dtype=float)
    if gamma.ndim != 1 or gamma.size < 8 or not np.all(np.isfinite(gamma)):
        raise SweepError(f"{device.name}: the ISF of {node.node} is not a finite array of 8 or more")
    alpha = ring_noise.periodic(device.phases, device.alpha_flicker(offset), gamma.size)
    if not np.all(np.isfinite(alpha)):
        raise SweepError(f"{device.name}: alpha is not finite")
    return 2 * float(np.mean(gamma * alpha))


def _checked(values, name):
    if not values:
        raise SweepError(f"no {name} values")
    for code, value in values.items():
        if (isinstance(value, bool) or not isinstance(value, numbers.Real) or not isinstance(code, int)
                or not math.isfinite(value)):
            raise SweepError(f"{name} at code {code!r} is not a finite number: {value!r}")
    return dict(sorted(values.items()))


def null_step(c0):
    """Where c0's null stands over the codes seen so far.

    Returns (code, crossing, wanted). With a sign change between neighbours
    seen, crossing is the straight-line code of the zero and, when the two
    are next to each other, code is the one of least |c0|, otherwise wanted
    is the middle code to run next. Without a sign change, code is the end
    of least |c0| and crossing is NaN.
    """
    c0 = _checked(c0, "c0")
    codes = list(c0)
    pairs = [(low, high) for low, high in zip(codes, codes[1:]) if c0[low] * c0[high] <= 0]
    if not pairs:
        end = min((codes[0], codes[-1]), key=lambda code: (abs(c0[code]), code))
        return end, math.nan, None
    low, high = min(pairs, key=lambda pair: (min(abs(c0[pair[0]]), abs(c0[pair[1]])), pair))
    crossing = low if c0[low] == c0[high] else low + c0[low] / (c0[low] - c0[high]) * (high - low)
    if high - low > 1:
        return None, crossing, (low + high) // 2
    return min((low, high), key=lambda code: (abs(c0[code]), code)), crossing, None


def least_step(pn, last=15, skip=()):
    """Code of least pn, and its unseen neighbours to run next, leaving out skip."""
    pn = _checked(pn, "pn")
    code = min(pn, key=lambda key: (pn[key], key))
    wanted = [near for near in (code - 1, code + 1)
              if 0 <= near <= last and near not in pn and near not in skip]
    return code, wanted


def gain(fallback, trimmed):
    """pn_gain by form and as the row takes it, each spot the worse form."""
    found = {form: fallback[form] - trimmed[form] for form in loop_noise.FORMS}
    found["row"] = max(fallback[form] for form in loop_noise.FORMS) - max(
        trimmed[form] for form in loop_noise.FORMS)
    return found


# ------------------------------------------------------------------------------
# One code at its own 1 GHz
# ------------------------------------------------------------------------------

@dataclass
class Point:
    ring: str
    corner: str
    code: int
    vreg: float
    f0_search: float
    f0: float
    c0: dict
    gamma_rms: dict
    pn: dict
    pn_worst: float
    nmos_dc: dict
    pmos_dc: list
    nmos_share: float
    seconds: float
    devices: list = field(default_factory=list)


def on_target(f0, name):
    if not abs(f0 / TARGET - 1) <= TOLERANCE:
        raise SweepError(f"{name}: f0 {f0 / 1e6:.2f} MHz is more than {TOLERANCE:.1%} from "
                         f"{TARGET / 1e6:g} MHz")


def measure_point(site, ring, code, stages):
    started = clock.time()
    name = f"{ring} {site['corner']} code {code}"
    window = (VREG_WINDOW[0], min(VREG_WINDOW[1], round(site["vdd"] - SPEED_DROP, 4)))

    try:
        vreg, f0_search = c0_sweep.vreg_for(site, BAND, code, window=window)
    except c0_sweep.OutOfReach:
        raise Unreached(f"{name}: 1 GHz lies outside vreg {window[0]} to {window[1]} V") from None
    if vreg in window:
        raise Unreached(f"{name}: {f0_search / 1e6:.1f} MHz at the window edge {vreg} V")
    on_target(f0_search, name)
    result = isf.extract(site, BAND, vreg, code, steps=isf.STEPS, reltol=isf.RELTOL, workers=1)
    on_target(result.f0, name)
    devices = device_noise.measure(site, BAND, vreg, code, bias=result.bias, f0=result.f0)

    grid = loop_noise.offsets()
    spectra = ring_noise.free_running(result, devices, grid)
    pn = {form: loop_noise.spot(grid, spectra.total[form], SPOT) for form in loop_noise.FORMS}

    table, nmos_power, power = [], 0.0, 0.0
    for device in devices:
        dc = effective_dc(result.nodes[device.node], device)
        level = loop_noise.spot(grid, spectra.by_device["effective"][device.name], SPOT)
        kind = stages.get(device.name, {}).get("kind", "other")
        table.append(dict(name=device.name, model=device.model, node=device.node, kind=kind,
                          effective_dc=dc, pn_effective=level))
        power += 10 ** (level / 10)
        if kind == "nmos":
            nmos_power += 10 ** (level / 10)
    nmos = {row["name"]: row["effective_dc"] for row in table if row["kind"] == "nmos"}
    if len(nmos) != len(isf.NODES):
        raise SweepError(f"{name}: noise of {len(nmos)} stage NMOS found, {len(isf.NODES)} expected")
    pmos = [row["effective_dc"] for row in table if row["kind"] == "pmos"]

    return Point(ring=ring, corner=site["corner"], code=code, vreg=vreg, f0_search=f0_search,
                 f0=result.f0, c0={node: value.c0 for node, value in result.nodes.items()},
                 gamma_rms={node: value.gamma_rms for node, value in result.nodes.items()},
                 pn=pn, pn_worst=max(pn.values()), nmos_dc=nmos,
                 pmos_dc=[min(pmos), max(pmos)] if pmos else [math.nan, math.nan],
                 nmos_share=nmos_power / power, seconds=clock.time() - started, devices=table)


class Ring:
    """Points of one ring netlist at one corner, each code in a folder of its own."""

    def __init__(self, name, netlist, corner, out, jobs):
        self.name = name
        self.netlist = pathlib.Path(netlist).resolve()
        self.corner = corner
        self.out = pathlib.Path(out).resolve() / name
        self.jobs = jobs
        self.stages = stage_devices(self.netlist.read_text())
        self.points = {}
        self.unreached = {}

    def one(self, code):
        site = trim_sweep.prepare(self.corner, self.out / f"code{code:02d}", ring=str(self.netlist))
        try:
            point = measure_point(site, self.name, code, self.stages)
        except Unreached as error:
            print(f"note: {error}", flush=True)
            self.unreached[code] = str(error)
            return None
        with open(site["dir"] / "point.json", "w") as handle:
            json.dump(asdict(point), handle, indent=1, default=float)
        show(point)
        return point

    def run(self, codes):
        codes = sorted(set(codes) - set(self.points) - set(self.unreached))
        with ThreadPoolExecutor(max_workers=max(1, self.jobs)) as pool:
            for point in pool.map(self.one, codes):
                if point is not None:
                    self.points[point.code] = point
        if TRIM_RESET in self.unreached:
            raise SweepError(self.unreached[TRIM_RESET])

    def attempts(self, codes):
        """Coarse codes and the reset code, then refined at c0's null and the effective least."""
        self.run(list(codes) + [TRIM_RESET])
        while True:
            null, crossing, middle = null_step({code: point.c0["p1"] for code, point in self.points.items()})
            least, near = least_step({code: point.pn["effective"] for code, point in self.points.items()},
                                     skip=self.unreached)
            wanted = [code for code in ([middle] if middle is not None else []) + near
                      if code not in self.unreached]
            if not wanted:
                break
            self.run(wanted)

        # a null between codes that cannot reach the target goes to the seen code of least |c0|
        if null is None:
            null = min(self.points, key=lambda code: (abs(self.points[code].c0["p1"]), code))

        reset = self.points[TRIM_RESET]
        summary = dict(ring=self.name, corner=self.corner, null_code=null, null_crossing=crossing,
                       least_code=least, unreached=sorted(self.unreached), reset=asdict(reset))
        for label, code in (("null", null), ("least", least)):
            point = self.points[code]
            summary[label] = asdict(point)
            summary[f"gain_{label}"] = gain(reset.pn, point.pn)
        return summary


def show(point):
    print(f"point {point.ring} {point.corner} code {point.code:2d}: vreg {point.vreg:.4f} V  "
          f"f0 {point.f0 / 1e6:7.2f} MHz  c0_p1 {point.c0['p1']:+.4f}  "
          f"pn c0rms {point.pn['c0_rms']:7.2f}  effective {point.pn['effective']:7.2f} dBc/Hz  "
          f"nmos dc {' '.join(f'{value:+.3f}' for value in point.nmos_dc.values())}  "
          f"({point.seconds:.0f} s)", flush=True)


# ------------------------------------------------------------------------------
# Speed of the longer NMOS
# ------------------------------------------------------------------------------

def speed(netlist, corner, out):
    """Ring alone at code 8, band 0 and vdd - 0.45 V, as the ring_top_band row supplies it."""
    site = trim_sweep.prepare(corner, pathlib.Path(out).resolve(), ring=str(netlist))
    vreg = site["vdd"] - SPEED_DROP
    _, f0, _ = isf.prerun(site, BAND, vreg, TRIM_RESET, "speed", SPEED_PERIODS)
    return vreg, f0


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

COLUMNS = ("ring", "corner", "code", "vreg", "f0_mhz", "c0_p1", "c0_p2", "c0_p3", "pn_c0rms",
           "pn_effective", "pn_worst", "nmos_dc_min", "nmos_dc_max", "pmos_dc_min", "pmos_dc_max",
           "nmos_share", "seconds")


def write_points(path, rings):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for ring in rings:
            for code, point in sorted(ring.points.items()):
                writer.writerow([point.ring, point.corner, code, f"{point.vreg:.5f}", f"{point.f0 / 1e6:.3f}",
                                 *(f"{point.c0[node]:.5f}" for node in isf.NODES),
                                 f"{point.pn['c0_rms']:.2f}", f"{point.pn['effective']:.2f}",
                                 f"{point.pn_worst:.2f}", f"{min(point.nmos_dc.values()):.4f}",
                                 f"{max(point.nmos_dc.values()):.4f}", f"{point.pmos_dc[0]:.4f}",
                                 f"{point.pmos_dc[1]:.4f}", f"{point.nmos_share:.4f}",
                                 f"{point.seconds:.0f}"])


def summary_lines(summary):
    reset = summary["reset"]
    lines = [f"{summary['ring']} at {summary['corner']}, reset code {reset['code']} "
             f"(f0 {reset['f0'] / 1e6:.2f} MHz, pn c0rms {reset['pn']['c0_rms']:.2f}, "
             f"effective {reset['pn']['effective']:.2f} dBc/Hz)",
             f"  c0 null at code {summary['null_crossing']:.2f}, nearest code {summary['null_code']}"]
    if summary["unreached"]:
        lines.append(f"  codes short of 1 GHz inside the vreg window: {summary['unreached']}")
    for label, title in (("null", "trim at c0's null"), ("least", "least effective pn")):
        point, found = summary[label], summary[f"gain_{label}"]
        lines.append(f"  {title}: code {point['code']} (f0 {point['f0'] / 1e6:.2f} MHz, "
                     f"vreg {point['vreg']:.4f} V), pn c0rms {point['pn']['c0_rms']:.2f}, "
                     f"effective {point['pn']['effective']:.2f} dBc/Hz, pn_gain c0rms "
                     f"{found['c0_rms']:.2f} dB, effective {found['effective']:.2f} dB, "
                     f"row {found['row']:.2f} dB")
    return lines


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="pn_gain with every trim code at its own 1 GHz")
    parser.add_argument("out", help="run folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--parts", nargs="+", choices=("drawn", "length"), default=("drawn", "length"))
    parser.add_argument("--lengths", nargs="+", type=float, default=LENGTHS)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args()

    out = pathlib.Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    rings, summaries, speeds = [], [], []
    started = clock.time()
    try:
        if "drawn" in args.parts:
            if not EXTRACTED.is_file():
                raise SweepError(f"{EXTRACTED}: no such file (make layout)")
            rings.append(Ring("extracted", EXTRACTED, args.corner, out, args.jobs))
            summaries.append(rings[-1].attempts(CODES_DRAWN))

        if "length" in args.parts:
            base = SCHEMATIC.read_text()
            for factor in args.lengths:
                name = "schematic" if factor == 1 else f"schematic_l{factor:g}".replace(".", "p")
                netlist = out / f"{name}.spice"
                netlist.write_text(base if factor == 1 else longer_nmos(base, factor))
                for corner in SPEED_CORNERS:
                    vreg, f0 = speed(netlist, corner, out / name / f"speed_{corner}")
                    speeds.append(dict(ring=name, corner=corner, vreg=vreg, f0=f0))
                    print(f"speed {name} {corner}: {f0 / 1e6:.1f} MHz at vreg {vreg:.3f} V, code 8", flush=True)
                rings.append(Ring(name, netlist, args.corner, out, args.jobs))
                summaries.append(rings[-1].attempts(CODES_LENGTH))
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        write_points(out / "points.csv", rings)

    lines = [line for summary in summaries for line in summary_lines(summary)]
    lines += [f"speed {entry['ring']} {entry['corner']}: {entry['f0'] / 1e6:.1f} MHz at "
              f"vreg {entry['vreg']:.3f} V, code 8" for entry in speeds]
    lines.append(f"elapsed {(clock.time() - started) / 60:.1f} min, {args.jobs} ngspice run(s) at once")
    (out / "summary.txt").write_text("\n".join(lines) + "\n")
    with open(out / "summary.json", "w") as handle:
        json.dump(dict(attempts=summaries, speed=speeds), handle, indent=1, default=float)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
