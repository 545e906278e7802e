#!/usr/bin/env python3
# ==============================================================================
# c0_sweep.py    c0 against trim code, and the ISF known answers
# ==============================================================================

import argparse
import json
import math
import os
import pathlib
import sys
import time as clock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import corner, isf                                   # noqa: E402

TRIM_RESET    = 8
CODES         = (0, 15)
TARGET        = 1e9            # Hz, N = 16
VREG_RANGE    = (0.90, 1.30)   # V, search window for the target
VREG_STEPS    = 6
KIT_SETTINGS  = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
                 "set ngbehavior=hsa")


# ------------------------------------------------------------------------------
# Site and operating point
# ------------------------------------------------------------------------------

def site_from(folder, out, corner_name, temp, vdd):
    """A site dict like benches.spice.environment(), from a folder or SIGNOFF_* variables.

    The folder is one that a signoff run of the model bench leaves behind,
    holding header.spice and cells.spice. Without either, the corner's models
    are written from the limits file as the trim sweep does.
    """
    if folder:
        header = pathlib.Path(folder) / "header.spice"
        netlist = pathlib.Path(folder) / "cells.spice"
    else:
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header and not netlist:
            from benches import trim_sweep
            return trim_sweep.prepare(corner_name, pathlib.Path(out).resolve())
        if not header or not netlist:
            raise SystemExit("error: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set together")
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            raise SystemExit(f"error: {path}: no such file")
    out = pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    # Without ngbehavior=hsa the kit's models run the ring about 3.5 % fast,
    # so the run folder gets the settings that signoff gives its own runs.
    (out / ".spiceinit").write_text("\n".join(KIT_SETTINGS) + "\n")
    return dict(header=str(pathlib.Path(header).resolve()), netlist=str(pathlib.Path(netlist).resolve()),
                dir=out, vdd=vdd, corner=corner_name, temp=temp)


class OutOfReach(isf.IsfError):
    """The target frequency lies outside the vreg window."""


def vreg_for(site, band, code, target=TARGET, window=VREG_RANGE, steps=VREG_STEPS):
    """vreg that puts the ring alone on target, by secant steps on log frequency."""
    low, high = window
    points = []
    for vreg in (low, high):
        _, f0, _ = isf.prerun(site, band, vreg, code, f"vreg_{vreg:.4f}".replace(".", "p"), 24)
        points.append((vreg, f0))
    (_, f_low), (_, f_high) = points
    if not min(f_low, f_high) <= target <= max(f_low, f_high):
        raise OutOfReach(f"code {code} in band {band} runs at {f_low / 1e6:.1f} to {f_high / 1e6:.1f} MHz "
                           f"over vreg {low:.3f} to {high:.3f} V, which does not reach "
                           f"{target / 1e6:.1f} MHz")
    for _ in range(steps):
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if f2 == f1:
            break
        vreg = v2 + (math.log(target) - math.log(f2)) * (v2 - v1) / (math.log(f2) - math.log(f1))
        vreg = min(max(vreg, low), high)
        _, f0, _ = isf.prerun(site, band, vreg, code, f"vreg_{vreg:.4f}".replace(".", "p"), 24)
        points.append((vreg, f0))
        if abs(f0 / target - 1) < 2e-3:
            break
    return min(points, key=lambda point: abs(point[1] / target - 1))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def sweep(site, band, vreg, codes, method, search):
    seen = {}

    def c0_at(code):
        started = clock.time()
        if method == "dc":
            value = isf.dc_shift_c0(site, band, vreg, code)
        else:
            value = isf.extract(site, band, vreg, code).nodes["p1"].c0
        seen[code] = value
        print(f"c0_code{code} = {value:.6f}    ({clock.time() - started:.1f} s)", flush=True)
        return value

    if search:
        code, crossed, _ = corner.null_code(c0_at, *CODES)
    else:
        for code in codes:
            c0_at(code)
        code = min(seen, key=lambda key: (abs(seen[key]), key))
        signs = [seen[key] for key in sorted(seen)]
        crossed = any(a * b <= 0 for a, b in zip(signs, signs[1:]))
    print(f"null_code = {code}")
    print(f"null_crossed = {int(crossed)}")
    return dict(c0=seen, null_code=code, crossed=crossed)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def codes_from(text):
    low, _, high = text.partition("-")
    return list(range(int(low), int(high or low) + 1))


def main():
    parser = argparse.ArgumentParser(description="c0 against trim code of the ring alone")
    parser.add_argument("mode", choices=("sweep", "known"))
    parser.add_argument("out", help="run folder")
    parser.add_argument("--site", default=None, help="folder with header.spice and cells.spice")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--band", type=int, default=0)
    parser.add_argument("--vreg", type=float, default=None, help="default: 1 GHz at the reset code")
    parser.add_argument("--codes", default="0-15")
    parser.add_argument("--method", choices=("dc", "isf"), default="dc")
    parser.add_argument("--search", action="store_true", help="bisect on the sign of c0")
    parser.add_argument("--code", type=int, default=TRIM_RESET, help="code of the sideband and gate answers")
    args = parser.parse_args()

    site = site_from(args.site, args.out, args.corner, args.temp, args.vdd)
    vreg = args.vreg
    if vreg is None:
        vreg, f0 = vreg_for(site, args.band, TRIM_RESET)
        print(f"vreg = {vreg:.4f} V for {f0 / 1e6:.2f} MHz at code {TRIM_RESET}")
    print(f"corner = {args.corner}")
    print(f"band = {args.band}")
    if args.mode == "sweep":
        found = sweep(site, args.band, vreg, codes_from(args.codes), args.method, args.search)
    else:
        # imported here, because the bench imports this module for vreg_for
        from benches import isf_known
        found = isf_known.answers(site, args.band, vreg, args.code)
    found.update(corner=args.corner, band=args.band, vreg=vreg, method=args.method)
    with open(site["dir"] / f"c0_{args.mode}_{args.corner}.json", "w") as handle:
        json.dump(found, handle, indent=1, default=float)
    return 0


if __name__ == "__main__":
    sys.exit(main())
