"""Writes a PNG of the drawn core from the built GDS of the assembly."""

import os
import sys

import klayout.lay as lay


def main(core_gds, out_png):
    if not os.path.isfile(core_gds):
        sys.exit(f"picture: {core_gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(core_gds, False)
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(out_png, 1800, 260)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py CORE_GDS OUT_PNG")
    main(sys.argv[1], sys.argv[2])
