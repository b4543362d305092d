# Eye opening and the long-record readers

import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from ortiva.eye import vertical_eye
from ortiva.records import (CLOCK_PERIOD, last_move, plusargs, prbs15, read_parameters, read_prbs_record,
                            read_sample_figures, read_track_results, settled_error, stage_offsets,
                            time_per_step)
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


def approach(start, ideal, every, cycles=400):
    """Codes that step towards the ideal every `every` cycles, then dither about it."""
    codes = [start]
    direction = 1 if ideal > start else -1
    for cycle in range(1, cycles):
        code = codes[-1]
        if cycle % every == 0:
            code += direction if abs(code - ideal) > 1 else (1 if code < ideal else -1)
        codes.append(code)
    return np.array(codes, dtype=float)


@pytest.mark.parametrize("start, ideal", [(31, 35.6), (40, 35.4)])
def test_time_per_step_in_both_directions(start, ideal):
    codes = approach(start, ideal, 43)
    seconds, steps = time_per_step(codes, np.full(len(codes), ideal))
    assert steps == 4
    assert seconds == pytest.approx(43 * CLOCK_PERIOD)


def test_time_per_step_leaves_out_the_dither():
    codes = approach(31, 35.6, 260, cycles=3000)
    seconds, steps = time_per_step(codes, np.full(len(codes), 35.6))
    assert steps == 4 and seconds == pytest.approx(26e-6)


def test_time_per_step_needs_a_driven_step():
    codes = np.array([35.0] * 50 + [36.0] * 50)
    with pytest.raises(WaveError):
        time_per_step(codes, np.full(100, 35.6))
    with pytest.raises(WaveError):
        time_per_step(codes, np.full(99, 35.6))


def test_settled_error_and_last_move():
    codes = np.array([31.0] * 10 + [33.0] * 10 + [34.0] * 5)
    ideal = np.full(25, 33.4)
    assert settled_error(codes, ideal, 5) == pytest.approx(0.6)
    assert settled_error(codes, ideal, 15) == pytest.approx(0.6)
    assert settled_error(codes, ideal, 16) == pytest.approx(2.4)
    with pytest.raises(WaveError):
        settled_error(codes, ideal, 26)
    assert last_move(codes) == 20
    assert last_move(np.full(8, 33.0)) == -1
    with pytest.raises(WaveError):
        last_move([33.0])


def track_results(tmp_path, rows, first="calibrated code 31 cal_range 0"):
    path = tmp_path / "results.txt"
    header = "cycle phase code cal_range level count offset_ua ideal tracker_ideal"
    path.write_text("\n".join([first, header] + rows) + "\n")
    return path


def test_track_results_reader(tmp_path):
    rows = [f"{cycle} 1 {31 + cycle // 3} 0 16 0 2.00000 35.6190 35.5800" for cycle in range(9)]
    calibrated, columns = read_track_results(track_results(tmp_path, rows))
    assert calibrated == 31
    assert list(columns["code"]) == [31, 31, 31, 32, 32, 32, 33, 33, 33]
    assert columns["ideal"][0] == pytest.approx(35.619)
    with pytest.raises(WaveError):
        read_track_results(track_results(tmp_path, rows[:4] + rows[5:]))
    with pytest.raises(WaveError):
        read_track_results(track_results(tmp_path, rows[:4] + ["4 1 32 0 16 O 2.0 35.6 35.5"] + rows[5:]))
    with pytest.raises(WaveError):
        read_track_results(track_results(tmp_path, rows, first="calibrated code 31"))
    with pytest.raises(WaveError):
        read_track_results(tmp_path / "missing.txt")


def sample_logs(folder, values):
    for sample, figures in enumerate(values, start=1):
        run = folder / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "run.log").write_text("Note: noise\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_sample_figures_in_sample_order(tmp_path):
    values = [{"input_crossing_mv": float(sample), "track_low_mv": 266.0 - sample} for sample in range(1, 11)]
    sample_logs(tmp_path, values)
    found = read_sample_figures(tmp_path, ["input_crossing_mv", "track_low_mv"])
    assert [figures["input_crossing_mv"] for figures in found] == list(range(1, 11))
    with pytest.raises(WaveError):
        read_sample_figures(tmp_path, ["stage2_crossing_mv"])
    with pytest.raises(WaveError):
        read_sample_figures(tmp_path / "none", ["input_crossing_mv"])


def test_sample_figures_refuse_garbled_lines(tmp_path):
    sample_logs(tmp_path, [{"input_crossing_mv": "1.2e-O3"}])
    with pytest.raises(WaveError):
        read_sample_figures(tmp_path, ["input_crossing_mv"])
    repeated = tmp_path / "repeated"
    sample_logs(repeated, [{"input_crossing_mv": 1.0}])
    log = repeated / "tt_sample_1" / "run.log"
    log.write_text(log.read_text() * 2)
    with pytest.raises(WaveError):
        read_sample_figures(repeated, ["input_crossing_mv"])


def test_stage_offsets_signs():
    parameters = {f"track_level_{code:02d}": 0.016 * code for code in range(32)}
    stage = {"input_crossing_mv": 2.0, "stage2_crossing_mv": -3.0, "stage3_crossing_mv": 0.5,
             "track_low_mv": 250.0}
    comparator = {"track_crossing_mv": 250.0, "track_trip_mv": 200.0}
    offsets = stage_offsets(parameters, [stage], [comparator])[0]
    assert offsets["stage1_offset"] == pytest.approx(-2e-3)
    assert offsets["stage2_offset"] == pytest.approx(3e-3)
    assert offsets["stage3_offset"] == pytest.approx(-0.5e-3)
    assert offsets["track_stage_offset"] == pytest.approx(0.256 - 0.250)
    assert offsets["track_offset"] == pytest.approx(0.256 - 0.200)
    with pytest.raises(WaveError):
        stage_offsets(parameters, [stage, stage], [comparator])


# Parameters that each range has its own set of
RANGE_PARAMETERS = (
    "pd_capacitance", "pd_resistance", "tia_a0", "tia_zero_hz", "tia_natural_hz", "tia_q", "tia_c_gs",
    "tia_c_gd", "tia_r_f", "tia_c_f", "replica_zt", "replica_pole_hz", "coupling_b0", "coupling_b1", "coupling_b2",
    "coupling_a1", "coupling_a2", "dac_lsb", "dac_mid", "threshold_ratio", "threshold_fixed",
)

RANGE_BENCH = """\
`timescale 1ns / 1fs
module range_tb;
    logic clk = 1'b0, busy = 1'b0, chop = 1'b0, track_en = 1'b0, range = 1'b0;
    logic [5:0] code = 6'd32;
    logic [4:0] level = 5'd16;
    real photo_current = 0.0, threshold_current = 7.9e-6, offset_current = 0.0;
    logic decision, data, track_decision;
    real tia_volts, limiter_volts;

    ortiva_analog_model analog (.*);

    initial begin
        repeat (3) begin
            #1 $display("range %0d zt %.6g pd %.6g", range, analog.tia_zt(), analog.pd_capacitance);
            range = !range;
        end
        $finish;
    end
endmodule
"""


@pytest.mark.parametrize("corner", ["tt", "ss_cold", "ss_hot", "ff_cold"])
def test_committed_parameters_hold_both_ranges(corner):
    parameters = read_parameters(ROOT / "model" / "params" / f"{corner}.txt")
    second = sorted(name for name in parameters if name.startswith("range2_"))
    assert second == sorted(f"range2_{name}" for name in RANGE_PARAMETERS)
    assert parameters["range2_pd_capacitance"] == 2 * parameters["pd_capacitance"]
    assert 0.4 < parameters["range2_tia_r_f"] / parameters["tia_r_f"] < 0.6


def run_range_bench(tmp_path, parameters):
    # Compile the analog model alone under a bench that toggles the range pin
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    bench = tmp_path / "range_tb.sv"
    bench.write_text(RANGE_BENCH)
    image = tmp_path / "range_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "range_tb", "-o", str(image),
                    str(ROOT / "model" / "ortiva_model.sv"), str(bench)], check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(image), *plusargs(parameters)], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)


def two_range_parameters():
    # Give the second range the first range's set with R_F and the replica halved and the photodiode doubled
    parameters = {name: value for name, value in read_parameters(ROOT / "model" / "params" / "tt.txt").items()
                  if not name.startswith("range2_")}
    parameters.update({f"range2_{name}": parameters[name] for name in RANGE_PARAMETERS})
    for name in ("tia_r_f", "replica_zt"):
        parameters[f"range2_{name}"] = parameters[name] / 2
    parameters["range2_pd_capacitance"] = 2 * parameters["pd_capacitance"]
    return parameters


def test_model_switches_the_set_with_the_range_pin(tmp_path):
    parameters = two_range_parameters()
    result = run_range_bench(tmp_path, parameters)
    print(result.stdout)
    assert result.returncode == 0 and "FATAL" not in result.stdout + result.stderr, result.stdout + result.stderr
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("range ")]
    assert [int(words[1]) for words in lines] == [0, 1, 0]
    zt = [float(words[3]) for words in lines]
    expected = parameters["tia_a0"] * parameters["tia_r_f"] / (1 + parameters["tia_a0"])
    assert zt[0] == pytest.approx(expected, rel=1e-5) and zt[2] == zt[0]
    assert zt[1] == pytest.approx(expected / 2, rel=1e-5)
    assert [float(words[5]) for words in lines] == pytest.approx([2e-12, 4e-12, 2e-12])


@pytest.mark.parametrize("missing", ["range2_tia_r_f", "range2_coupling_a2"])
def test_model_refuses_a_missing_second_range_parameter(tmp_path, missing):
    parameters = two_range_parameters()
    del parameters[missing]
    result = run_range_bench(tmp_path, parameters)
    print(result.stdout)
    assert result.returncode != 0
    assert f"+{missing}= is missing" in result.stdout + result.stderr
