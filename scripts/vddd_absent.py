#!/usr/bin/env python3
# VDDD absent
"""The macro's state and supply currents with VDDD at 0 V and VDDA up, from vddd.dat.

Macro a runs with both supplies and loses VDDD; macro b gets VDDA and never VDDD. Each
state is the mean over the record's last microsecond. a's outputs are compared with
their mean over the microsecond before VDDD falls, b's with those same running values.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from robust_figures import PREFIX, SettleError, crossings, edges, mean, read_trace, run_post  # noqa: E402

STATES = ("core_ok", "ok_vdda", "pd_filt", "byp_filt", "en")
LINES = ("line_n", "line_p")
OUTPUTS = ("sink0", "sink1", "sink2", "source")
WINDOW = 1e-6
GUARD = 50e-9
MIN_AFTER = 5e-6
# VDDD counts as absent below this
ABSENT_V = 0.05
# VDDA counts as up above this fraction of its end value
UP = 0.9


def progress(text):
    print(f"vddd_absent: {text}", flush=True)


def state_figures(columns, time, letter, label, during):
    figures = []
    for state in STATES:
        figures.append((f"{label}_{state}_v", mean(time, columns[f"{state}_{letter}"], *during, state)))
    for line in LINES:
        figures.append((f"{label}_{line}_mv", mean(time, columns[f"{line}_{letter}"], *during, line) * 1e3))
    figures.append((f"{label}_idda_ua", mean(time, columns[f"idda_{letter}"], *during) * 1e6))
    figures.append((f"{label}_iddd_na", mean(time, columns[f"iddd_{letter}"], *during) * 1e9))
    for name, value in figures:
        progress(f"{name} {value:.5g}")
    return figures


def measure(path):
    required = ["vddd_a", "vdda_b"]
    for letter in "ab":
        required += [f"{name}_{letter}" for name in ("idda", "iddd") + STATES + LINES]
        required += [f"{PREFIX}{letter}_{output}" for output in OUTPUTS]
    columns, _ = read_trace(path, required)
    time = columns["time"]
    progress(f"{len(time)} rows to {time[-1] * 1e6:.3f} us")
    during = (time[-1] - WINDOW, time[-1])

    # a: VDDD falls once and stays absent
    found = edges(time, columns["vddd_a"], "vddd_a", 0.5)
    if [sign for _, sign in found] != [-1]:
        raise SettleError(f"vddd_a must fall once; it crosses its middle {len(found)} times")
    fall = found[0][0]
    if time[-1] - fall < MIN_AFTER:
        raise SettleError(f"the record ends {(time[-1] - fall) * 1e6:.3f} us after VDDD falls,"
                          f" {MIN_AFTER * 1e6:g} us needed")
    level = mean(time, columns["vddd_a"], *during, "vddd_a")
    if abs(level) > ABSENT_V:
        raise SettleError(f"vddd_a ends at {level:.4g} V, not absent")
    progress(f"VDDD falls at {fall * 1e6:.4f} us")
    before = (fall - WINDOW - GUARD, fall - GUARD)
    running = {}
    figures = []
    for output in OUTPUTS:
        values = columns[f"{PREFIX}a_{output}"]
        running[output] = mean(time, values, *before, output)
        if running[output] == 0:
            raise SettleError(f"{output} is zero while running")
        after = mean(time, values, *during, output)
        figures += [(f"running_{output}_ua", running[output] * 1e6),
                    (f"lost_{output}_ua", after * 1e6),
                    (f"lost_{output}_pct", (after - running[output]) / abs(running[output]) * 100)]
    figures.append(("running_idda_ua", mean(time, columns["idda_a"], *before) * 1e6))
    figures.append(("running_iddd_na", mean(time, columns["iddd_a"], *before) * 1e9))
    figures += state_figures(columns, time, "a", "lost", during)

    # b: VDDA rises once with VDDD absent throughout
    top = columns["vdda_b"].max()
    rises = crossings(time, columns["vdda_b"], UP * top)
    if top < 1.0 or [sign for _, sign in rises] != [1]:
        raise SettleError(f"vdda_b must rise once to its end value; it reaches {top:.4g} V"
                          f" and crosses {UP * top:.4g} V {len(rises)} times")
    up = rises[0][0]
    if time[-1] - up < MIN_AFTER:
        raise SettleError(f"the record ends {(time[-1] - up) * 1e6:.3f} us after VDDA rises,"
                          f" {MIN_AFTER * 1e6:g} us needed")
    progress(f"VDDA up at {up * 1e6:.4f} us")
    figures.append(("never_after_us", (time[-1] - up) * 1e6))
    for output in OUTPUTS:
        after = mean(time, columns[f"{PREFIX}b_{output}"], *during, output)
        figures += [(f"never_{output}_ua", after * 1e6),
                    (f"never_{output}_pct", (after - running[output]) / abs(running[output]) * 100)]
    figures += state_figures(columns, time, "b", "never", during)
    for name, value in figures:
        if name.endswith("_pct"):
            progress(f"{name} {value:+.4f}")
    return figures


def main():
    run_post("vddd_absent", "vddd.dat", measure)


if __name__ == "__main__":
    main()
