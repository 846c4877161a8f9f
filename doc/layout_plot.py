#!/usr/bin/env python3
"""Generates doc/core_layout.png from the drawn core in build/gds (run `make layout-plot`)."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
CELLS = ["err", "ota_t", "ota_b", "dynbias"]
GAP = 5.0
WIDTH = 1400


def main():
    layout = db.Layout()
    for name in CELLS:
        path = ROOT / "build" / "gds" / f"{name}.gds"
        if not path.exists():
            sys.exit(f"layout_plot.py: {path} is missing; run make gds first")
        layout.read(str(path))

    # err on the left, the three smaller cells stacked on its right
    top = layout.create_cell("core")
    err = layout.cell("err")
    x = err.dbbox().right + GAP
    y = err.dbbox().bottom
    top.insert(db.DCellInstArray(err.cell_index(), db.DTrans(0, 0)))
    for name in CELLS[1:]:
        cell = layout.cell(name)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.bottom)))
        y += box.height() + GAP

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(LYP))
    view.active_cellview().cell = top
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = top.dbbox()
    height = int(WIDTH * box.height() / box.width())
    out = ROOT / "doc" / "core_layout.png"
    view.save_image(str(out), WIDTH, height)
    print(f"{out.relative_to(ROOT)}: {out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
