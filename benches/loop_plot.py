#!/usr/bin/env python3
# ==============================================================================
# loop_plot.py    lock transient and tuning curves of a loop run
# ==============================================================================

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                            # noqa: E402
import numpy as np                                         # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches.loop_umaring import RATIO                    # noqa: E402
from model import measure                                  # noqa: E402


def main(run, lock_png, tuning_png):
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
    figure.savefig(lock_png, dpi=90)

    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    for band, row in enumerate(data["curves"]):
        axes.plot(data["levels"], row / 1e6, "o-", markersize=3, label=f"band {band}")
    axes.axhspan(500, 1000, color="grey", alpha=0.15)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("clk_out (MHz)")
    axes.set_title(f"Tuning curves at the preset levels, trim 8, {corner} (schematic blocks, extracted ring)", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(tuning_png, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: loop_plot.py RUN_FOLDER LOCK_PNG TUNING_PNG")
    try:
        main(*sys.argv[1:])
    except measure.MeasureError as error:
        sys.exit(f"error: {error}")
