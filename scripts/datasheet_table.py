#!/usr/bin/env python3
# Datasheet electrical table
"""Write the datasheet's electrical table from a signoff run's values and the model's figures.

    datasheet_table.py OUT.rst --run TEXT SPEC_DIR [SPEC_DIR ...]

Each SPEC_DIR is a configuration's build/signoff/NAME/spec folder: its values.csv
gives every row's figure at every corner and condition, and, for the model bench,
model/<corner>/figures.json gives the model's own figures.
"""

import argparse
import csv
import json
import math
import os
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot")
LIMIT_FILES = ("signoff/invela.limits.toml", "signoff/invela.toml",
               "signoff/invela_core.limits.toml", "signoff/invela_core.toml")

# Where a row's figure comes from, by its bench, where the netlist column does not say
SOURCE_BY_BENCH = {
    "seq_bench": "RTL (Icarus)",
    "flow": "routed sequencer (OpenROAD)",
    "invela_core": "drawn layout",
    "model": "model",
}
SOURCE_BY_NETLIST = {"configured": "extracted", "layout": "extracted", "schematic": "schematic"}

# The model's own figures, from figures.json: name, label, unit, scale
MODEL_FIGURES = (
    ("noise_10k_pa", "Model: spot noise at 10 kHz, worst output", "pA/rtHz"),
    ("noise_10k_kit_pa", "Model: spot noise at 10 kHz, kit's R_f temperature coefficient", "pA/rtHz"),
    ("noise_1k_pa", "Model: spot noise at 1 kHz, worst output", "pA/rtHz"),
    ("noise_1k_kit_pa", "Model: spot noise at 1 kHz, kit's R_f temperature coefficient", "pA/rtHz"),
    ("noise_rms_na", "Model: rms noise 1 Hz to 1 MHz, worst output", "nA"),
    ("noise_rms_kit_na", "Model: rms noise 1 Hz to 1 MHz, kit's R_f temperature coefficient", "nA"),
    ("macro_rms_na", "Transistors: rms noise 1 Hz to 1 MHz, worst output", "nA"),
    ("noise_err_pct", "Model against transistors at 10 kHz, worst output", "%"),
    ("rf_n_mohm", "R_f as simulated (N line)", "MOhm"),
    ("rf_n_kit_mohm", "R_f with the kit's temperature coefficient (N line)", "MOhm"),
    ("cf_n_pf", "C_f (N line)", "pF"),
    ("tau_n_us", "Filter time constant R_f C_f as simulated (N line)", "us"),
    ("tau_n_kit_us", "Filter time constant, kit's temperature coefficient (N line)", "us"),
    ("iout_ua", "Output current, mean of the four (blocks)", "uA"),
    ("slope_v_pct", "Supply slope of the output current, worst output", "%/V"),
    ("slope_t_ppm", "Temperature slope of the output current, worst output", "ppm/K"),
    ("sigma_source_pct", "Mismatch sigma of the source, 30 fixed seeds (blocks)", "%"),
    ("t_ok_us", "Core start-up to core_ok (blocks)", "us"),
    ("t_sinks_us", "Model: sinks within 1% through the closed bypass, after release", "us"),
    ("t_source_us", "Model: source within 1% through the closed bypass, after release", "us"),
    ("edge_margin_ns", "core_ok ahead of the first clock edge on the wake bench (blocks)", "ns"),
    ("edge_peak_pct", "Output excursion at a 0.1 V, 100 ns supply return, lines held (blocks)", "%"),
    ("wake_us", "Model: predicted wake-up settling on the wake bench's clock", "us"),
)
MODEL_SOURCE = {"macro_rms_na": "extracted", "noise_err_pct": "model and extracted"}


def progress(text):
    print(f"datasheet_table: {text}", flush=True)


def limits():
    rows = {}
    for path in LIMIT_FILES:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        for spec in data.get("spec", []):
            rows[spec["name"]] = spec
    return rows


def read_values(spec_dir):
    path = os.path.join(spec_dir, "values.csv")
    with open(path, encoding="ascii", newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path}: columns {reader.fieldnames}")
        rows = list(reader)
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def number(text, where):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text}")
    return value


def fmt(value):
    if value is None:
        return "--"
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))) - 1)
    return f"{value:.{min(digits, 4)}f}"


def gather(spec_dirs, specs):
    """Min, typical and max of each row over its corners and conditions."""
    table = {}
    for spec_dir in spec_dirs:
        for entry in read_values(spec_dir):
            name = entry["row"]
            value = number(entry["value"], f"{spec_dir} {name} {entry['where']}")
            item = table.setdefault(name, {"values": [], "tt": [], "unit": entry["unit"],
                                           "netlist": entry["netlist"], "where": []})
            item["values"].append(value)
            item["where"].append(entry["where"])
            if entry["where"].split(" ")[0].rstrip(",") == "tt":
                item["tt"].append(value)
    out = []
    for name, item in table.items():
        spec = specs.get(name, {})
        bench = spec.get("figure", ".").split(".")[0]
        source = SOURCE_BY_BENCH.get(bench) or SOURCE_BY_NETLIST.get(item["netlist"], item["netlist"])
        tt = sorted(item["tt"])
        typ = tt[len(tt) // 2] if tt else None
        bound = []
        if "min" in spec:
            bound.append(f">= {spec['min']:g}")
        if "max" in spec:
            bound.append(f"<= {spec['max']:g}")
        if spec.get("stretch"):
            bound.append("(stretch)")
        out.append({"name": name, "about": spec.get("about", name), "min": min(item["values"]),
                    "typ": typ, "max": max(item["values"]), "unit": item["unit"] or "--",
                    "limit": " ".join(bound) or "--", "source": source, "count": len(item["values"])})
    return out


def gather_model(spec_dir):
    found = {}
    for corner in CORNERS:
        path = os.path.join(spec_dir, "model", corner, "figures.json")
        if not os.path.isfile(path):
            continue
        with open(path, encoding="ascii") as handle:
            found[corner] = json.load(handle)
    if not found:
        return []
    if "tt" not in found:
        raise ValueError(f"{spec_dir}: the model ran without tt")
    out = []
    for key, label, unit in MODEL_FIGURES:
        values = [number(str(found[c][key]), f"model {c} {key}") for c in found]
        out.append({"name": key, "about": label, "min": min(values), "typ": found["tt"][key],
                    "max": max(values), "unit": unit, "limit": "--",
                    "source": MODEL_SOURCE.get(key, "model" if label.startswith("Model") else "schematic"),
                    "count": len(values)})
    return out


def write(path, run, rows, model_rows):
    lines = [f".. Generated by scripts/datasheet_table.py from {run}; do not edit.", ""]

    def table(title, entries):
        lines.extend([f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 34 8 8 8 9 10 13", "",
                      "   * - Figure", "     - Min", "     - Typ", "     - Max", "     - Unit", "     - Limit",
                      "     - Source"])
        for row in entries:
            lines.extend([f"   * - {row['about']} (``{row['name']}``)", f"     - {fmt(row['min'])}",
                          f"     - {fmt(row['typ'])}", f"     - {fmt(row['max'])}", f"     - {row['unit']}",
                          f"     - {row['limit']}", f"     - {row['source']}"])
        lines.append("")

    table("Rows of the specification and the project", rows)
    if model_rows:
        table("The model's own figures", model_rows)
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's electrical table.")
    parser.add_argument("out_rst")
    parser.add_argument("spec_dirs", nargs="+")
    parser.add_argument("--run", required=True, help="the run's name, as the datasheet cites it")
    arguments = parser.parse_args()
    specs = limits()
    rows = gather(arguments.spec_dirs, specs)
    model_rows = []
    for spec_dir in arguments.spec_dirs:
        model_rows += gather_model(spec_dir)
    progress(f"{len(rows)} rows and {len(model_rows)} model figures")
    write(arguments.out_rst, arguments.run, rows, model_rows)
    progress(f"wrote {arguments.out_rst}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
