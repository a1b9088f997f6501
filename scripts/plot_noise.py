#!/usr/bin/env python3
# Output noise spectra plot
"""Plot sink 0's and the source's noise from 1 Hz to 1 MHz at each corner: the macro's
transistors and the model over them, from the spectra.csv that the model bench leaves
in each corner's folder.

    plot_noise.py OUT.png DIR [DIR ...] [--title TEXT]
"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
PANELS = (("sink0", "Sink 0"), ("source", "Source"))
LIMIT_10K = 5.0


def progress(text):
    print(f"plot_noise: {text}", flush=True)


def read_spectra(folder):
    path = os.path.join(folder, "spectra.csv")
    if not os.path.isfile(path):
        raise ValueError(f"{path}: missing")
    with open(path, encoding="ascii") as handle:
        names = handle.readline().strip().split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or names[0] != "frequency":
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] <= 0):
        raise ValueError(f"{path}: a density is not a positive number")
    return {name: data[:, index] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description="Plot the macro's and the model's output noise.")
    parser.add_argument("out_png")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--title", default="Output noise")
    arguments = parser.parse_args()

    fig, axes = plt.subplots(1, 2, figsize=(8, 3.6), dpi=100, sharey=True)
    for folder in arguments.folders:
        corner = os.path.basename(os.path.normpath(folder))
        spectra = read_spectra(folder)
        colour = COLOURS.get(corner, "tab:gray")
        progress(f"{corner}: {len(spectra['frequency'])} frequencies from {folder}")
        for axis, (output, _) in zip(axes, PANELS):
            axis.loglog(spectra["frequency"], spectra[f"macro_{output}"] * 1e12, color=colour, lw=1.6,
                        label=f"{corner}, transistors")
            axis.loglog(spectra["frequency"], spectra[f"model_{output}"] * 1e12, color="black", lw=0.8,
                        ls="--", label="model" if folder == arguments.folders[0] else None)
    for axis, (_, name) in zip(axes, PANELS):
        axis.plot([1e4], [LIMIT_10K], marker="v", color="black", ls="none", label="10 kHz limit")
        axis.set_title(name, fontsize=10)
        axis.set_xlabel("Frequency (Hz)")
        axis.grid(True, which="major", alpha=0.4)
        axis.set_xlim(1, 1e6)
    axes[0].set_ylabel("Noise current (pA/rtHz)")
    axes[1].legend(fontsize=7, loc="upper right")
    fig.suptitle(arguments.title, fontsize=10)
    fig.tight_layout()
    fig.savefig(arguments.out_png)
    progress(f"wrote {arguments.out_png}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"plot_noise: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
