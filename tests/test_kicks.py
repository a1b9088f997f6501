# Bypass-kick script tests

from functools import partial
import math
from pathlib import Path

import numpy as np
from settle_files import check, keep_lines, rename_column, replace_field, run_script, write_wrdata
from settle_files import check_failure as failure
from settle_files import measured as measured_figures

SCRIPT = "scripts/kicks.py"
UNIT = 10e-6
VDD = 1.8
RELEASE = 2.05e-6
RESET = 17.005e-6
EVENTS = (12.2e-6, 17.02e-6, 31.2e-6)
STOP = 36e-6
TRAIL = 1.5e-6


def grid(stop=STOP, events=EVENTS):
    """Steps of 1 to 3 ns with each kick's start and the sample just before it on the grid."""
    steps = np.random.default_rng(13).uniform(1e-9, 3e-9, int(stop / 1e-9))
    marks = [when + trail + shift for when in events for trail in (0.0, TRAIL) for shift in (-1e-12, 0.0)]
    time = np.concatenate([[0.0], np.cumsum(steps), marks])
    return np.unique(time[time <= stop])


def edge(time, middle, width=3e-9):
    return np.clip((time - middle) / width + 0.5, 0, 1)


def spike(time, start, amplitude, tau):
    return np.where(time >= start, amplitude * np.exp(-np.maximum(time - start, 0) / tau), 0.0)


# output: (amplitude, tau) of the main kick at each event; each kick's trailing switch adds
# a tenth of the main kick's charge 1.5 us later, inside the band and after the kick's span
KICKS = {
    "out_sink0": ((0.015, 20e-9), (-0.02, 20e-9), (0.015, 20e-9)),
    "out_sink1": ((0.012, 20e-9), (-0.02, 20e-9), (0.012, 20e-9)),
    "out_sink2": ((0.014, 20e-9), (-0.02, 20e-9), (0.014, 20e-9)),
    "out_source": ((-0.06, 25e-9), (0.05, 25e-9), (-0.06, 25e-9)),
}


def wave(time, kicks, events=EVENTS):
    relative = np.zeros_like(time)
    for when, (amplitude, tau) in zip(events, kicks):
        relative += spike(time, when, amplitude, tau)
        relative += spike(time, when + TRAIL, amplitude / 20, tau * 2)
    return UNIT * (1 + relative)


def write_case(folder, kicks=KICKS, events=EVENTS, byp=None, rst=None, stop=STOP, extra=None):
    time = grid(stop, events)
    opening, closing, reopening = events
    columns = {
        "time": time,
        "pd": VDD * (1 - edge(time, RELEASE, 100e-9)),
        "byp": VDD * (edge(time, 10e-9) - edge(time, opening) + edge(time, closing) - edge(time, reopening))
        if byp is None else byp(time),
        "rst_n": VDD * (1 - edge(time, RESET, 10e-9) + edge(time, 20.005e-6, 10e-9)) if rst is None else rst(time),
    }
    for name, values in kicks.items():
        columns[name] = wave(time, values, events)
        if extra and name in extra:
            columns[name] += UNIT * extra[name](time)
    names = list(columns)
    path = Path(folder) / "kicks.dat"
    write_wrdata(path, names, [columns[name] for name in names])
    return path


measured = partial(measured_figures, SCRIPT)


def check_failure(result, *words):
    failure(result, "reopening_worst_peak_pct", *words)


def charge_fc(amplitude, tau):
    """The main kick's charge; the trailing switch's comes after the kick's span."""
    return UNIT * amplitude * tau * 1e15


def test_known_kicks(tmp_path):
    write_case(tmp_path)
    found = measured(tmp_path)
    check("opening_us", found["opening_us"], 12.2, 1e-3)
    check("closing_us", found["closing_us"], 17.02, 1e-3)
    check("reopening_us", found["reopening_us"], 31.2, 1e-3)
    check("opening_source_peak_pct", found["opening_source_peak_pct"], -6.0, 0.01)
    check("closing_source_peak_pct", found["closing_source_peak_pct"], 5.0, 0.01)
    check("closing_sink1_peak_pct", found["closing_sink1_peak_pct"], -2.0, 0.01)
    # time outside 1%: tau ln(amplitude / 1%)
    check("opening_source_out_us", found["opening_source_out_us"], 25e-3 * math.log(6), 2e-4)
    check("closing_sink0_out_us", found["closing_sink0_out_us"], 20e-3 * math.log(2), 2e-4)
    check("opening_source_last_us", found["opening_source_last_us"], 25e-3 * math.log(6), 2e-4)
    check("opening_sink1_out_us", found["opening_sink1_out_us"], 20e-3 * math.log(1.2), 2e-4)
    check("opening_source_charge_fc", found["opening_source_charge_fc"], charge_fc(-0.06, 25e-9), 0.05)
    check("closing_sink2_charge_fc", found["closing_sink2_charge_fc"], charge_fc(-0.02, 20e-9), 0.05)
    check("reopening_sink0_end_pct", found["reopening_sink0_end_pct"], 0.0, 1e-4)
    check("opening_worst_peak_pct", found["opening_worst_peak_pct"], 6.0, 0.01)
    check("closing_worst_charge_fc", found["closing_worst_charge_fc"], charge_fc(0.05, 25e-9), 0.05)
    check("reopening_worst_out_us", found["reopening_worst_out_us"], 25e-3 * math.log(6), 2e-4)


def test_trailing_step(tmp_path):
    # the trailing switch leaves the source 0.05% low after the opening, for the rest of the window
    step = {"out_source": lambda time: np.where((time > EVENTS[0] + TRAIL) & (time < EVENTS[1] - 0.5e-6), -5e-4, 0)}
    write_case(tmp_path, extra=step)
    found = measured(tmp_path)
    check("opening_source_end_pct", found["opening_source_end_pct"], -0.05, 1e-4)
    check("opening_worst_end_pct", found["opening_worst_end_pct"], 0.05, 1e-4)
    check("opening_source_charge_fc", found["opening_source_charge_fc"], charge_fc(-0.06, 25e-9), 0.05)


def test_worst_in_both_orders(tmp_path):
    kicks = dict(KICKS)
    kicks["out_sink2"] = ((0.09, 20e-9), (-0.07, 40e-9), (0.014, 20e-9))
    write_case(tmp_path, kicks)
    found = measured(tmp_path)
    check("opening_worst_peak_pct", found["opening_worst_peak_pct"], 9.0, 0.01)
    check("closing_worst_peak_pct", found["closing_worst_peak_pct"], 7.0, 0.01)
    check("closing_worst_charge_fc", found["closing_worst_charge_fc"], charge_fc(0.07, 40e-9), 0.05)
    check("reopening_worst_peak_pct", found["reopening_worst_peak_pct"], 6.0, 0.01)


def test_lasting_offset_fails(tmp_path):
    kicks = dict(KICKS)
    kicks["out_sink0"] = ((0.015, 20e-9), (-0.02, 1e-3), (0.015, 20e-9))
    write_case(tmp_path, kicks)
    check_failure(run_script(SCRIPT, tmp_path), "closing, out_sink0", "still outside")


def test_closing_without_reset_fails(tmp_path):
    write_case(tmp_path, rst=lambda time: np.full_like(time, VDD))
    check_failure(run_script(SCRIPT, tmp_path), "rst_n spans")
    write_case(tmp_path, rst=lambda time: VDD * (1 - edge(time, 16e-6, 10e-9) + edge(time, 20e-6, 10e-9)))
    check_failure(run_script(SCRIPT, tmp_path), "not within")


def test_missing_transition_fails(tmp_path):
    write_case(tmp_path, byp=lambda time: VDD * (edge(time, 10e-9) - edge(time, EVENTS[0])))
    check_failure(run_script(SCRIPT, tmp_path), "fall, rise and fall")


def test_short_record_fails(tmp_path):
    write_case(tmp_path, stop=33e-6)
    check_failure(run_script(SCRIPT, tmp_path), "reopening", "needed")


def test_missing_and_garbled_inputs_fail(tmp_path):
    check_failure(run_script(SCRIPT, tmp_path), "missing")
    path = write_case(tmp_path)
    replace_field(path, 200, 5, "inf")
    check_failure(run_script(SCRIPT, tmp_path), "inf")
    path = write_case(tmp_path)
    rename_column(path, "rst_n", "rstn")
    check_failure(run_script(SCRIPT, tmp_path), "no column rst_n")
    path = write_case(tmp_path)
    keep_lines(path, 2000)
    check_failure(run_script(SCRIPT, tmp_path), "byp must fall")
