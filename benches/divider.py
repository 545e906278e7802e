#!/usr/bin/env python3
# ==============================================================================
# divider.py    count, delay and runt figures of the divider bench
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import decks, spice                                 # noqa: E402
from model.measure import MeasureError, crossings, read_wrdata   # noqa: E402

BENCHES  = pathlib.Path(__file__).resolve().parent
RUNS     = {"divider_top.txt": "top_", "divider_bottom.txt": "bottom_"}
KIT      = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2")
NETS     = ("p1", "clk", "half", "fb")
CONTROLS = ("v(reset)", "v(ndiv0)", "v(ndiv1)", "v(ndiv2)", "v(ndiv3)")
MODULI   = (4, 8)
SHORTEST = 4           # least fb high or low time, in input periods


def columns(prefix):
    return ("time",) + tuple(f"v({prefix}{net})" for net in NETS) + CONTROLS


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
        if start - merged[-1] > 1e-10:
            merged.append(start)
    ends = merged[1:] + [time[-1]]
    return [(start, end, modulus(table, vdd, start + 0.1e-9)) for start, end in zip(merged, ends)]


def cycle_index(input_rises, moments):
    """Position of each moment in input cycles, counted from the first input rise."""
    return np.interp(moments, input_rises, np.arange(input_rises.size, dtype=float))


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def miscount(input_rises, fb_rises, moduli):
    """Input cycles gained or lost over every fb period, against 2M at its start."""
    positions = cycle_index(input_rises, fb_rises)
    counts = np.round(np.diff(positions)).astype(int)
    expected = 2 * np.asarray(moduli[:-1])
    errors = int(np.sum(np.abs(counts - expected)))

    # fb that stops leaves a tail longer than one period at the last modulus
    tail = int(np.sum(input_rises > fb_rises[-1]))
    return errors + max(0, tail - 2 * moduli[-1])


def runts(input_rises, fb_rises, fb_falls):
    """fb cycles that are no whole modulus or hold a short high or low time."""
    count = 0
    for first, second in zip(fb_rises[:-1], fb_rises[1:]):
        falls = fb_falls[(fb_falls > first) & (fb_falls < second)]
        start, end = cycle_index(input_rises, [first, second])
        length = end - start
        whole = any(abs(length - 2 * m) < 0.5 for m in MODULI)
        if falls.size != 1 or not whole:
            count += 1
            continue
        high = cycle_index(input_rises, falls[0]) - start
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


def run_figures(table, vdd, prefix=""):
    """count_errors, clk_to_fb (s), runt_count and reset_error of one run."""
    for name in columns(prefix):
        if name not in table:
            raise MeasureError(f"column {name} is missing")
    time = table["time"]
    wave = {net: table[f"v({prefix}{net})"] for net in NETS}
    input_rises = edges(time, wave["p1"])
    if input_rises.size < 3:
        raise MeasureError("the input clock does not toggle")

    parts = segments(table, vdd)
    released = parts[0][0]
    if missing := set(MODULI) - {m for _, _, m in parts}:
        raise MeasureError(f"no stretch at M = {sorted(missing)}")
    if len(parts) < 3:
        raise MeasureError("the run holds no change back to the first modulus")

    fb_rises = edges(time, wave["fb"])
    fb_rises = fb_rises[fb_rises > released]
    if fb_rises.size == 0:
        raise MeasureError("fb never rises after reset")
    fb_falls = edges(time, wave["fb"], "fall")
    half_rises = edges(time, wave["half"])

    moduli = [modulus(table, vdd, rise) for rise in fb_rises]
    errors = miscount(input_rises, fb_rises, moduli)

    clocks_to_first = int(np.sum((half_rises > released) & (half_rises < fb_rises[0])))
    reset_error = abs(clocks_to_first - parts[0][2])
    runt_count = runts(input_rises, fb_rises, fb_falls[fb_falls > fb_rises[0]])
    delay = clock_to_fb(fb_rises, half_rises, edges(time, wave["clk"]))
    return errors, delay, runt_count, reset_error


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------

def figures(folder, vdd):
    total = {"count_errors": 0, "clk_to_fb_ps": 0.0, "runt_count": 0, "reset_error": 0}
    for name, prefix in RUNS.items():
        errors, delay, runt_count, reset_error = run_figures(read_wrdata(folder / name), vdd, prefix)
        total["count_errors"] += errors
        total["clk_to_fb_ps"] = max(total["clk_to_fb_ps"], delay * 1e12)
        total["runt_count"] += runt_count
        total["reset_error"] += reset_error
    return total


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The bottom and top chains are two decks, because each run would otherwise
# carry the other chain, and the idle ring, at every time step.
def main():
    try:
        corner = spice.environment()
        spice.run(corner, "divider_bottom", decks.body(BENCHES / "divider_bottom.sp", KIT))
        top = spice.run(corner, "divider_top", decks.body(BENCHES / "divider_top.sp", KIT))
        ring = spice.values(top, ["top_mhz"])
        values = figures(corner["dir"], corner["vdd"])
    except (spice.SimulationError, MeasureError) as error:
        print(f"divider.py: {error}", file=sys.stderr)
        return 1
    print(f"top_mhz = {ring['top_mhz']:.2f}")
    print(f"count_errors = {values['count_errors']}")
    print(f"clk_to_fb_ps = {values['clk_to_fb_ps']:.1f}")
    print(f"runt_count = {values['runt_count']}")
    print(f"reset_error = {values['reset_error']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
