"""Frequency response from a small-step response."""

import argparse
import sys
from pathlib import Path

import numpy as np

from ortiva.bandwidth import response_figures
from ortiva.waves import WaveError


def read_record(path, names=("time", "limiter_volts")):
    """Read a model record: a header line of names, then rows of numbers."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(names):
        raise WaveError(f"{path}: the header is not '{' '.join(names)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in '{line[:60]}'") from None
        if len(values) != len(names):
            raise WaveError(f"{path}:{number}: {len(values)} values, expected {len(names)}")
        rows.append(values)
    if len(rows) < 100:
        raise WaveError(f"{path}: {len(rows)} rows, at least 100 needed")
    return np.array(rows).T


def step_to_frequency(time, output, step, frequency):
    """H(f) of a linear block from its response to a step of size `step` at t = 0.

    The differences of the sampled output are the impulse response times the
    sample interval, so H(f) is their discrete Fourier sum. The record must
    settle: its last tenth may move by no more than 0.1 % of the whole change."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    if time.shape != output.shape or time.ndim != 1:
        raise WaveError("time and output differ in shape")
    if not np.all(np.isfinite(output)) or not np.all(np.isfinite(time)):
        raise WaveError("the record holds nan or inf")
    if np.any(np.diff(time) <= 0):
        raise WaveError("time must rise at every sample")
    if step == 0:
        raise WaveError("zero step")
    change = output[-1] - output[0]
    if change == 0:
        raise WaveError("the output does not move")
    tail = output[int(0.9 * len(output)):]
    if np.ptp(tail) > 0.001 * abs(change):
        raise WaveError("the record ends before the response settles")
    impulse = np.diff(output)
    centre = time[1:]
    frequency = np.asarray(frequency, dtype=float)
    response = np.empty(len(frequency), dtype=complex)
    for start in range(0, len(frequency), 16):
        chunk = frequency[start:start + 16]
        response[start:start + 16] = np.exp(-2j * np.pi * np.outer(chunk, centre)) @ impulse
    return response / step


def step_bandwidth(time, output, step, low=1e6, high=20e9, points=400):
    """The -3 dB bandwidth and level of the response, as ortiva.bandwidth measures an AC sweep."""
    frequency = np.logspace(np.log10(low), np.log10(high), points)
    response = step_to_frequency(time, output, step, frequency)
    return response_figures(frequency, response, reference=low)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bandwidth of a model step record.")
    parser.add_argument("record")
    parser.add_argument("step", type=float, help="size of the input step")
    parser.add_argument("--prefix", default="")
    arguments = parser.parse_args(argv)
    try:
        time, output = read_record(arguments.record)
        figures = step_bandwidth(time, output, arguments.step)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("zt_dbohm", "bw_mhz", "peaking_db"):
        print(f"{arguments.prefix}{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
