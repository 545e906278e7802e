#!/usr/bin/env python3
# ==============================================================================
# divider.py    count, delay and runt figures of the divider bench
# ==============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model.measure import MeasureError, crossings, read_wrdata   # noqa: E402

RUNS     = ("divider_1500mhz.txt", "divider_450mhz.txt")
COLUMNS  = ("time", "v(p1)", "v(clk_out)", "v(half)", "v(fb)", "v(reset)",
            "v(ndiv0)", "v(ndiv1)", "v(ndiv2)", "v(ndiv3)")
MODULI   = (4, 8)
CYCLES   = 64          # reference cycles in a count window
SETTLE   = 2           # fb cycles left out after reset or a modulus change
SHORTEST = 4           # least fb high or low time, in input periods


# ------------------------------------------------------------------------------
# Waveform helpers
# ------------------------------------------------------------------------------

def edges(time, values, edge="rise"):
    """Mid-swing crossings. A net that never swings by 0.5 V has none."""
    low, high = float(np.min(values)), float(np.max(values))
    if high - low < 0.5:
        return np.array([])
    return crossings(time, values, (low + high) / 2, edge)


def modulus(table, vdd, moment):
    """M read from the ndiv pins; the code 0 stands for 8, as the counter decodes it."""
    code = sum(int(np.interp(moment, table["time"], table[f"v(ndiv{bit})"]) > vdd / 2) << bit
               for bit in range(4))
    return code % 8 or 8


def segments(table, vdd):
    """(start, end, M) of each stretch of constant modulus after reset falls."""
    time = table["time"]
    released = crossings(time, table["v(reset)"], vdd / 2, "fall")
    if released.size == 0:
        raise MeasureError("reset never falls")
    starts = [released[0]]
    for bit in range(4):
        for edge in ("rise", "fall"):
            pin = table[f"v(ndiv{bit})"]
            starts += [t for t in crossings(time, pin, vdd / 2, edge) if t > released[0]]
    starts = sorted(starts)
    merged = [starts[0]]
    for start in starts[1:]:
        if start - merged[-1] > 1e-9:
            merged.append(start)
    ends = merged[1:] + [time[-1]]
    return [(start, end, modulus(table, vdd, start + 0.5e-9)) for start, end in zip(merged, ends)]


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def miscount(fb_rises, anchor, period, m):
    """Edges missing or extra in a window of 64 reference cycles, plus input cycles lost or gained in it."""
    start = anchor - m * period
    inside = fb_rises[(fb_rises >= start) & (fb_rises < start + CYCLES * 2 * m * period)]
    cycles = np.round(np.diff(inside) / period)
    return abs(inside.size - CYCLES) + int(np.sum(np.abs(cycles - 2 * m)))


def runts(fb_rises, fb_falls, period):
    """fb cycles after the first rise that are no whole modulus or hold a short high or low time."""
    count = 0
    for first, second in zip(fb_rises[:-1], fb_rises[1:]):
        falls = fb_falls[(fb_falls > first) & (fb_falls < second)]
        length = (second - first) / period
        whole = any(abs(length - 2 * m) < 0.5 for m in MODULI)
        if falls.size != 1 or not whole:
            count += 1
            continue
        high = (falls[0] - first) / period
        if min(high, length - high) < SHORTEST - 0.5:
            count += 1
    return count


def clock_to_fb(fb_rises, half_rises, clock_rises):
    """Largest delay from the clk_out edge that starts each fb rise, through half, to fb."""
    delays = []
    for rise in fb_rises:
        halves = half_rises[half_rises < rise]
        if halves.size == 0:
            continue
        clocks = clock_rises[clock_rises < halves[-1]]
        if clocks.size:
            delays.append(rise - clocks[-1])
    if not delays:
        raise MeasureError("no fb rise follows a clk_out and half rise")
    return max(delays)


def run_figures(table, vdd):
    """count_errors, clk_to_fb (s), runt_count and reset_error of one run."""
    for name in COLUMNS:
        if name not in table:
            raise MeasureError(f"column {name} is missing")
    time = table["time"]
    input_rises = edges(time, table["v(p1)"])
    if input_rises.size < 3:
        raise MeasureError("the input clock does not toggle")
    period = float(np.median(np.diff(input_rises)))

    parts = segments(table, vdd)
    released = parts[0][0]
    fb_rises = edges(time, table["v(fb)"])
    fb_rises = fb_rises[fb_rises > released]
    fb_falls = edges(time, table["v(fb)"], "fall")
    half_rises = edges(time, table["v(half)"])
    if fb_rises.size == 0:
        raise MeasureError("fb never rises after reset")

    errors, counted = 0, set()
    for start, end, m in parts:
        if m in counted:
            continue
        counted.add(m)
        after = fb_rises[fb_rises > start]
        if after.size <= SETTLE:
            errors += CYCLES
        else:
            errors += miscount(fb_rises, after[SETTLE], period, m)
    if missing := set(MODULI) - counted:
        raise MeasureError(f"no stretch at M = {sorted(missing)}")

    clocks_to_first = int(np.sum((half_rises > released) & (half_rises < fb_rises[0])))
    reset_error = abs(clocks_to_first - parts[0][2])
    runt_count = runts(fb_rises, fb_falls[fb_falls > fb_rises[0]], period)
    delay = clock_to_fb(fb_rises, half_rises, edges(time, table["v(clk_out)"]))
    return errors, delay, runt_count, reset_error


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def figures(folder, vdd):
    total = {"count_errors": 0, "clk_to_fb_ps": 0.0, "runt_count": 0, "reset_error": 0}
    for name in RUNS:
        errors, delay, runt_count, reset_error = run_figures(read_wrdata(folder / name), vdd)
        total["count_errors"] += errors
        total["clk_to_fb_ps"] = max(total["clk_to_fb_ps"], delay * 1e12)
        total["runt_count"] += runt_count
        total["reset_error"] += reset_error
    return total


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("divider.py: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    try:
        values = figures(folder, vdd)
    except MeasureError as error:
        print(f"divider.py: {error}", file=sys.stderr)
        return 1
    print(f"count_errors = {values['count_errors']}")
    print(f"clk_to_fb_ps = {values['clk_to_fb_ps']:.1f}")
    print(f"runt_count = {values['runt_count']}")
    print(f"reset_error = {values['reset_error']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
