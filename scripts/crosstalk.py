#!/usr/bin/env python3
# Crosstalk between outputs
"""The other outputs' deviation when one sink's pin steps by 1 V, from crosstalk.dat.

Each edge of the driven pin is judged against the outputs' mean over the 0.5 us before
it: the peak deviation up to the next edge, and the deviation 50 ns and 1 us after the
edge's middle, each in % of that mean. The bypass must be open before the first edge.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from robust_figures import PREFIX, SettleError, edges, mean, read_trace, run_post, value_at, worst  # noqa: E402

MIN_STEP = 0.5
BASELINE = 0.5e-6
GUARD = 50e-9
AFTER = (("50ns", 50e-9), ("1us", 1e-6))


def progress(text):
    print(f"crosstalk: {text}", flush=True)


def measure(path):
    columns, outputs = read_trace(path, ("pin", "byp"))
    time = columns["time"]
    progress(f"{len(time)} rows to {time[-1] * 1e6:.3f} us, outputs {' '.join(outputs)}")

    # find the pin's two edges
    steps = edges(time, columns["pin"], "pin", MIN_STEP)
    if [sign for _, sign in steps] != [1, -1]:
        raise SettleError(f"pin must rise once and then fall once; it crosses its middle"
                          f" {len(steps)} times")
    step = columns["pin"].max() - columns["pin"].min()
    progress(f"pin steps by {step:.4g} V, rising at {steps[0][0] * 1e6:.4f} us,"
             f" falling at {steps[1][0] * 1e6:.4f} us")

    # bypass open before the first edge
    byp = columns["byp"]
    if value_at(time, byp, steps[0][0] - BASELINE) > max(byp) / 2 or max(byp) <= 0:
        raise SettleError("the bypass is not open before the first edge")

    figures = [("step_v", step)]
    picked = {}
    for index, (when, _) in enumerate(steps):
        edge = ("rise", "fall")[index]
        stop = steps[index + 1][0] - GUARD if index + 1 < len(steps) else time[-1]
        if stop < when + AFTER[-1][1]:
            raise SettleError(f"{edge}: the window ends {(stop - when) * 1e6:.3f} us after the edge,"
                              f" {AFTER[-1][1] * 1e6:g} us needed")
        for name in outputs:
            values = columns[name]
            settled = mean(time, values, when - BASELINE, when - GUARD, f"{edge} baseline")
            if settled == 0:
                raise SettleError(f"{name}: zero before the {edge}")
            window = (time >= when) & (time <= stop)
            deviation = (values[window] - settled) / abs(settled) * 100
            peak = deviation[abs(deviation).argmax()]
            label = f"{edge}_{name[len(PREFIX):]}"
            picked[f"{label}_peak_pct"] = peak
            for tag, delay in AFTER:
                picked[f"{label}_{tag}_pct"] = (value_at(time, values, when + delay) - settled) / abs(settled) * 100
            progress(f"{edge} {name}: peak {peak:+.4f} %, {picked[f'{label}_50ns_pct']:+.4f} % at 50 ns,"
                     f" {picked[f'{label}_1us_pct']:+.4f} % at 1 us")
    figures += list(picked.items())

    # worst over outputs and edges
    for tag in ("peak", "50ns", "1us"):
        name, value = worst(picked, [key for key in picked if key.endswith(f"_{tag}_pct")])
        progress(f"worst {tag}: {name}")
        figures.append((f"worst_{tag}_pct", abs(value)))
    return figures


def main():
    run_post("crosstalk", "crosstalk.dat", measure)


if __name__ == "__main__":
    main()
