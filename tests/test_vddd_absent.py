# VDDD-absent script tests

from functools import partial
import math
from pathlib import Path

import numpy as np
from settle_files import check, rename_column, replace_field, run_script, write_wrdata
from settle_files import check_failure as failure
from settle_files import measured as measured_figures

SCRIPT = "scripts/vddd_absent.py"
UNIT = 10e-6
VDD = 1.8
FALL = 3.05e-6
STOP = 12e-6
TAU = 20e-6
OUTPUTS = ("sink0", "sink1", "sink2", "source")


def grid(stop=STOP):
    steps = np.random.default_rng(11).uniform(2e-9, 8e-9, int(stop / 2e-9))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def ramp(time, start, width):
    return np.clip((time - start) / width, 0, 1)


def charging(time, start):
    return 1 - np.exp(-np.maximum(time - start, 0) / TAU)


def write_case(folder, vddd_a=None, vdda_b=None, stop=STOP):
    """a: VDDD falls at 3 us, outputs +0.5% after; b: VDDA up at 1.5 us, outputs charge with TAU."""
    time = grid(stop)
    lost = ramp(time, FALL - 0.05e-6, 0.1e-6)
    columns = {
        "time": time,
        "vddd_a": VDD * (1 - lost) if vddd_a is None else vddd_a(time),
        "vdda_b": VDD * ramp(time, 0.5e-6, 1e-6) if vdda_b is None else vdda_b(time),
        "idda_a": 82e-6 + 1e-6 * lost,
        "iddd_a": 5e-9 - 8e-9 * lost,
        "idda_b": 60e-6 + 0 * time,
        "iddd_b": np.full_like(time, 2e-9),
    }
    for letter in "ab":
        columns[f"core_ok_{letter}"] = VDD * (1 - lost) if letter == "a" else 0 * time
        columns[f"ok_vdda_{letter}"] = np.full_like(time, VDD)
        columns[f"pd_filt_{letter}"] = np.zeros_like(time)
        columns[f"byp_filt_{letter}"] = np.full_like(time, 0.01) if letter == "a" else np.zeros_like(time)
        columns[f"en_{letter}"] = np.full_like(time, VDD)
        columns[f"line_n_{letter}"] = np.full_like(time, 0.2e-3 if letter == "a" else -30e-3)
        columns[f"line_p_{letter}"] = np.full_like(time, -0.1e-3 if letter == "a" else 40e-3)
    for index, output in enumerate(OUTPUTS):
        columns[f"out_a_{output}"] = UNIT * (1 + index * 0.01) * (1 + 0.005 * lost)
        columns[f"out_b_{output}"] = UNIT * (1 + index * 0.01) * charging(time, 1.5e-6)
    names = list(columns)
    path = Path(folder) / "vddd.dat"
    write_wrdata(path, names, [columns[name] for name in names])
    return path


measured = partial(measured_figures, SCRIPT)


def check_failure(result, *words):
    failure(result, "never_sink0_pct", *words)


def test_known_states(tmp_path):
    write_case(tmp_path)
    found = measured(tmp_path)
    check("running_sink0_ua", found["running_sink0_ua"], 10.0, 1e-4)
    check("running_source_ua", found["running_source_ua"], 10.3, 1e-4)
    check("lost_sink1_pct", found["lost_sink1_pct"], 0.5, 1e-4)
    check("lost_source_ua", found["lost_source_ua"], 10.3 * 1.005, 1e-4)
    check("running_idda_ua", found["running_idda_ua"], 82.0, 1e-4)
    check("lost_idda_ua", found["lost_idda_ua"], 83.0, 1e-4)
    check("running_iddd_na", found["running_iddd_na"], 5.0, 1e-4)
    check("lost_iddd_na", found["lost_iddd_na"], -3.0, 1e-4)
    check("lost_core_ok_v", found["lost_core_ok_v"], 0.0, 1e-4)
    check("lost_byp_filt_v", found["lost_byp_filt_v"], 0.01, 1e-4)
    check("lost_line_n_mv", found["lost_line_n_mv"], 0.2, 1e-4)
    check("never_line_p_mv", found["never_line_p_mv"], 40.0, 1e-4)
    check("never_iddd_na", found["never_iddd_na"], 2.0, 1e-4)
    # mean of 1 - exp(-t/TAU) over the last microsecond, 9.5 to 10.5 us after the ramp starts
    start, stop = STOP - 1e-6 - 1.5e-6, STOP - 1.5e-6
    share = 1 - TAU / 1e-6 * (math.exp(-start / TAU) - math.exp(-stop / TAU))
    check("never_sink2_pct", found["never_sink2_pct"], (share - 1) * 100, 0.01)
    check("never_sink2_ua", found["never_sink2_ua"], 10.2 * share, 1e-3)
    # VDDA passes 90% of its end value 0.9 us into its 1 us ramp
    check("never_after_us", found["never_after_us"], STOP * 1e6 - 1.4, 0.01)


def test_vddd_staying_fails(tmp_path):
    write_case(tmp_path, vddd_a=lambda time: VDD * (1 - 0.8 * ramp(time, FALL - 0.05e-6, 0.1e-6)))
    check_failure(run_script(SCRIPT, tmp_path), "not absent")


def test_vddd_returning_fails(tmp_path):
    write_case(tmp_path, vddd_a=lambda time: VDD * (1 - ramp(time, FALL, 0.1e-6) + ramp(time, 8e-6, 0.1e-6)))
    check_failure(run_script(SCRIPT, tmp_path), "fall once")


def test_vdda_never_up_fails(tmp_path):
    write_case(tmp_path, vdda_b=lambda time: np.full_like(time, 0.3))
    check_failure(run_script(SCRIPT, tmp_path), "vdda_b must rise")


def test_short_record_fails(tmp_path):
    write_case(tmp_path, stop=7e-6)
    check_failure(run_script(SCRIPT, tmp_path), "record ends")


def test_missing_and_garbled_inputs_fail(tmp_path):
    check_failure(run_script(SCRIPT, tmp_path), "missing")
    path = write_case(tmp_path)
    replace_field(path, 70, 3, "1,0")
    check_failure(run_script(SCRIPT, tmp_path), "not a number")
    path = write_case(tmp_path)
    rename_column(path, "byp_filt_b", "byp_filt_c")
    check_failure(run_script(SCRIPT, tmp_path), "no column byp_filt_b")
