#!/usr/bin/env python3
# ==============================================================================
# model_noise.py    noise half of the model bench
# ==============================================================================

import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                                  # noqa: E402
from benches.blocks import TRIM_RESET, regulator_deck, sources             # noqa: E402
from benches.model_loop import ERRORS as LOOP_ERRORS                       # noqa: E402
from benches.model_loop import RATIO, measured, run_groups, show           # noqa: E402
from model import corner, device_noise, isf, loop, loop_noise, measure     # noqa: E402
from model import ring_noise                                               # noqa: E402

NOISE_SWEEP       = (1e3, 1e8, 10)       # Hz, .noise sweep, points a decade
SPOT              = 100e3                # Hz, free-running phase noise
TRIM_CODES        = (0, 15)
TRIM_PERIODS      = 15                   # periods under DC injection, enough for the sign of c0
PULL_UP_BASE      = 22 / 5               # base PMOS width in trim finger units
ISF_STEPS         = 200                  # points a ring period
ISF_KICKS         = 32                   # kicks a node, 50 moved pn at 100 kHz by under 0.05 dB
ISF_WORKERS       = 1
TARGET            = 1e9                  # Hz, every code's own operating point
TARGET_TOLERANCE  = 5e-3                 # of TARGET, for every ring behind a noise figure
SEARCH_TOLERANCE  = 4e-3                 # of TARGET, where the vreg search stops
SEARCH_PERIODS    = 10                   # ring periods of a search run
SEARCH_STEPS      = 6
VREG_KNEE         = 0.45                 # V, f taken as (vreg - VREG_KNEE)^exponent
VREG_EXPONENT     = 1.25                 # first secant step, from tt between codes 0 and 15
VREG_FLOOR        = 0.70                 # V
PFD_PERIOD        = 8e-9                 # s, far longer than the reset path
PFD_DELAY         = 2e-9                 # s
PFD_PAIRS         = 3                    # aligned ref and fb edges, the first one dropped
PFD_TMAX          = 10e-12               # s
SOURCES           = ("ring", "regulator", "resistor", "pump", "bias", "divider", "reference")


# ------------------------------------------------------------------------------
# PFD pulse
# ------------------------------------------------------------------------------

def pulse_widths(time, wave, level, start):
    """Width (s) of every whole high pulse of wave that rises after start."""
    rises = measure.crossings(time, wave, level, "rise")
    falls = measure.crossings(time, wave, level, "fall")
    rises = rises[rises >= start]
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise measure.MeasureError(f"no whole pulse rises after {start:g} s")
    return np.array(widths)


def pfd_deck(site, vctrl, icp):
    """Transistor PFD driving the pump, with ref and fb from one edge through kit inverters."""
    vdd = site["vdd"]
    stop = PFD_DELAY + PFD_PAIRS * PFD_PERIOD
    high = PFD_PERIOD / 2
    clock = f"pulse(0 {vdd} {PFD_DELAY:g} 100p 100p {high:g} {PFD_PERIOD:g})"
    return stop, f"""{spice.kit_cell('sky130_fd_sc_hd__inv_2')}
Vdd       vdd      0  {vdd}
Venable   enable   0  {vdd}
Vlevel0   level0   0  0
Vlevel1   level1   0  0
Vctrl     vctrl    0  {vctrl:.5f}
Vref      ref_src  0  {clock}
Vfb       fb_src   0  {clock}
{sources('icp', icp, 5, vdd)}
Rref      ref_src  ref_a  200
Rfb       fb_src   fb_a   200
Xref1     ref_a 0 0 vdd vdd ref_b  sky130_fd_sc_hd__inv_2
Xref2     ref_b 0 0 vdd vdd ref    sky130_fd_sc_hd__inv_2
Xfb1      fb_a  0 0 vdd vdd fb_b   sky130_fd_sc_hd__inv_2
Xfb2      fb_b  0 0 vdd vdd fb     sky130_fd_sc_hd__inv_2
Xbias     enable level0 level1 iref vbn vbp vpreset vdd 0  bias
Xpfd      ref fb up up_b dn dn_b vdd 0  pfd
Xpump     up up_b dn dn_b icp0 icp1 icp2 icp3 icp4 enable iref vctrl vdd 0  charge_pump
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {PFD_TMAX:g} {stop:.6g} 0 {PFD_TMAX:g}
wrdata pfd_pulse.dat v(up) v(dn)
.endc
"""


def pfd_pulse(site, vctrl, icp):
    """Mean up and dn width with ref and fb aligned, the pump's conducting time a cycle."""
    netlist = pathlib.Path(site["netlist"]).read_text()
    if not re.search(r"(?im)^\.subckt\s+pfd\s", netlist):
        raise spice.SimulationError("the bench's netlist holds no pfd subcircuit, so the "
                                    "pump's conducting time cannot be measured")
    stop, body = pfd_deck(site, vctrl, icp)
    spice.run(site, "pfd_pulse", body, stop=stop)
    data = measure.read_wrdata(site["dir"] / "pfd_pulse.dat")
    start = PFD_DELAY + PFD_PERIOD / 2
    up = pulse_widths(data["time"], data["v(up)"], site["vdd"] / 2, start)
    dn = pulse_widths(data["time"], data["v(dn)"], site["vdd"] / 2, start)
    if up.size < PFD_PAIRS - 1 or dn.size < PFD_PAIRS - 1:
        raise measure.MeasureError(f"pfd_pulse: {up.size} up and {dn.size} dn pulses, "
                                   f"{PFD_PAIRS - 1} of each expected")
    show("pfd_up_ps", float(np.mean(up)) * 1e12, 1)
    show("pfd_dn_ps", float(np.mean(dn)) * 1e12, 1)
    return 0.5 * float(np.mean(up) + np.mean(dn))


# ------------------------------------------------------------------------------
# Device noise of the loop
# ------------------------------------------------------------------------------

def noise_analysis(output, source, name):
    low, high, points = NOISE_SWEEP
    # KLU has no noise analysis, so the sparse solver is set first. The
    # trailing 1 makes ngspice keep every generator's own vector.
    return f"""option sparse
noise v({output}) {source} dec {points} {low:g} {high:g} 1
setplot noise1
wrdata {name}.txt all"""


def regulator_noise(site, level):
    """Noise density on vreg (V/sqrt(Hz)) by instance, the bias included."""
    name = "regulator_noise"
    spice.run(site, name, regulator_deck(site, level, noise_analysis("vreg", "vctrl", name)))
    frequency, groups, _ = loop_noise.read_noise(site["dir"] / f"{name}.txt")
    return frequency, groups


def pump_noise(site, level, icp):
    """Output current noise (A/sqrt(Hz)) of the pump with up and dn both on, by instance.

    vctrl is held at its lock value, and Hsense turns the current into it
    into a voltage of one volt an ampere for the noise analysis.
    """
    vdd = site["vdd"]
    name = "pump_noise"
    body = f"""
Vdd       vdd      0  dc {vdd}  ac 1
Venable   enable   0  {vdd}
Vlevel0   level0   0  0
Vlevel1   level1   0  0
Vup       up       0  {vdd}
Vup_b     up_b     0  0
Vdn       dn       0  {vdd}
Vdn_b     dn_b     0  0
Vctrl     vctrl    0  {level}
Hsense    sense    0  Vctrl  1
{sources('icp', icp, 5, vdd)}
Xbias     enable level0 level1 iref vbn vbp vpreset vdd 0  bias
Xpump     up up_b dn dn_b icp0 icp1 icp2 icp3 icp4 enable iref vctrl vdd 0  charge_pump
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{noise_analysis("sense", "vdd", name)}
.endc
"""
    spice.run(site, name, body)
    frequency, groups, _ = loop_noise.read_noise(site["dir"] / f"{name}.txt")
    return frequency, groups


def group(groups, instance, run):
    if instance not in groups:
        raise loop_noise.NoiseError(f"{run} has no noise from {instance}")
    return groups[instance]


def loop_sources(site, equations, grid, level, icp, pulse):
    """Every source but the ring, as L(f) at the output."""
    frequency, groups = regulator_noise(site, level)
    regulator = loop_noise.on_offsets(frequency, group(groups, "xregulator", "regulator_noise"), grid)
    bias_vreg = loop_noise.on_offsets(frequency, group(groups, "xbias", "regulator_noise"), grid)

    frequency, groups = pump_noise(site, level, icp)
    pump = loop_noise.on_offsets(frequency, group(groups, "xpump", "pump_noise"), grid)
    bias_pump = loop_noise.on_offsets(frequency, group(groups, "xbias", "pump_noise"), grid)

    # The bias reaches vreg through vbn and the pump through iref. The two are
    # taken as uncorrelated and added as powers.
    vreg_gain = loop_noise.vreg_transfer(equations, grid)
    return {
        "regulator": loop_noise.through(vreg_gain, regulator),
        "resistor":  loop_noise.resistor_at_output(equations, grid, site["temp"]),
        "pump":      loop_noise.pump_at_output(equations, grid, pump, pulse),
        "bias":      loop_noise.power_sum([loop_noise.through(vreg_gain, bias_vreg),
                                           loop_noise.pump_at_output(equations, grid, bias_pump, pulse)]),
        "divider":   loop_noise.floor_at_output(equations, grid, loop_noise.DIVIDER_FLOOR),
        "reference": loop_noise.floor_at_output(equations, grid, loop_noise.REFERENCE_FLOOR),
    }


# ------------------------------------------------------------------------------
# Each code at its own 1 GHz
# ------------------------------------------------------------------------------

def secant_vreg(vreg, frequency, exponent, target=TARGET):
    """Next vreg of the search, log frequency straight in log(vreg - VREG_KNEE)."""
    if not (frequency > 0 and exponent > 0 and vreg > VREG_KNEE):
        raise corner.CornerError(f"no secant step from {frequency!r} Hz at {vreg!r} V "
                                 f"with exponent {exponent!r}")
    return VREG_KNEE + (vreg - VREG_KNEE) * (target / frequency) ** (1 / exponent)


def exponent_between(first, second):
    """Exponent of f against vreg - VREG_KNEE through two (vreg, f) points, None if not rising."""
    (v1, f1), (v2, f2) = first, second
    if min(v1, v2) <= VREG_KNEE or v1 == v2 or f1 <= 0 or f2 <= 0:
        return None
    exponent = math.log(f2 / f1) / math.log((v2 - VREG_KNEE) / (v1 - VREG_KNEE))
    return exponent if exponent > 0 else None


class OwnPoints:
    """vreg at which the ring alone runs each trim code at TARGET.

    Each search starts from the vreg of the codes found so far, interpolated
    in the pull-up width, and the exponent of frequency against vreg is
    carried from one code to the next, so most codes settle in one or two
    short runs.
    """

    def __init__(self, site, band, start):
        self.site = site
        self.band = band
        self.start = start
        self.exponent = VREG_EXPONENT
        self.found = {}
        self.waves = {}
        self.short = set()
        self.runs = 0

    def guess(self, code):
        """vreg from the nearest known codes, a line or parabola in 1/(code + PULL_UP_BASE)."""
        if not self.found:
            return self.start
        nearest = sorted(self.found, key=lambda known: (abs(known - code), known))[:3]
        if len(nearest) == 1:
            return self.found[nearest[0]][0]
        scale = [-1 / (known + PULL_UP_BASE) for known in nearest]
        fit = np.polyfit(scale, [self.found[known][0] for known in nearest], len(nearest) - 1)
        return float(np.polyval(fit, -1 / (code + PULL_UP_BASE)))

    def frequency(self, vreg, code, name):
        # A ring far below TARGET leaves too few edges in a short run, so it
        # runs once more for longer before the search gives up.
        for periods in (SEARCH_PERIODS, 3 * SEARCH_PERIODS):
            self.runs += 1
            try:
                waves, frequency, _ = isf.prerun(self.site, self.band, vreg, code, name, periods,
                                                 isf.RELTOL, ISF_STEPS)
                self.waves[code] = waves
                return frequency
            except isf.IsfError:
                if periods > SEARCH_PERIODS:
                    raise

    def __call__(self, code):
        if code in self.found:
            return self.found[code]
        ceiling = self.site["vdd"]
        vreg = min(max(self.guess(code), VREG_FLOOR), ceiling)
        points = []
        for step in range(SEARCH_STEPS):
            frequency = self.frequency(vreg, code, f"own_c{code}_{step}")
            points.append((vreg, frequency))
            if abs(frequency / TARGET - 1) <= SEARCH_TOLERANCE:
                self.found[code] = (vreg, frequency)
                return self.found[code]
            if len(points) >= 2:
                self.exponent = exponent_between(*points[-2:]) or self.exponent
            wanted = secant_vreg(vreg, frequency, self.exponent)
            if not VREG_FLOOR <= wanted <= ceiling and vreg in (VREG_FLOOR, ceiling):
                # The code is kept at the end of the window, so that the c0
                # search can go on. on_target() stops its noise figures.
                print(f"note: trim code {code} in band {self.band} needs vreg {wanted:.3f} V for "
                      f"{TARGET / 1e6:g} MHz, outside {VREG_FLOOR} to {ceiling} V")
                self.short.add(code)
                self.found[code] = (vreg, frequency)
                return self.found[code]
            vreg = min(max(wanted, VREG_FLOOR), ceiling)
        raise corner.CornerError(f"trim code {code}: no vreg within {SEARCH_TOLERANCE:.1%} of "
                                 f"{TARGET / 1e6:g} MHz after {SEARCH_STEPS} runs, last "
                                 f"{points[-1][1] / 1e6:.2f} MHz at {points[-1][0]:.4f} V")


def on_target(frequency, what):
    if not abs(frequency / TARGET - 1) <= TARGET_TOLERANCE:
        raise corner.CornerError(f"{what} runs at {frequency / 1e6:.2f} MHz, outside "
                                 f"{TARGET_TOLERANCE:.1%} of {TARGET / 1e6:g} MHz")


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def dc_shift_c0(site, band, vreg, code, waves, f0, node="p1", current=isf.DC_CURRENT, periods=TRIM_PERIODS):
    """c0 of one node from the frequency under +current and -current of DC.

    The method of isf.dc_shift_c0, with the bias points taken from the vreg
    search's last run in place of a pre-run of its own.
    """
    label = f"own_dc_c{code}_{node}"
    bias = isf.bias_points(waves, f0, vreg / 2)
    cnode = isf.node_capacitance(site, band, vreg, code, bias, f0, f"{label}_cnode")[node]
    period = 1 / f0
    stop = (isf.WARMUP + periods) * period
    start = (isf.WARMUP - 1) * period
    tmax = period / ISF_STEPS
    found = {}
    for sign, tag in ((1, "plus"), (-1, "minus")):
        name = f"{label}_{tag}"
        deck = f"""{isf.ring_body(band, vreg, code, site["vdd"], site["netlist"])}
Idc       0  {node}  {sign * current:.6e}
* start-up kick, since the DC point is metastable
Istart    0  p1  PWL(0 0 10p 0 20p 100u 60p 100u 70p 0)
.options reltol={isf.RELTOL:g} vntol={isf.VNTOL:g} abstol={isf.ABSTOL:g} chgtol=1e-18 method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15
tran {tmax:.6e} {stop:.9e} {start:.9e} {tmax:.6e}
wrdata {name}.txt v(p1) v(p2) v(p3)
.endc"""
        spice.run(site, name, deck, stop=stop)
        run = isf.read_waves(site["dir"] / f"{name}.txt", ("time", "v(p1)", "v(p2)", "v(p3)"))
        found[tag] = isf.frequency(isf.edges(run["time"], run["v(p1)"], vreg / 2, "rise"))
    return isf.c0_from_shift(found["plus"], found["minus"], current, cnode * vreg)


def trim_code(site, band, points):
    """Trim code at the null of c0, each code's c0 taken at its own 1 GHz point."""
    def c0_at(code):
        vreg, f0 = points(code)
        return dc_shift_c0(site, band, vreg, code, points.waves[code], f0)

    return corner.null_code(c0_at, *TRIM_CODES, base_units=PULL_UP_BASE, first=TRIM_RESET)


def ring_at_code(site, band, vreg, code, grid):
    """ISF, device noise and free-running spectra at one trim code."""
    # RELTOL is the one that the ISF convergence run settled on. The four
    # transients run one after another, so the bench holds one core.
    result = isf.extract(site, band, vreg, code, instants=ISF_KICKS, steps=ISF_STEPS,
                         reltol=isf.RELTOL, workers=ISF_WORKERS)
    devices = device_noise.measure(site, band, vreg, code, bias=result.bias, f0=result.f0)
    return result, devices, ring_noise.free_running(result, devices, grid)


def device_table(name, devices, spectra):
    """Each ring device's effective DC term and flicker share at SPOT, effective form."""
    shares = ring_noise.flicker_shares(spectra, "effective", SPOT)
    for device in sorted(devices, key=lambda device: (device.node, device.name)):
        print(f"note: {name} {device.name} on {device.node}, {device.model}")
        show(f"c0eff_{name}_{device.name}", spectra.effective_dc[device.name], 5)
        show(f"flicker_share_{name}_{device.name}_pct", 100 * shares[device.name], 2)


def noise_figures(site, parts, point):
    case = next((case for case in corner.cases(parts, (RATIO,)) if case.kind == corner.ACCEPTED), None)
    if case is None:
        raise corner.NotReached(f"the band kept at N = {RATIO} does not reach "
                                f"{RATIO * parts.fref / 1e6:g} MHz")
    equations = loop.Loop(fref=parts.fref, r=parts.r, c1=parts.c1, c2=parts.c2,
                          icp=case.icp * parts.i_unit, kvco=case.kvco, n=RATIO, f_reg=parts.f_reg)
    grid = loop_noise.offsets()
    print("note: every phase noise and jitter figure below is an estimate from simulated "
          "sensitivities and device noise, not a noise simulation of the running loop")

    pulse = pfd_pulse(site, point.vctrl, case.icp)
    show("pfd_pulse_ps", pulse * 1e12, 1)
    others = loop_sources(site, equations, grid, point.vctrl, case.icp, pulse)

    # codes compared at their own 1 GHz point
    points = OwnPoints(site, point.band, point.vreg)
    points(TRIM_RESET)
    code, crossed, seen = trim_code(site, point.band, points)
    print(f"trim_code = {code}")
    print(f"trim_null_found = {int(crossed)}")
    for searched, value in sorted(seen.items()):
        show(f"c0_dc_code{searched}", value, 6)
        show(f"vreg_code{searched}_v", points.found[searched][0], 4)
        show(f"f0_code{searched}_mhz", points.found[searched][1] * 1e-6, 2)

    results = {}
    rings = {}
    for name, trim in (("trim", code), ("fallback", TRIM_RESET)):
        vreg, _ = points(trim)
        if trim not in rings:
            rings[trim] = ring_at_code(site, point.band, vreg, trim, grid)
        result, devices, spectra = rings[trim]
        on_target(result.f0, f"the ring at trim code {trim}")
        show(f"vreg_{name}_v", vreg, 4)
        show(f"f0_{name}_mhz", result.f0 * 1e-6, 2)
        for node, values in sorted(result.nodes.items()):
            show(f"c0_{name}_{node}", values.c0, 6)
            show(f"c1_{name}_{node}", values.c1, 6)
            show(f"gamma_rms_{name}_{node}", values.gamma_rms, 6)
        ring = {form: np.asarray(spectra.total[form], dtype=float) for form in loop_noise.FORMS}
        for form in loop_noise.FORMS:
            show(f"pn_{name}_{form.replace('_', '')}_dbc", loop_noise.spot(grid, ring[form], SPOT), 2)
        device_table(name, devices, spectra)
        results[name] = (ring, loop_noise.budget(equations, grid, ring, others))
    print(f"vreg_search_runs = {points.runs}")

    for name, (ring, budget) in results.items():
        for form in loop_noise.FORMS:
            show(f"jitter_{name}_{form.replace('_', '')}_ps", budget["jitter_by_form"][form] * 1e12, 3)
        show(f"jitter_{name}_ps", budget["jitter"] * 1e12, 3)
    for source in SOURCES:
        show(f"jitter_{source}_ps", results["trim"][1]["jitter_by_source"][source] * 1e12, 3)

    spots = {name: {form: loop_noise.spot(grid, ring[form], SPOT) for form in loop_noise.FORMS}
             for name, (ring, _) in results.items()}
    for form in loop_noise.FORMS:
        show(f"pn_gain_{form.replace('_', '')}_db", spots["fallback"][form] - spots["trim"][form], 2)
    show("pn_gain_db", max(spots["fallback"].values()) - max(spots["trim"].values()), 2)

    arrays = {"offsets": grid, "corner": site["corner"], "trim_code": code}
    for name, (_, budget) in results.items():
        arrays[f"{name}_total"] = budget["total"]
        arrays[f"{name}_jitter"] = budget["jitter"]
        for source, spectrum in budget["spectra"].items():
            arrays[f"{name}_{source}"] = spectrum
    np.savez(site["dir"] / "phase_noise.npz", **arrays)


def groups(site, parts, point):
    return (("noise", lambda: noise_figures(site, parts, point)),)


ERRORS = LOOP_ERRORS + (loop_noise.NoiseError, isf.IsfError, device_noise.DeviceNoiseError,
                        ring_noise.RingNoiseError)


def main():
    site = spice.environment()
    parts, point = measured(site)
    return run_groups(groups(site, parts, point), ERRORS)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
