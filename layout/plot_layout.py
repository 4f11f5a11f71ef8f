#!/usr/bin/env python3
# Layout picture
#
# Generates doc/integ1_layout.png, the drawn first-integrator core, from the GDS that
# `make layout` writes (`make plots`).

import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP_UM = 10.0
WIDTH_PX = 1200
MAX_BYTES = 200_000


def merge(paths):
    """Read each GDS into one layout and place its top cells side by side."""
    layout = db.Layout()
    tops = []
    for path in paths:
        if not os.path.isfile(path):
            raise SystemExit(f"plot_layout: no layout at {path}")
        before = {cell.cell_index() for cell in layout.each_cell()}
        layout.read(path)
        new_tops = [cell for cell in layout.top_cells() if cell.cell_index() not in before]
        if len(new_tops) != 1:
            raise SystemExit(f"plot_layout: {path} should hold exactly one top cell")
        tops.append(new_tops[0])

    core = layout.create_cell("integ1_core")
    x = 0.0
    for cell in tops:
        box = cell.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        core.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP_UM
    return layout, core


def render(layout, core, out_path):
    """Draw every layer with the kit's layer colours into a PNG."""
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        raise SystemExit(f"plot_layout: no layer properties at {lyp}")

    scratch = out_path + ".gds"
    layout.write(scratch, db.SaveLayoutOptions())
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(scratch, True)
    view.load_layer_props(lyp)
    view.active_cellview().cell_name = core.name
    view.max_hier()
    view.zoom_fit()

    box = core.dbbox()
    height_px = max(200, int(WIDTH_PX * box.height() / box.width()))
    view.save_image(out_path, WIDTH_PX, height_px)
    os.remove(scratch)


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: plot_layout.py OUT.png LAYOUT.gds [LAYOUT.gds ...]")
    out_path, paths = argv[1], argv[2:]
    print(f"plot_layout: reading {', '.join(paths)}")
    layout, core = merge(paths)
    render(layout, core, out_path)
    size = os.path.getsize(out_path)
    print(f"plot_layout: wrote {out_path}, {size} bytes")
    if size > MAX_BYTES:
        raise SystemExit(f"plot_layout: {out_path} is over {MAX_BYTES} bytes")


if __name__ == "__main__":
    main(sys.argv)
