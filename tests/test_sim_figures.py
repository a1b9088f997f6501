# Figure parser tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from sim_figures import parse_figures  # noqa: E402

PRINTED = """noise tt: in_10k_pa=3.3479, in_1k_pa=14.983
noise ss_cold: ngspice: Error: -729637 out of range for sqrt, Error: -729637 out of range for sqrt and 711 more; see run.log
dc tt temp=-40 vdd=1.62: isink0_ua=8.587, note=typical
row noise_10k, met: 3.3479 pA/rtHz (at most 5) at tt
"""


def test_figures_by_run():
    runs = parse_figures(PRINTED, "dc", strict=False)
    print(f"dc runs: {runs}")
    assert runs == {"tt temp=-40 vdd=1.62": {"isink0_ua": 8.587, "note": "typical"}}


def test_failed_run_gives_no_figures():
    runs = parse_figures(PRINTED, "noise", strict=False)
    print(f"noise runs: {runs}")
    assert runs == {"tt": {"in_10k_pa": 3.3479, "in_1k_pa": 14.983}}


def test_strict_refuses_what_is_not_a_number():
    print("strict parse of the noise lines must fail on the error line")
    with pytest.raises(ValueError, match="unparsed figure"):
        parse_figures(PRINTED, "noise")
    with pytest.raises(ValueError, match="unparsed figure"):
        parse_figures(PRINTED, "dc")


def test_an_ngspice_error_voids_a_run_with_figures():
    text = "noise ff_hot: in_10k_pa=4.1, ngspice: Error: no such vector out_sink3\nnoise tt: in_10k_pa=3.3\n"
    runs = parse_figures(text, "noise", strict=False)
    print(f"noise runs: {runs}")
    assert runs == {"tt": {"in_10k_pa": 3.3}}
    with pytest.raises(ValueError, match="ngspice error"):
        parse_figures(text, "noise")
