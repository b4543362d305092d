# Gate centroids of matched groups in the built layouts

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT
from ortiva.centroids import GROUPS, LayoutError, check_cell, read_mag

MAGICRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/magic/sky130A.magicrc"


@pytest.mark.parametrize("cell", sorted(GROUPS))
def test_matched_groups_coincide(cell):
    centres, misses = check_cell(cell, ROOT / "build" / "layout")
    for group, (x, y, count) in centres.items():
        print(f"{cell} {group}: {count} units at ({x:.3f}, {y:.3f}) um")
    assert not misses, "\n".join(misses)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(LayoutError, match="no layout"):
        read_mag(tmp_path / "tia_pair.mag")


def test_planted_misplacement_is_caught(tmp_path):
    # Draw a copy of tia_pair with the planted patch applied
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests" / "faults" / "tia_pair_replica_slot.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    folder = tmp_path / "build" / "layout" / "tia_pair"
    folder.mkdir(parents=True)
    print("drawing tia_pair with the planted misplacement")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC),
                             str(tmp_path / "layout" / "tia_pair.tcl")],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0 and (folder / "tia_pair.mag").is_file(), result.stdout[-2000:] + result.stderr[-2000:]

    # Check that the test sees it
    _, misses = check_cell("tia_pair", tmp_path / "build" / "layout")
    assert any("m1r" in miss for miss in misses)
    assert any("mbr" in miss for miss in misses)
    # and only there: the switches and the feedback strips stay matched
    assert len(misses) == 2, "\n".join(misses)
