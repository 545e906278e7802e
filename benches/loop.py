#!/usr/bin/env python3
# ==============================================================================
# loop.py    closed umaring loop on transistors at one corner
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                  # noqa: E402
from benches.blocks import TRIM_RESET, lock_voltage, references, sources, tuning  # noqa: E402
from model import measure, rules                           # noqa: E402

FREF        = 62.5e6
RATIO       = 16
PRESET_STEP = 0.050        # vctrl starts this far above its lock value
FB_LATE     = 1.0e-9       # first fb edge this long after its ref edge
STEP        = 0.5e-9
STEP_TIME   = 3.5e-6       # lock phase, then the reference steps
AFTER_STEP  = 0.6e-6       # about four times the model's 10 % time
LOOP_TMAX   = 20e-12       # 50 points a cycle at 1 GHz
PROBE_TIME  = 60e-9
ROOT        = pathlib.Path(__file__).resolve().parent.parent
LOCK_LIMIT  = 150e-12      # lock time counts from the last cycle outside this


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def closed_loop(corner, band, icp, vstart, first_ref, stop, name):
    """The whole umaring from preset codes and vctrl, ref edges from first_ref (None holds ref low)."""
    vdd = corner["vdd"]
    period = 1 / FREF
    # Reference with 100 ps edges through a kit inverter pair, stepping STEP late at STEP_TIME
    points = ["0 0"]
    for cycle in range(int(stop / period) + 2 if first_ref is not None else 0):
        start = first_ref + cycle * period + (STEP if first_ref + cycle * period > STEP_TIME else 0) - 50e-12
        points += [f"{start:.5e} 0", f"{start + 100e-12:.5e} {vdd}",
                   f"{start + period / 2:.5e} {vdd}", f"{start + period / 2 + 100e-12:.5e} 0"]
    body = f"""
.include "{ROOT / 'cells/umaring.spice'}"
{spice.kit_cell('sky130_fd_sc_hd__inv_2')}
Vdd       vdd      0  {vdd}
Vsource   source   0  pwl({' '.join(points)})
Rsource   source   ref_in  50
Xdrive1   ref_in 0 0 vdd vdd ref_b  sky130_fd_sc_hd__inv_2
Xdrive2   ref_b  0 0 vdd vdd ref    sky130_fd_sc_hd__inv_2
Venable   enable   0  {vdd}
Vpump     pump_on  0  {vdd}
Vpreset   preset   0  0
Vlevel0   level0   0  {vdd}
Vlevel1   level1   0  0
Vreset    reset    0  pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vduty_clk duty_clk 0  0
Vswap     swap     0  0
Vduty_en  duty_enable 0 0
{sources('icp', icp, 5, vdd)}
{sources('band', band, 3, vdd)}
{sources('trim', TRIM_RESET, 4, vdd)}
{sources('ndiv', RATIO // 2, 4, vdd)}
Xdut ref reset enable preset pump_on level0 level1
+ icp0 icp1 icp2 icp3 icp4 band0 band1 band2 trim0 trim1 trim2 trim3
+ ndiv0 ndiv1 ndiv2 ndiv3 duty_clk swap duty_enable
+ clk_out fb duty_out vctrl vreg vdd 0  umaring
Cload     clk_out  0  10f
.ic v(vctrl)={vstart} v(xdut.xfilter.zero)={vstart} v(xdut.p1)=0 v(xdut.p2)={vstart}
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vctrl) i(vdd)
tran 20p {stop:.6g} 0 {LOOP_TMAX:g}
wrdata {name}.dat v(ref) v(fb) v(vctrl) i(vdd)
.endc
"""
    spice.run(corner, name, body, stop)
    data = measure.read_wrdata(corner["dir"] / f"{name}.dat")
    if data["time"][-1] < stop * (1 - 1e-9):
        raise spice.SimulationError(f"{name}.dat ends at {data['time'][-1]:g} s, before {stop:g} s")
    return data["time"], data["v(ref)"], data["v(fb)"], data["v(vctrl)"], data["i(vdd)"]


def lock_time(times, errors, limit=LOCK_LIMIT):
    """Ref edge after which every error stays within limit."""
    outside = np.flatnonzero(np.abs(errors) > limit)
    if outside.size == 0:
        return float(times[0])
    if outside[-1] + 1 >= times.size:
        raise measure.MeasureError(f"the error is still beyond {limit * 1e12:.0f} ps at the last edge")
    return float(times[outside[-1] + 1])


def figures(time, ref, fb, current, vdd, step_time=STEP_TIME, step=STEP):
    """Lock error, lock time, power and step times from the closed-loop waveforms."""
    ref_edges = measure.crossings(time, ref, vdd / 2)
    fb_edges = measure.crossings(time, fb, vdd / 2)
    times, errors = measure.phase_error(ref_edges, fb_edges)
    settled = times < step_time
    found = {"initial_error_ps": (fb_edges[0] - ref_edges[0]) * 1e12,
             "lock_error_ps": measure.lock_error(ref_edges, fb_edges, cycles=16, before=step_time) * 1e12}
    try:
        found["lock_time_us"] = lock_time(times[settled], errors[settled]) * 1e6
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
    corner = spice.environment()
    vdd = corner["vdd"]

    levels, unit_up, unit_dn = references(corner)
    curves = tuning(corner, levels)
    counts = [[rules.count(value, RATIO) for value in row] for row in curves]
    choice = rules.choose_band_from_counts(counts, RATIO)
    band = choice.band
    delta = counts[band][2] - counts[band][0]
    icp = rules.icp_from_gain(delta)
    unaccepted = [n for n in rules.RATIOS if rules.choose_band_from_counts(
        [[rules.count(value, n) for value in row] for row in curves], n).cal_fail]
    vlock = lock_voltage(levels, curves[band], RATIO * FREF)
    vstart = vlock + PRESET_STEP

    # A short run with ref held low finds the first fb edge, and the reference starts FB_LATE before it
    time, _, fb, _, _ = closed_loop(corner, band, icp, vstart, None, PROBE_TIME, "start")
    first_fb = measure.crossings(time, fb, vdd / 2)
    if first_fb.size == 0:
        raise measure.MeasureError(f"no fb edge within {PROBE_TIME * 1e9:.0f} ns of reset")
    time, ref, fb, vctrl, current = closed_loop(corner, band, icp, vstart, first_fb[0] - FB_LATE,
                                                STEP_TIME + AFTER_STEP, "loop")
    np.savez_compressed(corner["dir"] / "loop.npz", time=time, ref=ref, fb=fb, vctrl=vctrl,
                        current=current, vdd=vdd, levels=levels, curves=curves, band=band,
                        corner=corner["corner"])
    found = figures(time, ref, fb, current, vdd)

    print(f"vpreset_l0 = {levels[0]:.4f}")
    print(f"vpreset_l1 = {levels[1]:.4f}")
    print(f"vpreset_l2 = {levels[2]:.4f}")
    print(f"iu_up_ua = {unit_up * 1e6:.4f}")
    print(f"iu_dn_ua = {unit_dn * 1e6:.4f}")
    for index, row in enumerate(curves):
        for level, value in enumerate(row):
            print(f"f_b{index}_l{level}_mhz = {value / 1e6:.2f}")
    print(f"band = {band}")
    print(f"cal_fail = {int(choice.cal_fail)}")
    print(f"unaccepted_ratios = {len(unaccepted)}")
    print(f"delta_count = {delta}")
    print(f"icp_code = {icp}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"vctrl_end_v = {vctrl[-1]:.4f}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, rules.RuleError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
