"""Gate and resistor-body centroids of matched device groups in the built layouts."""

import argparse
import re
import sys
from pathlib import Path

# Magic's transistor gate layers in the SKY130 technology, and its poly
# resistor bodies, which stand for a resistor's gate here
GATE_LAYER = re.compile(r"(n|p)mos\w*|(n|p)fet\w*|mv(n|p)mos\w*|(n|p|x)polyres")

# Matched groups of each drawn cell: name patterns of the placed units,
# whose gate centroids must coincide
GROUPS = {
    "tia_pair": {
        "m1": r"m1_u\d+",
        "m1r": r"m1r_u\d+",
        "mb": r"mb_u\d+",
        "mbr": r"mbr_u\d+",
        "ms": r"ms_u\d+",
        "msr": r"msr_u\d+",
        # R_F and R_FR are single strips side by side, so they can't share a
        # centre; each range's feedback pair can: R_F with R_F2 against the replica's
        "rf_rf2": r"rf|rf2",
        "rfr_rfr2": r"rfr|rfr2",
    },
    "la_input": {
        "mp1": r"mp1_\d+",
        "mp2": r"mp2_\d+",
        "mcp": r"mcp_\d+",
        "mcn": r"mcn_\d+",
        "md_mpt": r"md_mpt_\d+",
        "mt": r"mt_left|mt_right",
        "mtd": r"mtd",
    },
    "dac": {
        "core": r"(sink\d|ref|feed|dummy)_c([1-9]|1[0-7])_r[1-8]",
        **{f"bit{bit}": rf"sink{bit}_c\d+_r\d+" for bit in range(1, 6)},
        # A single unit can't sit on the centre of an even array: bit 0 is
        # judged with the core dummy placed opposite it
        "bit0": r"sink0_c\d+_r\d+|dummy_c([1-9]|1[0-7])_r[1-8]",
        "reference": r"ref_c\d+_r\d+",
        "feed": r"feed_c\d+_r\d+",
        "source": r"ms_a|ms_b",
        "source_diode": r"msd_a|msd_b",
    },
}
MATCHED = {
    "tia_pair": [("m1", "m1r"), ("mb", "mbr"), ("ms", "msr"), ("rf_rf2", "rfr_rfr2")],
    "la_input": [("mp1", "mp2"), ("mcp", "mcn"), ("mcp", "md_mpt"), ("mt", "mtd")],
    "dac": [("core", f"bit{bit}") for bit in range(6)]
    + [("core", "reference"), ("core", "feed"), ("source", "source_diode")],
}

# One Magic unit at magscale 1 2 is 5 nm; centroids must agree within 10 nm
UNIT_UM = 0.005
TOLERANCE_UM = 0.01


class LayoutError(ValueError):
    """A layout that can't be read or holds no gate where one is expected."""


def read_mag(path):
    """The gate rectangles (by layer) and the placed instances of one .mag file.

    Instances are (cell, name, transform) with the transform as Magic writes it,
    a b c d e f, mapping (x, y) to (a x + b y + c, d x + e y + f)."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout {path}; build it with make layout")
    gates, instances = [], []
    layer, use = None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "<<":
            layer = words[1]
            continue
        if words[0] == "rect" and layer and GATE_LAYER.fullmatch(layer):
            if len(words) != 5:
                raise LayoutError(f"{path}:{number}: unreadable rect line")
            gates.append(tuple(int(word) for word in words[1:]))
        elif words[0] == "use":
            if len(words) < 3:
                raise LayoutError(f"{path}:{number}: a use line without an instance name")
            use = [words[1], words[2]]
        elif words[0] == "transform" and use is not None:
            use.append(tuple(int(word) for word in words[1:7]))
            instances.append(tuple(use))
            use = None
    return gates, instances


def transformed(rect, transform):
    """A rectangle (x1 y1 x2 y2) through a Magic transform."""
    a, b, c, d, e, f = transform
    x1, y1, x2, y2 = rect
    corners = [(a * x + b * y + c, d * x + e * y + f) for x, y in ((x1, y1), (x2, y2))]
    xs, ys = sorted(point[0] for point in corners), sorted(point[1] for point in corners)
    return xs[0], ys[0], xs[1], ys[1]


def instance_gates(top_path):
    """Gate rectangles of each instance of the top cell, in the top's units."""
    top_path = Path(top_path)
    _, instances = read_mag(top_path)
    cache, result = {}, {}
    for cell, name, transform in instances:
        if cell not in cache:
            cache[cell] = read_mag(top_path.parent / f"{cell}.mag")[0]
        result[name] = [transformed(rect, transform) for rect in cache[cell]]
    return result


def centroid(rects):
    """Area-weighted centre of rectangles, and their area."""
    area = sum((x2 - x1) * (y2 - y1) for x1, y1, x2, y2 in rects)
    if area <= 0:
        raise LayoutError("no gate area")
    x = sum((x2 - x1) * (y2 - y1) * (x1 + x2) / 2 for x1, y1, x2, y2 in rects) / area
    y = sum((x2 - x1) * (y2 - y1) * (y1 + y2) / 2 for x1, y1, x2, y2 in rects) / area
    return x, y, area


def group_centroids(top_path, groups):
    """Gate centroid of each group in um, with its unit count."""
    gates = instance_gates(top_path)
    result = {}
    for group, pattern in groups.items():
        names = [name for name in gates if re.fullmatch(pattern, name)]
        if not names:
            raise LayoutError(f"{top_path}: no instance matches {pattern} ({group})")
        rects = [rect for name in names for rect in gates[name]]
        if not rects:
            raise LayoutError(f"{top_path}: the units of {group} hold no gate")
        x, y, _ = centroid(rects)
        result[group] = (x * UNIT_UM, y * UNIT_UM, len(names))
    return result


def check_cell(cell, folder="build/layout"):
    """Mismatches between matched groups of a drawn cell, as text lines (none when they coincide)."""
    centres = group_centroids(Path(folder) / cell / f"{cell}.mag", GROUPS[cell])
    misses = []
    for first, second in MATCHED[cell]:
        (x1, y1, _), (x2, y2, _) = centres[first], centres[second]
        if abs(x1 - x2) > TOLERANCE_UM or abs(y1 - y2) > TOLERANCE_UM:
            misses.append(f"{cell}: {first} at ({x1:.3f}, {y1:.3f}) um, {second} at ({x2:.3f}, {y2:.3f}) um")
    return centres, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that matched groups share their gate centroid.")
    parser.add_argument("cells", nargs="*", default=list(GROUPS))
    parser.add_argument("--folder", default="build/layout")
    arguments = parser.parse_args(argv)
    failed = False
    for cell in arguments.cells:
        centres, misses = check_cell(cell, arguments.folder)
        for group, (x, y, count) in centres.items():
            print(f"{cell} {group}: {count} units, gate centroid ({x:.3f}, {y:.3f}) um")
        for miss in misses:
            print(f"mismatch: {miss}")
        failed = failed or bool(misses)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
