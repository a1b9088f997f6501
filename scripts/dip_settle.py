#!/usr/bin/env python3
# Supply-dip recovery time

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wake_settle import (BAND, PREFIX, SettleError, deviation, falling_crossing,  # noqa: E402
                         last_exit, read_files, run_command)

# A record that ends inside the dip's aftermath gives no time, only a lower bound, so the
# bench must run at least twice the row's 20 us past the supply's return.
MIN_TAIL = 40e-6
MIN_DEPTH = 0.1


def progress(text):
    print(f"dip_settle: {text}", flush=True)


def rising_crossing(time, values, level, after=-np.inf):
    return falling_crossing(time, -values, -level, after)


def last_falling_crossing(time, values, level, after):
    found, crossing = None, falling_crossing(time, values, level, after)
    while crossing is not None:
        found, crossing = crossing, falling_crossing(time, values, level, crossing)
    return found


def find_dip(time, vdda):
    top, floor = np.max(vdda), np.min(vdda)
    if top - floor < MIN_DEPTH:
        raise SettleError(f"no dip: vdda spans {floor:.4g} to {top:.4g} V")
    level = (top + floor) / 2
    start = falling_crossing(time, vdda, level)
    end = rising_crossing(time, vdda, level, start) if start is not None else None
    if start is None or end is None:
        raise SettleError(f"no dip: vdda does not fall through {level:.4g} V and come back")
    if falling_crossing(time, vdda, level, end) is not None:
        raise SettleError(f"more than one dip through {level:.4g} V")
    return start, end, floor, level


def measure(dip_path, settled_path):
    """Return the figures, in print order."""
    columns, outputs, settled = read_files(dip_path, settled_path, ("vdda", "byp"), progress)
    time = columns["time"]

    # find the dip
    start, end, floor, level = find_dip(time, columns["vdda"])
    progress(f"dip from {start * 1e6:.4f} to {end * 1e6:.4f} us through {level:.4g} V,"
             f" floor {floor:.4g} V")
    tail = time[-1] - end
    if tail < MIN_TAIL:
        raise SettleError(f"the record ends {tail * 1e6:.2f} us after the dip,"
                          f" at least {MIN_TAIL * 1e6:g} us needed")

    # the bypass must be open before the dip and open again at the end
    byp = columns["byp"]
    byp_high = np.max(byp)
    if byp_high <= 0:
        raise SettleError("byp is never high")
    half = byp_high / 2
    if np.interp(start, time, byp) >= half:
        raise SettleError("the bypass is not open when the dip starts")
    if byp[-1] >= half:
        raise SettleError("the bypass is still closed at the end of the record")
    reopening = last_falling_crossing(time, byp, half, start)
    if reopening is None:
        progress("the bypass stays open through the dip")
    else:
        progress(f"the bypass closes in the dip and opens again at {reopening * 1e6:.4f} us")

    # an output still off at the end gives only a lower bound
    errors = {name: abs(deviation(columns[name][-1:], settled[name])[0]) for name in outputs}
    for name in outputs:
        progress(f"{name} last sample {errors[name] * 100:.3f} % from settled")
    worst_end = max(errors.values())
    if worst_end > BAND:
        recover = tail
        exits = {name: time[-1] for name in outputs}
        progress("not settled within the record: t_recover_us is a lower bound")
    else:
        exits = {}
        for name in outputs:
            leaves = last_exit(time, columns[name], settled[name])
            exits[name] = end if leaves is None or leaves < end else leaves
            progress(f"{name} last leaves the band at {exits[name] * 1e6:.4f} us")
        recover = max(max(exits.values()), end if reopening is None else reopening) - end

    figures = [("dip_start_us", start * 1e6), ("dip_end_us", end * 1e6), ("dip_floor_v", floor),
               ("bypass_closed", 0.0 if reopening is None else 1.0)]
    if reopening is not None:
        figures.append(("t_reopen_us", (reopening - end) * 1e6))
    figures += [(f"t_{name[len(PREFIX):]}_us", (exits[name] - end) * 1e6) for name in outputs]
    figures.append(("end_err_pct", worst_end * 100))
    figures.append(("t_recover_us", recover * 1e6))
    return figures


def main():
    run_command("dip_settle", "dip.dat", "Recovery time", measure)


if __name__ == "__main__":
    main()
