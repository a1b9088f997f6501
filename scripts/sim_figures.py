# Figures printed by signoff sim

import re

LINE = re.compile(r"^(?P<bench>\S+) (?P<where>[^:]+): (?P<figures>.*)$")


def parse_figures(text, bench, strict=True):
    """Map each run's label ('tt', 'tt temp=27 vdd=1.8') to its printed figures.

    A figure that is not a number fails when strict, and is kept as text otherwise.
    """
    runs = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match["bench"] != bench:
            continue
        figures = {}
        for item in match["figures"].split(", "):
            name, _, value = item.partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                if strict:
                    raise ValueError(f"unparsed figure in: {line}")
                figures[name] = value
        runs[match["where"]] = figures
    return runs
