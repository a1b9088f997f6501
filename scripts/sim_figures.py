# Figures printed by signoff sim

import re

from simulation.ngspice import is_error

LINE = re.compile(r"^(?P<bench>\S+) (?P<where>[^:]+): (?P<figures>.*)$")
NAME = re.compile(r"\w+")


def parse_figures(text, bench, strict=True):
    """Map each run's label ('tt', 'tt temp=27 vdd=1.8') to its printed figures.

    An item that is not name=number fails when strict. Otherwise a number of another
    form is kept as text, and a run whose line holds an ngspice error, which a failed
    run prints in place of its figures, is left out with whatever else it printed; so
    is a run left with no figures.
    """
    runs = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match["bench"] != bench:
            continue
        items = match["figures"].split(", ")
        if any(is_error(item) for item in items):
            if strict:
                raise ValueError(f"unparsed figure in: {line} (an ngspice error)")
            continue
        figures = {}
        for item in items:
            name, _, value = item.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                if strict:
                    raise ValueError(f"unparsed figure in: {line}")
                if NAME.fullmatch(name):
                    figures[name] = value
        if figures:
            runs[match["where"]] = figures
    return runs
