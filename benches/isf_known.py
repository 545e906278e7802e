#!/usr/bin/env python3
# ==============================================================================
# isf_known.py    known answers of the ISF on the drawn ring
# ==============================================================================

import math
import pathlib
import sys
import time as clock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import spice                                       # noqa: E402
from model import c0_sweep, isf                                 # noqa: E402

BAND              = 0
CODE              = 8            # reset code, sets vreg for 1 GHz
SINE              = 1e-6         # A, sideband injection
OFFSETS           = (20e6, 50e6) # Hz
SIDEBAND_PERIODS  = 4            # periods of the lower offset in the window
GATE_OFFSET       = 5e-3         # V, in series with the stage-1 NMOS gate

# c0 is near its null at the reset code (-0.095 against a Gamma_rms of 1.28 at
# tt), where an error of 0.01 in c0 already reads as 11 %. The DC answer is
# therefore taken at code 15, where c0 is about -0.25. With 10 uA the shift is
# about 0.1 % of f0, far above the transient's resolution and still small
# against the stage currents.
DC_CODE           = 15
DC_CURRENT        = 10e-6        # A


def show(figures, name, value, digits=4):
    figures[name] = value
    print(f"{name} = {value:.{digits}f}", flush=True)


def decibels(ratio):
    if not ratio > 0:
        raise isf.IsfError(f"sideband ratio {ratio!r} is not positive")
    return 20 * math.log10(ratio)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def sideband_answer(site, band, vreg, result, figures):
    # Both sines go into one run. Each pair of sidebands lies 30 MHz from the
    # other, six bins of the 20 MHz window, far outside the window's main lobe,
    # and their cross products fall near -90 dBc.
    node = result.nodes["p1"]
    worst = 0.0
    found = isf.injection_sidebands(site, band, vreg, result.code, OFFSETS, SINE,
                                    periods=SIDEBAND_PERIODS, f0=result.f0)
    for offset in OFFSETS:
        lower, upper, _, actual = found[offset]
        expected = decibels(isf.predicted_sideband(node.c1, SINE, node.qmax, actual))
        tag = f"sideband_{offset / 1e6:.0f}mhz"
        show(figures, f"{tag}_offset_mhz", actual / 1e6, 3)
        show(figures, f"{tag}_lower_dbc", decibels(lower), 2)
        show(figures, f"{tag}_upper_dbc", decibels(upper), 2)
        show(figures, f"{tag}_predicted_dbc", expected, 2)
        worst = max(worst, abs(decibels(lower) - expected), abs(decibels(upper) - expected))
    show(figures, "sideband_error_db", worst, 3)


def gate_answer(site, band, vreg, result, figures):
    node = result.nodes["p1"]
    instance, model = isf.stage_device(site["netlist"], "p1")
    gm = isf.device_gm(site, band, vreg, result.code, result.bias, instance, model)
    gamma_gm = isf.effective_gm(node.gamma, result.bias[:, 0], gm)
    predicted = isf.predicted_gate_shift(gamma_gm, GATE_OFFSET, node.qmax)

    f_plus, f_minus = isf.gate_offset_shift(site, band, vreg, result.code, result.f0, instance, GATE_OFFSET)
    measured = f_plus - f_minus
    print(f"gate offset on {instance} ({model}), drain p1")
    show(figures, "gate_gm_peak_ms", float(max(gm)) * 1e3, 3)
    show(figures, "gate_gamma_gm_ms", gamma_gm * 1e3)
    show(figures, "gate_shift_mhz", measured / 1e6)
    show(figures, "gate_shift_predicted_mhz", predicted / 1e6)
    show(figures, "gate_offset_error_pct", 100 * abs(measured / predicted - 1), 2)


def dc_answer(site, band, vreg, figures):
    result = isf.extract(site, band, vreg, DC_CODE, nodes=("p1",))
    node = result.nodes["p1"]
    show(figures, "dc_f0_mhz", result.f0 / 1e6, 2)
    show(figures, "dc_c0_p1", node.c0)
    show(figures, "dc_qmax_fc", node.qmax * 1e15, 2)

    f_plus, f_minus = isf.dc_shift(site, band, vreg, DC_CODE, result.f0, "p1", DC_CURRENT)
    measured = f_plus - f_minus
    predicted = isf.predicted_dc_shift(node.c0, DC_CURRENT, node.qmax)
    show(figures, "dc_shift_khz", measured / 1e3, 2)
    show(figures, "dc_shift_predicted_khz", predicted / 1e3, 2)
    show(figures, "dc_c0_measured_p1", isf.c0_from_shift(f_plus, f_minus, DC_CURRENT, node.qmax))
    show(figures, "dc_shift_error_pct", 100 * abs(measured / predicted - 1), 2)


def answers(site, band=BAND, vreg=None, code=CODE):
    """Every known answer at one corner, printed as found and returned by name."""
    figures = {}
    if vreg is None:
        vreg, _ = c0_sweep.vreg_for(site, band, CODE)
    show(figures, "vreg_v", vreg)

    result = isf.extract(site, band, vreg, code, nodes=("p1",))
    node = result.nodes["p1"]
    show(figures, "f0_mhz", result.f0 / 1e6, 2)
    for name in isf.NODES:
        show(figures, f"cnode_{name}_ff", result.capacitance[name] * 1e15, 2)
    show(figures, "c0_p1", node.c0)
    show(figures, "c1_p1", node.c1)
    show(figures, "gamma_rms_p1", node.gamma_rms)

    sideband_answer(site, band, vreg, result, figures)
    gate_answer(site, band, vreg, result, figures)
    dc_answer(site, band, vreg, figures)
    return figures


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    started = clock.time()
    answers(spice.environment())
    print(f"bench_seconds = {clock.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (isf.IsfError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
