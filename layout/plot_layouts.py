"""Small PNG views of the drawn cells for the README."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["tia_pair", "la_input", "dac"]

# Layers shown: wells, diffusion, poly, the metals and the MIM top plate
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "89/44", "92/44", "64/18", "122/16"}


def write_gds(cell, folder, output):
    """Write a cell's built .mag as GDS with Magic in batch."""
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    script = output.with_suffix(".tcl")
    script.write_text(f"load {cell}\ngds write {output}\nquit -noprompt\n")
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(script)],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not output.is_file():
        raise SystemExit(f"magic could not write {output}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")


def render(gds, png, width):
    """Draw the GDS with the kit's layer colours into a PNG."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--output", default="doc")
    arguments = parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as scratch:
        for cell in arguments.cells:
            folder = Path("build/layout") / cell
            if not (folder / f"{cell}.mag").is_file():
                raise SystemExit(f"no layout {folder / cell}.mag; run make layout first")
            gds = Path(scratch) / f"{cell}.gds"
            write_gds(cell, folder.resolve(), gds)
            png = Path(arguments.output) / f"layout_{cell}.png"
            render(gds, png, arguments.width)
            print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
