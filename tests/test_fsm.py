# Calibration FSM tests in Icarus

import re
import shutil
import subprocess

import pytest

from conftest import ROOT

SOURCES = [ROOT / "rtl" / "cal_fsm.sv", ROOT / "rtl" / "cal_fsm_cosim.sv"]


def run_bench(bench, tmp_path):
    # Compile and run one testbench, failing if Icarus is missing
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, SOURCES),
                    str(ROOT / "tests" / bench)], check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return result.stdout


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    assert found, f"no line '{name} = N' in the bench's output"
    return int(found[-1])


def test_fsm_bench(tmp_path):
    output = run_bench("cal_fsm_tb.sv", tmp_path)
    assert figure(output, "failures") == 0
    assert figure(output, "unknown_outputs") == 0


def test_cosim_wrapper_bench(tmp_path):
    output = run_bench("cal_fsm_cosim_tb.sv", tmp_path)
    assert figure(output, "failures") == 0
