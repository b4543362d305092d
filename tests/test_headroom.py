# Headroom device finder and log readers

import pytest

from conftest import CASES
from ortiva.headroom import (control_lines, find_devices, find_idle, read_balance, read_idle, read_margins,
                             read_subcircuits)

WANTED = [
    ("tia_pair", "tia_m1", "in", ("out", "vss")),
    ("tia_pair", "tia_bleed", "pbias", ("out", "vdd")),
    ("la_input", "la_tail", "tail_gate", ("tail", "vss")),
    ("stage2", "stage2_pair_p", "inp", ("outn", "tail")),
]

# Every wanted device at each point that judges it, tia_m1 in two fingers
MARGINS = """\
margin dark tia_m1 0 0.30 0.50
margin dark tia_m1 1 0.25 0.45
margin dark tia_bleed 0 0.10 0.90
margin dark la_tail 0 0.20 0.30
margin balance tia_m1 0 0.20 0.60
margin balance tia_m1 1 0.35 0.40
margin balance tia_bleed 0 0.40 0.95
margin balance la_tail 0 0.22 0.28
margin balance stage2_pair_p 0 0.50 0.70
"""

IDLE_LINES = """\
idle dark done_buffer.X0 2e-12 1.8 0.05
idle dark done_buffer.X1 5e-3 1e-4 0.4
idle balance done_buffer.X0 2e-12 1.8 0.05
idle balance done_buffer.X1 5e-3 1e-4 0.4
"""


@pytest.fixture
def cells():
    return read_subcircuits((CASES / "headroom_cells.spice").read_text())


@pytest.fixture
def found(cells):
    return find_devices(cells, WANTED)


def test_fingers_found_in_either_orientation(found):
    assert [instance for instance, _ in found["tia_m1"][1]] == ["X0", "X1"]
    assert found["tia_bleed"][1] == [("X3", "sky130_fd_pr__pfet_01v8")]


def test_dummy_and_resistor_skipped(cells, found):
    assert [device[0] for device in cells["tia_pair"]] == ["X0", "X1", "X2", "X3"]
    assert all(instance != "X2" for _, matches in found.values() for instance, _ in matches)


def test_missing_device_is_an_error(cells):
    with pytest.raises(ValueError, match="no device"):
        find_devices(cells, [("tia_pair", "tia_ml", "inductor_gate", ("vdd", "out"))])
    with pytest.raises(ValueError, match="no device"):
        find_devices(cells, [("tia_pair", "dummy", "vss", ("vss", "vss"))])
    with pytest.raises(ValueError, match="no subcircuit"):
        find_devices(cells, [("dac", "dac_source", "msd", ("ref_in", "vdd"))])


def test_probe_names_by_placement(found, cells):
    text = "\n".join(control_lines(found, find_idle(cells, ["done_buffer"])))
    assert "@m.xfront.xtia.x1.msky130_fd_pr__nfet_01v8_lvt[vds]" in text
    assert "@m.xlimiter.xinput.x0.msky130_fd_pr__nfet_01v8[vdsat]" in text
    assert "@m.xlimiter.xstage2.xmp1.msky130_fd_pr__nfet_01v8_lvt[vdsat]" in text
    assert "@m.xdone.x1.msky130_fd_pr__pfet_01v8[id]" in text


def test_switched_pair_judged_at_balance_only(found):
    text = "\n".join(control_lines(found, {}))
    assert "echo margin balance stage2_pair_p 0" in text
    assert "echo margin dark stage2_pair_p" not in text
    assert "echo margin dark la_tail 0" in text


def test_worst_finger_and_point(found):
    worst = read_margins(MARGINS, found)
    assert worst["tia_m1"] == (0.20, 0.40, "balance")
    assert worst["tia_bleed"] == (0.10, 0.90, "dark")
    assert worst["la_tail"] == (0.20, 0.28, "dark")
    assert worst["stage2_pair_p"] == (0.50, 0.70, "balance")


def test_unprinted_device_is_an_error(found):
    log = MARGINS.replace("margin balance la_tail 0 0.22 0.28\n", "")
    with pytest.raises(ValueError, match="la_tail at balance"):
        read_margins(log, found)


@pytest.mark.parametrize("line", [
    "margin dark tia_m1 0 0.30",
    "margin dark tia_m1 0 nan 0.5",
    "margin dark tia_m1 0 0.3 volts",
    "margin dark tia_ml 0 0.30 0.50",
    "margin dark stage2_pair_p 0 0.30 0.50",
    "margin noon tia_m1 0 0.30 0.50",
])
def test_garbled_margin_line_fails(found, line):
    with pytest.raises(ValueError):
        read_margins(MARGINS + line + "\n", found)


def test_idle_devices_listed_without_dummies(cells):
    assert sorted(find_idle(cells, ["done_buffer"])) == ["done_buffer.X0", "done_buffer.X1"]
    with pytest.raises(ValueError, match="no MOSFET in strongarm"):
        find_idle(cells, ["strongarm"])


def test_idle_devices_off_or_in_triode_pass(cells):
    read_idle(IDLE_LINES, find_idle(cells, ["done_buffer"]))


def test_idle_device_in_saturation_fails(cells):
    idle = find_idle(cells, ["done_buffer"])
    with pytest.raises(ValueError, match="done_buffer.X1 conducts 20.00 uA"):
        read_idle(IDLE_LINES + "idle balance done_buffer.X1 2e-5 0.9 0.3\n", idle)


def test_unprinted_or_garbled_idle_line_fails(cells):
    idle = find_idle(cells, ["done_buffer"])
    with pytest.raises(ValueError, match="done_buffer.X1 at balance"):
        read_idle(IDLE_LINES.replace("idle balance done_buffer.X1 5e-3 1e-4 0.4\n", ""), idle)
    with pytest.raises(ValueError):
        read_idle(IDLE_LINES + "idle dark done_buffer.X0 2e-12 1.8\n", idle)
    with pytest.raises(ValueError):
        read_idle(IDLE_LINES + "idle dark done_buffer.X9 2e-12 1.8 0.05\n", idle)


def test_balance_read_and_checked():
    assert read_balance("op\nbalance 22.927 0.0012\n") == pytest.approx(22.927)
    with pytest.raises(ValueError, match="off balance"):
        read_balance("balance 40.0 0.35\n")
    with pytest.raises(ValueError, match="no single balance"):
        read_balance("balance 22.9 0.001\nbalance 23.1 0.001\n")
    with pytest.raises(ValueError, match="no single balance"):
        read_balance("margin dark tia_m1 0 0.3 0.5\n")
    with pytest.raises(ValueError):
        read_balance("balance inf 0.001\n")
