"""Writes a PNG of the drawn core from the built GDS of its cells."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["hr_inpairs", "hr_gmeq"]
GAP_UM = 4.0


def main(gds_dir, out_png):
    layout = db.Layout()
    top = layout.create_cell("core")
    y = 0.0
    for name in CELLS:
        source = db.Layout()
        source.read(os.path.join(gds_dir, name + ".gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.dbbox()
        shift = db.DTrans(-box.left, y - box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        y += box.height() + GAP_UM

    # The view reads a file, so the assembled core is written beside the cells.
    core_gds = os.path.join(gds_dir, "core_picture.gds")
    layout.write(core_gds)

    view = lay.LayoutView()
    view.load_layout(core_gds, False)
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(out_png, 1400, 600)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py GDS_DIR OUT_PNG")
    main(sys.argv[1], sys.argv[2])
