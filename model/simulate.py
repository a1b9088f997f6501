# Invela model simulations
"""Write the model's decks from model/decks, run ngspice, and read what it printed."""

import os
import re
import subprocess

import numpy as np

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE)
SEED_LINE = re.compile(r"^\.option\s+seed=\S+\s*$", re.MULTILINE)
MISMATCH_LINE = re.compile(r"^\.param\s+MC_MM_SWITCH=\S+\s*$", re.MULTILINE)
OP_ONLY = "@OP_ONLY_END@"


class SimError(Exception):
    pass


def progress(text):
    print(f"model: {text}", flush=True)


# Headers
def write_header(source, target, temp=None, seed=None, mismatch=False):
    """Copy the corner's header, at another temperature or with mismatch and a seed."""
    with open(source, encoding="ascii") as handle:
        text = handle.read()
    if temp is not None:
        text, count = TEMP_LINE.subn(f".temp {temp:g}", text)
        if count != 1:
            raise SimError(f"{source}: expected one .temp line, found {count}")
    if seed is not None:
        text, count = SEED_LINE.subn(f".option seed={seed:d}", text)
        if count != 1:
            raise SimError(f"{source}: expected one .option seed line, found {count}")
    if mismatch:
        text, count = MISMATCH_LINE.subn(".param MC_MM_SWITCH=1", text)
        if count != 1:
            raise SimError(f"{source}: expected one MC_MM_SWITCH line, found {count}")
    with open(target, "w", encoding="ascii") as handle:
        handle.write(text)
    return target


# Decks
def write_deck(template, target, values, op_only=False):
    """Fill a deck's @KEY@ fields; op_only cuts it at its @OP_ONLY_END@ line.

    A template named without a folder is one of the model's decks; one with a folder
    is read from the project's root (the noise bench's decks).
    """
    path = template if os.sep in template else os.path.join(DECKS, template)
    with open(path, encoding="ascii") as handle:
        text = handle.read()
    if op_only:
        if OP_ONLY not in text:
            raise SimError(f"{template} has no {OP_ONLY} line")
        text = text[:text.index(OP_ONLY)] + ".endc\n.end\n"
    else:
        text = text.replace(OP_ONLY + "\n", "")
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise SimError(f"{template}: fields left unfilled: {', '.join(sorted(set(left)))}")
    with open(target, "w", encoding="ascii") as handle:
        handle.write(text)
    return target


def run(deck, folder, done):
    """Run one deck in batch; an ngspice error, a missing end marker or a crash fails."""
    log_path = os.path.splitext(deck)[0] + ".log"
    with open(log_path, "w", encoding="ascii", errors="replace") as log:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, check=False)
    with open(log_path, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    errors = [line for line in text.splitlines() if line.lstrip().startswith("Error")]
    if result.returncode != 0:
        raise SimError(f"{log_path}: ngspice exited with {result.returncode}")
    if errors:
        raise SimError(f"{log_path}: {errors[0].strip()}")
    if done not in text:
        raise SimError(f"{log_path}: no '{done}' line, the run stopped early")
    return text


def figures(text, names, source):
    """The named 'name = value' lines of a log; each must be there once, a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match["name"] in names:
            if match["name"] in found:
                raise SimError(f"{source}: {match['name']} printed twice")
            if not NUMBER.fullmatch(match["value"]):
                raise SimError(f"{source}: {match['name']} is not a number ({match['value']})")
            value = float(match["value"])
            found[match["name"]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"{source}: missing {', '.join(missing)}")
    return found


def spectrum(path):
    """A wrdata noise spectrum: frequency and density, two named columns."""
    if not os.path.isfile(path):
        raise SimError(f"{path}: missing")
    with open(path, encoding="ascii", errors="replace") as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 3:
        raise SimError(f"{path}: fewer than two rows of numbers")
    if rows[0] != ["frequency", "onoise_spectrum"]:
        raise SimError(f"{path}: header {' '.join(rows[0])!r} is not 'frequency onoise_spectrum'")
    try:
        table = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise SimError(f"{path}: a field is not a number") from None
    if table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise SimError(f"{path}: rows must be two finite numbers")
    freq, density = table[:, 0], table[:, 1]
    if np.any(np.diff(freq) <= 0) or np.any(density <= 0):
        raise SimError(f"{path}: frequencies must rise and densities be positive")
    return freq, density ** 2


def write_nodesets(pairs, target, source):
    """Write (node, value text) pairs as .nodeset lines; a garbled value or few nodes fail."""
    lines = []
    for node, field in pairs:
        try:
            value = float(field)
        except ValueError:
            raise SimError(f"{source}: {node} is not a number ({field.strip()})") from None
        lines.append(f"+ v({node})={value:.10g}")
    if len(lines) < 10:
        raise SimError(f"{source}: only {len(lines)} nodes")
    with open(target, "w", encoding="ascii") as handle:
        handle.write(".nodeset\n" + "\n".join(lines) + "\n")
    return len(lines)


def nodesets(nodes_path, target, prefix="xdut."):
    """Turn an op's 'print all' into .nodeset lines for the macro's nodes."""
    pairs = []
    with open(nodes_path, encoding="ascii", errors="replace") as handle:
        for line in handle:
            name, sep, value = line.partition("=")
            name = name.strip()
            if sep and "#" not in name and name.startswith(prefix):
                pairs.append((name, value))
    return write_nodesets(pairs, target, nodes_path)


def nodesets_from_trace(trace_path, target):
    """Turn a transient's last row (wrdata all, with vector names) into .nodeset lines."""
    if not os.path.isfile(trace_path):
        raise SimError(f"{trace_path}: missing")
    with open(trace_path, encoding="ascii", errors="replace") as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) < 2 or rows[0][0] != "time":
        raise SimError(f"{trace_path}: no named columns and rows")
    names, last = rows[0], rows[-1]
    if len(last) != len(names):
        raise SimError(f"{trace_path}: the last row has {len(last)} fields for {len(names)} names")
    pairs = []
    for name, field in zip(names[1:], last[1:]):
        if "#" in name or not name.startswith("v(") and "(" in name:
            continue
        pairs.append((name[2:-1] if name.startswith("v(") else name, field))
    return write_nodesets(pairs, target, trace_path)
