# Shared bench runner for the project tests

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/invela.toml"
sys.path.insert(0, str(ROOT / "scripts"))
from sim_figures import parse_figures  # noqa: E402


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
