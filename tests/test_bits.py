# Bit error measurement tests

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from ortiva.bits import count_errors
from ortiva.prbs import prbs7
from ortiva.waves import WaveError

PERIOD = 4e-9
START = 200e-9
SUPPLY = 1.8
BITS = prbs7(127)


def output_wave(bits, latency, flipped=(), shifts=None, edge=150e-12, end_bits=3):
    # Build the receiver output as PWL corners, with chosen bits flipped
    received = list(bits)
    for index in flipped:
        received[index] ^= 1
    times, levels = [0.0], [0.0]
    for index, bit in enumerate(received + [0]):
        level = SUPPLY * bit
        if level == levels[-1]:
            continue
        centre = START + index * PERIOD + latency
        if shifts is not None:
            centre += shifts.get(index, 0.0)
        times += [centre - edge / 2, centre + edge / 2]
        levels += [levels[-1], level]
    times.append(START + (len(bits) + end_bits) * PERIOD + latency)
    levels.append(levels[-1])
    return np.array(times), np.array(levels)


def test_clean_output_with_long_latency():
    time, voltage = output_wave(BITS, 5.3e-9)
    figures = count_errors(time, voltage, PERIOD, START, BITS, SUPPLY / 2)
    assert figures["errors"] == 0
    assert figures["bits"] == 127
    assert figures["latency_ns"] == pytest.approx(5.3, abs=0.01)
    assert figures["eye_width_ns"] == pytest.approx(4.0, abs=0.01)


def test_flipped_bits_are_counted():
    flipped = [3, 40, 41, 100]
    time, voltage = output_wave(BITS, 5.3e-9, flipped=flipped)
    figures = count_errors(time, voltage, PERIOD, START, BITS, SUPPLY / 2)
    assert figures["errors"] == len(flipped)
    assert figures["latency_ns"] == pytest.approx(5.3, abs=0.01)


@pytest.mark.parametrize("latency", [0.3e-9, 2.9e-9, 4.1e-9, 9.7e-9])
def test_latency_over_the_range(latency):
    time, voltage = output_wave(BITS, latency)
    figures = count_errors(time, voltage, PERIOD, START, BITS, SUPPLY / 2)
    assert figures["errors"] == 0
    assert figures["latency_ns"] == pytest.approx(latency * 1e9, abs=0.01)


# Shift only bits that start with a transition, because the wave has no
# edge to move at the others (PRBS7 opens with seven ones).
@pytest.mark.parametrize("shifts", [
    {7: 0.3e-9, 19: -0.1e-9},
    {7: -0.1e-9, 19: 0.3e-9},
])
def test_eye_spread_in_either_order(shifts):
    assert all(BITS[index] != BITS[index - 1] for index in shifts)
    time, voltage = output_wave(BITS, 1.5e-9, shifts=shifts)
    figures = count_errors(time, voltage, PERIOD, START, BITS, SUPPLY / 2)
    assert figures["jitter_pp_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["eye_width_ns"] == pytest.approx(3.6, abs=0.01)


def test_inverted_output_fails():
    # A rising edge written as falling leaves no transition with a match
    time, voltage = output_wave(BITS, 1.5e-9)
    with pytest.raises(WaveError, match="matching"):
        count_errors(time, SUPPLY - voltage, PERIOD, START, BITS, SUPPLY / 2)


def test_start_one_bit_late_gives_a_different_latency():
    # The latency absorbs a whole-bit slip of the start, so the same samples
    # are taken and only the latency shows the wrong start.
    time, voltage = output_wave(BITS, 5.3e-9)
    figures = count_errors(time, voltage, PERIOD, START + PERIOD, BITS, SUPPLY / 2)
    assert figures["latency_ns"] == pytest.approx(1.3, abs=0.01)
    assert figures["errors"] == 0


def test_waveform_ending_early_fails():
    time, voltage = output_wave(BITS, 1.5e-9, end_bits=0)
    keep = time < START + 126.2 * PERIOD
    with pytest.raises(WaveError, match="before the last sample"):
        count_errors(time[keep], voltage[keep], PERIOD, START, BITS, SUPPLY / 2)


def test_flat_output_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(WaveError, match="never crosses"):
        count_errors(time, np.full(11, 0.2), PERIOD, START, BITS, SUPPLY / 2)


def test_cli(tmp_path):
    time, voltage = output_wave(BITS, 2.2e-9, flipped=[7, 90])
    path = tmp_path / "prbs.txt"
    rows = "\n".join(f" {t:.8e}  {v:.8e}" for t, v in zip(time, voltage))
    path.write_text(" time            data\n" + rows + "\n")
    result = subprocess.run(
        [sys.executable, "-m", "ortiva.bits", "prbs.txt", "data", "--start-ns", "200",
         "--pattern", "prbs7/127"],
        cwd=ROOT, capture_output=True, text=True,
        env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8", "PATH": "/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["errors"] == "2"
    assert figures["bits"] == "127"
    assert float(figures["latency_ns"]) == pytest.approx(2.2, abs=0.01)


def test_cli_needs_a_threshold(tmp_path):
    path = tmp_path / "prbs.txt"
    path.write_text(" time data\n 0 0\n 1e-6 1.8\n")
    result = subprocess.run(
        [sys.executable, "-m", "ortiva.bits", str(path), "data", "--start-ns", "200",
         "--pattern", "prbs7/127"],
        cwd=ROOT, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "threshold" in result.stderr
