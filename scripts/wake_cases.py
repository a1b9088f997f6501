#!/usr/bin/env python3
# Wake-up times of the wake bench's three cases

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wake_settle import SettleError, falling_crossing, measure, read_files, wake_times  # noqa: E402

# The bench's supplies: a 0.1 V droop from 0.1 us to 10.1 us after release (half
# crossings), or the droop's floor throughout
DROOP_V = 0.1
DROOP_DELAY = 0.1e-6
DROOP_LENGTH = 10e-6
SUPPLY_TOLERANCE = 5e-3
TIME_TOLERANCE = 20e-9

# Case, trace, settled values; the wake case keeps the figures of scripts/wake_settle.py
WAKE = ("wake", "wake.dat", "settled.dat")
CASES = [("droop_release", "droop_release.dat", "settled_droop_release.dat"),
         ("floor", "floor.dat", "settled_floor.dat")]


class WakeMissed(SettleError):
    """A case whose macro did not wake up within the record: a result, not a broken run."""


def progress(text):
    print(f"wake_cases: {text}", flush=True)


def rising_crossing(time, values, level, after):
    return falling_crossing(time, -values, -level, after)


def near(value, target, tolerance):
    return abs(value - target) <= tolerance


def check_droop(time, vdda, release, vdd, report):
    """The droop's start after the release, in seconds; any other supply fails."""
    top, floor = np.max(vdda), np.min(vdda)
    if not (near(top, vdd, SUPPLY_TOLERANCE) and near(floor, vdd - DROOP_V, SUPPLY_TOLERANCE)):
        raise SettleError(f"supply spans {floor:.4f} to {top:.4f} V, not {vdd - DROOP_V:.4f} to {vdd:.4f} V")
    if not near(vdda[0], vdd, SUPPLY_TOLERANCE) or not near(vdda[-1], vdd, SUPPLY_TOLERANCE):
        raise SettleError(f"supply starts at {vdda[0]:.4f} V and ends at {vdda[-1]:.4f} V, not at {vdd:.4f} V")
    level = vdd - DROOP_V / 2
    start = falling_crossing(time, vdda, level)
    end = rising_crossing(time, vdda, level, start)
    if end is None or falling_crossing(time, vdda, level, end) is not None:
        raise SettleError(f"supply does not droop once through {level:.4f} V")
    report(f"droop from {start * 1e6:.4f} to {end * 1e6:.4f} us through {level:.4f} V")
    if not near(start - release, DROOP_DELAY, TIME_TOLERANCE):
        raise SettleError(f"droop starts {(start - release) * 1e6:.4f} us after the release,"
                          f" not {DROOP_DELAY * 1e6:g} us")
    if not near(end - start, DROOP_LENGTH, TIME_TOLERANCE):
        raise SettleError(f"droop lasts {(end - start) * 1e6:.4f} us, not {DROOP_LENGTH * 1e6:g} us")
    return start - release


def check_floor(vdda, vdd, report):
    """The supply's level, which must stay at the droop's floor throughout."""
    low, high = np.min(vdda), np.max(vdda)
    report(f"supply from {low:.4f} to {high:.4f} V")
    floor = vdd - DROOP_V
    if not (near(low, floor, SUPPLY_TOLERANCE) and near(high, floor, SUPPLY_TOLERANCE)):
        raise SettleError(f"supply spans {low:.4f} to {high:.4f} V, not {floor:.4f} V throughout")
    return float(np.mean(vdda))


def measure_case(name, trace_path, settled_path, vdd):
    """Return one case's figures, in print order."""
    def report(text):
        progress(f"{name}: {text}")

    columns, outputs, settled = read_files(trace_path, settled_path, ("pd", "byp", "vdda"), report)
    time, vdda = columns["time"], columns["vdda"]

    # check the case's supply against its release
    pd_high = np.max(columns["pd"])
    release = falling_crossing(time, columns["pd"], pd_high / 2) if pd_high > 0 else None
    if release is None:
        raise SettleError("no release: pd never falls through half its maximum")
    if name == "droop_release":
        figures = [("droop_release_start_us", check_droop(time, vdda, release, vdd, report) * 1e6)]
    else:
        figures = [("floor_vdda_v", check_floor(vdda, vdd, report))]

    # time the wake-up as the wake case does
    try:
        release, opening, exits = wake_times(columns, outputs, settled, report)
    except SettleError as error:
        raise WakeMissed(str(error)) from None
    worst = max(outputs, key=lambda output: exits[output])
    wake = max(opening, exits[worst])
    report(f"wake-up set by {'the opening' if opening >= exits[worst] else worst}")
    figures.append((f"t_{name}_open_us", (opening - release) * 1e6))
    figures.append((f"t_{name}_us", (wake - release) * 1e6))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Wake-up times of the wake bench's cases from its wrdata files.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run's folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"),
                        help="the corner's supply in V (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args()
    if arguments.folder is None:
        parser.error("give the run's folder, or set SIGNOFF_DIR")
    if arguments.vdd is None:
        parser.error("give --vdd, or set SIGNOFF_VDD")

    # each case is judged alone
    # A new case that does not wake up prints no figure, so that its row fails as not
    # measured, and exits 0, because signoff voids every figure of a post that exits
    # non-zero, the locked wakeup row's too. A broken file or supply still exits 1.
    failures, broken = [], False
    name, trace, settled = WAKE
    progress(f"case {name}")
    try:
        figures = measure(os.path.join(arguments.folder, trace), os.path.join(arguments.folder, settled))
    except SettleError as error:
        failures.append(f"{name}: {error}")
        broken, figures = True, []
    for figure, value in figures:
        print(f"{figure} = {value:.4f}")
    for name, trace, settled in CASES:
        progress(f"case {name}, supply {arguments.vdd:g} V")
        try:
            figures = measure_case(name, os.path.join(arguments.folder, trace),
                                   os.path.join(arguments.folder, settled), arguments.vdd)
        except WakeMissed as error:
            failures.append(f"{name}: no wake-up time, the row fails: {error}")
            continue
        except SettleError as error:
            failures.append(f"{name}: {error}")
            broken = True
            continue
        for figure, value in figures:
            print(f"{figure} = {value:.4f}")
    for failure in failures:
        print(f"wake_cases: FAIL: {failure}", file=sys.stderr)
    if broken:
        sys.exit(1)


if __name__ == "__main__":
    main()
