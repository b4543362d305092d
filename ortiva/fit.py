"""Block fits for the receiver model."""

import numpy as np

from ortiva.bandwidth import response_figures
from ortiva.waves import WaveError

# Frequencies are scaled to GHz inside the solver to keep it well conditioned
SCALE = 2 * np.pi * 1e9


def _check_sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise WaveError("frequency and response differ in shape")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise WaveError("the sweep holds nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise WaveError("frequency must be positive and rise at every point")
    return frequency, response


def fit_rational(frequency, response, zeros, poles, iterations=30):
    """Fit H(s) = (b0 + b1 s + ...) / (1 + a1 s + ...) to a complex sweep.

    Sanathanan and Koerner's iteration: each pass solves the linearised
    problem weighted by the last denominator. Return (numerator, denominator)
    as coefficient arrays in rising powers of s (s in rad/s)."""
    frequency, response = _check_sweep(frequency, response)
    unknowns = zeros + 1 + poles
    if len(frequency) < unknowns:
        raise WaveError(f"{len(frequency)} points for {unknowns} unknowns")
    s = 2j * np.pi * frequency / SCALE
    weight = np.ones_like(s)
    for _ in range(iterations):
        columns = [s**k for k in range(zeros + 1)] + [-response * s**k for k in range(1, poles + 1)]
        matrix = np.array(columns).T / weight[:, None]
        target = response / weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[: zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = np.polyval(denominator[::-1], s)
    if not np.all(np.isfinite(solution)):
        raise WaveError("the rational fit did not converge")
    powers = SCALE ** -np.arange(max(zeros, poles) + 1)
    return numerator * powers[: zeros + 1], denominator * powers[: poles + 1]


def evaluate(numerator, denominator, frequency):
    """H(j 2 pi f) of rising-power coefficients."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)


def amplifier(frequency, gain, low=10e6, high=5e9):
    """The TIA's open-loop gain as -A0 (1 + s/wz) / (1 + s/(w0 Q) + s^2/w0^2).

    The zero is the active inductor's, the pole pair its rise and the output
    pole. Fitted between `low` and `high`. The 10 MHz lower edge dates from
    when the whole limiter loaded the open-loop deck and the buffer's pull on
    the bias lines bent the response below it (a fit from 3 MHz then put a pole
    in the right half-plane for one slipped la_stage at ss_cold). Return a dict
    of a0, zero_hz, natural_hz, q and the largest relative error of the fit in
    that band."""
    frequency, gain = _check_sweep(frequency, gain)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 10:
        raise WaveError(f"fewer than 10 points between {low:g} and {high:g} Hz")
    numerator, denominator = fit_rational(frequency[band], gain[band], zeros=1, poles=2)
    a0 = -numerator[0]
    if a0 <= 0 or numerator[1] == 0 or denominator[2] <= 0 or denominator[1] <= 0:
        raise WaveError("the open-loop fit is not an inverting, stable amplifier with one zero")
    error = np.abs(evaluate(numerator, denominator, frequency[band]) / gain[band] - 1).max()
    natural = 1 / np.sqrt(denominator[2])
    return {
        "a0": float(a0),
        "zero_hz": float(numerator[0] / numerator[1] / (2 * np.pi)),
        "natural_hz": float(natural / (2 * np.pi)),
        "q": float(np.sqrt(denominator[2]) / denominator[1]),
        "fit_error": float(error),
    }


def input_capacitance(frequency, admittance, gain, low=1e6, high=5e9):
    """Gate and Miller capacitance from Y_in = s C_gs + s C_gd (1 - A).

    Fitted by least squares against the measured open-loop gain A. Return
    c_gs, c_gd in farads and the largest relative error in the band."""
    frequency, admittance = _check_sweep(frequency, admittance)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != admittance.shape:
        raise WaveError("admittance and gain differ in shape")
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 4:
        raise WaveError(f"fewer than 4 points between {low:g} and {high:g} Hz")
    s = 2j * np.pi * frequency[band]
    matrix = np.array([s, s * (1 - gain[band])]).T
    stacked = np.vstack([matrix.real, matrix.imag])
    target = admittance[band]
    (c_gs, c_gd), *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    if c_gs <= 0 or c_gd < 0:
        raise WaveError(f"input capacitances out of sign: C_gs {c_gs:g}, C_gd {c_gd:g}")
    error = np.abs((s * c_gs + s * c_gd * (1 - gain[band])) / target - 1).max()
    return {"c_gs": float(c_gs), "c_gd": float(c_gd), "fit_error": float(error)}


def feedback_capacitance(frequency, feedback, low=10e6, high=1e9):
    """R_F and the capacitance across it from the feedback's transimpedance.

    `feedback` is v(out) / i(fb) with fb held at AC ground, so its admittance
    is -1/feedback = 1/R_F + s C_F. R_F is read at the sweep's lowest point and
    C_F fitted by least squares between `low` and `high`, the band that sets
    the closed loop's bandwidth. C_F may come out a little below zero where
    R_F's own distributed capacitance is all that lies across it. Return
    r_f, c_f and the largest error of the fitted admittance in the band,
    relative to its magnitude."""
    frequency, feedback = _check_sweep(frequency, feedback)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 4:
        raise WaveError(f"fewer than 4 points between {low:g} and {high:g} Hz")
    if not feedback[0].real < 0:
        raise WaveError("the feedback does not return the output to the input inverted")
    resistance = -feedback[0].real
    admittance = -1 / feedback[band]
    omega = 2 * np.pi * frequency[band]
    capacitance = float(np.dot(omega, admittance.imag) / np.dot(omega, omega))
    fitted = 1 / resistance + 1j * omega * capacitance
    error = np.abs(fitted / admittance - 1).max()
    return {"r_f": float(resistance), "c_f": capacitance, "fit_error": float(error)}


def first_order(frequency, response, reference=1e6):
    """Gain and pole of a stage: the level at the reference and the -3 dB point.

    A single pole placed at the measured -3 dB frequency keeps the stage's
    bandwidth exact, which is what the chain's bandwidth depends on."""
    frequency, response = _check_sweep(frequency, response)
    figures = response_figures(frequency, response, reference)
    phase = np.angle(response[np.argmin(np.abs(frequency - reference))])
    if abs(phase) > np.pi / 2:
        raise WaveError("the stage inverts: expected a non-inverting stage")
    return {"gain": 10 ** (figures["zt_dbohm"] / 20), "pole_hz": figures["bw_mhz"] * 1e6}
