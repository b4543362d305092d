# Bandwidth measurement tests

import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from ortiva.bandwidth import response_figures
from ortiva.waves import WaveError


def sweep(points_per_decade=20, start=1e5, stop=1e10):
    decades = np.log10(stop / start)
    return np.logspace(np.log10(start), np.log10(stop), int(decades * points_per_decade) + 1)


def bumps(frequency, bumps_db, pole=2e9):
    # Gaussian bumps in dB over log frequency, on a far first-order pole
    level = -10 * np.log10(1 + (frequency / pole) ** 2)
    for centre, height in bumps_db:
        level = level + height * np.exp(-(np.log10(frequency / centre) / 0.08) ** 2)
    return 3000 * 10 ** (level / 20)


def test_first_order_pole():
    frequency = sweep()
    pole = 250e6
    figures = response_figures(frequency, 3000 / (1 + 1j * frequency / pole))
    assert figures["bw_mhz"] == pytest.approx(pole / 1e6, rel=0.01)
    assert figures["zt_dbohm"] == pytest.approx(20 * np.log10(3000), abs=1e-3)
    assert figures["peaking_db"] == 0
    assert figures["droop_db"] == 0


def test_second_order_peak():
    # Q = 1 peaks at 1/sqrt(0.75) and crosses -3 dB at 1.272 times its natural frequency
    frequency = sweep(points_per_decade=100)
    natural = 200e6
    s = 1j * frequency / natural
    figures = response_figures(frequency, 3000 / (s ** 2 + s + 1))
    assert figures["peaking_db"] == pytest.approx(-10 * np.log10(0.75), abs=0.01)
    assert figures["bw_mhz"] == pytest.approx(natural / 1e6 * np.sqrt(0.5 + np.sqrt(1.25)), rel=0.01)
    assert figures["droop_db"] == 0


def test_reference_choice():
    frequency = sweep()
    response = 3000 / (1 + 1j * frequency / 250e6) * (1 + 1e5 / (1j * frequency + 1e5))
    lowest = response_figures(frequency, response, reference=None)
    at_one_megahertz = response_figures(frequency, response)
    assert lowest["zt_dbohm"] == pytest.approx(20 * np.log10(np.abs(response[0])), abs=1e-6)
    assert at_one_megahertz["zt_dbohm"] < lowest["zt_dbohm"]


@pytest.mark.parametrize("bumps_db", [
    [(30e6, 1.2), (120e6, 0.6)],
    [(30e6, 0.6), (120e6, 1.2)],
])
def test_peaking_takes_larger_bump_in_either_order(bumps_db):
    frequency = sweep(points_per_decade=200)
    figures = response_figures(frequency, bumps(frequency, bumps_db))
    assert figures["peaking_db"] == pytest.approx(1.2, abs=0.02)
    assert figures["droop_db"] < 0.05


@pytest.mark.parametrize("bumps_db", [
    [(20e6, -0.9), (80e6, -0.4), (300e6, 0.3)],
    [(20e6, -0.4), (80e6, -0.9), (300e6, 0.3)],
])
def test_droop_takes_deeper_dip_in_either_order(bumps_db):
    frequency = sweep(points_per_decade=200)
    figures = response_figures(frequency, bumps(frequency, bumps_db))
    assert figures["droop_db"] == pytest.approx(0.9, abs=0.02)
    assert figures["peaking_db"] == pytest.approx(0.3 - 10 * np.log10(1 + 0.15 ** 2), abs=0.02)


def test_peak_before_dip():
    frequency = sweep(points_per_decade=200)
    figures = response_figures(frequency, bumps(frequency, [(20e6, 0.8), (80e6, -0.5), (300e6, 0.2)]))
    assert figures["peaking_db"] == pytest.approx(0.8, abs=0.02)
    assert figures["droop_db"] == pytest.approx(0.5, abs=0.02)


def test_plain_roll_off_has_no_droop():
    frequency = sweep()
    response = 3000 / (1 + 1j * frequency / 250e6) / (1 + 1j * frequency / 900e6)
    assert response_figures(frequency, response)["droop_db"] == 0


def test_short_sweep_fails():
    frequency = sweep(stop=1e8)
    with pytest.raises(WaveError, match="never falls 3 dB"):
        response_figures(frequency, 3000 / (1 + 1j * frequency / 250e6))


def test_reversed_sweep_fails():
    frequency = sweep()[::-1]
    with pytest.raises(WaveError, match="rise at every point"):
        response_figures(frequency, 3000 / (1 + 1j * frequency / 250e6))


def test_reference_outside_sweep_fails():
    frequency = sweep(start=1e7)
    with pytest.raises(WaveError, match="outside the sweep"):
        response_figures(frequency, 3000 / (1 + 1j * frequency / 250e6))


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "ortiva.bandwidth", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_prints_figures():
    result = run_cli(str(CASES / "ac_pole.txt"), "zt", "--prefix", "replica_")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"replica_zt_dbohm", "replica_bw_mhz", "replica_peaking_db", "replica_droop_db"}
    assert float(figures["replica_bw_mhz"]) == pytest.approx(250, rel=0.01)


@pytest.mark.parametrize("name", [
    "ac_truncated.txt", "ac_garbled.txt", "ac_reversed.txt", "ac_short_sweep.txt", "absent.txt",
])
def test_cli_fails_on_bad_file(name):
    result = run_cli(str(CASES / name), "zt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error:" in result.stderr


def test_cli_fails_on_missing_column():
    result = run_cli(str(CASES / "ac_pole.txt"), "zout")
    assert result.returncode != 0
    assert "no column" in result.stderr
