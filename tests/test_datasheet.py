# Datasheet table and noise plot readers

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402
import plot_noise  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_values(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.csv").write_text(HEADER + body)
    return folder


def test_min_typ_max_over_corners(tmp_path):
    spec = write_values(tmp_path / "spec", "noise_10k,tt,3.3,pA/rtHz,configured\n"
                        "noise_10k,ss_cold,2.8,pA/rtHz,configured\nnoise_10k,ff_hot,4.1,pA/rtHz,configured\n"
                        "bypass_tau_n,tt,0.03,us,schematic\nbypass_tau_n,ss_cold,0.71,us,schematic\n")
    rows = {row["name"]: row for row in datasheet_table.gather([str(spec)], {})}
    print(f"datasheet: {rows['noise_10k']}")
    assert (rows["noise_10k"]["min"], rows["noise_10k"]["typ"], rows["noise_10k"]["max"]) == (2.8, 3.3, 4.1)
    assert rows["noise_10k"]["source"] == "extracted"
    assert rows["bypass_tau_n"]["source"] == "schematic"


@pytest.mark.parametrize("body", ["noise_10k,tt,nan,pA/rtHz,configured\n", "noise_10k,tt,x,pA/rtHz,configured\n", ""])
def test_garbled_values_fail(tmp_path, body):
    spec = write_values(tmp_path / "spec", body)
    with pytest.raises(ValueError):
        datasheet_table.gather([str(spec)], {})


def test_wrong_columns_fail(tmp_path):
    (tmp_path / "values.csv").write_text("row,value\nnoise_10k,3.3\n")
    with pytest.raises(ValueError):
        datasheet_table.read_values(str(tmp_path))


def test_noise_spectra_must_be_there_and_positive(tmp_path):
    with pytest.raises(ValueError):
        plot_noise.read_spectra(str(tmp_path))
    (tmp_path / "spectra.csv").write_text("frequency,model_sink0\n1,1e-12\n10,-1e-12\n")
    with pytest.raises(ValueError):
        plot_noise.read_spectra(str(tmp_path))
    (tmp_path / "spectra.csv").write_text("frequency,model_sink0\n1,1e-12\n10,5e-13\n")
    assert plot_noise.read_spectra(str(tmp_path))["model_sink0"].tolist() == [1e-12, 5e-13]


def test_the_table_script_fails_without_a_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet_table.py"), str(tmp_path / "t.rst"),
                             str(tmp_path / "none"), "--run", "nothing"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
