# ============================================================================
# picture.py: PNG of the routed block's GDS
# ============================================================================

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: picture.py GDS PNG")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"picture.py: no GDS {gds}")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"picture.py: no layer properties {layers}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # TopMetal1 (126) and TopMetal2 (134) are drawn hollow: their rings and
    # straps would otherwise hide the cells under the power grid.
    for node in view.each_layer():
        if node.source_layer in (126, 134):
            node.dither_pattern = 1
    view.save_image(png, 1600, 1600)
    print(f"picture: {png}")


if __name__ == "__main__":
    main(sys.argv)
