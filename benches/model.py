#!/usr/bin/env python3
# ==============================================================================
# model.py    loop model at one corner from block benches
# ==============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                  # noqa: E402
from benches.blocks import references, tuning              # noqa: E402
from model import corner, loop, measure, relock, rules     # noqa: E402
from model import run_behavioural as behavioural           # noqa: E402

PROBE        = 2e6                       # Hz, regulator phase taken here
SWEEP        = (1e5, 1e9, 40)            # Hz, regulator AC sweep, points a decade
RELOCK_FROM  = 12
RELOCK_TO    = 14


# ------------------------------------------------------------------------------
# Regulator
# ------------------------------------------------------------------------------

def regulator_response(site, level):
    """vreg/vctrl of the regulator and bias at one vctrl.

    A running ring has no small-signal operating point, so vreg carries the
    regulator bench's stand-in, a diode-connected NMOS beside a MIM capacitor.
    """
    vdd = site["vdd"]
    low, high, points = SWEEP
    name = f"regulator_{level:.3f}".replace(".", "p")
    body = f"""
Vdd       vdd      0  {vdd}
Venable   enable   0  {vdd}
Vlevel0   level0   0  0
Vlevel1   level1   0  0
Vctrl     vctrl    0  dc {level}  ac 1
Xbias      enable level0 level1 iref vbn vbp vpreset vdd 0  bias
Xregulator vctrl vreg enable vbn vdd 0  regulator
XMpump    iref     iref     vdd  vdd  sky130_fd_pr__pfet_01v8  W=4   L=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMload    vreg     vreg     0    0    sky130_fd_pr__nfet_01v8  W=24  L=0.5  nf=4  ad=3.48  as=4.35  pd=14   ps=17.5
XCring    vreg     0        sky130_fd_pr__cap_mim_m3_1  W=22  L=22
.control
set num_threads=1
ac dec {points} {low:g} {high:g}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt vr(vreg) vi(vreg)
.endc
"""
    spice.run(site, name, body)
    table = measure.read_wrdata(site["dir"] / f"{name}.txt")
    return table["frequency"], table["vr(vreg)"] + 1j * table["vi(vreg)"]


def regulator_pole(site, levels):
    """Lowest one-pole equivalent and -3 dB frequency over the preset levels."""
    poles, corners = [], []
    for level in levels:
        pole, corner_frequency = corner.regulator_pole(*regulator_response(site, level), PROBE)
        poles.append(pole)
        corners.append(corner_frequency)
    return min(poles), min(corners)


# ------------------------------------------------------------------------------
# Relock
# ------------------------------------------------------------------------------

def relock_step(parts, header):
    counts = corner.counts(parts, RELOCK_FROM)
    choice = rules.choose_band_from_counts(counts, RELOCK_FROM, parts.fref)
    if choice.cal_fail:
        raise corner.CornerError(f"no band is accepted at N = {RELOCK_FROM}, so no band can be held")
    stored = (counts[choice.band][0], counts[choice.band][2])
    if rules.hold_band_on_ratio_step(stored, RELOCK_FROM, RELOCK_TO) != rules.HOLD:
        raise corner.CornerError(f"the controller would not hold band {choice.band} "
                                 f"from N = {RELOCK_FROM} to {RELOCK_TO}")

    icp_old = corner.gain_code(parts, choice.band, RELOCK_FROM)
    icp_new = rules.icp_for_ratio_step(icp_old, RELOCK_FROM, RELOCK_TO)
    f0, v0, kappa = relock.fit_curve(parts.levels, parts.curves[choice.band],
                                     RELOCK_FROM, RELOCK_TO, parts.fref)
    step = relock.Step(f0=f0, v0=v0, kappa=kappa, icp_old=icp_old * parts.i_unit,
                       icp_new=icp_new * parts.i_unit, f_reg=parts.f_reg,
                       n_old=RELOCK_FROM, n_new=RELOCK_TO, fref=parts.fref, header=header)
    return choice.band, icp_old, icp_new, step


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


def main():
    site = spice.environment()

    # references() reads both currents from i(vctrl) with one sign convention, so
    # a working pump gives them the same sign and only that is checked here.
    levels, unit_up, unit_dn = references(site)
    if unit_up * unit_dn <= 0:
        raise spice.SimulationError(f"pump unit currents {unit_up:.3e} A (up) and {unit_dn:.3e} A "
                                    "(down) do not both flow the right way")
    unit_up, unit_dn = abs(unit_up), abs(unit_dn)
    curves = tuning(site, levels)
    filter_rc = behavioural.filter_values(behavioural.Settings(header=site["header"]),
                                          os.path.join(site["dir"], "filter"))
    f_reg, reg_bw = regulator_pole(site, levels)
    parts = corner.Parts(levels=tuple(levels), curves=np.asarray(curves),
                         i_unit=0.5 * (unit_up + unit_dn), r=filter_rc[0], c1=filter_rc[1],
                         c2=filter_rc[2], f_reg=f_reg)

    show("iu_up_ua", unit_up * 1e6)
    show("iu_dn_ua", unit_dn * 1e6)
    show("filter_r_kohm", parts.r * 1e-3)
    show("filter_c1_pf", parts.c1 * 1e12)
    show("filter_c2_pf", parts.c2 * 1e12)
    show("reg_pole_mhz", f_reg * 1e-6, 2)
    show("reg_bw_mhz", reg_bw * 1e-6, 2)

    found = corner.cases(parts)
    for case in found:
        tag = f"n{case.n}" if case.kind == corner.ACCEPTED else f"h{case.n}"
        print(f"band_{tag} = {case.band}")
        print(f"icp_{tag} = {case.icp}")
        show(f"vlock_{tag}_v", case.vlock)
        show(f"kvco_{tag}_ghz", case.kvco * 1e-9)
        show(f"bw_{tag}_mhz", case.bw * 1e-6)
        show(f"pm_{tag}_deg", case.pm, 2)
    print(f"cal_fail_count = {sum(case.cal_fail for case in found if case.kind == corner.ACCEPTED)}")
    show("vlock_min_v", min(case.vlock for case in found))
    show("vlock_max_v", max(case.vlock for case in found))

    worst = corner.worst(found)
    show("bw_min_mhz", worst["bw_min"].bw * 1e-6)
    show("bw_max_mhz", worst["bw_max"].bw * 1e-6)
    show("pm_min_deg", worst["pm_min"].pm, 2)

    band, icp_old, icp_new, step = relock_step(parts, site["header"])
    result = relock.run(step, os.path.join(site["dir"], "relock"))
    print(f"relock_band = {band}")
    print(f"relock_icp_old = {icp_old}")
    print(f"relock_icp_new = {icp_new}")
    show("relock_kappa", step.kappa)
    show("relock_final_ppm", result.final_error * 1e6, 1)
    show("relock_cpu_s", result.cpu_seconds, 1)
    show("relock_us", result.relock * 1e6)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, rules.RuleError, loop.LoopError,
            corner.CornerError, relock.RelockError, behavioural.RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
