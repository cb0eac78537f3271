import os
import sys

import klayout.lay as lay


def main(gds, out_png):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(out_png, 800, 800)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py GDS OUT_PNG")
    main(sys.argv[1], sys.argv[2])
