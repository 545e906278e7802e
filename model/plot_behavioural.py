# ==============================================================================
# plot_behavioural.py    lock and phase-step plots of behavioural runs
# ==============================================================================

import argparse
import csv
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import loop, measure


def load(folder):
    """Settings and series of a run folder written by run_behavioural.py."""
    try:
        with open(os.path.join(folder, "run.json")) as handle:
            run = json.load(handle)
        with open(os.path.join(folder, "series.csv")) as handle:
            rows = list(csv.reader(handle))[1:]
        series = np.array(rows, dtype=float)
    except (OSError, ValueError, json.JSONDecodeError) as error:
        raise measure.MeasureError(f"{folder}: unreadable run ({error})") from None
    if series.ndim != 2 or series.shape[1] != 3 or len(series) < 32:
        raise measure.MeasureError(f"{folder}: series.csv is not a run's series")
    return run, series


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_lock(folder, path):
    run, series = load(folder)
    times, errors, vctrl = series.T * [[1e6], [1e12], [1.0]]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(times, vctrl, color="tab:blue", linewidth=1)
    top.set_ylabel("vctrl (V)")
    bottom.plot(times, errors, ".", color="tab:red", markersize=2)
    bottom.set_ylabel("fb − ref (ps)")
    bottom.set_xlabel("time (µs)")
    for axis in (top, bottom):
        axis.axvline(run["step_time"] * 1e6, color="gray", linestyle=":", linewidth=1)
        axis.grid(True, alpha=0.3)
    top.set_title(f"Behavioural loop (model), N = {run['n']}, Icp = {run['icp'] * 1e6:.2f} µA, "
                  f"vctrl from {run['vstart']:.3f} V", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_step(folders, path, cycles=40):
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for folder, marker in zip(folders, "os^d"):
        run, series = load(folder)
        times, errors, _ = series.T
        elapsed, remaining = measure.remaining_error(times, errors, run["step_time"], run["step"])
        axis.plot(elapsed[:cycles] * 1e9, remaining[:cycles], marker, fillstyle="none",
                  label=f"behavioural, N = {run['n']}")

    # equations with the parts of the first run
    run, _ = load(folders[0])
    r, c1, c2 = run["filter_rc"]
    equations = loop.Loop(r=r, c1=c1, c2=c2, icp=run["icp"], kvco=run["kvco"], n=run["n"],
                          f_reg=run["f_reg"])
    elapsed, remaining = loop.step_remaining(equations, cycles)
    axis.plot(elapsed * 1e9, remaining, "-", color="black", linewidth=1, label="loop equations")

    for level in (0.5, 0.1):
        axis.axhline(level, color="gray", linestyle=":", linewidth=1)
    axis.set_xlabel("time after the step (ns)")
    axis.set_ylabel("remaining share of the step")
    axis.set_title("Phase-step response (model)")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots of behavioural loop runs")
    parser.add_argument("folders", nargs="+", help="run folders, the lock plot uses the first")
    parser.add_argument("--lock", required=True, help="lock plot (PNG)")
    parser.add_argument("--step", required=True, help="step plot (PNG)")
    options = parser.parse_args(argv)
    try:
        plot_lock(options.folders[0], options.lock)
        plot_step(options.folders, options.step)
    except (measure.MeasureError, loop.LoopError) as error:
        print(f"plot_behavioural: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
