#!/usr/bin/env python3
# Output kicks at the bypass transitions
"""Each output's kick when the bypass opens after wake-up, closes on a reset pulse and
reopens, from kicks.dat.

After the release of pd, byp must fall (opening), rise within 100 ns of rst_n's fall
(closing) and fall again (reopening). Each kick is judged against the output's mean over
the microsecond before the transition, from 50 ns before it to 4 us after (or 1 us
before the next): peak in %, time outside the 1% band and last exit from it. The
kick's charge is the integral of the deviation up to 1.4 us after the transition, before
the filter's trailing switch moves (1.5 to 1.8 us); the end value, the deviation at the
window's end, is the step that the trailing switch leaves and R_f C_f takes back.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from robust_figures import (PREFIX, SettleError, charge_fc, edges, kick, mean, read_trace, run_post,
                            worst)

EVENTS = ("opening", "closing", "reopening")
BASELINE = 1e-6
GUARD = 50e-9
WINDOW = 4e-6
MIN_WINDOW = 3e-6
RESET_DELAY = 100e-9
# the kick's span, before the trailing switch moves
SPAN = 1.4e-6


def progress(text):
    print(f"kicks: {text}", flush=True)


def find_events(time, columns):
    """The three transitions' times, checked against pd's release and rst_n's fall."""
    releases = [when for when, sign in edges(time, columns["pd"], "pd", 0.5) if sign < 0]
    if len(releases) != 1:
        raise SettleError(f"pd must be released once; it falls {len(releases)} times")
    release = releases[0]
    moves = [(when, sign) for when, sign in edges(time, columns["byp"], "byp", 0.5) if when > release]
    if [sign for _, sign in moves] != [-1, 1, -1]:
        raise SettleError("after the release byp must fall, rise and fall again;"
                          f" it crosses its middle {len(moves)} times")
    resets = [when for when, sign in edges(time, columns["rst_n"], "rst_n", 0.5) if sign < 0]
    if len(resets) != 1:
        raise SettleError(f"rst_n must fall once; it falls {len(resets)} times")
    closing = moves[1][0]
    if not 0 <= closing - resets[0] <= RESET_DELAY:
        raise SettleError(f"the bypass closes {(closing - resets[0]) * 1e9:.1f} ns after rst_n falls,"
                          f" not within {RESET_DELAY * 1e9:g} ns")
    progress(f"release {release * 1e6:.4f} us, rst_n falls {resets[0] * 1e6:.4f} us")
    return [when for when, _ in moves]


def measure(path):
    columns, outputs = read_trace(path, ("pd", "byp", "rst_n"))
    time = columns["time"]
    progress(f"{len(time)} rows to {time[-1] * 1e6:.3f} us, outputs {' '.join(outputs)}")
    events = find_events(time, columns)

    figures = []
    for index, (event, when) in enumerate(zip(EVENTS, events)):
        stop = min(when + WINDOW, time[-1])
        if index + 1 < len(events):
            stop = min(stop, events[index + 1] - BASELINE - GUARD)
        if stop - when < MIN_WINDOW:
            raise SettleError(f"{event} at {when * 1e6:.4f} us: {(stop - when) * 1e6:.3f} us to"
                              f" judge it, {MIN_WINDOW * 1e6:g} us needed")
        progress(f"{event} at {when * 1e6:.4f} us, judged to {stop * 1e6:.4f} us")
        figures.append((f"{event}_us", when * 1e6))
        picked = {}
        for name in outputs:
            settled = mean(time, columns[name], when - BASELINE - GUARD, when - GUARD, f"{event} baseline")
            try:
                found = kick(time, columns[name], settled, when - GUARD, stop, when)
            except SettleError as error:
                raise SettleError(f"{event}, {name}: {error}") from None
            found["charge_fc"] = charge_fc(time, columns[name], settled, when - GUARD, when + SPAN)
            output = name[len(PREFIX):]
            for key, value in found.items():
                picked[f"{event}_{output}_{key}"] = value
            progress(f"{event} {output}: peak {found['peak_pct']:+.3f} %, outside"
                     f" {found['out_us'] * 1e3:.1f} ns, last exit {found['last_us'] * 1e3:.1f} ns,"
                     f" charge {found['charge_fc']:+.2f} fC, end {found['end_pct']:+.4f} %")
        figures += list(picked.items())
        for key in ("peak_pct", "out_us", "last_us", "charge_fc", "end_pct"):
            name, value = worst(picked, [item for item in picked if item.endswith(key)])
            progress(f"{event} worst {key}: {name}")
            figures.append((f"{event}_worst_{key}", abs(value)))
    return figures


def main():
    run_post("kicks", "kicks.dat", measure)


if __name__ == "__main__":
    main()
