"""Vertical eye opening of a sampled analog output."""

import numpy as np

from ortiva.waves import WaveError


def vertical_eye(time, voltage, bits, period, first_edge=0.0, phases=40):
    """Best vertical opening of the eye, and the phase where it is found.

    For each sampling phase across one bit period the opening is the lowest
    sample of the ones less the highest sample of the zeros. Bit k spans
    first_edge + k * period to first_edge + (k + 1) * period, delayed by the
    phase. A closed eye gives a negative opening. Return a dict with
    opening (in the unit of the voltage), phase_ui (0 to 1) and the ones'
    and zeros' mean levels at that phase."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if time.shape != voltage.shape or time.ndim != 1 or len(time) < 2:
        raise WaveError("time and voltage differ in shape or hold fewer than 2 points")
    if not np.all(np.isfinite(voltage)) or np.any(np.diff(time) <= 0):
        raise WaveError("the waveform holds nan or its time does not rise")
    if len(bits) == 0 or np.any((bits != 0) & (bits != 1)):
        raise WaveError("the sent bits must be a non-empty list of 0 and 1")
    if bits.min() == bits.max():
        raise WaveError("the sent bits hold only ones or only zeros")
    if not period > 0:
        raise WaveError("the bit period must be positive")
    last_sample = first_edge + (len(bits) + 1) * period
    if time[0] > first_edge or time[-1] < last_sample:
        raise WaveError(
            f"the waveform covers {time[0] * 1e9:g} to {time[-1] * 1e9:g} ns, "
            f"short of the bits' {first_edge * 1e9:g} to {last_sample * 1e9:g} ns"
        )

    # Sweep the sampling phase over one bit period
    best = None
    for phase in np.arange(phases) / phases:
        samples = np.interp(first_edge + (np.arange(len(bits)) + phase) * period, time, voltage)
        ones, zeros = samples[bits == 1], samples[bits == 0]
        opening = ones.min() - zeros.max()
        if best is None or opening > best["opening"]:
            best = {"opening": float(opening), "phase_ui": float(phase),
                    "one_level": float(ones.mean()), "zero_level": float(zeros.mean())}
    return best
