# Wake-up settling script tests

import math
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from settle_files import (ROOT, add_row, check, drop_field, drop_header, figures, keep_lines,
                          rename_column, replace_field, run_script, time_grid, write_wrdata)
from settle_files import check_failure as failure

SCRIPT = "scripts/wake_settle.py"
PLOT = "scripts/plot_wake.py"
LN100 = math.log(100)
RELEASE = 2e-6
OPENING = 5e-6
HIGH = 1.8
UNIT = 10e-6


def grid(stop=40e-6):
    """Steps of 5 to 15 ns."""
    return time_grid(stop, 7, 15e-9)


def edge(time, middle, falling=True, width=100e-9):
    ramp = np.clip((time - middle) / width + 0.5, 0.0, 1.0)
    return HIGH * (1 - ramp) if falling else HIGH * ramp


def exponential(time, settled, tau, start=RELEASE):
    after = np.maximum(time - start, 0.0)
    return settled * (1 - np.exp(-after / tau))


def write_case(folder, outputs, release=RELEASE, opening=OPENING, pd=None, byp=None, order=None,
               settled_order=None, time=None):
    """outputs maps a column name to (settled value, waveform function of time)."""
    time = grid() if time is None else time
    columns = {
        "time": time,
        "pd": edge(time, release) if pd is None else pd(time),
        "byp": edge(time, opening) if byp is None else byp(time),
    }
    for name, (_, waveform) in outputs.items():
        columns[name] = waveform(time)
    order = order or ["pd", "byp"] + list(outputs)
    names = ["time"] + order
    write_wrdata(Path(folder) / "wake.dat", names, [columns[name] for name in names])
    settled_order = settled_order or list(outputs)
    write_wrdata(Path(folder) / "settled.dat", ["v(vdda)"] + settled_order,
                 [[HIGH]] + [[outputs[name][0]] for name in settled_order])


def run(folder, *arguments, env_folder=True):
    return run_script(SCRIPT, folder, *arguments, env_folder=env_folder)


def measured(folder):
    result = run(folder)
    assert result.returncode == 0, result.stderr
    return figures(result)


def check_failure(result, *words):
    failure(result, "t_wake_us", *words)


def four_outputs(taus):
    return {f"out_{name}": (UNIT, lambda time, tau=tau: exponential(time, UNIT, tau))
            for name, tau in taus.items()}


# Settling of clean waveforms

def test_clean_exponential(tmp_path):
    tau = 2e-6
    write_case(tmp_path, four_outputs({"sink0": tau, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}))
    found = measured(tmp_path)
    check("release_us", found["release_us"], RELEASE * 1e6)
    check("t_open_us", found["t_open_us"], (OPENING - RELEASE) * 1e6)
    check("t_sink0_us", found["t_sink0_us"], tau * LN100 * 1e6)
    check("t_sink1_us", found["t_sink1_us"], 1e-6 * LN100 * 1e6)
    check("t_wake_us", found["t_wake_us"], tau * LN100 * 1e6)


def test_ringing(tmp_path):
    tau, frequency = 2e-6, 1e6
    omega = 2 * math.pi * frequency

    def ringing(time):
        after = np.maximum(time - RELEASE, 0.0)
        return UNIT * (1 - np.exp(-after / tau) * np.cos(omega * after))

    # last lobe above the band peaks at 9.0 us after release, the next at 9.5 us stays inside
    def excess(after):
        return math.exp(-after / tau) * abs(math.cos(omega * after)) - 0.01

    expected = brentq(excess, 9.0e-6, 9.25e-6) * 1e6
    envelope = tau * LN100 * 1e6
    print(f"last exit {expected:.4f} us, envelope crossing {envelope:.4f} us")
    outputs = four_outputs({"sink0": 1e-6, "sink1": 1e-6, "source": 1e-6})
    outputs["out_sink2"] = (UNIT, ringing)
    write_case(tmp_path, outputs)
    found = measured(tmp_path)
    check("t_sink2_us", found["t_sink2_us"], expected)
    check("t_wake_us", found["t_wake_us"], expected)


def test_settled_before_opening(tmp_path):
    opening = 15e-6
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 0.5e-6, "sink2": 1e-6, "source": 1.5e-6}),
               opening=opening)
    found = measured(tmp_path)
    check("t_source_us", found["t_source_us"], 1.5e-6 * LN100 * 1e6)
    check("t_open_us", found["t_open_us"], (opening - RELEASE) * 1e6)
    check("t_wake_us", found["t_wake_us"], (opening - RELEASE) * 1e6)


def test_negative_source(tmp_path):
    tau = 4e-6
    outputs = four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6})
    outputs["out_source"] = (-UNIT, lambda time: exponential(time, -UNIT, tau))
    write_case(tmp_path, outputs)
    found = measured(tmp_path)
    check("t_source_us", found["t_source_us"], tau * LN100 * 1e6)
    check("t_wake_us", found["t_wake_us"], tau * LN100 * 1e6)


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_in_either_order(tmp_path, worst_first):
    taus = {"sink1": 3e-6, "sink0": 1e-6, "sink2": 2e-6, "source": 1.5e-6}
    outputs = four_outputs(taus)
    names = list(outputs) if worst_first else list(outputs)[::-1]
    print(f"wake.dat columns {names}, settled.dat in the reverse order")
    write_case(tmp_path, outputs, order=["byp"] + names[:2] + ["pd"] + names[2:], settled_order=names[::-1])
    found = measured(tmp_path)
    for name, tau in taus.items():
        check(f"t_{name}_us", found[f"t_{name}_us"], tau * LN100 * 1e6)
    check("t_wake_us", found["t_wake_us"], 3e-6 * LN100 * 1e6)


def test_path_arguments(tmp_path):
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 2e-6, "sink2": 1e-6, "source": 1e-6}))
    result = run(tmp_path, str(tmp_path / "wake.dat"), str(tmp_path / "settled.dat"), env_folder=False)
    assert result.returncode == 0, result.stderr
    check("t_wake_us", figures(result)["t_wake_us"], 2e-6 * LN100 * 1e6)


def test_no_files_named(tmp_path):
    result = run(tmp_path, env_folder=False)
    check_failure(result, "SIGNOFF_DIR")


# Waveforms that must not give a wake-up time

@pytest.mark.parametrize("settled, final", [(UNIT, 1.03 * UNIT), (UNIT, 0.97 * UNIT), (-UNIT, -0.97 * UNIT)])
def test_settled_to_wrong_value(tmp_path, settled, final):
    print(f"source settles to {final:.3e} A, its operating point is {settled:.3e} A")
    outputs = four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6})
    outputs["out_source"] = (settled, lambda time: exponential(time, final, 1e-6))
    write_case(tmp_path, outputs)
    result = run(tmp_path)
    check_failure(result, "not settled", "out_source ends 3.00 %")


def test_pd_rising(tmp_path):
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}),
               pd=lambda time: edge(time, RELEASE, falling=False))
    check_failure(run(tmp_path), "no release")


def test_pd_rising_before_its_fall(tmp_path):
    release = 3e-6

    def pd(time):
        return np.minimum(edge(time, 0.5e-6, falling=False), edge(time, release))

    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}),
               pd=pd)
    found = measured(tmp_path)
    check("release_us", found["release_us"], release * 1e6)
    check("t_open_us", found["t_open_us"], (OPENING - release) * 1e6)


def test_byp_falling_before_release(tmp_path):
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}),
               byp=lambda time: edge(time, 1e-6))
    check_failure(run(tmp_path), "no opening")


def test_byp_dip_before_release(tmp_path):
    opening = 12e-6

    # dip low from 1.0 to 1.5 us, then open at 12 us
    def byp(time):
        dip = edge(time, 1e-6) + edge(time, 1.5e-6, falling=False)
        return np.minimum(dip, edge(time, opening))

    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}),
               byp=byp)
    found = measured(tmp_path)
    check("t_open_us", found["t_open_us"], (opening - RELEASE) * 1e6)
    check("t_wake_us", found["t_wake_us"], (opening - RELEASE) * 1e6)


# Missing and garbled files

@pytest.mark.parametrize("name", ["wake.dat", "settled.dat"])
def test_missing_file(tmp_path, name):
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}))
    (tmp_path / name).unlink()
    check_failure(run(tmp_path), name, "missing")


GARBLED = {
    "text in a field": ("wake.dat", lambda path: replace_field(path, 500, 3, "1.0e-05x"), "not a number"),
    "underscore in a number": ("wake.dat", lambda path: replace_field(path, 500, 3, "1_0"), "not a number"),
    "ragged row": ("wake.dat", lambda path: drop_field(path, 800), "fields"),
    "nan sample": ("wake.dat", lambda path: replace_field(path, 700, 4, "nan"), "nan"),
    "nan settled": ("settled.dat", lambda path: replace_field(path, 1, 2, "-nan"), "-nan"),
    "nine rows": ("wake.dat", lambda path: keep_lines(path, 10), "9 rows"),
    "no header": ("wake.dat", drop_header, "wr_vecnames"),
    "no outputs": ("wake.dat", lambda path: rename_column(path, "out_", "cur_"), "no out_"),
    "outputs differ": ("settled.dat", lambda path: rename_column(path, "out_sink2", "out_sink9"),
                       "different outputs"),
    "two settled rows": ("settled.dat", add_row, "2 rows"),
    "empty settled": ("settled.dat", lambda path: path.write_text(""), "empty"),
    "zero settled": ("settled.dat", lambda path: replace_field(path, 1, 3, "0.00000000e+00"), "zero"),
    "no time": ("wake.dat", lambda path: rename_column(path, "time", "tick"), "no column time"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled(tmp_path, case):
    name, spoil, word = GARBLED[case]
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}))
    spoil(tmp_path / name)
    print(f"{case}: {name} spoiled, expecting '{word}'")
    check_failure(run(tmp_path), word)


# Files from ngspice itself

RC_DECK = """wake_settle format check
vpd pd 0 dc 0 pwl(0 1.8 1.95u 1.8 2.05u 0)
vbyp byp 0 dc 0 pwl(0 1.8 4.95u 1.8 5.05u 0)
vdrv drv 0 dc 1 pwl(0 0 1.95u 0 2.05u 1)
r1 drv n1 1k
c1 n1 0 2n
vsense0 n1 s0 0
rload0 s0 0 100k
vsense1 drv s1 0
rload1 s1 0 100k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let out_sink0 = i(vsense0)
let out_source = -i(vsense1)
wrdata settled.dat out_sink0 out_source
tran 10n 20u
let out_sink0 = i(vsense0)
let out_source = -i(vsense1)
wrdata wake.dat pd byp out_sink0 out_source
.endc
.end
"""


def test_ngspice_files(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH, so the wrdata format cannot be checked")
    (tmp_path / "rc.sp").write_text(RC_DECK)
    subprocess.run([ngspice, "-b", "rc.sp"], cwd=tmp_path, capture_output=True, check=True)

    # the op plot's scale (pd) comes first in settled.dat and must be skipped
    print((tmp_path / "settled.dat").read_text())
    tau = 1e3 * 100e3 / (1e3 + 100e3) * 2e-9
    found = measured(tmp_path)
    check("t_open_us", found["t_open_us"], 3.0)
    check("t_sink0_us", found["t_sink0_us"], tau * LN100 * 1e6, tolerance=0.02)
    check("t_wake_us", found["t_wake_us"], tau * LN100 * 1e6, tolerance=0.02)


# Plot

def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_plot(tmp_path):
    outputs = four_outputs({"sink0": 1e-6, "sink1": 2.5e-6, "sink2": 1.5e-6})
    outputs["out_source"] = (-UNIT, lambda time: exponential(time, -UNIT, 2e-6))
    write_case(tmp_path, outputs, opening=10e-6)
    picture = tmp_path / "wake.png"
    result = subprocess.run([sys.executable, PLOT, str(tmp_path / "wake.dat"), str(tmp_path / "settled.dat"),
                             str(picture), "--title", "synthetic wake-up"], cwd=ROOT, capture_output=True,
                            text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    width, height = png_size(picture)
    size = picture.stat().st_size
    print(f"check plot: {width} x {height} px, {size} bytes")
    assert 700 <= width <= 900 and 400 <= height <= 500
    assert size <= 80_000


def test_plot_garbled(tmp_path):
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}))
    replace_field(tmp_path / "wake.dat", 300, 2, "garbage")
    picture = tmp_path / "wake.png"
    result = subprocess.run([sys.executable, PLOT, str(tmp_path / "wake.dat"), str(tmp_path / "settled.dat"),
                             str(picture)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    print(f"check plot of a garbled file: exit {result.returncode}, no PNG")
    assert result.returncode != 0
    assert not picture.exists()


def test_plot_not_settled(tmp_path):
    outputs = four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6})
    outputs["out_source"] = (UNIT, lambda time: exponential(time, 1.03 * UNIT, 1e-6))
    write_case(tmp_path, outputs)
    picture = tmp_path / "wake.png"
    result = subprocess.run([sys.executable, PLOT, str(tmp_path / "wake.dat"), str(tmp_path / "settled.dat"),
                             str(picture)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    print(f"check plot of an unsettled wake-up: exit {result.returncode}, PNG drawn for diagnosis")
    assert result.returncode != 0
    assert "not settled" in result.stdout
    assert picture.exists()
