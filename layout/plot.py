#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot.py  generates doc/ddccta_layout.png from both drawn cells
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["ddcc", "ta"]
GAP = 20.0                 # um between the cells
OUTPUT = ROOT / "doc" / "ddccta_layout.png"
SHEET = ROOT / "build" / "layout" / "ddccta_sheet.gds"
WIDTH, HEIGHT = 1000, 1000

# Met3 tracks, met4 trunks and the MIMs would hide the devices, so only the
# front-end layers and the first two metals are shown.
SHOWN = {"nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "li1.drawing",
         "met1.drawing", "met2.drawing", "capm.drawing", "lvtn.drawing"}


def main():
    # both cells side by side
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("ddccta_sheet")
    x = 0.0
    for name in CELLS:
        path = ROOT / "build" / "layout" / f"{name}.gds"
        if not path.is_file():
            sys.exit(f"{path}: not built; run make layout")
        source = db.Layout()
        source.read(str(path))
        cell = sheet.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    sheet.write(str(SHEET))

    # kit colours, a subset of layers
    view = lay.LayoutView()
    view.load_layout(str(SHEET), False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for node in view.each_layer():
        node.visible = node.name.split(" - ")[0].strip() in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(OUTPUT), WIDTH, HEIGHT)
    print(f"{OUTPUT}: {OUTPUT.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
