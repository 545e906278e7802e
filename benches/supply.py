#!/usr/bin/env python3
# ==============================================================================
# supply.py    ring frequency shift for a 90 mV supply step
# ==============================================================================

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                                  # noqa: E402
from benches.band_choice import LEVELS, BandError, Tuner, operating_point, search  # noqa: E402
from benches.blocks import bits, references                                # noqa: E402
from model import corner, measure, rules                                   # noqa: E402

RATIOS      = (8, 10, 16)

# supply step
STEP        = 0.09         # V
STEP_DOWN   = 1.85         # V, a supply above this steps down
RAMP        = 10e-9
START       = 10e-9        # first window opens
GAP         = 8e-9         # first window closes to ramp start
AFTER       = 15e-9        # ramp end to second window
CYCLES      = 100          # periods in each window
POINTS      = 50           # time steps a period
SLACK       = 1.05         # windows sized for a ring this much slower than planned


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Supply step
# ------------------------------------------------------------------------------

def step_size(vdd):
    """90 mV toward the middle of the supply range."""
    return -STEP if vdd > STEP_DOWN else STEP


def step_times(planned):
    """Ramp start, second window start and stop time for a ring near planned Hz."""
    span = CYCLES * SLACK / planned
    ramp = START + span + GAP
    after = ramp + RAMP + AFTER
    return ramp, after, after + span


def step_deck(site, name, band, vctrl, planned):
    """The supply bench's circuit with vdd stepped and vctrl held."""
    vdd = site["vdd"]
    ramp, _, stop = step_times(planned)
    drive = {"enable": 0, "level": vdd, "trim": vdd, "trim3": 0, "idle": vdd}
    drive.update({f"band{index}": (1 - bit) * vdd for index, bit in enumerate(bits(band, 3))})
    controls = "\n".join(f"V{name}_b  {name}_b  0  {value:g}\n"
                         f"X{name}    {name}_b  0 0 vdd vdd  {name}  sky130_fd_sc_hd__inv_1"
                         for name, value in drive.items())
    return f"""
{spice.kit_cell('sky130_fd_sc_hd__inv_1')}
{spice.kit_cell('sky130_fd_sc_hd__inv_2')}

Vdd      vdd      0        pwl(0 {vdd} {ramp:.6g} {vdd} {ramp + RAMP:.6g} {vdd + step_size(vdd):.4f})
Vctrl    vctrl    0        {vctrl:.5f}

* Kit inverters stand for the controller, so each source is the complement.
{controls}

Xbias      enable level level iref vbn vbp vpreset vdd 0  bias
Xregulator vctrl vreg enable vbn vdd 0  regulator
XMpump     iref iref vdd vdd  sky130_fd_pr__pfet_01v8  W=4  L=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* trim at its reset code 8
Xring      vreg band0 band1 band2 trim trim trim trim3 p1 p2 p3 0  ring
Xrestore   p1 clk_out vreg vdd 0  level_restore
Xdetector  p1 vreg idle idle idle duty_out vbp vdd 0  duty_detector
Xhalf      clk_out idle half half_b vdd 0  divide_by_two

* A kit inverter stands in for the first buffer of the tile clock tree.
Xtile      clk_out 0 0 vdd vdd  tile  sky130_fd_sc_hd__inv_2
Ctile      tile     0  20f
Cw_clk     clk_out  0  2f
Cw_half    half     0  1f

* The operating point is solved with p1 held low, so the ring starts from a
* full-swing state.
.ic v(p1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(clk_out) v(vreg)
tran 10p {stop:.6g} 0 {1 / (POINTS * planned):.4g}
wrdata {name}.dat v(clk_out) v(vreg)
.endc
"""


def window_frequency(edges, start, cycles=CYCLES):
    """Mean frequency over cycles whole periods from the first edge at or after start."""
    later = edges[edges >= start]
    if later.size < cycles + 1:
        raise BenchError(f"{later.size} rising edges after {start * 1e9:.1f} ns, {cycles + 1} needed")
    return cycles / (later[cycles] - later[0]), later[0], later[cycles]


def window_mean(time, values, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    levels = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.trapezoid(levels, points) / (stop - start))


def shift(time, clock, vreg, level, after):
    """Frequency before and after the step, their change in percent, and the vreg change.

    Each frequency is the mean over CYCLES periods, the first from START and
    the second from after.
    """
    edges = measure.crossings(time, clock, level)
    before, start, stop = window_frequency(edges, START)
    if stop >= after:
        raise BenchError(f"the first window runs to {stop * 1e9:.1f} ns, past the second's start")
    later, later_start, later_stop = window_frequency(edges, after)
    vreg_change = window_mean(time, vreg, later_start, later_stop) - window_mean(time, vreg, start, stop)
    return before, later, 100 * (later - before) / before, vreg_change


def read_step(path):
    """time, clk_out and vreg from the step run's wrdata file."""
    data = measure.read_wrdata(path)
    missing = [name for name in ("time", "v(clk_out)", "v(vreg)") if name not in data]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    return data["time"], data["v(clk_out)"], data["v(vreg)"]


def worst(results):
    """Ratio with the largest shift, the earlier ratio on a tie."""
    if not results:
        raise BenchError("no ratio was measured")
    for n, result in results.items():
        if not math.isfinite(result["change"]):
            raise BenchError(f"N = {n} has no finite shift")
    return max(results, key=lambda n: (abs(results[n]["change"]), -list(results).index(n)))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    site = spice.environment()
    vdd = site["vdd"]
    levels, _, _ = references(site)
    for level, value in enumerate(levels):
        print(f"vpreset_l{level} = {value:.4f}")

    tuner = Tuner(site, levels)
    choices, known = search(tuner, RATIOS)
    print(f"tuning_points = {len(known)}")
    print(f"tuning_batches = {tuner.batches}")
    for (band, level), value in sorted(known.items()):
        print(f"band {band} level {level}: {value / 1e6:.2f} MHz", file=sys.stderr)

    results = {}
    for n in RATIOS:
        choice = choices[n]
        if choice.cal_fail:
            print(f"note: no band is accepted at N = {n}, so band {choice.band} is kept as after cal_fail")
        curve = [known[(choice.band, level)] for level in range(LEVELS)]
        vctrl, planned, held = operating_point(levels, curve, n * rules.FREF, vdd)
        if held:
            print(f"note: band {choice.band} does not reach {n * rules.FREF / 1e6:g} MHz inside the "
                  f"control window, so vctrl is held at {vctrl:.3f} V")

        name = f"supply_n{n}"
        _, after, stop = step_times(planned)
        spice.run(site, name, step_deck(site, name, choice.band, vctrl, planned), stop=stop)
        time, clock, vreg = read_step(site["dir"] / f"{name}.dat")
        before, later, change, vreg_change = shift(time, clock, vreg, vdd / 2, after)
        results[n] = {"band": choice.band, "cal_fail": choice.cal_fail, "vctrl": vctrl,
                      "before": before, "after": later, "change": change, "vreg": vreg_change}

        print(f"band_n{n} = {choice.band}")
        print(f"cal_fail_n{n} = {int(choice.cal_fail)}")
        print(f"vctrl_n{n}_v = {vctrl:.4f}")
        print(f"f_before_n{n}_mhz = {before / 1e6:.3f}")
        print(f"f_after_n{n}_mhz = {later / 1e6:.3f}")
        print(f"change_n{n}_pct = {change:.4f}")
        print(f"shift_n{n}_pct = {abs(change):.4f}")
        print(f"vreg_shift_n{n}_mv = {vreg_change * 1e3:.3f}")

    ratio = worst(results)
    print(f"worst_ratio = {ratio}")
    print(f"shift_pct = {abs(results[ratio]['change']):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, rules.RuleError, corner.CornerError,
            BenchError, BandError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
