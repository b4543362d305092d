# wrdata reader tests

import numpy as np
import pytest

from conftest import CASES
from ortiva.waves import WaveError, read_wrdata


def write(path, text):
    path.write_text(text)
    return path


def test_complex_columns(tmp_path):
    text = (" frequency       z               z               zb              zb\n"
            " 1.00000000e+06  9.99802661e+02 -1.25631468e+01  9.99684258e+02 -1.88443483e+01\n"
            " 2.00000000e+06  9.99000000e+02 -2.50000000e+01  9.98000000e+02 -3.70000000e+01\n")
    waves = read_wrdata(write(tmp_path / "ac.txt", text), columns=["z", "zb"])
    assert waves.scale_name == "frequency"
    assert waves["z"][0] == pytest.approx(999.802661 - 12.5631468j)
    assert waves["zb"][1] == pytest.approx(998.0 - 37.0j)
    assert waves.names == ["frequency", "z", "zb"]


def test_case_file_reads():
    waves = read_wrdata(CASES / "ac_pole.txt", columns=["zt"])
    assert len(waves.scale) == 51
    assert np.iscomplexobj(waves["zt"])


@pytest.mark.parametrize("name, message", [
    ("ac_truncated.txt", "fields"),
    ("ac_garbled.txt", "line 22"),
    ("ac_reversed.txt", "decreases"),
])
def test_bad_case_files_fail(name, message):
    with pytest.raises(WaveError, match=message):
        read_wrdata(CASES / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


def test_run_folder_lookup(tmp_path, monkeypatch):
    write(tmp_path / "run.txt", " time v\n 0 0\n 1e-9 1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert read_wrdata("run.txt").names == ["time", "v"]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" time v\n", "0 rows"),
    (" time v\n 0 0\n", "1 rows"),
    (" 0 0\n 1 1\n", "no header"),
    (" time v\n 0 0\n 1e-9 nan\n", "nan"),
    (" time v\n 0 0\n 1e-9\n", "fields"),
    (" time v v v\n 0 0 0 0\n 1 1 1 1\n", "more than twice"),
    (" time v w v\n 0 0 0 0\n 1 1 1 1\n", "apart"),
    (" time v\n 1e-9 0\n 1e-9 1\n", "does not advance"),
])
def test_garbled_text_fails(tmp_path, text, message):
    with pytest.raises(WaveError, match=message):
        read_wrdata(write(tmp_path / "bad.txt", text))


def test_repeated_time_is_kept(tmp_path):
    text = " time v\n 0 0\n 2e-6 1\n 2e-6 1\n 3e-6 2\n"
    assert len(read_wrdata(write(tmp_path / "t.txt", text)).scale) == 4


def test_missing_column_fails():
    with pytest.raises(WaveError, match="no column 'zb'"):
        read_wrdata(CASES / "ac_pole.txt", columns=["zb"])
