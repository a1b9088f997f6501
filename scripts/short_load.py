#!/usr/bin/env python3
# One load shorted
"""The other outputs' change and the macro's VDDA current with one pin shorted, from short.dat.

Two macros run side by side: in a, sink 0's pin is shorted to 0 V; in b, the source's
pin to VDDA, both when `short` rises, with the bypass open. The bypass closes again
later, so that the filtered lines settle. Each output's change is in %: "open", its
mean over the microsecond before the bypass closes against its mean over the
microsecond before the short; "settled", its mean over the record's last microsecond
against its value with the bypass closed before it first opens, since opening the
bypass leaves a step of its own. Its peak is the largest deviation from the value
before the short, between the short and the bypass closing.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from robust_figures import PREFIX, SettleError, edges, mean, read_trace, run_post, worst  # noqa: E402

# case letter: figure prefix, shorted pin's column, its supply current's column
CASES = {"a": ("sink0_short", "pin_a_sink0", "idd_a"),
         "b": ("source_short", "pin_b_source", "idd_b")}
WINDOW = 1e-6
GUARD = 50e-9
MIN_AFTER = 2e-6
MIN_CLOSED = 0.1e-6
# a shorted pin must end within this of its target
PIN_TOLERANCE = 0.02


def progress(text):
    print(f"short_load: {text}", flush=True)


def measure(path):
    required = ("byp", "short", "vdda") + tuple(column for case in CASES.values() for column in case[1:])
    columns, outputs = read_trace(path, required)
    time = columns["time"]
    progress(f"{len(time)} rows to {time[-1] * 1e6:.3f} us, outputs {' '.join(outputs)}")

    # find the short
    found = edges(time, columns["short"], "short", 0.1)
    if [sign for _, sign in found] != [1]:
        raise SettleError(f"short must rise once; it crosses its middle {len(found)} times")
    start = found[0][0]
    progress(f"short at {start * 1e6:.4f} us")

    # the bypass must be open at the short and close once after it
    moves = edges(time, columns["byp"], "byp", 0.5)
    closing = [when for when, sign in moves if sign > 0 and when > start]
    opened = [when for when, sign in moves if sign < 0 and when < start - WINDOW - GUARD]
    if len(closing) != 1 or len(opened) != 1 or len(moves) != 2:
        raise SettleError("byp must fall once before the short and rise once after it")
    close = closing[0]
    for what, gap in (("the bypass closes", close - start), ("the record ends", time[-1] - close)):
        if gap < MIN_AFTER:
            raise SettleError(f"{what} {gap * 1e6:.3f} us after the"
                              f" {'short' if 'closes' in what else 'closing'}, {MIN_AFTER * 1e6:g} us needed")
    progress(f"bypass closes at {close * 1e6:.4f} us")
    before = (start - WINDOW - GUARD, start - GUARD)
    closed = (time[0], opened[0] - GUARD)
    if closed[1] - closed[0] < MIN_CLOSED:
        raise SettleError(f"the bypass opens {(opened[0] - time[0]) * 1e6:.3f} us into the record,"
                          f" {(MIN_CLOSED + GUARD) * 1e6:g} us needed to take the closed value")
    windows = (("open", (close - WINDOW - GUARD, close - GUARD)), ("settled", (time[-1] - WINDOW, time[-1])))
    during = windows[1][1]

    figures = []
    picked = {}
    for letter, (label, pin, supply) in CASES.items():
        # the pin must reach its short
        target = 0.0 if "sink" in pin else mean(time, columns["vdda"], *during, "vdda")
        level = mean(time, columns[pin], *during, pin)
        if abs(level - target) > PIN_TOLERANCE:
            raise SettleError(f"{pin} ends at {level:.4g} V, not shorted to {target:.4g} V")
        progress(f"{label}: {pin} at {level:.4g} V")

        # the macro's supply current
        for when, (low, high) in (("before", before),) + windows:
            current = mean(time, columns[supply], low, high, supply) * 1e6
            figures.append((f"{label}_idda_{when}_ua", current))
            progress(f"{label}: VDDA current {when} {current:.4f} uA")

        # the other outputs
        mine = [name for name in outputs if name.startswith(f"{PREFIX}{letter}_")]
        if not mine:
            raise SettleError(f"no {PREFIX}{letter}_* columns")
        for name in mine:
            output = name[len(PREFIX) + 2:]
            values = columns[name]
            settled = mean(time, values, *before, name)
            if settled == 0:
                raise SettleError(f"{name}: zero before the short")
            window = (time >= start) & (time <= close)
            deviation = (values[window] - settled) / abs(settled) * 100
            peak = deviation[np.argmax(np.abs(deviation))]
            figures.append((f"{label}_{output}_peak_pct", peak))
            for when, (low, high) in windows:
                reference = settled if when == "open" else mean(time, values, *closed, name)
                change = (mean(time, values, low, high, name) - reference) / abs(reference) * 100
                picked[f"{label}_{output}_{when}_pct"] = change
                figures.append((f"{label}_{output}_{when}_pct", change))
            progress(f"{label}: {output} peak {peak:+.4f} %, open {picked[f'{label}_{output}_open_pct']:+.4f} %,"
                     f" settled {picked[f'{label}_{output}_settled_pct']:+.4f} %")

    # worst over both cases
    for when, _ in windows:
        name, value = worst(picked, [key for key in picked if key.endswith(f"_{when}_pct")])
        progress(f"worst {when} change: {name}")
        figures.append((f"worst_{when}_pct", abs(value)))
    return figures


def main():
    run_post("short_load", "short.dat", measure)


if __name__ == "__main__":
    main()
