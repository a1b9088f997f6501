# Datasheet plot script tests

import shutil
import subprocess
import sys

import numpy as np
import pytest
from PIL import Image
from settle_files import (ROOT, drop_field, drop_header, keep_lines, rename_column, replace_field, time_grid,
                          write_wrdata)

import plot_curves
import plot_mismatch
from plot_curves import CurveError
from plot_mismatch import MismatchError

UNIT = 10e-6
OUTPUTS = ["sink0", "sink1", "sink2", "source"]
MAX_SIZE = (900, 600)
MAX_BYTES = 100_000

# First lines of the cells file that signoff writes into each run folder
EXTRACTED = "* The cells of bench curves\n* invela_core, extracted by Magic\n.subckt invela_core VDDA\n"
SCHEMATIC = "* The cells of bench curves\n* level_shifter\n.subckt level_shifter VDDI VDDO VSS in out\n"


def run(script, *arguments):
    result = subprocess.run([sys.executable, script, *map(str, arguments)], cwd=ROOT, capture_output=True,
                            text=True)
    print(result.stdout + result.stderr)
    return result


def check_png(path):
    with Image.open(path) as image:
        size = image.size
    print(f"check {path.name}: {size[0]} x {size[1]} px, {path.stat().st_size} bytes")
    assert size[0] <= MAX_SIZE[0] and size[1] <= MAX_SIZE[1]
    assert path.stat().st_size < MAX_BYTES


def check_failure(result, *words):
    print(f"check failure: exit {result.returncode}, message names {words}")
    assert result.returncode != 0
    for word in words:
        assert word in result.stderr


# Synthetic sweeps of the curves bench

def sweeps(gain=1.0):
    """Each sweep file's columns, in file order, with currents of known form."""
    temp = np.arange(-40.0, 106.0, 5.0)
    supply = np.linspace(1.62, 1.98, 19)
    pin = np.linspace(0.0, 1.8, 37)
    files = {
        "temp.dat": {"temp_c": temp, **{f"out_{name}": UNIT * gain * (1 + 2.2e-3 * (temp - 27))
                                        for name in OUTPUTS}},
        "supply.dat": {"vdda_v": supply, **{f"out_{name}": UNIT * gain * (1 + 4e-3 * (supply - 1.8))
                                            for name in OUTPUTS}},
        "compliance_source.dat": {"pad_v": pin, "pin_v": pin + 5e-3,
                                  "out_source": UNIT * gain * (1 - np.exp((pin - 1.8) / 0.05))},
    }
    for name in OUTPUTS[:3]:
        files[f"compliance_{name}.dat"] = {"pin_v": pin, f"out_{name}": UNIT * gain * (1 - np.exp(-pin / 0.05))}
    return files


def write_curves(folder, gain=1.0, cells=EXTRACTED):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    files = sweeps(gain)
    for name, columns in files.items():
        write_wrdata(folder / name, list(columns), list(columns.values()))
    return files


def test_sweeps_read_back(tmp_path):
    files = write_curves(tmp_path / "tt")
    corner, netlist, read = plot_curves.read_corner(tmp_path / "tt")
    assert (corner, netlist) == ("tt", "extracted layout")
    for key, (name, _, _, _) in plot_curves.SWEEPS.items():
        for column, values in files[name].items():
            print(f"check {name} {column}: {len(read[key][column])} points")
            assert read[key][column] == pytest.approx(values, rel=1e-7, abs=1e-15)


def test_signoff_out_folder(tmp_path):
    write_curves(tmp_path / "spec" / "curves" / "ss_cold")
    corner, _, _ = plot_curves.read_corner(tmp_path)
    print(f"corner from the run folder: {corner}")
    assert corner == "ss_cold"


TEMP_DECK = """plot_curves format check
vsup supply 0 1
vs0 supply n0 0
r0 n0 0 100k tc1=2e-3
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc temp -40 105 5
let temp_c = "temp-sweep"
let out_sink0 = i(vs0)
setscale temp_c
wrdata temp.dat out_sink0
.endc
.end
"""


def test_ngspice_sweep_file(tmp_path):
    (tmp_path / "check.sp").write_text(TEMP_DECK)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True)
    print(result.stdout[-400:] + result.stderr[-400:])
    assert result.returncode == 0
    read = plot_curves.read_sweep(tmp_path / "temp.dat", "temp_c", ["out_sink0"], (-40.0, 105.0))
    expected = 1 / (100e3 * (1 + 2e-3 * (read["temp_c"] - 27)))
    print(f"check ngspice's temp.dat: {len(read['temp_c'])} points from {read['temp_c'][0]:g} C")
    assert read["temp_c"] == pytest.approx(np.arange(-40.0, 106.0, 5.0))
    assert read["out_sink0"] == pytest.approx(expected, rel=1e-6)


GARBLED = {
    "missing file": ("compliance_sink1.dat", lambda path: path.unlink(), "missing"),
    "text in a field": ("temp.dat", lambda path: replace_field(path, 9, 2, "9.1e-06x"), "not a number"),
    "nan current": ("supply.dat", lambda path: replace_field(path, 4, 4, "nan"), "nan"),
    "ragged row": ("compliance_source.dat", lambda path: drop_field(path, 12), "fields"),
    "no header": ("temp.dat", drop_header, "wr_vecnames"),
    "other scale": ("temp.dat", lambda path: rename_column(path, "temp_c", "temp-sweep"), "first column"),
    "no output": ("supply.dat", lambda path: rename_column(path, "out_sink2", "out_sink9"), "no column out_sink2"),
    "four points": ("compliance_sink0.dat", lambda path: keep_lines(path, 5), "4 points"),
    "short range": ("temp.dat", lambda path: keep_lines(path, 21), "not over -40 to 105"),
    "backwards": ("supply.dat", lambda path: replace_field(path, 6, 0, "1.5"), "one way"),
    "milliamps": ("compliance_sink2.dat", lambda path: replace_field(path, 20, 1, "2.0e-03"), "1 mA"),
    "no cells file": ("cells.spice", lambda path: path.unlink(), "netlist is unknown"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_sweep(tmp_path, case):
    name, spoil, words = GARBLED[case]
    write_curves(tmp_path / "tt")
    spoil(tmp_path / "tt" / name)
    print(f"{case}: {name} spoiled, expecting '{words}'")
    with pytest.raises(CurveError, match=words):
        plot_curves.read_corner(tmp_path / "tt")


def test_sweeps_after_ngspice_error(tmp_path):
    write_curves(tmp_path / "tt")
    (tmp_path / "tt" / "run.log").write_text("sink0_cold_ua = 8.6\nError: no such vector out_sink3\n")
    print("run.log with an error line, expecting the run to be refused")
    with pytest.raises(CurveError, match="voids the run"):
        plot_curves.read_corner(tmp_path / "tt")


def test_plot_curves(tmp_path):
    for corner, gain in (("tt", 1.0), ("ss_cold", 0.75), ("ff_hot", 1.18)):
        write_curves(tmp_path / corner, gain)
    result = run("scripts/plot_curves.py", tmp_path / "tt", tmp_path / "ss_cold", tmp_path / "ff_hot",
                 "--out-dir", tmp_path)
    assert result.returncode == 0
    for name in ("current_vs_temp_supply.png", "compliance.png"):
        check_png(tmp_path / name)
    expected = 0.75 * (1 - 2.2e-3 * 67) * 10
    assert f"ss_cold sink0: {expected:.4f} uA at -40 C" in result.stdout
    assert "netlist: extracted layout" in result.stdout


def test_plot_curves_schematic(tmp_path):
    write_curves(tmp_path / "tt", cells=SCHEMATIC)
    result = run("scripts/plot_curves.py", tmp_path / "tt", "--out-dir", tmp_path)
    assert result.returncode == 0
    assert "netlist: schematic" in result.stdout


def test_plot_curves_mixed_netlists(tmp_path):
    write_curves(tmp_path / "tt")
    write_curves(tmp_path / "ff_hot", cells=SCHEMATIC)
    result = run("scripts/plot_curves.py", tmp_path / "tt", tmp_path / "ff_hot", "--out-dir", tmp_path)
    check_failure(result, "FAIL", "mix netlists")
    assert not list(tmp_path.glob("*.png"))


def test_plot_curves_garbled_corner(tmp_path):
    for corner in ("tt", "ss_cold"):
        write_curves(tmp_path / corner)
    replace_field(tmp_path / "ss_cold" / "temp.dat", 3, 1, "1.0e-05x")
    result = run("scripts/plot_curves.py", tmp_path / "tt", tmp_path / "ss_cold", "--out-dir", tmp_path)
    check_failure(result, "FAIL", "not a number")
    assert not list(tmp_path.glob("*.png"))


def test_plot_curves_corner_named_twice(tmp_path):
    write_curves(tmp_path / "a")
    write_curves(tmp_path / "b")
    result = run("scripts/plot_curves.py", tmp_path / "a", tmp_path / "b", "--corner", "tt", "--corner", "tt",
                 "--out-dir", tmp_path)
    check_failure(result, "named twice")


# Synthetic mismatch samples

LOG = """Note: Transient op started
Note: Transient op finished successfully
No. of Data Rows : 531
a0                  =  -1.003641e-05 from=  9.000000e-06 to=  1.000000e-05
{figures}
Note: Simulation executed from .control section
"""


def write_samples(folder, count=30, corner="tt"):
    """Sample folders with run.log files, and the deviations printed in them."""
    currents = UNIT * (1 + 4e-3 * np.random.default_rng(3).standard_normal((count, 4)))
    deviations = currents / currents.mean(axis=1, keepdims=True) * 100 - 100
    for number, row in enumerate(deviations, 1):
        sample = folder / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        figures = "\n".join(f"dev_{name}_pct = {value:.10e}" for name, value in zip(OUTPUTS, row))
        (sample / "run.log").write_text(LOG.format(figures=figures))
        (sample / "cells.spice").write_text(EXTRACTED)
    return {name: deviations[:, index] for index, name in enumerate(OUTPUTS)}


def spoil_log(folder, number, old, new):
    path = folder / f"tt_sample_{number}" / "run.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def spoil_figure(folder, number, name, value):
    """Replace the value printed for name in one sample's run.log."""
    path = folder / f"tt_sample_{number}" / "run.log"
    lines = path.read_text().splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith(f"{name} = "))
    lines[index] = f"{name} = {value(lines[index].split()[-1])}"
    path.write_text("\n".join(lines) + "\n")


def test_samples_read_back(tmp_path):
    written = write_samples(tmp_path / "mismatch")
    read, netlist = plot_mismatch.read_samples(tmp_path / "mismatch", "tt", 30)
    assert netlist == "extracted layout"
    for name in OUTPUTS:
        print(f"check {name}: {len(read[name])} samples")
        assert read[name] == pytest.approx(written[name], abs=1e-9)


MISMATCH_GARBLED = {
    "missing sample": (lambda folder: shutil.rmtree(folder / "tt_sample_7"), "missing samples [7]"),
    "extra sample": (lambda folder: (folder / "tt_sample_31").mkdir(), "beyond 1 to 30"),
    "missing log": (lambda folder: (folder / "tt_sample_12" / "run.log").unlink(), "missing"),
    "text in a value": (lambda folder: spoil_figure(folder, 3, "dev_sink1_pct", lambda value: value + "x"),
                        "not a number"),
    "nan value": (lambda folder: spoil_figure(folder, 4, "dev_sink2_pct", lambda value: "nan"), "not a number"),
    "underscore in a number": (lambda folder: spoil_figure(folder, 11, "dev_sink0_pct", lambda value: "1_0"),
                               "not a number"),
    "missing figure": (lambda folder: spoil_log(folder, 5, "dev_source_pct", "dev_src_pct"), "missing dev_source_pct"),
    "ngspice error": (lambda folder: spoil_log(folder, 6, "Note: Simulation", "Error: no such vector a3\nNote: S"),
                      "ngspice error"),
    "printed twice": (lambda folder: spoil_log(folder, 8, "Note: Simulation", "dev_sink0_pct = 0.1\nNote: S"),
                      "printed twice"),
    "deviations off": (lambda folder: spoil_figure(folder, 9, "dev_sink0_pct",
                                                   lambda value: f"{float(value) + 0.01:.10e}"), "add up"),
    "schematic sample": (lambda folder: (folder / "tt_sample_10" / "cells.spice").write_text(SCHEMATIC),
                         "mix netlists"),
}


@pytest.mark.parametrize("case", list(MISMATCH_GARBLED))
def test_garbled_samples(tmp_path, case):
    spoil, words = MISMATCH_GARBLED[case]
    write_samples(tmp_path / "mismatch")
    spoil(tmp_path / "mismatch")
    print(f"{case}: expecting '{words}'")
    with pytest.raises(MismatchError, match=words.replace("[", r"\[").replace("]", r"\]")):
        plot_mismatch.read_samples(tmp_path / "mismatch", "tt", 30)


def write_values(folder, sigmas):
    lines = ["row,where,value,unit,netlist"]
    lines += [f'mismatch_{name},"tt, sigma of 30 samples",{sigma!r},%,configured' for name, sigma in sigmas.items()]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def test_plot_mismatch(tmp_path):
    written = write_samples(tmp_path / "mismatch")
    sigmas = {name: float(np.std(values, ddof=1)) for name, values in written.items()}
    write_values(tmp_path, sigmas)
    result = run("scripts/plot_mismatch.py", tmp_path / "mismatch", tmp_path / "mismatch.png")
    assert result.returncode == 0
    assert "source: sigma {:.4f} % agrees with values.csv".format(sigmas["source"]) in result.stdout
    check_png(tmp_path / "mismatch.png")


def test_plot_mismatch_against_values(tmp_path):
    written = write_samples(tmp_path / "mismatch")
    sigmas = {name: float(np.std(values, ddof=1)) for name, values in written.items()}
    sigmas["sink1"] *= 1.01
    write_values(tmp_path, sigmas)
    result = run("scripts/plot_mismatch.py", tmp_path / "mismatch", tmp_path / "mismatch.png")
    check_failure(result, "FAIL", "sigma of sink1", "values.csv says")
    assert not (tmp_path / "mismatch.png").exists()


# Synthetic wake-ups at three corners

def write_wake(folder, tau):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED)
    time = time_grid(40e-6, 5, 20e-9)
    pd = 1.8 * (1 - np.clip((time - 2e-6) / 100e-9 + 0.5, 0, 1))
    byp = 1.8 * (1 - np.clip((time - 9e-6) / 100e-9 + 0.5, 0, 1))
    outputs = {f"out_{name}": UNIT * (1 - np.exp(-np.maximum(time - 2e-6, 0) / tau)) for name in OUTPUTS}
    write_wrdata(folder / "wake.dat", ["time", "pd", "byp", *outputs], [time, pd, byp, *outputs.values()])
    write_wrdata(folder / "settled.dat", ["v(vdda)", *outputs], [[1.8]] + [[UNIT]] * len(outputs))


def test_plot_wake_corners(tmp_path):
    for corner, tau in (("tt", 1e-6), ("ss_cold", 2e-6), ("ff_hot", 0.8e-6)):
        write_wake(tmp_path / "wake" / corner, tau)
    result = run("scripts/plot_wake_corners.py", tmp_path / "wake", tmp_path / "wake_corners.png")
    assert result.returncode == 0
    assert "netlist: extracted layout" in result.stdout
    check_png(tmp_path / "wake_corners.png")


@pytest.mark.parametrize("case", ["missing corner", "garbled corner"])
def test_plot_wake_corners_fails(tmp_path, case):
    for corner in ("tt", "ss_cold", "ff_hot"):
        write_wake(tmp_path / "wake" / corner, 1e-6)
    if case == "missing corner":
        shutil.rmtree(tmp_path / "wake" / "ss_cold")
        words = ("ss_cold", "missing")
    else:
        replace_field(tmp_path / "wake" / "ff_hot" / "wake.dat", 40, 3, "1.0e-05x")
        words = ("not a number",)
    result = run("scripts/plot_wake_corners.py", tmp_path / "wake", tmp_path / "wake_corners.png")
    check_failure(result, "FAIL", *words)
    assert not (tmp_path / "wake_corners.png").exists()
