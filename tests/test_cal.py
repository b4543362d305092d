# Calibration count tests

import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from ortiva.cal import calibration_cycles
from ortiva.waves import WaveError, read_wrdata

SUPPLY = 1.8
PERIOD = 100e-9
EDGE = 1e-9
STEP = 0.5e-9


def ramps(time, edges, initial=0):
    # Sum 1 ns ramps centred on each (time, direction) edge
    level = np.full(len(time), float(initial))
    for at, direction in edges:
        level += direction * np.clip((time - at) / EDGE + 0.5, 0.0, 1.0)
    return SUPPLY * level


def calibration_wave(runs, end, skipped_cycles=(), inverted_clock=False):
    """Synthetic clk, rst_n, done and code bits.

    ``runs`` is a list of (release, cycles, code, reset_again): rst_n rises at
    ``release``, done rises 2 ns after the ``cycles``-th rising clock edge
    after it (never when cycles is None), and rst_n falls at ``reset_again``.
    The clock rises at 50 ns + k * 100 ns, and the cycles listed in
    ``skipped_cycles`` have no pulse at all.
    """
    time = np.arange(0.0, end, STEP)

    # Make the clock
    rising = [50e-9 + k * PERIOD for k in range(int(end / PERIOD)) if k not in skipped_cycles]
    clock_edges = [(at, 1) for at in rising] + [(at + PERIOD / 2, -1) for at in rising]
    clock = ramps(time, clock_edges)
    if inverted_clock:
        clock = SUPPLY - clock

    # Make reset, done and the code
    reset_edges, done_edges = [], []
    code_edges = [[] for _ in range(6)]
    for release, cycles, code, reset_again in runs:
        reset_edges.append((release, 1))
        if reset_again is not None:
            reset_edges.append((reset_again, -1))
        if cycles is None:
            continue
        finish = [at for at in rising if at > release][cycles - 1] + 2e-9
        done_edges.append((finish, 1))
        if reset_again is not None:
            done_edges.append((reset_again, -1))
        for bit in range(6):
            if (code >> (5 - bit)) & 1:
                code_edges[bit].append((finish, 1))
                if reset_again is not None:
                    code_edges[bit].append((reset_again, -1))
    codes = [ramps(time, edges) for edges in code_edges]
    return time, clock, ramps(time, reset_edges), ramps(time, done_edges), codes


def measure(wave, **options):
    time, clock, reset, done, codes = wave
    return calibration_cycles(time, clock, reset, done, codes, SUPPLY / 2, **options)


@pytest.mark.parametrize("cycles", [1, 9, 10, 16])
def test_count_includes_the_done_edge(cycles):
    wave = calibration_wave([(123e-9, cycles, 45, None)], 2.2e-6)
    assert measure(wave) == {"cycles": cycles, "code": 45}


@pytest.mark.parametrize("code", [0, 1, 31, 32, 62, 63])
def test_code_is_read_msb_first(code):
    wave = calibration_wave([(123e-9, 9, code, None)], 1.4e-6)
    assert measure(wave)["code"] == code


# Put the longer calibration first and then last, to show each release is
# measured on its own and not by the first or the largest count.
@pytest.mark.parametrize("first, second", [((12, 5), (9, 58)), ((9, 58), (12, 5))])
def test_two_releases_in_either_order(first, second):
    runs = [(123e-9, *first, 1.52e-6), (1.623e-6, *second, None)]
    wave = calibration_wave(runs, 3.2e-6)
    assert measure(wave, release=1) == {"cycles": first[0], "code": first[1]}
    assert measure(wave, release=2) == {"cycles": second[0], "code": second[1]}
    assert measure(wave, after=1.6e-6) == {"cycles": second[0], "code": second[1]}


def test_case_file_releases():
    waves = read_wrdata(CASES / "cal_releases.txt")
    columns = [waves[name] for name in ("clk", "rst_n", "done")]
    codes = [waves[f"code{bit}"] for bit in range(5, -1, -1)]

    # Measure the first and third releases
    first = calibration_cycles(waves.scale, *columns, codes, SUPPLY / 2, release=1)
    third = calibration_cycles(waves.scale, *columns, codes, SUPPLY / 2, release=3)
    assert first == {"cycles": 10, "code": 45}
    assert third == {"cycles": 7, "code": 3}

    # Reject the second release, cut short by a reset, and a fourth one
    with pytest.raises(WaveError, match="before done rises"):
        calibration_cycles(waves.scale, *columns, codes, SUPPLY / 2, release=2)
    with pytest.raises(WaveError, match="released 3 times"):
        calibration_cycles(waves.scale, *columns, codes, SUPPLY / 2, release=4)


def test_range_flag_is_read():
    time, clock, reset, done, codes = calibration_wave([(123e-9, 9, 63, None)], 1.4e-6)
    figures = calibration_cycles(time, clock, reset, done, codes, SUPPLY / 2,
                                 range_flag=done.copy())
    assert figures == {"cycles": 9, "code": 63, "range": 1}


def test_done_never_rising_fails():
    wave = calibration_wave([(123e-9, None, 0, None)], 2e-6)
    with pytest.raises(WaveError, match="done never rises"):
        measure(wave)


def test_missing_clock_edge_fails():
    wave = calibration_wave([(123e-9, 9, 45, None)], 1.6e-6, skipped_cycles=[5])
    with pytest.raises(WaveError, match="clock edge is missing"):
        measure(wave)


def test_inverted_clock_fails():
    # Done then follows a falling edge by half a period plus its delay
    wave = calibration_wave([(123e-9, 9, 45, None)], 1.4e-6, inverted_clock=True)
    with pytest.raises(WaveError, match="inverted clock"):
        measure(wave)


def test_missing_release_fails():
    wave = calibration_wave([(123e-9, 9, 45, None)], 1.4e-6)
    with pytest.raises(WaveError, match="never released"):
        measure(wave, after=1.2e-6)


def run_cli(*arguments, supply="1.8"):
    return subprocess.run([sys.executable, "-m", "ortiva.cal", *arguments],
                          cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_VDD": supply, "PATH": "/usr/bin:/bin"})


def test_cli():
    result = run_cli(str(CASES / "cal_releases.txt"), "--release", "3", "--prefix", "cal_")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["cal_cycles = 7", "cal_code = 3"]


def test_cli_fails_on_a_cut_release():
    result = run_cli(str(CASES / "cal_releases.txt"), "--after-ns", "1600")
    assert result.returncode != 0
    assert "before done rises" in result.stderr
