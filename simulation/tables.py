# ngspice wrdata tables
"""Read the tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""

import os
import re

import numpy as np

from simulation import SimError

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)
SPECTRUM = ["frequency", "onoise_spectrum"]


def read_table(path, scale=None, required=(), all_vectors=False):
    """Read one wrdata table: its vector names and its rows as an array.

    scale is the name the first column must have, required the columns that must be
    there. A column named time may not run backwards. 'wrdata all' names the scale
    again as a vector: with all_vectors that copy must equal the scale, and is dropped.
    """
    if not os.path.isfile(path):
        raise SimError(f"{path}: missing")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    if not lines:
        raise SimError(f"{path}: empty")

    # read the vector names
    _, names = lines[0]
    for name in names:
        if NUMBER.fullmatch(name) or NOT_FINITE.fullmatch(name):
            raise SimError(f"{path}: first line holds a number ({name}), not vector names;"
                           " write it with 'set wr_vecnames'")
    copies = [index for index, name in enumerate(names) if index > 0 and name == names[0]]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated and not (all_vectors and repeated == [names[0]] and len(copies) == 1):
        raise SimError(f"{path}: repeated column {', '.join(repeated)}")

    # read the rows of numbers
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise SimError(f"{path}: line {number} has {len(fields)} fields,"
                           f" the header names {len(names)}")
        for name, field in zip(names, fields):
            if NOT_FINITE.fullmatch(field):
                raise SimError(f"{path}: line {number}, column {name} is {field}")
            if not NUMBER.fullmatch(field):
                raise SimError(f"{path}: line {number}, column {name} is not a number ({field!r})")
        rows.append([float(field) for field in fields])
    if not rows:
        raise SimError(f"{path}: no rows of numbers")
    data = np.array(rows)

    # drop the scale's copy
    if repeated:
        if not np.array_equal(data[:, copies[0]], data[:, 0]):
            raise SimError(f"{path}: the second {names[0]} column differs from the scale")
        names = names[:copies[0]] + names[copies[0] + 1:]
        data = np.delete(data, copies[0], axis=1)

    # check the columns by name
    if scale is not None and names[0] != scale:
        raise SimError(f"{path}: first column is {names[0]}, not {scale}")
    missing = [name for name in required if name not in names]
    if missing:
        raise SimError(f"{path}: no column {', '.join(missing)}")
    for index, name in enumerate(names):
        if name == "time" and np.any(np.diff(data[:, index]) < 0):
            raise SimError(f"{path}: time runs backwards")
    return names, data


def spectrum(path):
    """A noise spectrum: frequencies and densities squared, A^2/Hz or V^2/Hz."""
    names, data = read_table(path, scale=SPECTRUM[0], required=SPECTRUM[1:])
    if names != SPECTRUM:
        raise SimError(f"{path}: header {' '.join(names)!r} is not {' '.join(SPECTRUM)!r}")
    if len(data) < 2:
        raise SimError(f"{path}: fewer than two rows of numbers")
    freq, density = data[:, 0], data[:, 1]
    if np.any(np.diff(freq) <= 0) or np.any(density <= 0):
        raise SimError(f"{path}: frequencies must rise and densities be positive")
    return freq, density ** 2
