#!/usr/bin/env python3
# ==============================================================================
# trim_sweep.py    c0 and detector null against trim code
# ==============================================================================

import argparse
import os
import pathlib
import sys
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import duty, spice                            # noqa: E402
from model import measure, trim_search                     # noqa: E402

ROOT     = pathlib.Path(__file__).resolve().parent.parent
LIMITS   = ROOT / "signoff" / "umaring.limits.toml"
CELLS    = ("bias", "regulator", "ring", "level_restore", "divide_by_two", "duty_detector")
INJECT   = 4e-6        # A into p1, each direction
NODE_CAP = 100e-15     # F, estimate of p1 at band 0
START    = 10e-9       # ring settles before counting
STOP     = 40e-9
RESCAP   = {"high": "high", "low": "low", None: "typical"}
PARAMS   = {"high": "high", "low": "low", None: "nom"}


class SweepError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

def corner_row(name):
    rows = tomllib.loads(LIMITS.read_text()).get("corner", [])
    for row in rows:
        if row.get("name") == name:
            return row
    raise SweepError(f"corner {name!r} is not in {LIMITS.name}")


def header_text(row):
    library = pathlib.Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined")
    process, res, cap = row["process"], row.get("res"), row.get("cap")
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {library}/continuous/parameters_fet_{process}.spice",
             f".include {library}/continuous/parameters_res_{PARAMS[res]}.spice",
             f".include {library}/continuous/parameters_cap_{PARAMS[cap]}.spice"]
    lines += [f".include {library}/continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    rescap = f"res_{RESCAP[res]}__cap_{RESCAP[cap]}"
    lines += [f".include {library}/corners/{process}.spice",
              f".include {library}/corners/{process}/specialized_cells.spice",
              f".include {library}/rescap/{rescap}.spice",
              f".include {library}/rescap/{rescap}__lin.spice",
              ".option method=trap", f".temp {row['temp']}", f".param vdd={row['vdd']}"]
    return "\n".join(lines) + "\n"


def prepare(name, folder, ring=None):
    row = corner_row(name)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text(header_text(row))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    paths = [ring if cell == "ring" and ring else ROOT / "cells" / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in paths if not pathlib.Path(path).is_file()]
    if missing:
        raise SweepError("netlist not found: " + ", ".join(missing))
    netlist.write_text("\n".join(pathlib.Path(path).read_text() for path in paths))
    return {"header": str(header), "netlist": str(netlist), "dir": folder, "corner": name,
            "vdd": float(row["vdd"]), "temp": float(row["temp"])}


# ------------------------------------------------------------------------------
# One code
# ------------------------------------------------------------------------------

def injected(corner, band, code, vctrl, current):
    """Waveforms of one run with a DC current into p1."""
    body = duty.deck(corner, band, code, vctrl, STOP, detector=False)
    body = body.replace(".control", f"Iinject    0 p1  dc {current:.4g}\n.control", 1)
    waves = corner["dir"] / "waves.dat"
    if waves.exists():
        waves.unlink()
    spice.run(corner, f"c0_{code:02d}_{'up' if current > 0 else 'down'}", body)
    return duty.read_waves(waves)


def read_code(corner, band, vctrl, code):
    """Frequency, c0 by DC injection, and the detector's balance at one code."""
    readings = {}
    for sign in (1, -1):
        time, p1, vreg, _, copy = injected(corner, band, code, vctrl, sign * INJECT)
        late = time >= START
        top = float(np.mean(vreg[late]))
        readings[sign] = (duty.frequency(time[late], p1[late], top / 2, START),
                          duty.balance(time[late], p1[late], copy[late], top),
                          top)
    (f_up, share_up, top), (f_down, share_down, _) = readings[1], readings[-1]
    frequency = (f_up + f_down) / 2
    return {"code": code, "mhz": frequency / 1e6,
            "shift": (f_up - f_down) / frequency,
            "c0": c0_estimate(f_up, f_down, INJECT, top),
            "balance": (share_up + share_down) / 2}


def c0_estimate(f_up, f_down, current, swing):
    """c0 from the frequency shift, delta_omega = c0 I / (2 qmax).

    qmax is the estimated node capacitance times the swing, so the figure
    places the null and ranks codes rather than giving c0 exactly.
    """
    if current <= 0 or swing <= 0:
        raise SweepError("injection and swing must be positive")
    qmax = NODE_CAP * swing
    return 2 * qmax * np.pi * (f_up - f_down) / current


def null(codes, values):
    """Code at which values first change sign, interpolated, or None."""
    pairs = list(zip(codes, values))
    for (code_a, value_a), (code_b, value_b) in zip(pairs, pairs[1:]):
        if value_a == 0:
            return float(code_a)
        if (value_a < 0) != (value_b < 0):
            return code_a + (code_b - code_a) * value_a / (value_a - value_b)
    return None


def main():
    parser = argparse.ArgumentParser(description="c0 and detector null against trim code")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--band", type=int, choices=range(8), help="hold this band and tune vctrl only")
    parser.add_argument("--ring", type=pathlib.Path, help="ring netlist in place of cells/ring.spice")
    arguments = parser.parse_args()
    try:
        corner = prepare(arguments.corner, arguments.out, arguments.ring)
        band, vctrl, found = duty.tune(corner, arguments.band)
        print(f"ring netlist: {arguments.ring or 'cells/ring.spice'}")
        print(f"{arguments.corner}: band {band}, vctrl {vctrl:.4f} V, {found / 1e6:.1f} MHz at code "
              f"{trim_search.RESET_CODE}")
        rows = [read_code(corner, band, vctrl, code) for code in trim_search.CODES]
    except (spice.SimulationError, measure.MeasureError, duty.BenchError, SweepError) as error:
        print(f"trim sweep failed: {error}", file=sys.stderr)
        return 1

    print(f"{'code':>4} {'MHz':>8} {'shift %':>9} {'c0':>8} {'balance %':>10}")
    for row in rows:
        print(f"{row['code']:>4} {row['mhz']:>8.1f} {100 * row['shift']:>9.4f} {row['c0']:>8.4f} {row['balance']:>10.2f}")
    codes = [row["code"] for row in rows]
    c0_null = null(codes, [row["c0"] for row in rows])
    detector_null = null(codes, [row["balance"] - 50 for row in rows])
    print(f"c0_null = {c0_null if c0_null is not None else 'none'}")
    print(f"detector_null = {detector_null if detector_null is not None else 'none'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
