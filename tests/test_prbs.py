# PRBS stimulus tests

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from ortiva.prbs import StimulusError, parse_pattern, prbs7, pwl_points

# x[n] = x[n-6] xor x[n-7] from all ones, worked by hand
FIRST_BITS = [1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0]


def test_first_bits():
    assert prbs7(len(FIRST_BITS)) == FIRST_BITS


def test_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert all(bits[shift:shift + 127] != bits[:127] for shift in range(1, 127))
    assert sum(bits[:127]) == 64


def test_every_window_once():
    bits = prbs7(127 + 6)
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(windows) == 127
    assert (0,) * 7 not in windows


def test_skip_continues_the_sequence():
    assert prbs7(10, skip=120) == prbs7(130)[120:]
    assert parse_pattern("prbs7/32/127") == prbs7(32)
    assert parse_pattern("0110") == [0, 1, 1, 0]


@pytest.mark.parametrize("text", ["prbs9/10", "prbs7/", "prbs7/a", "0120", ""])
def test_bad_pattern_fails(text):
    with pytest.raises(StimulusError):
        parse_pattern(text)


def test_levels_at_bit_centres():
    period, start, peak = 4e-9, 100e-9, 15.8e-6
    bits = prbs7(127)
    offsets = [(50e-9, 1e-6), (700e-9, 0.0)]
    times, currents = pwl_points([(start, bits, peak)], offsets)
    centres = start + (np.arange(127) + 0.5) * period
    expected = peak * np.array(bits) + np.where(centres < 700e-9, 1e-6, 0.0)
    assert np.allclose(np.interp(centres, times, currents), expected, atol=1e-12)
    assert np.interp(start + 127 * period + 1e-9, times, currents) == pytest.approx(1e-6)
    assert np.interp(710e-9, times, currents) == 0
    assert np.all(np.diff(times) > 0)


def test_edges_take_200_ps_centred_on_the_boundary():
    times, currents = pwl_points([(10e-9, [0, 1, 0], 10e-6)])
    assert times[currents > 0][0] == pytest.approx(14.1e-9)
    assert times[currents == 0][1] == pytest.approx(13.9e-9)
    assert np.interp(14e-9, times, currents) == pytest.approx(5e-6)
    assert np.interp(14.1e-9, times, currents) == pytest.approx(10e-6)
    assert np.interp(13.9e-9, times, currents) == pytest.approx(0)


def test_overlapping_segments_fail():
    with pytest.raises(StimulusError, match="overlaps"):
        pwl_points([(0.2e-9, [1, 0, 1], 1e-6), (8e-9, [1], 1e-6)])


def test_cli_writes_source(tmp_path):
    output = tmp_path / "photo.spice"
    result = subprocess.run(
        [sys.executable, "-m", "ortiva.prbs", str(output), "--nodes", "vss", "anode",
         "--segment", "2000:15.8:prbs7/127", "--segment", "4000:15.8:prbs7/32",
         "--offset", "1000:0.5"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.splitlines()[1] == "iphoto vss anode PWL("
    assert text.rstrip().endswith(")")
    values = [float(field) for line in text.splitlines()[2:]
              for field in line.lstrip("+").replace(")", "").split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert np.interp(2002e-9, times, currents) == pytest.approx(16.3e-6)
    assert np.interp(4000e-9 + 8.5 * 4e-9, times, currents) == pytest.approx(0.5e-6)


def test_cli_rejects_bad_segment(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "ortiva.prbs", str(tmp_path / "x.spice"), "--nodes", "a", "b",
         "--segment", "2000:prbs7/127"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "x.spice").exists()
