#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core_layout.py : renders the drawn core cells into one PNG
# ------------------------------------------------------------------------------
"""Places build/gds/{ota,cmfb,bias,cap_array}.gds side by side and renders them
with the kit's layer colours. Needs KLayout's Python module ($PYTHON_EXE)."""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["cap_array", "ota", "cmfb", "bias"]
GAP_UM = 20.0


def assemble(folder):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("maplead_core")
    x = 0.0
    for name in CELLS:
        path = folder / f"{name}.gds"
        if not path.exists():
            raise SystemExit(f"error: core_layout: {path} is missing, run make layout first")
        source = db.Layout()
        source.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return layout


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/core_layout.png")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    layout = assemble(pathlib.Path(args.gds))
    assembled = pathlib.Path(args.gds) / "maplead_core.gds"
    layout.write(str(assembled))

    view = lay.LayoutView()
    view.load_layout(str(assembled), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(10, 10)
    height = int(args.width * box.height() / box.width())
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box)
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out}, {args.width} x {height} px, core {box.width():.0f} x {box.height():.0f} um")


if __name__ == "__main__":
    sys.exit(main())
