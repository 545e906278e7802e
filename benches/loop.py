#!/usr/bin/env python3
# ==============================================================================
# loop.py    settling, model and transistor runs of the umaring loop
# ==============================================================================

import math
import os
import pathlib
import sys
from collections import namedtuple

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import settling_mixed as mixed               # noqa: E402
from benches import spice                                  # noqa: E402
from benches.band_choice import BandError                  # noqa: E402
from benches.blocks import standin_pole                     # noqa: E402
from benches.loop_umaring import (FREF, LOOP_TMAX, RATIO, closed_loop, closed_loop_deck,  # noqa: E402
                                  controller_codes, ref_delay, transient)
from model import measure, rules, settling                 # noqa: E402
from model import run_behavioural as behavioural           # noqa: E402

PERIOD        = 1 / FREF
STEP          = settling.STEP
PROBE_SETTLE  = 40e-9        # open-loop frequency taken after this
PROBE_STOP    = 90e-9
REFINE        = 2e-4         # open-loop frequency error that needs no further probe
PROBES        = 4
SECANT_REACH  = 2e-3         # open-loop frequency error from which the secant is trusted
FIRST_MARGIN  = 2e-9         # short probe stops this long after the latest first fb edge
SLOPE_STEP    = 5e-3         # V, second probe when the first needs no step
START_LIMIT   = 3e-4         # the run is not started in lock beyond this
VCTRL_LIMIT   = 3e-3         # V, vctrl drift allowed before the first ref edge
STEP_CYCLE    = 4            # ref edges of the transistor run before the step
AFTER_MIN     = 10
AFTER_MAX     = 20
SETTLED_SHARE = 0.1          # remaining error of the last step time read
STEP_TRIES    = 20           # step commands to bring the held run to one ref cycle
LOCKED_PROBES = ("v(ref)", "v(fb)", "v(clk_out)", "v(vctrl)", "i(vdd)")

MODEL_RUN      = ("model run: behavioural oscillator and dividers fitted to this corner's "
                  "block benches and open-loop probes, PFD and pump behavioural, "
                  "filter of kit devices, started in lock (model)")
TRANSISTOR_RUN = ("transistor run: whole umaring on transistors started in lock, "
                  "ref stepped after the first cycles (schematic blocks, extracted ring)")


Start = namedtuple("Start", "vctrl first_fb delay error kappa secant", defaults=(False,))


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------

def open_loop(site, codes, vstart, name, stop=PROBE_STOP):
    """Ring frequency and first fb edge with the pump off and ref held low.

    A ref edge in this run, placed early to time the drive chain, coupled
    its up pulse into vctrl through the idle pump and moved the first fb edge
    18 ps against the closed run at tt, so the chain is timed on its own.
    A probe stopped short of PROBE_STOP gives the first fb edge alone, and
    None for the frequency.
    """
    vdd = site["vdd"]
    data = closed_loop(site, codes, vstart, [], stop, name, pump=False,
                       probes=("v(fb)", "v(clk_out)"))
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    if fb.size == 0:
        raise measure.MeasureError(f"{name}: no fb edge within {stop * 1e9:.0f} ns")
    if stop < PROBE_STOP:
        return None, float(fb[0])
    clock = measure.crossings(data["time"], data["v(clk_out)"], vdd / 2)
    clock = clock[clock >= PROBE_SETTLE]
    if clock.size < 16:
        raise measure.MeasureError(f"{name}: {clock.size} clk_out edges after {PROBE_SETTLE * 1e9:.0f} ns")
    ring = (clock.size - 1) / (clock[-1] - clock[0])
    return ring, float(fb[0])


def start_in_lock(site, codes):
    """Open-loop probes that bring the ring within REFINE of N*fref.

    Returns the start (vctrl, first fb edge, drive delay and frequency
    error) and the slope of log frequency against vctrl over the whole
    probes, which is the oscillator gain of the whole umaring at its lock
    point. A probe within REFINE at the first try gets a second one 5 mV
    below it for that slope.

    Once either of the last two whole probes lies within SECANT_REACH, the
    secant through them puts the ring on N*fref to within a few ppm, so the
    start is taken there and a probe cut short after the first fb edge times
    it. A start left 159 ppm off at tt, inside REFINE, lengthened the
    transistor run's 10 % time by 14 ns.
    A whole probe there took as long as each of the first two and landed 2
    to 7 ppm off at tt and ff_cold. The error of such a start is the
    secant's own, zero.
    """
    target = RATIO * FREF
    delay = ref_delay(site)
    probes = []
    vstart = codes.vlock
    start = None
    for attempt in range(PROBES):
        ring, first_fb = open_loop(site, codes, vstart, f"open{attempt}")
        error = ring / target - 1
        probes.append((vstart, ring, first_fb, delay, error))
        print(f"note: open-loop probe {attempt} at vctrl {vstart:.5f} V runs "
              f"{error * 1e6:+.0f} ppm off", file=sys.stderr)
        if len(probes) == 1 and abs(error) <= REFINE:
            vstart -= SLOPE_STEP
        elif len(probes) >= 2:
            (v_old, f_old, *_), (v_new, f_new, *_) = probes[-2:]
            slope = math.log(f_new / f_old) / (v_new - v_old)
            if not slope > 0:
                raise measure.MeasureError(f"the ring does not speed up with vctrl ({slope:.3f} per V "
                                           f"from {v_old:.4f} to {v_new:.4f} V)")
            vstart -= math.log(f_new / target) / slope
            if min(abs(probe[4]) for probe in probes[-2:]) <= SECANT_REACH:
                stop = max(probe[2] for probe in probes) + FIRST_MARGIN
                _, first_fb = open_loop(site, codes, vstart, f"open{attempt + 1}", stop)
                print(f"note: the run starts at vctrl {vstart:.5f} V on the secant of the last two "
                      "probes, timed by a short probe", file=sys.stderr)
                start = (vstart, first_fb, delay, 0.0, True)
                break
        else:
            vstart -= math.log(ring / target) * target / codes.kvco

    if start is None:
        best = min(probes, key=lambda probe: abs(probe[4]))
        if abs(best[4]) > START_LIMIT:
            raise measure.MeasureError(f"the ring is still {best[4] * 1e6:+.0f} ppm off {target / 1e6:.0f} MHz "
                                       f"after {PROBES} open-loop probes")
        start = (best[0], best[2], best[3], best[4], False)
    levels = np.array([probe[0] for probe in probes])
    if np.ptp(levels) < 1e-3:
        raise measure.MeasureError("the open-loop probes lie within 1 mV, too close for a slope")
    kappa = np.polyfit(levels, np.log([probe[1] for probe in probes]), 1)[0]
    if kappa <= 0:
        raise measure.MeasureError(f"the ring slows as vctrl rises ({kappa:.3f} per V)")
    vctrl, first_fb, delay, error, secant = start
    return Start(vctrl, first_fb, delay, error, float(kappa), secant)


def transistor_figures(data, vdd, cycles, step_cycle=STEP_CYCLE, step=STEP):
    """Count, correction sign, power, mean error and step times of a run started in lock."""
    time = data["time"]
    ref_edges = measure.crossings(time, data["v(ref)"], vdd / 2)
    fb_edges = measure.crossings(time, data["v(fb)"], vdd / 2)
    clock_edges = measure.crossings(time, data["v(clk_out)"], vdd / 2)
    if ref_edges.size != cycles:
        raise measure.MeasureError(f"{ref_edges.size} ref edges in the transistor run, {cycles} sent")
    times, errors = measure.phase_error(ref_edges, fb_edges)

    t_step = 0.5 * (ref_edges[step_cycle - 1] + ref_edges[step_cycle])
    elapsed, remaining = measure.remaining_error(times, errors, t_step, step)
    step_times = measure.settling_times(elapsed, remaining)
    half = times[times >= t_step][0] + step_times[0]

    window = (time >= ref_edges[0]) & (time <= ref_edges[-1])
    power = -vdd * np.trapezoid(data["i(vdd)"][window], time[window]) / (ref_edges[-1] - ref_edges[0])
    return {
        "initial_error_ps":  errors[0] * 1e12,
        "mean_error_ps":     float(np.mean(errors[times < t_step])) * 1e12,
        "fb_periods":        fb_edges.size - 1,
        "count_errors":      measure.count_errors(clock_edges, fb_edges, RATIO),
        "correction_sign":   measure.correction_sign(time, data["v(vctrl)"], t_step, half,
                                                     remaining, step, PERIOD),
        "power_mw":          power * 1e3,
        "step_times":        step_times,
    }


def step_seen(data, vdd, cycles, step_cycle=STEP_CYCLE, step=STEP):
    """True once the remaining error of the first cycles ref edges has fallen to SETTLED_SHARE."""
    time = data["time"]
    ref_edges = measure.crossings(time, data["v(ref)"], vdd / 2)[:cycles]
    fb_edges = measure.crossings(time, data["v(fb)"], vdd / 2)
    if ref_edges.size < cycles or fb_edges.size == 0:
        return False
    times, errors = measure.phase_error(ref_edges, fb_edges)
    t_step = 0.5 * (ref_edges[step_cycle - 1] + ref_edges[step_cycle])
    _, remaining = measure.remaining_error(times, errors, t_step, step)
    return bool(np.any(remaining <= SETTLED_SHARE))


class HeldRun:
    """The transistor run held in ngspice, ended where its step times have been read.

    It is paused by 'stop after' and 'step', which count points and add no
    breakpoint. Up to the first pause the points are those of one run
    straight through, and after it the fb edges moved by under 3 fs at tt.
    """

    def __init__(self, site, body, stop):
        self.stop = stop
        self.waves = site["dir"] / "locked.dat"
        self.session = spice.Session(site, "locked", body)
        self.reached = 0.0

    def last_point(self):
        return self.session.value("time[length(time)-1]")

    def advance(self, moment):
        """Run on until the last point is at or past moment, or to the end."""
        if moment >= self.stop:
            self.session.send(transient(self.stop) if self.reached == 0.0 else "resume", stop=self.stop)
            self.reached = self.last_point()
            return
        if self.reached == 0.0:
            reply = self.session.send(f"stop after {math.ceil(moment / LOOP_TMAX)}", transient(self.stop),
                                      "delete all")
            if "simulation interrupted" not in reply:
                raise measure.MeasureError(f"the transistor run did not pause before {moment:.4g} s")
            self.reached = self.last_point()
        for _ in range(STEP_TRIES):
            if self.reached >= moment:
                return
            self.session.send(f"step {math.ceil((moment - self.reached) / LOOP_TMAX)}")
            self.reached = self.last_point()
        raise measure.MeasureError(f"the transistor run is not at {moment:.4g} s after {STEP_TRIES} steps")

    def data(self, until):
        """The probes up to until."""
        if self.waves.exists():
            self.waves.unlink()
        self.session.send(f"wrdata {self.waves.name} {' '.join(LOCKED_PROBES)}")
        data = measure.read_wrdata(self.waves)
        if data["time"][-1] < until * (1 - 1e-9):
            raise spice.SimulationError(f"{self.waves.name} ends at {data['time'][-1]:g} s, before {until:g} s")
        kept = data["time"] <= until
        return {name: values[kept] for name, values in data.items()}

    def close(self):
        self.session.close()


def transistor_run(site, codes, start, offset=0.0):
    """Whole umaring with ref placed offset ahead of the first fb edge of the open-loop probe.

    The pump is on from the start. Enabled just after the first ref edge
    instead, it drove vctrl the wrong way for the rest of the run at ss_hot.
    Up to the first fb edge the run repeats the probe, the PFD being idle.

    offset is the static offset of the settling run. Started with fb on ref
    instead, the loop drifted toward its offset through the step response
    (13 ps in the first four cycles at tt), and that drift entered the step
    times.

    The run is read at the end of each ref cycle from AFTER_MIN cycles after
    the step on, and ends at the first cycle whose remaining error has
    fallen to SETTLED_SHARE, or after AFTER_MAX cycles. Every figure is that
    of a run of that many cycles, and the power averages fewer cycles of the
    step response (0.02 % less at tt over 17 cycles than over 20).
    """
    vdd = site["vdd"]
    vstart, first_fb, delay, start_error = start[:4]
    most = STEP_CYCLE + AFTER_MAX
    edges = [first_fb - offset - delay + k * PERIOD + (STEP if k >= STEP_CYCLE else 0)
             for k in range(most)]
    stop = first_fb + (most - 0.5) * PERIOD
    run = HeldRun(site, closed_loop_deck(site, codes, vstart, edges, stop, probes=LOCKED_PROBES), stop)
    try:
        for cycles in range(STEP_CYCLE + AFTER_MIN, most + 1):
            until = first_fb + (cycles - 0.5) * PERIOD
            run.advance(until)
            data = run.data(until)
            if step_seen(data, vdd, cycles):
                break
    finally:
        run.close()

    np.savez_compressed(site["dir"] / "transistor.npz",
                        **{name.replace("(", "_").rstrip(")"): value for name, value in data.items()})
    drift = np.interp(first_fb, data["time"], data["v(vctrl)"]) - vstart
    if abs(drift) > VCTRL_LIMIT:
        raise measure.MeasureError(f"vctrl moved {drift * 1e3:+.1f} mV before the first ref edge, "
                                   "so the run did not start in lock")
    found = transistor_figures(data, vdd, cycles)
    found.update(vstart_v=vstart, start_error_ppm=start_error * 1e6)
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    site = spice.environment()
    codes = controller_codes(site)
    f_reg, _ = standin_pole(site, codes.levels)
    i_unit = 0.5 * (abs(codes.unit_up) + abs(codes.unit_dn))

    print(f"vpreset_l0 = {codes.levels[0]:.4f}")
    print(f"vpreset_l1 = {codes.levels[1]:.4f}")
    print(f"vpreset_l2 = {codes.levels[2]:.4f}")
    show("iu_up_ua", codes.unit_up * 1e6)
    show("iu_dn_ua", codes.unit_dn * 1e6)
    for (band, level), value in sorted(codes.points.items()):
        print(f"f_b{band}_l{level}_mhz = {value / 1e6:.2f}")
    print(f"tuning_points = {len(codes.points)}")
    print(f"tuning_batches = {codes.batches}")
    print(f"band = {codes.band}")
    print(f"cal_fail = {int(codes.cal_fail)}")
    print(f"delta_count = {codes.delta}")
    print(f"icp_code = {codes.icp}")
    show("vctrl_lock_v", codes.vlock)
    show("kvco_curve_ghz_per_v", codes.kvco * 1e-9)
    show("reg_pole_mhz", f_reg * 1e-6, 2)

    # Open-loop probes
    start = start_in_lock(site, codes)
    kvco = start.kappa * RATIO * FREF
    show("kvco_probe_ghz_per_v", kvco * 1e-9)

    # Settling run
    oscillator = mixed.fitted_oscillator(start, f_reg)
    lock = mixed.run(site, codes, oscillator, start.delay)
    np.savez_compressed(site["dir"] / "loop.npz", ref_edges=lock.ref_edges, fb_edges=lock.fb_edges,
                        vctrl_time=lock.trace["time"], vctrl=lock.trace["vctrl"], band=codes.band,
                        corner=site["corner"], run="settling run, schematic pump and filter (model oscillator)")
    print(mixed.RUN)
    show("vctrl_fit_v", oscillator.vlock)
    show("settling_initial_error_ps", lock.errors[0] * 1e12, 1)
    show("lock_error_ps", lock.lock_error * 1e12, 2)
    show("mean_error_ps", lock.mean_error * 1e12, 2)
    show("mean_error_drift_ps", lock.drift * 1e12, 2)
    show("vctrl_settled_v", lock.vctrl_end)
    if lock.lock_time is None:
        print(f"note: the settling run is still beyond {mixed.LOCK_LIMIT * 1e12:.0f} ps "
              "at its last ref edge", file=sys.stderr)
    else:
        show("lock_time_us", lock.lock_time * 1e6)
        print(f"lock_cycles = {lock.lock_cycles}")
    print(f"settling_cycles = {mixed.LOCK_CYCLES}")
    show("settling_cpu_s", lock.cpu_seconds, 1)

    # Model run, as long after the step as the transistor run can be
    settings = settling.fitted_settings(start.vctrl, kvco, i_unit, codes.icp, f_reg, site["header"],
                                        lock_cycles=settling.LOCKED_CYCLES, after_cycles=AFTER_MAX,
                                        preset_step=0.0)
    model = settling.run(settings, os.path.join(site["dir"], "model"), fb_late=0.0)
    print(MODEL_RUN)
    print(f"model_cycles = {settling.LOCKED_CYCLES + AFTER_MAX}")
    show("model_cpu_s", model.cpu_seconds, 1)
    if model.step_times is None:
        raise measure.MeasureError("the model run gives no step times")
    show("model_step_t50_ns", model.step_times[0] * 1e9)
    show("model_step_t10_ns", model.step_times[1] * 1e9)

    # Transistor run
    found = transistor_run(site, codes, start, lock.mean_error)
    print(TRANSISTOR_RUN)
    show("vctrl_start_v", found["vstart_v"])
    show("start_error_ppm", found["start_error_ppm"], 1)
    print(f"start_secant = {int(start.secant)}")
    show("start_offset_ps", lock.mean_error * 1e12, 2)
    show("initial_error_ps", found["initial_error_ps"])
    show("transistor_mean_error_ps", found["mean_error_ps"], 2)
    print(f"fb_periods = {found['fb_periods']}")
    print(f"count_errors = {found['count_errors']}")
    print(f"correction_sign = {found['correction_sign']}")
    show("power_mw", found["power_mw"])
    show("transistor_step_t50_ns", found["step_times"][0] * 1e9)
    show("transistor_step_t10_ns", found["step_times"][1] * 1e9)

    print("model agreement: model run against transistor run, same corner and step")
    show("step_error_pct", measure.step_error_pct(found["step_times"], model.step_times), 2)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, rules.RuleError, settling.SettlingError,
            behavioural.RunError, mixed.MixedError, BandError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
