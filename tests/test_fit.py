# Block fits and the step-response bandwidth

import numpy as np
import pytest

from conftest import ROOT
from ortiva import fit
from ortiva.step_response import read_record, step_bandwidth, step_to_frequency
from ortiva.waves import WaveError

FREQUENCY = np.logspace(5, np.log10(2e10), 200)


def amplifier_response(a0, zero_hz, natural_hz, q, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * natural_hz
    return -a0 * (1 + s / (2 * np.pi * zero_hz)) / (1 + s / (w0 * q) + (s / w0) ** 2)


def test_first_order_pole_recovered():
    s = 2j * np.pi * FREQUENCY
    stage = fit.first_order(FREQUENCY, 3.7 / (1 + s / (2 * np.pi * 585e6)))
    assert stage["gain"] == pytest.approx(3.7, rel=0.01)
    assert stage["pole_hz"] == pytest.approx(585e6, rel=0.01)


def test_first_order_refuses_an_inverting_stage():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(WaveError):
        fit.first_order(FREQUENCY, -3.7 / (1 + s / (2 * np.pi * 585e6)))


@pytest.mark.parametrize("q", [0.21, 0.8])
def test_pole_pair_and_zero_recovered(q):
    found = fit.amplifier(FREQUENCY, amplifier_response(14.0, 42e6, 178e6, q))
    assert found["a0"] == pytest.approx(14.0, rel=0.01)
    assert found["zero_hz"] == pytest.approx(42e6, rel=0.01)
    assert found["natural_hz"] == pytest.approx(178e6, rel=0.01)
    assert found["q"] == pytest.approx(q, rel=0.01)


def test_input_capacitance_recovered():
    gain = amplifier_response(14.0, 42e6, 178e6, 0.29)
    s = 2j * np.pi * FREQUENCY
    found = fit.input_capacitance(FREQUENCY, s * 233e-15 + s * 46e-15 * (1 - gain), gain)
    assert found["c_gs"] == pytest.approx(233e-15, rel=0.01)
    assert found["c_gd"] == pytest.approx(46e-15, rel=0.01)


def test_gain_and_capacitance_not_swapped():
    # Unequal values in both orders: a swapped pair would not fit
    gain = amplifier_response(14.0, 42e6, 178e6, 0.29)
    s = 2j * np.pi * FREQUENCY
    for c_gs, c_gd in ((233e-15, 46e-15), (46e-15, 233e-15)):
        found = fit.input_capacitance(FREQUENCY, s * c_gs + s * c_gd * (1 - gain), gain)
        assert (found["c_gs"], found["c_gd"]) == pytest.approx((c_gs, c_gd), rel=0.01)


@pytest.mark.parametrize("c_f", [8.4e-15, 0.0, -0.6e-15])
def test_feedback_capacitance_recovered(c_f):
    # v(out) / i(fb) of R_F with C_F across it, inverted as the bench reads it
    s = 2j * np.pi * FREQUENCY
    feedback = -1 / (1 / 3203.0 + s * c_f)
    found = fit.feedback_capacitance(FREQUENCY, feedback)
    assert found["r_f"] == pytest.approx(3203.0, rel=1e-3)
    assert found["c_f"] == pytest.approx(c_f, abs=1e-18)
    assert found["fit_error"] < 1e-6


def test_feedback_capacitance_of_a_series_branch_is_read_in_the_band():
    # A branch of R in series with C across R_F: its capacitance counts fully in
    # the band only well below the branch's corner, and the error says so
    s = 2j * np.pi * FREQUENCY
    feedback = -1 / (1 / 3203.0 + s * 8.4e-15 / (1 + s * 3203.0 * 8.4e-15))
    found = fit.feedback_capacitance(FREQUENCY, feedback)
    assert 7e-15 < found["c_f"] < 8.4e-15
    assert found["fit_error"] > 1e-3


def test_feedback_capacitance_refuses_a_feedback_that_does_not_invert():
    s = 2j * np.pi * FREQUENCY
    with pytest.raises(WaveError):
        fit.feedback_capacitance(FREQUENCY, 1 / (1 / 3203.0 + s * 8.4e-15))
    with pytest.raises(WaveError):
        fit.feedback_capacitance(FREQUENCY[:3], -1 / (1 / 3203.0 + 2j * np.pi * FREQUENCY[:3] * 8.4e-15))


def test_truncated_sweep_fails():
    gain = amplifier_response(14.0, 42e6, 178e6, 0.29)
    keep = FREQUENCY < 4e6
    with pytest.raises(WaveError):
        fit.amplifier(FREQUENCY[keep], gain[keep])


def test_garbled_sweep_fails():
    gain = amplifier_response(14.0, 42e6, 178e6, 0.29)
    gain[50] = np.nan
    with pytest.raises(WaveError):
        fit.amplifier(FREQUENCY, gain)
    with pytest.raises(WaveError):
        fit.amplifier(FREQUENCY[::-1], gain[::-1])


def first_order_step(pole_hz, step=2e-8, gain=2900.0, dt=1e-11, length=60e-9):
    time = np.arange(0, length, dt)
    return time, step * gain * (1 - np.exp(-2 * np.pi * pole_hz * time))


def test_step_bandwidth_of_a_pole():
    time, output = first_order_step(250e6)
    figures = step_bandwidth(time, output, 2e-8)
    assert figures["bw_mhz"] == pytest.approx(250, rel=0.01)
    assert 10 ** (figures["zt_dbohm"] / 20) == pytest.approx(2900, rel=0.01)


def test_step_bandwidth_tells_poles_apart():
    # Unequal poles in both orders of a two-pole chain give one bandwidth
    time = np.arange(0, 80e-9, 5e-12)
    low, high = 2 * np.pi * 300e6, 2 * np.pi * 900e6
    output = 1 - (high * np.exp(-low * time) - low * np.exp(-high * time)) / (high - low)
    first = step_bandwidth(time, output, 1.0)["bw_mhz"]
    low, high = high, low
    second = step_bandwidth(time, 1 - (high * np.exp(-low * time) - low * np.exp(-high * time)) / (high - low), 1.0)["bw_mhz"]
    assert first == pytest.approx(second, rel=0.01)
    assert 270 < first < 290


def test_step_response_sign():
    time, output = first_order_step(250e6)
    response = step_to_frequency(time, -output, 2e-8, [1e6])
    assert response[0].real < 0


def test_unsettled_record_fails():
    time, output = first_order_step(250e6, length=3e-9)
    with pytest.raises(WaveError):
        step_bandwidth(time, output, 2e-8)


def test_record_reader(tmp_path):
    good = tmp_path / "good.txt"
    time, output = first_order_step(250e6)
    good.write_text("time limiter_volts\n" + "".join(f"{t:.6e} {v:.9e}\n" for t, v in zip(time, output)))
    assert read_record(good).shape == (2, len(time))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("e-", "x-", 1))
    with pytest.raises(WaveError):
        read_record(garbled)
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("time limiter_volts\n1e-12 0.1\n")
    with pytest.raises(WaveError):
        read_record(truncated)
    with pytest.raises(WaveError):
        read_record(tmp_path / "missing.txt")


def test_echoed_lines():
    from ortiva.model import echoed
    log = "noise\nbalanced 8.1e-06 0.66 0.66 0.67\nclip high 1 2\n"
    assert echoed(log, "balanced", 4) == [8.1e-06, 0.66, 0.66, 0.67]
    with pytest.raises(WaveError):
        echoed(log, "clip high", 6)
    with pytest.raises(WaveError):
        echoed(log + "balanced 1 2 3 4\n", "balanced", 4)
    with pytest.raises(WaveError):
        echoed("buffer 1e-9 x\n", "buffer", 2)


def currents_log(threshold, ratio=7.85 / 7.9, fixed=0.29e-6):
    # The holding source's current is the negative of what the DAC draws
    drawn = {"mid": -0.6e-6, "code0": -16.6e-6, "code63": 15.9e-6,
             "threshold_full": -0.6e-6 + ratio * threshold + fixed,
             "threshold_half": -0.6e-6 + ratio * threshold / 2 + fixed}
    return "".join(f"drawn {name} {-value:.6e}\n" for name, value in drawn.items())


@pytest.mark.parametrize("threshold", [7.9e-6, 15.8e-6])
def test_replica_currents(threshold):
    from ortiva.model import fit_currents
    log = currents_log(threshold)
    currents = fit_currents(log, threshold)
    assert currents["dac_lsb"] == pytest.approx(32.5e-6 / 63, rel=1e-3)
    assert currents["dac_mid"] == pytest.approx(-0.6e-6, rel=1e-3)
    assert currents["threshold_ratio"] == pytest.approx(7.85 / 7.9, rel=1e-3)
    assert currents["threshold_fixed"] == pytest.approx(0.29e-6, rel=1e-2)
    reversed_log = log.replace("code0", "swap").replace("code63", "code0").replace("swap", "code63")
    with pytest.raises(WaveError):
        fit_currents(reversed_log, threshold)


def test_operating_point_check():
    from ortiva.model import check_operating_point
    check_operating_point((0.7011, 0.7015), (0.7010, 0.7010))
    with pytest.raises(WaveError):
        check_operating_point((0.7011, 0.7030), (0.7010, 0.7010))


def test_pickup_fit_recovered(tmp_path):
    from ortiva.model import fit_coupling
    numerator = np.array([-0.003, 5.9e-12, 8.9e-21])
    denominator = np.array([1.0, 2.65e-10, 9.3e-20])
    frequency = np.logspace(6, np.log10(2e10), 300)
    coupling = fit.evaluate(numerator, denominator, frequency)
    sweep = tmp_path / "pickup_ac.txt"
    sweep.write_text("frequency coupling coupling\n" + "".join(
        f"{f:.9e} {h.real:.9e} {h.imag:.9e}\n" for f, h in zip(frequency, coupling)))
    parameters, error = fit_coupling(sweep)
    for k in range(3):
        assert parameters[f"coupling_b{k}"] == pytest.approx(numerator[k], rel=0.01)
    for k in (1, 2):
        assert parameters[f"coupling_a{k}"] == pytest.approx(denominator[k], rel=0.01)
    assert error < 1e-4


@pytest.mark.parametrize("name", ["PICKUP", "TIA_OPEN"])
@pytest.mark.parametrize("second", [False, True])
def test_block_decks_load_la_input_alone(name, second):
    from ortiva import model
    setting = model.SECOND_RANGE if second else model.FIRST_RANGE
    deck = model.render(getattr(model, name), setting, vdd=1.8, balance=8.2e-6)
    cells = [line.split()[-1] for line in deck.splitlines() if line.startswith("x")]
    assert "la_input" in cells
    for later in ("la_stage", "limiter", "out_buffer", "strongarm"):
        assert later not in cells
    assert "8.2e-06" in deck


def deck_lines(deck, *starts):
    return [line.strip() for line in deck.splitlines() if line.strip().startswith(starts)]


def test_first_range_decks_keep_their_values():
    from ortiva import model
    chain = model.render(model.CHAIN, model.FIRST_RANGE, vdd=1.8)
    assert deck_lines(chain, "cphoto", "ith_source", "vrange", "let high = 1", "wrdata") == [
        "ith_source vdd ith 7.9u", "vrange range_drive 0 0", "cphoto cathode 0 2p", "let high = 16u",
        "wrdata chain_ac.txt chain"]
    currents = model.render(model.REPLICA_CURRENTS, model.FIRST_RANGE, vdd=1.8, ref_in=0.67)
    assert "alter ith_source dc = 3.95u" in deck_lines(currents, "alter ith_source")


def test_second_range_decks():
    from ortiva import model
    chain = model.render(model.CHAIN, model.SECOND_RANGE, vdd=1.8)
    assert deck_lines(chain, "cphoto", "ith_source", "vrange", "let high = 3", "wrdata") == [
        "ith_source vdd ith 15.8u", "vrange range_drive 0 1.8", "cphoto cathode 0 4p", "let high = 32u",
        "wrdata range2_chain_ac.txt chain"]
    currents = model.render(model.REPLICA_CURRENTS, model.SECOND_RANGE, vdd=1.8, ref_in=0.67)
    assert deck_lines(currents, "alter ith_source") == ["alter ith_source dc = 7.9u"]
    for name in ("TIA_OPEN", "PICKUP"):
        deck = model.render(getattr(model, name), model.SECOND_RANGE, vdd=1.8, balance=15.8e-6)
        assert all(line.split()[1].startswith("range2_") for line in deck_lines(deck, "wrdata"))


def write_sweep(path, **columns):
    # Write a sweep as ngspice's wrdata does, a complex vector in two columns
    names = " ".join(f"{name} {name}" for name in columns)
    rows = "".join(f"{f:.9e} " + " ".join(f"{value[index].real:.9e} {value[index].imag:.9e}"
                                          for value in columns.values()) + "\n"
                   for index, f in enumerate(FREQUENCY))
    path.write_text(f"frequency {names}\n" + rows)


def test_second_range_set_is_fitted_under_its_prefix(tmp_path):
    from ortiva import model
    s = 2j * np.pi * FREQUENCY
    gain = amplifier_response(10.2, 36e6, 225e6, 0.23)
    admittance = s * 208e-15 + s * 40e-15 * (1 - gain)
    feedback = np.full(len(FREQUENCY), -1611.0 + 0j)
    write_sweep(tmp_path / "range2_tia_open.txt", gain=gain, admittance=admittance, feedback=feedback)
    write_sweep(tmp_path / "range2_replica_open.txt", gain=gain, admittance=admittance, feedback=feedback)
    write_sweep(tmp_path / "range2_pickup_ac.txt",
                coupling=fit.evaluate(np.array([-0.0012, -1.8e-12, 1.6e-21]), np.array([1.0, 1.6e-10, 4.9e-20]),
                                      FREQUENCY))
    parameters, errors = model.fit_front_end(tmp_path, model.SECOND_RANGE, currents_log(15.8e-6))
    assert all(name.startswith("range2_") for name in parameters)
    assert parameters["range2_pd_capacitance"] == 4e-12
    assert parameters["range2_tia_r_f"] == pytest.approx(1611.0)
    assert parameters["range2_tia_a0"] == pytest.approx(10.2, rel=0.01)
    assert parameters["range2_threshold_ratio"] == pytest.approx(7.85 / 7.9, rel=1e-3)
    assert parameters["range2_replica_zt"] == pytest.approx(10.2 * 1611.0 / 11.2, rel=0.01)
    assert max(errors) < 0.01


def test_second_range_must_halve_the_feedback():
    from ortiva.model import feedback_share
    assert feedback_share({"tia_r_f": 3203.0, "range2_tia_r_f": 1611.0}) == pytest.approx(0.503, abs=1e-3)
    with pytest.raises(WaveError):
        feedback_share({"tia_r_f": 3203.0, "range2_tia_r_f": 3203.0})
    with pytest.raises(KeyError):
        feedback_share({"tia_r_f": 3203.0})


LEVEL_TERMS = (-3e-4, 0.0167, -2.6e-5, 1.4e-6)


def level_log(terms=LEVEL_TERMS, mirror=-1.0, skip=None, beyond=32):
    """A servo log of the level points; codes from `beyond` up stay off balance at the bound."""
    from ortiva.model import CHOP_CODES, LEVEL_CODES
    lines = ["noise", "common 1.386"]
    for chop, codes in ((0, LEVEL_CODES), (1, CHOP_CODES)):
        for code in codes:
            if (chop, code) == skip:
                continue
            level = sum(term * code**power for power, term in enumerate(terms))
            if code >= beyond:
                lines.append(f"level {chop} {code} {-1 if chop else 1} 1.0104 1.0452")
            else:
                lines.append(f"level {chop} {code} {level * (mirror if chop else 1):.9e} 1.3401 1.3402")
    return "\n".join(lines) + "\n"


def test_level_table_from_the_servo_log():
    from ortiva.model import fit_levels
    parameters, figures = fit_levels(level_log())
    for code in (0, 16, 31):
        level = sum(term * code**power for power, term in enumerate(LEVEL_TERMS))
        assert parameters[f"track_level_{code:02d}"] == pytest.approx(level, rel=1e-6, abs=1e-12)
    assert figures["top"] == 31
    assert len([name for name in parameters if name.startswith("track_level_")]) == 32


def test_level_table_marks_codes_beyond_the_stage():
    from ortiva.model import SERVO_BOUND, fit_levels
    parameters, figures = fit_levels(level_log(beyond=30))
    assert figures["top"] == 29
    assert parameters["track_level_30"] == SERVO_BOUND
    assert parameters["track_level_31"] == SERVO_BOUND
    assert parameters["track_level_29"] < SERVO_BOUND


def test_level_table_refuses_a_stage_that_cannot_reach_the_start_code():
    from ortiva.model import fit_levels
    with pytest.raises(WaveError):
        fit_levels(level_log(beyond=12))


def test_level_table_refuses_a_gap_below_the_top():
    import re
    from ortiva.model import fit_levels
    log = re.sub(r"^level 0 7 .*$", "level 0 7 1 1.0104 1.0452", level_log(), count=1, flags=re.MULTILINE)
    with pytest.raises(WaveError):
        fit_levels(log)


def test_level_table_refuses_a_falling_level():
    from ortiva.model import fit_levels
    with pytest.raises(WaveError):
        fit_levels(level_log(terms=(0.5, -0.01)))


def test_level_fit_refuses_a_chopper_that_does_not_turn_over():
    from ortiva.model import fit_levels
    with pytest.raises(WaveError):
        fit_levels(level_log(mirror=1.0))


def test_level_fit_refuses_missing_or_unbalanced_points():
    from ortiva.model import fit_levels
    with pytest.raises(WaveError):
        fit_levels(level_log(skip=(0, 7)))
    with pytest.raises(WaveError):
        fit_levels(level_log().replace("1.3401 1.3402", "1.3401 1.3502", 1))
    with pytest.raises(WaveError):
        fit_levels(level_log().replace("level 0 3 ", "level 0 3 x", 1))


def test_tracking_stage_response(tmp_path):
    from ortiva.model import fit_track_response
    frequency = np.logspace(6, np.log10(2e10), 200)
    response = 0.934 / (1 + 1j * frequency / 613e6)
    (tmp_path / "track_ac.txt").write_text("frequency track track\n" + "".join(
        f"{f:.9e} {h.real:.9e} {h.imag:.9e}\n" for f, h in zip(frequency, response)))
    found = fit_track_response(tmp_path, "balanced 1.3401 1.3402\n")
    assert found["track_gain"] == pytest.approx(0.934, rel=0.01)
    assert found["track_pole_hz"] == pytest.approx(613e6, rel=0.01)
    with pytest.raises(WaveError):
        fit_track_response(tmp_path, "balanced 1.3401 1.3601\n")
    (tmp_path / "track_ac.txt").write_text("frequency track track\n" + "".join(
        f"{f:.9e} {-h.real:.9e} {-h.imag:.9e}\n" for f, h in zip(frequency, response)))
    with pytest.raises(WaveError):
        fit_track_response(tmp_path, "balanced 1.3401 1.3402\n")


def test_limiter_load_matches_the_limiter_ports():
    from ortiva import model
    header = [line for line in (ROOT / "netlist" / "limiter.spice").read_text().splitlines()
              if line.startswith(".subckt limiter")]
    assert len(header) == 1
    ports = len(header[0].split()) - 2
    instance = [line for line in model.CHAIN.splitlines() if line.startswith("xlimiter")]
    assert len(instance) == 1 and len(instance[0].split()) - 2 == ports


def test_tracking_decks_load_the_stage_with_its_comparator():
    from ortiva import model
    for deck in (model.render(model.TRACK_LEVELS, model.FIRST_RANGE, vdd=1.8, points=model.level_points(1.8)),
                 model.render(model.TRACK_AC, model.FIRST_RANGE, vdd=1.8, balance=0.27)):
        cells = [line.split()[-1] for line in deck.splitlines() if line.startswith("x")]
        assert cells.count("track_stage") == 1 and cells.count("strongarm") == 1
