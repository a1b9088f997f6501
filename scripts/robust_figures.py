#!/usr/bin/env python3
# Robustness measurement helpers
"""Windows, edges and kicks of the robustness benches' transients.

The benches' wrdata files are read with the settling script's strict readers; every
helper here fails with SettleError where a window or an edge is not in the record.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wake_settle import BAND, PREFIX, SettleError, read_trace  # noqa: E402,F401


def crossings(time, values, level):
    """Every crossing of level, linearly interpolated: a list of (time, +1 rising or -1 falling)."""
    found = []
    above = values >= level
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        found.append((time[index] + fraction * (time[index + 1] - time[index]),
                      1 if above[index + 1] else -1))
    return found


def edges(time, values, name, min_span):
    """A logic or step signal's crossings of its mid-level; a flat signal fails."""
    low, high = np.min(values), np.max(values)
    if high - low < min_span:
        raise SettleError(f"{name} spans {low:.4g} to {high:.4g}, at least {min_span:g} needed")
    return crossings(time, values, (low + high) / 2)


def check_window(time, start, stop, what):
    if stop <= start:
        raise SettleError(f"{what}: empty window {start * 1e6:.4f} to {stop * 1e6:.4f} us")
    if start < time[0] or stop > time[-1]:
        raise SettleError(f"{what}: window {start * 1e6:.4f} to {stop * 1e6:.4f} us lies outside"
                          f" the record, {time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us")


def clip(time, values, start, stop):
    """The samples inside [start, stop] with both ends interpolated."""
    inside = (time > start) & (time < stop)
    times = np.concatenate([[start], time[inside], [stop]])
    return times, np.interp(times, time, values)


def mean(time, values, start, stop, what="mean"):
    """Time-weighted mean over [start, stop]."""
    check_window(time, start, stop, what)
    times, window = clip(time, values, start, stop)
    return np.trapezoid(window, times) / (stop - start)


def value_at(time, values, when, what="value"):
    if when < time[0] or when > time[-1]:
        raise SettleError(f"{what}: {when * 1e6:.4f} us lies outside the record")
    return float(np.interp(when, time, values))


def time_outside(times, relative, band):
    """Time that a piecewise-linear deviation spends beyond +-band."""
    total = 0.0
    for level, sign in ((band, 1), (-band, -1)):
        a, b = sign * relative[:-1], sign * relative[1:]
        edge = sign * level
        dt = np.diff(times)
        both = (a > edge) & (b > edge)
        total += np.sum(dt[both])
        one = (a > edge) != (b > edge)
        high = np.maximum(a[one], b[one])
        total += np.sum(dt[one] * (high - edge) / np.abs(b[one] - a[one]))
    return total


def kick(time, values, settled, start, stop, origin=None, band=BAND):
    """A transition's kick on one output between start and stop.

    Returns the signed peak deviation in %, the time outside the band in us, the time
    from origin (default start) to the last exit from the band in us (0 if never
    outside), the charge of the deviation from settled in fC and the deviation at
    stop in %.
    """
    check_window(time, start, stop, "kick")
    origin = start if origin is None else origin
    if settled == 0:
        raise SettleError("settled value is zero")
    times, window = clip(time, values, start, stop)
    relative = (window - settled) / abs(settled)
    peak = relative[np.argmax(np.abs(relative))]
    outside = np.flatnonzero(np.abs(relative) > band)
    if len(outside) == 0:
        last = 0.0
    elif outside[-1] == len(times) - 1:
        raise SettleError(f"still outside the {band * 100:g} % band at the window's end,"
                          f" {stop * 1e6:.4f} us")
    else:
        index = outside[-1]
        edge = np.copysign(band, relative[index])
        fraction = (relative[index] - edge) / (relative[index] - relative[index + 1])
        last = max(times[index] + fraction * (times[index + 1] - times[index]) - origin, 0.0)
    return {
        "peak_pct": peak * 100,
        "out_us": time_outside(times, relative, band) * 1e6,
        "last_us": last * 1e6,
        "charge_fc": charge_fc(time, values, settled, start, stop),
        "end_pct": relative[-1] * 100,
    }


def charge_fc(time, values, settled, start, stop):
    """The integral of the deviation from settled over [start, stop], in fC."""
    check_window(time, start, stop, "charge")
    times, window = clip(time, values, start, stop)
    return np.trapezoid(window - settled, times) * 1e15


def worst(figures, names):
    """The name and value of largest magnitude; an empty choice fails."""
    if not names:
        raise SettleError("nothing to pick a worst from")
    name = max(names, key=lambda key: abs(figures[key]))
    return name, figures[name]


def run_post(tool, trace, measure):
    """Read TRACE from the argument or $SIGNOFF_DIR and print its figures."""
    parser = argparse.ArgumentParser(description=f"Figures of the {trace.split('.')[0]} bench's wrdata file.")
    parser.add_argument("file", nargs="?", metavar="FILE", help=f"default: {trace} in $SIGNOFF_DIR")
    arguments = parser.parse_args()
    if arguments.file:
        path = arguments.file
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], trace)
    else:
        parser.error(f"give the {trace} file, or set SIGNOFF_DIR")
    try:
        figures = measure(path)
    except SettleError as error:
        sys.exit(f"{tool}: FAIL: {error}")
    for name, value in figures:
        if not np.isfinite(value):
            sys.exit(f"{tool}: FAIL: {name} is {value}")
        print(f"{name} = {value:.6g}")
