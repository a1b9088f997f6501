# Shorted-load script tests

from functools import partial
from pathlib import Path

import numpy as np
from settle_files import check, keep_lines, rename_column, replace_field, run_script, write_wrdata
from settle_files import check_failure as failure
from settle_files import measured as measured_figures

SCRIPT = "scripts/short_load.py"
UNIT = 10e-6
SHORT = 3.005e-6
CLOSE = 6.0015e-6
VDD = 1.8


def grid(stop=10e-6):
    steps = np.random.default_rng(5).uniform(2e-9, 8e-9, int(stop / 2e-9))
    time = np.concatenate([[0.0], np.cumsum(steps), [SHORT]])
    return np.unique(time[time <= stop])


def ramp(time, middle, width=10e-9):
    return np.clip((time - middle) / width + 0.5, 0, 1)


def settling(time, open_pct, settled_pct, spike_pct=0.0):
    """Relative change: a spike at the short, open_pct until the bypass closes, then settled_pct."""
    after = time >= SHORT
    spike = np.where(after, spike_pct * np.exp(-np.maximum(time - SHORT, 0) / 50e-9), 0.0)
    level = np.where(after, open_pct, 0.0) + (settled_pct - open_pct) * ramp(time, CLOSE + 0.5e-6, 1e-6)
    return 1 + (spike + level) / 100


def default_outputs(time):
    return {
        "out_a_sink1": UNIT * settling(time, -2.0, 0.05, -50.0),
        "out_a_sink2": UNIT * settling(time, -1.0, -0.1),
        "out_a_source": UNIT * settling(time, 0.2, 0.0),
        "out_b_sink0": UNIT * settling(time, 0.5, 0.02, 3.0),
        "out_b_sink1": UNIT * settling(time, 0.4, 0.02),
        "out_b_sink2": UNIT * settling(time, 0.3, 0.01),
    }


def write_case(folder, outputs=default_outputs, pin_a=None, byp=None, short=None, stop=10e-6):
    time = grid(stop)
    shorted = ramp(time, SHORT, 1e-9)
    columns = {
        "time": time,
        "byp": VDD * (1 - ramp(time, 0.2e-6, 3e-9) + ramp(time, CLOSE, 3e-9)) if byp is None else byp(time),
        "short": shorted if short is None else short(time),
        "pin_a_sink0": 1.0 * (1 - shorted) if pin_a is None else pin_a(time),
        "pin_b_source": 0.7 + (VDD - 0.7) * shorted,
        "vdda": np.full_like(time, VDD),
        "idd_a": 80e-6 - 10e-6 * shorted,
        "idd_b": 80e-6 - 6e-6 * shorted + 2e-6 * ramp(time, CLOSE + 0.5e-6, 1e-6),
    }
    columns.update(outputs(time))
    names = list(columns)
    path = Path(folder) / "short.dat"
    write_wrdata(path, names, [columns[name] for name in names])
    return path


measured = partial(measured_figures, SCRIPT)


def check_failure(result, *words):
    failure(result, "worst_settled_pct", *words)


def test_known_changes(tmp_path):
    write_case(tmp_path)
    found = measured(tmp_path)
    check("sink0_short_idda_before_ua", found["sink0_short_idda_before_ua"], 80.0, 1e-3)
    check("sink0_short_idda_settled_ua", found["sink0_short_idda_settled_ua"], 70.0, 1e-3)
    check("source_short_idda_open_ua", found["source_short_idda_open_ua"], 74.0, 1e-3)
    check("source_short_idda_settled_ua", found["source_short_idda_settled_ua"], 76.0, 1e-3)
    check("sink0_short_sink1_open_pct", found["sink0_short_sink1_open_pct"], -2.0, 1e-3)
    check("sink0_short_sink1_settled_pct", found["sink0_short_sink1_settled_pct"], 0.05, 1e-3)
    check("sink0_short_sink1_peak_pct", found["sink0_short_sink1_peak_pct"], -52.0, 0.05)
    check("sink0_short_sink2_settled_pct", found["sink0_short_sink2_settled_pct"], -0.1, 1e-3)
    check("source_short_sink0_peak_pct", found["source_short_sink0_peak_pct"], 3.5, 0.01)
    check("source_short_sink2_open_pct", found["source_short_sink2_open_pct"], 0.3, 1e-3)
    check("worst_open_pct", found["worst_open_pct"], 2.0, 1e-3)
    check("worst_settled_pct", found["worst_settled_pct"], 0.1, 1e-3)


def test_settled_against_the_closed_bypass(tmp_path):
    # opening the bypass leaves -0.04% on a sink; the settled value is taken against the
    # value before the opening, so the short's own settled change, +0.01%, remains
    def stepped(time):
        outputs = default_outputs(time)
        opening = np.where((time > 0.2e-6) & (time < CLOSE + 0.5e-6), -4e-4, 0.0)
        outputs["out_a_sink1"] = UNIT * (settling(time, -2.0, 0.01) + opening)
        return outputs

    write_case(tmp_path, stepped)
    found = measured(tmp_path)
    check("sink0_short_sink1_settled_pct", found["sink0_short_sink1_settled_pct"], 0.01, 1e-3)
    check("sink0_short_sink1_open_pct", found["sink0_short_sink1_open_pct"], -2.0 / 0.9996, 1e-3)


def test_bypass_open_from_the_start_fails(tmp_path):
    write_case(tmp_path, byp=lambda time: VDD * (1 - ramp(time, 0.1e-6, 3e-9) + ramp(time, CLOSE, 3e-9)))
    check_failure(run_script(SCRIPT, tmp_path), "closed value")


def test_worst_in_both_orders(tmp_path):
    def b_worse(time):
        outputs = default_outputs(time)
        outputs["out_b_sink1"] = UNIT * settling(time, 3.0, -0.3)
        return outputs

    write_case(tmp_path, b_worse)
    found = measured(tmp_path)
    check("worst_open_pct", found["worst_open_pct"], 3.0, 1e-3)
    check("worst_settled_pct", found["worst_settled_pct"], 0.3, 1e-3)


def test_pin_not_shorted_fails(tmp_path):
    write_case(tmp_path, pin_a=lambda time: np.full_like(time, 1.0))
    check_failure(run_script(SCRIPT, tmp_path), "not shorted")


def test_bypass_never_closing_fails(tmp_path):
    write_case(tmp_path, byp=lambda time: VDD * (1 - ramp(time, 0.2e-6, 3e-9)))
    check_failure(run_script(SCRIPT, tmp_path), "byp must")


def test_two_shorts_fail(tmp_path):
    write_case(tmp_path, short=lambda time: ramp(time, SHORT, 1e-9) - ramp(time, 4e-6, 1e-9)
               + ramp(time, 5e-6, 1e-9))
    check_failure(run_script(SCRIPT, tmp_path), "rise once")


def test_short_record_fails(tmp_path):
    write_case(tmp_path, stop=7e-6)
    check_failure(run_script(SCRIPT, tmp_path), "record ends")


def test_missing_and_garbled_inputs_fail(tmp_path):
    check_failure(run_script(SCRIPT, tmp_path), "missing")
    path = write_case(tmp_path)
    replace_field(path, 50, 8, "--")
    check_failure(run_script(SCRIPT, tmp_path), "not a number")
    path = write_case(tmp_path)
    rename_column(path, "out_b_sink0", "xut_b_sink0")
    rename_column(path, "out_b_sink1", "xut_b_sink1")
    rename_column(path, "out_b_sink2", "xut_b_sink2")
    check_failure(run_script(SCRIPT, tmp_path), "no out_b_")
    path = write_case(tmp_path)
    rename_column(path, "idd_b", "idd_c")
    check_failure(run_script(SCRIPT, tmp_path), "no column idd_b")
    path = write_case(tmp_path)
    keep_lines(path, 300)
    check_failure(run_script(SCRIPT, tmp_path), "short spans")
