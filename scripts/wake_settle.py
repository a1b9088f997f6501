#!/usr/bin/env python3
# Wake-up settling time

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from simulation import SimError  # noqa: E402
from simulation.tables import read_table  # noqa: E402

BAND = 0.01
MIN_ROWS = 10
PREFIX = "out_"

# The settling scripts' failures are the shared reader's
SettleError = SimError


def progress(text):
    print(f"wake_settle: {text}", flush=True)


def read_trace(path, required):
    """Read a transient's wrdata file: its columns by name and its output columns."""
    names, data = read_table(path, required=("time",) + tuple(required))
    if len(data) < MIN_ROWS:
        raise SettleError(f"{path}: {len(data)} rows, at least {MIN_ROWS} needed")
    outputs = [name for name in names if name.startswith(PREFIX)]
    if not outputs:
        raise SettleError(f"{path}: no {PREFIX}* columns")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    return columns, outputs


def read_wake(path):
    return read_trace(path, ("pd", "byp"))


def read_settled(path):
    names, data = read_table(path)
    if len(data) != 1:
        raise SettleError(f"{path}: {len(data)} rows, one operating point expected")

    # skip the op plot's scale in the first column
    settled = {name: data[0, index] for index, name in enumerate(names)
               if index > 0 and name.startswith(PREFIX)}
    if not settled:
        raise SettleError(f"{path}: no {PREFIX}* columns")
    return settled


def falling_crossing(time, values, level, after=-math.inf):
    """First time after `after` at which values fall through level, linearly interpolated."""
    above = values[:-1] >= level
    below = values[1:] < level
    for index in np.flatnonzero(above & below):
        fraction = (values[index] - level) / (values[index] - values[index + 1])
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        if crossing > after:
            return crossing
    return None


def read_files(trace_path, settled_path, required, report):
    """Read a transient and its settled values, which must name the same outputs."""
    report(f"reading {trace_path}")
    columns, outputs = read_trace(trace_path, required)
    time = columns["time"]
    report(f"{len(time)} rows from {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us,"
           f" outputs {' '.join(outputs)}")
    report(f"reading {settled_path}")
    settled = read_settled(settled_path)
    match_outputs(outputs, settled, report)
    return columns, outputs, settled


def match_outputs(outputs, settled, report):
    """Check that the transient and the settled values name the same nonzero outputs."""
    only_trace = sorted(set(outputs) - set(settled))
    only_settled = sorted(set(settled) - set(outputs))
    if only_trace or only_settled:
        raise SettleError("the files name different outputs:"
                          f" only in the transient {only_trace or 'none'},"
                          f" only in the settled values {only_settled or 'none'}")
    zero = [name for name in outputs if settled[name] == 0]
    if zero:
        raise SettleError(f"settled value is zero for {', '.join(zero)}")
    for name in outputs:
        report(f"settled {name} {settled[name]:.6e} A")


def deviation(values, settled):
    return (values - settled) / abs(settled)


def last_exit(time, values, settled):
    """Last time the waveform leaves the band around settled, or None if it never is outside."""
    relative = deviation(values, settled)
    outside = np.flatnonzero(np.abs(relative) > BAND)
    if len(outside) == 0:
        return None
    index = outside[-1]
    edge = math.copysign(BAND, relative[index])
    fraction = (relative[index] - edge) / (relative[index] - relative[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def wake_times(columns, outputs, settled, report=progress):
    """Release, opening and each output's last exit from the band, in seconds."""
    time = columns["time"]

    # find the release and the opening
    pd_high = np.max(columns["pd"])
    release = falling_crossing(time, columns["pd"], pd_high / 2) if pd_high > 0 else None
    if release is None:
        raise SettleError("no release: pd never falls through half its maximum")
    report(f"release at {release * 1e6:.4f} us (pd falls through {pd_high / 2:.4g} V)")
    byp_high = np.max(columns["byp"])
    opening = falling_crossing(time, columns["byp"], byp_high / 2, release) if byp_high > 0 else None
    if opening is None:
        raise SettleError("no opening: byp never falls through half its maximum after the release")
    report(f"opening at {opening * 1e6:.4f} us (byp falls through {byp_high / 2:.4g} V)")

    # judge the last samples against the operating point, because an error left at the
    # opening decays with the filter's time constant, far beyond the record
    misses = []
    for name in outputs:
        error = abs(deviation(columns[name][-1:], settled[name])[0])
        report(f"{name} last sample {error * 100:.3f} % from settled")
        if error > BAND:
            misses.append(f"{name} ends {error * 100:.2f} % from its settled value")
    if misses:
        raise SettleError(f"not settled within the record (band {BAND * 100:g} %): " + "; ".join(misses))

    # find each last exit from the band
    exits = {}
    for name in outputs:
        leaves = last_exit(time, columns[name], settled[name])
        if leaves is None or leaves < release:
            report(f"{name} inside the band from the release on")
            leaves = release
        exits[name] = leaves
        report(f"{name} last leaves the band at {leaves * 1e6:.4f} us")
    return release, opening, exits


def measure(wake_path, settled_path):
    """Return the figures in microseconds, in print order."""
    columns, outputs, settled = read_files(wake_path, settled_path, ("pd", "byp"), progress)
    release, opening, exits = wake_times(columns, outputs, settled)
    worst = max(outputs, key=lambda name: exits[name])
    wake = max(opening, exits[worst])
    progress(f"wake-up set by {'the opening' if opening >= exits[worst] else worst}")

    figures = [("release_us", release * 1e6), ("opening_us", opening * 1e6)]
    figures += [(f"exit_{name[len(PREFIX):]}_us", exits[name] * 1e6) for name in outputs]
    figures.append(("t_open_us", (opening - release) * 1e6))
    figures += [(f"t_{name[len(PREFIX):]}_us", (exits[name] - release) * 1e6) for name in outputs]
    figures.append(("t_wake_us", (wake - release) * 1e6))
    return figures


def run_command(tool, trace, what, measure_files):
    """Read TRACE and settled.dat from the arguments or $SIGNOFF_DIR, print the figures."""
    parser = argparse.ArgumentParser(description=f"{what} from the {trace.split('.')[0]} bench's wrdata files.")
    upper = trace.split(".")[0].upper()
    parser.add_argument("files", nargs="*", metavar="FILE",
                        help=f"{upper}_DAT SETTLED_DAT (default: {trace} and settled.dat in $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if len(arguments.files) == 2:
        trace_path, settled_path = arguments.files
    elif not arguments.files and os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
        trace_path = os.path.join(folder, trace)
        settled_path = os.path.join(folder, "settled.dat")
    else:
        parser.error(f"give {upper}_DAT SETTLED_DAT, or set SIGNOFF_DIR")

    try:
        figures = measure_files(trace_path, settled_path)
    except SettleError as error:
        sys.exit(f"{tool}: FAIL: {error}")
    for name, value in figures:
        print(f"{name} = {value:.4f}")


def main():
    run_command("wake_settle", "wake.dat", "Wake-up time", measure)


if __name__ == "__main__":
    main()
