#!/usr/bin/env python3
# Wake-up settling at several corners

import argparse
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from plot_curves import CurveError, netlist_of, one_netlist, save_png  # noqa: E402
from wake_settle import (BAND, PREFIX, SettleError, deviation, falling_crossing, match_outputs,  # noqa: E402
                         measure, read_settled, read_wake)

CORNERS = ["tt", "ss_cold", "ff_hot"]
SPAN_PCT = 5.0
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:purple", "tab:brown", "tab:cyan"]


def progress(text):
    print(f"plot_wake_corners: {text}", flush=True)


def read_corner(folder):
    """Read one corner's wake-up and settled values, and measure it where it settled."""
    wake_path, settled_path = folder / "wake.dat", folder / "settled.dat"
    columns, outputs = read_wake(wake_path)
    settled = read_settled(settled_path)
    match_outputs(outputs, settled, lambda text: None)
    try:
        figures = dict(measure(wake_path, settled_path))
    except SettleError as error:
        progress(f"{folder.name}: no wake-up time: {error}")
        figures = {}
    if "release_us" in figures:
        release = figures["release_us"] * 1e-6
    else:
        release = falling_crossing(columns["time"], columns["pd"], np.max(columns["pd"]) / 2)
    if release is None:
        raise SettleError(f"{wake_path}: no release: pd never falls through half its maximum")
    return columns, outputs, settled, figures, release


def draw(axis, corner, columns, outputs, settled, figures, release):
    after = (columns["time"] - release) * 1e6
    axis.axhspan(-BAND * 100, BAND * 100, color="0.88", label=f"+-{BAND * 100:g} % band")
    for index, name in enumerate(outputs):
        percent = deviation(columns[name], settled[name]) * 100
        axis.plot(after, np.clip(percent, -SPAN_PCT * 1.2, SPAN_PCT * 1.2), linewidth=1.1,
                  color=COLOURS[index % len(COLOURS)], label=name[len(PREFIX):])
    if "t_open_us" in figures:
        axis.axvline(figures["t_open_us"], color="tab:gray", linestyle="--", linewidth=1.0, label="opening")
    if "t_wake_us" in figures:
        axis.axvline(figures["t_wake_us"], color="black", linewidth=1.2, label="t_wake")
        text = f"{corner}: t_wake {figures['t_wake_us']:.2f} us, opening {figures['t_open_us']:.2f} us"
    else:
        text = f"{corner}: not settled"
    axis.text(0.99, 0.93, text, transform=axis.transAxes, ha="right", va="top", fontsize=9,
              bbox={"facecolor": "white", "edgecolor": "0.7", "alpha": 0.9})
    axis.set_ylim(-SPAN_PCT, SPAN_PCT)
    axis.set_ylabel("deviation (%)")
    axis.grid(True, linewidth=0.4, color="0.8")
    return after


def main():
    parser = argparse.ArgumentParser(description="Plot the wake-up of every output at several corners.")
    parser.add_argument("wake_folder", help="the wake bench's folder, holding CORNER/wake.dat and CORNER/settled.dat")
    parser.add_argument("out_png")
    parser.add_argument("--corners", nargs="+", default=CORNERS, help="corners, top to bottom (default: %(default)s)")
    parser.add_argument("--title", default="Wake-up at every corner",
                        help="title, followed by the netlist in parentheses (default: %(default)s)")
    arguments = parser.parse_args()

    # read every corner first, so that a missing or garbled one draws nothing
    runs, netlists = {}, []
    try:
        for corner in arguments.corners:
            folder = Path(arguments.wake_folder) / corner
            if not folder.is_dir():
                raise SettleError(f"{folder}: missing")
            progress(f"reading {folder}")
            netlists.append(netlist_of(folder))
            runs[corner] = read_corner(folder)
        netlist = one_netlist(netlists)
    except (SettleError, CurveError) as error:
        sys.exit(f"plot_wake_corners: FAIL: {error}")
    progress(f"netlist: {netlist}")

    # draw one panel a corner on a shared time axis
    figure, axes = plt.subplots(len(runs), 1, figsize=(9, 6), dpi=100, sharex=True, squeeze=False)
    start, stop = np.inf, -np.inf
    for axis, (corner, run) in zip(axes[:, 0], runs.items()):
        after = draw(axis, corner, *run)
        start, stop = min(start, after[0]), max(stop, after[-1])
    axes[0, 0].set_xlim(start, stop)
    axes[-1, 0].set_xlabel("time after release (us)")
    handles, labels = axes[0, 0].get_legend_handles_labels()
    axes[0, 0].legend(handles, labels, fontsize=8, loc="lower right", ncol=4, framealpha=0.9)
    figure.suptitle(f"{arguments.title} ({netlist})", fontsize=11)
    figure.tight_layout()
    size = save_png(figure, arguments.out_png)
    progress(f"wrote {arguments.out_png} ({size} bytes)")

    unsettled = [corner for corner, run in runs.items() if "t_wake_us" not in run[3]]
    if unsettled:
        sys.exit(f"plot_wake_corners: FAIL: no wake-up time at {', '.join(unsettled)}")


if __name__ == "__main__":
    main()
