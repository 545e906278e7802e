# ==============================================================================
# settling.py    behavioural loop run fitted to one corner
# ==============================================================================

import os
from dataclasses import dataclass

import numpy as np

from model import measure, rules
from model import run_behavioural as behavioural

RATIO         = 16
PRESET_STEP   = 0.050       # V, vctrl starts this far above its lock value
FB_LATE       = 1.0e-9      # s, first fb edge after its ref edge
STEP          = 0.5e-9      # s, ref delay after the lock phase
LOCK_CYCLES   = 480         # ref cycles before the step, from the preset
LOCKED_CYCLES = 64          # the same, started in lock
AFTER_CYCLES  = 64          # ref cycles after the step
PROBE_STOP    = 100e-9      # s, ref held low while the first fb edge is found
STEPS         = 400         # time steps a ring cycle, which set the slicer's edge resolution
LOCK_LIMIT    = 150e-12     # s, lock time counts from the last error beyond this


class SettlingError(RuntimeError):
    pass


@dataclass
class Result:
    settings:    behavioural.Settings
    ref_edges:   np.ndarray        # s
    fb_edges:    np.ndarray        # s
    times:       np.ndarray        # ref edges paired with fb, s
    errors:      np.ndarray        # fb minus ref, s
    trace:       dict              # time and vctrl
    lock_error:  float             # s, over the last 16 cycles before the step
    lock_time:   float             # s, from the first ref edge, None when never settled
    lock_cycles: int               # ref cycles until the error stays within LOCK_LIMIT
    step_times:  tuple             # s, to 50 % and 10 %, None when not found
    cpu_seconds: float


# ------------------------------------------------------------------------------
# Fit to the block benches
# ------------------------------------------------------------------------------

def fitted_settings(vlock, kvco, i_unit, icp_code, f_reg, header, ratio=RATIO, fref=rules.FREF,
                    step=STEP, lock_cycles=LOCK_CYCLES, after_cycles=AFTER_CYCLES,
                    preset_step=PRESET_STEP, steps=STEPS):
    """Behavioural loop whose oscillator meets N*fref at vlock with the slope kvco."""
    if not (vlock > 0 and kvco > 0):
        raise SettlingError(f"lock point {vlock!r} V and Kvco {kvco!r} Hz/V must be positive")
    target = ratio * fref
    curve = behavioural.Curve(f0=target, v0=vlock, kappa=kvco / target)
    return behavioural.Settings(n=ratio, icp=icp_code * i_unit, curve=curve, band=0,
                                vstart=vlock + preset_step, step=step,
                                lock_time=lock_cycles / fref, after_time=after_cycles / fref,
                                f_reg=f_reg, fref=fref, steps=steps, header=header)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def first_fb_edge(settings, folder):
    """First fb edge of the loop with ref held low."""
    deck = behavioural.write_deck(settings, folder, stop=PROBE_STOP)
    behavioural.run_ngspice(deck, folder)
    edges = measure.read_eprint(os.path.join(folder, "events.txt"), ["d_ref", "d_fb"])["d_fb"]
    if edges.size == 0:
        raise SettlingError(f"no fb edge within {PROBE_STOP * 1e9:.0f} ns")
    return float(edges[0])


def run(settings, folder, fb_late=FB_LATE):
    """Settling run from the preset vctrl with fb fb_late behind ref, then the ref step."""
    first = first_fb_edge(settings, os.path.join(folder, "probe"))
    if first <= fb_late:
        raise SettlingError(f"first fb edge at {first * 1e9:.3f} ns leaves no room for ref")
    settings.ref_start = first - fb_late
    deck = behavioural.write_deck(settings, folder)
    cpu = behavioural.run_ngspice(deck, folder)

    edges = measure.read_eprint(os.path.join(folder, "events.txt"), ["d_ref", "d_fb"])
    trace = measure.read_wrdata(os.path.join(folder, "vctrl.txt"))
    times, errors = measure.phase_error(edges["d_ref"], edges["d_fb"])
    t_step = settings.step_time
    lock_error = measure.lock_error(edges["d_ref"], edges["d_fb"], before=t_step)

    settled = times < t_step
    try:
        locked_at = measure.lock_time(times[settled], errors[settled], LOCK_LIMIT)
        cycles = int(np.searchsorted(times, locked_at))
        lock_time = locked_at - settings.ref_start
    except measure.MeasureError:
        lock_time = cycles = None
    try:
        elapsed, remaining = measure.remaining_error(times, errors, t_step, settings.step)
        step_times = measure.settling_times(elapsed, remaining)
    except measure.MeasureError:
        step_times = None
    return Result(settings, edges["d_ref"], edges["d_fb"], times, errors, trace, lock_error,
                  lock_time, cycles, step_times, cpu)
