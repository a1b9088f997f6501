# Crosstalk script tests

from functools import partial
import math
from pathlib import Path

import numpy as np
from settle_files import (check, drop_header, keep_lines, rename_column, replace_field,
                          run_script, write_wrdata)
from settle_files import check_failure as failure
from settle_files import measured as measured_figures

SCRIPT = "scripts/crosstalk.py"
UNIT = 10e-6
RISE = 4.005e-6
FALL = 7.005e-6


def grid(stop=10e-6, rise=RISE, fall=FALL):
    """Steps of 1 to 3 ns with both edges' middles on the grid."""
    steps = np.random.default_rng(3).uniform(1e-9, 3e-9, int(stop / 1e-9))
    time = np.concatenate([[0.0], np.cumsum(steps), [rise, fall]])
    return np.unique(time[time <= stop])


def pin(time, rise=RISE, fall=FALL):
    """0.5 to 1.5 V and back with 10 ns edges, middles at rise and fall."""
    up = np.clip((time - rise) / 10e-9 + 0.5, 0, 1)
    down = np.clip((time - fall) / 10e-9 + 0.5, 0, 1)
    return 0.5 + up - down


def pulse(time, start, amplitude, tau, step=0.0):
    """Relative deviation from start: a decaying pulse plus a lasting step."""
    after = time >= start
    return np.where(after, amplitude * np.exp(-np.maximum(time - start, 0) / tau) + step, 0.0)


def default_outputs(time):
    """sink1 +2% and -4%, sink2 -1% and +0.5%, source a lasting +0.3% step and its return."""
    return {
        "out_sink1": UNIT * (1 + pulse(time, RISE, 0.02, 100e-9) + pulse(time, FALL, -0.04, 100e-9)),
        "out_sink2": UNIT * (1 + pulse(time, RISE, -0.01, 50e-9) + pulse(time, FALL, 0.005, 50e-9)),
        "out_source": UNIT * (1 + pulse(time, RISE, 0.0, 1e-9, 0.003) + pulse(time, FALL, 0.0, 1e-9, -0.003)),
    }


def write_case(folder, outputs=default_outputs, byp=None, pin_wave=pin, time=None):
    time = grid() if time is None else time
    columns = {"time": time, "pin": pin_wave(time),
               "byp": np.where(time < 0.2e-6, 1.8, 0.0) if byp is None else byp(time),
               "drive_sink0": np.full_like(time, UNIT)}
    columns.update(outputs(time))
    names = list(columns)
    path = Path(folder) / "crosstalk.dat"
    write_wrdata(path, names, [columns[name] for name in names])
    return path


measured = partial(measured_figures, SCRIPT)


def check_failure(result, *words):
    failure(result, "worst_peak_pct", *words)


def test_known_deviations(tmp_path):
    write_case(tmp_path)
    found = measured(tmp_path)
    check("step_v", found["step_v"], 1.0, 1e-6)
    check("rise_sink1_peak_pct", found["rise_sink1_peak_pct"], 2.0, 0.005)
    check("fall_sink1_peak_pct", found["fall_sink1_peak_pct"], -4.0, 0.005)
    check("rise_sink2_peak_pct", found["rise_sink2_peak_pct"], -1.0, 0.005)
    check("rise_sink1_50ns_pct", found["rise_sink1_50ns_pct"], 2.0 * math.exp(-0.5), 0.002)
    check("fall_sink2_50ns_pct", found["fall_sink2_50ns_pct"], 0.5 * math.exp(-1), 0.002)
    check("rise_sink1_1us_pct", found["rise_sink1_1us_pct"], 0.0, 0.001)
    # the source's lasting step counts at 1 us; its return is taken against the stepped value
    check("rise_source_1us_pct", found["rise_source_1us_pct"], 0.3, 0.001)
    check("fall_source_1us_pct", found["fall_source_1us_pct"], -0.3 / 1.003, 0.001)
    check("worst_peak_pct", found["worst_peak_pct"], 4.0, 0.005)
    check("worst_1us_pct", found["worst_1us_pct"], 0.3, 0.001)


def test_worst_in_both_orders(tmp_path):
    def swapped(time):
        outputs = default_outputs(time)
        outputs["out_sink1"], outputs["out_sink2"] = outputs["out_sink2"], outputs["out_sink1"]
        return outputs

    write_case(tmp_path, swapped)
    found = measured(tmp_path)
    check("fall_sink2_peak_pct", found["fall_sink2_peak_pct"], -4.0, 0.005)
    check("worst_peak_pct", found["worst_peak_pct"], 4.0, 0.005)

    def rise_worst(time):
        return {"out_sink1": UNIT * (1 + pulse(time, RISE, -5.0e-2, 100e-9)),
                "out_sink2": UNIT * (1 + pulse(time, FALL, 3.0e-2, 100e-9)),
                "out_source": np.full_like(time, UNIT)}

    write_case(tmp_path, rise_worst)
    check("worst_peak_pct", measured(tmp_path)["worst_peak_pct"], 5.0, 0.005)


def test_bypass_closed_fails(tmp_path):
    write_case(tmp_path, byp=lambda time: np.full_like(time, 1.8))
    check_failure(run_script(SCRIPT, tmp_path), "bypass")


def test_one_edge_fails(tmp_path):
    write_case(tmp_path, pin_wave=lambda time: 0.5 + np.clip((time - RISE) / 10e-9 + 0.5, 0, 1))
    check_failure(run_script(SCRIPT, tmp_path), "rise once")


def test_flat_pin_fails(tmp_path):
    write_case(tmp_path, pin_wave=lambda time: np.full_like(time, 0.5))
    check_failure(run_script(SCRIPT, tmp_path), "pin spans")


def test_short_window_fails(tmp_path):
    time = grid(fall=RISE + 0.5e-6)
    write_case(tmp_path, pin_wave=lambda t: pin(t, fall=RISE + 0.5e-6), time=time)
    check_failure(run_script(SCRIPT, tmp_path), "window ends")


def test_missing_and_garbled_inputs_fail(tmp_path):
    check_failure(run_script(SCRIPT, tmp_path), "missing")
    path = write_case(tmp_path)
    replace_field(path, 100, 4, "1.0e-05x")
    check_failure(run_script(SCRIPT, tmp_path), "not a number")
    path = write_case(tmp_path)
    replace_field(path, 100, 4, "nan")
    check_failure(run_script(SCRIPT, tmp_path), "nan")
    path = write_case(tmp_path)
    rename_column(path, "pin", "pim")
    check_failure(run_script(SCRIPT, tmp_path), "no column pin")
    path = write_case(tmp_path)
    drop_header(path)
    check_failure(run_script(SCRIPT, tmp_path), "vector names")
    path = write_case(tmp_path)
    keep_lines(path, 5)
    check_failure(run_script(SCRIPT, tmp_path), "rows")
