# Supply-rejection script tests

from pathlib import Path

import numpy as np
from settle_files import check, figures, rename_column, replace_field, run_script
from settle_files import check_failure as failure

SCRIPT = "scripts/psrr_bench.py"
CASES = ("held", "loaded")
OUTPUTS = ("sink0", "sink1", "sink2", "source")
FREQ = 10 ** np.arange(1, 7.01, 0.1)


def write_wrdata(path, names, columns):
    """ngspice's wrdata layout; names of 16 characters or more get a space after them."""
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    for row in zip(*columns):
        lines.append("".join(f" {value:.8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def response(gain, zero, pole):
    """gain (A/V) times a zero and a pole, both in Hz."""
    return gain * (1 + 1j * FREQ / zero) / (1 + 1j * FREQ / pole)


def default_responses():
    """sink0 falls with VDDA, 60 nA/V at 10 Hz, 600 nA/V above 1 MHz; the source rises with it."""
    found = {}
    for case in CASES:
        for index, output in enumerate(OUTPUTS):
            scale = 1 + index * 0.1 + (0.5 if case == "loaded" else 0)
            if output == "source":
                found[(case, output)] = response(30e-9 * scale, 1e4, 1e8)
            else:
                found[(case, output)] = response(-60e-9 * scale, 1e4, 1e5)
    return found


def write_case(folder, responses=None, lines=(1e-5, 2e-5, 3e-5, 4e-5), dc=10.1e-6, skip_dc=None):
    responses = default_responses() if responses is None else responses
    names, columns = ["frequency"], [FREQ]
    for case in CASES:
        for output in OUTPUTS:
            names += [f"re_{case}_{output}", f"im_{case}_{output}"]
            columns += [responses[(case, output)].real, responses[(case, output)].imag]
    write_wrdata(Path(folder) / "psrr.dat", names, columns)
    log = ["Circuit: * Invela supply rejection", ""]
    for name, value in zip(("line_n_err_v", "line_p_err_v", "ld_line_n_err_v", "ld_line_p_err_v"), lines):
        log.append(f"{name} = {value:.6e}")
    for case in CASES:
        for output in OUTPUTS:
            if f"dc_{case}_{output}" != skip_dc:
                log.append(f"dc_{case}_{output} = {dc:.6e}")
    log.append("psrr done")
    Path(folder, "psrr.log").write_text("\n".join(log) + "\n")
    return Path(folder) / "psrr.dat"


def run(folder):
    return run_script(SCRIPT, folder, "--read", str(folder), env_folder=False)


def measured(folder):
    result = run(folder)
    assert result.returncode == 0, result.stderr
    return figures(result)


def check_failure(result, *words):
    failure(result, "worst_held_peak_nav", *words)


def test_known_rejection(tmp_path):
    write_case(tmp_path)
    found = measured(tmp_path)
    check("held_sink0_ua", found["held_sink0_ua"], 10.1, 1e-6)
    check("held_sink0_10hz_nav", found["held_sink0_10hz_nav"], 60.0, 0.01)
    check("held_sink0_signed_10hz_nav", found["held_sink0_signed_10hz_nav"], -60.0, 0.01)
    check("held_sink0_signed_10hz_pct_v", found["held_sink0_signed_10hz_pct_v"], -60e-9 / 10.1e-6 * 100, 1e-5)
    check("held_source_signed_10hz_nav", found["held_source_signed_10hz_nav"], 39.0, 0.01)
    check("held_sink0_1khz_nav", found["held_sink0_1khz_nav"], abs(response(60e-9, 1e4, 1e5)[20]) * 1e9, 0.01)
    check("held_sink0_10mhz_nav", found["held_sink0_10mhz_nav"], abs(response(60e-9, 1e4, 1e5)[-1]) * 1e9, 0.01)
    check("loaded_sink2_100khz_nav", found["loaded_sink2_100khz_nav"],
          abs(response(60e-9 * 1.7, 1e4, 1e5)[40]) * 1e9, 0.01)
    check("held_source_peak_hz", found["held_source_peak_hz"], 1e7, 1)
    check("held_source_peak_nav", found["held_source_peak_nav"], abs(response(39e-9, 1e4, 1e8)[-1]) * 1e9, 0.1)
    check("worst_held_10hz_nav", found["worst_held_10hz_nav"], 60.0 * 1.2, 0.01)
    check("worst_loaded_10hz_nav", found["worst_loaded_10hz_nav"], 60.0 * 1.7, 0.01)


def test_peak_inside_the_band(tmp_path):
    responses = default_responses()
    # a resonance at 200 kHz, 2 uA/V at its top; the sweep's nearest point is 199.5 kHz
    resonance = 2e-6 / (1 + 1j * 10 * (FREQ / 2e5 - 2e5 / FREQ))
    responses[("held", "sink1")] = resonance
    write_case(tmp_path, responses)
    found = measured(tmp_path)
    top = np.argmin(abs(FREQ - 2e5))
    check("held_sink1_peak_hz", found["held_sink1_peak_hz"], FREQ[top], 1)
    check("held_sink1_peak_nav", found["held_sink1_peak_nav"], abs(resonance[top]) * 1e9, 0.01)


def test_worst_in_both_orders(tmp_path):
    for first, second in (("sink0", "source"), ("source", "sink0")):
        responses = default_responses()
        responses[("held", first)] = response(500e-9, 1e9, 1e10)
        responses[("held", second)] = response(-200e-9, 1e9, 1e10)
        write_case(tmp_path, responses)
        found = measured(tmp_path)
        check("worst_held_10hz_nav", found["worst_held_10hz_nav"], 500.0, 0.01)
        check(f"held_{second}_signed_10hz_nav", found[f"held_{second}_signed_10hz_nav"], -200.0, 0.01)


def test_lost_operating_point_fails(tmp_path):
    write_case(tmp_path, lines=(1e-5, 2e-3, 0, 0))
    check_failure(run(tmp_path), "line_p_err_v", "lost")


def test_output_off_fails(tmp_path):
    write_case(tmp_path, dc=-1e-12)
    check_failure(run(tmp_path), "off")


def test_missing_and_garbled_inputs_fail(tmp_path):
    check_failure(run(tmp_path), "missing")
    write_case(tmp_path, skip_dc="dc_loaded_sink2")
    check_failure(run(tmp_path), "missing dc_loaded_sink2")
    path = write_case(tmp_path)
    replace_field(path, 10, 3, "1.0e-9.5")
    check_failure(run(tmp_path), "not a number")
    path = write_case(tmp_path)
    rename_column(path, "im_held_sink1", "imag_held_sink1")
    check_failure(run(tmp_path), "no column im_held_sink1")
    write_case(tmp_path)
    Path(tmp_path, "psrr.dat").unlink()
    check_failure(run(tmp_path), "psrr.dat: missing")
    write_case(tmp_path)
    log = Path(tmp_path, "psrr.log")
    log.write_text(log.read_text().replace("dc_held_sink0 = 1.010000e-05", "dc_held_sink0 = 1.0e-05x"))
    check_failure(run(tmp_path), "dc_held_sink0 is not a number")
