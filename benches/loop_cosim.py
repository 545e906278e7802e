#!/usr/bin/env python3
# ==============================================================================
# loop_cosim.py    transistor umaring locked by its own controller
# ==============================================================================

import argparse
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                   # noqa: E402
from benches.band_choice import BandError                   # noqa: E402
from benches.blocks import TRIM_RESET                       # noqa: E402
from benches.loop_umaring import (FREF, LOOP_TMAX, RATIO, ROOT, controller_codes,  # noqa: E402
                                  pfd_idle, reference_wave)
from model import cosim, measure, rules                     # noqa: E402

PERIOD       = 1 / FREF
FIRST_EDGE   = 4e-9          # s, first ref edge at the source
RELEASE      = 2.5           # ref periods before the controller's reset is released
EARLIEST     = 1300          # ref cycles from release to the first possible lock (test_cosim)
MARGIN       = 512           # two lock windows
WINDOW       = 256           # ref cycles, lock detector window

EVENTS = ("ref_clk", "fb", "locked", "preset", "pump_enable", "state0", "state1", "state2")
RUN    = ("controller run: whole umaring on transistors, codes and controls from the RTL "
          "controller in manual mode through d_cosim (schematic blocks, extracted ring)")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(site, codes, cycles):
    """Body of the controller run and its stop time, cycles ref periods after release."""
    vdd = site["vdd"]
    release = FIRST_EDGE + RELEASE * PERIOD
    stop = release + cycles * PERIOD
    edges = [FIRST_EDGE + k * PERIOD for k in range(int((stop - FIRST_EDGE) / PERIOD) + 2)]
    nodes = {"bias_enable": "enable", "pump_enable": "pump_on", "detector_enable": "duty_enable"}
    events = " ".join(f"cosim_{name}" for name in EVENTS)
    vstart = codes.levels[1]
    body = f"""
.include "{ROOT / 'cells/umaring.spice'}"
{spice.kit_cell('sky130_fd_sc_hd__inv_2')}
Vdd       vdd      0  {vdd}
Vsource   source   0  pwl({reference_wave(edges, stop, vdd)})
Rsource   source   ref_in  50
Xdrive1   ref_in 0 0 vdd vdd ref_b  sky130_fd_sc_hd__inv_2
Xdrive2   ref_b  0 0 vdd vdd ref    sky130_fd_sc_hd__inv_2
Vreset    reset    0  pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vreset_n  reset_n  0  pwl(0 0 {release:.6e} 0 {release + 100e-12:.6e} {vdd})
Vduty_clk duty_clk 0  0
{cosim.deck_part(vdd, {"ref_clk": "ref", "reset_n": "reset_n", "fb": "fb", "duty": "duty_out"}, nodes)}
Xdut ref reset enable preset pump_on level0 level1
+ icp0 icp1 icp2 icp3 icp4 band0 band1 band2 trim0 trim1 trim2 trim3
+ ndiv0 ndiv1 ndiv2 ndiv3 duty_clk swap duty_enable
+ clk_out fb duty_out vctrl vreg vdd 0  umaring
Cload     clk_out  0  10f
.ic v(vctrl)={vstart} v(xdut.xfilter.zero)={vstart} v(xdut.p1)=0 v(xdut.p2)={vstart}
{pfd_idle(vdd)}
.option klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vctrl) v(locked)
stop when v(locked) > {vdd / 2}
tran 1n {stop:.9e} 0 {LOOP_TMAX:g}
eprint {events} > cosim_events.txt
let run_end = time[length(time) - 1]
print run_end
linearize v(vctrl)
wrdata cosim_vctrl.dat v(vctrl)
.endc
"""
    return body, release, stop


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(tracks, release, end):
    """Lock flag, lock cycle and time, final state and last window's count error.

    The ACQUIRE entry time is returned alongside, or None when the run never got there.
    """
    names = {name: tracks[f"cosim_{name}"] for name in EVENTS}
    ref = measure.rises(names["ref_clk"])
    fb = measure.rises(names["fb"])
    lock = measure.rises(names["locked"])
    found = {"controller_locked": int(lock.size > 0)}
    states = cosim.code_changes(tracks, "cosim_state", 3)
    acquire = [moment for moment, state in states if cosim.STATES[state] == "ACQUIRE"]
    if lock.size:
        found["lock_cycle"] = int((ref > release).sum() - (ref > lock[0]).sum())
        found["lock_time_us"] = (lock[0] - release) * 1e6
        end = lock[0]
    found["final_state"] = cosim.code_at(tracks, "cosim_state", 3, end)
    if (ref <= end).sum() > WINDOW:
        found["window_count_error"] = cosim.window_error(ref, fb, end, WINDOW)
    else:
        print(f"note: the run holds no whole window of {WINDOW} ref cycles", file=sys.stderr)
    return found, (acquire[0] if acquire else None)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=EARLIEST + MARGIN,
                        help="ref cycles after reset release at which the run stops")
    cycles = parser.parse_args().cycles

    site = spice.environment()
    vdd = site["vdd"]
    codes = controller_codes(site)
    cosim.build(site["dir"], cosim.manual_program(codes.band, TRIM_RESET, codes.icp, RATIO))
    body, release, stop = deck(site, codes, cycles)

    started = time.perf_counter()
    text = spice.run(site, "cosim", body)
    wall = time.perf_counter() - started
    tracks = measure.read_events(site["dir"] / "cosim_events.txt", [f"cosim_{name}" for name in EVENTS])

    # linearize pads the record with zeros up to the tran stop time when the
    # stop condition ended the run, so the record is cut at the last time point
    end = spice.values(text, ["run_end"])["run_end"]
    vctrl = measure.read_wrdata(site["dir"] / "cosim_vctrl.dat")
    kept = vctrl["time"] <= end
    vctrl = {name: values[kept] for name, values in vctrl.items()}
    stopped = "interrupted" in text
    if not stopped and end < stop * (1 - 1e-9):
        raise spice.SimulationError(f"the run ends at {end:g} s, before {stop:g} s")
    found, acquire = figures(tracks, release, end)

    print(RUN)
    print(f"band = {codes.band}")
    print(f"icp_code = {codes.icp}")
    print(f"cal_fail = {int(codes.cal_fail)}")
    print(f"vctrl_preset_v = {codes.levels[1]:.4f}")
    print(f"vctrl_lock_v = {codes.vlock:.4f}")
    if acquire is not None:
        print(f"acquire_cycle = {round((acquire - release) / PERIOD)}")
        print(f"vctrl_acquire_v = {np.interp(acquire, vctrl['time'], vctrl['v(vctrl)']):.4f}")
    print(f"vctrl_end_v = {vctrl['v(vctrl)'][-1]:.4f}")
    print(f"note: final state {cosim.STATES[found['final_state']]} at {end * 1e6:.3f} us")
    if not found["controller_locked"]:
        print(f"note: no lock within {cycles} ref cycles of reset release")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"run_us = {(end - release) * 1e6:.4f}")
    print(f"note: ngspice took {wall / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, cosim.CosimError, rules.RuleError, BandError,
            OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
