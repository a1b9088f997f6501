#!/usr/bin/env python3
# Datasheet robustness tables
"""Write the datasheet's robustness tables from the robustness runs.

    robustness_results.py OUT.rst BUILD_DIR --run TEXT [--plot PNG]

BUILD_DIR holds one signoff sim folder for each bench and corner, BENCH_CORNER, as
`make robustness` leaves them. Each run's figures are read from its post.log (deck
benches) or command.log (the supply-rejection bench); a missing run, a figure that is
not printed or not a number, or a run that did not simulate the extracted core fails.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wake_settle import SettleError, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
BENCHES = ("psrr", "crosstalk", "short", "vddd", "kicks")
LOGS = {"psrr": "command.log"}
OUTPUTS = ("sink0", "sink1", "sink2", "source")
SINKS = OUTPUTS[:3]
BAND_PCT = 1.0
UNIT_UA = 10.0
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*) = (?P<value>\S+)$")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
EXTRACTED = re.compile(r"^\* invela_core, extracted by Magic$", re.M)


class ResultsError(Exception):
    pass


def progress(text):
    print(f"robustness_results: {text}", flush=True)


# Reading the runs
def run_folder(build, bench, corner):
    return os.path.join(build, f"{bench}_{corner}", "spec", bench, corner)


def read_figures(build, bench, corner):
    """The 'name = number' lines of one run's log; the run must be on the extracted core."""
    folder = run_folder(build, bench, corner)
    cells = os.path.join(folder, "cells.spice")
    if not os.path.isfile(cells):
        raise ResultsError(f"{cells}: missing; run make robustness")
    with open(cells, encoding="ascii", errors="replace") as handle:
        if not EXTRACTED.search(handle.read()):
            raise ResultsError(f"{cells}: not the extracted invela_core")
    log = os.path.join(folder, LOGS.get(bench, "post.log"))
    if not os.path.isfile(log):
        raise ResultsError(f"{log}: missing")
    figures = {}
    with open(log, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            match = FIGURE.match(line.strip())
            if not match:
                continue
            if not NUMBER.fullmatch(match["value"]):
                raise ResultsError(f"{log}: line {number}, {match['name']} is not a number ({match['value']})")
            if match["name"] in figures:
                raise ResultsError(f"{log}: {match['name']} printed twice")
            figures[match["name"]] = float(match["value"])
    if not figures:
        raise ResultsError(f"{log}: no figures")
    progress(f"{bench} {corner}: {len(figures)} figures from {log}")
    return Figures(figures, log)


class Figures(dict):
    """A run's figures; a missing one fails with the log's name."""

    def __init__(self, figures, source):
        super().__init__(figures)
        self.source = source

    def __missing__(self, name):
        raise ResultsError(f"{self.source}: no figure {name}")


# Formatting
def fmt(value, digits=3):
    if value == 0 or not math.isfinite(value):
        return f"{value:g}"
    places = max(digits - 1 - int(math.floor(math.log10(abs(value)))), 0)
    return f"{value:.{places}f}"


def signed(value, digits=3):
    text = fmt(value, digits)
    return text if text.startswith("-") or value == 0 else "+" + text


def frequency(hertz):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1.0, "Hz")):
        if hertz >= scale:
            return f"{fmt(hertz / scale)} {unit}"
    return f"{fmt(hertz)} Hz"


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def worst_of(figures, keys):
    key = max(keys, key=lambda item: abs(figures[item]))
    return key, figures[key]


# Sections
def psrr_section(runs):
    lines = []
    for case, title in (("held", "pins held at fixed voltages"), ("loaded", "sinks on diode loads from VDDA")):
        rows = []
        for corner in CORNERS:
            found = runs[("psrr", corner)]
            for label, group in (("sinks", SINKS), ("source", ("source",))):
                low = worst_of(found, [f"{case}_{out}_signed_10hz_nav" for out in group])
                pct = found[low[0].replace("_nav", "_pct_v")]
                peak = max(group, key=lambda out: found[f"{case}_{out}_peak_nav"])
                cells = [corner, label, f"{signed(low[1])} ({signed(pct, 2)} %/V)"]
                cells += [fmt(max(found[f"{case}_{out}_{tag}_nav"] for out in group))
                          for tag in ("1khz", "100khz", "10mhz")]
                cells.append(f"{fmt(found[f'{case}_{peak}_peak_nav'])} at {frequency(found[f'{case}_{peak}_peak_hz'])}")
                rows.append(cells)
        lines += table(f"Output current per volt of VDDA, nA/V, {title} (worst of the group)",
                       ["Corner", "Outputs", "10 Hz", "1 kHz", "100 kHz", "10 MHz", "Largest, 10 Hz to 10 MHz"], rows)
    held = [runs[("psrr", corner)][f"held_{out}_signed_10hz_pct_v"] for corner in CORNERS for out in OUTPUTS]
    worst_pct = max(held, key=abs)
    lines.append(f"At 10 Hz the worst output with its pin held moves by {signed(worst_pct, 2)}% per volt,"
                 f" so the wake-up bench's 0.1 V droop moves it by {fmt(abs(worst_pct) * 0.1, 2)}%, against"
                 f" the {BAND_PCT:g}% band of the wake-up row.")
    lines.append("")
    return lines


def crosstalk_section(runs):
    rows = []
    for corner in CORNERS:
        found = runs[("crosstalk", corner)]
        for out in ("sink1", "sink2", "source"):
            cells = [corner, out]
            for edge in ("rise", "fall"):
                cells += [signed(found[f"{edge}_{out}_{tag}_pct"]) for tag in ("peak", "50ns", "1us")]
            rows.append(cells)
    lines = table("Other outputs' deviation, % of their value before the edge, sink 0's pin stepped by 1 V",
                  ["Corner", "Output", "Rising: peak", "at 50 ns", "at 1 us", "Falling: peak", "at 50 ns", "at 1 us"],
                  rows)
    peak = max(runs[("crosstalk", c)]["worst_peak_pct"] for c in CORNERS)
    at_50 = max(runs[("crosstalk", c)]["worst_50ns_pct"] for c in CORNERS)
    at_1us = max(runs[("crosstalk", c)]["worst_1us_pct"] for c in CORNERS)
    inside = "inside" if at_50 <= BAND_PCT else "outside"
    lines.append(f"The largest peak is {fmt(peak)}%; 50 ns after the edge every output is within"
                 f" {fmt(at_50)}% ({inside} the {BAND_PCT:g}% band of the wake-up row), and 1 us after"
                 f" it within {fmt(at_1us)}%.")
    lines.append("")
    return lines


def short_section(runs):
    rows = []
    for case, others in (("sink0_short", ("sink1", "sink2", "source")), ("source_short", SINKS)):
        for corner in CORNERS:
            found = runs[("short", corner)]
            cells = [corner, "sink 0 at 0 V" if case == "sink0_short" else "source at VDDA"]
            for tag in ("peak", "open", "settled"):
                key, value = worst_of(found, [f"{case}_{out}_{tag}_pct" for out in others])
                cells.append(f"{signed(value)} ({key.split('_')[2]})")
            cells += [fmt(found[f"{case}_idda_{when}_ua"]) for when in ("before", "open", "settled")]
            rows.append(cells)
    lines = table("Other outputs' change (worst, %) and the macro's VDDA current (uA) with one pin shorted",
                  ["Corner", "Short", "Peak", "Bypass open", "Settled", "VDDA before", "Shorted, open",
                   "Shorted, settled"], rows)
    worst_open = max(runs[("short", c)]["worst_open_pct"] for c in CORNERS)
    worst_settled = max(runs[("short", c)]["worst_settled_pct"] for c in CORNERS)
    lines.append(f"With the bypass open the other outputs move by up to {fmt(worst_open)}%"
                 f" ({'outside' if worst_open > BAND_PCT else 'inside'} the {BAND_PCT:g}% band);"
                 f" once the lines settle, by up to {fmt(worst_settled)}%.")
    lines.append("")
    return lines


def vddd_section(runs):
    def level(volts, vdda):
        return "high" if volts > vdda / 2 else "low"

    vdda = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
    lines = []
    for case, title in (("lost", "VDDD falls to 0 V while running"), ("never", "VDDA rises with VDDD at 0 V")):
        rows = []
        for corner in CORNERS:
            found = runs[("vddd", corner)]
            changes = [found[f"{case}_{out}_pct"] for out in OUTPUTS]
            rows.append([
                corner,
                fmt(found[f"{case}_idda_ua"]),
                fmt(found[f"{case}_iddd_na"]),
                f"{level(found[f'{case}_ok_vdda_v'], vdda[corner])} ({round(found[f'{case}_core_ok_v'], 2) + 0.0:.2f} V at the pin)",
                f"{'closed' if found[f'{case}_byp_filt_v'] > vdda[corner] / 2 else 'open'}"
                f" ({round(found[f'{case}_byp_filt_v'], 2) + 0.0:.2f} V)",
                f"{signed(min(changes), 4)} to {signed(max(changes), 4)}",
                f"{fmt(found[f'{case}_line_n_mv'])}, {fmt(found[f'{case}_line_p_mv'])}",
            ])
        lines += table(f"{title}: state over the record's last microsecond",
                       ["Corner", "VDDA current, uA", "VDDD current, nA", "core_ok inside (at the VDDD pin)",
                        "Bypass at the filters", "Outputs against running, %",
                        "Lines from their references, N and P, mV"], rows)
    after = min(runs[("vddd", c)]["never_after_us"] for c in CORNERS)
    lines.append(f"The record ends {fmt(after)} us after VDDA is up.")
    lines.append("")
    return lines


def kicks_section(runs):
    rows = []
    for event in ("opening", "closing", "reopening"):
        for corner in CORNERS:
            found = runs[("kicks", corner)]
            cells = [event, corner]
            for group in (SINKS, ("source",)):
                key, value = worst_of(found, [f"{event}_{out}_peak_pct" for out in group])
                cells.append(signed(value))
            for group in (SINKS, ("source",)):
                cells.append(fmt(max(found[f"{event}_{out}_out_us"] for out in group) * 1e3))
            cells.append(fmt(max(found[f"{event}_{out}_last_us"] for out in OUTPUTS) * 1e3))
            for group in (SINKS, ("source",)):
                key, value = worst_of(found, [f"{event}_{out}_charge_fc" for out in group])
                cells.append(signed(value))
            cells.append(signed(max((found[f"{event}_{out}_end_pct"] for out in OUTPUTS), key=abs)))
            rows.append(cells)
    lines = table("Each output's kick at the bypass transitions (worst sink and the source)",
                  ["Transition", "Corner", "Peak, sinks, %", "Peak, source, %", "Outside 1%, sinks, ns",
                   "Outside 1%, source, ns", "Last exit, ns", "Charge, sinks, fC", "Charge, source, fC",
                   "Left after the trailing switch, %"], rows)
    longest = max(runs[("kicks", c)][f"{e}_worst_last_us"] for c in CORNERS
                  for e in ("opening", "closing", "reopening"))
    lines.append(f"Every kick is back inside the {BAND_PCT:g}% band of the wake-up row within"
                 f" {fmt(longest * 1e3)} ns of its transition. One output's 10 uA for 1 ns is 10 fC.")
    lines.append("")
    return lines


SECTIONS = (
    ("Supply rejection", psrr_section),
    ("Crosstalk", crosstalk_section),
    ("One load shorted", short_section),
    ("VDDD absent", vddd_section),
    ("Bypass transitions", kicks_section),
)


def plot_psrr(build, path):
    """Held outputs' current per volt of VDDA at each corner, sink 0 and the source."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}
    figure, axis = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for corner in CORNERS:
        data_path = os.path.join(run_folder(build, "psrr", corner), "psrr.dat")
        try:
            names, data = read_table(data_path)
        except SettleError as error:
            raise ResultsError(str(error)) from None
        columns = {name: data[:, index] for index, name in enumerate(names)}
        for output, style in (("sink0", "-"), ("source", "--")):
            try:
                value = np.hypot(columns[f"re_held_{output}"], columns[f"im_held_{output}"]) * 1e9
            except KeyError:
                raise ResultsError(f"{data_path}: no held {output} columns") from None
            axis.loglog(columns["frequency"], value, style, color=colours[corner], label=f"{output}, {corner}")
    axis.set_xlabel("Frequency, Hz")
    axis.set_ylabel("Output change, nA per V of VDDA")
    axis.set_title("Supply rejection, bypass open, pins held (extracted core)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    progress(f"wrote {path}")


def write(out, build, run_text):
    runs = {(bench, corner): read_figures(build, bench, corner) for bench in BENCHES for corner in CORNERS}
    lines = ["..", "   Generated by scripts/robustness_results.py from the runs of make robustness;",
             "   do not edit by hand.", "", f"The runs: {run_text}.", ""]
    for title, section in SECTIONS:
        lines += [title, "~" * len(title), ""] + section(runs)
    with open(out, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")
    progress(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's robustness tables.")
    parser.add_argument("out", help="the .rst file to write")
    parser.add_argument("build", help="folder of the BENCH_CORNER runs")
    parser.add_argument("--run", required=True, help="what was run, for the text")
    parser.add_argument("--plot", help="also draw the supply rejection to this PNG")
    arguments = parser.parse_args()
    try:
        write(arguments.out, arguments.build, arguments.run)
        if arguments.plot:
            plot_psrr(arguments.build, arguments.plot)
    except (ResultsError, OSError) as error:
        sys.exit(f"robustness_results: FAIL: {error}")


if __name__ == "__main__":
    main()
