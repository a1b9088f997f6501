# Invela model simulations
"""Write the model's headers and its decks from model/decks; simulation runs them."""

import os
import re

from simulation import SimError, ngspice

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")
TEMP_LINE = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE)
SEED_LINE = re.compile(r"^\.option\s+seed=\S+\s*$", re.MULTILINE)
MISMATCH_LINE = re.compile(r"^\.param\s+MC_MM_SWITCH=\S+\s*$", re.MULTILINE)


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
    """Fill one of the model's decks; op_only cuts it at its @OP_ONLY_END@ line."""
    return ngspice.write_deck(os.path.join(DECKS, template), target, values, op_only)
