# ngspice runs and logs
"""Write decks, run ngspice in batch, and read what it printed."""

import os
import re
import subprocess

from simulation import SimError
from simulation.tables import read_table

# An error line of ngspice's log, or signoff's summary of one ('ngspice: Error: ...')
ERROR_LINE = re.compile(r"^\s*(?:ngspice:\s*)?(?:Error|ERROR|Fatal|FATAL)")
FIGURE = re.compile(r"^(?P<name>[A-Za-z_]\w*)\s*=\s*(?P<value>\S+)\s*$")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
OP_ONLY = "@OP_ONLY_END@"
MIN_NODES = 10


# Logs
def is_error(line):
    """Whether one line of ngspice's log or output reports an error."""
    return ERROR_LINE.match(line) is not None


def check_log(text, source):
    """Refuse a log that holds an ngspice error line, which voids its run."""
    for number, line in enumerate(text.splitlines(), 1):
        if is_error(line):
            raise SimError(f"{source}: line {number} is an ngspice error, which voids the run: {line.strip()}")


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
            found[match["name"]] = float(match["value"])
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"{source}: missing {', '.join(missing)}")
    return found


# Decks
def write_deck(template, target, values, op_only=False):
    """Fill a deck's @KEY@ fields; op_only cuts it at its @OP_ONLY_END@ line."""
    with open(template, encoding="ascii") as handle:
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
    check_log(text, log_path)
    if result.returncode != 0:
        raise SimError(f"{log_path}: ngspice exited with {result.returncode}")
    if done not in text:
        raise SimError(f"{log_path}: no '{done}' line, the run stopped early")
    return text


# Operating points
def write_nodesets(pairs, target, source):
    """Write (node, voltage) pairs as .nodeset lines; too few nodes fail."""
    lines = [f"+ v({node})={value:.10g}" for node, value in pairs]
    if len(lines) < MIN_NODES:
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
                try:
                    pairs.append((name, float(value)))
                except ValueError:
                    raise SimError(f"{nodes_path}: {name} is not a number ({value.strip()})") from None
    return write_nodesets(pairs, target, nodes_path)


def nodesets_from_trace(trace_path, target):
    """Turn a transient's last row ('wrdata all') into .nodeset lines for its node voltages."""
    names, data = read_table(trace_path, scale="time", all_vectors=True)
    pairs = []
    for name, value in zip(names[1:], data[-1, 1:]):
        if "#" in name or not name.startswith("v(") and "(" in name:
            continue
        pairs.append((name[2:-1] if name.startswith("v(") else name, value))
    return write_nodesets(pairs, target, trace_path)
