#!/usr/bin/env python3
# ==============================================================================
# loop_full.py    full transistor lock of the umaring loop
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                  # noqa: E402
from benches.band_choice import BandError                  # noqa: E402
from benches.loop_umaring import FREF, closed_loop, controller_codes  # noqa: E402
from model import measure, rules                           # noqa: E402

PRESET_STEP = 0.050        # vctrl starts this far above its lock value
FB_LATE     = 1.0e-9       # first fb edge this long after its ref edge
STEP        = 0.5e-9
STEP_TIME   = 3.5e-6       # lock phase, then the reference steps
AFTER_STEP  = 0.6e-6       # about four times the model's 10 % time
PROBE_TIME  = 60e-9
LOCK_LIMIT  = 150e-12      # lock time counts from the last cycle outside this
FULL_RUN    = ("full transistor run: whole umaring on transistors from the preset vctrl "
               "(schematic blocks, extracted ring)")


def figures(time, ref, fb, current, vdd, step_time=STEP_TIME, step=STEP):
    """Lock error, lock time, power and step times from the closed-loop waveforms."""
    ref_edges = measure.crossings(time, ref, vdd / 2)
    fb_edges = measure.crossings(time, fb, vdd / 2)
    times, errors = measure.phase_error(ref_edges, fb_edges)
    settled = times < step_time
    found = {"initial_error_ps": (fb_edges[0] - ref_edges[0]) * 1e12,
             "lock_error_ps": measure.lock_error(ref_edges, fb_edges, cycles=16, before=step_time) * 1e12}
    try:
        found["lock_time_us"] = measure.lock_time(times[settled], errors[settled], LOCK_LIMIT) * 1e6
    except measure.MeasureError as error:
        print(f"note: no lock time, {error}", file=sys.stderr)

    last = times[settled][-17:]
    window = (time >= last[0]) & (time <= last[-1])
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("no samples over the last 16 ref cycles")
    found["power_mw"] = -vdd * np.trapezoid(current[window], time[window]) / (last[-1] - last[0]) * 1e3

    elapsed, remaining = measure.remaining_error(times, errors, step_time, step)
    try:
        half, tenth = measure.settling_times(elapsed, remaining)
        found["step_t50_ns"], found["step_t10_ns"] = half * 1e9, tenth * 1e9
    except measure.MeasureError as error:
        print(f"note: no step times, {error}", file=sys.stderr)
    return found


def main():
    site = spice.environment()
    vdd = site["vdd"]
    codes = controller_codes(site)
    vstart = codes.vlock + PRESET_STEP
    period = 1 / FREF

    # A short run with ref held low finds the first fb edge, and the reference starts FB_LATE before it
    data = closed_loop(site, codes, vstart, [], PROBE_TIME, "start")
    first_fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    if first_fb.size == 0:
        raise measure.MeasureError(f"no fb edge within {PROBE_TIME * 1e9:.0f} ns of reset")

    stop = STEP_TIME + AFTER_STEP
    edges = []
    edge = first_fb[0] - FB_LATE
    while edge < stop:
        edges.append(edge + (STEP if edge > STEP_TIME else 0))
        edge += period
    data = closed_loop(site, codes, vstart, edges, stop, "loop")
    time, vctrl = data["time"], data["v(vctrl)"]
    found = figures(time, data["v(ref)"], data["v(fb)"], data["i(vdd)"], vdd, STEP_TIME, STEP)
    np.savez_compressed(site["dir"] / "loop.npz",
                        ref_edges=measure.crossings(time, data["v(ref)"], vdd / 2),
                        fb_edges=measure.crossings(time, data["v(fb)"], vdd / 2),
                        vctrl_time=time, vctrl=vctrl, band=codes.band, corner=site["corner"], run="full transistor run (schematic blocks, extracted ring)")

    print(f"band = {codes.band}")
    print(f"cal_fail = {int(codes.cal_fail)}")
    print(f"icp_code = {codes.icp}")
    print(f"vctrl_lock_v = {codes.vlock:.4f}")
    print(FULL_RUN)
    print(f"vctrl_end_v = {vctrl[-1]:.4f}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, rules.RuleError, BandError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
