# Shared simulator output: tables, logs, runs and the noise measurement

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest
from settle_files import (ROOT, drop_field, drop_header, keep_lines, rename_column, replace_field,
                          time_grid, write_wrdata)

from simulation import SimError, ngspice, noise, tables

UNIT = 10e-6


def write(path, text):
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)
    return str(path)


def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so its files cannot be checked")


# Tables

def write_trace(path):
    """A transient table of known columns: time, a supply, two outputs of opposite sign."""
    time = time_grid(2e-6, 5, 15e-9)
    columns = {"time": time, "vdda": 1.8 - 0.1 * time / time[-1], "out_sink0": UNIT * (1 - np.exp(-time / 3e-7)),
               "out_source": -UNIT * np.ones_like(time)}
    write_wrdata(path, list(columns), list(columns.values()))
    return columns


def test_table_reads_back(tmp_path):
    written = write_trace(tmp_path / "trace.dat")
    names, data = tables.read_table(tmp_path / "trace.dat", scale="time", required=("out_source",))
    print(f"tables: {names}, {data.shape[0]} rows")
    assert names == list(written)
    for index, name in enumerate(names):
        assert data[:, index] == pytest.approx(written[name], rel=1e-7, abs=1e-15)


GARBLED = {
    "missing file": (lambda path: path.unlink(), {}, "missing"),
    "empty file": (lambda path: path.write_text(""), {}, "empty"),
    "blank lines only": (lambda path: path.write_text("\n  \n"), {}, "empty"),
    "no header": (drop_header, {}, "wr_vecnames"),
    "header only": (lambda path: keep_lines(path, 1), {}, "no rows of numbers"),
    "repeated column": (lambda path: rename_column(path, "out_source", "out_sink0 "), {}, "repeated column out_sink0"),
    "ragged row": (lambda path: drop_field(path, 40), {}, "line 41 has 3 fields, the header names 4"),
    "extra field": (lambda path: replace_field(path, 40, 3, "1e-5 2e-5"), {}, "5 fields"),
    "text in a field": (lambda path: replace_field(path, 30, 2, "1.0e-05x"), {}, "column out_sink0 is not a number"),
    "underscore in a number": (lambda path: replace_field(path, 30, 2, "1_0"), {}, "not a number"),
    "nan": (lambda path: replace_field(path, 30, 3, "nan"), {}, "column out_source is nan"),
    "minus nan": (lambda path: replace_field(path, 30, 3, "-nan"), {}, "is -nan"),
    "infinity": (lambda path: replace_field(path, 30, 1, "Inf"), {}, "column vdda is Inf"),
    "time backwards": (lambda path: replace_field(path, 50, 0, "1e-9"), {}, "time runs backwards"),
    "other scale": (lambda path: None, {"scale": "temp_c"}, "first column is time, not temp_c"),
    "missing columns": (lambda path: None, {"required": ("byp", "vdda", "pd")}, "no column byp, pd"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_table(tmp_path, case):
    spoil, options, words = GARBLED[case]
    path = tmp_path / "trace.dat"
    write_trace(path)
    spoil(path)
    print(f"{case}: expecting '{words}'")
    with pytest.raises(SimError, match=words):
        tables.read_table(path, **options)


TABLE_DECK = """tables format check
vin n0 0 dc 0 pwl(0 0 5u 5)
{ladder}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 5u
wrdata trace.dat v(n6) i(vin)
wrdata all.dat all
.endc
.end
"""


def run_ladder(folder):
    """A ramp across twelve equal resistors in series: node k carries (12 - k) / 12 of it."""
    needs_ngspice()
    ladder = "\n".join(f"r{k} n{k} {f'n{k + 1}' if k < 11 else '0'} 1k" for k in range(12))
    (folder / "ladder.sp").write_text(TABLE_DECK.format(ladder=ladder))
    subprocess.run(["ngspice", "-b", "ladder.sp"], cwd=folder, capture_output=True, check=True)


def test_ngspice_tables(tmp_path):
    run_ladder(tmp_path)
    names, data = tables.read_table(tmp_path / "trace.dat", scale="time")
    time = data[:, 0]
    print(f"tables: ngspice wrote {names}, {len(time)} rows to {time[-1]:g} s")
    assert names == ["time", "v(n6)", "i(vin)"]
    assert time[-1] == pytest.approx(5e-6)
    assert data[:, 1] == pytest.approx(time * 1e6 * 6 / 12, abs=1e-9)
    assert data[:, 2] == pytest.approx(-time * 1e6 / 12e3, rel=1e-6, abs=1e-15)

    # 'wrdata all' names the scale twice
    with pytest.raises(SimError, match="repeated column time"):
        tables.read_table(tmp_path / "all.dat")
    names, data = tables.read_table(tmp_path / "all.dat", scale="time", all_vectors=True)
    print(f"tables: 'wrdata all' read as {names}")
    assert names.count("time") == 1 and "vin#branch" in names
    assert data[-1, names.index("n3")] == pytest.approx(5 * 9 / 12)


def test_all_vectors_copy_must_match(tmp_path):
    path = tmp_path / "all.dat"
    time = np.linspace(0, 1e-6, 12)
    write_wrdata(path, ["time", "a", "time"], [time, time * 2, time])
    names, data = tables.read_table(path, all_vectors=True)
    assert names == ["time", "a"] and data.shape == (12, 2)
    write_wrdata(path, ["time", "a", "time"], [time, time * 2, time * 1.5])
    with pytest.raises(SimError, match="differs from the scale"):
        tables.read_table(path, all_vectors=True)
    write_wrdata(path, ["time", "time", "a", "time"], [time, time, time * 2, time])
    with pytest.raises(SimError, match="repeated column time"):
        tables.read_table(path, all_vectors=True)
    write_wrdata(path, ["time", "a", "a"], [time, time, time])
    with pytest.raises(SimError, match="repeated column a"):
        tables.read_table(path, all_vectors=True)


# Spectra

def test_spectrum_reads_and_squares(tmp_path):
    path = write(tmp_path / "s.dat", "frequency onoise_spectrum\n1 2e-12\n10 1e-12\n100 5e-13\n")
    freq, psd = tables.spectrum(path)
    assert freq.tolist() == [1, 10, 100]
    assert psd == pytest.approx([4e-24, 1e-24, 2.5e-25])


@pytest.mark.parametrize("body", [
    "",                                                      # empty
    "1 2e-12\n10 1e-12\n100 5e-13\n",                        # no names
    "frequency onoise_spectrum\n1 2e-12\n10 garbled\n100 5e-13\n",
    "frequency onoise_spectrum\n1 2e-12\n10 1e-12 3\n100 5e-13\n",
    "frequency onoise_spectrum\n1 2e-12\n10 -1e-12\n100 5e-13\n",
    "frequency onoise_spectrum\n10 2e-12\n1 1e-12\n100 5e-13\n",
    "frequency onoise_spectrum\n1 2e-12\n10 nan\n100 5e-13\n",
    "frequency onoise_spectrum\n1 2e-12\n",                  # one row
    "frequency inoise_spectrum\n1 2e-12\n10 1e-12\n",        # another vector
    "frequency onoise_spectrum x\n1 2e-12 1\n10 1e-12 1\n",  # a third column
])
def test_spectrum_fails_on_garbled(tmp_path, body):
    path = write(tmp_path / "s.dat", body)
    with pytest.raises(SimError):
        tables.spectrum(path)


def test_spectrum_fails_when_missing(tmp_path):
    with pytest.raises(SimError):
        tables.spectrum(str(tmp_path / "none.dat"))


# Logs

@pytest.mark.parametrize("line", [
    "Error: no such vector out_sink3",
    "  Error on line 12 : x1 a 0 nosuchcell",
    "ERROR: (internal)  This can't happen",
    "Error(parse.c--checkvalid): i(vs) : no such vector.",
    "Fatal: Tox = 0 is not positive.",
    "FATAL error in the deck",
    "Errors in the deck",
    "ngspice: Error: -729637 out of range for sqrt",
])
def test_error_lines_are_found(line):
    print(f"error line: {line!r}")
    assert ngspice.is_error(line)
    with pytest.raises(SimError, match="line 3 is an ngspice error, which voids the run"):
        ngspice.check_log(f"line_n_v = 0.7\nNote: fine\n{line}\ni_sink0_a = 1e-5\n", "run.log")


@pytest.mark.parametrize("line", [
    "Warning: Nodeset on non-existent node - time, ignored",
    "Note: Transient op finished successfully",
    "err_pct = 0.2",
    "model: 10 kHz noise error worst at source",
    "Warning : an Error further on",
    "",
])
def test_other_lines_are_not_errors(line):
    assert not ngspice.is_error(line)
    ngspice.check_log(f"line_n_v = 0.7\n{line}\n", "run.log")


def test_figures_read_each_name_once():
    text = "line_n_v = 7.085e-01\nnoise: ignored\ni_sink0_a = 1.0099E-05\n"
    print("simulation: two figures read from a log")
    assert ngspice.figures(text, ["line_n_v", "i_sink0_a"], "log") == {"line_n_v": 0.7085, "i_sink0_a": 1.0099e-05}


@pytest.mark.parametrize("text", [
    "line_n_v = 0.7\n",                          # one missing
    "line_n_v = 0.7\ni_sink0_a = 1e-5x\n",       # garbled number
    "line_n_v = 0.7\ni_sink0_a = nan\n",         # not finite
    "line_n_v = 0.7\ni_sink0_a = 1_0\n",         # Python's float takes it, ngspice never prints it
    "line_n_v = 0.7\nline_n_v = 0.7\ni_sink0_a = 1e-5\n",  # printed twice
])
def test_figures_fail_on_missing_or_garbled(text):
    with pytest.raises(SimError):
        ngspice.figures(text, ["line_n_v", "i_sink0_a"], "log")


# Runs

RUNS = {
    # an unknown subcircuit: ngspice stops and exits 1
    "unknown subcircuit": ("x1 a 0 nosuchcell\nv1 a 0 1\n.control\nop\necho \"model bad done\"\n",
                           "line 1 is an ngspice error"),
    # ngspice exits 0 and prints the end marker after the error line
    "error in a finished run": ("r1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(nosuch)\n"
                                "echo \"model bad done\"\n", "line .* is an ngspice error"),
    "no end marker": ("r1 a 0 1k\nv1 a 0 1\n.control\nop\n", "stopped early"),
}


@pytest.mark.parametrize("case", list(RUNS))
def test_a_failed_run_fails(tmp_path, case):
    needs_ngspice()
    body, words = RUNS[case]
    deck = write(tmp_path / "bad.sp", f"* bad deck\n{body}.endc\n.end\n")
    print(f"simulation: {case}, expecting '{words}'")
    with pytest.raises(SimError, match=words):
        ngspice.run(deck, str(tmp_path), "model bad done")


def test_deck_fields_must_all_be_filled(tmp_path):
    template = write(tmp_path / "t.sp", "* t\n.include @HEADER@\n@NETLIST@\n.control\n@OP_ONLY_END@\n.endc\n.end\n")
    target = str(tmp_path / "d.sp")
    ngspice.write_deck(template, target, {"HEADER": "h.spice", "NETLIST": "x1 a b c"}, op_only=True)
    with open(target, encoding="ascii") as handle:
        assert handle.read() == "* t\n.include h.spice\nx1 a b c\n.control\n.endc\n.end\n"
    with pytest.raises(SimError, match="@NETLIST@"):
        ngspice.write_deck(template, target, {"HEADER": "h.spice"})


# Operating points

def test_nodesets_read_an_op_and_fail_when_garbled(tmp_path):
    nodes = "".join(f"xdut.n{i} = {0.1 * i}\n" for i in range(12)) + "vsup#branch = 1e-5\nother = 3\n"
    path = write(tmp_path / "nodes.txt", nodes)
    target = str(tmp_path / "nodeset.inc")
    assert ngspice.nodesets(path, target) == 12
    with open(target, encoding="ascii") as handle:
        assert "+ v(xdut.n3)=0.3" in handle.read()
    with pytest.raises(SimError):
        ngspice.nodesets(write(tmp_path / "bad.txt", nodes.replace("= 0.3", "= 0.3x")), target)
    with pytest.raises(SimError):
        ngspice.nodesets(write(tmp_path / "few.txt", "xdut.a = 1\n"), target)


def test_nodesets_from_a_transient(tmp_path):
    run_ladder(tmp_path)
    target = tmp_path / "nodeset.inc"
    count = ngspice.nodesets_from_trace(str(tmp_path / "all.dat"), str(target))
    text = target.read_text()
    print(text)
    assert count == 12
    assert "+ v(n0)=5\n" in text and "+ v(n6)=2.5\n" in text and "+ v(n9)=1.25\n" in text
    assert "time" not in text and "branch" not in text
    replace_field(tmp_path / "all.dat", 30, 4, "nan")
    with pytest.raises(SimError, match="nan"):
        ngspice.nodesets_from_trace(str(tmp_path / "all.dat"), str(target))


# The noise measurement

def test_noise_bench_fails_outside_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "scripts/noise_bench.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr and "in_10k_pa" not in result.stdout


def test_noise_fails_on_a_broken_run(tmp_path):
    needs_ngspice()
    print("simulation: the noise measurement with a missing header must fail")
    with pytest.raises(SimError, match="noise_op"):
        noise.measure(str(tmp_path), str(tmp_path / "no_header.spice"), str(tmp_path / "no_netlist.spice"))
