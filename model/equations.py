# Invela model equations
"""The macro's behaviour as named quantities and their equations.

Each output's noise current density is its stage's own noise plus the gate line's
noise through the filter, times the stage's transconductance squared:

    S_out(f) = S_stage(f) + Gm^2 |H(f)|^2 (S_line(f) + 4 k T R_f)
    H(f)     = 1 / (1 + j 2 pi f R_f C_f)

R_f's own noise sits in series with the line, so the same low-pass shapes it.
Densities are in A^2/Hz or V^2/Hz; spot figures are their square roots.
"""

import math

import numpy as np

K_BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# res_xhigh_po body, from the kit's primitive models, resistor models, section
# "2K Ohm/sq Poly Resistors" (model resbody): tc1 = -1.47e-3 - 5e-7 * Rs per kelvin,
# Rs the sheet resistance in ohm (2000 at typical), tc2 = 2.7e-6 per kelvin squared,
# about tnom = 25 C. ngspice drops these for the body's behavioural resistor.
XHIGH_TC1_BASE = -1.47e-3
XHIGH_TC1_PER_OHM = -5e-7
XHIGH_TC2 = 2.7e-6
XHIGH_TNOM = 25.0
XHIGH_SHEET_OHM = 2000.0


class ModelError(Exception):
    pass


# Thermal noise
def kelvin(temp_c):
    return temp_c + ZERO_CELSIUS


def resistor_noise_psd(resistance, temp_c):
    """Open-circuit thermal noise of a resistor, V^2/Hz."""
    if resistance <= 0:
        raise ModelError(f"resistance {resistance} ohm is not positive")
    return 4 * K_BOLTZMANN * kelvin(temp_c) * resistance


# Filter
def filter_tau(r_f, c_f):
    if r_f <= 0 or c_f <= 0:
        raise ModelError(f"R_f {r_f} ohm and C_f {c_f} F must be positive")
    return r_f * c_f


def rc_transfer(freq, r_f, c_f):
    """Low-pass from the line to the filtered gate, complex."""
    return 1 / (1 + 2j * math.pi * np.asarray(freq, dtype=float) * filter_tau(r_f, c_f))


def filtered_line_psd(freq, line_psd, r_f, c_f, temp_c):
    """Gate voltage noise behind the filter: line and R_f noise, low-passed, V^2/Hz."""
    gain = np.abs(rc_transfer(freq, r_f, c_f)) ** 2
    return gain * (np.asarray(line_psd, dtype=float) + resistor_noise_psd(r_f, temp_c))


def output_psd(freq, stage_psd, gm, line_psd, r_f, c_f, temp_c):
    """Output noise current density, A^2/Hz."""
    if gm <= 0:
        raise ModelError(f"transconductance {gm} S is not positive")
    gate = filtered_line_psd(freq, line_psd, r_f, c_f, temp_c)
    return np.asarray(stage_psd, dtype=float) + gm ** 2 * gate


# Spectra
def spot(freq, psd, at):
    """Spot density at one frequency, interpolated log-log; returns the rms density."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if not (freq[0] <= at <= freq[-1]):
        raise ModelError(f"{at} Hz lies outside the spectrum ({freq[0]} to {freq[-1]} Hz)")
    if np.any(psd <= 0):
        raise ModelError("a noise density is zero or negative")
    log_psd = np.interp(math.log(at), np.log(freq), np.log(psd))
    return math.sqrt(math.exp(log_psd))


def rms(freq, psd, low, high):
    """Integrated rms from low to high, trapezoids in frequency."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise ModelError(f"the spectrum ({freq[0]} to {freq[-1]} Hz) does not span {low} to {high} Hz")
    keep = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    f, s = freq[keep], psd[keep]
    return math.sqrt(float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(f))))


def error_pct(model, reference):
    if reference <= 0:
        raise ModelError(f"reference figure {reference} is not positive")
    return abs(model - reference) / reference * 100


def worst(figures):
    """The largest figure and its name, whatever the order given."""
    if not figures:
        raise ModelError("no figures to pick the worst of")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is {value}")
    name = max(sorted(figures), key=lambda key: figures[key])
    return name, figures[name]


# Temperature coefficient of res_xhigh_po
def xhigh_tc1(sheet_ohm=XHIGH_SHEET_OHM):
    return XHIGH_TC1_BASE + XHIGH_TC1_PER_OHM * sheet_ohm


def xhigh_factor(temp_c, sheet_ohm=XHIGH_SHEET_OHM):
    """R(T) / R(25 C) for the res_xhigh_po body."""
    dt = temp_c - XHIGH_TNOM
    return 1 + xhigh_tc1(sheet_ohm) * dt + XHIGH_TC2 * dt * dt


# Output current
def current(i_nom, slope_v, slope_t, dv, dt):
    """Current at a supply and temperature offset, slopes relative (per V, per K)."""
    return i_nom * (1 + slope_v * dv + slope_t * dt)


def deviations_from_mean(currents):
    """Each output's relative deviation from the mean of the outputs (rows are draws)."""
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    mean = currents.mean(axis=1, keepdims=True)
    if np.any(mean <= 0):
        raise ModelError("an output set has no positive mean")
    return currents / mean - 1


def mismatch_sigma(currents):
    """Sigma of each output's deviation from the mean, over the sample rows."""
    currents = np.atleast_2d(np.asarray(currents, dtype=float))
    if currents.shape[0] < 2:
        raise ModelError("a sigma needs two samples or more")
    return deviations_from_mean(currents).std(axis=0, ddof=1)


# Wake-up
def rc_settle_time(tau, start_error, band):
    """Time for an exponential error to fall from start_error into band."""
    if tau <= 0 or band <= 0:
        raise ModelError(f"tau {tau} and band {band} must be positive")
    start_error = abs(start_error)
    return tau * math.log(start_error / band) if start_error > band else 0.0


def slew_time(c_f, step_v, gm, i_ref):
    """Time for a reference diode to slew C_f to within i_ref / gm of its final value."""
    if i_ref <= 0 or gm <= 0:
        raise ModelError("current and transconductance must be positive")
    return c_f * max(abs(step_v) - i_ref / gm, 0) / i_ref


def line_settle_time(c_f, r_on, step_v, gm, i_ref, i_out, band):
    """Time for a gate line charged through the closed bypass to bring its output into band.

    The reference diode first slews C_f with its current, until the line is within
    i_ref / gm of its value; it then settles with C_f times the diode's 1/gm plus the
    switch's on-resistance, until the output's error gm dV / i_out is inside band.
    """
    if i_out <= 0 or i_ref <= 0 or gm <= 0:
        raise ModelError("currents and transconductance must be positive")
    linear_v = i_ref / gm
    slew = slew_time(c_f, step_v, gm, i_ref)
    tau = c_f * (r_on + 1 / gm)
    return slew + rc_settle_time(tau, min(abs(step_v), linear_v) * gm / i_out, band)


def first_edge(t_ready, clock_delay, clock_period):
    """The first clock edge at or after t_ready."""
    if clock_period <= 0:
        raise ModelError("the clock needs a positive period")
    first = clock_delay + math.ceil((t_ready - clock_delay) / clock_period) * clock_period
    return first + clock_period if first < t_ready else first


def opening_time(t_release, t_ok, clock_delay, clock_period, edges):
    """Bypass opening after release: the first clock edge after core_ok, then edges - 1 more."""
    if edges < 1:
        raise ModelError("the count needs one clock edge or more")
    first = first_edge(t_release + t_ok, clock_delay, clock_period)
    return first + (edges - 1) * clock_period - t_release


def edge_margin(t_release, t_ok, clock_delay, clock_period):
    """How long before the first clock edge core_ok rises; a small margin may cost a cycle."""
    return first_edge(t_release + t_ok, clock_delay, clock_period) - (t_release + t_ok)


def wake_time(t_open, t_lines):
    """Wake-up: the opening, or the slowest line if it settles later."""
    return max([t_open] + list(t_lines))
