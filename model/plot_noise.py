# ==============================================================================
# plot_noise.py    output phase noise by source at the worst corner
# ==============================================================================

import argparse
import os
import sys
import zipfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import loop_noise

SOURCES = ("ring", "regulator", "resistor", "pump", "bias", "divider", "reference")
MODES   = (("trim", "trim on"), ("fallback", "fallback"))


def load(path):
    """Spectra of one noise bench run, as written to phase_noise.npz."""
    if os.path.isdir(path):
        path = os.path.join(path, "phase_noise.npz")
    try:
        with np.load(path) as data:
            run = {name: data[name] for name in data.files}
    except (OSError, ValueError, zipfile.BadZipFile) as error:
        raise loop_noise.NoiseError(f"{path}: unreadable spectra ({error})") from None

    needed = ["offsets", "corner"] + [f"{mode}_{name}" for mode, _ in MODES
                                      for name in SOURCES + ("total", "jitter")]
    missing = [name for name in needed if name not in run]
    if missing:
        raise loop_noise.NoiseError(f"{path}: no {', '.join(missing)}")
    for name in needed[2:]:
        if run[name].shape not in ((), run["offsets"].shape) or not np.all(np.isfinite(run[name])):
            raise loop_noise.NoiseError(f"{path}: {name} is not a finite spectrum on the offsets")
    return run


def worst(runs):
    """The run of largest jitter, trim on or fallback. Ties go to the first."""
    if not runs:
        raise loop_noise.NoiseError("no runs to choose from")
    score = [max(float(run["trim_jitter"]), float(run["fallback_jitter"])) for run in runs]
    return runs[min(range(len(runs)), key=lambda k: (-score[k], k))]


def plot(run, out):
    offsets = run["offsets"]
    figure, axes = plt.subplots(1, 2, figsize=(8.4, 3.6), sharey=True)
    for axis, (mode, label) in zip(axes, MODES):
        for name in SOURCES:
            style = "--" if name == "reference" else "-"
            axis.semilogx(offsets, run[f"{mode}_{name}"], style, linewidth=1, label=name)
        axis.semilogx(offsets, run[f"{mode}_total"], "k", linewidth=1.8, label="total")
        axis.set_title(f"{label}, {float(run[f'{mode}_jitter']) * 1e12:.2f} ps rms", fontsize=9)
        axis.set_xlabel("offset from 1 GHz (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("L(f) (dBc/Hz)")
    axes[1].legend(fontsize=7, loc="lower left")
    figure.suptitle(f"noise bench at {run['corner']}, estimate from simulated sensitivities "
                    "and device noise", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Output phase noise of the worst noise bench run.")
    parser.add_argument("runs", nargs="+", help="phase_noise.npz files or the folders that hold them")
    parser.add_argument("--out", default="doc/plots/phase_noise.png")
    arguments = parser.parse_args()
    try:
        plot(worst([load(path) for path in arguments.runs]), arguments.out)
    except loop_noise.NoiseError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
