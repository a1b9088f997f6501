#!/usr/bin/env python3
# Mismatch spread plot

import argparse
import csv
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from plot_curves import CurveError, netlist_of, one_netlist, save_png  # noqa: E402
from simulation import SimError  # noqa: E402
from simulation.ngspice import check_log, figures  # noqa: E402

OUTPUTS = ["sink0", "sink1", "sink2", "source"]
FIGURES = [f"dev_{name}_pct" for name in OUTPUTS]
LIMIT_PCT = 1.5

SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")


class MismatchError(Exception):
    pass


def progress(text):
    print(f"plot_mismatch: {text}", flush=True)


def read_log(path):
    """Read one sample's deviations, printed by ngspice as 'name = number', from its run.log."""
    if not path.is_file():
        raise MismatchError(f"{path}: missing")
    text = path.read_text(encoding="ascii", errors="replace")

    # read each deviation once, from a run without an ngspice error
    try:
        check_log(text, path)
        found = figures(text, FIGURES, path)
    except SimError as error:
        raise MismatchError(str(error)) from None
    total = sum(found.values())
    if abs(total) > 1e-4:
        raise MismatchError(f"{path}: the deviations from the mean of the four add up to {total:.3g} %, not 0")
    return found


def read_samples(folder, corner, count):
    """Read the deviations of samples 1 to count; a missing, extra or garbled sample fails."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MismatchError(f"{folder}: missing")
    numbers = set()
    for path in folder.iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if path.is_dir() and match and match["corner"] == corner:
            numbers.add(int(match["number"]))
    expected = set(range(1, count + 1))
    if numbers - expected:
        raise MismatchError(f"{folder}: samples beyond 1 to {count}: {sorted(numbers - expected)}")
    if expected - numbers:
        raise MismatchError(f"{folder}: missing samples {sorted(expected - numbers)} of 1 to {count}")
    progress(f"reading {count} samples in {folder}")
    samples = [folder / f"{corner}_sample_{number}" for number in range(1, count + 1)]
    rows = [read_log(sample / "run.log") for sample in samples]
    try:
        netlist = one_netlist(netlist_of(sample) for sample in samples)
    except CurveError as error:
        raise MismatchError(str(error)) from None
    deviations = {name: np.array([row[f"dev_{name}_pct"] for row in rows]) for name in OUTPUTS}
    return deviations, netlist


def read_values(path):
    """Sigmas that signoff wrote in values.csv, by output, or None without the file."""
    if not path.is_file():
        return None
    sigmas = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            name = row.get("row", "")
            if name.startswith("mismatch_"):
                sigmas[name[len("mismatch_"):]] = float(row["value"])
    return sigmas


def check_values(sigmas, recorded):
    """Compare the sigmas with signoff's own, where values.csv holds them."""
    if recorded is None:
        progress("no values.csv beside the samples; sigmas not compared")
        return
    for name, sigma in sigmas.items():
        if name not in recorded:
            raise MismatchError(f"values.csv has no row mismatch_{name}")
        if abs(recorded[name] - sigma) > 1e-6 * max(1.0, sigma):
            raise MismatchError(f"sigma of {name} is {sigma:.6f} %, values.csv says {recorded[name]:.6f} %")
        progress(f"{name}: sigma {sigma:.4f} % agrees with values.csv")


def plot(deviations, sigmas, corner, netlist, path):
    figure, axis = plt.subplots(figsize=(8, 4.5), dpi=100)
    jitter = np.random.default_rng(1)
    for index, name in enumerate(OUTPUTS):
        values = deviations[name]
        mean = np.mean(values)
        axis.add_patch(plt.Rectangle((index - 0.3, mean - sigmas[name]), 0.6, 2 * sigmas[name],
                                     color="tab:blue", alpha=0.18, linewidth=0))
        axis.scatter(index + jitter.uniform(-0.18, 0.18, len(values)), values, s=12, color="tab:blue", zorder=3)
        axis.text(index, LIMIT_PCT * 0.88, f"sigma {sigmas[name]:.3f} %", ha="center", fontsize=9)

    # mark the limit on sigma
    for sign in (-1, 1):
        axis.axhline(sign * LIMIT_PCT, color="tab:red", linestyle="--", linewidth=1.0,
                     label=f"limit on sigma, {LIMIT_PCT:g} %" if sign > 0 else None)
    axis.add_patch(plt.Rectangle((0, 0), 0, 0, color="tab:blue", alpha=0.18, label="mean +- sigma"))
    axis.set_xticks(range(len(OUTPUTS)), OUTPUTS)
    axis.set_xlim(-0.6, len(OUTPUTS) - 0.4)
    axis.set_ylim(-LIMIT_PCT * 1.3, LIMIT_PCT * 1.3)
    axis.set_ylabel("deviation from the mean of the four (%)")
    axis.grid(True, axis="y", linewidth=0.4, color="0.8")
    axis.legend(fontsize=8, loc="lower left", framealpha=0.9)
    count = len(deviations[OUTPUTS[0]])
    axis.set_title(f"Output mismatch, {count} samples at {corner} ({netlist})", fontsize=11)
    figure.tight_layout()
    return save_png(figure, path)


def main():
    parser = argparse.ArgumentParser(description="Plot the mismatch bench's samples with each output's sigma.")
    parser.add_argument("folder", help="the mismatch bench's folder, holding CORNER_sample_N/run.log")
    parser.add_argument("out_png")
    parser.add_argument("--corner", default="tt", help="corner of the samples (default: tt)")
    parser.add_argument("--samples", type=int, default=30, help="number of samples (default: 30)")
    arguments = parser.parse_args()

    # read every sample, then compare the sigmas with signoff's
    try:
        deviations, netlist = read_samples(arguments.folder, arguments.corner, arguments.samples)
        sigmas = {name: float(np.std(values, ddof=1)) for name, values in deviations.items()}
        for name in OUTPUTS:
            progress(f"{name}: mean {np.mean(deviations[name]):+.4f} %, sigma {sigmas[name]:.4f} %")
        check_values(sigmas, read_values(Path(arguments.folder).parent / "values.csv"))
    except MismatchError as error:
        sys.exit(f"plot_mismatch: FAIL: {error}")

    progress(f"netlist: {netlist}")
    size = plot(deviations, sigmas, arguments.corner, netlist, arguments.out_png)
    progress(f"wrote {arguments.out_png} ({size} bytes)")


if __name__ == "__main__":
    main()
