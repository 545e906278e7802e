#!/usr/bin/env python3
# ==============================================================================
# model_loop.py    loop half of the model bench
# ==============================================================================

import os
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                                  # noqa: E402
from benches.blocks import DETECTOR, TRIM_RESET, references, sources, tuning  # noqa: E402
from benches.blocks import standin_pole                                    # noqa: E402
from benches.blocks import frequency as clock_frequency                    # noqa: E402
from model import corner, cosim, dvfs, loop, measure, relock, rules        # noqa: E402
from model import run_behavioural as behavioural                           # noqa: E402

# One lock-in period at 4 MHz gives the one-pole equivalent of a 2 MHz probe
# within 1 % in half the run.
PROBE         = 4e6                      # Hz, regulator phase taken here
PROBE_SWING   = 5e-3                     # V, vctrl sine of the ring-loaded run
PROBE_SETTLE  = 60e-9                    # s, before the lock-in period
PROBE_TAIL    = 5e-9                     # s, so that ring periods cover the whole lock-in
PROBE_TMAX    = 20e-12                   # s, 50 points a cycle at 1 GHz
RATIO         = 16
RELOCK_FROM   = 12
RELOCK_TO     = 14

NotReached = corner.NotReached


@dataclass(frozen=True)
class OperatingPoint:
    """Band, vctrl and vreg that give N = 16 with the trim at reset."""
    band:      int
    cal_fail:  bool
    vctrl:     float        # V
    vreg:      float        # V, mean with the ring running
    frequency: float        # Hz, clk_out
    pole:      float        # Hz, regulator with the ring on vreg


# ------------------------------------------------------------------------------
# Tuning points
# ------------------------------------------------------------------------------

def tuning_site(site):
    """The site with its own header for the tuning decks.

    The operating point of every tuning point fails its first Newton attempt
    and is then found by gmin stepping from scratch. noopiter skips the
    attempt and gives the same waveforms. Only clk_out is saved, because a
    point reads nothing else.
    """
    header = pathlib.Path(site["dir"]) / "tuning_header.spice"
    header.write_text(f'.include "{site["header"]}"\n.option noopiter\n.save v(clk_out)\n')
    return dict(site, header=str(header))


# ------------------------------------------------------------------------------
# Ring-loaded regulator
# ------------------------------------------------------------------------------

def ring_loaded_regulator(site, band, level):
    """vreg/vctrl at PROBE with the running ring on vreg, mean vreg and clk_out frequency.

    A small sine on vctrl is read back from vreg by a lock-in over one whole
    period, so the ring's own load stays on vreg and its ripple drops out.
    """
    vdd = site["vdd"]
    stop = PROBE_SETTLE + 1 / PROBE + PROBE_TAIL
    body = f"""
Vdd       vdd      0  {vdd}
Venable   enable   0  {vdd}
Vctrl     vctrl    0  dc {level}  sin({level} {PROBE_SWING} {PROBE:g} 0)
Vlevel0   level0   0  0
Vlevel1   level1   0  0
Vreset    reset    0  0
{sources('band', band, 3, vdd)}
{sources('trim', TRIM_RESET, 4, vdd)}
Xbias      enable level0 level1 iref vbn vbp vpreset vdd 0  bias
Xregulator vctrl vreg enable vbn vdd 0  regulator
Xring      vreg band0 band1 band2 trim0 trim1 trim2 trim3 p1 p2 p3 0  ring
Xrestore   p1 clk_out vreg vdd 0  level_restore
{DETECTOR}
Xhalf      clk_out reset half half_b vdd 0  divide_by_two
Rpump      iref vdd 150k
.ic v(p1)=0 v(p2)={level}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noopiter
save v(vctrl) v(vreg) v(clk_out)
tran 5p {stop:.6g} 0 {PROBE_TMAX:g}
wrdata ring_regulator.dat v(vctrl) v(vreg) v(clk_out)
.endc
"""
    spice.run(site, "ring_regulator", body, stop=stop)
    data = measure.read_wrdata(site["dir"] / "ring_regulator.dat")
    time = data["time"]

    # vreg averaged over each ring period first, since its ripple is larger
    # than the probe and would leak into a lock-in over one probe period
    edges = measure.crossings(time, data["v(clk_out)"], vdd / 2)
    middles, means = corner.cycle_means(time, data["v(vreg)"], edges[edges >= PROBE_SETTLE / 2])
    response = (corner.lock_in(middles, means, PROBE, PROBE_SETTLE)
                / corner.lock_in(time, data["v(vctrl)"], PROBE, PROBE_SETTLE))
    kept = middles >= PROBE_SETTLE
    return (response, float(np.mean(means[kept])),
            clock_frequency(time, data["v(clk_out)"], vdd / 2, PROBE_SETTLE))


# ------------------------------------------------------------------------------
# Relock
# ------------------------------------------------------------------------------

def relock_step(parts, header):
    counts = corner.counts(parts, RELOCK_FROM)
    choice = rules.choose_band_from_counts(counts, RELOCK_FROM, parts.fref)
    if choice.cal_fail:
        raise NotReached(f"no band is accepted at N = {RELOCK_FROM}, so no band can be held")
    stored = (counts[choice.band][0], counts[choice.band][2])
    if rules.hold_band_on_ratio_step(stored, RELOCK_FROM, RELOCK_TO) != rules.HOLD:
        raise NotReached(f"the controller would not hold band {choice.band} "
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


def blocks(site):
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

    curves = tuning(tuning_site(site), levels)
    filter_rc = behavioural.filter_values(behavioural.Settings(header=site["header"]),
                                          os.path.join(site["dir"], "filter"))
    show("filter_r_kohm", filter_rc[0] * 1e-3)
    show("filter_c1_pf", filter_rc[1] * 1e12)
    show("filter_c2_pf", filter_rc[2] * 1e12)

    pole, bandwidth = standin_pole(site, levels)
    show("reg_standin_pole_mhz", pole * 1e-6, 2)
    show("reg_standin_bw_mhz", bandwidth * 1e-6, 2)
    return corner.Parts(levels=tuple(levels), curves=np.asarray(curves),
                        i_unit=0.5 * (unit_up + unit_dn), r=filter_rc[0], c1=filter_rc[1],
                        c2=filter_rc[2], f_reg=pole)


def operating_point(site, parts):
    """Band, vctrl and vreg for 1 GHz, and the regulator pole with the ring on vreg."""
    choice = rules.choose_band_from_counts(corner.counts(parts, RATIO), RATIO, parts.fref)
    vctrl, _ = corner.lock_point(parts.levels, parts.curves[choice.band], RATIO * parts.fref)
    response, vreg, frequency = ring_loaded_regulator(site, choice.band, vctrl)
    pole = corner.pole_from_lag(response, PROBE)
    print(f"op_band = {choice.band}")
    print(f"op_cal_fail = {int(choice.cal_fail)}")
    show("op_vctrl_v", vctrl)
    show("op_vreg_v", vreg)
    show("op_freq_mhz", frequency * 1e-6, 1)
    show("reg_gain_db", 20 * np.log10(abs(response)), 3)
    show("reg_lag_deg", -np.degrees(np.angle(response)), 3)
    show("reg_pole_mhz", pole * 1e-6, 2)
    return OperatingPoint(choice.band, choice.cal_fail, vctrl, vreg, frequency, pole)


def measured(site):
    """Blocks, the ratios without a band, and the operating point, with the ring-loaded pole."""
    parts = blocks(site)
    print(f"unaccepted_ratios = {len(corner.unaccepted(parts))}")
    point = operating_point(site, parts)
    parts = corner.Parts(levels=parts.levels, curves=parts.curves, i_unit=parts.i_unit,
                         r=parts.r, c1=parts.c1, c2=parts.c2, f_reg=point.pole)
    return parts, point


def loop_figures(parts):
    found = corner.cases(parts)
    for case in found:
        tag = f"n{case.n}" if case.kind == corner.ACCEPTED else f"h{case.n}"
        print(f"band_{tag} = {case.band}")
        print(f"icp_{tag} = {case.icp}")
        show(f"vlock_{tag}_v", case.vlock)
        show(f"kvco_{tag}_ghz", case.kvco * 1e-9)
        show(f"bw_{tag}_mhz", case.bw * 1e-6)
        show(f"pm_{tag}_deg", case.pm, 2)
    judged = [case for case in found if not case.cal_fail]
    if judged:
        show("vlock_min_v", min(case.vlock for case in judged))
        show("vlock_max_v", max(case.vlock for case in judged))

    worst = corner.worst(found)
    show("bw_min_mhz", worst["bw_min"].bw * 1e-6)
    show("bw_max_mhz", worst["bw_max"].bw * 1e-6)
    show("pm_min_deg", worst["pm_min"].pm, 2)


def relock_figures(site, parts):
    band, icp_old, icp_new, step = relock_step(parts, site["header"])
    result = relock.run(step, os.path.join(site["dir"], "relock"))
    print(f"relock_band = {band}")
    print(f"relock_icp_old = {icp_old}")
    print(f"relock_icp_new = {icp_new}")
    show("relock_kappa", step.kappa)
    show("relock_final_ppm", result.final_error * 1e6, 1)
    show("relock_cpu_s", result.cpu_seconds, 1)
    show("relock_us", result.relock * 1e6)


def groups(site, parts):
    return (("loop", lambda: loop_figures(parts)),
            ("relock", lambda: relock_figures(site, parts)),
            ("dvfs", lambda: dvfs.figures(site, parts)))


# ------------------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------------------

def run_groups(steps, errors=None):
    """Exit status of the figure groups, each run even when another fails.

    A group whose figures the blocks cannot give (no band where one is
    needed) prints no figure, so its rows fail as not measured, and the
    other groups' rows are still judged. Any other error makes the exit
    non-zero.
    """
    errors = errors or ERRORS
    failures = []
    for name, step in steps:
        try:
            step()
        except NotReached as error:
            print(f"note: {name} figures not measured: {error}")
            print(f"note: {name} figures not measured: {error}", file=sys.stderr)
        except errors as error:
            failures.append(f"{name}: {error}")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    return 1 if failures else 0


ERRORS = (spice.SimulationError, measure.MeasureError, rules.RuleError, loop.LoopError,
          corner.CornerError, relock.RelockError, behavioural.RunError, cosim.CosimError,
          dvfs.DvfsError, OSError)


def main():
    site = spice.environment()
    parts, _ = measured(site)
    return run_groups(groups(site, parts))


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
