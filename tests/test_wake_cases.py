# Wake bench case tests: droop at release and floor

import math
from pathlib import Path

import numpy as np
import pytest
from settle_files import (drop_field, figures, rename_column, replace_field, run_script, time_grid,
                          write_wrdata)
from settle_files import check as check_value

SCRIPT = "scripts/wake_cases.py"
LN100 = math.log(100)
RELEASE = 2e-6
HIGH = 1.8
VDD = 1.8
UNIT = 10e-6
EDGE = 100e-9
CASES = {"droop_release": ("droop_release.dat", "settled_droop_release.dat"),
         "floor": ("floor.dat", "settled_floor.dat")}


def grid(stop=40e-6):
    """Steps of 5 to 15 ns."""
    return time_grid(stop, 11, 15e-9)


def ramp(time, middle):
    """0 before an edge of 100 ns centred on middle, 1 after it."""
    return np.clip((time - middle) / EDGE + 0.5, 0.0, 1.0)


def falling(time, middle):
    return HIGH * (1 - ramp(time, middle))


def droop(time, start=RELEASE + 0.1e-6, length=10e-6, depth=0.1, vdd=VDD):
    """Supply with a droop whose half crossings lie at start and start + length."""
    return vdd - depth * (ramp(time, start) - ramp(time, start + length))


def floor(time, vdd=VDD):
    return np.full_like(time, vdd - 0.1)


def exponential(time, settled, tau, start=RELEASE):
    return settled * (1 - np.exp(-np.maximum(time - start, 0.0) / tau))


def outputs_with(taus, settled=UNIT):
    return {f"out_{name}": (settled, lambda time, tau=tau: exponential(time, settled, tau))
            for name, tau in taus.items()}


EVEN = {"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6, "source": 1e-6}


def write_trace(folder, trace, settled_file, outputs, supply, opening, order=None, settled_order=None):
    """outputs maps a column name to (settled value, waveform function of time)."""
    time = grid()
    columns = {"time": time, "pd": falling(time, RELEASE), "vdda": supply(time),
               "byp": np.full_like(time, HIGH) if opening is None else falling(time, opening)}
    for name, (_, waveform) in outputs.items():
        columns[name] = waveform(time)
    names = ["time"] + (order or ["pd", "byp", "vdda"] + list(outputs))
    write_wrdata(Path(folder) / trace, names, [columns[name] for name in names])
    settled_order = settled_order or list(outputs)
    write_wrdata(Path(folder) / settled_file, ["v(vdda)"] + settled_order,
                 [[HIGH]] + [[outputs[name][0]] for name in settled_order])


def write_bench(folder, droop_case=None, floor_case=None):
    """All three cases' files; each new case is given as keyword arguments of write_trace."""
    write_trace(folder, "wake.dat", "settled.dat", outputs_with({**EVEN, "sink1": 2e-6}),
                lambda time: np.full_like(time, VDD), 5e-6, order=["pd", "byp"] + list(outputs_with(EVEN)))
    droop_case = {"outputs": outputs_with(EVEN), "supply": droop, "opening": 6e-6, **(droop_case or {})}
    floor_case = {"outputs": outputs_with(EVEN), "supply": floor, "opening": 8e-6, **(floor_case or {})}
    write_trace(folder, *CASES["droop_release"], **droop_case)
    write_trace(folder, *CASES["floor"], **floor_case)


def run(folder, *arguments, vdd=VDD):
    extra = () if vdd is None else ("--vdd", str(vdd))
    return run_script(SCRIPT, folder, *extra, *arguments)


def measured(folder):
    result = run(folder)
    assert result.returncode == 0, result.stderr
    return figures(result)


def check_case_failure(result, figure, *words, broken=True):
    """The case fails, names the words and prints no figure of its own.

    A broken file or supply exits non-zero; a macro that does not wake up exits 0, so
    that signoff keeps the other cases' figures and the case's row fails unmeasured.
    """
    print(f"check failure: exit {result.returncode}, message names {words}, no {figure} figures")
    assert (result.returncode != 0) == broken
    assert "FAIL" in result.stderr
    printed = figures(result)
    assert not [name for name in printed if figure in name], printed
    for word in words:
        assert word in result.stderr


def other_figures_stand(result, failed):
    """The other cases still print their wake-up times."""
    printed = figures(result)
    for name in ("t_wake_us", "t_droop_release_us", "t_floor_us"):
        if failed not in name:
            assert name in printed, f"{name} missing when only {failed} fails"
    check_value("t_wake_us", printed["t_wake_us"], 2e-6 * LN100 * 1e6)


# Known answers

def test_all_cases(tmp_path):
    write_bench(tmp_path,
                droop_case={"outputs": outputs_with({**EVEN, "sink2": 3e-6})},
                floor_case={"opening": 20e-6})
    found = measured(tmp_path)
    check_value("t_wake_us", found["t_wake_us"], 2e-6 * LN100 * 1e6)
    check_value("t_sink1_us", found["t_sink1_us"], 2e-6 * LN100 * 1e6)
    check_value("droop_release_start_us", found["droop_release_start_us"], 0.1)
    check_value("t_droop_release_open_us", found["t_droop_release_open_us"], 4.0)
    check_value("t_droop_release_us", found["t_droop_release_us"], 3e-6 * LN100 * 1e6)
    check_value("floor_vdda_v", found["floor_vdda_v"], VDD - 0.1, tolerance=1e-4)
    check_value("t_floor_open_us", found["t_floor_open_us"], 18.0)
    check_value("t_floor_us", found["t_floor_us"], 18.0)


def test_figures_of_the_wake_case(tmp_path):
    """The wake case prints what scripts/wake_settle.py prints, under the same names."""
    write_bench(tmp_path)
    alone = figures(run_script("scripts/wake_settle.py", tmp_path))
    found = measured(tmp_path)
    assert alone and "t_wake_us" in alone
    for name, value in alone.items():
        check_value(name, found[name], value, tolerance=0)


@pytest.mark.parametrize("case", list(CASES))
def test_opening_sets_the_time(tmp_path, case):
    opening = 17.5e-6
    write_bench(tmp_path, **{f"{case.split('_')[0]}_case": {"opening": opening}})
    found = measured(tmp_path)
    check_value(f"t_{case}_open_us", found[f"t_{case}_open_us"], (opening - RELEASE) * 1e6)
    check_value(f"t_{case}_us", found[f"t_{case}_us"], (opening - RELEASE) * 1e6)


@pytest.mark.parametrize("case", list(CASES))
@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_in_either_order(tmp_path, case, worst_first):
    taus = {"sink0": 1e-6, "sink1": 4e-6, "sink2": 2e-6, "source": 3e-6}
    outputs = outputs_with(taus)
    names = list(outputs) if worst_first else list(outputs)[::-1]
    print(f"{case} columns {names}, settled values in the reverse order")
    spec = {"outputs": outputs, "opening": 3e-6, "order": ["vdda"] + names[:2] + ["byp", "pd"] + names[2:],
            "settled_order": names[::-1]}
    write_bench(tmp_path, **{f"{case.split('_')[0]}_case": spec})
    found = measured(tmp_path)
    check_value(f"t_{case}_us", found[f"t_{case}_us"], 4e-6 * LN100 * 1e6)


def test_negative_source(tmp_path):
    outputs = outputs_with({"sink0": 1e-6, "sink1": 1e-6, "sink2": 1e-6})
    outputs["out_source"] = (-UNIT, lambda time: exponential(time, -UNIT, 5e-6))
    write_bench(tmp_path, floor_case={"outputs": outputs, "opening": 3e-6})
    check_value("t_floor_us", measured(tmp_path)["t_floor_us"], 5e-6 * LN100 * 1e6)


# Cases that must not give a time

def test_floor_never_opens(tmp_path):
    write_bench(tmp_path, floor_case={"opening": None})
    result = run(tmp_path)
    check_case_failure(result, "floor", "floor: no wake-up time", "no opening", broken=False)
    other_figures_stand(result, "floor")


def test_droop_release_never_opens(tmp_path):
    write_bench(tmp_path, droop_case={"opening": None})
    result = run(tmp_path)
    check_case_failure(result, "droop_release", "droop_release: no wake-up time", "no opening", broken=False)
    other_figures_stand(result, "droop_release")


@pytest.mark.parametrize("case", list(CASES))
@pytest.mark.parametrize("final", [1.03, 0.97])
def test_settled_to_wrong_value(tmp_path, case, final):
    outputs = outputs_with({"sink0": 1e-6, "sink1": 1e-6, "source": 1e-6})
    outputs["out_sink2"] = (UNIT, lambda time: exponential(time, final * UNIT, 1e-6))
    write_bench(tmp_path, **{f"{case.split('_')[0]}_case": {"outputs": outputs}})
    result = run(tmp_path)
    check_case_failure(result, case, f"{case}: no wake-up time", "not settled", "out_sink2 ends 3.00 %",
                       broken=False)
    other_figures_stand(result, case)


def test_both_new_cases_miss(tmp_path):
    write_bench(tmp_path, droop_case={"opening": None}, floor_case={"opening": None})
    result = run(tmp_path)
    check_case_failure(result, "floor", "floor: no wake-up time", broken=False)
    check_case_failure(result, "droop_release", "droop_release: no wake-up time", broken=False)
    check_value("t_wake_us", figures(result)["t_wake_us"], 2e-6 * LN100 * 1e6)


def test_wake_case_fails_alone(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "settled.dat").unlink()
    result = run(tmp_path)
    check_case_failure(result, "t_wake_us", "wake:", "settled.dat: missing")
    assert "t_droop_release_us" in figures(result) and "t_floor_us" in figures(result)


# Supplies that are not the case's

SUPPLIES = {
    "droop 1 us after release": ("droop_release", lambda time: droop(time, start=RELEASE + 1e-6), "droop starts"),
    "droop before release": ("droop_release", lambda time: droop(time, start=RELEASE - 0.1e-6), "droop starts"),
    "droop of 5 us": ("droop_release", lambda time: droop(time, length=5e-6), "droop lasts"),
    "droop of 0.2 V": ("droop_release", lambda time: droop(time, depth=0.2), "supply spans"),
    "no droop": ("droop_release", lambda time: np.full_like(time, VDD), "supply spans"),
    "droop at another corner": ("droop_release", lambda time: droop(time, vdd=1.62), "supply spans"),
    "floor at the corner's supply": ("floor", lambda time: np.full_like(time, VDD), "supply spans"),
    "floor with a droop": ("floor", lambda time: droop(time, vdd=VDD - 0.1), "supply spans"),
    "floor recovering": ("floor", lambda time: np.where(time < 30e-6, VDD - 0.1, VDD), "supply spans"),
}


@pytest.mark.parametrize("supply", list(SUPPLIES))
def test_wrong_supply(tmp_path, supply):
    case, waveform, word = SUPPLIES[supply]
    write_bench(tmp_path, **{f"{case.split('_')[0]}_case": {"supply": waveform}})
    result = run(tmp_path)
    check_case_failure(result, case, f"{case}: {word}")


def test_no_supply_given(tmp_path):
    write_bench(tmp_path)
    result = run(tmp_path, vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
    assert not figures(result)


def test_no_folder_given(tmp_path):
    result = run_script(SCRIPT, tmp_path, "--vdd", "1.8", env_folder=False)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# Missing and garbled files of each new case

FILES = [name for pair in CASES.values() for name in pair]


def case_of(file_name):
    return next(case for case, pair in CASES.items() if file_name in pair)


@pytest.mark.parametrize("name", FILES)
def test_missing_file(tmp_path, name):
    write_bench(tmp_path)
    (tmp_path / name).unlink()
    result = run(tmp_path)
    check_case_failure(result, case_of(name), name, "missing")
    other_figures_stand(result, case_of(name))


GARBLED = {
    "text in a field": (False, lambda path: replace_field(path, 500, 3, "1.0e-05x"), "not a number"),
    "ragged row": (False, lambda path: drop_field(path, 800), "fields"),
    "nan sample": (False, lambda path: replace_field(path, 700, 4, "nan"), "nan"),
    "no supply column": (False, lambda path: rename_column(path, "vdda", "vddx"), "no column vdda"),
    "nan settled": (True, lambda path: replace_field(path, 1, 2, "-nan"), "-nan"),
    "empty settled": (True, lambda path: path.write_text(""), "empty"),
    "outputs differ": (True, lambda path: rename_column(path, "out_sink2", "out_sink9"), "different outputs"),
}


@pytest.mark.parametrize("case", list(CASES))
@pytest.mark.parametrize("spoil", list(GARBLED))
def test_garbled(tmp_path, case, spoil):
    settled, damage, word = GARBLED[spoil]
    name = CASES[case][1 if settled else 0]
    write_bench(tmp_path)
    damage(tmp_path / name)
    print(f"{spoil}: {name} spoiled, expecting '{word}'")
    result = run(tmp_path)
    check_case_failure(result, case, word)
    other_figures_stand(result, case)
