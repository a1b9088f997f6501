#!/usr/bin/env python3
# Datasheet current curves

import argparse
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from simulation import SimError  # noqa: E402
from simulation.ngspice import check_log as check_ngspice_log  # noqa: E402
from simulation.tables import read_table  # noqa: E402

SINKS = ["out_sink0", "out_sink1", "out_sink2"]
SOURCE = "out_source"
OUTPUTS = SINKS + [SOURCE]
MIN_POINTS = 5
SINK_EDGE_V = 0.4
SOURCE_EDGE_V = 1.2

# Sweep files of the curves bench: scale column, other columns, range the scale must span
# (the pin sweeps end on the last 50 mV step below VDDA)
SWEEPS = {
    "temp": ("temp.dat", "temp_c", OUTPUTS, (-40.0, 105.0)),
    "supply": ("supply.dat", "vdda_v", OUTPUTS, (1.62, 1.98)),
    "sink0": ("compliance_sink0.dat", "pin_v", ["out_sink0"], (0.0, 1.6)),
    "sink1": ("compliance_sink1.dat", "pin_v", ["out_sink1"], (0.0, 1.6)),
    "sink2": ("compliance_sink2.dat", "pin_v", ["out_sink2"], (0.0, 1.6)),
    "source": ("compliance_source.dat", "pad_v", ["pin_v", SOURCE], (0.0, 1.6)),
}
EXTRACTED = re.compile(r"^\* invela_core, extracted by Magic$", re.M)
CORNER_COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}
OTHER_COLOURS = ["tab:purple", "tab:orange", "tab:brown", "tab:cyan", "tab:olive"]


class CurveError(Exception):
    pass


def progress(text):
    print(f"plot_curves: {text}", flush=True)


def read_sweep(path, scale, columns, span):
    """Read one sweep file: its columns by name, with the scale first and in order."""
    try:
        names, data = read_table(path, scale=scale, required=columns)
    except SimError as error:
        raise CurveError(str(error)) from None
    if len(data) < MIN_POINTS:
        raise CurveError(f"{path}: {len(data)} points, at least {MIN_POINTS} needed")
    values = {name: data[:, index] for index, name in enumerate(names)}
    steps = np.diff(values[scale])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise CurveError(f"{path}: {scale} does not run one way")
    low, high = sorted((values[scale][0], values[scale][-1]))
    tolerance = 1e-3 * max(1.0, abs(span[1]))
    if low > span[0] + tolerance or high < span[1] - tolerance:
        raise CurveError(f"{path}: {scale} runs from {low:g} to {high:g},"
                         f" not over {span[0]:g} to {span[1]:g}")
    for name in columns:
        if name.startswith("out_") and not np.all(np.abs(values[name]) < 1e-3):
            raise CurveError(f"{path}: {name} holds a current of 1 mA or more")
    return values


def find_run(folder):
    """The run folder holding the sweep files: FOLDER itself, or its one spec/curves/CORNER."""
    folder = Path(folder)
    if (folder / SWEEPS["temp"][0]).exists():
        return folder
    runs = sorted(path for path in folder.glob("spec/curves/*") if path.is_dir())
    if len(runs) == 1:
        return runs[0]
    if not runs:
        raise CurveError(f"{folder}: no {SWEEPS['temp'][0]} and no spec/curves/CORNER run folder")
    raise CurveError(f"{folder}: {len(runs)} run folders under spec/curves; name one")


def check_log(path):
    """Refuse a run whose ngspice log holds an error line, which voids it."""
    if not path.is_file():
        return
    try:
        check_ngspice_log(path.read_text(encoding="ascii", errors="replace"), path)
    except SimError as error:
        raise CurveError(str(error)) from None


def netlist_of(run):
    """Say whether a run simulated the extracted core or its schematic, from the cells signoff wrote."""
    path = Path(run) / "cells.spice"
    if not path.is_file():
        raise CurveError(f"{path}: missing, so the run's netlist is unknown")
    with open(path, encoding="ascii", errors="replace") as handle:
        return "extracted layout" if EXTRACTED.search(handle.read(4096)) else "schematic"


def one_netlist(kinds):
    """The one netlist of several runs; plots never mix them."""
    kinds = set(kinds)
    if len(kinds) != 1:
        raise CurveError(f"the runs mix netlists: {', '.join(sorted(kinds))}")
    return kinds.pop()


def read_corner(folder):
    """Read every sweep of one corner's run folder, after its run.log where there is one."""
    run = find_run(folder)
    progress(f"reading {run}")
    check_log(run / "run.log")
    sweeps = {}
    for key, (name, scale, columns, span) in SWEEPS.items():
        sweeps[key] = read_sweep(run / name, scale, columns, span)
    return run.name, netlist_of(run), sweeps


def corner_colour(corner, index):
    return CORNER_COLOURS.get(corner, OTHER_COLOURS[index % len(OTHER_COLOURS)])


def save_png(figure, path):
    """Save a figure as a 128-colour palette PNG, which keeps the file small."""
    figure.canvas.draw()
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(physical=True),
                             figure.canvas.buffer_rgba(), "raw", "RGBA", 0, 1)
    image.convert("RGB").quantize(colors=128).save(path, optimize=True)
    plt.close(figure)
    return os.path.getsize(path)


def style_legend(axis, corners, source_label="source"):
    handles = [Line2D([], [], color=corner_colour(corner, index), linewidth=2, label=corner)
               for index, corner in enumerate(corners)]
    handles += [Line2D([], [], color="0.3", linewidth=1.2, label="sinks"),
                Line2D([], [], color="0.3", linewidth=1.2, linestyle="--", label=source_label)]
    axis.legend(handles=handles, fontsize=8, framealpha=0.9)


def plot_temp_supply(corners, netlist, path):
    figure, (temp_axis, supply_axis) = plt.subplots(1, 2, figsize=(9, 4.2), dpi=100, sharey=True)
    for index, (corner, sweeps) in enumerate(corners.items()):
        colour = corner_colour(corner, index)
        for axis, key, scale in ((temp_axis, "temp", "temp_c"), (supply_axis, "supply", "vdda_v")):
            values = sweeps[key]
            for name in SINKS:
                axis.plot(values[scale], values[name] * 1e6, color=colour, linewidth=1.2)
            axis.plot(values[scale], values[SOURCE] * 1e6, color=colour, linewidth=1.2, linestyle="--")
    temp_axis.set_xlabel("temperature (C), at the corner's VDDA")
    supply_axis.set_xlabel("VDDA (V), at the corner's temperature")
    temp_axis.set_ylabel("output current (uA)")
    for axis in (temp_axis, supply_axis):
        axis.grid(True, linewidth=0.4, color="0.8")
    style_legend(temp_axis, list(corners))
    figure.suptitle(f"Output current against temperature and supply ({netlist})", fontsize=11)
    figure.tight_layout()
    return save_png(figure, path)


def plot_compliance(corners, netlist, path):
    figure, (sink_axis, source_axis) = plt.subplots(1, 2, figsize=(9, 4.2), dpi=100, sharey=True)
    top = 0.0
    for index, (corner, sweeps) in enumerate(corners.items()):
        colour = corner_colour(corner, index)
        for name in SINKS:
            values = sweeps[name[len("out_"):]]
            sink_axis.plot(values["pin_v"], values[name] * 1e6, color=colour, linewidth=1.2)
            top = max(top, np.max(values[name]))
        values = sweeps["source"]
        source_axis.plot(values["pad_v"], values[SOURCE] * 1e6, color=colour, linewidth=1.2, linestyle="--")
        top = max(top, np.max(values[SOURCE]))

    # shade the pin voltages outside the compliance range
    sink_axis.axvspan(0, SINK_EDGE_V, color="0.9")
    sink_axis.axvline(SINK_EDGE_V, color="black", linewidth=1.0, label=f"edge {SINK_EDGE_V:g} V")
    source_axis.axvspan(SOURCE_EDGE_V, 2.0, color="0.9")
    source_axis.axvline(SOURCE_EDGE_V, color="black", linewidth=1.0, label=f"edge {SOURCE_EDGE_V:g} V")
    sink_axis.set_xlim(0, 2.0)
    source_axis.set_xlim(0, 2.0)
    sink_axis.set_ylim(0, top * 1e6 * 1.12)
    sink_axis.set_xlabel("sink pin voltage (V)")
    source_axis.set_xlabel("source pad voltage (V), behind 500 ohm")
    sink_axis.set_ylabel("output current (uA)")
    sink_axis.set_title(f"sinks, compliant at {SINK_EDGE_V:g} V or more", fontsize=10)
    source_axis.set_title(f"source, compliant at {SOURCE_EDGE_V:g} V or less", fontsize=10)
    for axis in (sink_axis, source_axis):
        axis.grid(True, linewidth=0.4, color="0.8")
    style_legend(sink_axis, list(corners))
    figure.suptitle(f"Output current against pin voltage ({netlist})", fontsize=11)
    figure.tight_layout()
    return save_png(figure, path)


def edge_current(values, scale, name, edge):
    order = np.argsort(values[scale])
    return float(np.interp(edge, values[scale][order], values[name][order]))


def report(corner, sweeps):
    temp, supply = sweeps["temp"], sweeps["supply"]
    for name in ("out_sink0", SOURCE):
        short = name[len("out_"):]
        progress(f"{corner} {short}: {temp[name][0] * 1e6:.4f} uA at {temp['temp_c'][0]:g} C,"
                 f" {temp[name][-1] * 1e6:.4f} uA at {temp['temp_c'][-1]:g} C;"
                 f" {supply[name][0] * 1e6:.4f} uA at {supply['vdda_v'][0]:g} V,"
                 f" {supply[name][-1] * 1e6:.4f} uA at {supply['vdda_v'][-1]:g} V")
    sink = edge_current(sweeps["sink0"], "pin_v", "out_sink0", SINK_EDGE_V)
    source = edge_current(sweeps["source"], "pad_v", SOURCE, SOURCE_EDGE_V)
    progress(f"{corner} edges: sink0 {sink * 1e6:.4f} uA at {SINK_EDGE_V:g} V,"
             f" source {source * 1e6:.4f} uA at {SOURCE_EDGE_V:g} V on the pad")


def main():
    parser = argparse.ArgumentParser(description="Plot the curves bench's sweeps at several corners.")
    parser.add_argument("folders", nargs="+", metavar="FOLDER",
                        help="a run folder holding temp.dat and the other sweeps, or a 'signoff sim --out' folder")
    parser.add_argument("--corner", action="append", default=[],
                        help="corner name of each FOLDER in order (default: the run folder's name)")
    parser.add_argument("--out-dir", default="doc", help="folder for the PNGs (default: doc)")
    arguments = parser.parse_args()
    if arguments.corner and len(arguments.corner) != len(arguments.folders):
        parser.error(f"{len(arguments.corner)} --corner names for {len(arguments.folders)} folders")

    # read every corner, and refuse a corner named twice or a mix of netlists
    corners, netlists = {}, []
    try:
        for index, folder in enumerate(arguments.folders):
            name, netlist, sweeps = read_corner(folder)
            corner = arguments.corner[index] if arguments.corner else name
            if corner in corners:
                raise CurveError(f"corner {corner} named twice")
            corners[corner] = sweeps
            netlists.append(netlist)
            report(corner, sweeps)
        netlist = one_netlist(netlists)
    except CurveError as error:
        sys.exit(f"plot_curves: FAIL: {error}")
    progress(f"netlist: {netlist}")

    # draw both figures
    out = Path(arguments.out_dir)
    for name, draw in (("current_vs_temp_supply.png", plot_temp_supply), ("compliance.png", plot_compliance)):
        size = draw(corners, netlist, out / name)
        progress(f"wrote {out / name} ({size} bytes)")


if __name__ == "__main__":
    main()
