# PRBS figure tests

import pytest

from ortiva.prbs_figures import cancelled, judge_codes, read_lsb, report
from ortiva.schedule import schedule
from ortiva.waves import WaveError


def own_offset(code, offset, lsb=0.5e-6):
    return cancelled(code, lsb) - offset


def test_code_32_cancels_half_an_lsb():
    assert cancelled(32) == pytest.approx(0.25e-6)
    assert cancelled(38) == pytest.approx(3.25e-6)
    assert cancelled(0) == pytest.approx(-15.75e-6)


def test_codes_that_follow_the_offset_pass():
    # Codes of the typical run against the bench's 3.3 and -5.3 uA
    readings = {1: own_offset(38, 3.3e-6), 2: own_offset(38, 3.3e-6), 4: own_offset(21, -5.3e-6)}
    assert judge_codes(readings) == pytest.approx(0.1e-6)


def test_reversed_code_bus_fails():
    # A reversed bus ends at code 31 whatever the offset
    readings = {1: own_offset(31, 3.3e-6), 4: own_offset(31, -5.3e-6)}
    with pytest.raises(WaveError, match="apart"):
        judge_codes(readings)


def test_codes_read_at_the_measured_step():
    # Codes of the drawn receiver at ff_cold, whose DAC step is 0.573 uA: read
    # at the nominal 0.5 uA they seem 1.1 uA apart
    codes = {1: (35, 3.3e-6), 2: (35, 3.3e-6), 4: (20, -5.3e-6)}
    assert judge_codes({key: own_offset(code, offset, 0.573e-6) for key, (code, offset) in codes.items()}) < 0.1e-6
    with pytest.raises(WaveError, match="apart"):
        judge_codes({key: own_offset(code, offset) for key, (code, offset) in codes.items()})


def test_reversed_code_bus_fails_at_any_step():
    for lsb in (0.45e-6, 0.5e-6, 0.6e-6):
        with pytest.raises(WaveError, match="apart"):
            judge_codes({1: own_offset(31, 3.3e-6, lsb), 4: own_offset(31, -5.3e-6, lsb)})


@pytest.mark.parametrize("text, fails", [("dac_lsb_ua = 5.73e-01\n", None), ("dac_lsb_ua = 0.0\n", "outside"),
                                         ("lsb 0.5\n", "expected"), (None, "no DAC step")])
def test_dac_step_file(tmp_path, text, fails):
    path = tmp_path / "dac_lsb.txt"
    if text is not None:
        path.write_text(text)
    if fails:
        with pytest.raises(WaveError, match=fails):
            read_lsb(path)
    else:
        assert read_lsb(path) == pytest.approx(0.573e-6)


@pytest.mark.parametrize("first, last", [(38, 18), (35, 21)])
def test_a_code_three_lsb_off_fails_in_either_order(first, last):
    readings = {1: own_offset(first, 3.3e-6), 4: own_offset(last, -5.3e-6)}
    with pytest.raises(WaveError):
        judge_codes(readings)


def test_the_dark_offset_steps_inside_the_last_reset():
    plan = schedule("prbs")
    assert plan.offset_at(plan.releases[0]) == pytest.approx(3.3e-6)
    assert plan.offset_at(plan.releases[2]) == pytest.approx(3.3e-6)
    assert plan.offset_at(plan.releases[3]) == pytest.approx(-5.3e-6)


def test_truncated_run_fails(tmp_path, capsys):
    # A run that stops early can't be judged
    path = tmp_path / "prbs_tran.txt"
    names = "time v(clk) v(rst_n) v(data) v(cal_done) v(xdut.code5) v(xdut.code4) v(xdut.code3) v(xdut.code2) v(xdut.code1) v(xdut.code0)"
    path.write_text(names + "\n" + "\n".join(f"{t * 1e-9:e}" + " 0" * 10 for t in range(100)) + "\n")
    lsb = tmp_path / "dac_lsb.txt"
    lsb.write_text("dac_lsb_ua = 0.5\n")
    assert report("prbs", path, 0.9, lsb_path=lsb) == 1
    assert "before the schedule's end" in capsys.readouterr().err


def interruption_run(done_rises_at):
    # A run whose rst_n falls at 5080 ns after the release at 4631 ns
    from ortiva.prbs_figures import Run
    import numpy as np
    run = Run.__new__(Run)
    run.plan = schedule("prbs")
    run.threshold = 0.9
    run.time = np.arange(4500e-9, 5300e-9, 1e-9)
    rst_n = np.where((run.time > 4631e-9) & (run.time < 5080e-9), 1.8, 0.0)
    done = np.where(run.time > done_rises_at, 1.8, 0.0)
    run.vectors = {"rst_n": rst_n, "cal_done": done}
    return run


def test_calibration_cut_by_reset_passes():
    interruption_run(done_rises_at=1.0).interrupted(3)


def test_calibration_that_finishes_before_the_reset_fails():
    with pytest.raises(WaveError, match="done is high"):
        interruption_run(done_rises_at=5000e-9).interrupted(3)


def tracking_run(steps, end=12.3e-6):
    # A track run on a 10 MHz clock whose code starts at 38 and takes the
    # given (time, code) steps; the gap starts at 11.3 us
    from ortiva.prbs_figures import Run
    import numpy as np
    run = Run.__new__(Run)
    run.plan = schedule("track")
    run.lsb = 0.5e-6
    run.threshold = 0.9
    run.time = np.arange(0.0, end, 1e-9)
    clk = np.where((run.time % 100e-9) >= 50e-9, 1.8, 0.0)
    code = np.full(len(run.time), 38)
    for when, value in steps:
        code[run.time >= when] = value
    run.vectors = {"clk": clk}
    for bit in range(6):
        run.vectors[f"code{bit}"] = np.where((code >> bit) & 1, 1.8, 0.0)
    return run


def test_tracking_that_follows_the_step_two_lsb():
    figures = tracking_run([(5.02e-6, 39), (9.02e-6, 40)]).tracking(38)
    assert figures["final"] == 40
    assert figures["expected"] == pytest.approx(40.0)
    assert figures["error"] == pytest.approx(0.0)
    assert figures["stream_changes"] == 2
    assert figures["gap_changes"] == 0
    assert figures["gap_late_changes"] == 0


def test_tracking_the_wrong_way_reads_the_whole_miss():
    figures = tracking_run([(5.02e-6, 37), (9.02e-6, 36)]).tracking(38)
    assert figures["error"] == pytest.approx(4.0)


def test_a_step_early_in_the_gap_is_counted_apart_from_a_late_one():
    # The gap's rising edges fall at 11.35, 11.45 us and on; a step read after
    # the third edge is early, one after the eighth is late
    early = tracking_run([(11.58e-6, 39)]).tracking(38)
    assert early["gap_changes"] == 1 and early["gap_late_changes"] == 0
    late = tracking_run([(12.08e-6, 39)]).tracking(38)
    assert late["gap_changes"] == 1 and late["gap_late_changes"] == 1


def test_tracking_run_without_its_gap_fails():
    with pytest.raises(WaveError, match="the gap holds"):
        tracking_run([], end=11.5e-6).tracking(38)


def range_run(done_falls_at=2.25e-6, done_rises_again_at=None, code_steps=(), done_at_switch=True):
    # A range-switch run on a 10 MHz clock, code 31 from the first calibration,
    # range high at 2 us and rst_n falling at 2.45 us
    from ortiva.prbs_figures import Run
    import numpy as np
    run = Run.__new__(Run)
    run.plan = schedule("range_switch")
    run.threshold = 0.9
    run.time = np.arange(1.5e-6, 2.6e-6, 1e-9)
    clk = np.where((run.time % 100e-9) >= 50e-9, 1.8, 0.0)
    rst_n = np.where(run.time < 2.4505e-6, 1.8, 0.0)
    done = np.where(run.time < done_falls_at, 1.8 if done_at_switch else 0.0, 0.0)
    if done_rises_again_at is not None:
        done[run.time >= done_rises_again_at] = 1.8
    code = np.full(len(run.time), 31)
    for when, value in code_steps:
        code[run.time >= when] = value
    run.vectors = {"clk": clk, "rst_n": rst_n, "cal_done": done}
    for bit in range(6):
        run.vectors[f"code{bit}"] = np.where((code >> bit) & 1, 1.8, 0.0)
    return run


def test_range_change_counts_edges_until_done_falls():
    # Edges at 2.05, 2.15 and 2.25 us; done falls 2 ns after the third
    figures = range_run(done_falls_at=2.252e-6).range_change()
    assert figures["drop_cycles"] == 3
    assert figures["code_changes"] == 0
    assert figures["first_code"] == 31
    assert range_run(done_falls_at=2.052e-6).range_change()["drop_cycles"] == 1


def test_range_change_counts_a_code_step_in_the_hold():
    assert range_run(code_steps=[(2.3e-6, 30)]).range_change()["code_changes"] == 1
    assert range_run(code_steps=[(2.1e-6, 30), (2.3e-6, 31)]).range_change()["code_changes"] == 2


def test_range_change_leaves_out_the_reset_code():
    # rst_n falls at 2.45 us and loads code 32 before the code of that edge is read
    assert range_run(code_steps=[(2.451e-6, 32)]).range_change()["code_changes"] == 0


@pytest.mark.parametrize("arguments, message", [
    ({"done_falls_at": 3e-6}, "stays high"),
    ({"done_rises_again_at": 2.35e-6}, "rises again"),
    ({"done_at_switch": False}, "low when the range changes"),
])
def test_range_change_without_a_held_done_fails(arguments, message):
    with pytest.raises(WaveError, match=message):
        range_run(**arguments).range_change()
