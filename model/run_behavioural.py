# ==============================================================================
# run_behavioural.py    runs the behavioural loop in ngspice
# ==============================================================================

import argparse
import csv
import json
import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy import optimize

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import loop, measure, rules

MODEL    = os.path.dirname(os.path.abspath(__file__))
ROOT     = os.path.dirname(MODEL)
OSDI     = os.path.join(ROOT, "build", "model", "vco.osdi")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB  = f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt"

LEVELS       = (0.95, 1.075, 1.20)     # V, preset levels 0, 1 and 2
BANDS        = 8
REF_START    = 2e-9                    # s, first ref edge
STEPS        = 200                     # time steps a ring cycle
FILTER_FIT   = (1e3, 1e9, 61)          # Hz, log sweep for the filter fit


class RunError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Tuning curve and controller codes
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Curve:
    f0:        float = 1.0e9     # Hz at v0 in band 0
    v0:        float = 1.075     # V
    kappa:     float = 2.5       # 1/V, so Kvco = kappa * f
    band_step: float = 1.12      # frequency ratio of adjacent bands

    def frequency(self, vctrl, band):
        return self.f0 * math.exp(self.kappa * (vctrl - self.v0)) / self.band_step ** band

    def lock_voltage(self, frequency, band):
        return self.v0 + math.log(frequency * self.band_step ** band / self.f0) / self.kappa


def controller_codes(curve, n, fref=rules.FREF, band=None):
    """Band choice and icp that the controller's rules give for this curve.

    A band given here replaces the chosen one for the icp count.
    """
    if band is not None and band not in range(BANDS):
        raise rules.RuleError(f"band must be 0 to {BANDS - 1}, not {band!r}")
    levels = [[curve.frequency(v, index) for v in LEVELS] for index in range(BANDS)]
    choice = rules.choose_band(levels, n, fref)
    low, _, high = levels[choice.band if band is None else band]
    delta = rules.count(high, n, fref) - rules.count(low, n, fref)
    return choice, rules.icp_from_gain(delta)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@dataclass
class Settings:
    n:          int   = 16
    icp:        float = 8e-6         # A
    curve:      Curve = field(default_factory=Curve)
    band:       int   = None         # from the controller's rules when None
    vstart:     float = LEVELS[1]    # V, preset level 1
    step:       float = 0.5e-9       # s, ref delay
    lock_time:  float = 8e-6         # s, before the step
    after_time: float = 4e-6         # s, after the step
    f_reg:      float = 50e6         # Hz
    fref:       float = rules.FREF
    steps:      int   = STEPS
    header:     str   = None         # file of models, else the kit's tt section
    ref_start:  float = REF_START    # s, first ref edge

    @property
    def step_cycle(self):
        return int(round(self.lock_time * self.fref))

    @property
    def step_time(self):
        """Midway between the last unstepped ref edge and the first stepped one."""
        return self.ref_start + (self.step_cycle - 0.5) / self.fref + 0.5 * self.step

    @property
    def stop_time(self):
        return self.ref_start + self.lock_time + self.after_time


def reference_events(settings):
    """d_source lines: ref rising every cycle, delayed by step from step_cycle on."""
    period = 1 / settings.fref
    cycles = int(math.ceil((settings.stop_time - settings.ref_start) * settings.fref)) + 1
    lines = ["0.0 0s"]
    for k in range(cycles):
        edge = settings.ref_start + k * period + (settings.step if k >= settings.step_cycle else 0.0)
        lines.append(f"{edge:.12e} 1s")
        lines.append(f"{edge + 0.5 * period:.12e} 0s")
    return "\n".join(lines) + "\n"


def _header_line(settings):
    header = settings.header or os.environ.get("SIGNOFF_HEADER")
    if header:
        if not os.path.isfile(header):
            raise RunError(f"model header {header} not found")
        return f".include {os.path.abspath(header)}"
    return KIT_LIB


def write_deck(settings, folder, stop=None):
    """Deck and ref.txt of a run. A stop given here holds ref low up to it."""
    n = rules.check_ratio(settings.n)
    if not 0 < abs(settings.step) < 0.25 / settings.fref:
        raise RunError(f"step {settings.step:g} s must be non-zero and under a quarter cycle")
    if settings.lock_time < 20 / settings.fref or settings.after_time < 20 / settings.fref:
        raise RunError("lock_time and after_time must each hold 20 ref cycles or more")
    if settings.band is None:
        settings.band = controller_codes(settings.curve, n, settings.fref)[0].band
    modulus = rules.modulus(n)
    tmax = 1 / (n * settings.fref * settings.steps)
    curve = settings.curve

    deck = f"""umaring behavioural loop at N = {n}
{_header_line(settings)}

.param icp         = {settings.icp:.6e}
.param f0          = {curve.f0:.6e}
.param v0          = {curve.v0:.6f}
.param kappa       = {curve.kappa:.6f}
.param band_step   = {curve.band_step:.6f}
.param band        = {settings.band}
.param f_reg       = {settings.f_reg:.6e}
.param modulus     = {modulus}
.param high_cycles = {modulus // 2}

.include {os.path.join(MODEL, "filter.sp")}
.include {os.path.join(MODEL, "behavioural.sp")}

.ic v(vctrl) = {settings.vstart:.6f}  v(xfilter.c1) = {settings.vstart:.6f}
.options method = trap

.control
pre_osdi {OSDI}
set num_threads = 1
tran 1n {stop or settings.stop_time:.6e} 0 {tmax:.6e} uic
eprint d_ref d_fb > events.txt
linearize vctrl
set wr_singlescale
set wr_vecnames
wrdata vctrl.txt vctrl
.endc

.end
"""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "ref.txt"), "w") as handle:
        handle.write("0.0 0s\n" if stop else reference_events(settings))
    path = os.path.join(folder, "behavioural_run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_ngspice(deck, folder):
    """Runs a deck in folder and returns its CPU seconds."""
    if not os.path.isfile(OSDI):
        raise RunError(f"{OSDI} missing: openvaf model/vco.va -o {OSDI}")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, "ngspice.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    with open(os.path.join(folder, "ngspice.log")) as log:
        text = log.read()
    problems = [line for line in text.splitlines()
                if "error" in line.lower() or "interrupted" in line.lower()
                or "timestep too small" in line.lower() or "singular" in line.lower()]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {result.returncode}"
        raise RunError(f"ngspice failed in {folder}: {detail}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def filter_values(settings, folder):
    """R, C1 and C2 of the kit filter at this corner, fitted to its impedance."""
    low, high, points = FILTER_FIT
    deck = f"""umaring loop filter impedance
{_header_line(settings)}
.include {os.path.join(MODEL, "filter.sp")}
Xfilter vctrl 0 model_filter
Itest 0 vctrl dc 0 ac 1
* The filter has no DC path, and with low-sheet passives at ss the operating
* point found none by gmin stepping, so 1 Tohm (1e5 times |Z| at 1 kHz) holds it.
Rdc vctrl 0 1e12
.control
set num_threads = 1
ac dec {int(round((points - 1) / math.log10(high / low)))} {low:g} {high:g}
set wr_singlescale
set wr_vecnames
wrdata impedance.txt vr(vctrl) vi(vctrl)
.endc
.end
"""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "filter_run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    run_ngspice(path, folder)

    table = measure.read_wrdata(os.path.join(folder, "impedance.txt"))
    frequency = table["frequency"]
    impedance = table["vr(vctrl)"] + 1j * table["vi(vctrl)"]

    def residual(logs):
        trial = loop.Loop(r=math.exp(logs[0]), c1=math.exp(logs[1]), c2=math.exp(logs[2]))
        model = loop.filter_impedance(trial, 2j * math.pi * frequency)
        ratio = np.log(model / impedance)
        return np.concatenate([ratio.real, ratio.imag])

    start = np.log([loop.R, loop.C1, loop.C2])
    fit = optimize.least_squares(residual, start, max_nfev=200)
    if not fit.success or np.max(np.abs(fit.fun)) > 0.05:
        raise RunError(f"filter impedance does not fit R, C1, C2 (worst {np.max(np.abs(fit.fun)):.3f})")
    r, c1, c2 = np.exp(fit.x)
    return float(r), float(c1), float(c2)


# ------------------------------------------------------------------------------
# Run and measure
# ------------------------------------------------------------------------------

@dataclass
class Result:
    settings:     Settings
    times:        np.ndarray        # ref edges, s
    errors:       np.ndarray        # fb minus ref, s
    vctrl:        np.ndarray        # at each ref edge, V
    lock_error:   float             # s
    elapsed:      np.ndarray        # from the first stepped edge, s
    remaining:    np.ndarray        # share of the step left
    step_times:   tuple             # s, to 50 % and 10 %
    cpu_seconds:  float


def run(settings, folder):
    deck = write_deck(settings, folder)
    cpu = run_ngspice(deck, folder)

    edges = measure.read_eprint(os.path.join(folder, "events.txt"), ["d_ref", "d_fb"])
    times, errors = measure.phase_error(edges["d_ref"], edges["d_fb"])
    trace = measure.read_wrdata(os.path.join(folder, "vctrl.txt"))
    vctrl = np.interp(times, trace["time"], trace["vctrl"])

    t_step = settings.step_time
    lock_error = measure.lock_error(edges["d_ref"], edges["d_fb"], before=t_step)
    elapsed, remaining = measure.remaining_error(times, errors, t_step, settings.step)
    step_times = measure.settling_times(elapsed, remaining)

    with open(os.path.join(folder, "series.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["t_ref_s", "error_s", "vctrl_v"])
        writer.writerows(zip(times, errors, vctrl))
    return Result(settings, times, errors, vctrl, lock_error, elapsed, remaining,
                  step_times, cpu)


def equation_loop(settings, filter_rc):
    """The loop of model/loop.py with this run's parts."""
    r, c1, c2 = filter_rc
    kvco = settings.curve.kappa * settings.n * settings.fref
    return loop.Loop(fref=settings.fref, r=r, c1=c1, c2=c2, icp=settings.icp, kvco=kvco,
                     n=settings.n, f_reg=settings.f_reg)


def fitted_gain(reference, step_times, bounds=(0.25, 4.0)):
    """Loop-gain factor whose equation step times best match the given ones."""
    def mismatch(log_gain):
        trial = reference.scaled(math.exp(log_gain))
        return sum(math.log(a / b) ** 2 for a, b in zip(loop.step_times(trial), step_times))

    best = optimize.minimize_scalar(mismatch, bounds=tuple(math.log(b) for b in bounds),
                                    method="bounded", options={"maxiter": 60, "xatol": 1e-4})
    return math.exp(best.x)


def compare(result, filter_rc):
    """Figures of a run beside those of the loop equations."""
    settings = result.settings
    reference = equation_loop(settings, filter_rc)
    equation_times = loop.step_times(reference)
    gain = fitted_gain(reference, result.step_times)
    fc, margin = loop.crossover(reference)
    return {
        "icp_ua":           settings.icp * 1e6,
        "filter_r_kohm":    filter_rc[0] * 1e-3,
        "filter_c1_pf":     filter_rc[1] * 1e12,
        "filter_c2_pf":     filter_rc[2] * 1e12,
        "vctrl_lock_v":     float(np.mean(result.vctrl[result.times < settings.step_time][-16:])),
        "lock_error_ps":    result.lock_error * 1e12,
        "t50_ns":           result.step_times[0] * 1e9,
        "t10_ns":           result.step_times[1] * 1e9,
        "equation_t50_ns":  equation_times[0] * 1e9,
        "equation_t10_ns":  equation_times[1] * 1e9,
        "equation_fc_mhz":  fc * 1e-6,
        "equation_pm_deg":  margin,
        "equation_bw_mhz":  loop.loop_bandwidth(reference) * 1e-6,
        "fitted_gain":      gain,
        "implied_bw_mhz":   loop.loop_bandwidth(reference.scaled(gain)) * 1e-6,
        "cpu_s":            result.cpu_seconds,
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Behavioural umaring loop in ngspice")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--n", type=int, default=16)
    parser.add_argument("--icp", type=float, default=None, help="pump current in A "
                        "(default: the controller's icp code times 0.625 uA)")
    parser.add_argument("--f0", type=float, default=Curve.f0)
    parser.add_argument("--v0", type=float, default=Curve.v0)
    parser.add_argument("--kappa", type=float, default=Curve.kappa)
    parser.add_argument("--band-step", type=float, default=Curve.band_step)
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--vstart", type=float, default=LEVELS[1])
    parser.add_argument("--step", type=float, default=0.5e-9)
    parser.add_argument("--lock-time", type=float, default=8e-6)
    parser.add_argument("--after-time", type=float, default=4e-6)
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--header", default=None)
    options = parser.parse_args(argv)

    try:
        curve = Curve(options.f0, options.v0, options.kappa, options.band_step)
        choice, code = controller_codes(curve, options.n, band=options.band)
        icp = options.icp if options.icp is not None else code * rules.I_UNIT
        settings = Settings(n=options.n, icp=icp, curve=curve, band=options.band,
                            vstart=options.vstart, step=options.step,
                            lock_time=options.lock_time, after_time=options.after_time,
                            steps=options.steps, header=options.header)
        result = run(settings, options.folder)
        filter_rc = filter_values(settings, os.path.join(options.folder, "filter"))
        figures = {"band": settings.band, "cal_fail": int(choice.cal_fail), "icp_code": code}
        figures.update(compare(result, filter_rc))
    except (RunError, measure.MeasureError, rules.RuleError, loop.LoopError) as error:
        print(f"run_behavioural: {error}", file=sys.stderr)
        return 1

    with open(os.path.join(options.folder, "run.json"), "w") as handle:
        json.dump({"n": settings.n, "icp": settings.icp, "vstart": settings.vstart,
                   "step": settings.step,
                   "step_time": settings.step_time, "f_reg": settings.f_reg,
                   "kvco": settings.curve.kappa * settings.n * settings.fref,
                   "filter_rc": filter_rc, "figures": figures}, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
