#!/usr/bin/env python3
# ==============================================================================
# noise.py    noise bench, trim at the detector's searched code
# ==============================================================================

import math
import os
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import band_choice, duty, spice                               # noqa: E402
from benches.blocks import TRIM_RESET, control_window, references          # noqa: E402
from benches.blocks import regulator_deck, settled_frequency, sources      # noqa: E402
from benches.model_loop import ERRORS as LOOP_ERRORS                       # noqa: E402
from benches.model_loop import PROBE, RATIO, ring_loaded_regulator         # noqa: E402
from benches.model_loop import run_groups, show                            # noqa: E402
from model import corner, device_noise, isf, loop, loop_noise, measure     # noqa: E402
from model import ring_noise, rules, trim_search                           # noqa: E402
from model import run_behavioural as behavioural                           # noqa: E402

NOISE_SWEEP       = (1e3, 1e8, 10)       # Hz, .noise sweep, points a decade
SPOT              = 100e3                # Hz, free-running phase noise
TRIM_CODES        = (0, 15)
NULL_SLOPE        = -3.5                 # c0 per unit of -1/(code + PULL_UP_BASE), -2.3 to -5.5 at the corners
TRIM_PERIODS      = 15                   # periods under DC injection, c0 repeats to about 0.002
PULL_UP_BASE      = 22 / 5               # base PMOS width in trim finger units
ISF_STEPS         = 200                  # points a ring period, 100 moved pn at 100 kHz by 0.15 dB
ISF_KICKS         = 24                   # kicks a node, 32 moved pn at 100 kHz by under 0.03 dB
ISF_WARMUP        = 5                    # periods before the first kick
ISF_WORKERS       = 1
TARGET            = RATIO * rules.FREF   # Hz, every code's own operating point
TARGET_TOLERANCE  = 5e-3                 # of TARGET, for every ring behind a noise figure
SEARCH_TOLERANCE  = 4e-3                 # of TARGET, where the vreg search stops
SEARCH_PERIODS    = 10                   # ring periods of a search run
SEARCH_STEPS      = 6
VREG_KNEE         = 0.45                 # V, f taken as (vreg - VREG_KNEE)^exponent
VREG_EXPONENT     = 1.25                 # first secant step, from tt between codes 0 and 15
VREG_FLOOR        = 0.70                 # V
LOCK_TOLERANCE    = 5e-3                 # of TARGET, where a code's vctrl search stops
LOCK_STEPS        = 6
READ_TOLERANCE    = 1e-2                 # of TARGET, the detector run's own frequency
PFD_PERIOD        = 8e-9                 # s, far longer than the reset path
PFD_DELAY         = 2e-9                 # s
PFD_PAIRS         = 2                    # ref and fb edge pairs, the first dropped, later ones alike to 0.01 ps
PFD_TMAX          = 10e-12               # s
SOURCES           = ("ring", "regulator", "resistor", "pump", "bias", "divider", "reference")
MODES             = ("trim", "fallback")


@dataclass(frozen=True)
class OperatingPoint:
    """The controller's band and icp at N = 16, trim at reset, and the loop they give."""
    band:      int
    icp:       int
    vctrl:     float         # V, lock point on the band's curve
    kvco:      float         # Hz/V there
    vreg:      float         # V, mean with the ring running
    frequency: float         # Hz, clk_out there
    equations: loop.Loop


# ------------------------------------------------------------------------------
# Operating point at N = 16
# ------------------------------------------------------------------------------

def operating_point(site):
    """Levels, pump unit, band, icp, lock point, filter and ring-loaded regulator pole."""
    # references() reads both currents from i(vctrl) with one sign convention, so
    # a working pump gives them the same sign and only that is checked here.
    levels, unit_up, unit_dn = references(site)
    if unit_up * unit_dn <= 0:
        raise spice.SimulationError(f"pump unit currents {unit_up:.3e} A (up) and {unit_dn:.3e} A "
                                    "(down) do not both flow the right way")
    unit_up, unit_dn = abs(unit_up), abs(unit_dn)
    for level, value in enumerate(levels):
        show(f"vpreset_l{level}", value)
    show("iu_up_ua", unit_up * 1e6)
    show("iu_dn_ua", unit_dn * 1e6)

    # band and icp from the tuning points the rules rest on
    choices, known = band_choice.search(band_choice.Tuner(site, levels), (RATIO,))
    choice = choices[RATIO]
    print(f"tuning_points = {len(known)}")
    print(f"op_band = {choice.band}")
    print(f"op_cal_fail = {int(choice.cal_fail)}")
    if choice.cal_fail:
        raise corner.NotReached(f"no band is accepted at N = {RATIO}, so the loop has no lock point")
    missing = [level for level in range(3) if (choice.band, level) not in known]
    if missing:
        raise band_choice.BandError(f"band {choice.band} was chosen without its levels {missing}")
    curve = [known[(choice.band, level)] for level in range(3)]
    for level, value in enumerate(curve):
        show(f"op_f_l{level}_mhz", value * 1e-6, 2)
    counts = [rules.count(value, RATIO) for value in curve]
    icp = rules.icp_from_gain(counts[2] - counts[0])
    vctrl, kvco = corner.lock_point(levels, curve, TARGET)
    print(f"op_icp = {icp}")
    show("op_vctrl_v", vctrl)
    show("op_kvco_ghz", kvco * 1e-9)

    filter_rc = behavioural.filter_values(behavioural.Settings(header=site["header"]),
                                          os.path.join(site["dir"], "filter"))
    show("filter_r_kohm", filter_rc[0] * 1e-3)
    show("filter_c1_pf", filter_rc[1] * 1e12)
    show("filter_c2_pf", filter_rc[2] * 1e12)

    response, vreg, frequency = ring_loaded_regulator(site, choice.band, vctrl)
    pole = corner.pole_from_lag(response, PROBE)
    show("op_vreg_v", vreg)
    show("op_freq_mhz", frequency * 1e-6, 1)
    show("reg_gain_db", 20 * np.log10(abs(response)), 3)
    show("reg_lag_deg", -np.degrees(np.angle(response)), 3)
    show("reg_pole_mhz", pole * 1e-6, 2)

    equations = loop.Loop(fref=rules.FREF, r=filter_rc[0], c1=filter_rc[1], c2=filter_rc[2],
                          icp=icp * 0.5 * (unit_up + unit_dn), kvco=kvco, n=RATIO, f_reg=pole)
    fc, margin = loop.crossover(equations)
    show("op_fc_mhz", fc * 1e-6)
    show("op_pm_deg", margin, 2)
    return OperatingPoint(choice.band, icp, vctrl, kvco, vreg, frequency, equations)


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
# Trim search with the loop locked
# ------------------------------------------------------------------------------

def pull_up_guess(known, code):
    """Value at code from the nearest known codes, a line or parabola in 1/(code + PULL_UP_BASE).

    known maps codes to values. None when nothing is known yet.
    """
    if not known:
        return None
    nearest = sorted(known, key=lambda other: (abs(other - code), other))[:3]
    if len(nearest) == 1:
        return float(known[nearest[0]])
    scale = [-1 / (other + PULL_UP_BASE) for other in nearest]
    fit = np.polyfit(scale, [known[other] for other in nearest], len(nearest) - 1)
    return float(np.polyval(fit, -1 / (code + PULL_UP_BASE)))


def log_slope(first, second):
    """Slope of log frequency against vctrl through two (vctrl, f) points, None if not rising."""
    (v1, f1), (v2, f2) = first, second
    if v1 == v2 or f1 <= 0 or f2 <= 0:
        return None
    slope = math.log(f2 / f1) / (v2 - v1)
    return slope if slope > 0 else None


def locked_frequency(site, band, code, vctrl, name):
    """Ring frequency at one code and vctrl in the duty bench's circuit, detector idle."""
    time, p1, vreg, _, _ = duty.simulate(site, name, band, code, vctrl, duty.FREQ_STOP, detector=False)
    late = time >= duty.FREQ_START
    return settled_frequency(time, p1, float(np.mean(vreg[late])) / 2, duty.FREQ_START)


class LockedCodes:
    """vctrl at which the loop holds the ring at TARGET, for each trim code.

    During TRIM the pump runs and the loop stays locked at N = 16, so each
    code is read at its own vctrl. The regulator follows vctrl, so vctrl
    at a code lies a nearly constant offset from own(code), the vreg at
    which the ring alone runs that code at TARGET, and the first guess
    carries the offset of the nearest code found. Without own the codes
    found are interpolated in the pull-up width, which the binary-weighted
    fingers make uneven by several millivolts at a carry. From the guess a
    secant on short runs steps in log frequency, with its slope carried
    from code to code. A code that needs vctrl beyond the control window
    is held at that end, where the loop rails.
    """

    def __init__(self, site, band, start, slope, own=None):
        self.site = site
        self.band = band
        self.start = start
        self.slope = slope
        self.own = own
        self.window = control_window(site["vdd"])
        self.found = {}
        self.runs = 0

    def guess(self, code):
        """First vctrl tried at code, inside the window."""
        # codes found are carried to TARGET exactly, so that their tolerance does not add up
        free = {known: vctrl + math.log(TARGET / frequency) / self.slope
                for known, (vctrl, frequency, held) in self.found.items() if not held}
        if not free:
            guess = self.start
        elif self.own is None:
            guess = pull_up_guess(free, code)
        else:
            nearest = min(free, key=lambda known: (abs(known - code), known))
            guess = self.own(code) + free[nearest] - self.own(nearest)
        low, high = self.window
        return min(max(guess, low), high)

    def __call__(self, code, measured=None):
        """(vctrl, frequency, held) of one code, from a (vctrl, f) point already measured if given."""
        if code in self.found:
            return self.found[code]
        low, high = self.window
        vctrl = self.guess(code) if measured is None else measured[0]
        points = []
        for step in range(LOCK_STEPS):
            if step == 0 and measured is not None:
                frequency = measured[1]
            else:
                self.runs += 1
                frequency = locked_frequency(self.site, self.band, code, vctrl, f"lock_c{code}_{step}")
            if (isinstance(frequency, bool) or not isinstance(frequency, (int, float))
                    or not math.isfinite(frequency) or frequency <= 0):
                raise corner.CornerError(f"trim code {code}: no ring frequency at {vctrl:.4f} V, "
                                         f"got {frequency!r}")
            points.append((vctrl, frequency))
            if abs(frequency / TARGET - 1) <= LOCK_TOLERANCE:
                self.found[code] = (vctrl, frequency, False)
                return self.found[code]
            if len(points) >= 2:
                self.slope = log_slope(*points[-2:]) or self.slope
            wanted = vctrl + math.log(TARGET / frequency) / self.slope
            end = high if wanted > high else low if wanted < low else None
            if end is not None and vctrl == end:
                self.found[code] = (vctrl, frequency, True)
                return self.found[code]
            vctrl = min(max(wanted, low), high)
        raise corner.CornerError(f"trim code {code}: no vctrl within {LOCK_TOLERANCE:.1%} of "
                                 f"{TARGET / 1e6:g} MHz after {LOCK_STEPS} runs, last "
                                 f"{points[-1][1] / 1e6:.2f} MHz at {points[-1][0]:.4f} V")


@dataclass(frozen=True)
class Reading:
    vctrl:     float        # V
    frequency: float        # Hz, over the detector run's last duty window
    held:      bool         # vctrl at an end of the control window
    decisions: tuple        # raw, swap low and swap high


def check_reading(code, reading, window):
    """A reading's line; a ring off TARGET is an error unless the loop rails there."""
    low, high = window
    text = (f"note: trim code {code:2d} read at vctrl {reading.vctrl:.4f} V, "
            f"{reading.frequency / 1e6:.1f} MHz, decisions {reading.decisions[0]} {reading.decisions[1]}")
    if reading.held:
        end = "top" if reading.vctrl >= high else "bottom"
        text += f", held at the {end} of the control window ({low:.2f} to {high:.2f} V)"
    elif not abs(reading.frequency / TARGET - 1) <= READ_TOLERANCE:
        raise corner.CornerError(f"trim code {code} read at {reading.frequency / 1e6:.2f} MHz, "
                                 f"outside {READ_TOLERANCE:.0%} of {TARGET / 1e6:g} MHz")
    return text


def detector_read(site, band, code, vctrl):
    """The duty bench's read of one code, with the ring's frequency over its last duty window."""
    waves = {}
    decisions = duty.read_code(site, band, vctrl, code, waves)
    time, p1, vreg, _ = waves[code]
    late = time >= time[-1] - duty.DUTY_WINDOW
    frequency = duty.frequency(time[late], p1[late], float(np.mean(vreg[late])) / 2, time[late][0])
    return tuple(decisions), frequency


def detector_search(site, point, own=None):
    """The controller's trim search on the detector's decisions, with the loop holding TARGET.

    Each code is read first at its guessed vctrl. A read off TARGET by more
    than LOCK_TOLERANCE moves vctrl by the secant on short runs, and the
    code is read again there. own(code) gives the ring alone's vreg of
    TARGET at a code, searched for where it is not yet known, since its
    short runs cost less than a read.
    """
    slope = point.kvco / TARGET
    start = point.vctrl + math.log(TARGET / point.frequency) / slope
    codes = LockedCodes(site, point.band, start, slope, own)
    readings = {}
    runs = 0

    def read(code):
        nonlocal runs
        vctrl = codes.guess(code)
        runs += 1
        decisions, frequency = detector_read(site, point.band, code, vctrl)
        locked, _, held = codes(code, (vctrl, frequency))
        if locked != vctrl:
            runs += 1
            vctrl = locked
            decisions, frequency = detector_read(site, point.band, code, vctrl)
        readings[code] = Reading(vctrl, frequency, held, decisions)
        print(check_reading(code, readings[code], codes.window))
        return decisions

    result, order = trim_search.search_detector(read)
    for code in order:
        show(f"read_vctrl_code{code}_v", readings[code].vctrl)
        show(f"read_f_code{code}_mhz", readings[code].frequency * 1e-6, 1)
    print(f"trim_code = {result.code}")
    print(f"trim_fail = {int(result.trim_fail)}")
    for swap, name in zip(trim_search.SWAP_STATES, ("crossing_swap_low", "crossing_swap_high")):
        if result.crossings[swap] is not None:
            print(f"{name} = {result.crossings[swap]}")
    print(f"codes_read = {len(order)}")
    print(f"note: codes read in order: {', '.join(str(code) for code in order)}")
    print(f"detector_runs = {runs}")
    print(f"lock_search_runs = {codes.runs}")
    return result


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
        guess = pull_up_guess({known: value[0] for known, value in self.found.items()}, code)
        return self.start if guess is None else guess

    def at_target(self, code):
        """vreg that gives exactly TARGET at code, from its search."""
        vreg, frequency = self(code)
        return secant_vreg(vreg, frequency, self.exponent)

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
# c0's null of p1
# ------------------------------------------------------------------------------

def dc_shift_c0(site, band, vreg, code, cnode, f0, node="p1", current=isf.DC_CURRENT, periods=TRIM_PERIODS):
    """c0 of one node from the frequency under +current and -current of DC.

    The method of isf.dc_shift_c0, with the node's capacitance cnode (F)
    taken at the bias points of the vreg search's last run.
    """
    label = f"own_dc_c{code}_{node}"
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


class OwnC0:
    """c0 of p1 by DC injection at each code's own 1 GHz point, measured once a code.

    Each node's capacitance is taken at the bias points of the vreg search's
    last run and kept, since the ISF at that code starts from the same run.
    """

    def __init__(self, site, band, points):
        self.site = site
        self.band = band
        self.points = points
        self.values = {}
        self.capacitance = {}

    def __call__(self, code):
        if code not in self.values:
            vreg, f0 = self.points(code)
            bias = isf.bias_points(self.points.waves[code], f0, vreg / 2)
            self.capacitance[code] = isf.node_capacitance(self.site, self.band, vreg, code, bias, f0,
                                                          f"own_dc_c{code}_p1_cnode")
            self.values[code] = dc_shift_c0(self.site, self.band, vreg, code, self.capacitance[code]["p1"], f0)
        return self.values[code]


def null_bracket(c0_at, start, slope=NULL_SLOPE, base_units=PULL_UP_BASE, low=TRIM_CODES[0],
                 high=TRIM_CODES[1]):
    """Two codes between which c0 changes sign, found from the codes in start, and every value seen.

    c0 is taken as a straight line in 1/(code + base_units). From one code
    the line has the given slope, and from more it runs through the two of
    least |c0|. Each probe is the code nearest that line's zero beyond the
    codes measured on the zero's side, so every probe widens the span
    searched. A zero inside the span, or a flat line, sends the probe one
    code past the end of least |c0|. The pair is None when c0 keeps one
    sign up to the end of the range on that side.
    """
    seen = {}

    def value(code):
        if code not in seen:
            result = c0_at(code)
            if isinstance(result, bool) or not isinstance(result, (int, float)) or not math.isfinite(result):
                raise corner.CornerError(f"c0 at code {code} is not a finite number: {result!r}")
            seen[code] = float(result)
        return seen[code]

    def scale(code):
        return -1 / (code + base_units)

    start = list(start)
    if not start or any(isinstance(code, bool) or not isinstance(code, int) or not low <= code <= high
                        for code in start):
        raise corner.CornerError(f"start codes {start!r} must be codes from {low} to {high}")
    for code in start:
        value(code)
    for _ in range(high - low + 1):
        codes = sorted(seen)
        for first, second in zip(codes, codes[1:]):
            if seen[first] * seen[second] <= 0:
                return (first, second), seen
        least = sorted(codes, key=lambda code: (abs(seen[code]), code))[:2]
        rise = slope if len(least) == 1 else (
            (seen[least[1]] - seen[least[0]]) / (scale(least[1]) - scale(least[0])))
        target = None
        if rise:
            zero = scale(least[0]) - seen[least[0]] / rise
            target = high + 1 if zero >= 0 else min(max(-1 / zero - base_units, low - 1), high + 1)
        if target is not None and not codes[0] < target < codes[-1]:
            below = target <= codes[0]
        else:
            below = abs(seen[codes[0]]) <= abs(seen[codes[-1]])
            target = codes[0] - 1 if below else codes[-1] + 1
        beyond = range(low, codes[0]) if below else range(codes[-1] + 1, high + 1)
        if not beyond:
            return None, seen
        value(min(beyond, key=lambda code: (abs(code - target), code)))
    raise corner.CornerError(f"no sign change of c0 found from codes {start}")


def null_search(c0_at, start, slope=NULL_SLOPE, base_units=PULL_UP_BASE, low=TRIM_CODES[0],
                high=TRIM_CODES[1]):
    """Code of least |c0| next to its sign change, and whether one was found, from the codes in start.

    The bracket of null_bracket is closed by corner.null_code. Without a
    sign change the code of least |c0| measured is taken.
    """
    pair, seen = null_bracket(c0_at, start, slope, base_units, low, high)
    if pair is None:
        return min(seen, key=lambda code: (abs(seen[code]), code)), False
    code, crossed, _ = corner.null_code(c0_at, *pair, base_units=base_units)
    return code, crossed


def fractional_null(values, base_units=PULL_UP_BASE):
    """Code at which c0 crosses zero, between two adjacent measured codes.

    c0 is taken as straight in 1/(code + base_units) between them, as in the
    null search. None when no two adjacent codes part in sign, and an error
    when c0 changes sign more than once, since it then has no single null.
    """
    checked = {}
    for code, value in values.items():
        if (isinstance(code, bool) or not isinstance(code, int)
                or isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value)):
            raise corner.CornerError(f"c0 at code {code!r} is not a finite number: {value!r}")
        checked[code] = float(value)
    zeros = [code for code, value in checked.items() if value == 0]
    pairs = [(code, code + 1) for code in sorted(checked)
             if code + 1 in checked and checked[code] * checked[code + 1] < 0]
    if len(zeros) + len(pairs) > 1:
        raise corner.CornerError(f"c0 changes sign more than once over codes {sorted(checked)}")
    if zeros:
        return float(zeros[0])
    if not pairs:
        return None

    low, high = pairs[0]

    def scale(code):
        return -1 / (code + base_units)

    zero = scale(low) - checked[low] * (scale(high) - scale(low)) / (checked[high] - checked[low])
    return -1 / zero - base_units


def nearest_code(null, codes=trim_search.CODES):
    """The code nearest a fractional null, the lower one on a tie."""
    if isinstance(null, bool) or not isinstance(null, (int, float)) or not math.isfinite(null):
        raise corner.CornerError(f"c0's null is not a finite number: {null!r}")
    codes = list(codes)
    if not codes:
        raise corner.CornerError("no codes to choose from")
    return min(codes, key=lambda code: (abs(code - null), code))


def offset_figure(result, null):
    """trim_offset_codes, or a note saying why the bench prints none."""
    if result.trim_fail:
        print("note: trim_offset_codes not measured: the search ended in trim_fail, so the "
              "product keeps the reset code and has no searched code")
        return None
    if null is None:
        print("note: trim_offset_codes not measured: c0 of p1 keeps one sign over the codes "
              "searched, so it has no null inside the trim's range")
        return None
    offset = abs(result.code - null)
    show("trim_offset_codes", offset, 3)
    return offset


# ------------------------------------------------------------------------------
# Ring
# ------------------------------------------------------------------------------

def ring_at_code(site, band, vreg, code, grid, pre=None, capacitance=None):
    """ISF, device noise and free-running spectra at one trim code.

    pre, the vreg search's last run at that code, and capacitance, each
    node's capacitance at its bias points, stand in for the ISF's own pre-run
    and AC run.
    """
    # RELTOL is the one that the ISF convergence run settled on. The four
    # transients run one after another, so the bench holds one core.
    result = isf.extract(site, band, vreg, code, instants=ISF_KICKS, steps=ISF_STEPS, reltol=isf.RELTOL,
                         warmup=ISF_WARMUP, workers=ISF_WORKERS, pre=pre, capacitance=capacitance)
    devices = device_noise.measure(site, band, vreg, code, bias=result.bias, f0=result.f0)
    return result, devices, ring_noise.free_running(result, devices, grid)


def device_table(name, devices, spectra):
    """Each ring device's effective DC term and flicker share at SPOT, effective form."""
    shares = ring_noise.flicker_shares(spectra, "effective", SPOT)
    for device in sorted(devices, key=lambda device: (device.node, device.name)):
        print(f"note: {name} {device.name} on {device.node}, {device.model}")
        show(f"c0eff_{name}_{device.name}", spectra.effective_dc[device.name], 5)
        show(f"flicker_share_{name}_{device.name}_pct", 100 * shares[device.name], 2)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def jitter_figures(grid, results):
    """Jitter of each mode measured, jitter by source and the trim's gain.

    results maps "trim" and "fallback" to the ring's L(f) by form and the
    loop budget. Without "trim" (a search that ended in trim_fail) no trim
    figure is printed, and the sources are those of the reset code, where
    the product runs.
    """
    if "fallback" not in results or set(results) - set(MODES):
        raise loop_noise.NoiseError(f"jitter figures need fallback and at most trim, not {sorted(results)}")
    for name in MODES:
        if name in results:
            _, budget = results[name]
            for form in loop_noise.FORMS:
                show(f"jitter_{name}_{form.replace('_', '')}_ps", budget["jitter_by_form"][form] * 1e12, 3)
            show(f"jitter_{name}_ps", budget["jitter"] * 1e12, 3)
    running = "trim" if "trim" in results else "fallback"
    for source in SOURCES:
        show(f"jitter_{source}_ps", results[running][1]["jitter_by_source"][source] * 1e12, 3)
    if running != "trim":
        return

    spots = {name: {form: loop_noise.spot(grid, ring[form], SPOT) for form in loop_noise.FORMS}
             for name, (ring, _) in results.items()}
    for form in loop_noise.FORMS:
        show(f"pn_gain_{form.replace('_', '')}_db", spots["fallback"][form] - spots["trim"][form], 2)
    show("pn_gain_db", max(spots["fallback"].values()) - max(spots["trim"].values()), 2)


def noise_figures(site):
    point = operating_point(site)
    grid = loop_noise.offsets()
    print("note: every phase noise and jitter figure below is an estimate from simulated "
          "sensitivities and device noise, not a noise simulation of the running loop")

    pulse = pfd_pulse(site, point.vctrl, point.icp)
    show("pfd_pulse_ps", pulse * 1e12, 1)
    others = loop_sources(site, point.equations, grid, point.vctrl, point.icp, pulse)

    # the controller's search, its vctrl guided by each code's own 1 GHz vreg,
    # then c0's null from the reset and searched codes
    points = OwnPoints(site, point.band, point.vreg)
    result = detector_search(site, point, points.at_target)
    c0s = OwnC0(site, point.band, points)
    start = [TRIM_RESET] if result.trim_fail or result.code == TRIM_RESET else [TRIM_RESET, result.code]
    least, crossed = null_search(c0s, start)
    null = fractional_null(c0s.values) if crossed else None

    # c0 at the searched code, the code nearest the null and reset
    named = [("reset", TRIM_RESET)]
    if null is not None:
        named.insert(0, ("nearest", nearest_code(null)))
    if not result.trim_fail:
        named.insert(0, ("searched", result.code))
    for _, code in named:
        c0s(code)
    print(f"null_least_code = {least}")
    print(f"null_found = {int(crossed)}")
    for code, value in sorted(c0s.values.items()):
        show(f"c0_dc_code{code}", value, 6)
        show(f"vreg_code{code}_v", points.found[code][0], 4)
        show(f"f0_code{code}_mhz", points.found[code][1] * 1e-6, 2)
    if null is not None:
        show("null_code", null, 3)
    for name, code in named:
        print(f"{name}_code = {code}")
        show(f"c0_{name}_p1", c0s(code), 6)
        show(f"f0_{name}_mhz", points.found[code][1] * 1e-6, 2)
    offset_figure(result, null)

    # ISF and noise at the searched code and at reset, each at its own 1 GHz
    modes = {"fallback": TRIM_RESET}
    if result.trim_fail:
        print("note: no trim figure: the search ended in trim_fail, so the product runs at the "
              "reset code, and the trim rows are not measured")
    else:
        modes = {"trim": result.code, **modes}
    results = {}
    rings = {}
    for name, trim in modes.items():
        vreg, _ = points(trim)
        if trim not in rings:
            rings[trim] = ring_at_code(site, point.band, vreg, trim, grid, points.waves[trim],
                                       c0s.capacitance[trim])
        isf_result, devices, spectra = rings[trim]
        on_target(isf_result.f0, f"the ring at trim code {trim}")
        show(f"vreg_{name}_v", vreg, 4)
        show(f"f0_{name}_mhz", isf_result.f0 * 1e-6, 2)
        for node, values in sorted(isf_result.nodes.items()):
            show(f"c0_{name}_{node}", values.c0, 6)
            show(f"c1_{name}_{node}", values.c1, 6)
            show(f"gamma_rms_{name}_{node}", values.gamma_rms, 6)
        ring = {form: np.asarray(spectra.total[form], dtype=float) for form in loop_noise.FORMS}
        for form in loop_noise.FORMS:
            show(f"pn_{name}_{form.replace('_', '')}_dbc", loop_noise.spot(grid, ring[form], SPOT), 2)
        device_table(name, devices, spectra)
        results[name] = (ring, loop_noise.budget(point.equations, grid, ring, others))
    print(f"vreg_search_runs = {points.runs}")
    jitter_figures(grid, results)

    arrays = {"offsets": grid, "corner": site["corner"], "trim_code": result.code,
              "trim_fail": int(result.trim_fail)}
    for name, (_, budget) in results.items():
        arrays[f"{name}_total"] = budget["total"]
        arrays[f"{name}_jitter"] = budget["jitter"]
        for source, spectrum in budget["spectra"].items():
            arrays[f"{name}_{source}"] = spectrum
    np.savez(site["dir"] / "phase_noise.npz", **arrays)


ERRORS = LOOP_ERRORS + (loop_noise.NoiseError, isf.IsfError, device_noise.DeviceNoiseError,
                        ring_noise.RingNoiseError, band_choice.BandError, duty.BenchError,
                        trim_search.TrimError)


def main():
    site = spice.environment()
    return run_groups((("noise", lambda: noise_figures(site)),), ERRORS)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
