#!/usr/bin/env python3
# Supply rejection bench
"""Each output's current change per volt of VDDA, 10 Hz to 10 MHz, with the bypass open.

Runs as a command bench from the project's root. The operating point comes in two runs,
as in the noise bench: benches/psrr_op.sp finds it with the bypass closed, and
benches/psrr.sp starts Newton from those nodes with the bypass open and runs .ac with
1 V on VDDA. Two macros run: one with its pins held at fixed voltages ("held"), one
with its sinks on diode loads from VDDA ("loaded"). Prints each output's magnitude in
nA/V at 10 Hz, 1 kHz, 100 kHz and 10 MHz, its largest in the band and where, its
signed value at 10 Hz, and the worst output's of each.

With --read FOLDER it reads psrr.dat and psrr.log from a finished run instead.
"""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from simulation import SimError  # noqa: E402
from simulation import ngspice as sim  # noqa: E402
from simulation.tables import read_table  # noqa: E402

CASES = ("held", "loaded")
OUTPUTS = ("sink0", "sink1", "sink2", "source")
SPOTS = (("10hz", 10.0), ("1khz", 1e3), ("100khz", 1e5), ("10mhz", 1e7))
# a spot frequency must lie on the sweep within this fraction
SPOT_TOLERANCE = 0.01
# the open-bypass operating point must keep each line within this of its reference
LINE_TOLERANCE_V = 1e-3
LINES = ("line_n_err_v", "line_p_err_v", "ld_line_n_err_v", "ld_line_p_err_v")
DC = tuple(f"dc_{case}_{output}" for case in CASES for output in OUTPUTS)


def progress(text):
    print(f"psrr_bench: {text}", flush=True)


def simulate(folder, header, netlist):
    """Run both decks; return the rejection run's log text."""
    fields = {"HEADER": header, "NETLIST": netlist, "LOADS": os.path.join(ROOT, "benches", "loads.inc")}
    deck = sim.write_deck(os.path.join("benches", "psrr_op.sp"), os.path.join(folder, "psrr_op.sp"), fields)
    sim.run(deck, folder, "psrr_op done")
    nodes = os.path.join(folder, "nodes.txt")
    for prefix, name in (("xdut.", "nodeset_dut.inc"), ("xld.", "nodeset_ld.inc")):
        count = sim.nodesets(nodes, os.path.join(folder, name), prefix)
        progress(f"operating point with the bypass closed: {count} nodes of {prefix[:-1]}")
    deck = sim.write_deck(os.path.join("benches", "psrr.sp"), os.path.join(folder, "psrr.sp"), fields)
    return sim.run(deck, folder, "psrr done")


def analyse(dat_path, log_text, source):
    """The figures from the .ac table and the log's operating-point lines, in print order."""
    printed = sim.figures(log_text, LINES + DC, source)
    for name in LINES:
        if printed[name] > LINE_TOLERANCE_V:
            raise SimError(f"{source}: {name} = {printed[name]:.3g} V, the open-bypass operating"
                           " point lost the bypass-closed one")
    names, data = read_table(dat_path)
    if names[0] != "frequency":
        raise SimError(f"{dat_path}: first column is {names[0]}, not frequency")
    freq = data[:, 0]
    if len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise SimError(f"{dat_path}: frequencies must be positive and rise")
    columns = {name: data[:, index] for index, name in enumerate(names)}

    figures = []
    worst = {}
    for case in CASES:
        for output in OUTPUTS:
            key = f"{case}_{output}"
            for part in ("re", "im"):
                if f"{part}_{key}" not in columns:
                    raise SimError(f"{dat_path}: no column {part}_{key}")
            dc = printed[f"dc_{key}"]
            if dc <= 0:
                raise SimError(f"{source}: dc_{key} = {dc:.4g} A, the output is off")
            response = columns[f"re_{key}"] + 1j * columns[f"im_{key}"]
            magnitude = np.abs(response) * 1e9
            figures.append((f"{key}_ua", dc * 1e6))
            for tag, spot in SPOTS:
                index = np.argmin(np.abs(freq - spot))
                if abs(freq[index] - spot) > SPOT_TOLERANCE * spot:
                    raise SimError(f"{dat_path}: no point near {spot:g} Hz")
                figures.append((f"{key}_{tag}_nav", magnitude[index]))
                worst.setdefault(f"{case}_{tag}", []).append(magnitude[index])
            # the response at 10 Hz is real to a fraction of a degree; its sign says
            # whether the output rises with VDDA
            low = response[np.argmin(np.abs(freq - SPOTS[0][1]))]
            signed = np.sign(low.real) * abs(low) * 1e9
            figures.append((f"{key}_signed_10hz_nav", signed))
            figures.append((f"{key}_signed_10hz_pct_v", signed * 1e-9 / dc * 100))
            peak = np.argmax(magnitude)
            figures.append((f"{key}_peak_nav", magnitude[peak]))
            figures.append((f"{key}_peak_hz", freq[peak]))
            worst.setdefault(f"{case}_peak", []).append(magnitude[peak])
            progress(f"{key}: {signed:+.4g} nA/V at 10 Hz, peak {magnitude[peak]:.4g} nA/V"
                     f" at {freq[peak]:.4g} Hz")
    for name, values in worst.items():
        figures.append((f"worst_{name}_nav", max(values)))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Supply rejection of the macro at one corner.")
    parser.add_argument("--read", metavar="FOLDER", help="read psrr.dat and psrr.log from FOLDER")
    arguments = parser.parse_args()
    if arguments.read:
        folder = arguments.read
        log_path = os.path.join(folder, "psrr.log")
        if not os.path.isfile(log_path):
            raise SimError(f"{log_path}: missing")
        with open(log_path, encoding="ascii", errors="replace") as handle:
            text = handle.read()
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not (folder and header and netlist):
            raise SimError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set;"
                           " run through signoff's command bench, or give --read")
        text = simulate(folder, header, netlist)
        log_path = os.path.join(folder, "psrr.log")
    figures = analyse(os.path.join(folder, "psrr.dat"), text, log_path)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimError, OSError) as error:
        print(f"psrr_bench: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
