# Shared bench runner for the project tests

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/invela.toml"
LINE = re.compile(r"^(?P<bench>\S+) (?P<where>[^:]+): (?P<figures>.*)$")


def parse_figures(text, bench):
    """Map each run's label ('tt', 'tt temp=27 vdd=1.8') to its printed figures."""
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
                raise AssertionError(f"unparsed figure in: {line}")
        runs[match["where"]] = figures
    return runs


@pytest.fixture
def run_bench():
    """Run one bench through 'signoff sim' and return its figures by run."""
    def run(bench, corner="tt", at=None, config=CONFIG, schematic=False):
        if shutil.which("signoff") is None:
            pytest.fail("signoff is not on PATH")
        command = ["signoff", "sim", config, bench, "--corner", corner]
        for setting in [at] if isinstance(at, str) else at or []:
            command += ["--at", setting]
        if schematic:
            command.append("--schematic")
        print("running:", " ".join(command), flush=True)
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(result.stdout)
        runs = parse_figures(result.stdout, bench)
        assert runs, f"no figures from bench {bench}:\n{result.stdout}\n{result.stderr}"
        return runs
    return run
