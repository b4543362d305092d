# Eye opening and the long-record readers

import numpy as np
import pytest

from ortiva.eye import vertical_eye
from ortiva.records import prbs15, read_parameters, read_prbs_record
from ortiva.waves import WaveError

PERIOD = 4e-9


def square_wave(bits, one=0.03, zero=-0.01, rise=0.5e-9, dt=0.05e-9, delay=0.0):
    """Bits as levels with linear edges, sampled every dt, starting at t = 0."""
    time = np.arange(0, (len(bits) + 2) * PERIOD, dt)
    levels = np.array([one if bit else zero for bit in bits] + [zero, zero])
    index = np.clip(((time - delay) // PERIOD).astype(int), 0, len(levels) - 1)
    target = levels[index]
    kernel = max(1, int(rise / dt))
    return time, np.convolve(target, np.ones(kernel) / kernel, mode="same")


def test_eye_of_a_known_wave():
    bits = prbs15(200, 20)
    time, voltage = square_wave(bits)
    eye = vertical_eye(time, voltage, bits, PERIOD)
    assert eye["opening"] == pytest.approx(0.04, rel=0.01)
    assert eye["one_level"] == pytest.approx(0.03, rel=0.01)


def test_eye_follows_the_delay():
    bits = prbs15(200, 20)
    time, voltage = square_wave(bits, delay=1.2e-9)
    eye = vertical_eye(time, voltage, bits, PERIOD)
    assert eye["opening"] == pytest.approx(0.04, rel=0.01)
    assert 0.35 < eye["phase_ui"] < 1.0


def test_swapped_bits_close_the_eye():
    bits = prbs15(200, 20)
    time, voltage = square_wave(bits)
    assert vertical_eye(time, voltage, [1 - bit for bit in bits], PERIOD)["opening"] < 0


def test_unequal_levels_in_both_orders():
    bits = prbs15(200, 20)
    for one, zero in ((0.05, 0.01), (0.01, 0.05)):
        time, voltage = square_wave(bits, one=one, zero=zero)
        assert vertical_eye(time, voltage, bits, PERIOD)["opening"] == pytest.approx(one - zero, rel=0.01)


def test_truncated_wave_fails():
    bits = prbs15(200, 20)
    time, voltage = square_wave(bits)
    keep = time < 100 * PERIOD
    with pytest.raises(WaveError):
        vertical_eye(time[keep], voltage[keep], bits, PERIOD)
    with pytest.raises(WaveError):
        vertical_eye(time, voltage, [0] * 200, PERIOD)


def test_prbs15_sequence():
    bits = prbs15(32767 + 30)
    assert bits[:14] == [0] * 14 and bits[14] == 1
    assert bits[32767:] == bits[:30]
    assert sum(bits[:32767]) == 16384


def test_parameter_file(tmp_path):
    good = tmp_path / "params.txt"
    good.write_text("# a comment\ntia_a0 14.0\nstep 2e-12\n")
    assert read_parameters(good) == {"tia_a0": 14.0, "step": 2e-12}
    bad = tmp_path / "bad.txt"
    bad.write_text("tia_a0 fourteen\n")
    with pytest.raises(WaveError):
        read_parameters(bad)
    with pytest.raises(WaveError):
        read_parameters(tmp_path / "missing.txt")


def test_prbs_record_reader(tmp_path):
    lines = ["start code 33 cal_range 0 tia_zt 2989.6", "data -0.1000 0"]
    lines += [f"tia {0.1 * k - 0.1:.4f} 1e-3" for k in range(20)]
    lines += ["bit 0 1", "data 1.2500 1"]
    good = tmp_path / "record.txt"
    good.write_text("\n".join(lines) + "\n")
    record = read_prbs_record(good)
    assert record["code"] == 33 and record["bits"] == [1]
    assert record["data"][-1] == 1 and record["data_time"][-1] == pytest.approx(1.8e-9)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines[:-1] + ["data 1.25O0 1"]) + "\n")
    with pytest.raises(WaveError):
        read_prbs_record(garbled)
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("\n".join(lines[:5]) + "\n")
    with pytest.raises(WaveError):
        read_prbs_record(truncated)
