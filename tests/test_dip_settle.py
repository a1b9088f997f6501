# Supply-dip recovery script tests

import math
from pathlib import Path

import numpy as np
import pytest
from settle_files import (check, drop_header, figures, rename_column, replace_field,
                          run_script, time_grid, write_wrdata)
from settle_files import check_failure as failure

SCRIPT = "scripts/dip_settle.py"
LN100 = math.log(100)
HIGH = 1.8
FLOOR = 1.0
DIP_START = 40e-6
DIP_END = 50e-6
OPENING = 15e-6
UNIT = 10e-6


def grid(stop=100e-6):
    """Steps of 5 to 25 ns."""
    return time_grid(stop, 11, 25e-9)


def ramp(time, middle, width=100e-9):
    return np.clip((time - middle) / width + 0.5, 0.0, 1.0)


def supply(time, start=DIP_START, end=DIP_END):
    return HIGH - (HIGH - FLOOR) * (ramp(time, start) - ramp(time, end))


def bypass(reclose=None, reopen=None):
    """High until the first opening, and high again from reclose to reopen if given."""
    def waveform(time):
        level = 1 - ramp(time, OPENING)
        if reclose is not None:
            level = level + ramp(time, reclose) - ramp(time, reopen)
        return HIGH * level
    return waveform


def recovery(settled, tau, end=DIP_END, final=None):
    """Settled before the dip, zero through it, back from zero with tau after it."""
    final = settled if final is None else final

    def waveform(time):
        after = np.maximum(time - end, 0.0)
        back = final * (1 - np.exp(-after / tau))
        return np.where(time < DIP_START, settled, np.where(time < end, 0.0, back))
    return waveform


def write_case(folder, outputs, vdda=supply, byp=None, order=None, settled_order=None, time=None):
    """outputs maps a column name to (settled value, waveform function of time)."""
    time = grid() if time is None else time
    columns = {"time": time, "vdda": vdda(time), "byp": (byp or bypass())(time)}
    for name, (_, waveform) in outputs.items():
        columns[name] = waveform(time)
    order = order or ["vdda", "byp"] + list(outputs)
    names = ["time"] + order
    write_wrdata(Path(folder) / "dip.dat", names, [columns[name] for name in names])
    settled_order = settled_order or list(outputs)
    write_wrdata(Path(folder) / "settled.dat", ["scale"] + settled_order,
                 [[0.0]] + [[outputs[name][0]] for name in settled_order])


def four_outputs(taus):
    return {f"out_{name}": (UNIT, recovery(UNIT, tau)) for name, tau in taus.items()}


def run(folder, *arguments, env_folder=True):
    return run_script(SCRIPT, folder, *arguments, env_folder=env_folder)


def measured(folder):
    result = run(folder)
    assert result.returncode == 0, result.stderr
    return figures(result)


def check_failure(result, *words):
    failure(result, "t_recover_us", *words)


# Recovery of clean waveforms

def test_settling_sets_the_time(tmp_path):
    tau = 4e-6
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": tau, "sink2": 1e-6, "source": 2e-6}),
               byp=bypass(reclose=41e-6, reopen=55e-6))
    found = measured(tmp_path)
    check("dip_start_us", found["dip_start_us"], DIP_START * 1e6)
    check("dip_end_us", found["dip_end_us"], DIP_END * 1e6)
    check("dip_floor_v", found["dip_floor_v"], FLOOR, tolerance=1e-6)
    check("bypass_closed", found["bypass_closed"], 1)
    check("t_reopen_us", found["t_reopen_us"], 5.0)
    check("t_sink1_us", found["t_sink1_us"], tau * LN100 * 1e6)
    check("t_source_us", found["t_source_us"], 2e-6 * LN100 * 1e6)
    check("t_recover_us", found["t_recover_us"], tau * LN100 * 1e6)


def test_reopening_sets_the_time(tmp_path):
    reopen = 63e-6
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 2e-6, "source": 1e-6}),
               byp=bypass(reclose=41e-6, reopen=reopen))
    found = measured(tmp_path)
    check("t_sink2_us", found["t_sink2_us"], 2e-6 * LN100 * 1e6)
    check("t_recover_us", found["t_recover_us"], (reopen - DIP_END) * 1e6)


def test_bypass_open_throughout(tmp_path):
    write_case(tmp_path, four_outputs({"sink0": 3e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}))
    found = measured(tmp_path)
    check("bypass_closed", found["bypass_closed"], 0)
    assert "t_reopen_us" not in found
    check("t_recover_us", found["t_recover_us"], 3e-6 * LN100 * 1e6)


def test_negative_source(tmp_path):
    tau = 5e-6
    outputs = four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6})
    outputs["out_source"] = (-UNIT, recovery(-UNIT, tau))
    write_case(tmp_path, outputs)
    found = measured(tmp_path)
    check("t_source_us", found["t_source_us"], tau * LN100 * 1e6)
    check("t_recover_us", found["t_recover_us"], tau * LN100 * 1e6)


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_in_either_order(tmp_path, worst_first):
    taus = {"sink2": 3e-6, "sink0": 1e-6, "sink1": 2e-6, "source": 1.5e-6}
    outputs = four_outputs(taus)
    names = list(outputs) if worst_first else list(outputs)[::-1]
    print(f"dip.dat columns {names}, settled.dat in the reverse order")
    write_case(tmp_path, outputs, order=["byp"] + names[:2] + ["vdda"] + names[2:], settled_order=names[::-1])
    found = measured(tmp_path)
    for name, tau in taus.items():
        check(f"t_{name}_us", found[f"t_{name}_us"], tau * LN100 * 1e6)
    check("t_recover_us", found["t_recover_us"], 3e-6 * LN100 * 1e6)


def test_still_off_gives_lower_bound(tmp_path):
    outputs = four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6})
    outputs["out_source"] = (UNIT, recovery(UNIT, 1e-6, final=0.97 * UNIT))
    write_case(tmp_path, outputs)
    found = measured(tmp_path)
    time = grid()
    check("end_err_pct", found["end_err_pct"], 3.0, tolerance=1e-3)
    check("t_recover_us", found["t_recover_us"], (time[-1] - DIP_END) * 1e6)


def test_path_arguments(tmp_path):
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 2e-6, "sink2": 1e-6, "source": 1e-6}))
    result = run(tmp_path, str(tmp_path / "dip.dat"), str(tmp_path / "settled.dat"), env_folder=False)
    assert result.returncode == 0, result.stderr
    check("t_recover_us", figures(result)["t_recover_us"], 2e-6 * LN100 * 1e6)


# Records that must not give a recovery time

def test_no_files_named(tmp_path):
    check_failure(run(tmp_path, env_folder=False), "SIGNOFF_DIR")


def test_supply_bump_instead_of_dip(tmp_path):
    def bump(time):
        return FLOOR + (HIGH - FLOOR) * (ramp(time, DIP_START) - ramp(time, DIP_END))

    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}),
               vdda=bump)
    check_failure(run(tmp_path), "no dip")


def test_flat_supply(tmp_path):
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}),
               vdda=lambda time: np.full_like(time, HIGH))
    check_failure(run(tmp_path), "no dip")


def test_two_dips(tmp_path):
    def twice(time):
        return supply(time) - (HIGH - FLOOR) * (ramp(time, 60e-6) - ramp(time, 62e-6))

    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}),
               vdda=twice)
    check_failure(run(tmp_path), "more than one dip")


def test_short_tail(tmp_path):
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}),
               time=grid(80e-6))
    check_failure(run(tmp_path), "after the dip")


def test_bypass_closed_at_end(tmp_path):
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}),
               byp=bypass(reclose=41e-6, reopen=200e-6))
    check_failure(run(tmp_path), "still closed")


def test_bypass_closed_before_dip(tmp_path):
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}),
               byp=bypass(reclose=30e-6, reopen=60e-6))
    check_failure(run(tmp_path), "not open when the dip starts")


# Missing and garbled files

@pytest.mark.parametrize("name", ["dip.dat", "settled.dat"])
def test_missing_file(tmp_path, name):
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}))
    (tmp_path / name).unlink()
    check_failure(run(tmp_path), name, "missing")


GARBLED = {
    "text in a field": ("dip.dat", lambda path: replace_field(path, 500, 3, "1.0e-05x"), "not a number"),
    "nan sample": ("dip.dat", lambda path: replace_field(path, 700, 4, "nan"), "nan"),
    "nan settled": ("settled.dat", lambda path: replace_field(path, 1, 2, "nan"), "nan"),
    "no header": ("dip.dat", drop_header, "wr_vecnames"),
    "no supply": ("dip.dat", lambda path: rename_column(path, "vdda", "vddd"), "no column vdda"),
    "no bypass": ("dip.dat", lambda path: rename_column(path, "byp", "bpy"), "no column byp"),
    "outputs differ": ("settled.dat", lambda path: rename_column(path, "out_sink2", "out_sink9"),
                       "different outputs"),
    "zero settled": ("settled.dat", lambda path: replace_field(path, 1, 3, "0.00000000e+00"), "zero"),
    "empty": ("dip.dat", lambda path: path.write_text(""), "empty"),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled(tmp_path, case):
    name, spoil, word = GARBLED[case]
    write_case(tmp_path, four_outputs({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}))
    spoil(tmp_path / name)
    print(f"{case}: {name} spoiled, expecting '{word}'")
    check_failure(run(tmp_path), word)
