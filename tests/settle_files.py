# Shared helpers of the settling script tests

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


# Waveforms are made at test time, in pytest's temporary folders, so tests/cases holds none.

def time_grid(stop, seed, longest):
    """Uneven steps of 5 ns to `longest`, as ngspice's own time steps are uneven."""
    steps = np.random.default_rng(seed).uniform(5e-9, longest, int(stop / 5e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def write_wrdata(path, names, columns):
    """Write the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    lines = [" " + "".join(f"{name:<16}" for name in names).rstrip() + " "]
    for row in zip(*columns):
        lines.append("".join(f" {value:.8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run_script(script, folder, *arguments, env_folder=True):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if env_folder:
        environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, script, *arguments], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def check(name, value, expected, tolerance=0.01):
    print(f"check {name}: measured {value:.4f}, expected {expected:.4f} (within {tolerance})")
    assert value == pytest.approx(expected, abs=tolerance)


def measured(script, folder):
    """Run a measurement script on a folder that must pass, and return its figures."""
    result = run_script(script, folder)
    assert result.returncode == 0, result.stderr
    return figures(result)


def check_failure(result, figure, *words):
    print(f"check failure: exit {result.returncode}, message names {words}, no {figure}")
    assert result.returncode != 0
    assert figure not in result.stdout
    for word in words:
        assert word in result.stderr


# Damage done to a written file

def replace_field(path, line, column, text):
    lines = path.read_text().splitlines()
    fields = lines[line].split()
    fields[column] = text
    lines[line] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def drop_field(path, line):
    lines = path.read_text().splitlines()
    lines[line] = " ".join(lines[line].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def keep_lines(path, count):
    path.write_text("\n".join(path.read_text().splitlines()[:count]) + "\n")


def drop_header(path):
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")


def rename_column(path, old, new):
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(old, new)
    path.write_text("\n".join(lines) + "\n")


def add_row(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[-1]]) + "\n")
