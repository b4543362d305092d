# PRBS stimulus tests

import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from ortiva.prbs import BIT_PERIOD, EDGE_TIME, StimulusError, edge_corners, parse_pattern, prbs7
from ortiva.schedule import RESPONSIVITY, Schedule, Segment, light_points, schedule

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
    plan = schedule("prbs")
    times, power = (np.array(column) for column in zip(*light_points(plan)))
    for segment in plan.segments:
        centres = segment.start + (np.arange(len(segment.bits)) + 0.5) * BIT_PERIOD
        expected = segment.peak / RESPONSIVITY * np.array(segment.bits)
        assert np.allclose(np.interp(centres, times, power), expected, atol=1e-12)
    assert np.all(np.diff(times) > 0)


def test_edges_centred_on_the_boundary():
    plan = Schedule(segments=[Segment(10e-9, [0, 1, 0], 8e-6)], releases=[])
    times, power = (np.array(column) for column in zip(*light_points(plan)))
    boundary = 10e-9 + BIT_PERIOD
    assert np.interp(boundary, times, power) == pytest.approx(5e-6)
    assert np.interp(boundary - EDGE_TIME / 2, times, power) == pytest.approx(0)
    assert np.interp(boundary + EDGE_TIME / 2, times, power) == pytest.approx(10e-6)
    assert edge_corners(1e-9, 0, 1) == [(1e-9 - EDGE_TIME / 2, 0), (1e-9 + EDGE_TIME / 2, 1)]


def test_writer_writes_both_sources(tmp_path):
    output = tmp_path / "light.sp"
    result = subprocess.run([sys.executable, "-m", "ortiva.schedule", "prbs", str(output)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    assert lines[1].startswith("vlight light 0 PWL(") and lines[2].startswith("ioffset cathode vss PWL(")
