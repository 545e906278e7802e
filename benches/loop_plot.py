#!/usr/bin/env python3
# ==============================================================================
# loop_plot.py    lock transient of a loop run and tuning curves
# ==============================================================================

import argparse
import pathlib
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                            # noqa: E402
import numpy as np                                         # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches.blocks import SETTLE, point_file, settled_frequency  # noqa: E402
from benches.loop_umaring import RATIO                    # noqa: E402
from model import measure                                  # noqa: E402

BANDS  = 8
LEVELS = 3


# ------------------------------------------------------------------------------
# Tuning table of a run folder
# ------------------------------------------------------------------------------

def tuning_table(run):
    """Preset levels and the clk_out frequency of every band at each, from a run's tuning waveforms.

    The run is one that measures the whole table (the model bench). The
    levels come from its printed vpreset lines, the supply from its tuning
    deck, and each frequency from the waveform as the bench itself took it.
    """
    folder = pathlib.Path(run)
    try:
        log = (folder / "command.log").read_text()
        decks = [path.read_text() for path in sorted(folder.glob("tuning*.sp"))]
    except OSError as error:
        raise measure.MeasureError(f"{run}: no tuning run to plot ({error})") from None
    if not decks:
        raise measure.MeasureError(f"{run}: no tuning run to plot (no tuning deck)")

    levels = {}
    for level, value in re.findall(r"^vpreset_l(\d) = (\S+)$", log, re.M):
        if level in levels:
            raise measure.MeasureError(f"{run}: vpreset_l{level} printed twice")
        levels[level] = float(value)
    if sorted(levels) != [str(level) for level in range(LEVELS)]:
        raise measure.MeasureError(f"{run}: preset levels {sorted(levels)} printed, 0 to 2 needed")
    # the tuning runs are split over several decks, one supply line each
    supply = [re.findall(r"^Vdd\s+vdd\s+0\s+(\S+)\s*$", deck, re.M) for deck in decks]
    if any(len(lines) != 1 for lines in supply) or len({lines[0] for lines in supply}) != 1:
        raise measure.MeasureError(f"{run}: supply lines {supply} in the tuning decks, one value expected")
    vdd = float(supply[0][0])

    table = np.zeros((BANDS, LEVELS))
    for band in range(BANDS):
        for level in range(LEVELS):
            path = folder / point_file(band, level)
            try:
                data = measure.read_wrdata(path)
            except OSError as error:
                raise measure.MeasureError(f"{run}: no tuning point ({error})") from None
            table[band, level] = settled_frequency(data["time"], data["v(clk_out)"], vdd / 2, SETTLE)
    return np.array([levels[str(level)] for level in range(LEVELS)]), table


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def lock_plot(run, png):
    try:
        data = np.load(pathlib.Path(run) / "loop.npz")
        corner, label = str(data["corner"]), str(data["run"])
        edges, errors = measure.phase_error(data["ref_edges"], data["fb_edges"])
    except (OSError, KeyError, ValueError) as error:
        raise measure.MeasureError(f"{run}: no loop run to plot ({error})") from None

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(data["vctrl_time"] * 1e6, data["vctrl"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(f"umaring lock, N = {RATIO}, {corner}, {label}", fontsize=9)
    lower.plot(edges * 1e6, errors * 1e12, ".", markersize=2)
    lower.axhline(150, color="grey", linewidth=0.5)
    lower.axhline(-150, color="grey", linewidth=0.5)
    lower.set_ylim(-2000, 2000)
    lower.set_ylabel("t_fb − t_ref (ps)")
    lower.set_xlabel("time (µs)")
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def tuning_plot(run, png):
    levels, table = tuning_table(run)
    corner = pathlib.Path(run).resolve().name
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for band, row in enumerate(table):
        axes.plot(levels, row / 1e6, "o-", markersize=3, label=f"band {band}")
    axes.axhspan(500, 1000, color="grey", alpha=0.15)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk_out (MHz)")
    axes.set_title(f"Tuning curves at the preset levels, trim 8, {corner}, model bench "
                   "(schematic blocks, extracted ring)", fontsize=8)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


def main(argv):
    parser = argparse.ArgumentParser(description="lock transient and tuning curves")
    parser.add_argument("--lock", nargs=2, metavar=("LOOP_RUN", "PNG"),
                        help="settling run of a loop bench folder")
    parser.add_argument("--tuning", nargs=2, metavar=("MODEL_RUN", "PNG"),
                        help="tuning table of a model bench folder")
    options = parser.parse_args(argv)
    if not (options.lock or options.tuning):
        parser.error("nothing to plot: give --lock, --tuning or both")
    if options.lock:
        lock_plot(*options.lock)
    if options.tuning:
        tuning_plot(*options.tuning)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        sys.exit(f"error: {error}")
