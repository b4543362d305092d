# Headroom device finder

import pytest

from conftest import CASES
from ortiva.headroom import control_lines, find_devices, read_margins, read_subcircuits

WANTED = [
    ("tia_pair", "tia_m1", "in", ("out", "vss")),
    ("tia_pair", "tia_bleed", "pbias", ("out", "vdd")),
    ("la_input", "la_tail", "tail_gate", ("tail", "vss")),
]


@pytest.fixture
def cells():
    return read_subcircuits((CASES / "headroom_cells.spice").read_text())


def test_fingers_found_in_either_orientation(cells):
    found = find_devices(cells, WANTED)
    assert [instance for instance, _ in found["tia_m1"][1]] == ["X0", "X1"]
    assert found["tia_bleed"][1] == [("X3", "sky130_fd_pr__pfet_01v8")]


def test_dummy_and_resistor_skipped(cells):
    assert [device[0] for device in cells["tia_pair"]] == ["X0", "X1", "X2", "X3"]
    found = find_devices(cells, WANTED)
    assert all(instance != "X2" for _, matches in found.values() for instance, _ in matches)


def test_missing_device_is_an_error(cells):
    with pytest.raises(ValueError, match="no device"):
        find_devices(cells, [("tia_pair", "tia_ml", "inductor_gate", ("vdd", "out"))])
    with pytest.raises(ValueError, match="no device"):
        find_devices(cells, [("tia_pair", "dummy", "vss", ("vss", "vss"))])
    with pytest.raises(ValueError, match="no subcircuit"):
        find_devices(cells, [("dac", "dac_source", "pbias", ("ref_in", "vdd"))])


def test_probe_names_and_worst_finger(cells):
    found = find_devices(cells, WANTED)
    text = "\n".join(control_lines(found))
    assert "@m.xfront.xtia.x1.msky130_fd_pr__nfet_01v8_lvt[vds]" in text
    assert "@m.xlimiter.xinput.x0.msky130_fd_pr__nfet_01v8[vdsat]" in text
    log = "margin tia_m1 0 0.30 0.5\nmargin tia_m1 1 0.25 0.5\nmargin tia_bleed 0 0.4 0.9\nmargin la_tail 0 0.2 0.3\n"
    assert read_margins(log, found)["tia_m1"] == (0.25, 0.5)


def test_unprinted_device_is_an_error(cells):
    found = find_devices(cells, WANTED)
    with pytest.raises(ValueError, match="la_tail"):
        read_margins("margin tia_m1 0 0.3 0.5\nmargin tia_bleed 0 0.4 0.9\n", found)
