# Model equations on inputs with known answers

import math

import numpy as np
import pytest

from model import equations as eq

KT_300 = eq.K_BOLTZMANN * 300.0
TEMP_300 = 300.0 - eq.ZERO_CELSIUS


def test_resistor_noise_is_4ktr():
    print("model: 1 kOhm at 300 K gives 4kTR")
    assert eq.resistor_noise_psd(1e3, TEMP_300) == pytest.approx(4 * KT_300 * 1e3, rel=1e-12)
    with pytest.raises(eq.ModelError):
        eq.resistor_noise_psd(0, 27)


def test_rc_noise_at_its_corner_and_a_decade_above():
    # 1 MOhm and 1 nF: corner 159.15 Hz, where |H|^2 is one half
    r_f, c_f = 1e6, 1e-9
    corner = 1 / (2 * math.pi * r_f * c_f)
    print(f"model: R_f noise through the filter at {corner:.2f} Hz and ten times that")
    at_corner = eq.filtered_line_psd([corner], [0.0], r_f, c_f, TEMP_300)[0]
    assert at_corner == pytest.approx(0.5 * 4 * KT_300 * r_f, rel=1e-9)
    above = eq.filtered_line_psd([10 * corner], [0.0], r_f, c_f, TEMP_300)[0]
    assert above == pytest.approx(4 * KT_300 * r_f / 101, rel=1e-9)


def test_rc_noise_tells_r_from_c():
    # R and C passed the other way round give the same pole but not the same noise
    right = eq.filtered_line_psd([1e3], [0.0], 1e6, 1e-9, TEMP_300)[0]
    assert right == pytest.approx(4 * KT_300 * 1e6 / (1 + (2 * math.pi * 1e3 * 1e-3) ** 2), rel=1e-9)
    swapped = eq.filtered_line_psd([1e3], [0.0], 1e-9, 1e6, TEMP_300)[0]
    print(f"model: R and C swapped give {swapped / right:.3g} times the noise")
    assert swapped < 1e-6 * right


def test_line_noise_passes_the_same_filter():
    r_f, c_f, f = 1e6, 1e-9, [1e2, 1e3, 1e4]
    line = np.array([1e-14, 2e-14, 3e-14])
    gate = eq.filtered_line_psd(f, line, r_f, c_f, TEMP_300)
    h2 = 1 / (1 + (2 * math.pi * np.array(f) * r_f * c_f) ** 2)
    assert gate == pytest.approx(h2 * (line + 4 * KT_300 * r_f), rel=1e-12)


def test_output_noise_adds_stage_and_gate_times_gm_squared():
    f = [1e3, 1e4]
    stage = np.array([1e-24, 4e-24])
    gm = 7e-5
    line = np.array([1e-13, 1e-14])
    out = eq.output_psd(f, stage, gm, line, 5e7, 1.5e-11, 27.0)
    gate = eq.filtered_line_psd(f, line, 5e7, 1.5e-11, 27.0)
    assert out == pytest.approx(stage + gm * gm * gate, rel=1e-12)
    with pytest.raises(eq.ModelError):
        eq.output_psd(f, stage, 0.0, line, 5e7, 1.5e-11, 27.0)


def test_spot_reads_a_flicker_spectrum_between_points():
    f = np.logspace(0, 6, 61)
    psd = 1e-20 / f
    print("model: a 1/f density read between its points")
    assert eq.spot(f, psd, 3e3) == pytest.approx(math.sqrt(1e-20 / 3e3), rel=1e-9)
    with pytest.raises(eq.ModelError):
        eq.spot(f, psd, 2e6)
    with pytest.raises(eq.ModelError):
        eq.spot(f, -psd, 3e3)


def test_rms_of_white_noise_and_of_a_single_pole():
    f = np.logspace(0, 6, 6001)
    assert eq.rms(f, np.full_like(f, 1e-24), 1, 1e6) == pytest.approx(math.sqrt(1e-24 * (1e6 - 1)), rel=1e-9)
    # 4kTR through one pole integrates to 4kTR fc (atan(f2/fc) - atan(f1/fc))
    r_f, c_f = 1e6, 1e-9
    fc = 1 / (2 * math.pi * r_f * c_f)
    psd = eq.filtered_line_psd(f, np.zeros_like(f), r_f, c_f, TEMP_300)
    exact = math.sqrt(4 * KT_300 * r_f * fc * (math.atan(1e6 / fc) - math.atan(1 / fc)))
    print(f"model: one pole's rms {eq.rms(f, psd, 1, 1e6):.4g} V against {exact:.4g} V")
    assert eq.rms(f, psd, 1, 1e6) == pytest.approx(exact, rel=2e-3)
    with pytest.raises(eq.ModelError):
        eq.rms(f, psd, 0.1, 1e6)


def test_worst_in_both_orders():
    one = {"sink0": 1.0, "source": 3.0, "sink1": 2.0}
    other = dict(reversed(list(one.items())))
    assert eq.worst(one) == ("source", 3.0)
    assert eq.worst(other) == ("source", 3.0)
    tie = {"b": 2.0, "a": 2.0}
    assert eq.worst(tie) == eq.worst(dict(reversed(list(tie.items()))))
    with pytest.raises(eq.ModelError):
        eq.worst({"sink0": float("nan"), "source": 1.0})
    with pytest.raises(eq.ModelError):
        eq.worst({})


def test_error_pct():
    assert eq.error_pct(3.3, 3.0) == pytest.approx(10.0)
    assert eq.error_pct(2.7, 3.0) == pytest.approx(10.0)
    with pytest.raises(eq.ModelError):
        eq.error_pct(1.0, 0.0)


def test_kit_temperature_coefficient():
    # tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3 per K, tc2 = 2.7e-6 per K^2, about 25 C
    assert eq.xhigh_factor(25.0) == pytest.approx(1.0)
    assert eq.xhigh_factor(105.0) == pytest.approx(1 - 2.47e-3 * 80 + 2.7e-6 * 6400, rel=1e-12)
    assert eq.xhigh_factor(-40.0) == pytest.approx(1 + 2.47e-3 * 65 + 2.7e-6 * 4225, rel=1e-12)


def test_current_and_mismatch():
    assert eq.current(10e-6, 0.005, 0.002, 0.1, -10) == pytest.approx(10e-6 * (1 + 0.0005 - 0.02))
    rows = np.array([[1.01, 0.99, 1.0, 1.0], [0.99, 1.01, 1.0, 1.0]]) * 1e-5
    dev = eq.deviations_from_mean(rows)
    assert dev[0] == pytest.approx([0.01, -0.01, 0, 0])
    assert eq.mismatch_sigma(rows) == pytest.approx([math.sqrt(2) * 0.01, math.sqrt(2) * 0.01, 0, 0])
    with pytest.raises(eq.ModelError):
        eq.mismatch_sigma(rows[:1])


def test_wake_up_times():
    # release 5.05 us, core_ok 0.1 us later, clock edges at 0.255 us + n us, 11 edges
    assert eq.opening_time(5.05e-6, 0.1e-6, 0.255e-6, 1e-6, 11) == pytest.approx(10.205e-6)
    assert eq.opening_time(5.05e-6, 0.21e-6, 0.255e-6, 1e-6, 11) == pytest.approx(11.205e-6)
    # core_ok 5 ns ahead of the edge at 5.255 us
    assert eq.edge_margin(5.05e-6, 0.2e-6, 0.255e-6, 1e-6) == pytest.approx(5e-9)
    # 1 V on 10 pF from a 10 uA, 0.1 mS diode: slews 0.9 V in 0.9 us, then 0.1 V, a
    # 100% error, settles with 10 pF times 10 kOhm plus 1 kOhm, ln(100) time constants
    t = eq.line_settle_time(10e-12, 1e3, 1.0, 1e-4, 1e-5, 1e-5, 0.01)
    assert t == pytest.approx(0.9e-6 + 10e-12 * 11e3 * math.log(100))
    # a step inside the linear range does not slew
    assert eq.line_settle_time(10e-12, 0.0, 0.05, 1e-4, 1e-5, 1e-5, 0.01) == pytest.approx(
        10e-12 * 1e4 * math.log(50))
    assert eq.rc_settle_time(1e-6, 0.005, 0.01) == 0.0
    assert eq.wake_time(10e-6, [4e-6, 12e-6]) == 12e-6
